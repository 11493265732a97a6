*------------------------------------------------------------------------------
* sources.inc  supply, bias current and clock of the whole-circuit benches
*------------------------------------------------------------------------------
* Parameters set by the including deck: tramp (supply ramp), tclk (clock
* start), vtone and ftone (supply tone, peak and frequency).

VSUP  vsup 0 PWL(0 0 {tramp} {vdd})
VTONE vdd0 vsup SIN(0 {vtone} {ftone} {tramp})
RSUP  vdd0 vdd 0.5
IBIAS vdd ibias 10u
RBIAS vdd ibias 1Meg
VCLK  clks 0 PULSE(0 {vdd} {tclk} 0.2n 0.2n 62.3n 125n)
RCLK  clks clk 200
VPD   pds  0 0
RPD   pds  pd 200
