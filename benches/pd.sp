Moivo host currents in the power-down steady state, range B, F = 7, Q code 7

.param range=1 fcode=7 qcode=7
.include benches/pins.sp

vpd pd_s 0 {vdd}
vsig sig 0 dc {vref}
rsig sig vin 10k

.control
save vdd#branch vref_src#branch vsig#branch lp bp xdut.x hp bs ap vref
op

* Current that the host supplies on VDD, VREF and VIN, less IBIAS
* The operating point is the power-down steady state: a transient would leave the floating nodes
* where PD found them, and they drift for seconds.
let idd_na = (-vdd#branch - @ibias[dc])*1e9
let iref_na = -vref_src#branch*1e9
let ivin_na = -vsig#branch*1e9
let pd_current_na = abs(idd_na) + abs(iref_na) + abs(ivin_na)
echo "pd_current_na = $&pd_current_na"
echo "pd_vdd_na = $&idd_na"
echo "pd_vref_na = $&iref_na"
echo "pd_vin_na = $&ivin_na"

* node levels from VREF
let lp_mv = (v(lp) - v(vref))*1e3
let bp_mv = (v(bp) - v(vref))*1e3
let x_mv = (v(xdut.x) - v(vref))*1e3
let hp_mv = (v(hp) - v(vref))*1e3
let bs_mv = (v(bs) - v(vref))*1e3
let ap_mv = (v(ap) - v(vref))*1e3
echo "pd_lp_mv = $&lp_mv"
echo "pd_bp_mv = $&bp_mv"
echo "pd_x_mv = $&x_mv"
echo "pd_hp_mv = $&hp_mv"
echo "pd_bs_mv = $&bs_mv"
echo "pd_ap_mv = $&ap_mv"
.endc

.end
