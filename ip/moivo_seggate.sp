* moivo_seggate: tail gate switch of one integrator segment

.subckt moivo_seggate BIAS G ON OFF VDD VSS

* ON passes the range's PMOS diode gate to the segment's tails, OFF pulls them to VDD
* All three devices are 1 um long because a minimum-length off device leaks about 1 nA at fast_hot,
* which would rob the 5 nA range-A diode.
xtn G ON BIAS VSS sg13_lv_nmos w=0.3u l=1u
xtp G OFF BIAS VDD sg13_lv_pmos w=0.3u l=1u
xup G ON VDD VDD sg13_lv_pmos w=0.3u l=1u

.ends moivo_seggate
