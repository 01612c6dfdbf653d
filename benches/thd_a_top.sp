Moivo LP distortion, range A, F = 7, Q code 1, 100 mVpp at 2000 Hz

.param range=0 fcode=7 qcode=1 fin=2000
.include benches/pins.sp
vpd pd_s 0 0
vsig sig 0 dc {vref} sin({vref} 0.05 {fin})
rsig sig vin 10k

* 8 periods to settle, then 8 periods that the measurement takes
.control
save lp vref
tran 2.5u 8m 0 2.5u
let lp = v(lp) - v(vref)
set wr_singlescale
set wr_vecnames
wrdata thd.dat lp
.endc

.end
