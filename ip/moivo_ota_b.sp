* moivo_ota_b: range-B integrator OTA

.subckt moivo_ota_b INP INN OUT NB TS MS VDD VSS

* input pair
* W/L = 1 keeps the pair in weak inversion up to the top code of range B
xm1 mirror INP tail VSS sg13_lv_nmos w=1.05u l=1u ng=7 $ 0.15 um fingers at L = 1 um, where the halo keeps Vgs up at fast_hot
xm2 OUT INN tail VSS sg13_lv_nmos w=1.05u l=1u ng=7 $ as xm1

* mirror
xm3 mirror mirror MS VDD sg13_lv_pmos w=1u l=4u ng=1 $ small gate area keeps the mirror pole far above f0
xm4 OUT mirror MS VDD sg13_lv_pmos w=1u l=4u ng=1 $ matches xm3

* tail, 1:1 with the diode in the core
xm5 tail NB TS VSS sg13_lv_nmos w=1u l=20u ng=4 $ narrow long fingers copy within 3 % despite the Vds difference

.ends moivo_ota_b
