Moivo wake from the power-down steady state, at the range and codes given by range, fcode and qcode

.param range=0 fcode=4 qcode=1
.include benches/pins.sp

* PD is high at the operating point, which is the power-down steady state, and released at 10 us
vpd pd_s 0 pwl(0 {vdd} 10u {vdd} 10.1u 0)
vsig sig 0 dc {vref}
rsig sig vin 10k

* settle bound and run length
* The bound is 100 us for the bias chain plus 4.14 envelope time constants Q/(pi f0) at the nominal
* f0 and Q of the code: 1.8 covers f0 25 % low with Q 35 % high, and ln 10 takes a 10 mV error
* into the 1 mV band. The run goes 0.5 ms past the bound, so the final window lies after it.
.param f0_nominal={1e3*(fcode + 1)*(1 + 9*range)}
.param q_nominal={4/(qcode + 1)}
.param bound={100e-6 + 4.14*q_nominal/(3.14159265*f0_nominal)}
vbound bound_node 0 {bound}
rbound bound_node 0 1meg

.control
set noaskquit
save v(lp) v(bp) v(vref) vdd#branch bound_node
op
let bound_op = v(bound_node)
let t_end_op = 10e-6 + bound_op + 0.5e-3
let t_final_op = t_end_op - 0.2e-3
set bound = "$&bound_op"
set t_end = "$&t_end_op"
set t_final = "$&t_final_op"
tran 1u $t_end

* A run that stops short leaves out its figures, so its rows fail.
let t_done = time[length(time) - 1]
if t_done < 0.999*$t_end
  echo "wake_stopped_at_us = $&t_done"
else
  * LP within 1 mV of its DC over the last 0.2 ms, from the PD edge
  meas tran lp_final avg v(lp) from=$t_final to=$t_end
  meas tran bp_final avg v(bp) from=$t_final to=$t_end
  meas tran vref_final avg v(vref) from=$t_final to=$t_end
  meas tran idd_final avg vdd#branch from=$t_final to=$t_end
  let outside = (time ge 10e-6) * (abs(v(lp) - lp_final) gt 1e-3)
  let t_last = vecmax(outside*time)
  let settle_us = 0
  if t_last > 10e-6
    let settle_us = (t_last - 10e-6)*1e6
  end
  let bound_us = $bound*1e6
  let idd_ua = -idd_final*1e6
  let lp_dc_mv = (lp_final - vref_final)*1e3
  let bp_dc_mv = (bp_final - vref_final)*1e3
  echo "modes_wake_settle_us = $&settle_us"
  echo "modes_wake_bound_us = $&bound_us"
  echo "modes_wake_idd_ua = $&idd_ua"
  echo "wake_lp_dc_mv = $&lp_dc_mv"
  echo "wake_bp_dc_mv = $&bp_dc_mv"
end
.endc

.end
