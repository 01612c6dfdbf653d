Moivo integrators in place: phase error at unity gain, both ranges, F = 4, 0 and 7, Q code 1

.param range=0 fcode=4 qcode=1
.include benches/pins.sp
vpd pd_s 0 0
vsig sig 0 dc {vref} ac 1
rsig sig vin 10k

* INT1 takes X - LP to BP and INT2 takes BP to LP, so each transfer is the ratio of node voltages.
* An ideal integrator lags by exactly 90 deg where its gain is 1.
* The row's figure is the worst at F = 4. F = 0 and F = 7 are printed under their own names, because
* the open segments load the nodes most at F = 0 and the mirror poles lag most at F = 7.
.control
save vin lp bp xdut.x
let worst = 0
foreach code 4 0 7
  alterparam fcode=$code
  foreach rng 0 1
    alterparam range=$rng
    reset
    if $rng = 0
      ac dec 100 100 1e5
      set name = a
    else
      ac dec 100 1e3 1e6
      set name = b
    end
    if $code = 4
      set tag = $name
    else
      set tag = {$name}_f{$code}
    end
    let h1 = v(bp)/(v(xdut.x) - v(lp))
    let h2 = v(lp)/v(bp)
    let m1 = mag(h1)
    let m2 = mag(h2)
    let p1 = 180/pi*cph(h1) + 90
    let p2 = 180/pi*cph(h2) + 90

    * A failed measure keeps the value of the last loop, so each starts from a marker.
    let fu1 = 0
    let fu2 = 0
    let e1 = 999
    let e2 = 999
    meas ac fu1 when m1=1
    meas ac fu2 when m2=1
    meas ac e1 find p1 at=fu1
    meas ac e2 find p2 at=fu2
    echo "int1_phase_{$tag}_deg = $&e1"
    echo "int2_phase_{$tag}_deg = $&e2"
    let fu1_hz = fu1
    echo "int1_unity_{$tag}_hz = $&fu1_hz"
    if $code = 4
      let worst = max(worst, max(abs(e1), abs(e2)))
    end
  end
end
echo "int_phase_err_deg = $&worst"
.endc

.end
