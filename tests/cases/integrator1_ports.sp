*------------------------------------------------------------------------------
* integrator1_ports.sp  integrator 1 stand-in with known port loads
*------------------------------------------------------------------------------
* Behavioural switches and plain capacitors around one kit unit per
* coefficient. Each output carries 20 fF to ground and 5 fF to the other
* output, which counts twice, so 30 fF beside C_A and its 7 fF. FBP and FBN
* carry 9 fF, and K4's signal plate 4 fF, which joins FBP in P2 alone.

.subckt phalf_integrator1 VDD VSS INP INN FBP FBN SP SN OUTP OUTN VCMO VCMI
+ P1 P1B P1D P1DB P2 P2B P2D P2DB

XCAP SP OUTP cap_cmim w=18.2u l=18.2u
XCAN SN OUTN cap_cmim w=18.2u l=18.2u
XK1P BP A1P  cap_cmim w=18.2u l=18.2u
XK1N BN A1N  cap_cmim w=18.2u l=18.2u
XK4P BP A4P  cap_cmim w=18.2u l=18.2u
XK4N BN A4N  cap_cmim w=18.2u l=18.2u

* summing-side switches
XSSP BP SP P2 VSS port_switch
XSSN BN SN P2 VSS port_switch
XSCP BP VCMI P1 VSS port_switch
XSCN BN VCMI P1 VSS port_switch

* signal-side switches
XS1P INN A1P P2D VSS port_switch
XS1N INP A1N P2D VSS port_switch
XS1S A1P A1N P1D VSS port_switch
XS4P FBP A4P P2D VSS port_switch
XS4N FBN A4N P2D VSS port_switch
XS4RP VCMO A4P P1D VSS port_switch
XS4RN VCMO A4N P1D VSS port_switch

* parasitics
CSP SP   VSS  30f
CSN SN   VSS  30f
CWP SP   OUTP 7f
CWN SN   OUTN 7f
COP OUTP VSS  20f
CON OUTN VSS  20f
COO OUTP OUTN 5f
CFP FBP  VSS  9f
CFN FBN  VSS  9f
CAP A4P  VSS  4f
CAN A4N  VSS  4f

.ends phalf_integrator1

* 200 Ohm when its control is above 0.6 V
.subckt port_switch A B C VSS
BSW A B I = V(A,B) * (V(C,VSS) > 0.6 ? 5m : 1e-12)
.ends port_switch
