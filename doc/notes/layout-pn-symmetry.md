# Unequal P and N wiring in integrator 1's layout

## 1 Failure

The first drawing of integrator 1 gave the whole filter 57.4 dB of supply rejection at tt on its
extraction, without mismatch. That is under the stretch row of 60 dB, and the schematic gives 109.5 dB.
Extracted wiring capacitances come in 104 pairs that are each other's image with P and N exchanged
(SP-VSS and SN-VSS, or SN-A4P and SP-A4N). In 35 pairs the two differed by more than 2 % or 0.1 fF,
whichever is larger. The table below lists some of them.

| P side | fF | N side | fF |
|---|---|---|---|
| SP-VSS | 53.74 | SN-VSS | 49.87 |
| SP-BP | 22.05 | SN-BN | 20.13 |
| A4P-VCMO | 2.41 | A4N-VCMO | 4.16 |
| OUTP-BP | 3.94 | OUTN-BN | 1.29 |
| SN-A4P | 3.03 | SP-A4N | 0.21 |
| INP-FBP | 2.58 | INN-FBN | 0.04 |

## 2 Cause

The array was point-symmetric, so a half turn about its centre mapped every P unit onto its N partner.
The switch column and the channel lines sat on its right side only, where that half turn has no image.
Each P net and its partner had its own line at a different place in the channel, its own switches at
a different height and stubs of different lengths, and it crossed different neighbours.

## 3 Fix

Everything is now mirrored about the array's horizontal centre line. The P rows lie below it and the N
rows above it, so a P net and its partner share one channel position, the P line below the centre line
and the N line above it. Each switch of the P side is placed below the line and repeated as its mirror
image above. The array has nine columns, so that K1 and K4 can sit in the middle column and every
coefficient keeps its centroid at the centre. Its dummy ring stays.

The reset switches XN1S and XP1S join A1P to A1N and have no mirror partner. Each is drawn as one finger
of the schematic's whole width, turned to lie along the centre line, with the A1P strip below the line
and the A1N strip above it. XP1S has two 3 um fingers in the schematic and one 6 um finger in the
layout. LVS matches them after it merges parallel fingers. XN1S has its own ptap left of the channel.

The table below compares the two drawings. Every pair of extracted capacitances is now equal, and the
devices' junction areas are equal too. The figures come from `signoff run
signoff/phalf_integrator1.toml` and from single nominal psrr runs at tt on each extraction
(2026-12-24). The 16 mismatch samples come from `signoff sim signoff/phalf.toml psrr --corner tt`.

| Figure | Before | After |
|---|---|---|
| Pairs outside 2 % or 0.1 fF | 35 of 104 | 0 of 104 |
| Supply rejection at tt, no mismatch | 57.4 dB | 178.3 dB |
| Supply rejection at tt, worst of 16 samples | 55.4 dB (sample 14) | 68.2 dB (sample 4) |
| Area | 22686 um2 | 24883 um2 |
| Wiring capacitance | 709.8 fF | 802.2 fF |
| switch_settle, worst | 0.030 % | 0.020 % |

The 178 dB is the simulator's floor for an exactly symmetric netlist. The wiring grew because of the
six added dummy units and because each side now has two rows that carry a BP track, which raises SP-BP
from 22 to 37 fF. SP-BP lies across the closed summing switch in P2 and from the summing node to VCMI
in P1, where it only loads the OTA input.
