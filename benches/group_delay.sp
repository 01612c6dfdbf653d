Moivo AP response over VIN at the middle codes of both ranges, 100 points a decade for group delay

.param range=0 fcode=4 qcode=1
.include benches/pins.sp
vpd pd_s 0 0
vsig sig 0 dc {vref} ac 1
rsig sig vin 10k

.control
save vin ap
set wr_singlescale
set wr_vecnames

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
  reset
  ac dec 100 $start $&stop
  let ap_re = real(v(ap)/v(vin))
  let ap_im = imag(v(ap)/v(vin))
  wrdata group_delay_{$band}.dat ap_re ap_im
  let points = length(frequency)
  echo "group_delay_{$band}_points = $&points"
  destroy all
end
.endc

.end
