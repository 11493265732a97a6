PHALF clock bench, phase gap, advance, edges and power
*------------------------------------------------------------------------------
* clock.sp  non-overlap and edges of the four clock phases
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
.param tramp=100n tclk=100n vtone=0 ftone=300k
.include bench/sources.inc

*------------------------------------------------------------------------------
* Whole circuit, the phases driving their own switches
*------------------------------------------------------------------------------
VINP inps 0 0.6
VINN inns 0 0.6
RINP inps inp 1k
RINN inns inn 1k

XDUT vdd 0 inp inn outp outn clk ibias pd phalf
CLP  outp 0 1p
CLN  outn 0 1p

*------------------------------------------------------------------------------
* Second generator for the supply power
*------------------------------------------------------------------------------
* The generator inside the whole circuit shares VDD with every other block,
* so its power is read from a copy on a supply of its own. Each output of the
* copy drives about 0.3 pF of kit transistor gates, more than the switches
* load the real one with.
.subckt clock_gate_load G VCM VSS
XMN VCM G VCM VSS sg13_lv_nmos w=150u l=0.13u ng=50
XMP VCM G VCM VCM sg13_lv_pmos w=150u l=0.13u ng=50
.ends clock_gate_load

VSUPG vsupg 0 PWL(0 0 {tramp} {vdd})
RSUPG vsupg vddg 0.5
VCLKG clkgs 0 PULSE(0 {vdd} {tclk} 0.2n 0.2n 62.3n 125n)
RCLKG clkgs clkg 200
VCMG  vcmg 0 0.6

XGEN vddg 0 clkg g1 g1b g1d g1db g2 g2b g2d g2db pd phalf_phases
XL1  g1   vcmg 0 clock_gate_load
XL2  g1b  vcmg 0 clock_gate_load
XL3  g1d  vcmg 0 clock_gate_load
XL4  g1db vcmg 0 clock_gate_load
XL5  g2   vcmg 0 clock_gate_load
XL6  g2b  vcmg 0 clock_gate_load
XL7  g2d  vcmg 0 clock_gate_load
XL8  g2db vcmg 0 clock_gate_load

.save v(vdd) v(vsupg) i(vsupg)
.save v(g1) v(g1b) v(g1d) v(g1db) v(g2) v(g2b) v(g2d) v(g2db)
.save v(xdut.p1) v(xdut.p1b) v(xdut.p1d) v(xdut.p1db)
.save v(xdut.p2) v(xdut.p2b) v(xdut.p2d) v(xdut.p2db)

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------
* Every edge time is preset to -1 and checked against its window, because a
* failed meas keeps the value it had. Windows open 1 ns before the clock edge
* of periods 2 and 3 and close 15 ns after it.
.control
set num_threads=1
tran 0.2n 480n

let failed = 0
meas tran vdd_avg avg v(vdd) from=225n to=475n
let vh = 0.5*vdd_avg
let vlo = 0.1*vdd_avg
let vhi = 0.9*vdd_avg

* Gap and advance
* The rising clock edge opens group 1 and closes group 2, the falling edge
* the reverse. A true phase opens falling and its complement rising.
set group1 = ( p1 p1b p1d p1db )
set group2 = ( p2 p2b p2d p2db )
foreach edge 225n 287.5n 350n 412.5n
  let ts = $edge - 1n
  let te = $edge + 15n
  if ($edge = 225n) | ($edge = 350n)
    set old = ( $group1 )
    set new = ( $group2 )
  else
    set old = ( $group2 )
    set new = ( $group1 )
  end

  let t_open = -1
  let t_openb = -1
  let t_opend = -1
  let t_opendb = -1
  let t_close = -1
  let t_closeb = -1
  let t_closed = -1
  let t_closedb = -1
  meas tran t_open    when v(xdut.$old[1])=$&vh fall=1 td=$&ts
  meas tran t_openb   when v(xdut.$old[2])=$&vh rise=1 td=$&ts
  meas tran t_opend   when v(xdut.$old[3])=$&vh fall=1 td=$&ts
  meas tran t_opendb  when v(xdut.$old[4])=$&vh rise=1 td=$&ts
  meas tran t_close   when v(xdut.$new[1])=$&vh rise=1 td=$&ts
  meas tran t_closeb  when v(xdut.$new[2])=$&vh fall=1 td=$&ts
  meas tran t_closed  when v(xdut.$new[3])=$&vh rise=1 td=$&ts
  meas tran t_closedb when v(xdut.$new[4])=$&vh fall=1 td=$&ts

  compose times values $&t_open $&t_openb $&t_opend $&t_opendb $&t_close $&t_closeb $&t_closed $&t_closedb
  if (vecmin(times) < ts) | (vecmax(times) > te)
    echo "error: a phase edge after $edge was not found in its window"
    let failed = 1
  else
    compose early values $&t_open $&t_openb
    compose late  values $&t_opend $&t_opendb
    compose close values $&t_close $&t_closeb $&t_closed $&t_closedb
    let advance_ns = (vecmin(late) - vecmax(early))*1e9
    let gap_ns = (vecmin(close) - vecmax(late))*1e9
    echo "clock edge at $edge: $old[1] opens, $new[1] closes"
    echo "advance_ns = $&advance_ns"
    echo "gap_ns = $&gap_ns"
  end
end

* Edge times, 10 to 90 %, in period 2
* The slowest edge of the copy, into 0.3 pF, is printed as well.
set outputs    = ( p1 p1b p1d p1db p2 p2b p2d p2db )
set copies     = ( g1 g1b g1d g1db g2 g2b g2d g2db )
set rise_names = ( p1_rise_ns p1b_rise_ns p1d_rise_ns p1db_rise_ns p2_rise_ns p2b_rise_ns p2d_rise_ns p2db_rise_ns )
set fall_names = ( p1_fall_ns p1b_fall_ns p1d_fall_ns p1db_fall_ns p2_fall_ns p2b_fall_ns p2d_fall_ns p2db_fall_ns )
let loaded_edge_max_ns = 0
let index = 1
while index <= 8
  set k = "$&index"
  let t_rise = -1
  let t_fall = -1
  let t_loaded_rise = -1
  let t_loaded_fall = -1
  meas tran t_rise trig v(xdut.$outputs[$k]) val=$&vlo rise=1 td=224n targ v(xdut.$outputs[$k]) val=$&vhi rise=1 td=224n
  meas tran t_fall trig v(xdut.$outputs[$k]) val=$&vhi fall=1 td=224n targ v(xdut.$outputs[$k]) val=$&vlo fall=1 td=224n
  meas tran t_loaded_rise trig v($copies[$k]) val=$&vlo rise=1 td=224n targ v($copies[$k]) val=$&vhi rise=1 td=224n
  meas tran t_loaded_fall trig v($copies[$k]) val=$&vhi fall=1 td=224n targ v($copies[$k]) val=$&vlo fall=1 td=224n
  compose edges values $&t_rise $&t_fall $&t_loaded_rise $&t_loaded_fall
  if (vecmin(edges) <= 0) | (vecmax(edges) > 5n)
    echo "error: an edge of $outputs[$k] was not found"
    let failed = 1
  else
    let rise_ns = t_rise*1e9
    let fall_ns = t_fall*1e9
    echo "$rise_names[$k] = $&rise_ns"
    echo "$fall_names[$k] = $&fall_ns"
    let loaded_edge_max_ns = max(loaded_edge_max_ns, max(t_loaded_rise, t_loaded_fall)*1e9)
  end
  let index = index + 1
end
if failed = 0
  echo "loaded_edge_max_ns = $&loaded_edge_max_ns"
end

* Supply power of the second generator, periods 2 and 3
let psup = -v(vsupg)*i(vsupg)
let p_avg = -1
meas tran p_avg avg psup from=225n to=475n
if p_avg <= 0
  echo "error: supply power of the generator not measured"
  let failed = 1
else
  let phases_power_uw = p_avg*1e6
  echo "phases_power_uw = $&phases_power_uw"
end

if failed > 0
  quit 1
end
.endc
.end
