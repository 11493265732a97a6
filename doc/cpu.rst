=====================
PHALF simulation cost
=====================

1. Cost of the whole circuit
============================

The transistor transients of the whole circuit set the cost of the sign-off run. They are counted in
simulated microseconds. Every bench runs with ``method=gear reltol=1e-3 trtol=14``, and every block is
simulated from its extraction, each group of parallel MOS fingers merged into one device. A whole-circuit transient at tt then takes about 9.4 CPU seconds per simulated microsecond
(response bench, 25 us in 235 s), with the runs sharing the eight cores. Most time points fall on the
clock edges, so the cost scales with the simulated time and hardly with the signal. Letting the step grow
from 4 ns up to 50 ns between the edges changed the time points of a 6 us run by less than 8 %, because
the truncation error sets the step there.

The whole circuit holds about 230 MOS devices after the merge, of which the phase generator has 114. The
evaluation of their models sets the cost of each time point. The six extractions cost no more than the
schematics that they replace. Run alone on the same machine (2026-12-25, 11:10 to 11:35 UTC), the power
bench's 7 us at tt took 85 and 88 CPU s in two runs with all six blocks extracted, 92 CPU s with the
CMFBs, the phase generator and the bias as schematics, and 86 CPU s as the deck of the datasheet run of
commit 533154e, whose run had taken 55 s of wall time there. ngspice's KLU solver was 5 % faster than
its default sparse solver on a 6 us run of the response deck, which was not worth leaving the noise
bench, which KLU breaks, on a setting of its own.

2. Tolerance of each bench
==========================

The tolerance was chosen in two steps, each by running every bench at both settings and comparing its
own figures.

2.1 reltol
----------

Each transient bench was run at ``reltol=1e-4`` and at ``reltol=1e-3`` (both with ``method=gear``) at
tt, on the circuit with the second OTA of the noise rework (before the third attempt) and the extracted
integrator 1, and its own figures were compared. The table gives the figures and the wall time of one run
at each setting.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - reltol 1e-4
     - reltol 1e-3
     - Time, 1e-4 and 1e-3
   * - response
     - gain at 50 kHz, gain at 200 kHz
     - -0.0313 dB, -3.0502 dB
     - -0.0313 dB, -3.0503 dB
     - 710 s, 348 s
   * - thd
     - THD at 100 kHz
     - -90.02 dBc
     - -90.38 dBc
     - 703 s, 335 s
   * - startup
     - output common-mode error
     - 1.299 mV
     - 1.029 mV
     - 1008 s, 493 s
   * - power
     - supply power
     - 1.0727 mW
     - 1.0727 mW
     - 145 s, 77 s
   * - model
     - model against transistors at 200 kHz
     - 0.0045 dB
     - 0.0047 dB
     - 443 s, 261 s
   * - clock
     - non-overlap gap, P1 advance
     - 1.911 ns, 0.734 ns
     - 1.912 ns, 0.733 ns
     - short

The end-of-P2 output samples of the response bench moved by at most 39.9 uV between the two settings from
2 to 28 us, and by at most 3.2 uV after 8 us. The settle bench gave 0.011593 % at ``reltol=1e-5``,
0.011579 % at ``1e-4`` and 0.011594 % at ``1e-3``. The clock bench was run at ff_hot and 85 C with a time
step of 50 ps and of 0.2 ns, and the gap and advance moved by less than 0.02 ns, so the bench uses 0.2 ns.

2.2 trtol
---------

trtol scales the estimate of the truncation error that sets each time step, and ngspice's default is 7.
With the OTA and both integrators extracted, every bench of ``signoff/phalf.toml`` was run whole at the
default and at ``trtol=14``, and the settle bench of ``signoff/phalf_integrator2.toml`` at both too. The
figures are compared in the table below, each the worst of its runs where a row reads several. The runs
at trtol 7 come from ``signoff run signoff/phalf.toml`` in a clean clone of commit d5a519e (2026-12-25,
01:28 UTC), whose rows all ran and whose faults check stopped on a build error that is mended since (the
kit's PCell library shared one temporary file between concurrent KLayout runs). The runs at trtol 14 are
the clean-clone run of commit 7cff7c9 (2026-12-25, 02:20 UTC), before the power-down devices.

========================= ================= ============ ============ ============ ==================
Figure                    Where             trtol 7      trtol 14     Limit        CPU s, 7 and 14
========================= ================= ============ ============ ============ ==================
gain_50k (dB)             ff_hot            -0.0457      -0.0455      -0.3 to 0.3  844, 661 (3 runs)
gain_200k (dB)            ss_cold           -3.0437      -3.0436      -3.5 to -2.5
thd_100k (dBc)            ss_cold           -68.96       -68.83       -60          951, 744 (3 runs)
thd_100k (dBc)            ff_hot            -86.43       -88.56       -60
psrr, worst of 16 (dB)    tt                69.77        69.57        45           2493, 1825 (16 runs)
startup (mV)              ff_hot            12.57        12.38        30           968, 590 (3 runs)
startup_summing_cm (V)    ss_cold           0.2888       0.2888       0.25 to 0.45
power (mW)                tt                1.3613       1.3610       1.5          81, 57
model_gain_200k (dB)      ff_hot            0.0551       0.0551       0.3          784, 523 (3 runs)
clock_gap (ns)            ff_hot, -40 C     1.617        1.596        1            112, 78 (6 runs)
clock_advance (ns)        ff_hot, -40 C     0.638        0.631        0.5
switch_settle (%)         ss_cold, 85 C     0.0073       0.0073       0.05         567, 467 (6 runs)
settle_hold_cm (mV)       ss_cold, -40 C    15.68        15.67        30
switch_settle (%), int. 2 ff_hot, 85 C      0.0080       0.0078       0.05         703, 611 (6 runs)
========================= ================= ============ ============ ============ ==================

Every figure but supply rejection moved by far less than its margin, and every gain by 0.0002 dB or
less. THD at ff_hot lies 28 dB under the row, where a distortion of -87 dBc is near the run's numerical
floor. The loop, ota_start and noise benches are AC, DC and .noise runs, which trtol does not touch, and
gave the same figures. Single psrr samples moved by up to 9 dB between the two settings, while the worst
of 16 moved by 0.2 dB. Section 5 compares every sample with a run at ``reltol=1e-4``. The transients
take 18 to 39 % less CPU time at trtol 14, and the rows of ``signoff/phalf.toml`` 31 CPU minutes less
(4991 against 6849 CPU s, summed over their runs).

3. Bench times
==============

The table gives each bench's runs in the datasheet run (section 4), with the model bench's block
parameter runs, the wall time of its longest run and of all its runs, read from the times of each run's
deck and log, and the time limit set in its configuration with a margin for a slower machine. Each run
is one ngspice thread. The drawn blocks' configurations ran beside the filter's on two more cores, so up
to ten runs shared the eight cores, and the wall times of that run lie up to a quarter above their CPU
time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated per run
     - Runs
     - Longest run
     - All runs
     - Limit
   * - psrr
     - 14 us
     - 16 mismatch samples at tt
     - 257 s
     - 3388 s
     - 30 min
   * - settle
     - 2 copies of the whole filter for about 4.9 us
     - 3 corners, 2 temperatures, in each of three configurations
     - 228 s
     - 1066 s (filter), 1151 s (integrator 1), 974 s (integrator 2)
     - 20 min
   * - thd
     - 28 us
     - 3 corners
     - 482 s
     - 1422 s
     - 35 min
   * - response
     - 25 us
     - 3 corners
     - 451 s
     - 1300 s
     - 35 min
   * - startup
     - 2 copies of 12 us
     - 3 corners
     - 425 s
     - 1205 s
     - 45 min
   * - powerdown
     - 48 us, of which 20 us in power-down
     - 3 corners
     - 330 s
     - 955 s
     - 45 min
   * - model
     - 15 us, AC runs, and at tt twice 10.2 us (supply coupling with and without the tone)
     - 3 corners
     - 458 s
     - 879 s
     - 30 min
   * - clock
     - 0.48 us
     - 3 corners, 2 temperatures, in the filter's and the phase generator's configurations
     - 46 s
     - 185 s (filter), 118 s (phase generator)
     - 10 min
   * - power
     - 7 us
     - tt, in the filter's and the bias's configurations
     - 124 s
     - 93 s (filter), 124 s (bias)
     - 10 min
   * - loop
     - AC only
     - 3 corners at 3 temperatures, in four configurations (at 1 in the bias's)
     - 18 s
     - 62 s (filter), 50 s (OTA), 84 s (CMFB), 24 s (bias)
     - 5 min
   * - noise
     - AC and .noise only
     - tt
     - 6 s
     - 6 s
     - 5 min
   * - unswitched
     - DC and AC only
     - 3 corners
     - 2 s
     - 5 s
     - 5 min
   * - ota_start
     - DC only
     - 3 corners
     - 1 s
     - 1 s
     - 5 min

The power-down bench steps up to 10 ns between clock edges, where the other whole-circuit transients
step up to 4 ns. At tt the two settings gave the same power-down current, phase levels and wake-up, the
output common mode 0.1 mV apart (2.15 and 2.26 mV), and 12 % fewer time points at 10 ns. Its 20 us in
power-down take about a third of the time points of 20 us in operation, because no phase switches there.
With every block extracted it also sets abstol to 10 pA, without which its ff_hot run stopped (design-failure
note Power-down bench stopped at ff_hot with every block extracted). The settle bench keeps its steps at 1 ns, because at 2 and 4 ns integrator 2's error read 1.4 and 4.1
times its value at 1 ns (design-failure note Settle bench misread with 2 and 4 ns time steps).

The planted faults of ``signoff/phalf.toml`` rerun their rows: the response bench at tt for the damping
fault, the model bench at tt for its second entry, both with their builds, the clock bench at six points
for the missing non-overlap, and the short loop and ota_start benches. The faults check took 417 s of
wall time in the datasheet run.

4. The whole run
================

The datasheet run is ``.ci/run`` itself, run by ``bash .ci/run`` and timed with ``/usr/bin/time`` in a
clean clone of commit 52e4e5a in a fresh folder with an empty HOME, started at 11:38 UTC on 2026-12-25
on eight cores. It printed the open items, installed its packages, drew and extracted the six blocks,
passed the 261 unit tests and ran the seven configurations, the drawn blocks' beside the filter's.
``signoff/phalf.toml`` ended SIGNOFF OPEN with the noise row alone open, and the six drawn blocks'
configurations SIGNOFF PASS. It took 32.6 minutes of wall time and 197.3 CPU minutes (11758 s user and
78 s system). Both figures are over what this project allows: 150 CPU minutes and 30 minutes of wall
time on eight cores. The item stands in ``signoff/pending`` as ``run_cost``. In ``signoff/phalf.toml``
the rows took 1482 s of wall time and the six planted faults 417 s.

The machine ran the same decks far slower than in the morning. The power bench's deck of the run of
commit 533154e, which took 55 s of wall time in that run at 07:29 UTC with eight runs on eight cores,
took 86 CPU s when run alone at 11:25 UTC, about 1.5 times as long. The one deck compared alone on both
circuits, the power bench's, cost the same with six extractions as with three (section 1). The rise from
139.3 CPU minutes (commit e5ce684, below) to 197.3, a factor of 1.42, is therefore put down mostly to
the machine, but no run of both commits at the same hour was made to separate it further. The first
``.ci/run`` of this landing, on commit 9b1679a (10:41 UTC), ran the filter's configuration alone before
it stopped on the power-down bench, in 28.4 minutes and 150.1 CPU minutes. What this landing adds by its own runs is small: the three new configurations'
benches took 356 s of wall time in all (loop 84 s and 24 s, clock 118 s, power 124 s, section 3).

``.ci/run`` was run once more in the same way on commit 12eca8a (from 12:57 UTC), which sets abstol to
10 pA in the power bench, draws every block through the shared module layout/drawing.py with the same
geometry, and adds records. Every configuration ended with the same verdict, and every figure of the
seven values.csv files equals that of the datasheet run but the power, 1.36239 against 1.3624 mW in the
filter's configuration and 1.35011 against 1.35013 mW in the bias's. It took 25.2 minutes of wall time
and 152.1 CPU minutes (9068 s user and 61 s system), within the 30 minutes of wall time and 2.1 CPU
minutes over the 150. Run alone at 13:25 UTC, the power deck of the run of commit 533154e took 68.6 CPU
s, against 86 s at 11:25 UTC and 55 s of wall time in that run at 07:29 UTC.

The last ``.ci/run``, in the same way on commit b1a1649 (from 22:39 UTC), follows 12eca8a with the
bias diode lookup of model/unswitched.py (commit ed33aa6) and changes to documents alone. Every
configuration ended with the same verdict and the 262 unit tests passed. Every figure of the filter's
report agrees with the datasheet run to the digits that the datasheet prints, and the power reads
1.36239 mW, as in the run of commit 12eca8a. The block configurations' figures were not compared. It
took 35.7 minutes of wall time and 213.2 CPU minutes (12708 s user and 84 s system), over both the 30
minutes and the 150. In ``signoff/phalf.toml`` the rows took 1624 s of wall time and the planted faults
473 s, against 1482 s and 417 s in the datasheet run. The decks are those of commit 12eca8a, so the rise
is put down to the machine, whose speed was not measured in this run.

``make release`` ran every configuration once more, one after another, in the working tree of commit
4bf4b8a from 12:16 UTC, beside ``make crossings``, and took 35.3 minutes of wall time and 174.5 CPU
minutes. ``make crossings`` took 24.9 minutes of wall time and 46.1 CPU minutes beside it.

Earlier runs
------------

The datasheet run of the previous landing was ``.ci/run`` in a clean clone of commit 533154e, started at
07:29 UTC on 2026-12-25, with the OTA and both integrators drawn. It took 24.3 minutes of wall time and
132.0 CPU minutes (7881 s user and 41 s system). In ``signoff/phalf.toml`` the rows took 879 s of wall
time and the six planted faults 333 s. ``.ci/run`` was run once more in the same way on commit e5ce684,
which adds records to commit 533154e (from 08:24 UTC). Every figure of its four values.csv files equalled
that of the first, and it took 25.7 minutes of wall time and 139.3 CPU minutes (8315 s user and 45 s
system).

Against the run of commit bb61e5c (122.8 CPU minutes), the power-down bench adds about 12 CPU minutes.
The settle bench of the whole filter, run in three configurations, costs 1773 CPU s against 1527 s for
the two single-integrator decks. The phase generator's new devices and the longer estimated phase-line
wires added 3 to 7 % to the other whole-circuit transients. The CPU time bounds the wall time on a
machine with fewer cores: on 2 cores ``make test`` would take about 66 minutes, within the 120 minutes
of CI. At the cost of the datasheet run of this landing, ``make test`` on 2 cores would take about 99
minutes, still within the 120 minutes of CI.

At trtol 7 the rows of ``signoff/phalf.toml`` alone took 114.2 CPU minutes, summed over their runs in the
run of section 2.2, against 83.2 in the run of commit 7cff7c9. The whole ``.ci/run`` had taken 127 CPU
minutes while integrator 1 alone was drawn.

5. Supply-rejection floor
=========================

The supply-rejection figure is a tone of a few microvolts at the output, near the simulator's floor, so
the two worst samples of the run of commit 7cff7c9 were run once more outside CI with the supply tone
off, with
the same deck, tolerance, 14 us run and fit over 4 to 14 us. The fitted differential output at 300 kHz
is given in the table below, with the tone and without it.

====== ========= ============== ================= ===========
Sample Rejection With the tone  Without the tone  Floor under
====== ========= ============== ================= ===========
1      69.57 dB  6.64 uV        0.056 uV          41.5 dB
4      69.62 dB  6.60 uV        0.168 uV          31.9 dB
====== ========= ============== ================= ===========

Both floors lie more than 20 dB under the figure. A floor run without the tone cannot show an error that
follows the supply tone itself, so all 16 samples were also run at ``reltol=1e-4`` and the default trtol
(about 327 CPU s a sample). The table below compares each sample at the two sign-off settings with that
run.

====== =============== =============== ===============
Sample reltol 1e-4     trtol 7         trtol 14
====== =============== =============== ===============
1      71.59 dB        72.31 dB        69.57 dB
2      73.77 dB        74.43 dB        74.03 dB
3      92.83 dB        82.06 dB        82.24 dB
4      69.90 dB        69.77 dB        69.62 dB
5      88.96 dB        82.39 dB        79.31 dB
6      77.50 dB        78.36 dB        76.78 dB
7      89.70 dB        88.90 dB        83.66 dB
8      76.40 dB        76.42 dB        75.46 dB
9      72.48 dB        72.53 dB        71.23 dB
10     93.98 dB        80.85 dB        71.88 dB
11     77.08 dB        80.17 dB        76.44 dB
12     83.76 dB        85.41 dB        82.54 dB
13     82.92 dB        83.65 dB        81.80 dB
14     76.57 dB        74.20 dB        81.66 dB
15     75.35 dB        75.99 dB        71.41 dB
16     70.03 dB        70.03 dB        74.83 dB
Worst  69.90 dB (4)    69.77 dB (4)    69.57 dB (1)
====== =============== =============== ===============

Samples whose rejection is high read far lower at the sign-off tolerance (sample 10 by 22 dB), because an
error of a few microvolts that follows the supply adds to their small tone. A single sample can also read
high, by up to 3.1 dB at trtol 7 and 5.1 dB at trtol 14 (samples 11 and 14). The worst of 16, which the
rows hold, reads 0.3 dB under that of the ``reltol=1e-4`` runs at trtol 14 and 0.1 dB under at trtol 7.
It kept 24.6 dB above the 45 dB row and 9.6 dB above the 60 dB stretch row, more than the largest error
of a single sample. These comparisons belong to the circuit of commit 7cff7c9 and were not repeated
after the power-down devices and the longer P1, where the worst of 16 reads 70.0 dB (sample 3).
