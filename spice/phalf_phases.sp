*------------------------------------------------------------------------------
* phalf_phases.sp  non-overlapping four-phase clock generator
*------------------------------------------------------------------------------
* Junction areas are left at zero on every transistor, so the kit's MOS
* subcircuit computes as, ad, ps and pd from w and ng. Gates are short
* channel (l=0.13u) unless marked as delay stages.

.subckt phalf_phases VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB PD

*------------------------------------------------------------------------------
* Input buffer
*------------------------------------------------------------------------------
* The first gate is a NOR with PD, so the buffer stops in power-down
XMIN1N CKN  CLK VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIN1M CKN  PD  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIN1Q NSIN PD  VDD  VDD sg13_lv_pmos w=2u   l=0.13u ng=1
XMIN1P CKN  CLK NSIN VDD sg13_lv_pmos w=2u   l=0.13u ng=1

* CK rises only once the delayed copy of CKN has fallen as well, so every P1
* ends that delay later and every P2 starts that delay later. P1, integrator
* 2's transfer into the 1 pF load, then lasts longer than P2, whose integrator
* settles with far more margin. Four long-channel stages give 2.8 to 5.1 ns
* over the corners at -40 and 85 C.
XMSK1N SK1 CKN VSS VSS sg13_lv_nmos w=0.5u l=1.5u ng=1
XMSK1P SK1 CKN VDD VDD sg13_lv_pmos w=1u   l=1.5u ng=1
XMSK2N SK2 SK1 VSS VSS sg13_lv_nmos w=0.5u l=1.5u ng=1
XMSK2P SK2 SK1 VDD VDD sg13_lv_pmos w=1u   l=1.5u ng=1
XMSK3N SK3 SK2 VSS VSS sg13_lv_nmos w=0.5u l=1.5u ng=1
XMSK3P SK3 SK2 VDD VDD sg13_lv_pmos w=1u   l=1.5u ng=1
XMSK4N CKD SK3 VSS VSS sg13_lv_nmos w=0.5u l=1.5u ng=1
XMSK4P CKD SK3 VDD VDD sg13_lv_pmos w=1u   l=1.5u ng=1

XMIN2N CK  CKN VSS  VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XMIN2M CK  CKD VSS  VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XMIN2Q NSK CKD VDD  VDD sg13_lv_pmos w=4u   l=0.13u ng=1
XMIN2P CK  CKN NSK  VDD sg13_lv_pmos w=4u   l=0.13u ng=1
XMIN3N CKB CK  VSS  VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XMIN3P CKB CK  VDD  VDD sg13_lv_pmos w=2u   l=0.13u ng=1

*------------------------------------------------------------------------------
* Cross-coupled NOR latch
*------------------------------------------------------------------------------
* Each NOR takes the other side's feedback from the end of its gap chain, so
* a phase group can only close once the other group's delayed phase is open.
* PD is a third input of both, because the buffer stopped alone would hold
* one side of the latch open: both sides fall in power-down, and every phase
* with them.
XMNAA  A    CK   VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMNAB  A    FB2  VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMNAC  A    PD   VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMPAC  NTA  PD   VDD  VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMPAB  NSA  FB2  NTA  VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMPAA  A    CK   NSA  VDD sg13_lv_pmos w=4u l=0.13u ng=1

XMNBA  B    CKB  VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMNBB  B    FB1  VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMNBC  B    PD   VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMPBC  NTB  PD   VDD  VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMPBB  NSB  FB1  NTB  VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMPBA  B    CKB  NSB  VDD sg13_lv_pmos w=4u l=0.13u ng=1

*------------------------------------------------------------------------------
* Advance chains
*------------------------------------------------------------------------------
* Long-channel inverters, about 0.4 ns each at tt. Two stages give 0.73 to
* 1.0 ns at tt over -40 to 85 C, 0.64 ns at ff, -40 C.
XMDA1N DA1  A    VSS  VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMDA1P DA1  A    VDD  VDD sg13_lv_pmos w=1u   l=1u ng=1
XMDA2N AD   DA1  VSS  VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMDA2P AD   DA1  VDD  VDD sg13_lv_pmos w=1u   l=1u ng=1
XMDB1N DB1  B    VSS  VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMDB1P DB1  B    VDD  VDD sg13_lv_pmos w=1u   l=1u ng=1
XMDB2N BD   DB1  VSS  VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMDB2P BD   DB1  VDD  VDD sg13_lv_pmos w=1u   l=1u ng=1

*------------------------------------------------------------------------------
* Phase and delayed phase, inverted
*------------------------------------------------------------------------------
* The NOR with one input tied low copies the delayed-phase NOR, so P1 and
* P1D rise together.
XMPANA NA   A    VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMPANB NA   VSS  VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMPAPB NSPA VSS  VDD  VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMPAPA NA   A    NSPA VDD sg13_lv_pmos w=3u l=0.13u ng=1

XMQANA NAD  A    VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMQANB NAD  AD   VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMQAPB NSQA AD   VDD  VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMQAPA NAD  A    NSQA VDD sg13_lv_pmos w=3u l=0.13u ng=1

XMPBNA NB   B    VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMPBNB NB   VSS  VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMPBPB NSPB VSS  VDD  VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMPBPA NB   B    NSPB VDD sg13_lv_pmos w=3u l=0.13u ng=1

XMQBNA NBD  B    VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMQBNB NBD  BD   VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMQBPB NSQB BD   VDD  VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMQBPA NBD  B    NSQB VDD sg13_lv_pmos w=3u l=0.13u ng=1

*------------------------------------------------------------------------------
* Gap chains
*------------------------------------------------------------------------------
* Five long-channel stages, an odd count for the feedback polarity, giving
* 1.9 to 2.7 ns at tt over -40 to 85 C and 1.63 ns at ff, -40 C
XMGA1N GA1  NAD  VSS  VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMGA1P GA1  NAD  VDD  VDD sg13_lv_pmos w=1u   l=1u ng=1
XMGA2N GA2  GA1  VSS  VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMGA2P GA2  GA1  VDD  VDD sg13_lv_pmos w=1u   l=1u ng=1
XMGA3N GA3  GA2  VSS  VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMGA3P GA3  GA2  VDD  VDD sg13_lv_pmos w=1u   l=1u ng=1
XMGA4N GA4  GA3  VSS  VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMGA4P GA4  GA3  VDD  VDD sg13_lv_pmos w=1u   l=1u ng=1
XMGA5N FB1  GA4  VSS  VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMGA5P FB1  GA4  VDD  VDD sg13_lv_pmos w=1u   l=1u ng=1

XMGB1N GB1  NBD  VSS  VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMGB1P GB1  NBD  VDD  VDD sg13_lv_pmos w=1u   l=1u ng=1
XMGB2N GB2  GB1  VSS  VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMGB2P GB2  GB1  VDD  VDD sg13_lv_pmos w=1u   l=1u ng=1
XMGB3N GB3  GB2  VSS  VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMGB3P GB3  GB2  VDD  VDD sg13_lv_pmos w=1u   l=1u ng=1
XMGB4N GB4  GB3  VSS  VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMGB4P GB4  GB3  VDD  VDD sg13_lv_pmos w=1u   l=1u ng=1
XMGB5N FB2  GB4  VSS  VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMGB5P FB2  GB4  VDD  VDD sg13_lv_pmos w=1u   l=1u ng=1

*------------------------------------------------------------------------------
* Output drivers
*------------------------------------------------------------------------------
* The true phase is three stages from its NOR and the complement two, with
* the first complement stage sized up, so the complement leads by less than
* 0.1 ns. The 5/10 um last stages give 0.28 ns edges into 0.3 pF at ss,
* 1.14 V. They are drawn as two fingers each.
XMO1AN O1A  NA   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMO1AP O1A  NA   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XMO1BN O1B  O1A  VSS  VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMO1BP O1B  O1A  VDD  VDD sg13_lv_pmos w=3u   l=0.13u ng=1
XMO1CN P1   O1B  VSS  VSS sg13_lv_nmos w=5u   l=0.13u ng=2
XMO1CP P1   O1B  VDD  VDD sg13_lv_pmos w=10u  l=0.13u ng=2
XMC1AN C1A  NA   VSS  VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMC1AP C1A  NA   VDD  VDD sg13_lv_pmos w=3u   l=0.13u ng=1
XMC1BN P1B  C1A  VSS  VSS sg13_lv_nmos w=5u   l=0.13u ng=2
XMC1BP P1B  C1A  VDD  VDD sg13_lv_pmos w=10u  l=0.13u ng=2

XMO1DAN O1DA NAD  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMO1DAP O1DA NAD  VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XMO1DBN O1DB O1DA VSS  VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMO1DBP O1DB O1DA VDD  VDD sg13_lv_pmos w=3u   l=0.13u ng=1
XMO1DCN P1D  O1DB VSS  VSS sg13_lv_nmos w=5u   l=0.13u ng=2
XMO1DCP P1D  O1DB VDD  VDD sg13_lv_pmos w=10u  l=0.13u ng=2
XMC1DAN C1DA NAD  VSS  VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMC1DAP C1DA NAD  VDD  VDD sg13_lv_pmos w=3u   l=0.13u ng=1
XMC1DBN P1DB C1DA VSS  VSS sg13_lv_nmos w=5u   l=0.13u ng=2
XMC1DBP P1DB C1DA VDD  VDD sg13_lv_pmos w=10u  l=0.13u ng=2

XMO2AN O2A  NB   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMO2AP O2A  NB   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XMO2BN O2B  O2A  VSS  VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMO2BP O2B  O2A  VDD  VDD sg13_lv_pmos w=3u   l=0.13u ng=1
XMO2CN P2   O2B  VSS  VSS sg13_lv_nmos w=5u   l=0.13u ng=2
XMO2CP P2   O2B  VDD  VDD sg13_lv_pmos w=10u  l=0.13u ng=2
XMC2AN C2A  NB   VSS  VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMC2AP C2A  NB   VDD  VDD sg13_lv_pmos w=3u   l=0.13u ng=1
XMC2BN P2B  C2A  VSS  VSS sg13_lv_nmos w=5u   l=0.13u ng=2
XMC2BP P2B  C2A  VDD  VDD sg13_lv_pmos w=10u  l=0.13u ng=2

XMO2DAN O2DA NBD  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMO2DAP O2DA NBD  VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XMO2DBN O2DB O2DA VSS  VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMO2DBP O2DB O2DA VDD  VDD sg13_lv_pmos w=3u   l=0.13u ng=1
XMO2DCN P2D  O2DB VSS  VSS sg13_lv_nmos w=5u   l=0.13u ng=2
XMO2DCP P2D  O2DB VDD  VDD sg13_lv_pmos w=10u  l=0.13u ng=2
XMC2DAN C2DA NBD  VSS  VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMC2DAP C2DA NBD  VDD  VDD sg13_lv_pmos w=3u   l=0.13u ng=1
XMC2DBN P2DB C2DA VSS  VSS sg13_lv_nmos w=5u   l=0.13u ng=2
XMC2DBP P2DB C2DA VDD  VDD sg13_lv_pmos w=10u  l=0.13u ng=2

.ends phalf_phases
