* FINCAL response: two-tone cutoff and duty at codes 0, 32 and 63, with the replica's ramp at each
.include cells/fincal.spice
.include cells/logic_buffer.spice
.include cells/bias.spice
.include cells/biquad.spice
.include cells/integrator.spice
.include cells/ota.spice
.include cells/s2r.spice
.include cells/duty_gen.spice
.include cells/delay_line.spice
.include cells/replica.spice
.include cells/replica_ota.spice
.include cells/strongarm.spice
.include cells/and_gate.spice
.include cells/transmission_gate.spice

.option method=gear reltol=1e-3
.param period=10n

* supplies and references
vdd vdd 0 {vdd}
vddc vdd_cal 0 {vdd}
vref vref_source 0 0.9
rref vref_source vref 10
iib 0 ibias 10u

* clock, 50 ohm with 100 ps edges
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p {period/2 - 100p} {period})
rclk clk_source clk 50

* two tones of 25 mV peak differential each, coherent over the 0.25 us record
vinp inp_source 0 dc 0.3 sin(0.3 12.5m 4meg) 
vinp2 inp_source2 inp_source sin(0 12.5m 8meg)
vinn inn_source 0 dc 0.3 sin(0.3 -12.5m 4meg)
vinn2 inn_source2 inn_source sin(0 -12.5m 8meg)
rinp inp_source2 inp 100
rinn inn_source2 inn 100

* Code pins and replica sequence from 50 ohm logic-level sources, in one run: code 0 from 0,
* 32 from 0.9 us and 63 from 1.35 us. In each 0.45 us segment the replica resets for 90 ns,
* settles its preset for a period, integrates for exactly 16 periods and holds, and the filter
* settles for 0.2 us before a 0.25 us tone record.
* Code 0 runs 0.45 us longer, before its segment. The tones start at t = 0 and ring the filter
* at its own cutoff, which for code 0 at the slow corners is about 1.7 MHz with a 170 ns decay.
* After 0.2 us that ring was still 4 mV against an 8 MHz response of 0.9 mV, and the two-tone
* fit found no second-order low-pass.
vc5 c5s 0 pwl(0 0 900n 0 900.1n {vdd})
vc40 c40s 0 pwl(0 0 1350n 0 1350.1n {vdd})
rc0 c40s code0 50
rc1 c40s code1 50
rc2 c40s code2 50
rc3 c40s code3 50
rc4 c40s code4 50
rc5 c5s code5 50
vrst rsts 0 pwl(0 {vdd} 540.2n {vdd} 540.3n 0 900.2n 0 900.3n {vdd} 990.2n {vdd} 990.3n 0
+ 1350.2n 0 1350.3n {vdd} 1440.2n {vdd} 1440.3n 0)
vint ints 0 pwl(0 0 550.2n 0 550.3n {vdd} 710.2n {vdd} 710.3n 0 1000.2n 0 1000.3n {vdd} 1160.2n {vdd} 1160.3n 0
+ 1450.2n 0 1450.3n {vdd} 1610.2n {vdd} 1610.3n 0)
rrst rsts rep_rst 50
rint ints rep_int 50
vstr strobe 0 0
vpd cal_pd 0 0

xdut inp inn outp outn clk ibias vref code0 code1 code2 code3 code4 code5
+ rep_rst rep_int strobe cal_pd comp vdd vdd_cal 0 fincal

* loads
clp outp 0 2p
cln outn 0 2p
xload_n comp_load comp 0 0 sg13_lv_nmos w=0.74u l=0.13u
xload_p comp_load comp vdd_cal vdd_cal sg13_lv_pmos w=1.12u l=0.13u

.control
set wr_singlescale
set wr_vecnames
save inp inn outp outn xdut.ph1 xdut.rop xdut.ron xdut.betap xdut.betan
tran 20p 1.8u 0 50p
wrdata response.dat v(inp) v(inn) v(outp) v(outn) v(xdut.ph1) v(xdut.rop) v(xdut.ron) v(xdut.betap) v(xdut.betan)
rusage everything
.endc
.end
