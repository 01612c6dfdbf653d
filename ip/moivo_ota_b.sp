* moivo_ota_b: range-B integrator segment OTA, PMOS pair, fingers repeated per unit of weight

.subckt moivo_ota_b INP INN OUT G VDD VSS weight=1

* input pair, its n-well tied to the common source
xm1 mirror INP tail tail sg13_lv_pmos w={weight*1.2u} l=2u ng={weight}
xm2 OUT INN tail tail sg13_lv_pmos w={weight*1.2u} l=2u ng={weight}

* mirror
* Ten times the range-A current, so a shorter mirror keeps its pole in step with f0.
xm3 mirror mirror VSS VSS sg13_lv_nmos w={weight*0.15u} l=6u ng={weight}
xm4 OUT mirror VSS VSS sg13_lv_nmos w={weight*0.15u} l=6u ng={weight}

* tail, gate shared with the range's PMOS diode, four fingers a unit
xm5 tail G VDD VDD sg13_lv_pmos w={weight*8u} l=20u ng={4*weight} $ about 125 nA per W/L, Vsdsat near 105 mV at slow_cold

* n-well of the pair
xwell tail VSS cparasitic c={weight*12f}

.ends moivo_ota_b
