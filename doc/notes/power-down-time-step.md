# Power-down bench stopped at ff_hot with every block extracted

## 1 Failure

In the clean-clone `.ci/run` of commit 9b1679a (2026-12-25, 10:41 UTC), the first with all six blocks
extracted, the power-down bench at ff_hot stopped 5.479 us into its run with "Timestep too small ...
trouble with node vdd", so the four power-down rows had no value there and `signoff/phalf.toml` failed.
The same bench had run at every corner with the CMFBs, the phase generator and the bias as schematics.

## 2 Cause

Not isolated. Run by hand from the CI's deck to 12 us, the failure stayed with the bias as a schematic
(at 5.979 us) and went away with either the phase generator or the CMFB as a schematic, so it comes
from the extracted generator and CMFB together. It is a failure of the Newton iteration at one time
point, not of the step limit: with steps up to 4 ns the run stopped at 11.354 us instead, and 9 ns
passed the first point by chance. More iterations per time point (itl4 40) and a larger gmin (1e-11 S)
failed at the same instant. The default trtol of 7 passed, at 65 % more CPU time.

## 3 Fix

The bench sets abstol to 10 pA (ngspice's default is 1 pA) and keeps its 10 ns step limit. The smallest
current that it judges is the power-down current at ss_cold, 1.95 nA. Run by hand over the whole 48 us,
it passed at all three corners, and at tt and ss_cold every figure equalled that of the CI run to four
digits except the output common-mode error (0.147 against 0.150 mV at tt, 8.295 against 8.289 mV at
ss_cold).

## 4 The power bench

`make crossings` on the datasheet run's folder (commit 52e4e5a) found the same failure in the power bench
at ff_cold_high (ff, 1.26 V, -40 C), which no sign-off corner visits: it stopped 6.35 us into its 7 us run
with "Timestep too small ... trouble with node vdd". Run by hand with abstol at 10 pA it finished and read
1.528 mW, as the crossings of the previous landing did, and at tt it read 1.3624 mW, equal to the
datasheet run. The power bench now sets abstol to 10 pA too. The other benches ran at every sign-off
corner and crossing with the default.
