PHALF power bench, supply power with the bias current
*------------------------------------------------------------------------------
* power.sp  average supply power at rest, clock running
*------------------------------------------------------------------------------
.include spice/phalf.sp
.include spice/phalf_bias.sp
.include spice/phalf_phases.sp
.include spice/phalf_integrator1.sp
.include spice/phalf_integrator2.sp
.include spice/phalf_ota.sp
.include spice/phalf_cmfb.sp
.include spice/phalf_wires.sp

*------------------------------------------------------------------------------
* Supply, bias current and clock
*------------------------------------------------------------------------------
* IBIAS is drawn from the same supply, so its 10 uA is counted.
.param tramp=1u tclk=100n vtone=0 ftone=300k
.include bench/sources.inc

*------------------------------------------------------------------------------
* Input held at 0.6 V, 1 kOhm per side
*------------------------------------------------------------------------------
VINP inps 0 0.6
VINN inns 0 0.6
RINP inps inp 1k
RINN inns inn 1k

XDUT vdd 0 inp inn outp outn clk ibias pd phalf
CLP outp 0 1p
CLN outn 0 1p

.save v(vsup) i(vsup)

.control
* Steps up to 4 ns between the clock edges, where the circuit is quiet. With
* every block extracted the run at ff, 1.26 V and -40 C stopped on a time
* step too small unless abstol is 10 pA, as in the power-down bench.
option abstol=1e-11
tran 1n 7u 0 4n
let psup = -v(vsup) * i(vsup)
meas tran pavg avg psup from=5u to=7u
if pavg > 0
  let power_mw = pavg * 1e3
  echo "power_mw = $&power_mw"
else
  echo "power bench: no supply power measured"
end
.endc
.end
