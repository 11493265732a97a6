# Settle bench misread with 2 and 4 ns time steps

## 1 Failure

To cut its cost, the whole-filter settle bench was run with time steps of up to 4 ns, as the response
and thd benches are. At ss_cold and 85 C it then read integrator 2's error as 0.279 %, and 0.096 % with
up to 2 ns, against 0.068 % with up to 1 ns. Each figure came from a copy of the bench run directly with
ngspice under signoff's header and start-up file for that corner.

## 2 Cause

At the end of integrator 2's P1 the output still moves by about 2 uV per ns, and the error is a few tens
of microvolts. The largest time step, not the tolerances, sets how well the output is integrated there.
At steps of up to 1 ns, reltol 1e-4 and trtol 7 each moved the figure by less than 0.0002 %, while steps
of up to 0.5 and 0.25 ns read 0.0616 and 0.0601 %.

## 3 Fix

The bench keeps steps of at most 1 ns. Its figures then lie above those of finer steps, by 0.008 % of
integrator 2's step and 0.0006 % of integrator 1's at ss_cold and 85 C. Steps of 0.5 ns would cost 23 %
more time.
