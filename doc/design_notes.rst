Design notes
============

Each entry is a failure met while the filter was designed: what was seen, why, what was done,
and the run of the project that shows it (a bench and corner, or a make target). A run on an
earlier revision is named with that revision's circuit, for example "first cut". Figures come from
the schematic unless stated.

Integrator gain of 300 is out of reach
--------------------------------------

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
-----------------------------------

:Symptom: A first fix trimmed the phase lead with a capacitor on each OTA's mirror node. It met
  the shape limit at the middle codes, but at low Q codes AP, BP, HP and BS read 0.4 to 1.07 dB
  high at 4 f0, and in range B |AP(f0)| moved from -0.78 dB at F = 0 to +0.45 dB at F = 7.
:Cause: The mirror pole adds a lag that grows with frequency, while the lead from the loss falls
  with frequency, so they cancel at f0 alone. Above f0 the net lag acts as negative damping.
:Fix: The trim capacitors were removed and the loss itself is cancelled (see above).
:Run: Bench codes at tt (function_all_codes 1.08 dB before, 0.89 dB after).

Canceller weak at fast_hot
--------------------------

:Symptom: With canceller pairs of W/L = 1, |AP(f0)| fell to -2.1 dB at fast_hot in range A and
  rose to +0.7 dB at slow_cold.
:Cause: At its tiny tail the canceller pair sat deep in weak inversion, so at fast_hot its
  output-side device (Vds = Vgs) went into triode and its gm collapsed.
:Fix: Each canceller pair is sized (pair_l) for the inversion level of the OTA that it trims, so
  it has the same Vds and tracks that OTA over corners.
:Run: Bench ac at three corners (shape 0.43, 0.69 and 0.72 dB at tt, slow_cold and fast_hot after,
  before the pool cancellers).

Range-A pairs leave saturation at fast_hot
------------------------------------------

:Symptom: With one pair for both ranges, range A at fast_hot had its output-side pair device at
  Vds = Vgs = 40 to 60 mV, and the integrator gain fell to 15 to 20 dB.
:Cause: The output and both inputs sit at VREF, so that device has Vds = Vgs, and a weak-inversion
  pair at a tenth of the range-B current has little Vgs where Vth is low.
:Fix: Each integrator has one OTA per range (moivo_ota_a with W/L = 0.1, moivo_ota_b with W/L = 1),
  so both ranges run at the same inversion level.
:Run: Bench codes at fast_hot on the first cut (C1 of the design review).

Tail mirrors copy high at low current
-------------------------------------

:Symptom: f0 at F = 0 came out 27 % above its share of the middle code, so span_a was 6.4.
:Cause: The same low NMOS output resistance: the diode sits at its Vgs (0.1 to 0.3 V) and the tail
  at 0.4 to 0.57 V. A 1 um by 10 um tail copied 1.16 times at 5 nA (tt) and 1.35 times at fast_hot.
:Fix: Tails and diodes of narrow, long fingers (0.15 um by 40 um in range A, 0.25 um by 20 um in
  range B), which copy within 3 % at tt and 13 % at fast_hot at F = 0. The DAC's F = 0 branch is
  0.75 of a unit, which keeps span above 7 with the remaining compression of gm.
:Run: Bench dac_block at three corners; bench codes at tt (span_a 8.0, span_b 7.7).

The idle range loads the integrators
------------------------------------

:Symptom: In range A the allpass lost up to 1 dB at tt, and at fast_hot range A was unusable
  (|AP(f0)| of -18 dB at F = 0).
:Cause: A tail at Vgs = 0 leaks 84 pA at tt and about 2 nA at fast_hot, and a PMOS switch at
  Vsg = 0 fed 0.5 nA into the idle mirror. The idle pair then carried leakage-biased current and
  its output device, at Vds near zero, put several nS on the integrator node.
:Fix: The core pulls the idle range's tail sources to VDD and cuts its mirror sources with a T
  switch whose middle node is held at VSS, so every idle device sits at negative Vgs or Vsg.
:Run: Seen on decks outside the project (core with ideal bias currents) at tt and fast_hot. No
  project run repeats it, because the range switches went in with the fix.

Operating point does not converge
---------------------------------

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
-------------------------

:Symptom: With the pool bias following RANGE, the range-B unity-gain frequency was 556 kHz against
  1.04 MHz.
:Cause: One pair size cannot serve a 10:1 bias: wide enough for weak inversion at range B leaves
  range A deep in weak inversion with its output device in triode at fast_hot.
:Fix: The pools and the BS follower run at one bias in both ranges (111 nA into each pool diode at
  tt, tails 1:9). Range A then draws 7.05 uA against its stretch goal of 2 uA.
:Run: Bench pool_block at three corners.

Pool output device in triode at fast_hot
----------------------------------------

:Symptom: With 0.15 um fingers and L = 4 um the pool OTA's output device sat at Vds = 95 mV
  against Vdsat 122 mV at fast_hot, and the gain error was -0.6 dB.
:Cause: Narrow and long NMOS have the lowest Vth on this kit.
:Fix: L = 1 um, where the halo raises Vth, still with 0.15 um fingers.
:Run: Bench pool_block at fast_hot.

Pool gain error at fast_hot
---------------------------

:Symptom: The pool paths lost up to 0.27 dB at fast_hot against the project's 0.2 dB, and a fixed
  3 % gm trim on OTA B left +0.2 dB at tt.
:Cause: Two OTA output conductances load each pool output, and they grow at fast_hot.
:Fix: A moivo_negg canceller on each pool and follower output, referred to VREF (a new port), biased
  from the pool diode. The gm trim was dropped.
:Run: Bench pool_block at three corners (0.03 to 0.19 dB after).

Constant-gm mirror and DAC units
--------------------------------

:Symptom: The constant-gm cell ran 9 % high with plain NMOS mirrors. DAC units much narrower than
  their diode drifted -7 to +11 % over corners. At fast_hot the gate leakage of long range-A legs
  took 6 % of the unit, and minimum-length off switches leaked about 1 nA into the bias lines.
:Cause: NMOS output resistance, narrow-width dependence, gate leakage and short-channel leakage.
:Fix: Self-cascoded NMOS stacks in the cell. Every DAC unit at the diode's width with the ratio set
  by stack depth, 5 um segments, and 1 um long gate switches.
:Run: Benches dac_block, dac_leak and startup at three corners.

Measurement on a coarse sweep
-----------------------------

:Symptom: At 20 to 50 points a decade, Q read up to 9 % off and the shape figure of an exact biquad
  read 0.5 to 8 dB near the bandstop notch.
:Cause: Magnitude was interpolated in dB and phase linearly. Even a plain cubic on the complex
  response cannot follow poles about one step off the axis at Q = 4.
:Fix: The complex response is interpolated with the estimated biquad denominator divided out,
  refined five times.
:Run: The analytic cases of ``tests/test_measure_ac.py``.

Allpass low at low frequency for low Q
--------------------------------------

:Symptom: In bench codes at tt, AP read -1.0 to -1.5 dB at f0/10 for Q codes 3 to 7, and at
  fast_hot HP = X - LP read 1.5 dB low near f0/3.
:Cause: The Q OTA's output conductance loads X against R1. X falls by 1/(Q A3), and AP = 2X - VIN
  doubles that. A3 is about 44 at tt and lower at the top Q code.
:Fix: A canceller on X biased from the Q diode, so it follows the Q code. Narrow-finger pairs were
  tried first and raised A3 to 90 to 120 at tt, but fell to 7 to 22 at fast_hot.
:Run: Bench codes at tt; bench gm3r1 at tt and fast_hot.

Transients stop at the PD edge
------------------------------

:Symptom: In range A the PD edge stopped ngspice with "timestep too small" about 3 us after the edge
  (bench supply), and after the cancellers were added the start-up bench stopped the same way at tt
  and slow_cold (node PD).
:Cause: Not found in full. The idle range leaves nodes that only leakage defines, and the edge wakes
  every bias at once.
:Fix: Both benches limit the time step to 10 ns. The supply bench then takes about 5 minutes, the
  longest run in CI.
:Run: Bench supply at tt (8.28 uA in range B, 7.07 uA in range A) and bench startup at three corners.
