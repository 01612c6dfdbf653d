* moivo_ota_a: range-A integrator OTA

.subckt moivo_ota_a INP INN OUT NB TS MS VDD VSS

* input pair
* W/L = 0.1 keeps the pair at the inversion level of the range-B pair at a tenth of the current.
* L = 8 um for output resistance, which is poor on this kit's NMOS even when long.
xm1 mirror INP tail VSS sg13_lv_nmos w=0.8u l=8u ng=2
xm2 OUT INN tail VSS sg13_lv_nmos w=0.8u l=8u ng=2

* mirror
xm3 mirror mirror MS VDD sg13_lv_pmos w=2u l=8u ng=1 $ long L for matching
xm4 OUT mirror MS VDD sg13_lv_pmos w=2u l=8u ng=1 $ matches xm3

* tail, 1:1 with the diode in the core
xm5 tail NB TS VSS sg13_lv_nmos w=0.3u l=40u ng=2 $ narrow long fingers copy within 3 % despite the Vds difference

.ends moivo_ota_a
