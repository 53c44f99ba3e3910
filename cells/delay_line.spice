* Current-starved delay line: 32 non-inverting stages, fine taps at r1 to r4, coarse taps every fourth stage
.subckt delay_line in r1 r2 r3 r4 tap4 tap8 tap12 tap16 tap20 tap24 tap28 tap32 ib vdd vss

* bias
* The bias block pulls 40 uA out of ib, so ib is the gate line of the starving sources.
* The diodes have the starving devices' length, because with 0.3 um diodes against 0.2 um sources the
* NMOS share fell at fast_cold and the heavily loaded taps slowed there.
* Each bias device is four fingers of the unit that sets the starving ratio, so the gate lines settle
* within 0.3 us of a supply ramp. At 1.32 V and -40 C the injector leaves the diode 11 % of the sink,
* and vbn's capacitor charges only from that copy.
xpd ib ib vdd vdd sg13_lv_pmos w=2u l=0.2u ng=4 $ 0.5 um fingers, each a twentieth of a starving source
xpm vbn ib vdd vdd sg13_lv_pmos w=2u l=0.2u ng=4 $ copies the diode current
xnd vbn vbn vss vss sg13_lv_nmos w=1.2u l=0.2u ng=4
* The injector adds current into ib that grows with VDD and with fast devices, which takes the
* same share out of the starving current. The CMOS part of the stage delay is fastest exactly there,
* so the span moves less across the corners than a plain mirror would let it.
xinj ib vss vdd vdd sg13_lv_pmos w=1.2u l=1.5u ng=4 $ 1.5 um sets fast_cold's span against slow_cold's
xcbp vdd ib cap_cmim w=40u l=40u $ 2.4 pF, holds the line against the stages' gate coupling
xcbn vbn vss cap_cmim w=28.3u l=28.3u $ 1.2 pF, so vbn is charged in time after a supply ramp

* starving sources
* Stage k and stage k + 16 share one PMOS and one NMOS source. An edge needs about 16 stage delays to
* get from one to the other, so the two never draw at the same time and the shared node settles
* in between. Sharing with the next stage instead would let a stage pre-discharge its neighbour.
xps1 ps1 ib vdd vdd sg13_lv_pmos w=10u l=0.2u $ five times the diode; the stages are mostly load-limited, and narrower sources cost slow_cold its code-0 pulse
xns1 ns1 vbn vss vss sg13_lv_nmos w=5.26u l=0.2u $ the same current from vbn
xps2 ps2 ib vdd vdd sg13_lv_pmos w=10u l=0.2u
xns2 ns2 vbn vss vss sg13_lv_nmos w=5.26u l=0.2u
xps3 ps3 ib vdd vdd sg13_lv_pmos w=10u l=0.2u
xns3 ns3 vbn vss vss sg13_lv_nmos w=5.26u l=0.2u
xps4 ps4 ib vdd vdd sg13_lv_pmos w=10u l=0.2u
xns4 ns4 vbn vss vss sg13_lv_nmos w=5.26u l=0.2u
xps5 ps5 ib vdd vdd sg13_lv_pmos w=10u l=0.2u
xns5 ns5 vbn vss vss sg13_lv_nmos w=5.26u l=0.2u
xps6 ps6 ib vdd vdd sg13_lv_pmos w=10u l=0.2u
xns6 ns6 vbn vss vss sg13_lv_nmos w=5.26u l=0.2u
xps7 ps7 ib vdd vdd sg13_lv_pmos w=10u l=0.2u
xns7 ns7 vbn vss vss sg13_lv_nmos w=5.26u l=0.2u
xps8 ps8 ib vdd vdd sg13_lv_pmos w=10u l=0.2u
xns8 ns8 vbn vss vss sg13_lv_nmos w=5.26u l=0.2u
xps9 ps9 ib vdd vdd sg13_lv_pmos w=10u l=0.2u
xns9 ns9 vbn vss vss sg13_lv_nmos w=5.26u l=0.2u
xps10 ps10 ib vdd vdd sg13_lv_pmos w=10u l=0.2u
xns10 ns10 vbn vss vss sg13_lv_nmos w=5.26u l=0.2u
xps11 ps11 ib vdd vdd sg13_lv_pmos w=10u l=0.2u
xns11 ns11 vbn vss vss sg13_lv_nmos w=5.26u l=0.2u
xps12 ps12 ib vdd vdd sg13_lv_pmos w=10u l=0.2u
xns12 ns12 vbn vss vss sg13_lv_nmos w=5.26u l=0.2u
xps13 ps13 ib vdd vdd sg13_lv_pmos w=10u l=0.2u
xns13 ns13 vbn vss vss sg13_lv_nmos w=5.26u l=0.2u
xps14 ps14 ib vdd vdd sg13_lv_pmos w=10u l=0.2u
xns14 ns14 vbn vss vss sg13_lv_nmos w=5.26u l=0.2u
xps15 ps15 ib vdd vdd sg13_lv_pmos w=10u l=0.2u
xns15 ns15 vbn vss vss sg13_lv_nmos w=5.26u l=0.2u
xps16 ps16 ib vdd vdd sg13_lv_pmos w=10u l=0.2u
xns16 ns16 vbn vss vss sg13_lv_nmos w=5.26u l=0.2u

* stages
* A stage is two equal inverters on one pair of starving sources. Every transition is starved, and the
* two inverters load the sources on opposite clock edges, so a stage delays both edges alike. By the
* same symmetry the middle node r sits half a stage after the stage input, summed over the two edges.
* r1 to r4 and every fourth tap carry one minimum buffer gate (about 0.9 fF) in the generator.
* Matching capacitors on the other nodes evened the steps but pushed slow_cold past the span limit,
* so the four fine stages run a little slower and the step at each coarse tap change is the smaller one.
xpa1 r1 in ps1 vdd sg13_lv_pmos w=1u l=0.13u $ first inverter; small switches keep the line's current low
xna1 r1 in ns1 vss sg13_lv_nmos w=0.4u l=0.13u
xpb1 tap1 r1 ps1 vdd sg13_lv_pmos w=1u l=0.13u $ second inverter, r to the tap
xnb1 tap1 r1 ns1 vss sg13_lv_nmos w=0.4u l=0.13u
cr1 r1 vss 0.5f $ estimated wire load
ct1 tap1 vss 0.5f $ estimated wire load
xpa2 r2 tap1 ps2 vdd sg13_lv_pmos w=1u l=0.13u
xna2 r2 tap1 ns2 vss sg13_lv_nmos w=0.4u l=0.13u
xpb2 tap2 r2 ps2 vdd sg13_lv_pmos w=1u l=0.13u
xnb2 tap2 r2 ns2 vss sg13_lv_nmos w=0.4u l=0.13u
cr2 r2 vss 0.5f
ct2 tap2 vss 0.5f
xpa3 r3 tap2 ps3 vdd sg13_lv_pmos w=1u l=0.13u
xna3 r3 tap2 ns3 vss sg13_lv_nmos w=0.4u l=0.13u
xpb3 tap3 r3 ps3 vdd sg13_lv_pmos w=1u l=0.13u
xnb3 tap3 r3 ns3 vss sg13_lv_nmos w=0.4u l=0.13u
cr3 r3 vss 0.5f
ct3 tap3 vss 0.5f
xpa4 r4 tap3 ps4 vdd sg13_lv_pmos w=1u l=0.13u
xna4 r4 tap3 ns4 vss sg13_lv_nmos w=0.4u l=0.13u
xpb4 tap4 r4 ps4 vdd sg13_lv_pmos w=1u l=0.13u
xnb4 tap4 r4 ns4 vss sg13_lv_nmos w=0.4u l=0.13u
cr4 r4 vss 0.5f
ct4 tap4 vss 0.5f
xpa5 r5 tap4 ps5 vdd sg13_lv_pmos w=1u l=0.13u
xna5 r5 tap4 ns5 vss sg13_lv_nmos w=0.4u l=0.13u
xpb5 tap5 r5 ps5 vdd sg13_lv_pmos w=1u l=0.13u
xnb5 tap5 r5 ns5 vss sg13_lv_nmos w=0.4u l=0.13u
cr5 r5 vss 0.5f
ct5 tap5 vss 0.5f
xpa6 r6 tap5 ps6 vdd sg13_lv_pmos w=1u l=0.13u
xna6 r6 tap5 ns6 vss sg13_lv_nmos w=0.4u l=0.13u
xpb6 tap6 r6 ps6 vdd sg13_lv_pmos w=1u l=0.13u
xnb6 tap6 r6 ns6 vss sg13_lv_nmos w=0.4u l=0.13u
cr6 r6 vss 0.5f
ct6 tap6 vss 0.5f
xpa7 r7 tap6 ps7 vdd sg13_lv_pmos w=1u l=0.13u
xna7 r7 tap6 ns7 vss sg13_lv_nmos w=0.4u l=0.13u
xpb7 tap7 r7 ps7 vdd sg13_lv_pmos w=1u l=0.13u
xnb7 tap7 r7 ns7 vss sg13_lv_nmos w=0.4u l=0.13u
cr7 r7 vss 0.5f
ct7 tap7 vss 0.5f
xpa8 r8 tap7 ps8 vdd sg13_lv_pmos w=1u l=0.13u
xna8 r8 tap7 ns8 vss sg13_lv_nmos w=0.4u l=0.13u
xpb8 tap8 r8 ps8 vdd sg13_lv_pmos w=1u l=0.13u
xnb8 tap8 r8 ns8 vss sg13_lv_nmos w=0.4u l=0.13u
cr8 r8 vss 0.5f
ct8 tap8 vss 0.5f
xpa9 r9 tap8 ps9 vdd sg13_lv_pmos w=1u l=0.13u
xna9 r9 tap8 ns9 vss sg13_lv_nmos w=0.4u l=0.13u
xpb9 tap9 r9 ps9 vdd sg13_lv_pmos w=1u l=0.13u
xnb9 tap9 r9 ns9 vss sg13_lv_nmos w=0.4u l=0.13u
cr9 r9 vss 0.5f
ct9 tap9 vss 0.5f
xpa10 r10 tap9 ps10 vdd sg13_lv_pmos w=1u l=0.13u
xna10 r10 tap9 ns10 vss sg13_lv_nmos w=0.4u l=0.13u
xpb10 tap10 r10 ps10 vdd sg13_lv_pmos w=1u l=0.13u
xnb10 tap10 r10 ns10 vss sg13_lv_nmos w=0.4u l=0.13u
cr10 r10 vss 0.5f
ct10 tap10 vss 0.5f
xpa11 r11 tap10 ps11 vdd sg13_lv_pmos w=1u l=0.13u
xna11 r11 tap10 ns11 vss sg13_lv_nmos w=0.4u l=0.13u
xpb11 tap11 r11 ps11 vdd sg13_lv_pmos w=1u l=0.13u
xnb11 tap11 r11 ns11 vss sg13_lv_nmos w=0.4u l=0.13u
cr11 r11 vss 0.5f
ct11 tap11 vss 0.5f
xpa12 r12 tap11 ps12 vdd sg13_lv_pmos w=1u l=0.13u
xna12 r12 tap11 ns12 vss sg13_lv_nmos w=0.4u l=0.13u
xpb12 tap12 r12 ps12 vdd sg13_lv_pmos w=1u l=0.13u
xnb12 tap12 r12 ns12 vss sg13_lv_nmos w=0.4u l=0.13u
cr12 r12 vss 0.5f
ct12 tap12 vss 0.5f
xpa13 r13 tap12 ps13 vdd sg13_lv_pmos w=1u l=0.13u
xna13 r13 tap12 ns13 vss sg13_lv_nmos w=0.4u l=0.13u
xpb13 tap13 r13 ps13 vdd sg13_lv_pmos w=1u l=0.13u
xnb13 tap13 r13 ns13 vss sg13_lv_nmos w=0.4u l=0.13u
cr13 r13 vss 0.5f
ct13 tap13 vss 0.5f
xpa14 r14 tap13 ps14 vdd sg13_lv_pmos w=1u l=0.13u
xna14 r14 tap13 ns14 vss sg13_lv_nmos w=0.4u l=0.13u
xpb14 tap14 r14 ps14 vdd sg13_lv_pmos w=1u l=0.13u
xnb14 tap14 r14 ns14 vss sg13_lv_nmos w=0.4u l=0.13u
cr14 r14 vss 0.5f
ct14 tap14 vss 0.5f
xpa15 r15 tap14 ps15 vdd sg13_lv_pmos w=1u l=0.13u
xna15 r15 tap14 ns15 vss sg13_lv_nmos w=0.4u l=0.13u
xpb15 tap15 r15 ps15 vdd sg13_lv_pmos w=1u l=0.13u
xnb15 tap15 r15 ns15 vss sg13_lv_nmos w=0.4u l=0.13u
cr15 r15 vss 0.5f
ct15 tap15 vss 0.5f
xpa16 r16 tap15 ps16 vdd sg13_lv_pmos w=1u l=0.13u
xna16 r16 tap15 ns16 vss sg13_lv_nmos w=0.4u l=0.13u
xpb16 tap16 r16 ps16 vdd sg13_lv_pmos w=1u l=0.13u
xnb16 tap16 r16 ns16 vss sg13_lv_nmos w=0.4u l=0.13u
cr16 r16 vss 0.5f
ct16 tap16 vss 0.5f
xpa17 r17 tap16 ps1 vdd sg13_lv_pmos w=1u l=0.13u
xna17 r17 tap16 ns1 vss sg13_lv_nmos w=0.4u l=0.13u
xpb17 tap17 r17 ps1 vdd sg13_lv_pmos w=1u l=0.13u
xnb17 tap17 r17 ns1 vss sg13_lv_nmos w=0.4u l=0.13u
cr17 r17 vss 0.5f
ct17 tap17 vss 0.5f
xpa18 r18 tap17 ps2 vdd sg13_lv_pmos w=1u l=0.13u
xna18 r18 tap17 ns2 vss sg13_lv_nmos w=0.4u l=0.13u
xpb18 tap18 r18 ps2 vdd sg13_lv_pmos w=1u l=0.13u
xnb18 tap18 r18 ns2 vss sg13_lv_nmos w=0.4u l=0.13u
cr18 r18 vss 0.5f
ct18 tap18 vss 0.5f
xpa19 r19 tap18 ps3 vdd sg13_lv_pmos w=1u l=0.13u
xna19 r19 tap18 ns3 vss sg13_lv_nmos w=0.4u l=0.13u
xpb19 tap19 r19 ps3 vdd sg13_lv_pmos w=1u l=0.13u
xnb19 tap19 r19 ns3 vss sg13_lv_nmos w=0.4u l=0.13u
cr19 r19 vss 0.5f
ct19 tap19 vss 0.5f
xpa20 r20 tap19 ps4 vdd sg13_lv_pmos w=1u l=0.13u
xna20 r20 tap19 ns4 vss sg13_lv_nmos w=0.4u l=0.13u
xpb20 tap20 r20 ps4 vdd sg13_lv_pmos w=1u l=0.13u
xnb20 tap20 r20 ns4 vss sg13_lv_nmos w=0.4u l=0.13u
cr20 r20 vss 0.5f
ct20 tap20 vss 0.5f
xpa21 r21 tap20 ps5 vdd sg13_lv_pmos w=1u l=0.13u
xna21 r21 tap20 ns5 vss sg13_lv_nmos w=0.4u l=0.13u
xpb21 tap21 r21 ps5 vdd sg13_lv_pmos w=1u l=0.13u
xnb21 tap21 r21 ns5 vss sg13_lv_nmos w=0.4u l=0.13u
cr21 r21 vss 0.5f
ct21 tap21 vss 0.5f
xpa22 r22 tap21 ps6 vdd sg13_lv_pmos w=1u l=0.13u
xna22 r22 tap21 ns6 vss sg13_lv_nmos w=0.4u l=0.13u
xpb22 tap22 r22 ps6 vdd sg13_lv_pmos w=1u l=0.13u
xnb22 tap22 r22 ns6 vss sg13_lv_nmos w=0.4u l=0.13u
cr22 r22 vss 0.5f
ct22 tap22 vss 0.5f
xpa23 r23 tap22 ps7 vdd sg13_lv_pmos w=1u l=0.13u
xna23 r23 tap22 ns7 vss sg13_lv_nmos w=0.4u l=0.13u
xpb23 tap23 r23 ps7 vdd sg13_lv_pmos w=1u l=0.13u
xnb23 tap23 r23 ns7 vss sg13_lv_nmos w=0.4u l=0.13u
cr23 r23 vss 0.5f
ct23 tap23 vss 0.5f
xpa24 r24 tap23 ps8 vdd sg13_lv_pmos w=1u l=0.13u
xna24 r24 tap23 ns8 vss sg13_lv_nmos w=0.4u l=0.13u
xpb24 tap24 r24 ps8 vdd sg13_lv_pmos w=1u l=0.13u
xnb24 tap24 r24 ns8 vss sg13_lv_nmos w=0.4u l=0.13u
cr24 r24 vss 0.5f
ct24 tap24 vss 0.5f
xpa25 r25 tap24 ps9 vdd sg13_lv_pmos w=1u l=0.13u
xna25 r25 tap24 ns9 vss sg13_lv_nmos w=0.4u l=0.13u
xpb25 tap25 r25 ps9 vdd sg13_lv_pmos w=1u l=0.13u
xnb25 tap25 r25 ns9 vss sg13_lv_nmos w=0.4u l=0.13u
cr25 r25 vss 0.5f
ct25 tap25 vss 0.5f
xpa26 r26 tap25 ps10 vdd sg13_lv_pmos w=1u l=0.13u
xna26 r26 tap25 ns10 vss sg13_lv_nmos w=0.4u l=0.13u
xpb26 tap26 r26 ps10 vdd sg13_lv_pmos w=1u l=0.13u
xnb26 tap26 r26 ns10 vss sg13_lv_nmos w=0.4u l=0.13u
cr26 r26 vss 0.5f
ct26 tap26 vss 0.5f
xpa27 r27 tap26 ps11 vdd sg13_lv_pmos w=1u l=0.13u
xna27 r27 tap26 ns11 vss sg13_lv_nmos w=0.4u l=0.13u
xpb27 tap27 r27 ps11 vdd sg13_lv_pmos w=1u l=0.13u
xnb27 tap27 r27 ns11 vss sg13_lv_nmos w=0.4u l=0.13u
cr27 r27 vss 0.5f
ct27 tap27 vss 0.5f
xpa28 r28 tap27 ps12 vdd sg13_lv_pmos w=1u l=0.13u
xna28 r28 tap27 ns12 vss sg13_lv_nmos w=0.4u l=0.13u
xpb28 tap28 r28 ps12 vdd sg13_lv_pmos w=1u l=0.13u
xnb28 tap28 r28 ns12 vss sg13_lv_nmos w=0.4u l=0.13u
cr28 r28 vss 0.5f
ct28 tap28 vss 0.5f
xpa29 r29 tap28 ps13 vdd sg13_lv_pmos w=1u l=0.13u
xna29 r29 tap28 ns13 vss sg13_lv_nmos w=0.4u l=0.13u
xpb29 tap29 r29 ps13 vdd sg13_lv_pmos w=1u l=0.13u
xnb29 tap29 r29 ns13 vss sg13_lv_nmos w=0.4u l=0.13u
cr29 r29 vss 0.5f
ct29 tap29 vss 0.5f
xpa30 r30 tap29 ps14 vdd sg13_lv_pmos w=1u l=0.13u
xna30 r30 tap29 ns14 vss sg13_lv_nmos w=0.4u l=0.13u
xpb30 tap30 r30 ps14 vdd sg13_lv_pmos w=1u l=0.13u
xnb30 tap30 r30 ns14 vss sg13_lv_nmos w=0.4u l=0.13u
cr30 r30 vss 0.5f
ct30 tap30 vss 0.5f
xpa31 r31 tap30 ps15 vdd sg13_lv_pmos w=1u l=0.13u
xna31 r31 tap30 ns15 vss sg13_lv_nmos w=0.4u l=0.13u
xpb31 tap31 r31 ps15 vdd sg13_lv_pmos w=1u l=0.13u
xnb31 tap31 r31 ns15 vss sg13_lv_nmos w=0.4u l=0.13u
cr31 r31 vss 0.5f
ct31 tap31 vss 0.5f
xpa32 r32 tap31 ps16 vdd sg13_lv_pmos w=1u l=0.13u
xna32 r32 tap31 ns16 vss sg13_lv_nmos w=0.4u l=0.13u
xpb32 tap32 r32 ps16 vdd sg13_lv_pmos w=1u l=0.13u
xnb32 tap32 r32 ns16 vss sg13_lv_nmos w=0.4u l=0.13u
cr32 r32 vss 0.5f
ct32 tap32 vss 0.5f
* tap 32 has no next stage, so a capacitor stands in for its gates
ce tap32 vss 2.4f
.ends delay_line
