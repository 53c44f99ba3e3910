* FINCAL analog top: filter, duty generator, calibration front end and bias
.subckt fincal inp inn outp outn clk ibias vref code0 code1 code2 code3 code4 code5
+ rep_rst rep_int rep_wake strobe cal_pd comp vdd vdd_cal vss

* logic inputs, two inverters each
xbc0 code0 c0 vdd vss logic_buffer
xbc1 code1 c1 vdd vss logic_buffer
xbc2 code2 c2 vdd vss logic_buffer
xbc3 code3 c3 vdd vss logic_buffer
xbc4 code4 c4 vdd vss logic_buffer
xbc5 code5 c5 vdd vss logic_buffer
xbrst rep_rst rst vdd_cal vss logic_buffer
xbint rep_int int vdd_cal vss logic_buffer
xbwake rep_wake wake vdd_cal vss logic_buffer
xbstr strobe str vdd_cal vss logic_buffer
xbpd cal_pd pd vdd_cal vss logic_buffer

* bias, levels and the VREF string
xbias ibias vref pd iba ibb ibr ibd vocma vocmb vocmr vgpre prep pren betap betan vdd vdd_cal vss bias

* filter
xfilter inp inn outp outn ap an ap an bp bn bp bn vocma vocmb iba ibb ph1 ph2 vdd vss biquad

* phases
xduty clk c0 c1 c2 c3 c4 c5 ibd ph1 ph2 vdd vss duty_gen

* calibration front end: the replica starts 9/16 of alpha VREF below its CM and the
* comparator holds pren - prep (+alpha VREF/2) as its threshold
xreplica betap betan rop ron rop ron vgpre prep pren vocmr ibr ph1 ph2 rst int wake pd vdd_cal vss replica
xcomparator rop ron pren prep rst str pd decision vdd_cal vss strongarm

* decision to the logic
xbcomp decision comp vdd_cal vss logic_buffer

* estimated wire loads on the long phase and clock nets
cwph1 ph1 vss 100f
cwph2 ph2 vss 100f
cwclk clk vss 30f
.ends fincal

