# Loop bench stalled by segmented sense resistors

## 1 Failure

In the first drawing of phalf_ota each 680 um rhigh sense resistor (XRC1, XRC2) was folded into 16
series segments of 42.5 um, each its own device joined to the next in Metal1. LVS merged them and
passed. The loop bench of the whole filter, with both OTAs extracted, then did not finish at ff_hot
and 27 C within its 5 minute limit, in `signoff sim signoff/phalf.toml loop --corner
tt,ss_cold,ff_hot --at temp=-40,27,85 -j 2`. Its log repeats "singular matrix: check nodes
xota1.net_n16_n72_28 and xota2.net_n16_n72_28", an inner node of the sense resistor, before each
operating point, and the last dynamic gmin stepping never ended. The same deck run directly in
ngspice was still stepping after two minutes and was stopped. The other eight corner and
temperature runs finished, some with the same warning.

## 2 Cause

Each segmented resistor puts 15 inner nodes into every extracted OTA, joined to the rest of the
circuit only through the kit's r3_cmc resistor model and through a few tenths of a femtofarad of
wiring. The operating point of the loop bench (two OTAs, both CMFBs, the 1 GOhm and 100 MOhm bench
paths) was badly enough conditioned there that ngspice took them for singular. The schematic has no
such node, because each sense resistor is one device.

## 3 Fix

Each sense resistor is drawn as one rhigh PCell with 15 bends (16 stripes of 41.19 um at a poly space
of 0.9 um), and the schematic gives the same l, b and ps. The model's effective length, 16 l plus 15
bends of (2/1.85) 0.46 um plus ps each, is 680.0 um as before. The extraction keeps the PCell's
parameters, and LVS passes. The loop bench at ff_hot and 27 C then ran in 41 s of CPU with no
warning (`signoff sim signoff/phalf.toml loop --corner ff_hot --at temp=27 -j 2`), and the whole
sweep finished at every corner and temperature.
