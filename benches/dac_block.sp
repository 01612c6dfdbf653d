Moivo DAC block bench: output currents over the codes

.param rng=0 fc=0 qc=0 pdc=0

vdd vdd 0 {vdd}
ibias ibias 0 {iref}
* ICGM stands in for the constant-gm cell copy at 0.16 x iref (16 nA at tt).
icgm icgm 0 {0.16*iref}

* code pins
vrange range_s 0 {vdd*rng}
vf0 f0_s 0 {vdd*(fc-2*floor(fc/2))}
vf1 f1_s 0 {vdd*(floor(fc/2)-2*floor(fc/4))}
vf2 f2_s 0 {vdd*floor(fc/4)}
vq0 q0_s 0 {vdd*(qc-2*floor(qc/2))}
vq1 q1_s 0 {vdd*(floor(qc/2)-2*floor(qc/4))}
vq2 q2_s 0 {vdd*floor(qc/4)}
vpd pd_s 0 {vdd*pdc}
rrange range_s range 1k
rf0 f0_s f0 1k
rf1 f1_s f1 1k
rf2 f2_s f2 1k
rq0 q0_s q0 1k
rq1 q1_s q1 1k
rq2 q2_s q2 1k
rpd pd_s pd 1k

xdac ibias icgm inta intb iq php pap pbs range f0 f1 f2 q0 q1 q2 pd
+ on_a0 on_a1 on_a2 on_a3 off_a0 off_a1 off_a2 off_a3 on_b0 on_b1 on_b2 on_b3 off_b0 off_b1 off_b2 off_b3 vdd 0 moivo_dac

* NMOS diode loads
vm_inta inta inta_l 0
vm_intb intb intb_l 0
vm_iq iq iq_l 0
vm_php php php_l 0
vm_pap pap pap_l 0
vm_pbs pbs pbs_l 0
xl_inta inta_l inta_l 0 0 sg13_lv_nmos w=1u l=4u
xl_intb intb_l intb_l 0 0 sg13_lv_nmos w=1u l=4u
xl_iq iq_l iq_l 0 0 sg13_lv_nmos w=1u l=4u
xl_php php_l php_l 0 0 sg13_lv_nmos w=1u l=4u
xl_pap pap_l pap_l 0 0 sg13_lv_nmos w=1u l=4u
xl_pbs pbs_l pbs_l 0 0 sg13_lv_nmos w=1u l=4u

.control
set noaskquit

* range A
alterparam rng=0
alterparam fc=0
reset
op
let t = i(vm_inta)*1e9
set iinta_f0 = $&t
let t = i(vm_php)*1e9
set ipool_a = $&t
let t = i(vm_pap)*1e9
set ipool_ap_a = $&t
let t = i(vm_pbs)*1e9
set ipool_bs_a = $&t
let t = i(vm_iq)*1e9
set iq_q0 = $&t
let t = 0.16*@ibias[dc]*1e9
set icgm_ref = $&t
alterparam fc=4
reset
op
let t = i(vm_inta)*1e9
set iinta_f4 = $&t
alterparam fc=7
reset
op
let t = i(vm_inta)*1e9
set iinta_f7 = $&t
let t = abs(i(vm_intb))*1e9
set iintb_off_a = $&t

* range B
alterparam rng=1
alterparam fc=0
reset
op
let t = i(vm_intb)*1e9
set iintb_f0 = $&t
let t = i(vm_php)*1e9
set ipool_b = $&t
let t = i(vm_pap)*1e9
set ipool_ap_b = $&t
let t = i(vm_pbs)*1e9
set ipool_bs_b = $&t
alterparam fc=4
reset
op
let t = i(vm_intb)*1e9
set iintb_f4 = $&t
alterparam fc=7
reset
op
let t = i(vm_intb)*1e9
set iintb_f7 = $&t
let t = abs(i(vm_inta))*1e9
set iinta_off_b = $&t

* Q codes
alterparam qc=1
reset
op
let t = i(vm_iq)*1e9
set iq_q1 = $&t
alterparam qc=3
reset
op
let t = i(vm_iq)*1e9
set iq_q3 = $&t
alterparam qc=7
reset
op
let t = i(vm_iq)*1e9
set iq_q7 = $&t
let t = -i(vdd)*1e9
set iddq_b_f7_q7 = $&t

* power-down
alterparam pdc=1
reset
op
let t = (abs(i(vm_inta))+abs(i(vm_intb))+abs(i(vm_iq))+abs(i(vm_php))+abs(i(vm_pap))+abs(i(vm_pbs)))*1e9
set ioff_pd = $&t
let t = abs(i(vdd))*1e9
set iddq_pd = $&t

* report
let t = $iinta_f7/$iinta_f0
set ratio_a_f7_f0 = $&t
let t = $iintb_f7/$iintb_f0
set ratio_b_f7_f0 = $&t
let t = $iintb_f0/$iinta_f0
set ratio_b_a_f0 = $&t
let t = $iq_q1/$iq_q0
set ratio_q1_q0 = $&t
let t = $iq_q7/$iq_q0
set ratio_q7_q0 = $&t
let t = $iq_q0/$icgm_ref
set iq_q0_per_icgm = $&t
echo "iinta_f0_na = $iinta_f0"
echo "iinta_f4_na = $iinta_f4"
echo "iinta_f7_na = $iinta_f7"
echo "iintb_f0_na = $iintb_f0"
echo "iintb_f4_na = $iintb_f4"
echo "iintb_f7_na = $iintb_f7"
echo "ratio_a_f7_f0 = $ratio_a_f7_f0"
echo "ratio_b_f7_f0 = $ratio_b_f7_f0"
echo "ratio_b_a_f0 = $ratio_b_a_f0"
echo "iintb_off_range_a_na = $iintb_off_a"
echo "iinta_off_range_b_na = $iinta_off_b"
echo "ipool_a_na = $ipool_a"
echo "ipool_ap_a_na = $ipool_ap_a"
echo "ipool_bs_a_na = $ipool_bs_a"
echo "ipool_b_na = $ipool_b"
echo "ipool_ap_b_na = $ipool_ap_b"
echo "ipool_bs_b_na = $ipool_bs_b"
echo "icgm_ref_na = $icgm_ref"
echo "iq_q0_na = $iq_q0"
echo "iq_q1_na = $iq_q1"
echo "iq_q3_na = $iq_q3"
echo "iq_q7_na = $iq_q7"
echo "iq_q0_per_icgm = $iq_q0_per_icgm"
echo "ratio_q1_q0 = $ratio_q1_q0"
echo "ratio_q7_q0 = $ratio_q7_q0"
echo "dac_supply_b_f7_q7_na = $iddq_b_f7_q7"
echo "dac_off_pd_na = $ioff_pd"
echo "dac_supply_pd_na = $iddq_pd"
.endc

.end
