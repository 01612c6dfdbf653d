* moivo_ota_b: range-B integrator segment OTA, PMOS pair, fingers repeated per unit of weight

.subckt moivo_ota_b INP INN OUT TAIL G VDD VSS weight=1

* input pair, its n-well tied to the common source
* Small gate area, as in range A.
xm1 mirror INP TAIL TAIL sg13_lv_pmos w={weight*1u} l=1.5u ng={weight}
xm2 OUT INN TAIL TAIL sg13_lv_pmos w={weight*1u} l=1.5u ng={weight}

* mirror
* Ten times the range-A current, so a shorter mirror keeps its pole in step with f0.
xm3 mirror mirror VSS VSS sg13_lv_nmos w={weight*0.15u} l=6u ng={weight}
xm4 OUT mirror VSS VSS sg13_lv_nmos w={weight*0.15u} l=6u ng={weight}

* tail, gate shared with the range's PMOS diode, four fingers a unit
xm5 TAIL G VDD VDD sg13_lv_pmos w={weight*8u} l=20u ng={4*weight} $ about 125 nA per W/L, Vsdsat near 105 mV at slow_cold

* n-well of the pair
xwell TAIL VSS cparasitic c={weight*8f}

.ends moivo_ota_b
