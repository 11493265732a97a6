# Unequal P and N wiring at the OTA's crossing buses

## 1 Failure

The first drawing of phalf_ota gave extracted wiring capacitances that differed between a P net and
its N partner by up to 1.86 fF. The figures come from `signoff extract signoff/phalf_ota.toml` on
that drawing (capacitance only), compared pair by pair with the nets' names exchanged. The table
below lists the largest differences.

| P side | fF | N side | fF |
|---|---|---|---|
| LP-XP | 6.872 | LN-XN | 8.733 |
| LP-VSS | 16.531 | LN-VSS | 14.827 |
| VSS-XP | 42.004 | VSS-XN | 40.956 |
| INP-VDD | 0.081 | INN-VDD | 1.013 |
| INP-PB | 0.893 | INN-PB | 1.488 |

## 2 Cause

The N half of the OTA is the mirror image of the P half, but the input pair, the loads and the
cascodes are interdigitated across the axis, so INP, XP and LP have fingers on both sides. Their two
channel lines were joined by straight Metal4 buses, one for each net, at two different heights. A
mirror image of a bus that crosses the axis is the partner's bus at the same height, so no such pair
can be exact: each bus of the pair saw its own neighbours (INN's bus ran next to the VDD well, XP's
next to the start-up row). The CASC line also ran down the axis, under every bus.

## 3 Fix

Each pair of buses is now twisted on the axis. A net runs at one height on the P side and at the
other on the N side, so both nets see the same wiring but for a bridge of about 2 um: the net turns
in Metal4 on the axis and its partner steps over it in Metal5. CASC now runs in the side channels
like the other shared nets, and XMB2 is turned to lie along the axis with its gate contacted on
both sides.

After the fix the largest difference between named pairs is 0.078 fF (INN-VSS 9.546 fF against
INP-VSS 9.468 fF, 0.8 %), from `signoff extract signoff/phalf_ota.toml` on the final drawing. The
poly bodies of the resistors come out as unnamed nets, which are mirror pairs with equal values.
