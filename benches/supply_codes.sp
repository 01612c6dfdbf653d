Moivo supply current at the F code and Q code given by fcode and qcode, range B then range A

.param range=1 fcode=7 qcode=7
.include benches/pins.sp

* power-down released at 5 us with a 100 ns edge
vpd pd_s 0 pwl(0 {vdd} 5u {vdd} 5.1u 0)
vsig sig 0 dc {vref}
rsig sig vin 10k

.control
save vdd#branch

* the 10 ns step limit of bench supply, which carries the PD edge through
tran 5n 300u 0 10n
meas tran idd_b avg vdd#branch from=200u to=300u
let idd_b_ua = -idd_b*1e6
echo "idd_b_ua = $&idd_b_ua"

alterparam range=0
reset
tran 5n 300u 0 10n
meas tran idd_a avg vdd#branch from=200u to=300u
let idd_a_ua = -idd_a*1e6
echo "idd_a_ua = $&idd_a_ua"
.endc

.end
