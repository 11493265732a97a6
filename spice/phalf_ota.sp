*------------------------------------------------------------------------------
* phalf_ota.sp  two-stage Miller OTA, PMOS input
*------------------------------------------------------------------------------
* Junction areas are left at zero on every transistor, so the kit's MOS
* subcircuit computes as, ad, ps and pd from w and ng.

.subckt phalf_ota VDD VSS INP INN OUTP OUTN CMC PB

*------------------------------------------------------------------------------
* Input stage
*------------------------------------------------------------------------------
* Tail 64 um, 2 um per 5 uA at l=1u as every mirror of PB (175 uA at tt)
XMT   TAIL  PB    VDD   VDD  sg13_lv_pmos w=64u l=1u ng=32

* Pair near weak inversion (gm/Id about 15), bulk on its own well, l=1u for
* output resistance at only about 0.3 V source-drain. The width lowers the flicker
* noise and keeps gm/Id up, which outweighs the feedback factor that its gate
* capacitance (1.2 pF) costs.
XM1   XP    INP   TAIL  TAIL sg13_lv_pmos w=192u l=1u ng=48
XM2   XN    INN   TAIL  TAIL sg13_lv_pmos w=192u l=1u ng=48

* Start-up
* The pair is cut off when both inputs sit near VDD - 0.3 V at power-up. These
* devices then steer the tail current into the first-stage outputs, so the
* second stage turns on and pulls the outputs down. Their gates sit on the
* first-stage common mode, which leaves them nearly off in operation. Their
* gate capacitance slows the sense node CM1, so they are kept no wider than
* the start-up current needs.
XMS1  XP    CM1   TAIL  TAIL sg13_lv_pmos w=6u l=1u ng=2
XMS2  XN    CM1   TAIL  TAIL sg13_lv_pmos w=6u l=1u ng=2

* Cascoded NMOS loads
XM3   LP    CM1   VSS   VSS  sg13_lv_nmos w=20u l=1u ng=10
XM4   LN    CM1   VSS   VSS  sg13_lv_nmos w=20u l=1u ng=10
XM5   XP    CASC  LP    VSS  sg13_lv_nmos w=20u l=1u ng=5
XM6   XN    CASC  LN    VSS  sg13_lv_nmos w=20u l=1u ng=5

* First-stage common mode
* 2 MOhm per side keeps the sense from loading the stage output. The
* capacitors (0.6 pF) bypass the pole of the sense node. With 0.3 pF the
* CMFB loop kept only 50 degrees at ff, -40 C and 1.26 V.
* Each sense resistor is one PCell folded into 16 stripes of 41.19 um (15
* bends at 0.9 um poly space), whose effective length is the 680 um of the
* straight bar. Drawn as 16 series segments, the inner nodes of the
* extraction stalled the loop bench's operating point at ff, 27 C.
XRC1  XP    CM1   VSS  rhigh w=0.5u l=41.19u b=15 ps=0.9u
XRC2  XN    CM1   VSS  rhigh w=0.5u l=41.19u b=15 ps=0.9u
XCB1  CM1   XP    cap_cmim w=20u l=20u
XCB2  CM1   XN    cap_cmim w=20u l=20u

* Cascode bias, 5 uA into a long diode
XMB1  CASC  PB    VDD   VDD  sg13_lv_pmos w=2u l=1u ng=1
XMB2  CASC  CASC  VSS   VSS  sg13_lv_nmos w=0.5u l=1.25u ng=1

*------------------------------------------------------------------------------
* Output stage
*------------------------------------------------------------------------------
* Same l as the loads, so the second-stage current (about 175 uA per side)
* tracks the first. The width is set by the start-up current and the
* non-dominant pole. More current raises the noise of the nulling resistor,
* which goes as Rz gm7.
XM7   OUTP  XP    VSS   VSS  sg13_lv_nmos w=30u l=1u ng=15
XM8   OUTN  XN    VSS   VSS  sg13_lv_nmos w=30u l=1u ng=15

* About 66 uA per side from PB, the rest from the CMFB. The switched-capacitor
* CMFB sets the output common mode to VCMO + CMC - PB, so this share is chosen
* to hold CMC at PB at tt. With 20 um, CMC sat 14 mV under PB at tt and the
* outputs 27 mV under VCMO at ff_hot.
XM9   OUTP  PB    VDD   VDD  sg13_lv_pmos w=24u l=1u ng=12
XM10  OUTN  PB    VDD   VDD  sg13_lv_pmos w=24u l=1u ng=12
XM11  OUTP  CMC   VDD   VDD  sg13_lv_pmos w=40u l=1u ng=20
XM12  OUTN  CMC   VDD   VDD  sg13_lv_pmos w=40u l=1u ng=20

*------------------------------------------------------------------------------
* Miller compensation
*------------------------------------------------------------------------------
* 5 pF each, bottom plate on the low-impedance output. The first stage's
* in-band noise goes as kT/(beta Cc), hence the size. The nulling resistor
* adds noise above the loop crossing in proportion to Rz gm7, so it is held
* at 650 Ohm, close to 1/gm7 (600 Ohm).
XRZ1  XP    ZP    VSS  rppd w=2u l=4.75u b=0
XRZ2  XN    ZN    VSS  rppd w=2u l=4.75u b=0
XCC1  ZP    OUTP  cap_cmim w=57.7u l=57.7u
XCC2  ZN    OUTN  cap_cmim w=57.7u l=57.7u

.ends phalf_ota
