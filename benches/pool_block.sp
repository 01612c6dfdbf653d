Moivo pool circuits, passband gain, bandwidth and supply at the fixed pool bias

.include ip/moivo.sp

.param ipool={0.2775*iref}

* supplies
vdd vdd 0 {vdd}
vref_src vref_drive 0 {vref}
rref vref_drive vref 1k

* HP pool from X
vx1 x1 0 dc {vref} ac 1
vm1 vdd vdd1 0
xhp_x vref vref x1 hp_x hp_x ib1 0 vref vdd1 0 moivo_pool
iib1 vdd ib1 {ipool}
cl1 hp_x 0 2p

* HP pool from LP
vlp2 lp2 0 dc {vref} ac 1
xhp_lp vref lp2 vref hp_lp hp_lp ib2 0 vref vdd 0 moivo_pool
iib2 vdd ib2 {ipool}
cl2 hp_lp 0 2p

* AP pool from X
vx3 x3 0 dc {vref} ac 1
xap_x x3 vref x3 ap_x ap_x ib3 0 vref vdd 0 moivo_pool
iib3 vdd ib3 {ipool}
cl3 ap_x 0 2p

* AP pool from VIN
vin4 vin4 0 dc {vref} ac 1
xap_vin vref vin4 vref ap_vin ap_vin ib4 0 vref vdd 0 moivo_pool
iib4 vdd ib4 {ipool}
cl4 ap_vin 0 2p

* BS follower
vx5 x5 0 dc {vref} ac 1
vm5 vdd vdd5 0
xbs_x x5 bs_x bs_x ib5 0 vref vdd5 0 moivo_follower
iib5 vdd ib5 {ipool}
cl5 bs_x 0 2p

.control
save hp_x hp_lp ap_x ap_vin bs_x vm1#branch vm5#branch @n.xhp_x.xa.xm5.nsg13_lv_nmos[ids] @n.xhp_x.xb.xm5.nsg13_lv_nmos[ids]
op

* supply and tails, diode current excluded
let idd_pool = i(vm1)*1e6
let idd_follower = i(vm5)*1e6
let tail_a = @n.xhp_x.xa.xm5.nsg13_lv_nmos[ids]*1e9
let tail_b = @n.xhp_x.xb.xm5.nsg13_lv_nmos[ids]*1e9
echo "pool_idd_ua = $&idd_pool"
echo "pool_follower_idd_ua = $&idd_follower"
echo "pool_tail_a_na = $&tail_a"
echo "pool_tail_b_na = $&tail_b"

ac dec 50 10 100meg
let pole_min = 1.04e6
set ratio_min = 1000
set err_max = 0
foreach node hp_x hp_lp ap_x ap_vin bs_x
  let ideal = 1
  if $node = ap_x
    let ideal = 2
  end
  let rel = db(v($node)) - db(ideal)
  let err = rel[0]
  let drop = rel - rel[0]
  let bw = 0
  meas ac bw when drop=-3 fall=1
  let ratio = bw/pole_min
  echo "pool_{$node}_gain_err_db = $&err"
  echo "pool_{$node}_bw_hz = $&bw"
  if abs(err) > $err_max
    let aerr = abs(err)
    set err_max = "$&aerr"
  end
  if ratio < $ratio_min
    set ratio_min = "$&ratio"
  end
end
echo "pool_bw_ratio_min = $ratio_min"
echo "pool_gain_err_db = $err_max"
.endc

.end
