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
flicker noise off each OTA's spectrum and so had no lower band edge. The completed estimate added each
OTA's flicker noise from 10 Hz, shaped by its transfer to the output. The corrected estimate integrates
each OTA part's flicker-free density over the whole swept band and takes the capacitors around each OTA
from block runs. The table gives the three.

| Part | First estimate | Completed estimate, 10 Hz to 4 MHz | Corrected estimate |
|---|---|---|---|
| noise_uvrms | 255.3 uV | 260.1 uV | 240.5 uV |
| kT/C of the switched capacitors | 93.0 uV | 93.0 uV | 93.0 uV |
| OTA wideband noise, folded | 237.7 uV | 237.7 uV | 216.0 uV |
| OTA flicker noise | not counted | 49.8 uV | 50.1 uV |
| OTA2 in P2 (hold), wideband | 198.4 uV | 198.4 uV | 183.5 uV |
| OTA1 in P2 (transfer), wideband and flicker | 97.3 uV | 97.3 and 45.5 uV | 81.1 and 45.8 uV |

Moving the Miller capacitors from 1.5 to 2 pF on this cell left the first estimate at 254.7 uV.

## 3 Correction

The first and completed estimates took each OTA part as its density at 2 MHz times (pi/2) times its
-3 dB frequency, which holds for a single pole only. The variance of a sampled output is the integral of
its whole density, and the spectra of this OTA fall faster than one pole past that frequency, so the
formula read high here. On the same spectrum of OTA2 in P2 it gives 193.1 uV at the OTA's output, where
the integral gives 178.3 uV. With the integral alone, on the old capacitors, the total is 242.2 uV.

The old deck also had typed capacitors: 15 fF on each summing node, 40 and 30 fF of output wiring and
0.2 pF of CMFB load per side. The block runs read 100.3 fF on integrator 1's summing node and 151.5 fF
on its output net from the extraction, and a CMFB load of 75.8 fF while it refreshes and 153.8 fF while
it transfers. They move the total to 240.5 uV. The row stays far out of reach with this OTA.

## 4 Runs

The completed figure comes from `signoff sim signoff/phalf.toml noise --corner tt` on a copy of the
project outside the tree, with spice/phalf_ota.sp taken from the first cut (commit 44c0063) and every
other file as it stands with the third attempt. The OTA is the schematic, and the capacitors of the
integrators are read from their schematics.

The corrected figure comes from `signoff sim noise_run.toml noise --corner tt` on another copy outside
the tree, which holds the whole-band estimate and every cell as it stands now, except spice/phalf_ota.sp
from commit 44c0063. noise_run.toml is signoff/phalf.toml with the noise bench's cell set to phalf_ota
and phalf_integrator1, so that its netlist holds the extracted integrator 1. The OTA is the schematic,
integrator 1 is extracted, and the other blocks are schematics. The 242.2 uV comes from the
same decks and integral on the old capacitors, run from a script kept outside the project.
