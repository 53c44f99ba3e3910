* Replica S-2R integrator of the calibration: ramp of beta*VREF over 16 periods from a charge preset
.subckt replica inp inn outp outn vgpre prep pren vocm ib ph1 ph2 rst int pd vdd vss

* The replica runs at 1/8 of the biquad's unit (R1 = 12 kohm), so the string's tap resistance
* (about 0.3 kohm) stays small beside R1. The preset capacitors are 9/16 of C_rep, so the ramp
* starts at -0.45 V and must reach the +0.40 V threshold: 0.85 V at VREF = 0.9 V, clear of the
* 0.8 V least ramp. C_rep/(C/8) = 1.285 is 1.257 (16 T 2 pi 5 MHz times beta over the 0.85 V ramp,
* 16/17 of alpha/beta = 4), less 2.6 % for the tap resistance, plus half a code to turn the
* search's truncation into rounding, and plus 13 % because the biquad's integrators run about
* that much below (1 + 3m)/(4 R1 C) at the signal frequency while the replica's slow ramp does
* not (set from the response bench's tracking at codes 32 and 63 at tt).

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

* OTA, the biquad's own cell
xota vgp vgn outp outn vocm ib pd vdd vss ota

* C_rep, two 1.06 pF units a side, and 1.20 pF preset capacitors (9/16 of C_rep)
xcp1 outp vgn cap_cmim w=26.64u l=26.64u
xcp2 outp vgn cap_cmim w=26.64u l=26.64u
xcn1 outn vgp cap_cmim w=26.64u l=26.64u
xcn2 outn vgp cap_cmim w=26.64u l=26.64u
xcqp qp vgn cap_cmim w=28.26u l=28.26u
xcqn qn vgp cap_cmim w=28.26u l=28.26u

* Preset: each output steps by 9/16 of (pren - prep), so the ramp starts at -0.45 V.
* qp sits on prep during reset and moves to pren, qn the other way round.
xqp1 prep qp rstd rstdb vdd vss transmission_gate
xqp2 pren qp rstdb rstd vdd vss transmission_gate
xqn1 pren qn rstd rstdb vdd vss transmission_gate
xqn2 prep qn rstdb rstd vdd vss transmission_gate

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

* input; inp feeds vgp so that outp - outn ramps upwards
xinp inp vgp p1 p2 vss s2r g=0.125
xinn inn vgn p1 p2 vss s2r g=0.125

* Dummy branches to vgpre bring the replica's branch conductance over C_rep to the mean of the
* biquad's integrators (2.70 G over C): 0.125 * (2.695 * 1.285 - 1) = 0.308.
xdmp vgpre vgn p1 p2 vss s2r g=0.308
xdmn vgpre vgp p1 p2 vss s2r g=0.308

* estimated wire loads
cvgp vgp vss 40f
cvgn vgn vss 40f
cqp qp vss 10f
cqn qn vss 10f
.ends replica
