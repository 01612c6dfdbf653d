* moivo_ota_a: range-A integrator segment OTA, fingers repeated per unit of weight

.subckt moivo_ota_a INP INN OUT NB VDD VSS weight=1

* input pair
* Every selected segment runs at one density (about 240 nA per W/L a side at fast_hot), so Vgs and the
* output device's Vds = Vgs do not move with the code. 0.5 um fingers because 0.15 um fingers sit
* 40 mV lower in Vgs at fast_hot (narrow-width Vth).
xm1 mirror INP tail VSS sg13_lv_nmos w={weight*0.5u} l=40u ng={weight}
xm2 OUT INN tail VSS sg13_lv_nmos w={weight*0.5u} l=40u ng={weight}

* mirror
xm3 mirror mirror VDD VDD sg13_lv_pmos w={weight*0.3u} l=8u ng={weight} $ small gate area for the mirror pole
xm4 OUT mirror VDD VDD sg13_lv_pmos w={weight*0.3u} l=8u ng={weight}

* tail, 1:1 with its segment diode
xm5 tail NB VSS VSS sg13_lv_nmos w={weight*0.3u} l=40u ng={2*weight} $ narrow long fingers, Vdsat near 110 mV at slow_cold

.ends moivo_ota_a
