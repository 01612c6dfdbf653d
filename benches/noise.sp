Moivo LP output noise, range A, F = 4, Q code 1

.param range=0 fcode=4 qcode=1
.include benches/pins.sp
vpd pd_s 0 0
vsig sig 0 dc {vref} ac 1
rsig sig vin 10k

.control
noise v(lp) vsig dec 50 10 1e6 1
setplot noise2
let lp_noise_uv = onoise_total*1e6
echo "lp_noise_uv = $&lp_noise_uv"
.endc

.end
