Moivo pool followers, loop gain by voltage injection at FB

.include ip/moivo.sp

* The DAC gives the pools one bias in both ranges, so one range serves
.param range_code=0

* supplies and reference
vdd vdd 0 {vdd}
vref_src vref_drive 0 {vref}
rref vref_drive vref 1k
iibias ibias 0 {iref}

* code pins, F = 7 and Q = 7
vcode_hi code_hi 0 {vdd}
vcode_lo code_lo 0 0
vrange range_drive 0 {range_code*vdd}
rrange range_drive range 1k
rf0 code_hi f0 1k
rf1 code_hi f1 1k
rf2 code_hi f2 1k
rq0 code_hi q0 1k
rq1 code_hi q1 1k
rq2 code_hi q2 1k
rpd code_lo pd 1k

* bias
xdac ibias icgm iinta iintb iq ipool_hp ipool_ap ipool_bs range f0 f1 f2 q0 q1 q2 pd
+ on_a0 on_a1 on_a2 on_a3 off_a0 off_a1 off_a2 off_a3 on_b0 on_b1 on_b2 on_b3 off_b0 off_b1 off_b2 off_b3 vdd 0 moivo_dac
xdcgm icgm icgm 0 0 sg13_lv_nmos w=1u l=4u
xdinta iinta iinta 0 0 sg13_lv_nmos w=1u l=4u
xdintb iintb iintb 0 0 sg13_lv_nmos w=1u l=4u
xdq iq iq 0 0 sg13_lv_nmos w=1u l=4u

* filter nodes held at VREF
vx x 0 {vref}
vlp lp 0 {vref}
vvin vin 0 {vref}

* HP pool
xhp vref lp x hp hp_fb ipool_hp pd vref vdd 0 moivo_pool
vinj_hp hp_fb hp dc 0 ac 1
chp hp 0 2p

* AP pool
xap x vin x ap ap_fb ipool_ap pd vref vdd 0 moivo_pool
vinj_ap ap_fb ap dc 0 ac 1
cap ap 0 2p

* BS follower
xbs x bs bs_fb ipool_bs pd vref vdd 0 moivo_follower
vinj_bs bs_fb bs dc 0 ac 1
cbs bs 0 2p

.control
save hp hp_fb ap ap_fb bs bs_fb
set pm_min = 1000
foreach code 0 1
  alterparam range_code = $code
  reset
  ac dec 50 100 1g
  if $code = 0
    set band = a
  else
    set band = b
  end

  foreach node hp ap bs
    let loop = -v($node)/v({$node}_fb)
    let loop_db = db(loop)
    let loop_ph = 180/pi*cph(loop)
    let ugf = 0
    let ph = -180
    meas ac ugf when loop_db=0 fall=1
    meas ac ph find loop_ph at=$&ugf
    let pm = 180 + ph
    echo "pool_{$node}_{$band}_ugf_hz = $&ugf"
    echo "pool_{$node}_{$band}_pm_deg = $&pm"
    if pm < $pm_min
      set pm_min = "$&pm"
    end
  end
end
echo "pool_pm_deg = $pm_min"
.endc

.end
