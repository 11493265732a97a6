# Model bench stopped on a P1 longer than half a period

## 1 Failure

After the phase generator began to delay its rising clock edge, the model bench of a clean-clone
`.ci/run` of commit a5c8b34 (2026-12-25) stopped at every corner with "P1 switches are closed for 62.85
to 62.85 ns, outside 20 ns to half a period". model_gain_200k and model_own_gain_200k had no value, and
the damping fault aimed at the model could catch nothing.

## 2 Cause

The model's phase-width check took each transfer phase to be shorter than half the clock period, which
held while both phases had equal shares. With P1 now 5.5 to 10.2 ns longer than P2, P1's switches are
closed for up to 63.1 ns.

## 3 Fix

Each phase may now be closed for 20 ns up to a whole period, and P1 and P2 together must stay under one
period, so phases that overlap still fail. Two stand-in generators in tests/cases cover both cases
(tests/test_parameters.py). The model bench of the datasheet run read P2 closed for 55.1 to 55.4 ns and P1
for 62.6 to 63.1 ns.
