* moivo_ota_b: range-B integrator segment OTA, fingers repeated per unit of weight

.subckt moivo_ota_b INP INN OUT NB VDD VSS weight=1

* input pair
* L = 3 um keeps gm/gds between 29 and 38 over the corners, narrow enough for one canceller fraction.
xm1 mirror INP tail VSS sg13_lv_nmos w={weight*0.5u} l=3u ng={weight}
xm2 OUT INN tail VSS sg13_lv_nmos w={weight*0.5u} l=3u ng={weight}

* mirror
xm3 mirror mirror VDD VDD sg13_lv_pmos w={weight*1u} l=4u ng={weight} $ small gate area for the mirror pole
xm4 OUT mirror VDD VDD sg13_lv_pmos w={weight*1u} l=4u ng={weight}

* tail, four fingers to one in its segment diode
xm5 tail NB VSS VSS sg13_lv_nmos w={weight*4u} l=40u ng={4*weight} $ Vdsat 110 mV at slow_cold

.ends moivo_ota_b
