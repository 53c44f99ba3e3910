* FINCAL bias: current mirrors, fixed output CM levels and the VREF string
.subckt bias ibias vref cal_pd iba ibb ibr ibd vocma vocmb vocmr vgpre prep pren betap betan vdd vdd_cal vss

* reference diode, 10 uA in
xmref ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=1   ; long L for matching and output resistance

* sinks to the OTA, replica and delay-line references
xmia iba ibias vss vss sg13_lv_nmos w=4u l=2u ng=1
xmib ibb ibias vss vss sg13_lv_nmos w=4u l=2u ng=1
xmir ibr ibias vss vss sg13_lv_nmos w=4u l=2u ng=1
xmid ibdm ibias vss vss sg13_lv_nmos w=16u l=2u ng=4 ; four reference units, 40 uA into the line

* delay-line sink cascode
* The line's bias node sits 0.41 to 0.82 V up, against 0.33 to 0.44 V on the reference diode, and the
* plain mirror's current moved 15 % over the corners, which cut the span at fast_cold. The cascode holds
* the mirror's drain near the diode's voltage. Its gate is a stack of a diode like the reference under
* one like a cascode finger, at a quarter of a finger's current, copied from the VOCM branch's PMOS
* diode. The foot is 1.75 um rather than a quarter of 4 um, which puts the drain within 20 mV of the
* diode (1 um left it 40 mV above). At the slow corners the line's node sits below the stack, and the
* mirror works from what is left.
xmidc ibd vcasd ibdm vss sg13_lv_nmos w=16u l=0.5u ng=4
xmcsp vcasd pgate vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xmcsc vcasd vcasd ncasd vss sg13_lv_nmos w=1u l=0.5u ng=1
xmcsr ncasd ncasd vss vss sg13_lv_nmos w=1.75u l=2u ng=1

* output CM levels, 10 uA through rppd so they do not follow vdd
xmil pgate ibias vss vss sg13_lv_nmos w=4u l=2u ng=1
xmpd pgate pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=1   ; PMOS diode, 0.45 V headroom left at 1.08 V
xmpa vocma pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=1
xmpb vocmb pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=1
xra1 vocma ra1 vss rppd w=0.5u l=32.8u b=0
xra2 ra1 vss vss rppd w=0.5u l=32.8u b=0                ; 2 x 18 kOhm for 0.36 V
xrb1 vocmb rb1 vss rppd w=0.5u l=32.8u b=0
xrb2 rb1 rb2 vss rppd w=0.5u l=32.8u b=0
xrb3 rb2 vss vss rppd w=0.5u l=16.4u b=0                ; 18 + 18 + 9 kOhm for 0.45 V
xca vocma vss cap_cmim w=20u l=20u                    ; 0.6 pF, filters the mirror noise
xcb vocmb vss cap_cmim w=20u l=20u

* VREF string: 18 equal units of 200 Ohm, taps at 4, 5, 6, 8, 9 and 13 of 18.
* beta = 4/18 between betap and betan, alpha/2 = 8/18 between pren and prep, so alpha/beta = 4 by unit count.
* 250 uA from vref only while calibrating; the low tap resistance settles the presets within the 4 reset cycles.
xs01 vref s17 vss rppd w=4u l=2.95u b=0
xs02 s17 s16 vss rppd w=4u l=2.95u b=0
xs03 s16 s15 vss rppd w=4u l=2.95u b=0
xs04 s15 s14 vss rppd w=4u l=2.95u b=0
xs05 s14 pren vss rppd w=4u l=2.95u b=0
xs06 pren s12 vss rppd w=4u l=2.95u b=0
xs07 s12 s11 vss rppd w=4u l=2.95u b=0
xs08 s11 s10 vss rppd w=4u l=2.95u b=0
xs09 s10 vocmr vss rppd w=4u l=2.95u b=0
xs10 vocmr betap vss rppd w=4u l=2.95u b=0
xs11 betap s7 vss rppd w=4u l=2.95u b=0
xs12 s7 vgpre vss rppd w=4u l=2.95u b=0
xs13 vgpre prep vss rppd w=4u l=2.95u b=0
xs14 prep betan vss rppd w=4u l=2.95u b=0
xs15 betan s3 vss rppd w=4u l=2.95u b=0
xs16 s3 s2 vss rppd w=4u l=2.95u b=0
xs17 s2 s1 vss rppd w=4u l=2.95u b=0
xs18 s1 sfoot vss rppd w=4u l=2.95u b=0
xmfoot sfoot cal_on vss vss sg13_lv_nmos w=40u l=0.13u ng=8   ; 10 Ohm, scales every tap alike, so ratios hold

* string enable
xmpdn cal_on cal_pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmpdp cal_on cal_pd vdd_cal vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1

* estimated wire loads on the taps
cw1 betap vss 50f
cw2 betan vss 50f
cw3 prep vss 50f
cw4 pren vss 50f
.ends bias
