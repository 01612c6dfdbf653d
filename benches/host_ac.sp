Moivo host interface in AC: supply rejection, VREF source, loads, VIN DC and IBIAS

* VREF through rvref, every output loaded to VREF (LP and BP by rload_int, the rest by
* rload_pool), VIN at VREF -+ vin_dc_mv, and IBIAS at 80 %, 120 % and a flat 100 nA. Each response
* is swept at 50 points a decade over four decades, then at 500 points a decade from 15 % under
* the last point where LP lags its DC phase by less than 90 deg to 15 % over the next, which holds
* f0 and the band where the shape error peaks (a_base_near.dat).
.param range=0 fcode=4 qcode=1 rvref=100k rload_int=1g rload_pool=10meg vin_dc_mv=30
.csparam vref_v={vref}
.csparam iref_a={iref}
.csparam rvref_ohm={rvref}
.csparam rload_int_ohm={rload_int}
.csparam rload_pool_ohm={rload_pool}
.csparam vin_dc_v={vin_dc_mv/1000}
.include benches/pins.sp
vpd pd_s 0 0
vsig sig 0 dc {vref} ac 1
rsig sig vin 10k

* loads, open until the load runs
rload_lp lp vref 1e15
rload_bp bp vref 1e15
rload_hp hp vref 1e15
rload_bs bs vref 1e15
rload_ap ap vref 1e15

.control
save vin vdd lp bp hp bs ap
set wr_singlescale
set wr_vecnames
let rvref_kohm = rvref_ohm/1k
let rload_int_mohm = rload_int_ohm/1meg
let rload_pool_mohm = rload_pool_ohm/1meg
let vin_dc_mv = vin_dc_v*1000
echo "rvref_kohm = $&rvref_kohm"
echo "rload_int_mohm = $&rload_int_mohm"
echo "rload_pool_mohm = $&rload_pool_mohm"
echo "vin_dc_mv = $&vin_dc_mv"

* range A

* response
ac dec 50 10 1e5
let lp = v(lp)/v(vin)
let bp = v(bp)/v(vin)
let hp = v(hp)/v(vin)
let bs = v(bs)/v(vin)
let ap = v(ap)/v(vin)
wrdata a_base.dat lp bp hp bs ap
let lp_phase = cph(lp)
let lp_lag = pi*floor(lp_phase[0]/pi + 0.5) - lp_phase
let f_cross = vecmin(real(frequency) + 1e12*(lp_lag lt pi/2))
let f_before = vecmax(real(frequency)*(real(frequency) lt f_cross))
let near_low = f_before/1.15
let near_high = f_cross*1.15
ac dec 500 $&near_low $&near_high
let lp = v(lp)/v(vin)
let bp = v(bp)/v(vin)
let hp = v(hp)/v(vin)
let bs = v(bs)/v(vin)
let ap = v(ap)/v(vin)
wrdata a_base_near.dat lp bp hp bs ap

* supply rejection, VIN held at VREF
alter @vsig[acmag] = 0
alter @vdd[acmag] = 1
ac dec 50 10 1e5
let lp = v(lp)/v(vdd)
let bp = v(bp)/v(vdd)
let hp = v(hp)/v(vdd)
wrdata a_psrr.dat lp bp hp
alter @vdd[acmag] = 0
alter @vsig[acmag] = 1

* VREF source
alter rref = $&rvref_ohm
ac dec 50 10 1e5
let lp = v(lp)/v(vin)
let bp = v(bp)/v(vin)
let hp = v(hp)/v(vin)
let bs = v(bs)/v(vin)
let ap = v(ap)/v(vin)
wrdata a_vref.dat lp bp hp bs ap
let lp_phase = cph(lp)
let lp_lag = pi*floor(lp_phase[0]/pi + 0.5) - lp_phase
let f_cross = vecmin(real(frequency) + 1e12*(lp_lag lt pi/2))
let f_before = vecmax(real(frequency)*(real(frequency) lt f_cross))
let near_low = f_before/1.15
let near_high = f_cross*1.15
ac dec 500 $&near_low $&near_high
let lp = v(lp)/v(vin)
let bp = v(bp)/v(vin)
let hp = v(hp)/v(vin)
let bs = v(bs)/v(vin)
let ap = v(ap)/v(vin)
wrdata a_vref_near.dat lp bp hp bs ap
alter rref = 1k

* resistive loads
alter rload_lp = $&rload_int_ohm
alter rload_bp = $&rload_int_ohm
alter rload_hp = $&rload_pool_ohm
alter rload_bs = $&rload_pool_ohm
alter rload_ap = $&rload_pool_ohm
ac dec 50 10 1e5
let lp = v(lp)/v(vin)
let bp = v(bp)/v(vin)
let hp = v(hp)/v(vin)
let bs = v(bs)/v(vin)
let ap = v(ap)/v(vin)
wrdata a_load.dat lp bp hp bs ap
let lp_phase = cph(lp)
let lp_lag = pi*floor(lp_phase[0]/pi + 0.5) - lp_phase
let f_cross = vecmin(real(frequency) + 1e12*(lp_lag lt pi/2))
let f_before = vecmax(real(frequency)*(real(frequency) lt f_cross))
let near_low = f_before/1.15
let near_high = f_cross*1.15
ac dec 500 $&near_low $&near_high
let lp = v(lp)/v(vin)
let bp = v(bp)/v(vin)
let hp = v(hp)/v(vin)
let bs = v(bs)/v(vin)
let ap = v(ap)/v(vin)
wrdata a_load_near.dat lp bp hp bs ap
alter rload_lp = 1e15
alter rload_bp = 1e15
alter rload_hp = 1e15
alter rload_bs = 1e15
alter rload_ap = 1e15

* VIN DC off VREF
let level = vref_v - vin_dc_v
alter @vsig[dc] = $&level
ac dec 50 10 1e5
let lp = v(lp)/v(vin)
let bp = v(bp)/v(vin)
let hp = v(hp)/v(vin)
let bs = v(bs)/v(vin)
let ap = v(ap)/v(vin)
wrdata a_vin_low.dat lp bp hp bs ap
let lp_phase = cph(lp)
let lp_lag = pi*floor(lp_phase[0]/pi + 0.5) - lp_phase
let f_cross = vecmin(real(frequency) + 1e12*(lp_lag lt pi/2))
let f_before = vecmax(real(frequency)*(real(frequency) lt f_cross))
let near_low = f_before/1.15
let near_high = f_cross*1.15
ac dec 500 $&near_low $&near_high
let lp = v(lp)/v(vin)
let bp = v(bp)/v(vin)
let hp = v(hp)/v(vin)
let bs = v(bs)/v(vin)
let ap = v(ap)/v(vin)
wrdata a_vin_low_near.dat lp bp hp bs ap
let level = vref_v + vin_dc_v
alter @vsig[dc] = $&level
ac dec 50 10 1e5
let lp = v(lp)/v(vin)
let bp = v(bp)/v(vin)
let hp = v(hp)/v(vin)
let bs = v(bs)/v(vin)
let ap = v(ap)/v(vin)
wrdata a_vin_high.dat lp bp hp bs ap
let lp_phase = cph(lp)
let lp_lag = pi*floor(lp_phase[0]/pi + 0.5) - lp_phase
let f_cross = vecmin(real(frequency) + 1e12*(lp_lag lt pi/2))
let f_before = vecmax(real(frequency)*(real(frequency) lt f_cross))
let near_low = f_before/1.15
let near_high = f_cross*1.15
ac dec 500 $&near_low $&near_high
let lp = v(lp)/v(vin)
let bp = v(bp)/v(vin)
let hp = v(hp)/v(vin)
let bs = v(bs)/v(vin)
let ap = v(ap)/v(vin)
wrdata a_vin_high_near.dat lp bp hp bs ap
alter @vsig[dc] = $&vref_v

* IBIAS at 80 % and 120 %, and 100 nA at every temperature
let current = 0.8*iref_a
alter @ibias[dc] = $&current
ac dec 50 10 1e5
let lp = v(lp)/v(vin)
let bp = v(bp)/v(vin)
let hp = v(hp)/v(vin)
let bs = v(bs)/v(vin)
let ap = v(ap)/v(vin)
wrdata a_ibias_low.dat lp bp hp bs ap
let lp_phase = cph(lp)
let lp_lag = pi*floor(lp_phase[0]/pi + 0.5) - lp_phase
let f_cross = vecmin(real(frequency) + 1e12*(lp_lag lt pi/2))
let f_before = vecmax(real(frequency)*(real(frequency) lt f_cross))
let near_low = f_before/1.15
let near_high = f_cross*1.15
ac dec 500 $&near_low $&near_high
let lp = v(lp)/v(vin)
let bp = v(bp)/v(vin)
let hp = v(hp)/v(vin)
let bs = v(bs)/v(vin)
let ap = v(ap)/v(vin)
wrdata a_ibias_low_near.dat lp bp hp bs ap
let current = 1.2*iref_a
alter @ibias[dc] = $&current
ac dec 50 10 1e5
let lp = v(lp)/v(vin)
let bp = v(bp)/v(vin)
let hp = v(hp)/v(vin)
let bs = v(bs)/v(vin)
let ap = v(ap)/v(vin)
wrdata a_ibias_high.dat lp bp hp bs ap
let lp_phase = cph(lp)
let lp_lag = pi*floor(lp_phase[0]/pi + 0.5) - lp_phase
let f_cross = vecmin(real(frequency) + 1e12*(lp_lag lt pi/2))
let f_before = vecmax(real(frequency)*(real(frequency) lt f_cross))
let near_low = f_before/1.15
let near_high = f_cross*1.15
ac dec 500 $&near_low $&near_high
let lp = v(lp)/v(vin)
let bp = v(bp)/v(vin)
let hp = v(hp)/v(vin)
let bs = v(bs)/v(vin)
let ap = v(ap)/v(vin)
wrdata a_ibias_high_near.dat lp bp hp bs ap
alter @ibias[dc] = 100n
ac dec 50 10 1e5
let lp = v(lp)/v(vin)
let bp = v(bp)/v(vin)
let hp = v(hp)/v(vin)
let bs = v(bs)/v(vin)
let ap = v(ap)/v(vin)
wrdata a_ibias_flat.dat lp bp hp bs ap
let lp_phase = cph(lp)
let lp_lag = pi*floor(lp_phase[0]/pi + 0.5) - lp_phase
let f_cross = vecmin(real(frequency) + 1e12*(lp_lag lt pi/2))
let f_before = vecmax(real(frequency)*(real(frequency) lt f_cross))
let near_low = f_before/1.15
let near_high = f_cross*1.15
ac dec 500 $&near_low $&near_high
let lp = v(lp)/v(vin)
let bp = v(bp)/v(vin)
let hp = v(hp)/v(vin)
let bs = v(bs)/v(vin)
let ap = v(ap)/v(vin)
wrdata a_ibias_flat_near.dat lp bp hp bs ap
alter @ibias[dc] = $&iref_a

* range B
alterparam range=1
reset

* response
ac dec 50 100 1e6
let lp = v(lp)/v(vin)
let bp = v(bp)/v(vin)
let hp = v(hp)/v(vin)
let bs = v(bs)/v(vin)
let ap = v(ap)/v(vin)
wrdata b_base.dat lp bp hp bs ap
let lp_phase = cph(lp)
let lp_lag = pi*floor(lp_phase[0]/pi + 0.5) - lp_phase
let f_cross = vecmin(real(frequency) + 1e12*(lp_lag lt pi/2))
let f_before = vecmax(real(frequency)*(real(frequency) lt f_cross))
let near_low = f_before/1.15
let near_high = f_cross*1.15
ac dec 500 $&near_low $&near_high
let lp = v(lp)/v(vin)
let bp = v(bp)/v(vin)
let hp = v(hp)/v(vin)
let bs = v(bs)/v(vin)
let ap = v(ap)/v(vin)
wrdata b_base_near.dat lp bp hp bs ap

* supply rejection, VIN held at VREF
alter @vsig[acmag] = 0
alter @vdd[acmag] = 1
ac dec 50 100 1e6
let lp = v(lp)/v(vdd)
let bp = v(bp)/v(vdd)
let hp = v(hp)/v(vdd)
wrdata b_psrr.dat lp bp hp
alter @vdd[acmag] = 0
alter @vsig[acmag] = 1

* VREF source
alter rref = $&rvref_ohm
ac dec 50 100 1e6
let lp = v(lp)/v(vin)
let bp = v(bp)/v(vin)
let hp = v(hp)/v(vin)
let bs = v(bs)/v(vin)
let ap = v(ap)/v(vin)
wrdata b_vref.dat lp bp hp bs ap
let lp_phase = cph(lp)
let lp_lag = pi*floor(lp_phase[0]/pi + 0.5) - lp_phase
let f_cross = vecmin(real(frequency) + 1e12*(lp_lag lt pi/2))
let f_before = vecmax(real(frequency)*(real(frequency) lt f_cross))
let near_low = f_before/1.15
let near_high = f_cross*1.15
ac dec 500 $&near_low $&near_high
let lp = v(lp)/v(vin)
let bp = v(bp)/v(vin)
let hp = v(hp)/v(vin)
let bs = v(bs)/v(vin)
let ap = v(ap)/v(vin)
wrdata b_vref_near.dat lp bp hp bs ap
alter rref = 1k

* resistive loads
alter rload_lp = $&rload_int_ohm
alter rload_bp = $&rload_int_ohm
alter rload_hp = $&rload_pool_ohm
alter rload_bs = $&rload_pool_ohm
alter rload_ap = $&rload_pool_ohm
ac dec 50 100 1e6
let lp = v(lp)/v(vin)
let bp = v(bp)/v(vin)
let hp = v(hp)/v(vin)
let bs = v(bs)/v(vin)
let ap = v(ap)/v(vin)
wrdata b_load.dat lp bp hp bs ap
let lp_phase = cph(lp)
let lp_lag = pi*floor(lp_phase[0]/pi + 0.5) - lp_phase
let f_cross = vecmin(real(frequency) + 1e12*(lp_lag lt pi/2))
let f_before = vecmax(real(frequency)*(real(frequency) lt f_cross))
let near_low = f_before/1.15
let near_high = f_cross*1.15
ac dec 500 $&near_low $&near_high
let lp = v(lp)/v(vin)
let bp = v(bp)/v(vin)
let hp = v(hp)/v(vin)
let bs = v(bs)/v(vin)
let ap = v(ap)/v(vin)
wrdata b_load_near.dat lp bp hp bs ap
alter rload_lp = 1e15
alter rload_bp = 1e15
alter rload_hp = 1e15
alter rload_bs = 1e15
alter rload_ap = 1e15

* VIN DC off VREF
let level = vref_v - vin_dc_v
alter @vsig[dc] = $&level
ac dec 50 100 1e6
let lp = v(lp)/v(vin)
let bp = v(bp)/v(vin)
let hp = v(hp)/v(vin)
let bs = v(bs)/v(vin)
let ap = v(ap)/v(vin)
wrdata b_vin_low.dat lp bp hp bs ap
let lp_phase = cph(lp)
let lp_lag = pi*floor(lp_phase[0]/pi + 0.5) - lp_phase
let f_cross = vecmin(real(frequency) + 1e12*(lp_lag lt pi/2))
let f_before = vecmax(real(frequency)*(real(frequency) lt f_cross))
let near_low = f_before/1.15
let near_high = f_cross*1.15
ac dec 500 $&near_low $&near_high
let lp = v(lp)/v(vin)
let bp = v(bp)/v(vin)
let hp = v(hp)/v(vin)
let bs = v(bs)/v(vin)
let ap = v(ap)/v(vin)
wrdata b_vin_low_near.dat lp bp hp bs ap
let level = vref_v + vin_dc_v
alter @vsig[dc] = $&level
ac dec 50 100 1e6
let lp = v(lp)/v(vin)
let bp = v(bp)/v(vin)
let hp = v(hp)/v(vin)
let bs = v(bs)/v(vin)
let ap = v(ap)/v(vin)
wrdata b_vin_high.dat lp bp hp bs ap
let lp_phase = cph(lp)
let lp_lag = pi*floor(lp_phase[0]/pi + 0.5) - lp_phase
let f_cross = vecmin(real(frequency) + 1e12*(lp_lag lt pi/2))
let f_before = vecmax(real(frequency)*(real(frequency) lt f_cross))
let near_low = f_before/1.15
let near_high = f_cross*1.15
ac dec 500 $&near_low $&near_high
let lp = v(lp)/v(vin)
let bp = v(bp)/v(vin)
let hp = v(hp)/v(vin)
let bs = v(bs)/v(vin)
let ap = v(ap)/v(vin)
wrdata b_vin_high_near.dat lp bp hp bs ap
alter @vsig[dc] = $&vref_v

.endc

.end
