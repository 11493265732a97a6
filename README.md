# PHALF

PHALF is a fully differential switched-capacitor low-pass biquad for the readout channel of an image or
sensor chip, on IHP SG13G2 with sg13_lv devices. It is clocked at 8 MHz, has a 200 kHz Butterworth
corner, runs from the 1.2 V supply that the chip's logic shares (1.14 to 1.26 V, -40 to 85 C), and drives
1 pF per side. The filter is a Fleischer-Laker two-integrator loop whose coefficients come from the
bilinear transform. Each integrator has its own two-stage Miller OTA with a PMOS input pair and a
switched-capacitor CMFB, a mirror bias is fed by a 10 uA bench current, and a transistor-level generator
makes the four clock phases. Every switched branch samples on its bottom plate with delayed clocks, so
the sampled charge does not depend on the signal. A PD input turns the filter off between readout frames,
and it is back within 10 us.

```
            +------------------------- K4 -------------------------+
            |                                                      |
 INP/INN --K1-->[ integrator 1: C_A, OTA1, CMFB1 ]--V1--K5-->[ integrator 2: C_B, OTA2, CMFB2 ]--+--> OUTP/OUTN
    |                                                            ^      |   ^                     (1 pF per side)
    +------------------------------ K2 (unswitched) -------------+      +K6-+
 CLK --> phase generator --> P1 P1D P2 P2D and complements (every switch)
 IBIAS --> bias --> PB, VCMO (VDD/2), VCMI (VDD/4, the OTA input common mode)
 PD --> bias, both CMFBs, phase generator (power-down)

 Every block is drawn, and every bench simulates its extraction: both integrators, both OTAs,
 both CMFBs, the phase generator and the bias.
```

## 1 Results

The PHALF datasheet (doc/datasheet.rst) gives every row at every corner, the model with its parameters,
the noise breakdown, the supply rejection, the crossings, the layouts and the design review in short.
This section keeps the short table.

Every row of the specification is simulated at transistor level. Every block is drawn, and every bench
of the filter simulates the six extractions (capacitance only, parallel fingers merged) in place of their
schematics. The wires between the blocks are estimated stretches of stated length until the filter is
drawn whole. Rows that are not met stand in `signoff/pending` with their figure.

The figures below come from `.ci/run`, which runs `signoff run` on every configuration, in a clean
clone of commit 52e4e5a with an empty HOME, started at 11:38 UTC on 2026-12-25 (the datasheet run), at
tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -40 C) and ff_hot (ff, 1.26 V, 85 C). The worst value over the
corners is given, with the corner where it falls. The source column names what was simulated: the whole
circuit with every block extracted, a block with its neighbours, or the Python model.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Gain at 50 kHz | -0.3 to 0.3 dB | -0.042 dB | ff_hot | whole circuit, every block extracted (response bench) | met |
| Gain at 200 kHz | -3.5 to -2.5 dB | -3.044 dB | ss_cold | whole circuit, every block extracted (response bench) | met |
| Gain at 200 kHz at tt alone (function_tt) | -3.5 to -2.5 dB | -3.038 dB | tt | whole circuit, every block extracted (response bench) | met |
| THD at 100 kHz, 0.6 Vppd | -60 dBc at most | -67.0 dBc | ss_cold | whole circuit, every block extracted (thd bench) | met |
| Supply rejection, 20 mV at 300 kHz, 16 mismatch samples | 45 dB at least | 70.2 dB | tt, sample 13 | whole circuit, every block extracted (psrr bench) | met |
| Supply rejection, stretch | 60 dB at least | 70.2 dB | tt, sample 13 | whole circuit, every block extracted (psrr bench) | met at tt, fails at ss_cold under mismatch |
| OTA phase margin, both OTAs and phases | 60 deg at least | 61.5 deg | ff_hot | both OTAs, CMFBs and integrators and the bias, extracted (loop bench) | met |
| CMFB phase margin, as the common-mode return ratio at the OTA outputs, both OTAs and phases | 60 deg at least | 112.5 deg | ff_hot | the same (loop bench) | met |
| Output common-mode error 10 us after the ramp | 30 mV at most | 11.8 mV | ss_cold | whole circuit, every block extracted (startup bench) | met |
| Output noise to 4 MHz, estimate | 150 uV at most | 179.3 uV | tt | extracted OTA .noise with the extracted integrators' and CMFBs' capacitors, and kT/C (noise bench) | not met, out of reach, pending |
| Power | 1.5 mW at most | 1.362 mW | tt | whole circuit, every block extracted (power bench) | met |
| Model against transistors, gain at 200 kHz | 0.3 dB at most | 0.055 dB | ff_hot | model with every parameter from block runs, against the whole circuit, every block extracted (model bench) | met |
| Non-overlap gap, -40 and 85 C | 1 ns at least | 1.65 ns | ff_hot, -40 C | whole circuit, every block extracted (clock bench) | met |
| Advance of P1 before P1D, -40 and 85 C | 0.5 ns at least | 0.64 ns | ff_hot, -40 C | whole circuit, every block extracted (clock bench) | met |
| Settling error of both integrators, -40 and 85 C | 0.05 % at most | 0.0347 % | ss_cold, 85 C | two copies of the whole filter, every block extracted, after a full-scale input step (settle bench) | met |

The power-down mode is held by project rows on the powerdown bench, one run of the whole filter a
corner with every block extracted, given in the table below.

| Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Supply current 20 us after PD rises, clock running | 1 uA at tt, 5 uA at every corner | 0.014 uA | 0.002 uA | 0.570 uA | met |
| Wake-up: output within 6 mV of its earlier value after PD falls at one point of a 100 kHz tone of 0.3 Vppd | 10 us at most | 2.53 us | 2.41 us | 2.66 us | met |
| Output common-mode error with PD low | 30 mV at most | 0.1 mV | 8.3 mV | 12.4 mV | met |
| Largest phase distance from its off level in power-down | 0.1 V at most | 2.5 uV | 2.4 uV | 6.0 uV | met |

The wake-up figures are for PD falling at one point of the tone. PD falling at another point takes
longer, because the output then has further to go, and in runs outside sign-off it stayed within 10 us.

The other project rows held the summing nodes at 0.291 to 0.306 V 10 us after the ramp, the loop bench's
operating point inside its windows, both loops' margins at -40 and 85 C of every corner (OTA at least
61.5 degrees, CMFB at least 112.5 degrees), the output-stage current of an OTA with both inputs at the
supply at 120.8 uA or more (row 100 uA) with its pair carrying 4.4 nA at most (row 100 nA), both
integrators' output common mode at the end of the settle bench's 500 ns phases within 15.8 mV of VCMO
(row 30 mV), and PB's current and the divider ratios within 0.091 and 0.058 % of the cells without their
power-down devices (rows 0.5 and 0.1 %), which add 2.69 fF at most to any node (row 5 fF). The six
planted faults were caught. The loop bench breaks each loop at the OTA outputs, so its CMFB figures count
every common-mode path through them, not the CMFB loop alone. Broken at CMC, the OTA's common-mode
control input, the CMFB loop has less margin, and in runs outside sign-off it still met 60 degrees.

The noise estimate is the only binding row not met. It is dominated by OTA2's wideband noise in its hold
phase, and after three recorded attempts it is marked out of reach in the locked limits and stays pending.
Supply rejection is set by mismatch, because both integrators are drawn with every coefficient's P and N
pieces about one centroid and with each side's wiring the other's image under a half turn. The stretch
row of 60 dB, which gates nothing, is met at tt, where sign-off runs the mismatch samples, and fails at
ss_cold under mismatch. Run outside sign-off at ss_cold, the psrr bench read under 60 dB in most samples
while the 45 dB row held, and the case stands in `signoff/pending` as `psrr_60_ss_cold`. On the circuit
before the power-down mode, the worst of 16 samples read 0.3 dB under that of a run of all 16 at reltol
1e-4, while single samples moved by more (PHALF simulation cost, section 5). The runs at the crossings of
the operating ranges are recorded in PHALF block crossings. Every crossing read there meets its row. The
power bench at ff_cold_high stopped on its time step and was run again by hand with abstol at 10 pA,
which the power bench now sets.

Integrator 2 transfers into the 1 pF load in P1. Read in the whole filter after a full-scale input step,
it settled to 0.068 % at ss_cold and 85 C with equal phases, so the phase generator delays the rising
clock edge by 2.8 to 5.1 ns, and P1 now lasts 5.5 to 10.2 ns longer than P2 (design-failure note
Integrator 2 misses its settling row in the whole filter).

The model takes every parameter from block runs at the corner that it judges (PHALF datasheet, section
5). Over 4000 capacitor draws its supply rejection at 300 kHz is 76.5 dB for the worst of 16 draws at tt
(a printed model figure, not a row), 6.3 dB above the transistors' worst of 16 samples, whose mismatch
also holds the MOS devices. On the circuit before this landing, a capacitance gradient of 0.1 % per
100 um across each array left no P-N imbalance in either direction and the model's rejection unchanged
(`make gradient`).

Each drawn block has its own configuration of kind analog: `signoff/phalf_ota.toml`,
`signoff/phalf_cmfb.toml`, `signoff/phalf_integrator1.toml`, `signoff/phalf_integrator2.toml`,
`signoff/phalf_phases.toml` and `signoff/phalf_bias.toml`. Each runs DRC, LVS, the capacitance-only
extraction, the project's own rule check and its locked row on the extraction, and those of the OTA,
integrator 1 and the phase generator a layout fault each. All six ended SIGNOFF PASS in the datasheet
run. The release run is recorded in the datasheet, section 11.

## 2 Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.14 to 1.26 V |
| INP, INN | input | differential input, 0.6 Vppd full scale, common mode 0.5 to 0.7 V |
| OUTP, OUTN | output | differential output, common mode VDD/2, held in P2 and read at its end |
| CLK | input | 8 MHz, 50 % duty cycle, CMOS levels |
| IBIAS | input | 10 uA reference current, sunk by an NMOS diode inside; not sunk in power-down, and must then not be driven above VDD |
| PD | input | power-down, high to turn the filter off, CMOS levels; low in normal operation |

## 3 Files

| Folder | Contents |
|---|---|
| spice/ | one leaf subcircuit a file, the estimated wires between the blocks (phalf_wires.sp), and the top level phalf.sp that only wires them |
| bench/ | one ngspice testbench a bench, listed in signoff/phalf.toml, and bench/crossings.toml for the crossings |
| model/ | the z-domain model, its block parameter runs, the measurement code, the noise estimate, the power-down figures, the switch check against the cells without their power-down devices, the datasheet plots and the model's tests |
| layout/ | one KLayout script for each drawn block (the OTA, the CMFB, both integrators, the phase generator and the bias), the integrators' shared array module, the drawing primitives and schematic reader that every block script uses, the kit layer table, the finger merge of the extractions, the project's own rule check, and the script that plots a layout |
| signoff/ | the sign-off configurations of the filter and of each drawn block, the copied locked limits, the pending list and the fault patches |
| tests/ | unit tests of the measurement, power-down, switch-check, noise, parameter, gradient, plot, array map, finger merge and rule-check code, with hand-written stand-in circuits in tests/cases; the rule-check tests draw their small layouts as they run |
| doc/ | the datasheet with its plots, the design review table, the cost and crossings records, and design-failure notes |

## 4 Use

PHALF needs ngspice (45 or later), the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, KLayout with its
Python module, Magic and netgen, Python 3 with numpy and pytest, and `signoff`, the project's sign-off
tool. Only a run of
`signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item
is on the pending list.

The main job draws and extracts every block and runs the response bench at the typical corner, printing
the two gains:

    make response

The tests draw and extract the blocks, run the unit tests and then `signoff run` on every configuration
in signoff/:

    make test

`make gds` draws the six blocks into build/gds/, which is not committed, and `make layout` extracts
them as well. `make sim BENCH=loop CORNER=ss_cold` runs one bench at one corner. Outside CI, `make
release` runs `signoff run --release` on every configuration, `make crossings` runs the block benches at
the crossings of the operating ranges, `make supply-check` compares the model's supply rejection with the
transistors' on planted capacitor imbalances, and `make gradient` runs the model with a capacitor
gradient across each array. `make plots` redraws the layout plots and the datasheet plots from the last
run in build/signoff/phalf (it installs matplotlib from doc/requirements-plots.txt). CI runs `.ci/run`,
which installs the packages that the tests use, prints the open items of signoff/pending and calls
`make test`, which runs the drawn blocks' configurations beside the filter's. On a clean clone of
commit 52e4e5a with an empty HOME it took 32.6 minutes and 197.3 CPU minutes on eight cores, and on
commit 12eca8a 25.2 minutes and 152.1 CPU minutes with the same figures but the power. The last run, of
commit b1a1649 with the same decks, took 35.7 minutes and 213.2 CPU minutes. All are over the
150 CPU minutes that the project allows, which stands open in `signoff/pending` as `run_cost`; the
machine ran the previous landing's deck up to 1.5 times slower than when that landing took 139.3 CPU
minutes (PHALF simulation cost, section 4).

## 5 Records

The records in doc/ are listed in the table below.

| Record | Contents |
|---|---|
| PHALF datasheet | the design, ports, operating conditions, every result with its source and run, the model, noise, supply rejection, layout, pending items and how to run |
| PHALF design review table | each finding's failing case, fix and covering run |
| PHALF simulation cost | each bench's tolerance and cost, the whole run's CPU and wall time, the supply-rejection floor |
| PHALF block crossings | the block benches at the crossings of the operating ranges |
| design-failure notes (doc/notes/) | a short note on each design failure met so far, with its cause and fix, among them the three attempts at the noise row |
