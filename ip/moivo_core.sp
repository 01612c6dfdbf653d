* moivo_core: integrator segments, Q OTA, canceller on X, C1, C2, R1 and R2

.include ip/moivo_ota_a.sp
.include ip/moivo_ota_b.sp
.include ip/moivo_segsw.sp
.include ip/moivo_seggate.sp
.include ip/moivo_ota.sp
.include ip/moivo_tails.sp
.include ip/moivo_negg.sp
.include ip/moivo_cap.sp
.include ip/moivo_res.sp

.subckt moivo_core VIN VREF X BP LP IINTA IINTB
+ ON_A0 ON_A1 ON_A2 ON_A3 OFF_A0 OFF_A1 OFF_A2 OFF_A3 ON_B0 ON_B1 ON_B2 ON_B3 OFF_B0 OFF_B1 OFF_B2 OFF_B3
+ IQ R2A R2B VDD VSS

* integrator segments
* Each integrator of each range is four segments of weight 1, 1, 2 and 4 (base, F0, F1, F2) with their
* inputs in parallel. All tails of a range share the gate of one PMOS diode, so every selected segment
* runs at one current density at every code. An unselected segment has its tails pulled off at the gate
* and its output cut from the node.
* The second integrator has the longer mirror. Its lag then matches the lag of the Q path (gm3 R1, about
* 1.5 deg at 73 kHz), which keeps the BS notch on the LP f0, and the first integrator's shorter mirror
* keeps the sum of the two phase errors, which AP and Q see, near zero.

* first integrator, bp = (x - lp)/(s tau), range A
xint1a0 X LP s1a0 t1a0 ga0 VDD VSS moivo_ota_a weight=1 mirror_l=8u
xsw1a0 s1a0 BP t1a0 VREF ON_A0 OFF_A0 VDD VSS moivo_segsw
xint1a1 X LP s1a1 t1a1 ga1 VDD VSS moivo_ota_a weight=1 mirror_l=8u
xsw1a1 s1a1 BP t1a1 VREF ON_A1 OFF_A1 VDD VSS moivo_segsw
xint1a2 X LP s1a2 t1a2 ga2 VDD VSS moivo_ota_a weight=2 mirror_l=8u
xsw1a2 s1a2 BP t1a2 VREF ON_A2 OFF_A2 VDD VSS moivo_segsw
xint1a3 X LP s1a3 t1a3 ga3 VDD VSS moivo_ota_a weight=4 mirror_l=8u
xsw1a3 s1a3 BP t1a3 VREF ON_A3 OFF_A3 VDD VSS moivo_segsw

* second integrator, lp = bp/(s tau), range A
xint2a0 BP VREF s2a0 t2a0 ga0 VDD VSS moivo_ota_a weight=1 mirror_l=20u
xsw2a0 s2a0 LP t2a0 VREF ON_A0 OFF_A0 VDD VSS moivo_segsw
xint2a1 BP VREF s2a1 t2a1 ga1 VDD VSS moivo_ota_a weight=1 mirror_l=20u
xsw2a1 s2a1 LP t2a1 VREF ON_A1 OFF_A1 VDD VSS moivo_segsw
xint2a2 BP VREF s2a2 t2a2 ga2 VDD VSS moivo_ota_a weight=2 mirror_l=20u
xsw2a2 s2a2 LP t2a2 VREF ON_A2 OFF_A2 VDD VSS moivo_segsw
xint2a3 BP VREF s2a3 t2a3 ga3 VDD VSS moivo_ota_a weight=4 mirror_l=20u
xsw2a3 s2a3 LP t2a3 VREF ON_A3 OFF_A3 VDD VSS moivo_segsw

* tail gate switches, range A
xgatea0 pb_a ga0 ON_A0 OFF_A0 VDD VSS moivo_seggate
xgatea1 pb_a ga1 ON_A1 OFF_A1 VDD VSS moivo_seggate
xgatea2 pb_a ga2 ON_A2 OFF_A2 VDD VSS moivo_seggate
xgatea3 pb_a ga3 ON_A3 OFF_A3 VDD VSS moivo_seggate

* first integrator, bp = (x - lp)/(s tau), range B
xint1b0 X LP s1b0 t1b0 gb0 VDD VSS moivo_ota_b weight=1 mirror_l=3u
xsw1b0 s1b0 BP t1b0 VREF ON_B0 OFF_B0 VDD VSS moivo_segsw
xint1b1 X LP s1b1 t1b1 gb1 VDD VSS moivo_ota_b weight=1 mirror_l=3u
xsw1b1 s1b1 BP t1b1 VREF ON_B1 OFF_B1 VDD VSS moivo_segsw
xint1b2 X LP s1b2 t1b2 gb2 VDD VSS moivo_ota_b weight=2 mirror_l=3u
xsw1b2 s1b2 BP t1b2 VREF ON_B2 OFF_B2 VDD VSS moivo_segsw
xint1b3 X LP s1b3 t1b3 gb3 VDD VSS moivo_ota_b weight=4 mirror_l=3u
xsw1b3 s1b3 BP t1b3 VREF ON_B3 OFF_B3 VDD VSS moivo_segsw

* second integrator, lp = bp/(s tau), range B
xint2b0 BP VREF s2b0 t2b0 gb0 VDD VSS moivo_ota_b weight=1 mirror_l=14u
xsw2b0 s2b0 LP t2b0 VREF ON_B0 OFF_B0 VDD VSS moivo_segsw
xint2b1 BP VREF s2b1 t2b1 gb1 VDD VSS moivo_ota_b weight=1 mirror_l=14u
xsw2b1 s2b1 LP t2b1 VREF ON_B1 OFF_B1 VDD VSS moivo_segsw
xint2b2 BP VREF s2b2 t2b2 gb2 VDD VSS moivo_ota_b weight=2 mirror_l=14u
xsw2b2 s2b2 LP t2b2 VREF ON_B2 OFF_B2 VDD VSS moivo_segsw
xint2b3 BP VREF s2b3 t2b3 gb3 VDD VSS moivo_ota_b weight=4 mirror_l=14u
xsw2b3 s2b3 LP t2b3 VREF ON_B3 OFF_B3 VDD VSS moivo_segsw

* tail gate switches, range B
xgateb0 pb_b gb0 ON_B0 OFF_B0 VDD VSS moivo_seggate
xgateb1 pb_b gb1 ON_B1 OFF_B1 VDD VSS moivo_seggate
xgateb2 pb_b gb2 ON_B2 OFF_B2 VDD VSS moivo_seggate
xgateb3 pb_b gb3 ON_B3 OFF_B3 VDD VSS moivo_seggate

* Q OTA, drives x = v - gm3 R1 bp
xqota VREF BP X IQ VSS VDD VDD VSS moivo_ota

* loss cancel on X
* The Q OTA's output conductance loads X against R1. A simple OTA in positive feedback, its tail a
* fixed fraction of the Q diode, cancels it. The integrator nodes need none, because the PMOS-pair
* segments have gm/gds of 130 to 200.
xnx X VREF ntail_x VDD VDD VSS moivo_negg pair_l=4u
xtx ntail_x IQ VSS VSS moivo_tail_x

* tail reference of each range
* The DAC sources IINTA and IINTB, so an NMOS turnaround sinks the PMOS diode. Diode and copy are
* stacked two deep with shared gates, which holds the lower devices at one Vds while the copy's drain
* sits near VDD - Vsg, because a plain copy ran up to 1.7 times its diode at fast_hot.
xtna1 IINTA IINTA tna VSS sg13_lv_nmos w=0.3u l=40u ng=1
xtna2 tna IINTA VSS VSS sg13_lv_nmos w=0.3u l=40u ng=1
xcna1 pb_a IINTA cna VSS sg13_lv_nmos w=0.3u l=40u ng=1
xcna2 cna IINTA VSS VSS sg13_lv_nmos w=0.3u l=40u ng=1
xdpa pb_a pb_a VDD VDD sg13_lv_pmos w=1u l=20u ng=1 $ one range-A tail finger, one unit

* Range B runs its reference at one whole unit into the four tail fingers of a unit. The reference
* charges the gates of every range-B tail after PD or a RANGE edge, and at a quarter unit that took
* over 150 us at slow_cold, with the integrators idle meanwhile.
xtnb1 IINTB IINTB tnb VSS sg13_lv_nmos w=2u l=40u ng=1
xtnb2 tnb IINTB VSS VSS sg13_lv_nmos w=2u l=40u ng=1
xcnb1 pb_b IINTB cnb VSS sg13_lv_nmos w=2u l=40u ng=1
xcnb2 cnb IINTB VSS VSS sg13_lv_nmos w=2u l=40u ng=1
xdpb pb_b pb_b VDD VDD sg13_lv_pmos w=8u l=20u ng=4 $ one range-B tail unit

* Q bias diode
xdq IQ IQ VSS VSS sg13_lv_nmos w=0.25u l=20u ng=1 $ one finger of the Q OTA tail, 1:4

* integrating capacitors C1 (BP) and C2 (LP), 10 pF each, bottom plate on VSS
* With the 2 pF pin load and the gates, each integrator node carries about 12.3 pF.
xcap BP LP VSS moivo_cap

* R1 (VIN to X) and R2 (R2A to R2B), one array of 250 kOhm units
xres VIN X R2A R2B VSS moivo_res

.ends moivo_core
