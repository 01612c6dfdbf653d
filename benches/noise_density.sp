Moivo LP, BP and HP output noise in both ranges, at the F code given by fcode and Q code 1

.param range=0 fcode=4 qcode=1
.include benches/pins.sp
vpd pd_s 0 0
vsig sig 0 dc {vref} ac 1
rsig sig vin 10k

.control
set wr_singlescale
set wr_vecnames

foreach rng 0 1
  alterparam range=$rng
  if $rng = 0
    set band = a
  else
    set band = b
  end
  reset

  * one noise run for each output, each total integrated as in bench noise
  foreach node lp bp hp
    noise v($node) vsig dec 50 10 1e6 1
    let total_uv = onoise_total*1e6
    echo "{$node}_noise_{$band}_uv = $&total_uv"
    setplot previous
    let {$node} = onoise_spectrum
    wrdata noise_{$band}_{$node}.dat {$node}
    destroy all
  end
end
.endc

.end
