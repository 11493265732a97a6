# Output noise, attempt 3: larger Miller capacitor and a wider, faster first stage

## 1 Design

The third attempt keeps one OTA cell for both integrators and spends the power left under the 1.5 mW
row on the first stage. The Miller capacitors go from 2 to 5 pF, because the first stage's in-band noise
goes as kT/(beta Cc) and does not fall with gm1 at a fixed Cc. The tail current doubles to hold the
bandwidth, and the pair grows to 192 um so that it stays near weak inversion and its flicker noise
falls. The drivers are narrowed to 30 um, so that the second stage keeps about 175 uA per side with the
larger first-stage current, and the nulling resistors come down to 650 Ohm, close to 1/gm7. The sense
bypass capacitors and the start-up devices change for the CMFB loop and the start-up row (see the
design-failure note on the CMFB margin at ff and -40 C). The table gives the sizes (all devices at l=1u,
currents at tt). Each OTA draws about 530 uA.

| Device | Size | Operating point at tt |
|---|---|---|
| Tail XMT | 64 um | 175 uA |
| Pair XM1, XM2 | 192 um | gm/Id 15.2, gm 1.33 mS, 1.23 pF of gate |
| Start-up XMS1, XMS2 | 6 um in 2 fingers | nearly off |
| Loads XM3, XM4 (cascodes XM5, XM6) | 20 um | gm 0.78 mS |
| Sense bypass XCB1, XCB2 | 20 um square | 0.6 pF |
| Drivers XM7, XM8 | 30 um | 175 uA per side, gm 1.68 mS |
| Sources XM9, XM10 (PB) and XM11, XM12 (CMC) | 20 um and 40 um | 55 and 119 uA per side |
| Nulling resistor XRZ1, XRZ2 | rppd 2 by 4.75 um | 650 Ohm |
| Miller capacitor XCC1, XCC2 | 57.7 um square | 5 pF |

## 2 Figure

The estimate at tt is 170.3 uV against the limit of 150 uV, so the row is still not met. The parts are
listed below (completed estimate, 10 Hz to 4 MHz). After this attempt the sources XM9 and XM10 on PB went
from 20 to 24 um to centre the output common mode (see the design-failure note on the output common-mode
error), and the whole sign-off run of 2026-12-24 then read 170.8 uV.

The corrected estimate integrates each OTA part's flicker-free density over the whole swept band and
takes the capacitors around each OTA from block runs. The completed estimate took each part as its
density at 2 MHz times (pi/2) times its -3 dB frequency, which holds for a single pole only. The spectra
of this OTA rise toward the loop's crossing before they fall (OTA1 in P1 from 8.6 nV/rtHz at 2 MHz to
10.8 nV/rtHz at 42 MHz), so that formula read 7 to 15 % low in rms for each part. The capacitors from the
runs replace typed values: 100.3 fF on integrator 1's summing node and 151.5 fF on its output net from
the extraction, in place of 15 and 40 fF, and a CMFB load of 75.8 fF while it refreshes and 153.8 fF
while it transfers, in place of 0.2 pF. The table gives both estimates of this attempt, of the present
design (PB sources at 24 um) and of attempt 2.

| Part | Attempt 3 | Attempt 3, corrected | Present, corrected | Attempt 2 | Attempt 2, corrected |
|---|---|---|---|---|---|
| noise_uvrms | 170.3 uV | 182.3 uV | 182.8 uV | 215.1 uV | 214.8 uV |
| kT/C of the switched capacitors | 93.0 uV | 93.0 uV | 93.0 uV | 93.0 uV | 93.0 uV |
| OTA wideband noise, folded | 139.5 uV | 153.9 uV | 154.4 uV | 190.0 uV | 189.6 uV |
| OTA flicker noise | 30.1 uV | 30.2 uV | 30.2 uV | 38.9 uV | 39.1 uV |
| OTA2 in P2 (hold), wideband and flicker | 119.2 and 10.8 uV | 131.4 and 10.9 uV | 131.9 and 10.9 uV | 161.9 and 13.5 uV | 162.2 and 13.5 uV |
| OTA1 in P2 (transfer), wideband and flicker | 53.0 and 27.1 uV | 57.1 and 27.2 uV | 57.3 and 27.2 uV | 71.8 and 35.3 uV | 69.8 and 35.4 uV |
| OTA1 in P1 (hold), wideband | 41.7 uV | 48.1 uV | 48.3 uV | 58.4 uV | 59.1 uV |
| OTA2 in P1 (transfer), wideband | 26.6 uV | 28.8 uV | 28.9 uV | 36.2 uV | 35.7 uV |

At ss_cold the completed estimate is 149.5 uV and at ff_hot 191.4 uV. The corrected estimate gives
154.9 uV at ss_cold and 209.7 uV at ff_hot (210.3 uV for the present design). The row is set at tt
alone.

## 3 Steps and rejected trials

Each trial was run on the noise bench at tt, with the completed estimate. Its outcome names the row or
bench that stopped it, from the loop, ota_start or settle bench. The steps that were kept are listed
first. The trials were not run again with the corrected estimate, which reads the design 12.0 uV higher.

| Trial | noise_uvrms | Current per OTA | Outcome |
|---|---|---|---|
| Cc 3 pF, tail 131 uA, drivers 40 um, Rz 620 Ohm | 189.9 uV | 468 uA | kept as a step |
| Cc 4 pF, tail 175 uA, drivers 30 um, Rz 680 Ohm | 180.5 uV | 528 uA | start-up current 95 uA at ss_cold with 4 um start-up devices (100 uA needed) |
| Pair 192 um | 175.4 uV | 530 uA | kept |
| Cc 5 pF, Rz 650 Ohm, start-up devices 6 um, sense bypass 0.6 pF | 170.3 uV | 530 uA | the design |
| Cc 6 pF, tail 197 uA | 169.3 uV | 611 uA | loop crossing of OTA2 in P1 17.1 MHz and DC gain 59.8 dB at ss_cold and 85 C |
| Sources XM9 to XM12 at l=1.5u | 167.6 uV | 521 uA | settle bench 1.32 % at ss_cold and -40 C |
| Rz 550 Ohm | 168.3 uV | 530 uA | pm_diff_deg 59.4 at ff_hot and at tt, both at 85 C |
| 146 uA per side from CMC (XM11 50 um, XM9 10 um), Cc 5 pF, Rz 620 Ohm, sense bypass 0.43 pF | 170.1 uV | 530 uA | settle bench 2.4 % at ss_cold and 85 C, output common mode still 170 mV above VCMO at the step |
| Start-up devices 12 um in 3 fingers (Cc 4 pF trial) | 180.8 uV | 528 uA | pm_cm_deg down to -68 at ff and -40 C |

## 4 Where the noise stays

A .noise run of OTA2 in P2 at tt, integrated per device above 0.3 MHz, splits its 127.4 uV as follows.
That deck had the typed capacitors of the completed estimate.
The cascodes, the start-up devices and the sense resistors add under 9 uV.

| Source | Attempt 3 | Attempt 2 |
|---|---|---|
| Pair XM1, XM2 | 71.0 uV | 94.8 uV |
| Loads XM3, XM4 | 30.8 uV | 56.0 uV |
| Drivers XM7, XM8 | 54.2 uV | 62.6 uV |
| Sources XM9, XM10 | 37.5 uV | 39.7 uV |
| Sources XM11, XM12 | 54.1 uV | 55.9 uV |
| Nulling resistors | 53.8 uV | 62.4 uV |

The first stage now gives 78 uV and the output stage with its nulling resistors 101 uV. The analysis of
this floor is in the noise note (output noise over its limit).

## 5 Cost in the other rows

The table gives the rows that the OTA change can move, with the figures of this design. Every loop
figure is from the loop bench in the project, at -40, 27 and 85 C for tt and at -40 and 85 C for ss_cold
and ff_hot.

| Row or budget | Figure | Where |
|---|---|---|
| pm_diff_deg, both OTAs and phases | 62.4 deg at least | ff_hot, 85 C |
| pm_cm_deg, both OTAs and phases | 119.7 deg at least | ss_cold, -40 C |
| Loop operating point | inside every window | every corner |
| Loop crossing (feedback factor times bandwidth) | 18.8 MHz at least | ss_cold, 85 C, OTA2 in P1 (28.2 MHz with attempt 2) |
| DC gain | 61.2 to 64.9 dB, 63.4 dB at tt | |
| Start-up stage current | 120.8 uA at least | ss_cold |
| Power | 1.348 mW | tt |

## 6 Runs

The figure of section 2 comes from `signoff sim signoff/phalf.toml noise --corner tt` on the project with
this OTA. The noise bench simulates the schematic of phalf_ota and reads the capacitors from the
schematics of the integrators, so the figure is a schematic figure. The trials of section 3 were run on
copies of the project outside the tree, with the same noise and loop benches, on the schematic.

The corrected figures come from `signoff sim noise_run.toml noise` at each corner on copies of the
project outside the tree, which hold the whole-band estimate and every cell as it stands now. For this
attempt as recorded, XM9 and XM10 are set back to 20 um (10 fingers) in the present OTA; the present
design is the OTA as it stands. noise_run.toml is signoff/phalf.toml with the noise bench's cell set to
phalf_ota and phalf_integrator1, so that its netlist holds the extracted integrator 1. The OTA is the
schematic.
