* FINCAL cal record: the calibrated circuit, with the code that the search found held on its pins
* and the logic's other pins at their values after calibration (cal_pd high) from 5 ns. scripts/calibrate.py
* puts the kit header, the cells, the code's bits (bit0 to bit5)
* and the circuit (benches/fincal_circuit.inc) above this text.
* The small tones of the cal bench, coherent over the 0.25 us record from 0.35 us, which is seven
* decay times of the filter's ring at 5 MHz after the tones start at t = 0.

* trtol 1 as in a run with the logic: at code 41 at tt the default of 7 read the cutoff 0.39 % higher
.option trtol=1

.option method=gear reltol=1e-3

* logic pins, from 50 ohm sources as the logic's outputs
vc0 c0s 0 pwl(0 0 5n 0 5.1n {bit0*vdd})
vc1 c1s 0 pwl(0 0 5n 0 5.1n {bit1*vdd})
vc2 c2s 0 pwl(0 0 5n 0 5.1n {bit2*vdd})
vc3 c3s 0 pwl(0 0 5n 0 5.1n {bit3*vdd})
vc4 c4s 0 pwl(0 0 5n 0 5.1n {bit4*vdd})
vc5 c5s 0 pwl(0 0 5n 0 5.1n {bit5*vdd})
rc0 c0s code0 50
rc1 c1s code1 50
rc2 c2s code2 50
rc3 c3s code3 50
rc4 c4s code4 50
rc5 c5s code5 50
* The operating point is taken with the pins as the logic holds them before a search: code 0, the
* replica in reset and powered. With the found code and cal_pd high from the start, the operating
* point of mismatch sample 1 failed. At 5 ns the pins step to the logic's state after calibration:
* the found code, reset and wake released and cal_pd high.
vrst rst_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rrst rst_source rep_rst 50
rwake rst_source rep_wake 50
vint rep_int 0 0
vstr strobe 0 0
vpd cal_pd_source 0 pwl(0 0 5n 0 5.1n {vdd})
rpd cal_pd_source cal_pd 50

* the logic's input on comp
xload_n comp_load comp 0 0 sg13_lv_nmos w=0.74u l=0.13u
xload_p comp_load comp vdd_cal vdd_cal sg13_lv_pmos w=1.12u l=0.13u

.control
set wr_singlescale
set wr_vecnames
save vdd inp inn outp outn vdd#branch vddc#branch
tran 20p 0.6u 0 50p

* supplies in normal operation, over the record
meas tran idd avg vdd#branch from=0.35u to=0.6u
meas tran idd_cal avg vddc#branch from=0.35u to=0.6u
let power_mw = -(idd + idd_cal) * v(vdd)[0] * 1e3
let cal_current_ua = -idd_cal * 1e6
echo "power_mw = $&power_mw"
echo "cal_current_ua = $&cal_current_ua"

wrdata cal.dat v(inp) v(inn) v(outp) v(outn)
rusage everything
.endc
.end
