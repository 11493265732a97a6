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
     - CPU per simulated microsecond and each bench's time recorded in ``doc/cpu.rst``.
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
     - Run without tone outside CI: 0.59 uV against 13.6 uV with the tone (27.3 dB), in ``doc/cpu.rst``.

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
     - ``startup`` bench: copy a with a 0.1 us ramp, copy b with a 2 us ramp and the clock 2 us late, and
       copy c starting with both OTAs' outputs at VDD and the summing nodes at 0.87 V. Copy c starts the
       rest of the circuit from zero, and in that start the filter also recovered without the start-up
       devices (a run at ss_cold outside CI), so it does not reproduce the latched state on its own.
