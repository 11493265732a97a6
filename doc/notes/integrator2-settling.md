# Integrator 2 misses its settling row in the whole filter

## 1 Failure

The whole-filter settle bench read integrator 2's error as 0.0677 % at ss_cold and 85 C with the OTA and
both integrators extracted (`signoff sim signoff/phalf.toml settle --corner ss_cold`), against 0.05 % in
the locked row switch_settle. On integrator 2's own configuration, where the OTA is simulated from its
schematic, the same corner read 0.0463 %. Every other corner and temperature read 0.032 % or less. The
single-integrator bench, which drove V1 from a source through 200 Ohm, had read at most 0.0078 %.

## 2 Cause

The slow copy's output keeps moving after the time at which the fast copy's P1 closes. At ss_cold and
85 C it undershoots near 58 ns into the phase and then rises by 29 uV between 62.5 and 100 ns. V1
recovers by 12 uV from K5's charge over the same time, which accounts for about 2 uV of the output
through K5. The rest is integrator 2's own settling.

The error grows with V1 at the read P1, although the step itself changes little. The table below gives
the runs at ss_cold and 85 C with the slow copy's long P1 moved from one P1 to the next. Each was a copy of
the bench run directly with ngspice under signoff's header and start-up file for that corner.

| P1 after the input step | V1 at that P1 | Output step | Error   |
|-------------------------|---------------|-------------|---------|
| 4th                     | -63 mV        | 36.6 mV     | 0.027 % |
| 5th                     | -7 mV         | 40.6 mV     | 0.038 % |
| 6th                     | +46 mV        | 42.9 mV     | 0.052 % |
| 7th (the bench's)       | +93 mV        | 43.8 mV     | 0.068 % |
| 8th                     | +135 mV       | 43.5 mV     | 0.082 % |
| 9th                     | +173 mV       | 42.3 mV     | 0.092 % |

The error follows V1, and with it the charge that K5 moves into integrator 2's summing nodes, rather
than the step. With the OTA and integrator 1 simulated from their schematics it is 0.021 % lower.

## 3 Fix

Two fixes were tried at ss_cold and 85 C, each with a copy of the bench run directly with ngspice under
signoff's header and start-up file, the OTA and both integrators extracted.

- More current in both OTAs: PB's mirror leg widened by 5 and 10 % read 0.052 and 0.040 %. At 10 % the
  power bench read 1.4955 mW at tt against 1.5 mW, so the fix was not taken.
- A longer P1: the phase generator's CK now rises only once a copy of CKN delayed by four long-channel
  inverters has fallen as well. Every P1 ends and every P2 starts that delay later, while the falling
  clock edge is not delayed, so P1 lasts about twice the delay longer than P2 (62.8 against 57.3 ns at
  ff_hot and -40 C, 63.1 against 55.2 ns at 85 C). Integrator 1 transfers in P2 and keeps a wide
  margin.

With the longer P1 the bench read integrator 2's error as 0.0361 % at ss_cold and 85 C and integrator
1's as 0.0194 %, the worst of every corner and temperature (`signoff sim signoff/phalf.toml settle`).
The clock rows stayed met at every corner and temperature (gap at least 1.63 ns, advance at least
0.64 ns), and the power is unchanged. The settle bench's windows for the phase edges grew from 10 to
20 ns after the clock edge, because P2 now rises up to 11 ns after the rising clock edge at ss_cold and
85 C.
