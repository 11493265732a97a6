*------------------------------------------------------------------------------
* loop_network.inc  both integrators held in a static phase, with probes
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Supply, bias current, input
*------------------------------------------------------------------------------
VSUP  VSUPPLY 0  {vdd}
RSUP  VSUPPLY VDD 0.5
IBIAS VSUPPLY IBIAS 10u
RBIAS VSUPPLY IBIAS 1meg

* Filter input held at VCMO through the 1 kOhm source
RINP  INP VCMO 1k
RINN  INN VCMO 1k

VPD   PDS 0  0
RPD   PDS PD 200

XBIAS VDD 0 IBIAS PB VCMO VCMI PD phalf_bias
XWIRES 0 P1 P1B P1D P1DB P2 P2B P2D P2DB PB VCMO VCMI CMC1 CMC2 phalf_wires

*------------------------------------------------------------------------------
* Static phases
*------------------------------------------------------------------------------
* Levels ph1 and ph2 (0 or vdd) are set by the including deck.
VPH1   Q1    0     {ph1}
VPH1B  Q1B   0     {vdd-ph1}
VPH1D  Q1D   0     {ph1}
VPH1DB Q1DB  0     {vdd-ph1}
VPH2   Q2    0     {ph2}
VPH2B  Q2B   0     {vdd-ph2}
VPH2D  Q2D   0     {ph2}
VPH2DB Q2DB  0     {vdd-ph2}
RPH1   Q1    P1    200
RPH1B  Q1B   P1B   200
RPH1D  Q1D   P1D   200
RPH1DB Q1DB  P1DB  200
RPH2   Q2    P2    200
RPH2B  Q2B   P2B   200
RPH2D  Q2D   P2D   200
RPH2DB Q2DB  P2DB  200

*------------------------------------------------------------------------------
* Integrator 1 with OTA1 and CMFB1
*------------------------------------------------------------------------------
* The summing node SP drives the OTA's INN. OTA1's outputs D1P/D1N reach
* their load V1P/V1N through the probes.
XOTA1 VDD 0 S1N S1P D1P D1N CMC1 PB phalf_ota
XINT1 VDD 0 INP INN OUTP OUTN S1P S1N V1P V1N VCMO VCMI
+ P1 P1B P1D P1DB P2 P2B P2D P2DB phalf_integrator1
XCM1  VDD 0 V1P V1N CMC1 VCMO PB P1 P1B P2 P2B PD phalf_cmfb

* Tian probes and injections
VT1P  D1P V1P dc 0 ac 0
VT1N  D1N V1N dc 0 ac 0
IT1P  0   V1P dc 0 ac 0
IT1N  0   V1N dc 0 ac 0

*------------------------------------------------------------------------------
* Integrator 2 with OTA2, CMFB2 and the output load
*------------------------------------------------------------------------------
XOTA2 VDD 0 S2N S2P D2P D2N CMC2 PB phalf_ota
XINT2 VDD 0 INP INN V1P V1N S2P S2N OUTP OUTN VCMO VCMI
+ P1 P1B P1D P1DB P2 P2B P2D P2DB phalf_integrator2
XCM2  VDD 0 OUTP OUTN CMC2 VCMO PB P2 P2B P1 P1B PD phalf_cmfb
CLP   OUTP 0 1p
CLN   OUTN 0 1p

* Tian probes and injections
VT2P  D2P OUTP dc 0 ac 0
VT2N  D2N OUTN dc 0 ac 0
IT2P  0   OUTP dc 0 ac 0
IT2N  0   OUTN dc 0 ac 0

*------------------------------------------------------------------------------
* DC paths of floating nodes, bench only
*------------------------------------------------------------------------------
* 10 MOhm on the summing nodes, because the input pair's gate leakage (a few
* nA) would lift them through anything larger. 100 MOhm elsewhere, as 1 TOhm
* would compete with the 1e-12 S gmin that ngspice puts across every junction.
* Each is many times the capacitive impedance of its node at the crossings.
RD1P  S1P VCMI 10meg
RD1N  S1N VCMI 10meg
RD2P  S2P VCMI 10meg
RD2N  S2N VCMI 10meg

* 1 GOhm across C_A and C_B holds the differential output near zero at DC,
* so that the operating point cannot settle with one output railed.
RDF1P V1P  S1P 1g
RDF1N V1N  S1N 1g
RDF2P OUTP S2P 1g
RDF2N OUTN S2N 1g

RDA1P XINT1.A1P VCMO 100meg
RDA1N XINT1.A1N VCMO 100meg

* The sensing capacitors hold the output common mode against CMC. In a static
* phase that charge is undefined, so each is shunted here, which closes the
* common-mode loop at DC with CMC at the output common mode. The sampled loop
* would put the output at VCMO instead, which differs from this point by the
* difference between VCMO and PB, printed as out_cm_v against cmc_v.
RDC1P V1P  CMC1 100meg
RDC1N V1N  CMC1 100meg
RDC2P OUTP CMC2 100meg
RDC2N OUTN CMC2 100meg
