*------------------------------------------------------------------------------
* phalf.sp  PHALF top level, blocks wired together
*------------------------------------------------------------------------------
* The leaf cells come from their own files, which every bench includes.

.subckt phalf VDD VSS INP INN OUTP OUTN CLK IBIAS PD

*------------------------------------------------------------------------------
* Bias and clock phases
*------------------------------------------------------------------------------
XBIAS VDD VSS IBIAS PB VCMO VCMI PD phalf_bias
XPHASES VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB PD phalf_phases

*------------------------------------------------------------------------------
* Integrator 1, transfers in P2
*------------------------------------------------------------------------------
XINT1 VDD VSS INP INN OUTP OUTN S1P S1N V1P V1N VCMO VCMI
+ P1 P1B P1D P1DB P2 P2B P2D P2DB phalf_integrator1
XOTA1 VDD VSS S1N S1P V1P V1N CMC1 PB phalf_ota
XCMFB1 VDD VSS V1P V1N CMC1 VCMO PB P1 P1B P2 P2B PD phalf_cmfb

*------------------------------------------------------------------------------
* Integrator 2, transfers in P1
*------------------------------------------------------------------------------
XINT2 VDD VSS INP INN V1P V1N S2P S2N OUTP OUTN VCMO VCMI
+ P1 P1B P1D P1DB P2 P2B P2D P2DB phalf_integrator2
XOTA2 VDD VSS S2N S2P OUTP OUTN CMC2 PB phalf_ota
XCMFB2 VDD VSS OUTP OUTN CMC2 VCMO PB P2 P2B P1 P1B PD phalf_cmfb

*------------------------------------------------------------------------------
* Wires between the blocks
*------------------------------------------------------------------------------
XWIRES VSS P1 P1B P1D P1DB P2 P2B P2D P2DB PB VCMO VCMI CMC1 CMC2 phalf_wires

.ends phalf
