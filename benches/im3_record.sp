* FINCAL im3 record: the calibrated circuit, with the code that the search found held on its pins
* and the logic's other pins at their values after calibration (cal_pd high) from 5 ns. scripts/calibrate.py
* puts the kit header, the cells, the code's bits (bit0 to bit5)
* and the circuit (benches/fincal_circuit.inc) above this text.
* Two tones of 250 mV peak differential each, coherent over the 1 us record from 0.35 us.

* Gear, because the trapezoidal rule read IM3 at -67.6 dBc at code 41 at tt against -86.0 with
* gear on the same circuit. The cause of the difference was not examined.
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
save vdd outp outn xdut.ph1
save @n.xdut.xfilter.xa.xota.xm6p.nsg13_lv_nmos[ids] @n.xdut.xfilter.xa.xota.xm6n.nsg13_lv_nmos[ids] @n.xdut.xfilter.xa.xota.xm7p.nsg13_lv_pmos[ids] @n.xdut.xfilter.xa.xota.xm7n.nsg13_lv_pmos[ids]
save @n.xdut.xfilter.xb.xota.xm6p.nsg13_lv_nmos[ids] @n.xdut.xfilter.xb.xota.xm6n.nsg13_lv_nmos[ids] @n.xdut.xfilter.xb.xota.xm7p.nsg13_lv_pmos[ids] @n.xdut.xfilter.xb.xota.xm7n.nsg13_lv_pmos[ids]
tran 20p 1.35u 0 50p

* least output-stage current of either OTA while phase 1 loads it, over the record
let ph2_or_off = 1 - (v(xdut.ph1) gt 0.5*v(vdd))
let i0 = abs(@n.xdut.xfilter.xa.xota.xm6p.nsg13_lv_nmos[ids]) + ph2_or_off
let i1 = abs(@n.xdut.xfilter.xa.xota.xm6n.nsg13_lv_nmos[ids]) + ph2_or_off
let i2 = abs(@n.xdut.xfilter.xa.xota.xm7p.nsg13_lv_pmos[ids]) + ph2_or_off
let i3 = abs(@n.xdut.xfilter.xa.xota.xm7n.nsg13_lv_pmos[ids]) + ph2_or_off
let i4 = abs(@n.xdut.xfilter.xb.xota.xm6p.nsg13_lv_nmos[ids]) + ph2_or_off
let i5 = abs(@n.xdut.xfilter.xb.xota.xm6n.nsg13_lv_nmos[ids]) + ph2_or_off
let i6 = abs(@n.xdut.xfilter.xb.xota.xm7p.nsg13_lv_pmos[ids]) + ph2_or_off
let i7 = abs(@n.xdut.xfilter.xb.xota.xm7n.nsg13_lv_pmos[ids]) + ph2_or_off
let out_stage = 1
foreach n 0 1 2 3 4 5 6 7
  meas tran imin$n min i$n from=0.35u to=1.35u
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
