# CMFB loop margin at ff, -40 C and 1.26 V

## 1 Failure

The loop bench at the ff_hot corner moved to -40 C (`signoff sim signoff/phalf.toml loop --corner ff_hot
--at temp=-40`) read pm_cm_deg 44.1 for OTA1 in P1 and 52.0 for OTA2 in P2 with the OTA of the second
noise attempt. On the present tree, where integrator 1 has no estimated wire loads, the same run read
42.5 and 52.0. Fast devices, the cold end and the high supply are each inside the specification's
ranges, but no locked corner combines them. At 85 C the same corner read 86.0.

## 2 Cause

Both failing cases are an OTA in its hold phase, where its CMFB refreshes and senses the outputs through
the two 75 fF sensing capacitors alone. The table gives the common-mode return ratio of OTA1 in P1 at
ff_hot from the loop bench.

| Frequency | -40 C, magnitude and phase | 85 C, magnitude and phase |
|---|---|---|
| 100 Hz | 10.3, -2 deg | 8.8, -1 deg |
| 100 kHz | 1.33, -45 deg | 1.30, -36 deg |
| 200 kHz | 1.24, -70 deg | 1.20, -54 deg |
| 400 kHz | 1.09, -114 deg | 1.00, -93 deg |
| 800 kHz | 0.87, -167 deg | 0.66, -151 deg |
| Crossing | 0.54 MHz, 42.7 deg of margin | 0.40 MHz, 86.0 deg of margin |

Below about 20 kHz the bench's 100 MOhm paths from the outputs to CMC close the loop. Above it, the loop
gain is the divider of the sensing capacitors against the gate capacitance on CMC, times gm of XM11 and
XM12, times the output common-mode resistance. That product sits just above 1 from 25 to 300 kHz, so
the crossing slides along it with small changes of gain. At ff and -40 C it is highest, and the crossing
moves out to 0.54 MHz.

The phase that is lost there comes from the first stage's own common-mode loop. The sense node CM1
follows the first-stage outputs through the bypass capacitors XCB1 and XCB2 (0.3 pF), against the gate
capacitance of the loads and the start-up devices on CM1, and the rest settles through the 1 MOhm of
the sense resistors in parallel. This lag turns the phase through -180 degrees near 0.9 MHz. The
start-up devices of the third noise attempt, wider for the start-up current, add gate capacitance on
CM1 too. With them and 0.3 pF of bypass the margin at ff and -40 C was 50.2 degrees, and on a trial
cell with 12 um start-up devices it went negative (-68 degrees).

## 3 Fix

The bypass capacitors XCB1 and XCB2 are 20 um squares (0.6 pF) instead of 14 um (0.3 pF). CM1 then
follows the first-stage outputs closely enough that the common-mode return ratio rolls off with about
-60 to -85 degrees of phase from 0.2 to 0.8 MHz, and it crosses at 0.16 MHz with 122.6 degrees of margin
at ff and -40 C (0.19 MHz and 121.1 degrees at 85 C). The larger capacitors load the first-stage outputs
in differential mode as well and cost about 3 degrees of pm_diff_deg. On the second attempt's OTA
alone they would have left OTA2 in P2 at 58.6 degrees at ff_hot and 85 C, so the fix is made together
with that attempt's larger Miller capacitor.

The table gives the worst margins of both OTAs in both phases with the fix, from the loop bench in the
project at -40 and 85 C of every corner (and 27 C at tt).

| Corner | pm_cm_deg, worst | pm_diff_deg, worst |
|---|---|---|
| tt, -40 / 27 / 85 C | 121.4 / 121.7 / 121.2 | 73.7 / 68.0 / 63.0 |
| ss_cold, -40 / 85 C | 119.7 / 120.7 | 75.0 / 64.0 |
| ff_hot, -40 / 85 C | 122.9 / 120.0 | 72.6 / 62.4 |

The operating point of the loop bench stays inside its windows at each of these runs.
