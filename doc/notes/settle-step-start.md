# Settle bench started integrator 2's step inside the switching transient

## 1 Failure

The first whole-filter settle bench read integrator 2's step from 0.5 ns before its P1 opened, as the
single-integrator benches had done. With the slow copy's long P1 in the second P1 after the input step,
and the step 6 us after the supply ramp, it read 0.120 % at tt and -40 C, against 0.05 % allowed. In the
first P1 after the step it read 0.153 %, and in the second to fourth 0.087, 0.075 and 0.066 % with the
step 3 us after the ramp. Each figure came from a copy of the bench run directly with ngspice under
signoff's header and start-up file for tt at -40 C.

## 2 Cause

Between P2 closing and P1 opening, integrator 2's output rings by about 100 uV from the charge of the
switches that P2 opens, and it is still ringing 0.5 ns before P1 opens. The two copies are clocked at
different times once the slow copy has had its long P2, so their time points fall differently on that
ringing. Their outputs there differed by 24 uV, against 2.8 uV 1 ns before P2 closed, where both are
quiet. The step error from the quiet point was 0.005 % in the same run.

The first P1 after the step also starts from unequal states. In the slow copy it follows the long P2, in
which integrator 2's output recovered from K4's sampling (K4 takes the output in P2). Before that P1 the
two outputs differed by 21 uV, while the step was only 11 mV.

## 3 Fix

Each step is now read between two quiet points, 1 ns before the phase ahead of the read phase closes and
1 ns before the read phase closes. Integrator 2 is read in the seventh P1 after the input step, where its
step is largest (44 mV) and the P2 ahead of it is a normal one in both copies. Before that P1 the two
outputs still differ by what the slow copy's long P2 left behind, up to 14 uV at ss_cold and -40 C and
5.3 uV or less at the other corners and temperatures. Through K6 this moves integrator 2's step by about a fifth as much, 0.006 % of
the step at most.
