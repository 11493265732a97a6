*------------------------------------------------------------------------------
* ota_known.sp  OTA stand-in with hand-set gain, bandwidth and input
*------------------------------------------------------------------------------
* 1 mS into 1 MOhm and 10 pF per side: 66 dB differential, 31.8 MHz unity
* gain. Each input has 300 fF to ground and 50 fF to the other input, which
* counts twice, so 400 fF per side.

.subckt phalf_ota VDD VSS INP INN OUTP OUTN CMC PB
CIP INP VSS 300f
CIN INN VSS 300f
CID INP INN 50f
GP  VSS XP  INN INP 1m
GN  VSS XN  INP INN 1m
RXP XP  VSS 1meg
RXN XN  VSS 1meg
CXP XP  VSS 10p
CXN XN  VSS 10p
VM  MID VSS 0.6
EP  OUTP MID XP VSS 1
EN  OUTN MID XN VSS 1
.ends phalf_ota
