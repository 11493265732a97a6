PHALF loop bench, OTA and CMFB return ratios in both phases
*------------------------------------------------------------------------------
* loop.sp  OTA and CMFB loop margins, Tian method
*------------------------------------------------------------------------------
.include spice/phalf_ota.sp
.include spice/phalf_cmfb.sp
.include spice/phalf_integrator1.sp
.include spice/phalf_integrator2.sp
.include spice/phalf_bias.sp
.include spice/phalf_wires.sp

*------------------------------------------------------------------------------
* Both integrators, phase 1 high at the start
*------------------------------------------------------------------------------
* The control section changes the phase levels.
.param ph1={vdd} ph2=0
.include bench/loop_network.inc

.control
set num_threads=1
let fail = 0

op
let vsup = v(vsupply)
set supply = $&vsup

* phase 1 high, then phase 2 high
foreach phase 1 2
  if $phase = 1
    alter vph1 dc = $supply
    alter vph1d dc = $supply
    alter vph1b dc = 0
    alter vph1db dc = 0
    alter vph2 dc = 0
    alter vph2d dc = 0
    alter vph2b dc = $supply
    alter vph2db dc = $supply
  else
    alter vph1 dc = 0
    alter vph1d dc = 0
    alter vph1b dc = $supply
    alter vph1db dc = $supply
    alter vph2 dc = $supply
    alter vph2d dc = $supply
    alter vph2b dc = 0
    alter vph2db dc = 0
  end

  * operating point
  op
  let in1 = (v(s1p) + v(s1n))/2
  let out1 = (v(v1p) + v(v1n))/2
  let cmc1 = v(cmc1)
  let in2 = (v(s2p) + v(s2n))/2
  let out2 = (v(outp) + v(outn))/2
  let cmc2 = v(cmc2)
  let dm1 = v(v1p) - v(v1n)
  let dm2 = v(outp) - v(outn)
  echo ota1_p{$phase}_in_cm_v = $&in1
  echo ota1_p{$phase}_out_cm_v = $&out1
  echo ota1_p{$phase}_cmc_v = $&cmc1
  echo ota2_p{$phase}_in_cm_v = $&in2
  echo ota2_p{$phase}_out_cm_v = $&out2
  echo ota2_p{$phase}_cmc_v = $&cmc2
  echo in_cm_v = $&in1
  echo in_cm_v = $&in2
  echo out_cm_v = $&out1
  echo out_cm_v = $&out2
  echo cmc_v = $&cmc1
  echo cmc_v = $&cmc2
  echo ota1_p{$phase}_out_dm_v = $&dm1
  echo ota2_p{$phase}_out_dm_v = $&dm2

  foreach ota 1 2
    foreach mode 1 2
      if $mode = 1
        set loopkind = diff
        alter vt{$ota}n acphase = 180
        alter it{$ota}n acphase = 180
      else
        set loopkind = cm
        alter vt{$ota}n acphase = 0
        alter it{$ota}n acphase = 0
      end

      * voltage injection
      alter vt{$ota}p acmag = 1
      alter vt{$ota}n acmag = 1
      ac dec 10 100 2g
      set voltplot = $curplot
      if $ota = 1
        let tv = -v(d1p)/v(v1p)
        let gain = (v(d1p) - v(d1n))/(v(s1n) - v(s1p))
      else
        let tv = -v(d2p)/v(outp)
        let gain = (v(d2p) - v(d2n))/(v(s2n) - v(s2p))
      end
      alter vt{$ota}p acmag = 0
      alter vt{$ota}n acmag = 0

      * current injection
      alter it{$ota}p acmag = 1
      alter it{$ota}n acmag = 1
      ac dec 10 100 2g
      let ti = -i(vt{$ota}p)/(i(vt{$ota}p) + 1)
      alter it{$ota}p acmag = 0
      alter it{$ota}n acmag = 0

      * return ratio, crossing and margin
      * T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(driver)/v(load) with the probe
      * driven, Ti = -i(probe)/i(load side) with the injection driven
      let tv = {$voltplot}.tv
      let ret = (tv*ti - 1)/(tv + ti + 2)
      let retmag = mag(ret)
      let retph = 180/pi*cph(ret)
      let retph = retph - 360*floor((retph[0] + 180)/360)
      let crossing = -1
      let phase_at = -1000
      meas ac crossing when retmag=1 fall=1
      meas ac phase_at find retph at=crossing
      let margin = 180 + phase_at
      let ugbw = crossing/1e6
      if $mode = 1
        set name = ota{$ota}_p{$phase}_ugbw_mhz
      else
        set name = ota{$ota}_p{$phase}_cm_ugbw_mhz
      end
      if crossing < 0
        let fail = fail + 1
        echo pm_{$loopkind}_deg = failed
        echo {$name} = failed
      else
        if phase_at < -900
          let fail = fail + 1
          echo pm_{$loopkind}_deg = failed
        else
          echo pm_{$loopkind}_deg = $&margin
          echo ota{$ota}_p{$phase}_pm_{$loopkind}_deg = $&margin
        end
        echo {$name} = $&ugbw
      end
      if $mode = 1
        let gain_db = db({$voltplot}.gain[0])
        echo ota{$ota}_p{$phase}_dc_gain_db = $&gain_db
        echo ota{$ota}_dc_gain_db = $&gain_db
      end
    end
  end
end
echo loop_failed_measures = $&fail
.endc

.end
