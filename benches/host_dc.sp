Moivo host interface at DC: VIN range, IBIAS pin, code-pin thresholds and capacitance

.param range=0 fcode=4 qcode=1
.csparam vref_v={vref}
.csparam vdd_v={vdd}
.csparam iref_a={iref}
.include benches/pins.sp
vpd pd_s 0 0
vsig sig 0 dc {vref}
rsig sig vin 10k

.control
save vin vref lp bp hp bs ap ibias
+ xdut.xdac.range_n xdut.xdac.f0_n xdut.xdac.f1_n xdut.xdac.f2_n
+ xdut.xdac.q0_n xdut.xdac.q1_n xdut.xdac.q2_n xdut.xdac.pd_n
+ vrange#branch vf0#branch vf1#branch vf2#branch vq0#branch vq1#branch vq2#branch vpd#branch
set wr_singlescale
set wr_vecnames

* code-pin sweep limits, made here in the constant plot so that every later plot sees them
let half_vdd = vdd_v/2
let sweep_low = 0.35*vdd_v
let sweep_high = 0.65*vdd_v

* IBIAS pin at 80, 100 and 120 % of the reference
alter @ibias[dc] = $&iref_a
op
let ibias_pin_v = v(ibias)
echo "ibias_pin_v = $&ibias_pin_v"
let current = iref_a*1.2
alter @ibias[dc] = $&current
op
let ibias_pin_high_v = v(ibias)
echo "ibias_pin_high_v = $&ibias_pin_high_v"
let current = iref_a*0.8
alter @ibias[dc] = $&current
op
let ibias_pin_low_v = v(ibias)
echo "ibias_pin_low_v = $&ibias_pin_low_v"
alter @ibias[dc] = $&iref_a

* VIN DC from VREF - 0.4 V to VREF + 0.4 V
let low = vref_v - 0.4
let high = vref_v + 0.4
set vin_low = $&low
set vin_high = $&high
dc vsig $vin_low $vin_high 10m
let vin = v(vin) - v(vref)
let lp = v(lp) - v(vref)
let bp = v(bp) - v(vref)
let hp = v(hp) - v(vref)
let bs = v(bs) - v(vref)
let ap = v(ap) - v(vref)
wrdata host_dc_a.dat vin lp bp hp bs ap

* code-pin thresholds, each pin swept from 35 % to 65 % of VDD with the others at their codes
* Shell variables carry each threshold past the next sweep, which starts a new plot.
dc vrange $&sweep_low $&sweep_high 10m
meas dc range_threshold_v when v(xdut.xdac.range_n)=half_vdd
set range_threshold = $&range_threshold_v
dc vf0 $&sweep_low $&sweep_high 10m
meas dc f0_threshold_v when v(xdut.xdac.f0_n)=half_vdd
set f0_threshold = $&f0_threshold_v
dc vf1 $&sweep_low $&sweep_high 10m
meas dc f1_threshold_v when v(xdut.xdac.f1_n)=half_vdd
set f1_threshold = $&f1_threshold_v
dc vf2 $&sweep_low $&sweep_high 10m
meas dc f2_threshold_v when v(xdut.xdac.f2_n)=half_vdd
set f2_threshold = $&f2_threshold_v
dc vq0 $&sweep_low $&sweep_high 10m
meas dc q0_threshold_v when v(xdut.xdac.q0_n)=half_vdd
set q0_threshold = $&q0_threshold_v
dc vq1 $&sweep_low $&sweep_high 10m
meas dc q1_threshold_v when v(xdut.xdac.q1_n)=half_vdd
set q1_threshold = $&q1_threshold_v
dc vq2 $&sweep_low $&sweep_high 10m
meas dc q2_threshold_v when v(xdut.xdac.q2_n)=half_vdd
set q2_threshold = $&q2_threshold_v
dc vpd $&sweep_low $&sweep_high 10m
meas dc pd_threshold_v when v(xdut.xdac.pd_n)=half_vdd
set pd_threshold = $&pd_threshold_v
let thresholds = vector(8)
let thresholds[0] = $range_threshold
let thresholds[1] = $f0_threshold
let thresholds[2] = $f1_threshold
let thresholds[3] = $f2_threshold
let thresholds[4] = $q0_threshold
let thresholds[5] = $q1_threshold
let thresholds[6] = $q2_threshold
let thresholds[7] = $pd_threshold
let code_threshold_min_pct = 100*vecmin(thresholds)/vdd_v
let code_threshold_max_pct = 100*vecmax(thresholds)/vdd_v
echo "code_threshold_min_pct = $&code_threshold_min_pct"
echo "code_threshold_max_pct = $&code_threshold_max_pct"

* code-pin capacitance from each pin's current at 100 kHz, all pins driven at once
* One pin at a time read the same greatest capacitance at tt.
alter @vrange[acmag] = 1
alter @vf0[acmag] = 1
alter @vf1[acmag] = 1
alter @vf2[acmag] = 1
alter @vq0[acmag] = 1
alter @vq1[acmag] = 1
alter @vq2[acmag] = 1
alter @vpd[acmag] = 1
ac lin 1 100k 100k
let cin = vector(8)
let cin[0] = abs(imag(vrange#branch))/(2*pi*100k)
let cin[1] = abs(imag(vf0#branch))/(2*pi*100k)
let cin[2] = abs(imag(vf1#branch))/(2*pi*100k)
let cin[3] = abs(imag(vf2#branch))/(2*pi*100k)
let cin[4] = abs(imag(vq0#branch))/(2*pi*100k)
let cin[5] = abs(imag(vq1#branch))/(2*pi*100k)
let cin[6] = abs(imag(vq2#branch))/(2*pi*100k)
let cin[7] = abs(imag(vpd#branch))/(2*pi*100k)
let code_cin_max_ff = vecmax(cin)*1e15
echo "code_cin_max_ff = $&code_cin_max_ff"

* VIN DC in range B
alterparam range=1
reset
dc vsig $vin_low $vin_high 10m
let vin = v(vin) - v(vref)
let lp = v(lp) - v(vref)
let bp = v(bp) - v(vref)
let hp = v(hp) - v(vref)
let bs = v(bs) - v(vref)
let ap = v(ap) - v(vref)
wrdata host_dc_b.dat vin lp bp hp bs ap
.endc

.end
