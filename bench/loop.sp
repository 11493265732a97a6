PHALF loop bench, OTA and CMFB return ratios in both phases
*------------------------------------------------------------------------------
* loop.sp  OTA and CMFB loop margins, Tian method
*------------------------------------------------------------------------------
.include spice/phalf_ota.sp
.include spice/phalf_cmfb.sp
.include spice/phalf_integrator1.sp
.include spice/phalf_integrator2.sp
.include spice/phalf_bias.sp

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
* Phase 1 high at the start, changed in the control section
VPH1   Q1    0     {vdd}
VPH1B  Q1B   0     0
VPH1D  Q1D   0     {vdd}
VPH1DB Q1DB  0     0
VPH2   Q2    0     0
VPH2B  Q2B   0     {vdd}
VPH2D  Q2D   0     0
VPH2DB Q2DB  0     {vdd}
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

* Tian probes and injections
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

* Tian probes and injections
VT2P  D2P OUTP dc 0 ac 0
VT2N  D2N OUTN dc 0 ac 0
IT2P  0   OUTP dc 0 ac 0
IT2N  0   OUTN dc 0 ac 0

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
