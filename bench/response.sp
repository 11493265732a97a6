PHALF response bench, two tones of 0.2 Vppd at 50 kHz and 200 kHz
*------------------------------------------------------------------------------
* response.sp  whole-circuit gain at 50 kHz and 200 kHz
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
* Input, 0.1 Vppd per tone and side around vincm, 1 kOhm per side
*------------------------------------------------------------------------------
.param vincm=0.6
VINP1 inps inp1 SIN(0 50m 200k)
VINP0 inp1 0    SIN({vincm} 50m 50k)
VINN1 inns inn1 SIN(0 -50m 200k)
VINN0 inn1 0    SIN({vincm} -50m 50k)
RINP  inps inp 1k
RINN  inns inn 1k

XDUT vdd 0 inp inn outp outn clk ibias pd phalf
CLP outp 0 1p
CLN outn 0 1p

.save v(outp) v(outn) v(inps) v(inns) v(vdd) v(xdut.p2) v(xdut.v1p) v(xdut.v1n)

.control
set wr_singlescale
set wr_vecnames
* Steps up to 4 ns between the clock edges, where the circuit is quiet
tran 1n 25u 0 4n
let p2 = v(xdut.p2)
let outd = v(outp) - v(outn)
let ind = v(inps) - v(inns)
let v1d = v(xdut.v1p) - v(xdut.v1n)
let vdd = v(vdd)
wrdata wave.txt p2 outd ind v1d vdd
.endc
.end
