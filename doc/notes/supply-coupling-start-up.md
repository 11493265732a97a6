# Model supply coupling read on the common-mode start-up

## 1 Failure

The model bench first read each integrator's supply coupling from one nominal run of the whole circuit
with the psrr bench's 20 mV, 300 kHz supply tone, fitting the tone beside a quadratic drift on the
sampled plate voltages. The change of K4's plate voltage per transfer came out at 66 mV per volt of
supply over 3 to 10 us, and at 138 mV per volt over 4 to 14 us of a longer run (tt, integrator 1
extracted). The coupling of C_A moved from 18 to 27 mV per volt in the same way. A figure that depends on
its window by a factor of two is not a measurement of the supply path.

## 2 Cause

The common mode of the summing nodes, the bottom plates and the outputs is still settling from the
supply ramp through the first microseconds, with a ringing of the two CMFB loops. Its part near 300 kHz
is larger than the tone's part on the common-mode plate voltages (about 1 mV), and a quadratic drift
does not take it out.

## 3 Fix

The bench now runs the same deck twice, with the tone and without it, and subtracts the sampled
sequences of the second run from those of the first before the fit. The start-up is the same in both
runs, so it cancels. Over windows from 2 to 10 us, 3 to 10 us, 4 to 14 us and 6 to 14 us K4's coupling
then read 119.5 to 121.7 mV per volt, and that of C_A 21.0 to 21.3 mV per volt. The bench keeps 3 to
10 us of a 10.2 us run. The second run costs about 90 CPU seconds a corner.

With one capacitor unit widened by 60 fF on one side (the `supply-check` make target, nominal
transistors, tt), the model then agreed with the transistors' psrr bench within about 1 dB for K4, C_A
and C_B. With the coupling of the first bench, the model read 6.2 dB too high for K4.
