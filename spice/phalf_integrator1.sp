*------------------------------------------------------------------------------
* phalf_integrator1.sp  first integrator, capacitors and switches
*------------------------------------------------------------------------------
* Transfers in P2, holds in P1. The OTA is outside: SP drives its INN and SN
* its INP, OUTP/OUTN are its outputs (V1). Every cap_cmim has its top plate
* (PLUS) on the summing side. The MOS subcircuits compute as/ad/ps/pd from w
* and ng, because they are left at 0 here.

.subckt phalf_integrator1 VDD VSS INP INN FBP FBN SP SN OUTP OUTN VCMO VCMI
+ P1 P1B P1D P1DB P2 P2B P2D P2DB

*------------------------------------------------------------------------------
* C_A, 9 units of 0.5 pF per side
*------------------------------------------------------------------------------
XCAP1 SP OUTP cap_cmim w=18.2u l=18.2u
XCAP2 SP OUTP cap_cmim w=18.2u l=18.2u
XCAP3 SP OUTP cap_cmim w=18.2u l=18.2u
XCAP4 SP OUTP cap_cmim w=18.2u l=18.2u
XCAP5 SP OUTP cap_cmim w=18.2u l=18.2u
XCAP6 SP OUTP cap_cmim w=18.2u l=18.2u
XCAP7 SP OUTP cap_cmim w=18.2u l=18.2u
XCAP8 SP OUTP cap_cmim w=18.2u l=18.2u
XCAP9 SP OUTP cap_cmim w=18.2u l=18.2u

XCAN1 SN OUTN cap_cmim w=18.2u l=18.2u
XCAN2 SN OUTN cap_cmim w=18.2u l=18.2u
XCAN3 SN OUTN cap_cmim w=18.2u l=18.2u
XCAN4 SN OUTN cap_cmim w=18.2u l=18.2u
XCAN5 SN OUTN cap_cmim w=18.2u l=18.2u
XCAN6 SN OUTN cap_cmim w=18.2u l=18.2u
XCAN7 SN OUTN cap_cmim w=18.2u l=18.2u
XCAN8 SN OUTN cap_cmim w=18.2u l=18.2u
XCAN9 SN OUTN cap_cmim w=18.2u l=18.2u

*------------------------------------------------------------------------------
* K1 input and K4 feedback, one unit each per side, in thirds
*------------------------------------------------------------------------------
* Each unit is drawn as three pieces of 10.49 um (166.7 fF) so that its P and
* N pieces share one centroid in the array, which two halves cannot do under
* the half turn that maps P onto N. Together 0.1 % above one 18.2 um unit.
* K1 takes the opposite input wire, which makes the filter non-inverting.
XK1P1 BP A1P cap_cmim w=10.49u l=10.49u
XK1P2 BP A1P cap_cmim w=10.49u l=10.49u
XK1P3 BP A1P cap_cmim w=10.49u l=10.49u
XK1N1 BN A1N cap_cmim w=10.49u l=10.49u
XK1N2 BN A1N cap_cmim w=10.49u l=10.49u
XK1N3 BN A1N cap_cmim w=10.49u l=10.49u

XK4P1 BP A4P cap_cmim w=10.49u l=10.49u
XK4P2 BP A4P cap_cmim w=10.49u l=10.49u
XK4P3 BP A4P cap_cmim w=10.49u l=10.49u
XK4N1 BN A4N cap_cmim w=10.49u l=10.49u
XK4N2 BN A4N cap_cmim w=10.49u l=10.49u
XK4N3 BN A4N cap_cmim w=10.49u l=10.49u

*------------------------------------------------------------------------------
* Summing-side switches, shared by K1 and K4
*------------------------------------------------------------------------------
* NMOS near 0.3 V: 4 um gives about 0.5 kOhm at ss, -40 C, 1.14 V
XMSP BP P2 SP VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMSN BN P2 SN VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMCP BP P1 VCMI VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMCN BN P1 VCMI VSS sg13_lv_nmos w=4u l=0.13u ng=2

*------------------------------------------------------------------------------
* K1 signal-side switches
*------------------------------------------------------------------------------
* Transmission gates, 6/12 um: 0.5 kOhm at tt and about 5 kOhm at ss, -40 C
* and 1.14 V where the signal sits at mid-supply; the 1 kOhm source is in
* series, and the branch still settles in 10 time constants.
XN1P A1P P2D INN VSS sg13_lv_nmos w=6u l=0.13u ng=2
XP1P A1P P2DB INN VDD sg13_lv_pmos w=12u l=0.13u ng=4
XN1N A1N P2D INP VSS sg13_lv_nmos w=6u l=0.13u ng=2
XP1N A1N P2DB INP VDD sg13_lv_pmos w=12u l=0.13u ng=4

* Reset shorts the two plates, so the input common mode moves no charge
XN1S A1P P1D A1N VSS sg13_lv_nmos w=3u l=0.13u ng=2
XP1S A1P P1DB A1N VDD sg13_lv_pmos w=6u l=0.13u ng=2

*------------------------------------------------------------------------------
* K4 signal-side switches
*------------------------------------------------------------------------------
XN4P A4P P2D FBP VSS sg13_lv_nmos w=6u l=0.13u ng=2
XP4P A4P P2DB FBP VDD sg13_lv_pmos w=12u l=0.13u ng=4
XN4N A4N P2D FBN VSS sg13_lv_nmos w=6u l=0.13u ng=2
XP4N A4N P2DB FBN VDD sg13_lv_pmos w=12u l=0.13u ng=4

* Reset to VCMO, which pulls the summing nodes to VCMI at start-up
XN4RP A4P P1D VCMO VSS sg13_lv_nmos w=4u l=0.13u ng=2
XP4RP A4P P1DB VCMO VDD sg13_lv_pmos w=8u l=0.13u ng=2
XN4RN A4N P1D VCMO VSS sg13_lv_nmos w=4u l=0.13u ng=2
XP4RN A4N P1DB VCMO VDD sg13_lv_pmos w=8u l=0.13u ng=2

.ends phalf_integrator1
