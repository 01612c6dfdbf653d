* moivo_core: integrators, Q OTA, C1, C2, R1 and R2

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
xinvn range_n RANGE VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
xinvp range_n RANGE VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1

xswa tail_a range_n VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2
xupa tail_a range_n VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
xmsa1 cut_a RANGE VDD VDD sg13_lv_pmos w=2u l=0.5u ng=2
xmsa2 mirror_a RANGE cut_a VDD sg13_lv_pmos w=2u l=0.5u ng=2
xdna cut_a RANGE VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1

xswb tail_b RANGE VSS VSS sg13_lv_nmos w=8u l=0.5u ng=8
xupb tail_b RANGE VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
xmsb1 cut_b range_n VDD VDD sg13_lv_pmos w=8u l=0.5u ng=8
xmsb2 mirror_b range_n cut_b VDD sg13_lv_pmos w=8u l=0.5u ng=8
xdnb cut_b range_n VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1

xsda diode_a VDD VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
xsdb diode_b VDD VSS VSS sg13_lv_nmos w=4u l=0.5u ng=4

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

* canceller tails: 1/40 of a range-A tail, 1/48 of a range-B tail, about 1/28 of the Q OTA tail
xta_bp1 ntail_a_bp IINTA na_bp1 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_bp2 na_bp1 IINTA na_bp2 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_bp3 na_bp2 IINTA na_bp3 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_bp4 na_bp3 IINTA na_bp4 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_bp5 na_bp4 IINTA na_bp5 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_bp6 na_bp5 IINTA na_bp6 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_bp7 na_bp6 IINTA na_bp7 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_bp8 na_bp7 IINTA na_bp8 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_bp9 na_bp8 IINTA na_bp9 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_bp10 na_bp9 IINTA na_bp10 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_bp11 na_bp10 IINTA na_bp11 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_bp12 na_bp11 IINTA na_bp12 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_bp13 na_bp12 IINTA na_bp13 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_bp14 na_bp13 IINTA na_bp14 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_bp15 na_bp14 IINTA na_bp15 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_bp16 na_bp15 IINTA na_bp16 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_bp17 na_bp16 IINTA na_bp17 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_bp18 na_bp17 IINTA na_bp18 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_bp19 na_bp18 IINTA na_bp19 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_bp20 na_bp19 IINTA tail_a VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_lp1 ntail_a_lp IINTA na_lp1 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_lp2 na_lp1 IINTA na_lp2 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_lp3 na_lp2 IINTA na_lp3 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_lp4 na_lp3 IINTA na_lp4 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_lp5 na_lp4 IINTA na_lp5 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_lp6 na_lp5 IINTA na_lp6 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_lp7 na_lp6 IINTA na_lp7 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_lp8 na_lp7 IINTA na_lp8 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_lp9 na_lp8 IINTA na_lp9 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_lp10 na_lp9 IINTA na_lp10 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_lp11 na_lp10 IINTA na_lp11 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_lp12 na_lp11 IINTA na_lp12 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_lp13 na_lp12 IINTA na_lp13 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_lp14 na_lp13 IINTA na_lp14 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_lp15 na_lp14 IINTA na_lp15 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_lp16 na_lp15 IINTA na_lp16 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_lp17 na_lp16 IINTA na_lp17 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_lp18 na_lp17 IINTA na_lp18 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_lp19 na_lp18 IINTA na_lp19 VSS sg13_lv_nmos w=0.15u l=40u ng=1
xta_lp20 na_lp19 IINTA tail_a VSS sg13_lv_nmos w=0.15u l=40u ng=1
xtb_bp1 ntail_b_bp IINTB nb_bp1 VSS sg13_lv_nmos w=0.25u l=20u ng=1
xtb_bp2 nb_bp1 IINTB nb_bp2 VSS sg13_lv_nmos w=0.25u l=20u ng=1
xtb_bp3 nb_bp2 IINTB nb_bp3 VSS sg13_lv_nmos w=0.25u l=20u ng=1
xtb_bp4 nb_bp3 IINTB nb_bp4 VSS sg13_lv_nmos w=0.25u l=20u ng=1
xtb_bp5 nb_bp4 IINTB nb_bp5 VSS sg13_lv_nmos w=0.25u l=20u ng=1
xtb_bp6 nb_bp5 IINTB nb_bp6 VSS sg13_lv_nmos w=0.25u l=20u ng=1
xtb_bp7 nb_bp6 IINTB nb_bp7 VSS sg13_lv_nmos w=0.25u l=20u ng=1
xtb_bp8 nb_bp7 IINTB nb_bp8 VSS sg13_lv_nmos w=0.25u l=20u ng=1
xtb_bp9 nb_bp8 IINTB nb_bp9 VSS sg13_lv_nmos w=0.25u l=20u ng=1
xtb_bp10 nb_bp9 IINTB nb_bp10 VSS sg13_lv_nmos w=0.25u l=20u ng=1
xtb_bp11 nb_bp10 IINTB nb_bp11 VSS sg13_lv_nmos w=0.25u l=20u ng=1
xtb_bp12 nb_bp11 IINTB tail_b VSS sg13_lv_nmos w=0.25u l=20u ng=1
xtb_lp1 ntail_b_lp IINTB nb_lp1 VSS sg13_lv_nmos w=0.25u l=20u ng=1
xtb_lp2 nb_lp1 IINTB nb_lp2 VSS sg13_lv_nmos w=0.25u l=20u ng=1
xtb_lp3 nb_lp2 IINTB nb_lp3 VSS sg13_lv_nmos w=0.25u l=20u ng=1
xtb_lp4 nb_lp3 IINTB nb_lp4 VSS sg13_lv_nmos w=0.25u l=20u ng=1
xtb_lp5 nb_lp4 IINTB nb_lp5 VSS sg13_lv_nmos w=0.25u l=20u ng=1
xtb_lp6 nb_lp5 IINTB nb_lp6 VSS sg13_lv_nmos w=0.25u l=20u ng=1
xtb_lp7 nb_lp6 IINTB nb_lp7 VSS sg13_lv_nmos w=0.25u l=20u ng=1
xtb_lp8 nb_lp7 IINTB nb_lp8 VSS sg13_lv_nmos w=0.25u l=20u ng=1
xtb_lp9 nb_lp8 IINTB nb_lp9 VSS sg13_lv_nmos w=0.25u l=20u ng=1
xtb_lp10 nb_lp9 IINTB nb_lp10 VSS sg13_lv_nmos w=0.25u l=20u ng=1
xtb_lp11 nb_lp10 IINTB nb_lp11 VSS sg13_lv_nmos w=0.25u l=20u ng=1
xtb_lp12 nb_lp11 IINTB tail_b VSS sg13_lv_nmos w=0.25u l=20u ng=1
xtx1 ntail_x IQ nx1 VSS sg13_lv_nmos w=0.25u l=20u ng=1
xtx2 nx1 IQ nx2 VSS sg13_lv_nmos w=0.25u l=20u ng=1
xtx3 nx2 IQ nx3 VSS sg13_lv_nmos w=0.25u l=20u ng=1
xtx4 nx3 IQ nx4 VSS sg13_lv_nmos w=0.25u l=20u ng=1
xtx5 nx4 IQ nx5 VSS sg13_lv_nmos w=0.25u l=20u ng=1
xtx6 nx5 IQ nx6 VSS sg13_lv_nmos w=0.25u l=20u ng=1
xtx7 nx6 IQ VSS VSS sg13_lv_nmos w=0.25u l=20u ng=1

* bias diodes
* Each matches its tails 1:1, so the DAC's smallest code still lands a few nA here.
xda IINTA IINTA diode_a VSS sg13_lv_nmos w=0.3u l=40u ng=2
xdb IINTB IINTB diode_b VSS sg13_lv_nmos w=1u l=20u ng=4
xdq IQ IQ VSS VSS sg13_lv_nmos w=1u l=20u ng=4

* integrating capacitors, bottom plate on VSS
xc1 BP VSS cap_cmim w=81.6u l=81.6u
xc2 LP VSS cap_cmim w=81.6u l=81.6u

* R1 and R2, 250 kOhm units
* R2 is four units in series so that Q rests on the ratio of matched units.
xr1 VIN X VSS rhigh w=1.5u l=261u b=0
xr2a R2A r2n1 VSS rhigh w=1.5u l=261u b=0
xr2b r2n1 r2n2 VSS rhigh w=1.5u l=261u b=0
xr2c r2n2 r2n3 VSS rhigh w=1.5u l=261u b=0
xr2d r2n3 R2B VSS rhigh w=1.5u l=261u b=0

* wire loads
xwx X VSS cparasitic c=30f
xwbp BP VSS cparasitic c=40f
xwlp LP VSS cparasitic c=40f
xwa IINTA VSS cparasitic c=10f
xwb IINTB VSS cparasitic c=10f
xwq IQ VSS cparasitic c=10f

.ends moivo_core
