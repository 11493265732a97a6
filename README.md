# PHALF

PHALF is a fully differential switched-capacitor low-pass biquad for the readout channel of an image or
sensor chip, on IHP SG13G2 with sg13_lv devices. It is clocked at 8 MHz, has a 200 kHz Butterworth
corner, runs from the 1.2 V supply that the chip's logic shares (1.14 to 1.26 V, -40 to 85 C), and drives
1 pF per side. The filter is a Fleischer-Laker two-integrator loop whose coefficients come from the
bilinear transform. Each integrator has its own two-stage Miller OTA with a PMOS input pair and a
switched-capacitor CMFB, a mirror bias is fed by a 10 uA bench current, and a transistor-level generator
makes the four clock phases. Every switched branch samples on its bottom plate with delayed clocks, so
the sampled charge does not depend on the signal.

```
            +------------------------- K4 -------------------------+
            |                                                      |
 INP/INN --K1-->[ integrator 1: C_A, OTA1, CMFB1 ]--V1--K5-->[ integrator 2: C_B, OTA2, CMFB2 ]--+--> OUTP/OUTN
    |                                                            ^      |   ^                     (1 pF per side)
    +------------------------------ K2 (unswitched) -------------+      +K6-+
 CLK --> phase generator --> P1 P1D P2 P2D and complements (every switch)
 IBIAS --> bias --> PB, VCMO (VDD/2), VCMI (VDD/4, the OTA input common mode)
```

## 1 Results

Every row of the specification is simulated on the schematic, as transistors with junction areas and
estimated wire loads. Rows that are not met stand in `signoff/pending` with their figure.

The figures below come from the whole run of `signoff run signoff/phalf.toml` made by `.ci/run` on a
clean clone (2026-12-24) on the schematic, at tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -40 C) and ff_hot (ff, 1.26 V, 85 C). The worst
value over the corners is given, with the corner where it falls.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Gain at 50 kHz | -0.3 to 0.3 dB | -0.041 dB | ff_hot | met |
| Gain at 200 kHz | -3.5 to -2.5 dB | -3.070 dB | ff_hot | met |
| Gain at 200 kHz at tt alone (function_tt) | -3.5 to -2.5 dB | -3.050 dB | tt | met |
| THD at 100 kHz, 0.6 Vppd | -60 dBc at most | -71.0 dBc | ss_cold | met |
| Supply rejection, 20 mV at 300 kHz, 16 mismatch samples | 45 dB at least | 63.3 dB | tt, sample 10 | met |
| Supply rejection, stretch | 60 dB at least | 63.3 dB | tt, sample 10 | met |
| OTA phase margin, both OTAs and phases | 60 deg at least | 61.4 deg | ff_hot | met |
| CMFB phase margin, both OTAs and phases | 60 deg at least | 86.6 deg | ff_hot | met |
| Output common-mode error 10 us after the ramp | 30 mV at most | 1.7 mV | ss_cold | met |
| Output noise to 4 MHz, estimate | 150 uV at most | 211.5 uV | tt | not met, pending |
| Power | 1.5 mW at most | 1.073 mW | tt | met |
| Model against transistors, gain at 200 kHz | 0.3 dB at most | 0.008 dB | ff_hot | met |
| Non-overlap gap, -40 and 85 C | 1 ns at least | 1.66 ns | ff_hot, -40 C | met |
| Advance of P1 before P1D, -40 and 85 C | 0.5 ns at least | 0.64 ns | ff_hot, -40 C | met |
| Input branch settling error, -40 and 85 C | 0.05 % at most | 0.0126 % | ss_cold, -40 C | met |

The project's own rows held the summing nodes at 0.276 to 0.312 V 10 us after the ramp, and the loop
bench's operating point inside its windows. The noise estimate is the only row not met. It is dominated
by OTA2's wideband noise in its hold phase and stands in `signoff/pending` with its figure. No row is yet
judged on an extracted layout, because integrator 1 is not drawn yet.

## 2 Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.14 to 1.26 V |
| INP, INN | input | differential input, 0.6 Vppd full scale, common mode 0.5 to 0.7 V |
| OUTP, OUTN | output | differential output, common mode VDD/2, held in P2 and read at its end |
| CLK | input | 8 MHz, 50 % duty cycle, CMOS levels |
| IBIAS | input | 10 uA reference current, sunk by an NMOS diode inside |

## 3 Files

| Folder | Contents |
|---|---|
| spice/ | one leaf subcircuit a file, and the top level phalf.sp that only wires them |
| bench/ | one ngspice testbench a bench, listed in signoff/phalf.toml |
| model/ | the z-domain model, the measurement code, the noise estimate and their tests |
| signoff/ | the sign-off configuration, the copied locked limits, the pending list and the fault patches |
| tests/ | unit tests of the measurement and noise code |
| doc/ | the design review table, design-failure notes and run records |

## 4 Use

PHALF needs ngspice (45 or later), the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with numpy
and pytest, and `signoff`, the project's sign-off tool. Only a run of `signoff run` whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

The main job runs the response bench at the typical corner and prints the two gains:

    make response

The tests run the unit tests and then `signoff run` on every configuration in signoff/:

    make test

`make sim BENCH=loop CORNER=ss_cold` runs one bench at one corner. CI runs `.ci/run`, which installs the
packages that the tests use and calls `make test`.

## 5 Records

The design review table, with each finding's failing case, fix and covering bench, is in
`doc/design_review.rst`. The cost of each bench and of the whole run is in `doc/cpu.rst`. Each design
failure met so far has a short note with its cause and fix in `doc/notes/`.
