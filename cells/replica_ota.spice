* Replica OTA: the biquad's two-stage Miller OTA with fast power-down and power-up
.subckt replica_ota inp inn outp outn vocm ib pd settle settleb vdd vss

* power-down inverter
xpdinvp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xpdinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* reference diode from ib, the OTA's own, with an NMOS series switch as in the biquad's
xmbias vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u
xmibsw vbp pdb ib vss sg13_lv_nmos w=4u l=0.13u
xmbpd vbp pdb vdd vdd sg13_lv_pmos w=2u l=0.13u

* Output-stage reference, 100 uA into a short PMOS diode. The current is 10 times the biquad's
* so that vbo pulls the class-AB gates from the supply within the power-up cycles.
xmref vbn vbp vdd vdd sg13_lv_pmos w=8u l=1u
xmrefn vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u
xmsink vbo vbn vss vss sg13_lv_nmos w=20u l=0.5u ng=10
xmbo vbo vbo vdd vdd sg13_lv_pmos w=20u l=0.25u ng=10
xmbopd vbo pdb vdd vdd sg13_lv_pmos w=1u l=0.13u

* input stage, 400 uA tail (40x). The tail is long on purpose: the virtual-ground CM follows
* the outputs, and a soft tail turns that into a positive CM loop through the first stage.
* The pair is as large as phase margin allows, for flicker noise.
xmtail tail vbp vdd vdd sg13_lv_pmos w=320u l=1u ng=40
xm1p s1p inp tail tail sg13_lv_pmos w=240u l=0.5u ng=24
xm1n s1n inn tail tail sg13_lv_pmos w=240u l=0.5u ng=24

* First-stage loads, 200 uA each. 40 uA follows the fast CMFB path, which sets the CM crossover.
* The other 160 uA sits in a long device driven from the slow path through an RC well below
* the CM crossover, so its large gate adds DC gain to the CM loop without a pole near it.
* The fast loads and their diode are short, with a quarter of the gate area on vcmfb, which
* moves its pole up (6 degrees in the reset with wake at fast_cold). The biquad's OTA keeps
* 1 um for flicker noise.
xm3fp s1p vcmfb vss vss sg13_lv_nmos w=2.5u l=0.5u ng=2
xm3fn s1n vcmfb vss vss sg13_lv_nmos w=2.5u l=0.5u ng=2
xm3sp s1p vcmslow vss vss sg13_lv_nmos w=20u l=3u ng=16
xm3sn s1n vcmslow vss vss sg13_lv_nmos w=20u l=3u ng=16
xrslow vcmlong vcmslow vss rppd w=0.5u l=97u b=1
xcslow vss vcmslow vss vss sg13_lv_nmos w=14u l=14u $ half the biquad's, so vcmslow charges in the power-up cycles

* Class-AB output stage, about 450 uA quiescent per side (3.8x the vbo diode), which covers the phase-1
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

* Miller compensation as a T: the 385 ohm nulling resistor, then two 1.6 pF in series (0.8 pF
* near the crossover) whose midpoints are joined by 5 kohm. In DM each midpoint sees 2.5 kohm to
* ground, which adds a zero at 20 MHz and a second integration below it, so the OTA has about
* 11 dB more gain at 5 MHz at the same crossover and margin. CM drives no current through the
* resistor and sees the plain series capacitance.
xrzp s1p zp vss rppd w=1u l=1.25u b=0
xccp zp mp cap_cmim w=32.7u l=32.7u
xcc1p mp outp cap_cmim w=32.7u l=32.7u
xrzn s1n zn vss rppd w=1u l=1.25u b=0
xccn zn mn cap_cmim w=32.7u l=32.7u
xcc1n mn outn cap_cmim w=32.7u l=32.7u
xrtp mp mt vss rppd w=1u l=9.5u b=0
xrtn mt mn vss rppd w=1u l=9.5u b=0

* The midpoints have no DC path through the capacitors, and the operating point went singular
* at slow_cold. 300 kohm from the centre tap to vss holds them and sits at a DM null.
xrtdc mt vss vss rppd w=0.5u l=97u b=5

* CM sense, 15 kohm and 200 fF per side. The capacitors keep the divider flat against the error
* amplifier's input capacitance up to the CM crossover.
xrcmp outp vcms vss rppd w=0.5u l=29u b=0
xrcmn outn vcms vss rppd w=0.5u l=29u b=0
xccmp outp vcms cap_cmim w=11.5u l=11.5u
xccmn outn vcms cap_cmim w=11.5u l=11.5u

* CM error amplifier, 60 uA (6x). The vcms side is split 2:1 into the fast and slow paths, each
* into its own diode, so that each mirror keeps its own channel length. The input devices run
* deep in weak inversion to keep cmtail low enough for vocm = 0.45 V at 1.08 V and -40 C, and
* are short for the small gate capacitance on vcms, as in the biquad's OTA.
xmcmtail cmtail vbp vdd vdd sg13_lv_pmos w=48u l=1u ng=6
xm8sf vcmfb vcms cmtail cmtail sg13_lv_pmos w=28u l=0.25u ng=4
xm8ss vcmlong vcms cmtail cmtail sg13_lv_pmos w=14u l=0.25u ng=2
xm8r vcmd vocmf cmtail cmtail sg13_lv_pmos w=42u l=0.25u ng=6
xm9f vcmfb vcmfb vss vss sg13_lv_nmos w=1.25u l=0.5u
xm9l vcmlong vcmlong vss vss sg13_lv_nmos w=1.25u l=3u
xm9r vcmd vcmd vss vss sg13_lv_nmos w=3.75u l=1u ng=3

* The vocm tap of the VREF string moves with the replica's output CM, because the preset
* capacitors and the comparator carry that CM into the neighbouring taps. The error amplifier
* then saw part of its own output as its reference, which cost the CM loop 10 to 13 degrees.
* 19 kohm and 1 pF filter the reference above 8 MHz, with a 20 ns time constant after the
* string turns on.
xrvocm vocm vocmf vss rppd w=0.5u l=38u b=0
xcvocm vocmf vss cap_cmim w=26u l=26u

* power-down clamps
xmpds1p s1p pd vss vss sg13_lv_nmos w=1u l=0.13u
xmpds1n s1n pd vss vss sg13_lv_nmos w=1u l=0.13u
xmpdcm vcmfb pd vss vss sg13_lv_nmos w=1u l=0.13u
xmpdlong vcmlong pd vss vss sg13_lv_nmos w=1u l=0.13u
xmpdslow vcmslow pd vss vss sg13_lv_nmos w=1u l=0.13u
xmpdbn vbn pd vss vss sg13_lv_nmos w=1u l=0.13u
xmpdtail tail pd vss vss sg13_lv_nmos w=1u l=0.13u
xmpdmp mp pd vss vss sg13_lv_nmos w=1u l=0.13u $ the 300 kohm path alone takes microseconds
xmpdmn mn pd vss vss sg13_lv_nmos w=1u l=0.13u

* The class-AB gates are pulled to the supply directly in power-down. Left to recharge through
* Rb into Cx, they held the supply current over 1 uA for about 0.4 us after the power-down.
xmpdg7p g7p pdb vdd vdd sg13_lv_pmos w=2u l=0.13u
xmpdg7n g7n pdb vdd vdd sg13_lv_pmos w=2u l=0.13u

* Rb and the slow CM resistor are shorted while settle is high (the reset cycles after a
* power-down), so the class-AB gates and vcmslow charge without their RC.
xshbp vbo g7p settle settleb vdd vss transmission_gate
xshbn vbo g7n settle settleb vdd vss transmission_gate
xshslow vcmlong vcmslow settle settleb vdd vss transmission_gate
.ends replica_ota
