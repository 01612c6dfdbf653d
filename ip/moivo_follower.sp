* Bandstop output buffer

.include ip/moivo_pool_ota_a.sp

.subckt moivo_follower IN OUT FB IB ON_A OFF_A ON_B OFF_B VREF VDD VSS

* range headers, as in the pool
xhead_b vpool_b OFF_B VDD VDD sg13_lv_pmos w=1u l=0.5u
xhead_a vpool_a OFF_A VDD VDD sg13_lv_pmos w=0.3u l=0.5u
xhold_b vpool_b OFF_B OUT VSS sg13_lv_nmos w=0.15u l=0.5u
xhold_a vpool_a OFF_A OUT VSS sg13_lv_nmos w=0.15u l=0.5u

* one follower a range, no loss canceller, as in the pool
xa IN FB OUT IB ON_B vpool_b VDD VSS moivo_pool_ota
xaa IN FB OUT IB ON_A vpool_a VDD VSS moivo_pool_ota_a

* bias diode, as in the pool
xm1 IB IB nd1 VSS sg13_lv_nmos w=0.6u l=10u ng=4
xm2 nd1 IB nd2 VSS sg13_lv_nmos w=0.6u l=10u ng=4
xm3 nd2 IB nd3 VSS sg13_lv_nmos w=0.6u l=10u ng=4
xm4 nd3 IB VSS VSS sg13_lv_nmos w=0.6u l=10u ng=4

* wire loads
xw1 OUT VSS cparasitic c=200f

.ends moivo_follower
