Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the
requirements and the plan alone. A second review of the plan added two cases (S1, S2). Each row
gives the failing case, its severity, the fix, and the test or run that now covers it. Rows marked
open are also in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - Pool pole at 8 f0 costs HP, BS and AP about 1 dB at 4 f0 at the top code.
     - high
     - Pool pole at 13 f0 or more at the top of range B, one bias for both ranges, BS buffered by
       one OTA, output conductance cancelled.
     - rows function and function_all_codes, pool_bandwidth and pool_gain (bench pool_block),
       pool_stability
   * - R2
     - Tails sized from the short-channel slope give gm 15 to 20 % high.
     - high
     - DAC units set from simulated f0 at the middle codes (wint_a, wint_b).
     - rows f0_mid_a, f0_mid_b; rows integrator_gm_id_a and integrator_gm_id_b (bench gm_id)
   * - R3
     - Gate-switched DAC legs leak enough at fast_hot to pull span_a under 7.
     - high
     - Strong-inversion PMOS legs with series drain switches, 1:1 diode in the core.
     - row dac_off_leak (bench dac_leak), rows span_a and span_b
   * - R4
     - With the K device's body on a rail, Q grows with n and misses 2.7 at slow_cold.
     - high
     - PMOS constant-gm cell with the K device in its own well on its source. The Q unit is
       trimmed by one width (wq).
     - rows q_nom_a, q_nom_b and their mismatch rows; row q_loop_gain (bench gm3r1)
   * - R5
     - Finite integrator gain puts loss into the poles that the allpass zeros do not see.
     - high
     - A gain of 300 is out of reach on this kit (NMOS gm/gds of 30 to 55, see the design notes).
       The gain is about 40 and its loss is cancelled by a negative-conductance OTA on each
       integrator node, biased at a fixed fraction of the integrator tail.
     - rows function, function_all_codes; row integrator_phase (bench integ), open at 0.63 deg
   * - R6
     - A notch sampled 0.3 % from f0 reads 8 to 14 dB off, so pass or fail rests on the grid.
     - high
     - Shape figure on a fixed 40-points-a-decade grid, floored at -20 dB.
     - ``tests/test_measure_ac.py`` (finite notch, f0 on a grid point)
   * - R7
     - HP wired V1 = X, V2 = LP leaves a gm mismatch as VIN feedthrough at f0/10.
     - high
     - HP wired V1 = VREF, V2 = LP, V3 = X.
     - row function_mismatch (20 samples of bench ac)
   * - S1
     - Integrator output devices leave saturation in range A at fast_hot (Vds = Vgs).
     - high
     - Separate range-A and range-B OTAs per integrator, the idle one cut off by switched tail and
       mirror sources.
     - rows function at fast_hot, f0_mid_a; development runs in the design notes
   * - S2
     - An allpass pool with V2 and V3 swapped gives a copy of VIN, flat at 0 dB, and passes every
       magnitude row. An inverted HP passes too.
     - high
     - AP phase at f0 checked against 180 deg and HP phase against +90 deg.
     - row allpass_highpass_phase (bench ac); ``tests/test_measure_ac.py`` (VIN copy, inverted HP)
