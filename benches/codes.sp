Moivo AC response at every F code and every Q code

.param range=0 fcode=4 qcode=1
.include benches/pins.sp
vpd pd_s 0 0
vsig sig 0 dc {vref} ac 1
rsig sig vin 10k

* Each code is swept at 50 points a decade over four decades, then at 500 points a decade from
* 15 % under the last point where LP lags its DC phase by less than 90 deg to 15 % over the next,
* which holds f0 and the band where the shape error peaks (codes_a_f0_near.dat).
.control
save vin lp bp hp bs ap
set wr_singlescale
set wr_vecnames

* every F at Q code 1, then every Q code at F = 4, in each range
foreach rng 0 1
  alterparam range=$rng
  if $rng = 0
    set band = a
    set start = 10
  else
    set band = b
    set start = 100
  end
  let stop = $start*1e4
  foreach sweep 0 1
    foreach code 0 1 2 3 4 5 6 7
      if $sweep = 0
        alterparam fcode=$code
        alterparam qcode=1
        set name = f{$code}
      else
        alterparam fcode=4
        alterparam qcode=$code
        set name = q{$code}
      end
      reset
      ac dec 50 $start $&stop
      let lp_re = real(v(lp)/v(vin))
      let lp_im = imag(v(lp)/v(vin))
      let bp_re = real(v(bp)/v(vin))
      let bp_im = imag(v(bp)/v(vin))
      let hp_re = real(v(hp)/v(vin))
      let hp_im = imag(v(hp)/v(vin))
      let bs_re = real(v(bs)/v(vin))
      let bs_im = imag(v(bs)/v(vin))
      let ap_re = real(v(ap)/v(vin))
      let ap_im = imag(v(ap)/v(vin))
      set file = codes_{$band}_{$name}.dat
      wrdata $file lp_re lp_im bp_re bp_im hp_re hp_im bs_re bs_im ap_re ap_im
      let lp_phase = cph(v(lp)/v(vin))
      let lp_lag = pi*floor(lp_phase[0]/pi + 0.5) - lp_phase
      let f_cross = vecmin(real(frequency) + 1e12*(lp_lag lt pi/2))
      let f_before = vecmax(real(frequency)*(real(frequency) lt f_cross))
      let near_low = f_before/1.15
      let near_high = f_cross*1.15
      ac dec 500 $&near_low $&near_high
      let lp_re = real(v(lp)/v(vin))
      let lp_im = imag(v(lp)/v(vin))
      let bp_re = real(v(bp)/v(vin))
      let bp_im = imag(v(bp)/v(vin))
      let hp_re = real(v(hp)/v(vin))
      let hp_im = imag(v(hp)/v(vin))
      let bs_re = real(v(bs)/v(vin))
      let bs_im = imag(v(bs)/v(vin))
      let ap_re = real(v(ap)/v(vin))
      let ap_im = imag(v(ap)/v(vin))
      set file = codes_{$band}_{$name}_near.dat
      wrdata $file lp_re lp_im bp_re bp_im hp_re hp_im bs_re bs_im ap_re ap_im
      destroy all
    end
  end
end
.endc

.end
