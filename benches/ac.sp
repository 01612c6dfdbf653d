Moivo AC response at the middle codes of both ranges

.param range=0 fcode=4 qcode=1
.include benches/pins.sp
vpd pd_s 0 0
vsig sig 0 dc {vref} ac 1
rsig sig vin 10k

* Each range is swept at 50 points a decade over four decades, then at 500 points a decade from
* 15 % under the last point where LP lags its DC phase by less than 90 deg to 15 % over the next,
* which holds f0 and the band where the shape error peaks (ac_a_near.dat).
.control
save vin lp bp hp bs ap
set wr_singlescale
set wr_vecnames

* range A
ac dec 50 10 1e5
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
wrdata ac_a.dat lp_re lp_im bp_re bp_im hp_re hp_im bs_re bs_im ap_re ap_im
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
wrdata ac_a_near.dat lp_re lp_im bp_re bp_im hp_re hp_im bs_re bs_im ap_re ap_im

* range B
alterparam range=1
reset
ac dec 50 100 1e6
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
wrdata ac_b.dat lp_re lp_im bp_re bp_im hp_re hp_im bs_re bs_im ap_re ap_im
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
wrdata ac_b_near.dat lp_re lp_im bp_re bp_im hp_re hp_im bs_re bs_im ap_re ap_im
.endc

.end
