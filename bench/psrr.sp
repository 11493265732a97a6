PHALF psrr bench, 20 mV supply tone at 300 kHz
*------------------------------------------------------------------------------
* psrr.sp  supply tone to the differential output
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
* Supply with its tone, bias current and clock
*------------------------------------------------------------------------------
* The tone starts at the end of the ramp. The window from 4 to 14 us holds three
* whole tone periods and 80 clock periods. The mismatch offset still settles
* through it, so the measurement fits a drift polynomial beside the tone.
.param tramp=1u tclk=100n vtone=20m ftone=300k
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

.save v(outp) v(outn) v(vdd) v(xdut.p2)

.control
set wr_singlescale
set wr_vecnames
* Steps up to 4 ns between the clock edges, where the circuit is quiet
tran 1n 14u 0 4n
let p2 = v(xdut.p2)
let outd = v(outp) - v(outn)
let outcm = (v(outp) + v(outn)) / 2
let vdd = v(vdd)
wrdata wave.txt p2 outd outcm vdd
.endc
.end
