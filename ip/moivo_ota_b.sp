* moivo_ota_b: range-B integrator segment OTA, PMOS pair, fingers repeated per unit of weight

.subckt moivo_ota_b INP INN OUT TAIL G VDD VSS weight=1 mirror_l=6u

* input pair, its n-well tied to the common source
* Small gate area, as in range A.
xm1 mirror INP TAIL TAIL sg13_lv_pmos w={weight*0.6u} l=0.9u ng={weight}
xm2 OUT INN TAIL TAIL sg13_lv_pmos w={weight*0.6u} l=0.9u ng={weight}

* mirror, as in range A
xm3 mirror mirror VSS VSS sg13_lv_nmos w={weight*0.15u} l={mirror_l} ng={weight}
xm4 OUT mirror VSS VSS sg13_lv_nmos w={weight*0.15u} l={mirror_l} ng={weight}

* tail, gate shared with the range's PMOS diode, four fingers a unit
xm5 TAIL G VDD VDD sg13_lv_pmos w={weight*8u} l=20u ng={4*weight} $ about 125 nA per W/L, Vsdsat near 105 mV at slow_cold

.ends moivo_ota_b
