* Duty-cycle generator: delay line, 32-way tap mux with a matched clock path, majority gate, phase drivers
.subckt duty_gen clk code0 code1 code2 code3 code4 code5 ib ph1 ph2 vdd vss

* clock input
xnck1 ckb clk vss vss sg13_lv_nmos w=0.5u l=0.13u $ small load on the 50 ohm source
xpck1 ckb clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xnck2 ckin ckb vss vss sg13_lv_nmos w=0.7u l=0.13u $ same as a stage output, so stage 0 sees a tap-like edge
xpck2 ckin ckb vdd vdd sg13_lv_pmos w=1.6u l=0.13u
cwck ckin vss 1f $ estimated wire load

* delay line
xline ckin tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 sp3 sp4 ib vdd vss delay_line

* tap buffers: the tree loads only these, so a tap's load does not change with the selection
xnu1 u1 tap1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, one per tap
xpu1 u1 tap1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnu2 u2 tap2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu2 u2 tap2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnu3 u3 tap3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu3 u3 tap3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnu4 u4 tap4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu4 u4 tap4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnu5 u5 tap5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu5 u5 tap5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnu6 u6 tap6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu6 u6 tap6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnu7 u7 tap7 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu7 u7 tap7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnu8 u8 tap8 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu8 u8 tap8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnu9 u9 tap9 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu9 u9 tap9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnu10 u10 tap10 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu10 u10 tap10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnu11 u11 tap11 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu11 u11 tap11 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnu12 u12 tap12 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu12 u12 tap12 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnu13 u13 tap13 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu13 u13 tap13 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnu14 u14 tap14 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu14 u14 tap14 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnu15 u15 tap15 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu15 u15 tap15 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnu16 u16 tap16 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu16 u16 tap16 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnu17 u17 tap17 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu17 u17 tap17 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnu18 u18 tap18 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu18 u18 tap18 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnu19 u19 tap19 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu19 u19 tap19 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnu20 u20 tap20 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu20 u20 tap20 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnu21 u21 tap21 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu21 u21 tap21 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnu22 u22 tap22 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu22 u22 tap22 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnu23 u23 tap23 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu23 u23 tap23 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnu24 u24 tap24 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu24 u24 tap24 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnu25 u25 tap25 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu25 u25 tap25 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnu26 u26 tap26 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu26 u26 tap26 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnu27 u27 tap27 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu27 u27 tap27 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnu28 u28 tap28 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu28 u28 tap28 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnu29 u29 tap29 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu29 u29 tap29 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnu30 u30 tap30 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu30 u30 tap30 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnu31 u31 tap31 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu31 u31 tap31 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnu32 u32 tap32 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu32 u32 tap32 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* The clock reference is interpolated halfway between tap0 and tap1 by two weak inverters with their
* outputs joined. Codes 31 and 32 then sit half a stage either side of it, so the clock and tap edges
* never reach the gate together, and the step from 31 to 32 is still one stage.
xnr0 uref tap0 vss vss sg13_lv_nmos w=0.15u l=0.2u $ pull-up matched to pull-down, so the edge lands halfway
xpr0 uref tap0 vdd vdd sg13_lv_pmos w=0.45u l=0.2u
xnr1 uref tap1 vss vss sg13_lv_nmos w=0.15u l=0.2u
xpr1 uref tap1 vdd vdd sg13_lv_pmos w=0.45u l=0.2u

* tap select: s = code[4:0] XNOR code5, in pass devices straight from the code pins
* A transmission gate passes code[i] with code5 high, and an inverter supplied from cn5 and code5 gives its
* complement with code5 low. The code pins are static while a code is held, so their buffers drive these.
xncd5 cn5 code5 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, static input
xpcd5 cn5 code5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xtns0 code0 code5 sm0 vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, static
xtps0 code0 cn5 sm0 vdd sg13_lv_pmos w=0.6u l=0.13u
xpx0 sm0 code0 cn5 vdd sg13_lv_pmos w=0.6u l=0.13u
xnx0 sm0 code0 code5 vss sg13_lv_nmos w=0.3u l=0.13u
xtns1 code1 code5 sm1 vss sg13_lv_nmos w=0.3u l=0.13u
xtps1 code1 cn5 sm1 vdd sg13_lv_pmos w=0.6u l=0.13u
xpx1 sm1 code1 cn5 vdd sg13_lv_pmos w=0.6u l=0.13u
xnx1 sm1 code1 code5 vss sg13_lv_nmos w=0.3u l=0.13u
xtns2 code2 code5 sm2 vss sg13_lv_nmos w=0.3u l=0.13u
xtps2 code2 cn5 sm2 vdd sg13_lv_pmos w=0.6u l=0.13u
xpx2 sm2 code2 cn5 vdd sg13_lv_pmos w=0.6u l=0.13u
xnx2 sm2 code2 code5 vss sg13_lv_nmos w=0.3u l=0.13u
xtns3 code3 code5 sm3 vss sg13_lv_nmos w=0.3u l=0.13u
xtps3 code3 cn5 sm3 vdd sg13_lv_pmos w=0.6u l=0.13u
xpx3 sm3 code3 cn5 vdd sg13_lv_pmos w=0.6u l=0.13u
xnx3 sm3 code3 code5 vss sg13_lv_nmos w=0.3u l=0.13u
xtns4 code4 code5 sm4 vss sg13_lv_nmos w=0.3u l=0.13u
xtps4 code4 cn5 sm4 vdd sg13_lv_pmos w=0.6u l=0.13u
xpx4 sm4 code4 cn5 vdd sg13_lv_pmos w=0.6u l=0.13u
xnx4 sm4 code4 code5 vss sg13_lv_nmos w=0.3u l=0.13u

* select drivers: sn = not s and sp = s, each sized for the tree gates it drives
xns0a sn0 sm0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ 32 tree gates and the sp0 inverter
xps0a sn0 sm0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xns0b sp0 sn0 vss vss sg13_lv_nmos w=1u l=0.13u $ 32 tree gates
xps0b sp0 sn0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xns1a sn1 sm1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ 16 tree gates, half of bit 0's load
xps1a sn1 sm1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xns1b sp1 sn1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xps1b sp1 sn1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xns2a sn2 sm2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, 8 tree gates
xps2a sn2 sm2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xns2b sp2 sn2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xps2b sp2 sn2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xns3a sn3 sm3 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, 4 tree gates
xps3a sn3 sm3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xns3b sp3 sn3 vss vss sg13_lv_nmos w=1u l=0.13u $ 4 tree gates and 32 um of stop switch gates
xps3b sp3 sn3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xns4a sn4 sm4 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, 2 tree gates
xps4a sn4 sm4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xns4b sp4 sn4 vss vss sg13_lv_nmos w=1u l=0.13u $ 2 tree gates and 48 um of stop switch gates
xps4b sp4 sn4 vdd vdd sg13_lv_pmos w=2u l=0.13u

* tap tree: leaf i is tap i+1 (buffered and inverted), so OR mode reaches taps 1 to 32 and AND mode
* the same taps with the select complemented
xtn1_0a u1 sn0 m1_0 vss sg13_lv_nmos w=0.4u l=0.13u $ small, since only one path at a time carries an edge
xtp1_0a u1 sp0 m1_0 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn1_0b u2 sp0 m1_0 vss sg13_lv_nmos w=0.4u l=0.13u
xtp1_0b u2 sn0 m1_0 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn1_1a u3 sn0 m1_1 vss sg13_lv_nmos w=0.4u l=0.13u
xtp1_1a u3 sp0 m1_1 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn1_1b u4 sp0 m1_1 vss sg13_lv_nmos w=0.4u l=0.13u
xtp1_1b u4 sn0 m1_1 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn1_2a u5 sn0 m1_2 vss sg13_lv_nmos w=0.4u l=0.13u
xtp1_2a u5 sp0 m1_2 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn1_2b u6 sp0 m1_2 vss sg13_lv_nmos w=0.4u l=0.13u
xtp1_2b u6 sn0 m1_2 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn1_3a u7 sn0 m1_3 vss sg13_lv_nmos w=0.4u l=0.13u
xtp1_3a u7 sp0 m1_3 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn1_3b u8 sp0 m1_3 vss sg13_lv_nmos w=0.4u l=0.13u
xtp1_3b u8 sn0 m1_3 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn1_4a u9 sn0 m1_4 vss sg13_lv_nmos w=0.4u l=0.13u
xtp1_4a u9 sp0 m1_4 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn1_4b u10 sp0 m1_4 vss sg13_lv_nmos w=0.4u l=0.13u
xtp1_4b u10 sn0 m1_4 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn1_5a u11 sn0 m1_5 vss sg13_lv_nmos w=0.4u l=0.13u
xtp1_5a u11 sp0 m1_5 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn1_5b u12 sp0 m1_5 vss sg13_lv_nmos w=0.4u l=0.13u
xtp1_5b u12 sn0 m1_5 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn1_6a u13 sn0 m1_6 vss sg13_lv_nmos w=0.4u l=0.13u
xtp1_6a u13 sp0 m1_6 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn1_6b u14 sp0 m1_6 vss sg13_lv_nmos w=0.4u l=0.13u
xtp1_6b u14 sn0 m1_6 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn1_7a u15 sn0 m1_7 vss sg13_lv_nmos w=0.4u l=0.13u
xtp1_7a u15 sp0 m1_7 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn1_7b u16 sp0 m1_7 vss sg13_lv_nmos w=0.4u l=0.13u
xtp1_7b u16 sn0 m1_7 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn1_8a u17 sn0 m1_8 vss sg13_lv_nmos w=0.4u l=0.13u
xtp1_8a u17 sp0 m1_8 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn1_8b u18 sp0 m1_8 vss sg13_lv_nmos w=0.4u l=0.13u
xtp1_8b u18 sn0 m1_8 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn1_9a u19 sn0 m1_9 vss sg13_lv_nmos w=0.4u l=0.13u
xtp1_9a u19 sp0 m1_9 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn1_9b u20 sp0 m1_9 vss sg13_lv_nmos w=0.4u l=0.13u
xtp1_9b u20 sn0 m1_9 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn1_10a u21 sn0 m1_10 vss sg13_lv_nmos w=0.4u l=0.13u
xtp1_10a u21 sp0 m1_10 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn1_10b u22 sp0 m1_10 vss sg13_lv_nmos w=0.4u l=0.13u
xtp1_10b u22 sn0 m1_10 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn1_11a u23 sn0 m1_11 vss sg13_lv_nmos w=0.4u l=0.13u
xtp1_11a u23 sp0 m1_11 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn1_11b u24 sp0 m1_11 vss sg13_lv_nmos w=0.4u l=0.13u
xtp1_11b u24 sn0 m1_11 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn1_12a u25 sn0 m1_12 vss sg13_lv_nmos w=0.4u l=0.13u
xtp1_12a u25 sp0 m1_12 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn1_12b u26 sp0 m1_12 vss sg13_lv_nmos w=0.4u l=0.13u
xtp1_12b u26 sn0 m1_12 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn1_13a u27 sn0 m1_13 vss sg13_lv_nmos w=0.4u l=0.13u
xtp1_13a u27 sp0 m1_13 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn1_13b u28 sp0 m1_13 vss sg13_lv_nmos w=0.4u l=0.13u
xtp1_13b u28 sn0 m1_13 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn1_14a u29 sn0 m1_14 vss sg13_lv_nmos w=0.4u l=0.13u
xtp1_14a u29 sp0 m1_14 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn1_14b u30 sp0 m1_14 vss sg13_lv_nmos w=0.4u l=0.13u
xtp1_14b u30 sn0 m1_14 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn1_15a u31 sn0 m1_15 vss sg13_lv_nmos w=0.4u l=0.13u
xtp1_15a u31 sp0 m1_15 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn1_15b u32 sp0 m1_15 vss sg13_lv_nmos w=0.4u l=0.13u
xtp1_15b u32 sn0 m1_15 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn2_0a m1_0 sn1 m2_0 vss sg13_lv_nmos w=0.4u l=0.13u
xtp2_0a m1_0 sp1 m2_0 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn2_0b m1_1 sp1 m2_0 vss sg13_lv_nmos w=0.4u l=0.13u
xtp2_0b m1_1 sn1 m2_0 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn2_1a m1_2 sn1 m2_1 vss sg13_lv_nmos w=0.4u l=0.13u
xtp2_1a m1_2 sp1 m2_1 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn2_1b m1_3 sp1 m2_1 vss sg13_lv_nmos w=0.4u l=0.13u
xtp2_1b m1_3 sn1 m2_1 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn2_2a m1_4 sn1 m2_2 vss sg13_lv_nmos w=0.4u l=0.13u
xtp2_2a m1_4 sp1 m2_2 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn2_2b m1_5 sp1 m2_2 vss sg13_lv_nmos w=0.4u l=0.13u
xtp2_2b m1_5 sn1 m2_2 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn2_3a m1_6 sn1 m2_3 vss sg13_lv_nmos w=0.4u l=0.13u
xtp2_3a m1_6 sp1 m2_3 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn2_3b m1_7 sp1 m2_3 vss sg13_lv_nmos w=0.4u l=0.13u
xtp2_3b m1_7 sn1 m2_3 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn2_4a m1_8 sn1 m2_4 vss sg13_lv_nmos w=0.4u l=0.13u
xtp2_4a m1_8 sp1 m2_4 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn2_4b m1_9 sp1 m2_4 vss sg13_lv_nmos w=0.4u l=0.13u
xtp2_4b m1_9 sn1 m2_4 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn2_5a m1_10 sn1 m2_5 vss sg13_lv_nmos w=0.4u l=0.13u
xtp2_5a m1_10 sp1 m2_5 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn2_5b m1_11 sp1 m2_5 vss sg13_lv_nmos w=0.4u l=0.13u
xtp2_5b m1_11 sn1 m2_5 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn2_6a m1_12 sn1 m2_6 vss sg13_lv_nmos w=0.4u l=0.13u
xtp2_6a m1_12 sp1 m2_6 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn2_6b m1_13 sp1 m2_6 vss sg13_lv_nmos w=0.4u l=0.13u
xtp2_6b m1_13 sn1 m2_6 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn2_7a m1_14 sn1 m2_7 vss sg13_lv_nmos w=0.4u l=0.13u
xtp2_7a m1_14 sp1 m2_7 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn2_7b m1_15 sp1 m2_7 vss sg13_lv_nmos w=0.4u l=0.13u
xtp2_7b m1_15 sn1 m2_7 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn3_0a m2_0 sn2 m3_0 vss sg13_lv_nmos w=0.4u l=0.13u
xtp3_0a m2_0 sp2 m3_0 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn3_0b m2_1 sp2 m3_0 vss sg13_lv_nmos w=0.4u l=0.13u
xtp3_0b m2_1 sn2 m3_0 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn3_1a m2_2 sn2 m3_1 vss sg13_lv_nmos w=0.4u l=0.13u
xtp3_1a m2_2 sp2 m3_1 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn3_1b m2_3 sp2 m3_1 vss sg13_lv_nmos w=0.4u l=0.13u
xtp3_1b m2_3 sn2 m3_1 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn3_2a m2_4 sn2 m3_2 vss sg13_lv_nmos w=0.4u l=0.13u
xtp3_2a m2_4 sp2 m3_2 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn3_2b m2_5 sp2 m3_2 vss sg13_lv_nmos w=0.4u l=0.13u
xtp3_2b m2_5 sn2 m3_2 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn3_3a m2_6 sn2 m3_3 vss sg13_lv_nmos w=0.4u l=0.13u
xtp3_3a m2_6 sp2 m3_3 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn3_3b m2_7 sp2 m3_3 vss sg13_lv_nmos w=0.4u l=0.13u
xtp3_3b m2_7 sn2 m3_3 vdd sg13_lv_pmos w=0.8u l=0.13u
* restore the edges halfway down the tree
xnr3_0 b3_0 m3_0 vss vss sg13_lv_nmos w=0.6u l=0.13u $ drives three more gates in series
xpr3_0 b3_0 m3_0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xnr3_1 b3_1 m3_1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpr3_1 b3_1 m3_1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xnr3_2 b3_2 m3_2 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpr3_2 b3_2 m3_2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xnr3_3 b3_3 m3_3 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpr3_3 b3_3 m3_3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xtn4_0a b3_0 sn3 m4_0 vss sg13_lv_nmos w=0.4u l=0.13u
xtp4_0a b3_0 sp3 m4_0 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn4_0b b3_1 sp3 m4_0 vss sg13_lv_nmos w=0.4u l=0.13u
xtp4_0b b3_1 sn3 m4_0 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn4_1a b3_2 sn3 m4_1 vss sg13_lv_nmos w=0.4u l=0.13u
xtp4_1a b3_2 sp3 m4_1 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn4_1b b3_3 sp3 m4_1 vss sg13_lv_nmos w=0.4u l=0.13u
xtp4_1b b3_3 sn3 m4_1 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn5_0a m4_0 sn4 m5_0 vss sg13_lv_nmos w=0.4u l=0.13u
xtp5_0a m4_0 sp4 m5_0 vdd sg13_lv_pmos w=0.8u l=0.13u
xtn5_0b m4_1 sp4 m5_0 vss sg13_lv_nmos w=0.4u l=0.13u
xtp5_0b m4_1 sn4 m5_0 vdd sg13_lv_pmos w=0.8u l=0.13u
* sixth gate, as on the clock path, and the off gate its node carries
xtntm m5_0 vdd tsel vss sg13_lv_nmos w=0.4u l=0.13u
xtptm m5_0 vss tsel vdd sg13_lv_pmos w=0.8u l=0.13u
xtntmo tsel vss vss vss sg13_lv_nmos w=0.4u l=0.13u
xtptmo tsel vdd vss vdd sg13_lv_pmos w=0.8u l=0.13u
ctsel tsel vss 1f $ estimated wire load
* three inverters give the gate fast input edges, which a tap edge half a stage from a clock edge needs
xntsel ta tsel vss vss sg13_lv_nmos w=0.6u l=0.13u
xptsel ta tsel vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xnta tb ta vss vss sg13_lv_nmos w=1u l=0.13u
xpta tb ta vdd vdd sg13_lv_pmos w=2u l=0.13u
xntb tapr tb vss vss sg13_lv_nmos w=2u l=0.13u $ into the 2 and 4 um gate devices
xptb tapr tb vdd vdd sg13_lv_pmos w=4u l=0.13u

* clock path: gates always on, each node loaded with the off gate its tree node would see
xtnc1 uref vdd c1 vss sg13_lv_nmos w=0.4u l=0.13u
xtpc1 uref vss c1 vdd sg13_lv_pmos w=0.8u l=0.13u
xtnc1o c1 vss vss vss sg13_lv_nmos w=0.4u l=0.13u
xtpc1o c1 vdd vss vdd sg13_lv_pmos w=0.8u l=0.13u
xtnc2 c1 vdd c2 vss sg13_lv_nmos w=0.4u l=0.13u
xtpc2 c1 vss c2 vdd sg13_lv_pmos w=0.8u l=0.13u
xtnc2o c2 vss vss vss sg13_lv_nmos w=0.4u l=0.13u
xtpc2o c2 vdd vss vdd sg13_lv_pmos w=0.8u l=0.13u
xtnc3 c2 vdd c3 vss sg13_lv_nmos w=0.4u l=0.13u
xtpc3 c2 vss c3 vdd sg13_lv_pmos w=0.8u l=0.13u
xtnc3o c3 vss vss vss sg13_lv_nmos w=0.4u l=0.13u
xtpc3o c3 vdd vss vdd sg13_lv_pmos w=0.8u l=0.13u
xnrc3 cb3 c3 vss vss sg13_lv_nmos w=0.6u l=0.13u
xprc3 cb3 c3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xtnc4 cb3 vdd c4 vss sg13_lv_nmos w=0.4u l=0.13u
xtpc4 cb3 vss c4 vdd sg13_lv_pmos w=0.8u l=0.13u
xtnc4o c4 vss vss vss sg13_lv_nmos w=0.4u l=0.13u
xtpc4o c4 vdd vss vdd sg13_lv_pmos w=0.8u l=0.13u
xtnc5 c4 vdd c5 vss sg13_lv_nmos w=0.4u l=0.13u
xtpc5 c4 vss c5 vdd sg13_lv_pmos w=0.8u l=0.13u
xtnc5o c5 vss vss vss sg13_lv_nmos w=0.4u l=0.13u
xtpc5o c5 vdd vss vdd sg13_lv_pmos w=0.8u l=0.13u
xtncsel c5 vdd csel vss sg13_lv_nmos w=0.4u l=0.13u
xtpcsel c5 vss csel vdd sg13_lv_pmos w=0.8u l=0.13u
xtncselo csel vss vss vss sg13_lv_nmos w=0.4u l=0.13u
xtpcselo csel vdd vss vdd sg13_lv_pmos w=0.8u l=0.13u
ccsel csel vss 1f $ estimated wire load
xncsel ca csel vss vss sg13_lv_nmos w=0.6u l=0.13u
xpcsel ca csel vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xnca cb ca vss vss sg13_lv_nmos w=1u l=0.13u
xpca cb ca vdd vdd sg13_lv_pmos w=2u l=0.13u
xncb clkr cb vss vss sg13_lv_nmos w=2u l=0.13u
xpcb clkr cb vdd vdd sg13_lv_pmos w=4u l=0.13u

* mirror majority gate on the inverted clock and tap: x = MAJ(clk, tap, code5), which is clk OR tap
* with code5 high and clk AND tap with code5 low. Every edge goes through two devices in series.
* The clock devices of the series pairs are doubled, so they are fully on when a tap edge follows half a
* stage later, and the tap devices of the parallel pairs are narrow, so such a tap edge does not hasten
* the clock edge through them.
xna1 na clkr vss vss sg13_lv_nmos w=4u l=0.13u $ series pair, on before the tap edge
xnb1 x tapr na vss sg13_lv_nmos w=2u l=0.13u $ sets the tap edge
xnc nc cn5 vss vss sg13_lv_nmos w=2u l=0.13u
xna2 x clkr nc vss sg13_lv_nmos w=2u l=0.13u $ sets the clock edge
xnb2 x tapr nc vss sg13_lv_nmos w=0.6u l=0.13u $ parallel pair, acts only near the seam
xpa1 pa clkr vdd vdd sg13_lv_pmos w=8u l=0.13u
xpb1 x tapr pa vdd sg13_lv_pmos w=4u l=0.13u
xpc pc cn5 vdd vdd sg13_lv_pmos w=4u l=0.13u
xpa2 x clkr pc vdd sg13_lv_pmos w=4u l=0.13u
xpb2 x tapr pc vdd sg13_lv_pmos w=1.2u l=0.13u
* gate load that makes up the width the tap input lacks, so clkr and tapr switch at the same speed
xnbl vss tapr vss vss sg13_lv_nmos w=3.4u l=0.13u
xpbl vdd tapr vdd vdd sg13_lv_pmos w=6.8u l=0.13u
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
