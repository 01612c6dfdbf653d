* moivo_segsw: output switch of one integrator segment

.subckt moivo_segsw SEG NODE TAIL VREF ON OFF VDD VSS

* transmission gate to the integrator node
* Off, both devices sit at about -0.6 V of Vgs. Gate tunnelling then dominates what an open gate puts
* on the node at fast_hot, so the gate is kept small: 1 um and 2 um widths added 0.1 deg of lead at F = 0.
xtn SEG ON NODE VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xtp SEG OFF NODE VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* hold the segment side and the pair's common source at VREF while off
* A floating common source would couple the OTA's two inputs (X into LP) through the pair's gates.
xhold SEG OFF VREF VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
xholdt TAIL OFF VREF VSS sg13_lv_nmos w=0.3u l=0.5u ng=1

.ends moivo_segsw
