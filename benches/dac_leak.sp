Moivo DAC leakage: the idle range's off leg into IINTB, and the F code on IINTA, at range A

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

* The F code reaches no current leg: it selects integrator segments in the core. The off leg that
* remains is the idle range's reference, read as the current into IINTB at range A. Any move of IINTA
* between F = 0 and F = 7 is leakage of the code decode into the reference.
alterparam rng=0
alterparam fc=0
reset
op
let t = i(vm_inta)*1e9
set iinta_f0 = $&t
let t = abs(i(vm_intb))*1e9
set iintb_off = $&t
alterparam fc=7
reset
op
let t = i(vm_inta)*1e9
set iinta_f7 = $&t
let t = abs(i(vm_intb))*1e9
set iintb_off7 = $&t

alterparam fc=0
alterparam pdc=1
reset
op
let t = abs(i(vm_inta))*1e9
set iinta_pd = $&t

let t = abs($iinta_f7 - $iinta_f0)
set shift = $&t
set leak = $shift
if $iintb_off > $leak
  set leak = $iintb_off
end
if $iintb_off7 > $leak
  set leak = $iintb_off7
end
echo "dac_off_leak_na = $leak"
echo "iinta_f0_na = $iinta_f0"
echo "iinta_f7_na = $iinta_f7"
echo "iinta_code_shift_na = $shift"
echo "iinta_pd_na = $iinta_pd"
echo "iintb_off_range_a_na = $iintb_off"
.endc

.end
