# Kit DRC errors on the first CMFB drawing

## 1 Failure

The first drawing of phalf_cmfb matched its schematic, but the kit's DRC found 12 errors of three rules
(`signoff run signoff/phalf_cmfb.toml --only drc,lvs`). The table lists them.

| Rule | Errors | Place |
|---|---|---|
| M1.d, Metal1 area under 0.09 um2 | 2 | XPDC's gate contacts at both ends of its gate |
| M1.b, Metal1 space or notch under 0.18 um | 4 | between the VDD bar and the source strips of XPDIP and XPDC |
| M3.b, Metal3 space under 0.21 um | 6 | side pins of neighbouring buses (RB and TB, VCMO and PD, T and R) |

## 2 Cause

XPDC's gate contacts were lone Metal1 pads of 0.26 by 0.3 um, where those of XPDIP and XPDIN merge with
their stubs to the PD track. The source strips of XPDIP and XPDC were joined by a narrow Metal1 link
with the VDD bar across it, which left notches of 0.12 um between the bar and each strip. The side pins
were Metal3 squares of 0.5 um on buses 0.6 um apart.

## 3 Fix

The contact pads at the ends of a turned gate are 0.3 by 0.34 um. One Metal1 block as wide as XPDIP
covers both source strips and the gap between them, and the 0.3 um VDD bar lies inside it. The side
pins are 0.5 um wide and 0.3 um tall, which leaves 0.3 um between neighbours. The next run found no
DRC error, and LVS still matched.
