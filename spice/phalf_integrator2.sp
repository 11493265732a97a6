*------------------------------------------------------------------------------
* phalf_integrator2.sp  second integrator, capacitors and switches
*------------------------------------------------------------------------------
* Transfers in P1, holds in P2. The OTA is outside: SP drives its INN and SN
* its INP, OUTP/OUTN are its outputs (the filter output). Every cap_cmim has
* its top plate (PLUS) on the summing side. The MOS subcircuits compute
* as/ad/ps/pd from w and ng, because they are left at 0 here.

.subckt phalf_integrator2 VDD VSS INP INN V1P V1N SP SN OUTP OUTN VCMO VCMI
+ P1 P1B P1D P1DB P2 P2B P2D P2DB

*------------------------------------------------------------------------------
* C_B, 6 units of 0.5 pF per side
*------------------------------------------------------------------------------
XCBP1 SP OUTP cap_cmim w=18.2u l=18.2u
XCBP2 SP OUTP cap_cmim w=18.2u l=18.2u
XCBP3 SP OUTP cap_cmim w=18.2u l=18.2u
XCBP4 SP OUTP cap_cmim w=18.2u l=18.2u
XCBP5 SP OUTP cap_cmim w=18.2u l=18.2u
XCBP6 SP OUTP cap_cmim w=18.2u l=18.2u

XCBN1 SN OUTN cap_cmim w=18.2u l=18.2u
XCBN2 SN OUTN cap_cmim w=18.2u l=18.2u
XCBN3 SN OUTN cap_cmim w=18.2u l=18.2u
XCBN4 SN OUTN cap_cmim w=18.2u l=18.2u
XCBN5 SN OUTN cap_cmim w=18.2u l=18.2u
XCBN6 SN OUTN cap_cmim w=18.2u l=18.2u

*------------------------------------------------------------------------------
* K5 coupling and K6 damping, three half units (0.25 pF) each per side
*------------------------------------------------------------------------------
* K5 takes integrator 1's opposite output wire, so the loop feeds back
* negatively through K4.
XK5P1 BP A5P cap_cmim w=12.86u l=12.86u
XK5P2 BP A5P cap_cmim w=12.86u l=12.86u
XK5P3 BP A5P cap_cmim w=12.86u l=12.86u
XK5N1 BN A5N cap_cmim w=12.86u l=12.86u
XK5N2 BN A5N cap_cmim w=12.86u l=12.86u
XK5N3 BN A5N cap_cmim w=12.86u l=12.86u

XK6P1 BP A6P cap_cmim w=12.86u l=12.86u
XK6P2 BP A6P cap_cmim w=12.86u l=12.86u
XK6P3 BP A6P cap_cmim w=12.86u l=12.86u
XK6N1 BN A6N cap_cmim w=12.86u l=12.86u
XK6N2 BN A6N cap_cmim w=12.86u l=12.86u
XK6N3 BN A6N cap_cmim w=12.86u l=12.86u

*------------------------------------------------------------------------------
* K2, unswitched input path, in thirds
*------------------------------------------------------------------------------
* 20.8 fF per side, drawn as three 2.1 um squares (6.95 fF each with their
* edge) so that its P and N pieces share one centroid in the array, which one
* piece or two halves cannot do under the half turn that maps P onto N. It
* takes the opposite input wire, as K1 does.
XK2P1 SP INN cap_cmim w=2.1u l=2.1u
XK2P2 SP INN cap_cmim w=2.1u l=2.1u
XK2P3 SP INN cap_cmim w=2.1u l=2.1u
XK2N1 SN INP cap_cmim w=2.1u l=2.1u
XK2N2 SN INP cap_cmim w=2.1u l=2.1u
XK2N3 SN INP cap_cmim w=2.1u l=2.1u

*------------------------------------------------------------------------------
* Summing-side switches, shared by K5 and K6
*------------------------------------------------------------------------------
* NMOS near 0.3 V, 6 um for the 1.5 pF of K5 and K6 together
XMSP BP P1 SP VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMSN BN P1 SN VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMCP BP P2 VCMI VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMCN BN P2 VCMI VSS sg13_lv_nmos w=6u l=0.13u ng=2

*------------------------------------------------------------------------------
* K5 signal-side switches
*------------------------------------------------------------------------------
* Transmission gates, 6/12 um, as integrator 1's input gates
XN5P A5P P1D V1N VSS sg13_lv_nmos w=6u l=0.13u ng=2
XP5P A5P P1DB V1N VDD sg13_lv_pmos w=12u l=0.13u ng=4
XN5N A5N P1D V1P VSS sg13_lv_nmos w=6u l=0.13u ng=2
XP5N A5N P1DB V1P VDD sg13_lv_pmos w=12u l=0.13u ng=4

XN5RP A5P P2D VCMO VSS sg13_lv_nmos w=4u l=0.13u ng=2
XP5RP A5P P2DB VCMO VDD sg13_lv_pmos w=8u l=0.13u ng=2
XN5RN A5N P2D VCMO VSS sg13_lv_nmos w=4u l=0.13u ng=2
XP5RN A5N P2DB VCMO VDD sg13_lv_pmos w=8u l=0.13u ng=2

*------------------------------------------------------------------------------
* K6 signal-side switches
*------------------------------------------------------------------------------
XN6P A6P P1D OUTP VSS sg13_lv_nmos w=6u l=0.13u ng=2
XP6P A6P P1DB OUTP VDD sg13_lv_pmos w=12u l=0.13u ng=4
XN6N A6N P1D OUTN VSS sg13_lv_nmos w=6u l=0.13u ng=2
XP6N A6N P1DB OUTN VDD sg13_lv_pmos w=12u l=0.13u ng=4

XN6RP A6P P2D VCMO VSS sg13_lv_nmos w=4u l=0.13u ng=2
XP6RP A6P P2DB VCMO VDD sg13_lv_pmos w=8u l=0.13u ng=2
XN6RN A6N P2D VCMO VSS sg13_lv_nmos w=4u l=0.13u ng=2
XP6RN A6N P2DB VCMO VDD sg13_lv_pmos w=8u l=0.13u ng=2

.ends phalf_integrator2
