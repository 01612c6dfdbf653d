* Bandstop output buffer
.subckt moivo_follower IN OUT FB IB VREF VDD VSS

xa IN FB OUT IB VDD VSS moivo_pool_ota

* loss cancel, as in the pool but for one OTA, with one diode finger stacked two deep
xneg OUT VREF ntail VDD VDD VSS moivo_negg pair_l=0.7u
xtn1 ntail IB ntn VSS sg13_lv_nmos w=0.15u l=10u ng=1
xtn2 ntn IB VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1

* bias diode
xm1 IB IB VSS VSS sg13_lv_nmos w=0.6u l=10u ng=4 $ four tail fingers

* wire loads
xw1 OUT VSS cparasitic c=200f

.ends moivo_follower
