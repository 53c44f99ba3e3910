* Current-starved delay line: 33 non-inverting stages with a tap after each, the far ones stopped by the tap select
.subckt delay_line in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 sp3 sp4 ib vdd vss

* bias
* The bias block pulls 10 uA out of ib, so ib is the gate line of the PMOS starving devices.
xpd ib ib vdd vdd sg13_lv_pmos w=0.5u l=0.3u $ small diode, so the starving ratio stays moderate
xpm vbn ib vdd vdd sg13_lv_pmos w=0.5u l=0.3u $ copies the diode current
xnd vbn vbn vss vss sg13_lv_nmos w=0.3u l=0.3u
* The injector adds current into ib that grows with VDD and with fast devices, which takes the
* same share out of the starving current. The CMOS part of the stage delay is fastest exactly there,
* so the span moves less across the corners than a plain mirror would let it.
xinj ib vss vdd vdd sg13_lv_pmos w=0.3u l=2u $ about half the reference at tt
xcbp vdd ib cap_cmim w=40u l=40u $ 2.4 pF, holds the line against the stages' gate coupling
xcbn vbn vss cap_cmim w=40u l=40u

* stages: a starved inverter onto the ramp node r, then an inverter onto the tap
* The output inverters of stages 9, 17 and 25 are NAND gates that the tap select turns off (sp3 and sp4
* are its bits 3 and 4, and the selected tap is the select plus one). A stopped tap is held high, so every
* stage after it holds still. They stop for a select below 8, 16 and 24, where the stage's own tap is not
* selected and its starved half still runs as the load of the tap before it.
* A stop switch in the starved path would slow its stage by its drop, and more so at the slow corners,
* where its source sits at p well below the rail. A 2.2 um switch there moved a stage by 2.4 ps at tt and
* by 25 ps at slow_cold, so the switches sit in the output inverters instead.
xpc0 p0 ib vdd vdd sg13_lv_pmos w=8u l=0.3u $ starving source, 16 times the diode, at the rail
xps0 r0 in p0 vdd sg13_lv_pmos w=1.5u l=0.13u $ input switch next to the ramp node, wide enough not to limit the current
xns0 r0 in q0 vss sg13_lv_nmos w=0.6u l=0.13u
xnc0 q0 vbn vss vss sg13_lv_nmos w=3.7u l=0.3u $ 12 times the NMOS diode
xpo0 tap0 r0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ output inverter, sized with the starving ratio for equal rise and fall
xno0 tap0 r0 vss vss sg13_lv_nmos w=0.7u l=0.13u
cw0 tap0 vss 1f $ estimated wire load
* stages 1 to 32 repeat stage 0, with the stop switches in 9, 17 and 25
xpc1 p1 ib vdd vdd sg13_lv_pmos w=8u l=0.3u
xps1 r1 tap0 p1 vdd sg13_lv_pmos w=1.5u l=0.13u
xns1 r1 tap0 q1 vss sg13_lv_nmos w=0.6u l=0.13u
xnc1 q1 vbn vss vss sg13_lv_nmos w=3.7u l=0.3u
xpo1 tap1 r1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xno1 tap1 r1 vss vss sg13_lv_nmos w=0.7u l=0.13u
cw1 tap1 vss 1f
xpc2 p2 ib vdd vdd sg13_lv_pmos w=8u l=0.3u
xps2 r2 tap1 p2 vdd sg13_lv_pmos w=1.5u l=0.13u
xns2 r2 tap1 q2 vss sg13_lv_nmos w=0.6u l=0.13u
xnc2 q2 vbn vss vss sg13_lv_nmos w=3.7u l=0.3u
xpo2 tap2 r2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xno2 tap2 r2 vss vss sg13_lv_nmos w=0.7u l=0.13u
cw2 tap2 vss 1f
xpc3 p3 ib vdd vdd sg13_lv_pmos w=8u l=0.3u
xps3 r3 tap2 p3 vdd sg13_lv_pmos w=1.5u l=0.13u
xns3 r3 tap2 q3 vss sg13_lv_nmos w=0.6u l=0.13u
xnc3 q3 vbn vss vss sg13_lv_nmos w=3.7u l=0.3u
xpo3 tap3 r3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xno3 tap3 r3 vss vss sg13_lv_nmos w=0.7u l=0.13u
cw3 tap3 vss 1f
xpc4 p4 ib vdd vdd sg13_lv_pmos w=8u l=0.3u
xps4 r4 tap3 p4 vdd sg13_lv_pmos w=1.5u l=0.13u
xns4 r4 tap3 q4 vss sg13_lv_nmos w=0.6u l=0.13u
xnc4 q4 vbn vss vss sg13_lv_nmos w=3.7u l=0.3u
xpo4 tap4 r4 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xno4 tap4 r4 vss vss sg13_lv_nmos w=0.7u l=0.13u
cw4 tap4 vss 1f
xpc5 p5 ib vdd vdd sg13_lv_pmos w=8u l=0.3u
xps5 r5 tap4 p5 vdd sg13_lv_pmos w=1.5u l=0.13u
xns5 r5 tap4 q5 vss sg13_lv_nmos w=0.6u l=0.13u
xnc5 q5 vbn vss vss sg13_lv_nmos w=3.7u l=0.3u
xpo5 tap5 r5 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xno5 tap5 r5 vss vss sg13_lv_nmos w=0.7u l=0.13u
cw5 tap5 vss 1f
xpc6 p6 ib vdd vdd sg13_lv_pmos w=8u l=0.3u
xps6 r6 tap5 p6 vdd sg13_lv_pmos w=1.5u l=0.13u
xns6 r6 tap5 q6 vss sg13_lv_nmos w=0.6u l=0.13u
xnc6 q6 vbn vss vss sg13_lv_nmos w=3.7u l=0.3u
xpo6 tap6 r6 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xno6 tap6 r6 vss vss sg13_lv_nmos w=0.7u l=0.13u
cw6 tap6 vss 1f
xpc7 p7 ib vdd vdd sg13_lv_pmos w=8u l=0.3u
xps7 r7 tap6 p7 vdd sg13_lv_pmos w=1.5u l=0.13u
xns7 r7 tap6 q7 vss sg13_lv_nmos w=0.6u l=0.13u
xnc7 q7 vbn vss vss sg13_lv_nmos w=3.7u l=0.3u
xpo7 tap7 r7 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xno7 tap7 r7 vss vss sg13_lv_nmos w=0.7u l=0.13u
cw7 tap7 vss 1f
xpc8 p8 ib vdd vdd sg13_lv_pmos w=8u l=0.3u
xps8 r8 tap7 p8 vdd sg13_lv_pmos w=1.5u l=0.13u
xns8 r8 tap7 q8 vss sg13_lv_nmos w=0.6u l=0.13u
xnc8 q8 vbn vss vss sg13_lv_nmos w=3.7u l=0.3u
xpo8 tap8 r8 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xno8 tap8 r8 vss vss sg13_lv_nmos w=0.7u l=0.13u
cw8 tap8 vss 1f
xpc9 p9 ib vdd vdd sg13_lv_pmos w=8u l=0.3u
xps9 r9 tap8 p9 vdd sg13_lv_pmos w=1.5u l=0.13u
xns9 r9 tap8 q9 vss sg13_lv_nmos w=0.6u l=0.13u
xnc9 q9 vbn vss vss sg13_lv_nmos w=3.7u l=0.3u
xpo9 tap9 r9 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xno9 tap9 r9 k9 vss sg13_lv_nmos w=0.7u l=0.13u
xnk9a k9 sp3 vss vss sg13_lv_nmos w=16u l=0.13u $ stop switch, wide so its drop barely moves the falling tap
xnk9b k9 sp4 vss vss sg13_lv_nmos w=16u l=0.13u
xph9a tap9 sp3 h9 vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum, only holds a stopped tap high
xph9b h9 sp4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
cw9 tap9 vss 1f
xpc10 p10 ib vdd vdd sg13_lv_pmos w=8u l=0.3u
xps10 r10 tap9 p10 vdd sg13_lv_pmos w=1.5u l=0.13u
xns10 r10 tap9 q10 vss sg13_lv_nmos w=0.6u l=0.13u
xnc10 q10 vbn vss vss sg13_lv_nmos w=3.7u l=0.3u
xpo10 tap10 r10 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xno10 tap10 r10 vss vss sg13_lv_nmos w=0.7u l=0.13u
cw10 tap10 vss 1f
xpc11 p11 ib vdd vdd sg13_lv_pmos w=8u l=0.3u
xps11 r11 tap10 p11 vdd sg13_lv_pmos w=1.5u l=0.13u
xns11 r11 tap10 q11 vss sg13_lv_nmos w=0.6u l=0.13u
xnc11 q11 vbn vss vss sg13_lv_nmos w=3.7u l=0.3u
xpo11 tap11 r11 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xno11 tap11 r11 vss vss sg13_lv_nmos w=0.7u l=0.13u
cw11 tap11 vss 1f
xpc12 p12 ib vdd vdd sg13_lv_pmos w=8u l=0.3u
xps12 r12 tap11 p12 vdd sg13_lv_pmos w=1.5u l=0.13u
xns12 r12 tap11 q12 vss sg13_lv_nmos w=0.6u l=0.13u
xnc12 q12 vbn vss vss sg13_lv_nmos w=3.7u l=0.3u
xpo12 tap12 r12 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xno12 tap12 r12 vss vss sg13_lv_nmos w=0.7u l=0.13u
cw12 tap12 vss 1f
xpc13 p13 ib vdd vdd sg13_lv_pmos w=8u l=0.3u
xps13 r13 tap12 p13 vdd sg13_lv_pmos w=1.5u l=0.13u
xns13 r13 tap12 q13 vss sg13_lv_nmos w=0.6u l=0.13u
xnc13 q13 vbn vss vss sg13_lv_nmos w=3.7u l=0.3u
xpo13 tap13 r13 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xno13 tap13 r13 vss vss sg13_lv_nmos w=0.7u l=0.13u
cw13 tap13 vss 1f
xpc14 p14 ib vdd vdd sg13_lv_pmos w=8u l=0.3u
xps14 r14 tap13 p14 vdd sg13_lv_pmos w=1.5u l=0.13u
xns14 r14 tap13 q14 vss sg13_lv_nmos w=0.6u l=0.13u
xnc14 q14 vbn vss vss sg13_lv_nmos w=3.7u l=0.3u
xpo14 tap14 r14 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xno14 tap14 r14 vss vss sg13_lv_nmos w=0.7u l=0.13u
cw14 tap14 vss 1f
xpc15 p15 ib vdd vdd sg13_lv_pmos w=8u l=0.3u
xps15 r15 tap14 p15 vdd sg13_lv_pmos w=1.5u l=0.13u
xns15 r15 tap14 q15 vss sg13_lv_nmos w=0.6u l=0.13u
xnc15 q15 vbn vss vss sg13_lv_nmos w=3.7u l=0.3u
xpo15 tap15 r15 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xno15 tap15 r15 vss vss sg13_lv_nmos w=0.7u l=0.13u
cw15 tap15 vss 1f
xpc16 p16 ib vdd vdd sg13_lv_pmos w=8u l=0.3u
xps16 r16 tap15 p16 vdd sg13_lv_pmos w=1.5u l=0.13u
xns16 r16 tap15 q16 vss sg13_lv_nmos w=0.6u l=0.13u
xnc16 q16 vbn vss vss sg13_lv_nmos w=3.7u l=0.3u
xpo16 tap16 r16 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xno16 tap16 r16 vss vss sg13_lv_nmos w=0.7u l=0.13u
cw16 tap16 vss 1f
xpc17 p17 ib vdd vdd sg13_lv_pmos w=8u l=0.3u
xps17 r17 tap16 p17 vdd sg13_lv_pmos w=1.5u l=0.13u
xns17 r17 tap16 q17 vss sg13_lv_nmos w=0.6u l=0.13u
xnc17 q17 vbn vss vss sg13_lv_nmos w=3.7u l=0.3u
xpo17 tap17 r17 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xno17 tap17 r17 k17 vss sg13_lv_nmos w=0.7u l=0.13u
xnk17 k17 sp4 vss vss sg13_lv_nmos w=16u l=0.13u
xph17 tap17 sp4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
cw17 tap17 vss 1f
xpc18 p18 ib vdd vdd sg13_lv_pmos w=8u l=0.3u
xps18 r18 tap17 p18 vdd sg13_lv_pmos w=1.5u l=0.13u
xns18 r18 tap17 q18 vss sg13_lv_nmos w=0.6u l=0.13u
xnc18 q18 vbn vss vss sg13_lv_nmos w=3.7u l=0.3u
xpo18 tap18 r18 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xno18 tap18 r18 vss vss sg13_lv_nmos w=0.7u l=0.13u
cw18 tap18 vss 1f
xpc19 p19 ib vdd vdd sg13_lv_pmos w=8u l=0.3u
xps19 r19 tap18 p19 vdd sg13_lv_pmos w=1.5u l=0.13u
xns19 r19 tap18 q19 vss sg13_lv_nmos w=0.6u l=0.13u
xnc19 q19 vbn vss vss sg13_lv_nmos w=3.7u l=0.3u
xpo19 tap19 r19 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xno19 tap19 r19 vss vss sg13_lv_nmos w=0.7u l=0.13u
cw19 tap19 vss 1f
xpc20 p20 ib vdd vdd sg13_lv_pmos w=8u l=0.3u
xps20 r20 tap19 p20 vdd sg13_lv_pmos w=1.5u l=0.13u
xns20 r20 tap19 q20 vss sg13_lv_nmos w=0.6u l=0.13u
xnc20 q20 vbn vss vss sg13_lv_nmos w=3.7u l=0.3u
xpo20 tap20 r20 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xno20 tap20 r20 vss vss sg13_lv_nmos w=0.7u l=0.13u
cw20 tap20 vss 1f
xpc21 p21 ib vdd vdd sg13_lv_pmos w=8u l=0.3u
xps21 r21 tap20 p21 vdd sg13_lv_pmos w=1.5u l=0.13u
xns21 r21 tap20 q21 vss sg13_lv_nmos w=0.6u l=0.13u
xnc21 q21 vbn vss vss sg13_lv_nmos w=3.7u l=0.3u
xpo21 tap21 r21 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xno21 tap21 r21 vss vss sg13_lv_nmos w=0.7u l=0.13u
cw21 tap21 vss 1f
xpc22 p22 ib vdd vdd sg13_lv_pmos w=8u l=0.3u
xps22 r22 tap21 p22 vdd sg13_lv_pmos w=1.5u l=0.13u
xns22 r22 tap21 q22 vss sg13_lv_nmos w=0.6u l=0.13u
xnc22 q22 vbn vss vss sg13_lv_nmos w=3.7u l=0.3u
xpo22 tap22 r22 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xno22 tap22 r22 vss vss sg13_lv_nmos w=0.7u l=0.13u
cw22 tap22 vss 1f
xpc23 p23 ib vdd vdd sg13_lv_pmos w=8u l=0.3u
xps23 r23 tap22 p23 vdd sg13_lv_pmos w=1.5u l=0.13u
xns23 r23 tap22 q23 vss sg13_lv_nmos w=0.6u l=0.13u
xnc23 q23 vbn vss vss sg13_lv_nmos w=3.7u l=0.3u
xpo23 tap23 r23 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xno23 tap23 r23 vss vss sg13_lv_nmos w=0.7u l=0.13u
cw23 tap23 vss 1f
xpc24 p24 ib vdd vdd sg13_lv_pmos w=8u l=0.3u
xps24 r24 tap23 p24 vdd sg13_lv_pmos w=1.5u l=0.13u
xns24 r24 tap23 q24 vss sg13_lv_nmos w=0.6u l=0.13u
xnc24 q24 vbn vss vss sg13_lv_nmos w=3.7u l=0.3u
xpo24 tap24 r24 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xno24 tap24 r24 vss vss sg13_lv_nmos w=0.7u l=0.13u
cw24 tap24 vss 1f
xpc25 p25 ib vdd vdd sg13_lv_pmos w=8u l=0.3u
xps25 r25 tap24 p25 vdd sg13_lv_pmos w=1.5u l=0.13u
xns25 r25 tap24 q25 vss sg13_lv_nmos w=0.6u l=0.13u
xnc25 q25 vbn vss vss sg13_lv_nmos w=3.7u l=0.3u
xpo25 tap25 r25 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xno25 tap25 r25 k25 vss sg13_lv_nmos w=0.7u l=0.13u
xnk25a k25 sp3 j25 vss sg13_lv_nmos w=16u l=0.13u $ series pair
xnk25b j25 sp4 vss vss sg13_lv_nmos w=16u l=0.13u
xph25a tap25 sp3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xph25b tap25 sp4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
cw25 tap25 vss 1f
xpc26 p26 ib vdd vdd sg13_lv_pmos w=8u l=0.3u
xps26 r26 tap25 p26 vdd sg13_lv_pmos w=1.5u l=0.13u
xns26 r26 tap25 q26 vss sg13_lv_nmos w=0.6u l=0.13u
xnc26 q26 vbn vss vss sg13_lv_nmos w=3.7u l=0.3u
xpo26 tap26 r26 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xno26 tap26 r26 vss vss sg13_lv_nmos w=0.7u l=0.13u
cw26 tap26 vss 1f
xpc27 p27 ib vdd vdd sg13_lv_pmos w=8u l=0.3u
xps27 r27 tap26 p27 vdd sg13_lv_pmos w=1.5u l=0.13u
xns27 r27 tap26 q27 vss sg13_lv_nmos w=0.6u l=0.13u
xnc27 q27 vbn vss vss sg13_lv_nmos w=3.7u l=0.3u
xpo27 tap27 r27 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xno27 tap27 r27 vss vss sg13_lv_nmos w=0.7u l=0.13u
cw27 tap27 vss 1f
xpc28 p28 ib vdd vdd sg13_lv_pmos w=8u l=0.3u
xps28 r28 tap27 p28 vdd sg13_lv_pmos w=1.5u l=0.13u
xns28 r28 tap27 q28 vss sg13_lv_nmos w=0.6u l=0.13u
xnc28 q28 vbn vss vss sg13_lv_nmos w=3.7u l=0.3u
xpo28 tap28 r28 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xno28 tap28 r28 vss vss sg13_lv_nmos w=0.7u l=0.13u
cw28 tap28 vss 1f
xpc29 p29 ib vdd vdd sg13_lv_pmos w=8u l=0.3u
xps29 r29 tap28 p29 vdd sg13_lv_pmos w=1.5u l=0.13u
xns29 r29 tap28 q29 vss sg13_lv_nmos w=0.6u l=0.13u
xnc29 q29 vbn vss vss sg13_lv_nmos w=3.7u l=0.3u
xpo29 tap29 r29 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xno29 tap29 r29 vss vss sg13_lv_nmos w=0.7u l=0.13u
cw29 tap29 vss 1f
xpc30 p30 ib vdd vdd sg13_lv_pmos w=8u l=0.3u
xps30 r30 tap29 p30 vdd sg13_lv_pmos w=1.5u l=0.13u
xns30 r30 tap29 q30 vss sg13_lv_nmos w=0.6u l=0.13u
xnc30 q30 vbn vss vss sg13_lv_nmos w=3.7u l=0.3u
xpo30 tap30 r30 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xno30 tap30 r30 vss vss sg13_lv_nmos w=0.7u l=0.13u
cw30 tap30 vss 1f
xpc31 p31 ib vdd vdd sg13_lv_pmos w=8u l=0.3u
xps31 r31 tap30 p31 vdd sg13_lv_pmos w=1.5u l=0.13u
xns31 r31 tap30 q31 vss sg13_lv_nmos w=0.6u l=0.13u
xnc31 q31 vbn vss vss sg13_lv_nmos w=3.7u l=0.3u
xpo31 tap31 r31 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xno31 tap31 r31 vss vss sg13_lv_nmos w=0.7u l=0.13u
cw31 tap31 vss 1f
xpc32 p32 ib vdd vdd sg13_lv_pmos w=8u l=0.3u
xps32 r32 tap31 p32 vdd sg13_lv_pmos w=1.5u l=0.13u
xns32 r32 tap31 q32 vss sg13_lv_nmos w=0.6u l=0.13u
xnc32 q32 vbn vss vss sg13_lv_nmos w=3.7u l=0.3u
xpo32 tap32 r32 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xno32 tap32 r32 vss vss sg13_lv_nmos w=0.7u l=0.13u
cw32 tap32 vss 1f

* end stage: gives tap32 the load of a following stage
xpce pe ib vdd vdd sg13_lv_pmos w=8u l=0.3u
xpse re tap32 pe vdd sg13_lv_pmos w=1.5u l=0.13u
xnse re tap32 qe vss sg13_lv_nmos w=0.6u l=0.13u
xnce qe vbn vss vss sg13_lv_nmos w=3.7u l=0.3u
xpoe end re vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xnoe end re vss vss sg13_lv_nmos w=0.7u l=0.13u
cwe end vss 1f $ estimated wire load
.ends delay_line
