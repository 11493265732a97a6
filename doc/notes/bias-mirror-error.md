# Bias mirror carrying 19 % too much

## 1 Failure

The first cut of phalf_bias mirrored IBIAS into the PB reference with a plain NMOS pair. At tt the PB
diode carried 11.9 uA instead of 10 uA, so every OTA current biased from PB was high by the same share.

## 2 Cause

The mirror output drives the PB diode, whose gate sits near 0.6 V, while the IBIAS diode's drain sits at
its own gate voltage, about 0.22 V lower. The output conductance of the short mirror turns that drain
difference into the error.

## 3 Fix

A cascode (w=32u l=0.5u ng=16, gate on IBIAS) is stacked on the diode and on the mirror, so both drains
sit at the same voltage. The PB current is now 11.1 uA at tt with the bench's 1 MOhm in parallel with the
10 uA source, which itself adds 0.7 to 0.9 uA to the diode current. The figures come from a schematic
operating point at tt, ss_cold and ff_hot.
