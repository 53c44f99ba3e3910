* FINCAL stability: loop gains of the biquad's and the replica's OTAs, DM and CM, static phases

* The DM probes go between each OTA output and the network it drives, which are cell ports apart.
* Each CM probe goes between the sense node vcms and the error amplifier's gates, which
* scripts/stability.py moves to vcmg in its copy of the netlist.

* Tian probe: vz injects in series (load minus drive), iz into the drive side
.subckt probe drive load
vz load drive dc 0 ac 0
iz 0 drive dc 0 ac 0
.ends probe

* supplies apart, as in the analog top
vdd vdd 0 {vdd}
vddc vdd_cal 0 {vdd}

* Bias block from 10 uA, with the VREF string on (cal_pd low). It gives the OTA references, the
* output CM levels and the replica's taps, so their source impedances are in every loop.
iib 0 ibias 10u
vref vref_source 0 0.9
rref vref_source vref 10
xbias ibias vref pd iba ibb ibr ibd vocma vocmb vocmr vgpre prep pren betap betan vdd vdd_cal 0 bias

* static phases, set in the control section
vph1 ph1s 0 {vdd}
vph2 ph2s 0 0
rph1 ph1s ph1 50
rph2 ph2s ph2 50

* input at 0.30 V CM through 100 ohm per side
vcm cm 0 0.3
rinp cm inp 100
rinn cm inn 100

* biquad with probes at its OTA outputs and CM sense nodes, and the output load
xbq inp inn outp outn drvap drvan ap an drvbp drvbn bp bn vocma vocmb iba ibb ph1 ph2 vdd 0 biquad
xpap drvap ap probe
xpan drvan an probe
xpbp drvbp bp probe
xpbn drvbn bn probe
xpca xbq.xa.xota.vcms xbq.xa.xota.vcmg probe
xpcb xbq.xb.xota.vcms xbq.xb.xota.vcmg probe
clp outp 0 2p
cln outn 0 2p

* replica logic pins through the top's buffers, states set in the control section
vrst rst_pin 0 {vdd}
vint int_pin 0 0
vwake wake_pin 0 0
vcalpd cal_pd_pin 0 0
vstr str_pin 0 0
xbrst rst_pin rst vdd_cal 0 logic_buffer
xbint int_pin int vdd_cal 0 logic_buffer
xbwake wake_pin wake vdd_cal 0 logic_buffer
xbpd cal_pd_pin pd vdd_cal 0 logic_buffer
xbstr str_pin str vdd_cal 0 logic_buffer

* Replica with probes at its OTA outputs and CM sense node, and the comparator on its outputs.
* Both inputs sit on the vgpre tap (0.30 V, the mean of the beta taps), so the ramp stands still.
xrep vgpre vgpre rop ron drvrp drvrn vgpre prep pren vocmr ibr ph1 ph2 rst int wake pd vdd_cal 0 replica
xprp drvrp rop probe
xprn drvrn ron probe
xpcr xrep.xota.vcms xrep.xota.vcmg probe
xcomp rop ron pren prep rst str pd decision vdd_cal 0 strongarm
xbcomp decision comp vdd_cal 0 logic_buffer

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
* Every node also gets 100 Gohm to ground. With 1 Tohm, source stepping failed at slow_cold in
* the reset with wake high in phase 2, once the bias block fed the circuit. 100 Gohm moved no
* margin at tt by more than 0.01 degree.
option gminsteps=0
option rshunt=1e10
save vdd drvap drvan ap an drvbp drvbn bp bn xbq.vgap xbq.vgan xbq.vgbp xbq.vgbn
save xbq.xa.xota.vcms xbq.xa.xota.vcmg xbq.xb.xota.vcms xbq.xb.xota.vcmg v.xpca.vz#branch v.xpcb.vz#branch
save v.xpap.vz#branch v.xpan.vz#branch v.xpbp.vz#branch v.xpbn.vz#branch
save drvrp drvrn rop ron xrep.xota.vcms xrep.xota.vcmg v.xprp.vz#branch v.xprn.vz#branch v.xpcr.vz#branch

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

  * A, CM: voltage injection
  alter @v.xpca.vz[acmag] = 1
  ac dec 40 1k 10g
  alter @v.xpca.vz[acmag] = 0
  let tv = -v(xbq.xa.xota.vcms) / v(xbq.xa.xota.vcmg)
  set voltage_plot = $curplot

  * A, CM: current injection
  alter @i.xpca.iz[acmag] = 1
  ac dec 40 1k 10g
  alter @i.xpca.iz[acmag] = 0
  let ti = -(1 + i(v.xpca.vz)) / i(v.xpca.vz)
  let t_a_cm_ph$phase = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
  set plots_a_cm_ph$phase = $curplot

  * B, CM: voltage injection
  alter @v.xpcb.vz[acmag] = 1
  ac dec 40 1k 10g
  alter @v.xpcb.vz[acmag] = 0
  let tv = -v(xbq.xb.xota.vcms) / v(xbq.xb.xota.vcmg)
  set voltage_plot = $curplot

  * B, CM: current injection
  alter @i.xpcb.iz[acmag] = 1
  ac dec 40 1k 10g
  alter @i.xpcb.iz[acmag] = 0
  let ti = -(1 + i(v.xpcb.vz)) / i(v.xpcb.vz)
  let t_b_cm_ph$phase = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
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

    * replica, CM: voltage injection
    alter @v.xpcr.vz[acmag] = 1
    ac dec 40 1k 10g
    alter @v.xpcr.vz[acmag] = 0
    let tv = -v(xrep.xota.vcms) / v(xrep.xota.vcmg)
    set voltage_plot = $curplot

    * replica, CM: current injection
    alter @i.xpcr.iz[acmag] = 1
    ac dec 40 1k 10g
    alter @i.xpcr.iz[acmag] = 0
    let ti = -(1 + i(v.xpcr.vz)) / i(v.xpcr.vz)
    let t_cm = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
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
