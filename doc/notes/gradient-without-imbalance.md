# Gradient run stopped on the common-centroid arrays

## 1 Failure

`make gradient` on the netlists of the model bench at tt (three blocks extracted, 2026-12-25) stopped
with `gradient: error: the model has no supply coupling` and printed no figure.

## 2 Cause

The run scaled the nominal capacitors by a linear gradient and took the model's supply rejection of that
one circuit. On the common-centroid arrays every coefficient's P and N pieces share one centroid, so the
gradient scales both sides alike and leaves no P-N imbalance. The model's supply gain to the output is
then exactly zero, and its rejection has no finite value, which the model refuses. The script had been
tested on the first drawing of integrator 1 alone, where the gradient leaves 2.1 fF on C_A.

## 3 Fix

model/gradient.py now prints each coefficient's imbalance under the gradient, and the supply rejection of
the gradient alone only where an imbalance is left. It also adds the gradient to each of the model's 4000
capacitor draws (the same seed as the model bench) and prints the worst draw, the worst of 16 and the
median beside the same figures without the gradient. On the present arrays the imbalance is 0 aF in all
seven coefficients along both axes, and the three rejection figures are equal with and without the
gradient (71.3, 76.5 and 83.8 dB). tests/test_gradient.py checks the present arrays and the first drawing on the draws.
