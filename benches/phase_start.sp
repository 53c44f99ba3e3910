duty generator start: the bias block and the generator from a 20 ns supply ramp, at the first trial's code
.include cells/bias.spice
.include cells/delay_line.spice
.include cells/duty_gen.spice
.include cells/logic_buffer.spice
.include cells/and_gate.spice

* Every node has 1 Tohm to ground, as in the duty bench.
.option rshunt=1e12

* supplies and the 10 uA reference rise together from 0 V, as in the power-up bench
Vdd vdd 0 pwl(0 0 20n {vdd})
Vddb vddb 0 pwl(0 0 20n {vdd})
Vddl vddl 0 pwl(0 0 20n {vdd})
Iibias 0 ibias pwl(0 0 20n 10u)
Vref vref_source 0 pwl(0 0 20n 0.9)
Rref vref_source vref 10

* bias block with its string on, as while calibrating
xbias ibias vref 0 iba ibb ibr ibd vocma vocmb vocmr vgpre prep pren betap betan vddb vddb 0 bias
Vibd ib ibd 0

* the other mirrors feed the OTAs' ib pins: an NMOS switch, on, into the 8/1 um PMOS diode
xswa iba vddl vbpa 0 sg13_lv_nmos w=4u l=0.13u
xdia vbpa vbpa vddl vddl sg13_lv_pmos w=8u l=1u
xswb ibb vddl vbpb 0 sg13_lv_nmos w=4u l=0.13u
xdib vbpb vbpb vddl vddl sg13_lv_pmos w=8u l=1u
xswr ibr vddl vbpr 0 sg13_lv_nmos w=4u l=0.13u
xdir vbpr vbpr vddl vddl sg13_lv_pmos w=8u l=1u

* clock, 100 MHz from 50 ohm with 50 ps edges, from 30 ns
Vclk clks 0 pulse(0 {vdd} 30n 50p 50p 4.95n 10n)
Rclk clks clk 50
cwclk clk 0 30f

* code 32, which the search tries first
xb0 0 code0 vddl 0 logic_buffer
xb1 0 code1 vddl 0 logic_buffer
xb2 0 code2 vddl 0 logic_buffer
xb3 0 code3 vddl 0 logic_buffer
xb4 0 code4 vddl 0 logic_buffer
xb5 vddl code5 vddl 0 logic_buffer

xdut clk code0 code1 code2 code3 code4 code5 ib ph1 ph2 vdd 0 duty_gen

* switch, gate and wiring loads as in the duty bench
Vvg vg 0 0.3
xs1a vg ph1 vg 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=4
xs1b vg ph1 vg 0 sg13_lv_nmos w=15.6u l=0.13u ng=3 m=2
xs1c vg ph1 vg 0 sg13_lv_nmos w=22.56u l=0.13u ng=5 m=2
xs1d vg ph1 vg 0 sg13_lv_nmos w=40u l=0.13u ng=8 m=2
xs1e vg ph1 vg 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=2
xs2a vg ph2 vg 0 sg13_lv_nmos w=5u l=0.13u m=4
xs2b vg ph2 vg 0 sg13_lv_nmos w=3.9u l=0.13u m=2
xs2c vg ph2 vg 0 sg13_lv_nmos w=5.64u l=0.13u m=2
xs2d vg ph2 vg 0 sg13_lv_nmos w=10u l=0.13u m=2
xs2e vg ph2 vg 0 sg13_lv_nmos w=2u l=0.13u m=2
Vout vout 0 0.45
xsdl vout ph2 vout 0 sg13_lv_nmos w=10u l=0.13u ng=2
xgate1 ph1 vddl p1 vddl 0 and_gate
xgate2 ph2 vddl p2 vddl 0 and_gate
cwph1 ph1 0 100f
cwph2 ph2 0 100f
cxph1 ph1 0 117.7f
cxph2 ph2 0 94f
cxph12 ph1 ph2 5.8f

* The operating point is skipped, so every node starts at 0 V with the supplies.
.option method=gear reltol=1e-3
.control
save v(vdd) v(clk) v(ph1)
tran 20p 0.8u uic
set wr_singlescale
set wr_vecnames
wrdata phase_start.txt v(vdd) v(clk) v(ph1)
rusage everything
.endc
.end
