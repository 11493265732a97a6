*------------------------------------------------------------------------------
* integrator1_known.sp  integrator 1 stand-in with hand-set parasitics
*------------------------------------------------------------------------------
* Behavioural switches and plain capacitors around one kit unit per coefficient, so
* that every figure of the summing-node runs is known: parasitic 30 fF plus
* twice the 5 fF between the summing nodes, 7 fF beside C_A, 12 fF on each
* bottom plate, and 1 kOhm + 300 + 200 + 200 Ohm in series with K1.

.subckt phalf_integrator1 VDD VSS INP INN FBP FBN SP SN OUTP OUTN VCMO VCMI
+ P1 P1B P1D P1DB P2 P2B P2D P2DB

XCAP SP OUTP cap_cmim w=18.2u l=18.2u
XCAN SN OUTN cap_cmim w=18.2u l=18.2u
XK1P BP A1P  cap_cmim w=18.2u l=18.2u
XK1N BN A1N  cap_cmim w=18.2u l=18.2u
XK4P BP A4P  cap_cmim w=18.2u l=18.2u
XK4N BN A4N  cap_cmim w=18.2u l=18.2u

* summing-side switches
XSSP BP SP P2 VSS switch
XSSN BN SN P2 VSS switch
XSCP BP VCMI P1 VSS switch
XSCN BN VCMI P1 VSS switch

* signal-side switches, the input ones behind 300 Ohm
R1P INN G1P 300
R1N INP G1N 300
XS1P G1P A1P P2D VSS switch
XS1N G1N A1N P2D VSS switch
XS1S A1P A1N P1D VSS switch
XS4P FBP A4P P2D VSS switch
XS4N FBN A4N P2D VSS switch
XS4RP VCMO A4P P1D VSS switch
XS4RN VCMO A4N P1D VSS switch

* parasitics
CSP SP VSS  30f
CSN SN VSS  30f
CSS SP SN   5f
CWP SP OUTP 7f
CWN SN OUTN 7f
CBP BP VSS  12f
CBN BN VSS  12f

.ends phalf_integrator1

* 200 Ohm when its control is above 0.6 V. A behavioural conductance, because
* ngspice's own switch element takes its off resistance in an AC analysis.
.subckt switch A B C VSS
BSW A B I = V(A,B) * (V(C,VSS) > 0.6 ? 5m : 1e-12)
.ends switch
