Moivo distortion at f0 at the rated input, range A, F = 4, Q code 1

.param range=0 fcode=4 qcode=1 vin_mvpp=10
.csparam vref_v={vref}
.csparam amplitude={vin_mvpp/2000}
.csparam source_mvpp={vin_mvpp}
.csparam sweep_low={1k*10**range}
.csparam sweep_high={20k*10**range}
.include benches/pins.sp
vpd pd_s 0 0
vsig sig 0 dc {vref} ac 1 sin({vref} {vin_mvpp/2000} 5k)
rsig sig vin 10k

.control
save vin lp bp hp bs ap vref

echo "rated_source_mvpp = $&source_mvpp"

* f0 where BP crosses its centre phase
ac dec 200 $&sweep_low $&sweep_high
let bp_phase = 180/pi*cph(v(bp)/v(vin))
meas ac f0_hz when bp_phase=0

* 8 periods to settle, then 8 that the measurement takes
set fin = $&f0_hz
let step = 1/(f0_hz*256)
let stop = 16/f0_hz
alter @vsig[sin] = [ $&vref_v $&amplitude $&f0_hz ]
tran $&step $&stop 0 $&step
let vin = v(vin) - v(vref)
let lp = v(lp) - v(vref)
let bp = v(bp) - v(vref)
let hp = v(hp) - v(vref)
let bs = v(bs) - v(vref)
let ap = v(ap) - v(vref)
let frequency = 0*time + $fin
set wr_singlescale
set wr_vecnames
wrdata rated.dat vin lp bp hp bs ap frequency
.endc

.end
