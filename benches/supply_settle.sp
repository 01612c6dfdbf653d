Moivo supply current and LP offset after PD is released, up to 2 ms, at the range and codes given by range, fcode and qcode

.param range=1 fcode=7 qcode=7 pd_start=0
.include benches/pins.sp

* PD low for the first operating point. The transient starts from the power-down steady state
* and releases PD at 5 us, as in bench supply.
vpd pd_s 0 pwl(0 {vdd*pd_start} 5u {vdd*pd_start} 5.1u 0)
vsig sig 0 dc {vref}
rsig sig vin 10k

.control
save vdd#branch vref lp
op
let idd_op_ua = -vdd#branch*1e6
let lp_op_mv = (v(lp) - v(vref))*1e3
echo "idd_op_ua = $&idd_op_ua"
echo "lp_op_mv = $&lp_op_mv"

alterparam pd_start=1
reset
tran 1u 2m

* the window of bench supply, then two later ones
meas tran idd_1 avg vdd#branch from=200u to=300u
meas tran idd_2 avg vdd#branch from=900u to=1m
meas tran idd_3 avg vdd#branch from=1.9m to=2m
meas tran lp_1 avg v(lp) from=200u to=300u
meas tran lp_2 avg v(lp) from=900u to=1m
meas tran lp_3 avg v(lp) from=1.9m to=2m
meas tran vref_dc avg v(vref) from=1.9m to=2m
let idd_300u_ua = -idd_1*1e6
let idd_1m_ua = -idd_2*1e6
let idd_2m_ua = -idd_3*1e6
let lp_300u_mv = (lp_1 - vref_dc)*1e3
let lp_1m_mv = (lp_2 - vref_dc)*1e3
let lp_2m_mv = (lp_3 - vref_dc)*1e3
echo "idd_300u_ua = $&idd_300u_ua"
echo "idd_1m_ua = $&idd_1m_ua"
echo "idd_2m_ua = $&idd_2m_ua"
echo "lp_300u_mv = $&lp_300u_mv"
echo "lp_1m_mv = $&lp_1m_mv"
echo "lp_2m_mv = $&lp_2m_mv"
.endc

.end
