Moivo output DC from VREF at the lowest and the top F code of both ranges, Q code 7

.param range=0 fcode=0 qcode=7
.include benches/pins.sp

vpd pd_s 0 0
vsig sig 0 dc {vref}
rsig sig vin 10k

.control
save vref lp bp hp bs ap

* The offset is the operating point itself, which a transient would reach only after the
* range-A wake of several milliseconds.
set offset_f0 = 0
foreach range 0 1
  if $range = 0
    set band = a
  else
    set band = b
  end
  set offset_band = 0
  foreach fcode 0 7
    alterparam range = $range
    alterparam fcode = $fcode
    reset
    op

    * worst magnitude over the five outputs
    let worst = 0
    foreach node lp bp hp bs ap
      let dc_mv = (v($node) - v(vref))*1e3
      echo "dc_{$node}_{$band}_f{$fcode}_mv = $&dc_mv"
      if abs(dc_mv) > worst
        let worst = abs(dc_mv)
      end
    end
    echo "output_offset_{$band}_f{$fcode}_mv = $&worst"
    if worst > $offset_band
      set offset_band = "$&worst"
    end
    if $fcode = 0
      if worst > $offset_f0
        set offset_f0 = "$&worst"
      end
    end
  end
  echo "output_offset_{$band}_mv = $offset_band"
end
echo "output_offset_f0_mv = $offset_f0"
.endc

.end
