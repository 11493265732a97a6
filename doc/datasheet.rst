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
square), half units (12.86 um) or thirds (10.49 um), each a separate instance so that each piece draws
its own mismatch. K1, K4 and K2 are split into three pieces a side, so that the pieces of both sides can
share one centroid in the drawn arrays (section 10). The capacitors per side are listed in the table
below.

========================= ============ ===================================
Capacitor                 Ratio        Per side
========================= ============ ===================================
C_A (integrator 1)                     9 units, 4.5 pF
K1, input                 0.1111 C_A   3 thirds of a unit, 0.5 pF
K4, feedback              0.1111 C_A   3 thirds of a unit, 0.5 pF
C_B (integrator 2)                     6 units, 3.0 pF
K5, coupling              0.2500 C_B   3 half units, 0.75 pF
K6, damping               0.2500 C_B   3 half units, 0.75 pF
K2, unswitched input      0.006933 C_B 3 pieces, 20.8 fF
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
a complement for the transmission gates. The rising clock edge reaches the latch 2.8 to 5.1 ns later than
the falling edge, through four long-channel stages, so P1, in which integrator 2 transfers into the 1 pF
load, lasts 62.7 to 63.1 ns and P2 52.8 to 57.3 ns (clock bench at -40 and 85 C of every corner).

A PD input turns the filter off between readout frames (section 8). In power-down the bias cuts off both
of its mirror legs, pulls PB to VDD and opens its divider string, both CMFBs pull CMC to VDD, and the
phase generator stops its clock buffer and holds both sides of its latch low, so every phase is open.
The OTA has no power-down device of its own, and its drawn layout is unchanged.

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
    PD    --> bias, both CMFBs, phase generator

Every block is drawn (section 10), and every bench of the filter simulates the six extractions. The
wires between the blocks are estimated stretches of stated length (spice/phalf_wires.sp) until the filter
is drawn whole. PHALF has no synthesised logic, so there is no Icarus reset test and no OpenROAD flow.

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
IBIAS      input     10 uA reference current, sunk by an NMOS diode inside; not sunk in power-down, and
                     must then not be driven above VDD
PD         input     power-down, high to turn the filter off, CMOS levels; low in normal operation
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
Bias current        10 uA into IBIAS                             current source with 1 MOhm in parallel;
                                                                 in the power-down bench a kit PMOS mirror
                                                                 on a supply of its own
Power-down input    low in operation                             200 Ohm source, 0.2 ns edges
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

The figures of this section come from ``.ci/run``, which runs ``signoff run`` on every configuration in
signoff/, in a clean clone of commit 52e4e5a with an empty HOME, started at 11:38 UTC on 2026-12-25 and
called the datasheet run below. ``signoff/phalf.toml`` ended SIGNOFF OPEN, with the noise row as its only
failing item, which stands in ``signoff/pending``, and the six configurations of the drawn blocks ended
SIGNOFF PASS. In every bench of ``signoff/phalf.toml`` all six blocks (both OTAs and both CMFBs among
them) are simulated as extracted from their layouts (capacitance only, parallel fingers merged), with the
estimated wires between the blocks of spice/phalf_wires.sp. One run folder of each bench was read, and
every cell that a bench uses came from its merged extraction. The Source column of the results names
what was simulated, with the keys of the table below.

======== ================================ ====================================================================
Source   Kind                             Simulated
======== ================================ ====================================================================
circuit  extracted layout                 The whole filter (response, thd, psrr, startup, power, powerdown
                                          and clock benches).
loop     extracted layout                 Both OTAs and CMFBs with both integrators and the bias, phases held
                                          static, each loop broken by the Tian method at the OTA outputs
                                          (loop bench). The CMFB figure is therefore the common-mode return
                                          ratio at the OTA outputs, which counts every common-mode path
                                          through them. Broken at CMC, the loop that the CMFB closes has less
                                          margin, and in runs outside sign-off it still met 60 degrees.
settle   extracted layout                 Two copies of the whole filter, one whose read phases last 500 ns
                                          (settle bench).
cells    extracted layout                 The bias and the CMFB against copies without their power-down
                                          devices (unswitched bench, DC and AC).
OTA      extracted layout                 One OTA with the bias, its inputs at VDD (ota_start bench, DC).
noise    extracted layout                 .noise of the OTA in each phase, and kT/C, with the capacitors and
                                          summing nodes of the integrators (noise bench).
model    model                            The z-domain model with the capacitors of the extracted
                                          integrators and parameters from block runs on the extractions
                                          (model bench).
======== ================================ ====================================================================

4.1 Specification rows
----------------------

The rows of the PHALF specification, as locked in ``signoff/phalf.limits.toml``, are given in the table
below, in the unit of their limit. Where a row is run at -40 and 85 C, a cell gives both figures (-40 /
85 C), each the worst of its runs. The psrr rows give the worst, the median and the best of the 16
mismatch samples at tt. The noise, power and function_tt rows are set at tt alone, and sign-off runs the
mismatch samples at tt only, so their other cells read not run. The psrr_60 cell at ss_cold comes from
runs outside sign-off (section 7).

=============== =============== ================== =============== =============== ================ =======
Row             Limit           tt                 ss_cold         ff_hot          Status           Source
=============== =============== ================== =============== =============== ================ =======
gain_50k        -0.3 to 0.3 dB  -0.0340            -0.0244         -0.0421         met              circuit
gain_200k       -3.5 to -2.5 dB -3.0381            -3.0439         -3.0385         met              circuit
function_tt     -3.5 to -2.5 dB -3.0381            not run         not run         met              circuit
thd_100k        -60 dBc at most -91.0              -67.0           -90.2           met              circuit
psrr            45 dB at least  70.2 / 73.7 / 81.1 not run         not run         met              circuit
psrr_60         60 dB at least  70.2 / 73.7 / 81.1 fails under     not run         met at tt,       circuit
                                                   mismatch                        fails at ss_cold
ota_pm          60 deg at least 66.9               74.0            61.5            met              loop
cmfb_pm         60 deg at least 120.5              119.0           112.5           met              loop
startup         30 mV at most   2.7                11.8            11.7            met              circuit
noise           150 uV at most  179.3              not run         not run         not met, pending noise
power           1.5 mW at most  1.362              not run         not run         met              circuit
model_gain_200k 0.3 dB at most  0.0448             0.0308          0.0547          met              model
clock_gap       1 ns at least   1.997 / 2.816      2.405 / 3.339   1.647 / 2.401   met              circuit
clock_advance   0.5 ns at least 0.738 / 0.985      0.882 / 1.170   0.641 / 0.863   met              circuit
switch_settle   0.05 % at most  0.0025 / 0.0062    0.0328 / 0.0347 0.0014 / 0.0128 met              settle
=============== =============== ================== =============== =============== ================ =======

The rows hold the gain at 50 and 200 kHz (gain_200k at every corner, function_tt at tt alone), THD at
100 kHz and 0.6 Vppd over two periods after settling, the rejection of a 20 mV, 300 kHz supply tone at
the differential output, the OTA and CMFB phase margins of both OTAs in both phases, the output
common-mode error of both OTAs 10 us after the supply ramp, the output noise to 4 MHz, the supply power
with the bias current, the model's gain error at 200 kHz against a whole-circuit transient at the same
corner, the non-overlap gap, the advance of each phase before its delayed phase, and the settling error
of both integrators at the end of their transfer phases (section 4.2 gives the settle bench).

THD is worst at ss_cold, where integrator 1 swings 0.616 Vppd at full scale. The output spectrum of the thd bench is shown below.

.. figure:: thd_spectrum.png

   Output spectrum at 100 kHz and 0.6 Vppd at tt and ss_cold, from the end-of-P2 samples over 8 to 28 us
   of the thd bench. Whole circuit with every block as extracted layout, datasheet run.

4.2 Project rows
----------------

The project's own rows of ``signoff/phalf.toml`` are given in the table below, from the same run. Cells
with a range give the least and the greatest figure of the corner, and cells with two figures the worst
at -40 and at 85 C. The model_own_gain_200k and pd_current_tt rows are set at tt alone.

====================== ================= ================= ================= ================= ====== =======
Row                    Limit             tt                ss_cold           ff_hot            Status Source
====================== ================= ================= ================= ================= ====== =======
startup_summing_cm     0.25 to 0.45 V    0.298 to 0.302    0.291 to 0.294    0.303 to 0.306    met    circuit
loop_input_cm          0.25 to 0.45 V    0.304             0.287             0.322 to 0.324    met    loop
loop_output_cm         0.35 to 0.85 V    0.593             0.504             0.673               met    loop
loop_cmfb_control      0.3 to 0.9 V      0.602             0.507             0.710             met    loop
ota_pm_temps           60 deg at least   72.6 / 62.3       74.0 / 63.1       71.5 / 61.5       met    loop
cmfb_pm_temps          60 deg at least   120.4 / 119.7     119.0 / 119.9     113.7 / 112.5     met    loop
settle_hold_cm         30 mV at most     7.2 / 5.9         15.8 / 15.3       11.3 / 9.3        met    settle
ota_start_current      100 uA at least   194.6             120.8             269.5             met    OTA
ota_start_pair_current 100 nA at most    0.083             0.0005            4.40              met    OTA
pd_pb_current          0.5 % at most     0.070             0.091             0.064             met    cells
pd_divider_ratio       0.1 % at most     0.055             0.058             0.049             met    cells
pd_added_load          5 fF at most      2.689             2.672             2.693             met    cells
pd_current_tt          1 uA at most      0.0140            not run           not run           met    circuit
pd_current             5 uA at most      0.0140            0.0020            0.570             met    circuit
pd_wake_up             10 us at most     2.53              2.41              2.66              met    circuit
pd_low_output_cm       30 mV at most     0.1               8.3               12.4              met    circuit
pd_phases_off          0.1 V at most     0.000003          0.000002          0.000006          met    circuit
model_own_gain_200k    -3.5 to -2.5 dB   -3.0819           not run           not run           met    model
====================== ================= ================= ================= ================= ====== =======

These rows hold the summing-node common mode 10 us after the supply ramp, the loop bench's operating point
(OTA input and output common mode, CMFB control), both loop margins at both ends of the temperature range,
the output common mode of both integrators at the end of the settle bench's 500 ns phases, the
output-stage current and the pair's current of one OTA with both inputs at the supply, the power-down
devices' effect on the bias and CMFB in operation, the power-down figures of section 8, and the model's
own gain at 200 kHz, which a capacitor fault must move. The pd_wake_up figures are for PD falling at one
point of the tone, and PD falling elsewhere takes longer (section 8).

The settle bench runs two copies of the whole filter, whose input steps from -0.3 to +0.3 V differential
behind 1 kOhm, the largest step of a full-scale signal. One copy is clocked normally. In the other the
first P2 after the step and the seventh P1 after it last 500 ns, and its steps are the settled
references. Integrator 1 is read across that P2 (V1 steps by about 68 mV) and integrator 2 across that
P1, where its step is largest (about 44 mV), each from 1 ns before the phase ahead of it closes to 1 ns
before the read phase closes. The reference's slow drift in its long phase, a few microvolts per 100 ns
with its common mode, is read back to the fast copy's read time. Every branch is driven by the block
before it, so integrator 2's reading includes OTA1's recovery from the charge that K5 takes in P1. The
filter's configuration and both integrators' configurations run this bench, each with its own blocks
extracted, and each judges both integrators' errors.

4.3 Planted faults
------------------

Each planted fault is a patch applied to a copy, and must fail its row. The six faults of
``signoff/phalf.toml`` were caught in the datasheet run, with the figures below.

============================ ================================= ==================== ============================
Fault                        Slip                              Fails                Figure
============================ ================================= ==================== ============================
damping_one_half_unit        K6 of one half unit instead of 3  function_tt          6.054 dB at tt
damping_one_half_unit_model  the same patch                    model_own_gain_200k  6.347 dB at tt
half_miller                  Miller capacitors halved          ota_pm               43.5 deg at ff_hot
no_nonoverlap                no non-overlap delay              clock_gap            -1.243 ns, ss_cold, 85 C
no_startup                   start-up devices removed          ota_start_current    0.0004 to 0.90 uA, 3 corners
cmc_pull_up_polarity         CMC pull-up driven from PD, not   loop_output_cm       0.039 to 0.050 V, 3 corners
                             from its inverse
============================ ================================= ==================== ============================

The layout scripts read their device sizes from the schematics, so a fault that changes a drawn block's
sizes changes its drawing too. The copies of those faults are drawn and extracted again (``make
layout``) before the rows run. A scripted drawing does not follow a change of a gate's net, so the builds
of no_nonoverlap and cmc_pull_up_polarity make the same change in the block's merged extraction, as a
drawing wired as the patched schematic would match it (design-failure note Schematic faults lost once
their blocks were extracted).

4.4 Drawn blocks
----------------

Each drawn block has its own configuration of kind analog, which lists that block alone, runs the kit's
KLayout DRC, LVS of Magic's extraction against the schematic with netgen, the capacitance-only
extraction, the project's own rule check and the block's locked row on its extraction. The other blocks
of those benches are schematics. The figures of the datasheet run are given in the two tables below.

========================== =========================== =========================== ===========================
Check or row               phalf_ota                   phalf_integrator1           phalf_integrator2
========================== =========================== =========================== ===========================
Verdict                    SIGNOFF PASS                SIGNOFF PASS                SIGNOFF PASS
drc                        no violation                no violation                no violation
lvs                        25 devices, 8 ports match   48 devices, 20 ports match  50 devices, 20 ports match
pex                        1009.1 fF of wiring         1271.5 fF of wiring         1268.1 fF of wiring
Locked row                 ota_pm 62.2 deg at least,   switch_settle 0.0010 to     switch_settle 0.0005 to
                           ff_hot, 85 C                0.0283 %                    0.0256 %
Operating-point rows       loop windows, met           none                        none
Rule check (five counts)   0 at every corner           0 at every corner           0 at every corner
Layout fault               pair_gate_to_other_input,   unit_in_wrong_group,        none
                           caught by lvs               caught by lvs
Area                       20715 um2                   33930 um2                   33707 um2
========================== =========================== =========================== ===========================

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Check or row
     - phalf_cmfb
     - phalf_phases
     - phalf_bias
   * - Verdict
     - SIGNOFF PASS
     - SIGNOFF PASS
     - SIGNOFF PASS
   * - drc
     - no violation
     - no violation
     - no violation
   * - lvs
     - 23 devices, 12 ports match
     - 114 devices, 12 ports match
     - 23 devices, 7 ports match
   * - pex
     - 81.9 fF of wiring
     - 151.2 fF of wiring
     - 269.7 fF of wiring
   * - Locked row
     - cmfb_pm 119.8 deg at least, ff_hot, 85 C
     - clock_gap 1.707 ns at least, ff_hot, -40 C
     - power 1.350 mW at tt
   * - Project rows
     - ota_pm_cmfb_load 62.8 deg at least; loop windows, met
     - clock_advance 0.643 ns at least, clock_loaded_edge 0.352 ns at most, clock_power 44.8 uW at most
     - loop windows, met
   * - Rule check (five counts)
     - 0 at every corner
     - 0 at every corner
     - 0 at every corner
   * - Layout fault
     - none
     - feedback_wires_crossed, caught by lvs
     - none
   * - Area
     - 840 um2
     - 1810 um2
     - 16437 um2

The OTA's row runs the loop bench at -40 and 85 C of every corner (60 deg at least). Its thinnest margin
with the OTA alone extracted is 62.2 degrees at ff_hot and 85 C, against 61.5 degrees in the filter's
loop bench, where every block is extracted. Each integrator's row runs the filter's settle bench
(section 4.2) at -40 and 85 C of every corner (0.05 % at most), with that integrator alone extracted, and
holds both integrators' errors. The CMFB's row runs the same loop bench with the CMFB alone extracted,
and its own row holds the OTA's margin with the drawn CMFB on its outputs (60 deg at least). The phase
generator's row runs the clock bench at -40 and 85 C of every corner, beside the advance (0.5 ns at
least), the slowest 10 to 90 % edge of the bench's second generator into 0.3 pF of gates (0.5 ns at
most, half the gap row) and that generator's supply power (60 uW at most). The bias's row runs the power
bench at tt, beside the loop bench's operating-point windows, which VCMI, VCMO and PB set. The layout
fault pair_gate_to_other_input joins the gate of one input-pair finger to the other input,
unit_in_wrong_group moves one C_A unit of the P side into K1's group, and feedback_wires_crossed turns
each latch feedback wire down on its own side of the axis. Each must fail lvs, and each did.

5. Model
========

The Python model (model/phalf_model.py) solves the loop's charge equations in the z-domain, one
equation for each integrator's transfer and one for the held output. It reads every coefficient's
capacitors from the netlist that the benches simulate, by the nets that each piece joins, so it uses the
extracted integrators. It covers finite OTA gain and bandwidth with the settling of each transfer, the
summing-node and bottom-plate parasitics, the wiring beside each integrating capacitor, the switch and
source time constant, kT/C noise, capacitor mismatch and supply coupling.

5.1 Parameters from block runs
------------------------------

The model bench (model/model_bench.py, with the runs in model/parameters.py) takes every parameter from
short runs at the corner that it judges, on the same netlists as the other benches, as listed below.

* Each OTA's DC gain, unity-gain bandwidth and input capacitance come from an AC run of the extracted
  OTA with its transfer-phase load. The input capacitance is read at 100 Hz, where the pair's Miller part
  counts as it does once the filter's slow signal has settled, and at 3 MHz, where the OTA settles each
  phase. The first sets the error charge of finite gain, the second the feedback factor of the settling.
* Each integrator's summing node is driven by a 1 MHz AC source with its phases held static, once in
  the hold phase, once with its output driven alike (which leaves out the integrating capacitor and the
  wiring beside it), and once in the transfer phase. The coefficient capacitors read from the same
  netlist are taken off, which leaves the parasitic of the summing node, the wiring beside C_A or C_B,
  and the plates and switches that join the node in transfer.
* The input branch's time constant is the first moment of the current that a 1 MHz AC source behind the
  1 kOhm source drives through K1 into the held summing node.
* The settling time of each transfer is the width of its phase in a run of the phase generator, and the
  CMFB load on each OTA output comes from an AC run of the CMFB in each of its phases.
* The supply coupling is read at tt from a run of the whole circuit with the psrr bench's 20 mV, 300 kHz
  supply tone, less the same run without the tone (design-failure note Model supply coupling read on the
  common-mode start-up). For every capacitor of each integrator it gives the change of the capacitor's
  voltage over its charge step per volt of supply. Both sides of a nominal circuit carry the same change,
  so the differential charge per transfer is the sum of each coefficient's P-N imbalance times its
  change, which the model takes from each capacitor draw.

The parameters of the datasheet run are given in the table below (model bench, with every block
extracted). The drawn CMFB loads each OTA output with 8 to 11 fF more than its schematic did, and the
drawn generator's P2 is 0.5 ns shorter and its P1 0.3 ns longer than the schematic's.

=================================== ========= ========= ========= ======================================
Parameter                           tt        ss_cold   ff_hot    Run
=================================== ========= ========= ========= ======================================
OTA DC gain (dB)                    63.38     64.87     61.06     OTA AC, transfer load
OTA1 unity-gain bandwidth (MHz)     32.26     34.17     32.22     OTA AC, transfer load
OTA2 unity-gain bandwidth (MHz)     31.73     33.76     31.50     OTA AC, transfer load
OTA input, 100 Hz (pF per side)     4.33      4.80      3.70      OTA AC
OTA input, 3 MHz (pF per side)      1.60      1.62      1.60      OTA AC
Integrator 1 summing node (fF)      101.5     101.5     101.4     integrator 1 AC
Integrator 1 wiring beside C_A (fF) 12.9      12.9      12.9      integrator 1 AC
Integrator 1 plates in P2 (fF)      71.5      70.7      71.6      integrator 1 AC
Integrator 2 summing node (fF)      88.7      88.7      88.6      integrator 2 AC
Integrator 2 wiring beside C_B (fF) 9.2       9.2       9.2       integrator 2 AC
Integrator 2 plates in P1 (fF)      82.4      80.3      82.6      integrator 2 AC
Input branch time constant (ns)     1.42      4.72      1.02      integrator 1 AC
P2 closed time, integrator 1 (ns)   54.7      54.9      54.7      phase generator transient
P1 closed time, integrator 2 (ns)   63.1      62.9      63.3      phase generator transient
CMFB load, refresh (fF)             84.3      91.6      76.9      CMFB AC
CMFB load, transfer (fF)            164.9     178.6     150.3     CMFB AC
=================================== ========= ========= ========= ======================================

Integrator 2's summing node read 20.1 fF as a schematic with estimated wire loads and reads 88.7 fF
as drawn. The plates that join integrator 1's summing node in transfer read 13.5 fF on its mirrored
first drawing and 71.5 fF on the common-centroid drawing.

5.2 Agreement with the transistors
----------------------------------

The model bench compares the model's gain at 200 kHz with a 15 us whole-circuit transient at the same
corner, read from 5 to 15 us. The figures of the datasheet run are given in the table below. The
specification allows 0.3 dB.

============================================ ========= ========= =========
Figure                                       tt        ss_cold   ff_hot
============================================ ========= ========= =========
Model gain at 200 kHz (dB)                   -3.0819   -3.0783   -3.0903
Transistor gain at 200 kHz (dB)              -3.0371   -3.0475   -3.0356
Difference (dB)                              0.0448    0.0308    0.0547
Model gain at 50 kHz (dB)                    -0.0348   -0.0327   -0.0392
Transistor gain at 50 kHz, response bench    -0.0340   -0.0244   -0.0421
============================================ ========= ========= =========

The model reads 0.03 to 0.06 dB low at 200 kHz. The gain and the settled feedback factor of the OTAs are
treated as static, which the Miller OTA, with its dominant pole near 22 kHz, only approaches. The
model's frequency response from 1 kHz to 4 MHz, written by the model bench at each corner, is plotted
below with the transistor points.

.. figure:: response.png

   Gain of the model at each corner (lines, model bench) with the whole circuit's gains at 50 and
   200 kHz (points, response bench, every block as extracted layout), datasheet run. The notch
   near 3 MHz and the rise to 4 MHz come from the unswitched K2 path. The inset shows 20 to 400 kHz.

5.3 Capacitor mismatch
----------------------

The model draws every cap_cmim piece on its own from the kit's mismatch card (1 % at 1 um2, falling as
the square root of the area, about 0.055 % for a 0.5 pF unit), 4000 draws with a fixed seed at each
corner. The spread of the gain is given in the table below. The 16 mismatch samples of the psrr bench
also draw the MOS devices' mismatch, which the model's draws do not.

============================================ ========= ========= =========
Figure, 4000 capacitor draws                 tt        ss_cold   ff_hot
============================================ ========= ========= =========
Gain at 50 kHz, standard deviation (dB)      0.0047    0.0047    0.0047
Gain at 50 kHz, worst draw (dB)              -0.0523   -0.0501   -0.0567
Gain at 200 kHz, standard deviation (dB)     0.0052    0.0052    0.0052
Gain at 200 kHz, worst draw (dB)             -3.1022   -3.0987   -3.1107
============================================ ========= ========= =========

At tt the worst draw moves the gain by 0.017 dB at 50 kHz and 0.020 dB at 200 kHz, against margins of
0.25 and 0.40 dB to the rows.

5.4 kT/C
--------

The model bench prints the kT/C noise of every switched capacitor with all its block parameters:
92.7 uV at tt, 77.9 uV at ss_cold and 106.6 uV at ff_hot. The noise bench gave 92.9 uV at tt, with the
summing-node capacitances of its own decks. The two agree within 0.3 %.

6. Noise
========

The output noise integrated from 10 Hz to 4 MHz is estimated at 179.3 uV at tt, against the
specification's limit of 150 uV. The breakdown from the noise bench of the datasheet run is given in the
table below. Each OTA part is the .noise spectrum of the extracted OTA in one phase of its integrator, at
its own output. The density is read at 2 MHz, the peak is the highest density of the sweep, and the
integral is the whole swept band (1 kHz to 100 GHz) with the fitted flicker and gate-current terms taken
off. The last two columns are rms at the filter output.

=================== ============= ================ =========== ============ =======
Part                Density       Peak             Integral at Wideband at  Flicker
                    (nV/sqrt(Hz)) (nV/sqrt(Hz))    OTA (uV)    output (uV)  (uV)
=================== ============= ================ =========== ============ =======
OTA1, P2 (transfer) 10.44         11.45 at 32 MHz  144.6       57.9         29.3
OTA1, P1 (hold)     8.87          11.28 at 40 MHz  137.8       46.0         5.9
OTA2, P1 (transfer) 10.79         12.10 at 28 MHz  124.4       28.5         4.9
OTA2, P2 (hold)     9.98          11.81 at 32 MHz  123.8       127.2        11.4
OTAs together                                                  149.9        32.4
=================== ============= ================ =========== ============ =======

The OTAs give 153.4 uV together and kT/C of the switched capacitors 92.9 uV. Added as powers, these make
the 179.3 uV. OTA2 in its hold phase sets the figure, because its output is the held filter output that
is read.

ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is an
estimate from .noise. The extracted OTA is run with .noise in each phase of each integrator, with that
phase's feedback, input and load capacitors from the extracted integrators, the CMFB load from the CMFB's
runs and the summing-node capacitance of the model bench's runs. In closed loop each spectrum rises
toward the loop's crossing before it falls, so its variance is integrated over the whole band rather than
taken as density times (pi/2) times the -3 dB frequency, which holds for one pole only and read 7 to
18 % low (design-failure note Output noise folded as a single pole). For each part the integral, the two
terms taken off and ngspice's own total add up within 0.02 %, and the bench fails if they differ by more
than 2 % or if the sweep ends before the density has fallen. The variance is scaled to the charge or
voltage error that the phase leaves, and weighted by its transfer to the output in the model. Flicker
noise is fitted as K/f, shaped by the same transfer and integrated from 10 Hz to 4 MHz. kT/C is taken for
every switched capacitor at the corner's temperature. The parts are added as powers. The code is tested
on an RC network whose kT/C is known and on a peaked spectrum with a known integral. The output noise
density of each OTA in each phase is plotted below.

.. figure:: noise_density.png

   Output noise density of each OTA in each phase at tt, with the 4 MHz band edge. Extracted OTA with
   the extracted integrators' capacitors, noise bench of the datasheet run.

The row is not met. After three recorded attempts it is marked out of reach in the locked limits and
stays in ``signoff/pending``. The attempts are described in the design-failure notes Output noise,
attempt 1: the first cut of the OTA, Output noise, attempt 2: the reworked OTA, and Output noise,
attempt 3: larger Miller capacitor and a wider, faster first stage, each with its figure as first
recorded and as integrated whole. The design-failure note Output noise over its limit analyses the
floor. kT/C of the 0.5 pF units leaves 117.7 uV for the OTAs, while the output stage and nulling resistor
of OTA2 in its hold phase go as kT/C_L, with a load that the filter fixes. Larger units were not tried,
because they change both drawn integrators and every transient row.

7. Supply rejection
===================

The psrr bench runs the whole filter with its input held at 0.6 V through 1 kOhm per side and a 20 mV,
300 kHz tone in series with the supply, which reaches VDD through 0.5 Ohm. The tone starts at the end of
the 1 us ramp, and the run lasts 14 us. Three tone periods from 4 to 14 us are read at the end of each
P2, and the tone is fitted beside a quadratic drift and the filter's own damped response to its start-up
offset. The figure is the tone on VDD over the tone on the differential output. The bench is run in 16
mismatch samples at tt with fixed seeds (seed n for sample n). The kit's mismatch sections
(mos_tt_mismatch, res_typ_mismatch and cap_typ_mismatch) draw the MOS, resistor and capacitor mismatch.
The samples of the datasheet run are given in the table below, with the differential output offset of
each.

====== ========= ======== ====== ========= ========
Sample Rejection Offset   Sample Rejection Offset
====== ========= ======== ====== ========= ========
1      79.3 dB   -1.21 mV 9      73.0 dB   -0.90 mV
2      81.1 dB   -0.91 mV 10     73.6 dB   -1.72 mV
3      80.4 dB   -2.41 mV 11     79.9 dB   0.31 mV
4      73.1 dB   0.30 mV  12     73.9 dB   0.73 mV
5      73.4 dB   1.51 mV  13     70.2 dB   1.34 mV
6      75.4 dB   1.32 mV  14     74.8 dB   1.00 mV
7      76.2 dB   -1.51 mV 15     70.6 dB   -0.18 mV
8      71.7 dB   0.85 mV  16     72.5 dB   -0.26 mV
====== ========= ======== ====== ========= ========

At tt the worst sample (13) keeps 25.2 dB above the 45 dB row and 10.2 dB above the 60 dB stretch row,
and the median is 73.7 dB. Every MOS device, resistor and capacitor of the six extractions draws its own
mismatch, so each sample differs from the sample of the same seed in earlier runs, whose drawn blocks
were fewer. Both integrators are drawn so that every coefficient's P and N pieces share a centroid
and each side's wiring is the other's image under a half turn, and their extracted P and N capacitances
agree in pairs. The figure is therefore set by mismatch.

The stretch row is met at tt and fails at ss_cold under mismatch. Run outside sign-off at ss_cold on the
whole filter with every block extracted, the psrr bench read under 60 dB in most of its mismatch samples
while the 45 dB row held. The stretch row gates nothing, and the case stands in ``signoff/pending`` as
``psrr_60_ss_cold``.

The floor of the measurement is recorded in PHALF simulation cost, section 5, from the run of commit
7cff7c9, before the power-down devices and the longer P1. Run without the tone, the two worst samples of
that run held 0.056 and 0.168 uV at 300 kHz, 41.5 and 31.9 dB under their figures. At the bench's
tolerance single samples read from 22 dB lower to 5.1 dB higher than at ``reltol=1e-4``, because an error
of a few microvolts that follows the supply tone adds to the output, and the worst of 16 read 0.3 dB
under that of the ``reltol=1e-4`` runs (69.6 against 69.9 dB). Those comparisons were not repeated on
this run.

7.1 Model supply rejection
--------------------------

The model's supply rejection at 300 kHz over its 4000 capacitor draws at tt (section 5.3) is given in the
table below, beside the transistors' 16 samples. The worst of 16 draws is the median, over 250 groups of
16 draws, of each group's worst, which compares with the bench's worst of 16 samples.

============================================== ========= =========================
Figure at tt                                   Rejection Source
============================================== ========= =========================
Model, worst of 4000 draws                     71.4 dB   model bench
Model, worst of 16 draws                       76.5 dB   model bench
Model, median                                  83.8 dB   model bench
Transistors, worst of 16 samples               70.2 dB   psrr bench, circuit
Transistors, median of 16 samples              73.7 dB   psrr bench, circuit
============================================== ========= =========================

The model's worst of 16 lies 6.3 dB above the transistors' worst sample, and its median 10.1 dB above
theirs. The model's draws hold only capacitor mismatch, while the transistor samples also draw every MOS
device and resistor, whose mismatch adds supply paths that the model leaves out (switch charge that
follows the supply, the OTAs' and CMFBs' own supply rejection). The gap is put down to those paths, which
were not split further.

The supply coupling per volt of supply that the model bench read at tt is given below for each
coefficient, as the change of its capacitor's voltage over one charge step.

================================== ======= ======= ======= ======= ======= ======= =======
Integrator 1, then 2               C_A     K1      K4      C_B     K2      K5      K6
================================== ======= ======= ======= ======= ======= ======= =======
Voltage change (mV per V)          22.1    100.6   121.2   34.3    76.4    46.8    69.2
================================== ======= ======= ======= ======= ======= ======= =======

Integrator 1 moves 27.0 fC per volt of supply and transfer on each side, and integrator 2 27.2 fC. Their
held outputs follow the supply by -7.8 and -8.2 dB on each side, which cancels in the differential
output of the nominal circuit, so the model's direct supply gain to the held output is zero.

7.2 Supply coupling against the transistors
-------------------------------------------

The coupling that the model uses was checked against the transistors with one piece of one side grown by
40 um2 (about 60 fF) and no other mismatch. ``make supply-check`` (outside CI) ran the psrr deck on each
such netlist and the model on the same imbalance, on the netlists of the model bench at tt of the
datasheet run of commit 533154e, with the OTA and both integrators extracted, in that run's folder after
it ended. It was not run again with six extractions. The
figures are given in the table below.

================ ========== ================ ===========
Widened piece    Model (dB) Transistors (dB) Apart (dB)
================ ========== ================ ===========
K4, side P       44.45      43.70            0.75
C_A, side P      59.50      58.57            0.93
C_B, side P      52.49      52.42            0.07
================ ========== ================ ===========

The model agrees with the transistors within 0.95 dB on each planted imbalance.

7.3 Capacitor gradient
----------------------

``make gradient`` (outside CI) runs the model at tt with a linear capacitance gradient of 0.1 % per
100 um across each array, along each axis in turn, on the netlists of the model bench of the datasheet
run of commit 533154e (not run again with six extractions).
Each piece is scaled by its distance from its array's centre, read from the array map in
layout/capacitor_array.py. Every coefficient's P and N pieces share the array's centre as their centroid,
so the gradient leaves no imbalance in either direction (0 aF in all seven coefficients) and opens no
supply path of its own. Over the model's 4000 capacitor draws with the gradient added, the supply
rejection at 300 kHz stays at 71.5 dB for the worst draw, 76.6 dB for the worst of 16 and 83.8 dB for
the median, equal to the draws without it. The gain at 200 kHz stays at -3.0817 dB. The first drawing
of integrator 1, with its P units below the axis and its N units above it, would have left 2.1 fF of
C_A imbalance under the same gradient (tests/test_gradient.py).

8. Power-down mode
==================

PD turns the filter off between readout frames. It is a CMOS-level input from the chip's logic, high for
power-down, and must be low in normal operation. Every block but the OTA takes it, as the table below
gives. The bias and both CMFBs make its inverse with an inverter of their own, and no device is added at
the top level.

=============== ============================================ ===================================================
Block           In power-down                                Devices
=============== ============================================ ===================================================
bias            both mirror legs cut off, IBIAS not sunk     NMOS switch (XPDS, 4 um) in the source node that
                                                             XMN1 and XMN2 share
bias            PB at VDD, every PMOS source of PB off       PMOS pull-up (XPDPB, 0.5/0.5 um)
bias            divider string open, VCMO and VCMI fall      PMOS (XPDR, 32 um) in series with the string's top
                to VSS                                       unit
CMFB, both      CMC at VDD, the OTA's CMC-driven sources off PMOS pull-up (XPDC, 0.5/0.5 um)
phase generator clock buffer stopped, both latch sides low,  NOR with PD as the buffer's first gate, and PD as a
                every phase low and every complement high    third input of both latch NORs
OTA             nothing; its nodes fall to VSS               none
=============== ============================================ ===================================================

The switch in the shared source node drops the same voltage in both mirror legs, so the mirror ratio
is kept. In power-down the bias takes no current at IBIAS, so the reference that feeds it must not drive
IBIAS above VDD: an output that rises higher would push its current backwards through the mirror's NMOS
devices into PB, which the pull-up holds at VDD (design-failure note Power-down current read negative
with a bare bias current). A PD edge in the middle of a phase ends that phase in its normal order, the
phase before its delayed phase. The outputs are undefined, near VSS, in power-down.

The power-down bench (bench/powerdown.sp) runs the whole filter once at each corner, with every block
extracted, and sets abstol to 10 pA, without which its ff_hot run stopped on a time step too small
(design-failure note Power-down bench stopped at ff_hot with every block extracted). The supply ramps in 1 us and the clock runs from 100 ns to the end, through
power-down as well. The input carries a 100 kHz tone of 0.3 Vppd behind 1 kOhm per side. IBIAS comes
from a kit PMOS mirror on a supply of its own, which gives 10.0 to 10.1 uA over the corners and is not
counted. PD rises at 16.005 us, 30 ns after a rising clock edge and so inside a P2, through 200 Ohm with
0.2 ns edges, and falls 20.125 us later at the same point of another period. The bench (model/powerdown.py) reads the output common mode over the tone
period before PD rises, the supply current averaged over the microsecond that ends 20 us after PD rises,
the level of every phase and complement over that microsecond, and the time from the fall of PD after
which every end-of-P2 output sample stays within 6 mV (1 % of full scale) of the sample a whole number of
tone periods earlier, in the period before PD rose. The run goes on 11.9 us after PD falls, and a figure
that is not decided by then fails. The switch check (model/unswitched.py) compares the bias and the CMFB
at each corner with copies of themselves from which every power-down device is removed and each series
switch is replaced by a short. The figures of the datasheet run are given in the table below, with the
project row that holds each.

============================================== ====================== ====== ======= =======
Figure                                         Limit, row             tt     ss_cold ff_hot
============================================== ====================== ====== ======= =======
Supply current 20 us into power-down (uA)      1 at tt, pd_current_tt 0.0140 not run not run
Supply current 20 us into power-down (uA)      5, pd_current          0.0140 0.0020  0.570
Wake-up after PD falls (us)                    10, pd_wake_up         2.53   2.41    2.66
Output common-mode error with PD low (mV)      30, pd_low_output_cm   0.1    8.3     12.4
Largest phase distance from its off level (uV) 0.1 V, pd_phases_off   2.5    2.4     6.0
Delayed phase after its phase at PD entry (ns) printed                0.94   0.99    0.89
PB current against the unswitched cell (%)     0.5, pd_pb_current     0.070  0.091   0.064
Divider ratio against the unswitched cell (%)  0.1, pd_divider_ratio  0.055  0.058   0.049
Largest load added on PB, VCMO, VCMI, CMC (fF) 5, pd_added_load       2.689  2.672   2.693
============================================== ====================== ====== ======= =======

In power-down the supply current is leakage, 40 times higher at ff_hot than at tt. The largest added
load is on PB, where the drawn pull-up and its wiring add 2.7 fF, against 0.38 fF from the schematic's
devices alone. The wake-up is set by the filter's own poles once the bias and the CMFBs have returned.
For PD falling at the bench's one point of the tone, the output is back within 6 mV 2.4 to 2.7 us after
PD falls. PD falling at another point takes longer, because the output then has further to go, and in
runs outside sign-off it stayed within the 10 us row. A planted fault (``cmc_pull_up_polarity``) drives
the CMFBs' pull-ups from PD instead of its inverse, which holds CMC at VDD in operation. It fails
``loop_output_cm`` at every corner, and outside CI the power-down bench at tt read 560 mV of output
common-mode error with it.

9. Crossings
============

The crossings of the specification's operating ranges that no sign-off corner visits were run once,
outside CI, by ``make crossings`` in the folder of the datasheet run, with every block extracted, as
recorded in PHALF block crossings. Each block's shortest bench ran at seven corners, and the response and
thd benches at tt with input common modes of 0.5 and 0.7 V. Nothing there is judged by the tool. The
figures of the record that sign-off rows hold are given in the table below, the margins as the worst of
both OTAs in both phases, in degrees, and the settling as the worse of both integrators.

================ ======= ====== ===== ======== ====== ======= ======== ======== ======== ======== ======= ========
Corner           Process Supply Temp. Passives OTA PM CMFB PM Start-up Gap      Advance  Settling Hold CM Power
================ ======= ====== ===== ======== ====== ======= ======== ======== ======== ======== ======= ========
ss_cold_high     ss      1.26 V -40 C wcs      75.2   116.8   186.5 uA 2.047 ns 0.735 ns 0.0011 % 22.2 mV 1.453 mW
ff_cold_high     ff      1.26 V -40 C bcs      71.5   113.7   301.1 uA 1.647 ns 0.641 ns 0.0014 % 11.3 mV 1.528 mW
ff_hot_low       ff      1.14 V 85 C  bcs      60.8   119.3   209.9 uA 2.728 ns 0.965 ns 0.0155 % 4.8 mV  1.320 mW
ss_fast_passives ss      1.14 V -40 C bcs      66.5   122.6   120.9 uA 2.414 ns 0.882 ns 0.0019 % 15.9 mV 1.207 mW
ff_slow_passives ff      1.26 V 85 C  wcs      67.8   119.1   269.3 uA 2.401 ns 0.863 ns 0.0068 % 24.8 mV 1.526 mW
sf               sf      1.2 V  27 C  typical  66.4   119.9   195.4 uA 2.412 ns 0.859 ns 0.0050 % 6.6 mV  1.351 mW
fs               fs      1.2 V  27 C  typical  67.5   121.2   194.3 uA 2.411 ns 0.898 ns 0.0020 % 6.5 mV  1.376 mW
================ ======= ====== ===== ======== ====== ======= ======== ======== ======== ======== ======= ========

Every figure read at the crossings meets its row. The power bench at ff_cold_high stopped with "Timestep
too small", and its figure comes from its deck run by hand with abstol at 10 pA, which the power bench
now sets (design-failure note Power-down bench stopped at ff_hot with every block extracted). The OTA
margin is thinnest at ff_hot_low (60.8 degrees), where the OTA's DC gain is also lowest (59.8 dB), and
the hold common mode of the settle bench reaches 24.8 mV of its 30 mV at ff_slow_passives. The power
exceeds 1.5 mW at 1.26 V with fast transistors (1.528 mW at ff_cold_high), which the power row, set at
tt, does not cover. Over the input common-mode range the gains moved by at most 0.001 dB and THD read
-89.8 dBc at 0.5 V and -90.0 dBc at 0.7 V. The startup bench at ff_hot with a 1.14 V supply gave an
output common-mode error of 8.0 mV, with the summing nodes at 0.275 V, on the circuit before the
power-down devices.

10. Layout
==========

Every block of the filter is drawn, each by its own KLayout script from the kit's PCells (cmim, nmos,
pmos, rppd, rhigh, ptap1 and ntap1), with the device sizes read from its schematic. ``make gds`` writes
them to build/gds/, which is not committed, and ``make layout`` extracts each with Magic (capacitance
only) and merges its parallel MOS fingers into one device for the benches. The CMFB, the phase
generator and the bias have every port on their cell's edge, ready for the wires between the blocks. The
integrators' OUTP, OUTN, INP and INN pins still lie inside their VSS Metal4 bars, which design review T1
moves out before the filter is drawn whole. The drawn blocks and their figures from the
datasheet run are listed in the table below. The filter's eight instances of the six cells add up to
0.129 mm2 before any wiring between them, against the 0.25 mm2 that PHALF architecture, section 11, allows
the filter cell.

================== ===================== =============== ============ ================ =========== =========
Block              Script in layout/     Size (um)       Area (um2)   Extracted wiring LVS         In filter
================== ===================== =============== ============ ================ =========== =========
phalf_ota          phalf_ota.py          119.4 x 173.5   20715        1009.1 fF        25 devices  2
phalf_cmfb         phalf_cmfb.py         34.0 x 24.7     840          81.9 fF          23 devices  2
phalf_integrator1  phalf_integrator1.py  243.4 x 139.4   33930        1271.5 fF        48 devices  1
phalf_integrator2  phalf_integrator2.py  241.8 x 139.4   33707        1268.1 fF        50 devices  1
phalf_phases       phalf_phases.py       59.7 x 30.3     1810         151.2 fF         114 devices 1
phalf_bias         phalf_bias.py         104.2 x 157.7   16437        269.7 fF         23 devices  1
Filter, the leaves                                       128993
================== ===================== =============== ============ ================ =========== =========

DRC runs the kit's KLayout deck, and LVS matches Magic's extraction with netgen. The
project's own rule check (layout/rule_check.py) measures LU.b (every part of an N+ area outside a well
within 20 um of a substrate tie) and the spacing beside wide lines: 0.22 um on Metal1, 0.24 um on Metal2
to Metal5, 0.6 um on Metal1 to Metal5 where width and run pass 10 um, and 5 um on TopMetal2. It also
fails unless every drawn MOS finger and MIM plate of the checked GDS matches a device, by kind and size,
of the extracted netlist that the benches simulate. Every count was zero in the datasheet run.

10.1 OTA
--------

The OTA's N half is the mirror image of its P half about the vertical axis, with every P net exchanged
for its N partner. The input pair is a two-dimensional common centroid in its own n-well, tied to TAIL,
with dummies at each row end. The NMOS loads and their cascodes are interdigitated with dummies, and the
drivers and the PMOS sources on PB are matched pairs. The Miller capacitors and nulling resistors are
mirror images about the axis, and the long common-mode sense resistors are folded by the PCell's own
bends. The nets that the pair, loads and cascodes bring to both sides cross the axis on buses that are
twisted there, so that each P net and its partner see the same wiring (design-failure note Unequal P and
N wiring at the OTA's crossing buses). The largest difference between the extracted capacitances of a
named pair and its image is 0.078 fF. Substrate and well ties surround the devices, and every port is
labelled on metal in the top cell.

.. figure:: layout_ota.png

   Layout of the OTA as drawn by layout/phalf_ota.py, plotted by layout/plot_layout.py from the GDS of
   the datasheet run. From the top: the PMOS sources and the tail, the input pair in four rows with the
   start-up devices, the NMOS loads, cascodes and drivers, the folded sense resistors between their
   bypass capacitors with the nulling resistors, and the Miller capacitors.

10.2 Integrators
----------------

Each integrator holds its capacitor array, its switches (the transmission gates on the signal side, the
summing-node, VCMI and reset switches) and substrate ties. The array places every coefficient's P and N
pieces about one centroid, the array's centre, with each N piece the image of a P piece under a half turn
about it, and a ring of dummies with both plates on VSS around the array. The tracks, channel lines and
switch columns follow the same half turn, so each drawing is its own image with P and N nets exchanged
and a linear gradient cancels in every coefficient. The P switches lie right of the array and the N
switches left of it. C_A and C_B keep one side to a row, because a mixed row coupled each P plate to its
partner (design-failure note P-to-N coupling in the first common-centroid array). Both scripts share
layout/capacitor_array.py for the array. Every block script reads its schematic and draws through the
primitives of layout/drawing.py, and every script and the rule check share one kit layer table,
layout/layers.py.

The layout fault unit_in_wrong_group moves one C_A unit of the P side into K1's group, and LVS must fail
on it. The design-failure note Unequal P and N wiring in integrator 1's layout compares the mirrored first
drawing with the common-centroid one.

.. figure:: layout_integrator1.png

   Layout of integrator 1 as drawn by layout/phalf_integrator1.py, plotted by layout/plot_layout.py from
   the GDS of the datasheet run. The array is in the middle, the P switches on the right and the N
   switches on the left.

.. figure:: layout_integrator2.png

   Layout of integrator 2 as drawn by layout/phalf_integrator2.py, plotted by layout/plot_layout.py from
   the GDS of the datasheet run, in the same arrangement as integrator 1.

10.3 CMFB
---------

The CMFB's N half is the mirror image of its P half about the vertical axis, with every P net exchanged
for its partner. The four 7 um capacitors sit along the top edge, which faces the OTA's outputs: the
sensing pair either side of the axis and the refresh pair outside it, with the OUTP, CMC and OUTN pins on
that edge. Each transmission gate is an NMOS and a PMOS finger pair that share the AP or BP strip, each
P pair the image of its N partner. The power-down inverter and the CMC pull-up are single fingers turned
to lie along the axis, with their gates contacted at both ends, so that they load both halves alike. The
shared nets (PB, VCMO, the four phases, PD and the supplies) cross the cell on Metal2 buses that end in
Metal3 pins on both side edges. In the extraction each wiring capacitance of a P net equals that of its
N partner (CMC to OUTP and to OUTN 1.233 fF each).

.. figure:: layout_cmfb.png

   Layout of the CMFB as drawn by layout/phalf_cmfb.py, plotted by layout/plot_layout.py from the GDS of
   the datasheet run. The capacitors are along the top, over the switch rows, and the power-down devices
   on the axis.

10.4 Phase generator
--------------------

The P2 half lies right of the vertical axis and the P1 half is its mirror image, so both phase groups
see the same gap and advance chains and the same wiring. The bottom row holds the input buffer and its
delay chain on the axis, then each half's latch NOR, advance chain and NOR copies outward. The top row
holds each half's gap chain, running in to the axis, then the output drivers outward. The two rows'
PMOS devices share one n-well about the VDD tie between them. The latch's feedback wires FB1 and FB2
cross the axis on Metal4 at two heights, each the other's image, so each runs the same length of each
layer. The buffer is drawn once, so CK reaches NOR A over 12.8 um and CKB reaches NOR B over 11.5 um,
and CK and CKB are the only partner nets whose extracted wiring differs by more than 0.05 fF.

The eight phase lines leave at the top edge as 0.5 um Metal4 lines at a 1.5 um pitch, P1 to P1DB and
P2 to P2DB side by side. The width is set by resistance: about 60 Ohm over the 320 um run to the
integrators, or 20 ps into 0.3 pF, for a peak edge current of 1.2 mA. CLK, PD, VDD and VSS leave at the
bottom edge on Metal4. A ring of substrate ties surrounds the block and reaches the VSS pin by a strap of
its own, so that the drivers' ground current does not flow through it. The layout fault
feedback_wires_crossed turns each feedback wire down on its own side of the axis, so that NOR A takes FB1
and NOR B FB2, and LVS must fail on it.

.. figure:: layout_phases.png

   Layout of the phase generator as drawn by layout/phalf_phases.py, plotted by layout/plot_layout.py
   from the GDS of the datasheet run. The phase lines leave at the top, inside the substrate ring.

10.5 Bias
---------

The mirror's cascode row holds XMN1C and XMN2C as two-finger units in ABBA groups, with a dummy at each
end. The lower row holds XMN1 and XMN2 one finger each side of the power-down switch XPDS (A B S S B A),
their sources on NSS between them, so both legs and the switch share one centroid. The eight divider
units lie in one row in the order R1 R5 R7 R2 R3 R8 R6 R4, between two dummy units with both heads on
VSS, so the top four, the middle two and the bottom two units each have their centroid at the row's
centre, and the series switch XPDR sits over the NTOP end. The four 50 um decoupling capacitors form a
2 by 2 block, VCMO's pair left and VCMI's pair right, and XC5 decouples PB to VDD under the mirror.
Substrate ties run above and below the mirror rows, within the 20 um of LU.b everywhere. PB, VCMO and
VCMI leave at the top edge, and IBIAS, PD, VDD and VSS at the bottom edge, all on Metal4.

.. figure:: layout_bias.png

   Layout of the bias as drawn by layout/phalf_bias.py, plotted by layout/plot_layout.py from the GDS of
   the datasheet run. The mirror and the divider are at the top, over the four decoupling capacitors.

11. Pending items and why
=========================

The noise row is the only sign-off item of ``signoff/pending``. It is given in the table below, with its
reason, beside the project's own open items.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Item
     - Reason
   * - ``phalf:spec:noise``
     - 179.3 uV at tt against 150 uV, estimated from .noise of the extracted OTA and kT/C, with each OTA
       part integrated over its whole spectrum. Three attempts are recorded in the design-failure notes
       Output noise, attempts 1 to 3, the locked limits mark the row out of reach, and the floor is
       analysed in the note Output noise over its limit (section 6).
   * - ``run_cost``
     - The last ``.ci/run``, on commit b1a1649, took 213.2 CPU minutes and 35.7 minutes of wall time on
       eight cores, against the 150 and 30 that the project allows. The run of commit 12eca8a, with the
       same decks, took 152.1 and 25.2, and the datasheet run 197.3 and 32.6 (section 13).
   * - ``filter_cell``
     - The filter drawn whole, one script that places the six leaves and wires them, is not built. The
       wires between the blocks are estimates of stated length in spice/phalf_wires.sp, and design
       review T1 to T7 wait for it.
   * - ``psrr_60_ss_cold``
     - The stretch row of supply rejection (60 dB) fails at ss_cold under mismatch in runs outside
       sign-off, which runs the mismatch samples at tt alone (section 7). It gates nothing.

The other rows of the list come from the release run below, which names what the sign-off left out, and
``fourth_order_cascade`` stands for the specification's fourth-order cascade, which comes later, and for
the parts of the design review that wait for it (P5 and the cascade's share of P4).

11.1 Release run
----------------

``make release`` ran ``signoff run --release`` on every configuration in the working tree of commit
4bf4b8a, whose circuits, benches and configurations are those of the datasheet run's commit 52e4e5a,
started at 12:16 UTC on 2026-12-25, on eight cores beside ``make crossings``. It took 35.3 minutes of
wall time and 174.5 CPU minutes. The lock check compared the copies with the locked files and passed.
The verdicts were SIGNOFF OPEN for ``signoff/phalf.toml``, whose only failing item was the noise row,
noted as unmet and out of reach with its three attempt records, and SIGNOFF PASS for the six drawn
blocks' configurations. All six faults of the filter and the three layout faults were caught, and
every figure of the seven values.csv files equalled that of the datasheet run. The notes that the
release run printed besides the noise row are given in the table below, with what was done with each.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Note
     - Configurations
     - Taken up
   * - decks with kit devices that are in no layout: settle (235 and 233), loop (144 to 146), clock
       (171), power (260)
     - the six drawn blocks
     - pending row ``block_neighbours``; the filter's configuration, which simulates all six
       extractions, printed no such note
   * - antenna rules are not run
     - the six drawn blocks
     - pending row ``antenna_rules``
   * - density rules run only on cells with density = true
     - the six drawn blocks
     - pending row ``density_rules``
   * - wire resistance is extracted only where parasitics = "rc"
     - CMFB, both integrators, phase generator
     - pending row ``wire_resistance``
   * - mismatch was not simulated
     - the six drawn blocks
     - pending row ``block_mismatch``
   * - commands that simulate no corner: rules
     - the six drawn blocks
     - none, because the rule check measures the GDS, which no corner changes
   * - the project's own commands, whose figures are taken as printed: noise, model, unswitched, rules
     - all seven
     - none, because these are the project's measurements, with their own tests
   * - function_tt, noise, power, pd_current_tt and model_own_gain_200k at tt alone
     - filter, bias
     - none, because each row is set at tt with its reason in the limits
   * - stretch row psrr_60 met
     - filter
     - pending row ``psrr_60_ss_cold``
   * - no [[fault]] is listed (faults not applicable)
     - CMFB, integrator 2, bias
     - none, because the layout faults of the OTA, integrator 1 and the phase generator are the
       specification's layout fault
   * - no block is handed over with a LEF; no [[rebuilt]] view; no [[goal]] has a bound
     - the six drawn blocks (LEF), all seven (the others)
     - none, not applicable

12. Design review in short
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
R11  moderate psrr run once without its tone, floor 20 dB under the figure   run outside CI, 31.9 dB at least
S1   serious  start-up PMOS devices on the tail of each OTA                  ota_start bench, no_startup
V1   serious  flicker added, OTA reworked, still over the limit              noise bench, pending
V2   serious  capacitors found by the nets they join                         model tests, model_gain_200k
V3   serious  CMFB sense bypass from 0.3 to 0.6 pF                           ota_pm_temps, cmfb_pm_temps
V4   serious  reltol 1e-3, one settle deck, shorter psrr window              PHALF simulation cost
V5   moderate DC bench and fault for the start-up devices                    ota_start_current, no_startup
V6   moderate flicker noise from 10 Hz in the estimate                       noise bench, tests/test_noise.py
V7   moderate per-side supply coupling with the model's capacitor draws      model bench, make supply-check
V8   minor    phase-line wire loads, mirrored array, rule-check test counts  clock, settle, unit_in_wrong_group, tests
V9   serious  each OTA part integrated over its whole spectrum               noise bench, tests/test_noise.py
V10  moderate every coefficient's P and N pieces about one centroid          layout tests, make gradient, psrr
V11  moderate S1 bench inputs at VDD, pair cut off at every corner           ota_start bench, no_startup
V12  minor    settling time, CMFB load and wiring taken from runs            model and noise benches
V13  minor    rule check tied to the extracted devices                       tests/test_rule_check.py, rules benches
V14  moderate merged fingers, trtol 14                                       PHALF simulation cost
V15  moderate bcs passives at ff_hot in the drawn blocks' locked limits      OTA and integrator 2 configurations
V16  serious  one settle bench of the whole filter, P1 longer than P2        settle bench, switch_settle, three configs
V17  moderate wire loads of the undrawn blocks between blocks alone          every whole-circuit row
V18  minor    merged fingers keep both sides of a one-net device             tests/test_merge_fingers.py
V19  moderate pair current held in place of its gate-source voltage          ota_start_pair_current
V20  minor    XN1S of integrator 1 given its two drawn fingers               lvs of integrator 1
P1   serious  one power-down switch in the mirror's shared source node       unswitched bench, powerdown bench
P2   moderate PD into the clock buffer's first gate and both latch NORs      clock rows, pd_phases_off
P3   moderate CMC pull-up fault aimed at the loop bench                      cmc_pull_up_polarity on loop_output_cm
P4   serious  one power-down bench a corner, short fault, one settle bench   PHALF simulation cost
P5   moderate cascade noise as one output figure, not built                  pending fourth_order_cascade
W1   serious  wires between the blocks in a cell of their own                lvs of three blocks, every bench's deck
W2   moderate power-down devices found by their gates and channels            unswitched bench, tests
W3   serious  schematic faults carried into the merged extractions           faults of signoff/phalf.toml
W4   moderate advance, loaded edge and power held on the drawn generator     signoff/phalf_phases.toml
W5   minor    the generator's last drivers given their two drawn fingers     lvs of the phase generator
W6   moderate short benches in the new configurations, run beside the filter PHALF simulation cost, pending run_cost
W7   moderate abstol of 10 pA in the power-down bench                        powerdown bench at every corner
W8   minor    stretch, CMFB and wake-up figures stated with their conditions pending psrr_60_ss_cold
==== ======== ============================================================== ===========================================

The bandwidth budget of R6 and R8 is not met as planned. The model bench reads each OTA's unity-gain
bandwidth, open loop with its transfer-phase load, at 31.5 to 34.2 MHz over the corners (section 5.1),
under the 35 MHz floor and the 45 MHz aim. These are budgets of the plan, not rows. The settling row
that they serve is met with a worst error of 0.0347 % against 0.05 %, read with the whole filter and with
P1 longer than P2 (design-failure note Integrator 2 misses its settling row in the whole filter).

13. Simulation cost
===================

Every bench runs with ``method=gear reltol=1e-3 trtol=14``, chosen by comparing each bench's figures at
the default settings (PHALF simulation cost, section 2). A whole-circuit transient costs about the same
with all six blocks extracted as with three, and most time points fall on the clock edges. Each bench's
runs in the datasheet run on eight cores are given in the table below, as wall time with one ngspice
thread a run, from the times of each run's deck and log. The drawn blocks' configurations ran beside the
filter's, so up to ten runs shared the eight cores. The same figures are kept in PHALF simulation cost,
section 3.

===================== =================================== ============================ ============ =========
Bench                 Simulated per run                   Runs                         Longest run  All runs
===================== =================================== ============================ ============ =========
psrr                  14 us                               16 mismatch samples at tt    257 s        3388 s
settle                2 copies of the filter, 4.9 us      6 in each of 3 configs       228 s        3191 s
thd                   28 us                               3 corners                    482 s        1422 s
response              25 us                               3 corners                    451 s        1300 s
startup               2 copies of 12 us                   3 corners                    425 s        1205 s
powerdown             48 us, 20 us of it in power-down    3 corners                    330 s        955 s
model                 15 us, AC runs, at tt 2 x 10.2 us   3 corners                    458 s        879 s
clock                 0.48 us                             6 in each of 2 configs       46 s         303 s
power                 7 us                                tt, in 2 configs             124 s        217 s
loop                  AC only                             3 corners at 3 temperatures  18 s         220 s
                                                          in 3 configs, at 1 in 1
noise                 AC and .noise only                  tt                           6 s          6 s
unswitched            DC and AC only                      3 corners                    2 s          5 s
ota_start             DC only                             3 corners                    1 s          1 s
===================== =================================== ============================ ============ =========

The whole datasheet run, ``.ci/run`` on a clean clone with an empty HOME, took 32.6 minutes of wall time
and 197.3 CPU minutes on eight cores, while the machine ran the previous landing's power deck about 1.5
times slower than in that landing's run. The run of commit 12eca8a, with the same figures but the
power, took 25.2 minutes and 152.1 CPU minutes, and the last run, of commit b1a1649 with the same decks,
35.7 minutes and 213.2 CPU minutes. The CPU time is over the 150 minutes that this project
allows in every run, and the item stands in ``signoff/pending`` as ``run_cost`` (PHALF simulation cost,
section 4). In ``signoff/phalf.toml`` the rows took 1482 s of wall time and the six planted faults 417 s. The
CPU time bounds the wall time on a machine with two cores, where ``make test`` would take about
99 minutes, within the 120 minutes of CI.

14. How to run
==============

PHALF needs ngspice (45 or later), the IHP SG13G2 kit under ``$PDK_ROOT/ihp-sg13g2``, KLayout with its
Python module, Magic and netgen, Python 3 with numpy and pytest, and ``signoff``. The make targets are
listed in the table below.

=================================== ===================================================================
Target                              Action
=================================== ===================================================================
``make setup``                      installs the Python packages of requirements.txt
``make gds``                        draws the six blocks into build/gds/
``make layout``                     draws and extracts them, with parallel fingers merged
``make response``                   draws and extracts the blocks and runs the response bench at tt,
                                    printing both gains
``make test``                       draws and extracts the blocks, runs the unit tests, then
                                    ``signoff run`` on every configuration in signoff/
``make pytest``                     runs the unit tests alone
``make sim BENCH=loop CORNER=tt``   runs one bench at one corner
``make release``                    runs ``signoff run --release`` on every configuration, outside CI
``make crossings``                  runs the block benches at the crossings, outside CI
``make supply-check``               compares the model's supply rejection with the transistors' on
                                    planted capacitor imbalances, outside CI
``make gradient``                   runs the model with a capacitor gradient across each array, outside
                                    CI
``make plots``                      redraws the plots of this datasheet
``make clean``                      removes build/
=================================== ===================================================================

The sign-off tool is run from the project's root, one configuration at a time.

.. code-block:: text

   signoff run signoff/phalf.toml
   signoff run signoff/phalf_ota.toml
   signoff run signoff/phalf_cmfb.toml
   signoff run signoff/phalf_integrator1.toml
   signoff run signoff/phalf_integrator2.toml
   signoff run signoff/phalf_phases.toml
   signoff run signoff/phalf_bias.toml

``make test`` runs the drawn blocks' six beside the filter's, and a whole run of the seven took
33 minutes on eight cores in the datasheet run. Each writes build/signoff/NAME/, which
holds report.json and the run folder spec/ with values.csv, table.md and each bench's logs. The last line
of the run is its verdict. Only SIGNOFF PASS is signed off. It means that every check passed, or had
nothing to judge and says why. SIGNOFF OPEN means that every item that failed stands in
``signoff/pending``, so the run exits 0 but nothing is signed off. CI runs ``.ci/run``, which installs
the packages that the tests use and calls ``make test``.
