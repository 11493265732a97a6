PHALF OTA2 small-step response in its hold phase
*------------------------------------------------------------------------------
* ota_step.sp  small-step cross-check of the OTA2 hold-phase margin
*------------------------------------------------------------------------------
.include spice/phalf_ota.sp
.include spice/phalf_cmfb.sp
.include spice/phalf_integrator1.sp
.include spice/phalf_integrator2.sp
.include spice/phalf_bias.sp
.include spice/phalf_wires.sp

*------------------------------------------------------------------------------
* Both integrators, phase 2 high
*------------------------------------------------------------------------------
* OTA2 holds at a feedback factor near 1. The probes of the loop bench stay
* at zero here.
.param ph1=0 ph2={vdd}
.include bench/loop_network.inc

* 10 fC per side into the summing nodes (20 uA for 0.5 ns). C_B takes the
* charge through the closed loop, so the outputs step by about 3.3 mV. Part of
* the charge passes straight through C_B before the loop acts, as in a real
* transfer, so the second-order margin read from the overshoot is only a
* coarse check on the return ratio of the loop bench.
IQ2P  0   S2P PULSE(0 20u 100n 0.1n 0.1n 0.4n 2u)
IQ2N  S2N 0   PULSE(0 20u 100n 0.1n 0.1n 0.4n 2u)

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
