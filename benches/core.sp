Moivo core alone: LP f0 at range A, F = 4, from bench bias currents

.include ip/moivo_core.sp

* supply and references
vdd vdd 0 {vdd}
vref_src vref_s 0 {vref}
rref vref_s vref 1k

* input through 10 kOhm
vsig sig 0 dc {vref} ac 1
rsig sig vin 10k

* bias currents, PTAT like IBIAS, each with an output resistance of 10 GOhm
* The values are the DAC's outputs in bench ac at tt (range A unit 5.09 nA, Q code 1 33.8 nA).
iinta vdd iinta {5.09n * iref / 100n}
rinta vdd iinta 10G
iiq vdd iq {33.8n * iref / 100n}
riq vdd iq 10G
riintb iintb 0 10G

* R2 belongs to the constant-gm cell, parked at VREF here
rr2a r2a vref 10k
rr2b r2b vref 10k

* enables for range A, F = 4: base and the weight-4 segment on
von vhigh 0 {vdd}
voff vlow 0 0
ron_a0 vhigh on_a0 1k
ron_a1 vlow on_a1 1k
ron_a2 vlow on_a2 1k
ron_a3 vhigh on_a3 1k
roff_a0 vlow off_a0 1k
roff_a1 vhigh off_a1 1k
roff_a2 vhigh off_a2 1k
roff_a3 vlow off_a3 1k
ron_b vlow on_b 1k
roff_b vhigh off_b 1k

xcore vin vref x bp lp iinta iintb
+ on_a0 on_a1 on_a2 on_a3 off_a0 off_a1 off_a2 off_a3 on_b on_b on_b on_b off_b off_b off_b off_b
+ iq r2a r2b vdd 0 moivo_core

* next stages
clp lp 0 2p
cbp bp 0 2p

.control
set noaskquit
ac dec 200 100 1meg

* LP f0 where LP has turned by 90 deg from its DC phase
let phase = 180 / pi * cph(v(lp))
let turn = phase - phase[0]
meas ac lp_f0_hz when turn=-90
echo "lp_f0_hz = $&lp_f0_hz"
.endc

.end
