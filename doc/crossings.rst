=====================
PHALF block crossings
=====================

1. Runs
=======

The sign-off corners visit slow and cold at low supply (ss_cold) and fast and hot at high supply
(ff_hot). The other crossings that the specification's ranges allow were run once, outside CI, by
``make crossings`` in the working tree of commit 52e66cd (2026-12-25 from 03:31 UTC, about 14 minutes on
eight cores), with the OTA and both integrators extracted as in ``signoff/phalf.toml`` and every bench at
``method=gear reltol=1e-3 trtol=14``. It runs each block's shortest bench through ``signoff sim
bench/crossings.toml`` at seven corners, and the response and thd benches at tt with input common modes of
0.5 and 0.7 V. Nothing there is judged by the tool, so each figure below was read from the run logs and
compared with the rows of the sign-off configuration. The first run of the crossings (2026-12-24, with the
OTA a schematic and integrator 1 in its mirrored first drawing) is summarised in section 5.

The corners are listed in the table below. Passives at bcs are fast (low resistance and capacitance),
at wcs slow.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_high
     - ss
     - 1.26 V
     - -40 C
     - wcs
   * - ff_cold_high
     - ff
     - 1.26 V
     - -40 C
     - bcs
   * - ff_hot_low
     - ff
     - 1.14 V
     - 85 C
     - bcs
   * - ss_fast_passives
     - ss
     - 1.14 V
     - -40 C
     - bcs
   * - ff_slow_passives
     - ff
     - 1.26 V
     - 85 C
     - wcs
   * - sf
     - sf
     - 1.2 V
     - 27 C
     - typical
   * - fs
     - fs
     - 1.2 V
     - 27 C
     - typical

2. Block figures
================

The OTA and CMFB are read on the loop bench (both OTAs in both phases, worst of the four), the start-up
path on the ``ota_start`` DC bench, the phase generator on the clock bench, integrator 1's input branch on
the settle bench, and the supply on the power bench. The table gives the worst value at each corner,
with the row that holds it in sign-off.

.. list-table::
   :header-rows: 1

   * - Corner
     - OTA margin (60 deg)
     - CMFB margin (60 deg)
     - OTA DC gain
     - Start-up current (100 uA)
     - Gap (1 ns)
     - Advance (0.5 ns)
     - Settling (0.05 %)
     - Hold common mode (30 mV)
     - Power
   * - ss_cold_high
     - 75.3 deg
     - 117.0 deg
     - 66.3 dB
     - 186.6 uA
     - 1.848 ns
     - 0.737 ns
     - 0.0062 %
     - 22.5 mV
     - 1.453 mW
   * - ff_cold_high
     - 71.6 deg
     - 113.5 deg
     - 64.7 dB
     - 301.1 uA
     - 1.596 ns
     - 0.631 ns
     - 0.0041 %
     - 12.6 mV
     - 1.525 mW
   * - ff_hot_low
     - 60.9 deg
     - 119.5 deg
     - 59.8 dB
     - 209.9 uA
     - 2.550 ns
     - 0.958 ns
     - 0.0033 %
     - 5.5 mV
     - 1.317 mW
   * - ss_fast_passives
     - 66.5 deg
     - 122.9 deg
     - 64.9 dB
     - 120.9 uA
     - 2.149 ns
     - 0.866 ns
     - 0.0027 %
     - 13.4 mV
     - 1.205 mW
   * - ff_slow_passives
     - 67.9 deg
     - 119.2 deg
     - 61.3 dB
     - 269.3 uA
     - 2.250 ns
     - 0.855 ns
     - 0.0033 %
     - 27.4 mV
     - 1.522 mW
   * - sf
     - 66.4 deg
     - 120.1 deg
     - 62.7 dB
     - 195.4 uA
     - 2.231 ns
     - 0.852 ns
     - 0.0057 %
     - 0.8 mV
     - 1.349 mW
   * - fs
     - 67.5 deg
     - 121.4 deg
     - 63.8 dB
     - 194.3 uA
     - 2.223 ns
     - 0.886 ns
     - 0.0037 %
     - 8.9 mV
     - 1.375 mW

The loop bench's operating point stayed inside the windows of its project rows at every corner: OTA input
common mode 0.288 to 0.324 V (row 0.25 to 0.45 V), output common mode 0.504 to 0.682 V (0.35 to 0.85 V)
and CMFB control 0.507 to 0.709 V (0.3 to 0.9 V). With both inputs at the supply, the pair was cut off at
every corner (gate-source voltage 0.032 to 0.118 V, current under 8 nA) and the output stage was on.

3. Input common mode
====================

The response and thd benches were run at tt with the input common mode at the two ends of its range. The
table gives their figures beside those of the datasheet run at 0.6 V.

.. list-table::
   :header-rows: 1

   * - Input common mode
     - Gain at 50 kHz
     - Gain at 200 kHz
     - THD at 100 kHz
     - Peak of V1
   * - 0.5 V
     - -0.036 dB
     - -3.039 dB
     - -88.6 dBc
     - 0.616 Vppd
   * - 0.6 V (datasheet run)
     - -0.037 dB
     - -3.039 dB
     - -90.7 dBc
     - 0.616 Vppd
   * - 0.7 V
     - -0.037 dB
     - -3.039 dB
     - -89.6 dBc
     - 0.616 Vppd

The gains moved by at most 0.001 dB and THD by 2.1 dB over the input common-mode range.

4. Output common mode at low supply
===================================

The startup bench is not among the blocks' shortest benches, but it was also run at ff_hot with the
supply at 1.14 V (``signoff sim signoff/phalf.toml startup --corner ff_hot --at vdd=1.14``, 2026-12-25,
the three blocks extracted). It gave an output common-mode error of 8.0 mV (row 30 mV), and the summing
nodes sat at 0.275 V (row 0.25 to 0.45 V). The first run of the crossings had read 7.9 mV and 0.274 V.

5. Findings
===========

On the first run of the crossings one bench failed, and was mended:

- The settle bench read 35.3 % at ss_fast_passives, because its reference copy's output common mode ran
  away in its 500 ns phase, started before the summing nodes had settled from the supply ramp. The step
  now comes 3 us after the ramp, and the project row ``settle_hold_cm`` keeps the case (see the
  design-failure note Settle bench reference lost at ss with fast passives).

With the three blocks extracted every row read at the crossings is met. Three figures are thin or outside
their own scope, and are recorded here rather than mended:

- The OTA phase margin falls to 60.9 degrees at ff_hot_low (ff, 1.14 V, 85 C), against 61.7 degrees with
  the OTA a schematic on the first run, and against 61.6 degrees at ff_hot in sign-off. The OTA's DC gain
  is also lowest there (59.8 dB).
- The output common mode of integrator 1 at the end of the settle bench's 500 ns phase reaches 27.4 mV
  at ff_slow_passives (row 30 mV), against 23.1 mV on the first run.
- Power reaches 1.525 mW at ff_cold_high and 1.522 mW at ff_slow_passives, both at 1.26 V. The power row
  of the specification is set at the typical corner, where it reads 1.361 mW, so neither is a miss of that
  row.
