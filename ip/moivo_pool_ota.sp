* Pool OTA, NMOS pair on a PMOS mirror, range B
.subckt moivo_pool_ota INP INN OUT NB EN VP VDD VSS

* input pair, each side a self-cascoded stack
* The lower device sets Vgs, because the halo of its short channel raises Vth, and the upper device
* of narrow long fingers has the lowest Vth on this kit, so it holds the lower drain still. The
* output-side stack sits at Vds = Vgs (181 mV at fast_hot) with gm/gds near 160 there.
xm1 mid1 INP tail VSS sg13_lv_nmos w=6u l=0.5u ng=20 $ W/L 12 in weak inversion, 0.3 um fingers for a smaller Vth spread over corners
xm6 mir INP mid1 VSS sg13_lv_nmos w=9.6u l=1u ng=64 $ 0.15 um fingers for the lowest Vth, lower drain at 40 to 65 mV
xm2 mid2 INN tail VSS sg13_lv_nmos w=6u l=0.5u ng=20
xm7 OUT INN mid2 VSS sg13_lv_nmos w=9.6u l=1u ng=64

* mirror
* The sources take the range's switched supply VP, and the wells stay on VDD.
xm3 mir mir VP VDD sg13_lv_pmos w=2u l=4u $ Vsg of 0.43 to 0.53 V takes mir toward VREF, which roughly halves the systematic offset
xm4 OUT mir VP VDD sg13_lv_pmos w=2u l=4u

* tail
xm5 tail NB foot VSS sg13_lv_nmos w=5.4u l=10u ng=36 $ 0.15 um fingers like the pool diode, 1:36

* tail switch
* The idle range's OTAs keep their inputs and outputs on the pool's nodes, so their current is cut
* under the tail. The switch is of minimum length, whose halo gives the highest Vth of the kit's
* NMOS: 0.3 um of it leaks 0.11 nA at fast_hot, where devices of 0.5 um and longer leak 1.6 nA or
* more. It sits in the tail's source, so its drop of 0.5 mV cuts the tail by about 1.5 %.
xm8 foot EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u

.ends moivo_pool_ota
