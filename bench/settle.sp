PHALF settle bench, integrator 1 input branch from the 1 kOhm source
*------------------------------------------------------------------------------
* settle.sp  settling of integrator 1 at the end of its phase
*------------------------------------------------------------------------------
.include spice/phalf_bias.sp
.include spice/phalf_phases.sp
.include spice/phalf_integrator1.sp
.include spice/phalf_integrator2.sp
.include spice/phalf_ota.sp
.include spice/phalf_cmfb.sp

*------------------------------------------------------------------------------
* Integrator 1 with its OTA, CMFB, phases and bias
*------------------------------------------------------------------------------
* Integrator 2 is its next stage: its K5 samples V1 in P1 and resets to VCMO
* in P2, so in integrator 1's transfer phase it takes nothing from V1. Its
* summing nodes go to VCMI, near which OTA2 holds them, and its outputs to
* VCMO, which keeps OTA2 and CMFB2 out of the bench.
.subckt settle_integrator1 VDD VSS INP INN FBP FBN CLK IBIAS PD V1P V1N
XBIAS   VDD VSS IBIAS PB VCMO VCMI PD phalf_bias
XPHASES VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB PD phalf_phases
XINT1   VDD VSS INP INN FBP FBN S1P S1N V1P V1N VCMO VCMI
+       P1 P1B P1D P1DB P2 P2B P2D P2DB phalf_integrator1
XOTA1   VDD VSS S1N S1P V1P V1N CMC1 PB phalf_ota
XCMFB1  VDD VSS V1P V1N CMC1 VCMO PB P1 P1B P2 P2B PD phalf_cmfb

* Next stage
XINT2   VDD VSS INP INN V1P V1N VCMI VCMI VCMO VCMO VCMO VCMI
+       P1 P1B P1D P1DB P2 P2B P2D P2DB phalf_integrator2
.ends settle_integrator1

*------------------------------------------------------------------------------
* Two copies, one clocked normally and one whose step phase lasts 500 ns
*------------------------------------------------------------------------------
* P2 follows CLK high. The input steps from 0 to +0.3 V differential and the
* fed-back output from 0 to -0.3 V in P1, 30 ns before the P2 that starts at
* 4.1 us, so K1 and K4 both move V1 by full scale. Both are held at zero
* before, because integrator 1 has no DC feedback in this bench. The
* fed-back output comes through 200 Ohm, near OTA2's closed-loop output
* resistance. The slow copy's clock stops after 32 periods and gives that P2
* a single 500 ns pulse, so its V1 step is the settled one.
* The step waits 3 us after the supply ramp. At 2.1 us, at ss with fast
* passives, 1.14 V and -40 C, the summing nodes were still near 0.46 V, and
* the output common mode ran away in the 500 ns phase.
.param tstep=4.07u tp2=4.1u

VSUP  vsup 0 PWL(0 0 1u {vdd})
RSUPF vsup vddf 0.5
RSUPS vsup vdds 0.5
IBF   vddf ibf 10u
RBF   vddf ibf 1Meg
IBS   vdds ibs 10u
RBS   vdds ibs 1Meg

VCLKF clkf0 0 PULSE(0 {vdd} 100n 0.2n 0.2n 62.3n 125n)
VCLKS clks1 0 PULSE(0 {vdd} 100n 0.2n 0.2n 62.3n 125n 32)
VHOLD clks0 clks1 PULSE(0 {vdd} {tp2} 0.2n 0.2n 499.8n 1u 1)
RCLKF clkf0 clkf 200
RCLKS clks0 clks 200
VPD   pds   0 0
RPD   pds   pd 200

VINP inps 0 PWL(0 0.6 {tstep} 0.6 {tstep+1n} 0.75)
VINN inns 0 PWL(0 0.6 {tstep} 0.6 {tstep+1n} 0.45)
RIFP inps infp 1k
RIFN inns infn 1k
RISP inps insp 1k
RISN inns insn 1k

VFBP fbps 0 PWL(0 0 1u {vdd/2} {tstep} {vdd/2} {tstep+1n} {vdd/2-0.15})
VFBN fbns 0 PWL(0 0 1u {vdd/2} {tstep} {vdd/2} {tstep+1n} {vdd/2+0.15})
RFFP fbps fbfp 200
RFFN fbns fbfn 200
RFSP fbps fbsp 200
RFSN fbns fbsn 200

XF vddf 0 infp infn fbfp fbfn clkf ibf pd v1fp v1fn settle_integrator1
XS vdds 0 insp insn fbsp fbsn clks ibs pd v1sp v1sn settle_integrator1

.save v(vddf) v(vdds) v(xf.p2) v(xs.p2) v(v1fp) v(v1fn) v(v1sp) v(v1sn)

.control
tran 1n 4.7u uic
let v1f = v(v1fp) - v(v1fn)
let v1s = v(v1sp) - v(v1sn)
let half = v(vddf)[length(v(vddf)) - 1] / 2

* P2 edges of the step phase in each copy
meas tran trf when v(xf.p2)=$&half rise=1 td=4.08u
meas tran tff when v(xf.p2)=$&half fall=1 td=4.08u
meas tran trs when v(xs.p2)=$&half rise=1 td=4.08u
meas tran tfs when v(xs.p2)=$&half fall=1 td=4.08u

let t0f = trf - 0.5n
let t1f = tff - 1n
let t0s = trs - 0.5n
let t1s = tfs - 1n
meas tran v0f find v1f at=$&t0f
meas tran v1f_end find v1f at=$&t1f
meas tran v0s find v1s at=$&t0s
meas tran v1s_end find v1s at=$&t1s

* output common mode of the slow copy at the end of its long phase
let cms = (v(v1sp) + v(v1sn)) / 2 - v(vdds) / 2
meas tran cm_end find cms at=$&t1s

let stepf = v1f_end - v0f
let steps = v1s_end - v0s
let error_pct = 100 * abs(stepf - steps) / abs(steps)
let v1_step_mv = 1e3 * abs(steps)
let phase_ns = 1e9 * (tff - trf)
let hold_cm_mv = 1e3 * abs(cm_end)
echo "v1_step_mv = $&v1_step_mv"
echo "p2_width_ns = $&phase_ns"
echo "error_pct = $&error_pct"
echo "hold_cm_error_mv = $&hold_cm_mv"
.endc
.end
