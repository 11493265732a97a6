PHALF settle bench, integrator 1 input branch from the 1 kOhm source
*------------------------------------------------------------------------------
* settle.sp  settling of integrator 1 at the end of its phase
*------------------------------------------------------------------------------
.include spice/phalf.sp
.include spice/phalf_bias.sp
.include spice/phalf_phases.sp
.include spice/phalf_integrator1.sp
.include spice/phalf_integrator2.sp
.include spice/phalf_ota.sp
.include spice/phalf_cmfb.sp

* The error is a few tens of uV on V1, so the tolerances are tightened here.
.options reltol=1e-5 vntol=1e-7 abstol=1e-13

*------------------------------------------------------------------------------
* Two copies, one clocked normally and one whose step phase lasts 500 ns
*------------------------------------------------------------------------------
* P2 follows CLK high. The input steps from -0.3 V to +0.3 V differential in
* P1, 30 ns before the P2 that starts at 2.1 us. The slow copy's clock stops
* after 16 periods and gives that P2 a single 500 ns pulse, so its V1 step is
* the settled one.
.param tstep=2.07u tp2=2.1u

VSUP  vsup 0 PWL(0 0 1u {vdd})
RSUPF vsup vddf 0.5
RSUPS vsup vdds 0.5
IBF   vddf ibf 10u
RBF   vddf ibf 1Meg
IBS   vdds ibs 10u
RBS   vdds ibs 1Meg

VCLKF clkf0 0 PULSE(0 {vdd} 100n 0.2n 0.2n 62.3n 125n)
VCLKS clks1 0 PULSE(0 {vdd} 100n 0.2n 0.2n 62.3n 125n 16)
VHOLD clks0 clks1 PULSE(0 {vdd} {tp2} 0.2n 0.2n 499.8n 1u 1)
RCLKF clkf0 clkf 200
RCLKS clks0 clks 200

VINP inps 0 PWL(0 0.45 {tstep} 0.45 {tstep+1n} 0.75)
VINN inns 0 PWL(0 0.75 {tstep} 0.75 {tstep+1n} 0.45)
RIFP inps infp 1k
RIFN inns infn 1k
RISP inps insp 1k
RISN inns insn 1k

XF vddf 0 infp infn outfp outfn clkf ibf phalf
XS vdds 0 insp insn outsp outsn clks ibs phalf
CLFP outfp 0 1p
CLFN outfn 0 1p
CLSP outsp 0 1p
CLSN outsn 0 1p

.save v(vddf) v(xf.p2) v(xs.p2) v(xf.v1p) v(xf.v1n) v(xs.v1p) v(xs.v1n)

.control
tran 1n 2.7u uic
let v1f = v(xf.v1p) - v(xf.v1n)
let v1s = v(xs.v1p) - v(xs.v1n)
let half = v(vddf)[length(v(vddf)) - 1] / 2

* P2 edges of the step phase in each copy
meas tran trf when v(xf.p2)=$&half rise=1 td=2.08u
meas tran tff when v(xf.p2)=$&half fall=1 td=2.08u
meas tran trs when v(xs.p2)=$&half rise=1 td=2.08u
meas tran tfs when v(xs.p2)=$&half fall=1 td=2.08u

let t0f = trf - 0.5n
let t1f = tff - 1n
let t0s = trs - 0.5n
let t1s = tfs - 1n
meas tran v0f find v1f at=$&t0f
meas tran v1f_end find v1f at=$&t1f
meas tran v0s find v1s at=$&t0s
meas tran v1s_end find v1s at=$&t1s

let stepf = v1f_end - v0f
let steps = v1s_end - v0s
let error_pct = 100 * abs(stepf - steps) / abs(steps)
let v1_step_mv = 1e3 * abs(steps)
let phase_ns = 1e9 * (tff - trf)
echo "v1_step_mv = $&v1_step_mv"
echo "p2_width_ns = $&phase_ns"
echo "error_pct = $&error_pct"
.endc
.end
