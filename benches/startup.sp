Moivo start-up bench: constant-gm cell after PD falls and at power-up

.include ip/moivo.sp

* mode 0 holds VDD and drops PD at 20 us, mode 1 ramps VDD from 10 to 20 us with PD low
.param mode=0

vdd vdd 0 pwl(0 {vdd*(1-mode)} 10u {vdd*(1-mode)} 20u {vdd})
vpd pd_s 0 pwl(0 {vdd*(1-mode)} 20u {vdd*(1-mode)} 20.1u 0)
rpd pd_s pd 1k
ibias ibias 0 {iref}
vvref vref_s 0 {vref}
rvref vref_s vref 1k
vvin vin_s 0 {vref}
rvin vin_s vin 1k

* code pins, range A, F = 0, Qc = 1
vlow low_s 0 0
vhigh high_s 0 pwl(0 {vdd*(1-mode)} 10u {vdd*(1-mode)} 20u {vdd})
rrange low_s range 1k
rf0 low_s f0 1k
rf1 low_s f1 1k
rf2 low_s f2 1k
rq0 high_s q0 1k
rq1 low_s q1 1k
rq2 low_s q2 1k

* top-level wiring
xcore vin vref x bp lp iinta iintb
+ on_a0 on_a1 on_a2 on_a3 off_a0 off_a1 off_a2 off_a3 on_b0 on_b1 on_b2 on_b3 off_b0 off_b1 off_b2 off_b3
+ iq r2a r2b vdd 0 moivo_core
xcgm r2a r2b icgm_m pd vdd 0 moivo_cgm
vmeter icgm icgm_m 0
xdac ibias icgm iinta iintb iq php pap pbs range f0 f1 f2 q0 q1 q2 pd
+ on_a0 on_a1 on_a2 on_a3 off_a0 off_a1 off_a2 off_a3 on_b0 on_b1 on_b2 on_b3 off_b0 off_b1 off_b2 off_b3 vdd 0 moivo_dac

* loads
cbp bp 0 2p
clp lp 0 2p
xl_php php php 0 0 sg13_lv_nmos w=1u l=4u
xl_pap pap pap 0 0 sg13_lv_nmos w=1u l=4u
xl_pbs pbs pbs 0 0 sg13_lv_nmos w=1u l=4u

.option method=gear reltol=1e-4
.save v(vdd) v(pd) i(vmeter)

.control
set noaskquit

* The settling time is the last exit from a 5 % band around the final current,
* measured from PD crossing VDD/2 (mode 0) or VDD reaching 90 % (mode 1).
* Every measure is cleared before it is taken, so that a failed one in mode 1
* voids the run instead of reporting what mode 0 found.
let tstart = 0
let tout = 0
foreach m 0 1
  alterparam mode=$m
  reset
  unlet tstart tout
  tran 5n 150u 0 10n
  let icgm = i(vmeter)
  let ifinal = icgm[length(icgm)-1]
  let vfinal = v(vdd)[length(icgm)-1]
  let band = abs(icgm-ifinal)/abs(ifinal)-0.05
  if $m = 0
    meas tran tstart when v(pd)=vfinal/2 fall=1
  else
    meas tran tstart when v(vdd)=0.9*vfinal rise=1
  end
  meas tran tout when band=0 cross=last
  let settle = (tout-tstart)*1e6
  * a current already inside the band when VDD reaches 90 % counts as settled at once
  if settle < 0
    let settle = 0
  end
  let ina = ifinal*1e9
  if $m = 0
    echo "pd_settle_us = $&settle"
    echo "icgm_final_pd_na = $&ina"
    set ifinal_pd = "$&ifinal"
  else
    echo "ramp_settle_us = $&settle"
    echo "icgm_final_ramp_na = $&ina"
    let match = abs(ifinal/$ifinal_pd - 1)*100
    echo "icgm_match_pct = $&match"
  end
end
.endc

.end
