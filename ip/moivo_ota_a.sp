* moivo_ota_a: range-A integrator segment OTA, PMOS pair, fingers repeated per unit of weight

.subckt moivo_ota_a INP INN OUT TAIL G VDD VSS weight=1 mirror_l=10u

* input pair, its n-well tied to the common source
* Every selected segment runs at one density, so Vsg (205 mV at fast_hot, 385 mV at slow_cold) and the
* output device's Vsd = Vsg do not move with the code. The gate area is kept small, because the
* common source carries the input common mode and the gates couple X into LP through it. Pairs of
* 1 um by 16 um put a notch in LP/BP near 8 f0.
xm1 mirror INP TAIL TAIL sg13_lv_pmos w={weight*0.2u} l=3.2u ng={weight}
xm2 OUT INN TAIL TAIL sg13_lv_pmos w={weight*0.2u} l=3.2u ng={weight}

* mirror
* Narrow fingers for gm/gds of 120 to 230. mirror_l sets the mirror pole, so the core can trade the
* lag of one integrator against the lead of the other.
xm3 mirror mirror VSS VSS sg13_lv_nmos w={weight*0.15u} l={mirror_l} ng={weight}
xm4 OUT mirror VSS VSS sg13_lv_nmos w={weight*0.15u} l={mirror_l} ng={weight}

* tail, gate shared with the range's PMOS diode, one finger a unit
xm5 TAIL G VDD VDD sg13_lv_pmos w={weight*1u} l=20u ng={weight} $ Vsdsat 102 mV at slow_cold

.ends moivo_ota_a
