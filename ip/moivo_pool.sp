* Pool adder, OUT = V1 - V2 + V3 with FB tied to OUT
.subckt moivo_pool V1 V2 V3 OUT FB IB VDD VSS

* follower half and subtractor half
* The B tail gets one extra finger, so its gm runs about 3 % high. That cancels most of the
* gain lost to the two OTA output conductances on the V2 and V3 paths.
xa V1 FB OUT IB VDD VSS moivo_pool_ota
xb V3 V2 OUT IB VDD VSS moivo_pool_ota tail_fingers=37

* bias diode
xm1 IB IB VSS VSS sg13_lv_nmos w=0.6u l=10u ng=4 $ four tail fingers

* wire loads
xw1 OUT VSS cparasitic c=200f

.ends moivo_pool
