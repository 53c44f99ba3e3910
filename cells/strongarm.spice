* StrongARM comparator with threshold storage, preamplifier and SR output latch

.subckt strongarm inp inn thp thn rst clk pd q vdd vss

* reset drive
* The gate-side switches open on clamp, one inverter ahead of track and two
* ahead of sample, so the stored charge is fixed before the plates move.
xrst_n1 rst_b rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xrst_p1 rst_b rst vdd vdd sg13_lv_pmos w=1u l=0.13u
xrst_n2 clamp rst_b vss vss sg13_lv_nmos w=1u l=0.13u
xrst_p2 clamp rst_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xrst_n3 delayed rst_b vss vss sg13_lv_nmos w=1u l=0.13u
xrst_p3 delayed rst_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xrst_n4 track delayed vss vss sg13_lv_nmos w=1u l=0.13u
xrst_p4 track delayed vdd vdd sg13_lv_pmos w=2u l=0.13u
xrst_n5 sample track vss vss sg13_lv_nmos w=1u l=0.13u
xrst_p5 sample track vdd vdd sg13_lv_pmos w=2u l=0.13u

* threshold storage
* The gate-side plates reset to thn, so the n capacitor stores nothing and the
* p capacitor stores thn - thp. The preamplifier then sits near 0.25 V common
* mode whatever the string's own common mode is.
xcap_p gate_p plate_p cap_cmim w=20u l=20u $ 0.6 pF: kT/C and gate-cap attenuation against reset settling through 2 kOhm taps
xcap_n gate_n plate_n cap_cmim w=20u l=20u
xclamp_p gate_p clamp thn vss sg13_lv_nmos w=2u l=0.13u $ small: charge injection onto the floating gate
xclamp_n gate_n clamp thn vss sg13_lv_nmos w=2u l=0.13u
xth_np plate_p sample thp vss sg13_lv_nmos w=16u l=0.5u $ long nmos has the lower threshold near mid-rail at slow_cold
xth_pp plate_p track thp vdd sg13_lv_pmos w=16u l=0.13u
xth_nn plate_n sample thn vss sg13_lv_nmos w=8u l=0.13u
xth_pn plate_n track thn vdd sg13_lv_pmos w=4u l=0.13u
xin_np plate_p track inp vss sg13_lv_nmos w=8u l=0.5u $ tracks the ramp within 0.5 ns at slow_cold
xin_pp plate_p sample inp vdd sg13_lv_pmos w=8u l=0.13u
xin_nn plate_n track inn vss sg13_lv_nmos w=8u l=0.5u
xin_pn plate_n sample inn vdd sg13_lv_pmos w=8u l=0.13u

* power-down clamps
xpd_gp gate_p pd vss vss sg13_lv_nmos w=0.5u l=0.13u $ small, for its leakage onto the stored threshold
xpd_gn gate_n pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* estimated wire loads
cwire_gp gate_p vss 5f
cwire_gn gate_n vss 5f
cwire_pp plate_p vss 10f $ mostly the MIM bottom plate
cwire_pn plate_n vss 10f

* preamplifier
* Two static stages keep the latch's kickback off the floating gate nodes,
* where the unequal switch resistances at the two input levels would turn it
* into offset. Both stages are off while pd is high.
xpd_n pd_b pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xpd_p pd_b pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xpre1_en pre1_top pd vdd vdd sg13_lv_pmos w=4u l=0.13u
xpre1_rtail pre1_top pre1_tail vss rppd w=1u l=44u $ 40 uA at tt
xpre1_pd pre1_tail pd vss vss sg13_lv_nmos w=1u l=0.13u $ power-down clamp
xpre1_p pre1_n gate_p pre1_tail vdd sg13_lv_pmos w=32u l=0.4u ng=8 $ sets the offset: 0.6 mV per device, near weak inversion
xpre1_n pre1_p gate_n pre1_tail vdd sg13_lv_pmos w=32u l=0.4u ng=8
xpre1_rp pre1_p vss vss rppd w=1u l=76u $ 20 kOhm: gain 6 with 0.3 V headroom at fast_cold, 1 ns pole
xpre1_rn pre1_n vss vss rppd w=1u l=76u
xpre2_en pre2_top pd vdd vdd sg13_lv_pmos w=4u l=0.13u
xpre2_rtail pre2_top pre2_tail vss rppd w=1u l=29u $ 40 uA at tt
xpre2_pd pre2_tail pd vss vss sg13_lv_nmos w=1u l=0.13u
xpre2_p pre2_n pre1_p pre2_tail vdd sg13_lv_pmos w=8u l=0.26u ng=2 $ small gate load on stage one
xpre2_n pre2_p pre1_n pre2_tail vdd sg13_lv_pmos w=8u l=0.26u ng=2
xpre2_rp pre2_p vss vss rppd w=1u l=76u
xpre2_rn pre2_n vss vss rppd w=1u l=76u
cwire_pre1_p pre1_p vss 3f
cwire_pre1_n pre1_n vss 3f
cwire_pre2_p pre2_p vss 3f
cwire_pre2_n pre2_n vss 3f

* strobe gating
xclk_n1 strobe_b1 clk stack vss sg13_lv_nmos w=2u l=0.13u
xclk_n2 stack pd_b vss vss sg13_lv_nmos w=2u l=0.13u
xclk_p1 strobe_b1 clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xclk_p2 strobe_b1 pd_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xclk_n3 strobe1 strobe_b1 vss vss sg13_lv_nmos w=2u l=0.13u
xclk_p3 strobe1 strobe_b1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xclk_n4 strobe_b strobe1 vss vss sg13_lv_nmos w=4u l=0.13u $ drives the tail and four clear switches
xclk_p4 strobe_b strobe1 vdd vdd sg13_lv_pmos w=8u l=0.13u

* latch
* The preamplifier's gain of about 25 leaves the latch at minimum-size
* devices, which also keeps its kickback small.
xtail tail strobe_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xpair_p drain_p pre2_p tail vdd sg13_lv_pmos w=4u l=0.26u
xpair_n drain_n pre2_n tail vdd sg13_lv_pmos w=4u l=0.26u
xcross_pp out_p out_n drain_p vdd sg13_lv_pmos w=2u l=0.13u
xcross_pn out_n out_p drain_n vdd sg13_lv_pmos w=2u l=0.13u
xcross_np out_p out_n vss vss sg13_lv_nmos w=1u l=0.13u
xcross_nn out_n out_p vss vss sg13_lv_nmos w=1u l=0.13u
xclear_dp drain_p strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xclear_dn drain_n strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xclear_op out_p strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xclear_on out_n strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u
cwire_op out_p vss 2f
cwire_on out_n vss 2f

* SR latch
* out_n rises when gate_p is above gate_n, which sets q.
xsr_p1a set_mid out_p vdd vdd sg13_lv_pmos w=2u l=0.13u
xsr_p1b held held_b set_mid vdd sg13_lv_pmos w=2u l=0.13u
xsr_n1a held out_p vss vss sg13_lv_nmos w=0.5u l=0.13u
xsr_n1b held held_b vss vss sg13_lv_nmos w=1u l=0.13u $ twice its pair, so the operating point has the latch cleared
xsr_p2a clear_mid out_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xsr_p2b held_b held clear_mid vdd sg13_lv_pmos w=2u l=0.13u
xsr_n2a held_b out_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xsr_n2b held_b held vss vss sg13_lv_nmos w=0.5u l=0.13u

* output buffer
xout_n1 q_b held vss vss sg13_lv_nmos w=0.5u l=0.13u
xout_p1 q_b held vdd vdd sg13_lv_pmos w=1u l=0.13u
xout_n2 q q_b vss vss sg13_lv_nmos w=1u l=0.13u
xout_p2 q q_b vdd vdd sg13_lv_pmos w=2u l=0.13u

.ends strongarm
