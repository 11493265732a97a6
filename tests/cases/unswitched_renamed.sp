*------------------------------------------------------------------------------
* unswitched_renamed.sp  bias stand-in whose source switch was renamed
*------------------------------------------------------------------------------
* Never simulated. The source switch is named XSW1, as an extraction names
* its devices, and must still be found by its gate and channel.

.subckt phalf_bias VDD VSS IBIAS PB VCMO VCMI PD
XMN1  IBIAS IBIAS nss  VSS sg13_lv_nmos w=4u l=1u ng=2
XMN2  PB    IBIAS NSS  VSS sg13_lv_nmos
+ w=4u l=1u ng=2
XSW1  NSS   PDB   VSS  VSS sg13_lv_nmos w=4u l=0.13u ng=2
RN1   IBIAS NSS1  1k
CN1   NSS1  VSS   1f

XMP1  PB    PB    VDD  VDD sg13_lv_pmos w=4u l=1u ng=2
XPDPB PB    PDB   VDD  VDD sg13_lv_pmos w=0.5u l=0.5u ng=1

XPDR  NTOP  PD    VDD  VDD sg13_lv_pmos w=24u l=0.13u ng=4
XR1   NTOP  VCMO  VSS  rppd w=0.5u l=28u b=0
XR2   VCMO  VCMI  VSS  rppd w=0.5u l=28u b=0
XR3   VCMI  VSS   VSS  rppd w=0.5u l=28u b=0

XPDIN PDB   PD    VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPDIP PDB   PD    VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1
CW1   PB    VSS   23f
.ends phalf_bias
