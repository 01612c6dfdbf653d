Moivo supply current at the top F code and Q code 7, range B then range A

.param range=1 fcode=7 qcode=7
.include benches/pins.sp

* power-down released at 5 us with a 100 ns edge
vpd pd_s 0 pwl(0 {vdd} 5u {vdd} 5.1u 0)
vsig sig 0 dc {vref}
rsig sig vin 10k

.control
save vdd#branch
tran 5n 300u 0 10n
meas tran idd_b avg vdd#branch from=200u to=300u
let idd_b_top_ua = -idd_b*1e6
echo "idd_b_top_ua = $&idd_b_top_ua"

alterparam range=0
reset
tran 5n 300u 0 10n
meas tran idd_a avg vdd#branch from=200u to=300u
let idd_a_top_ua = -idd_a*1e6
echo "idd_a_top_ua = $&idd_a_top_ua"
.endc

.end
