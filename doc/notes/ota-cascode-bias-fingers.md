# OTA margin lost to a split cascode bias device

## 1 Failure

To put its drain on the OTA's axis, the cascode bias PMOS XMB1 (w=2u l=1u) was first drawn, and
written in the schematic, as two fingers of 1 um. The OTA's worst phase margin in the whole filter at
ff_hot and 85 C then fell from 62.78 to 61.79 degrees with every block as a schematic (`signoff sim
signoff/phalf.toml loop --schematic --corner ff_hot`), and to 60.80 degrees with both OTAs and
integrator 1 extracted (`signoff sim signoff/phalf.toml loop --corner tt,ss_cold,ff_hot --at
temp=-40,27,85 -j 2`). The row is 60 degrees.

## 2 Cause

XMB1 sets the 5 uA of the cascode bias diode XMB2 and so the cascode gate voltage CASC. The only
change was the finger split, so the kit model of a 1 um wide finger gives XMB1 a different current
from one 2 um finger, which moves CASC and with it the margin. The run does not print CASC, and
the mechanism was not traced further.

## 3 Fix

XMB1 is one 2 um finger again, as before the layout, and is turned to lie along the axis with its
source below, its drain above and its gate contacted on both sides, like XMB2. The drawing stays
symmetric. The worst margin with both OTAs and integrator 1 extracted is 61.78 degrees at ff_hot and
85 C (`signoff sim signoff/phalf.toml loop --corner tt,ss_cold,ff_hot --at temp=-40,27,85 -j 2`),
against 62.51 degrees with the OTA as a schematic and integrator 1 extracted.
