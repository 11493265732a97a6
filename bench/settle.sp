PHALF settle bench, both integrators in the whole filter after an input step
*------------------------------------------------------------------------------
* settle.sp  settling of both integrators at the end of their phases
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
* Timing
*------------------------------------------------------------------------------
* P2 follows CLK high and P1 follows CLK low. The input steps 30 ns before the
* P2 at tp2, 3 us after the supply ramp, where integrator 1 is read (V1 steps
* by about 68 mV). Integrator 2 is read in the seventh P1 after the step
* (nread = 6), where its step is largest (about 44 mV) and V1 has swung to
* about +0.1 V, so K5 takes a large charge from OTA1. The first P1 after the
* step moves the output by only 11 mV, and the slow copy enters it from its
* long P2, after which integrator 2's output has recovered from K4's sampling
* further than the fast copy's.
*
* The slow copy's long phases last whole half periods, so its later edges
* fall on the fast copy's clock grid and share its time points. The fast
* clock stops after the read P1, which leaves the slow copy's long P1 without
* edges.
.param tramp   = 100n
.param tclk    = 100n
.param nstep   = 24
.param nread   = 6
.param tlong   = 500n
.param tp2     = {tclk + nstep*125n}
.param tstep   = {tp2 - 30n}
.param tp1fast = {tp2 + nread*125n + 62.5n}
.param tp1slow = {tp2 + tlong + nread*125n}
.param tstop   = {tp1slow + tlong + 20n}
.csparam tp2     = {tp2}
.csparam tp1fast = {tp1fast}
.csparam tp1slow = {tp1slow}
.csparam tlong   = {tlong}
.csparam tstop   = {tstop}

*------------------------------------------------------------------------------
* Supply, bias currents and clocks
*------------------------------------------------------------------------------
VSUP  vsup 0 PWL(0 0 {tramp} {vdd})
RSUPF vsup vddf 0.5
RSUPS vsup vdds 0.5
IBF   vddf ibf 10u
RBF   vddf ibf 1Meg
IBS   vdds ibs 10u
RBS   vdds ibs 1Meg

VCLKF clkf0 0 PULSE(0 {vdd} {tclk} 0.2n 0.2n 62.3n 125n {nstep + nread + 2})
RCLKF clkf0 clkf 200

* Slow clock, four sources in series: the periods before the step, the long
* P2, the periods up to the read P1, and the edge that closes the long P1
VCLKS1 clks1 0     PULSE(0 {vdd} {tclk} 0.2n 0.2n 62.3n 125n {nstep})
VCLKS2 clks2 clks1 PULSE(0 {vdd} {tp2} 0.2n 0.2n {tlong - 0.2n} 1u 1)
VCLKS3 clks3 clks2 PULSE(0 {vdd} {tp2 + tlong + 62.5n} 0.2n 0.2n 62.3n 125n {nread})
VCLKS4 clks0 clks3 PULSE(0 {vdd} {tp1slow + tlong} 0.2n 0.2n 62.3n 1u 1)
RCLKS  clks0 clks 200

VPD  pd0 0 0
RPDF pd0 pdf 200
RPDS pd0 pds 200

*------------------------------------------------------------------------------
* Input step, -0.3 to +0.3 V differential around 0.6 V
*------------------------------------------------------------------------------
VINP inps 0 PWL(0 0 {tramp} 0.45 {tstep} 0.45 {tstep + 1n} 0.75)
VINN inns 0 PWL(0 0 {tramp} 0.75 {tstep} 0.75 {tstep + 1n} 0.45)
RIFP inps infp 1k
RIFN inns infn 1k
RISP inps insp 1k
RISN inns insn 1k

*------------------------------------------------------------------------------
* Two copies of the filter
*------------------------------------------------------------------------------
XFAST vddf 0 infp infn outfp outfn clkf ibf pdf phalf
XSLOW vdds 0 insp insn outsp outsn clks ibs pds phalf
CLFP  outfp 0 1p
CLFN  outfn 0 1p
CLSP  outsp 0 1p
CLSN  outsn 0 1p

.save v(vddf) v(vdds)
.save v(xfast.p1) v(xfast.p2) v(xslow.p1) v(xslow.p2)
.save v(xfast.v1p) v(xfast.v1n) v(xslow.v1p) v(xslow.v1n)
.save v(outfp) v(outfn) v(outsp) v(outsn)
.save v(xslow.s1p) v(xslow.s1n) v(xslow.s2p) v(xslow.s2n)

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------
* Each step is read between two quiet points, 1 ns before the phase ahead of
* the read phase closes and 1 ns before the read phase closes. Just before
* the read phase opens, the output still rings from the switches that the
* phase ahead opened, and the copies, clocked at different times, would be
* sampled at different points of that ringing.
*
* The slow copy's output drifts in a long phase, with its output common mode,
* by a few microvolts per 100 ns. Its step is therefore also read back along
* that drift to the time at which the fast copy is read, from a second
* sample 250 ns before the end of the long phase.
* Time steps stay at 1 ns or less. At 4 ns integrator 2's error read four
* times its value at 1 ns, and at 0.5 ns it read 10 % lower than at 1 ns.
.control
tran 1n $&tstop 0 1n uic

let failed = 0
let half = v(vddf)[length(v(vddf)) - 1] / 2
let v1f = v(xfast.v1p) - v(xfast.v1n)
let v1s = v(xslow.v1p) - v(xslow.v1n)
let outf = v(outfp) - v(outfn)
let outs = v(outsp) - v(outsn)
let v1s_cm = (v(xslow.v1p) + v(xslow.v1n)) / 2 - v(vdds) / 2
let outs_cm = (v(outsp) + v(outsn)) / 2 - v(vdds) / 2
let sum1_cm = (v(xslow.s1p) + v(xslow.s1n)) / 2
let sum2_cm = (v(xslow.s2p) + v(xslow.s2n)) / 2

* Phase edges, each preset and checked against its clock edge
let p2_from = tp2 - 5n
let p1f_from = tp1fast - 5n
let p1s_from = tp1slow - 5n
let t_p1_close = -1
let t_p2f_open = -1
let t_p2f_close = -1
let t_p2s_open = -1
let t_p2s_close = -1
let t_p2f_before = -1
let t_p1f_open = -1
let t_p1f_close = -1
let t_p2s_before = -1
let t_p1s_open = -1
let t_p1s_close = -1
meas tran t_p1_close   when v(xfast.p1)=$&half fall=1 td=$&p2_from
meas tran t_p2f_open   when v(xfast.p2)=$&half rise=1 td=$&p2_from
meas tran t_p2f_close  when v(xfast.p2)=$&half fall=1 td=$&p2_from
meas tran t_p2s_open   when v(xslow.p2)=$&half rise=1 td=$&p2_from
meas tran t_p2s_close  when v(xslow.p2)=$&half fall=1 td=$&p2_from
meas tran t_p2f_before when v(xfast.p2)=$&half fall=1 td=$&p1f_from
meas tran t_p1f_open   when v(xfast.p1)=$&half rise=1 td=$&p1f_from
meas tran t_p1f_close  when v(xfast.p1)=$&half fall=1 td=$&p1f_from
meas tran t_p2s_before when v(xslow.p2)=$&half fall=1 td=$&p1s_from
meas tran t_p1s_open   when v(xslow.p1)=$&half rise=1 td=$&p1s_from
meas tran t_p1s_close  when v(xslow.p1)=$&half fall=1 td=$&p1s_from

let tend_p2s = tp2 + tlong
let tend_p1f = tp1fast + 62.5n
let tend_p1s = tp1slow + tlong
compose edges  values $&t_p1_close $&t_p2f_open $&t_p2f_close $&t_p2s_open $&t_p2s_close $&t_p2f_before $&t_p1f_open $&t_p1f_close $&t_p2s_before $&t_p1s_open $&t_p1s_close
compose clocks values $&tp2 $&tp2 $&tp2 $&tp2 $&tend_p2s $&tp1fast $&tp1fast $&tend_p1f $&tp1slow $&tp1slow $&tend_p1s
compose closes values 0 0 62.5n 0 0 0 0 0 0 0 0
if (vecmin(edges - clocks - closes) < 0) | (vecmax(edges - clocks - closes) > 20n)
  echo "error: a phase edge was not found within 20 ns of its clock edge"
  let failed = 1
end

* Outputs at the read points
if failed = 0
  let t_v1_begin = t_p1_close - 1n
  let t_v1f_end = t_p2f_close - 1n
  let t_v1s_end = t_p2s_close - 1n
  let t_v1s_mid = t_v1s_end - 250n
  let t_outf_begin = t_p2f_before - 1n
  let t_outf_end = t_p1f_close - 1n
  let t_outs_begin = t_p2s_before - 1n
  let t_outs_end = t_p1s_close - 1n
  let t_outs_mid = t_outs_end - 250n
  let t_sum = tp2 - 35n

  let v1f_begin = 1e3
  let v1f_end = 1e3
  let v1s_begin = 1e3
  let v1s_end = 1e3
  let v1s_mid = 1e3
  let outf_begin = 1e3
  let outf_end = 1e3
  let outs_begin = 1e3
  let outs_end = 1e3
  let outs_mid = 1e3
  let v1_hold_cm = 1e3
  let out_hold_cm = 1e3
  let sum1_at_step = 1e3
  let sum2_at_step = 1e3
  meas tran v1f_begin    find v1f     at=$&t_v1_begin
  meas tran v1f_end      find v1f     at=$&t_v1f_end
  meas tran v1s_begin    find v1s     at=$&t_v1_begin
  meas tran v1s_end      find v1s     at=$&t_v1s_end
  meas tran v1s_mid      find v1s     at=$&t_v1s_mid
  meas tran outf_begin   find outf    at=$&t_outf_begin
  meas tran outf_end     find outf    at=$&t_outf_end
  meas tran outs_begin   find outs    at=$&t_outs_begin
  meas tran outs_end     find outs    at=$&t_outs_end
  meas tran outs_mid     find outs    at=$&t_outs_mid
  meas tran v1_hold_cm   find v1s_cm  at=$&t_v1s_end
  meas tran out_hold_cm  find outs_cm at=$&t_outs_end
  meas tran sum1_at_step find sum1_cm at=$&t_sum
  meas tran sum2_at_step find sum2_cm at=$&t_sum

  compose found values $&v1f_begin $&v1f_end $&v1s_begin $&v1s_end $&v1s_mid $&outf_begin $&outf_end $&outs_begin $&outs_end $&outs_mid $&v1_hold_cm $&out_hold_cm $&sum1_at_step $&sum2_at_step
  if vecmax(abs(found)) > 10
    echo "error: an output was not found at its read point"
    let failed = 1
  end
end

* Errors and figures
if failed = 0
  let v1_step_fast = v1f_end - v1f_begin
  let v1_step_slow = v1s_end - v1s_begin
  let out_step_fast = outf_end - outf_begin
  let out_step_slow = outs_end - outs_begin

  let v1_drift = (v1s_end - v1s_mid) / 250n * (t_v1s_end - t_p2s_open - t_v1f_end + t_p2f_open)
  let out_drift = (outs_end - outs_mid) / 250n * (t_outs_end - t_p1s_open - t_outf_end + t_p1f_open)
  let v1_step_ref = v1_step_slow - v1_drift
  let out_step_ref = out_step_slow - out_drift

  let error_int1_end_pct = 100 * abs(v1_step_fast - v1_step_slow) / abs(v1_step_slow)
  let error_int2_end_pct = 100 * abs(out_step_fast - out_step_slow) / abs(out_step_slow)
  let error_int1_pct = 100 * abs(v1_step_fast - v1_step_ref) / abs(v1_step_ref)
  let error_int2_pct = 100 * abs(out_step_fast - out_step_ref) / abs(out_step_ref)
  let v1_step_mv = 1e3 * abs(v1_step_ref)
  let out_step_mv = 1e3 * abs(out_step_ref)
  let v1_drift_uv = 1e6 * v1_drift
  let out_drift_uv = 1e6 * out_drift
  let p2_width_ns = 1e9 * (t_p2f_close - t_p2f_open)
  let p1_width_ns = 1e9 * (t_p1f_close - t_p1f_open)
  let hold_cm_v1_mv = 1e3 * abs(v1_hold_cm)
  let hold_cm_out_mv = 1e3 * abs(out_hold_cm)

  echo "v1_step_mv = $&v1_step_mv"
  echo "out_step_mv = $&out_step_mv"
  echo "p2_width_ns = $&p2_width_ns"
  echo "p1_width_ns = $&p1_width_ns"
  echo "sum1_cm_v = $&sum1_at_step"
  echo "sum2_cm_v = $&sum2_at_step"
  echo "v1_drift_uv = $&v1_drift_uv"
  echo "out_drift_uv = $&out_drift_uv"
  echo "error_int1_end_pct = $&error_int1_end_pct"
  echo "error_int2_end_pct = $&error_int2_end_pct"
  echo "error_int1_pct = $&error_int1_pct"
  echo "error_int2_pct = $&error_int2_pct"
  echo "error_pct = $&error_int1_pct"
  echo "error_pct = $&error_int2_pct"
  echo "hold_cm_v1_mv = $&hold_cm_v1_mv"
  echo "hold_cm_out_mv = $&hold_cm_out_mv"
  echo "hold_cm_error_mv = $&hold_cm_v1_mv"
  echo "hold_cm_error_mv = $&hold_cm_out_mv"
end

if failed > 0
  quit 1
end
.endc
.end
