* Pool OTA, NMOS pair on a PMOS mirror
.subckt moivo_pool_ota INP INN OUT NB VDD VSS

* input pair, each side a self-cascoded stack
* The lower device sets Vgs, because the halo of its short channel raises Vth, and the upper device
* of narrow long fingers has the lowest Vth on this kit, so it holds the lower drain still. The
* output-side stack sits at Vds = Vgs (181 mV at fast_hot) with gm/gds near 160 there.
xm1 mid1 INP tail VSS sg13_lv_nmos w=6u l=0.5u ng=20 $ W/L 12 in weak inversion, 0.3 um fingers for a smaller Vth spread over corners
xm6 mir INP mid1 VSS sg13_lv_nmos w=9.6u l=1u ng=64 $ 0.15 um fingers for the lowest Vth, lower drain at 40 to 65 mV
xm2 mid2 INN tail VSS sg13_lv_nmos w=6u l=0.5u ng=20
xm7 OUT INN mid2 VSS sg13_lv_nmos w=9.6u l=1u ng=64

* mirror
xm3 mir mir VDD VDD sg13_lv_pmos w=2u l=4u $ Vsg of 0.43 to 0.53 V takes mir toward VREF, which roughly halves the systematic offset
xm4 OUT mir VDD VDD sg13_lv_pmos w=2u l=4u

* tail
xm5 tail NB VSS VSS sg13_lv_nmos w=5.4u l=10u ng=36 $ 0.15 um fingers like the pool diode, 1:9

.ends moivo_pool_ota
