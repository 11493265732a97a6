# Supply rejection read on a start-up drift

## 1 Failure

The psrr bench first read its three tone periods from 5 to 15 us. Its worst mismatch sample gave
52.1 dB at tt. The same sample run once without the supply tone still showed 28.6 uV at 300 kHz on the
differential output, only 4.8 dB under the 49.5 uV read with the tone. The floor must be 20 dB below
the figure, so the figure was not a measurement of the supply path.

## 2 Cause

With mismatch the differential output carries an offset of a few millivolts, and that offset is still
settling after the supply ramp. Between 5 and 9 us it drifts by about 200 uV, and a DFT over a window
that starts there reads part of the drift as a 300 kHz tone.

## 3 Fix

The bench now runs 20 us and reads 10 to 20 us. From 10 us the same sample without the tone shows
under 1 uV at 300 kHz (read over 10 to 15 us of the 15 us run). The longer run costs 5 us a sample,
which is recorded in the CPU table.

## 4 Shorter window with a fitted drift

The 20 us run was too costly for 16 samples in CI. The settling offset is the filter's own response to
the start-up offset, a ringing at the pole pair of the biquad (about 142 kHz, 1.1 us decay), so a
polynomial drift fit still left 14 uV at 300 kHz in a window from 4 us with the tone off. The
measurement now fits the tone beside a quadratic and that damped pair, taken from the Butterworth
design poles, and reads three tone periods from 4 to 14 us of a 14 us run. On samples 1 and 2 at tt
(schematic, reltol=1e-3, runs of the psrr bench with and without its tone over 20 us) the fitted window
from 4 us gave 70.7 and 71.4 dB against 70.4 and 72.4 dB from 10 to 20 us, and the tone-off floor lay
36.4 and 30.6 dB under the figure.
