* FINCAL cal bench after the search (benches/search.sp): on with the code held for a record of the
* small tones, which gives the cutoff. benches/search_result.sp follows.

* The tone record runs at trtol 1, to which ngspice lowers trtol for XSPICE devices: at code 41 at
* tt, trtol 3 read the cutoff 0.16 % higher in a gear record without the logic.
delete all
unset xtrtol
resume

meas tran t_done when v(cal_done)=0.6 rise=1

* replica ramp in the last search step (the sixth integration), and at its half-way point
meas tran t_ramp_start when v(rep_int)=0.6 rise=6
meas tran t_ramp_stop when v(rep_int)=0.6 fall=6
let ramp = v(xdut.rop) - v(xdut.ron)
meas tran ramp_start find ramp at=$&t_ramp_start
meas tran ramp_stop find ramp at=$&t_ramp_stop
let t_half = (t_ramp_start + t_ramp_stop) / 2
meas tran ramp_half find ramp at=$&t_half
let ramp_v = abs(ramp_stop - ramp_start)
let ramp_ratio = (ramp_half - ramp_start) / (ramp_stop - ramp_start)
echo "ramp_v = $&ramp_v"
echo "ramp_ratio_8_16 = $&ramp_ratio"
meas tran rop_min min v(xdut.rop) from=150n to=$&t_done
meas tran ron_min min v(xdut.ron) from=150n to=$&t_done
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

* The record starts 0.15 us after cal_done, over three decay times of the filter after the last
* trial's code step, and lasts 0.25 us, coherent with every tone. The supplies are read over it,
* with the replica, the comparator and the VREF string powered down.
let t_record = t_done + 150n
let t_record_end = t_done + 400n
let record_from_us = t_record * 1e6
echo "record_from_us = $&record_from_us"
meas tran idd avg vdd#branch from=$&t_record to=$&t_record_end
meas tran idd_cal avg vddc#branch from=$&t_record to=$&t_record_end
let power_mw = -(idd + idd_cal) * vecmax(v(vdd)) * 1e3
let cal_current_ua = -idd_cal * 1e6
echo "power_mw = $&power_mw"
echo "cal_current_ua = $&cal_current_ua"
wrdata cal.dat v(inp) v(inn) v(outp) v(outn)
