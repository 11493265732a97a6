# Output noise folded as a single pole

## 1 Failure

The noise bench estimated 170.8 uV at tt for the present design. It took each OTA part (each OTA in each
phase, from the .noise spectrum of its deck) as its density at 2 MHz times (pi/2) times its -3 dB
frequency. Integrating the same spectra, flicker taken off, gave a total near 183 uV.

## 2 Cause

The variance of a sampled output is the integral of its whole density, and level times (pi/2) times the
-3 dB frequency equals it for a single pole only. In closed loop the spectrum of the present OTA rises
toward the loop's crossing before it falls, once the Miller capacitor shorts and the output stage's
noise shows (OTA1 in P1 from 8.6 nV/rtHz at 2 MHz to 10.8 nV/rtHz at 42 MHz). The table compares the two
on the same spectra, at each OTA's output, with the capacitors that the deck then had (noise bench at tt,
OTA schematic).

| Part | Single pole | Whole-band integral |
|---|---|---|
| OTA1 in P1 (hold) | 125.0 uV | 147.5 uV |
| OTA1 in P2 (transfer) | 137.5 uV | 154.6 uV |
| OTA2 in P1 (transfer) | 121.3 uV | 130.3 uV |
| OTA2 in P2 (hold) | 116.4 uV | 128.2 uV |

The error has no fixed sign. The first cut of the OTA (Cc 1.5 pF) has spectra that fall faster than one
pole, and there the formula read high (193.1 against 178.3 uV for OTA2 in P2).

## 3 Fix

The noise bench now integrates each part's density over the whole swept band (1 kHz to 100 GHz, 40
points a decade), in trapezoids over log f. The fitted share of A/f^2 + K/f is taken off at every
frequency before the integral. K/f comes back shaped by the filter's transfer from 10 Hz, and A/f^2 (the
pair's gate current on the deck's feedback capacitor) is left out. The integral, the two terms taken off
and ngspice's own onoise_total are printed for each part, and the bench fails when the first three do
not add up to the last within 2 %, or when the density at the end of the sweep still holds more than
2 % of the variance in S^2 f.

The capacitors around each OTA now come from block runs as well, in place of typed values (design-failure
note Typed parameters in the model and the noise deck). With both, the present design reads 182.8 uV at
tt.

## 4 Runs

The single-pole and integral figures of section 2 come from the noise decks of the bench at tt, run with
the old capacitors from a script outside the project, on the present OTA and the first cut (commit
44c0063). The 182.8 uV comes from `signoff sim noise_run.toml noise --corner tt` on a copy of the project
whose noise bench lists phalf_ota and phalf_integrator1, so that its netlist holds the extracted
integrator 1 (OTA schematic). The records of the three attempts carry their corrected figures.
