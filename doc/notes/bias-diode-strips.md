# Bias layout failing LVS with two cascode drains left open

## 1 Failure

The first drawing of phalf_bias failed LVS in `signoff run signoff/phalf_bias.toml --only drc,lvs`.
Netgen found 8 NMOS devices in the layout against 6 in the schematic (parallel fingers counted as one)
and 14 nets against 12. Two layout nets held a single source or drain each, at the left and right ends
of the cascode row, and the NS1 and NS2 nets of the schematic were left unmatched.

## 2 Cause

XMN1C is diode-connected by Metal1 from its drain strips up to the gate bar above the cascode row. The
bar's Metal1 spans from the first gate's centre to the last gate's centre, as in the OTA. The row ends
with an XMN1C unit at each side, and the outer drain strip of each end unit lies outside that span, so
its Metal1 stopped short of the bar. Those two fingers became devices with a drain of their own, which
could not be merged with the rest of XMN1C, and the match failed on every net that they touch.

## 3 Fix

The cascode bar's Metal1 is extended over the outermost XMN1C drain strips. LVS then matched the 23
devices of each side uniquely, with the dummy transistors and the two dummy resistors dropped as shorted.
