* moivo_cgm: constant-gm bias, PMOS beta multiplier with K = 8 on R2

* R2 sits in moivo_core between R2A and R2B. R2B is the local supply of the
* pair and R2A feeds the source and own n-well of the K device.
.subckt moivo_cgm R2A R2B ICGM PD VDD VSS

* power-down header
* R2B reaches VDD only through this switch, so PD = 1 removes the supply of the
* pair and of R2. Its drop (under 1 mV) is common to both and cancels.
xhead R2B PD VDD VDD sg13_lv_pmos w=2u l=0.13u

* PD inverter
xpd_p pdb PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpd_n pdb PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* PMOS pair, weak inversion
xp1 pg pg R2B R2B sg13_lv_pmos w=10u l=1u ng=1
xp8 nd pg R2A R2A sg13_lv_pmos w=80u l=1u ng=8

* NMOS mirror, self-cascoded stacks
* Every stack has the same wide top device, so the three bottom devices share one
* Vds and match even though the poor NMOS output resistance sees 0.2 to 0.9 V.
xn1t pg nd n1 VSS sg13_lv_nmos w=8u l=1u
xn1b n1 nd VSS VSS sg13_lv_nmos w=1u l=8u
xn8t nd nd n8 VSS sg13_lv_nmos w=8u l=1u
xn8b n8 nd VSS VSS sg13_lv_nmos w=1u l=8u

* output copy, a quarter of the cell current
* The bottom device is four of the mirror's bottom devices in series, so the copy keeps their Vds
* and the DAC's 4-deep ICGM diode turns it back into whole Q units.
xnot ICGM nd no VSS sg13_lv_nmos w=8u l=1u
xnob1 no nd no1 VSS sg13_lv_nmos w=1u l=8u
xnob2 no1 nd no2 VSS sg13_lv_nmos w=1u l=8u
xnob3 no2 nd no3 VSS sg13_lv_nmos w=1u l=8u
xnob4 no3 nd VSS VSS sg13_lv_nmos w=1u l=8u

* start-up
xsup_leak kick VDD VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xsup_pre kick pdb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xsup_cap VDD kick cap_cmim w=6u l=6u
xsup_sense kick nd VSS VSS sg13_lv_nmos w=1u l=8u
xsup_inj pg kick inj VSS sg13_lv_nmos w=0.5u l=1u
xsup_en inj pdb nd VSS sg13_lv_nmos w=0.5u l=1u

* power-down clamps
xoff_p pg pdb VDD VDD sg13_lv_pmos w=0.3u l=1u
xoff_n nd PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* wire loads
xw1 pg VSS cparasitic c=10f
xw2 nd VSS cparasitic c=10f
xw3 R2A VSS cparasitic c=10f
.ends
