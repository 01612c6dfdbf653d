* Bandstop output buffer
.subckt moivo_follower IN OUT FB IB VDD VSS

xa IN FB OUT IB VDD VSS moivo_pool_ota

* bias diode
xm1 IB IB VSS VSS sg13_lv_nmos w=0.6u l=10u ng=4 $ four tail fingers

* wire loads
xw1 OUT VSS cparasitic c=200f

.ends moivo_follower
