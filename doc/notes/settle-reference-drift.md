# Settle reference drifted with its output common mode

## 1 Failure

The whole-filter settle bench read integrator 1's error as 0.017 % at tt and -40 C
(`signoff sim signoff/phalf.toml settle --corner tt`, figure error_int1_end_pct). Yet the fast copy's
V1 at the end of its P2 matched the slow copy's V1 at the same time into the long P2 within 0.1 uV.

## 2 Cause

In a long phase the slow copy's output common mode moves, as described in the design-failure note
Settle bench reference lost at ss with fast passives, section 2. In the long P2 V1's common mode rose
from -28 to -7.5 mV, and the differential V1 followed at -2.4 uV per 100 ns. About 5e-4 of the
common-mode move appears in the differential output, and up to 1.5e-3 for integrator 2. Over the 440 ns
between the fast copy's read point and the end of the long phase this is 4 to 14 uV on V1 (up to 0.02 %
of its 68 mV step) at the sign-off corners, and up to 3 uV on the filter output in the bench's read P1
(12 uV in the fourth P1 after the step). The drift is of either sign relative to the settling error, so
the end-of-phase reading can also hide error. At ss_cold and 85 C it read integrator 2's error in the
fourth P1 after the step as 0.0066 %, where the error with the drift taken out is 0.027 %.

A later step does not remove the drift. With the step 6 us after the supply ramp the common mode still
moved by 5 mV in the long P2 at tt and -40 C, and V1 drifted 0.5 uV per 100 ns. A shorter long phase
trades drift against the slow copy's own settling, which still moved its output by 1 uV 125 ns into the
phase.

## 3 Fix

The slow copy's output is read a second time 250 ns before the end of each long phase. The slope between
that sample and the end is taken as the drift, and the reference step is read back along it to the time
into the phase at which the fast copy is read. Fitted over 200 to 495 ns into the long phase, the drift is
a straight line within 0.35 uV. error_pct is the error against this reference. The bench still prints the
end-of-phase figures (error_int1_end_pct, error_int2_end_pct) and the drift it took out (v1_drift_uv,
out_drift_uv).
