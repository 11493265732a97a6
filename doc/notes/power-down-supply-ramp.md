# Power-down bench stopped during a 0.1 us supply ramp at ss_cold

## 1 Failure

The power-down bench ramped its supply in 0.1 us with the clock running from the start, as the startup
bench's first copy does, but without that bench's `uic`. In a clean-clone `.ci/run` of commit a5c8b34
(2026-12-25) its ss_cold run stopped 42 ns into the ramp with "Timestep too small ... trouble with node
vdd", so the power-down rows had no value there. The same deck had run at every corner before the
phase generator's delayed clock edge and the 10 ns step limit.

## 2 Cause

Not isolated further. The clock source drove the input buffer to the full 1.14 V while VDD was still
near 0.4 V, which forward-biases the input devices' junctions, at the moment the whole filter starts.

## 3 Fix

The bench now ramps its supply in 1 us and starts the clock at 100 ns, as the response, thd, psrr and
power benches do. Its ss_cold run then finished in 270 s, with a wake-up of 2.41 us and 2.0 nA in
power-down, and the power-down rows of the datasheet run were met at every corner.
