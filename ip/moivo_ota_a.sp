* moivo_ota_a: range-A integrator segment OTA, PMOS pair, fingers repeated per unit of weight

.subckt moivo_ota_a INP INN OUT TAIL G VDD VSS weight=1

* input pair, its n-well tied to the common source
* Every selected segment runs at one density, so Vsg (210 mV at fast_hot, 375 mV at slow_cold) and the
* output device's Vsd = Vsg do not move with the code. Small gate area, because the tail carries the
* input common mode and couples X into LP through the gates.
xm1 mirror INP TAIL TAIL sg13_lv_pmos w={weight*0.3u} l=4.8u ng={weight}
xm2 OUT INN TAIL TAIL sg13_lv_pmos w={weight*0.3u} l=4.8u ng={weight}

* mirror
* Narrow fingers for gm/gds near 150 at fast_hot. A longer mirror gains little more and its pole
* would lag by more than the remaining loss leads at F = 7.
xm3 mirror mirror VSS VSS sg13_lv_nmos w={weight*0.15u} l=10u ng={weight}
xm4 OUT mirror VSS VSS sg13_lv_nmos w={weight*0.15u} l=10u ng={weight}

* tail, gate shared with the range's PMOS diode, one finger a unit
xm5 TAIL G VDD VDD sg13_lv_pmos w={weight*1u} l=20u ng={weight} $ Vsdsat 102 mV at slow_cold

* n-well of the pair
xwell TAIL VSS cparasitic c={weight*8f}

.ends moivo_ota_a
