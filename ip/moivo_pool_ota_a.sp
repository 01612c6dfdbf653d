* Range-A pool OTA, a tenth of the range-B pool OTA's W/L at larger gate area
.subckt moivo_pool_ota_a INP INN OUT NB EN VDD VSS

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

* mirror, W/L 1/20
xm3 mir mir VDD VDD sg13_lv_pmos w=0.5u l=10u
xm4 OUT mir VDD VDD sg13_lv_pmos w=0.5u l=10u

* tail, four fingers on the pool diode, 1:4
xm5 tail NB foot VSS sg13_lv_nmos w=0.6u l=10u ng=4

* tail switch, as in range B
xm8 foot EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

.ends moivo_pool_ota_a
