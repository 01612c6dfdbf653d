* moivo_negg: negative conductance, a simple OTA in positive feedback

.subckt moivo_negg OUT VREF TAIL MS VDD VSS pair_l=10u

* pair, in+ and the output both on OUT
* pair_l sets the pair at the inversion level of the OTA that it trims, at its much smaller tail, so its
* output-side device has the same Vds = Vgs and tracks that OTA's output conductance over corners.
xm1 mirror OUT TAIL VSS sg13_lv_nmos w=0.15u l={pair_l} ng=1
xm2 OUT VREF TAIL VSS sg13_lv_nmos w=0.15u l={pair_l} ng=1

* mirror
xm3 mirror mirror MS VDD sg13_lv_pmos w=1u l=4u ng=1 $ small, its current is a few nA
xm4 OUT mirror MS VDD sg13_lv_pmos w=1u l=4u ng=1 $ matches xm3

.ends moivo_negg
