* FINCAL search: the whole circuit calibrates through its logic, which runs in d_cosim, up to
* cal_done. scripts/calibrate.py puts the kit header, the cells, the logic (benches/fincal_cal_cosim.inc)
* and the circuit (benches/fincal_circuit.inc) above this text, and the bench's own continuation
* (benches/cal.sp or benches/im3_search.sp) below it.

* The trapezoidal rule took 28 % less CPU than gear for this calibration at tt and found the same
* code. In a record alone it read the cutoff 0.02 % above gear, and gear moved toward it as its
* largest step shrank from 50 to 30 ps. IM3 is recorded with gear (README, CPU).
.option method=trap reltol=1e-3

* enable released at en_release; the logic pins idle at their calibration values
ven en_source 0 pwl(0 0 {en_release} 0 {en_release + 0.1n} {vdd})
ren en_source en 50
vbypass cal_bypass 0 0
vci0 code_in0 0 0
vci1 code_in1 0 0
vci2 code_in2 0 0
vci3 code_in3 0 0
vci4 code_in4 0 0
vci5 code_in5 0 0

.csparam search_stop={en_release + 1.79u}

.control
set wr_singlescale
set wr_vecnames
save vdd en cal_done rep_int code0 code1 code2 code3 code4 code5 xdut.rop xdut.ron xdut.vocmr vdd#branch vddc#branch
save inp inn outp outn

* The search runs at xtrtol 3, which found the same code as trtol 1 at tt (README, CPU), and stops
* at cal_done.
set xtrtol=3
stop when v(cal_done) > 0.6
tran 20p $&search_stop 0 50p
