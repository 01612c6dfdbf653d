# Moivo

A gm-C universal biquad for IHP SG13G2 with LP, BP, HP, BS and AP outputs, f0 from 1 to 8 kHz and
10 to 80 kHz in two ranges of eight codes, Q from 4 down to 0.5 in eight codes, and at most 9 uA
from 1.08 to 1.32 V, whose integrator-and-Q core is drawn in 117,300 um^2.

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
no canceller. The pools run at one bias in both ranges. In power-down two small
switches hold BP and LP at VREF, so that the filter wakes from a known state however long it was
left off.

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
| `ip/moivo_hold.sp` | switches that hold BP and LP at VREF in power-down |
| `ip/moivo_cgm.sp` | constant-gm cell with start-up and power-down |
| `ip/moivo_dac.sp` | bias DAC, range references, segment enables, code inverters, PD gating |
| `ip/moivo.sp` | top level |

## Results

<!-- results: written by doc/datasheet.py from a signoff run -->

All figures come from the signoff runs signoff/moivo.toml and signoff/moivo_core.toml of CI whose
circuits and benches match revision fe00d46, at tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C) and
fast_hot (ff, 1.32 V, 70 C). The core (integrator segments, Q OTA, canceller on X, range
references, C1, C2, R1 and R2) is simulated from its extracted layout. The DAC, the constant-gm
cell, the pools and the power-down hold are not drawn yet and run from their schematics. The
sign-off tool labels every row of signoff/moivo.toml "on the schematic" because those blocks are in
its netlist, although the core in it is extracted. Mismatch rows are at tt with fixed seeds.
`doc/datasheet.rst` gives every row with its source and condition, and the plots.

That run ends with SIGNOFF OPEN for moivo and SIGNOFF PASS for moivo_core. Only SIGNOFF PASS is
signed off.

The open items of `signoff/pending` are `integrator_phase`, `shape_every_f_and_q`,
`function_every_code`, `function_all_codes`, `function_b_f7`, `function_b_q0`,
`function_all_codes_mismatch`, `noise_lp_f0`, `q_code_table_a`, `q_code_table_b`, `pd_current`,
`output_offset_range_a`, `output_offset_mismatch`, `range_a_pools` and `sweep_operating_point`.
Rows among them are run and printed, and a miss on one of them leaves the verdict open rather than
failed.

| figure | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| LP f0, range A / B, F = 4 (Hz) | 3750 to 6250 Hz / 37500 to 62500 Hz | 4831 / 48705 | 4383 / 44193 | 4916 / 52477 | met |
| LP f0 over mismatch, 3 sigma, range A / B (Hz) | 3750 to 6250 Hz / 37500 to 62500 Hz | 4435 to 5219 / 44612 to 52223 |  |  | met |
| span, range A / B | at least 7 | 7.946 / 7.925 | 7.948 / 7.931 | 8.034 / 7.884 | met |
| monotonic in F, range A / B | at least 1 | 1 / 1 | 1 / 1 | 1 / 1 | met |
| monotonic in F in every mismatch sample, range A / B | at least 1 | 1 / 1 |  |  | met |
| f0 move over Q codes, range A / B (%) | at most 5 % | 0.3942 / 0.4703 | 0.3127 / 0.4459 | 0.4004 / 0.5546 | met |
| Q at Q code 1, range A / B | 1.5 to 2.7 | 2.000 / 2.000 | 2.032 / 2.053 | 2.017 / 2.000 | met |
| Q over mismatch, 3 sigma, range A / B | 1.5 to 2.7 | 1.561 to 2.439 / 1.564 to 2.430 |  |  | met |
| Q at Q code 1 over every F code, least / greatest | at least 1.5 / at most 2.7 | 1.930 / 2.056 | 1.972 / 2.113 | 1.923 / 2.060 | met |
| gm3 R1 at Q code 1 | 0.45 to 0.55 | 0.5035 | 0.4957 | 0.5023 | met |
| Q against 4/(Qc + 1), worst Q code, range A / B (%) | at most 10 % | 21.22 / 20.83 | 17.76 / 18.03 | 31.86 / 29.67 | missed, open |
| LP noise, 10 Hz to 1 MHz, F = 4 / F = 0 (uV) | at most 150 uV | 105.9 / 170.9 | 101.3 / 166.4 | 120.3 / 182.8 | met / missed, open |
| LP THD, range A / B, 100 mVpp at f0/4 (dBc) | at most -30 dBc | -52.36 / -52.85 | -48.23 / -48.30 | -46.87 / -48.90 | met |
| LP THD over mismatch, 3 sigma, range A (dBc) | at most -30 dBc | -54.75 to -49.52 |  |  | met |
| BP / LP THD at f0, rated input of Q code 1 (dBc) | at most -40 dBc | -57.05 / -56.95 | -57.03 / -57.33 | -42.04 / -46.23 | met |
| supply, range B, F = 7, Q code 7 (uA) | at most 9 uA | 7.062 | 6.113 | 8.722 | met |
| supply at tt, range B, F = 7, against 9 uA / 8.1 uA (uA) | at most 9 uA / at most 8.1 uA | 7.062 |  |  | met |
| host current on VDD, VREF and VIN in power-down, less IBIAS (nA) | at most 50 nA | 5.312 | 0.7084 | 107.6 | missed, open |
| output DC from VREF, worst output (mV) | at most 10 mV | 4.633 | 3.217 | 8.552 | met |
| output DC from VREF at F = 0 and 7, range A / B (mV) | at most 10 mV | 4.265 / 4.666 | 4.344 / 3.274 | 25.00 / 8.599 | missed, open / met |
| output DC from VREF at F = 0, every mismatch sample (mV) | at most 10 mV | 9.809 to 34.53 |  |  | missed, open |
| shape error, middle codes (dB) | at most 1 dB | 0.4758 | 0.5878 | 0.2517 | met |
| shape error, middle codes, every mismatch sample (dB) | at most 1 dB | 0.4080 to 0.5712 |  |  | met |
| shape error, every code (dB) | at most 1 dB | 1.065 | 1.336 | 0.8126 | missed, open |
| shape error, every code, row held at tt only (dB) | at most 1 dB | 1.065 |  |  | missed, open |
| shape error, every code, every mismatch sample (dB) | at most 1 dB | 0.9293 to 1.157 |  |  | missed, open |
| shape error, range B, F = 7, Q code 1 / F = 4, Q code 0 (dB) | at most 1 dB | 0.9653 / 1.065 | 1.258 / 1.336 | 0.6204 / 0.7099 | missed, open |
| AP and HP phase at f0 (deg) | at most 20 deg | 3.102 | 3.013 | 2.961 | met |
| pool gain error (dB) | at most 0.2 dB | 0.06974 | 0.07378 | 0.1138 | met |
| pool pole over 1.04 MHz | at least 1 | 1.105 | 1.064 | 1.159 | met |
| pool phase margin (deg) | at least 60 deg | 86.33 | 86.52 | 86.30 | met |
| DAC off-leg current (nA) | at most 0.8 nA | 0.001719 | 1.15e-04 | 0.06192 | met |
| constant-gm settle after PD / after VDD ramp (us) | at most 100 us | 1.302 / 1.560 | 4.456 / 2.359 | 1.290 / 0 | met |
| constant-gm output copy (nA) / match of both starts (%) | 8 to 40 nA / at most 2 % | 17.15 / 2.11e-05 | 11.62 / 2.25e-06 | 30.01 / 1.37e-04 | met |
| LP settling after RANGE A to B / B to A / first B to A at F = 3, Q code 1 / F 3 to 4 (us) | at most 150 us / at most 1200 us / at most 1200 us / at most 1200 us | 35.55 / 0 / 0 / 64.14 | 43.15 / 121.7 / 130.0 / 85.86 | 66.04 / 502.9 / 503.9 / 197.3 | met |
| HP, BS and AP settling after RANGE A to B / B to A / first B to A at F = 3, Q code 1 (us) | at most 150 us / at most 1200 us / at most 1200 us | 41.55 / 38.40 / 40.46 | 53.15 / 167.7 / 213.0 | 65.04 / 497.9 / 497.9 | met |
| supply after RANGE A to B / B to A at F = 3, Q code 1 / F step (uA) | at most 9 uA | 6.116 / 5.615 / 5.625 | 5.384 / 4.935 / 4.945 | 7.332 / 6.742 / 6.752 | met |
| LP settling after Q code 0 to 7 / 7 to 0, range A, F = 0 (us) | at most 760 us / at most 5370 us | 0 / 0.1625 | 302.7 / 719.3 | 439.1 / 2131 | met |
| supply after Q code 0 to 7 / 7 to 0 (uA) | at most 9 uA | 6.082 / 5.496 | 5.235 / 4.850 | 7.547 / 6.557 | met |
| wake from power-down, range A, F = 4, Q code 1 / F = 0, Q code 0, 1, 7 (us) | at most 630 us / at most 5370 us / at most 2740 us / at most 760 us | 273.9 / 2141 / 1112 / 443.9 | 216.0 / 1235 / 689.9 / 464.8 | 433.8 / 3189 / 1723 / 527.5 | met |
| wake from power-down, range B, F = 0 (us) / supply after wake (uA) | at most 365 us / at most 9 uA | 125.8 / 5.625 | 82.75 / 4.945 | 120.0 / 6.752 | met |
| VIN DC range around VREF, outputs within 5 mV (mV) | at least 50 mV | 137.0 | 174.0 | 79.70 | met |
| Q shift / shape error, VIN DC at VREF -+ 30 mV (% / dB) | at most 5 % / at most 1 dB | 0.4070 / 0.4865 | 0.5999 / 0.6306 | 1.884 / 0.5015 | met |
| Q shift / shape error, VREF through 100 kOhm (% / dB) | at most 5 % / at most 1 dB | 1.426 / 0.6543 | 1.293 / 0.7774 | 1.598 / 0.4949 | met |
| Q shift / shape error, 1 GOhm on LP and BP, 10 MOhm on HP, BS, AP (% / dB) | at most 5 % / at most 1 dB | 0.9219 / 0.4422 | 0.9618 / 0.5391 | 0.9853 / 0.4746 | met |
| PSRR of LP, BP and HP at 100 Hz / f0 / 10 f0, least (dB) | at least 30 dB / at least 20 dB / at least 20 dB | 39.90 / 28.66 / 27.90 | 40.18 / 28.54 / 26.54 | 37.94 / 23.91 / 29.96 | met |
| IBIAS pin at 120 % of IBIAS (V) | at least 0.5 V | 0.7162 | 0.5432 | 0.8983 | met |
| f0 sensitivity to IBIAS / Q shift over IBIAS (%) | 0.8 to 1.1 / at most 2 % | 0.8695 / 0.1065 | 0.8711 / 0.1129 | 0.9413 / 0.5307 | met |
| code-pin threshold, least / greatest (% of VDD) | at least 30 % / at most 70 % | 48.23 / 48.23 | 49.80 / 49.80 | 46.95 / 46.95 | met |
| code-pin capacitance (fF) | at most 50 fF | 24.76 | 24.25 | 25.20 | met |
| integrator phase error at unity gain (deg) | at most 0.19 deg | 0.5970 | 0.6130 | 0.6348 | missed, open |
| integrator gm/Id, range A / B (1/V) | at least 13 /V | 14.27 / 13.77 |  |  | met |
| model LP f0 against the transistors (%) | at most 5 % | 0.1282 | 0.1042 | 0.2445 | met |
| stretch: LP THD, range A / B (dBc) | at most -40 dBc | -52.36 / -52.85 | -48.23 / -48.30 | -46.87 / -48.90 | stretch, met |
| stretch: supply, range A, F = 7 (uA) | at most 2 uA | 6.157 |  |  | stretch, missed |
| core alone: LP f0, range A, F = 4 (Hz) | 3750 to 6250 Hz | 4926 | 4477 | 5016 | met |
| core alone: R2/R1 / C1/C2 of the drawn arrays | 3.92 to 4.08 / 0.98 to 1.02 | 4.000 / 1.001 | 4.000 / 1.001 | 4.000 / 1.001 | met |
| core alone: R2/R1 / C1/C2 in every mismatch sample | 3.92 to 4.08 / 0.98 to 1.02 | 3.987 to 4.025 / 1.001 to 1.001 |  |  | met |

<!-- end of results -->

The open rows, the misses that the long records found, and the parts not built yet are listed
with their causes and best figures in `signoff/pending`. The datasheet is `doc/datasheet.rst`. The
design review, with the first cut's faults and the reviews of the segmented integrators, is in
`doc/design_review.rst`, the design notes, with the crossings, the model and the failures found by
the long records, in `doc/design_notes.rst`, and the long records in `doc/records.rst`. The
clean-clone CI run of fe00d46 took 3614 s on 8 cores, twice the 30 minutes that CI aims at: every
AC case of the shape benches finds a second operating point for its sweep near f0, and bench codes
runs sixteen times in it (three corners, ten mismatch samples, and the planted fault
dac_f1_f2_swapped at three corners).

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

Tools needed: ngspice 45, OpenVAF and Magic 8.3 with the IHP SG13G2 PDK in `$PDK_ROOT`, python3
with its venv module, and `signoff`. The two commands below make a virtual environment under
`build/venv` with numpy, pytest, matplotlib and the klayout module the first time they run, so
nothing is installed into the system's Python and an empty HOME will do.

`signoff` is the sign-off command installed on this machine (`/usr/local/bin/signoff`, from
`/opt/signoff`). It is not part of this project, and the project never edits it. It reads the
configurations in `signoff/` and ends with one verdict line, and only a run whose last line is
SIGNOFF PASS is signed off.

`make` took 29 minutes on an 8-core machine at revision fe00d46, one bench at a time, most of it
in the benches codes, supply and startup. It prints the name of each bench as it starts and its table when it ends, runs every
bench, and ends with an error only if a run failed or a row missed that `signoff/pending` does not
list. `make test` takes about an hour.

```
make          # the Verilog-A model, then the main benches at tt, one table per bench
make model    # build/model/*.osdi from model/*.va with OpenVAF
make layout   # build/layout/*.gds from layout/moivo_core.tcl
make rules    # LU.b and the wide-metal spaces on build/layout/*.gds
make picture  # doc/moivo_layout.png from the GDS
make datasheet  # doc/datasheet.rst, its plots and the results above, from build/signoff and doc/records
make test     # tests, kit rules, then signoff run on every configuration, then signoff/pending
make crossings  # the block benches, ac and codes at six crossings of the corners (not in CI)
make mismatch   # 100 mismatch samples of bench ac at tt, with mean, sigma and extremes (not in CI)
make thd_amplitude  # LP THD against amplitude and frequency on the model, transistors at tt (not in CI)
make sweeps     # every F code against every Q code at three corners (not in CI)
make records    # noise densities, AP group delay and supply current against code (not in CI)
make supply_op supply_settle  # supply at the operating point, and the wake after PD to 2 ms
make rated_inputs  # the input at which LP and BP reach -40 dBc, f0/10 to 3 f0 (not in CI)
```

`make mismatch`, `make sweeps`, `make supply_op`, `make thd_amplitude`, `make rated_inputs` and
the three targets of `make records` (`noise_density`, `group_delay`, `supply_codes`) write their CSV files to
`doc/records/`, and the document Long records describes each run and its results. They need
`make layout` first and run at most `JOBS` (4) simulations at a time.

`.ci/run` installs the venv module with apt if python3 lacks it, runs `make test`, and then writes the datasheet from that run into
`build/datasheet` to show that the generator works.

## Model

The Verilog-A model in `model/` has one module a block: the simple OTA as a tanh pair whose gm
follows its tail current (with its output conductance, mirror pole and node offset), the pool
adder, the DAC as the tail current of every OTA at every code, and the constant-gm cell.
`model/moivo_model.sp` wires them on the pins of `moivo`, with C1, C2, R1 and the X node. Its
parameters are fitted at each corner by the command bench model from block runs of the extracted
core, the DAC, the constant-gm cell and the pools, and the same bench runs the model's filter and
the transistors' at both middle codes. Row model_f0 holds the model's LP f0 within 5 % of the
transistors'. To use the model elsewhere, run `signoff sim signoff/moivo.toml model --corner C`
and include `model/moivo_model.sp` and the `model_parameters.sp` that the run leaves.
