* Bandstop output buffer
.subckt moivo_follower IN OUT FB IB PD VREF VDD VSS

* power-down header, as in the pool
xhead vpool PD VDD VDD sg13_lv_pmos w=1u l=0.5u

* no loss canceller, as in the pool
xa IN FB OUT IB vpool VSS moivo_pool_ota

* bias diode, as in the pool, 1:36
xm1 IB IB nd1 VSS sg13_lv_nmos w=0.6u l=10u ng=4
xm2 nd1 IB nd2 VSS sg13_lv_nmos w=0.6u l=10u ng=4
xm3 nd2 IB nd3 VSS sg13_lv_nmos w=0.6u l=10u ng=4
xm4 nd3 IB VSS VSS sg13_lv_nmos w=0.6u l=10u ng=4

* wire loads
xw1 OUT VSS cparasitic c=200f

.ends moivo_follower
