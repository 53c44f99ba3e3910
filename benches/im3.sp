* FINCAL im3: calibration of the whole circuit with its logic, then IM3 of two 250 mV tones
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
.include benches/fincal_cal_cosim.inc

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

* enable released at 20 ns; the logic pins idle at their calibration values
ven en_source 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_source en 50
vbypass cal_bypass 0 0
vci0 code_in0 0 0
vci1 code_in1 0 0
vci2 code_in2 0 0
vci3 code_in3 0 0
vci4 code_in4 0 0
vci5 code_in5 0 0

* two tones of 250 mV peak differential each, coherent over the 1 us record that closes the run
vinp inp_source 0 dc 0.3 sin(0.3 125m 2meg)
vinp2 inp_source2 inp_source sin(0 125m 3meg)
vinn inn_source 0 dc 0.3 sin(0.3 -125m 2meg)
vinn2 inn_source2 inn_source sin(0 -125m 3meg)
rinp inp_source2 inp 100
rinn inn_source2 inn 100

xdut inp inn outp outn clk ibias vref code0 code1 code2 code3 code4 code5
+ rep_rst rep_int strobe cal_pd comp vdd vdd_cal 0 fincal

* output load
clp outp 0 2p
cln outn 0 2p

.control
set wr_singlescale
set wr_vecnames
save vdd outp outn en cal_done code0 code1 code2 code3 code4 code5
save xdut.ph1 @n.xdut.xfilter.xa.xota.xm6p.nsg13_lv_nmos[ids] @n.xdut.xfilter.xa.xota.xm6n.nsg13_lv_nmos[ids] @n.xdut.xfilter.xa.xota.xm7p.nsg13_lv_pmos[ids] @n.xdut.xfilter.xa.xota.xm7n.nsg13_lv_pmos[ids]
save @n.xdut.xfilter.xb.xota.xm6p.nsg13_lv_nmos[ids] @n.xdut.xfilter.xb.xota.xm6n.nsg13_lv_nmos[ids] @n.xdut.xfilter.xb.xota.xm7p.nsg13_lv_pmos[ids] @n.xdut.xfilter.xb.xota.xm7n.nsg13_lv_pmos[ids]
tran 20p 2.44u 0 50p
let tstop = 2.439e-6

meas tran t_done when v(cal_done)=0.6 rise=1
let bits = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)) / v(vdd)
meas tran code_found find bits at=$&tstop
echo "code = $&code_found"

* least output-stage current of either OTA while phase 1 loads it, over the record
let ph2_or_off = 1 - (v(xdut.ph1) gt 0.5*v(vdd))
let i0 = abs(@n.xdut.xfilter.xa.xota.xm6p.nsg13_lv_nmos[ids]) + ph2_or_off
meas tran imin0 min i0 from=1.44u to=$&tstop
let i1 = abs(@n.xdut.xfilter.xa.xota.xm6n.nsg13_lv_nmos[ids]) + ph2_or_off
meas tran imin1 min i1 from=1.44u to=$&tstop
let i2 = abs(@n.xdut.xfilter.xa.xota.xm7p.nsg13_lv_pmos[ids]) + ph2_or_off
meas tran imin2 min i2 from=1.44u to=$&tstop
let i3 = abs(@n.xdut.xfilter.xa.xota.xm7n.nsg13_lv_pmos[ids]) + ph2_or_off
meas tran imin3 min i3 from=1.44u to=$&tstop
let i4 = abs(@n.xdut.xfilter.xb.xota.xm6p.nsg13_lv_nmos[ids]) + ph2_or_off
meas tran imin4 min i4 from=1.44u to=$&tstop
let i5 = abs(@n.xdut.xfilter.xb.xota.xm6n.nsg13_lv_nmos[ids]) + ph2_or_off
meas tran imin5 min i5 from=1.44u to=$&tstop
let i6 = abs(@n.xdut.xfilter.xb.xota.xm7p.nsg13_lv_pmos[ids]) + ph2_or_off
meas tran imin6 min i6 from=1.44u to=$&tstop
let i7 = abs(@n.xdut.xfilter.xb.xota.xm7n.nsg13_lv_pmos[ids]) + ph2_or_off
meas tran imin7 min i7 from=1.44u to=$&tstop
let out_stage = imin0
foreach n 1 2 3 4 5 6 7
  if imin$n < out_stage
    let out_stage = imin$n
  end
end
let out_stage_min_ua = out_stage * 1e6
echo "out_stage_min_ua = $&out_stage_min_ua"

wrdata im3.dat v(outp) v(outn)
rusage everything
.endc
.end
