Long records
============

These records come from runs that take too long for CI. Each is a make target that runs its
bench with ``signoff sim`` at the specification's corners (tt alone for the supply records) and,
except for the wake record, reduces the run folders to one CSV file in ``doc/records/``. The CSV
files are generated data and are committed with the benches and the ``measure`` code that wrote
them. A point that can't be measured is kept as a row with empty values and listed in the target's
output, and the target then exits non-zero.

Every run is at transistor level in ngspice 45 with the sg13_lv models of the PDK, except the
model points of the distortion record, which run the Verilog-A model. The
integrator-and-Q core (integrator segments, Q OTA, canceller on X, range references, C1, C2, R1
and R2) is simulated from its extracted layout, built by ``make layout`` at the revision of the
run. The DAC, the constant-gm cell, the pools and the BS follower are on the schematic, so signoff
labels each run "on the schematic". The benches use the fixture of every whole-filter bench: the
corner's supply, IBIAS and VREF, code pins through 1 kOhm, 2 pF on each output, and VIN driven
through 10 kOhm. The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs passives) and
fast_hot (ff, 1.32 V, 70 C, bcs passives). The targets run at most four ngspice processes at a
time, one thread each, with fixed seeds.

Code sweeps
-----------

``make sweeps`` runs bench sweep at every F code against every Q code in both ranges, 128 AC runs a
corner and 384 in all. Each run of the bench takes one F code (``--at fcode``) and sweeps the eight
Q codes of both ranges, 10 Hz to 100 kHz in range A and 100 Hz to 1 MHz in range B at 50 points a
decade, and each case again at 500 points a decade around f0. f0, Q, the shape error (the worst of
the five outputs) and the AP phase error at f0 are measured as in bench ac. The run was made at
revision cc388dd and took 2282 s beside other runs on the machine. 383 of the 384 points were
measured, and ``doc/records/sweeps.csv`` was written by the target. The point slow_cold, range A,
F = 6, Q code 0 failed: its operating point did not converge, and the transient operating point
that ngspice fell back on left LP lagging at most 16.3 deg up to 100 kHz (design notes, "Operating
point fails at one code of the sweep record"). It stays in the file as a row with empty values.

=========  =====  ======  ==============  =============  ===========  ==============
corner     range  points  f0 (Hz)         Q              worst shape  worst AP phase
=========  =====  ======  ==============  =============  ===========  ==============
tt         A      64      970 to 7718     0.598 to 3.92  1.14 dB      0.58 deg
tt         B      64      9792 to 77714   0.594 to 4.04  2.72 dB      5.77 deg
slow_cold  A      63      879 to 6999     0.582 to 4.04  0.87 dB      0.52 deg
slow_cold  B      64      8897 to 70658   0.580 to 4.25  3.34 dB      5.89 deg
fast_hot   A      64      984 to 7919     0.651 to 3.82  1.40 dB      0.77 deg
fast_hot   B      64      10585 to 83602  0.636 to 3.95  2.29 dB      5.21 deg
=========  =====  ======  ==============  =============  ===========  ==============

17 points exceed 1 dB, the bound of the specification's function rows, and BS is the worst output
at every one of them. The rows function_every_code, function_b_f7 and function_b_q0 (bench codes)
judge three of them and are open in ``signoff/pending``. The shape of each output was read from
the run folders with the ``measure`` package:

=========  =====  ======  ======  ========  ===============
corner     range  F code  Q code  BS shape  AP shape
=========  =====  ======  ======  ========  ===============
tt         A      7       0       1.14 dB   0.66 dB
tt         B      0       0       1.14 dB   0.82 dB
tt         B      4       0       1.07 dB   0.42 dB
tt         B      5       0       1.50 dB   0.66 dB
tt         B      6       0       2.05 dB   0.91 dB
tt         B      7       0       2.72 dB   1.17 dB
slow_cold  B      0       0       1.12 dB   0.81 dB
slow_cold  B      4       0       1.34 dB   0.54 dB
slow_cold  B      5       0       1.90 dB   0.80 dB
slow_cold  B      6       0       2.57 dB   1.08 dB
slow_cold  B      7       0       3.34 dB   1.36 dB
slow_cold  B      7       1       1.26 dB   0.76 dB
fast_hot   A      0       0       1.40 dB   1.09 dB
fast_hot   B      0       0       1.38 dB   1.03 dB
fast_hot   B      5       0       1.07 dB   0.55 dB
fast_hot   B      6       0       1.60 dB   0.82 dB
fast_hot   B      7       0       2.29 dB   1.10 dB
=========  =====  ======  ======  ========  ===============

The BS notch sits 0.5 to 1.4 % above the LP f0, where the integrators' phase errors put it, and at
Q code 0 (Q near 4) the notch is narrowest against f0, so the same offset costs the most there.
The points lie where the design notes give the largest integrator phase errors (range B at the top
codes, and F = 0 at fast_hot, in section Results under Segmented integrators).

Over the whole sweep f0 rises with F at every Q code, corner and range, by at least 13.9 % a step
(at slow_cold, range A, Q code 0 from F = 5 straight to F = 7, where F = 6 is missing), and the span from F = 0 to F = 7 lies between 7.81 and 8.05. Over the Q codes f0 moves by at most
0.96 % (fast_hot, range B, F = 7). Q reads 1.92 to 2.11 at Q code 1 and 3.49 to 4.25 at Q code 0,
against the nominal 2 and 4. At the low-Q end it reads high, 0.58 to 0.66 at Q code 7 against the
nominal 0.5, which no row of the specification bounds. The worst AP phase error, 5.89 deg at
slow_cold in range B at F = 7 and Q code 0, is well inside the 20 deg of the row
allpass_highpass_phase.

Noise density
-------------

``make noise_density`` runs bench noise_density at F = 4 and F = 7 with Q code 1 in both ranges. At
each point it runs one noise analysis for each of LP, BP and HP, referred to the output, from 10 Hz
to 1 MHz at 50 points a decade, and integrates each output over that band as bench noise does
(ngspice's total). The run was made at revision 201ce08 and took 56 s, and it also gives the next
record. ``doc/records/noise.csv`` holds the densities at F = 4 (251 points for each corner and
range, 1506 rows, none failed) and was written by the target.

The densities in nV/sqrt(Hz) at 10 Hz, 1 kHz and the sweep point nearest the nominal f0 (5012 Hz
in range A, 50119 Hz in range B):

=========  =====  ==================  ==================  ==================
corner     range  LP                  BP                  HP
=========  =====  ==================  ==================  ==================
tt         A      7672, 940, 1392     6376, 792, 1315     8068, 942, 1410
tt         B      8008, 819, 470      6380, 648, 456      8376, 849, 489
slow_cold  A      7520, 927, 1176     6283, 785, 1127     7840, 923, 1216
slow_cold  B      7816, 801, 412      6264, 636, 414      8117, 823, 455
fast_hot   A      8096, 1047, 1629    6621, 844, 1493     8516, 1035, 1646
fast_hot   B      8352, 853, 495      6633, 675, 466      8733, 886, 498
=========  =====  ==================  ==================  ==================

Below about 1 kHz the densities fall as 1/sqrt(f), the mark of flicker noise. Near f0 the filter's
own noise peaks. Its integral is set by kT/C, so spread over ten times the bandwidth in range B it
gives about a third of the range-A density at f0. HP keeps a floor of about 90 nV/sqrt(Hz) at 1 MHz,
where LP and BP have fallen to 1 to 9 nV/sqrt(Hz). Integrated from 10 Hz to 1 MHz at F = 4, LP
carries 105.9, 101.3 and 120.3 uV in range A (the figures of bench noise) and 118.4, 115.1 and 124.7
uV in range B at tt, slow_cold and fast_hot.

Integrated LP noise at the top codes
------------------------------------

The same run at F = 7 gives the LP noise integrated from 10 Hz to 1 MHz at the top codes, for the
dynamic range at F = 7. ``doc/records/noise_top.csv`` was written by ``make noise_density``, and
none of its six values failed.

=========  =========  =========
corner     range A    range B
=========  =========  =========
tt         97.0 uV    111.7 uV
slow_cold  92.4 uV    109.4 uV
fast_hot   112.1 uV   116.8 uV
=========  =========  =========

Each is 5.7 to 8.9 uV below the figure at F = 4. The row noise_lp (at most 150 uV) is set at range
A, F = 4, and the top codes also stay below that bound.

AP group delay
--------------

``make group_delay`` runs bench group_delay at the middle codes (F = 4, Q code 1) in both ranges at
the three corners. The bench sweeps AP over VIN at 100 points a decade, 10 Hz to 100 kHz in range A
and 100 Hz to 1 MHz in range B. The group delay is -d(phase)/d(omega) of the unwrapped phase, by a
fourth-order central difference on the log grid. The run was made at revision 201ce08 and took
17 s. ``doc/records/group_delay.csv`` (401 points for each corner and range, 2406 rows, none
failed) was written by the target.

=========  =====  ===============  ==========  ==============
corner     range  delay at start   peak delay  peak frequency
=========  =====  ===============  ==========  ==============
tt         A      33.2 us          267 us      4677 Hz
tt         B      3.55 us          26.4 us     46774 Hz
slow_cold  A      35.9 us          300 us      4266 Hz
slow_cold  B      3.84 us          29.8 us     42658 Hz
fast_hot   A      32.1 us          267 us      4786 Hz
fast_hot   B      3.27 us          24.6 us     51286 Hz
=========  =====  ===============  ==========  ==============

The peak is read at the sweep point, so its frequency lies on the 100-a-decade grid. An ideal
second-order allpass has a delay of 2/(Q w0) at low frequency and 4Q/w0 at f0. With the f0 and Q
of bench ac at tt in range A (4833 Hz, 2.00) these are 33.0 us and 263 us, within 1 % and 2 % of
the record.

Supply current against code
---------------------------

``make supply_codes`` runs bench supply_codes at tt at every F code with Q code 1 and Q code 7.
Each run reads the VDD current as bench supply does: PD is released at 5 us with a 100 ns edge,
the time step is held to 10 ns, and the current is averaged from 200 to 300 us, first in range B
and then in range A. The run was made at revision 201ce08 and took 1880 s. All 32 values were
measured, and ``doc/records/supply_codes.csv`` was written by the target.

``make supply_op`` reads the same 32 points at the operating point with PD low throughout. Its run
was made at revision 017e045 and took 39 s, and ``doc/records/supply_codes_op.csv``, in the same
format, was written by that target. Both are in uA below, the window of bench supply first and
the operating point second.

======  =============  =============  =============  =============
F code  A, Q code 1    A, Q code 7    B, Q code 1    B, Q code 7
======  =============  =============  =============  =============
0       5.75 / 5.58    6.71 / 6.08    5.63 / 5.79    5.92 / 6.29
1       5.76 / 5.59    6.72 / 6.09    5.90 / 5.90    6.40 / 6.40
2       5.77 / 5.60    6.73 / 6.10    6.00 / 6.01    6.51 / 6.51
3       5.76 / 5.62    6.66 / 6.12    6.12 / 6.12    6.62 / 6.62
4       5.68 / 5.63    6.31 / 6.13    6.23 / 6.23    6.73 / 6.73
5       5.61 / 5.64    6.03 / 6.14    6.34 / 6.34    6.84 / 6.84
6       5.57 / 5.65    5.84 / 6.15    6.45 / 6.45    6.96 / 6.96
7       5.55 / 5.66    5.74 / 6.16    6.56 / 6.56    7.07 / 7.07
======  =============  =============  =============  =============

At the operating point the current rises with F by one unit tail in each integrator a step (11 nA
in range A, 111 nA in range B), and Q code 7 adds 0.50 uA over Q code 1 in both ranges. In range B
from F = 1 upward the window of bench supply reads the operating point to within 0.01 uA, and the
top code (7.07 uA) is the figure of the row supply_tt_margin. In range A at every F code, and in
range B at F = 0, the two disagree by up to 0.63 uA, and the window value even falls with F in
range A. The filter has not finished waking in the window there, as the next record shows. The
range-A values of the supply record are therefore not the settled current. The same holds for the
range-A figure of bench supply (idd_a_top_ua, 5.74 uA at F = 7 and Q code 7, judged by the stretch
row supply_a_top_stretch), which settles at 6.16 uA.

Wake after PD
~~~~~~~~~~~~~

``make supply_settle`` follows the wake of bench supply to 2 ms at Q code 7, at F = 0 and F = 7 in
both ranges at tt. Each run first reads the operating point with PD low, then releases PD at 5 us
as bench supply does and averages the VDD current and LP (from VREF) over three windows. The run
was made at revision 017e045 and took 1371 s, and it writes no CSV file.

=====  ======  =================  =================  =================  =================
range  F code  operating point    200 to 300 us      0.9 to 1.0 ms      1.9 to 2.0 ms
=====  ======  =================  =================  =================  =================
A      0       6.08 uA, -3.7 mV   6.71 uA, -490 mV   6.49 uA, -595 mV   5.52 uA, -270 mV
A      7       6.16 uA, -3.0 mV   5.74 uA, -484 mV   6.16 uA, -3.0 mV   6.16 uA, -3.0 mV
B      0       6.29 uA, -3.1 mV   5.92 uA, -80 mV    6.29 uA, -3.1 mV   6.29 uA, -3.1 mV
B      7       7.07 uA, -3.0 mV   7.07 uA, -3.0 mV   7.07 uA, -3.0 mV   7.07 uA, -3.0 mV
=====  ======  =================  =================  =================  =================

Where the wake ends within the run, the current settles at the operating point to the last
printed digit, so the operating points of the supply table are the settled supply current. Only
range B at F = 7 has woken by 200 us. Range A at F = 7 and range B at F = 0 have woken by 0.9 ms.
Q code 1 was not followed.

Range A at F = 0 and Q code 7 has not woken by 2 ms. LP is still 270 mV below VREF there, after
falling to 595 mV below it at 1 ms. The row modes_wake_settle (LP within 1 mV of its final DC at
most 1200 us after PD is released in range A) is judged by bench wake at F = 4 and Q code 1 only,
so no row judges this case, but it lies outside that bound. It is a failure of the wake at the
lowest code, and its cause has not been found. The design notes describe the same kind of slow
wake in range B (section Integrators asleep long after PD is released at slow_cold), which was
mended there by a stronger range-B reference. Range A at F = 0 runs the integrators on a single
5 nA unit each.

Mismatch
--------

``make mismatch`` runs bench ac at tt over 100 mismatch samples with the fixed seeds 1 to
100, at the middle codes of both ranges. The run was made at revision 879f067 and took
751 s. Every sample gave its five figures, and ``doc/records/mismatch.csv``, one row a sample,
was written by the target. Sigma is taken with n - 1, and the 3-sigma bounds are about the mean.

==============  =========  =========  =======================  ===================
figure          mean       sigma      mean - 3 sigma to + 3    least to greatest
==============  =========  =========  =======================  ===================
LP f0, range A  4834.0 Hz  153.2 Hz   4374 to 5294 Hz          4442 to 5229 Hz
LP f0, range B  48.55 kHz  1.247 kHz  44.81 to 52.29 kHz       44.79 to 52.70 kHz
Q, range A      2.014      0.118      1.659 to 2.369           1.751 to 2.353
Q, range B      2.016      0.115      1.671 to 2.362           1.765 to 2.362
shape           0.490 dB   0.050 dB   0.341 to 0.639 dB        0.396 to 0.639 dB
==============  =========  =========  =======================  ===================

Every 3-sigma bound lies inside the specification's limits (f0 within 25 % of 5 kHz and 50 kHz, Q
1.5 to 2.7, shape at most 1 dB), and so does every sample. The worst shape, 0.639 dB in sample 80,
is BP in range B. The first 20 samples, which row function_mismatch runs,
read 0.408 to 0.571 dB.

LP distortion against amplitude and frequency
---------------------------------------------

``make thd_amplitude`` at revision 6e32cdf (509 s on 8 cores shared with other runs). It runs the
command bench model at tt, slow_cold and fast_hot, and then drives the model fitted at each corner,
and the transistors at tt, with a sine on VIN through 10 kOhm at Q code 1. The transistor runs have
the extracted core with the DAC, the constant-gm cell and the pools on the schematic. Each point
settles for eight periods and is measured over the next eight (harmonics 2 to 10, ``measure.thd``).
``doc/records/thd_amplitude.csv`` holds all 176 points, written by the target, none failed.

The amplitude sweep runs from 50 to 400 mVpp at f0/4 and the frequency sweep from f0/10 to f0/2
at 100 mVpp, at F = 4 and F = 7 of both ranges. The input amplitudes at which LP THD reaches
-40 and -30 dBc, read between the sweep's points on a log scale:

===========  ===========  =====  ========  =======  =======  ==============
source       corner       range  F         -40 dBc  -30 dBc  at 100 mVpp
===========  ===========  =====  ========  =======  =======  ==============
transistors  tt           A      4         211 mVpp 318 mVpp -52.4 dBc
transistors  tt           A      7         209 mVpp 316 mVpp -52.1 dBc
transistors  tt           B      4         217 mVpp 328 mVpp -52.9 dBc
transistors  tt           B      7         214 mVpp 324 mVpp -52.5 dBc
model        tt           A      4         268 mVpp 385 mVpp -58.8 dBc
model        tt           B      4         284 mVpp over 400 -60.0 dBc
model        slow_cold    A      4         190 mVpp 287 mVpp -52.6 dBc
model        slow_cold    B      4         201 mVpp 300 mVpp -53.7 dBc
model        fast_hot     A      4         316 mVpp over 400 -57.3 dBc
model        fast_hot     B      4         over 400 over 400 -65.7 dBc
===========  ===========  =====  ========  =======  =======  ==============

At tt the model reads 6 to 8 dB lower THD than the transistors at 100 mVpp, and its -40 dBc
amplitude is 27 to 31 % higher. Its only nonlinearity is the tanh of each pair, so the
transistor figures are the ones to quote, and the model's are a lower bound that shows the trend
over the corners and with frequency. On the model, THD at 100 mVpp rises from about -85 dBc at
f0/10 to -39 to -42 dBc at f0/2 at tt, because BP and HP, which the integrator inputs see, grow
toward f0. Against the integrated LP noise of the noise bench at tt (106 uV at F = 4, range A), the
211 mVpp at -40 dBc (74.6 mV rms) gives a dynamic range of 57 dB.

Rated input against frequency
-----------------------------

``make rated_inputs`` runs bench rated_sweep in range A at F = 4, at Q codes 0, 1 and 7 and at
0.1, 0.2, 0.333, 0.5, 0.8, 1, 1.25, 2 and 3 times the f0 that the bench first measures, 27 runs a
corner and 81 in all. Each run drives VIN through 10 kOhm at two amplitudes, sized from the ideal
biquad so that the larger integrator input (BP, or X - LP above f0) peaks at 8 mV and 64 mV, at
most 200 and 500 mVpp. Each transient settles for eight periods and is measured over the next
eight (harmonics 2 to 10). The input at which LP and BP THD reach -40 dBc is interpolated between
the two amplitudes on a log scale, or extended from them with their own slope where both fall on
one side (``measure.thd.rated_input``). The run was made at revision 1c858f4 with one simulation
at a time and took 4637 s. Every one of the 81 points was measured and
``doc/records/rated_inputs.csv`` was written by the target. 59 points are between the two
amplitudes for both outputs, 15 are extended for LP and 7 for BP, all away from f0.

Range A is the one recorded, because range B holds more: at fast_hot and 10 mVpp at f0, bench
rated_a reads BP THD of -42.0 dBc in range A and -55.5 dBc in range B.

==========  ======  =============  =============  ==================  ==================
corner      Q code  LP at f0       BP at f0       least LP            least BP
==========  ======  =============  =============  ==================  ==================
tt          0       29.7 mVpp      22.6 mVpp      22.0 mVpp at 3 f0   22.6 mVpp at f0
tt          1       49.6 mVpp      35.5 mVpp      42.9 mVpp at 0.8 f0 35.5 mVpp at f0
tt          7       160 mVpp       91.2 mVpp      130 mVpp at 0.5 f0  73.7 mVpp at 3 f0
slow_cold   0       30.8 mVpp      22.5 mVpp      19.2 mVpp at 3 f0   22.5 mVpp at f0
slow_cold   1       51.2 mVpp      34.2 mVpp      44.5 mVpp at 0.8 f0 34.2 mVpp at f0
slow_cold   7       173 mVpp       84.6 mVpp      134 mVpp at 0.5 f0  72.1 mVpp at 3 f0
fast_hot    0       10.4 mVpp      6.6 mVpp       10.4 mVpp at f0     6.6 mVpp at f0
fast_hot    1       19.2 mVpp      11.8 mVpp      19.2 mVpp at f0     11.8 mVpp at f0
fast_hot    7       73.5 mVpp      40.5 mVpp      61.1 mVpp at 3 f0   32.3 mVpp at 3 f0
==========  ======  =============  =============  ==================  ==================

BP sets the rating near f0 at every Q code, and fast_hot is the worst corner by a factor of about
three, because of the range-A offsets in the design notes (Rated input at f0 set by the range-A
offsets at fast_hot). At f0/10 the rated input is 200 to 320 mVpp for LP and 135 to 209 mVpp for BP.
At tt and slow_cold LP reads its least at 3 f0 for Q code 0, where LP is only about an eighth of the
input, so harmonics from elsewhere in the loop weigh more against it. That was not analysed
further. The row rated_bp_thd holds
10 mVpp at Q code 1 at f0 at every corner, under the 11.8 mVpp that this record gives at fast_hot.
