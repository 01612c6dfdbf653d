Moivo supply current and output DC at the top F code and Q code 7, range B after PD, then range A

.param range=1 fcode=7 qcode=7 pd_start=1
.include benches/pins.sp

* power-down released at 5 us with a 100 ns edge
vpd pd_s 0 pwl(0 {vdd*pd_start} 5u {vdd*pd_start} 5.1u 0)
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

* Range A is still waking 300 us after PD at this code, so its settled current is read at the
* operating point, which the range-B window matches to 0.01 uA.
alterparam range=0
alterparam pd_start=0
reset
op
let idd_a_top_ua = -vdd#branch*1e6
echo "idd_a_top_ua = $&idd_a_top_ua"
.endc

.end
