Moivo integrators in place: phase error at unity gain, both ranges, F = 4, Q code 1

.param range=0 fcode=4 qcode=1
.include benches/pins.sp
vpd pd_s 0 0
vsig sig 0 dc {vref} ac 1
rsig sig vin 10k

* INT1 takes X - LP to BP and INT2 takes BP to LP, so each transfer is the ratio of node voltages.
* An ideal integrator lags by exactly 90 deg where its gain is 1.
.control
save vin lp bp xdut.x
let worst = 0
foreach rng 0 1
  alterparam range=$rng
  reset
  if $rng = 0
    ac dec 100 100 1e5
  else
    ac dec 100 1e3 1e6
  end
  let h1 = v(bp)/(v(xdut.x) - v(lp))
  let h2 = v(lp)/v(bp)
  let m1 = mag(h1)
  let m2 = mag(h2)
  let p1 = 180/pi*cph(h1) + 90
  let p2 = 180/pi*cph(h2) + 90
  meas ac fu1 when m1=1
  meas ac fu2 when m2=1
  meas ac e1 find p1 at=fu1
  meas ac e2 find p2 at=fu2
  if $rng = 0
    echo "int1_phase_a_deg = $&e1"
    echo "int2_phase_a_deg = $&e2"
  else
    echo "int1_phase_b_deg = $&e1"
    echo "int2_phase_b_deg = $&e2"
  end
  let worst = max(worst, max(abs(e1), abs(e2)))
end
echo "int_phase_err_deg = $&worst"
.endc

.end
