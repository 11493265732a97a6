# Start-up bench that did not cut the pair off at ff_hot

## 1 Failure

The ota_start bench held both OTA inputs at three quarters of VDD and read the output-stage current
from the drivers by device name. At ff_hot that level does not cut the PMOS pair off. With the
start-up devices removed (the no_startup patch) the schematic still drew 117.84 uA in its output
stage at ff_hot, so the 100 uA row held there and the fault was caught only at tt (21.45 uA) and
ss_cold (0.30 uA). The clean schematic read 195.87, 120.92 and 277.53 uA at tt, ss_cold and ff_hot.
These figures come from `signoff sim signoff/phalf.toml ota_start --corner tt,ss_cold,ff_hot` on a
copy of the project before this change, with and without the patch. The bench also read
@n.xota.xm7, which names no device once the OTA is extracted, because the extraction renumbers
devices.

## 2 Cause

Without the start-up devices the tail current can reach the first-stage outputs only through the
pair. At ff, 1.26 V and 85 C the pair still conducts with its gates at 0.945 V, so it carries the
tail current into the first stage and turns the output stage on by itself.

## 3 Fix

Both inputs now sit at VDD through the 1 kOhm source. The tail can never rise above VDD, so the pair
is cut off at every corner and the tail current can only flow through the start-up devices. The
bench runs two copies of the OTA: XOTA drives its 1 pF loads, and XREF has both outputs held at VDD,
so its PMOS sources carry nothing and its supply pin draws only the tail and cascode bias currents.
The output-stage current is the difference of the two supply pin currents, read through 0 V
sources. The pair's current comes from a replica of each half outside the OTA, whose terminals copy
the tail, input and first-stage output voltages by net name. The project row ota_start_pair_cut_off
holds the pair's gate-source voltage at 0 V or more.

The table below gives the figures of the extracted OTA from `signoff sim signoff/phalf.toml
ota_start --corner tt,ss_cold,ff_hot -j 2`, with the layout key of phalf_ota set, with and without
the no_startup patch. The patched copy passed LVS, so its extraction lacks the start-up devices.
Without them the first-stage common mode falls to 6 to 47 mV and both outputs sit at VDD, at every
corner. The pair's current at ss_cold is a leakage of about half a picoampere, printed with its sign.

| Corner | Output stage, clean | Output stage, no start-up | Pair current, clean | Pair gate-source, clean |
|---|---|---|---|---|
| tt | 194.61 uA | 0.024 uA | 0.083 nA | 0.068 V |
| ss_cold | 120.84 uA | 0.0004 uA | -0.0005 nA | 0.032 V |
| ff_hot | 269.51 uA | 0.905 uA | 4.40 nA | 0.118 V |
