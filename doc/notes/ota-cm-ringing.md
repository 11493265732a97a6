# OTA common-mode loop ringing near 1 MHz

## 1 Failure

The first cut of phalf_ota sensed its first-stage common mode through two rhigh resistors of 2 MOhm (XP and XN to CM1) with nothing in parallel. The loop bench then read pm_cm_deg between -70 and -25 degrees at tt, in both phases of both OTAs. The return ratio of the common-mode loop showed a resonant peak between 0.6 and 1 MHz, where its phase fell through -180 degrees.

## 2 Cause

The sense node CM1 carries the gates of the loads and of the start-up devices (about 230 fF). With 1 MOhm of sense resistance seen in common mode, it adds a pole near 1 MHz to the first-stage common-mode loop. That loop is nested inside the CMFB loop, which crosses in the same range, and the two ring together. With 100 kOhm of sense the pole moves up and the loop is stable, but the resistors then load the first stage and the DC gain falls from 67 to 58 dB.

## 3 Fix

A cap_cmim of 14 by 14 um (about 300 fF) is placed across each sense resistor (XCB1, XCB2). CM1 then follows the first-stage outputs above a few hundred kHz, and the sense resistors stay at 2 MOhm. The loop bench reads pm_cm_deg of 78 to 140 degrees over tt, ss_cold and ff_hot. In differential mode the capacitors load the first-stage outputs, which lowers pm_diff_deg by about 5 degrees.
