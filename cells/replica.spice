* Replica S-2R integrator of the calibration: ramp of beta*VREF over 16 periods from a charge preset
.subckt replica inp inn outp outn drvp drvn vgpre prep pren vocm ib ph1 ph2 rst int wake pd vdd vss

* The replica runs at 1/8 of the biquad's unit (R1 = 12 kohm), so the string's tap resistance
* (about 0.3 kohm) stays small beside R1. The preset capacitors are 9/16 of C_rep, so the ramp
* starts at -0.45 V and must reach the +0.40 V threshold: 0.85 V at VREF = 0.9 V, clear of the
* 0.8 V least ramp. C_rep/(C/8) = 1.232 is 1.137 from the ramp (16 T 2 pi 5 MHz times beta over
* the 0.85 V ramp, 16/17 of alpha/beta = 4, less 2.6 % for the tap resistance, plus half a code
* to turn the search's truncation into rounding), and plus 8.4 % because the biquad's integrators
* run below (1 + 3m)/(4 R1 C) at the signal frequency while the replica's slow ramp does not. The
* trim centres the cal bench's calibrated cutoffs at the four corners (+3.8 to +4.9 % with 13 %).

* control
xpd1n pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xpd1p pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xgate1 ph1 int p1 vdd vss and_gate
xgate2 ph2 int p2 vdd vss and_gate
xrst1n rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xrst1p rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u
xrst2n rsta rstb vss vss sg13_lv_nmos w=1u l=0.13u
xrst2p rsta rstb vdd vdd sg13_lv_pmos w=2u l=0.13u

* The charge step follows the reset switches by four more inverters (about 0.1 ns), so the
* preset charge lands on C_rep after the feedback resistors are off.
xdl1n d1 rsta vss vss sg13_lv_nmos w=0.5u l=0.13u
xdl1p d1 rsta vdd vdd sg13_lv_pmos w=1u l=0.13u
xdl2n d2 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdl2p d2 d1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdl3n d3 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdl3p d3 d2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xdl4n rstd d3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdl4p rstd d3 vdd vdd sg13_lv_pmos w=1u l=0.13u

* step select: the start taps while rstd is high, the end taps after
xsb1n rstdb rstd vss vss sg13_lv_nmos w=0.5u l=0.13u
xsb1p rstdb rstd vdd vdd sg13_lv_pmos w=1u l=0.13u

* The OTA's slow nodes are shorted in reset while the logic holds wake, from the supply's power-up
* or a power-down to the first trial's ramp, so later trials reset with the OTA's own loops.
* The logic's state decides it, because a latch here came up in either state after a supply ramp.
xsettle rsta wake settle vdd vss and_gate
xstln settleb settle vss vss sg13_lv_nmos w=0.5u l=0.13u
xstlp settleb settle vdd vdd sg13_lv_pmos w=1u l=0.13u

* OTA. Its outputs drvp/drvn are ports apart from outp/outn, the C_rep side, so that the
* stability testbench can open them. The parent ties each pair.
xota vgp vgn drvp drvn vocm ib pd settle settleb vdd vss replica_ota

* C_rep, two 1.02 pF units a side, and 1.15 pF preset capacitors (9/16 of C_rep)
xcp1 outp vgn cap_cmim w=26.09u l=26.09u
xcp2 outp vgn cap_cmim w=26.09u l=26.09u
xcn1 outn vgp cap_cmim w=26.09u l=26.09u
xcn2 outn vgp cap_cmim w=26.09u l=26.09u
xcqp qp vgn cap_cmim w=27.67u l=27.67u
xcqn qn vgp cap_cmim w=27.67u l=27.67u

* Preset: each output steps by 9/16 of (pren - prep), so the ramp starts at -0.45 V.
* qp sits on prep during reset and moves to pren, qn the other way round.
* Both gates open from the ramp's start to the next reset, so the preset capacitors float
* and leave the OTA's feedback factor at C_rep alone. A NOR latch set by int and cleared by
* rstd holds that state through the strobe.
* The preset gates have eight PMOS fingers. With one finger a gate is over 4 kohm on the 0.65 V
* pren tap at slow_cold, and the charge step onto qp stopped 0.13 V short within its cycle.
xqp1 prep qp rstd rstdb vdd vss transmission_gate fingers=8
xqp2 pren qp step stepb vdd vss transmission_gate fingers=8
xqn1 pren qn rstd rstdb vdd vss transmission_gate fingers=8
xqn2 prep qn step stepb vdd vss transmission_gate fingers=8

* float latch
xfl1pa fl rstd fl1m vdd sg13_lv_pmos w=1u l=0.13u
xfl1pb fl1m flb vdd vdd sg13_lv_pmos w=1u l=0.13u
xfl1na fl rstd vss vss sg13_lv_nmos w=0.5u l=0.13u
xfl1nb fl flb vss vss sg13_lv_nmos w=0.5u l=0.13u
xfl2pa flb int fl2m vdd sg13_lv_pmos w=1u l=0.13u
xfl2pb fl2m fl vdd vdd sg13_lv_pmos w=1u l=0.13u
xfl2na flb int vss vss sg13_lv_nmos w=0.5u l=0.13u
xfl2nb flb fl vss vss sg13_lv_nmos w=0.5u l=0.13u

* step gate: high after reset until the latch sets
xstpa step rstd stm vdd sg13_lv_pmos w=1u l=0.13u
xstpb stm fl vdd vdd sg13_lv_pmos w=1u l=0.13u
xstna step rstd vss vss sg13_lv_nmos w=0.5u l=0.13u
xstnb step fl vss vss sg13_lv_nmos w=0.5u l=0.13u
xstin stepb step vss vss sg13_lv_nmos w=0.5u l=0.13u
xstip stepb step vdd vdd sg13_lv_pmos w=1u l=0.13u

* Reset: 2 kohm from each output to its virtual ground clears C_rep with a 4 ns time constant.
* 4 kohm from each virtual ground to vss divides the 0.45 V output CM down to 0.30 V, which keeps
* the input pair out of its CM latch and draws nothing from the string.
xrfp outp rfp vss rppd w=1u l=7.66u b=0
xrfn outn rfn vss rppd w=1u l=7.66u b=0
xsfp rfp rsta vgn vss sg13_lv_nmos w=4u l=0.13u
xsfn rfn rsta vgp vss sg13_lv_nmos w=4u l=0.13u
xrcp rcp vss vss rppd w=1u l=15.34u b=0
xrcn rcn vss vss rppd w=1u l=15.34u b=0
xscp rcp rsta vgn vss sg13_lv_nmos w=4u l=0.13u
xscn rcn rsta vgp vss sg13_lv_nmos w=4u l=0.13u

* Input branches: inp feeds vgp so that outp - outn ramps upwards. They are the S-2R pair at
* g = 0.125 drawn out here, because the pair cell's resistors would be 0.31 um wide at that g.
* Each unit is 0.5 um by 21.72 um, the resistance of the narrow unit at tt (within 0.12 % at the
* other corners), and the switches are the pair cell's at g = 0.125.
xr1p inp n1p vss rppd w=0.5u l=21.72u b=0
xs1p n1p p1 vgp vss sg13_lv_nmos w=2.5u l=0.13u
xr2ap inp m1p vss rppd w=0.5u l=21.72u b=0
xr2bp m1p m2p vss rppd w=0.5u l=21.72u b=0
xr2cp m2p m3p vss rppd w=0.5u l=21.72u b=0
xr2dp m3p n2p vss rppd w=0.5u l=21.72u b=0
xs2p n2p p2 vgp vss sg13_lv_nmos w=0.625u l=0.13u
xr1n inn n1n vss rppd w=0.5u l=21.72u b=0
xs1n n1n p1 vgn vss sg13_lv_nmos w=2.5u l=0.13u
xr2an inn m1n vss rppd w=0.5u l=21.72u b=0
xr2bn m1n m2n vss rppd w=0.5u l=21.72u b=0
xr2cn m2n m3n vss rppd w=0.5u l=21.72u b=0
xr2dn m3n n2n vss rppd w=0.5u l=21.72u b=0
xs2n n2n p2 vgn vss sg13_lv_nmos w=0.625u l=0.13u
cn1p n1p vss 5f
cn2p n2p vss 5f
cn1n n1n vss 5f
cn2n n2n vss 5f

* Dummy branches to vgpre bring the replica's branch conductance over C_rep to the mean of the
* biquad's integrators (2.55 G over C): 0.125 * (2.554 * 1.232 - 1) = 0.268.
xdmp vgpre vgn p1 p2 vss s2r g=0.268
xdmn vgpre vgp p1 p2 vss s2r g=0.268

* Power-down clamps. Left floating, these nodes sat below ground after a power-down and
* returned charge to vdd_cal as leakage from the string taps lifted them.
xpdop outp pd vss vss sg13_lv_nmos w=1u l=0.13u
xpdon outn pd vss vss sg13_lv_nmos w=1u l=0.13u
xpdvgp vgp pd vss vss sg13_lv_nmos w=0.5u l=0.13u $ small: its leakage loads the virtual ground
xpdvgn vgn pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* estimated wire loads
cvgp vgp vss 40f
cvgn vgn vss 40f
cqp qp vss 10f
cqn qn vss 10f
.ends replica
