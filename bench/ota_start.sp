PHALF OTA start-up bench, inputs held at the supply
*------------------------------------------------------------------------------
* ota_start.sp  OTA operating point with its pair cut off at the inputs
*------------------------------------------------------------------------------
.include spice/phalf_bias.sp
.include spice/phalf_ota.sp

*------------------------------------------------------------------------------
* Supply and bias
*------------------------------------------------------------------------------
VSUP  vsup  0     {vdd}
RSUP  vsup  vdd   0.5
IBIAS vdd   ibias 10u
RBIAS vdd   ibias 1meg
VPD   pds   0     0
RPD   pds   pd    200
XBIAS vdd 0 ibias pb vcmo vcmi pd phalf_bias

*------------------------------------------------------------------------------
* Two OTAs with their inputs at the supply
*------------------------------------------------------------------------------
* Both inputs sit at VDD through the 1 kOhm source, as when the summing
* nodes are lifted at power-up. The tail can never rise above VDD, so the
* pair is cut off at every corner and the tail current can only flow
* through the start-up devices. CMC is held at PB, the level that the CMFB
* refreshes it to.
VIN   vins  0     {vdd}
RINP  vins  inp   1k
RINN  vins  inn   1k
RCMC  pb    cmc   1k

* XOTA drives its own loads. XREF is the same OTA with both outputs held at
* VDD, so its PMOS sources carry nothing and its supply pin draws only the
* tail and cascode bias currents. The first stage does not see the outputs
* at DC, so the output-stage current of XOTA is the difference of the two
* supply pin currents. The extraction renumbers devices, so no device
* current is read by name.
VPINA vdd   vdda  0
XOTA  vdda 0 inp inn outp outn cmc pb phalf_ota
CLP   outp  0     1p
CLN   outn  0     1p

VPINB vdd   vddb  0
XREF  vddb 0 inp inn refp refn cmc pb phalf_ota
VREFP vdd   refp  0
VREFN vdd   refn  0

*------------------------------------------------------------------------------
* Pair current, from a replica of each half
*------------------------------------------------------------------------------
* Each replica copies the source, gate and drain voltages of one half of
* XOTA's pair, read by net name, so its current is that half's current. It
* lies outside the OTA and loads no node of it. Its size must follow XM1.
BTAIL rtail 0     V=v(xota.tail)
BXP   rxp   0     V=v(xota.xp)
BXN   rxn   0     V=v(xota.xn)
VREPP rtail rsp   0
VREPN rtail rsn   0
XREPP rxp   inp   rsp   rsp  sg13_lv_pmos w=192u l=1u ng=48
XREPN rxn   inn   rsn   rsn  sg13_lv_pmos w=192u l=1u ng=48

.control
op
let stage_ua = 1e6 * (i(vpina) - i(vpinb))
let first_ua = 1e6 * i(vpinb)
let pair_na = 1e9 * (abs(i(vrepp)) + abs(i(vrepn)))
let pair_vgs = v(inp) - v(xota.tail)
let first_cm = (v(xota.xp) + v(xota.xn)) / 2
let out_cm = (v(outp) + v(outn)) / 2
let in_cm = (v(inp) + v(inn)) / 2
echo "start_stage_current_ua = $&stage_ua"
echo "start_first_stage_current_ua = $&first_ua"
echo "start_pair_current_na = $&pair_na"
echo "start_pair_vgs_v = $&pair_vgs"
echo "start_first_stage_cm_v = $&first_cm"
echo "start_out_cm_v = $&out_cm"
echo "start_in_cm_v = $&in_cm"
.endc
.end
