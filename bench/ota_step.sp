PHALF OTA2 small-step response in its hold phase
*------------------------------------------------------------------------------
* ota_step.sp  small-step cross-check of the OTA2 hold-phase margin
*------------------------------------------------------------------------------
.include ../spice/phalf_ota.sp
.include ../spice/phalf_cmfb.sp
.include ../spice/phalf_integrator1.sp
.include ../spice/phalf_integrator2.sp
.include ../spice/phalf_bias.sp

*------------------------------------------------------------------------------
* Supply, bias current, input
*------------------------------------------------------------------------------
VSUP  VSUPPLY 0  {vdd}
RSUP  VSUPPLY VDD 0.5
IBIAS VSUPPLY IBIAS 10u
RBIAS VSUPPLY IBIAS 1meg

* Filter input held at VCMO through the 1 kOhm source
RINP  INP VCMO 1k
RINN  INN VCMO 1k

XBIAS VDD 0 IBIAS PB VCMO VCMI phalf_bias

*------------------------------------------------------------------------------
* Static phases
*------------------------------------------------------------------------------
* Phase 2 high, OTA2 holding at a feedback factor near 1
VPH1   Q1    0     0
VPH1B  Q1B   0     {vdd}
VPH1D  Q1D   0     0
VPH1DB Q1DB  0     {vdd}
VPH2   Q2    0     {vdd}
VPH2B  Q2B   0     0
VPH2D  Q2D   0     {vdd}
VPH2DB Q2DB  0     0
RPH1   Q1    P1    200
RPH1B  Q1B   P1B   200
RPH1D  Q1D   P1D   200
RPH1DB Q1DB  P1DB  200
RPH2   Q2    P2    200
RPH2B  Q2B   P2B   200
RPH2D  Q2D   P2D   200
RPH2DB Q2DB  P2DB  200

*------------------------------------------------------------------------------
* Integrator 1 with OTA1 and CMFB1
*------------------------------------------------------------------------------
* The summing node SP drives the OTA's INN. OTA1's outputs D1P/D1N reach
* their load V1P/V1N through the probes.
XOTA1 VDD 0 S1N S1P D1P D1N CMC1 PB phalf_ota
XINT1 VDD 0 INP INN OUTP OUTN S1P S1N V1P V1N VCMO VCMI
+ P1 P1B P1D P1DB P2 P2B P2D P2DB phalf_integrator1
XCM1  VDD 0 V1P V1N CMC1 VCMO PB P1 P1B P2 P2B phalf_cmfb

VT1P  D1P V1P dc 0 ac 0
VT1N  D1N V1N dc 0 ac 0
IT1P  0   V1P dc 0 ac 0
IT1N  0   V1N dc 0 ac 0

*------------------------------------------------------------------------------
* Integrator 2 with OTA2, CMFB2 and the output load
*------------------------------------------------------------------------------
XOTA2 VDD 0 S2N S2P D2P D2N CMC2 PB phalf_ota
XINT2 VDD 0 INP INN V1P V1N S2P S2N OUTP OUTN VCMO VCMI
+ P1 P1B P1D P1DB P2 P2B P2D P2DB phalf_integrator2
XCM2  VDD 0 OUTP OUTN CMC2 VCMO PB P2 P2B P1 P1B phalf_cmfb
CLP   OUTP 0 1p
CLN   OUTN 0 1p

VT2P  D2P OUTP 0
VT2N  D2N OUTN 0

* 10 fC per side into the summing nodes (20 uA for 0.5 ns). C_B takes the
* charge through the closed loop, so the outputs step by about 3.3 mV. Part of
* the charge passes straight through C_B before the loop acts, as in a real
* transfer, so the second-order margin read from the overshoot is only a
* coarse check on the return ratio of the loop bench.
IQ2P  0   S2P PULSE(0 20u 100n 0.1n 0.1n 0.4n 2u)
IQ2N  S2N 0   PULSE(0 20u 100n 0.1n 0.1n 0.4n 2u)

*------------------------------------------------------------------------------
* DC paths of floating nodes, bench only
*------------------------------------------------------------------------------
* 10 MOhm on the summing nodes, because the input pair's gate leakage (a few
* nA) would lift them through anything larger. 100 MOhm elsewhere, as 1 TOhm
* would compete with the 1e-12 S gmin that ngspice puts across every junction.
* Each is many times the capacitive impedance of its node at the crossings.
RD1P  S1P VCMI 10meg
RD1N  S1N VCMI 10meg
RD2P  S2P VCMI 10meg
RD2N  S2N VCMI 10meg

* 1 GOhm across C_A and C_B holds the differential output near zero at DC,
* so that the operating point cannot settle with one output railed.
RDF1P V1P  S1P 1g
RDF1N V1N  S1N 1g
RDF2P OUTP S2P 1g
RDF2N OUTN S2N 1g

RDA1P XINT1.A1P VCMO 100meg
RDA1N XINT1.A1N VCMO 100meg

* The sensing capacitors hold the output common mode against CMC. In a static
* phase that charge is undefined, so each is shunted here, which closes the
* common-mode loop at DC with CMC at the output common mode. The sampled loop
* would put the output at VCMO instead, which differs from this point by the
* difference between VCMO and PB, printed as out_cm_v against cmc_v.
RDC1P V1P  CMC1 100meg
RDC1N V1N  CMC1 100meg
RDC2P OUTP CMC2 100meg
RDC2N OUTN CMC2 100meg

.control
set num_threads=1
tran 0.05n 600n

* overshoot of the differential output
let vdm = v(d2n) - v(d2p)
let start = -1
let final = -1
let peak = -1
meas tran start find vdm at=99n
meas tran final avg vdm from=550n to=600n
meas tran peak max vdm from=101n to=550n
let step = final - start
let step_mv = 1000*step
let overshoot = 100*(peak - final)/step

* damping and the margin of the equivalent second-order loop
* Below 0.01 % the overshoot is lost in the tolerances, and only the bound of
* critical damping (76.3 degrees) is printed.
let lnos = ln(max(overshoot, 1e-2)/100)
let zeta = -lnos/sqrt(pi^2 + lnos^2)
let margin = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
if step > 1e-4 & peak > 0
  echo ota2_p2_step_mv = $&step_mv
  echo ota2_p2_overshoot_pct = $&overshoot
  if overshoot > 1e-2
    echo ota2_p2_step_equivalent_pm_deg = $&margin
  else
    echo ota2_p2_step_equivalent_pm_min_deg = 76.3
  end
else
  echo ota2_p2_step_mv = failed
  echo ota2_p2_step_equivalent_pm_deg = failed
end
.endc

.end
