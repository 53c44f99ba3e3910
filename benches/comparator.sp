StrongARM comparator offset and decision time
.include cells/strongarm.spice

* Each step is one search step of the calibration: 4 reset cycles with the
* replica preset, a 16-period ramp to the threshold plus a residue, and a
* strobe half a period after the ramp stops.
.param vocm=0.45 thcm=0.45 threshold=0.4 swing=0.4
.param residue1=0 residue2=0 residue3=0 pd_time=1
.param period=10n step=210n ramp_start=40n ramp_end=200n strobe=205n

vdd vdd 0 {vdd}

* threshold taps through the string's tap resistance
vthp thp_source 0 {thcm + threshold/2}
vthn thn_source 0 {thcm - threshold/2}
rthp thp_source thp 2k
rthn thn_source thn 2k

* replica output stand-in
.param low={vocm - swing/2} high={vocm + swing/2}
.param end1p={vocm + threshold/2 + residue1/2} end1n={vocm - threshold/2 - residue1/2}
.param end2p={vocm + threshold/2 + residue2/2} end2n={vocm - threshold/2 - residue2/2}
.param end3p={vocm + threshold/2 + residue3/2} end3n={vocm - threshold/2 - residue3/2}
vinp inp_source 0 pwl(0 {low} {ramp_start} {low} {ramp_end} {end1p} {step} {end1p} {step + 2n} {low}
+ {step + ramp_start} {low} {step + ramp_end} {end2p} {2*step} {end2p} {2*step + 2n} {low}
+ {2*step + ramp_start} {low} {2*step + ramp_end} {end3p})
vinn inn_source 0 pwl(0 {high} {ramp_start} {high} {ramp_end} {end1n} {step} {end1n} {step + 2n} {high}
+ {step + ramp_start} {high} {step + ramp_end} {end2n} {2*step} {end2n} {2*step + 2n} {high}
+ {2*step + ramp_start} {high} {2*step + ramp_end} {end3n})
rinp inp_source inp 1k
rinn inn_source inn 1k
cinp inp 0 0.5p
cinn inn 0 0.5p

* reset, strobe and power-down from 50 ohm sources with 100 ps edges
vrst rst_source 0 pulse({vdd} 0 {4*period - 50p} 100p 100p {step - 4*period - 100p} {step})
rrst rst_source rst 50
vclk clk_source 0 pulse(0 {vdd} {strobe - 50p} 100p 100p {period/2 - 100p} {step})
rclk clk_source clk 50
vpd pd_source 0 pwl(0 0 {pd_time} 0 {pd_time + 100p} {vdd})
rpd pd_source pd 50

xdut inp inn thp thn rst clk pd q vdd 0 strongarm

* logic input load, sized as the kit's sg13g2_inv_1
xload_n q_load q 0 0 sg13_lv_nmos w=0.74u l=0.13u
xload_p q_load q vdd vdd sg13_lv_pmos w=1.12u l=0.13u

.control
option noinit
save q clk vdd vdd#branch

* offset: bisection over 9 steps from +-16 mV; each trial follows a step
* with a large negative residue, so that the reset starts from a disturbed state
alterparam residue1 = -0.3
let low = -16m
let high = 16m
repeat 9
  let middle = (low + high)/2
  alterparam residue2 = $&middle
  reset
  tran 0.1n 419n
  meas tran decided find v(q) at=419n
  let supply_level = vdd[0]
  if decided > supply_level/2
    let high = middle
  else
    let low = middle
  end
  destroy all
end
let offset = (low + high)/2
let offset_mv = 1000*offset
echo "offset_mv = $&offset_mv"

* decision time for 1 mV beyond the offset, both directions
let above = offset + 1m
let below = offset - 1m
alterparam residue2 = $&above
alterparam residue3 = $&below
reset
tran 0.1n 629n
meas tran strobe2 when v(clk)=vdd/2 rise=2
meas tran strobe3 when v(clk)=vdd/2 rise=3
meas tran rise2 when v(q)=vdd/2 rise=1 td=300n
meas tran fall3 when v(q)=vdd/2 fall=1 td=500n
let rising = rise2 - strobe2
let falling = fall3 - strobe3
let decision_ns = 1e9*rising
if falling > rising
  let decision_ns = 1e9*falling
end
echo "decision_ns = $&decision_ns"
meas tran active avg vdd#branch from=210n to=420n
let active_current_ua = -1e6*active
echo "active_current_ua = $&active_current_ua"
destroy all

* supply current after power-down, with the inputs and logic at rest
alterparam pd_time = 210n
alterparam step = 10u
reset
tran 1n 1u
meas tran supply avg vdd#branch from=600n to=1u
let pd_current_na = -1e9*supply
echo "pd_current_na = $&pd_current_na"
.endc
.end
