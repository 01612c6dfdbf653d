# Moivo

Moivo is a microwatt, electronically tunable gm-C universal biquad, hard IP for IHP SG13G2 on
sg13_lv devices (1.08 to 1.32 V, 0 to 70 C). From one input it gives lowpass, bandpass,
highpass, bandstop and allpass outputs at once. f0 is set by the bias of two integrator OTAs in
two ranges (about 1 to 8 kHz and 10 to 80 kHz, 3-bit code), Q by a third OTA against one rhigh
resistor R1, biased from a weak-inversion constant-gm cell on a matched resistor R2, so Q rests
on the ratio R2/R1. The host supplies the mid-supply reference VREF and a PTAT current of 100 nA
at 27 C on IBIAS.

The circuit follows "Electronically Tunable Voltage-Mode Universal Filter Using Simple OTAs"
(Sarasri, Knobnob and Kumngern, CSAE 2011), Section II: simple OTAs for the integrators and
pool-circuit adders for the other outputs.

## Block diagram

```
 VIN --R1--+------- X --------> INT1 in+          BP                LP
           |              LP -> INT1 in-  --+--> INT2 in+ --+------> LP
           +<-- QOTA out                    |  VREF -> in-  |
                QOTA in+ VREF, in- BP <-----+---------------|------> BP
                                           C1              C2
 HP pool: VREF - LP + X        AP pool: X - VIN + X        BS: follower of X

 IBIAS -> DAC (RANGE, F2..F0, Q2..Q0, PD) -> IINTA, IINTB (range references), segment enables,
          IQ, pool biases
 constant-gm cell on R2 -> ICGM -> DAC Q bank -> IQ (Q OTA tail)
```

Each integrator of each range is four segments weighted 1, 1, 2 and 4. A segment is the simple
OTA of the paper in its complementary form: a PMOS pair in its own n-well tied to the common
source, an NMOS mirror and a PMOS tail. All tails of a range share the gate of one PMOS diode, and
the F code selects segments through their tail gates and a small transmission gate on each output,
so every selected segment runs at the same current density and f0 follows (F + 1) units. We chose
this because the kit's NMOS pair could not keep its output device saturated at fast_hot at the low
codes, nor its tail at slow_cold at the top code (see `doc/design_review.rst`). The PMOS-pair
segments have a gain of 89 to 233, so the integrator nodes need no loss canceller. X keeps a small
positive-feedback OTA that cancels the Q OTA's output conductance. The pool OTAs keep the NMOS pair,
each side a self-cascoded stack, whose output conductance is low enough that the pool outputs need
no canceller.

| file | block |
|---|---|
| `ip/moivo_ota_a.sp`, `ip/moivo_ota_b.sp` | integrator segment OTAs, range A and range B, scaled by their weight |
| `ip/moivo_segsw.sp` | segment output switch, holds the segment side at VREF when off |
| `ip/moivo_seggate.sp` | segment tail-gate switch |
| `ip/moivo_ota.sp` | Q OTA |
| `ip/moivo_negg.sp` | negative-conductance canceller (X) |
| `ip/moivo_tails.sp` | stacked tail of the canceller on X, typed out by `ip/moivo_tails.py` |
| `ip/moivo_core.sp` | integrator segments, Q OTA, canceller on X, range references, and the two passive arrays |
| `ip/moivo_cap.sp` | C1 and C2, eight 1.25 pF MIM units each |
| `ip/moivo_res.sp` | R1 and the four units of R2, equal rhigh stripes |
| `ip/moivo_pool_ota.sp`, `ip/moivo_pool.sp`, `ip/moivo_follower.sp` | pool adders and BS buffer, with PD headers |
| `ip/moivo_cgm.sp` | constant-gm cell with start-up and power-down |
| `ip/moivo_dac.sp` | bias DAC, range references, segment enables, code inverters, PD gating |
| `ip/moivo.sp` | top level |

## Results

All figures come from the `signoff run signoff/moivo.toml` of `.ci/run` on a clean clone of
revision c496d7d, at tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V,
70 C). The core (integrator segments, Q OTA, canceller on X, range references, C1, C2, R1 and R2)
is simulated from its extracted layout. The DAC, the constant-gm cell and the pools are on the
schematic, so the sign-off tool labels every row "on the schematic". Mismatch rows are at tt
with fixed seeds.

| figure | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| LP f0, range A / B, F = 4 | 3750 to 6250 Hz / 37.5 to 62.5 kHz | 4833 / 48753 | 4385 / 44209 | 4916 / 52545 | met |
| f0 over 20 mismatch samples, 3 sigma | as above | 4401 to 5283, 45772 to 51492 | | | met |
| span, range A / B | at least 7 | 7.95 / 7.93 | 7.95 / 7.93 | 8.03 / 7.88 | met |
| monotonic in F, both ranges, and in 10 mismatch samples | 1 | 1 | 1 | 1 | met |
| f0 move over Q codes, range A / B | at most 5 % | 0.39 / 0.47 | 0.31 / 0.45 | 0.40 / 0.55 | met |
| Q at Q code 1, range A / B | 1.5 to 2.7 | 2.00 / 2.00 | 2.03 / 2.05 | 2.01 / 2.00 | met |
| Q over 20 mismatch samples, 3 sigma | 1.5 to 2.7 | 1.61 to 2.37 | | | met |
| Q at Q code 1 over every F code | 1.5 to 2.7 | 1.93 to 2.05 | 1.97 to 2.11 | 1.92 to 2.06 | met |
| gm3 R1 at Q code 1 | 0.45 to 0.55 | 0.505 | 0.496 | 0.503 | met |
| LP noise, 10 Hz to 1 MHz | at most 150 uV | 105.9 | 101.3 | 120.3 | met |
| LP THD, range A / B, 100 mVpp at f0/4 | at most -30 dBc | -52.4 / -52.9 | -48.2 / -48.3 | -46.9 / -48.9 | met |
| supply, range B, F = 7, Q code 7 | at most 9 uA (8.1 at tt) | 7.07 | 6.11 | 8.73 | met |
| supply in power-down, less IBIAS | at most 50 nA | 2.2 | 0.5 | 47.6 | met |
| output DC from VREF, worst output | at most 10 mV | 4.6 | 3.2 | 8.5 | met |
| shape error, middle codes | at most 1 dB | 0.31 | 0.36 | 0.25 | met |
| shape error, every code | at most 1 dB | 0.66 | 0.76 | 0.67 | met |
| shape error, 20 samples of the middle codes / 10 samples of every code | at most 1 dB | 0.52 / 0.74 | | | met |
| AP and HP phase at f0 | within 20 deg | 3.1 | 3.0 | 3.0 | met |
| pool gain error | at most 0.2 dB | 0.070 | 0.074 | 0.114 | met |
| pool phase margin | at least 60 deg | 86.3 | 86.5 | 86.3 | met |
| constant-gm settle after PD / after VDD ramp | at most 100 us | 1.2 / 0 | 4.6 / 1.9 | 1.3 / 0 | met |
| LP settling after RANGE A to B / B to A / PD pulse / F step, no forced step | 150 / 1200 / 1200 / 1200 us | 39 / 0 / 300 / 4 | 58 / 116 / 51 / 69 | 64 / 428 / 608 / 199 | met |
| integrator phase error at unity gain (own row) | at most 0.19 deg | 0.60 | 0.61 | 0.64 | missed |
| model LP f0 against the transistors | at most 5 % | no model yet | | | open |
| stretch: THD at most -40 dBc | | | | -46.9 | met |
| stretch: range A current at most 2 uA | | 5.74 | | | missed |

The open rows and the parts not built yet, with their causes and best figures, are listed in
`signoff/pending`. The design review, with the first cut's faults and the reviews of the segmented
integrators, is in `doc/design_review.rst`, and the design notes, with the crossings and the
100-sample mismatch run, in `doc/design_notes.rst`. The whole CI run took 1205 s on 8 cores.

## Layout

The core is drawn in Magic by `layout/moivo_core.tcl`, which places the kit's own device
generators and draws every wire, tie and label at explicit coordinates. It draws four leaf cells
(moivo_cap, moivo_res, moivo_qbias and moivo_int, the last two in `layout/moivo_qbias.tcl` and
`layout/moivo_int.tcl`) and places them in the core cell moivo_core.

![moivo_cap, moivo_res, moivo_qbias, moivo_int and moivo_core, left to right](doc/moivo_layout.png)

In moivo_core the Q-and-bias row lies along the bottom. Above it a channel carries the top-level
wires on Metal5, with Metal4 drops to the pins, and over the channel stand the capacitor array, the
integrator array turned half a turn so that its pins face the channel, and the resistor array. The
segment enables leave upwards on Metal4 to the top edge.

moivo_int holds one tile per segment: tails, PMOS switches, the pair in its own n-well, the NMOS
mirror turned over so that each mirror node is one short track, and the NMOS switches. A supply or
VREF track runs between any two of X, LP, BP and the enables, and X reaches the pair gates on one
Metal3 line over each band. In the extracted core X carries 67 fF of wiring, each mirror node 3.7
to 35 fF, and X, BP and LP couple to each other by under 4 fF. moivo_qbias holds the range
references, the matched row of the Q diode, the Q tail and the canceller tail, and the Q pair as a
common-centroid block of six rows next to the X pin. moivo_cap holds sixteen 28.82 um MIM units in
four columns (C1, C2, C2, C1) with grounded TopMetal1 shields between C1 and C2, and moivo_res one
row of seven rhigh stripes (w = 1.5 um, l = 261 um): a dummy, R2a, R2b, R1, R2c, R2d and a dummy.

These figures come from `signoff run signoff/moivo_core.toml` on the extracted cells in the same
CI run.

| cell | DRC | LVS | area | row | figure at tt, slow_cold, fast_hot | limit |
|---|---|---|---|---|---|---|
| moivo_cap | no violation | 16 devices, 3 ports match | 19707 um^2 | C1/C2 | 1.0007 to 1.0008 | 0.98 to 1.02 |
| moivo_res | no violation | 5 devices, 5 ports match | 7690 um^2 | R2/R1 | 4.000 at every corner | 3.92 to 4.08 |
| moivo_core | no violation | 216 devices, 28 ports match | 117300 um^2 | LP f0 of the core alone (Hz) | 4926, 4477, 5016 | 3750 to 6250 |

Over 20 mismatch samples at tt, R2/R1 lies between 3.987 and 4.025 and C1/C2 between 1.0005 and
1.0010. LVS compares the w and l of every stripe within 1 %, but it merges parallel stripes by
their total width. The kit's model narrows every rhigh stripe by 0.08 um, so a unit drawn as two
half-width stripes passes LVS and reads 6 % high. The R2/R1 row catches that, and the planted fault
`r1_split_stripes` of `signoff/moivo_core.toml` is this case.

`make rules` measures two of the kit's rules on the GDS with `scripts/kit_rules.py` and exits
non-zero on a violation. On moivo_core the farthest of its 180 N+ areas outside a well lies
10.8 um from a substrate tie (LU.b, 20 um), and the least spaces beside wide metal are 0.57 um on
Metal1 (0.22 um), 1.65 um on Metal2, 0.25 um on Metal3 (0.24 um) and 0.98 um on Metal5 (0.24 um,
0.6 um beside a line over 10 um wide and long).

## Pins

| pin | direction | function |
|---|---|---|
| VIN | in | filter input, DC at VREF |
| VREF | in | mid-supply reference from the host |
| IBIAS | in | PTAT reference current, 100 nA at 27 C, sunk by the host |
| RANGE | in | 0: range A, 1: range B |
| F2, F1, F0 | in | f0 code, F = 4 is the middle code |
| Q2, Q1, Q0 | in | Q code, Q = 4/(Qc + 1) nominal, Q code 1 gives Q = 2 |
| PD | in | 1: every current off |
| LP, BP, HP, BS, AP | out | the five responses; LP and BP are the integrator nodes, so their 2 pF load is part of the integrating capacitance |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Use

Tools needed: ngspice 45 and Magic 8.3 with the IHP SG13G2 PDK in `$PDK_ROOT`, Python 3 with
numpy, pytest and the klayout module, and `signoff`, the sign-off command installed on the machine. Only a run whose last line is
SIGNOFF PASS is signed off.

```
make          # the main benches at tt, one table per bench
make layout   # build/layout/*.gds from layout/moivo_core.tcl
make rules    # LU.b and the wide-metal spaces on build/layout/*.gds
make picture  # doc/moivo_layout.png from the GDS
make test     # tests, kit rules, then signoff run on every configuration, then signoff/pending
make crossings  # the block benches, ac and codes at six crossings of the corners (not in CI)
make mismatch   # 100 mismatch samples of bench ac at tt, with mean, sigma and extremes (not in CI)
make sweeps     # every F code against every Q code at three corners (not in CI)
make records    # noise densities, AP group delay and supply current against code (not in CI)
make supply_op supply_settle  # supply at the operating point, and the wake after PD to 2 ms
```

`make mismatch`, `make sweeps`, `make supply_op` and the three targets of `make records`
(`noise_density`, `group_delay`, `supply_codes`) write their CSV files to `doc/records/`, and
the document Long records describes each run and its results. They need `make layout` first and
run at most `JOBS` (4) simulations at a time.

`.ci/run` installs what it needs and runs `make test`.
