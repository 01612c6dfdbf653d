* moivo_res: R1 and R2 of the core, five equal rhigh units

.subckt moivo_res VIN X R2A R2B VSS

* R1 is the middle stripe of the array and R2 the two stripes on each side, so Q, which rests on
* R2/R1, sees the ratio of matched units. A dummy stripe at each end is tied to VSS at both ends
* and is dropped by LVS.

* R1
xr1 VIN X VSS rhigh w=1.5u l=261u b=0 $ 250 kOhm, 184 squares at 1360 Ohm/sq

* R2, four units in series
xr2a R2A r2n1 VSS rhigh w=1.5u l=261u b=0 $ equal to R1
xr2b r2n1 r2n2 VSS rhigh w=1.5u l=261u b=0 $ equal to R1
xr2c r2n2 r2n3 VSS rhigh w=1.5u l=261u b=0 $ equal to R1
xr2d r2n3 R2B VSS rhigh w=1.5u l=261u b=0 $ equal to R1

.ends moivo_res
