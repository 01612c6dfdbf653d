* moivo_ota: Q OTA

.subckt moivo_ota INP INN OUT NB TS MS VDD VSS

* input pair
* At W/L = 1 the pair reaches moderate inversion at the top Q codes, so gm3 falls short of
* I/(2 n UT) there (bench gm3r1 at tt reads gm3 R1 = 1.64 against 2.0 at Q code 7). L = 8 um
* because its output resistance loads X against R1, a flat loss on every response.
xm1 mirror INP tail VSS sg13_lv_nmos w=8u l=8u ng=16
xm2 OUT INN tail VSS sg13_lv_nmos w=8u l=8u ng=16

* mirror
* W/L = 1/5 raises Vsg so that the mirror-side pair drain moves toward VREF like the output. With
* W/L = 1 the two drains were 0.26 V apart at fast_hot, which the NMOS pair turned into an offset
* that gm3 R1 = 2 doubles at X. W/L = 1/20 failed at slow_cold, where gm3 R1 read 2.55 at Q code 6
* in place of about 1.5.
xm3 mirror mirror MS VDD sg13_lv_pmos w=1u l=5u ng=1
xm4 OUT mirror MS VDD sg13_lv_pmos w=1u l=5u ng=1 $ matches xm3

* tail
xm5 tail NB TS VSS sg13_lv_nmos w=1u l=20u ng=4 $ same fingers as the Q diode, 1:1

.ends moivo_ota
