*------------------------------------------------------------------------------
* phases_known.sp  phase generator stand-in with known closed times
*------------------------------------------------------------------------------
* Each phase is a pulse of its own, 0.2 ns edges, independent of CLK. In every
* period P2 is high from 227.1 to 285.3 ns at its half level, and P2D and its
* complement 0.7 ns later, so the P2 switches are all closed for 57.5 ns. P1
* is high from 290.1 to 342.3 ns, P1D 1.2 ns later and 2 ns longer, so its
* switches are closed for 51 ns, ending with P1.

.subckt phalf_phases VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB PD
VP2   P2   VSS PULSE(0 1.2 227n   0.2n 0.2n 58n 125n)
VP2B  P2B  VSS PULSE(1.2 0 227n   0.2n 0.2n 58n 125n)
VP2D  P2D  VSS PULSE(0 1.2 227.7n 0.2n 0.2n 58n 125n)
VP2DB P2DB VSS PULSE(1.2 0 227.7n 0.2n 0.2n 58n 125n)
VP1   P1   VSS PULSE(0 1.2 165n   0.2n 0.2n 52n 125n)
VP1B  P1B  VSS PULSE(1.2 0 165n   0.2n 0.2n 52n 125n)
VP1D  P1D  VSS PULSE(0 1.2 166.2n 0.2n 0.2n 54n 125n)
VP1DB P1DB VSS PULSE(1.2 0 166.2n 0.2n 0.2n 54n 125n)
RCLK  CLK  VSS 1meg
RPD   PD   VSS 1meg
.ends phalf_phases
