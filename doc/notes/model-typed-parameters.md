# Typed parameters in the model and the noise deck

## 1 Failure

The model and the noise estimate took some parameters as typed values: the settling time of each
transfer (57 ns), the CMFB load on each OTA output (0.2 pF per side), the output wiring of OTA1 and OTA2
(40 and 30 fF) and the summing-node wiring of the noise deck (15 fF). The extracted integrator 1 reads
100.3 fF on its summing node and 151.5 fF on its output net, so the noise deck did not describe the
circuit that the other benches simulate.

## 2 Cause

The values were estimates from the architecture's budgets, written before integrator 1 was drawn and
kept when the summing-node runs of the model began to read the extraction.

## 3 Fix

Every such value now comes from a run at the bench's corner, on the netlist that signoff gives the bench,
with the schematic of each block that the netlist does not hold. The model bench and the noise bench
call the same code.

| Parameter | Run | tt | ss_cold |
|---|---|---|---|
| Closed time of the P2 switches (integrator 1's transfer) | phase generator driving every switch of both integrators and CMFBs, 200 Ohm clock with 0.2 ns edges, 425 ns | 59.16 ns | 59.18 ns |
| Closed time of the P1 switches (integrator 2's transfer) | the same | 59.12 ns | 59.12 ns |
| CMFB load per side, refreshing and transferring | CMFB alone, outputs driven at 1 MHz, phases held | 75.8 and 153.8 fF | 83.2 and 167.4 fF |
| Output net of integrator 1, beside C_A | integrator 1 alone, outputs driven, summing nodes held | 151.5 fF | 151.5 fF |
| Output net of integrator 2 beside C_B, P1 and P2 | integrator 2 alone, the same | 76.4 and 41.8 fF | 69.9 and 42.0 fF |
| Summing node of integrator 1 and 2 | the model's summing-node runs | 100.3 and 20.1 fF | 100.3 and 20.1 fF |

A closed time runs from the last of the summing-side switch (P1 or P2) and the signal-side transmission
gate (P1D high and P1DB low) to close, to the first of them to open, each read at half the supply. The
load on each OTA output adds the other integrator's plates on that net (K5 on V1 in P1, K4 on the
filter output in P2), read by driving that integrator's port. The OTA's own parasitics stay inside its
subcircuit once it is extracted.

The model's gain at 200 kHz moved by less than 0.001 dB at tt and ss_cold (model bench, integrator 1
extracted), and its agreement with the transistors stayed within 0.03 dB.

## 4 Runs

The figures come from `signoff sim signoff/phalf.toml model --corner tt` and `--corner ss_cold`
(integrator 1 extracted, the other blocks schematics). The noise bench reads the same figures only when
its netlist holds the extracted integrator 1, which needs phalf_integrator1 in the noise bench's cell
list. With phalf_ota alone it reads integrator 1's schematic, which has no wire loads (3.4 fF on the
summing node, none on the output net), and estimates 185.2 uV at tt.
