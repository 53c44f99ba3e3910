* Fully differential two-stage Miller OTA with resistive-sense CMFB and power-down
.subckt ota inp inn outp outn vocm ib pd vdd vss cc=1 lnull=1.5u

* power-down inverter
xpdinvp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xpdinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* Reference diode from ib, the unit of every vbp mirror (8 um / 1 um at 10 uA). The series switch
* opens the pin in power-down so the bias block's sink starves. It is an NMOS because vbp sits only
* 0.50 V above ground at slow_cold, where a PMOS switch with its gate at ground passed 2.8 uA of the 10.
xmbias vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u
xmibsw vbp pdb ib vss sg13_lv_nmos w=4u l=0.13u
xmbpd vbp pdb vdd vdd sg13_lv_pmos w=2u l=0.13u

* output-stage reference, 10 uA into a short PMOS diode
xmref vbn vbp vdd vdd sg13_lv_pmos w=8u l=1u
xmrefn vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u
xmsink vbo vbn vss vss sg13_lv_nmos w=2u l=0.5u
xmbo vbo vbo vdd vdd sg13_lv_pmos w=2u l=0.25u
xmbopd vbo pdb vdd vdd sg13_lv_pmos w=1u l=0.13u

* input stage, 400 uA tail (40x). The tail is long on purpose: the virtual-ground CM follows
* the outputs, and a soft tail turns that into a positive CM loop through the first stage.
* The pair is as large as phase margin allows, for flicker noise.
xmtail tail vbp vdd vdd sg13_lv_pmos w=320u l=1u ng=40
xm1p s1p inp tail tail sg13_lv_pmos w=240u l=0.5u ng=24
xm1n s1n inn tail tail sg13_lv_pmos w=240u l=0.5u ng=24

* The same positive loop runs through the tail's gate. Its gate-drain capacitance couples the
* tail's CM swing into vbp, and the 320 um device turns that into tail current. 3 pF from vbp
* to vdd holds vbp near the CM crossover, which took B's CM loop in phase 2 at slow_hot from
* 50.9 to 59.7 degrees (67.0 with vbp held ideally).
xcvbp vbp vdd cap_cmim w=44.7u l=44.7u

* First-stage loads, 200 uA each. 40 uA follows the fast CMFB path, which sets the CM crossover.
* The other 160 uA sits in a long, low-noise device driven from the slow path through a 200 kHz
* RC, so its large gate adds DC gain to the CM loop without a pole near the crossover.
xm3fp s1p vcmfb vss vss sg13_lv_nmos w=5u l=1u ng=2
xm3fn s1n vcmfb vss vss sg13_lv_nmos w=5u l=1u ng=2
xm3sp s1p vcmslow vss vss sg13_lv_nmos w=20u l=3u ng=16
xm3sn s1n vcmslow vss vss sg13_lv_nmos w=20u l=3u ng=16
xrslow vcmlong vcmslow vss rppd w=0.5u l=97u b=1
xcslow vss vcmslow vss vss sg13_lv_nmos w=20u l=20u

* Class-AB output stage, about 450 uA quiescent per side (38x vbo), which covers the phase-1
* branch current of the 250 mV two-tone test with margin. Short devices keep the output pole high.
xm6p outp s1p vss vss sg13_lv_nmos w=60u l=0.18u ng=12
xm6n outn s1n vss vss sg13_lv_nmos w=60u l=0.18u ng=12
xm7p outp g7p vdd vdd sg13_lv_pmos w=76u l=0.25u ng=38
xm7n outn g7n vdd vdd sg13_lv_pmos w=76u l=0.25u ng=38

* The PMOS gates follow the first-stage outputs through Cx above about 0.7 MHz, so the output
* stage pushes and pulls at the loop crossover. Rb holds their DC level at vbo.
xcxp s1p g7p cap_cmim w=20u l=20u
xcxn s1n g7n cap_cmim w=20u l=20u
xrbp vbo g7p vss rppd w=0.5u l=97u b=5
xrbn vbo g7n vss rppd w=0.5u l=97u b=5

* Miller compensation as a T: the 455 ohm nulling resistor, then two 1.6 pF in series (0.8 pF
* near the crossover) whose midpoints are joined by 5 kohm. In DM each midpoint sees 2.5 kohm to
* ground, which adds a zero at 20 MHz and a second integration below it, so the OTA has about
* 11 dB more gain at 5 MHz at the same crossover and margin. CM drives no current through the
* resistor and sees the plain series capacitance. cc scales the capacitors and keeps the zero.
* We use 455 ohm rather than 385 because the stronger left-half-plane zero keeps B's DM loop in
* phase 2 at 56 degrees with slow transistors and bcs passives, where 385 ohm gave 54. lnull sets
* the nulling resistor's length (1.5 um is 455 ohm and 1.8 um 532 ohm at tt).
xrzp s1p zp vss rppd w=1u l={lnull} b=0
xccp zp mp cap_cmim w={32.7u*sqrt(cc)} l={32.7u*sqrt(cc)}
xcc1p mp outp cap_cmim w={32.7u*sqrt(cc)} l={32.7u*sqrt(cc)}
xrzn s1n zn vss rppd w=1u l={lnull} b=0
xccn zn mn cap_cmim w={32.7u*sqrt(cc)} l={32.7u*sqrt(cc)}
xcc1n mn outn cap_cmim w={32.7u*sqrt(cc)} l={32.7u*sqrt(cc)}
xrtp mp mt vss rppd w=1u l={9.5u/cc} b=0
xrtn mt mn vss rppd w=1u l={9.5u/cc} b=0

* The midpoints have no DC path through the capacitors, and the operating point went singular
* at slow_cold. 300 kohm from the centre tap to vss holds them and sits at a DM null.
xrtdc mt vss vss rppd w=0.5u l=97u b=5

* CM sense, 60 kohm and 200 fF per side. Against the error amplifier's input capacitance the
* divider has a pole-zero pair. With 15 kohm it sat at the CM crossover, where it cost B's CM loop
* 3.6 degrees in phase 2 with slow transistors and bcs passives. At 60 kohm it lies near 13 MHz,
* below the crossover, and the resistors load the outputs less in DM.
xrcmp outp vcms vss rppd w=0.5u l=116u b=0
xrcmn outn vcms vss rppd w=0.5u l=116u b=0
xccmp outp vcms cap_cmim w=11.5u l=11.5u
xccmn outn vcms cap_cmim w=11.5u l=11.5u

* CM error amplifier, 60 uA (6x). The vcms side is split 2:1 into the fast and slow paths, each
* into its own diode, so that each mirror keeps its own channel length. The input devices run
* deep in weak inversion to keep cmtail low enough for vocm = 0.45 V at 1.08 V and -40 C.
* They are short because their gate capacitance against the 200 fF sense capacitors puts a lag
* into the CM loop below its crossover. At 0.25 um rather than 0.35 um, B's CM loop in phase 2
* at slow_hot gained 1.7 degrees. 0.2 um gave one more, but source stepping then failed in the
* whole-circuit decks at tt.
xmcmtail cmtail vbp vdd vdd sg13_lv_pmos w=48u l=1u ng=6
xm8sf vcmfb vcms cmtail cmtail sg13_lv_pmos w=28u l=0.25u ng=4
xm8ss vcmlong vcms cmtail cmtail sg13_lv_pmos w=14u l=0.25u ng=2
xm8r vcmd vocm cmtail cmtail sg13_lv_pmos w=42u l=0.25u ng=6
xm9f vcmfb vcmfb vss vss sg13_lv_nmos w=2.5u l=1u
xm9l vcmlong vcmlong vss vss sg13_lv_nmos w=1.25u l=3u
xm9r vcmd vcmd vss vss sg13_lv_nmos w=3.75u l=1u ng=3

* power-down clamps
xmpds1p s1p pd vss vss sg13_lv_nmos w=1u l=0.13u
xmpds1n s1n pd vss vss sg13_lv_nmos w=1u l=0.13u
xmpdcm vcmfb pd vss vss sg13_lv_nmos w=1u l=0.13u
xmpdlong vcmlong pd vss vss sg13_lv_nmos w=1u l=0.13u
xmpdslow vcmslow pd vss vss sg13_lv_nmos w=1u l=0.13u
xmpdbn vbn pd vss vss sg13_lv_nmos w=1u l=0.13u
.ends ota
