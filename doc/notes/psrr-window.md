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
