Design notes
============

Each entry is a failure met while the filter was designed: what was seen, why, what was done,
and the run of the project that shows it (a bench and corner, or a make target). A run on an
earlier revision is named with that revision's circuit, for example "first cut". Figures come from
the schematic unless stated.

First cut
---------

The entries below were met on the first cut, whose integrators were NMOS-pair simple OTAs
with loss cancellers, one OTA a range.

Integrator gain of 300 is out of reach
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The four-transistor integrator OTA gave a DC gain of 29 to 34 dB (28 to 50) for every
  pair size tried, from 0.3 um to 20 um wide and 4 um to 16 um long.
:Cause: The sg13_lv NMOS has a low output resistance even at long L (halo implant). In weak
  inversion gm/gds of the output-side pair device is 30 to 55 at L = 4 to 30 um, and about 72 with
  0.15 um fingers. The PMOS mirror is not the limit (gm/gds in the thousands).
:Fix: The gain is left near 40 and the loss is cancelled instead. Each integrator node (per range)
  and X carry a moivo_negg cell, a simple OTA in positive feedback whose tail is copied from the
  same diode at a fixed fraction (1/40 in range A, 1/48 in range B, about 1/28 of the Q OTA). The
  output conductance of a weak-inversion OTA and the canceller's gm both scale with the bias
  current, so one ratio holds at every code.
:Run: The gain was first measured on decks outside the project. Bench integ at three corners on
  the first cut reads the loss that remains with the cancellers in place (0.63 deg at fast_hot).

Mirror-pole trim fails away from f0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: A first fix trimmed the phase lead with a capacitor on each OTA's mirror node. It met
  the shape limit at the middle codes, but at low Q codes AP, BP, HP and BS read 0.4 to 1.07 dB
  high at 4 f0, and in range B \|AP(f0)\| moved from -0.78 dB at F = 0 to +0.45 dB at F = 7.
:Cause: The mirror pole adds a lag that grows with frequency, while the lead from the loss falls
  with frequency, so they cancel at f0 alone. Above f0 the net lag acts as negative damping.
:Fix: The trim capacitors were removed and the loss itself is cancelled (see above).
:Run: Bench codes at tt (function_all_codes 1.08 dB before, 0.89 dB after).

Canceller weak at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With canceller pairs of W/L = 1, \|AP(f0)\| fell to -2.1 dB at fast_hot in range A and
  rose to +0.7 dB at slow_cold.
:Cause: At its tiny tail the canceller pair sat deep in weak inversion, so at fast_hot its
  output-side device (Vds = Vgs) went into triode and its gm collapsed.
:Fix: Each canceller pair is sized (pair_l) for the inversion level of the OTA that it trims, so
  it has the same Vds and tracks that OTA over corners.
:Run: Bench ac at three corners (shape 0.43, 0.69 and 0.72 dB at tt, slow_cold and fast_hot after,
  before the pool cancellers).

Range-A pairs leave saturation at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With one pair for both ranges, range A at fast_hot had its output-side pair device at
  Vds = Vgs = 40 to 60 mV, and the integrator gain fell to 15 to 20 dB.
:Cause: The output and both inputs sit at VREF, so that device has Vds = Vgs, and a weak-inversion
  pair at a tenth of the range-B current has little Vgs where Vth is low.
:Fix: Each integrator has one OTA per range (moivo_ota_a with W/L = 0.1, moivo_ota_b with W/L = 1),
  so both ranges run at the same inversion level.
:Run: Bench codes at fast_hot on the first cut (C1 of the design review).

Tail mirrors copy high at low current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: f0 at F = 0 came out 27 % above its share of the middle code, so span_a was 6.4.
:Cause: The same low NMOS output resistance: the diode sits at its Vgs (0.1 to 0.3 V) and the tail
  at 0.4 to 0.57 V. A 1 um by 10 um tail copied 1.16 times at 5 nA (tt) and 1.35 times at fast_hot.
:Fix: Tails and diodes of narrow, long fingers (0.15 um by 40 um in range A, 0.25 um by 20 um in
  range B), which copy within 3 % at tt and 13 % at fast_hot at F = 0. The DAC's F = 0 branch is
  0.75 of a unit, which keeps span above 7 with the remaining compression of gm.
:Run: Bench dac_block at three corners; bench codes at tt (span_a 8.0, span_b 7.7).

The idle range loads the integrators
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: In range A the allpass lost up to 1 dB at tt, and at fast_hot range A was unusable
  (\|AP(f0)\| of -18 dB at F = 0).
:Cause: A tail at Vgs = 0 leaks 84 pA at tt and about 2 nA at fast_hot, and a PMOS switch at
  Vsg = 0 fed 0.5 nA into the idle mirror. The idle pair then carried leakage-biased current and
  its output device, at Vds near zero, put several nS on the integrator node.
:Fix: The core pulls the idle range's tail sources to VDD and cuts its mirror sources with a T
  switch whose middle node is held at VSS, so every idle device sits at negative Vgs or Vsg.
:Run: Seen on decks outside the project (core with ideal bias currents) at tt and fast_hot. No
  project run repeats it, because the range switches went in with the fix.

Operating point does not converge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: ngspice failed gmin and source stepping at slow_cold and fell back to a transient
  operating point with the loop latched (BP and LP near 0.1 V).
:Cause: The nodes that the idle range leaves floating.
:Fix: The benches run with ``rshunt=1e12`` (1 pS from every node), set in the sign-off
  configuration, and with ``.nodeset`` on the outputs. This is a simulator setting, not part of the
  IP.
:Run: Bench ac at slow_cold from a copy of ``signoff/moivo.toml`` with ``rshunt`` left out of its
  options, on the first cut with the drawn passives: gmin and source stepping fail, and the filter
  reads f0 = 113 Hz and Q = 0.09 in range A.

Pool bandwidth in range B
~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With the pool bias following RANGE, the range-B unity-gain frequency was 556 kHz against
  1.04 MHz.
:Cause: One pair size cannot serve a 10:1 bias: wide enough for weak inversion at range B leaves
  range A deep in weak inversion with its output device in triode at fast_hot.
:Fix: The pools and the BS follower run at one bias in both ranges (111 nA into each pool diode at
  tt, tails 1:9). Range A then draws 7.05 uA against its stretch goal of 2 uA.
:Run: Bench pool_block at three corners.

Pool output device in triode at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With 0.15 um fingers and L = 4 um the pool OTA's output device sat at Vds = 95 mV
  against Vdsat 122 mV at fast_hot, and the gain error was -0.6 dB.
:Cause: Narrow and long NMOS have the lowest Vth on this kit.
:Fix: L = 1 um, where the halo raises Vth, still with 0.15 um fingers.
:Run: Bench pool_block at fast_hot.

Pool gain error at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The pool paths lost up to 0.27 dB at fast_hot against the project's 0.2 dB, and a fixed
  3 % gm trim on OTA B left +0.2 dB at tt.
:Cause: Two OTA output conductances load each pool output, and they grow at fast_hot.
:Fix: A moivo_negg canceller on each pool and follower output, referred to VREF (a new port), biased
  from the pool diode. The gm trim was dropped.
:Run: Bench pool_block at three corners (0.03 to 0.19 dB after).

Constant-gm mirror and DAC units
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The constant-gm cell ran 9 % high with plain NMOS mirrors. DAC units much narrower than
  their diode drifted -7 to +11 % over corners. At fast_hot the gate leakage of long range-A legs
  took 6 % of the unit, and minimum-length off switches leaked about 1 nA into the bias lines.
:Cause: NMOS output resistance, narrow-width dependence, gate leakage and short-channel leakage.
:Fix: Self-cascoded NMOS stacks in the cell. Every DAC unit at the diode's width with the ratio set
  by stack depth, 5 um segments, and 1 um long gate switches.
:Run: Benches dac_block, dac_leak and startup at three corners.

Measurement on a coarse sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: At 20 to 50 points a decade, Q read up to 9 % off and the shape figure of an exact biquad
  read 0.5 to 8 dB near the bandstop notch.
:Cause: Magnitude was interpolated in dB and phase linearly. Even a plain cubic on the complex
  response cannot follow poles about one step off the axis at Q = 4.
:Fix: The complex response is interpolated with the estimated biquad denominator divided out,
  refined five times.
:Run: The analytic cases of ``tests/test_measure_ac.py``.

Allpass low at low frequency for low Q
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: In bench codes at tt, AP read -1.0 to -1.5 dB at f0/10 for Q codes 3 to 7, and at
  fast_hot HP = X - LP read 1.5 dB low near f0/3.
:Cause: The Q OTA's output conductance loads X against R1. X falls by 1/(Q A3), and AP = 2X - VIN
  doubles that. A3 is about 44 at tt and lower at the top Q code.
:Fix: A canceller on X biased from the Q diode, so it follows the Q code. Narrow-finger pairs were
  tried first and raised A3 to 90 to 120 at tt, but fell to 7 to 22 at fast_hot.
:Run: Bench codes at tt; bench gm3r1 at tt and fast_hot.

Transients stop at the PD edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: In range A the PD edge stopped ngspice with "timestep too small" about 3 us after the edge
  (bench supply), and after the cancellers were added the start-up bench stopped the same way at tt
  and slow_cold (node PD).
:Cause: Not found in full. The idle range leaves nodes that only leakage defines, and the edge wakes
  every bias at once.
:Fix: Both benches limit the time step to 10 ns. The supply bench then takes about 5 minutes, the
  longest run in CI.
:Run: Bench supply at tt (8.28 uA in range B, 7.07 uA in range A) and bench startup at three corners.

Segmented integrators
---------------------

Each integrator OTA of each range is now four segments of weight 1, 1, 2 and 4 (base, F0, F1, F2).
A segment is a whole simple OTA in its complementary form (PMOS pair in its own n-well tied to the
common source, NMOS mirror, PMOS tail) with every device repeated once per unit of weight. All
tails of a range share the gate of one PMOS diode, so every selected segment runs at the same
current density at every code and f0 is (F + 1) units. An unselected segment has its tail gates
pulled to VDD, its output cut from the integrator node by a small transmission gate, and both its
output and its common source held at VREF. The DAC no longer turns F into a current. It gives one
reference per range (one unit in each range) and the sixteen segment
enables.

The integrator nodes carry no loss canceller. The first integrator has the shorter mirror (8 um in
range A, 3 um in range B) and the second the longer one (20 um, 14 um), for the reason given in the
last entry below. X keeps its canceller for the Q OTA.

Figures come from the schematic of the OTAs. Runs at the present revision simulate moivo_cap and
moivo_res from their extracted layout (``make layout`` first), and runs at an earlier revision
(named by its commit) simulate the schematic of every block. The earlier revisions were run with
the present ``measure`` package, which adds the shape error of each output to the ac and codes
figures and changes nothing else.

Unit figures
~~~~~~~~~~~~

Bench segment holds one unit segment of each range with its output and both inputs at VREF. Its
tail diode is biased as in the core, from a DAC at range A and a DAC at range B through the stacked
NMOS turnaround, so the tail current follows iref and carries the DAC's own ratio error.
Saturation is judged by the PSP model's drain saturation voltage (vdss). The output-side pair
device is allowed a 35 mV offset and the 53 mV dip of its Vsd at f0/4 with 100 mVpp, and the tail a
50 mV rise of the input common mode. gm/gds is the unit gm over the output conductance of the whole
unit OTA, with the mirror of the first or the second integrator.

=====================================  =========  =========  =========  =====
figure                                 fast_hot   tt         slow_cold  range
=====================================  =========  =========  =========  =====
unit tail current                      6.16 nA    5.32 nA    4.75 nA    A
pair Vsg (output-side Vsd)             207 mV     309 mV     386 mV     A
output-side pair margin                -2 mV      +115 mV    +202 mV    A
tail margin                            +276 mV    +129 mV    +2 mV      A
unit gm                                77 nS      79 nS      77 nS      A
gm/gds, first integrator (8 um)        124        174        176        A
gm/gds, second integrator (20 um)      177        228        231        A
unit tail current                      63.4 nA    55.1 nA    49.3 nA    B
pair Vsg (output-side Vsd)             230 mV     316 mV     383 mV     B
output-side pair margin                +19 mV     +120 mV    +197 mV    B
tail margin                            +248 mV    +118 mV    +2 mV      B
unit gm                                794 nS     793 nS     775 nS     B
gm/gds, first integrator (3 um)        89         104        108        B
gm/gds, second integrator (14 um)      137        171        182        B
=====================================  =========  =========  =========  =====

The run is ``signoff sim signoff/moivo.toml segment --corner CORNER --samples 0``. It needs no
``--schematic``, because the OTAs have no layout yet and keep their device names. The unit gm is that of the
first integrator's segment (the second reads 1 % to 3 % lower). Note that the range-A output-side
pair device just leaves saturation at fast_hot when the full offset and the full dip coincide, and
that both tails sit on the edge at slow_cold when the input common mode rises by 50 mV.

The tail currents are 4 % to 11 % above 5 nA and 50 nA times the PTAT factor of the corner,
because the DAC and the turnaround copy high, and Vsg and the margins include that.

NMOS-pair segments have no headroom window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With NMOS-pair segments (0.5 um by 40 um fingers in range A, one canceller a node) the
  range-A output-side pair device sat near its saturation voltage at fast_hot before any offset or
  signal, while slow_cold had plenty to spare. Bench codes at fast_hot read 13.1 dB of shape error
  (BS in range A, 5.5 dB on AP) and Q up to 2.79 in range A.
:Cause: Narrow, long NMOS have the lowest Vth on this kit, so the fast_hot to slow_cold spread of
  Vgs at one density is wide. A canceller matched to a range-A unit at 1/60 of its current would
  need a pair W/L near 2e-4, so the canceller could not follow each segment.
:Fix: PMOS pairs with the well on the common source.
:Run: Bench codes at fast_hot at revision 6ca2383 (the NMOS-pair segments) repeats the symptom
  (shape_worst_db 13.10 dB, q_max_a 2.79). The headroom of the NMOS pairs themselves was only
  measured outside the project, so no project run gives it. Bench segment at three corners shows
  the fix (pair Vsg 207 mV in range A at fast_hot, margins in the table above).

Whole-OTA gain set by the NMOS mirror
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With PMOS pairs the unit OTA's gm/gds fell far below that of its pair alone.
:Cause: The output conductance of the NMOS mirror output device, which sits at Vds = VREF.
:Fix: Mirrors of 0.15 um fingers, 3 um to 20 um long. Longer mirrors raise the gain but their
  pole lags, and at one density that lag grows with f0 (F + 1) while the lead of the loss does not,
  so the lengths trade the two (next entries).
:Run: Bench segment at three corners. The pair alone (gm over gds of the output-side pair device)
  reads 646 to 1716 in range A and 247 to 471 in range B, the mirror alone (pair gm over the gds of
  the mirror output device) 150 to 268 in range A and 130 to 300 in range B, and the whole unit OTA
  124 to 231 in range A and 89 to 182 in range B. The mirrors that first showed the symptom were
  never committed, so no project run repeats it.

Operating point fails with a turnaround per segment
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With each DAC leg feeding an NMOS diode whose copy sank its segment's PMOS diode, ngspice
  failed gmin and source stepping in bench ac at tt and left BP and LP at 0.26 to 0.29 V after the
  transient operating point.
:Cause: Not found in full. The chain had eight PMOS diode nodes that only the DAC legs define, and
  a plain NMOS copy at Vds near 1 V runs well above its diode at fast_hot.
:Fix: One reference per range through a turnaround stacked two deep (diode and copy), and the
  segments switched at their tail gates.
:Run: The turnaround per segment was never committed, so no project run repeats the symptom.
  Bench ac at tt shows the fix: dynamic gmin stepping completes in both ranges, and f0 reads
  5101 Hz and 50480 Hz at Q 1.93 and 1.92.

Pair gates couple X into LP
~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: LP read below the ideal near 4 f0 in range A, with a notch in LP/BP near 8 f0,
  although each integrator read a small phase error at unity gain.
:Cause: The common source of a first-integrator segment carries the input common mode (X + LP)/2,
  so its gates couple X into LP. A floating common source of an off segment adds the gates of the
  idle segments to that path.
:Fix: Pairs of 0.2 um by 3.2 um (range A) and 0.6 um by 0.9 um (range B) at the same W/L, and the
  common source of an off segment held at VREF.
:Run: Bench ac at tt. The LP shape error in range A is 0.24 dB at revision df3bf92 (0.4 um by
  6.4 um pairs, common source left floating), 0.08 dB at revision e82ac57 (the fix, together with
  the smaller transmission gates) and 0.09 dB now. The
  1 um by 16 um pairs that gave the largest error were never committed, so no project run repeats
  that case.

Open transmission gates load the node at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: At fast_hot and F = 0, where seven of the eight weight units are off, the first
  range-A integrator leads by 0.61 deg, against 0.41 deg at F = 4.
:Cause: Gate tunnelling of the open gates, whose gates sit 0.66 V from their channel, scales with
  gate area.
:Fix: Gates of 0.3 um and 0.6 um by 0.13 um.
:Run: Bench integ at fast_hot, which prints the phase error at F = 0 and F = 7 beside the row's
  F = 4. The first and second range-A integrators lead by 0.69 and 0.60 deg at F = 0 at revision
  df3bf92 (1 um and 2 um gates), by 0.58 and 0.45 deg at revision e82ac57 (0.3 um and 0.6 um
  gates, also with the smaller pairs), and by 0.61 and 0.32 deg now. The 4 um and 8 um gates and
  the 1 um long gates were never committed, so no project run repeats those cases.

BS notch off the LP f0 in range B
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With both integrators near zero phase error, BS read up to 1.14 dB off at slow_cold in
  range B, growing with F (0.46 dB at F = 0). At F = 7 the notch fell 0.67 % below the LP f0.
:Cause: The notch sits where the loop gain of the two integrators is 1, while f0 is read at
  -90 deg of LP. Their offset is set by the phase of the second integrator against the phase of the
  Q path (gm3 R1), whose lag grows with f0. The previous build met this by accident, because its
  integrators lagged.
:Fix: The second integrator gets the longer mirror, so its lag follows the Q path with f0, and the
  first the shorter one, which keeps the sum of both phase errors near zero for AP and Q.
:Run: Bench codes at slow_cold, BS shape error in range B over the F codes at Q code 1. At
  revision e82ac57 (10 um mirrors in both integrators) it rises from 0.46 dB at F = 0 to 1.14 dB at
  F = 7, and shape_worst_db reads 1.17 dB. Now it rises from 0.36 dB to 0.66 dB, and
  shape_worst_db reads 0.66 dB. Bench ac at tt gives 0.81 dB at F = 4 at revision e82ac57 and
  0.41 dB now. The bench prints the worst over the F codes (shape_bs_b_db). The value at each
  code and the notch position (0.32 % below the LP f0 at F = 7 now) are read from the bench's
  codes_b_f*.dat files with the ``measure`` package.

Results
~~~~~~~

Schematic figures of revision 7c66773 (the last functional change is c1b8fc3), with moivo_cap and
moivo_res also from their schematic, one bench at a time, no mismatch unless stated.

==============================  =================  =================  =================  ====================
figure                          fast_hot           tt                 slow_cold          run
==============================  =================  =================  =================  ====================
LP f0, range A / B, F = 4       5252 / 54203 Hz    5129 / 50758 Hz    4631 / 46114 Hz    bench ac
Q, range A / B, Q code 1        1.93 / 1.90        1.93 / 1.92        1.98 / 1.98        bench ac
shape, middle codes             0.77 dB            0.40 dB            0.49 dB            bench ac
shape, every code               0.79 dB            0.56 dB            0.66 dB            bench codes
Q over every F code, Q code 1   1.85 to 1.95       1.87 to 1.96       1.93 to 2.02       bench codes
span, range A / B               8.06 / 7.73        7.97 / 7.85        7.97 / 7.91        bench codes
f0 move over Q codes, A / B     0.34 / 0.40 %      0.32 / 0.30 %      0.23 / 0.19 %      bench codes
integrator phase, worst, F = 4  0.53 deg           0.45 deg           0.42 deg           bench integ
LP THD, F = 4, range A / B      -47.4 / -49.0 dBc  -53.9 / -53.9 dBc  -49.9 / -49.7 dBc  benches thd_a, thd_b
LP THD, F = 7, range A / B      -47.5 / -48.9 dBc  not run            -49.8 / -49.6 dBc  thd_a_top, thd_b_top
LP noise, 10 Hz to 1 MHz        121 uV             106 uV             102 uV             bench noise
==============================  =================  =================  =================  ====================

At tt with mismatch: f0 (3 sigma of 20) 4706 to 5504 Hz and 46.6 to 54.5 kHz, Q 1.57 to 2.31 and
1.59 to 2.28, shape 0.36 to 0.55 dB (bench ac, 20 samples); shape over every code 0.58 to 0.76 dB
and monotonic in every sample (bench codes, 10 samples). Supply at tt, range B, F = 7, Q code 7 is
7.69 uA (bench supply).

With the extracted passives of the present revision, bench ac at tt reads f0 5101 Hz and 50480 Hz,
Q 1.93 and 1.92 and a shape error of 0.41 dB, and bench codes at slow_cold reads span 7.97 and 7.91,
Q 1.93 to 2.02 over every F code and a shape error of 0.66 dB over every code.

On the extracted core, LP THD at F = 7 reads -52.1 and -52.5 dBc at tt (revision 1e906de),
-48.0 and -48.0 dBc at slow_cold and -46.8 and -48.7 dBc at fast_hot (revision e603f1d), for
range A and B (benches thd_a_top and thd_b_top). The figures at F = 4 and the rest are in the README, from CI.

Bench integ prints the phase error of each integrator at its unity-gain frequency at F = 0, 4 and
7, both ranges, Q code 1 (positive is a lead). The row integrator_phase (at most 0.19 deg) takes
the worst at F = 4 and is missed at both corners run.

==========  ==========  ==============  ==============  ==============
corner      range       F = 0           F = 4           F = 7
==========  ==========  ==============  ==============  ==============
fast_hot    A           +0.61 / +0.32   +0.41 / -0.10   +0.35 / -0.36
fast_hot    B           +0.62 / +0.25   +0.52 / -0.46   +0.46 / -0.98
tt          A           +0.33 / +0.21   +0.20 / -0.16   +0.13 / -0.41
tt          B           +0.51 / +0.19   +0.43 / -0.44   +0.37 / -0.90
==========  ==========  ==============  ==============  ==============

Each cell is first / second integrator in degrees. int_phase_err_deg reads 0.52 deg at fast_hot
and 0.44 deg at tt. The lag of the second integrator grows with F, as its longer mirror is meant
to do, and the two errors have opposite signs from F = 4 upward.

Bias, supply, power-down and mode changes
-----------------------------------------

Supply over 9 uA at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: Range B, F = 7, Q code 7 drew 8.31 uA at tt and 10.58 uA at fast_hot on the first cut.
:Cause: At fast_hot the pools took 6.07 uA, the Q OTA and its 1:1 diode 1.90 uA, the range-B
  tails and their 1:1 diode 1.53 uA, and the constant-gm cell with its copies about 0.5 uA. The
  pool and Q diodes ran at 1/9 and 1/1 of their tails, which only the leakage of the range-A legs
  needed. The pools cannot simply be cut, because IBIAS is PTAT and pool_bandwidth has 3 % margin
  at slow_cold.
:Fix: The Q diode is one finger of the tail (1:4) on quarter-unit Q legs, so gm3 R1 is unchanged.
  The pool and follower diodes are four fingers stacked four deep (1:36) on quarter-unit legs. The
  constant-gm output copy is a quarter of the cell current on a 4-deep ICGM diode in the DAC. The
  range-B integrator reference ran at a quarter unit for a while (see below). Deeper weak inversion does not help the
  pools, whose pair already runs at n = 1.17 at fast_hot.
:Run: Bench supply at fast_hot (8.62 uA after, with the segmented integrators) and at tt;
  bench pool_block and gm3r1 at three corners.

Power-down current at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With PD = 1 the supply drew 392 nA at fast_hot on the first cut, of which 114 nA is
  IBIAS.
:Cause: The pool tails (36 fingers of 0.15 um) leak 38 nA each at Vgs = 0 at fast_hot, because
  narrow long NMOS have the lowest Vth on this kit. The rest was logic leakage in the DAC (31 nA),
  the constant-gm cell (11 nA) and 45 nA in the core, most of it in the first cut's range
  switches.
:Fix: A PMOS header on PD in each pool and in the follower. The segmented integrators removed the
  range switches. Stacked pull-ups and pull-downs in the DAC logic cut its share to 21 nA but
  stopped bench startup at fast_hot (below), so the single-device cells stay.
:Run: Bench pd at fast_hot (47.3 nA after, against the 50 nA of row pd_current).

Q OTA mirror at W/L = 1/20 fails at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: In the clean-clone CI run of revision a5bbc02, bench codes at slow_cold found no f0 at
  range A, F = 4, Q code 6 (LP lagged at most 40.6 deg up to 100 kHz), so every row of bench codes
  had no value at slow_cold, and the planted DAC fault could not be judged. Bench gm3r1 at
  slow_cold read 2.55 at Q code 6 and 1.67 at Q code 7, where the codes below follow 0.26 per code.
:Cause: The Q OTA mirror of W/L = 1/20, brought in against the offset at X. With W/L = 1 or 1/5
  the same runs are regular, so the long narrow mirror is at fault at the top Q codes at
  slow_cold. ngspice also reached that operating point only through its transient fallback.
:Fix: W/L = 1/5 (1 um by 5 um).
:Run: Bench gm3r1 at slow_cold (0.264 to 1.712 over the Q codes, 1.532 at Q code 6, after) and at
  fast_hot (0.279 to 1.549); bench codes at slow_cold (shape over every code 0.61 dB, Q 1.93 to
  2.01, after); bench supply at fast_hot (8.68 uA, after).

Integrators asleep long after PD is released at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: Bench supply at slow_cold (range B, F = 7, Q code 7, read 200 to 300 us after PD is
  released) read LP 160 mV below VREF, BP +44 mV, HP +56 mV and AP -70 mV, and 5.79 uA. The
  operating point at the same code and corner reads LP -3.3 mV.
:Cause: The range-B reference ran at a quarter unit (14 nA) and had to charge the gates of every
  range-B tail, some 16 unit tails of 8 um by 20 um, from VDD after PD. Its gate node fell only
  from 1.075 V to 0.77 V in the first 145 us at slow_cold, so the integrators had almost no tail
  current for the whole window, and the supply bench measured a filter still waking up.
:Fix: The range-B reference runs at one whole unit into one tail unit (DAC leg two segments
  deep, turnaround four times wider), which costs about 42 nA at tt and wakes the range four
  times faster. Range-B f0 rose by 1.4 to 3.6 % with the wider turnaround, and the supply at
  fast_hot to 8.88 uA, now read with the integrators awake.
:Run: Bench supply at slow_cold (LP -3.3 mV, worst output 4.6 mV and 6.23 uA after); a copy of
  bench supply with every node saved, at slow_cold, for the reference node; bench supply at
  fast_hot (8.88 uA, HP +19.5 mV); bench ac at three
  corners (range-B f0 46457, 51440 and 55730 Hz after) and bench codes at fast_hot (0.78 dB).

Stacked logic stops the start-up bench at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With the DAC's logic cells built from stacked devices, bench startup stopped at
  fast_hot 45 ns after the PD edge ("timestep too small", node pd), even with its 10 ns step.
:Cause: Not found beyond the cells themselves. The same deck with the single-device cells runs
  through.
:Fix: The single-device cells are back.
:Run: Bench startup at fast_hot at revision fff6928 (stacked cells), and at this revision.

Output offsets and swing budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: At fast_hot, range B, F = 7, Q code 7, X sat 21 mV above VREF, LP 27 mV and AP 54 mV
  on the first cut.
:Cause: X is set by the Q OTA against R1, so X - VIN = gm3 R1 (Vos3 - Vos2), and gm3 R1 is 2 at
  Q code 7. Vos3 is the systematic offset of the simple OTA: its mirror-side pair drain sat at
  VDD - Vsg (0.96 V at fast_hot) and its output at VREF, and the pair's gain of 30 to 40 turned
  that difference into several mV at the input. AP = 2 X - VIN doubles X, and each pool adds its
  own systematic offset the same way.
:Fix: The Q OTA mirror is 1 um by 5 um (W/L = 1/5), whose larger Vsg moves its drain toward
  VREF. W/L = 1/20 went further but failed at slow_cold (entry above). A pool mirror of W/L = 1/8
  took AP to about 13 mV but raised the pool gain error at fast_hot to 0.25 dB against the 0.2 dB
  of row pool_gain, so it was not kept. The pool OTAs were then rebuilt with cascoded pairs (next
  entry), which brought each pool's own offset at fast_hot from 12.8 mV to 1.8 mV.
:Budget: The tightest output device is the output-side stack of the pool OTA's pair, whose Vds
  equals its Vgs in the follower half. At fast_hot that is 181 mV against the 122 mV at which a
  weak-inversion device saturates there, so the headroom is 59 mV. A 100 mVpp output moves the
  stack by 50 mV, which costs 1.5 % of its current at fast_hot (2.2 % at 60 mV), where the single
  device that it replaced lost 10.4 % (15 %). That leaves 10 mV for the output DC, which row
  output_offset uses.
:Run: Bench supply at fast_hot (dc_*_mv: HP +19.6 mV, LP -14.3 mV at this revision, where the
  segmented integrators add their own systematic offset to LP); bench pool_block at fast_hot.
  With the cascoded pools the worst output in bench supply is HP at 8.55 mV at fast_hot and
  4.63 mV at tt, and LP at 3.29 mV at slow_cold.

Pool pair without headroom at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The output-side pair device of the pool OTA sat at Vds = Vgs = 126 mV against Vdsat
  123 mV at fast_hot, and at 113 mV, in triode, at ff, 70 C and 1.08 V (crossing fast_hot_low),
  where bench pool_block read 0.364 dB of gain error. With gm/gds near 32 there, each OTA also had
  6.5 mV of systematic offset at fast_hot, so HP sat 19.5 mV from VREF.
:Cause: No single NMOS gives the pair both headroom and output resistance. Fingers of 0.15 um at
  L = 1 um have the lowest Vth of the kit. At L = 0.3 um the halo lifts Vgs to 184 mV at fast_hot,
  but gm/gds stays near 30, and with the cancellers of the old pair the gain error was 0.29 dB at
  fast_hot and 0.34 dB at fast_hot_low, and the pool offset 18.9 mV at fast_hot.
:Fix: Each side of the pair is a self-cascoded stack on one gate: a lower device of 20 fingers of
  0.3 um by 0.5 um (W/L 12) under an upper one of 64 fingers of 0.15 um by 1 um. The lower device
  sets Vgs (181 mV at fast_hot, 343 mV at slow_cold), and the upper one, whose Vth is lower,
  holds the lower drain at 40 to 65 mV. The stack's gm/gds at its operating point is about 160 at
  fast_hot. With a stack of this kind the pool cancellers overcompensated (+0.25 dB at tt, +0.26 dB
  at slow_cold), so the pools and the follower have none now, which saves 49 nA in each pool and
  21 nA in the follower at tt. The mirror is 2 um by 4 um, whose Vsg of 0.43 to 0.53 V takes the
  mirror-side drain toward VREF and roughly halves the systematic offset that remains (1.8 mV for
  a pool at fast_hot, 3.0 mV with the old 4 um by 2 um mirror).
:Not kept: Lower devices of 0.15 um by 0.3 um fingers met the pool rows as well, but with a third
  of the gate area they made the random offset 2.6 times larger (6.2 mV one sigma for the
  follower at tt, against 2.4 mV before and 3.2 mV now) and left the tail 162 mV at slow_cold
  (197 mV now, 135 mV saturation). Wide fingers (1 um) at L = 1 um spread less over the corners,
  but at slow_cold their Vth is no higher than the upper device's, so the stack loses most of its
  cascode there (lower drain at 15 to 45 mV) and gm/Id is 1 to 3 % below the chosen stack's. They
  were not tried in the pool. With an early stack, a 1 um by 8 um mirror read 0.64 dB of gain
  error at fast_hot_low. A PMOS pair has 4 to 8 % less gm/Id than the old NMOS pair at the same
  current and would leave its tail about 130 mV at slow_cold, so it was not tried either.
:Run: Bench pool_block on the schematic at the three corners (gain error 0.070, 0.074 and 0.114 dB at tt,
  slow_cold and fast_hot, bandwidth ratio at least 1.064) and at fast_hot_low (0.158 dB), and
  bench supply at the three corners. The variants not kept were run on the deck of bench
  pool_block with each variant's pool files in place of the project's, at the same corners, and
  the random offsets over 12 mismatch samples at tt on that deck.

Start-up measures inherited across modes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: Bench startup reused the meas results of mode 0 in mode 1, and nothing judged the final
  constant-gm current.
:Fix: The measures are cleared before each mode, so a failed one voids the run. The final output
  copy is a row (8 to 40 nA, covering 11.6 nA at slow_cold, 17 nA at tt and 30 nA at fast_hot, and
  excluding both the zero-current state and a runaway), and both start paths must end within 2 %
  of each other.
:Run: Bench startup at three corners.

Mode changes stop the simulator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With a 100 ns edge and no forced time step, ngspice stopped with "timestep too small,
  trouble with node vref" 21 to 24 ns into the first RANGE edge at tt and slow_cold, and into the
  second at fast_hot, on the first cut. On the segmented integrators, bench modes (RANGE A to B to
  A, then F from 4 to 7) ran through at tt and slow_cold, but stopped at fast_hot 1.2 us after
  the edge from B to A. Since the range-B reference runs at one whole unit (see "Integrators
  asleep long after PD is released at slow_cold") it runs through at every corner and meets every
  row (LP settles within 60 us after A to B, 404 us after B to A and 182 us after the F step at
  fast_hot). Bench wake (a PD pulse while running in range A) stops at tt and slow_cold 0.7 to
  1.1 us after PD is released, and runs through at fast_hot (LP back within 1 mV after 495 us). A wake from a PD state held since time 0 runs
  through, so the state that the bias lines reach during a PD pulse matters.
:Cause: Not found. The node named in the message is not the cause: with VREF isolated on the first
  cut the message names IBIAS at the same time. On the wake at tt, the stop comes while the
  internal nodes of the DAC's stacked Q and pool legs move from their floating PD state toward VDD
  as the legs turn on. Copies of the configuration and of the top level show that the stop stays
  with rshunt at 1 nS, with trapezoidal integration, with the pools kept on through PD, with the
  constant-gm cell kept on, and with gmin = 1e-11, and that gmin = 1e-10 clears the wake at tt
  but not the RANGE edge at fast_hot. So a node that only junction leakage defines, inside the
  device models or between stacked off devices, is at fault when a bias line wakes up. That the
  faster range-B reference cleared the RANGE stop at fast_hot points the same way.
  Later runs of the same deck at tt narrowed it further. The stop stays at 800.86 us (0.76 us after
  the PD edge ends) with 50 or 200 Newton iterations a time point (itl4), with abstol at 1e-14,
  with maxord 2 and with vntol at 1e-7 (800.86 to 801.14 us). With the time step held to 17 ns from
  the start the wake runs through, and the internal nodes of the range-A leg stack then sit near
  0.66 V at the release where the failing run has them near 1.15 V. So the state that the floating
  leg nodes drift to during PD depends on the step history, and the stop follows that state. Keeping
  the drain switches of the Q and pool legs closed through PD let the wake run through once, but
  doing the same to the range-A leg as well brought the stop back at 801.14 us. No change to the
  circuit removes the stop every time, and gmin does it only by tying every junction to its bulk.
  The stop went away when the pools lost their cancellers (see "Pool pair without headroom at
  fast_hot"): with the cascoded pool pairs bench wake runs through at every corner, on the
  schematic at tt as well as on the extracted core. The pool cancellers were simple OTAs in
  positive feedback whose tails hung from stacked diodes on the pool bias, the kind of circuit
  that the first review named as a candidate. That they were the cause is shown only by the
  change that removed them, not by a run that isolates them.
:Fix: For the RANGE edges, the one-unit range-B reference. For the PD release, the pools without
  cancellers. The start-up and supply benches keep their 10 ns step. The control code of both benches
  first compared event names in an ``if``, which the control language reads as vectors, so no
  figure was ever printed even where the transient ran through. The events are numbered now.
:Run: Bench modes at tt, slow_cold and fast_hot, and bench wake at the three corners, in the
  clean-clone CI run of d129fe4; the other cases on copies of
  ``signoff/moivo.toml`` with the option or the top-level line changed, bench wake at tt, and on
  copies of the deck that bench wake at tt runs (build/signoff/.../wake/tt/run.sp) with one option,
  the maximum step or one DAC line changed.
  Bench wake at tt, slow_cold and fast_hot on the extracted core at revision d3f725b (LP back
  within 1 mV after 299, 50 and 602 us), and at tt on the schematic (285 us).

Layout of the passive arrays
----------------------------

Magic's MIM generator clamps the plate at 30 um
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: ``magic::gencell sg13g2::cap_cmim c1 w 81.6 l 81.6`` (the schematic's single 10 pF
  device) prints "Capacitor width must be <= 30.0" and draws a 30 um plate (1.35 pF) without
  stopping.
:Cause: The kit's Magic generator sets wmax and lmax to 30 um for cap_cmim and clamps the
  parameters in its check procedure.
:Fix: Each capacitor is eight units of 28.82 um (1.5 fF/um^2 and 0.04 fF/um of edge, 1.2505 pF
  each, 10.004 pF in all), which also gives the common-centroid array. The schematic
  ``ip/moivo_cap.sp`` repeats the same unit, so LVS compares unit to unit.
:Run: Magic batch run of a one-device script; ``make layout``; ``signoff run
  signoff/moivo_core.toml`` (lvs: 16 devices and 3 ports match).

rhigh is no device without EXTBlock and nSD
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With the GDS as Magic writes it, LVS of moivo_res fails: "the resistor at (18,130.93)
  has no EXTBlock (111/0), so it is no device", and it finds 0 rhigh where the schematic has 2
  groups. DRC passes.
:Cause: Magic leaves EXTBlock and nSD out of rhigh in its GDS.
:Fix: ``layout/add_rhigh_layers.py`` copies the pSD of each generated rhigh cell onto nSD (7/0)
  and EXTBlock (111/0), and of each rppd cell onto EXTBlock. ``make layout`` runs it after Magic
  on every GDS.
:Run: ``signoff run signoff/moivo_core.toml --only drc,lvs`` on the GDS straight from Magic
  (lvs fails), then after ``make layout`` (lvs: 5 devices and 5 ports match).

LP coupled into BP between bare plate columns
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The first capacitor array (four columns C1 C2 C2 C1 on a 31 um pitch) extracted with
  16.4 fF from BP to LP.
:Cause: The TopMetal1 top plates of neighbouring C1 and C2 columns faced each other 2.58 um apart
  over 115 um. On the BP node this is a current of s Cc LP beside gm1 LP, a phase error of about
  Cc/C1 = 0.09 deg at f0, which is half of the integrator phase budget (0.19 deg).
:Fix: The C1/C2 column boundaries moved to a 33.52 um pitch, and a 1.7 um TopMetal1 shield held
  1.7 um from the plates runs between them, with TopVia1 down to the VSS bridges. The C2/C2
  boundary keeps 31 um, so both capacitors still share one centroid. BP to LP is now 2.15 fF.
  Area went from 18192 to 19707 um^2.
:Run: ``signoff extract signoff/moivo_core.toml moivo_cap`` before and after.

Shield vias at the edge of the shield
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: 80 TV1.d errors ("Min. TopMetal1 enclosure of TopVia1 is 0.42 um") in moivo_cap.
:Cause: The via5 area was painted as wide as the 1.7 um shield, and Magic puts the cuts about
  0.1 um from the edge of the area.
:Fix: The via area sits 0.35 um inside the shield.
:Run: ``signoff run signoff/moivo_core.toml --only drc,lvs``.

Bench rows on a cell without a supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The spec check ended in ERROR: "the deck of bench passives never uses {vdd}, which this
  row or its corners set".
:Cause: The passive arrays have no supply pin, and the bench biases them at {vref} only.
:Fix: Each row of signoff/moivo_core.toml gives that as its reason.
:Run: ``signoff run signoff/moivo_core.toml``.

Current sign in the passives bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: ``r1_kohm = -250.08``.
:Cause: ngspice counts a source's current positive from its plus node through the source, and
  the current returns into the plus node of the VREF return source.
:Fix: R = (V(near end) - V(far end)) / i(return source), without the minus sign.
:Run: ``signoff sim signoff/moivo_core.toml passives --corner tt``.

The kit's wide-line check misses a notch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: On moivo_cap, KLayout's space check of Metal5 finds 48 pairs at 0.98 and 3.5 um with a
  run above 10 um, and the separation check of the metal against its wide part, as the kit's
  M5.e and M5.f are written, finds none.
:Cause: The bridges merge all bottom plates into one polygon, so the spaces between plates are
  notches, and a separation check between a polygon and a part of itself skips them.
:Fix: ``scripts/kit_rules.py`` takes every space and notch with the run limit and keeps those
  where one side lies on a wide edge. The test case m2_notch (a 0.22 um notch beside a 0.5 um
  Metal2 arm) must fail and does. The arrays meet the rule either way (0.98 um against 0.6 um).
:Run: ``make rules``; ``python3 -m pytest tests/test_kit_rules.py`` (39 passed).

The kit's LU.b deck passes a long N+ area
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: An N+ strip from 4 um to 39 um of a contacted ptap passes the kit's latchup table, while
  the rule asks for every portion of N+ within 20 um of a tie.
:Cause: The deck grows the ties by 20 um and flags only the N+ areas that do not touch the grown
  ties, so one near corner clears a whole area.
:Fix: ``scripts/kit_rules.py`` finds the smallest distance d for which the ties grown by d (a
  64-gon inside the circle, never short) cover all N+ outside NWell, and reports 39.0 um here.
  The case lu_long_strip keeps it as a test. On a Magic nmos with a ring, both agree: 19.18 um
  passes both, 22.18 um fails both.
:Run: ``run_drc.py --table=latchup`` of the kit and ``scripts/kit_rules.py`` on the same GDS
  (written outside the project); ``python3 -m pytest tests/test_kit_rules.py`` (40 passed).
  The kit's metal tables agree with the script on the cases M1.e, M2.e, M3.f and TM2.bR (outside
  fails, inside passes), and pass the clean case with the whole main deck.

Observations
~~~~~~~~~~~~

- Magic extracts the body of each rhigh stripe as a floating net with about 52 fF to VSS that is
  not attached to either end, so the extracted netlist keeps no distributed capacitance on R1
  and R2 (about 13 ns of time constant, far above 80 kHz, so nothing is lost).
- moivo_cap has no substrate tie of its own. signoff ties its substrate node to ground through
  1 mOhm in the extracted netlist. In the core, the substrate is tied by the OTA rings.
- C1 carries 7 fF more wiring than C2 (the outer columns face the substrate, the inner ones face
  each other), so C1/C2 reads 1.0007 at tt on the extracted cell (10.070 and 10.063 pF).
- With the arrays in moivo_core.sp the Q loop is unchanged on the schematic: gm3r1_q1 = 0.511477
  before and 0.511486 after (``signoff sim signoff/moivo.toml gm3r1 --corner tt --samples 0``).


A stripe drawn at the wrong length fails LVS
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The first candidate for the planted layout fault drew R1 at l = 250 um beside R2 units
  of 261 um, with the VIN strap moved down to its head. LVS failed on it: "xr1 is rhigh W=1.5
  L=261 in the schematic and W=1.5 L=250 in the layout".
:Cause: signoff's LVS compares the w and l of every resistor within 1 %, after it merges series
  strings and parallel devices. What it leaves out is the resistor body, which is the third
  terminal (the substrate under the stripe), not the stripe's length.
:Fix: The fault draws R1 as two parallel stripes of w = 0.75 um in place of one of 1.5 um (see the
  next entry). LVS merges the pair into w = 1.5 um and passes it.
:Run: ``signoff run signoff/moivo_core.toml --only drc,lvs`` on a patched copy of the project
  after ``make layout``.

Half-width rhigh stripes read 6 % high
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With R1 drawn as two 0.75 um stripes in parallel, the bench gives R1 = 265.0 kOhm where
  the 1.5 um stripe gives 250.08 kOhm, and R2/R1 = 3.7747 (limit 3.92 to 4.08).
:Cause: The kit's rhigh subcircuit sets weff = w - 0.04 um, and its r3_cmc card adds xw = -0.04 um,
  so each stripe loses 0.08 um of width. Two 0.75 um stripes conduct as 1.34 um, one 1.5 um
  stripe as 1.42 um.
:Fix: None is needed in the design, because every unit of moivo_res is one 1.5 um stripe. The case
  is kept as the planted fault ``r1_split_stripes`` (``tests/faults/r1_split_stripes.patch``,
  ``build = "make layout"``, ``fails = "spec:r2_r1_ratio"``), which signoff catches at every
  corner at 3.7747 to 3.7748.
:Run: ``signoff sim signoff/moivo_core.toml passives --corner tt --samples 0`` on the patched copy
  (extracted); ``signoff run signoff/moivo_core.toml`` (faults: 1 of 1 passed, SIGNOFF PASS).

Gate riser beside the generator's source contact
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With both gate contacts in place, a Metal2 riser from a source or drain stub of the
  kit's generated PMOS has to pass the top gate pad 0.2 um away, under the 0.21 um Metal2 space.
:Cause: The generator keeps its own stubs and pads apart vertically, not sideways, so a stub can't
  be extended past the pad.
:Fix: ``simple_ota`` draws every unit with the gate contact on one side only (topc 0 on PMOS,
  botc 0 on NMOS). Gates leave each row on one side and sources and drains on the other, so no
  riser passes a pad. The dummy gate ties and the gate risers sit on the pad, so l must be at
  least 0.6 um.
:Run: Magic batch run of a two-device probe script in build/ (layer extents read back with the
  klayout module); ``signoff run build/ota_test/ota.toml --only drc,lvs`` on the test cell.

Observations
~~~~~~~~~~~~

- With moivo_cap and moivo_res extracted in the whole filter, LP f0 at tt falls by 0.52 % in
  both ranges (4927.7 to 4901.9 Hz in range A, 50522 to 50257 Hz in range B), and Q does not
  move (2.0221 to 2.0223, 1.9948 to 1.9951). C1 and C2 read 10.070 and 10.063 pF extracted,
  against 10.004 pF on the schematic, which is 0.54 % of the 12.3 pF on each integrator node
  (``signoff sim signoff/moivo.toml ac --corner tt --samples 0`` before and after).
- gm3 R1 at Q code 1 at fast_hot goes from 0.502757 to 0.50277, because R1 and R2 carry no wire
  resistance with parasitics "c" (``signoff sim signoff/moivo.toml gm3r1 --corner fast_hot
  --samples 0``).
- The wire loads of moivo_core.sp (40 fF on BP and LP, 30 fF on X) stay in place, because they
  stand for the undrawn core's own routing. The extracted arrays add their wiring on top
  (about 7 fF more on C1 than on C2), so BP and LP are now counted on the heavy side.
- The row status of the whole-filter benches still says "met on the schematic", because the
  OTAs, DAC and bias cells are schematics. The cells file of each run names moivo_cap and
  moivo_res "extracted by Magic".
- The simple OTA test cell (pair 2/4, mirror 2/8, tail 1/8, in um) is 1404.9 um^2 with its ring,
  and passes DRC and LVS (13 devices and 6 ports match). A second set (pair 4/2, mirror 1/20,
  tail 2/20) gives 2986.3 um^2 and also passes. The farthest N+ lies 4.5 and 3.5 um from a tie
  (``scripts/kit_rules.py``, limit 20 um).

Layout of the core
------------------

The core cell moivo_core places four leaf cells: the Q-and-bias row moivo_qbias along the bottom,
and over a wiring channel the capacitor array, the integrator array moivo_int (one tile per
segment) and the resistor array. ``signoff run signoff/moivo_core.toml`` checks DRC and LVS and
runs the core's own row (bench core, LP f0 of the core alone at range A, F = 4, from bench bias
currents) on the extracted core, and ``signoff/moivo.toml`` simulates the whole filter with the
extracted core in place of its schematic.

Segment nets across the first integrator array
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With the first integrator array, the whole filter on the extracted core read a shape
  error of 1.24 dB at tt against 0.29 dB on the schematic, 3.11 dB over every code, and the
  integrators lagged by up to 1.28 deg at F = 4 and 2.5 deg at F = 7. Its tightened version read
  1.78 dB, with Q at 2.05 and 2.19.
:Cause: That array was one column per range with rows of tails, pairs, mirrors and switches shared
  by every segment, so each segment's own nets ran across the column. Each pair-to-mirror node
  carried 71 to 150 fF of wiring, each segment output and common source about 100 fF, and LP
  coupled 113 fF to X and 54 fF to BP. The mirror node sets the mirror pole of a simple OTA, and at
  a 5 nA tail the mirror's 75 nS against 100 fF puts it near 120 kHz, against an f0 of 5 kHz. The
  same deck with the capacitors of chosen nets taken out of the extracted netlist gave each part
  its share. Without the LP-X and BP-LP coupling the LP shape fell from 0.78 dB to 0.09 dB, the
  mirror and segment nets moved BS and AP, and without X's own wiring, which forms a pole with R1,
  the BS shape at range B fell from 0.77 dB to 0.42 dB.
:Fix: moivo_int is one tile per segment (tails, PMOS switches, pair in its well, mirror, NMOS
  switches), with the mirror row turned over so that each mirror node is one short track, the gate
  contact of every device of 3 um or longer in its middle only, and a supply or VREF track between
  any two of X, LP, BP and the enables. The mirror nodes now carry 3.7 to 35 fF, the segment
  outputs 10 to 20 fF, and LP-X, BP-LP and BP-X couple under 4 fF. The tails of the weight-2 and
  weight-4 segments still carry 33 to 55 fF, most of it the pair's own well. In moivo_qbias, X and
  BP left the tracks beside the Q OTA's tail and mirror (X to the Q tail 29 to 3.7 fF, BP to the
  Q mirror 25 to 0.3 fF), which moved the shape by 0.03 dB. The Q pair then left its 336 um row
  for a block of six rows of eight-finger devices (dummy, A, B, B, A, dummy) next to the X pin,
  with the Q mirror in a well of its own beside it. X inside moivo_qbias went from 41.8 to 19.3 fF
  and the Q mirror node from 44.9 to 22.4 fF, and with the tiled integrator array the shape at tt
  went from 0.48 to 0.39 dB.
:Run: Bench ac, integ and codes at tt on ``signoff/moivo.toml`` of revision 652d787 with the
  array of 4a532a9, and bench ac with the array of 6f8ce0e; the latter deck with capacitors removed
  from its extracted netlist; bench ac and codes at tt, slow_cold and fast_hot at revision d352eb4 (shape
  0.48, 0.58 and 0.78 dB, every code 0.82, 0.97 and 0.79 dB), and bench ac at the three corners at
  revision 117a8c6 with the compact Q pair (0.39, 0.49 and 0.78 dB).

X across the integrator bands
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: On the extracted core, bench codes at tt read a worst shape of 0.775 dB (range B, Q code
  7), against 0.557 dB with X's wiring capacitance taken out of the netlist and 0.566 dB on the
  schematic. Over 10 mismatch samples the worst code reached 1.012 dB against a limit of 1.0 dB.
:Cause: X carried 278 fF of wiring, 245 fF of it to VSS and 220 fF inside moivo_int. Its track ran
  the full width of every band between two VSS tracks 0.22 um away, and on to a Metal2 trunk right
  of the bands. X and R1 form a pole inside the Q loop, which costs most at the low-Q codes.
:Fix: In moivo_int, X left the pair row's channel (with the VSS track beside it). Each band has a
  Metal3 line over its pair devices, between the gate contacts and the drain contacts where no
  Metal2 runs, reaching only as far as the band's last first-integrator gate. The gates rise to it
  on Metal2 stubs under 1 um long, and the lines join on a Metal3 trunk at the array's left edge,
  which ends in the X pin. In the core that pin faces the resistor array, so the channel track to
  the row below is 37 um instead of 185 um. X now carries 67 fF (31 fF to VSS, 17 fF to the
  segment tails through the pair wells, 2.2 fF to LP, 2.2 fF to BP and under 0.03 fF to any
  enable). LP and BP went from 711 and 788 fF to 707 and 784 fF, and the mirror nodes still carry
  3.7 to 35 fF.
:Run: ``signoff run signoff/moivo_core.toml``, then benches codes and ac at tt with no mismatch on
  ``signoff/moivo.toml``. Codes: worst shape 0.657 dB, range B at Q code 7 0.627 dB and at F = 7
  0.657 dB. Ac: shape 0.31 dB, Q 1.963 at both ranges, f0 4833 Hz and 48.75 kHz.

LVS refuses the wire-load estimates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: LVS of moivo_core stopped at the ``cparasitic`` lines of the schematic.
:Cause: The estimated wire loads of the core and the n-well load of each segment are ideal
  capacitors, which no layout can match.
:Fix: They left ``ip/moivo_core.sp``, ``ip/moivo_ota_a.sp`` and ``ip/moivo_ota_b.sp``, since the
  extraction now gives every one of them. The core's schematic includes its own subcircuits, so
  the whole filter's configuration lists only the blocks outside the core.
:Run: ``signoff run signoff/moivo_core.toml --only drc,lvs``.

rhigh written a second time has no pSD
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: In moivo_core.gds the resistor cell that moivo_res uses had no pSD, while the same cell
  in moivo_res.gds had it, and ``layout/add_rhigh_layers.py`` stopped with "has no pSD to copy".
:Cause: Magic writes a generated resistor cell for each GDS that holds it, and in the core's
  GDS, written after its leaves in the same run, the implant layers come out empty.
:Fix: The script rebuilds pSD by Magic's own rule (poly and body grown by 0.18 um) where it is
  missing, then copies it onto nSD and EXTBlock as before. The rebuilt pSD equals Magic's in
  moivo_res.gds.
:Run: ``make layout``; ``signoff run signoff/moivo_core.toml`` (lvs: 227 devices match).

Crossings and mismatch
----------------------

Mismatch, 100 samples
~~~~~~~~~~~~~~~~~~~~~

``make mismatch`` runs bench ac at tt over 100 mismatch samples with fixed seeds, with the core
from its extracted layout and the DAC, the bias and the pools on the schematic, at revision
1e906de. Sigma is taken with n - 1.

==============  =========  ========  =========  =========
figure          mean       sigma     least      greatest
==============  =========  ========  =========  =========
LP f0, range A  4834 Hz    131 Hz    4463 Hz    5111 Hz
LP f0, range B  48.63 kHz  1.13 kHz  45.83 kHz  51.15 kHz
Q, range A      1.966      0.104     1.683      2.201
Q, range B      1.966      0.100     1.719      2.217
shape           0.360 dB   0.083 dB  0.236 dB   0.622 dB
==============  =========  ========  =========  =========

The 3-sigma bounds lie inside the limits: f0 4442 to 5226 Hz and 45.2 to 52.0 kHz, Q 1.65 to 2.28
and 1.67 to 2.27. Q spreads by 5.3 % (one sigma) while R2/R1 of the drawn array spreads by well
under 1 % over 20 samples (``signoff/moivo_core.toml``, row r2_r1_ratio_mismatch), so the spread
of Q comes from gm3 against the constant-gm current: the Q OTA pair, the constant-gm cell's
mirrors and the DAC's Q legs. That is where matching must improve before the 1.5 floor gets
closer. The same run at revision d72db3c, on the schematic core, gave f0 sigmas of 146 Hz and
1.30 kHz, Q sigmas of 0.112 and 0.113 and a shape of 0.49 to 0.66 dB.

Crossings
~~~~~~~~~

``make crossings`` runs the block benches (gm_id, integ, gm3r1, pool_block, dac_leak, stability,
startup) and the whole-filter benches ac and codes at six crossings of the specification's ranges.
Each crossing keeps the PTAT IBIAS of its temperature and VREF at half its supply. The column
"result" is the whole target at revision 1e906de, with the core from its extracted layout, whose
shape figures were read on the former grid of 40 points a decade. The last column is benches ac
and codes alone at the same crossings at revision fb201c1, on sweeps dense near f0
(``signoff sim sweeps/crossings.toml ac codes`` at the six crossings): the worst shape over every
code, against the 1 dB of rows function_every_code, function_b_f7 and function_b_q0.

==================  =======  ====  =====  =========  ========================  ===============
crossing            process  VDD   temp   passives   result at 1e906de         every code
==================  =======  ====  =====  =========  ========================  ===============
slow_cold_high      ss       1.32  0 C    wcs        met                       1.28 dB, missed
fast_hot_low        ff       1.08  70 C   bcs        met (pool_gain 0.158 dB)  0.88 dB
slow_hot_low        ss       1.08  70 C   wcs        met                       0.99 dB
fast_cold_high      ff       1.32  0 C    bcs        met                       1.06 dB, missed
slow_passives_low   ss       1.08  0 C    bcs        met                       1.35 dB, missed
fast_passives_high  ff       1.32  70 C   wcs        missed: q_loop_gain       1.03 dB, missed
                                                     0.5506 against 0.55
==================  =======  ====  =====  =========  ========================  ===============

"Met" at 1e906de covers every row that the benches feed, except the open row integrator_phase
(0.48 to 0.77 deg) and the tt-only rows integrator_gm_id_a and integrator_gm_id_b, which read 10.6
and 11.7 /V at fast_passives_high. At fb201c1 the worst shape over every code is at range B, F = 4,
Q code 0 at every crossing but fast_hot_low (range B, F = 0 there), and range B, F = 7, Q code 1 reads 0.58 to 1.27 dB (over 1 dB
at slow_cold_high and slow_passives_low). The middle codes read 0.33 to 0.62 dB (row function,
met), f0 at the middle codes lies between 4214 and 5353 Hz and 43.8 and 53.9 kHz, Q between 1.85
and 2.16, span between 7.87 and 8.04, and Q at Q code 1 over every F code between 1.79 and 2.23.
The rows q_code_table_a and q_code_table_b, open at every corner, are missed at every crossing
too. At fast_passives_high gm3 R1 at Q code 1 read 0.5506 at 1e906de, 0.1 % over its window, while
Q itself read 1.85 and 1.82 there. gm3 R1 sat at 0.513 at tt, above the middle of its window, so
the DAC's Q legs were narrowed from 0.49 um to 0.48 um (2 %, ``wq`` in ``ip/moivo_dac.sp``). Bench
gm3r1 then reads 0.477 to 0.543 over the six crossings and 0.496 to 0.505 at tt, slow_cold and
fast_hot, and Q at Q code 1 rises by about 2 %. The case stays in ``make crossings``, because a
crossing corner in ``signoff/moivo.toml`` would run every bench there in CI.

The first run, at revision d72db3c on the schematic core with the old pools, missed at two
crossings. At fast_hot_low the pools lost their gain: bench pool_block read 0.364 dB of gain
error, bench ac 1.005 dB of shape error and bench codes up to 2.28 dB. The pool output device was
the cause, at 113 mV of Vds = Vgs against 122 mV of Vdsat, in triode. The cascoded pool pairs
(see "Pool pair without headroom at fast_hot") mended it. At slow_cold_high the operating point
of range A, F = 1 failed gmin and source stepping and then the transient operating point, at one
code out of 32. That revision still had the Q OTA mirror at W/L = 1/20, and with W/L = 1/5
(revision 4acba67) bench codes met every row there.

Integrator phase error stays over 0.19 deg
------------------------------------------

The project's row integrator_phase asks each integrator to be within 0.19 deg of 90 deg at its
unity-gain frequency, which is the lead that a DC gain of 300 leaves. It has stayed open through
three designs of the integrator, each recorded above:

=======================================  ==================================  =====================
attempt                                  entry                               worst phase error
=======================================  ==================================  =====================
NMOS-pair OTA, gain near 40, loss        "Integrator gain of 300 is out of   0.63 deg (bench integ,
cancelled by a moivo_negg cell per node  reach"                              fast_hot, first cut)
the same OTA with a capacitor on each    "Mirror-pole trim fails away from   met at f0 only, shape
mirror node to trim the lead with a lag  f0"                                 1.08 dB at tt (codes)
segmented PMOS-pair OTAs, no canceller,  "Segmented integrators" and the     0.60, 0.61, 0.64 deg
mirror lengths split between stages      entries after it                    (extracted core, CI)
=======================================  ==================================  =====================

The lead at unity gain is about 57.3/A deg for a DC gain A, less the lag of the mirror pole at that
frequency. The PMOS-pair segments reach gm/gds of 89 to 233 (table "Unit figures"), which alone
leaves 0.25 to 0.64 deg. The limit is the NMOS mirror's output device at Vds = VREF (bench
segment: the mirror alone gives 130 to 300, the PMOS pair alone 247 to 1716). A gain of 300 needs
the mirror past 600, and a longer mirror moves its pole down until its lag, which grows with f0,
breaks the shape at the top codes ("Whole-OTA gain set by the NMOS mirror"). A cascoded mirror was
not tried. Trimming the lead with a lag only holds at one frequency, and the split mirror lengths
already use the lag to hold the BS notch on f0. Of the rows that this budget serves, Q at Q
code 1 and the AP and HP phase at f0 are met at every corner. The shape is missed where the BS
notch lies furthest above the LP f0: at range B, F = 4, Q code 0 (1.06 dB at tt, 1.34 dB at
slow_cold) and at range B, F = 7, Q code 1 (1.26 dB at slow_cold), bench codes on the extracted
core (see "Shape error read between the points of its grid"). The row stays open with its best
figure, 0.60 deg at tt on the extracted core, and so do the shape rows that it misses.

Verilog-A model
---------------

The model is one Verilog-A module a block in ``model/`` and the netlist ``model/moivo_model.sp``,
which puts them together on the pins of ``moivo``:

==============  ===========================================================================
module          equations
==============  ===========================================================================
moivo_ota       tanh pair, gm = I/(2 n UT) times 2/(1 + sqrt(1 + 2 I/Ispec)), half the
                signal through the mirror pole, output conductance I/(2 VA) about mid-supply,
                and the offset current of its node (integrators, Q OTA, canceller on X)
moivo_pool      two tanh pairs on one output (V1 - OUT and V3 - V2), one mirror pole, output
                conductance, input and output capacitance (HP, AP and the BS follower)
moivo_dac       the tail current of every OTA at every code, as a ratio of IBIAS or of the
                constant-gm current
moivo_cgm       n UT ln 8 / R2, a quarter of it at the output
==============  ===========================================================================

C1 and C2 in the model are the whole capacitance of the BP and LP nodes inside the core (MIM, gates
and wiring, about 10.8 pF at tt). The 2 pF pin loads come from the bench, as for the transistors.

The command bench model (``python3 -m measure model``) fits every parameter at each corner from
block runs of the extracted core, the DAC, the constant-gm cell and the pools, with X, BP, LP and
VIN held at VREF and each pool input on its own source. Each integrator's gm and tail current come
from a sweep of its input at every F code, the Q OTA's at every Q code, and the node capacitance,
output conductance and mirror poles from AC at the middle codes. The bench then runs the model's
filter and the transistor filter through the same ac bench, and prints both with the parameters.
The figures below come from bench model in the clean-clone CI run of e97c8f1 (the model against
the transistors with the extracted core):

==========  ===============  ===============  =========  ===========  ===========  ==============
corner      f0 A model /     f0 B model /     f0 error   Q A model /  Q B model /  LP THD A / B,
            transistors      transistors                 transistors  transistors  model (dBc)
==========  ===============  ===============  =========  ===========  ===========  ==============
tt          4827 / 4833 Hz   48670 / 48753    0.17 %     2.01 / 2.00  2.00 / 2.00  -58.8 / -60.0
slow_cold   4379 / 4385 Hz   44187 / 44209    0.15 %     2.03 / 2.03  2.05 / 2.05  -52.6 / -53.7
fast_hot    4926 / 4916 Hz   52474 / 52545    0.21 %     2.06 / 2.01  2.03 / 2.00  -57.3 / -65.7
==========  ===============  ===============  =========  ===========  ===========  ==============

The model's LP THD at 100 mVpp and f0/4 is 4 to 17 dB lower than the transistors' (bench thd_a
and thd_b read -52.4 and -52.9 dBc at tt, -46.9 and -48.9 dBc at fast_hot). The model's only
nonlinearity is the tanh of each pair, so whatever the transistors add beyond it (output
conductance that moves with the output voltage, the mirror, the rhigh resistors) is missing. Which
of these dominates was not investigated, so the THD records on the model are a lower bound and the
transistor spot checks beside them are the figures to use.

Q from one slope factor over the Q codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The model's Q read 2.58 against 2.00 on the transistors at tt, in both ranges.
:Cause: The Q OTA pair runs into moderate inversion at the upper Q codes, so gm3 over its tail
  falls with the code. One n fitted over the eight codes missed gm3 by 28 % at Q code 1.
:Fix: moivo_ota takes the EKV interpolation 2/(1 + sqrt(1 + 4 IC)) on gm with a fitted specific
  current, and the fit weighs every code's relative error alike. The worst code's gm error is now
  1.6 % at tt and 3.9 % at fast_hot, and Q agrees within 2.4 %.
:Run: Bench model at tt (q_gm_fit_err_pct, q_model_a against q_transistors_a).

f0 of range A high at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The model's f0 read 2.6 % over the transistors' in range A at fast_hot, 0.4 % in range
  B and under 0.2 % at tt.
:Cause: In the transistor filter at fast_hot, range A, F = 4, the first integrator's inputs sit
  17 mV apart and the second's 8.5 mV (operating point of the model bench's transistor deck). The
  leakage into the BP and LP nodes and the OTAs' own offsets are a larger share of a 29 nA tail
  at 70 C, and the loop balances them with a differential input, which compresses each pair's gm
  (tanh) by 3.7 % and 0.9 %. The block runs hold every input at VREF, so they saw no compression.
:Fix: Each moivo_ota carries the current that flows into its held node at zero input, so the
  model's loop settles at the same offsets. The error is now 0.21 %.
:Run: Bench model at fast_hot (f0_err_a_pct).

Found by the long records
-------------------------

The first is open and stands in ``signoff/pending`` with its figures. The second is closed by
"Wake takes milliseconds at range A, F = 0" below.

Bandstop over 1 dB at Q code 0 and at the top codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: Every F code against every Q code reads over 1 dB of shape error at 17 of 383 points,
  14 of them in range B at Q code 0, up to 3.34 dB at slow_cold in range B at F = 7 and Q code 0
  (2.72 dB at tt, 2.29 dB at fast_hot). BS is the worst output at all 17, and AP passes 1 dB at
  six of them (up to 1.36 dB). The rows function_every_code, function_b_f7 and function_b_q0
  sample some of these codes and are missed.
:Cause: The BS notch sits where the loop gain of the two integrators is 1, 0.5 to 1.4 % above the
  LP f0, because of the integrators' phase errors (see "BS notch off the LP f0 in range B" and
  "Integrator phase error stays over 0.19 deg"). At Q = 4 the notch is four times narrower
  against f0 than at Q = 1, so the same offset costs more. AP doubles any error of X, and at
  Q = 4 the loss that the integrators leave is a larger share of the damping 1/Q.
:Fix: None tried yet.
:Run: ``make sweeps`` at revision cc388dd (extracted core), record "Code sweeps".

Operating point fails at one code of the sweep record
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: At slow_cold, range A, F = 6, Q code 0, the first case of its run of bench sweep, the
  operating point failed gmin and source stepping. ngspice fell back on a transient operating
  point, in which LP lags at most 16.3 deg up to 100 kHz, so the point has no f0, Q or shape. The
  same point was measured at revision 201ce08, and bench codes finds the operating point of
  range A, F = 6 at Q code 1 at slow_cold.
:Cause: Not looked into.
:Fix: None tried yet.
:Run: ``make sweeps`` at revision cc388dd, record "Code sweeps" (the empty row of
  ``doc/records/sweeps.csv``).

Range A slow to wake at F = 0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: At tt, range A, F = 0 and Q code 7, LP is 490 mV below VREF 200 to 300 us after PD is
  released, 595 mV below at 1 ms and still 270 mV below at 2 ms. The row modes_wake_settle, at
  F = 4 and Q code 1, is met.
:Cause: Not found. Each range-A integrator runs on one 5 nA unit at F = 0, and 5 nA into the 12.3 pF
  node slews at 0.4 V/ms, so a node that drifted by half a volt in power-down needs over a
  millisecond. That estimate has not been tested against the run, and it does not explain why LP
  moved further from VREF between 0.3 ms and 1 ms.
:Fix: None tried yet.
:Run: ``make supply_settle`` at revision 017e045, record "Wake after PD".

Bench supply read range A before it had woken
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: Bench supply read 5.74 uA in range A at F = 7 and Q code 7, and 5.55 to 6.73 uA over the
  range-A codes, falling with F, where the operating point gives 5.58 to 6.16 uA rising with F.
:Cause: The bench averaged 200 to 300 us after PD, before range A had woken.
:Fix: Bench supply reads range A at the operating point. It reads 6.16 uA at tt.
:Run: Bench supply at tt, beside ``make supply_op`` and ``make supply_settle`` (record "Supply
  current against code").

Power-down and wake
-------------------

The entries below were found by the review of the drawn filter (see the design review) and met on
the extracted core at revisions 60c83be to 0a6baee, with the DAC, the constant-gm cell, the hold
and the pool OTAs on the schematic.

Integrator nodes float in power-down
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: In the power-down steady state (the operating point with PD = 1) the VREF pin supplied
  3.83 uA at tt, 2.08 uA at slow_cold and 0.95 uA at fast_hot, with LP 401 mV and BP 427 mV below
  VREF at tt. The old bench pd read VDD alone over 50 us after PD rose, before the nodes had moved,
  and so reported 2.2 nA at tt.
:Cause: In power-down every segment switch is open, so BP and LP are held by nothing and leak
  toward VSS over about a second. The segment switches hold each idle pair's common source at
  VREF, so once BP is well below VREF the second integrator's PMOS pairs conduct from VREF into
  their NMOS mirrors. X does not float, because R1 ties it to VIN.
:Fix: moivo_hold puts one minimum NMOS switch, gated by PD, from BP and from LP to VREF. Running,
  each switch sits at Vgs = -VREF, and its leakage moves LP by 9 uV and BP by 3 uV at fast_hot,
  range A, F = 0, Q code 7 (operating points with and without the hold). The row output_offset
  reads 4.6323, 3.2184 and 8.5493 mV at tt, slow_cold and fast_hot before and 4.6327, 3.2185 and
  8.5515 mV after. Bench pd is now the operating point with PD = 1 and sums the host current on
  VDD, VREF and VIN, less IBIAS. It reads 5.4 nA at tt and 0.71 nA at slow_cold. At fast_hot it
  reads 108 nA, which is the next entry.
:Run: Bench pd at three corners at revision 0a6baee, and copies of its deck without the hold
  instance; bench supply at three corners at revisions d539fcb (before) and 0a6baee (after).

Power-down current over 50 nA at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With BP and LP held, the power-down steady state at fast_hot draws 47.0 nA on VDD
  beyond IBIAS, 46.8 nA on VREF and 14.0 nA on VIN, 108 nA in all against the 50 nA of row
  pd_current.
:Cause: Of the VREF current 40.4 nA enters the core and 3.2 nA the hold. Every idle segment has
  its common source and its output held at VREF, and its pair at Vsg = 0 leaks into the NMOS
  mirror. The VIN current flows through R1 into the unbiased Q OTA and canceller at X. On VDD the
  DAC takes 29 nA (logic and off legs), the constant-gm cell 10.7 nA and the core 6.6 nA.
:Fix: None yet. It needs the idle segments' holds and the Q OTA's power-down state in the core,
  and the DAC's logic leakage. The row stands in ``signoff/pending``.
:Run: Bench pd at fast_hot at revision 0a6baee, and a copy of its deck with ammeters in the top
  level.

Wake takes milliseconds at range A, F = 0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This entry closes "Range A slow to wake at F = 0" above.

:Symptom: After a long power-down BP starts about 430 mV below VREF and slews at one segment's
  current (5 nA into 12.3 pF, 0.41 V/ms at range A, F = 0), and while BP is below VREF the second
  integrator drives LP to the rail. Range A at F = 0 and Q code 7 was 270 mV off at 2 ms. The
  row modes_wake_settle passed only because the old bench wake held PD for 0.4 ms.
:Cause: The floating BP and LP of the entry above. The bias chain settles within 50 us.
:Fix: The hold. Bench wake now starts from the power-down steady state and releases PD at
  10 us, at five codes. Each row's bound is 100 us for the bias chain plus 4.14 envelope time
  constants Q/(pi f0) of its code, which takes a 10 mV error (the offset budget) into the 1 mV
  band with f0 25 % low and Q 35 % high. Every row is met at every corner.
:Run: Bench wake at tt, slow_cold and fast_hot, revision 0a6baee.

==========================  ======  ==========  ==========  ==========
case                        bound   tt          slow_cold   fast_hot
==========================  ======  ==========  ==========  ==========
range A, F = 4, Q code 1    627 us  274 us      217 us      434 us
range A, F = 0, Q code 0    5371    2140        1235        3189
range A, F = 0, Q code 1    2736    1110        690         1724
range A, F = 0, Q code 7    759     444         465         526
range B, F = 0, Q code 1    364     126         83          120
==========================  ======  ==========  ==========  ==========

Transients stop after PD and RANGE edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This entry finds the cause that "Mode changes stop the simulator" and "Transients stop at the PD
edge" above left open.

:Symptom: From the power-down steady state, range A, F = 0, Q code 7 at tt stopped with
  "timestep too small, trouble with node vref" 0.7 to 1.8 us after PD was released, with or without
  the hold, with a 1 us PD edge, and with gmin = 1e-10. A RANGE edge from B to A after a long stay
  in range B (operating point in range B) stopped the same way.
:Cause: The DAC's range-A unit is a PMOS stack 20 devices deep. Its gate switch pulled the gates
  to VDD in power-down and while range B ran, so the inner nodes of the stack floated down to 0.2
  to 0.55 V. When the gate came back they charged one after another from the top (one node rose
  0.5 V in 0.1 us), and the stop came with that front. The same deck with the stack replaced by
  one 100 um device runs through. IQ slightly below VSS and the moving start-up node of the
  constant-gm cell are only what the wake looks like at the time of the stop.
:Fix: The range units keep their gates on IBIAS, and only their drain switches turn them off, so
  the stacks stay biased. Bench wake and bench modes run with no forced step below 1 us, and
  every case at every corner runs through. Bench modes now starts at the range-B operating point,
  so its first edge leaves a long stay in range B (LP back within 1 mV after 0, 130 and 502 us at
  tt, slow_cold and fast_hot, the pool outputs after 40, 213 and 498 us). With the stack biased,
  an idle unit's drain sits at VDD, and its 0.13 um drain switch leaked 1.41 nA into IINTB at
  fast_hot (row dac_off_leak, 0.8 nA). The range units' drain switches are 1 um long now, which
  reads 0.062 nA there and leaves the power-down current as it was.
:Run: Bench wake and bench modes at tt, slow_cold and fast_hot at revision 0a6baee; bench
  dac_leak at the three corners; copies of the wake deck at tt with the stack replaced, the hold
  removed, a 1 us PD edge and gmin raised.

Q code step stops the simulator at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: Range A, F = 0, with Q stepped from code 0 to code 7 (100 ns edge) after the operating
  point at Q code 0, ngspice stopped with "timestep too small, trouble with node vref" 3.6 us
  after the edge at slow_cold. The same step runs through to 0.5 ms at tt and fast_hot.
:Cause: The mechanism of "Transients stop after PD and RANGE edges" in the Q bank. Each Q bit's
  legs are stacks four deep whose gates the bit's gate switch pulls to VDD, so their inner nodes
  float while the bit is 0. With those legs' gates held on ICGM the same step runs through.
:Fix: None yet. Holding the Q legs' gates on ICGM puts their drains at VDD when off, and the
  0.13 um drain switches that they share with the pool legs would then leak into IQ, so the Q
  legs need their own longer drain switch, and rows q_loop_gain and q_code_table_a must be run
  again. No bench steps the Q code yet, and the case stands in ``signoff/pending``.
:Run: Copies of the deck that bench wake runs at range A, F = 0, Q code 7 (revision a095404),
  with PD held low and Q stepped from 0 to 7 at 10 us, at the three corners, and at slow_cold
  with the Q legs' gates on ICGM.

Q bank legs stay biased when off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This entry closes "Q code step stops the simulator at slow_cold" above.

:Symptom: A Q code step from 0 to 7 at range A, F = 0, from the operating point at Q code 0,
  stopped ngspice at slow_cold a few microseconds after the edge.
:Cause: The Q bank's seven bit legs are PMOS stacks four deep whose gate switches pulled the gates
  to VDD while the bit was 0, so the inner nodes floated, as in "Transients stop after PD and RANGE
  edges" above.
:Fix: The bit legs keep their gates on ICGM and the bit gate switches are gone. Each bit leg is a
  new cell (moivo_dac_qleg) whose own drain switch alone turns it off, and the pool legs keep
  moivo_dac_leg4. With the stack biased an off leg's drain sits at VDD, so the switch is 8 um
  long (first table). It moves IQ at Q code 0 by +0.27 % at fast_hot and -0.09 % at slow_cold
  against the gated legs. At fast_hot, Q at range A, F = 4 moves by +0.10 % at Q code 0, +0.17 %
  at Q code 1 and -0.14 % at Q code 7 (bench codes). Bench modes now has a second run from the
  operating point at range A, F = 0, Q code 0 that steps the Q code to 7 at 10 us and back to 0
  at 1.3 ms, and both steps run through at every corner (second table). Each bound is that of the
  wake row at the code the step lands on.
:Run: Bench modes at tt, slow_cold and fast_hot and bench codes at fast_hot, at revision 31c500d
  against c8261a8; a copy of the bench dac_leak deck that reads IQ at every Q code, at fast_hot
  and slow_cold.

The current that the seven off legs add to IQ at Q code 0 at fast_hot, against 17.6 nA with every
bit leg removed, in the dac_leak fixture:

================================  ========  ===========
drain switch                      added     part of IQ
================================  ========  ===========
0.13 um, gates pulled to VDD      0.03 nA   0.2 %
1 um, gates on ICGM               0.42 nA   2.4 %
4 um, gates on ICGM               0.14 nA   0.8 %
8 um, gates on ICGM               0.08 nA   0.5 %
================================  ========  ===========

The Q code steps in bench modes, schematic DAC with the extracted core:

=================================  ======  ======  ==========  ==========
row                                bound   tt      slow_cold   fast_hot
=================================  ======  ======  ==========  ==========
modes_qcode_up_settle (us)         760     0       303         439
modes_qcode_down_settle (us)       5370    0.2     719         2131
modes_qcode_up_supply (uA)         9       6.08    5.24        7.55
modes_qcode_down_supply (uA)       9       5.50    4.85        6.56
=================================  ======  ======  ==========  ==========

Input range and host interface
------------------------------

These were found while the rated input at f0 and the host interface were characterised, on the
circuit of revision d539fcb. The figures are from the extracted core with the rest on the
schematic.

Rated input at f0 set by the range-A offsets at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: In range A at F = 4 and Q code 1, 30 mVpp at f0 gave BP THD of -44.0 dBc at tt and
  -42.8 dBc at slow_cold but -32.1 dBc at fast_hot, where the second harmonic alone read
  -32.2 dBc. 14 mVpp gave -39.1 dBc and 10 mVpp -42.0 dBc at fast_hot.
:Cause: At f0 the second integrator's input is BP itself and the first one's is X - LP, both Q
  times the input, so a pair that is linear over a few tens of mV limits the input. At fast_hot
  the loop holds LP 17.6 mV below VREF and BP 8.5 mV above it with VIN at VREF, because leakage and
  the OTAs' own offsets are a large share of the range-A tails at 70 C (see "f0 of range A high at
  fast_hot"). Each pair then works off its centre, its tanh is no longer odd, and second-order
  distortion rises one for one with the input. Range B, with ten times the tail current, reads
  -55.5 dBc at 10 mVpp at fast_hot.
:Fix: The rated input at f0 is 10 mVpp at Q code 1, held at every corner by rows rated_bp_thd and
  rated_lp_thd (BP -57.1, -57.0 and -42.0 dBc at tt, slow_cold and fast_hot). Range A at F = 7
  reads -41.9 dBc at fast_hot, and the crossing fast_hot_low (1.08 V, 70 C) -41.4 dBc. A smaller
  range-A offset at 70 C would raise the rating, which is a matter for the integrator's next
  design.
:Run: Bench rated_a at fast_hot with ``--at vin_mvpp=30``, ``14`` and ``10``, with ``--at
  range=1`` and with ``--at fcode=7``; bench rated_a of ``sweeps/crossings.toml`` at
  fast_hot_low; bench host_dc at fast_hot for the offsets.

Allpass distortion at f0
~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: At the rated input of 10 mVpp at f0, AP THD read -45.6 dBc at tt, -46.6 dBc at
  slow_cold and -35.6 dBc at fast_hot, while LP, BP and HP stayed at -42 dBc or under.
:Cause: The harmonics of BP reach X through gm3 R1 = 1/Q, and AP = 2X - VIN doubles them, while
  AP's fundamental is the input alone, Q times less than BP. Where the integrators dominate, AP
  THD therefore sits 20 log 2 = 6 dB over BP's, as at fast_hot (-42.0 and -35.6 dBc). At tt AP
  reads 11 dB over BP, so the AP pool adds distortion of its own there. That part was not
  analysed.
:Fix: None in the circuit. The datasheet rates AP at f0 separately: 6 mVpp gives AP -40.1 dBc at
  fast_hot. At the crossing fast_hot_low AP reads -34.6 dBc at 10 mVpp, and 6 mVpp was not run
  there.
:Run: Bench rated_a at every corner, at fast_hot with ``--at vin_mvpp=6``, and of
  ``sweeps/crossings.toml`` at fast_hot_low.

Output offsets of range A at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With VIN at VREF in range A at F = 4 and Q code 1, LP sits 17.6 mV below VREF and HP
  18.6 mV above it at fast_hot (18.2 mV at the crossing fast_hot_low), against the 10 mV that the
  swing budget of row output_offset leaves. That row judges range B at F = 7 and Q code 7, where
  the worst output reads 8.5 mV.
:Cause: As in the entry on the rated input above. HP = X - LP + VREF carries LP's offset with the
  opposite sign.
:Fix: None yet. Row output_offset_range_a judges range A at every corner and stands in
  signoff/pending.
:Run: Bench host_dc at fast_hot (the VIN sweep of range A at VIN = VREF), and of
  ``sweeps/crossings.toml`` at fast_hot_low.

VIN off VREF at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With VIN 50 mV below VREF, Q rose 5.1 % and the shape error reached 0.98 dB at fast_hot
  in range B, against 0.4 % and 0.29 dB at tt with 30 mV.
:Cause: In the DC sweep AP is the first output to leave its ideal DC, 1.5 mV at 50 mV below VREF
  at fast_hot, because AP = 2X - VIN doubles any move of X from VIN, and at fast_hot the nodes
  start from the offsets of the entry above. Why Q moves was not analysed.
:Fix: The datasheet allows VIN DC within 30 mV of VREF, where Q moves 1.9 % and the shape error
  is 0.49 dB at fast_hot and 3.4 % and 0.79 dB at the crossing fast_hot_low (rows vin_dc_q and
  vin_dc_shape). The DC range in which every output
  stays within 5 mV of its ideal DC is wider, 80 mV below and 145 mV above VREF at fast_hot (row
  vin_dc_range).
:Run: Bench host_ac at fast_hot with ``--at vin_dc_mv=50`` and ``30``, and of
  ``sweeps/crossings.toml`` at fast_hot_low; bench host_dc at fast_hot.

Pools biased by range
---------------------

The range halves described here were designed and met every pool row in both ranges, but with
them in the filter the mode-change and wake benches stop (see "RANGE and PD edges stop the
simulator with the range halves" below), so the filter keeps the pools at one bias in both ranges
until that is solved. The halves are at revision b54118d. This section records them as designed.

Each pool and the BS follower had a set of OTAs for each range on the same output and the
same bias line. The range-B halves are the pool OTAs as before. The range-A halves
(``moivo_pool_ota_a``) have a tenth of the W/L of every device and tails of four fingers on the
pool diode (1:4 against 1:36), so they run at a tenth of the current at the range-B current
density and keep the range-B Vgs and headroom. Their output-side stack sits at 185 mV at
fast_hot, against 181 mV in range B. The DAC and its pool legs are unchanged. RANGE and PD select
a set through the DAC's enables of the base segments (ON_A0, OFF_A0, ON_B0 and OFF_B0). Each set
has its own header, whose node is held at OUT by a weak device while the set is idle, and each OTA
has a minimum-length switch under its tail. The mirror wells stay on VDD. Range A at F = 7 and
Q code 7 draws 1.67 uA at tt, where it drew 6.16 uA (bench supply at tt, core from its extracted
layout).

The figures below are on the pools' schematic, from bench pool_block and bench stability.

=========================  ==========  ==========  ==========  ============  =====
figure                     tt          slow_cold   fast_hot    fast_hot_low  range
=========================  ==========  ==========  ==========  ============  =====
gain error (dB)            0.036       0.038       0.085       0.124         A
pole over 104 kHz          1.158       1.118       1.174       1.143         A
phase margin (deg)         88.4        88.5        89.0        89.2          A
gain error (dB)            0.070       0.074       0.114       0.159         B
pole over 1.04 MHz         1.092       1.050       1.141       1.119         B
phase margin (deg)         86.5        86.7        86.5        86.7          B
=========================  ==========  ==========  ==========  ============  =====

Idle OTAs load the pool output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With the range-A halves in place and one PD header for both sets, range A read 0.67 dB
  of pool gain error at fast_hot (HP from LP), against 0.2 dB, while tt read 0.08 dB.
:Cause: The idle range-B OTAs keep their gates on the pool inputs and their drains on OUT. With
  the tail cut and the mirror still on the supply, current ran from each idle mirror diode through
  the pair into OUT (about 1 nA an OTA at fast_hot, and as much again through the mirror output),
  and the idle stack put a conductance on OUT beside the 1.7 uS of the range-A halves.
:Fix: A header for each range's set, gated by the DAC's OFF_A0 and OFF_B0, so the idle set has no
  supply. Range A then reads 0.10 dB at fast_hot. Pulling the idle mirror gate to VDD instead, with
  the supply kept, left 0.39 dB, because the idle pair then conducts from VDD through its
  mirror-side device. A switch between the idle output device and OUT met the row as well
  (0.087 dB) but stopped bench modes (next entry).
:Run: Bench pool_block at fast_hot and tt, range-A figures (pool_gain_err_a_db).

RANGE and PD edges stop the simulator with the range halves
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With the range halves in the filter, bench modes stops with "timestep too small, trouble
  with node vref" 30 to 45 ns into a RANGE edge, and bench wake at a PD edge, at some corners. The
  stop comes before the DAC's decode has moved (RANGE is at 0.4 V at the stop in the run below),
  and which corner stops changes with small changes of the idle set's circuit:

  ====================================================  =============  =============  =============
  idle set's circuit                                    tt             slow_cold      fast_hot
  ====================================================  =============  =============  =============
  header only, wells on its node                        stop, edge 1   not run        not run
  header only, wells on VDD                             edge 1 passes  not run        stop, edge 1
  header, node held at VREF (0.3 um by 0.5 um)          stop, edge 1   stop, edge 1   passes
  header, node held at VREF (0.3 um by 0.13 um)         stop, edge 2   passes         stop, edge 2
  header, node held at OUT (0.3 um by 0.13 um)          passes         not run        stop, edge 2
  header, node held at OUT (0.15 um by 1 um)            passes         stop, edge 1   passes
  header, node held at OUT (0.15 um by 0.5 um)          stop, edge 2   passes         passes
  the same with the range-A tail three deep, kept       stop, edge 1   stop, edge 1   passes
  no header, supply kept                                edge 1 passes  edge 1 passes  edge 1 passes
  no header, idle mirror gate at VDD                    edge 1 passes  edge 1 passes  edge 1 passes
  no header, mirror gate at VDD, output switch          edge 1 passes  stop, edge 1   stop, edge 1
  ====================================================  =============  =============  =============

  With the kept circuit at revision 21e85e4, bench modes runs through at tt and meets every row,
  and stops at slow_cold and fast_hot 30 ns into the second RANGE edge (1600.03 us). Bench wake
  runs through at fast_hot at every code, and stops at tt at range A, F = 0, Q codes 0 and 1 and
  at range B, F = 0 (10.03 to 11.22 us), and at slow_cold at range A, F = 0, Q code 7 (10.41 us).
:Cause: Not found, but it is not a node that Newton cannot settle. With ``set ngdebug`` ngspice
  reports the solution of the failed step as NaN from its first iteration, at every step down to
  1.25e-18 s, and the node that it names is only the first node in the deck's order (vref becomes
  ibias when the line of the DUT is moved to the top of the deck). A device evaluation therefore
  returns NaN next to the last accepted point. At the PD release the stop comes either in the PD
  edge itself (10.03 us, before the DAC's decode has moved) or 1.1 to 1.2 us after it, while the
  pool bias line is still at 30 to 50 mV. With KLU in place of Sparse 1.3 the same deck stops in
  every run of the count below, so the linear solver's pivoting is not the cause either.

  Because the stop depends on the step history, we counted stops over six runs of the deck of
  bench wake at tt (range A, F = 0, Q code 1), with the HP pin load stepped from 2.00 to 2.05 pF
  to vary that history:

  ==============================================================  ==========
  pools in the deck                                               stops of 6
  ==============================================================  ==========
  kept circuit                                                    4
  each tail switch at the top of its stack                        5
  range-A tail switch 1.5 um wide                                 6
  range-A mirror of the range-B size (2 um by 4 um)               5
  range-A tail as one device 30 um long                           6
  range-A pair segments merged into single devices                4
  the same with the range-A tail as one device                    4
  no headers, the supply kept                                     4
  no tail switches, the feet on VSS                               3
  no range-B halves                                               3
  range-A halves made of the range-B OTA                          3
  the DAC's pool legs with their gates kept on IBIAS              3
  no range-A halves (nothing drives the pool outputs)             0
  no pools                                                        0
  ==============================================================  ==========

  At range B (F = 0, Q code 1) the kept circuit stopped in 3 of 6 runs and the pools without
  their range-A halves in none. The stop thus comes with the second set of OTAs on each pool, in
  use or idle, but no single part of the range-A half carries it. With the switch at the top of
  each tail stack, the idle stack's nodes sit on VSS through their own channels, as the DAC's
  units do since "Q bank legs stay biased when off", and the stops stay. The two circuits of the
  first table without a header run through edge 1 at every corner but load OUT (0.39 and 0.66 dB
  of pool gain error in range A at fast_hot), and bench modes at tt on revision d539fcb, before
  the range halves, runs through in the same setup. The RANGE edges of bench modes have not been
  counted in this way.
:Fix: None yet. The kept circuit is the one that is right electrically (headers, idle node held,
  tails three deep), but a bench that stops judges nothing, so the range halves were taken out of
  the filter again and range A keeps the range-B pool bias. The range-A pool current stands in
  ``signoff/pending`` (item range_a_pools) with this note as its reason. The next step is to find
  the device that returns NaN, for example by evaluating each device of the deck at the last
  accepted point of a run that stops. The circuits of the first table before its last row were run
  with the range-A tail of four single fingers.
:Run: Bench modes and bench wake at three corners, each circuit in ``ip/moivo_pool.sp`` and
  ``ip/moivo_follower.sp`` in turn; "edge 1 passes" means the first RANGE edge run alone (the deck
  of bench modes stopped at 0.45 ms). The counts of the second table come from copies
  of the deck of bench wake at tt (schematic pools, extracted core), each run to its stop or for
  45 s. Every stop came 16 to 28 s into its run, so a run still going at 45 s is counted as
  passing the PD release.

Idle tails leak at Vgs = 0
~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: A tail gate switch (pass gate from the pool diode and a pull-down) left 4.6 nA in each
  idle range-B tail at fast_hot, and the tails in use ran 20 % low.
:Cause: The 0.15 um by 10 um tail fingers and 1 um long switches have the lowest Vth of the kit and
  leak nanoamperes at Vgs = 0 at 70 C. The off pass gates drew about 2 nA each from the 28 nA of
  the pool diode.
:Fix: The tail gates stay on the pool diode, and a switch of minimum length under each tail cuts
  the idle set. At Vgs = 0 and 150 mV, 0.3 um of it leaks 0.11 nA at fast_hot, against 1.6 nA for
  0.3 um by 0.5 um and 2.4 nA for 0.15 um by 2 um.
:Run: Bench pool_block at fast_hot; the leakage figures come from a deck of single devices outside
  the project.

Tail switch degenerates the range-B tail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With a 0.3 um switch under every tail, pool_bandwidth fell to 1.013 at slow_cold (from
  1.064) and the range-B tails ran 3.6 % low at fast_hot.
:Cause: The switch sits in the tail's source, and 3 mV there is 8 % of n UT for a weak-inversion
  tail.
:Fix: The range-B switch is 1.5 um wide (0.5 mV, about 1.5 %). The range-A switch stays at 0.3 um,
  under a tail of a tenth of the current.
:Run: Bench pool_block at three corners (bandwidth ratio 1.050 at slow_cold after).

Range-A pools with tenth-size devices have a large random offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: Range-A halves made of the range-B devices at a tenth of the fingers (lower pair device
  two fingers of 0.3 um by 0.5 um) met every pool row, but over 10 mismatch samples at tt each
  pool output sat 8.4 to 14.8 mV (one sigma) from where it should, against 2.2 to 4.3 mV in range B.
:Cause: A tenth of the gate area on the lower pair device, which sets the pair's Vth.
:Fix: The lower device is three 0.5 um segments in series of six 0.3 um fingers each. The W/L is
  the same, each segment keeps the halo that sets the Vth, and the gate area is nine times larger.
  The upper device is two 1 um segments of twelve 0.15 um fingers, and the mirror 0.5 um by 10 um.
  The random offset is now 2.8 to 5.0 mV, and the gain error fell from 0.10 to 0.086 dB at fast_hot.
  The same samples read up to 0.62 dB of range-A gain error, because the gain of a pool path is
  the ratio of its two halves' tails, and four tail fingers matched poorly. The range-A tail is
  now twelve fingers three deep, with the gate area of the range-B tail, and the samples read
  0.11 to 0.24 dB (range B 0.07 to 0.21 dB). No row holds the pool gain over mismatch. The row
  function_mismatch covers the shape that it feeds.
:Run: Bench pool_block at tt with 10 mismatch samples (``--samples 10``, pool_*_offset_mv and
  pool_gain_err_a_db), and at three corners and fast_hot_low.

Range-A output offset at fast_hot comes from the integrator mirror
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With no mismatch, range A at fast_hot and Q code 7 reads LP -25.0 mV, HP +17.9 mV,
  AP -13.8 mV and BP +8.6 mV from VREF at F = 0, and nearly the same at F = 7. Range B reads at most
  8.6 mV there, and tt and slow_cold at most 4.4 mV in either range.
:Cause: The systematic offset of the range-A integrator segment. Its NMOS mirror carries 2.4 nA a
  unit through 0.15 um fingers, and at fast_hot the diode then sits at Vds = Vgs = 43 mV in the
  first integrator (8 um) and 70 mV in the second (20 um), under the four U_T (118 mV) that a
  weak-inversion device needs to saturate. The output device at Vds = VREF copies 1.51 times the
  diode, so the pair balances 15.7 mV (first integrator) and 8.6 mV (second) off zero. LP takes
  the first, BP the second, and HP = X - LP and AP carry them on. The pools add under 1.8 mV. No
  NMOS of the kit gives 118 mV at 2.4 nA at fast_hot with a practical length: 0.15 um by 20 um
  reads 65 mV and 0.5 um by 20 um 69 mV. A self-cascoded mirror (0.6 um by 1 um over the present
  device) brought LP only from -25 mV to -20 mV.
:Fix: None in this revision. The fix lies in the drawn core (the range-A segment's mirror, for
  example a mirror whose diode and output device sit at the same drain voltage), so it waits for
  the core's redraw, and row output_offset_range_a stands in ``signoff/pending``.
:Run: Bench offset at fast_hot (dc_*_a_f0_mv); the operating point of the segment devices from
  the deck of bench offset at fast_hot, schematic core (``--schematic``).

Output offset over mismatch and the swing budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The swing budget of "Output offsets and swing budget" gives the pool's output-side stack about
60 mV of travel at fast_hot, 50 mV for the peak of a 100 mVpp output and 10 mV for its DC. Over 10
mismatch samples at tt, Q code 7 (bench offset, row output_offset_mismatch, with the range halves
of revision b54118d), the worst output at F = 0 is 26.2 mV from VREF, and the spread (mean plus
three sigma) is as follows. The integrators dominate it. The filter with one pool bias reads
9.8 to 34.5 mV over the same samples (the clean-clone CI run of db253b6).

======  ==============  ==============  ==============  ==============
output  range A, F = 0  range A, F = 7  range B, F = 0  range B, F = 7
======  ==============  ==============  ==============  ==============
LP      30 mV           14 mV           32 mV           13 mV
HP      34 mV           15 mV           27 mV           12 mV
BS      19 mV           16 mV           31 mV           17 mV
AP      33 mV           30 mV           52 mV           26 mV
======  ==============  ==============  ==============  ==============

The spread is largest at F = 0, where one unit segment forms each integrator, and on AP, which
carries twice the offset of X at gm3 R1 = 2. The pools' own share is 2.4 to 5.0 mV (one sigma,
bench pool_block).
Held at three sigma, the budget reads: the output's peak swing plus its DC must stay within 60 mV.
At Q code 7 that rates the input at about 16 mVpp at F = 0 in range B (AP), 52 mVpp at F = 0 in
range A, and 60 mVpp at F = 7 in either range, where the specification's rows take 100 mVpp. The
10 mV of the row output_offset therefore holds without mismatch only, and row
output_offset_mismatch stands in ``signoff/pending`` with its figure. Ten samples give sigma to
about 25 %.

Model fit with the range halves
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With the range halves in the pools the model's shape error read 2.11 dB at tt against
  0.33 dB on the transistors, while row model_f0 was still met. Once the power-down hold was in the
  filter, bench model stopped at once with "unknown subckt" for the hold.
:Cause: The fit took every pool tail as 36 times its bias line, which holds only in range B. The
  range-A tails copy it 1:4, so the fitted slope factor of each pool came out near 6.5. The bench's
  cell list also lacked the range-A pool OTA and the hold.
:Fix: The fit took the ratio of each range, and the DAC model carried the range-A factor in its
  pool current, so one pool model served both ranges. The bench lists the hold among its cells. The
  model's shape error read 0.30 dB against the transistors' 0.33 dB and model_f0 0.11 %. With the
  range halves taken out again (see above), the fit is back to one ratio.
:Run: Bench model at tt, at revision 21e85e4.

A fresh clone
-------------

A fresh clone could not run make
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: On a clean clone ``make`` stopped within a second because there was no
  ``build/layout/moivo_core.gds``, and ``.ci/run`` failed at its first line because pip refused to
  install into the system's python3.
:Cause: The benches target did not depend on the layout, and the Python packages were installed
  into whichever python3 came first on PATH, which Debian marks as externally managed (PEP 668).
:Fix: The benches target builds the model, the layout and a virtual environment under
  ``build/venv`` first, and the Makefile puts that environment first on PATH for the sign-off
  posts.
:Run: ``make`` on a clean clone with an empty HOME.

Measurement
-----------

Shape error read between the points of its grid
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The shape rows read low. On a sweep of 1000 points a decade BS read 1.25 to 1.29 dB at
  slow_cold in range B (F = 7, Q code 1 and F = 4, Q code 0), where row function_every_code gave
  0.76 dB as its worst over every code. The analytic case of a bandstop notch 1 % above f0 at
  Q = 2 read 1.74 dB against its true 2.95 dB, and the finite-notch cases of the tests held
  expectations (under 0.1 dB for a 30 dB notch, 5.0 dB for a 15 dB notch) that the true errors
  (0.41 and 6.2 dB) contradict.
:Cause: The error was read on 40 points a decade aligned on f0, so the two points nearest the
  notch were f0 and 1.059 f0. The BS notch sits 0.5 to 1.4 % above the LP f0 (see "Integrator
  phase error stays over 0.19 deg"), and its error peaks where the ideal response leaves the
  -20 dB floor, in a band about 1 % wide between those two points. The benches swept 50 points a
  decade, whose interpolant near the notch was not checked against a denser sweep.
:Fix: Every bench that reads a shape (ac, codes, host_ac, sweep, and through bench ac the model
  bench and ``make mismatch``) sweeps each case a second time at 500 points a decade from 15 %
  under to 15 % over the LP -90 deg crossing of the first sweep, and ``measure`` merges the two.
  The shape is refused unless the sweep holds 400 points a decade from 0.9 f0 to 1.1 f0. It is
  read on 1000 points a decade, and each of the eight greatest local maxima is refined between
  its neighbours. On the analytic cases the reading is within 0.02 dB of the error found on two
  million points.
:Run: Bench codes at slow_cold: shape_b_f7_db 1.26 dB and shape_b_q0_db 1.34 dB (rows
  function_b_f7 and function_b_q0), shape_worst_db 1.34 dB; the cases
  ``test_bandstop_notch_above_f0_*`` and ``test_finite_notch_*`` of ``tests/test_measure_ac.py``.
  Shape figures in the entries above this one were read on the former grid and read low near
  f0.
