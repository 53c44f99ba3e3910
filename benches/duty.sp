duty generator: phase 1 duty at every code, biased, driven and loaded as the analog top wires it
.include cells/bias.spice
.include cells/delay_line.spice
.include cells/duty_gen.spice
.include cells/logic_buffer.spice
.include cells/and_gate.spice

* Every node has 1 Tohm to ground, as in the whole-circuit decks. The VREF string floats while it is
* powered down, and without the shunts the operating point failed at the cold corners.
.option rshunt=1e12

* supplies: the generator, the bias block, and the code buffers with the stand-ins for the bias loads
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vddl vddl 0 {vdd}

* bias block with 10 uA into its ibias pin and the string powered down, as after calibration
Iibias 0 ibias 10u
Vref vref_source 0 0.9
Rref vref_source vref 10
xbias ibias vref vddb iba ibb ibr ibd vocma vocmb vocmr vgpre prep pren betap betan vddb vddb 0 bias
Vibd ib ibd 0

* the other mirrors feed the OTAs' ib pins: an NMOS switch, on, into the 8/1 um PMOS diode
xswa iba vddl vbpa 0 sg13_lv_nmos w=4u l=0.13u
xdia vbpa vbpa vddl vddl sg13_lv_pmos w=8u l=1u
xswb ibb vddl vbpb 0 sg13_lv_nmos w=4u l=0.13u
xdib vbpb vbpb vddl vddl sg13_lv_pmos w=8u l=1u
xswr ibr vddl vbpr 0 sg13_lv_nmos w=4u l=0.13u
xdir vbpr vbpr vddl vddl sg13_lv_pmos w=8u l=1u

* clock, 100 MHz from 50 ohm with 100 ps edges
Vclk clks 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
Rclk clks clk 50
cwclk clk 0 30f

* code counter: code n is held from 20 ns + n * 14 ns. An edge already in the tree when the code changes
* can still reach ph1 2.5 ns later at the slow corners, so each hold keeps 4 ns before its measured period.
Vc0 c0s 0 pulse(0 {vdd} 34n 100p 100p 13.9n 28n)
Vc1 c1s 0 pulse(0 {vdd} 48n 100p 100p 27.9n 56n)
Vc2 c2s 0 pulse(0 {vdd} 76n 100p 100p 55.9n 112n)
Vc3 c3s 0 pulse(0 {vdd} 132n 100p 100p 111.9n 224n)
Vc4 c4s 0 pulse(0 {vdd} 244n 100p 100p 223.9n 448n)
Vc5 c5s 0 pulse(0 {vdd} 468n 100p 100p 447.9n 896n)
xb0 c0s code0 vddl 0 logic_buffer
xb1 c1s code1 vddl 0 logic_buffer
xb2 c2s code2 vddl 0 logic_buffer
xb3 c3s code3 vddl 0 logic_buffer
xb4 c4s code4 vddl 0 logic_buffer
xb5 c5s code5 vddl 0 logic_buffer

* code index for the measurement only
Bidx idx 0 v = (v(c0s) + 2*v(c1s) + 4*v(c2s) + 8*v(c3s) + 16*v(c4s) + 32*v(c5s)) / v(vdd)

xdut clk code0 code1 code2 code3 code4 code5 ib ph1 ph2 vdd 0 duty_gen

* switch load: the biquad's S-2R switches with source and drain at the virtual ground, by their
* branch scale g: A's inputs and B's feedback (g = 1), A's CM shift (0.78), A's damping (1.128),
* B's inputs (2) and B's CM shift (0.4), two of each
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

* the biquad's phase-2 load switch across A's outputs
Vout vout 0 0.45
xsdl vout ph2 vout 0 sg13_lv_nmos w=10u l=0.13u ng=2

* the replica's gates, integrating
xgate1 ph1 vddl p1 vddl 0 and_gate
xgate2 ph2 vddl p2 vddl 0 and_gate

* Wiring: the top's estimate on each phase net, and the wiring on ph1 and ph2 inside integrator A
* from its capacitance-only extraction (build/layout/integrator.ext.spice: 123.5 fF and 99.8 fF,
* 5.8 fF of it between the two)
cwph1 ph1 0 100f
cwph2 ph2 0 100f
cxph1 ph1 0 117.7f
cxph2 ph2 0 94f
cxph12 ph1 ph2 5.8f

* Gear at reltol 1e-3 with 20 ps steps. 3e-4 kept the steps within 2 % of a 5 ps, 1e-4 run but costs
* 2.6 times the CPU; 1e-3 moved the code-0 duty by about 1.7 %, far inside the rows.
.option method=gear reltol=1e-3
.control
save v(vdd) v(clk) v(idx) v(ph1) v(ph2) vdd#branch vddb#branch vibd#branch
tran 20p 916n
meas tran idd_avg avg i(Vdd) from=20n to=916n
meas tran iddb_avg avg i(Vddb) from=20n to=916n
meas tran ibd_avg avg i(Vibd) from=20n to=916n
let idd_ua = -idd_avg * 1e6
let bias_idd_ua = -iddb_avg * 1e6
let ibd_ua = ibd_avg * 1e6
echo "idd_ua = $&idd_ua"
echo "bias_idd_ua = $&bias_idd_ua"
echo "ibd_ua = $&ibd_ua"
set wr_singlescale
set wr_vecnames
wrdata duty.txt v(vdd) v(clk) v(idx) v(ph1) v(ph2)
rusage everything
.endc
.end
