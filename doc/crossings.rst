=====================
PHALF block crossings
=====================

1. Runs
=======

The sign-off corners visit slow and cold at low supply (ss_cold) and fast and hot at high supply
(ff_hot). The other crossings that the specification's ranges allow were run once, outside CI, by
``make crossings`` in the folder of the datasheet run, a clean clone of commit 52e4e5a (2026-12-25 from
12:19 UTC, 24.9 minutes beside the release run on eight cores), with every block extracted as in
``signoff/phalf.toml`` and every bench at ``method=gear reltol=1e-3 trtol=14``. It runs each block's
shortest bench through ``signoff sim bench/crossings.toml`` at seven corners, each at its own
temperature, and the response and thd benches at tt with input common modes of 0.5 and 0.7 V. Nothing
there is judged by the tool, so each figure below was read from the run logs and compared with the rows
of the sign-off configuration. The power-down bench is not among them. Section 5 keeps what the earlier
runs of the crossings found.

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
path on the ``ota_start`` DC bench, the phase generator on the clock bench, both integrators on the settle
bench of the whole filter (integrator 1 / integrator 2), and the supply on the power bench. The table
gives the worst value at each corner, with the row that holds it in sign-off.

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
     - 75.2 deg
     - 116.8 deg
     - 66.3 dB
     - 186.5 uA
     - 2.047 ns
     - 0.735 ns
     - 0.0011 / 0.0011 %
     - 22.2 mV
     - 1.453 mW
   * - ff_cold_high
     - 71.5 deg
     - 113.7 deg
     - 64.7 dB
     - 301.1 uA
     - 1.647 ns
     - 0.641 ns
     - 0.0014 / 0.0010 %
     - 11.3 mV
     - 1.528 mW, by hand (section 5)
   * - ff_hot_low
     - 60.8 deg
     - 119.3 deg
     - 59.8 dB
     - 209.9 uA
     - 2.728 ns
     - 0.965 ns
     - 0.0095 / 0.0155 %
     - 4.8 mV
     - 1.320 mW
   * - ss_fast_passives
     - 66.5 deg
     - 122.6 deg
     - 64.9 dB
     - 120.9 uA
     - 2.414 ns
     - 0.882 ns
     - 0.0019 / 0.0002 %
     - 15.9 mV
     - 1.207 mW
   * - ff_slow_passives
     - 67.8 deg
     - 119.1 deg
     - 61.3 dB
     - 269.3 uA
     - 2.401 ns
     - 0.863 ns
     - 0.0000 / 0.0068 %
     - 24.8 mV
     - 1.526 mW
   * - sf
     - 66.4 deg
     - 119.9 deg
     - 62.7 dB
     - 195.4 uA
     - 2.412 ns
     - 0.859 ns
     - 0.0025 / 0.0050 %
     - 6.6 mV
     - 1.351 mW
   * - fs
     - 67.5 deg
     - 121.2 deg
     - 63.8 dB
     - 194.3 uA
     - 2.411 ns
     - 0.898 ns
     - 0.0011 / 0.0020 %
     - 6.5 mV
     - 1.376 mW

The loop bench's operating point stayed inside the windows of its project rows at every corner: OTA input
common mode 0.287 to 0.324 V (row 0.25 to 0.45 V), output common mode 0.504 to 0.676 V (0.35 to 0.85 V)
and CMFB control 0.507 to 0.710 V (0.3 to 0.9 V). With both inputs at the supply, the pair's current
stayed at 7.6 nA or less (row 100 nA) and the output stage was on.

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
     - -0.034 dB
     - -3.039 dB
     - -89.8 dBc
     - 0.616 Vppd
   * - 0.6 V (datasheet run)
     - -0.034 dB
     - -3.038 dB
     - -91.0 dBc
     - 0.616 Vppd
   * - 0.7 V
     - -0.034 dB
     - -3.038 dB
     - -90.0 dBc
     - 0.616 Vppd

The gains moved by at most 0.001 dB and THD by 1.2 dB over the input common-mode range. The run at 0.7 V
ran through with the thd bench's 4 ns steps this time. In the run of the previous landing (commit
533154e) it had stopped at 3.98 us with "Timestep too small" on node vdd, and read -92.0 dBc with steps
of up to 2 ns.

4. Output common mode at low supply
===================================

The startup bench is not among the blocks' shortest benches, but it was also run at ff_hot with the
supply at 1.14 V (``signoff sim signoff/phalf.toml startup --corner ff_hot --at vdd=1.14``, 2026-12-25,
the three blocks extracted). It gave an output common-mode error of 8.0 mV (row 30 mV), and the summing
nodes sat at 0.275 V (row 0.25 to 0.45 V). The first run of the crossings had read 7.9 mV and 0.274 V.
Both runs came before the power-down devices and the longer P1, and this one was not repeated since.

5. Findings
===========

The first run of the crossings (2026-12-24, with the OTA a schematic and integrator 1 in its mirrored
first drawing) found one bench failing, and it was mended:

- The settle bench read 35.3 % at ss_fast_passives, because its reference copy's output common mode ran
  away in its 500 ns phase, started before the summing nodes had settled from the supply ramp. The step
  now comes 3 us after the ramp, and the project row ``settle_hold_cm`` keeps the case (see the
  design-failure note Settle bench reference lost at ss with fast passives).

On this run, with every block extracted, every figure that was read meets its row. One bench stopped and
four results are thin or outside their own scope, and are recorded here rather than mended:

- The power bench at ff_cold_high stopped 6.35 us into its 7 us run with "Timestep too small" on node
  vdd, the failure that the power-down bench met at ff_hot in the first CI run of this landing. Its deck,
  run by hand with abstol at 10 pA, finished and read 1.528 mW, and the power bench now sets that abstol
  (design-failure note Power-down bench stopped at ff_hot with every block extracted). The crossings were
  not run again with it.
- The OTA phase margin falls to 60.8 degrees at ff_hot_low (ff, 1.14 V, 85 C), against 61.5 degrees at
  ff_hot in sign-off. The OTA's DC gain is also lowest there (59.8 dB).
- The output common mode at the end of the settle bench's 500 ns phases reaches 24.8 mV at
  ff_slow_passives (row 30 mV).
- Power reaches 1.528 mW at ff_cold_high and 1.526 mW at ff_slow_passives, both at 1.26 V. The power row
  of the specification is set at the typical corner, where it reads 1.362 mW, so neither is a miss of that
  row.
