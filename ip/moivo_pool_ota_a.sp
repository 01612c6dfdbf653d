* Range-A pool OTA, a tenth of the range-B pool OTA's W/L at larger gate area
.subckt moivo_pool_ota_a INP INN OUT NB EN VP VDD VSS

* input pair, each side a self-cascoded stack as in range B
* The lower device is three 0.5 um segments in series, so it keeps the halo's Vth of the range-B
* device at a tenth of its W/L and almost its gate area, where two single fingers gave 8 to 15 mV
* of random offset (one sigma) at each pool output.
xm1a mid1 INP s1b VSS sg13_lv_nmos w=1.8u l=0.5u ng=6
xm1b s1b INP s1c VSS sg13_lv_nmos w=1.8u l=0.5u ng=6
xm1c s1c INP tail VSS sg13_lv_nmos w=1.8u l=0.5u ng=6
xm6a mir INP s6 VSS sg13_lv_nmos w=1.8u l=1u ng=12 $ two 1 um segments of 0.15 um fingers, W/L 0.9
xm6b s6 INP mid1 VSS sg13_lv_nmos w=1.8u l=1u ng=12
xm2a mid2 INN s2b VSS sg13_lv_nmos w=1.8u l=0.5u ng=6
xm2b s2b INN s2c VSS sg13_lv_nmos w=1.8u l=0.5u ng=6
xm2c s2c INN tail VSS sg13_lv_nmos w=1.8u l=0.5u ng=6
xm7a OUT INN s7 VSS sg13_lv_nmos w=1.8u l=1u ng=12
xm7b s7 INN mid2 VSS sg13_lv_nmos w=1.8u l=1u ng=12

* mirror, W/L 1/20, wells on VDD as in range B
xm3 mir mir VP VDD sg13_lv_pmos w=0.5u l=10u
xm4 OUT mir VP VDD sg13_lv_pmos w=0.5u l=10u

* tail, 1:4 to the pool diode, as twelve fingers three deep
* The gain of each pool path is the ratio of its two halves' tails, so the tail keeps the gate area
* of the range-B tail. Four single fingers left up to 0.62 dB of gain error over 10 mismatch samples.
xm5a tail NB t1 VSS sg13_lv_nmos w=1.8u l=10u ng=12
xm5b t1 NB t2 VSS sg13_lv_nmos w=1.8u l=10u ng=12
xm5c t2 NB foot VSS sg13_lv_nmos w=1.8u l=10u ng=12

* tail switch, as in range B
xm8 foot EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

.ends moivo_pool_ota_a
