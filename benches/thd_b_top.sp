Moivo LP distortion, range B, F = 7, Q code 1, 100 mVpp at 20000 Hz

.param range=1 fcode=7 qcode=1 fin=20000
.include benches/pins.sp
vpd pd_s 0 0
vsig sig 0 dc {vref} sin({vref} 0.05 {fin})
rsig sig vin 10k

* 8 periods to settle, then 8 periods that the measurement takes
.control
save lp vref
tran 0.25u 0.8m 0 0.25u
let lp = v(lp) - v(vref)
set wr_singlescale
set wr_vecnames
wrdata thd.dat lp
.endc

.end
