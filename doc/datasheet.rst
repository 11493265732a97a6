===============
PHALF datasheet
===============

1. Description
==============

PHALF is a fully differential switched-capacitor low-pass biquad for the readout channel of an image or
sensor chip, on IHP SG13G2 with sg13_lv devices. It is clocked at 8 MHz and has a 200 kHz Butterworth
corner. It runs from the 1.2 V supply that the chip's logic shares and drives 1 pF per side. The response
is the bilinear transform of the second-order Butterworth low-pass, prewarped to 200 kHz, with a DC gain
of 1. The filter is non-inverting, because K1 takes the opposite input wire.

The filter is a Fleischer-Laker two-integrator loop. Integrator 1 integrates the input through K1 and the
fed-back output through K4, and transfers its charge in P2. Integrator 2 takes integrator 1's output (V1)
through K5 in P1, damps itself through K6, and sees the input continuously through the small unswitched
capacitor K2. The output is held in P2 and is valid at its end. Signs are set by crossing the
differential wires. The integrating and switched capacitors are cap_cmim units of 0.5 pF (18.2 um
square) or half units, each a separate instance so that each unit draws its own mismatch. The capacitors
per side are listed in the table below.

========================= ============ ===================================
Capacitor                 Ratio        Per side
========================= ============ ===================================
C_A (integrator 1)                     9 units, 4.5 pF
K1, input                 0.1111 C_A   1 unit, 0.5 pF
K4, feedback              0.1111 C_A   1 unit, 0.5 pF
C_B (integrator 2)                     6 units, 3.0 pF
K5, coupling              0.2500 C_B   3 half units, 0.75 pF
K6, damping               0.2500 C_B   3 half units, 0.75 pF
K2, unswitched input      0.006933 C_B 20.8 fF
========================= ============ ===================================

Every switched branch samples on its bottom plate with delayed clocks. The switches on the summing-node
side of a capacitor run on P1 or P2 and open first. The switches on the signal side run on the delayed
phases P1D or P2D and open at least 0.5 ns later (clock_advance), so the charge that is sampled does not
depend on the signal. The signal-side plates of K1 are shorted in reset, so the input common mode moves
no charge. Those of K4, K5 and K6 are reset to VCMO instead, which makes each a switched-capacitor
resistor that pulls the summing nodes to VCMI at start-up. Input and signal-side switches are
transmission gates. Summing-node and VCMI switches are NMOS, because the PMOS input pair lets VCMI sit
near 0.3 V.

Each integrator has its own two-stage Miller OTA (phalf_ota). The first stage is a 192 um PMOS pair on a
175 uA tail with cascoded NMOS loads, and the second stage is an NMOS common source with 5 pF Miller
capacitors and 650 Ohm nulling resistors. Two small PMOS devices on the tail keep the first stage
conducting when the pair is cut off at power-up. The output common mode of each OTA is set by a
switched-capacitor CMFB (phalf_cmfb) with 75 fF sensing capacitors, refreshed from VCMO and PB in the
OTA's hold phase. The bias (phalf_bias) sinks IBIAS in a cascoded NMOS diode, mirrors it into the PMOS
reference PB, and makes VCMO (VDD/2) and VCMI (VDD/4) from a string of eight equal rppd units, each
reference decoupled by 7.5 pF. A transistor-level generator (phalf_phases) turns CLK into the four phases
with a cross-coupled NOR latch, five-stage gap chains and two-stage advance chains, and gives every phase
a complement for the transmission gates.

The blocks and their connections are shown below.

.. code-block:: text

                                      +------------------------ K4 (P2) -------------------------+
                                      |                                                          |
                                      v                                                          |
    INP/INN ---- K1 (P2) ---> [ integrator 1 ] ---- V1 ---- K5 (P1) ---> [ integrator 2 ] -------+-----> OUTP/OUTN
       |                        C_A 4.5 pF                                 C_B 3.0 pF            |       1 pF per side,
       |                        OTA1, CMFB1                                OTA2, CMFB2           |       held in P2
       |                                                                      ^     ^            |
       |                                                                      |     |            |
       |                                                                      |     +- K6 (P1) --+
       |                                                                      |
       +------------------------ K2 (unswitched) -----------------------------+

    CLK   --> phase generator --> P1, P1D, P2, P2D and complements, to every switch
    IBIAS --> bias            --> PB, VCMO (VDD/2), VCMI (VDD/4)

PHALF has no synthesised logic, so there is no Icarus reset test and no OpenROAD flow.

2. Ports
========

The top-level subcircuit phalf (spice/phalf.sp) takes its ports in the order of the table below.

========== ========= ======================================================================================
Port       Direction Description
========== ========= ======================================================================================
VDD        supply    1.2 V nominal, 1.14 to 1.26 V, shared with the chip's logic
VSS        supply    ground
INP, INN   input     differential input, 0.6 Vppd full scale, common mode 0.6 V (0.5 to 0.7 V)
OUTP, OUTN output    differential output, common mode VDD/2, held in P2 and read at its end
CLK        input     8 MHz, 50 % duty cycle, CMOS levels
IBIAS      input     10 uA reference current, sunk by an NMOS diode inside
========== ========= ======================================================================================

3. Operating conditions
=======================

The operating conditions are given in the table below, with the source and load that the testbenches
use for each.

=================== ============================================ ============================================
Parameter           Value                                        In the testbenches
=================== ============================================ ============================================
Supply              1.2 V nominal, 1.14 to 1.26 V                0.5 Ohm in series, 1 us ramp
Temperature         -40 to 85 C                                  corner temperature, and -40 and 85 C
Clock               8 MHz, 50 % duty cycle, CMOS levels          200 Ohm source, 0.2 ns edges
Bias current        10 uA into IBIAS                             current source with 1 MOhm in parallel
Input               0.6 Vppd differential full scale             1 kOhm per side
Input common mode   0.6 V, 0.5 to 0.7 V                          0.6 V
Output common mode  VDD/2
Load                1 pF per side                                1 pF per side
=================== ============================================ ============================================

The clock bench ramps the supply in 0.1 us, and the startup bench its two copies in 0.1 and 2 us.
Figures are untrimmed.

The sign-off corners are listed in the table below. The rows clock_gap, clock_advance, switch_settle,
ota_pm_temps, cmfb_pm_temps and settle_hold_cm are run at -40 and 85 C of each corner as well, because
the fastest phase generator (ff, 1.26 V, -40 C) is not a corner of its own. Passives at bcs are fast (low
resistance and capacitance), at wcs slow.

========== ========== ======= =========== =========================
Corner     Process    Supply  Temperature Resistors and capacitors
========== ========== ======= =========== =========================
tt         tt         1.2 V   27 C        typical
ss_cold    ss         1.14 V  -40 C       wcs
ff_hot     ff         1.26 V  85 C        bcs
========== ========== ======= =========== =========================

4. Results
==========

The figures of this section come from ``signoff run signoff/phalf.toml`` and ``signoff run
signoff/phalf_integrator1.toml`` started at 08:37 UTC on 2026-12-24 in the working tree of this revision,
called the datasheet run below. The first ended SIGNOFF OPEN, with the noise row as its only failing
item, which stands in ``signoff/pending``, and the second SIGNOFF PASS. The tool's table judges every transistor figure "on the
schematic" (for example "met on the schematic"), and its list of values names the netlist of each as
schematic. Every whole-circuit bench in fact simulates integrator 1 as extracted from its layout
(capacitance only), and every other block as its schematic with junction areas and estimated wire loads.
The Source column of the results names what was simulated, with the keys of the table below.

======== ================================ ====================================================================
Source   Kind                             Simulated
======== ================================ ====================================================================
circuit  extracted layout and schematics  The whole filter with integrator 1 extracted (response, thd, psrr,
                                          startup, power and clock benches).
loop     extracted layout and schematics  Both OTAs and CMFBs with both integrators and the bias, phases held
                                          static, each loop broken by the Tian method (loop bench).
int1     extracted layout and schematics  Integrator 1 extracted, with its OTA, CMFB, phase generator and bias,
                                          loaded by K5 (settle bench).
OTA      schematic                        One OTA with the bias, its inputs at VCMI + VDD - VCMO (ota_start
                                          bench, DC).
noise    schematic                        .noise of the OTA schematic in each phase, and kT/C, with the
                                          capacitors of the integrators' schematics (noise bench).
model    model                            The z-domain model with the capacitors of the extracted
                                          integrator 1 (model bench).
======== ================================ ====================================================================

4.1 Specification rows
----------------------

The rows of the PHALF specification, as locked in ``signoff/phalf.limits.toml``, are given in the table
below, in the unit of their limit. Where a row is run at -40 and 85 C, a cell gives both figures (-40 /
85 C), each the worst of its runs. The psrr rows give the worst, the median and the best of the 16
mismatch samples at tt. The noise, power and function_tt rows are set at tt alone, and the mismatch
samples are run at tt only, so their other cells read not run.

=============== =============== ================== =============== =============== ================ =======
Row             Limit           tt                 ss_cold         ff_hot          Status           Source
=============== =============== ================== =============== =============== ================ =======
gain_50k        -0.3 to 0.3 dB  -0.0266            -0.0156         -0.0347         met              circuit
gain_200k       -3.5 to -2.5 dB -3.0636            -3.0661         -3.0705         met              circuit
function_tt     -3.5 to -2.5 dB -3.0636            not run         not run         met              circuit
thd_100k        -60 dBc at most -92.2              -69.5           -87.2           met              circuit
psrr            45 dB at least  67.6 / 74.4 / 86.6 not run         not run         met              circuit
psrr_60         60 dB at least  67.6 / 74.4 / 86.6 not run         not run         met, stretch     circuit
ota_pm          60 deg at least 68.1               75.2            62.5            met              loop
cmfb_pm         60 deg at least 122.5              120.3           120.0           met              loop
startup         30 mV at most   0.5                9.2             12.3            met              circuit
noise           150 uV at most  170.8              not run         not run         not met, pending noise
power           1.5 mW at most  1.350              not run         not run         met              circuit
model_gain_200k 0.3 dB at most  0.0296             0.0154          0.0377          met              model
clock_gap       1 ns at least   1.907 / 2.680      2.262 / 3.128   1.662 / 2.351   met              circuit
clock_advance   0.5 ns at least 0.730 / 0.987      0.855 / 1.165   0.635 / 0.860   met              circuit
switch_settle   0.05 % at most  0.0041 / 0.0038    0.0030 / 0.0056 0.0034 / 0.0022 met              int1
=============== =============== ================== =============== =============== ================ =======

The rows hold the gain at 50 and 200 kHz (gain_200k at every corner, function_tt at tt alone), THD at
100 kHz and 0.6 Vppd over two periods after settling, the rejection of a 20 mV, 300 kHz supply tone at
the differential output, the OTA and CMFB phase margins of both OTAs in both phases, the output
common-mode error of both OTAs 10 us after the supply ramp, the output noise to 4 MHz, the supply power
with the bias current, the model's gain error at 200 kHz against a whole-circuit transient at the same
corner, the non-overlap gap, the advance of each phase before its delayed phase, and the settling error
of integrator 1's input branch at the end of its phase.

THD is worst at ss_cold, where integrator 1 swings 0.617 Vppd at full scale (0.616 Vppd at tt and
ff_hot). The output spectrum of the thd bench is shown below.

.. figure:: thd_spectrum.png

   Output spectrum at 100 kHz and 0.6 Vppd at tt and ss_cold, from the end-of-P2 samples over 8 to 28 us
   of the thd bench. Whole circuit with integrator 1 as extracted layout and the other blocks as
   schematics, datasheet run.

4.2 Project rows
----------------

The project's own rows of ``signoff/phalf.toml`` are given in the table below, from the same run. Cells
with a range give the least and the greatest figure of the corner. The model_own_gain_200k row is set at
tt alone.

=================== ================= ================= ================= ================= ====== =======
Row                 Limit             tt                ss_cold           ff_hot            Status Source
=================== ================= ================= ================= ================= ====== =======
startup_summing_cm  0.25 to 0.45 V    0.295 to 0.299    0.285 to 0.292    0.299 to 0.303    met    circuit
loop_input_cm       0.25 to 0.45 V    0.304             0.288             0.323 to 0.325    met    loop
loop_output_cm      0.35 to 0.85 V    0.592             0.504             0.679 to 0.680    met    loop
loop_cmfb_control   0.3 to 0.9 V      0.602             0.507             0.709             met    loop
ota_pm_temps        60 deg at least   73.8 / 63.1       75.2 / 64.2       72.7 / 62.5       met    loop
cmfb_pm_temps       60 deg at least   122.3 / 121.8     120.3 / 121.4     122.0 / 120.0     met    loop
settle_hold_cm      30 mV at most     8.3 / 0.8         11.7 / 5.6        11.6 / 9.2        met    int1
ota_start_current   100 uA at least   195.9             120.9             277.5             met    OTA
model_own_gain_200k -3.5 to -2.5 dB   -3.0912           not run           not run           met    model
=================== ================= ================= ================= ================= ====== =======

These rows hold the summing-node common mode 10 us after the supply ramp, the loop bench's operating point
(OTA input and output common mode, CMFB control), both loop margins at both ends of the temperature range,
the output common mode of integrator 1 at the end of the settle bench's 500 ns phase, the output-stage
current of one OTA whose pair is cut off, and the model's own gain at 200 kHz, which a capacitor fault must
move.

4.3 Planted faults
------------------

Each planted fault is a patch applied to a copy, and must fail its row. The five faults of
``signoff/phalf.toml`` were caught in the datasheet run, with the figures below.

============================ ================================= ==================== ==========================
Fault                        Slip                              Fails                Figure
============================ ================================= ==================== ==========================
damping_one_half_unit        K6 of one half unit instead of 3  function_tt          6.058 dB at tt
damping_one_half_unit_model  the same patch                    model_own_gain_200k  6.335 dB at tt
half_miller                  Miller capacitors halved          ota_pm               44.5 deg at ff_hot
no_nonoverlap                no non-overlap delay              clock_gap            -1.176 ns, ss_cold, 85 C
no_startup                   start-up devices removed          ota_start_current    0.30 uA at ss_cold
============================ ================================= ==================== ==========================

4.4 Integrator 1 as drawn
-------------------------

The drawn integrator 1 has its own configuration, ``signoff/phalf_integrator1.toml`` (kind analog), which
ended SIGNOFF PASS in the datasheet run. Its rows and checks are given in the table below. The settle
bench there is the same deck as in the whole run, on its own extraction of the same GDS, and gave the
same figures.

========================== ============================================ ======================== ====== ================
Check or row               Limit                                        Figure                   Status Source
========================== ============================================ ======================== ====== ================
drc                        zero errors in the kit's KLayout deck        no violation             met    layout
lvs                        Magic's extraction matches the schematic     40 devices, 20 ports     met    extracted layout
pex                        capacitance-only extraction                  802.2 fF of wiring       done   extracted layout
switch_settle              0.05 % at most, -40 and 85 C of every corner 0.0022 to 0.0056 %       met    int1
rule_lu_b                  0 violations                                 0 at every corner        met    layout
rule_metal1_wide_space     0 violations                                 0 at every corner        met    layout
rule_metal2_5_wide_space   0 violations                                 0 at every corner        met    layout
rule_metal_10um_space      0 violations                                 0 at every corner        met    layout
rule_topmetal2_wide_space  0 violations                                 0 at every corner        met    layout
unit_in_wrong_group        the fault must fail lvs                      XCAP1 and XK1P differ    caught layout
========================== ============================================ ======================== ====== ================

5. Model
========

The Python model (model/phalf_model.py) solves the loop's charge equations in the z-domain, one
equation for each integrator's transfer and one for the held output. It reads every coefficient's
capacitors from the netlist that the benches simulate, by the nets that each unit joins, so it uses the
extracted integrator 1. It covers finite OTA gain and bandwidth with the settling of each transfer,
the summing-node and bottom-plate parasitics, the wiring beside each integrating capacitor, the switch
and source time constant, kT/C noise, capacitor mismatch and supply coupling.

5.1 Parameters from block runs
------------------------------

The model bench (model/model_bench.py, with the runs in model/parameters.py) takes every parameter from
short runs at the corner that it judges, as listed below.

* Each OTA's DC gain, unity-gain bandwidth and input capacitance come from an AC run of the OTA
  schematic with its transfer-phase load. The input capacitance is read at 100 Hz, where the pair's
  Miller part counts as it does once the filter's slow signal has settled, and at 3 MHz, where the OTA
  settles each phase. The first sets the error charge of finite gain, the second the feedback factor of
  the settling.
* Each integrator's summing node is driven by a 1 MHz AC source with its phases held static, once in
  the hold phase, once with its output driven alike (which leaves out the integrating capacitor and the
  wiring beside it), and once in the transfer phase. The coefficient capacitors read from the same
  netlist are taken off, which leaves the parasitic of the summing node, the wiring beside C_A or C_B,
  and the plates and switches that join the node in transfer.
* The input branch's time constant is the first moment of the current that a 1 MHz AC source behind the
  1 kOhm source drives through K1 into the held summing node.
* The supply coupling is read from a nominal run of the whole circuit with the psrr bench's 20 mV,
  300 kHz supply tone, less the same run without the tone (design-failure note Model supply coupling read
  on the common-mode start-up). For every capacitor of each integrator it gives the change of the
  capacitor's voltage over its charge step per volt of supply. Both sides of a nominal circuit carry the
  same change, so the differential charge per transfer is the sum of each coefficient's P-N imbalance
  times its change, which the model takes from each capacitor draw.

The parameters of the datasheet run are given in the table below (model bench, integrator 1
extracted, the other blocks as schematics).

=================================== ========= ========= ========= ======================================
Parameter                           tt        ss_cold   ff_hot    Run
=================================== ========= ========= ========= ======================================
OTA DC gain (dB)                    63.38     64.87     61.06     OTA AC, transfer load
OTA1 unity-gain bandwidth (MHz)     32.85     34.77     32.86     OTA AC, transfer load
OTA2 unity-gain bandwidth (MHz)     32.46     34.49     32.29     OTA AC, transfer load
OTA input, 100 Hz (pF per side)     5.70      6.43      4.72      OTA AC
OTA input, 3 MHz (pF per side)      1.50      1.51      1.50      OTA AC
Integrator 1 summing node (fF)      100.3     100.3     100.2     integrator 1 AC, extracted
Integrator 1 wiring beside C_A (fF) 13.6      13.6      13.6      integrator 1 AC, extracted
Integrator 1 plates in P2 (fF)      13.5      12.8      13.6      integrator 1 AC, extracted
Integrator 2 summing node (fF)      20.1      20.1      20.0      integrator 2 AC, schematic
Integrator 2 wiring beside C_B (fF) 0.0       0.0       0.0       integrator 2 AC, schematic
Integrator 2 plates in P1 (fF)      21.1      19.0      21.4      integrator 2 AC, schematic
Input branch time constant (ns)     1.36      4.54      0.97      integrator 1 AC, extracted
=================================== ========= ========= ========= ======================================

Integrator 1's summing node carries five times the estimated wire load of integrator 2's. Its extracted
SP net holds 51 fF to VSS and 37 fF to the bottom-plate net, which sits at VCMI in the hold phase. The
13.6 fF beside C_A is the extracted coupling of SP to OUTP (14.0 fF).

5.2 Agreement with the transistors
----------------------------------

The model bench compares the model's gain at 200 kHz with a 15 us whole-circuit transient at the same
corner, read from 5 to 15 us. The figures of the datasheet run are given in the table below. The
specification allows 0.3 dB.

============================================ ========= ========= =========
Figure                                       tt        ss_cold   ff_hot
============================================ ========= ========= =========
Model gain at 200 kHz (dB)                   -3.0912   -3.0840   -3.1034
Transistor gain at 200 kHz (dB)              -3.0616   -3.0686   -3.0656
Difference (dB)                              0.0296    0.0154    0.0377
Model gain at 50 kHz (dB)                    -0.0360   -0.0336   -0.0405
Transistor gain at 50 kHz, response bench    -0.0266   -0.0156   -0.0347
============================================ ========= ========= =========

The model reads 0.015 to 0.038 dB low. Before its parameters came from block runs (hand-set summing-node
parasitics of 21 and 23 fF, no OTA input, a 2.5 ns switch time constant) it read within 0.016 dB. The
largest single change is the 13.6 fF of extracted wiring beside C_A, which lowers the model's gain at
200 kHz by 0.026 dB at tt. The gain and the settled feedback factor of the OTAs are treated as static,
which the Miller OTA, with its dominant pole near 22 kHz, only approaches. The model's frequency response
from 1 kHz to 4 MHz, written by the model bench at each corner, is plotted below with the transistor
points.

.. figure:: response.png

   Gain of the model at each corner (lines, model bench) with the whole circuit's gains at 50 and
   200 kHz (points, response bench, integrator 1 as extracted layout), datasheet run. The notch near
   3 MHz and the rise to 4 MHz come from the unswitched K2 path. The inset shows 20 to 400 kHz.

5.3 Capacitor mismatch
----------------------

The model draws every cap_cmim unit on its own from the kit's mismatch card (1 % at 1 um2, falling as
the square root of the area, about 0.055 % for a 0.5 pF unit), 4000 draws with a fixed seed at each
corner. The spread of the gain is given in the table below. The 16 mismatch samples of the psrr bench
also draw the MOS devices' mismatch, which the model's draws do not.

============================================ ========= ========= =========
Figure, 4000 capacitor draws                 tt        ss_cold   ff_hot
============================================ ========= ========= =========
Gain at 50 kHz, standard deviation (dB)      0.0046    0.0046    0.0046
Gain at 50 kHz, worst draw (dB)              -0.0527   -0.0503   -0.0572
Gain at 200 kHz, standard deviation (dB)     0.0052    0.0052    0.0052
Gain at 200 kHz, worst draw (dB)             -3.1111   -3.1039   -3.1233
============================================ ========= ========= =========

At tt the worst draw moves the gain by 0.017 dB at 50 kHz and 0.020 dB at 200 kHz, against margins of
0.26 and 0.41 dB to the rows.

5.4 kT/C
--------

The model bench prints the kT/C noise of every switched capacitor with all its block parameters:
92.7 uV at tt, 78.0 uV at ss_cold and 106.7 uV at ff_hot. The noise bench, whose model holds the same
capacitors and no parasitics, gave 93.0 uV at tt. The two agree within 0.3 %.

6. Noise
========

The output noise integrated from 10 Hz to 4 MHz is estimated at 170.8 uV at tt, against the
specification's limit of 150 uV. The breakdown from the noise bench of the datasheet run is given in the table below. Each OTA's density is the wideband output noise density of its
own deck at 2 MHz, and its bandwidth is where that density has fallen by 3 dB. The wideband and flicker
columns are rms at the filter output.

=================== ============= ========= ======== ================ =======
Part                Density       Bandwidth Wideband Flicker at 1 kHz Flicker
                    (nV/sqrt(Hz)) (MHz)     (uV)     (nV/sqrt(Hz))    (uV)
=================== ============= ========= ======== ================ =======
OTA1, P2 (transfer) 9.82          124.7     53.2     166.6            27.1
OTA1, P1 (hold)     8.35          142.6     41.8     142.5            5.7
OTA2, P1 (transfer) 10.05         92.6      26.7     171.6            4.5
OTA2, P2 (hold)     9.24          101.1     119.6    160.1            10.8
OTAs together                               140.0                     30.1
=================== ============= ========= ======== ================ =======

The OTAs give 143.2 uV together and kT/C of the switched capacitors 93.0 uV. Added as powers, these make
the 170.8 uV. OTA2 in its hold phase sets the figure, because its output is the held filter output that
is read.

ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is an
estimate from .noise. The OTA schematic is run with .noise in each phase of each integrator, with that
phase's feedback, input and load capacitors, the CMFB load and estimated wire loads. Its wideband density
at 2 MHz times (pi/2) times its bandwidth gives the noise folded by sampling. That variance is scaled to
the charge or voltage error that the phase leaves, and weighted by its transfer to the output in the
model. Flicker noise is fitted as K/f between 10 and 500 kHz, shaped by the same transfer and integrated
from 10 Hz to 4 MHz. kT/C is taken for every switched capacitor at the corner's temperature. The parts
are added as powers. The code is tested on an RC network whose kT/C is known. The output noise density of
each OTA in each phase is plotted below.

.. figure:: noise_density.png

   Output noise density of each OTA in each phase at tt, with the 4 MHz band edge. OTA schematic with the
   integrators' schematic capacitors, noise bench of the datasheet run.

The row is not met and stays in ``signoff/pending`` after three recorded attempts, described in the
design-failure notes Output noise, attempt 1: the first cut of the OTA (260.1 uV), Output noise, attempt
2: the reworked OTA (215.1 uV) and Output noise, attempt 3: larger Miller capacitor and a wider, faster
first stage (170.3 uV). The figure rose to 170.8 uV when the PB sources were widened for the output
common mode. The design-failure note Output noise over its limit analyses the floor. kT/C of the 0.5 pF
units leaves 117.7 uV for the OTAs, while the output stage and nulling resistor of OTA2 in its hold phase
go as kT/C_L, with a load that the filter fixes. Larger units were not tried, because they change the
drawn integrator 1 and every transient row.

7. Supply rejection
===================

The psrr bench runs the whole filter with its input held at 0.6 V through 1 kOhm per side and a 20 mV,
300 kHz tone in series with the supply, which reaches VDD through 0.5 Ohm. The tone starts at the end of
the 1 us ramp, and the run lasts 14 us. Three tone periods from 4 to 14 us are read at the end of each
P2, and the tone is fitted beside a quadratic drift and the filter's own damped response to its start-up
offset. The figure is the tone on VDD over the tone on the differential output. The bench is run in 16
mismatch samples at tt with fixed seeds (seed n for sample n). The kit's mismatch sections
(mos_tt_mismatch, res_typ_mismatch and cap_typ_mismatch) draw the MOS, resistor and capacitor mismatch.
The samples of the datasheet run are given in the table below, with the
differential output offset of each.

====== ========= ======== ====== ========= ========
Sample Rejection Offset   Sample Rejection Offset
====== ========= ======== ====== ========= ========
1      80.8 dB   0.43 mV  9      77.5 dB   -0.26 mV
2      74.5 dB   -0.70 mV 10     70.8 dB   1.13 mV
3      71.5 dB   2.04 mV  11     78.0 dB   -0.28 mV
4      67.6 dB   0.59 mV  12     73.5 dB   -1.51 mV
5      81.3 dB   1.53 mV  13     83.4 dB   5.02 mV
6      70.6 dB   2.43 mV  14     82.8 dB   0.06 mV
7      86.6 dB   0.75 mV  15     74.2 dB   2.47 mV
8      71.4 dB   0.63 mV  16     73.1 dB   2.15 mV
====== ========= ======== ====== ========= ========

The worst sample (4) keeps 22.6 dB above the 45 dB row and 7.6 dB above the 60 dB stretch row, and the
median is 74.4 dB. In a single run without mismatch, recorded in the design-failure note Unequal P and N
wiring in integrator 1's layout, the extracted filter gave 178.3 dB at tt. That is the simulator's floor
for an exactly symmetric netlist, because the P and N wiring of integrator 1 are drawn as mirror images.
The figure is therefore set by mismatch.

The floor of the measurement is recorded in PHALF simulation cost, section 5. Sample 4 was run once more
outside CI with the tone off, with the same deck, tolerance and fit. The output then held 0.36 uV at
300 kHz against 8.30 uV with the tone, so the floor lies 27.3 dB under the figure, more than the 20 dB
required. At the bench's tolerance (reltol 1e-3) the figure reads low. At reltol 1e-4 the same sample
read 2.29 uV with the tone (78.8 dB) and 0.21 uV without it, so at 1e-3 an error of about 6 uV that
follows the supply tone adds to the output. It lowers this sample's figure by 11 dB, on the safe side of
the rows, and a floor run without the tone cannot show it. Of the two samples compared in section 2 of
the same record, one read 0.8 dB higher at 1e-3 and one 2.6 dB lower.

7.1 Model supply rejection
--------------------------

The model's supply rejection at 300 kHz over its 4000 capacitor draws (section 5.3) is given in the
table below, beside the transistors' 16 samples. The worst of 16 draws is the median, over 250 groups
of 16 draws, of each group's worst, which compares with the bench's worst of 16 samples.

============================================== ========= ========= ========= =========================
Figure                                         tt        ss_cold   ff_hot    Source
============================================== ========= ========= ========= =========================
Model, worst of 4000 draws (dB)                71.3      72.1      70.8      model bench
Model, worst of 16 draws (dB)                  76.0      76.8      75.3      model bench
Model, median (dB)                             83.5      84.4      82.9      model bench
Transistors, worst of 16 samples (dB)          67.6      not run   not run   psrr bench, circuit
Transistors, median of 16 samples (dB)         74.4      not run   not run   psrr bench, circuit
============================================== ========= ========= ========= =========================

At tt the model's worst of 16 lies 8.4 dB above the transistors' worst sample, and its median 9.1 dB
above theirs. The model's draws hold only capacitor mismatch, while the transistor samples also draw
every MOS device and resistor, whose mismatch adds supply paths that the model leaves out (switch charge
that follows the supply, the OTAs' and CMFBs' own supply rejection). The gap of about 8 to 9 dB is put
down to those paths, which were not split further. At the bench's tolerance the transistors' worst sample also reads about 11 dB low (above).

The coupling that the model uses was checked against the transistors with one unit of one side widened
from 18.2 to 19.26 um square (about 60 fF) and no other mismatch. ``make supply-check`` ran the psrr
deck on each such netlist and the model on the same imbalance, on the netlists of the model bench at tt
(``signoff sim signoff/phalf.toml model --corner tt`` of 2026-12-24, the same circuits as the datasheet
run). The figures are given in the table below.

================ ========== ================ ===========
Widened unit     Model (dB) Transistors (dB) Apart (dB)
================ ========== ================ ===========
K4, side P       44.48      43.49            1.00
C_A, side P      59.80      58.72            1.08
C_B, side P      52.45      52.36            0.09
================ ========== ================ ===========

The supply coupling per volt of supply that the model bench read at tt is given below for each
coefficient, as the change of its capacitor's voltage over one charge step, together with each
integrator's charge per transfer on one side and its held output on one side.

================================== ======= ======= ======= ======= ======= ======= =======
Integrator 1, then 2               C_A     K1      K4      C_B     K2      K5      K6
================================== ======= ======= ======= ======= ======= ======= =======
Voltage change (mV per V)          21.2    97.8    121.2   34.8    76.9    55.4    81.0
================================== ======= ======= ======= ======= ======= ======= =======

Integrator 1 moves 24.8 fC per volt of supply and transfer on each side, and integrator 2 6.1 fC. Their
held outputs follow the supply by -8.1 and -8.5 dB on each side, which cancels in the differential
output of the nominal circuit, so the model's direct supply gain to the held output is zero.

8. Crossings
============

The crossings of the specification's operating ranges that no sign-off corner visits were run once,
outside CI, by ``make crossings``, as recorded in PHALF block crossings. Each block's shortest bench ran at
seven corners, and the response and thd benches at tt with input common modes of 0.5 and 0.7 V. Nothing
there is judged by the tool. The figures of the record that sign-off rows hold are given in the table
below, the margins as the worst of both OTAs in both phases, in degrees.

================ ======= ====== ===== ======== ====== ======= ======== ======== ======== ======== ======= ========
Corner           Process Supply Temp. Passives OTA PM CMFB PM Start-up Gap      Advance  Settling Hold CM Power
================ ======= ====== ===== ======== ====== ======= ======== ======== ======== ======== ======= ========
ss_cold_high     ss      1.26 V -40 C wcs      76.5   118.3   186.7 uA 1.942 ns 0.727 ns 0.0048 % 17.4 mV 1.435 mW
ff_cold_high     ff      1.26 V -40 C bcs      72.7   122.0   301.5 uA 1.662 ns 0.635 ns 0.0034 % 11.6 mV 1.514 mW
ff_hot_low       ff      1.14 V 85 C  bcs      61.7   122.7   218.6 uA 2.616 ns 0.962 ns 0.0031 % 5.0 mV  1.308 mW
ss_fast_passives ss      1.14 V -40 C bcs      67.6   124.6   120.9 uA 2.265 ns 0.855 ns 0.0020 % 12.1 mV 1.197 mW
ff_slow_passives ff      1.26 V 85 C  wcs      68.7   121.2   277.3 uA 2.348 ns 0.860 ns 0.0031 % 23.1 mV 1.510 mW
sf               sf      1.2 V  27 C  typical  67.5   121.8   197.9 uA 2.315 ns 0.862 ns 0.0049 % 0.4 mV  1.339 mW
fs               fs      1.2 V  27 C  typical  68.7   123.4   194.9 uA 2.297 ns 0.876 ns 0.0030 % 7.4 mV  1.364 mW
================ ======= ====== ===== ======== ====== ======= ======== ======== ======== ======== ======= ========

The settle bench first read 35.3 % at ss_fast_passives, because its reference copy's output common mode
ran away in its 500 ns phase. Its step was moved to 3 us after the supply ramp, and the project row
settle_hold_cm now keeps that case. After that fix every row read at the crossings is met. The OTA margin
is thinnest at ff_hot_low (61.7 degrees), where the OTA's DC gain is also lowest (59.9 dB). The power
exceeds 1.5 mW at 1.26 V with fast transistors (1.514 mW at ff_cold_high), which the power row, set at
tt, does not cover. Over the input common-mode range the gains moved by at most 0.001 dB and THD by
1.6 dB. The startup bench at ff_hot with a 1.14 V supply gave an output common-mode error of 7.9 mV, with
the summing nodes at 0.274 V.

9. Layout of integrator 1
=========================

Integrator 1 is the drawn block. Its layout holds the 22 units of C_A, K1 and K4 of both sides, their
switches (the transmission gates of K1 and K4, the summing-node and VCMI switches, the reset switches)
and the substrate ties. It is drawn by the KLayout script layout/phalf_integrator1.py from the kit's
PCells (cmim, nmos, pmos, ptap1 and ntap1), with the device sizes read from the schematic. ``make gds``
writes it to build/gds/phalf_integrator1.gds, which is not committed.

The units sit in a common-centroid array of 9 columns by 6 rows at a pitch of 20 um. The P rows lie below
the horizontal centre line, and the N rows above it are their mirror images, so that a P net and its
partner share one wiring position. K1 and K4 sit in the middle column, which keeps the centroid of every
coefficient at the centre of the array. The 32 other places, among them a ring around the array, hold
dummy units with both plates on VSS. Every net has its own track in each row, on TopMetal2 over the top
plates and on Metal4 under the bottom plates, so every unit of a row sees the same wires. The switches
form a column right of the array, with the P side below the centre line and its mirror image above. The
reset switches of K1, which join A1P to A1N, are drawn as single fingers along the centre line.

The layout covers 24883 um2 (208.4 by 119.4 um). Its extraction (Magic, capacitance only) holds 802.2 fF
of wiring capacitance. The 104 pairs of extracted capacitances that are each other's P and N image agree
within 2 % or 0.1 fF (design-failure note Unequal P and N wiring in integrator 1's layout). DRC runs the
kit's KLayout deck, and LVS matches Magic's extraction with netgen. The project's own rule check
(layout/rule_check.py) measures LU.b (every part of an N+ area outside a well within 20 um of a substrate
tie) and the spacing beside wide lines: 0.22 um on Metal1, 0.24 um on Metal2 to Metal5, 0.6 um on
Metal1 to Metal5 where width and run pass 10 um, and 5 um on TopMetal2. It also fails unless the netlist
that the benches simulate holds the extraction of the checked layout. The layout fault
unit_in_wrong_group moves one C_A unit of the P side into K1's group, and LVS must fail on it. The
results of these checks are in section 4.4.

.. figure:: layout_integrator1.png

   Layout of integrator 1 as drawn by layout/phalf_integrator1.py, the GDS that the datasheet run
   extracted, plotted by layout/plot_layout.py. The array is on the left
   and the switch column on the right.

10. Pending items and why
=========================

The noise row is the only open item of ``signoff/pending``. It is given in the table below, with its
reason.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Item
     - Reason
   * - ``phalf:spec:noise``
     - 170.8 uV at tt against 150 uV, estimated from .noise of each OTA schematic and kT/C. Three attempts
       are recorded in the design-failure notes Output noise, attempts 1 to 3, and the floor is analysed in
       the note Output noise over its limit (section 6).

11. Design review in short
==========================

The findings of PHALF design review table are summarised in the table below, one line each. The record
gives each failing case in full.

==== ======== ============================================================== ===========================================
No.  Severity Fix                                                            Covered by
==== ======== ============================================================== ===========================================
R1   serious  K4, K5 and K6 reset to VCMO, pulling the summing nodes to VCMI startup bench, startup_summing_cm
R2   serious  integrator 1 scaled to C_A of 9 units, peak 1.03 times input   thd bench, v1_peak_vppd
R3   serious  each OTA looped in both phases with real loads and switches    loop bench, ota_pm, cmfb_pm
R4   serious  bench DC paths, Tian break, operating point held to windows    loop_input_cm, loop_output_cm, half_miller
R5   serious  CPU counted in simulated microseconds, short windows           PHALF simulation cost
R6   serious  switches sized for the input branch, OTA 35 MHz or more        settle bench, switch_settle
R7   moderate each OTA's noise folded by sampling in each phase              noise bench, RC test of its code
R8   moderate 45 MHz aimed at tt with a 35 MHz floor                         loop bench, power bench
R9   moderate clock and settle rows at -40 and 85 C of every corner          clock and settle benches
R10  moderate model's own gain held at tt, damping fault in two entries      model bench, damping faults
R11  moderate psrr run once without its tone, floor 20 dB under the figure   run outside CI, 27.3 dB
S1   serious  start-up PMOS devices on the tail of each OTA                  ota_start bench, no_startup
V1   serious  flicker added, OTA reworked, still 170.8 uV                    noise bench, pending
V2   serious  capacitors found by the nets they join                         model tests, model_gain_200k
V3   serious  CMFB sense bypass from 0.3 to 0.6 pF                           ota_pm_temps, cmfb_pm_temps
V4   serious  reltol 1e-3, one settle deck, shorter psrr window              PHALF simulation cost
V5   moderate DC bench and fault for the start-up devices                    ota_start_current, no_startup
V6   moderate flicker noise from 10 Hz in the estimate                       noise bench, tests/test_noise.py
V7   moderate per-side supply coupling with the model's capacitor draws      model bench, make supply-check
V8   minor    phase-line wire loads, mirrored array, rule-check test counts  clock, settle, unit_in_wrong_group, tests
==== ======== ============================================================== ===========================================

The bandwidth budget of R6 and R8 is not met as planned. The model bench reads each OTA's unity-gain
bandwidth, open loop with its transfer-phase load, at 32.3 to 34.8 MHz over the corners (section 5.1),
under the 35 MHz floor and the 45 MHz aim. These are budgets of the plan, not rows, and the settling row
that they serve is met with a worst error of 0.0056 % against 0.05 %.

12. Simulation cost
===================

Every bench runs with ``method=gear reltol=1e-3``. A whole-circuit transient at tt with the extracted
integrator 1 takes about 10 CPU seconds per simulated microsecond, with most time points on the clock
edges. Each bench's runs in the datasheet run on eight cores are given in the table below, as wall time
with one ngspice thread a run, from the times of each run's deck and log. The same figures are kept in
PHALF simulation cost, section 3.

========== =================================== ============================ ============ =========
Bench      Simulated per run                   Runs                         Longest run  All runs
========== =================================== ============================ ============ =========
psrr       14 us                               16 mismatch samples at tt    150 s        2206 s
model      15 us, twice 10.2 us, AC runs       3 corners                    358 s        1055 s
startup    2 copies of 12 us                   3 corners                    296 s        870 s
thd        28 us                               3 corners                    281 s        816 s
response   25 us                               3 corners                    245 s        715 s
settle     4.7 us of integrator 1              3 corners, 2 temperatures    90 s         517 s
clock      0.48 us                             3 corners, 2 temperatures    16 s         87 s
power      7 us                                tt                           71 s         71 s
loop       AC only                             3 corners at 3 temperatures  4 s          30 s
ota_start  DC only                             3 corners                    1 s          1 s
noise      AC and .noise only                  tt                           1 s          1 s
========== =================================== ============================ ============ =========

The rows took 872 s of wall time and the five faults 332 s. The whole run of ``signoff/phalf.toml`` took
20.1 minutes and 117.1 CPU minutes, and that of ``signoff/phalf_integrator1.toml`` 1.5 minutes and 8.4
CPU minutes. The CI job (``.ci/run``) on a clean clone of commit 49f3318 took 21.4 minutes and 123.6 CPU
minutes on eight cores, with the same figures.
The CPU time bounds the wall time on a machine with two cores, where ``make test`` would take about
65 minutes, within the 120 minutes of CI.

13. How to run
==============

PHALF needs ngspice (45 or later), the IHP SG13G2 kit under ``$PDK_ROOT/ihp-sg13g2``, KLayout with its
Python module, Magic and netgen, Python 3 with numpy and pytest, and ``signoff``. The make targets are
listed in the table below.

=================================== ===================================================================
Target                              Action
=================================== ===================================================================
``make setup``                      installs the Python packages of requirements.txt
``make gds``                        draws integrator 1 into build/gds/phalf_integrator1.gds
``make response``                   draws integrator 1 and runs the response bench at tt, printing both
                                    gains
``make test``                       draws integrator 1, runs the unit tests, then ``signoff run`` on
                                    every configuration in signoff/
``make pytest``                     runs the unit tests alone
``make sim BENCH=loop CORNER=tt``   runs one bench at one corner
``make crossings``                  runs the block benches at the crossings, outside CI
``make supply-check``               compares the model's supply rejection with the transistors' on
                                    planted capacitor imbalances, outside CI
``make plots``                      redraws the plots of this datasheet
``make clean``                      removes build/
=================================== ===================================================================

The sign-off tool is run from the project's root, one configuration at a time.

.. code-block:: text

   signoff run signoff/phalf.toml
   signoff run signoff/phalf_integrator1.toml

A whole run takes about 16 minutes on eight cores. It writes build/signoff/NAME/, which holds
report.json and the run folder spec/ with values.csv, table.md and each bench's logs. The last line of
the run is its verdict. Only SIGNOFF PASS is signed off. It means that every check passed, or had nothing
to judge and says why. SIGNOFF OPEN means that every item that failed stands in ``signoff/pending``, so
the run exits 0 but nothing is signed off. CI runs ``.ci/run``, which installs the packages that the tests
use and calls ``make test``.
