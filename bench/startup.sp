PHALF startup bench, common modes 10 us after the supply ramp
*------------------------------------------------------------------------------
* startup.sp  start-up of both OTAs from two supply and clock cases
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
* Two copies, each with its own supply, bias current and clock
*------------------------------------------------------------------------------
* a: 0.1 us ramp, clock from the start
* b: 2 us ramp, clock starting 2 us after the ramp
* The state in which the PMOS pairs are cut off is held by the ota_start bench.
.param tra=0.1u trb=2u tcb=4u

VSA  vdda0 0 PWL(0 0 {tra} {vdd})
VSB  vddb0 0 PWL(0 0 {trb} {vdd})
RSA  vdda0 vdd_a 0.5
RSB  vddb0 vdd_b 0.5

IBA  vdd_a iba 10u
IBB  vdd_b ibb 10u
RBA  vdd_a iba 1Meg
RBB  vdd_b ibb 1Meg

VCA  clka0 0 PULSE(0 {vdd} 0     0.2n 0.2n 62.3n 125n)
VCB  clkb0 0 PULSE(0 {vdd} {tcb} 0.2n 0.2n 62.3n 125n)
RCA  clka0 clka 200
RCB  clkb0 clkb 200
VPD  pds   0    0
RPDA pds   pda  200
RPDB pds   pdb  200

*------------------------------------------------------------------------------
* Inputs at 0.6 V through 1 kOhm, outputs loaded with 1 pF
*------------------------------------------------------------------------------
VIN  vin 0 0.6
RIAP vin inap 1k
RIAN vin inan 1k
RIBP vin inbp 1k
RIBN vin inbn 1k

XA vdd_a 0 inap inan outp_a outn_a clka iba pda phalf
XB vdd_b 0 inbp inbn outp_b outn_b clkb ibb pdb phalf

CLAP outp_a 0 1p
CLAN outn_a 0 1p
CLBP outp_b 0 1p
CLBN outn_b 0 1p

.save v(vdd_a) v(outp_a) v(outn_a) v(vdd_b) v(outp_b) v(outn_b)
+ v(xa.v1p) v(xa.v1n) v(xa.s1p) v(xa.s1n) v(xa.s2p) v(xa.s2n)
+ v(xb.v1p) v(xb.v1n) v(xb.s1p) v(xb.s1n) v(xb.s2p) v(xb.s2n)

.control
set noaskquit
tran 2n 12u uic

* each copy is read over the clock period that ends 10 us after its ramp
compose tends values 10.1u 12u
let k = 0
foreach case a b
  let tend = tends[k]
  let k = k + 1
  let tbeg = tend - 125n
  let vcmo = v(vdd_$case) / 2
  let cm1 = (v(x{$case}.v1p) + v(x{$case}.v1n)) / 2 - vcmo
  let cm2 = (v(outp_$case) + v(outn_$case)) / 2 - vcmo
  let s1 = (v(x{$case}.s1p) + v(x{$case}.s1n)) / 2
  let s2 = (v(x{$case}.s2p) + v(x{$case}.s2n)) / 2
  meas tran e1 avg cm1 from=$&tbeg to=$&tend
  meas tran e2 avg cm2 from=$&tbeg to=$&tend
  meas tran m1 avg s1 from=$&tbeg to=$&tend
  meas tran m2 avg s2 from=$&tbeg to=$&tend
  let err1 = abs(e1) * 1e3
  let err2 = abs(e2) * 1e3
  echo "cm_error_mv = $&err1"
  echo "cm_error_mv = $&err2"
  echo "sum_cm_v = $&m1"
  echo "sum_cm_v = $&m2"
  unlet e1 e2 m1 m2
end
.endc
.end
