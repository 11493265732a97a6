*------------------------------------------------------------------------------
* phalf_phases.sp  non-overlapping four-phase clock generator
*------------------------------------------------------------------------------
* Junction areas are left at zero on every transistor, so the kit's MOS
* subcircuit computes as, ad, ps and pd from w and ng.

*------------------------------------------------------------------------------
* Gates
*------------------------------------------------------------------------------
.subckt phalf_phases_inv VDD VSS A Y wn=1u wp=2u l=0.13u
XMN  Y A VSS VSS sg13_lv_nmos w={wn} l={l} ng=1
XMP  Y A VDD VDD sg13_lv_pmos w={wp} l={l} ng=1
.ends phalf_phases_inv

.subckt phalf_phases_nor2 VDD VSS A B Y wn=1u wp=3u
XMNA Y   A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMNB Y   B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMPB NS  B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMPA Y   A NS  VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends phalf_phases_nor2

* Output driver pair
* P is three stages from the input and PB two, with the first stage of the
* PB path sized up, so PB leads P by less than 0.1 ns. The 5/10 um last
* stages give 0.28 ns edges into 0.3 pF at ss, 1.14 V.
.subckt phalf_phases_driver VDD VSS IN P PB
XI1  VDD VSS IN  N1 phalf_phases_inv wn=0.5u wp=1u
XI2  VDD VSS N1  N2 phalf_phases_inv wn=1.5u wp=3u
XI3  VDD VSS N2  P  phalf_phases_inv wn=5u   wp=10u
XJ1  VDD VSS IN  M1 phalf_phases_inv wn=1.5u wp=3u
XJ2  VDD VSS M1  PB phalf_phases_inv wn=5u   wp=10u
.ends phalf_phases_driver

* Delay stage
* Long-channel inverter, about 0.4 ns at tt into its own kind
.subckt phalf_phases_delay VDD VSS A Y
XMN  Y A VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMP  Y A VDD VDD sg13_lv_pmos w=1u   l=1u ng=1
.ends phalf_phases_delay

*------------------------------------------------------------------------------
* Phase generator
*------------------------------------------------------------------------------
.subckt phalf_phases VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB

* Input buffer
XIN1 VDD VSS CLK  CKN  phalf_phases_inv wn=0.5u wp=1u
XIN2 VDD VSS CKN  CK   phalf_phases_inv wn=1u   wp=2u
XIN3 VDD VSS CK   CKB  phalf_phases_inv wn=1u   wp=2u

* Cross-coupled latch
* Each NOR takes the other side's feedback from the end of its gap chain, so
* a phase group can only close once the other group's delayed phase is open.
XNA  VDD VSS CK   FB2  A    phalf_phases_nor2
XNB  VDD VSS CKB  FB1  B    phalf_phases_nor2

* Advance chains
* Two stages, 0.73 to 1.0 ns at tt over -40 to 85 C, 0.64 ns at ff, -40 C
XDA1 VDD VSS A    DA1  phalf_phases_delay
XDA2 VDD VSS DA1  AD   phalf_phases_delay
XDB1 VDD VSS B    DB1  phalf_phases_delay
XDB2 VDD VSS DB1  BD   phalf_phases_delay

* Phase and delayed phase, inverted
* The tied-low NOR copies the delayed-phase NOR, so P1 and P1D rise together.
XPA  VDD VSS A    VSS  NA   phalf_phases_nor2
XPAD VDD VSS A    AD   NAD  phalf_phases_nor2
XPB  VDD VSS B    VSS  NB   phalf_phases_nor2
XPBD VDD VSS B    BD   NBD  phalf_phases_nor2

* Gap chains
* Five stages, an odd count for the feedback polarity, giving 1.9 to 2.7 ns
* at tt over -40 to 85 C and 1.66 ns at ff, -40 C
XGA1 VDD VSS NAD  GA1  phalf_phases_delay
XGA2 VDD VSS GA1  GA2  phalf_phases_delay
XGA3 VDD VSS GA2  GA3  phalf_phases_delay
XGA4 VDD VSS GA3  GA4  phalf_phases_delay
XGA5 VDD VSS GA4  FB1  phalf_phases_delay
XGB1 VDD VSS NBD  GB1  phalf_phases_delay
XGB2 VDD VSS GB1  GB2  phalf_phases_delay
XGB3 VDD VSS GB2  GB3  phalf_phases_delay
XGB4 VDD VSS GB3  GB4  phalf_phases_delay
XGB5 VDD VSS GB4  FB2  phalf_phases_delay

* Output drivers
XOA  VDD VSS NA   P1   P1B  phalf_phases_driver
XOAD VDD VSS NAD  P1D  P1DB phalf_phases_driver
XOB  VDD VSS NB   P2   P2B  phalf_phases_driver
XOBD VDD VSS NBD  P2D  P2DB phalf_phases_driver

.ends phalf_phases
