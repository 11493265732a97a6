*------------------------------------------------------------------------------
* phases_long_p1.sp  phase generator stand-in with P1 longer than P2
*------------------------------------------------------------------------------
* As phases_known.sp, with P1 high from 158.1 to 222.3 ns at its half level
* and P1D 1.2 ns later and 2 ns longer, so the P1 switches are closed for
* 63.0 ns, more than half a period, and the P2 switches for 57.5 ns.

.subckt phalf_phases VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB PD
VP2   P2   VSS PULSE(0 1.2 227n   0.2n 0.2n 58n 125n)
VP2B  P2B  VSS PULSE(1.2 0 227n   0.2n 0.2n 58n 125n)
VP2D  P2D  VSS PULSE(0 1.2 227.7n 0.2n 0.2n 58n 125n)
VP2DB P2DB VSS PULSE(1.2 0 227.7n 0.2n 0.2n 58n 125n)
VP1   P1   VSS PULSE(0 1.2 158n   0.2n 0.2n 64n 125n)
VP1B  P1B  VSS PULSE(1.2 0 158n   0.2n 0.2n 64n 125n)
VP1D  P1D  VSS PULSE(0 1.2 159.2n 0.2n 0.2n 66n 125n)
VP1DB P1DB VSS PULSE(1.2 0 159.2n 0.2n 0.2n 66n 125n)
RCLK  CLK  VSS 1meg
RPD   PD   VSS 1meg
.ends phalf_phases
