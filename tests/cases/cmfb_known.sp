*------------------------------------------------------------------------------
* cmfb_known.sp  CMFB stand-in with known output loads
*------------------------------------------------------------------------------
* Sensing capacitors of 100 fF and refresh capacitors of 60 fF, behavioural
* switches, and 3 fF of junction on each output. An output sees 103 fF while
* the CMFB refreshes and 163 fF while it transfers.

.subckt phalf_cmfb VDD VSS OUTP OUTN CMC VCMO PB R RB T TB PD
CS1 CMC  OUTP 100f
CS2 CMC  OUTN 100f
CR1 BP   AP   60f
CR2 BN   AN   60f
CJP OUTP VSS  3f
CJN OUTN VSS  3f
RPD PD   VSS  1meg

XR1 AP VCMO R VSS cmfb_switch
XR2 AN VCMO R VSS cmfb_switch
XR3 BP PB   R VSS cmfb_switch
XR4 BN PB   R VSS cmfb_switch
XT1 AP OUTP T VSS cmfb_switch
XT2 AN OUTN T VSS cmfb_switch
XT3 BP CMC  T VSS cmfb_switch
XT4 BN CMC  T VSS cmfb_switch
.ends phalf_cmfb

* 200 Ohm when its control is above 0.6 V
.subckt cmfb_switch A B C VSS
BSW A B I = V(A,B) * (V(C,VSS) > 0.6 ? 5m : 1e-12)
.ends cmfb_switch
