Moivo LP distortion, range A, F = 4, Q code 1, 100 mVpp at 1250 Hz

.param range=0 fcode=4 qcode=1 fin=1250
.include benches/pins.sp
vpd pd_s 0 0
vsig sig 0 dc {vref} sin({vref} 0.05 {fin})
rsig sig vin 10k

* 8 periods to settle, then 8 periods that the measurement takes
.control
save lp vref
tran 4u 12.8m 0 4u
let lp = v(lp) - v(vref)
set wr_singlescale
set wr_vecnames
wrdata thd.dat lp
.endc

.end
