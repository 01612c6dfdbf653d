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
     - A gain of 300 is out of reach on this kit with an NMOS pair (gm/gds of 30 to 55). The first
       cut cancelled the loss with negative-conductance OTAs; the segmented PMOS-pair integrators
       reach a gain of 89 to 233 without them (see P8 and P13).
     - rows function, function_every_code; row integrator_phase (bench integ), open at 0.52 deg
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
       mirror sources. The fault came back inside a range at the low codes (C1) and is now
       answered by the segmented integrators.
     - rows function at fast_hot, f0_mid_a; row function_every_code (bench codes at fast_hot)
   * - S2
     - An allpass pool with V2 and V3 swapped gives a copy of VIN, flat at 0 dB, and passes every
       magnitude row. An inverted HP passes too.
     - high
     - AP phase at f0 checked against 180 deg and HP phase against +90 deg.
     - row allpass_highpass_phase (bench ac); ``tests/test_measure_ac.py`` (VIN copy, inverted HP)

Review of the first cut
-----------------------

The first cut was read as a design review reads it, by one reviewer with no part in it, with short
runs on single benches at the worst corner of each case. Each case was kept as a row of
``signoff/moivo.toml`` or a test.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - C1
     - Bench codes at fast_hot, F = 0: the integrator output-side pair device sits at Vds 69 mV
       against Vdsat 121 mV, so Q falls to 1.43 and the shape error reaches 7.3 dB.
     - high
     - Integrator OTAs in segments at constant current density, with a PMOS pair (see the
       review of the segmented integrators below).
     - rows function_every_code, q_every_code_min, q_every_code_max (bench codes, every corner)
   * - C2
     - Fixed-fraction cancellers over-cancel at slow_cold (\|AP(f0)\| +1.48 dB at Q code 0) and in
       three of ten mismatch samples (1.02 to 1.09 dB).
     - high
     - The PMOS-pair integrator has a gain above 139 at every corner, so the integrator nodes
       carry no canceller.
     - rows function_every_code, function_all_codes_mismatch (bench codes, 10 samples)
   * - C3
     - Supply 8.31 uA at tt (7.7 % margin), 10.58 uA at fast_hot.
     - high
     - Q diode at 1:4 and pool diodes at 1:36, each on quarter-unit legs; the integrator tails
       copy a fixed one-unit reference per range; constant-gm output copy at a quarter of the
       cell current.
     - row supply_every_corner (bench supply)
   * - C4
     - Output DC offsets up to +54 mV (AP) at fast_hot, pool output device at Vds 124 mV against
       Vdsat 122 mV.
     - medium
     - Q OTA mirror at W/L = 1/5, which moves its drain toward VREF, then pool OTA pairs as
       self-cascoded stacks with 181 mV of Vds at fast_hot and no pool cancellers. The worst
       output sits 8.5 mV from VREF at fast_hot.
     - row output_offset
   * - C5
     - Range-B integrator tails at Vds 199 to 203 mV against Vdsat 207 mV at slow_cold, F = 7.
     - medium
     - Constant density keeps the pair's Vsg at its middle-code value at every code, and the
       tails are PMOS copies of a diode of their own type and length.
     - THD at F = 7 at slow_cold and fast_hot (design notes), rows function_every_code
   * - C6
     - Transients stop at PD and RANGE edges ("timestep too small", node vref).
     - high
     - The segmented integrators select segments through their tail gates and output
       switches, so a RANGE edge no longer cuts tail and mirror sources, and the range-B
       reference runs at one unit. RANGE and F steps now run with no forced step at every
       corner. The release of PD after a running period stopped ngspice at tt and slow_cold
       until the pools lost their positive-feedback cancellers. It now runs through at every
       corner, and the cause is shown only by that change (see the design notes).
     - rows modes_* (benches modes and wake) at every corner
   * - C7
     - 278 nA drawn in power-down at fast_hot besides the IBIAS sink.
     - medium
     - PMOS headers on PD in the pools and the follower; the segmented integrators have no
       leaking range switches.
     - row pd_current
   * - C8
     - measure accepts a sweep with rows 50 to 150 removed (f0 = 1177 Hz, Q = 51434).
     - medium
     - Every sweep must be a log grid of equal steps, within 1 %.
     - ``tests/test_measure_files.py`` (rows deleted, a row added, a gap near the end)
   * - C9
     - The start-up bench can inherit an earlier measure, and no figure judges the final current.
     - medium
     - Measures cleared before each mode; the final constant-gm current is a row, and both
       start paths must agree within 2 %.
     - rows startup_pd, startup_ramp, startup_icgm_final, startup_icgm_match
   * - C10
     - Design notes cite decks that the project does not hold.
     - low
     - Every note names a bench and corner or a make target of the project.
     - ``doc/design_notes.rst``

Review of the segmented integrators
-----------------------------------

The change for C1 and C2 was reviewed three times before its design work, each time by a reviewer
with no part in it, working from the specification and the changed plan with hand calculation and
single-device runs. Each review found faults, the plan was fixed, and the fixed plan went to the
next reviewer.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - P1
     - NMOS pair, 100 mVpp at f0/4: the output-side Vds dips by 53 mV. No single density keeps
       that device saturated at fast_hot and the tail saturated at slow_cold (range B: tail Vds
       185 mV against Vdsat 207 mV).
     - high
     - PMOS pair (P8), weak-inversion PMOS tails, signal dip written into the sizing rule.
     - rows thd_a, thd_b; THD at F = 7 (design notes)
   * - P2
     - Cut-off segments with gate and drain at VREF put 2.1 to 2.7 nS on the integrator node at
       fast_hot, gm/25 of the base segment.
     - high
     - Each segment reaches the node through a transmission gate, held at VREF on its own side
       when off.
     - rows function_every_code, q_every_code_min at fast_hot
   * - P3
     - Range-B NMOS pair at L = 1 um has gm/gds 18 to 26 over the corners, too wide for one
       canceller fraction.
     - medium
     - PMOS pair with a long NMOS mirror, no canceller on the integrator nodes.
     - row function_every_code
   * - P4
     - 1:4 diodes without quarter DAC legs raise f0 and gm3 fourfold.
     - medium
     - Leg currents and diode ratios changed together.
     - rows f0_mid_a, f0_mid_b, q_nom_a, q_nom_b
   * - P5
     - Range-A pair with a 0.75 base in repeated fingers needs L of 46 um and loads each node with
       0.27 to 0.68 pF.
     - medium
     - Base weight of one unit.
     - rows f0_mid_a, span_a
   * - P6
     - A 0.75 base at constant density gives f0 proportional to 0.75 + F.
     - low
     - Base weight of one unit, f0 = (F + 1) units.
     - rows span_a, span_b
   * - P7
     - A tail-source switch drops I Ron in the tail but not the diode.
     - low
     - Segments switched at the tail gate instead.
     - rows f0_mid_a, f0_mid_b
   * - P8
     - Second review: no NMOS pair on this kit reaches the Vgs that fast_hot with the signal dip
       needs (range-A unit at the dip: Vds 64 mV against Vdsat 122 mV, gm/gds 5).
     - high
     - The complementary simple OTA: PMOS pair in its own n-well tied to its common source, NMOS
       mirror, PMOS tail (range-A unit Vsd 157 mV at the dip against Vdsat 119 mV).
     - rows function_every_code, thd_a, thd_b at every corner
   * - P9
     - Weak-inversion NMOS tails copy their diode 1.2 to 1.44 times at fast_hot.
     - medium
     - PMOS tails gate-shared with a PMOS diode of their own type and length.
     - rows f0_mid_a, f0_mid_b at fast_hot
   * - P10
     - A one-unit base at 5.6 nA puts f0 14.6 % high at every code.
     - medium
     - The unit is set from the simulated f0 of the final unit cell.
     - rows f0_mid_a, f0_mid_b
   * - P11
     - The segments' gates add 0.29 pF to an input node, over the 0.3 pF budget.
     - low
     - Node capacitance budgeted at the simulated value when the unit is set.
     - rows f0_mid_a, f0_mid_b
   * - P12
     - Third review: an NMOS turnaround from the DAC's PMOS legs copies 1.15 to 1.73 times at
       fast_hot, and legs used as tails lose 30 % of their current at the common-mode peak at
       slow_cold.
     - high
     - Tails gate-shared from a PMOS diode of their own type and length, switched at the gate.
     - rows f0_mid_a, f0_mid_b, thd_a, thd_b
   * - P13
     - An NMOS mirror of the pair's geometry leaves gm/gds of 36 to 59 and a systematic offset of
       21 to 26 mV.
     - high
     - Long narrow NMOS mirrors (W/L at most 0.02), gain counted on the whole output node.
     - rows function_every_code, output_offset

Review of the drawn filter
--------------------------

The filter with its core drawn and extracted was read again as a design review reads it, with runs
on single benches at the corner where each case is worst, and this time from every state the host
can leave it in: a long power-down, a normal input at f0, range A at every code and a fresh clone.
N3 is the fault that the review of the range-A pool plan found before its design work.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - N3
     - A tenth of the pool bias at the same device width raises the common source by 68 mV at
       70 C and leaves the output-side stack at Vds 113 mV against 122 mV needed at fast_hot.
     - high
     - Range halves were designed at a tenth of the W/L and current (stack at 185 mV at fast_hot,
       every pool row met in both ranges at every corner and at fast_hot_low, range A at F = 7
       drawing 1.67 uA at tt). With them in the filter the mode-change and wake benches stop, so
       they were taken out again and range A keeps the range-B pool bias, which N3 does not
       touch.
     - rows pool_gain, pool_bandwidth, pool_stability at every corner; open as range_a_pools in
       ``signoff/pending``
   * - C11
     - Power-down left BP and LP floating. Over about a second they leaked down and the second
       integrator's pairs conducted from VREF into their mirrors, so the VREF pin supplied 3.8 uA
       at tt after 1 s, while bench pd read VDD alone 50 us after PD rose.
     - high
     - Two PD-gated NMOS switches (moivo_hold) hold BP and LP at VREF. X needs none, because R1
       ties it to VIN. Bench pd is the power-down operating point and sums the host current on VDD,
       VREF and VIN less IBIAS: 3837, 2082 and 1013 nA without the hold, 5.4, 0.71 and 108 nA with
       it at tt, slow_cold and fast_hot. The 108 nA at fast_hot is leakage of the idle core
       segments, R1 into the unbiased Q OTA, the DAC's logic and the constant-gm cell.
     - row pd_current (bench pd, every corner), open at fast_hot in ``signoff/pending``; row
       output_offset for the hold in normal operation
   * - C12
     - After a long power-down BP started 427 mV below VREF, the second integrator drove LP to the
       rail, and range A at F = 0 was still 270 mV off 2 ms after PD was released. The wake row
       passed only because its bench held PD for 0.4 ms.
     - high
     - C11's hold. Bench wake starts from the power-down operating point at five codes, each bound
       100 us for the bias chain plus 4.14 envelope time constants Q/(pi f0) of its code.
     - rows modes_wake_settle, modes_wake_a_f0_q0, modes_wake_a_f0_q1, modes_wake_a_f0_q7,
       modes_wake_b_f0 (bench wake, every corner)
   * - C13
     - ngspice stopped ("timestep too small" at node vref) about 1 us after a PD edge, and after a
       RANGE edge from a long stay in range B.
     - high
     - The DAC's 20-deep range-A reference stack had its gate pulled to VDD when off, so its inner
       nodes floated and recharged one after another when the gate returned. The range units keep
       their gates on IBIAS and a 1 um drain switch alone opens.
     - every wake and modes row, with no forced step below 1 us, at every corner; rows
       modes_range_a_first_settle, modes_range_a_first_pools, dac_off_leak
   * - C13b
     - A Q code step from 0 to 7 at range A, F = 0 stopped ngspice 3.6 us after the edge at
       slow_cold, and no bench stepped the Q code.
     - high
     - The same floating stacks, in the Q bank's bit legs. They keep their gates on ICGM and an
       8 um drain switch alone opens (moivo_dac_qleg), so the off legs add 0.08 nA to IQ at Q code 0
       at fast_hot (Q 0.1 % high).
     - rows modes_qcode_up_settle, modes_qcode_down_settle, modes_qcode_up_supply,
       modes_qcode_down_supply (bench modes, every corner); q_nom_a, q_nom_b
   * - C14
     - An integrator node swings at most its tail current over its gm at f0, and at f0 BP and LP
       are Q times the input, so 100 mVpp at f0 (range A, F = 4, Q code 1) gave BP -28.2 dBc and no
       notch on BS. The THD rows at f0/4 cannot see it.
     - high
     - A rated input, the input at which LP and BP reach -40 dBc, given against frequency from
       f0/10 to 3 f0 at Q codes 0, 1 and 7 in the datasheet. At f0 and Q code 1 it is 10 mVpp,
       set by fast_hot, where the range-A offsets (C15) bend the integrators. A linearised
       integrator is left to its next design.
     - rows rated_bp_thd and rated_lp_thd (bench rated_a, every corner); ``make rated_inputs``
   * - C14a
     - AP at the rated input reads -35.6 dBc at fast_hot.
     - medium
     - AP is rated apart in the datasheet at 6 mVpp (-40.1 dBc at fast_hot). No circuit change.
     - AP THD printed by bench rated_a, no row
   * - C15
     - Output offset in range A at fast_hot with no mismatch (HP +19.0 mV, LP -18.1 mV at every F
       code), and LP sigma 7.6 mV over mismatch at F = 0, where row output_offset read only
       range B.
     - medium
     - Cause found, no fix yet. The range-A segment's NMOS mirror diode sits at 43 mV (first
       integrator) and 70 mV (second) at fast_hot, below saturation, and copies 1.51 times. A
       self-cascoded mirror tried on the schematic reached 20 mV. The fix is left for the core's
       redraw, and the swing budget and rated input are restated together in the design notes.
     - rows output_offset_range_a, output_offset_range_b, output_offset_mismatch (bench offset),
       open in ``signoff/pending`` except range B
   * - C19
     - The datasheet lacked what a host designer needs: input range and output swing, VIN DC range,
       tolerated VREF source impedance, PSRR, the IBIAS pin's compliance and f0's sensitivity to
       IBIAS, the code pins' thresholds and capacitance, and the largest load. Its open items
       missed two items of ``signoff/pending``.
     - medium
     - Benches host_dc and host_ac at every corner, a host-interface table in the datasheet, and
       the open items written from ``signoff/pending``.
     - rows vin_dc_range, vin_dc_q, vin_dc_shape, vref_source_q, vref_source_shape, load_q,
       load_shape, psrr_100hz, psrr_f0, psrr_10f0, ibias_pin, ibias_sensitivity, ibias_q,
       code_threshold_low, code_threshold_high, code_cin; test of the datasheet's open items
   * - C19a
     - VIN 50 mV below VREF at fast_hot moves Q by 5.1 % and the shape by 0.98 dB.
     - medium
     - The datasheet allows VIN DC within 30 mV of VREF.
     - rows vin_dc_q, vin_dc_shape
   * - C16
     - LP noise at range A, F = 0, Q code 1 reads 171, 166 and 183 uV at tt, slow_cold and
       fast_hot against the 150 uV held at the middle code. Flicker of the base segment's 0.2 um by
       3.2 um pair devices gives most of it, R1 about 66 uV.
     - medium
     - None yet. The integrator's next design takes it.
     - row noise_lp_f0 (bench noise at F = 0, every corner), open in ``signoff/pending``
   * - C17
     - The Q pair (W/L = 1) is in moderate inversion at the top Q codes, so gm3 R1 reads 1.64 at tt
       and 1.53 at fast_hot against 2.0 at Q code 7, and Q at Q code 7 is 18 to 32 % over
       4/(Qc + 1). The pair's comment said the opposite.
     - medium
     - Comment corrected. The Q OTA's next design takes the error.
     - rows q_code_table_a and q_code_table_b (bench codes, every corner), open in
       ``signoff/pending``
   * - C18
     - A fresh clone stopped at once on ``make`` because the benches did not build the layout, and
       pip refused to install the Python packages into the system's python3 (PEP 668).
     - medium
     - The Python packages go into a virtual environment under ``build/``, which both README
       commands make first. ``make`` builds the layout and names each bench as it starts.
     - ``make`` and ``make test`` on a clean clone with an empty HOME (``.ci/run``)
   * - C20
     - Texts that no longer matched the design: the Q pair's comment on gm3 at the top Q code, the
       stability bench's comment on RANGE giving the lowest and highest pool bias, and row
       dac_off_leak's text, which named DAC outputs that no longer exist.
     - low
     - All three rewritten to the present design.
     - ``ip/moivo_ota.sp``, ``benches/stability.sp``, row dac_off_leak
   * - C21
     - In the drawn core pb_a and pb_b run beside the enables and couple 64.5 fF to OFF_A3 and
       64.2 and 64.1 fF to OFF_B2 and OFF_B3. The range references' diodes sit 60 to 250 um from
       their copies, every C1 unit is on the array's edge and every C2 unit inside, the weight-1
       segments are not common-centroid, and the core's pins are labels inside its channel.
     - low
     - Recorded for the core's redraw. The modes bench's F step toggles every F bit, so the
       coupling of the enables onto pb_a and pb_b is exercised today.
     - bench modes (F step), every corner
   * - C22
     - The shape, read on 40 points a decade, stepped over the BS error near f0: figures read low,
       and function_every_code (1.34 dB at slow_cold) was called met.
     - medium
     - Sweeps dense near f0, each peak refined.
     - rows function_b_f7, function_b_q0
   * - C23
     - RANGE settling rows stated their bounds for any code, though bench modes runs F = 3, Q code 1
       alone.
     - low
     - Conditions and labels name F = 3, Q code 1.
     - rows modes_range_*
