* moivo: gm-C universal biquad, top level

.include ip/moivo_core.sp
.include ip/moivo_pool.sp
.include ip/moivo_follower.sp

.subckt moivo VIN VREF IBIAS RANGE F0 F1 F2 Q0 Q1 Q2 PD LP BP HP BS AP VDD VSS

* bias
xdac IBIAS ICGM IINTA IINTB IQ IPOOL_HP IPOOL_AP IPOOL_BS RANGE F0 F1 F2 Q0 Q1 Q2 PD
+ ON_A0 ON_A1 ON_A2 ON_A3 OFF_A0 OFF_A1 OFF_A2 OFF_A3 ON_B0 ON_B1 ON_B2 ON_B3 OFF_B0 OFF_B1 OFF_B2 OFF_B3
+ VDD VSS moivo_dac
xcgm R2A R2B ICGM PD VDD VSS moivo_cgm

* integrators and Q, with one enable pair per integrator segment
xcore VIN VREF X BP LP IINTA IINTB
+ ON_A0 ON_A1 ON_A2 ON_A3 OFF_A0 OFF_A1 OFF_A2 OFF_A3 ON_B0 ON_B1 ON_B2 ON_B3 OFF_B0 OFF_B1 OFF_B2 OFF_B3
+ IQ R2A R2B VDD VSS moivo_core

* HP = X - LP, formed by OTA B alone so that pool mismatch is a flat gain error
xhp VREF LP X HP HP IPOOL_HP PD VREF VDD VSS moivo_pool

* AP = 2 X - VIN
xap X VIN X AP AP IPOOL_AP PD VREF VDD VSS moivo_pool

* BS buffer
xbs X BS BS IPOOL_BS PD VREF VDD VSS moivo_follower

* integrator nodes held at VREF in power-down
xhold BP LP PD VREF VSS moivo_hold

.ends moivo
