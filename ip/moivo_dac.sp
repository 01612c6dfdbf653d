* moivo_dac: bias DAC for the integrators, the Q OTA and the pools

* logic cells
.subckt moivo_dac_inv A Y VDD VSS
xp Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xn Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends

.subckt moivo_dac_nand A B Y VDD VSS
xpa Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpb Y B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xna Y A mid VSS sg13_lv_nmos w=0.3u l=0.13u
xnb mid B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends

.subckt moivo_dac_nor A B Y VDD VSS
xpa mid A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xpb Y B mid VDD sg13_lv_pmos w=0.6u l=0.13u
xna Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xnb Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends

* gate switch of one bit
* EN = 1 passes the bias line BIAS to the leg gates G, EN = 0 pulls G to VDD.
* All three devices are 1 um long because at fast_hot a minimum-length off
* device leaks about 1 nA into the bias line, which robs the reference diode.
.subckt moivo_dac_gate BIAS G EN ENB VDD VSS
xtn G EN BIAS VSS sg13_lv_nmos w=0.3u l=1u
xtp G ENB BIAS VDD sg13_lv_pmos w=0.3u l=1u
xoff G EN VDD VDD sg13_lv_pmos w=0.3u l=1u
.ends

* mirror legs, one unit each
* The series drain switch has its gate at VSS when on, so it also acts as a
* cascode that keeps the unit saturated for any output below about 0.5 V.
.subckt moivo_dac_leg OUT G ENB VDD w=1u
xu d G VDD VDD sg13_lv_pmos w={w} l=5u
xs OUT ENB d VDD sg13_lv_pmos w=0.5u l=0.13u
.ends

.subckt moivo_dac_leg2 OUT G ENB VDD w=1u
xu1 d1 G VDD VDD sg13_lv_pmos w={w} l=5u
xu2 d G d1 VDD sg13_lv_pmos w={w} l=5u
xs OUT ENB d VDD sg13_lv_pmos w=0.5u l=1u $ 1 um long, the unit stays biased when off and its drain sits at VDD
.ends

.subckt moivo_dac_leg4 OUT G ENB VDD w=1u
xu1 d1 G VDD VDD sg13_lv_pmos w={w} l=5u
xu2 d2 G d1 VDD sg13_lv_pmos w={w} l=5u
xu3 d3 G d2 VDD sg13_lv_pmos w={w} l=5u
xu4 d G d3 VDD sg13_lv_pmos w={w} l=5u
xs OUT ENB d VDD sg13_lv_pmos w=0.5u l=0.13u
.ends

* Q bank bit leg
.subckt moivo_dac_qleg OUT G ENB VDD w=1u
xu1 d1 G VDD VDD sg13_lv_pmos w={w} l=5u
xu2 d2 G d1 VDD sg13_lv_pmos w={w} l=5u
xu3 d3 G d2 VDD sg13_lv_pmos w={w} l=5u
xu4 d G d3 VDD sg13_lv_pmos w={w} l=5u
xs OUT ENB d VDD sg13_lv_pmos w=0.5u l=8u $ 8 um long, seven off legs with their drains at VDD add 0.08 nA to 17.6 nA of IQ at fast_hot
.ends

.subckt moivo_dac_chain10 S D G VDD w=1u
xu1 d1 G S VDD sg13_lv_pmos w={w} l=5u
xu2 d2 G d1 VDD sg13_lv_pmos w={w} l=5u
xu3 d3 G d2 VDD sg13_lv_pmos w={w} l=5u
xu4 d4 G d3 VDD sg13_lv_pmos w={w} l=5u
xu5 d5 G d4 VDD sg13_lv_pmos w={w} l=5u
xu6 d6 G d5 VDD sg13_lv_pmos w={w} l=5u
xu7 d7 G d6 VDD sg13_lv_pmos w={w} l=5u
xu8 d8 G d7 VDD sg13_lv_pmos w={w} l=5u
xu9 d9 G d8 VDD sg13_lv_pmos w={w} l=5u
xu10 D G d9 VDD sg13_lv_pmos w={w} l=5u
.ends

.subckt moivo_dac_leg10 OUT G ENB VDD w=1u
xc VDD d G VDD moivo_dac_chain10 w={w}
xs OUT ENB d VDD sg13_lv_pmos w=0.5u l=0.13u
.ends

.subckt moivo_dac_leg20 OUT G ENB VDD w=1u
xc1 VDD mid G VDD moivo_dac_chain10 w={w}
xc2 mid d G VDD moivo_dac_chain10 w={w}
xs OUT ENB d VDD sg13_lv_pmos w=0.5u l=1u $ as in moivo_dac_leg2
.ends

.subckt moivo_dac IBIAS ICGM IINTA IINTB IQ IPOOL_HP IPOOL_AP IPOOL_BS RANGE F0 F1 F2 Q0 Q1 Q2 PD
+ A_ON A0_ON A1_ON A2_ON A_OFF A0_OFF A1_OFF A2_OFF B_ON B0_ON B1_ON B2_ON B_OFF B0_OFF B1_OFF B2_OFF VDD VSS

* unit widths, L = 5 um segments throughout
* Each unit is a ratio of the IBIAS diode and is retuned by its width alone.
* The range-A leg is stacked 20 deep and the range-B leg 8 deep at about the same
* width, because units much narrower than the diode drifted 7 to 11 % over corners.
* Segments are kept at 5 um because the gate leakage of 10 um segments took
* 6 % of the range-A unit at fast_hot.
.param wref=0.5u
.param wint_a=0.51u
.param wint_b=0.53u
.param wpool=0.563u
.param wcgm=0.5u
.param wq=0.48u

* reference diodes, strong inversion
xref IBIAS IBIAS VDD VDD sg13_lv_pmos w={wref} l=5u
xcgm1 ICGM ICGM dcgm1 VDD sg13_lv_pmos w={wcgm} l=5u $ four segments deep, ICGM is a quarter of the cell current
xcgm2 dcgm1 ICGM dcgm2 VDD sg13_lv_pmos w={wcgm} l=5u
xcgm3 dcgm2 ICGM dcgm3 VDD sg13_lv_pmos w={wcgm} l=5u
xcgm4 dcgm3 ICGM VDD VDD sg13_lv_pmos w={wcgm} l=5u

* input inverters
xi_range RANGE range_n VDD VSS moivo_dac_inv
xi_f0 F0 f0_n VDD VSS moivo_dac_inv
xi_f1 F1 f1_n VDD VSS moivo_dac_inv
xi_f2 F2 f2_n VDD VSS moivo_dac_inv
xi_q0 Q0 q0_n VDD VSS moivo_dac_inv
xi_q1 Q1 q1_n VDD VSS moivo_dac_inv
xi_q2 Q2 q2_n VDD VSS moivo_dac_inv
xi_pd PD pd_n VDD VSS moivo_dac_inv

* range and power-down decode
xi_range_t range_n range_t VDD VSS moivo_dac_inv
xi_pd_t pd_n pd_t VDD VSS moivo_dac_inv
xd_a pd_n range_n a_off VDD VSS moivo_dac_nand
xd_a_on a_off a_on VDD VSS moivo_dac_inv
xd_b pd_n range_t b_off VDD VSS moivo_dac_nand
xd_b_on b_off b_on VDD VSS moivo_dac_inv

* segment enables
xd_a0 a_off f0_n a0_on VDD VSS moivo_dac_nor
xd_a1 a_off f1_n a1_on VDD VSS moivo_dac_nor
xd_a2 a_off f2_n a2_on VDD VSS moivo_dac_nor
xd_b0 b_off f0_n b0_on VDD VSS moivo_dac_nor
xd_b1 b_off f1_n b1_on VDD VSS moivo_dac_nor
xd_b2 b_off f2_n b2_on VDD VSS moivo_dac_nor
xd_q0 pd_t q0_n q0_on VDD VSS moivo_dac_nor
xd_q1 pd_t q1_n q1_on VDD VSS moivo_dac_nor
xd_q2 pd_t q2_n q2_on VDD VSS moivo_dac_nor
xd_a0_off a0_on a0_off VDD VSS moivo_dac_inv
xd_a1_off a1_on a1_off VDD VSS moivo_dac_inv
xd_a2_off a2_on a2_off VDD VSS moivo_dac_inv
xd_b0_off b0_on b0_off VDD VSS moivo_dac_inv
xd_b1_off b1_on b1_off VDD VSS moivo_dac_inv
xd_b2_off b2_on b2_off VDD VSS moivo_dac_inv
xd_q0_off q0_on q0_off VDD VSS moivo_dac_inv
xd_q1_off q1_on q1_off VDD VSS moivo_dac_inv
xd_q2_off q2_on q2_off VDD VSS moivo_dac_inv

* gate switches
xg_p IBIAS g_p pd_n pd_t VDD VSS moivo_dac_gate
xg_q ICGM g_q pd_n pd_t VDD VSS moivo_dac_gate

* integrator references, one unit in each range
* The F code no longer reaches a current. It selects integrator segments in the core through the
* enables, and every segment's tails copy the one reference of its range.
* Both units keep their gates on IBIAS in power-down and while their range is idle, and only the
* drain switch opens. A gated-off stack leaves its inner nodes floating, and the 20-deep range-A unit
* then charged node by node when the gate returned, which stopped transients after PD or RANGE edges.
xla IINTA IBIAS a_off VDD moivo_dac_leg20 w={wint_a}
xlb IINTB IBIAS b_off VDD moivo_dac_leg2 w={wint_b}

* pools, one bias in both ranges, a quarter unit for their 1:36 diodes
xlp_hp IPOOL_HP g_p pd_t VDD moivo_dac_leg4 w={wpool}
xlp_ap IPOOL_AP g_p pd_t VDD moivo_dac_leg4 w={wpool}
xlp_bs IPOOL_BS g_p pd_t VDD moivo_dac_leg4 w={wpool}

* Q bank, a quarter of the cell current a unit for the 1:4 Q diode
* The bit legs keep their gates on ICGM and only their drain switches turn them off, as the range
* units do. Gated off, their four-deep stacks floated, and a Q code step from 0 to 7 at range A,
* F = 0 stopped the transient at slow_cold.
xlq IQ g_q pd_t VDD moivo_dac_leg4 w={wq}
xlq0 IQ ICGM q0_off VDD moivo_dac_qleg w={wq}
xlq1_1 IQ ICGM q1_off VDD moivo_dac_qleg w={wq}
xlq1_2 IQ ICGM q1_off VDD moivo_dac_qleg w={wq}
xlq2_1 IQ ICGM q2_off VDD moivo_dac_qleg w={wq}
xlq2_2 IQ ICGM q2_off VDD moivo_dac_qleg w={wq}
xlq2_3 IQ ICGM q2_off VDD moivo_dac_qleg w={wq}
xlq2_4 IQ ICGM q2_off VDD moivo_dac_qleg w={wq}

* wire loads
xw1 IBIAS VSS cparasitic c=10f
xw2 ICGM VSS cparasitic c=10f
xw3 IBIAS VSS cparasitic c=10f
xw4 IBIAS VSS cparasitic c=10f
xw5 g_q VSS cparasitic c=10f
.ends
