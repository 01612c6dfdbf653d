* Pool adder, OUT = V1 - V2 + V3 with FB tied to OUT
.subckt moivo_pool V1 V2 V3 OUT FB IB PD VREF VDD VSS

* power-down header
* The 0.15 um tail fingers leak about 38 nA each at Vgs = 0 at fast_hot, so PD cuts the supply
* of the whole pool instead of relying on the bias line alone.
xhead vpool PD VDD VDD sg13_lv_pmos w=1u l=0.5u

* follower half and subtractor half
* The cascoded pairs leave at most 0.16 dB of gain error without a loss canceller, so OUT has
* none. VREF is kept as a port for the top level's pin order.
xa V1 FB OUT IB vpool VSS moivo_pool_ota
xb V3 V2 OUT IB vpool VSS moivo_pool_ota

* bias diode, four tail fingers stacked four deep, 1:36
xm1 IB IB nd1 VSS sg13_lv_nmos w=0.6u l=10u ng=4
xm2 nd1 IB nd2 VSS sg13_lv_nmos w=0.6u l=10u ng=4
xm3 nd2 IB nd3 VSS sg13_lv_nmos w=0.6u l=10u ng=4
xm4 nd3 IB VSS VSS sg13_lv_nmos w=0.6u l=10u ng=4

* wire loads
xw1 OUT VSS cparasitic c=200f

.ends moivo_pool
