# Whole-circuit transients five times slower with the OTA extracted

## 1 Failure

Once the OTA was drawn and both OTAs were simulated from Magic's extraction, every whole-circuit
transient slowed down about five times. The response bench at tt took 18 to 20 CPU minutes against
4 before, the loop bench 68 to 94 s a run against 4, and the clean reference run of `signoff run
signoff/phalf.toml --only faults` passed the tool's 60 minute limit, so the faults check ended in an
error although each fault's own run failed its row. At that rate the sign-off run would have cost
several hundred CPU minutes, against the 150 that CI allows.

## 2 Cause

Magic writes every MOS finger as a device of its own. The extracted OTA holds 270 fingers, where the
schematic gives the same transistors as 19 devices with ng fingers each (the input pair alone is 48
fingers a side). ngspice evaluates the PSP model once per instance, so the two OTAs put about 540
model evaluations into every time point instead of about 40. The wiring capacitors added few nodes and
cost little.

## 3 Fix

layout/merge_fingers.py writes each block's extraction with every group of parallel fingers as one
device. Fingers are parallel where they share model, gate, bulk, width and length and join the same
two nets in either order. The merged device has ng fingers, the summed width, and the summed junction
areas and perimeters of each of its two nets, which the kit's model takes as given. Capacitors,
resistors and every wiring capacitor stay as Magic wrote them. `make layout` runs `signoff extract`
with the configuration's extracted entry set empty, which gives Magic's netlist, and then the merge.
Each configuration names the merged file as the block's extraction (the extracted key), so signoff
matches it to the schematic and checks that it holds Magic's wiring capacitance before any bench
simulates it. The merge is tested in tests/test_merge_fingers.py.

The OTA goes from 270 fingers to 20 devices, integrator 1 from 44 to 18 and integrator 2 from 48 to
20. The table compares the two netlists on the loop bench at ff_hot and 85 C, the OTA's thinnest
margin (`signoff sim signoff/phalf_ota.toml loop --corner ff_hot --at temp=85`), and the response bench
at tt with all three blocks extracted.

| Figure | Finger by finger | Merged |
|---|---|---|
| OTA phase margin, ff_hot, 85 C, OTA configuration | 62.67 deg | 62.86 deg |
| Loop bench run, ff_hot, 85 C | 74 s | 5 s |
| Response bench run at tt | 18 to 20 CPU min | 5.6 CPU min |

The margin moves by 0.2 degrees because the merged device spreads its junction areas evenly over its
fingers and sees the fingers' gates in parallel. A layout fault that breaks the match also stops
`signoff extract`, so the two lvs faults rebuild only the GDS, which lvs extracts itself.
