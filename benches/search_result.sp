* FINCAL search result, read by both benches after their own continuation: calibration time, and the
* code 10 ns after cal_done
meas tran t_enable when v(en)=0.6 rise=1
let cal_time_us = (t_done - t_enable) * 1e6
echo "cal_time_us = $&cal_time_us"
let bits = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)) / vecmax(v(vdd))
let t_code = t_done + 10n
meas tran code_found find bits at=$&t_code
echo "code = $&code_found"
rusage everything
.endc
.end
