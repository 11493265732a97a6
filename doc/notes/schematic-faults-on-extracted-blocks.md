# Schematic faults lost once their blocks were extracted

## 1 Failure

The faults no_nonoverlap and cmc_pull_up_polarity patch the schematics of the phase generator and the
CMFB, and had no build step, because both blocks were simulated from their schematics. Once
`signoff/phalf.toml` simulated every leaf from its extraction, the patched schematic reached no deck:
clock_gap and loop_output_cm would have read the unpatched drawings, and neither fault could be caught.
A build of `make layout` does not help, because `signoff extract` refuses a drawing that no longer
matches its patched schematic.

## 2 Cause

The layout scripts read device sizes from the schematics but draw their own wiring, so a change of a
gate's net in the schematic does not move a wire. Redrawing the slip in the script is a different fault
for each drawing: the phase generator's latch inputs would have to leave their Metal3 pads for the
latch outputs' tracks, which shorts the tracks that those outputs share with the input buffer.

## 3 Fix

Each of the two faults keeps its schematic patch, and its build makes the same change of gate nets in
the block's merged extraction in the fault's copy of the project: the latch's feedback gates move from
fb2 and fb1 to b and a, and the CMC pull-up's gate from pdb to PD. The build stops if a device is left
on the old net. A drawing wired as the patched schematic would match it, so each fault still stands for
a slip that LVS cannot catch, and the rows simulate it with the drawing's wiring. Copying the patched
schematic over the extraction was tried first, and the sign-off tool refused it as no extraction of the
cell, because it held none of the wiring capacitance that Magic finds. Run by hand on such a copy, the
clock bench at ff_hot read gaps of -0.897 to -0.658 ns and the loop bench at tt an output common mode
of 0.045 V, both outside their rows. The layout faults of the OTA, integrator 1 and the phase generator
stay patches of their scripts that LVS must catch.
