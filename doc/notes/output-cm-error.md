# Output common-mode error of the third-attempt OTA

## 1 Failure

With the OTA of the third noise attempt, the whole sign-off run of 2026-12-24 read an output common-mode
error of 27.5 mV at ff_hot on the startup bench, against the row of 30 mV, and 14.7 mV at tt. The first
OTA had read 1.7 mV at its worst. The error was steady: the readings 10 us after the ramp of both
copies agreed within 0.6 mV. At ff with 85 C and a 1.14 V supply it read 23.3 mV. The row was met, but
with 2.5 mV of margin and a sign that was the same at every corner.

## 2 Cause

The switched-capacitor CMFB holds the voltage of its refresh capacitors, VCMO - PB, across its sensing
capacitors, which join the outputs to CMC. In steady state the output common mode is therefore
VCMO + (CMC - PB), and the error is the distance of CMC from PB. CMC settles where the sources XM9 to
XM12 carry the drivers' current. The third attempt gave the drivers about 175 uA per side, while XM9
(20 um on PB, 55 uA) and XM11 (40 um on CMC) would give about 165 uA with CMC at PB. CMC sat 14 mV
under PB at tt, and the gap moved with the corner to 27 mV at ff_hot and 4.5 mV at ss_cold.

## 3 Fix

XM9 and XM10 go from 20 to 24 um, so that the PB share carries about 66 uA per side and CMC sits near PB
at tt. The table gives the startup bench's figure, worst of the two copies and both OTAs, before the
change (whole run of 2026-12-24 on the first drawing of integrator 1) and after it (whole run of the same
day on the mirrored drawing).

| Corner | Before | After |
|---|---|---|
| tt | 14.7 mV | 0.5 mV |
| ss_cold | 4.5 mV | 9.2 mV |
| ff_hot | 27.5 mV | 12.3 mV |

The error now changes sign between ss_cold and ff_hot, as the mirror ratio drifts either way from tt.
The loop bench at tt read the OTA margins within 0.1 degree and the CMFB margins within 1 degree, and
the noise estimate rose from 170.3 to 170.8 uV, because the PB sources carry more of the current. The
bench's entry in the sign-off configuration needed `as_printed` for the figure, which can now fall under
1 mV against its 30 mV row.

At ss_cold the copy whose clock starts 2 us after its ramp is still settling when it is read. On a
scratch run of the first drawing with the change, its outputs stayed about 380 mV above VCMO for 4.5 us
after its clock started, before the CMFB pulled them down, and it read -11.6 mV at 10 us after the ramp
and +7.2 mV 4 us later, on its way to the +10 mV of the other copy. In the whole run on the mirrored
drawing the same copy read 0.5 mV. The row reads that copy as it is.

The wider sources also tipped the settle bench's reference copy into a common-mode runaway at ss with
fast passives, 1.14 V and -40 C, which the bench's later step mends (see the design-failure note Settle
bench reference lost at ss with fast passives).
