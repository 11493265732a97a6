*------------------------------------------------------------------------------
* phalf_ota.sp  two-stage Miller OTA, PMOS input
*------------------------------------------------------------------------------
* Junction areas are left at zero on every transistor, so the kit's MOS
* subcircuit computes as, ad, ps and pd from w and ng.

.subckt phalf_ota VDD VSS INP INN OUTP OUTN CMC PB

*------------------------------------------------------------------------------
* Input stage
*------------------------------------------------------------------------------
* Tail 80 uA, 2 um per 5 uA at l=1u as every mirror of PB
XMT   TAIL  PB    VDD   VDD  sg13_lv_pmos w=32u l=1u ng=16

* Pair in weak inversion for gm/Id about 18, bulk on its own well, l=1u
* for output resistance at only 0.35 V source-drain. The width lifts gm above
* the load gm, which sets the input-referred noise.
XM1   XP    INP   TAIL  TAIL sg13_lv_pmos w=128u l=1u ng=32
XM2   XN    INN   TAIL  TAIL sg13_lv_pmos w=128u l=1u ng=32

* Start-up
* The pair is cut off when both inputs sit near VDD - 0.3 V at power-up. These
* devices then steer the tail current into the first-stage outputs, so the
* second stage turns on and pulls the outputs down. Their gates sit on the
* first-stage common mode, which leaves them nearly off in operation.
XMS1  XP    CM1   TAIL  TAIL sg13_lv_pmos w=4u l=1u ng=1
XMS2  XN    CM1   TAIL  TAIL sg13_lv_pmos w=4u l=1u ng=1

* Cascoded NMOS loads
* Wide for moderate inversion, which holds the first-stage outputs near 0.36 V
* and leaves the pair its source-drain voltage
XM3   LP    CM1   VSS   VSS  sg13_lv_nmos w=20u l=1u ng=10
XM4   LN    CM1   VSS   VSS  sg13_lv_nmos w=20u l=1u ng=10
XM5   XP    CASC  LP    VSS  sg13_lv_nmos w=20u l=1u ng=5
XM6   XN    CASC  LN    VSS  sg13_lv_nmos w=20u l=1u ng=5

* First-stage common mode
* 2 MOhm per side keeps the sense from loading the stage output. The
* capacitors bypass the pole of the sense node, which otherwise rings in the
* common-mode loop near 1 MHz.
XRC1  XP    CM1   VSS  rhigh w=0.5u l=680u b=0
XRC2  XN    CM1   VSS  rhigh w=0.5u l=680u b=0
XCB1  CM1   XP    cap_cmim w=14u l=14u
XCB2  CM1   XN    cap_cmim w=14u l=14u

* Cascode bias, 5 uA into a long diode
XMB1  CASC  PB    VDD   VDD  sg13_lv_pmos w=2u l=1u ng=1
XMB2  CASC  CASC  VSS   VSS  sg13_lv_nmos w=0.5u l=1.25u ng=1

*------------------------------------------------------------------------------
* Output stage
*------------------------------------------------------------------------------
* Same l as the loads, so the second-stage current tracks the first. The
* About 150 uA per side keeps the nulling resistor, and with it the noise plateau
* above the loop crossing, small.
XM7   OUTP  XP    VSS   VSS  sg13_lv_nmos w=60u l=1u ng=30
XM8   OUTN  XN    VSS   VSS  sg13_lv_nmos w=60u l=1u ng=30

* 150 uA per side, 50 uA from PB and 100 uA from the CMFB. An even or
* smaller CMC share leaves the CMFB loop under 60 degrees at ff_hot.
XM9   OUTP  PB    VDD   VDD  sg13_lv_pmos w=20u l=1u ng=10
XM10  OUTN  PB    VDD   VDD  sg13_lv_pmos w=20u l=1u ng=10
XM11  OUTP  CMC   VDD   VDD  sg13_lv_pmos w=40u l=1u ng=20
XM12  OUTN  CMC   VDD   VDD  sg13_lv_pmos w=40u l=1u ng=20

*------------------------------------------------------------------------------
* Miller compensation
*------------------------------------------------------------------------------
* 2 pF each, bottom plate on the low-impedance output. Above the loop
* crossing the nulling resistor's own noise and the first-stage noise current
* reach the output through it, flat up to gm2/CL, so it is held at 800 Ohm
* (1/gm2 is near 480 Ohm). Less leaves OTA2 under 60 degrees at ff_hot.
XRZ1  XP    ZP    VSS  rppd w=2u l=6u b=0
XRZ2  XN    ZN    VSS  rppd w=2u l=6u b=0
XCC1  ZP    OUTP  cap_cmim w=36.4u l=36.4u
XCC2  ZN    OUTN  cap_cmim w=36.4u l=36.4u

.ends phalf_ota
