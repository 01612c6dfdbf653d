Moivo DAC leakage: off legs into the range-A segment outputs at range A, F = 0

.param rng=0 fc=0 qc=0 pdc=0

vdd vdd 0 {vdd}
ibias ibias 0 {iref}
* ICGM stands in for the constant-gm cell at 0.64 x iref (64 nA at tt).
icgm icgm 0 {0.64*iref}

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

xdac ibias icgm inta0 inta1 inta2 inta3 intb0 intb1 intb2 intb3 iq php pap pbs range f0 f1 f2 q0 q1 q2 pd
+ on_a0 on_a1 on_a2 on_a3 off_a0 off_a1 off_a2 off_a3 on_b0 on_b1 on_b2 on_b3 off_b0 off_b1 off_b2 off_b3 vdd 0 moivo_dac

* NMOS diode loads
vm_inta0 inta0 inta0_l 0
vm_inta1 inta1 inta1_l 0
vm_inta2 inta2 inta2_l 0
vm_inta3 inta3 inta3_l 0
vm_intb0 intb0 intb0_l 0
vm_intb1 intb1 intb1_l 0
vm_intb2 intb2 intb2_l 0
vm_intb3 intb3 intb3_l 0
vm_iq iq iq_l 0
vm_php php php_l 0
vm_pap pap pap_l 0
vm_pbs pbs pbs_l 0
xl_inta0 inta0_l inta0_l 0 0 sg13_lv_nmos w=1u l=4u
xl_inta1 inta1_l inta1_l 0 0 sg13_lv_nmos w=1u l=4u
xl_inta2 inta2_l inta2_l 0 0 sg13_lv_nmos w=1u l=4u
xl_inta3 inta3_l inta3_l 0 0 sg13_lv_nmos w=1u l=4u
xl_intb0 intb0_l intb0_l 0 0 sg13_lv_nmos w=1u l=4u
xl_intb1 intb1_l intb1_l 0 0 sg13_lv_nmos w=1u l=4u
xl_intb2 intb2_l intb2_l 0 0 sg13_lv_nmos w=1u l=4u
xl_intb3 intb3_l intb3_l 0 0 sg13_lv_nmos w=1u l=4u
xl_iq iq_l iq_l 0 0 sg13_lv_nmos w=1u l=4u
xl_php php_l php_l 0 0 sg13_lv_nmos w=1u l=4u
xl_pap pap_l pap_l 0 0 sg13_lv_nmos w=1u l=4u
xl_pbs pbs_l pbs_l 0 0 sg13_lv_nmos w=1u l=4u
.control
set noaskquit

* Each segment leg has its own output, so the off legs at range A, F = 0 are read directly: the
* current reaching the three bit outputs, against the one-unit base leg on its own output.
alterparam rng=0
alterparam fc=0
reset
op
let t = abs(i(vm_inta1) + i(vm_inta2) + i(vm_inta3))*1e9
set leak = $&t
let t = i(vm_inta0)*1e9
set base = $&t
let t = abs(i(vm_intb0) + i(vm_intb1) + i(vm_intb2) + i(vm_intb3))*1e9
set iintb_off = $&t
alterparam fc=7
reset
op
let t = (i(vm_inta0) + i(vm_inta1) + i(vm_inta2) + i(vm_inta3))*1e9
set iinta_f7 = $&t

alterparam fc=0
alterparam pdc=1
reset
op
let t = abs(i(vm_inta0) + i(vm_inta1) + i(vm_inta2) + i(vm_inta3))*1e9
set iinta_pd = $&t

echo "dac_off_leak_na = $leak"
echo "iinta_base_na = $base"
echo "iinta_f7_na = $iinta_f7"
echo "iinta_pd_na = $iinta_pd"
echo "iintb_off_range_a_na = $iintb_off"
.endc

.end
