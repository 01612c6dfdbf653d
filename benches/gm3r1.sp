Moivo Q loop: gm3 R1 at every Q code, range A, F = 4

.param range=0 fcode=4 qcode=1
.include benches/pins.sp
vpd pd_s 0 0
vsig sig 0 dc {vref} ac 1
rsig sig vin 10k

* X = VIN - gm3 R1 BP, so gm3 R1 is (VIN - X)/BP. It is read at 500 Hz, a tenth of f0, where the
* X-node pole and the integrator phase errors do not enter.
.control
save vin bp xdut.x
foreach code 0 1 2 3 4 5 6 7
  alterparam qcode=$code
  reset
  ac lin 1 500 500
  let k = mag((v(vin) - v(xdut.x))/v(bp))
  let kv = k
  echo "gm3r1_q{$code} = $&kv"
end
.endc

.end
