Moivo supply current in power-down, range B, F = 7, Q code 7

.param range=1 fcode=7 qcode=7
.include benches/pins.sp

vpd pd_s 0 {vdd}
vsig sig 0 dc {vref}
rsig sig vin 10k

.control
save vdd#branch
tran 100n 50u
meas tran idd_pd avg vdd#branch from=30u to=50u
let pd_current_na = (-idd_pd - @ibias[dc])*1e9
echo "pd_current_na = $&pd_current_na"
.endc

.end
