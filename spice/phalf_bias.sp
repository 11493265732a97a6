*------------------------------------------------------------------------------
* phalf_bias.sp  current mirror reference and common-mode dividers
*------------------------------------------------------------------------------
* Junction areas are left at zero on every transistor, so the kit's MOS
* subcircuit computes as, ad, ps and pd from w and ng.

.subckt phalf_bias VDD VSS IBIAS PB VCMO VCMI PD

* IBIAS sink
* The sink and the mirror each stack a wide cascode on the l=1u device, both
* gates on IBIAS, so the two lower drains sit within 20 mV of each other. A
* plain mirror carried 11.9 uA at tt, its drain 0.22 V above the diode's.
XMN1   NS1   IBIAS NSS   VSS sg13_lv_nmos w=4u l=1u ng=2
XMN1C  IBIAS IBIAS NS1   VSS sg13_lv_nmos w=32u l=0.5u ng=16
XMN2   NS2   IBIAS NSS   VSS sg13_lv_nmos w=4u l=1u ng=2
XMN2C  PB    IBIAS NS2   VSS sg13_lv_nmos w=32u l=0.5u ng=16

* Power-down switch in the sources that both legs share, so that its drop
* leaves the mirror ratio alone and in power-down no leg conducts. About
* 170 Ohm at the legs' 22 uA.
XPDS   NSS   PDB   VSS   VSS sg13_lv_nmos w=4u l=0.13u ng=2

* PB reference
* 2 um of width per 5 uA at l=1u, the same finger as every mirror of PB
XMP1   PB    PB    VDD   VDD sg13_lv_pmos w=4u l=1u ng=2

* Pulls PB to VDD in power-down, which turns off every PMOS source of PB.
* The long channel keeps its leakage into PB small in operation.
XPDPB  PB    PDB   VDD   VDD sg13_lv_pmos w=0.5u l=0.5u ng=1

* Common-mode divider string
* Eight equal rppd units of about 15 kOhm (10 uA at 1.2 V), VCMO after four
* and VCMI after six. Equal units keep the ratios over process and temperature.
* The top switch opens the string in power-down. Its 50 to 75 Ohm is under
* 0.06 % of the string at every corner, and it adds nothing on VCMO or VCMI.
XPDR   NTOP  PD    VDD   VDD sg13_lv_pmos w=32u l=0.13u ng=4
XR1    NTOP  NR1   VSS  rppd w=0.5u l=28u b=0
XR2    NR1   NR2   VSS  rppd w=0.5u l=28u b=0
XR3    NR2   NR3   VSS  rppd w=0.5u l=28u b=0
XR4    NR3   VCMO  VSS  rppd w=0.5u l=28u b=0
XR5    VCMO  NR5   VSS  rppd w=0.5u l=28u b=0
XR6    NR5   VCMI  VSS  rppd w=0.5u l=28u b=0
XR7    VCMI  NR7   VSS  rppd w=0.5u l=28u b=0
XR8    NR7   VSS   VSS  rppd w=0.5u l=28u b=0

* Power-down inverter
XPDIN  PDB   PD    VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPDIP  PDB   PD    VDD   VDD sg13_lv_pmos w=1u   l=0.13u ng=1

* Decoupling
* About 7.5 pF on each reference, because every switched unit kicks it each
* half period and the divider alone (30 kOhm, 22 kOhm) recovers too slowly.
XC1    VCMO  VSS  cap_cmim w=50u l=50u
XC2    VCMO  VSS  cap_cmim w=50u l=50u
XC3    VCMI  VSS  cap_cmim w=50u l=50u
XC4    VCMI  VSS  cap_cmim w=50u l=50u

* PB decoupled to VDD, so the PMOS gate drive stays put when the supply moves
XC5    PB    VDD  cap_cmim w=20u l=20u

.ends phalf_bias
