* moivo_core: integrators, Q OTA, loss cancellers, C1, C2, R1 and R2

.subckt moivo_core VIN VREF X BP LP IINTA IINTB IQ R2A R2B RANGE VDD VSS

* first integrator, bp = (x - lp)/(s tau)
xint1a X LP BP IINTA tail_a mirror_a VDD VSS moivo_ota_a
xint1b X LP BP IINTB tail_b mirror_b VDD VSS moivo_ota_b

* second integrator, lp = bp/(s tau)
xint2a BP VREF LP IINTA tail_a mirror_a VDD VSS moivo_ota_a
xint2b BP VREF LP IINTB tail_b mirror_b VDD VSS moivo_ota_b

* range select
* The idle range has its tail sources pulled to VDD and its mirror sources cut by a T switch. A tail at
* Vgs = 0 leaks about 2 nA at fast_hot, and a single PMOS switch at Vsg = 0 still fed about 0.5 nA into
* the idle mirror, which then reached the integrator node through the pair. The T switch holds its middle
* node at VSS, so the inner PMOS sits at negative Vsg. Each diode has a matched switch that is always on,
* at half the width because it carries half the current, so diode and tails see the same drop.
xinvn range_n RANGE VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 $ minimum inverter for the range select
xinvp range_n RANGE VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 $ twice the NMOS width for a centred threshold

xswa tail_a range_n VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2 $ drop under 1 mV at the range-A tail currents
xupa tail_a range_n VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 $ only has to beat leakage
xmsa1 cut_a RANGE VDD VDD sg13_lv_pmos w=2u l=0.5u ng=2 $ drop under 1 mV at the range-A mirror currents
xmsa2 mirror_a RANGE cut_a VDD sg13_lv_pmos w=2u l=0.5u ng=2 $ matches xmsa1
xdna cut_a RANGE VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 $ holds the T-switch middle node, only leakage

xswb tail_b RANGE VSS VSS sg13_lv_nmos w=8u l=0.5u ng=8 $ drop under 1 mV at 1 uA of range-B tails
xupb tail_b RANGE VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 $ only has to beat leakage
xmsb1 cut_b range_n VDD VDD sg13_lv_pmos w=8u l=0.5u ng=8 $ drop under 1 mV at the range-B mirror currents
xmsb2 mirror_b range_n cut_b VDD sg13_lv_pmos w=8u l=0.5u ng=8 $ matches xmsb1
xdnb cut_b range_n VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 $ holds the T-switch middle node, only leakage

xsda diode_a VDD VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 $ half of xswa, half the current
xsdb diode_b VDD VSS VSS sg13_lv_nmos w=4u l=0.5u ng=4 $ half of xswb, half the current

* Q OTA, drives x = v - gm3 R1 bp
xqota VREF BP X IQ VSS VDD VDD VSS moivo_ota

* loss cancel
* Each integrator node and X gets a simple OTA in positive feedback, a negative conductance that cancels
* the output conductance of the OTAs there. On this kit the NMOS pair limits an OTA's gain to about 40,
* and its output conductance tracks the bias current, so every canceller has its tail copied from the
* same diode at a fixed fraction: one finger of the diode stacked deep. The range cancellers sit on the
* switched tail and mirror sources of their range.
xnbp_a BP VREF ntail_a_bp mirror_a VDD VSS moivo_negg pair_l=60u
xnlp_a LP VREF ntail_a_lp mirror_a VDD VSS moivo_negg pair_l=60u
xnbp_b BP VREF ntail_b_bp mirror_b VDD VSS moivo_negg pair_l=10u
xnlp_b LP VREF ntail_b_lp mirror_b VDD VSS moivo_negg pair_l=10u
xnx X VREF ntail_x VDD VDD VSS moivo_negg pair_l=4u

* canceller tails
xta_bp ntail_a_bp IINTA tail_a VSS moivo_tail_a
xta_lp ntail_a_lp IINTA tail_a VSS moivo_tail_a
xtb_bp ntail_b_bp IINTB tail_b VSS moivo_tail_b
xtb_lp ntail_b_lp IINTB tail_b VSS moivo_tail_b
xtx ntail_x IQ VSS VSS moivo_tail_x

* bias diodes
* Each matches its tails 1:1, so the DAC's smallest code still lands a few nA here.
xda IINTA IINTA diode_a VSS sg13_lv_nmos w=0.3u l=40u ng=2 $ same fingers as the range-A tails, 1:1
xdb IINTB IINTB diode_b VSS sg13_lv_nmos w=1u l=20u ng=4 $ same fingers as the range-B tails, 1:1
xdq IQ IQ VSS VSS sg13_lv_nmos w=0.25u l=20u ng=1 $ one finger of the Q OTA tail, 1:4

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
xwa IINTA VSS cparasitic c=10f
xwb IINTB VSS cparasitic c=10f
xwq IQ VSS cparasitic c=10f

.ends moivo_core
