*------------------------------------------------------------------------------
* phalf_ota.sp  two-stage Miller OTA, PMOS input
*------------------------------------------------------------------------------
* Junction areas are left at zero on every transistor, so the kit's MOS
* subcircuit computes as, ad, ps and pd from w and ng.

.subckt phalf_ota VDD VSS INP INN OUTP OUTN CMC PB

*------------------------------------------------------------------------------
* Input stage
*------------------------------------------------------------------------------
* Tail 60 uA, 2 um per 5 uA at l=1u as every mirror of PB
XMT   TAIL  PB    VDD   VDD  sg13_lv_pmos w=24u l=1u ng=12

* Pair near weak inversion for gm/Id about 14, bulk on its own well, l=1u
* for output resistance at only 0.35 V source-drain
XM1   XP    INP   TAIL  TAIL sg13_lv_pmos w=64u l=1u ng=16
XM2   XN    INN   TAIL  TAIL sg13_lv_pmos w=64u l=1u ng=16

* Start-up
* The pair is cut off when both inputs sit near VDD - 0.3 V at power-up. These
* devices then steer the tail current into the first-stage outputs, so the
* second stage turns on and pulls the outputs down. Their gates sit on the
* first-stage common mode (about 0.45 V), which leaves them off in operation.
XMS1  XP    CM1   TAIL  TAIL sg13_lv_pmos w=4u l=1u ng=1
XMS2  XN    CM1   TAIL  TAIL sg13_lv_pmos w=4u l=1u ng=1

* Cascoded NMOS loads
* Wide for moderate inversion, which holds the first-stage outputs near 0.4 V
* and leaves the pair its source-drain voltage
XM3   LP    CM1   VSS   VSS  sg13_lv_nmos w=16u l=1u ng=8
XM4   LN    CM1   VSS   VSS  sg13_lv_nmos w=16u l=1u ng=8
XM5   XP    CASC  LP    VSS  sg13_lv_nmos w=16u l=1u ng=4
XM6   XN    CASC  LN    VSS  sg13_lv_nmos w=16u l=1u ng=4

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
* Same l as the loads, so the second-stage current tracks the first
XM7   OUTP  XP    VSS   VSS  sg13_lv_nmos w=40u l=1u ng=20
XM8   OUTN  XN    VSS   VSS  sg13_lv_nmos w=40u l=1u ng=20

* 100 uA per side, half from PB and half from the CMFB
XM9   OUTP  PB    VDD   VDD  sg13_lv_pmos w=20u l=1u ng=10
XM10  OUTN  PB    VDD   VDD  sg13_lv_pmos w=20u l=1u ng=10
XM11  OUTP  CMC   VDD   VDD  sg13_lv_pmos w=20u l=1u ng=10
XM12  OUTN  CMC   VDD   VDD  sg13_lv_pmos w=20u l=1u ng=10

*------------------------------------------------------------------------------
* Miller compensation
*------------------------------------------------------------------------------
* 1.5 pF each, bottom plate on the low-impedance output
XRZ1  XP    ZP    VSS  rppd w=1u l=8u b=0
XRZ2  XN    ZN    VSS  rppd w=1u l=8u b=0
XCC1  ZP    OUTP  cap_cmim w=31.5u l=31.5u
XCC2  ZN    OUTN  cap_cmim w=31.5u l=31.5u

.ends phalf_ota
