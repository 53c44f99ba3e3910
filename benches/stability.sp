* FINCAL stability: OTA loop gains in the biquad, DM and CM, static phase 1 and phase 2
.include cells/ota.spice
.include cells/s2r.spice
.include cells/integrator.spice

* The biquad is rebuilt here from its integrators so that each OTA output (drv) can be opened
* for a probe. Keep this wiring in step with the biquad cell. Another loop is added by wiring
* its cell with probes at its OTA outputs, giving it a DM and a CM block in the control
* section, and adding its t_ and a_ vectors to the wrdata line.

* Tian probe: vz injects in series (load minus drive), iz into the drive side
.subckt probe drive load
vz load drive dc 0 ac 0
iz 0 drive dc 0 ac 0
.ends probe

* supplies, bias and references
vdd vdd 0 {vdd}
iba iba 0 10u
ibb ibb 0 10u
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

* biquad with probes at each OTA output, and its phase-2 load, output resistors and estimated
* wire loads
xa inp inn ap an drvap drvan vgap vgan vocma iba 0 ph1 ph2 vdd 0 integrator gshift=0.78 cc=0.8
xqp ap vgan ph1 ph2 0 s2r g=1.41
xqn an vgap ph1 ph2 0 s2r g=1.41
xfbp bn vgan ph1 ph2 0 s2r g=1
xfbn bp vgap ph1 ph2 0 s2r g=1
xb ap an bp bn drvbp drvbn vgbp vgbn vocmb ibb 0 ph1 ph2 vdd 0 integrator k=2 gshift=0.20
xpap drvap ap probe
xpan drvan an probe
xpbp drvbp bp probe
xpbn drvbn bn probe
xdlp ap dlp 0 rppd w=1u l=2.1u b=0
xdsw dlp ph2 dln 0 sg13_lv_nmos w=10u l=0.13u ng=2
xdln an dln 0 rppd w=1u l=2.1u b=0
cdlp dlp 0 5f
cdln dln 0 5f
xisop bp outp 0 rppd w=6.6u l=3.62u b=0
xison bn outn 0 rppd w=6.6u l=3.62u b=0
cap ap 0 50f
can an 0 50f
cbp bp 0 50f
cbn bn 0 50f

* output load
clp outp 0 2p
cln outn 0 2p

.control
set wr_singlescale
set wr_vecnames
option noinit
save vdd drvap drvan ap an drvbp drvbn bp bn vgap vgan vgbp vgbn xa.xota.vcms xb.xota.vcms v.xpap.vz#branch v.xpan.vz#branch v.xpbp.vz#branch v.xpbn.vz#branch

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
  let gain = (v(drvap) - v(drvan)) / (v(vgap) - v(vgan))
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
  let gain = (v(drvbp) - v(drvbn)) / (v(vgbp) - v(vgbn))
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
  let t_a_cm_ph$phase = v(xa.xota.vcms) / (1 - v(xa.xota.vcms))
  set plots_a_cm_ph$phase = $curplot

  * B, CM
  alter vocmb acmag = 1
  ac dec 40 1k 10g
  alter vocmb acmag = 0
  let t_b_cm_ph$phase = v(xb.xota.vcms) / (1 - v(xb.xota.vcms))
  set plots_b_cm_ph$phase = $curplot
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
wrdata loops.txt t_a_dm_ph1 t_b_dm_ph1 t_a_cm_ph1 t_b_cm_ph1 a_a_ph1 a_b_ph1 t_a_dm_ph2 t_b_dm_ph2 t_a_cm_ph2 t_b_cm_ph2 a_a_ph2 a_b_ph2
.endc
