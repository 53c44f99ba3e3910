duty generator: phase 1 duty at every code with the real switch load
.include cells/delay_line.spice
.include cells/duty_gen.spice
.include cells/logic_buffer.spice

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Iib ib 0 10u

* clock, 100 MHz from 50 ohm with 100 ps edges
Vclk clks 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
Rclk clks clk 50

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

* switch load: 18 phase-1 and 18 phase-2 switches with source and drain at the virtual ground
Vvg vg 0 0.3
xs1 vg ph1 vg 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=18
xs2 vg ph2 vg 0 sg13_lv_nmos w=5u l=0.13u m=18
cw1 ph1 0 100f $ estimated wire load
cw2 ph2 0 100f $ estimated wire load

* Gear at reltol 1e-3 with 20 ps steps. 3e-4 kept the steps within 2 % of a 5 ps, 1e-4 run but costs
* 2.6 times the CPU; 1e-3 moved the code-0 duty by about 1.7 %, far inside the rows.
.option method=gear reltol=1e-3
.control
save v(vdd) v(clk) v(idx) v(ph1) v(ph2) vdd#branch
tran 20p 916n
meas tran idd_avg avg i(Vdd) from=20n to=916n
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"
set wr_singlescale
set wr_vecnames
wrdata duty.txt v(vdd) v(clk) v(idx) v(ph1) v(ph2)
rusage everything
.endc
.end
