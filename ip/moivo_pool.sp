* Pool adder, OUT = V1 - V2 + V3 with FB tied to OUT
.subckt moivo_pool V1 V2 V3 OUT FB IB VREF VDD VSS

* follower half and subtractor half
xa V1 FB OUT IB VDD VSS moivo_pool_ota
xb V3 V2 OUT IB VDD VSS moivo_pool_ota

* loss cancel
* The two OTA output conductances on OUT cost 0.15 to 0.3 dB of gain. A simple OTA in positive
* feedback with a tail of four diode fingers stacked three deep (about 1/27 of an OTA tail) cancels
* most of it and follows the pool bias.
xneg OUT VREF ntail VDD VDD VSS moivo_negg pair_l=0.7u
xtn1 ntail IB ntn1 VSS sg13_lv_nmos w=0.6u l=10u ng=4
xtn2 ntn1 IB ntn2 VSS sg13_lv_nmos w=0.6u l=10u ng=4
xtn3 ntn2 IB VSS VSS sg13_lv_nmos w=0.6u l=10u ng=4

* bias diode
xm1 IB IB VSS VSS sg13_lv_nmos w=0.6u l=10u ng=4 $ four tail fingers

* wire loads
xw1 OUT VSS cparasitic c=200f

.ends moivo_pool
