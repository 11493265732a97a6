# DRC errors in the first drawings of the phase generator

## 1 Failure

The first drawing of phalf_phases matched its schematic but failed the kit's DRC (`signoff run
signoff/phalf_phases.toml --only drc,lvs`). The errors are listed in the table below.

| Rule | Places | Where |
|---|---|---|
| pSD.b, pSD space 0.31 um | 53 | between neighbouring PMOS fingers of both rows |
| M1.d, Metal1 area 0.09 um2 | 3 | the gate pads that take CLK, FB1 and FB2 from Metal3 |

A later drawing, with 2 by 2 via stacks added at the supply straps and pins, failed V1.b (Via1
space 0.22 um) in 24 places, where the single Via1 row along each tie rail ran into those stacks.

## 2 Cause

Every input of a gate is drawn as its own NMOS and PMOS PCells, 0.5 um apart, so that a contact
column and a drain column fit in the channel between them. The kit's pmos PCell draws pSD only
0.18 um beyond its active area, which leaves 0.14 um of pSD gap between two such PCells.

The pads reach from the gate contact to a Via1, Metal2 and Via2 stack at the same height. Their
Metal1 was 0.26 by 0.28 um, 0.073 um2.

The tie rails' Via1 rows were laid out at a 1 um pitch from one end to the other with no regard
to the supply stacks on the same rails.

## 3 Fix

One pSD box covers each row's PMOS from end to end, so the fingers' implants merge. A pad's
Metal1 is drawn 0.1 um longer, 0.26 by 0.38 um. The rail vias stop 1 um short of the end straps
and leave out the VDD stack's place on the N-well tie. The final drawing has no DRC error, and
its LVS, rule check and sign-off rows pass.
