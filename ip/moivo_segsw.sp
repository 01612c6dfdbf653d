* moivo_segsw: output switch of one integrator segment

.subckt moivo_segsw SEG NODE VREF ON OFF VDD VSS

* transmission gate to the integrator node
* Off, both devices sit at about -0.6 V of Vgs, so an open gate puts only junctions and about 25 pS
* on the node at fast_hot. The NMOS is 1 um wide for an on resistance under 80 kOhm at slow_cold.
xtn SEG ON NODE VSS sg13_lv_nmos w=1u l=0.13u ng=1
xtp SEG OFF NODE VDD sg13_lv_pmos w=2u l=0.13u ng=1

* hold the segment side at VREF while off
xhold SEG OFF VREF VSS sg13_lv_nmos w=0.3u l=0.5u ng=1

.ends moivo_segsw
