# Settle bench reference lost at ss with fast passives

## 1 Failure

The crossings of 2026-12-24 on the mirrored drawing of integrator 1, with the sources on PB widened to
24 um, read a settling error of 35.3 % at ss transistors with fast passives, 1.14 V and -40 C
(``make crossings``, corner ss_fast_passives). The normally clocked copy stepped V1 by 66.6 mV, as at
every other corner. The reference copy, whose P2 lasts 500 ns, ended its phase at 49.2 mV.

## 2 Cause

A run of the same bench that wrote its waveforms showed the reference copy's V1 holding 66.6 mV until
about 2.5 us. Its output common mode then rose from 0.55 V to 1.08 V within the long phase, and the
differential step collapsed as the outputs reached the rail. The step came at 2.1 us, 1.1 us after the
supply ramp. At that time and corner the summing nodes were still at 0.46 V after the start-up swing,
against 0.33 V at 4 us. In P2 the summing nodes float and follow the output common mode through C_A.
They rose with it to 0.88 V, which leaves the PMOS pair at most 0.26 V of source-gate voltage from the
1.14 V supply. In a 62 ns phase the CMFB's next refresh pulls the outputs back. In the 500 ns phase
nothing did.

With 20 um sources on PB the same run read 0.011 %, and with 24 um and the step at 4.1 us it read
0.002 %. The widened sources, which leave less of the output current under the CMFB's control, are the
one difference between the first two runs.

## 3 Fix

The step now comes at 4.1 us, 3 us after the supply ramp, and the reference copy's clock stops after 32
periods instead of 16. The bench prints the reference copy's output common-mode error at the end of its
long phase, and a project row (``settle_hold_cm``) holds it under 30 mV, the bound of the output
common-mode row, at -40 and 85 C of every corner. A runaway as above reads several hundred millivolts.
At ss_fast_passives the bench now reads 0.0020 % and 12.1 mV. The startup bench keeps the start-up
itself, whose summing-node common mode is held by its own row 10 us after the ramp.

A clock stopped for long in P2 would let the same runaway happen once the summing nodes are high. The
startup bench's second copy, whose clock starts 2 us after its ramp, shows that the filter comes back
from outputs about 380 mV above VCMO once the clock runs (see the design-failure note on the output
common-mode error).
