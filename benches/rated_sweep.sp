Moivo LP and BP distortion at two inputs, range A, F = 4, at a ratio of f0

* Both inputs are sized so that the larger integrator input (BP, or X - LP above f0) of the
* ideal biquad peaks at 8 mV and 64 mV, which brackets -40 dBc at f0 from fast_hot to tt.
* The record marks a rated input that falls outside the two.
.param range=0 fcode=4 qcode=1 ratio=1
.param q_nominal={4/(qcode + 1)}
.param bp_gain={ratio/sqrt((1 - ratio*ratio)**2 + (ratio/q_nominal)**2)}
.csparam vref_v={vref}
.csparam small={min(0.1, 0.008/(bp_gain*max(1, ratio)))}
.csparam large={min(0.25, 0.064/(bp_gain*max(1, ratio)))}
.csparam ratio_v={ratio}
.include benches/pins.sp
vpd pd_s 0 0
vsig sig 0 dc {vref} ac 1 sin({vref} 0.01 5k)
rsig sig vin 10k

.control
save vin lp bp vref
set wr_singlescale
set wr_vecnames

* f0 where BP crosses its centre phase
ac dec 200 300 30k
let bp_phase = 180/pi*cph(v(bp)/v(vin))
meas ac f0_hz when bp_phase=0
let fin = f0_hz*ratio_v
set fin = $&fin
let step = 1/(fin*128)
let stop = 16/fin
echo "rated_f0_hz = $&f0_hz"

* Shell variables outlive the plot of the AC run, which the first transient replaces.
set step = $&step
set stop = $&stop

* smaller input, 8 periods to settle and 8 to measure
alter @vsig[sin] = [ $&vref_v $&small $fin ]
tran $step $stop 0 $step
let vin = v(vin) - v(vref)
let lp = v(lp) - v(vref)
let bp = v(bp) - v(vref)
let frequency = 0*time + $fin
wrdata rated_1.dat vin lp bp frequency

* larger input
alter @vsig[sin] = [ $&vref_v $&large $fin ]
tran $step $stop 0 $step
let vin = v(vin) - v(vref)
let lp = v(lp) - v(vref)
let bp = v(bp) - v(vref)
let frequency = 0*time + $fin
wrdata rated_2.dat vin lp bp frequency
.endc

.end
