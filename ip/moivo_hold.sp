* moivo_hold: integrator nodes held at VREF in power-down

.subckt moivo_hold BP LP PD VREF VSS

* hold switches
* In power-down BP and LP float, leak toward VSS over about a second, and the second integrator's
* PMOS pairs then conduct from their common source, which the segment switches hold at VREF, into
* their mirrors. Running, each switch sits at -VREF of Vgs, so only its junction and gate leak onto
* the node. Minimum gate area keeps the gate tunnelling small at fast_hot. At slow_cold the gate
* drive in power-down is only VDD - VREF (0.54 V), which still holds each node within 20 uV.
xbp BP PD VREF VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xlp LP PD VREF VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* wire loads
xw1 BP VSS cparasitic c=5f
xw2 LP VSS cparasitic c=5f

.ends moivo_hold
