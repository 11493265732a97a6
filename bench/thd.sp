PHALF thd bench, 100 kHz at 0.6 Vppd
*------------------------------------------------------------------------------
* thd.sp  harmonic distortion at full scale, integrator 1 swing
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
.param tramp=1u tclk=100n vtone=0 ftone=300k
.include bench/sources.inc

*------------------------------------------------------------------------------
* Input, 0.3 Vppd per side around vincm, 1 kOhm per side
*------------------------------------------------------------------------------
.param vincm=0.6
VINP inps 0 SIN({vincm} 150m 100k)
VINN inns 0 SIN({vincm} -150m 100k)
RINP inps inp 1k
RINN inns inn 1k

XDUT vdd 0 inp inn outp outn clk ibias pd phalf
CLP outp 0 1p
CLN outn 0 1p

.save v(outp) v(outn) v(inps) v(inns) v(vdd) v(xdut.p2) v(xdut.v1p) v(xdut.v1n)

.control
set wr_singlescale
set wr_vecnames
* Steps up to 4 ns between the clock edges, where the circuit is quiet
tran 1n 28u 0 4n
let p2 = v(xdut.p2)
let outd = v(outp) - v(outn)
let ind = v(inps) - v(inns)
let v1d = v(xdut.v1p) - v(xdut.v1n)
let vdd = v(vdd)
wrdata wave.txt p2 outd ind v1d vdd
.endc
.end
