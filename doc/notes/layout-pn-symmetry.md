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

## 4 Common-centroid redraw

The mirrored drawing kept each coefficient's P units below the centre line and its N units above it,
47 um apart for C_A, 60 um for K1 and 20 um for K4. A linear capacitance gradient of 0.1 % per 100 um
then gives about 2 fF of C_A imbalance between the sides, against about 1.2 fF of random mismatch at
one sigma.

Both integrators are now drawn with each coefficient's P and N pieces about one centroid, the array
centre. Every N piece is the image of a P piece under a half turn about that centre, and the tracks,
channel lines and switch columns follow, so the whole drawing is its own image under the half turn
with P and N nets exchanged. The P switches lie right of the array and the N switches left of it. A
mirror cannot keep the wiring symmetric once a coefficient has pieces on both sides of its axis,
because the net would have to cross the axis where its partner's image lies. The half turn fixes only
the centre point. Since P and N are images of each other, linear and quadratic gradients cancel
between them in every coefficient.

Two pieces with their centroid on the centre are each other's image under the half turn, so every
coefficient needs at least three pieces per side. K1 and K4 are split into three 10.49 um pieces and
K2 into three 2.1 um pieces, and K5 and K6 keep their three half units. The grid has an odd number of
rows and columns, so that C_A's nine units and the three-piece groups can sum to zero about the centre
cell, which holds a dummy. C_A, C_B and K2 keep one side to a row (see the design-failure note P-to-N
coupling in the first common-centroid array). The nets that both sides share (the phases, VCMI, VCMO
and VDD) join under the top and bottom rows of dummies. P1B and P2B reach no device and are labelled
pads at the centre.

The table below compares the two drawings. Pairs are capacitances between two nets, summed over the
extraction, whose image with P and N exchanged is another pair. The mirrored drawing has 83 such
pairs by this count. Figures come from `signoff run signoff/phalf_integrator1.toml` and `signoff run
signoff/phalf_integrator2.toml` on this change (extracted layouts), from `signoff extract` on the
mirrored drawing, and from `signoff sim signoff/phalf.toml psrr --corner tt` with both integrators
extracted.

| Figure | Integrator 1, mirrored | Integrator 1 | Integrator 2 |
|---|---|---|---|
| P-to-N centroid distance, C_A or C_B | 47 um | 0 | 0 |
| Pieces per side | C_A 9, K1 1, K4 1 | C_A 9, K1 3, K4 3 | C_B 6, K5 3, K6 3, K2 3 |
| Extracted P/N pairs | 83 | 95 | 92 |
| Largest difference in a pair | 0 | 0 | 0 |
| Wiring | 802.2 fF | 1271.5 fF | 1268.1 fF |
| Area | 24883 um2 | 33930 um2 | 33707 um2 |
| switch_settle, worst | 0.0056 % | 0.0054 % | 0.0079 % |

With both integrators extracted, the psrr bench at tt read 68.5 dB for the worst of its 16 mismatch
samples (sample 6, the samples spanning 68.5 to 86.7 dB), against 67.6 dB (sample 4) for the mirrored
integrator 1 beside integrator 2's schematic, both at reltol 1e-3. The response bench at tt read
-0.037 dB at 50 kHz and -3.041 dB at 200 kHz (`signoff sim signoff/phalf.toml response --corner tt`).

The drawings grew because each side has its own switch column and channel, and because the shared
nets run the full height on both sides and cross the array twice. Each phase line now carries about
75 fF of wiring in each integrator, against about 15 fF in the mirrored drawing.

`capacitor_array.pieces(CELL)` in layout/capacitor_array.py gives each piece's coefficient, side and
centre in um, in the layout's coordinates, and `python3 layout/capacitor_array.py CELL` prints the same
as a table.
