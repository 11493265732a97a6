# Output noise over its limit

## 1 Failure

The noise bench estimated 255.3 uVrms at tt against the limit of 150 uV with the first cut of
phalf_ota. kT/C of the switched capacitors gives 93 uV of it. OTA2 in its hold phase (P2), whose output is
the filter output that is read, gave 198 uV on its own.

## 2 Cause

The output noise density of OTA2 in P2 is flat near 14 nV/rtHz from 1 MHz to about 100 MHz, well past
the loop's crossing near 40 MHz, so the sampled variance takes in a bandwidth near 120 MHz. Above the
crossing the first stage's noise current reaches the output through the Miller branch, and the nulling
resistor and the output devices add their own noise, limited only by gm2 against the output load. The
Miller capacitor alone is not the knob: going from 1.5 to 2 pF left the estimate at 254.7 uV.

## 3 Fix so far

The reworked OTA has a wider input pair (gm/Id near 18), 80 uA in the tail, about 150 uA per side in the
second stage, 2 pF Miller capacitors and an 800 Ohm nulling resistor. The estimate is 211.5 uV at tt
(189.7 at ss_cold, 235.5 at ff_hot), with every loop row and the power row still met. The row stays on
the pending list. A hand estimate puts the output stage alone near 100 uV for OTA2 in P2, so the limit
needs a change of topology or of the capacitor budget rather than more sizing.
