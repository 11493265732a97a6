# Output noise, attempt 2: the reworked OTA

## 1 Design

The second attempt kept the topology of the first cut and widened every stage. The pair was doubled in
width for a higher gm/Id, the tail and the second stage got more current, and the Miller capacitors and
nulling resistors grew. The table gives the sizes (all devices at l=1u, currents at tt). Each OTA drew
about 423 uA, and the whole filter 1.073 mW at tt.

| Device | Size | Operating point at tt |
|---|---|---|
| Tail XMT | 32 um | 88 uA |
| Pair XM1, XM2 | 128 um | gm/Id 16.8, gm 0.73 mS, 0.78 pF of gate |
| Start-up XMS1, XMS2 | 4 um | 0.5 uA each |
| Loads XM3, XM4 (cascodes XM5, XM6) | 20 um | gm 0.60 mS |
| Sense bypass XCB1, XCB2 | 14 um square | 0.3 pF |
| Drivers XM7, XM8 | 60 um | 165 uA per side, gm 2.11 mS |
| Sources XM9, XM10 (PB) and XM11, XM12 (CMC) | 20 um and 40 um | 55 and 109 uA per side |
| Nulling resistor XRZ1, XRZ2 | rppd 2 by 6 um | 810 Ohm |
| Miller capacitor XCC1, XCC2 | 36.4 um square | 2 pF |

## 2 Figure

The first estimate was 211.5 uV at tt, with every loop row and the power row met. The completed estimate
added flicker noise from 10 Hz. The corrected estimate integrates each OTA part's flicker-free density
over the whole swept band and takes the capacitors around each OTA from block runs. The table gives the
three.

| Part | First estimate | Completed estimate, 10 Hz to 4 MHz | Corrected estimate |
|---|---|---|---|
| noise_uvrms | 211.5 uV | 215.1 uV | 214.8 uV |
| kT/C of the switched capacitors | 93.0 uV | 93.0 uV | 93.0 uV |
| OTA wideband noise, folded | 190.0 uV | 190.0 uV | 189.6 uV |
| OTA flicker noise | not counted | 38.9 uV | 39.1 uV |
| OTA2 in P2 (hold), wideband | 161.9 uV | 161.9 uV | 162.2 uV |
| OTA1 in P2 (transfer), wideband and flicker | 71.8 uV | 71.8 and 35.3 uV | 69.8 and 35.4 uV |
| OTA1 in P1 (hold), wideband | 58.4 uV | 58.4 uV | 59.1 uV |
| OTA2 in P1 (transfer), wideband | 36.2 uV | 36.2 uV | 35.7 uV |

At ss_cold the first estimate was 189.7 uV and at ff_hot 235.5 uV.

The first and completed estimates took each OTA part as its density at 2 MHz times (pi/2) times its
-3 dB frequency, which holds for a single pole only, where the variance of a sampled output is the
integral of its whole density. For this OTA the two nearly agree. On the same spectra, with the old
capacitors, the formula gives 174.5, 185.5, 164.2 and 157.6 uV at the OTA's output for OTA1 in P1,
OTA1 in P2, OTA2 in P1 and OTA2 in P2, and the integral 180.7, 188.2, 160.9 and 157.6 uV (215.9 uV in
all). The capacitors from the block runs (the extracted integrator 1's 100.3 fF summing node and
151.5 fF output net, and a CMFB load of 75.8 or 153.8 fF in place of 0.2 pF) move the total to
214.8 uV.

## 3 Where the noise came from

A .noise run of OTA2 in P2 at tt, integrated per device above 0.3 MHz, splits its 157.5 uV as follows.
The cascodes and the sense resistors add under 6 uV.

| Source | Output noise |
|---|---|
| Pair XM1, XM2 | 94.8 uV |
| Loads XM3, XM4 | 56.0 uV |
| Start-up XMS1, XMS2 | 10.4 uV |
| Drivers XM7, XM8 | 62.6 uV |
| Sources XM9, XM10 | 39.7 uV |
| Sources XM11, XM12 | 55.9 uV |
| Nulling resistors | 62.4 uV |

## 4 Runs

The completed figure comes from `signoff sim signoff/phalf.toml noise --corner tt` on the project with
this OTA (commit 2832c27) and the completed estimate, on the schematic of the OTA. The first-estimate
figures are those recorded with the rework. The split of section 3 comes from the same noise deck of
OTA2 in P2 run once more with per-device output.

The corrected figure comes from `signoff sim noise_run.toml noise --corner tt` on a copy of the project
outside the tree, which holds the whole-band estimate and every cell as it stands now, except
spice/phalf_ota.sp from commit 2832c27 (the other cells that the noise bench reads are the same at both).
noise_run.toml is signoff/phalf.toml with the noise bench's cell set to phalf_ota and phalf_integrator1,
so that its netlist holds the extracted integrator 1. The OTA is the schematic. The 215.9 uV on the old
capacitors comes from the same decks and integral, run from a script kept outside the project.
