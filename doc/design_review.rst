=========================
PHALF design review table
=========================

1. Plan review
==============

The plan was read against the specification before any circuit was drawn, looking for concrete failing
cases at the worst corner with real loads. The table below keeps each case, its severity, the fix taken
into the design and the bench or test that covers it. A covering bench that does not yet meet its figure
is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - With every signal-side plate shorted in reset, nothing sets the OTA input common mode. At power-up
       the summing nodes float near the output common mode, above the PMOS pair's range, and the loop can
       latch at a rail.
     - K1 keeps its shorting reset, because it must reject the input common mode. K4, K5 and K6 reset their
       signal-side plates to VCMO, which pulls the summing nodes to VCMI through switched-capacitor
       resistors (about 1 us).
     - ``startup`` bench: summing-node common modes (``sum_cm_v``) and ``cm_error_mv`` of both OTAs 10 us
       after the ramp, with the clock running from the start and starting 2 us after the ramp.
   * - R2
     - serious
     - Integrator 1 swung 1.54 times the input near 97 kHz, so its trough fell below the OTA's output
       window at ss_cold.
     - Integrator 1 scaled: C_A 9 units, K1 and K4 1 unit, K5 1.5 units. Its peak is 1.03 times the input.
     - ``thd`` bench at every corner, which also prints integrator 1's peak swing (``v1_peak_vppd``).
   * - R3
     - serious
     - The hold phase is the easy case for the loop bench. In the transfer phase the feedback factor and
       load are larger and the margin could be 38 to 52 degrees while the hold phase reads 60.
     - The loop bench runs each OTA in both phases with its real loads and switches, and prints every
       margin under the judged name.
     - ``loop`` bench, ``pm_diff_deg`` and ``pm_cm_deg`` for each OTA and phase, at every corner.
   * - R4
     - serious
     - The loop bench's operating point is undefined, because summing and CMFB nodes float. ngspice falls
       back to a railed point, and a margin read there can pass a broken amplifier.
     - Bench-only 1 TOhm paths to nominal voltages, a Tian loop break, and the operating point printed and
       held to windows. A halved Miller capacitor is planted as a fault.
     - ``loop`` bench operating-point figures with their goals; fault ``half_miller`` must fail ``ota_pm``.
   * - R5
     - serious
     - CI time was not budgeted, and the psrr samples and long start-up runs took most of it.
     - CPU counted in simulated microseconds. Only the startup bench runs 10 us after its ramp, the others
       read after settling, and psrr reads three tone periods per sample.
     - CPU per simulated microsecond and each bench's time recorded in PHALF simulation cost.
   * - R6
     - serious
     - The settling budget counted the OTA alone. The input branch (1 kOhm source, transmission gate, NMOS
       switch, 0.5 pF) is in series with the closed loop.
     - Switches sized for the branch, and the OTA bandwidth kept at 35 MHz or more.
     - ``settle`` bench with the 1 kOhm source and the real OTA, at every corner, at -40 and 85 C.
   * - R7
     - moderate
     - Integrating .noise to 4 MHz misses the OTAs' wideband noise folded by sampling.
     - Each OTA's noise is taken in each phase and folded as density times (pi/2) times its closed-loop
       bandwidth, weighted by its transfer to the output. Miller capacitors 1.5 to 2 pF.
     - ``noise`` bench; its code is tested on an RC network with a known kT/C.
   * - R8
     - moderate
     - A 60 MHz bandwidth at 60 degrees spends the whole current budget with a Miller capacitor of 1 pF or
       less, against the noise budget.
     - 45 MHz aimed at tt, 35 MHz floor, Miller capacitors 1.5 to 2 pF.
     - ``loop`` bench unity-gain bandwidths; ``power`` bench.
   * - R9
     - moderate
     - The non-overlap gap and advance are smallest at ff, -40 C and 1.26 V, which no corner visits.
     - clock_gap, clock_advance and switch_settle run at -40 and 85 C at every corner.
     - ``clock`` and ``settle`` benches.
   * - R10
     - moderate
     - A model fault cannot fail model agreement, because model and transistors read the same capacitors.
     - The model prints its own gain at 200 kHz, held by a project row at tt, and a second fault entry of
       the damping patch must fail that row.
     - ``model`` bench and the damping fault's two entries.
   * - R11
     - moderate
     - The supply-rejection figure (a tone of 20 uV or less at the output) is near the simulator's floor.
     - The psrr bench is run once without its tone, and that floor must be 20 dB below the figure.
     - Run without tone outside CI at the bench's reltol 1e-3: 0.36 uV against 8.30 uV with the tone
       (27.3 dB) for the worst sample of the last whole run, in PHALF simulation cost, section 5.

2. Second reading of the plan
=============================

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - At 1.14 V both OTAs can latch with their outputs at VDD. The capacitors carry the summing nodes up
       to VCMI + VDD - VCMO = 0.87 V, the PMOS pair is cut off, the second stage stays off and the outputs
       stay high. A CMFB cannot help, because no current passes the pair.
     - Two small PMOS devices per OTA share the pair's tail and feed the first-stage outputs, with their
       gates on the first-stage common mode, so the first stage keeps its current while the pair is cut
       off. In a DC run of one OTA at ss_cold with its inputs held at 0.87 V, the outputs sat at 1.14 V
       without these devices, and with them the first-stage outputs stayed at 0.39 V and the output
       stage kept its current.
     - ``ota_start`` bench: one OTA with its inputs held at VCMI + VDD - VCMO, at every corner, printing the
       output-stage current and output common mode. The project row ``ota_start_current`` holds the
       current at 100 uA or more, and the fault ``no_startup`` (the two devices removed) must fail it.
       The ``startup`` bench keeps copies a (0.1 us ramp) and b (2 us ramp, clock 2 us late). Its former
       copy c, which started with the outputs at VDD but recovered without the devices too, was removed.

3. Review of the first landing
==============================

The whole circuit as first landed was read against the specification, with short runs of the loop and
noise benches. The table keeps each finding with the fix taken and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - serious
     - Noise 211.5 uV at tt against 150. kT/C takes 93 uV, and OTA2 in its hold phase alone folds 158 uV.
     - The estimate was completed with each OTA's flicker noise (V6), and the OTA was reworked a second
       time: Miller capacitors from 2 to 5 pF, tail from 88 to 175 uA, a 192 um pair, 30 um drivers and a
       650 Ohm nulling resistor. The noise bench gives 170.3 uV at tt, and 170.8 uV once the sources on
       PB were widened for the output common mode. That is still over the limit, and the row stays
       pending. The output stage of OTA2 in its hold phase goes as kT/C_L, which the filter fixes.
     - ``noise`` bench at tt, and the design-failure notes Output noise, attempts 1 to 3, and Output
       noise over its limit.
   * - V2
     - serious
     - The model and the noise estimate found capacitors by instance name, and an extraction renumbers its
       devices, so both would stop once integrator 1 is extracted.
     - Each coefficient's capacitors are found by the two nets they join (SP and OUTP for C_A, BP and A1P
       for K1, BP and A4P for K4, the same on the N side). A unit with both plates on one net is a dummy.
     - ``model/test_phalf_model.py`` on a renumbered netlist with lower-case inner nets and wiring
       capacitors; ``model_gain_200k`` on the extracted integrator 1 at every corner.
   * - V3
     - serious
     - At ff, -40 C and 1.26 V the CMFB loop of OTA1 in P1 had 44.1 degrees (OTA2 in P2 52.0).
     - The bypass capacitors across the first stage's common-mode sense resistors go from 0.3 to 0.6 pF,
       so that the sense node follows the first-stage outputs. The loop bench then gives at least 119.7
       degrees at every corner at -40 and 85 C.
     - Project rows ``ota_pm_temps`` and ``cmfb_pm_temps`` on the loop bench at -40 and 85 C of every corner,
       the design-failure note CMFB loop margin at ff, -40 C and 1.26 V, and the record of the block crossings.
   * - V4
     - serious
     - The whole run cost 280 CPU minutes, too much for CI on 2 cores.
     - reltol 1e-3 for every bench after comparing each bench's figures at 1e-4, one settle deck on
       integrator 1 for both configurations, the startup copy c replaced by the ``ota_start`` bench, and a
       psrr window from 4 to 14 us with the offset settling fitted out. 16 mismatch samples are kept.
     - PHALF simulation cost.
   * - V5
     - moderate
     - The start-up devices of S1 had no run that fails without them.
     - The ``ota_start`` DC bench and the ``no_startup`` fault (see S1).
     - ``ota_start_current`` row and the ``no_startup`` fault.
   * - V6
     - moderate
     - The noise estimate subtracted flicker noise, so its band had no lower end.
     - Each OTA's flicker noise from 10 Hz is included, shaped by its transfer to the output.
     - ``noise`` bench and ``tests/test_noise.py``.
   * - V7
     - moderate
     - The model's supply coupling is zero, while the psrr figure is set by mismatch.
     - Each integrator's plate-voltage change per volt of supply is read from a nominal run of the whole
       circuit with the psrr bench's tone, less the same run without it, and combined with the model's
       capacitor draws (4000 at each corner). One unit widened on one side agreed with the transistors
       within about 1 dB for K4, C_A and C_B.
     - model bench (``mismatch_psrr_*`` figures), ``make supply-check``, tests/test_parameters.py
   * - V8
     - minor
     - The phase lines had no wire loads, a layout fault needs its build step, one-unit groups cannot each
       sit on the array's centre, and rule-check tests that pass or fail only at a margin miss a pair
       counted twice.
     - 40 fF of estimated wire on each phase line. The layout fault has build = "make gds". Each
       coefficient's units of both sides are mirror pairs about the array's horizontal centre line, with
       K1 and K4 in its middle column. The rule-check tests have known counts, both orders of unequal
       widths, and a pair that must count once.
     - ``clock`` and ``settle`` benches; fault ``unit_in_wrong_group`` (fails ``lvs``);
       ``tests/test_rule_check.py`` and ``tests/test_layout_array.py``.

4. Review of the second landing
===============================

The noise estimate, the drawn integrator 1, the block crossings and the model with its block parameters
were read against the specification, with a whole clean-clone run and the noise spectra of that run
integrated again. The table keeps each finding with the fix taken and the run that covers it. The figures
in the last column come from the whole runs of every configuration listed in PHALF simulation cost,
section 4, with the OTA and both integrators extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V9
     - serious
     - The noise estimate took each OTA part as its density at 2 MHz times (pi/2) times its -3 dB
       frequency, which holds for one pole only. In closed loop the spectra rise toward the loop's
       crossing before they fall, so the four parts read 7 to 18 % low in rms and the total near 184 uV,
       not 170.8 uV.
     - Each part's density, flicker and gate-current terms taken off, is integrated over the whole swept
       band (1 kHz to 100 GHz), and ngspice's own total is printed beside it. The bench fails when the
       two disagree by more than 2 % or when the sweep ends before the density has fallen. The pending
       row, the three attempt records and the floor note carry the integrated figures.
     - ``noise`` bench at tt: 179.5 uV, the terms of each part adding up to ngspice's total within 0.02 %;
       ``tests/test_noise.py`` (a peaked two-pole spectrum with a known integral, and a spectrum cut off
       before it falls, which must fail); design-failure note Output noise folded as a single pole.
   * - V10
     - moderate
     - In integrator 1 the P units of each coefficient sat below the array's axis and the N units above
       it, 47 um apart for C_A. A linear gradient of 0.1 % per 100 um then gives about 2 fF of C_A
       imbalance, more than the random mismatch of one sigma, and the 16 samples draw no gradient.
     - Both integrators are drawn with each coefficient's P and N pieces about the array's centre, every
       N piece the image of a P piece under a half turn, with a ring of dummies. K1, K4 and K2 are split
       into three pieces a side.
     - ``tests/test_layout_array.py`` (every coefficient centred, the half turn maps P onto N, linear
       gradients cancel); ``make gradient``, which leaves no imbalance in either direction and the
       model's supply rejection over its draws unchanged (PHALF datasheet, section 7.2); ``psrr`` on
       both redrawn arrays, 69.6 dB worst of 16.
   * - V11
     - moderate
     - The ota_start bench held the OTA inputs at three quarters of VDD, which does not cut the pair off
       at ff_hot, where the stage drew 117.8 uA without its start-up devices.
     - Both inputs are held at VDD through 1 kOhm, so the tail cannot rise above the gates at any
       corner. The output-stage current is read from supply pins and the pair's current from a replica
       of each half.
     - ``ota_start`` bench at every corner (194.6, 120.8 and 269.5 uA); the ``no_startup`` fault fails
       ``ota_start_current`` at all three corners (0.0004 to 0.90 uA); design-failure note Start-up bench
       that did not cut the pair off at ff_hot.
   * - V12
     - minor
     - Some model and noise parameters were typed in: a 57 ns settling time, a 0.2 pF CMFB load, 40 and
       30 fF output wires and 15 fF on the summing node of the noise deck, where the extraction reads
       100.3 fF.
     - The settling time comes from the phase widths of a run of the phase generator, the CMFB load from
       the CMFB's capacitors, and the wires and summing-node capacitance from the extractions.
     - ``model`` and ``noise`` benches, which print each of them at every corner they run (59.1 ns,
       75.8 and 153.8 fF of CMFB, 101.5 and 88.7 fF on the summing nodes at tt).
   * - V13
     - minor
     - The rule check's tie to the simulated netlist only looked for a subcircuit name, which the
       schematic also has.
     - Every drawn MOS finger and MIM plate of the checked GDS must match a device of the extracted
       netlist that the benches simulate, by kind and size.
     - ``tests/test_rule_check.py`` (tie to the netlist, drawn devices read with their sizes); the
       ``rules`` bench of each drawn block's configuration.
   * - V14
     - moderate
     - A clean-clone CI run took 170 CPU minutes and 29.9 minutes, more than the 150 CPU minutes that a
       machine with 2 cores can give within CI's time, and more extracted blocks add to every
       transient.
     - Each extraction's parallel MOS fingers are merged into one device (a whole-circuit transient had
       become five times slower with the OTA extracted finger by finger), and every bench runs at trtol
       14 after each bench's figures were compared with the default of 7.
     - PHALF simulation cost, sections 2 and 4; design-failure note Whole-circuit transients five times
       slower with the OTA extracted.

5. Review of the third landing
==============================

The drawn OTA and integrator 2, the redrawn integrator 1, the merged extractions, the whole-integral
noise estimate and the settle benches were read against the specification, and one independent reading
checked the layouts and reran the noise and start-up benches on the three extractions. The table keeps
each finding with the fix taken and the run that covers it. The figures come from the clean-clone run of
``.ci/run`` recorded in PHALF simulation cost, section 4, with the OTA and both integrators extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V15
     - moderate
     - The locked limits of the OTA and integrator 2 gave ff_hot no res, cap and hbt, so their own
       configurations simulated the fast corner with typical capacitors.
     - The locked limits now give ff_hot bcs passives, and the project's copies follow them.
     - ``signoff run`` of both configurations at ff_hot with bcs passives: ota_pm 62.2 degrees at 85 C,
       integrator 2's switch_settle at most 0.0065 % there.
   * - V16
     - serious
     - The settle benches drove integrator 1's fed-back input and integrator 2's V1 from PWL sources
       through 200 Ohm, so an ideal source stood between two blocks, and OTA1's recovery from the charge
       that K5 takes in P1 was never simulated.
     - One settle bench of the whole filter replaces both. Two copies step the filter's input behind
       1 kOhm from -0.3 to +0.3 V differential, and one copy stretches the read phases to 500 ns as its
       reference. Integrator 1 is read at the end of the first P2 after the step and integrator 2 at the
       end of the seventh P1, where its step is largest (44 mV). The filter's and both integrators'
       configurations run this bench. It showed integrator 2 at 0.0677 % at ss_cold and 85 C, so the phase
       generator now delays the rising clock edge, which makes P1 5.5 to 10.2 ns longer than P2.
     - ``switch_settle`` of the three configurations and ``settle_hold_cm`` at -40 and 85 C of every
       corner: at most 0.0361 % in the filter's configuration, 0.0150 % in integrator 1's and 0.0271 %
       in integrator 2's, each at ss_cold and 85 C, and a hold common mode of at most 16.0 mV;
       design-failure notes Integrator 2 misses its settling row in the whole
       filter, Settle bench started integrator 2's step inside the switching transient, Settle reference
       drifted with its output common mode, and Settle bench misread with 2 and 4 ns time steps.
   * - V17
     - moderate
     - The undrawn blocks' wire loads counted wiring that the extractions already hold.
     - Each estimate is now the stretch between blocks alone, from the floorplan of the plan: 75 fF on
       each phase line (320 um of Metal3 from the generator to both integrators, 0.23 fF/um beside
       neighbours 0.5 um apart), 23 fF on PB (350 um), 26 fF on VCMO and on VCMI (400 um each) and 3 fF on
       CMC (50 um), at 0.065 fF/um for a lone track.
     - Every whole-circuit row at every corner in the same run.
   * - V18
     - minor
     - layout/merge_fingers.py lost ad and counted as twice when a device's drain and source are one net.
     - Both sides of each finger are summed and split evenly between ad and as of the merged device.
     - ``tests/test_merge_fingers.py``, whose case has fingers with unequal sides and fails on the old code.
   * - V19
     - moderate
     - ota_start_pair_cut_off held a gate-source voltage that cannot go negative in its bench.
     - The row ``ota_start_pair_current`` holds the magnitude of both halves' current at 100 nA at most,
       0.06 % of the 175 uA tail.
     - ``ota_start`` bench at every corner: 0.083 nA at tt, 0.0005 nA at ss_cold, 4.40 nA at ff_hot.
   * - V20
     - minor
     - XN1S in integrator 1 was w=3u ng=1 in the schematic and two fingers in the drawing.
     - ng=2 in the schematic.
     - ``lvs`` of integrator 1's configuration.

6. Review of the plan for the power-down mode
=============================================

The plan's sections on the power-down mode and the fourth-order cascade were read against the circuits
as built. The table keeps the power-down findings with their fixes and covering runs. The cascade is not
built yet, so P5 and the cascade's part of P4 stand as a project row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - serious
     - A switch in one mirror leg of the bias alone either leaves the other leg conducting in power-down
       or moves PB's current by about 12 % per kOhm in operation.
     - One NMOS switch (XPDS) in the source node that both legs share, a PMOS pulling PB to VDD, and a
       32 um PMOS in series with the divider's top. The power-down bench feeds IBIAS from a kit PMOS
       mirror on a supply of its own, because a bare current source drove IBIAS above VDD and through the
       mirror into PB (design-failure note Power-down current read negative with a bare bias current).
     - ``unswitched`` bench at every corner: PB current within 0.091 %, divider within 0.058 %, added
       load 0.385 fF at most; ``powerdown`` bench at every corner: 0.0144 uA at tt, 0.577 uA at ff_hot.
   * - P2
     - moderate
     - Gating only the clock buffer leaves one side of the latch open, so P2 and P2D stay high with CLK
       held high.
     - PD is the second input of the buffer's first gate (a NOR) and a third input of both latch NORs.
     - ``clock_gap`` and ``clock_advance`` at -40 and 85 C of every corner with the gated latch: gap at
       least 1.628 ns, advance at least 0.641 ns, both at ff_hot and -40 C; ``pd_phases_off`` on the
       powerdown bench: every phase within 5.1 uV of its off level.
   * - P3
     - moderate
     - With PB at VDD no path conducts in power-down whatever CMC does, so a CMC switch of the wrong
       polarity could not fail the power-down current.
     - The fault ``cmc_pull_up_polarity`` drives the pull-up from PD instead of its inverse. It is aimed
       at the loop bench, whose output common mode it pulls under the 0.35 V bound. The loop bench lists
       its crossing measures as may_fail, so a loop with no crossing no longer voids the operating-point
       figures of its run.
     - Fault ``cmc_pull_up_polarity`` on ``loop_output_cm`` at every corner: 0.039 to 0.050 V; outside
       CI, the powerdown bench at tt with the same patch read 560 mV against the 30 mV of
       ``pd_low_output_cm``.
   * - P4
     - serious
     - The new runs would take the sign-off run over 150 CPU minutes.
     - One power-down bench a corner with its steps up to 10 ns between clock edges, a fault aimed at the
       short loop bench, and one settle bench in place of two.
     - PHALF simulation cost, section 4: 132.0 CPU minutes and 24.3 minutes of wall time for the whole
       ``.ci/run``.
   * - P5
     - moderate
     - Two sections' noise reported apart gives no output figure.
     - Not built. The cascade comes later in the specification.
     - ``fourth_order_cascade`` in ``signoff/pending``.

7. Review of the fourth landing
===============================

The drawn CMFB, phase generator and bias, the move of the estimated wires between the blocks into a cell
of their own, and every bench on six extractions were read against the specification and the plan. The
table keeps each finding with the fix taken and the run that covers it. The figures come from the
datasheet run of this landing (PHALF datasheet, section 4), with every block of the filter extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - serious
     - The estimated loads of the wires between the blocks were capacitors inside the CMFB, phase
       generator and bias schematics. A drawing holds no such capacitor, so LVS of those blocks would
       fail, and a bench simulating their extractions would lose the loads.
     - The loads moved, with the length of each stretch, into spice/phalf_wires.sp, which phalf.sp and
       the loop bench instantiate. The leaf schematics hold devices alone.
     - LVS of the three blocks; one run folder of each of the 13 benches of ``signoff/phalf.toml`` in the
       datasheet run, read: every cell that a bench uses is its merged extraction (all six in the
       whole-circuit benches, noise and model), and every deck that holds the filter or the loop
       network holds phalf_wires.
   * - W2
     - moderate
     - The unswitched bench found the power-down devices by their schematic names, which an extraction
       does not keep, so it would stop once the bias and CMFB were extracted.
     - The devices are found by their gate (PD or PDB) and the two nets of their channel, and the
       drawings label PDB, NSS and NTOP, which the extraction keeps.
     - tests/test_unswitched.py; ``pd_pb_current``, ``pd_divider_ratio`` and ``pd_added_load`` on both
       extractions at every corner: PB current within 0.091 %, divider within 0.058 %, added load 2.69 fF at most (0.38 fF on the
       schematics).
   * - W3
     - serious
     - The faults no_nonoverlap and cmc_pull_up_polarity patch schematics that no bench simulates once
       their blocks are extracted, so neither could be caught.
     - Each build makes the same change of gate nets in the block's merged extraction in the fault's
       copy (design-failure note Schematic faults lost once their blocks were extracted).
     - Faults check of ``signoff/phalf.toml``: no_nonoverlap read gaps of -1.243 to -0.658 ns, cmc_pull_up_polarity
       an output common mode of 0.039 to 0.050 V.
   * - W4
     - moderate
     - The extracted phase generator's edges are up to 23 % slower than the schematic's at tt and ss,
       most of it from the kit model's pre_layout=0 on extracted devices, and the gap and advance rows
       are closest to their bars at ff and -40 C.
     - None needed. The phase generator's configuration holds the advance, the slowest loaded edge
       (0.5 ns at most) and the generator's power on its extraction beside the locked gap row.
     - ``signoff/phalf_phases.toml`` at -40 and 85 C of every corner: gap at least 1.707 ns and advance at least 0.643 ns (ff_hot,
       -40 C), slowest loaded edge 0.352 ns (ss_cold, 85 C), power 44.8 uW at most.
   * - W5
     - minor
     - The drawn generator's last driver stages are two fingers each, where the schematic had one.
     - ng=2 in the schematic, with the widths unchanged.
     - LVS of the phase generator (114 devices).
   * - W6
     - moderate
     - Six extracted blocks could take the sign-off run over 150 CPU minutes.
     - Each new configuration runs only its locked row's bench and short project benches; the settle,
       startup and power-down benches are not run again on the single drawn CMFB or bias. ``make test``
       runs the drawn blocks' configurations beside the filter's, two cores at a time.
     - PHALF simulation cost, section 4: 197.3 CPU minutes and 32.6 minutes of wall time,
       over the 150 and 30 allowed, on a machine that ran the previous landing's deck about 1.5 times
       slower; ``run_cost`` in ``signoff/pending``.
   * - W7
     - moderate
     - With every block extracted, the power-down bench at ff_hot stopped on a time step too small, at
       10 ns and at 4 ns step limits, so the power-down rows had no value there.
     - The bench sets abstol to 10 pA (design-failure note Power-down bench stopped at ff_hot with every
       block extracted).
     - ``powerdown`` bench at every corner: 0.0140, 0.0020 and 0.570 uA in power-down, wake-up 2.41 to
       2.66 us.
   * - W8
     - minor
     - The documents called the stretch supply rejection met, the CMFB figure at the OTA outputs the
       CMFB loop's margin, and one PD point's wake-up time the wake-up.
     - Each is now stated with its conditions.
     - Pending row ``psrr_60_ss_cold``.
