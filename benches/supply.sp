Moivo supply current at the top F code and Q code 7, range B then range A

.param range=1 fcode=7 qcode=7 pdstart=1
.include benches/pins.sp

* power-down released at 5 us with a 100 ns edge
vpd pd_s 0 pwl(0 {vdd*pdstart} 5u {vdd*pdstart} 5.1u 0)
vsig sig 0 dc {vref}
rsig sig vin 10k

.control
save vdd#branch
tran 0.1u 600u 0 0.5u
meas tran idd_b avg vdd#branch from=400u to=600u
let idd_b_top_ua = -idd_b*1e6
echo "idd_b_top_ua = $&idd_b_top_ua"

* Range A is taken with PD held low, because the PD edge in range A stops ngspice with
* "timestep too small" about 3 us after the edge.
alterparam range=0
alterparam pdstart=0
reset
tran 0.1u 600u 0 0.5u
meas tran idd_a avg vdd#branch from=400u to=600u
let idd_a_top_ua = -idd_a*1e6
echo "idd_a_top_ua = $&idd_a_top_ua"
.endc

.end
