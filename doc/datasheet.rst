.. Written by doc/datasheet.py from a signoff run. Edit the generator, not this file.

Moivo
=====

Moivo is a gm-C universal biquad for IHP SG13G2 on sg13_lv devices that draws a few microamperes.
From one input VIN it gives lowpass (LP), bandpass (BP), highpass (HP), bandstop (BS) and allpass
(AP) outputs at once. A 3-bit code F sets f0 in one of two ranges, about 1 to 8 kHz (range A) and
10 to 80 kHz (range B), and a 3-bit code Q sets Q from 4 down to 0.5. f0 follows the bias of two
integrator OTAs, which the host's PTAT reference current on IBIAS sets, and Q rests on the ratio
R2/R1 of two matched rhigh resistors.

The figures of the whole filter come from the signoff run signoff/moivo.toml of CI at revision
e97c8f1, and those of the drawn core alone from signoff/moivo_core.toml in the same run. Where a
figure comes from another run, such as a record of a long sweep, it names that run. In every bench
of the whole filter the core (integrator segments, Q OTA, canceller on X, range references, C1, C2,
R1 and R2) is simulated from its extracted layout, while the DAC, the constant-gm cell and the
pools are on the schematic. The sign-off tool labels every row of that configuration "schematic",
because the configuration is of kind models, so this datasheet gives the source of each figure from
the cells that each bench actually ran:

================  ========================================================================================
source            what was simulated
================  ========================================================================================
extracted core    the core from its extracted layout, the DAC, constant-gm cell and pools on the schematic
extracted layout  the drawn cell from its extracted layout
schematic         every block on the schematic
model             the Verilog-A model
================  ========================================================================================

Block diagram
-------------

::

   VIN --R1--+------- X --------> INT1 in+          BP                LP
             |              LP -> INT1 in-  --+--> INT2 in+ --+------> LP
             +<-- QOTA out                    |  VREF -> in-  |
                  QOTA in+ VREF, in- BP <-----+---------------|------> BP
                                             C1              C2
   HP pool: VREF - LP + X        AP pool: X - VIN + X        BS: follower of X

   IBIAS -> DAC (RANGE, F2..F0, Q2..Q0, PD) -> IINTA, IINTB (range references), segment enables,
            IQ, pool biases
   constant-gm cell on R2 -> ICGM -> DAC Q bank -> IQ (Q OTA tail)

Each integrator of each range is four segments of weight 1, 1, 2 and 4. The F code switches
segments on at their tail gates, so every selected segment runs at the same current density and f0
follows (F + 1) units. X is VIN less gm3 R1 times BP, so the Q OTA closes the damping loop through
R1. HP, AP and BS are formed from X, LP and VIN by OTA adders (pools) and a follower.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 28 50

   * - pin
     - direction
     - function
     - electrical limits
   * - VIN
     - in
     - filter input
     - DC at VREF. The THD rows drive 100 mVpp at f0/4. LP THD reaches -40 dBc at 208.7 mVpp in range A and 214.0 mVpp in range B at F = 7 and tt (THD record, transistors). The source sees R1 (about 250.1 kOhm) at f0 and more on either side (see Input impedance).
   * - VREF
     - in
     - mid-supply reference from the host
     - Half of VDD (0.6 V, 0.54 V, 0.66 V at the corners). The benches drive it through 1 kOhm.
   * - IBIAS
     - in
     - PTAT reference current, sunk by the host
     - 100.0 nA at 27 C, 90.95 nA at 0 C, 114.3 nA at 70 C.
   * - RANGE
     - in
     - 0 selects range A, 1 range B
     - Logic levels at VSS and VDD. The code pins drive CMOS gates only, and the benches drive them through 1 kOhm. Their thresholds are not characterised.
   * - F2, F1, F0
     - in
     - f0 code, F = 4 is the middle code
     - As RANGE.
   * - Q2, Q1, Q0
     - in
     - Q code, Q code 1 gives Q = 2
     - As RANGE.
   * - PD
     - in
     - 1 turns every current off
     - As RANGE.
   * - LP, BP
     - out
     - integrator nodes
     - 2 pF in every bench, part of the integrating capacitance (see Pin load). No resistive load. DC from VREF at most 10 mV.
   * - HP, BS, AP
     - out
     - pool and follower outputs
     - 2 pF in every bench, and the pool bandwidth row holds 2.2 pF. DC from VREF at most 10 mV.
   * - VDD, VSS
     - supply
     - supply
     - 1.08 to 1.32 V.

Operating conditions
--------------------

The specification is judged at three corners. IBIAS follows the temperature of its corner, and VREF
is half of its supply.

=========  =======  ======  ===========  ========  ======  ========
corner     process  VDD     temperature  passives  VREF    IBIAS
=========  =======  ======  ===========  ========  ======  ========
tt         tt       1.2 V   27 C         typical   0.6 V   100.0 nA
slow_cold  ss       1.08 V  0 C          wcs       0.54 V  90.95 nA
fast_hot   ff       1.32 V  70 C         bcs       0.66 V  114.3 nA
=========  =======  ======  ===========  ========  ======  ========

Codes
-----

RANGE and F set f0. Nominal f0 is (F + 1) kHz in range A and 10 (F + 1) kHz in range B, because
each step of F adds one unit of integrator segments at the same current density. The Q code sets
the Q OTA's tail, so gm3 R1 = (Qc + 1)/4 and Q = 4/(Qc + 1), independent of F. The measured columns
are LP f0 and Q at tt, from bench codes of the run (extracted core).

=  ====================  ==================  ====================  ==================
F  range A nominal (Hz)  range A at tt (Hz)  range B nominal (Hz)  range B at tt (Hz)
=  ====================  ==================  ====================  ==================
0  1000                  970.4               10000                 9803
1  2000                  1939                20000                 19573
2  3000                  2906                30000                 29325
3  4000                  3871                40000                 39038
4  5000                  4833                50000                 48753
5  6000                  5794                60000                 58414
6  7000                  6753                70000                 68080
7  8000                  7710                80000                 77688
=  ====================  ==================  ====================  ==================

======  =========  ==============  ============  ================  ================
Q code  nominal Q  nominal gm3 R1  gm3 R1 at tt  Q at tt, range A  Q at tt, range B
======  =========  ==============  ============  ================  ================
0       4.000      0.2500          0.2680        3.791             3.818
1       2.000      0.5000          0.5047        1.996             1.996
2       1.333      0.7500          0.7227        1.388             1.385
3       1.000      1.000           0.9265        1.080             1.077
4       0.8000     1.250           1.118         0.8931            0.8901
5       0.6667     1.500           1.301         0.7666            0.7640
6       0.5714     1.750           1.474         0.6752            0.6729
7       0.5000     2.000           1.641         0.6058            0.6038
======  =========  ==============  ============  ================  ================

gm3 R1 comes from bench gm3r1 (range A, F = 4). Q is read from the LP response, so it also carries
the small phase errors of the integrators. At tt Q departs from nominal by -5.2 % to 21 %. gm3 R1
falls short of (Qc + 1)/4 at the upper Q codes, so Q reads high there.

.. figure:: datasheet_f0_codes.png

   LP f0 against the F code at Q code 1, at each corner. From bench codes of the run (extracted core).

.. figure:: datasheet_q_codes.png

   Q against the Q code at F = 4, at each corner. From bench codes of the run (extracted core).

The sweep record (sweeps.csv, last changed at revision fd7561e) gives, over the codes it holds:

=========  =====  =====  =====  ==============  ================  ====================
corner     range  codes  span   Q at Q code 1   worst shape (dB)  worst AP phase (deg)
=========  =====  =====  =====  ==============  ================  ====================
tt         A      64     7.946  1.946 to 2.031  0.7205            0.5852
slow_cold  A      64     7.948  1.985 to 2.064  0.6585            0.5218
fast_hot   A      64     8.034  1.959 to 2.043  1.088             0.7643
tt         B      64     7.925  1.925 to 2.052  1.162             5.764
slow_cold  B      64     7.931  1.971 to 2.112  1.339             5.892
fast_hot   B      64     7.884  1.920 to 2.057  1.087             5.214
=========  =====  =====  =====  ==============  ================  ====================

Responses
---------

The five outputs follow the ideal biquad with the measured f0 and Q. Every response is taken from
the VIN pin, with a 10 kOhm source and 2 pF on every output. The plot is bench ac at tt (extracted
core), at F = 4 and Q code 1 in both ranges.

.. figure:: datasheet_responses.png

   Magnitude of the five outputs and phase of AP, range A and B, at tt.

The shape error is the worst difference in dB between an output and the ideal response, from f0/10
to 4 f0, floored at -20 dB of the passband:

======  ===========  =====================  ===========  =====================
output  range A, tt  range A, worst corner  range B, tt  range B, worst corner
======  ===========  =====================  ===========  =====================
LP      0.09512      0.1020                 0.2331       0.2682
BP      0.1018       0.1964                 0.3098       0.3098
HP      0.1016       0.2408                 0.1744       0.2087
BS      0.1047       0.1047                 0.2691       0.3190
AP      0.1120       0.2296                 0.2978       0.3611
======  ===========  =====================  ===========  =====================

Allpass
~~~~~~~

The AP pool forms 2 X - VIN. Its magnitude stays flat, within 0.11 dB and 0.30 dB of the ideal in
range A and B at tt, and its phase falls from 0 to -360 deg, through -180 deg at f0. At tt the
phase at f0 lies 0.086 deg and 3.1 deg from 180 deg in range A and B. The row
allpass_highpass_phase judges it together with HP at every corner. Group delay, from the AP phase
of bench ac at tt, is 33.2 us at 10.00 Hz and 259 us at f0 in range A and 3.55 us at 100.0 Hz and
25.7 us at f0 in range B. It peaks near f0 and, for a given Q, scales with 1/f0.

.. figure:: datasheet_group_delay.png

   AP group delay from the group delay record (group_delay.csv, last changed at revision fd7561e).

Input impedance and source resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

VIN reaches X through R1, and the Q OTA sinks gm3 BP from X, so the input current is gm3 BP and the
source sees R1/(gm3 R1 BP/VIN). At f0 BP/VIN equals Q = 1/(gm3 R1), so the input impedance is R1
there. Away from f0 BP falls and the impedance rises, as 1/f below f0 and as f above it. At DC no
current flows, since X then sits at VIN.

The table takes BP from bench ac at tt, R1 = 250.1 kOhm from bench passives (extracted layout) and
gm3 R1 = 0.5047 from bench gm3r1 at tt (range A, used for both ranges).

=========  ==============  ==============
frequency  range A (kOhm)  range B (kOhm)
=========  ==============  ==============
0.1 f0     4896            4855
0.5 f0     783.2           779.7
1 f0       247.3           245.3
2 f0       775.6           758.7
4 f0       1858            1824
=========  ==============  ==============

A source resistance Rs adds to R1 inside the Q loop. Seen from the source, Q falls to Q R1/(R1 +
Rs) and the AP magnitude dips at f0 to R1/(R1 + Rs), while the responses from the VIN pin do not
change. The benches drive VIN through 10 kOhm and take every response from the pin, so the rows do
not contain this error. The host should drive VIN from well under R1 or count the error:

=======  =======  =========
Rs       Q error  AP at f0
=======  =======  =========
1 kOhm   -0.40 %  -0.035 dB
10 kOhm  -3.8 %   -0.34 dB
25 kOhm  -9.1 %   -0.83 dB
50 kOhm  -17 %    -1.6 dB
=======  =======  =========

Pin load
~~~~~~~~

LP and BP are the integrator nodes, so their load is part of the integrating capacitance. C1 and C2
read 10.07 pF and 10.06 pF from their extracted layout at tt, and the 2 pF pin load of the benches
adds to them. With the gates and the wiring each node carries about 12.3 pF. f0 goes as 1/sqrt(C_BP
C_LP) and Q as sqrt(C_BP/C_LP), so a pin load other than 2 pF moves both. For example, 1 pF more on
LP lowers f0 by 3.8 % and Q by 3.8 %, and 1 pF more on BP lowers f0 by the same and raises Q by 4.0
%. A resistive load on LP or BP adds loss to the integrator and lowers Q, so LP and BP should drive
only capacitive loads such as a buffer's gate.

HP, BS and AP come from the pool adders and the BS follower. The row pool_bandwidth holds their
closed-loop pole above 1.04 MHz, 13 times the top of range B, with 2.2 pF (worst ratio 1.064 over
the corners). A larger load lowers that pole and costs shape at the top codes of range B first.

Noise and distortion
--------------------

LP output noise from 10 Hz to 1 MHz is 105.9 uV at tt and at most 120.3 uV over the corners, at
range A, F = 4 and Q code 1 (row noise_lp, extracted core, limit at most 150 uV).

.. figure:: datasheet_noise.png

   LP output noise density (noise.csv, last changed at revision fd7561e).

Integrated LP noise by F code, from the record of noise at the top codes (noise_top.csv, last
changed at revision fd7561e):

=========  =====  =  =============
corner     range  F  LP noise (uV)
=========  =====  =  =============
tt         A      7  97.04
slow_cold  A      7  92.37
fast_hot   A      7  112.1
tt         B      7  111.7
slow_cold  B      7  109.4
fast_hot   B      7  116.8
=========  =====  =  =============

LP THD with 100 mVpp at f0/4 (F = 4, Q code 1) is -52.4 dBc in range A and -52.9 dBc in range B at
tt, and at worst -46.9 and -48.3 dBc over the corners (rows thd_a and thd_b, extracted core).

.. figure:: datasheet_thd.png

   LP THD at F = 4 against input amplitude at f0/4 (left) and against frequency at 100 mVpp (right), model dashed and transistors solid (thd_amplitude.csv, last changed at revision 9a048f6).

Supply current
--------------

At range B, F = 7 and Q code 7, the codes that draw most, VDD current is 7.066 uA at tt and 8.725
uA at worst (row supply_every_corner, at most 9 uA). Range A at F = 7 draws 6.158 uA at tt against
a stretch goal of 2 uA, because the pools run at one bias in both ranges. With PD = 1 the IP draws
at most 47.63 nA over the corners, besides the IBIAS current that the host sinks.

.. figure:: datasheet_supply.png

   VDD current against the codes (supply_codes_op.csv, last changed at revision fd7561e).

Dynamic range and figure of merit
---------------------------------

The figure of merit is the power over 2 f0 times the dynamic range, at the top code (F = 7, Q code
1) of each range at tt. Power is VDD times the supply current. The dynamic range is the rms of the
largest input at which LP THD stays at -40 dBc, from the THD against amplitude record
(transistors), over the integrated LP noise from the record of noise at the top codes. f0 is the
measured LP f0 at F = 7.

=====  =======  ==========  ================  =============  =======  ========
range  f0 (Hz)  power (uW)  amplitude (mVpp)  LP noise (uV)  DR (dB)  FOM (fJ)
=====  =======  ==========  ================  =============  =======  ========
A      7710     6.790       208.7             97.04          57.6     579.1
B      77688    7.876       214.0             111.7          56.6     74.86
=====  =======  ==========  ================  =============  =======  ========

Both ranges take the supply current from the supply record at Q code 1.

Specification
-------------

Each row gives its limit, the least, typical (tt) and greatest value over the corners, and the
spread over mismatch where the specification has a mismatch row. A row that repeats another over
mismatch samples is shown in that row's mismatch column, with the mean and 3 sigma of its samples
and the number of samples, and its status follows the main row's. Values are in the unit of the
limit.

Whole filter
~~~~~~~~~~~~

From the signoff run signoff/moivo.toml of CI at revision e97c8f1.

.. list-table::
   :header-rows: 1
   :widths: 12 34 10 7 7 7 12 9 9

   * - row
     - condition
     - limit
     - least
     - tt
     - greatest
     - 3 sigma over mismatch
     - source
     - status
   * - ``f0_mid_a``
     - LP f0 at range A, F = 4, Q code 1, within 25 % of 5 kHz
     - 3750 to 6250 Hz
     - 4385
     - 4833
     - 4916
     - 4401 to 5283 (20 samples)
     - extracted core
     - met
   * - ``f0_mid_b``
     - LP f0 at range B, F = 4, Q code 1, within 25 % of 50 kHz
     - 37500 to 62500 Hz
     - 44209
     - 48753
     - 52545
     - 45772 to 51492 (20 samples)
     - extracted core
     - met
   * - ``span_a``
     - f0 at F = 7 over f0 at F = 0, range A
     - at least 7
     - 7.946
     - 7.946
     - 8.034
     -
     - extracted core
     - met
   * - ``span_b``
     - f0 at F = 7 over f0 at F = 0, range B
     - at least 7
     - 7.884
     - 7.925
     - 7.931
     -
     - extracted core
     - met
   * - ``monotonic_a``
     - 1 when f0 rises at every step of F in range A
     - at least 1
     - 1
     - 1
     - 1
     - 1 in every one of 10 samples
     - extracted core
     - met
   * - ``monotonic_b``
     - 1 when f0 rises at every step of F in range B
     - at least 1
     - 1
     - 1
     - 1
     - 1 in every one of 10 samples
     - extracted core
     - met
   * - ``f0_vs_q_a``
     - largest move of f0 over all Q codes, from its value at Q code 1, range A, F = 4
     - at most 5 %
     - 0.3138
     - 0.3942
     - 0.4004
     -
     - extracted core
     - met
   * - ``f0_vs_q_b``
     - largest move of f0 over all Q codes, from its value at Q code 1, range B, F = 4
     - at most 5 %
     - 0.4461
     - 0.4705
     - 0.5538
     -
     - extracted core
     - met
   * - ``q_nom_a``
     - Q at Q code 1 (nominal 2), range A, F = 4, untrimmed
     - 1.5 to 2.7
     - 1.996
     - 1.996
     - 2.031
     - 1.612 to 2.359 (20 samples)
     - extracted core
     - met
   * - ``q_nom_b``
     - Q at Q code 1 (nominal 2), range B, F = 4, untrimmed
     - 1.5 to 2.7
     - 1.996
     - 1.996
     - 2.052
     - 1.627 to 2.369 (20 samples)
     - extracted core
     - met
   * - ``noise_lp``
     - LP output noise from .noise, 10 Hz to 1 MHz, range A, F = 4, Q code 1
     - at most 150 uV
     - 101.3
     - 105.9
     - 120.3
     -
     - extracted core
     - met
   * - ``thd_a``
     - LP THD, 100 mVpp input at f0/4, range A, F = 4, Q code 1
     - at most -30 dBc
     - -52.38
     - -52.38
     - -46.88
     - -55.60 to -48.81 (10 samples)
     - extracted core
     - met
   * - ``thd_b``
     - LP THD, 100 mVpp input at f0/4, range B, F = 4, Q code 1
     - at most -30 dBc
     - -52.88
     - -52.88
     - -48.31
     -
     - extracted core
     - met
   * - ``thd_a_stretch``
     - stretch goal for thd_a
     - at most -40 dBc
     - -52.38
     - -52.38
     - -46.88
     -
     - extracted core
     - stretch, met
   * - ``thd_b_stretch``
     - stretch goal for thd_b
     - at most -40 dBc
     - -52.88
     - -52.88
     - -48.31
     -
     - extracted core
     - stretch, met
   * - ``supply_b_top``
     - VDD current, range B, F = 7
     - at most 9 uA
     -
     - 7.066
     -
     -
     - extracted core
     - met
   * - ``supply_a_top_stretch``
     - VDD current, range A, F = 7
     - at most 2 uA
     -
     - 6.158
     -
     -
     - extracted core
     - stretch, missed
   * - ``function``
     - worst error of LP, BP, HP, BS and AP magnitudes (from the VIN pin, floored at -20 dB of the passband) against the ideal biquad with the measured f0 and Q, f0/10 to 4 f0, both middle codes, Q code 1
     - at most 1 dB
     - 0.2518
     - 0.3098
     - 0.3611
     - 0.1405 to 0.5745 (20 samples)
     - extracted core
     - met
   * - ``function_all_codes``
     - as function, at every F in both ranges and every Q code at both middle codes
     - at most 1 dB
     -
     - 0.6636
     -
     - 0.5694 to 0.7677 (10 samples)
     - extracted core
     - met
   * - ``pool_stability``
     - worst phase margin of the pool-circuit followers with their real loads, lowest and highest bias
     - at least 60 deg
     - 86.30
     - 86.33
     - 86.52
     -
     - schematic
     - met
   * - ``startup_pd``
     - from PD falling to the constant-gm current within 5 % of final
     - at most 100 us
     - 1.214
     - 1.214
     - 4.645
     -
     - extracted core
     - met
   * - ``startup_ramp``
     - from VDD reaching 90 % in a 10 us ramp, PD low, to the constant-gm current within 5 % of final
     - at most 100 us
     - 0
     - 0
     - 1.884
     -
     - extracted core
     - met
   * - ``model_f0``
     - Verilog-A model LP f0 against the transistors, worst of both middle codes
     - at most 5 %
     - 0.1473
     - 0.1709
     - 0.2068
     -
     - model
     - met
   * - ``function_every_code``
     - as function_all_codes, at every corner
     - at most 1 dB
     - 0.6636
     - 0.6636
     - 0.7605
     -
     - extracted core
     - met
   * - ``q_every_code_min``
     - least Q at Q code 1 over every F code in both ranges
     - at least 1.5
     - 1.920
     - 1.925
     - 1.971
     -
     - extracted core
     - met
   * - ``q_every_code_max``
     - greatest Q at Q code 1 over every F code in both ranges
     - at most 2.7
     - 2.052
     - 2.052
     - 2.112
     -
     - extracted core
     - met
   * - ``dac_off_leak``
     - off-leg current reaching the three range-A bit-segment outputs at range A, F = 0, under a sixth of the 5 nA unit
     - at most 0.8 nA
     - 7.91e-05
     - 5.00e-04
     - 0.01051
     -
     - schematic
     - met
   * - ``pool_bandwidth``
     - closed-loop pole of every pool output over 1.04 MHz (13 times the 80 kHz top of range B) with 2.2 pF, at the fixed pool bias
     - at least 1
     - 1.064
     - 1.105
     - 1.159
     -
     - schematic
     - met
   * - ``pool_gain``
     - worst passband gain error of the pool paths and the BS follower
     - at most 0.2 dB
     - 0.06974
     - 0.06974
     - 0.1138
     -
     - schematic
     - met
   * - ``allpass_highpass_phase``
     - AP phase at f0 within 20 deg of 180 and HP phase within 20 deg of +90, from the VIN pin, both middle codes
     - at most 20 deg
     - 2.961
     - 3.101
     - 3.101
     -
     - extracted core
     - met
   * - ``integrator_phase``
     - worst phase error of either integrator at its unity-gain frequency, both ranges, F = 4, cancellers in place; 0.19 deg is the loss of a gain of 300
     - at most 0.19 deg
     - 0.5976
     - 0.5976
     - 0.6356
     -
     - extracted core
     - missed, open
   * - ``integrator_gm_id_a``
     - range-A integrator OTA, gm over tail current at the middle code, at least 80 % of 1/(2 n UT) with n UT = 31 mV
     - at least 13 /V
     -
     - 14.27
     -
     -
     - schematic
     - met
   * - ``integrator_gm_id_b``
     - range-B integrator OTA, as integrator_gm_id_a
     - at least 13 /V
     -
     - 13.77
     -
     -
     - schematic
     - met
   * - ``q_loop_gain``
     - gm3 R1 at Q code 1, range A, F = 4, within 10 % of 0.5 (Q = 2)
     - 0.45 to 0.55
     - 0.4961
     - 0.5047
     - 0.5047
     -
     - extracted core
     - met
   * - ``supply_every_corner``
     - VDD current, range B, F = 7, Q code 7, at every corner; the IP is sold as drawing at most 9 uA
     - at most 9 uA
     - 6.114
     - 7.066
     - 8.725
     -
     - extracted core
     - met
   * - ``supply_tt_margin``
     - as supply_every_corner, with 10 % margin under 9 uA at tt
     - at most 8.1 uA
     -
     - 7.066
     -
     -
     - extracted core
     - met
   * - ``pd_current``
     - VDD current with PD = 1, less the IBIAS reference current that the host sinks
     - at most 50 nA
     - 0.5109
     - 2.158
     - 47.63
     -
     - extracted core
     - met
   * - ``output_offset``
     - worst DC of LP, BP, HP, BS and AP from VREF at range B, F = 7, Q code 7; the swing budget leaves 10 mV for offset beside a 100 mVpp signal
     - at most 10 mV
     - 3.218
     - 4.632
     - 8.549
     -
     - extracted core
     - met
   * - ``modes_range_b_settle``
     - LP back within 1 mV of its final DC after RANGE goes from A to B, 100 ns edge, no forced time step
     - at most 150 us
     - 38.64
     - 38.64
     - 63.83
     -
     - extracted core
     - met
   * - ``modes_range_a_settle``
     - LP back within 1 mV of its final DC after RANGE goes from B to A
     - at most 1200 us
     - 0
     - 0
     - 428.2
     -
     - extracted core
     - met
   * - ``modes_wake_settle``
     - LP back within 1 mV of its final DC after PD is released in range A
     - at most 1200 us
     - 50.69
     - 300.4
     - 607.8
     -
     - extracted core
     - met
   * - ``modes_fcode_settle``
     - LP back within 1 mV of its final DC after F steps from 4 to 7 in range A
     - at most 1200 us
     - 4.393
     - 4.393
     - 198.6
     -
     - extracted core
     - met
   * - ``modes_range_b_supply``
     - supply current at the end of the range-B window
     - at most 9 uA
     - 5.485
     - 6.231
     - 7.464
     -
     - extracted core
     - met
   * - ``modes_range_a_supply``
     - supply current at the end of the range-A window after the return from range B
     - at most 9 uA
     - 4.945
     - 5.626
     - 6.751
     -
     - extracted core
     - met
   * - ``modes_wake_supply``
     - supply current at the end of the window after PD is released
     - at most 9 uA
     - 4.945
     - 5.626
     - 6.751
     -
     - extracted core
     - met
   * - ``modes_fcode_supply``
     - supply current at the end of the window after the F step
     - at most 9 uA
     - 4.974
     - 5.658
     - 6.790
     -
     - extracted core
     - met
   * - ``startup_icgm_final``
     - constant-gm output copy (a quarter of the cell current) at the end of the PD start-up run; it is 11.6 nA at slow_cold, 17 nA at tt and 30 nA at fast_hot, and a cell left at its zero-current state or a runaway lands outside
     - 8 to 40 nA
     - 11.62
     - 17.15
     - 30.01
     -
     - extracted core
     - met
   * - ``startup_icgm_match``
     - final constant-gm current after the VDD ramp against that after the PD edge; both start paths must reach the same operating point
     - at most 2 %
     - 2.16e-05
     - 1.11e-04
     - 1.11e-04
     -
     - extracted core
     - met

Core alone
~~~~~~~~~~

From the signoff run signoff/moivo_core.toml of CI at revision e97c8f1.

.. list-table::
   :header-rows: 1
   :widths: 12 34 10 7 7 7 12 9 9

   * - row
     - condition
     - limit
     - least
     - tt
     - greatest
     - 3 sigma over mismatch
     - source
     - status
   * - ``core_lp_f0``
     - LP f0 of the core alone at range A, F = 4, Q code 1, fed from bench bias currents through 10 GOhm, within the f0_mid_a window
     - 3750 to 6250 Hz
     - 4477
     - 4926
     - 5016
     -
     - extracted layout
     - met
   * - ``r2_r1_ratio``
     - R2/R1 of the drawn resistor array, 4 within 2 %; Q rests on this ratio, and LVS does not compare resistor bodies
     - 3.92 to 4.08
     - 4.000
     - 4.000
     - 4.000
     - 3.973 to 4.035 (20 samples)
     - extracted layout
     - met
   * - ``c1_c2_ratio``
     - C1/C2 of the drawn capacitor array, 1 within 2 %, which moves Q by at most 1 %
     - 0.98 to 1.02
     - 1.001
     - 1.001
     - 1.001
     - 1.000 to 1.001 (20 samples)
     - extracted layout
     - met

Mismatch record
~~~~~~~~~~~~~~~

The mismatch record (mismatch.csv, last changed at revision fd7561e) holds f0, Q and the shape
error of each sample at both middle codes. Sigma is taken with n - 1:

========  =======  ======  =======  ================  =================
figure    samples  mean    sigma    mean and 3 sigma  limit
========  =======  ======  =======  ================  =================
f0_a_hz   100      4834    130.7    4442 to 5227      3750 to 6250 Hz
f0_b_hz   100      48629   1133     45230 to 52028    37500 to 62500 Hz
q_a       100      1.999   0.1065   1.679 to 2.318    1.5 to 2.7
q_b       100      1.999   0.1020   1.693 to 2.305    1.5 to 2.7
shape_db  100      0.3597  0.08242  0.1125 to 0.6069  at most 1 dB
========  =======  ======  =======  ================  =================

These rows hold at tt only:

- ``supply_b_top``: the specification states supply current at typical process, 1.2 V and 27 C.
- ``supply_a_top_stretch``: the specification states supply current at typical process, 1.2 V and 27 C.
- ``function_all_codes``: the sweep over every code is the long run; every corner holds the middle codes in the row function.
- ``integrator_gm_id_a``: the DAC units are set from the gm/Id of the pair at tt.
- ``integrator_gm_id_b``: the DAC units are set from the gm/Id of the pair at tt.
- ``supply_tt_margin``: the 10 % margin is held at the typical corner, where the specification states supply current.

Open rows
~~~~~~~~~

``integrator_phase`` (missed, open). signoff/pending gives this reason: best figure 0.60 deg at tt
(0.61 at slow_cold, 0.64 at fast_hot) on the extracted core, bench integ in the clean-clone CI run
of e97c8f1, 0.48 to 0.77 deg over the six crossings, against the project's 0.19 deg (the loss of a
gain of 300). Three designs of the integrator were recorded without meeting it (NMOS pair with loss
cancellers, mirror-pole trim, segmented PMOS pairs with split mirrors), and the analysis in the
design notes ("Integrator phase error stays over 0.19 deg") puts the limit at the NMOS mirror's
output conductance at Vds = VREF. The shape, Q and phase rows that this budget serves are met at
every corner and crossing.

Behavioural model
-----------------

The command bench model fits the Verilog-A model at each corner from block runs of the extracted
core, the DAC, the constant-gm cell and the pools, then runs the model's filter and the
transistors' through the same AC bench. The row model_f0 judges the worst f0 error of both middle
codes. The model's THD comes from the bench itself and the transistors' from the rows thd_a and
thd_b of the same run. The model's only nonlinearity is the tanh of each pair, so its THD reads
low, and the transistor figures are the ones to use.

==========================================  ======  =========  ========
figure                                      tt      slow_cold  fast_hot
==========================================  ======  =========  ========
LP f0 range A, model (Hz)                   4827    4379       4926
LP f0 range A, transistors (Hz)             4833    4385       4916
LP f0 range B, model (Hz)                   48670   44187      52474
LP f0 range B, transistors (Hz)             48753   44209      52545
f0 error, worst of both ranges (%)          0.1709  0.1473     0.2068
Q range A, model                            2.006   2.033      2.061
Q range A, transistors                      1.996   2.031      2.013
Q range B, model                            2.001   2.046      2.030
Q range B, transistors                      1.996   2.052      1.996
shape error, model (dB)                     0.2873  0.3024     0.3017
shape error, transistors (dB)               0.3098  0.3611     0.2518
largest magnitude difference, range A (dB)  0.3265  0.2918     0.7800
largest magnitude difference, range B (dB)  0.3108  0.1039     0.1567
LP THD range A, model (dBc)                 -58.78  -52.58     -57.25
LP THD range B, model (dBc)                 -60.02  -53.68     -65.72
LP THD range A, transistors (dBc)           -52.38  -48.24     -46.88
LP THD range B, transistors (dBc)           -52.88  -48.31     -48.92
==========================================  ======  =========  ========

Layout and area
---------------

.. figure:: moivo_layout.png

   moivo_cap, moivo_res, moivo_qbias, moivo_int and moivo_core, left to right.

The drawn core (moivo_core) is 357.6 um by 328.0 um, or 0.117 mm^2, from the bounding box of
moivo_core.gds, the same GDS that the run simulated.

The DAC, the constant-gm cell, the pools and the BS follower are not drawn yet. Their area is an
estimate from the devices in the circuits of ip/. Each transistor counts its fingers with one
contacted source or drain strip (0.38 um) each, and each MIM capacitor its plate. We scale that
device area by the factor that the drawn core shows: its bounding box less the capacitor and
resistor arrays (89901 um^2) over the device area of its transistors (3926 um^2), which gives 22.9.
The factor covers wells, rings, spacing and wiring.

====================  ==================  =====================
block (estimate)      device area (um^2)  estimated area (um^2)
====================  ==================  =====================
moivo_dac (xdac)      246.1               5635
moivo_cgm (xcgm)      277.0               6343
moivo_pool (xhp)      251.5               5759
moivo_pool (xap)      251.5               5759
moivo_follower (xbs)  138.9               3182
all outside the core  1165                26679
====================  ==================  =====================

The whole IP is then about 0.144 mm^2 (an estimate), of which 81.5 % is the drawn core.

Kit rules on the core
~~~~~~~~~~~~~~~~~~~~~

scripts/kit_rules.py measures two rules of the kit on the core's GDS that the sign-off DRC does not
cover in full. LU.b asks every N+ area outside a well to lie within the rule of a substrate tie,
and the metal rules ask for a wider space beside wide lines. A space of inf means that no line on
that layer is wide enough for the rule to apply.

======  =========================================  =======  ======
rule    least figure on moivo_core                 rule     result
======  =========================================  =======  ======
LU.b    10.821 um to the farthest of 180 N+ areas  20 um    met
M1.e    0.57 um                                    0.22 um  met
M1.f    inf                                        0.6 um   met
M2.e    1.65 um                                    0.24 um  met
M2.f    inf                                        0.6 um   met
M3.e    0.25 um                                    0.24 um  met
M3.f    inf                                        0.6 um   met
M4.e    inf                                        0.24 um  met
M4.f    inf                                        0.6 um   met
M5.e    0.98 um                                    0.24 um  met
M5.f    0.98 um                                    0.6 um   met
TM2.bR  inf                                        5 um     met
======  =========================================  =======  ======

Records of long runs
--------------------

Long sweeps run outside sign-off and leave records in doc/records/. The document Long records gives
each one's make target, the revision it ran on and its netlist, which is the extracted core with
the rest on the schematic, except the model rows of THD against amplitude. A record that is missing
was not run, and the datasheet gives none of its figures. The last column is the commit that last
changed the CSV file.

===================  =========  =======================  ============
record               status     corners                  committed at
===================  =========  =======================  ============
sweeps.csv           384 rows   tt, slow_cold, fast_hot  fd7561e
noise.csv            1506 rows  tt, slow_cold, fast_hot  fd7561e
noise_top.csv        6 rows     tt, slow_cold, fast_hot  fd7561e
group_delay.csv      2406 rows  tt, slow_cold, fast_hot  fd7561e
supply_codes.csv     32 rows    tt                       fd7561e
supply_codes_op.csv  32 rows    tt                       fd7561e
mismatch.csv         100 rows   tt                       fd7561e
thd_amplitude.csv    176 rows   tt, slow_cold, fast_hot  9a048f6
===================  =========  =======================  ============
