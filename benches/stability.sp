* FINCAL stability: loop gains of the biquad's and the replica's OTAs, DM and CM, static phases
.include cells/ota.spice
.include cells/s2r.spice
.include cells/s2r_core.spice
.include cells/integrator.spice
.include cells/integrator_b.spice
.include cells/biquad.spice
.include cells/and_gate.spice
.include cells/transmission_gate.spice
.include cells/replica_ota.spice
.include cells/replica.spice
.include cells/strongarm.spice

* Every OTA output is a cell port apart from the network it drives, and the probes go between
* the two. A loop is added by giving it a DM and a CM block in the control section and its
* vector to the gather and wrdata lines.

* Tian probe: vz injects in series (load minus drive), iz into the drive side
.subckt probe drive load
vz load drive dc 0 ac 0
iz 0 drive dc 0 ac 0
.ends probe

* supplies, bias and references
vdd vdd 0 {vdd}
iba iba 0 10u
ibb ibb 0 10u
ibr ibr 0 10u
vocma vocma 0 0.36
vocmb vocmb 0 0.45

* static phases, set in the control section
vph1 ph1s 0 {vdd}
vph2 ph2s 0 0
rph1 ph1s ph1 50
rph2 ph2s ph2 50

* input at 0.30 V CM through 100 ohm per side
vcm cm 0 0.3
rinp cm inp 100
rinn cm inn 100

* biquad with probes at its OTA outputs, and the output load
xbq inp inn outp outn drvap drvan ap an drvbp drvbn bp bn vocma vocmb iba ibb ph1 ph2 vdd 0 biquad
xpap drvap ap probe
xpan drvan an probe
xpbp drvbp bp probe
xpbn drvbn bn probe
clp outp 0 2p
cln outn 0 2p

* String taps at VREF = 0.9 V. Both beta inputs sit at the taps' mean, so the ramp stands still.
vocmr vocmr 0 0.45
vgpre vgpre 0 0.30
vprep prep 0 0.25
vpren pren 0 0.65
vbeta beta 0 0.30

* replica states, set in the control section
vrst rst 0 {vdd}
vint int 0 0
vwake wake 0 0
vpd pd 0 0
vstr str 0 0

* replica with probes at its OTA outputs, and the comparator on its outputs as in the analog top
xrep beta beta rop ron drvrp drvrn vgpre prep pren vocmr ibr ph1 ph2 rst int wake pd vdd 0 replica
xprp drvrp rop probe
xprn drvrn ron probe
xcomp rop ron pren prep rst str pd decision vdd 0 strongarm

* The comparator's output latch can hold either state here. It is pulled through 100 kohm to the
* level it holds in reset, so no current flows once the latch agrees. Left free, it made source
* stepping fail.
rheld xcomp.held 0 100k

* The ramp has no DC path from the outputs to the virtual grounds. The DM part of 200 kohm
* across each C_rep holds its operating point (pole near 0.4 MHz, two decades below the
* crossover), and vdcon switches it off outside the ramp. We leave out its CM part because
* C_rep does not tie the virtual grounds' CM to the outputs' CM at DC. Plain resistors did, and
* source stepping then failed in the ramp (phase 2 at every corner, phase 1 at slow_cold and
* fast_cold). With 20 kohm at slow_cold the operating point came out with the outputs near vdd
* and the input pair cut off.
vdcon dcon 0 0
bdcp rop xrep.vgn i = v(dcon) * (v(rop) - v(ron) + v(xrep.vgp) - v(xrep.vgn)) / 400k
bdcn ron xrep.vgp i = -v(dcon) * (v(rop) - v(ron) + v(xrep.vgp) - v(xrep.vgn)) / 400k

* In the ramp the preset plates and the comparator's storage gates float. Left to leakage they
* sat near 0.78 V (qp and qn) at slow_cold, and 1 Gohm pulls still left gate_p 0.16 V off at
* fast_cold. 10 Mohm ties each to the level its stored charge gives: qp to pren and qn to prep
* in the ramp (the other way round in reset, where their preset gates are closed), and each
* gate to thn moved by its plate's step from reset. They carry only the leakage of the switches
* that are off (under 0.5 nA at fast_cold), and their poles (below 30 kHz) sit far below every
* crossover.
eqp qp_level 0 vol = 'v(prep) + v(dcon) * (v(pren) - v(prep))'
eqn qn_level 0 vol = 'v(pren) + v(dcon) * (v(prep) - v(pren))'
egp gatep_level 0 vol = 'v(prep) + v(xcomp.plate_p) - v(pren)'
egn gaten_level 0 vol = 'v(xcomp.plate_n)'
rqp xrep.qp qp_level 10meg
rqn xrep.qn qn_level 10meg
rgp xcomp.gate_p gatep_level 10meg
rgn xcomp.gate_n gaten_level 10meg

.control
set wr_singlescale
set wr_vecnames
option noinit

* Gmin stepping fails on this circuit, and ngspice then falls back to source stepping. Going
* there at once finds the same operating point (within 2 nV at tt) in a tenth of the iterations.
* Every node also gets 1 Tohm to ground, which was first added for the floating plates and gates.
option gminsteps=0
option rshunt=1e12
save vdd drvap drvan ap an drvbp drvbn bp bn xbq.vgap xbq.vgan xbq.vgbp xbq.vgbn xbq.xa.xota.vcms xbq.xb.xota.vcms
save v.xpap.vz#branch v.xpan.vz#branch v.xpbp.vz#branch v.xpbn.vz#branch
save drvrp drvrn rop ron xrep.xota.vcms v.xprp.vz#branch v.xprn.vz#branch

op
let supply = v(vdd)
set supply_volts = $&supply

foreach phase 1 2
  if $phase = 1
    alter vph1 dc = $supply_volts
    alter vph2 dc = 0
  else
    alter vph1 dc = 0
    alter vph2 dc = $supply_volts
  end

  * A, DM: voltage injection
  alter @v.xpap.vz[acmag] = 1
  alter @v.xpan.vz[acmag] = -1
  ac dec 40 1k 10g
  alter @v.xpap.vz[acmag] = 0
  alter @v.xpan.vz[acmag] = 0
  let tv = -(v(drvap) - v(drvan)) / (v(ap) - v(an))
  let gain = (v(drvap) - v(drvan)) / (v(xbq.vgap) - v(xbq.vgan))
  set voltage_plot = $curplot

  * A, DM: current injection
  alter @i.xpap.iz[acmag] = 1
  alter @i.xpan.iz[acmag] = -1
  ac dec 40 1k 10g
  alter @i.xpap.iz[acmag] = 0
  alter @i.xpan.iz[acmag] = 0
  let ti = (2 + i(v.xpap.vz) - i(v.xpan.vz)) / (i(v.xpan.vz) - i(v.xpap.vz))
  let t_a_dm_ph$phase = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
  let a_a_ph$phase = {$voltage_plot}.gain
  set plots_a_dm_ph$phase = $curplot

  * B, DM: voltage injection
  alter @v.xpbp.vz[acmag] = 1
  alter @v.xpbn.vz[acmag] = -1
  ac dec 40 1k 10g
  alter @v.xpbp.vz[acmag] = 0
  alter @v.xpbn.vz[acmag] = 0
  let tv = -(v(drvbp) - v(drvbn)) / (v(bp) - v(bn))
  let gain = (v(drvbp) - v(drvbn)) / (v(xbq.vgbp) - v(xbq.vgbn))
  set voltage_plot = $curplot

  * B, DM: current injection
  alter @i.xpbp.iz[acmag] = 1
  alter @i.xpbn.iz[acmag] = -1
  ac dec 40 1k 10g
  alter @i.xpbp.iz[acmag] = 0
  alter @i.xpbn.iz[acmag] = 0
  let ti = (2 + i(v.xpbp.vz) - i(v.xpbn.vz)) / (i(v.xpbn.vz) - i(v.xpbp.vz))
  let t_b_dm_ph$phase = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
  let a_b_ph$phase = {$voltage_plot}.gain
  set plots_b_dm_ph$phase = $curplot

  * A, CM: the CMFB loop closes inside the OTA, where no probe can go, so it is driven from
  * vocm. The error amplifier sees vocm - vcms, so the loop gain is Hs/(1 - Hs) with
  * Hs = vcms/vocm. This takes the error amplifier as purely differential.
  alter vocma acmag = 1
  ac dec 40 1k 10g
  alter vocma acmag = 0
  let t_a_cm_ph$phase = v(xbq.xa.xota.vcms) / (1 - v(xbq.xa.xota.vcms))
  set plots_a_cm_ph$phase = $curplot

  * B, CM
  alter vocmb acmag = 1
  ac dec 40 1k 10g
  alter vocmb acmag = 0
  let t_b_cm_ph$phase = v(xbq.xb.xota.vcms) / (1 - v(xbq.xb.xota.vcms))
  set plots_b_cm_ph$phase = $curplot

  * replica in trial reset, in the reset under wake (slow nodes shorted) and in the ramp
  foreach state reset powerup ramp
    strcmp not_ramp $state ramp
    strcmp not_powerup $state powerup
    if $not_ramp = 0
      alter vrst dc = 0
      alter vint dc = $supply_volts
      alter vwake dc = 0
      alter vdcon dc = 1
    else
      alter vrst dc = $supply_volts
      alter vint dc = 0
      alter vdcon dc = 0
      if $not_powerup = 0
        alter vwake dc = $supply_volts
      else
        alter vwake dc = 0
      end
    end

    * replica, DM: voltage injection
    alter @v.xprp.vz[acmag] = 1
    alter @v.xprn.vz[acmag] = -1
    ac dec 40 1k 10g
    alter @v.xprp.vz[acmag] = 0
    alter @v.xprn.vz[acmag] = 0
    let tv = -(v(drvrp) - v(drvrn)) / (v(rop) - v(ron))
    set voltage_plot = $curplot

    * replica, DM: current injection
    alter @i.xprp.iz[acmag] = 1
    alter @i.xprn.iz[acmag] = -1
    ac dec 40 1k 10g
    alter @i.xprp.iz[acmag] = 0
    alter @i.xprn.iz[acmag] = 0
    let ti = (2 + i(v.xprp.vz) - i(v.xprn.vz)) / (i(v.xprn.vz) - i(v.xprp.vz))
    let t_dm = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
    set plots_dm_$state$phase = $curplot

    * replica, CM
    alter vocmr acmag = 1
    ac dec 40 1k 10g
    alter vocmr acmag = 0
    let t_cm = v(xrep.xota.vcms) / (1 - v(xrep.xota.vcms))
    set plots_cm_$state$phase = $curplot
  end
  alter vrst dc = $supply_volts
  alter vint dc = 0
  alter vdcon dc = 0
end

* gather every loop in the last plot; all share one frequency grid
let t_a_dm_ph1 = {$plots_a_dm_ph1}.t_a_dm_ph1
let t_b_dm_ph1 = {$plots_b_dm_ph1}.t_b_dm_ph1
let t_a_cm_ph1 = {$plots_a_cm_ph1}.t_a_cm_ph1
let t_b_cm_ph1 = {$plots_b_cm_ph1}.t_b_cm_ph1
let a_a_ph1 = {$plots_a_dm_ph1}.a_a_ph1
let a_b_ph1 = {$plots_b_dm_ph1}.a_b_ph1
let t_a_dm_ph2 = {$plots_a_dm_ph2}.t_a_dm_ph2
let t_b_dm_ph2 = {$plots_b_dm_ph2}.t_b_dm_ph2
let t_a_cm_ph2 = {$plots_a_cm_ph2}.t_a_cm_ph2
let t_b_cm_ph2 = {$plots_b_cm_ph2}.t_b_cm_ph2
let a_a_ph2 = {$plots_a_dm_ph2}.a_a_ph2
let a_b_ph2 = {$plots_b_dm_ph2}.a_b_ph2
let t_rep_dm_reset_ph1 = {$plots_dm_reset1}.t_dm
let t_rep_cm_reset_ph1 = {$plots_cm_reset1}.t_cm
let t_rep_dm_powerup_ph1 = {$plots_dm_powerup1}.t_dm
let t_rep_cm_powerup_ph1 = {$plots_cm_powerup1}.t_cm
let t_rep_dm_ramp_ph1 = {$plots_dm_ramp1}.t_dm
let t_rep_cm_ramp_ph1 = {$plots_cm_ramp1}.t_cm
let t_rep_dm_reset_ph2 = {$plots_dm_reset2}.t_dm
let t_rep_cm_reset_ph2 = {$plots_cm_reset2}.t_cm
let t_rep_dm_powerup_ph2 = {$plots_dm_powerup2}.t_dm
let t_rep_cm_powerup_ph2 = {$plots_cm_powerup2}.t_cm
let t_rep_dm_ramp_ph2 = {$plots_dm_ramp2}.t_dm
let t_rep_cm_ramp_ph2 = {$plots_cm_ramp2}.t_cm
wrdata loops.txt t_a_dm_ph1 t_b_dm_ph1 t_a_cm_ph1 t_b_cm_ph1 a_a_ph1 a_b_ph1 t_a_dm_ph2 t_b_dm_ph2 t_a_cm_ph2 t_b_cm_ph2 a_a_ph2 a_b_ph2 t_rep_dm_reset_ph1 t_rep_cm_reset_ph1 t_rep_dm_powerup_ph1 t_rep_cm_powerup_ph1 t_rep_dm_ramp_ph1 t_rep_cm_ramp_ph1 t_rep_dm_reset_ph2 t_rep_cm_reset_ph2 t_rep_dm_powerup_ph2 t_rep_cm_powerup_ph2 t_rep_dm_ramp_ph2 t_rep_cm_ramp_ph2
rusage everything
.endc
