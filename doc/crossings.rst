=====================
PHALF block crossings
=====================

1. Runs
=======

The sign-off corners visit slow and cold at low supply (ss_cold) and fast and hot at high supply
(ff_hot). The other crossings that the specification's ranges allow were run once, outside CI, by
``make crossings`` (2026-12-24, present OTA, mirrored drawing of integrator 1 extracted). It runs each
block's shortest bench through ``signoff sim bench/crossings.toml`` at seven corners, and the response and
thd benches at tt with input common modes of 0.5 and 0.7 V. The whole target took 12.3 minutes of wall
time and 32 CPU minutes. The settle bench failed at ss_fast_passives there (section 5). After its fix it
was run again at the seven corners on its own (``signoff sim bench/crossings.toml settle --corner
CORNER``), and its figures below come from that run. Nothing there is judged by the tool, so each figure
below was read from the run logs and compared with the rows of the sign-off configuration.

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
     - 76.5 deg
     - 118.3 deg
     - 66.3 dB
     - 186.7 uA
     - 1.942 ns
     - 0.727 ns
     - 0.0048 %
     - 17.4 mV
     - 1.435 mW
   * - ff_cold_high
     - 72.7 deg
     - 122.0 deg
     - 64.7 dB
     - 301.5 uA
     - 1.662 ns
     - 0.635 ns
     - 0.0034 %
     - 11.6 mV
     - 1.514 mW
   * - ff_hot_low
     - 61.7 deg
     - 122.7 deg
     - 59.9 dB
     - 218.6 uA
     - 2.616 ns
     - 0.962 ns
     - 0.0031 %
     - 5.0 mV
     - 1.308 mW
   * - ss_fast_passives
     - 67.6 deg
     - 124.6 deg
     - 64.9 dB
     - 120.9 uA
     - 2.265 ns
     - 0.855 ns
     - 0.0020 %
     - 12.1 mV
     - 1.197 mW
   * - ff_slow_passives
     - 68.7 deg
     - 121.2 deg
     - 61.3 dB
     - 277.3 uA
     - 2.348 ns
     - 0.860 ns
     - 0.0031 %
     - 23.1 mV
     - 1.510 mW
   * - sf
     - 67.5 deg
     - 121.8 deg
     - 62.7 dB
     - 197.9 uA
     - 2.315 ns
     - 0.862 ns
     - 0.0049 %
     - 0.4 mV
     - 1.339 mW
   * - fs
     - 68.7 deg
     - 123.4 deg
     - 63.8 dB
     - 194.9 uA
     - 2.297 ns
     - 0.876 ns
     - 0.0030 %
     - 7.4 mV
     - 1.364 mW

The loop bench's operating point stayed inside the windows of its project rows at every corner: OTA input
common mode 0.288 to 0.325 V (row 0.25 to 0.45 V), output common mode 0.504 to 0.680 V (0.35 to 0.85 V)
and CMFB control 0.507 to 0.709 V (0.3 to 0.9 V). With its inputs at three quarters of the supply, the
OTA's output moved to 1.04 to 1.19 V, so its output stage was on at every corner.

3. Input common mode
====================

The response and thd benches were run at tt with the input common mode at the two ends of its range. The
table gives their figures beside those of the sign-off run at 0.6 V.

.. list-table::
   :header-rows: 1

   * - Input common mode
     - Gain at 50 kHz
     - Gain at 200 kHz
     - THD at 100 kHz
     - Peak of V1
   * - 0.5 V
     - -0.026 dB
     - -3.064 dB
     - -90.6 dBc
     - 0.616 Vppd
   * - 0.6 V (sign-off run)
     - -0.027 dB
     - -3.064 dB
     - -92.2 dBc
     - 0.616 Vppd
   * - 0.7 V
     - -0.027 dB
     - -3.064 dB
     - -91.7 dBc
     - 0.616 Vppd

The gains moved by at most 0.001 dB and THD by 1.6 dB over the input common-mode range.

4. Output common mode at low supply
===================================

The startup bench is not among the blocks' shortest benches, but it was also run once at ff_hot with the
supply at 1.14 V (``signoff sim signoff/phalf.toml startup --corner ff_hot --at vdd=1.14``). It gave an
output common-mode error of 7.9 mV (row 30 mV), and the summing nodes sat at 0.274 V (row 0.25 to
0.45 V).

5. Findings
===========

One bench failed at a crossing, and was mended:

- The settle bench read 35.3 % at ss_fast_passives, because its reference copy's output common mode ran
  away in its 500 ns phase, started before the summing nodes had settled from the supply ramp. The step
  now comes 3 us after the ramp, and the project row ``settle_hold_cm`` keeps the case (see the
  design-failure note Settle bench reference lost at ss with fast passives). The bench then read 0.0020 %
  and 12.1 mV there.

Every other row read at the crossings is met. Two figures are thin or outside their own scope, and are
recorded here rather than mended:

- The OTA phase margin falls to 61.7 degrees at ff_hot_low, as at ff_hot in sign-off (62.5 degrees). The
  OTA's DC gain is also lowest there (59.9 dB).
- Power reaches 1.514 mW at ff_cold_high and 1.510 mW at ff_slow_passives, both at 1.26 V. The power row
  of the specification is set at the typical corner, where it reads 1.351 mW, so neither is a miss of that
  row.
