# Power-down current read negative with a bare bias current

## 1 Failure

The first power-down bench fed IBIAS as the other benches do, a 10 uA current source with 1 MOhm in
parallel, here on a supply of its own, and a diode-connected PMOS from IBIAS to that supply as a clamp.
At tt the filter's supply current 20 us into power-down read -1.86 uA, so current flowed out of the
filter into VDD (`signoff sim signoff/phalf.toml powerdown --corner tt`, 2026-12-25).

## 2 Cause

In power-down the shared source switch opens, and the bias cell sinks nothing at IBIAS. The source then
lifts IBIAS until its current finds a path. The clamp let IBIAS rise to about 0.5 V above VDD, where the
mirror's NMOS devices conduct backwards: from IBIAS through XMN1C and XMN1 into the shared source node,
and on through XMN2 and XMN2C into PB, which the power-down pull-up holds at VDD. With the parallel
resistor alone IBIAS would rise further still. A real reference output ends near its own supply, where
this path carries nothing.

## 3 Fix

The bench models the reference's output as a kit PMOS mirror on its own supply, fed by the 10 uA
source. It gives 10.0 to 10.1 uA over the corners in operation, and its output rises no higher than
that supply in power-down. The power-down current then read 12.8 nA at tt, 1.7 nA at ss_cold and
0.56 uA at ff_hot. The datasheet states that IBIAS must not be driven above VDD in power-down.
