Moivo mode changes: RANGE B to A to B to A, then F from 3 to 4, then Q code 0 to 7 to 0 at F = 0, with 100 ns edges

.include ip/moivo.sp

* event times
* The run starts in range B at its operating point, so the first edge leaves a long stay in range B.
.param t_a_first=0.2m t_b=1.6m t_a=2.0m t_f=3.4m t_end=5.0m edge=100n

vdd vdd 0 {vdd}
vref_src vref_s 0 {vref}
rref vref_s vref 1k
ibias ibias 0 {iref}
vsig sig 0 dc {vref}
rsig sig vin 10k

* code pins through 1 kOhm, Q code 1 in the first run
vrange range_s 0 pwl(0 {vdd} {t_a_first} {vdd} {t_a_first+edge} 0 {t_b} 0 {t_b+edge} {vdd} {t_a} {vdd}
+ {t_a+edge} 0)
rrange range_s range 1k
vpd pd_s 0 0
rpd pd_s pd 1k

* F from 3 to 4 turns every F bit over, F2 included
vfrise frise_s 0 pwl(0 0 {t_f} 0 {t_f+edge} {vdd})
vffall ffall_s 0 pwl(0 {vdd} {t_f} {vdd} {t_f+edge} 0)
rf0 ffall_s f0 1k
rf1 ffall_s f1 1k
rf2 frise_s f2 1k
vq0 q0_s 0 pwl(0 {vdd} 1 {vdd})
vq12 q12_s 0 pwl(0 0 1 0)
rq0 q0_s q0 1k
rq1 q12_s q1 1k
rq2 q12_s q2 1k

xdut vin vref ibias range f0 f1 f2 q0 q1 q2 pd lp bp hp bs ap vdd 0 moivo

* pin loads
clp lp 0 2p
cbp bp 0 2p
chp hp 0 2p
cbs bs 0 2p
cap ap 0 2p

.nodeset v(lp)={vref} v(bp)={vref} v(hp)={vref} v(bs)={vref} v(ap)={vref}

.control
set noaskquit
save v(lp) v(hp) v(bs) v(ap) v(vdd) vdd#branch
tran 1u 5m
let t_done = time[length(time) - 1]
if t_done < 4.999e-3
  let t_done_us = t_done*1e6
  echo "modes_stopped_at_us = $&t_done_us"
  quit
end

* Each output must come back within 1 mV of the DC that it holds at the end of its window, read over
* the last 0.2 ms of the window, as must the supply. A RANGE edge also moves the pool bias, so HP, BS
* and AP are judged beside LP. Each measure is cleared before the next event so that a failed one can
* never report the value of the event before. Events are numbered because the control language
* compares numbers, not words, in an if.
foreach index 0 1 2 3
  unlet idd_final
  if $index = 0
    set event = range_a_first
    let t0 = 0.2e-3
    let t1 = 1.6e-3
  end
  if $index = 1
    set event = range_b
    let t0 = 1.6e-3
    let t1 = 2.0e-3
  end
  if $index = 2
    set event = range_a
    let t0 = 2.0e-3
    let t1 = 3.4e-3
  end
  if $index = 3
    set event = fcode
    let t0 = 3.4e-3
    let t1 = 5.0e-3
  end
  let tf = t1 - 0.2e-3
  set t_from = "$&tf"
  set t_to = "$&t1"
  let window = (time ge t0) * (time le t1)
  let pool_settle = 0
  foreach output 0 1 2 3
    if $output = 0
      set node = lp
    end
    if $output = 1
      set node = hp
    end
    if $output = 2
      set node = bs
    end
    if $output = 3
      set node = ap
    end
    unlet dc_final
    meas tran dc_final avg v($node) from=$t_from to=$t_to
    let outside = window * (abs(v($node) - dc_final) gt 1e-3)
    let t_last = vecmax(outside * time)
    let settle = 0
    if t_last > t0
      let settle = (t_last - t0)*1e6
    end
    if $output = 0
      echo "modes_{$event}_settle_us = $&settle"
    else
      echo "modes_{$event}_{$node}_settle_us = $&settle"
      if settle > pool_settle
        let pool_settle = settle
      end
    end
  end
  meas tran idd_final avg vdd#branch from=$t_from to=$t_to
  let idd_ua = -idd_final*1e6
  echo "modes_{$event}_pool_settle_us = $&pool_settle"
  echo "modes_{$event}_idd_ua = $&idd_ua"
end

* Q code steps at range A, F = 0, the slowest code
* A second run starts from the operating point at Q code 0, steps to code 7 at 10 us and back to
* code 0 at 1.3 ms. Each window ends 0.5 ms past its bound (modes_qcode_up_settle,
* modes_qcode_down_settle), so the final DC is read after the bound.
let vdd_level = v(vdd)[0]
set high = "$&vdd_level"
alter @vrange[pwl] = [ 0 0 1 0 ]
alter @vffall[pwl] = [ 0 0 1 0 ]
alter @vfrise[pwl] = [ 0 0 1 0 ]
alter @vq0[pwl] = [ 0 0 10e-6 0 10.1e-6 $high 1.3e-3 $high 1.3001e-3 0 ]
alter @vq12[pwl] = [ 0 0 10e-6 0 10.1e-6 $high 1.3e-3 $high 1.3001e-3 0 ]
tran 1u 7.2m
let t_done = time[length(time) - 1]
if t_done < 7.199e-3
  let t_done_us = t_done*1e6
  echo "modes_qcode_stopped_at_us = $&t_done_us"
  quit
end

foreach index 0 1
  unlet lp_final
  unlet idd_final
  if $index = 0
    set event = qcode_up
    let t0 = 10e-6
    let t1 = 1.3e-3
  end
  if $index = 1
    set event = qcode_down
    let t0 = 1.3e-3
    let t1 = 7.2e-3
  end
  let tf = t1 - 0.2e-3
  set t_from = "$&tf"
  set t_to = "$&t1"
  meas tran lp_final avg v(lp) from=$t_from to=$t_to
  meas tran idd_final avg vdd#branch from=$t_from to=$t_to
  let outside = (time ge t0) * (time le t1) * (abs(v(lp) - lp_final) gt 1e-3)
  let t_last = vecmax(outside * time)
  let settle = 0
  if t_last > t0
    let settle = (t_last - t0)*1e6
  end
  let idd_ua = -idd_final*1e6
  echo "modes_{$event}_settle_us = $&settle"
  echo "modes_{$event}_idd_ua = $&idd_ua"
end

.endc

.end
