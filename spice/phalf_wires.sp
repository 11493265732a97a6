*------------------------------------------------------------------------------
* phalf_wires.sp  estimated wires between the blocks
*------------------------------------------------------------------------------
* Each drawn block's extraction holds its own wiring up to its pins, so this
* cell holds only the stretches between the blocks, each to VSS. It stands
* until the filter is drawn whole and these loads come from its extraction.

.subckt phalf_wires VSS P1 P1B P1D P1DB P2 P2B P2D P2DB PB VCMO VCMI CMC1 CMC2

* Phase lines: about 320 um of Metal3 from the generator to both
* integrators' pins, 0.23 fF/um beside neighbours 0.5 um apart
CWP1   P1    VSS  75f
CWP1B  P1B   VSS  75f
CWP1D  P1D   VSS  75f
CWP1DB P1DB  VSS  75f
CWP2   P2    VSS  75f
CWP2B  P2B   VSS  75f
CWP2D  P2D   VSS  75f
CWP2DB P2DB  VSS  75f

* PB, about 350 um of Metal3 from the bias to both OTAs and both CMFBs;
* VCMO and VCMI, about 400 um each to both integrators; 0.065 fF/um
CWPB   PB    VSS  23f
CWCMO  VCMO  VSS  26f
CWCMI  VCMI  VSS  26f

* CMC of each OTA, about 50 um of Metal3 from its CMFB to the OTA's pin
CWC1   CMC1  VSS  3f
CWC2   CMC2  VSS  3f

.ends phalf_wires
