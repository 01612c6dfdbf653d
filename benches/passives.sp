Moivo drawn passives: R2/R1 of moivo_res and C1/C2 of moivo_cap

.include ip/moivo_res.sp
.include ip/moivo_cap.sp

* resistors, 50 mV across each unit around VREF, through 10 kOhm
* The far ends sit on VREF sources that read the current.
vin_src vin_s 0 {vref + 0.05}
rvin vin_s vin 10k
vr2a_src r2a_s 0 {vref + 0.2}
rr2a r2a_s r2a 10k
vx x_ret 0 {vref}
rx x_ret x 1
vr2b r2b_ret 0 {vref}
rr2b r2b_ret r2b 1
xres vin x r2a r2b 0 moivo_res

* capacitors, 1 V AC at VREF through 10 kOhm
vbp_src bp_s 0 dc {vref} ac 1
rbp bp_s bp 10k
vlp_src lp_s 0 dc {vref} ac 1
rlp lp_s lp 10k
xcap bp lp 0 moivo_cap

.control
op
let r1 = (v(vin) - v(x_ret)) / i(vx)
let r2 = (v(r2a) - v(r2b_ret)) / i(vr2b)
let r1_k = r1 / 1k
let r2_k = r2 / 1k
let ratio = r2 / r1
echo "r1_kohm = $&r1_k"
echo "r2_kohm = $&r2_k"
echo "r2_r1_ratio = $&ratio"

* C from the current through the source resistor at 10 kHz, where 10 kOhm is a tenth of |Z|
ac lin 1 10k 10k
let c1 = mag((v(bp_s) - v(bp)) / 10k / v(bp)) / (2 * pi * 10k)
let c2 = mag((v(lp_s) - v(lp)) / 10k / v(lp)) / (2 * pi * 10k)
let c1_p = c1 / 1p
let c2_p = c2 / 1p
let cratio = c1 / c2
echo "c1_pf = $&c1_p"
echo "c2_pf = $&c2_p"
echo "c1_c2_ratio = $&cratio"
.endc

.end
