* Pool adder, OUT = V1 - V2 + V3 with FB tied to OUT

.include ip/moivo_pool_ota_a.sp

.subckt moivo_pool V1 V2 V3 OUT FB IB ON_A OFF_A ON_B OFF_B VREF VDD VSS

* range headers
* Each range's halves have their own header, off with the other range and in power-down. An idle
* OTA whose mirror kept the supply would conduct from its mirror diode through its pair into OUT
* (0.65 dB of gain error in range A at fast_hot), which its tail switch alone does not stop.
* The idle supply node is held at OUT by a weak device, so that it never floats.
xhead_b vpool_b OFF_B VDD VDD sg13_lv_pmos w=1u l=0.5u
xhead_a vpool_a OFF_A VDD VDD sg13_lv_pmos w=0.3u l=0.5u
xhold_b vpool_b OFF_B OUT VSS sg13_lv_nmos w=0.15u l=0.5u
xhold_a vpool_a OFF_A OUT VSS sg13_lv_nmos w=0.15u l=0.5u

* range-B follower half and subtractor half
* The cascoded pairs leave at most 0.16 dB of gain error without a loss canceller, so OUT has
* none. VREF is kept as a port for the top level's pin order.
xa V1 FB OUT IB ON_B vpool_b VDD VSS moivo_pool_ota
xb V3 V2 OUT IB ON_B vpool_b VDD VSS moivo_pool_ota

* range-A halves, a tenth of the current at the range-B current density
xaa V1 FB OUT IB ON_A vpool_a VDD VSS moivo_pool_ota_a
xba V3 V2 OUT IB ON_A vpool_a VDD VSS moivo_pool_ota_a

* bias diode, four tail fingers stacked four deep, 1:36 to a range-B tail, 1:4 to a range-A tail
xm1 IB IB nd1 VSS sg13_lv_nmos w=0.6u l=10u ng=4
xm2 nd1 IB nd2 VSS sg13_lv_nmos w=0.6u l=10u ng=4
xm3 nd2 IB nd3 VSS sg13_lv_nmos w=0.6u l=10u ng=4
xm4 nd3 IB VSS VSS sg13_lv_nmos w=0.6u l=10u ng=4

* wire loads
xw1 OUT VSS cparasitic c=200f

.ends moivo_pool
