*------------------------------------------------------------------------------
* phases_overlapping.sp  phase generator stand-in whose phases fill a period
*------------------------------------------------------------------------------
* As phases_long_p1.sp, with the P1 switches closed for 74.0 ns, so P1 and
* P2 together take 131.5 ns of the 125 ns period.

.subckt phalf_phases VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB PD
VP2   P2   VSS PULSE(0 1.2 227n   0.2n 0.2n 58n 125n)
VP2B  P2B  VSS PULSE(1.2 0 227n   0.2n 0.2n 58n 125n)
VP2D  P2D  VSS PULSE(0 1.2 227.7n 0.2n 0.2n 58n 125n)
VP2DB P2DB VSS PULSE(1.2 0 227.7n 0.2n 0.2n 58n 125n)
VP1   P1   VSS PULSE(0 1.2 150n   0.2n 0.2n 75n 125n)
VP1B  P1B  VSS PULSE(1.2 0 150n   0.2n 0.2n 75n 125n)
VP1D  P1D  VSS PULSE(0 1.2 151.2n 0.2n 0.2n 77n 125n)
VP1DB P1DB VSS PULSE(1.2 0 151.2n 0.2n 0.2n 77n 125n)
RCLK  CLK  VSS 1meg
RPD   PD   VSS 1meg
.ends phalf_phases
