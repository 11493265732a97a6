=====================
PHALF simulation cost
=====================

1. Cost of the whole circuit
============================

The transistor transients of the whole circuit set the cost of the sign-off run. They are counted in
simulated microseconds. With ``method=gear reltol=1e-3``, which every bench now uses, a whole-circuit
transient at tt with the extracted integrator 1 takes about 10 CPU seconds per simulated microsecond
(response bench, 25 us in 241 s, and psrr bench, 14 us in at most 148 s a sample), with the runs sharing
the eight cores. At ``reltol=1e-4`` the same runs took about twice as long. Most time points fall on the
clock edges, about 300 a clock period (60099 points in the 25 us response run at tt), so the cost scales
with the simulated time and hardly with the signal.

2. Tolerance of each bench
==========================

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
   * - psrr
     - two mismatch samples
     - 69.87 dB, 74.04 dB
     - 70.71 dB, 71.41 dB
     - about half

The end-of-P2 output samples of the response bench moved by at most 39.9 uV between the two settings from
2 to 28 us, and by at most 3.2 uV after 8 us. Every figure moves by far less than its margin to the limit,
except supply rejection. The bench keeps ``1e-3``. Of the three psrr samples compared, two read lower there
(by 2.6 dB, and by 11 dB for the worst sample of the mirrored drawing, section 5) and one 0.8 dB higher,
and the worst sample keeps 22 dB above the 45 dB row and 7 dB above the 60 dB stretch goal. The THD window
stays 8 to 28 us, the two periods after settling that the row reads.

The settle bench reads an error of a few hundredths of a percent, so it was run at three settings, with its
step at 2.1 us. It gave 0.011593 % at ``reltol=1e-5``, 0.011579 % at ``1e-4`` and 0.011594 % at ``1e-3``.

The clock bench was run at ff_hot and 85 C with a time step of 50 ps and of 0.2 ns. The gap read 2.357 to
2.368 ns against 2.346 to 2.347 ns, and the advance 0.863 to 0.866 ns against 0.869 to 0.874 ns, within
0.02 ns of each other and far from the 1 ns and 0.5 ns rows. The run took 42 s with 50 ps and 17 s with
0.2 ns, so the bench uses 0.2 ns.

3. Bench times
==============

The table gives each bench's runs in the whole run of ``signoff run signoff/phalf.toml`` that the
datasheet quotes (2026-12-24 from 08:37 UTC, eight cores, one ngspice thread a run), with the model
bench's block parameter runs, the wall time of its longest run and of all its runs, read from the times
of each run's deck and log, and the time limit set in ``signoff/phalf.toml`` with a margin for a slower
machine. The model bench grew from 430 to 1055 s, most of it the two 10.2 us supply-coupling runs at
each corner.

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
     - 150 s
     - 2206 s
     - 30 min
   * - model
     - 15 us, twice 10.2 us (supply coupling with and without the tone), AC runs
     - 3 corners
     - 358 s
     - 1055 s
     - 30 min
   * - startup
     - 2 copies of 12 us
     - 3 corners
     - 296 s
     - 870 s
     - 45 min
   * - thd
     - 28 us
     - 3 corners
     - 281 s
     - 816 s
     - 35 min
   * - response
     - 25 us
     - 3 corners
     - 245 s
     - 715 s
     - 35 min
   * - settle
     - 4.7 us of integrator 1 alone
     - 3 corners, 2 temperatures
     - 90 s
     - 517 s
     - 20 min
   * - clock
     - 0.48 us
     - 3 corners, 2 temperatures
     - 16 s
     - 87 s
     - 10 min
   * - power
     - 7 us
     - tt
     - 71 s
     - 71 s
     - 10 min
   * - loop
     - AC only
     - 3 corners at 3 temperatures
     - 4 s
     - 30 s
     - 5 min
   * - ota_start
     - DC only
     - 3 corners
     - 1 s
     - 1 s
     - 5 min
   * - noise
     - AC and .noise only
     - tt
     - 1 s
     - 1 s
     - 5 min

4. The whole run
================

The rows took 872 s of wall time and the five planted faults 332 s in the datasheet run, with the
model bench's block parameter runs. The whole run of ``signoff/phalf.toml``, with the lock check and the
extraction of integrator 1, took 20.1 minutes of wall time and 117.1 CPU minutes (7000 s user and 25 s
system, read with ``/usr/bin/time``). The run of ``signoff/phalf_integrator1.toml`` (DRC, LVS, extraction,
rule check, settle bench and layout fault) took 1.5 minutes and 8.4 CPU minutes. Together they cost 125.5
CPU minutes. Before the model's block parameter runs the same two runs took 16.1 and 1.4 minutes, and
100.3 and 8.0 CPU minutes. The CPU time bounds the wall time on a machine with fewer cores: on 2 cores
``make test`` would take about 65 minutes, within the 120 minutes of CI.

``.ci/run`` on a clean clone of commit 49f3318, which adds the model's block parameter runs, with an
empty HOME (2026-12-24, eight cores) installed its packages, drew integrator 1, passed the 171 unit tests
and ran both configurations: ``signoff/phalf.toml`` ended SIGNOFF OPEN with the noise row as its only
open item, and ``signoff/phalf_integrator1.toml`` ended SIGNOFF PASS, with all six planted faults caught.
Every figure of its values.csv equals that of the datasheet run. The whole of ``.ci/run`` took 21.4
minutes of wall time and 123.6 CPU minutes (7386 s user and 30 s system), under the 150 CPU minutes that
CI allows for.
The same job on a clean clone of commit 59a3433, which only reorganises the model code, ended the same
way and took 21.8 minutes and 127.3 CPU minutes (7608 s user and 32 s system).

Before the model's block parameter runs, ``.ci/run`` on a clean clone of commit e7bbfdc with an empty HOME (2026-12-24, eight cores) installed its
packages, drew integrator 1, passed the 140 unit tests and ran both configurations: ``signoff/phalf.toml``
ended SIGNOFF OPEN with the noise row as its only open item, and ``signoff/phalf_integrator1.toml`` ended
SIGNOFF PASS. The lock check is not applicable there, because the clone has no ../shared beside it. The
whole of ``.ci/run`` took 17.9 minutes of wall time and 108.5 CPU minutes (6487 s user and 25 s system).

The levers taken were these: ``reltol=1e-3`` on every bench after the comparison above, one settle deck on
integrator 1 alone for both configurations, the startup copy that started with the outputs high replaced
by the ``ota_start`` DC bench, a psrr window from 4 to 14 us with the offset settling fitted out (see the
design-failure note on the supply rejection window), a response window from 5 to 25 us, a model window from
5 to 15 us, and a 0.2 ns step in the clock bench. The mismatch sample count stays 16. The settle bench
grew from 2.7 to 4.7 us after the crossings (see the design-failure note Settle bench reference lost at ss
with fast passives), which costs about 2.5 CPU minutes in each configuration.

5. Supply-rejection floor
=========================

The worst mismatch sample of the whole run (sample 4, seed 4, tt, 67.6 dB) was run once more outside CI
with the supply tone off, with the same deck at ``reltol=1e-3``, the same 14 us run and the same fit over
4 to 14 us. The fitted differential output at 300 kHz was then 0.36 uV, against 8.30 uV with the tone,
so the floor is 27.3 dB under the figure, more than the 20 dB required. The same sample was also run at
``reltol=1e-4``, with and without the tone. It then read 2.29 uV with the tone (78.8 dB) and 0.21 uV
without it. So at ``1e-3`` an error of about 6 uV that follows the supply tone adds to the output tone,
and the floor run without the tone cannot show it. For this sample it lowers the figure by 11 dB, on the
safe side of the rows. Among the two samples of section 2 it moved the figure by 0.8 dB up and 2.6 dB
down. The figures come from the whole circuit with the mirrored integrator 1 extracted. The first
drawing's worst sample (sample 14, 55.4 dB) had read 34.0 uV with the tone and 2.0 uV without it, 24.6
dB apart.
