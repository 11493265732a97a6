*------------------------------------------------------------------------------
* phalf_cmfb.sp  switched-capacitor common-mode feedback
*------------------------------------------------------------------------------
* Junction areas are left at zero on every transistor, so the kit's MOS
* subcircuit computes as, ad, ps and pd from w and ng.

.subckt phalf_cmfb VDD VSS OUTP OUTN CMC VCMO PB R RB T TB PD

*------------------------------------------------------------------------------
* Sensing capacitors
*------------------------------------------------------------------------------
* Smallest cap_cmim (75 fF), top plate on CMC
XCS1  CMC   OUTP  cap_cmim w=7u l=7u
XCS2  CMC   OUTN  cap_cmim w=7u l=7u

*------------------------------------------------------------------------------
* Refresh capacitors
*------------------------------------------------------------------------------
XCR1  BP    AP    cap_cmim w=7u l=7u
XCR2  BN    AN    cap_cmim w=7u l=7u

*------------------------------------------------------------------------------
* Refresh phase, VCMO and PB
*------------------------------------------------------------------------------
* Every switch passes a level near mid-supply, so all are minimum
* transmission gates.
XNR1  AP    R     VCMO  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XPR1  AP    RB    VCMO  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XNR2  AN    R     VCMO  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XPR2  AN    RB    VCMO  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XNR3  BP    R     PB    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XPR3  BP    RB    PB    VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XNR4  BN    R     PB    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XPR4  BN    RB    PB    VDD  sg13_lv_pmos w=1u   l=0.13u ng=1

*------------------------------------------------------------------------------
* Transfer phase, outputs and CMC
*------------------------------------------------------------------------------
XNT1  AP    T     OUTP  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XPT1  AP    TB    OUTP  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XNT2  AN    T     OUTN  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XPT2  AN    TB    OUTN  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XNT3  BP    T     CMC   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XPT3  BP    TB    CMC   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XNT4  BN    T     CMC   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XPT4  BN    TB    CMC   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1

*------------------------------------------------------------------------------
* Power-down
*------------------------------------------------------------------------------
* CMC pulled to VDD turns off the OTA's CMC-driven output sources. The long
* channel keeps the pull-up's leakage small against the refresh charge.
XPDIN PDB   PD    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XPDIP PDB   PD    VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XPDC  CMC   PDB   VDD   VDD  sg13_lv_pmos w=0.5u l=0.5u  ng=1

.ends phalf_cmfb
