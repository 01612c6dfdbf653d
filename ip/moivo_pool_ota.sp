* Pool OTA, NMOS pair on a PMOS mirror
.subckt moivo_pool_ota INP INN OUT NB VDD VSS

* input pair
xm1 mir INP tail VSS sg13_lv_nmos w=7.95u l=1u ng=53 $ W/L 8, weak inversion, 0.15 um fingers for output resistance
xm2 OUT INN tail VSS sg13_lv_nmos w=7.95u l=1u ng=53 $ short L keeps Vds = Vgs near 0.13 V at fast_hot, still saturated

* mirror
xm3 mir mir VDD VDD sg13_lv_pmos w=4u l=2u $ mirror pole far above the 1.2 MHz loop
xm4 OUT mir VDD VDD sg13_lv_pmos w=4u l=2u

* tail
xm5 tail NB VSS VSS sg13_lv_nmos w=5.4u l=10u ng=36 $ 0.15 um fingers like the pool diode, 1:9

.ends moivo_pool_ota
