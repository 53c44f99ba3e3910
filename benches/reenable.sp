* FINCAL re-enable: en falls 50 ns after the first cal_done and rises again 30 cycles later, the
* least low time that the README gives, so the second search starts with the replica just powered
* up. Run outside CI by scripts/calibrate.py reenable, which puts the kit header, the cells, the
* logic and the tones (tone, f1, f2, ...) above this text.

.option method=gear reltol=1e-3

* enable released at 20 ns, dropped at 1.43 us and released again at 1.73 us
ven en_source 0 pwl(0 0 20n 0 20.1n {vdd} 1430n {vdd} 1430.1n 0 1730n 0 1730.1n {vdd})
ren en_source en 50
vbypass cal_bypass 0 0
vci0 code_in0 0 0
vci1 code_in1 0 0
vci2 code_in2 0 0
vci3 code_in3 0 0
vci4 code_in4 0 0
vci5 code_in5 0 0

.control
set xtrtol=3
save vdd en cal_done rep_int code0 code1 code2 code3 code4 code5 xdut.rop xdut.ron vdd#branch vddc#branch
tran 20p 3.12u 0 50p

* second calibration's time and code, and the first code
meas tran t_enable when v(en)=0.6 rise=2
meas tran t_done when v(cal_done)=0.6 rise=2
meas tran t_first when v(cal_done)=0.6 rise=1
let first = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)) / v(vdd)
let t_first_code = t_first + 10n
meas tran first_code find first at=$&t_first_code
echo "first_code = $&first_code"
let cal_time_us = (t_done - t_enable) * 1e6
echo "cal_time_us = $&cal_time_us"
let bits = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)) / v(vdd)
let t_code = t_done + 10n
meas tran code_found find bits at=$&t_code
echo "code = $&code_found"

* replica ramp in the second search's last step, and at its half-way point
meas tran t_ramp_start when v(rep_int)=0.6 rise=12
meas tran t_ramp_stop when v(rep_int)=0.6 fall=12
let ramp = v(xdut.rop) - v(xdut.ron)
meas tran ramp_start find ramp at=$&t_ramp_start
meas tran ramp_stop find ramp at=$&t_ramp_stop
let t_half = (t_ramp_start + t_ramp_stop) / 2
meas tran ramp_half find ramp at=$&t_half
let ramp_v = abs(ramp_stop - ramp_start)
let ramp_ratio = (ramp_half - ramp_start) / (ramp_stop - ramp_start)
echo "ramp_v = $&ramp_v"
echo "ramp_ratio_8_16 = $&ramp_ratio"
meas tran rop_min min v(xdut.rop) from=1.88u to=$&t_done
meas tran ron_min min v(xdut.ron) from=1.88u to=$&t_done
let replica_low = min(rop_min, ron_min)
echo "replica_low_v = $&replica_low"

* supplies while en is low, before the release at 20 ns
meas tran idd_off avg vdd#branch from=2n to=19n
meas tran idd_cal_off avg vddc#branch from=2n to=19n
let en_low_ua = -idd_off * 1e6
let en_low_cal_ua = -idd_cal_off * 1e6
echo "en_low_vdd_ua = $&en_low_ua"
echo "en_low_vdd_cal_ua = $&en_low_cal_ua"

* vdd_cal in the first 20 ns after cal_done, while the replica's nodes settle into power-down
let t_after = t_done + 20n
meas tran idd_cal_done avg vddc#branch from=$&t_done to=$&t_after
let after_done_cal_ua = -idd_cal_done * 1e6
echo "after_done_vdd_cal_ua = $&after_done_cal_ua"
rusage everything
.endc
.end
