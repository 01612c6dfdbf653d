.. Written by doc/datasheet.py from a signoff run. Edit the generator, not this file.

Moivo
=====

Moivo is a gm-C universal biquad for IHP SG13G2 on sg13_lv devices that draws a few microamperes.
From one input VIN it gives lowpass (LP), bandpass (BP), highpass (HP), bandstop (BS) and allpass
(AP) outputs at once. A 3-bit code F sets f0 in one of two ranges, about 1 to 8 kHz (range A) and
10 to 80 kHz (range B), and a 3-bit code Q sets Q from 4 down to 0.5. f0 follows the bias of two
integrator OTAs, which the host's PTAT reference current on IBIAS sets, and Q rests on the ratio
R2/R1 of two matched rhigh resistors.

The figures of the whole filter come from the signoff run signoff/moivo.toml of CI whose circuits
and benches match revision fe00d46, and those of the drawn core alone from signoff/moivo_core.toml
in the same run. Where a figure comes from another run, such as a record of a long sweep, it names
that run. In every bench of the whole filter the core (integrator segments, Q OTA, canceller on X,
range references, C1, C2, R1 and R2) is simulated from its extracted layout, while the DAC, the
constant-gm cell, the pools and the power-down hold are on the schematic. The sign-off tool labels
every row of that configuration "schematic", because the configuration is of kind models, so this
datasheet gives the source of each figure from the cells that each bench actually ran:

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
     - DC within 30 mV of VREF, where the responses hold. Every output follows the DC within 5 mV from 79.7 mV below to 144 mV above VREF (see Host interface). Rated input 10.0 mVpp at f0 and Q code 1 for LP, BP and HP, less for AP, more away from f0 (see Input range and output swing). The THD rows drive 100 mVpp at f0/4. LP THD reaches -40 dBc at 208.7 mVpp in range A and 214.0 mVpp in range B at F = 7 and tt (THD record, transistors). The source sees R1 (about 250.1 kOhm) at f0 and more on either side (see Input impedance).
   * - VREF
     - in
     - mid-supply reference from the host
     - Half of VDD (0.6 V, 0.54 V, 0.66 V at the corners). The benches drive it through 1 kOhm, and through 100 kOhm the responses hold (see Host interface).
   * - IBIAS
     - in
     - PTAT reference current, sunk by the host
     - 100.0 nA at 27 C, 90.95 nA at 0 C, 114.3 nA at 70 C. The pin sits at 0.543 V or more up to 120 % of IBIAS, which the host's sink must allow.
   * - RANGE
     - in
     - 0 selects range A, 1 range B
     - CMOS levels. The thresholds lie between 46.9 % and 49.8 % of VDD and the pin capacitance is at most 25.2 fF. The benches drive them through 1 kOhm.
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
     - 2 pF in every bench, part of the integrating capacitance (see Pin load). Resistive load at least 1000 MOhm to VREF. DC from VREF at most 10 mV at range B, F = 7, while range A at F = 4 reads up to 18.5 mV (row output_offset_range_a).
   * - HP, BS, AP
     - out
     - pool and follower outputs
     - 2 pF in every bench, and the pool bandwidth row holds 2.2 pF. Resistive load at least 10.0 MOhm to VREF. DC from VREF at most 10 mV at range B, F = 7, while range A at F = 4 reads up to 18.5 mV (row output_offset_range_a).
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
0  1000                  969.9               10000                 9793
1  2000                  1938                20000                 19553
2  3000                  2905                30000                 29296
3  4000                  3869                40000                 38999
4  5000                  4831                50000                 48705
5  6000                  5791                60000                 58356
6  7000                  6750                70000                 68013
7  8000                  7707                80000                 77611
=  ====================  ==================  ====================  ==================

======  =========  ==============  ============  ================  ================
Q code  nominal Q  nominal gm3 R1  gm3 R1 at tt  Q at tt, range A  Q at tt, range B
======  =========  ==============  ============  ================  ================
0       4.000      0.2500          0.2674        3.800             3.827
1       2.000      0.5000          0.5035        2.000             2.000
2       1.333      0.7500          0.7213        1.391             1.388
3       1.000      1.000           0.9249        1.082             1.079
4       0.8000     1.250           1.117         0.8942            0.8912
5       0.6667     1.500           1.299         0.7674            0.7648
6       0.5714     1.750           1.473         0.6757            0.6734
7       0.5000     2.000           1.640         0.6061            0.6041
======  =========  ==============  ============  ================  ================

gm3 R1 comes from bench gm3r1 (range A, F = 4). Q is read from the LP response, so it also carries
the small phase errors of the integrators. At tt Q departs from nominal by -5.0 % to 21 %. gm3 R1
falls short of (Qc + 1)/4 at the upper Q codes, so Q reads high there.

.. figure:: datasheet_f0_codes.png

   LP f0 against the F code at Q code 1, at each corner. From bench codes of the run (extracted core).

.. figure:: datasheet_q_codes.png

   Q against the Q code at F = 4, at each corner. From bench codes of the run (extracted core).

The sweep record (sweeps.csv, last changed at revision fb201c1) gives, over the codes it holds:

=========  =====  =====  =====  ==============  ================  ====================
corner     range  codes  span   Q at Q code 1   worst shape (dB)  worst AP phase (deg)
=========  =====  =====  =====  ==============  ================  ====================
tt         A      64     7.946  1.950 to 2.036  1.137             0.5846
slow_cold  A      63     7.948  1.986 to 2.066  0.8710            0.5221
fast_hot   A      64     8.034  1.962 to 2.046  1.396             0.7664
tt         B      64     7.925  1.930 to 2.056  2.724             5.766
slow_cold  B      64     7.931  1.972 to 2.113  3.339             5.894
fast_hot   B      64     7.884  1.923 to 2.060  2.290             5.211
=========  =====  =====  =====  ==============  ================  ====================

The record could not measure 1 point, left out above: slow_cold, range A, F = 6, Q code 0.

Responses
---------

The five outputs follow the ideal biquad with the measured f0 and Q. Every response is taken from
the VIN pin, with a 10 kOhm source and 2 pF on every output. The plot is bench ac at tt (extracted
core), at F = 4 and Q code 1 in both ranges.

.. figure:: datasheet_responses.png

   Magnitude of the five outputs and phase of AP, range A and B, at tt.

The shape error is the worst difference in dB between an output and the ideal response, from f0/10
to 4 f0, floored at -20 dB of the passband. Each case is swept at 50 points a decade and again at
500 points a decade around f0, where the error peaks; the error is read on 1000 points a decade and
each peak is then refined between them:

======  ===========  =====================  ===========  =====================
output  range A, tt  range A, worst corner  range B, tt  range B, worst corner
======  ===========  =====================  ===========  =====================
LP      0.09500      0.1157                 0.2327       0.2680
BP      0.1017       0.1963                 0.3097       0.3097
HP      0.1017       0.2484                 0.1743       0.2087
BS      0.2682       0.2682                 0.4758       0.5878
AP      0.1120       0.2313                 0.2988       0.3610
======  ===========  =====================  ===========  =====================

Allpass
~~~~~~~

The AP pool forms 2 X - VIN. Its magnitude stays flat, within 0.11 dB and 0.30 dB of the ideal in
range A and B at tt, and its phase falls from 0 to -360 deg, through -180 deg at f0. At tt the
phase at f0 lies 0.085 deg and 3.1 deg from 180 deg in range A and B. The row
allpass_highpass_phase judges it together with HP at every corner. Group delay, from the AP phase
of bench ac at tt, is 33.2 us at 10.00 Hz and 264 us at f0 in range A and 3.55 us at 100.0 Hz and
26.2 us at f0 in range B. It peaks near f0 and, for a given Q, scales with 1/f0.

.. figure:: datasheet_group_delay.png

   AP group delay from the group delay record (group_delay.csv, last changed at revision fd7561e).

Input impedance and source resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

VIN reaches X through R1, and the Q OTA sinks gm3 BP from X, so the input current is gm3 BP and the
source sees R1/(gm3 R1 BP/VIN). At f0 BP/VIN equals Q = 1/(gm3 R1), so the input impedance is R1
there. Away from f0 BP falls and the impedance rises, as 1/f below f0 and as f above it. At DC no
current flows, since X then sits at VIN.

The table takes BP from bench ac at tt, R1 = 250.1 kOhm from bench passives (extracted layout) and
gm3 R1 = 0.5035 from bench gm3r1 at tt (range A, used for both ranges).

=========  ==============  ==============
frequency  range A (kOhm)  range B (kOhm)
=========  ==============  ==============
0.1 f0     4907            4866
0.5 f0     784.8           781.3
1 f0       247.3           245.3
2 f0       777.2           760.3
4 f0       1862            1828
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
a buffer's gate or a load no heavier than the one in Host interface.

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

Input range and output swing
----------------------------

LP and BP are the integrator nodes, and each integrator's input swings with them: BP itself for the
second integrator, X - LP for the first. A simple OTA in weak inversion is linear only over a few
tens of mV at its input, so the input that the filter takes is set by those nodes, not by the
supply. At f0 both LP and BP are Q times the input, so the input range is least at f0 and falls as
Q rises. We rate the input as the amplitude at VIN at which THD of LP or BP reaches -40 dBc.

The rated input at f0 is 10.0 mVpp at Q code 1 (range A, F = 4), driven through the benches' 10
kOhm, which leaves 9.45 to 9.71 mVpp at the VIN pin. Bench rated_a drives it at the measured f0 at
every corner, and the rows rated_bp_thd and rated_lp_thd hold BP and LP THD there at at most -40
dBc (met, extracted core). Every output of the same run is given below. Amplitudes are the
fundamental's peak.

=======================  =====  =========  ========
at the rated input, f0   tt     slow_cold  fast_hot
=======================  =====  =========  ========
LP THD (dBc)             -57.0  -57.3      -46.2
LP amplitude (mV)        9.65   9.92       9.53
BP THD (dBc)             -57.1  -57.0      -42.0
BP amplitude (mV)        9.70   9.96       9.39
HP THD (dBc)             -59.8  -54.2      -45.9
HP amplitude (mV)        9.66   9.94       9.48
AP THD (dBc)             -45.5  -46.6      -35.6
AP amplitude (mV)        4.82   4.85       4.61
BS notch below VIN (dB)  33.9   32.0       36.0
=======================  =====  =========  ========

AP is rated apart. At f0 the harmonics of BP reach X through gm3 R1 and AP doubles them, while AP's
fundamental is only the input, so AP THD sits about 6 dB over BP's where the integrators dominate.
The design notes (Allpass distortion at f0) give 6 mVpp as AP's rated input at f0, from a run of
bench rated_a at fast_hot outside sign-off, and record that range B and F = 7 hold the rating of LP
and BP.

Away from f0 the rated input rises. The rated-input record (rated_inputs.csv, last changed at
revision 6b59b34) drives VIN at two amplitudes at each point, sized from the ideal biquad so that
the larger integrator input peaks at 8 mV and 64 mV (at most 200 and 500 mVpp), and takes the -40
dBc input by interpolation on a log scale. Where both amplitudes fall on one side of -40 dBc, the
curve is extended with its own slope (one to two dB per dB), and the plot marks the point with an
open circle. Where THD does not rise with the input there, the point is the larger input (a
triangle up, the rated input is at least that) or the smaller one (a triangle down, at most that).
The table gives the least rated input of LP and BP for each Q code over the frequencies and
corners, where it falls, and the largest output amplitude at the rated input. Note that the output
swing is largest well below f0 for LP and near f0 for BP.

======  =====  ===============  ==============  ===============  ===============  ==============  ===============
Q code  Q      LP least (mVpp)  at              LP swing (mVpp)  BP least (mVpp)  at              BP swing (mVpp)
======  =====  ===============  ==============  ===============  ===============  ==============  ===============
0       4.00   10.4             1 f0, fast_hot  330              6.59             1 f0, fast_hot  212
1       2.00   19.2             1 f0, fast_hot  309              11.8             1 f0, fast_hot  198
7       0.500  61.1             3 f0, fast_hot  256              32.3             3 f0, fast_hot  132
======  =====  ===============  ==============  ===============  ===============  ==============  ===============

.. figure:: datasheet_rated.png

   Input at which LP (left) and BP (right) THD reach -40 dBc, range A, F = 4, against frequency, at Q codes 0 (dotted), 1 (solid) and 7 (dashed) (rated_inputs.csv, last changed at revision 6b59b34).

HP, BS and AP are formed from X, LP and VIN, so their distortion follows that of the integrators.
They were judged only at f0 at the rated input (bench rated_a above).

Host interface
--------------

These figures tell the host what the filter needs from it. They come from benches host_dc
(operating points and DC sweeps) and host_ac (AC runs) of the same run, at range A, F = 4 and Q
code 1, and also range B where the AC figures are the worse of the two ranges. Each bench changes
one condition at a time from the fixture of every bench. Shifts are taken against the same bench's
run at the fixture's own conditions, and the row column names the row that holds a bound.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - figure
     - tt
     - slow_cold
     - fast_hot
     - row
   * - VIN DC below VREF, outputs within 5 mV (mV)
     - 137
     - 174
     - 79.7
     - none
   * - VIN DC above VREF, outputs within 5 mV (mV)
     - 193
     - 202
     - 144
     - none
   * - f0 shift, VIN DC at VREF -+ 30.0 mV (%)
     - 0.0549 / 0.0490
     - 0.0304 / 0.0440
     - 0.144 / 0.0930
     - none
   * - Q shift, VIN DC at VREF -+ 30.0 mV (%)
     - 0.270 / 0.407
     - 0.283 / 0.600
     - 1.88 / 0.155
     - none
   * - f0 shift, VREF through 100 kOhm (%)
     - 0.335
     - 0.303
     - 0.428
     - none
   * - Q shift, VREF through 100 kOhm (%)
     - 1.43
     - 1.29
     - 1.60
     - vref_source_q (at most 5 %)
   * - shape error, VREF through 100 kOhm (dB)
     - 0.654
     - 0.777
     - 0.495
     - vref_source_shape (at most 1 dB)
   * - IBIAS pin at 80 / 100 / 120 % of IBIAS (V)
     - 0.749 / 0.732 / 0.716
     - 0.573 / 0.557 / 0.543
     - 0.936 / 0.916 / 0.898
     - ibias_pin (at least 0.5 V)
   * - f0 sensitivity to IBIAS, d ln f0 / d ln IBIAS
     - 0.869
     - 0.871
     - 0.941
     - ibias_sensitivity (0.8 to 1.1)
   * - f0 shift, IBIAS at 80 % (%)
     - -17.8
     - -17.8
     - -19.3
     - none
   * - f0 shift, IBIAS a flat 100 nA in place of PTAT (%)
     - -3.39e-04
     - 8.55
     - -11.9
     - none
   * - Q shift, IBIAS at 80 % / 120 % / flat (%)
     - -0.106 / 0.0923 / -1.58e-04
     - -0.113 / 0.0982 / 0.0504
     - 0.531 / -0.214 / 0.275
     - none
   * - code-pin threshold, least / greatest (% of VDD)
     - 48.2 / 48.2
     - 49.8 / 49.8
     - 46.9 / 46.9
     - code_threshold_low (at least 30 %), code_threshold_high (at most 70 %)
   * - code-pin capacitance, greatest (fF)
     - 24.8
     - 24.2
     - 25.2
     - code_cin (at most 50 fF)
   * - worst output DC from VREF at VIN = VREF, range A / B (mV)
     - 3.94 / 4.63
     - 1.95 / 2.14
     - 18.5 / 8.55
     - none
   * - f0 shift, loads 1000 MOhm on LP, BP and 10.0 MOhm on HP, BS, AP (%)
     - 0.0652
     - 0.0662
     - 0.0693
     - none
   * - Q shift, the same loads (%)
     - 0.922
     - 0.962
     - 0.985
     - load_q (at most 5 %)
   * - shape error, the same loads (dB)
     - 0.442
     - 0.539
     - 0.475
     - load_shape (at most 1 dB)

The code pins drive the gates of the DAC's input inverters and the power-down inverters of the
constant-gm cell and the pools. The thresholds are those of the DAC's inverters, and the rows hold
them between 30 % and 70 % of VDD, so a level under 30 % of VDD reads as 0 and one over 70 % as 1.
IBIAS sits on the DAC's PMOS diode, so the pin voltage is VDD less its Vsg, and the host's sink
must work down to the least value of the table. A flat bias in place of a PTAT one moves f0 with
the ratio of the two currents, up at 0 C and down at 70 C, while Q stays on R2/R1. A resistive load
of an integrator node adds loss and lowers Q, and a pool output loses gain into a load, so loads
should be at least those of the table, tied to VREF.

Supply rejection is taken from VDD to each output with VIN and VREF held by their own sources, in
dB, as the worse of range A and range B. A host whose VREF follows VDD/2 adds that share to the
outputs as well.

======================  ===========  ===========  ===========
PSRR, range A / B (dB)  tt           slow_cold    fast_hot
======================  ===========  ===========  ===========
LP at 100 Hz            39.9 / 39.9  40.2 / 40.2  37.9 / 39.1
LP at f0                30.8 / 28.7  31.1 / 28.5  23.9 / 28.5
LP at 10 f0             39.6 / 41.1  40.2 / 41.8  38.8 / 40.3
BP at 100 Hz            87.1 / 90.6  86.2 / 105   62.2 / 89.4
BP at f0                33.9 / 31.0  34.1 / 30.7  26.4 / 31.0
BP at 10 f0             38.5 / 36.8  39.0 / 36.9  37.1 / 36.7
HP at 100 Hz            43.0 / 43.0  41.3 / 41.4  46.0 / 43.9
HP at f0                36.4 / 33.1  37.9 / 33.4  25.8 / 32.8
HP at 10 f0             45.5 / 27.9  43.6 / 26.5  42.2 / 30.0
======================  ===========  ===========  ===========

Supply current
--------------

At range B, F = 7 and Q code 7, the codes that draw most, VDD current is 7.062 uA at tt and 8.722
uA at worst (row supply_every_corner, at most 9 uA). Range A at F = 7 draws 6.157 uA at tt against
a stretch goal of 2 uA, because the pools run at one bias in both ranges. In the power-down steady
state (PD = 1) the host supplies 5.312 nA at tt and 107.6 nA at worst on VDD, VREF and VIN
together, besides the IBIAS current that it sinks (row pd_current, at most 50 nA).

.. figure:: datasheet_supply.png

   VDD current against the codes (supply_codes_op.csv, last changed at revision fd7561e).

Dynamic range and figure of merit
---------------------------------

The figure of merit is the power over 2 f0 times the dynamic range, at the top code (F = 7, Q code
1) of each range at tt. Power is VDD times the supply current, and f0 is the measured LP f0 at F =
7. The dynamic range is the rms of the largest input over the integrated LP noise from the record
of noise at the top codes. We give it for two inputs. The -40 dBc input at f0/4 is the largest
input at which LP THD stays at -40 dBc at f0/4, from the THD against amplitude record (transistors,
F = 7). The rated input at f0 is the input of Input range and output swing, at which LP and BP THD
stay at -40 dBc at f0 at every corner (bench rated_a, range A, F = 4, Q code 1). It is taken for
both ranges and for F = 7, which the design notes (Rated input at f0 set by the range-A offsets at
fast_hot) show to hold. The rated input is the one that holds at every frequency, and it gives the
lower dynamic range.

=====  =====================  =======  ==========  ============  =============  =======  ========
range  input                  f0 (Hz)  power (uW)  input (mVpp)  LP noise (uV)  DR (dB)  FOM (fJ)
=====  =====================  =======  ==========  ============  =============  =======  ========
A      -40 dBc input at f0/4  7707     6.790       208.7         97.04          57.6     579.4
B      -40 dBc input at f0/4  77611    7.876       214.0         111.7          56.6     74.93
A      rated input at f0      7707     6.790       9.445         97.04          30.7     12800
B      rated input at f0      77611    7.876       9.445         111.7          29.5     1698
=====  =====================  =======  ==========  ============  =============  =======  ========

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

From the signoff run signoff/moivo.toml of CI whose circuits and benches match revision fe00d46.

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
     - 4383
     - 4831
     - 4916
     - 4435 to 5219 (20 samples)
     - extracted core
     - met
   * - ``f0_mid_b``
     - LP f0 at range B, F = 4, Q code 1, within 25 % of 50 kHz
     - 37500 to 62500 Hz
     - 44193
     - 48705
     - 52477
     - 44612 to 52223 (20 samples)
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
     - 0.3127
     - 0.3942
     - 0.4004
     -
     - extracted core
     - met
   * - ``f0_vs_q_b``
     - largest move of f0 over all Q codes, from its value at Q code 1, range B, F = 4
     - at most 5 %
     - 0.4459
     - 0.4703
     - 0.5546
     -
     - extracted core
     - met
   * - ``q_nom_a``
     - Q at Q code 1 (nominal 2), range A, F = 4, untrimmed
     - 1.5 to 2.7
     - 2.000
     - 2.000
     - 2.032
     - 1.561 to 2.439 (20 samples)
     - extracted core
     - met
   * - ``q_nom_b``
     - Q at Q code 1 (nominal 2), range B, F = 4, untrimmed
     - 1.5 to 2.7
     - 2.000
     - 2.000
     - 2.053
     - 1.564 to 2.430 (20 samples)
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
     - -52.36
     - -52.36
     - -46.87
     - -54.75 to -49.52 (10 samples)
     - extracted core
     - met
   * - ``thd_b``
     - LP THD, 100 mVpp input at f0/4, range B, F = 4, Q code 1
     - at most -30 dBc
     - -52.85
     - -52.85
     - -48.30
     -
     - extracted core
     - met
   * - ``thd_a_stretch``
     - stretch goal for thd_a
     - at most -40 dBc
     - -52.36
     - -52.36
     - -46.87
     -
     - extracted core
     - stretch, met
   * - ``thd_b_stretch``
     - stretch goal for thd_b
     - at most -40 dBc
     - -52.85
     - -52.85
     - -48.30
     -
     - extracted core
     - stretch, met
   * - ``supply_b_top``
     - VDD current, range B, F = 7
     - at most 9 uA
     -
     - 7.062
     -
     -
     - extracted core
     - met
   * - ``supply_a_top_stretch``
     - VDD current, range A, F = 7
     - at most 2 uA
     -
     - 6.157
     -
     -
     - extracted core
     - stretch, missed
   * - ``function``
     - worst error of LP, BP, HP, BS and AP magnitudes (from the VIN pin, floored at -20 dB of the passband) against the ideal biquad with the measured f0 and Q, f0/10 to 4 f0, both middle codes, Q code 1
     - at most 1 dB
     - 0.2517
     - 0.4758
     - 0.5878
     - 0.3547 to 0.6248 (20 samples)
     - extracted core
     - met
   * - ``function_all_codes``
     - as function, at every F in both ranges and every Q code at both middle codes
     - at most 1 dB
     -
     - 1.065
     -
     - 0.8360 to 1.204 (10 samples)
     - extracted core
     - missed, open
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
     - 1.290
     - 1.302
     - 4.456
     -
     - extracted core
     - met
   * - ``startup_ramp``
     - from VDD reaching 90 % in a 10 us ramp, PD low, to the constant-gm current within 5 % of final
     - at most 100 us
     - 0
     - 1.560
     - 2.359
     -
     - extracted core
     - met
   * - ``model_f0``
     - Verilog-A model LP f0 against the transistors, worst of both middle codes
     - at most 5 %
     - 0.1042
     - 0.1282
     - 0.2445
     -
     - model
     - met
   * - ``function_every_code``
     - as function_all_codes, at every corner
     - at most 1 dB
     - 0.8126
     - 1.065
     - 1.336
     -
     - extracted core
     - missed, open
   * - ``function_b_f7``
     - as function at range B, F = 7, Q code 1, where the BS notch lies furthest above the LP f0, on the sweep of 500 points a decade near f0
     - at most 1 dB
     - 0.6204
     - 0.9653
     - 1.258
     -
     - extracted core
     - missed, open
   * - ``function_b_q0``
     - as function at range B, F = 4, Q code 0 (Q = 4), on the sweep of 500 points a decade near f0
     - at most 1 dB
     - 0.7099
     - 1.065
     - 1.336
     -
     - extracted core
     - missed, open
   * - ``q_every_code_min``
     - least Q at Q code 1 over every F code in both ranges
     - at least 1.5
     - 1.923
     - 1.930
     - 1.972
     -
     - extracted core
     - met
   * - ``q_every_code_max``
     - greatest Q at Q code 1 over every F code in both ranges
     - at most 2.7
     - 2.056
     - 2.056
     - 2.113
     -
     - extracted core
     - met
   * - ``dac_off_leak``
     - idle range-B reference current, and the move of the range-A reference from F = 0 to F = 7, at range A, under a sixth of the 5 nA range-A unit
     - at most 0.8 nA
     - 1.15e-04
     - 0.001719
     - 0.06192
     -
     - schematic
     - met
   * - ``pool_bandwidth``
     - closed-loop pole of every pool output over 1.04 MHz (13 times the 80 kHz top of range B) with 2.2 pF, at the one pool bias of both ranges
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
     - 3.102
     - 3.102
     -
     - extracted core
     - met
   * - ``integrator_phase``
     - worst phase error of either integrator at its unity-gain frequency, both ranges, F = 4, cancellers in place; 0.19 deg is the loss of a gain of 300
     - at most 0.19 deg
     - 0.5970
     - 0.5970
     - 0.6348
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
     - 0.4957
     - 0.5035
     - 0.5035
     -
     - extracted core
     - met
   * - ``supply_every_corner``
     - VDD current, range B, F = 7, Q code 7, at every corner; the IP is sold as drawing at most 9 uA
     - at most 9 uA
     - 6.113
     - 7.062
     - 8.722
     -
     - extracted core
     - met
   * - ``supply_tt_margin``
     - as supply_every_corner, with 10 % margin under 9 uA at tt
     - at most 8.1 uA
     -
     - 7.062
     -
     -
     - extracted core
     - met
   * - ``pd_current``
     - current that the host supplies on VDD, VREF and VIN in the power-down steady state (the operating point with PD = 1), less the IBIAS reference current that it sinks
     - at most 50 nA
     - 0.7084
     - 5.312
     - 107.6
     -
     - extracted core
     - missed, open
   * - ``output_offset``
     - worst DC of LP, BP, HP, BS and AP from VREF at range B, F = 7, Q code 7; the swing budget leaves 10 mV for offset beside a 100 mVpp signal
     - at most 10 mV
     - 3.217
     - 4.633
     - 8.552
     - -0.2895 to 44.63 (10 samples)
     - extracted core
     - met; over mismatch missed, open
   * - ``modes_range_b_settle``
     - LP back within 1 mV of its final DC after RANGE goes from A to B at F = 3, Q code 1, 100 ns edge, no forced time step
     - at most 150 us
     - 35.55
     - 35.55
     - 66.04
     -
     - extracted core
     - met
   * - ``modes_range_a_first_settle``
     - LP back within 1 mV of its final DC after RANGE goes from B to A at F = 3, Q code 1, leaving the range-B steady state (operating point)
     - at most 1200 us
     - 0
     - 0
     - 503.9
     -
     - extracted core
     - met
   * - ``modes_range_a_first_pools``
     - as modes_range_a_first_settle for the worst of HP, BS and AP
     - at most 1200 us
     - 40.46
     - 40.46
     - 497.9
     -
     - extracted core
     - met
   * - ``modes_range_b_pools``
     - worst of HP, BS and AP back within 1 mV of its final DC after RANGE goes from A to B at F = 3, Q code 1, which also moves the pool bias
     - at most 150 us
     - 41.55
     - 41.55
     - 65.04
     -
     - extracted core
     - met
   * - ``modes_range_a_pools``
     - as modes_range_b_pools after RANGE goes from B to A at F = 3, Q code 1
     - at most 1200 us
     - 38.40
     - 38.40
     - 497.9
     -
     - extracted core
     - met
   * - ``modes_range_a_settle``
     - LP back within 1 mV of its final DC after RANGE goes from B to A at F = 3, Q code 1
     - at most 1200 us
     - 0
     - 0
     - 502.9
     -
     - extracted core
     - met
   * - ``modes_wake_settle``
     - LP back within 1 mV of its final DC after PD is released from the power-down steady state, range A, F = 4, Q code 1
     - at most 630 us
     - 216.0
     - 273.9
     - 433.8
     -
     - extracted core
     - met
   * - ``modes_wake_a_f0_q0``
     - as modes_wake_settle at range A, F = 0, Q code 0 (Q = 4, 1.27 ms envelope time constant)
     - at most 5370 us
     - 1235
     - 2141
     - 3189
     -
     - extracted core
     - met
   * - ``modes_wake_a_f0_q1``
     - as modes_wake_settle at range A, F = 0, Q code 1 (Q = 2, 637 us)
     - at most 2740 us
     - 689.9
     - 1112
     - 1723
     -
     - extracted core
     - met
   * - ``modes_wake_a_f0_q7``
     - as modes_wake_settle at range A, F = 0, Q code 7 (Q = 0.5, 159 us)
     - at most 760 us
     - 443.9
     - 443.9
     - 527.5
     -
     - extracted core
     - met
   * - ``modes_wake_b_f0``
     - as modes_wake_settle at range B, F = 0, Q code 1 (Q = 2, 64 us)
     - at most 365 us
     - 82.75
     - 125.8
     - 125.8
     -
     - extracted core
     - met
   * - ``modes_fcode_settle``
     - LP back within 1 mV of its final DC after F steps from 3 to 4 in range A, which turns every F bit over
     - at most 1200 us
     - 64.14
     - 64.14
     - 197.3
     -
     - extracted core
     - met
   * - ``modes_range_b_supply``
     - supply current at the end of the range-B window, after RANGE goes from A to B at F = 3, Q code 1
     - at most 9 uA
     - 5.384
     - 6.116
     - 7.332
     -
     - extracted core
     - met
   * - ``modes_range_a_supply``
     - supply current at the end of the range-A window, after RANGE goes from B to A at F = 3, Q code 1
     - at most 9 uA
     - 4.935
     - 5.615
     - 6.742
     -
     - extracted core
     - met
   * - ``modes_wake_supply``
     - supply current at the end of the window after PD is released
     - at most 9 uA
     - 4.945
     - 5.625
     - 6.752
     -
     - extracted core
     - met
   * - ``modes_fcode_supply``
     - supply current at the end of the window after the F step
     - at most 9 uA
     - 4.945
     - 5.625
     - 6.752
     -
     - extracted core
     - met
   * - ``modes_qcode_up_settle``
     - LP back within 1 mV of its final DC after the Q code steps from 0 to 7 at range A, F = 0 (Q = 0.5, 159 us envelope time constant)
     - at most 760 us
     - 0
     - 0
     - 439.1
     -
     - extracted core
     - met
   * - ``modes_qcode_down_settle``
     - as modes_qcode_up_settle after the Q code steps back from 7 to 0 (Q = 4, 1.27 ms)
     - at most 5370 us
     - 0.1625
     - 0.1625
     - 2131
     -
     - extracted core
     - met
   * - ``modes_qcode_up_supply``
     - supply current at the end of the window after the Q code steps from 0 to 7
     - at most 9 uA
     - 5.235
     - 6.082
     - 7.547
     -
     - extracted core
     - met
   * - ``modes_qcode_down_supply``
     - supply current at the end of the window after the Q code steps from 7 to 0
     - at most 9 uA
     - 4.850
     - 5.496
     - 6.557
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
     - 2.25e-06
     - 2.11e-05
     - 1.37e-04
     -
     - extracted core
     - met
   * - ``noise_lp_f0``
     - LP output noise from .noise, 10 Hz to 1 MHz, range A, F = 0, Q code 1; the base segment's pair flicker dominates there
     - at most 150 uV
     - 166.4
     - 170.9
     - 182.8
     -
     - extracted core
     - missed, open
   * - ``q_code_table_a``
     - worst error of Q against 4/(Qc + 1) over every Q code, range A, F = 4
     - at most 10 %
     - 17.76
     - 21.22
     - 31.86
     -
     - extracted core
     - missed, open
   * - ``q_code_table_b``
     - as q_code_table_a, range B
     - at most 10 %
     - 18.03
     - 20.83
     - 29.67
     -
     - extracted core
     - missed, open
   * - ``rated_bp_thd``
     - BP THD with the rated input of Q code 1 (10 mVpp) at f0, range A, F = 4
     - at most -40 dBc
     - -57.05
     - -57.05
     - -42.04
     -
     - extracted core
     - met
   * - ``rated_lp_thd``
     - as rated_bp_thd, LP
     - at most -40 dBc
     - -57.33
     - -56.95
     - -46.23
     -
     - extracted core
     - met
   * - ``vin_dc_range``
     - VIN DC on either side of VREF over which every output stays within 5 mV of its ideal DC, the narrower range of A and B, F = 4, Q code 1
     - at least 50 mV
     - 79.70
     - 137.0
     - 174.0
     -
     - extracted core
     - met
   * - ``vin_dc_q``
     - Q move with VIN DC at VREF - 30 mV and VREF + 30 mV, worse of both ranges
     - at most 5 %
     - 0.4070
     - 0.4070
     - 1.884
     -
     - extracted core
     - met
   * - ``vin_dc_shape``
     - shape error with VIN DC at VREF - 30 mV and VREF + 30 mV, worse of both ranges
     - at most 1 dB
     - 0.4865
     - 0.4865
     - 0.6306
     -
     - extracted core
     - met
   * - ``vref_source_q``
     - Q move with VREF driven through 100 kOhm in place of 1 kOhm, worse of both ranges
     - at most 5 %
     - 1.293
     - 1.426
     - 1.598
     -
     - extracted core
     - met
   * - ``vref_source_shape``
     - shape error with VREF driven through 100 kOhm, worse of both ranges
     - at most 1 dB
     - 0.4949
     - 0.6543
     - 0.7774
     -
     - extracted core
     - met
   * - ``load_q``
     - Q move with 1 GOhm from LP and BP and 10 MOhm from HP, BS and AP to VREF, worse of both ranges
     - at most 5 %
     - 0.9219
     - 0.9219
     - 0.9853
     -
     - extracted core
     - met
   * - ``load_shape``
     - shape error with the loads of load_q, worse of both ranges
     - at most 1 dB
     - 0.4422
     - 0.4422
     - 0.5391
     -
     - extracted core
     - met
   * - ``psrr_100hz``
     - least rejection from VDD to LP, BP and HP at 100 Hz, both ranges, F = 4, Q code 1
     - at least 30 dB
     - 37.94
     - 39.90
     - 40.18
     -
     - extracted core
     - met
   * - ``psrr_f0``
     - as psrr_100hz, at f0
     - at least 20 dB
     - 23.91
     - 28.66
     - 28.66
     -
     - extracted core
     - met
   * - ``psrr_10f0``
     - as psrr_100hz, at 10 f0
     - at least 20 dB
     - 26.54
     - 27.90
     - 29.96
     -
     - extracted core
     - met
   * - ``ibias_pin``
     - IBIAS pin voltage with 120 % of the reference current, the headroom that the host's sink gets
     - at least 0.5 V
     - 0.5432
     - 0.7162
     - 0.8983
     -
     - extracted core
     - met
   * - ``ibias_sensitivity``
     - d ln f0 / d ln IBIAS from IBIAS at 80 % and 120 %, range A, F = 4
     - 0.8 to 1.1
     - 0.8695
     - 0.8695
     - 0.9413
     -
     - extracted core
     - met
   * - ``ibias_q``
     - Q move with IBIAS at 80 %, 120 % or a flat 100 nA, range A, F = 4
     - at most 2 %
     - 0.1065
     - 0.1065
     - 0.5307
     -
     - extracted core
     - met
   * - ``code_threshold_low``
     - least switching threshold of the eight code pins, in % of VDD
     - at least 30 %
     - 46.95
     - 48.23
     - 49.80
     -
     - extracted core
     - met
   * - ``code_threshold_high``
     - greatest switching threshold of the eight code pins, in % of VDD
     - at most 70 %
     - 46.95
     - 48.23
     - 49.80
     -
     - extracted core
     - met
   * - ``code_cin``
     - greatest capacitance of a code pin at 100 kHz
     - at most 50 fF
     - 24.25
     - 24.76
     - 25.20
     -
     - extracted core
     - met
   * - ``output_offset_range_a``
     - worst DC of LP, BP, HP, BS and AP from VREF at range A, F = 0 and F = 7, Q code 7, from the operating point; the swing budget of output_offset
     - at most 10 mV
     - 4.265
     - 4.265
     - 25.00
     -
     - extracted core
     - missed, open
   * - ``output_offset_range_b``
     - as output_offset_range_a, range B
     - at most 10 mV
     - 3.274
     - 4.666
     - 8.599
     -
     - extracted core
     - met

Core alone
~~~~~~~~~~

From the signoff run signoff/moivo_core.toml of CI whose circuits and benches match revision
fe00d46.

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

The mismatch record (mismatch.csv, last changed at revision fb201c1) holds f0, Q and the shape
error of each sample at both middle codes. Sigma is taken with n - 1:

========  =======  ======  =======  ================  =================
figure    samples  mean    sigma    mean and 3 sigma  limit
========  =======  ======  =======  ================  =================
f0_a_hz   100      4834    153.2    4374 to 5294      3750 to 6250 Hz
f0_b_hz   100      48555   1247     44814 to 52295    37500 to 62500 Hz
q_a       100      2.014   0.1184   1.659 to 2.369    1.5 to 2.7
q_b       100      2.016   0.1153   1.671 to 2.362    1.5 to 2.7
shape_db  100      0.4903  0.04962  0.3414 to 0.6391  at most 1 dB
========  =======  ======  =======  ================  =================

These rows hold at tt only:

- ``supply_b_top``: the specification states supply current at typical process, 1.2 V and 27 C.
- ``supply_a_top_stretch``: the specification states supply current at typical process, 1.2 V and 27 C.
- ``function_all_codes``: the sweep over every code is the long run; every corner holds the middle codes in the row function.
- ``integrator_gm_id_a``: the DAC units are set from the gm/Id of the pair at tt.
- ``integrator_gm_id_b``: the DAC units are set from the gm/Id of the pair at tt.
- ``supply_tt_margin``: the 10 % margin is held at the typical corner, where the specification states supply current.

Open items
~~~~~~~~~~

Each item of signoff/pending is given here with the reason it gives.

``integrator_phase`` (missed, open): best figure 0.60 deg at tt (0.61 at slow_cold, 0.63 at
fast_hot) on the extracted core, bench integ in the clean-clone CI run of db253b6, 0.48 to 0.77 deg
over the six crossings, against the project's 0.19 deg (the loss of a gain of 300). Three designs
of the integrator were recorded without meeting it (NMOS pair with loss cancellers, mirror-pole
trim, segmented PMOS pairs with split mirrors), and the analysis in the design notes ("Integrator
phase error stays over 0.19 deg") puts the limit at the NMOS mirror's output conductance at Vds =
VREF. Of the rows that this budget serves, Q at Q code 1 and the AP and HP phase at f0 are met at
every corner, while the shape is missed where the BS notch lies furthest above the LP f0:
function_every_code at tt and slow_cold, function_all_codes, function_b_f7 at slow_cold,
function_b_q0 at tt and slow_cold, and function_all_codes_mismatch (see shape_every_f_and_q).

``shape_every_f_and_q``: the shape error, read on sweeps of 500 points a decade near f0, stays
within 1 dB at the middle codes (row function: 0.48, 0.59 and 0.25 dB at tt, slow_cold and
fast_hot, bench ac) but not over every F at Q code 1 and every Q code at F = 4 (bench codes,
extracted core, clean-clone CI run of fe00d46): 1.06 dB at tt, 1.34 dB at slow_cold and 0.81 dB at
fast_hot, worst at range B, F = 4, Q code 0, then range B, F = 7, Q code 1 (0.97, 1.26 and 0.62
dB), BS the worst output in each. make sweeps at revision cc388dd (every F against every Q) reads
over 1 dB at 17 of 383 points, 14 of them in range B at Q code 0, up to 3.34 dB at slow_cold, range
B, F = 7, Q code 0 (2.72 dB at tt, 2.29 dB at fast_hot), with BS the worst output at every one of
them. Benches ac and codes at the six crossings of sweeps/crossings.toml (revision fb201c1) read
0.88 to 1.35 dB over every code, over 1 dB at slow_cold_high, fast_cold_high, slow_passives_low and
fast_passives_high. The BS notch sits 0.5 to 1.4 % above the LP f0, which is the integrator phase
error of integrator_phase; its analysis and three recorded attempts are in the design notes. No
design change has been tried for the shape itself.

``function_every_code`` (missed, open): worst shape error over every F at Q code 1 and every Q code
at F = 4, both ranges: 1.06 dB at tt and 1.34 dB at slow_cold against 1 dB (0.81 dB at fast_hot),
BS at range B, F = 4, Q code 0, bench codes on the extracted core in the clean-clone CI run of
fe00d46; cause in shape_every_f_and_q.

``function_all_codes`` (missed, open): as function_every_code at tt: 1.06 dB against 1 dB (range B,
F = 4, Q code 0, BS), bench codes in the clean-clone CI run of fe00d46.

``function_b_f7`` (missed, open): range B, F = 7, Q code 1: 1.26 dB at slow_cold against 1 dB (0.97
dB at tt, 0.62 dB at fast_hot), BS, bench codes in the clean-clone CI run of fe00d46; cause in
shape_every_f_and_q.

``function_b_q0`` (missed, open): range B, F = 4, Q code 0: 1.06 dB at tt and 1.34 dB at slow_cold
against 1 dB (0.71 dB at fast_hot), BS, bench codes in the clean-clone CI run of fe00d46; cause in
shape_every_f_and_q.

``function_all_codes_mismatch`` (missed, open): worst shape error over every code in 10 mismatch
samples at tt: 0.93 to 1.16 dB, 6 of 10 over 1 dB, bench codes in the clean-clone CI run of
fe00d46; the nominal reads 1.06 dB (function_all_codes).

``noise_lp_f0`` (missed, open): LP noise at range A, F = 0, Q code 1 reads 170.9 uV at tt, 166.4 uV
at slow_cold and 182.8 uV at fast_hot (bench noise at fcode = 0, extracted core) against the 150 uV
that the specification holds at the middle code. Flicker of the base segment's 0.2 um by 3.2 um
pair devices gives most of it, R1 about 66 uV. No design change has been tried; the integrator's
next design takes it.

``q_code_table_a`` (missed, open): Q against 4/(Qc + 1) over every Q code at range A, F = 4 is off
by at most 21.2 % at tt, 17.7 % at slow_cold and 32.0 % at fast_hot (bench codes, extracted core),
the worst at Q code 7, where the Q pair (W/L = 1) is in moderate inversion and gm3 R1 reads 1.64 at
tt against 2.0. No design change has been tried; the Q OTA's next design takes it.

``q_code_table_b`` (missed, open): as q_code_table_a in range B: 20.8 % at tt, 18.0 % at slow_cold
and 29.8 % at fast_hot (bench codes, extracted core).

``pd_current`` (missed, open): host current in the power-down steady state, less IBIAS: 5.3 nA at
tt, 0.71 nA at slow_cold and 107.6 nA at fast_hot against 50 nA, bench pd on the extracted core in
the clean-clone CI run of db253b6 (at fast_hot 47.0 nA on VDD, 46.8 nA on VREF and 14.0 nA on VIN
at revision 0a6baee). The VREF and VIN currents are leakage of the idle integrator segments and the
unbiased Q OTA in the core; see the design notes ("Power-down current over 50 nA at fast_hot").

``output_offset_range_a`` (missed, open): range A at Q code 7 reads 4.3 mV at tt and 4.3 mV at
slow_cold but 25.0 mV at fast_hot (LP at F = 0), bench offset on the extracted core with one pool
bias in both ranges. The cause is the range-A integrator segment's NMOS mirror, whose diode sits at
Vds = 43 mV (first integrator) and 70 mV (second) at fast_hot and copies 1.51 times into the output
device (design notes, "Range-A output offset at fast_hot comes from the integrator mirror"). The
fix is in the drawn core and waits for its redraw.

``output_offset_mismatch`` (missed, open): worst output 34.5 mV from VREF at F = 0, Q code 7, over
10 mismatch samples at tt (9.8 to 34.5 mV, 9 of 10 over 10 mV), bench offset on the extracted core
in the clean-clone CI run of db253b6 (26.2 mV worst with the range halves of revision b54118d); the
integrators dominate it. The spread comes from the one-unit integrator segments at F = 0 and
doubles on AP; the swing budget and the rated input are restated in the design notes ("Output
offset over mismatch and the swing budget").

``range_a_pools``: range A keeps the range-B pool bias, so range A at F = 7 draws about 6.2 uA at
tt against the 1.8 uA that the plan aims at (stretch row supply_a_top_stretch, 2 uA). Range halves
at a tenth of the W/L and current were designed and met every pool row in both ranges at every
corner and at fast_hot_low, with range A at F = 7 drawing 1.67 uA at tt (revision b54118d, bench
supply at tt), but with them in the filter bench modes and bench wake stop with 'timestep too
small' at some corners: a device evaluation returns NaN, and no part of the range-A half alone
carries it (design notes, 'RANGE and PD edges stop the simulator with the range halves'). One
design and thirteen variants of it were run; the halves were taken out again so that every
mode-change and wake row is judged.

``sweep_operating_point``: make sweeps at revision cc388dd: at slow_cold, range A, F = 6, Q code 0,
the first case of its run, the operating point failed gmin and source stepping, and the transient
operating point that ngspice fell back on left a filter whose LP lags at most 16.3 deg up to 100
kHz, so the point has no figures. Every other of the 384 points, and the same point at revision
201ce08, was measured. The cause has not been looked into.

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
LP f0 range A, model (Hz)                   4826    4379       4928
LP f0 range A, transistors (Hz)             4831    4383       4916
LP f0 range B, model (Hz)                   48643   44190      52430
LP f0 range B, transistors (Hz)             48705   44193      52477
f0 error, worst of both ranges (%)          0.1282  0.1042     0.2445
Q range A, model                            2.010   2.034      2.064
Q range A, transistors                      2.000   2.032      2.017
Q range B, model                            2.005   2.047      2.033
Q range B, transistors                      2.000   2.053      2.000
shape error, model (dB)                     0.2870  0.3987     0.3026
shape error, transistors (dB)               0.4758  0.5878     0.2517
largest magnitude difference, range A (dB)  0.2283  0.2031     0.8908
largest magnitude difference, range B (dB)  0.1815  0.1410     0.1510
LP THD range A, model (dBc)                 -58.77  -52.58     -57.26
LP THD range B, model (dBc)                 -59.99  -53.68     -65.68
LP THD range A, transistors (dBc)           -52.36  -48.23     -46.87
LP THD range B, transistors (dBc)           -52.85  -48.30     -48.90
==========================================  ======  =========  ========

Layout and area
---------------

.. figure:: moivo_layout.png

   moivo_cap, moivo_res, moivo_qbias, moivo_int and moivo_core, left to right.

The drawn core (moivo_core) is 357.6 um by 328.0 um, or 0.117 mm^2, from the bounding box of
moivo_core.gds, which is not the GDS that the run simulated.

The DAC, the constant-gm cell, the pools and the BS follower are not drawn yet. Their area is an
estimate from the devices in the circuits of ip/. Each transistor counts its fingers with one
contacted source or drain strip (0.38 um) each, and each MIM capacitor its plate. We scale that
device area by the factor that the drawn core shows: its bounding box less the capacitor and
resistor arrays (89901 um^2) over the device area of its transistors (3926 um^2), which gives 22.9.
The factor covers wells, rings, spacing and wiring.

====================  ==================  =====================
block (estimate)      device area (um^2)  estimated area (um^2)
====================  ==================  =====================
moivo_dac (xdac)      266.6               6105
moivo_cgm (xcgm)      277.0               6343
moivo_pool (xhp)      251.5               5759
moivo_pool (xap)      251.5               5759
moivo_follower (xbs)  138.9               3182
moivo_hold (xhold)    0.5340              12.23
all outside the core  1186                27161
====================  ==================  =====================

The whole IP is then about 0.144 mm^2 (an estimate), of which 81.2 % is the drawn core.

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

===================  ==================  =======================  ============
record               status              corners                  committed at
===================  ==================  =======================  ============
sweeps.csv           383 rows, 1 failed  tt, slow_cold, fast_hot  fb201c1
noise.csv            1506 rows           tt, slow_cold, fast_hot  fd7561e
noise_top.csv        6 rows              tt, slow_cold, fast_hot  fd7561e
group_delay.csv      2406 rows           tt, slow_cold, fast_hot  fd7561e
supply_codes.csv     32 rows             tt                       fd7561e
supply_codes_op.csv  32 rows             tt                       fd7561e
mismatch.csv         100 rows            tt                       fb201c1
thd_amplitude.csv    176 rows            tt, slow_cold, fast_hot  9a048f6
rated_inputs.csv     81 rows             tt, slow_cold, fast_hot  6b59b34
===================  ==================  =======================  ============
