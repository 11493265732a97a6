PHALF OTA start-up bench, inputs held at three quarters of the supply
*------------------------------------------------------------------------------
* ota_start.sp  OTA operating point with its pair cut off at the inputs
*------------------------------------------------------------------------------
.include spice/phalf_bias.sp
.include spice/phalf_ota.sp

*------------------------------------------------------------------------------
* One OTA, inputs at VCMI + VDD - VCMO
*------------------------------------------------------------------------------
* At power-up the summing nodes can sit this high, where the PMOS pair is cut
* off. CMC is held at PB, the level that the CMFB refreshes it to, and the
* outputs carry only their loads, so any output-stage current flows through
* the NMOS drivers of the second stage.
VSUP  vsup  0     {vdd}
RSUP  vsup  vdd   0.5
IBIAS vdd   ibias 10u
RBIAS vdd   ibias 1meg
XBIAS vdd 0 ibias pb vcmo vcmi phalf_bias

VIN   vins  0     {0.75*vdd}
RINP  vins  inp   1k
RINN  vins  inn   1k
RCMC  pb    cmc   1k

XOTA  vdd 0 inp inn outp outn cmc pb phalf_ota
CLP   outp  0     1p
CLN   outn  0     1p

.control
op
let stage_ua = 1e6 * (@n.xota.xm7.nsg13_lv_nmos[ids] + @n.xota.xm8.nsg13_lv_nmos[ids])
let out_cm = (v(outp) + v(outn)) / 2
let in_cm = (v(inp) + v(inn)) / 2
echo "start_stage_current_ua = $&stage_ua"
echo "start_out_cm_v = $&out_cm"
echo "start_in_cm_v = $&in_cm"
.endc
.end
