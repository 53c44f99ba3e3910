* FINCAL tracking: the biquad alone at a fixed duty, phases from a copy of the duty generator's drivers
.include cells/biquad.spice
.include cells/integrator.spice
.include cells/integrator_b.spice
.include cells/ota.spice
.include cells/s2r.spice

.option method=gear reltol=1e-3
.param period=10n duty=0.5

* The phases come from the last stages of duty_gen (phase-1 taper, phase-2 gate), fed by an ideal
* x at the duty. That keeps the real edges and non-overlap into the real switch load without the
* delay line. scripts/tracking.py swaps this block for ideal phases or static levels.
.subckt phase_driver x ph1 ph2 vdd vss
xnd1 x1 x vss vss sg13_lv_nmos w=1u l=0.13u
xpd1 x1 x vdd vdd sg13_lv_pmos w=2u l=0.13u
xnd2 x2 x1 vss vss sg13_lv_nmos w=2u l=0.13u
xpd2 x2 x1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xnd3 x3 x2 vss vss sg13_lv_nmos w=5u l=0.13u
xpd3 x3 x2 vdd vdd sg13_lv_pmos w=10u l=0.13u
xnd4 ph1 x3 vss vss sg13_lv_nmos w=12u l=0.13u
xpd4 ph1 x3 vdd vdd sg13_lv_pmos w=36u l=0.13u
xnf ph1b ph1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpf ph1b ph1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnz1 z x1 nz vss sg13_lv_nmos w=3u l=0.13u
xnz2 nz ph1b vss vss sg13_lv_nmos w=3u l=0.13u
xpz1 z x1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xpz2 z ph1b vdd vdd sg13_lv_pmos w=4u l=0.13u
xne ph2 z vss vss sg13_lv_nmos w=10u l=0.13u
xpe ph2 z vdd vdd sg13_lv_pmos w=8u l=0.13u
cx x vss 2f
.ends phase_driver

* supplies and ideal bias
vdd vdd 0 {vdd}
iba iba 0 10u
ibb ibb 0 10u
vocma vocma 0 0.36
vocmb vocmb 0 0.45

* phases
vx x 0 pulse(0 {vdd} 0 30p 30p {duty*period - 30p} {period})
xphases x ph1 ph2 vdd 0 phase_driver
cwph1 ph1 0 100f
cwph2 ph2 0 100f

* the response bench's tones, 20 mV peak differential each, coherent over the 0.5 us record
vinp inp_source 0 dc 0.3 sin(0.3 10m 2meg)
vinp2 inp_source2 inp_source sin(0 10m 4meg)
vinp3 inp_source3 inp_source2 sin(0 10m 6meg)
vinp4 inp_source4 inp_source3 sin(0 10m 8meg)
vinn inn_source 0 dc 0.3 sin(0.3 -10m 2meg)
vinn2 inn_source2 inn_source sin(0 -10m 4meg)
vinn3 inn_source3 inn_source2 sin(0 -10m 6meg)
vinn4 inn_source4 inn_source3 sin(0 -10m 8meg)
rinp inp_source4 inp 100
rinn inn_source4 inn 100

xdut inp inn outp outn ap an ap an bp bn bp bn vocma vocmb iba ibb ph1 ph2 vdd 0 biquad

* The operating point with the switches in phase 2 often needs source stepping, and once it fell
* back to a transient op. These levels are where the CM loops put the nodes.
.nodeset v(xdut.vgap)=0.3 v(xdut.vgan)=0.3 v(xdut.vgbp)=0.3 v(xdut.vgbn)=0.3
.nodeset v(ap)=0.36 v(an)=0.36 v(bp)=0.45 v(bn)=0.45

* loads
clp outp 0 2p
cln outn 0 2p

* Unit probes, apart from the filter: one R1 unit, one S-2R pair with its switches on a 0.30 V
* virtual ground, and one integrating capacitor. They give R1, R2 and C at the corner.
vprobea proba 0 0.4
vprobeg probg 0 0.3
vprobe1 probp1 0 0
vprobe2 probp2 0 0
xprobeunit proba probu 0 rppd w=2.5u l=13.66u b=0
vprobeu probu 0 0.3
xprobepair proba probg probp1 probp2 0 s2r g=1
vprobec probc 0 dc 0 ac 1
xprobecap probc 0 cap_cmim w=94.2u l=94.2u

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply_volts = $&supply
let unit = 0.1 / abs(i(vprobeu))
set unit_ohms = $&unit
let level = v(vocma)
echo "vocma_v = $&level"
let level = v(vocmb)
echo "vocmb_v = $&level"
let level = (v(xdut.vgap) + v(xdut.vgan)) / 2
echo "vga_v = $&level"
let level = (v(xdut.vgbp) + v(xdut.vgbn)) / 2
echo "vgb_v = $&level"
alter vprobe1 dc = $supply_volts
op
let pair = 0.1 / abs(i(vprobeg))
set r1_ohms = $&pair
alter vprobe1 dc = 0
alter vprobe2 dc = $supply_volts
op
let pair = 0.1 / abs(i(vprobeg))
set r2_ohms = $&pair
alter vprobe2 dc = 0
ac lin 1 5meg 5meg
let capacitance = mag(i(vprobec)) / (2 * pi * 5e6)
set c_farads = $&capacitance
echo "unit_ohms = $unit_ohms"
echo "r1_ohms = $r1_ohms"
echo "r2_ohms = $r2_ohms"
echo "c_farads = $c_farads"

save inp inn outp outn ph1 ph2
tran 20p 0.85u 0 50p
wrdata tracking.dat v(inp) v(inn) v(outp) v(outn) v(ph1) v(ph2)
rusage everything
.endc
.end
