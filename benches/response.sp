* FINCAL response at one code: cutoff from its tones and duty, with the replica's ramp

* After the lead, the replica resets for 90 ns, settles its preset for a period, integrates for
* exactly 16 periods and holds, and the filter settles for 0.2 us before the tone record (1 us for
* code 0, 0.5 us for the others, scripts/response.py).
* Code 0 has a 0.8 us lead and the others none. The tones start at t = 0 and ring the filter at its
* own cutoff, which for code 0 at the slow corners is about 1.5 MHz with a 140 ns decay. From
* 0.65 us that ring still put about 70 uV into the 4 MHz tone, whose response is 2.8 mV there, and
* the magnitudes departed 2.3 % from the fitted low-pass; from 1.0 us it is under 10 uV.

.option method=gear reltol=1e-3
.csparam tstop={lead + 200n + record}

* code pins and replica sequence from 50 ohm logic-level sources
* The operating point is taken at code 0 and the code steps in at 5 ns, in the replica's reset. With
* code 32 on the pins from the start, source stepping failed at tt.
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
vrst rsts 0 pwl(0 {vdd} {lead + 90.2n} {vdd} {lead + 90.3n} 0)
vint ints 0 pwl(0 0 {lead + 100.2n} 0 {lead + 100.3n} {vdd} {lead + 260.2n} {vdd} {lead + 260.3n} 0)
rrst rsts rep_rst 50
rwake rsts rep_wake 50
rint ints rep_int 50
vstr strobe 0 0
vpd cal_pd 0 0

* the comparator's output drives the logic's input
xload_n comp_load comp 0 0 sg13_lv_nmos w=0.74u l=0.13u
xload_p comp_load comp vdd_cal vdd_cal sg13_lv_pmos w=1.12u l=0.13u

.control
set wr_singlescale
set wr_vecnames
save inp inn outp outn xdut.ph1 xdut.rop xdut.ron xdut.betap xdut.betan
tran 20p $&tstop 0 50p
wrdata response.dat v(inp) v(inn) v(outp) v(outn) v(xdut.ph1) v(xdut.rop) v(xdut.ron) v(xdut.betap) v(xdut.betan)
rusage everything
.endc
.end
