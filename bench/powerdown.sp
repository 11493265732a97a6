PHALF power-down bench, supply current in power-down and wake-up
*------------------------------------------------------------------------------
* powerdown.sp  power-down current, phases and wake-up of the filter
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
* Supply and clock
*------------------------------------------------------------------------------
* The clock keeps running at the pin through power-down. PD rises and falls
* in the middle of a P2, which must still end before P2D.
.param tramp=1u tclk=100n tpd=16.005u tup=36.13u

VSUP  vsup  0    PWL(0 0 {tramp} {vdd})
RSUP  vsup  vdd  0.5
VCLK  clks  0    PULSE(0 {vdd} {tclk} 0.2n 0.2n 62.3n 125n)
RCLK  clks  clk  200

*------------------------------------------------------------------------------
* Bias current on a supply of its own
*------------------------------------------------------------------------------
* The reference's output is a kit PMOS mirror on its own supply, whose
* current is not counted. It gives 10.0 to 10.1 uA over the corners, and in
* power-down, where the bias cell takes no current, its output rises no
* higher than that supply. A bare current source would instead drive IBIAS
* above VDD and push its current through the mirror's NMOS into PB.
VREF  vrefs 0    PWL(0 0 {tramp} {vdd})
RREF  vrefs vref 0.5
IREF  nref  0    10u
XREFD nref  nref vref vref sg13_lv_pmos w=8u l=2u ng=2
XREFO ibias nref vref vref sg13_lv_pmos w=8u l=2u ng=2

*------------------------------------------------------------------------------
* Power-down input
*------------------------------------------------------------------------------
VPD   pds   0    PWL(0 0 {tpd} 0 {tpd+0.2n} {vdd} {tup} {vdd} {tup+0.2n} 0)
RPD   pds   pd   200

*------------------------------------------------------------------------------
* 100 kHz tone at 0.3 Vppd, 1 kOhm per side
*------------------------------------------------------------------------------
VINP  inps  0    SIN(0.6 75m 100k)
VINN  inns  0    SIN(0.6 -75m 100k)
RINP  inps  inp  1k
RINN  inns  inn  1k

XDUT vdd 0 inp inn outp outn clk ibias pd phalf
CLP   outp  0    1p
CLN   outn  0    1p

.save v(vdd) i(vsup) v(pd) v(outp) v(outn)
+ v(xdut.p1) v(xdut.p1b) v(xdut.p1d) v(xdut.p1db) v(xdut.p2) v(xdut.p2b) v(xdut.p2d) v(xdut.p2db)

.control
set wr_singlescale
set wr_vecnames
* Steps up to 10 ns between the clock edges. Against 4 ns at tt the output
* common mode moved by 0.1 mV and the other figures by less, with 12 % fewer
* time points. With every block extracted the run at ff_hot stopped on a
* time step too small, at 4 ns as well, unless abstol is 10 pA; the
* smallest current read here is 2 nA.
option abstol=1e-11
tran 1n 48u 0 10n
let supply = -i(vsup)
let outd = v(outp) - v(outn)
let outcm = (v(outp) + v(outn)) / 2
let pd = v(pd)
let vdd = v(vdd)
let p1 = v(xdut.p1)
let p1b = v(xdut.p1b)
let p1d = v(xdut.p1d)
let p1db = v(xdut.p1db)
let p2 = v(xdut.p2)
let p2b = v(xdut.p2b)
let p2d = v(xdut.p2d)
let p2db = v(xdut.p2db)
wrdata wave.txt vdd supply pd outd outcm p1 p1b p1d p1db p2 p2b p2d p2db
.endc
.end
