=====================
PHALF simulation cost
=====================

1. Cost of the whole circuit
============================

The transistor transients of the whole circuit set the cost of the sign-off run. They are counted in
simulated microseconds. A whole-circuit transient at tt takes 20 to 22 CPU seconds per simulated
microsecond (response bench, 28 us in 619 s, and psrr bench, 20 us in about 400 s a sample), with eight
runs sharing the eight cores. Most time points fall on the clock edges, about 600 a clock period, so the
cost scales with the simulated time and hardly with the signal.

2. Bench times
==============

The table gives each bench's runs in the whole run of ``signoff run signoff/phalf.toml`` on the schematic
(2026-12-23, eight cores), the wall time of its longest run, and the time limit set from it in
``signoff/phalf.toml`` with a margin for a slower machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated per run
     - Runs
     - Longest run
     - All runs
     - Limit
   * - response
     - 28 us
     - 3 corners
     - 641 s
     - 1871 s
     - 35 min
   * - thd
     - 28 us
     - 3 corners
     - 651 s
     - 1894 s
     - 35 min
   * - psrr
     - 20 us
     - 16 mismatch samples at tt
     - 435 s
     - 6437 s
     - 30 min
   * - startup
     - 3 copies of 12 us
     - 3 corners
     - 933 s
     - 2639 s
     - 45 min
   * - settle
     - 2 copies of 3.7 us, tight tolerances
     - 3 corners, 2 temperatures
     - 365 s
     - 2014 s
     - 20 min
   * - model
     - 18 us and an OTA AC run
     - 3 corners
     - 389 s
     - 1126 s
     - 30 min
   * - power
     - 7 us
     - tt
     - 142 s
     - 142 s
     - 10 min
   * - clock
     - 0.48 us
     - 3 corners, 2 temperatures
     - 47 s
     - 261 s
     - 10 min
   * - loop
     - AC only
     - 3 corners
     - 6 s
     - 13 s
     - 5 min
   * - noise
     - AC and .noise only
     - tt
     - 1 s
     - 1 s
     - 5 min

The rows took 36 minutes of wall time and the four planted faults 9.4 minutes more. The whole run took
45.7 minutes of wall time and 292 CPU minutes. After that run the settle bench was moved to a step at
2.1 us and a 2.7 us run. The next whole run, made by ``.ci/run`` on a clean clone with that change,
took 35.4 minutes for the rows, 9.3 minutes for the faults, 44.8 minutes of wall time in all and
280 CPU minutes.

3. Against the 30 minute aim
============================

The whole run is over the 30 minute aim. The windows are those of the plan's CPU table except in two
benches. The psrr bench reads 10 to 20 us instead of 5 to 15 us, because the mismatch offset is still
settling before 10 us and a window from 5 us read that drift as a supply tone (see the design-failure
note on the supply rejection window). The startup bench runs a third copy that starts with the outputs
high, and ramps of 0.1 and 2 us, for the second reading of the plan. The mismatch sample count is not
reduced.

4. Supply-rejection floor
=========================

The worst mismatch sample of the whole run (sample 10, seed 10, tt, 63.3 dB) was run once more outside
CI with the supply tone off, with the same 20 us deck and the same 10 to 20 us window. The differential
output then held 0.59 uV at 300 kHz, against 13.6 uV with the tone, so the floor is 27.3 dB under the
figure, more than the 20 dB required. The figures come from the schematic.
