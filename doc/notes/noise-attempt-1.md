# Output noise, attempt 1: the first cut of the OTA

## 1 Design

The first cut of phalf_ota was a two-stage Miller OTA with a PMOS pair and cascoded NMOS loads, the same
topology that both later attempts keep. Its sizes are listed in the table below (all devices at l=1u,
currents at tt). Each OTA drew about 280 uA.

| Device | Size | Operating point at tt |
|---|---|---|
| Tail XMT | 24 um | 66 uA |
| Pair XM1, XM2 | 64 um | gm/Id 14.7, gm 0.47 mS, 0.42 pF of gate |
| Loads XM3, XM4 (cascodes XM5, XM6) | 16 um | gm 0.46 mS |
| Drivers XM7, XM8 | 40 um | 104 uA per side, gm 1.36 mS |
| Sources XM9, XM10 (PB) and XM11, XM12 (CMC) | 20 um and 20 um | 55 and 49 uA per side |
| Nulling resistor XRZ1, XRZ2 | rppd 1 by 8 um | |
| Miller capacitor XCC1, XCC2 | 31.5 um square | 1.5 pF |

## 2 Figure

The noise bench first estimated 255.3 uVrms at tt against the limit of 150 uV. That estimate took the
flicker noise off each OTA's spectrum and so had no lower band edge. With the completed estimate, which
adds each OTA's flicker noise from 10 Hz shaped by its transfer to the output, the same OTA gives the
figures below.

| Part | First estimate | Completed estimate, 10 Hz to 4 MHz |
|---|---|---|
| noise_uvrms | 255.3 uV | 260.1 uV |
| kT/C of the switched capacitors | 93.0 uV | 93.0 uV |
| OTA wideband noise, folded | 237.7 uV | 237.7 uV |
| OTA flicker noise | not counted | 49.8 uV |
| OTA2 in P2 (hold), wideband | 198.4 uV | 198.4 uV |
| OTA1 in P2 (transfer), wideband and flicker | 97.3 uV | 97.3 and 45.5 uV |

Moving the Miller capacitors from 1.5 to 2 pF on this cell left the first estimate at 254.7 uV.

## 3 Run

The completed figure comes from `signoff sim signoff/phalf.toml noise --corner tt` on a copy of the
project outside the tree, with spice/phalf_ota.sp taken from the first cut (commit 44c0063) and every
other file as it stands with the third attempt. The OTA is the schematic, and the capacitors of the
integrators are read from their schematics.
