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

The table gives each row of the specification as simulated on the schematic (transistors, with junction
areas and estimated wire loads; no layout is extracted yet). Every figure names the run that made it.
Rows that are not met stand in `signoff/pending` with their figure.

RESULTS_TABLE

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
