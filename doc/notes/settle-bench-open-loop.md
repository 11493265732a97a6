# Settle bench read an integrator without feedback

## 1 Failure

The settle bench was moved from the whole circuit to integrator 1 with its OTA, CMFB, phases and bias,
so that it can serve the drawn block's own configuration. Its first version kept the old stimulus: the
input stepped from -0.3 to +0.3 V differential 30 ns before the measured P2, and the fed-back output
(FBP, FBN) was held at half the supply. It read 0.052 % at tt and -40 C, against 0.011 % for the
whole-circuit bench on the same cells (`signoff sim signoff/phalf.toml settle --corner tt`, schematic).

## 2 Cause

Integrator 1 has no DC feedback of its own. In the whole circuit the loop through K4 holds V1, but with
FBP and FBN fixed the -0.3 V input was integrated for 16 periods before the step, and V1 sat at
-0.37 V differential when the step came. The OTA then settled from deep in its output range, with less
gain, and the error grew.

## 3 Fix

The input and the fed-back output are both held at zero differential until the step, and then step
together, the input to +0.3 V and the fed-back output to -0.3 V, so K1 and K4 both move V1 by full
scale (66.6 mV). The fed-back output is driven through 200 Ohm, near OTA2's closed-loop output
resistance, and K5's switched branch loads V1 as in the filter. On the extracted integrator 1 the
bench reads 0.018 % at tt and -40 C and 0.003 % at 85 C (same command, 2026-12-24).
