Moivo supply current and output DC at the top F code and Q code 7, range B then range A

.param range=1 fcode=7 qcode=7
.include benches/pins.sp

* power-down released at 5 us with a 100 ns edge
vpd pd_s 0 pwl(0 {vdd} 5u {vdd} 5.1u 0)
vsig sig 0 dc {vref}
rsig sig vin 10k

.control
save vdd#branch vref lp bp hp bs ap
tran 5n 300u 0 10n
meas tran idd_b avg vdd#branch from=200u to=300u
let idd_b_top_ua = -idd_b*1e6
echo "idd_b_top_ua = $&idd_b_top_ua"

* output DC from VREF, worst magnitude over the five outputs
meas tran dc_vref avg v(vref) from=200u to=300u
let offset_max = 0
foreach node lp bp hp bs ap
  meas tran dc_out avg v($node) from=200u to=300u
  let dc_mv = (dc_out - dc_vref)*1e3
  echo "dc_{$node}_mv = $&dc_mv"
  if abs(dc_mv) > offset_max
    let offset_max = abs(dc_mv)
  end
  unlet dc_out
end
echo "output_offset_mv = $&offset_max"

alterparam range=0
reset
tran 5n 300u 0 10n
meas tran idd_a avg vdd#branch from=200u to=300u
let idd_a_top_ua = -idd_a*1e6
echo "idd_a_top_ua = $&idd_a_top_ua"
.endc

.end
