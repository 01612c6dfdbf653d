Moivo supply current at the operating point with PD low, at the F and Q codes given by fcode and qcode, range B then range A

.param range=1 fcode=7 qcode=7
.include benches/pins.sp
vpd pd_s 0 0
vsig sig 0 dc {vref}
rsig sig vin 10k

.control
save vdd#branch
op
let idd_b_ua = -vdd#branch*1e6
echo "idd_b_ua = $&idd_b_ua"

alterparam range=0
reset
op
let idd_a_ua = -vdd#branch*1e6
echo "idd_a_ua = $&idd_a_ua"
.endc

.end
