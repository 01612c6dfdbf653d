* moivo_cap: C1 and C2 of the core, 10 pF each as eight MIM units

.subckt moivo_cap BP LP VSS

* The Magic generator stops at 30 um a side, so each capacitor is eight units of 1.25 pF
* (28.82 um square, 1.5 fF/um^2 and 0.04 fF/um of edge). The layout interleaves the units by column
* (C1 C2 C2 C1) so that both capacitors share one centroid.

* C1, BP to VSS
xc1a BP VSS cap_cmim w=28.82u l=28.82u $ unit, 1.25 pF
xc1b BP VSS cap_cmim w=28.82u l=28.82u $ unit
xc1c BP VSS cap_cmim w=28.82u l=28.82u $ unit
xc1d BP VSS cap_cmim w=28.82u l=28.82u $ unit
xc1e BP VSS cap_cmim w=28.82u l=28.82u $ unit
xc1f BP VSS cap_cmim w=28.82u l=28.82u $ unit
xc1g BP VSS cap_cmim w=28.82u l=28.82u $ unit
xc1h BP VSS cap_cmim w=28.82u l=28.82u $ unit

* C2, LP to VSS
xc2a LP VSS cap_cmim w=28.82u l=28.82u $ unit, as C1
xc2b LP VSS cap_cmim w=28.82u l=28.82u $ unit
xc2c LP VSS cap_cmim w=28.82u l=28.82u $ unit
xc2d LP VSS cap_cmim w=28.82u l=28.82u $ unit
xc2e LP VSS cap_cmim w=28.82u l=28.82u $ unit
xc2f LP VSS cap_cmim w=28.82u l=28.82u $ unit
xc2g LP VSS cap_cmim w=28.82u l=28.82u $ unit
xc2h LP VSS cap_cmim w=28.82u l=28.82u $ unit

.ends moivo_cap
