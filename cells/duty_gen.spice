* Duty-cycle generator: delay line, fine and coarse tap muxes, majority gate, phase drivers
.subckt duty_gen clk code0 code1 code2 code3 code4 code5 ib ph1 ph2 vdd vss

* Phase 1 combines a fine tap P (r1 to r4, 0.5 to 3.5 stages) with a coarse tap Q (taps 4 to 32): P OR Q
* with code5 high and P AND Q with code5 low. With s = code[4:0] XNOR code5 the separation is s + 0.5
* stages, so m = 50 % + (k + 0.5) tau/T for code 32 + k and m = 50 % - (31.5 - k) tau/T for code k.
* The two taps are never closer than half a stage, and codes 31 and 32 sit half a stage either side of 50 %.

* delay line
xline clk r1 r2 r3 r4 tap4 tap8 tap12 tap16 tap20 tap24 tap28 tap32 ib vdd vss delay_line

* tap buffers
* Every tap drives one small inverter, so a stage sees the same load whichever tap is selected.
* The mux trees loaded the unbuffered middle nodes unevenly and the fine steps repeated in fours.
xnr1 rb1 r1 vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, so the tapped stages slow by little
xpr1 rb1 r1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnr2 rb2 r2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpr2 rb2 r2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnr3 rb3 r3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpr3 rb3 r3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnr4 rb4 r4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpr4 rb4 r4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnt4 tb4 tap4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpt4 tb4 tap4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnt8 tb8 tap8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpt8 tb8 tap8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnt12 tb12 tap12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpt12 tb12 tap12 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnt16 tb16 tap16 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpt16 tb16 tap16 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnt20 tb20 tap20 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpt20 tb20 tap20 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnt24 tb24 tap24 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpt24 tb24 tap24 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnt28 tb28 tap28 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpt28 tb28 tap28 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnt32 tb32 tap32 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpt32 tb32 tap32 vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* tap select: s = code[4:0] XNOR code5
* A transmission gate passes code[i] with code5 high, and an inverter supplied from cn5 and code5 gives its
* complement with code5 low. The code pins are static while a code is held, so their buffers drive these.
xncd5 cn5 code5 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, static input
xpcd5 cn5 code5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xtns0 code0 code5 sp0 vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, static
xtps0 code0 cn5 sp0 vdd sg13_lv_pmos w=0.6u l=0.13u
xpx0 sp0 code0 cn5 vdd sg13_lv_pmos w=0.6u l=0.13u
xnx0 sp0 code0 code5 vss sg13_lv_nmos w=0.3u l=0.13u
xns0 sn0 sp0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ complement for the gates' other side
xps0 sn0 sp0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xtns1 code1 code5 sp1 vss sg13_lv_nmos w=0.3u l=0.13u
xtps1 code1 cn5 sp1 vdd sg13_lv_pmos w=0.6u l=0.13u
xpx1 sp1 code1 cn5 vdd sg13_lv_pmos w=0.6u l=0.13u
xnx1 sp1 code1 code5 vss sg13_lv_nmos w=0.3u l=0.13u
xns1 sn1 sp1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xps1 sn1 sp1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xtns2 code2 code5 sp2 vss sg13_lv_nmos w=0.3u l=0.13u
xtps2 code2 cn5 sp2 vdd sg13_lv_pmos w=0.6u l=0.13u
xpx2 sp2 code2 cn5 vdd sg13_lv_pmos w=0.6u l=0.13u
xnx2 sp2 code2 code5 vss sg13_lv_nmos w=0.3u l=0.13u
xns2 sn2 sp2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xps2 sn2 sp2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xtns3 code3 code5 sp3 vss sg13_lv_nmos w=0.3u l=0.13u
xtps3 code3 cn5 sp3 vdd sg13_lv_pmos w=0.6u l=0.13u
xpx3 sp3 code3 cn5 vdd sg13_lv_pmos w=0.6u l=0.13u
xnx3 sp3 code3 code5 vss sg13_lv_nmos w=0.3u l=0.13u
xns3 sn3 sp3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xps3 sn3 sp3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xtns4 code4 code5 sp4 vss sg13_lv_nmos w=0.3u l=0.13u
xtps4 code4 cn5 sp4 vdd sg13_lv_pmos w=0.6u l=0.13u
xpx4 sp4 code4 cn5 vdd sg13_lv_pmos w=0.6u l=0.13u
xnx4 sp4 code4 code5 vss sg13_lv_nmos w=0.3u l=0.13u
xns4 sn4 sp4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xps4 sn4 sp4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* fine mux: s[1:0] = 0, 1, 2, 3 selects r4, r3, r2, r1
xnf0a rb4 sn0 fa vss sg13_lv_nmos w=0.3u l=0.13u
xpf0a rb4 sp0 fa vdd sg13_lv_pmos w=0.6u l=0.13u
xnf0b rb3 sp0 fa vss sg13_lv_nmos w=0.3u l=0.13u
xpf0b rb3 sn0 fa vdd sg13_lv_pmos w=0.6u l=0.13u
xnf1a rb2 sn0 fb vss sg13_lv_nmos w=0.3u l=0.13u
xpf1a rb2 sp0 fb vdd sg13_lv_pmos w=0.6u l=0.13u
xnf1b rb1 sp0 fb vss sg13_lv_nmos w=0.3u l=0.13u
xpf1b rb1 sn0 fb vdd sg13_lv_pmos w=0.6u l=0.13u
xnf2a fa sn1 fm vss sg13_lv_nmos w=0.3u l=0.13u
xpf2a fa sp1 fm vdd sg13_lv_pmos w=0.6u l=0.13u
xnf2b fb sp1 fm vss sg13_lv_nmos w=0.3u l=0.13u
xpf2b fb sn1 fm vdd sg13_lv_pmos w=0.6u l=0.13u

* coarse mux: s[4:2] = v selects tap 4v + 4
xnc0a tb4 sn2 ca vss sg13_lv_nmos w=0.3u l=0.13u
xpc0a tb4 sp2 ca vdd sg13_lv_pmos w=0.6u l=0.13u
xnc0b tb8 sp2 ca vss sg13_lv_nmos w=0.3u l=0.13u
xpc0b tb8 sn2 ca vdd sg13_lv_pmos w=0.6u l=0.13u
xnc1a tb12 sn2 cb vss sg13_lv_nmos w=0.3u l=0.13u
xpc1a tb12 sp2 cb vdd sg13_lv_pmos w=0.6u l=0.13u
xnc1b tb16 sp2 cb vss sg13_lv_nmos w=0.3u l=0.13u
xpc1b tb16 sn2 cb vdd sg13_lv_pmos w=0.6u l=0.13u
xnc2a tb20 sn2 cc vss sg13_lv_nmos w=0.3u l=0.13u
xpc2a tb20 sp2 cc vdd sg13_lv_pmos w=0.6u l=0.13u
xnc2b tb24 sp2 cc vss sg13_lv_nmos w=0.3u l=0.13u
xpc2b tb24 sn2 cc vdd sg13_lv_pmos w=0.6u l=0.13u
xnc3a tb28 sn2 cd vss sg13_lv_nmos w=0.3u l=0.13u
xpc3a tb28 sp2 cd vdd sg13_lv_pmos w=0.6u l=0.13u
xnc3b tb32 sp2 cd vss sg13_lv_nmos w=0.3u l=0.13u
xpc3b tb32 sn2 cd vdd sg13_lv_pmos w=0.6u l=0.13u
xnc4a ca sn3 ce vss sg13_lv_nmos w=0.3u l=0.13u
xpc4a ca sp3 ce vdd sg13_lv_pmos w=0.6u l=0.13u
xnc4b cb sp3 ce vss sg13_lv_nmos w=0.3u l=0.13u
xpc4b cb sn3 ce vdd sg13_lv_pmos w=0.6u l=0.13u
xnc5a cc sn3 cf vss sg13_lv_nmos w=0.3u l=0.13u
xpc5a cc sp3 cf vdd sg13_lv_pmos w=0.6u l=0.13u
xnc5b cd sp3 cf vss sg13_lv_nmos w=0.3u l=0.13u
xpc5b cd sn3 cf vdd sg13_lv_pmos w=0.6u l=0.13u
xnc6a ce sn4 cm vss sg13_lv_nmos w=0.3u l=0.13u
xpc6a ce sp4 cm vdd sg13_lv_pmos w=0.6u l=0.13u
xnc6b cf sp4 cm vss sg13_lv_nmos w=0.3u l=0.13u
xpc6b cf sn4 cm vdd sg13_lv_pmos w=0.6u l=0.13u

* restore
* The fine path (buffer, two pass-gate levels, one inverter) and the coarse path (buffer, three levels,
* two inverters) end in the same inverter, so both majority inputs have sharp edges.
* cfm holds the fine edge back by part of a stage. With the fine edge first, the two edges of code 32
* came within 40 ps of each other and the majority gate stretched it by up to a stage.
xnf2 fr fm vss vss sg13_lv_nmos w=1.5u l=0.13u $ fast edges into the 9 um of fr gates
xpf2 fr fm vdd vdd sg13_lv_pmos w=3u l=0.13u
xnq1 cq cm vss vss sg13_lv_nmos w=0.5u l=0.13u
xpq1 cq cm vdd vdd sg13_lv_pmos w=1u l=0.13u
xnq2 cr cq vss vss sg13_lv_nmos w=1.5u l=0.13u $ the same drive as xnf2
xpq2 cr cq vdd vdd sg13_lv_pmos w=3u l=0.13u
cfm fm vss 2f $ about a third of a stage at tt

* majority gate x = MAJ(fine, coarse, code5) on the inverted inputs fr, cr and cn5, half the old widths
xna1 na fr vss vss sg13_lv_nmos w=2u l=0.13u $ series pair, on before the coarse edge; drives x1 only
xnb1 x cr na vss sg13_lv_nmos w=1u l=0.13u $ sets the coarse edge
xnc nc cn5 vss vss sg13_lv_nmos w=1u l=0.13u
xna2 x fr nc vss sg13_lv_nmos w=1u l=0.13u $ sets the fine edge
xnb2 x cr nc vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pair, acts only near the seam
xpa1 pa fr vdd vdd sg13_lv_pmos w=4u l=0.13u
xpb1 x cr pa vdd sg13_lv_pmos w=2u l=0.13u
xpc pc cn5 vdd vdd sg13_lv_pmos w=2u l=0.13u
xpa2 x fr pc vdd sg13_lv_pmos w=2u l=0.13u
xpb2 x cr pc vdd sg13_lv_pmos w=0.6u l=0.13u
cx x vss 2f $ estimated wire load

* phase 1 driver into about 0.7 pF
xnd1 x1 x vss vss sg13_lv_nmos w=1u l=0.13u $ taper of about 3 a stage
xpd1 x1 x vdd vdd sg13_lv_pmos w=2u l=0.13u
xnd2 x2 x1 vss vss sg13_lv_nmos w=2u l=0.13u
xpd2 x2 x1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xnd3 x3 x2 vss vss sg13_lv_nmos w=5u l=0.13u
xpd3 x3 x2 vdd vdd sg13_lv_pmos w=10u l=0.13u
xnd4 ph1 x3 vss vss sg13_lv_nmos w=12u l=0.13u $ rail-to-rail edges into 18 switch gates and 100 fF
xpd4 ph1 x3 vdd vdd sg13_lv_pmos w=36u l=0.13u

* phase 2 = x1 AND NOT ph1: it falls three stages after x, before ph1 (four stages) rises, and rises only
* after ph1 itself has fallen
xnf ph1b ph1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ senses the loaded ph1 net
xpf ph1b ph1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnz1 z x1 nz vss sg13_lv_nmos w=3u l=0.13u $ drives the 18 um phase-2 inverter
xnz2 nz ph1b vss vss sg13_lv_nmos w=3u l=0.13u
xpz1 z x1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xpz2 z ph1b vdd vdd sg13_lv_pmos w=4u l=0.13u
xne ph2 z vss vss sg13_lv_nmos w=10u l=0.13u $ 18 gates of 5 um and 100 fF
xpe ph2 z vdd vdd sg13_lv_pmos w=8u l=0.13u
.ends duty_gen
