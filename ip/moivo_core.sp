* moivo_core: integrators, Q OTA, loss cancellers, C1, C2, R1 and R2

.subckt moivo_core VIN VREF X BP LP IINTA0 IINTA1 IINTA2 IINTA3 IINTB0 IINTB1 IINTB2 IINTB3
+ ON_A0 ON_A1 ON_A2 ON_A3 OFF_A0 OFF_A1 OFF_A2 OFF_A3 ON_B0 ON_B1 ON_B2 ON_B3 OFF_B0 OFF_B1 OFF_B2 OFF_B3
+ IQ R2A R2B VDD VSS

* integrator segments
* Each integrator of each range is four segments of weight 1, 1, 2 and 4 (base, F0, F1, F2) with their
* inputs in parallel. A segment's tails copy its own diode, so every selected segment runs at one current
* density at every code, and an unselected one is cut from the node by its output switch.

* first integrator, bp = (x - lp)/(s tau), range A
xint1a0 X LP s1a0 IINTA0 VDD VSS moivo_ota_a weight=1
xsw1a0 s1a0 BP VREF ON_A0 OFF_A0 VDD VSS moivo_segsw
xint1a1 X LP s1a1 IINTA1 VDD VSS moivo_ota_a weight=1
xsw1a1 s1a1 BP VREF ON_A1 OFF_A1 VDD VSS moivo_segsw
xint1a2 X LP s1a2 IINTA2 VDD VSS moivo_ota_a weight=2
xsw1a2 s1a2 BP VREF ON_A2 OFF_A2 VDD VSS moivo_segsw
xint1a3 X LP s1a3 IINTA3 VDD VSS moivo_ota_a weight=4
xsw1a3 s1a3 BP VREF ON_A3 OFF_A3 VDD VSS moivo_segsw

* second integrator, lp = bp/(s tau), range A
xint2a0 BP VREF s2a0 IINTA0 VDD VSS moivo_ota_a weight=1
xsw2a0 s2a0 LP VREF ON_A0 OFF_A0 VDD VSS moivo_segsw
xint2a1 BP VREF s2a1 IINTA1 VDD VSS moivo_ota_a weight=1
xsw2a1 s2a1 LP VREF ON_A1 OFF_A1 VDD VSS moivo_segsw
xint2a2 BP VREF s2a2 IINTA2 VDD VSS moivo_ota_a weight=2
xsw2a2 s2a2 LP VREF ON_A2 OFF_A2 VDD VSS moivo_segsw
xint2a3 BP VREF s2a3 IINTA3 VDD VSS moivo_ota_a weight=4
xsw2a3 s2a3 LP VREF ON_A3 OFF_A3 VDD VSS moivo_segsw

* first integrator, bp = (x - lp)/(s tau), range B
xint1b0 X LP s1b0 IINTB0 VDD VSS moivo_ota_b weight=1
xsw1b0 s1b0 BP VREF ON_B0 OFF_B0 VDD VSS moivo_segsw
xint1b1 X LP s1b1 IINTB1 VDD VSS moivo_ota_b weight=1
xsw1b1 s1b1 BP VREF ON_B1 OFF_B1 VDD VSS moivo_segsw
xint1b2 X LP s1b2 IINTB2 VDD VSS moivo_ota_b weight=2
xsw1b2 s1b2 BP VREF ON_B2 OFF_B2 VDD VSS moivo_segsw
xint1b3 X LP s1b3 IINTB3 VDD VSS moivo_ota_b weight=4
xsw1b3 s1b3 BP VREF ON_B3 OFF_B3 VDD VSS moivo_segsw

* second integrator, lp = bp/(s tau), range B
xint2b0 BP VREF s2b0 IINTB0 VDD VSS moivo_ota_b weight=1
xsw2b0 s2b0 LP VREF ON_B0 OFF_B0 VDD VSS moivo_segsw
xint2b1 BP VREF s2b1 IINTB1 VDD VSS moivo_ota_b weight=1
xsw2b1 s2b1 LP VREF ON_B1 OFF_B1 VDD VSS moivo_segsw
xint2b2 BP VREF s2b2 IINTB2 VDD VSS moivo_ota_b weight=2
xsw2b2 s2b2 LP VREF ON_B2 OFF_B2 VDD VSS moivo_segsw
xint2b3 BP VREF s2b3 IINTB3 VDD VSS moivo_ota_b weight=4
xsw2b3 s2b3 LP VREF ON_B3 OFF_B3 VDD VSS moivo_segsw

* Q OTA, drives x = v - gm3 R1 bp
xqota VREF BP X IQ VSS VDD VDD VSS moivo_ota

* loss cancel
* Each integrator node (per range) and X carry a simple OTA in positive feedback, a negative conductance
* that cancels the output conductance of the OTAs there. An integrator canceller's tail is the sum of one
* stack per segment, each a fixed fraction of that segment's diode, so it follows the selected gm.
* A canceller for each segment would need its pair at the segment's density at 1/60 of a range-A unit,
* a W/L near 2e-4, so there is one canceller a node and its pair is sized for the middle code.
xnbp_a BP VREF ntail_a_bp VDD VDD VSS moivo_negg pair_l=150u
xnlp_a LP VREF ntail_a_lp VDD VDD VSS moivo_negg pair_l=150u
xnbp_b BP VREF ntail_b_bp VDD VDD VSS moivo_negg pair_l=24u
xnlp_b LP VREF ntail_b_lp VDD VDD VSS moivo_negg pair_l=24u
xnx X VREF ntail_x VDD VDD VSS moivo_negg pair_l=4u

* canceller tails
xta_bp0 ntail_a_bp IINTA0 VSS VSS moivo_tail_a weight=1
xta_bp1 ntail_a_bp IINTA1 VSS VSS moivo_tail_a weight=1
xta_bp2 ntail_a_bp IINTA2 VSS VSS moivo_tail_a weight=2
xta_bp3 ntail_a_bp IINTA3 VSS VSS moivo_tail_a weight=4
xta_lp0 ntail_a_lp IINTA0 VSS VSS moivo_tail_a weight=1
xta_lp1 ntail_a_lp IINTA1 VSS VSS moivo_tail_a weight=1
xta_lp2 ntail_a_lp IINTA2 VSS VSS moivo_tail_a weight=2
xta_lp3 ntail_a_lp IINTA3 VSS VSS moivo_tail_a weight=4
xtb_bp0 ntail_b_bp IINTB0 VSS VSS moivo_tail_b weight=1
xtb_bp1 ntail_b_bp IINTB1 VSS VSS moivo_tail_b weight=1
xtb_bp2 ntail_b_bp IINTB2 VSS VSS moivo_tail_b weight=2
xtb_bp3 ntail_b_bp IINTB3 VSS VSS moivo_tail_b weight=4
xtb_lp0 ntail_b_lp IINTB0 VSS VSS moivo_tail_b weight=1
xtb_lp1 ntail_b_lp IINTB1 VSS VSS moivo_tail_b weight=1
xtb_lp2 ntail_b_lp IINTB2 VSS VSS moivo_tail_b weight=2
xtb_lp3 ntail_b_lp IINTB3 VSS VSS moivo_tail_b weight=4
xtx ntail_x IQ VSS VSS moivo_tail_x

* bias diodes
* Range-A diodes match their tails 1:1. Range-B diodes are a quarter of their tails, so the DAC's
* range-B legs carry a quarter of the tail current.
xda0 IINTA0 IINTA0 VSS VSS sg13_lv_nmos w=0.3u l=40u ng=2 $ tail fingers, 1:1
xda1 IINTA1 IINTA1 VSS VSS sg13_lv_nmos w=0.3u l=40u ng=2 $ tail fingers, 1:1
xda2 IINTA2 IINTA2 VSS VSS sg13_lv_nmos w=0.6u l=40u ng=4 $ tail fingers, 1:1
xda3 IINTA3 IINTA3 VSS VSS sg13_lv_nmos w=1.2u l=40u ng=8 $ tail fingers, 1:1
xdb0 IINTB0 IINTB0 VSS VSS sg13_lv_nmos w=1u l=40u ng=1 $ one tail finger in four
xdb1 IINTB1 IINTB1 VSS VSS sg13_lv_nmos w=1u l=40u ng=1 $ one tail finger in four
xdb2 IINTB2 IINTB2 VSS VSS sg13_lv_nmos w=2u l=40u ng=2 $ one tail finger in four
xdb3 IINTB3 IINTB3 VSS VSS sg13_lv_nmos w=4u l=40u ng=4 $ one tail finger in four
xdq IQ IQ VSS VSS sg13_lv_nmos w=1u l=20u ng=4 $ same fingers as the Q OTA tail, 1:1

* integrating capacitors, bottom plate on VSS
xc1 BP VSS cap_cmim w=81.6u l=81.6u $ 10 pF, with the 2 pF pin load and gates about 12.3 pF
xc2 LP VSS cap_cmim w=81.6u l=81.6u $ 10 pF, as C1

* R1 and R2, 250 kOhm units
* R2 is four units in series so that Q rests on the ratio of matched units.
xr1 VIN X VSS rhigh w=1.5u l=261u b=0 $ 250 kOhm, 184 squares
xr2a R2A r2n1 VSS rhigh w=1.5u l=261u b=0 $ R2 unit, equal to R1
xr2b r2n1 r2n2 VSS rhigh w=1.5u l=261u b=0 $ R2 unit
xr2c r2n2 r2n3 VSS rhigh w=1.5u l=261u b=0 $ R2 unit
xr2d r2n3 R2B VSS rhigh w=1.5u l=261u b=0 $ R2 unit

* wire loads
xwx X VSS cparasitic c=30f
xwbp BP VSS cparasitic c=40f
xwlp LP VSS cparasitic c=40f
xwa0 IINTA0 VSS cparasitic c=10f
xwa1 IINTA1 VSS cparasitic c=10f
xwa2 IINTA2 VSS cparasitic c=10f
xwa3 IINTA3 VSS cparasitic c=10f
xwb0 IINTB0 VSS cparasitic c=10f
xwb1 IINTB1 VSS cparasitic c=10f
xwb2 IINTB2 VSS cparasitic c=10f
xwb3 IINTB3 VSS cparasitic c=10f
xwq IQ VSS cparasitic c=10f

.ends moivo_core
