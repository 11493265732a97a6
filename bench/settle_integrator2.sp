PHALF settle bench, integrator 2 input branch from integrator 1's output
*------------------------------------------------------------------------------
* settle_integrator2.sp  settling of integrator 2 at the end of its phase
*------------------------------------------------------------------------------
.include spice/phalf_bias.sp
.include spice/phalf_phases.sp
.include spice/phalf_integrator1.sp
.include spice/phalf_integrator2.sp
.include spice/phalf_ota.sp
.include spice/phalf_cmfb.sp

*------------------------------------------------------------------------------
* Integrator 2 with its OTA, CMFB, phases and bias
*------------------------------------------------------------------------------
* Integrator 1 is its next stage through K4, which samples the output in P2
* and resets to VCMO in P1, integrator 2's transfer phase. Integrator 1's
* summing nodes go to VCMI and its outputs to VCMO, which keeps OTA1 and
* CMFB1 out of the bench.
.subckt settle_integrator2 VDD VSS INP INN V1P V1N CLK IBIAS PD OUTP OUTN
XBIAS   VDD VSS IBIAS PB VCMO VCMI PD phalf_bias
XPHASES VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB PD phalf_phases
XINT2   VDD VSS INP INN V1P V1N S2P S2N OUTP OUTN VCMO VCMI
+       P1 P1B P1D P1DB P2 P2B P2D P2DB phalf_integrator2
XOTA2   VDD VSS S2N S2P OUTP OUTN CMC2 PB phalf_ota
XCMFB2  VDD VSS OUTP OUTN CMC2 VCMO PB P2 P2B P1 P1B PD phalf_cmfb

* Next stage
XINT1   VDD VSS INP INN OUTP OUTN VCMI VCMI VCMO VCMO VCMO VCMI
+       P1 P1B P1D P1DB P2 P2B P2D P2DB phalf_integrator1
.ends settle_integrator2

*------------------------------------------------------------------------------
* Two copies, one clocked normally and one whose step phase lasts 500 ns
*------------------------------------------------------------------------------
* P1 follows CLK low. V1 is held at -0.3 V differential from the supply ramp,
* so that K6 settles the output near full scale, and steps to +0.3 V in P2,
* 30 ns before the P1 that starts at 4.16 us. That P1 moves the output by
* about 150 mV, the largest step of a full-scale signal. V1 comes through
* 200 Ohm, near OTA1's closed-loop output resistance, as the fed-back output
* does in integrator 1's settle bench. K2 is unswitched, so the input stays
* at its common mode behind 1 kOhm. The slow copy's clock stops low after 33
* periods and is raised again 500 ns later, so its step phase is a single
* 500 ns P1 and its output step is the settled one.
.param tstep=4.13u tp1=4.1627u

VSUP  vsup 0 PWL(0 0 1u {vdd})
RSUPF vsup vddf 0.5
RSUPS vsup vdds 0.5
IBF   vddf ibf 10u
RBF   vddf ibf 1Meg
IBS   vdds ibs 10u
RBS   vdds ibs 1Meg

VCLKF clkf0 0 PULSE(0 {vdd} 100n 0.2n 0.2n 62.3n 125n)
VCLKS clks1 0 PULSE(0 {vdd} 100n 0.2n 0.2n 62.3n 125n 33)
VHOLD clks0 clks1 PULSE(0 {vdd} {tp1+500n} 0.2n 0.2n 62.3n 1u 1)
RCLKF clkf0 clkf 200
RCLKS clks0 clks 200
VPD   pds   0 0
RPD   pds   pd 200

VIN  ins 0 PWL(0 0 1u 0.6)
RIFP ins infp 1k
RIFN ins infn 1k
RISP ins insp 1k
RISN ins insn 1k

VV1P v1ps 0 PWL(0 0 1u {vdd/2-0.15} {tstep} {vdd/2-0.15} {tstep+1n} {vdd/2+0.15})
VV1N v1ns 0 PWL(0 0 1u {vdd/2+0.15} {tstep} {vdd/2+0.15} {tstep+1n} {vdd/2-0.15})
RVFP v1ps v1fp 200
RVFN v1ns v1fn 200
RVSP v1ps v1sp 200
RVSN v1ns v1sn 200

XF vddf 0 infp infn v1fp v1fn clkf ibf pd outfp outfn settle_integrator2
XS vdds 0 insp insn v1sp v1sn clks ibs pd outsp outsn settle_integrator2
CLFP outfp 0 1p
CLFN outfn 0 1p
CLSP outsp 0 1p
CLSN outsn 0 1p

.save v(vddf) v(vdds) v(xf.p1) v(xs.p1) v(outfp) v(outfn) v(outsp) v(outsn)

.control
tran 1n 4.75u uic
let outf = v(outfp) - v(outfn)
let outs = v(outsp) - v(outsn)
let half = v(vddf)[length(v(vddf)) - 1] / 2

* P1 edges of the step phase in each copy
meas tran trf when v(xf.p1)=$&half rise=1 td=4.14u
meas tran tff when v(xf.p1)=$&half fall=1 td=4.14u
meas tran trs when v(xs.p1)=$&half rise=1 td=4.14u
meas tran tfs when v(xs.p1)=$&half fall=1 td=4.14u

let t0f = trf - 0.5n
let t1f = tff - 1n
let t0s = trs - 0.5n
let t1s = tfs - 1n
meas tran v0f find outf at=$&t0f
meas tran outf_end find outf at=$&t1f
meas tran v0s find outs at=$&t0s
meas tran outs_end find outs at=$&t1s

* output common mode of the slow copy at the end of its long phase
let cms = (v(outsp) + v(outsn)) / 2 - v(vdds) / 2
meas tran cm_end find cms at=$&t1s

let stepf = outf_end - v0f
let steps = outs_end - v0s
let error_pct = 100 * abs(stepf - steps) / abs(steps)
let out_step_mv = 1e3 * abs(steps)
let phase_ns = 1e9 * (tff - trf)
let hold_cm_mv = 1e3 * abs(cm_end)
echo "out_step_mv = $&out_step_mv"
echo "p1_width_ns = $&phase_ns"
echo "error_pct = $&error_pct"
echo "hold_cm_error_mv = $&hold_cm_mv"
.endc
.end
