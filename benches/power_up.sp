* FINCAL power-up bench after benches/cal.sp: how long the replica took to settle in reset after the
* supply ramp, and where the first trial's ramp started (-0.45 V when the replica is settled)

* Settled: both outputs within 10 mV of their level in the last trial's reset, 12 ns before its ramp.
* A replica that had not settled when en rose reads as the release time.
meas tran t_release when v(en)=0.6 rise=1
let t_reset = t_ramp_start - 12n
meas tran rop_reset find v(xdut.rop) at=$&t_reset
meas tran ron_reset find v(xdut.ron) at=$&t_reset
let away = (abs(v(xdut.rop) - rop_reset) gt 0.01) + (abs(v(xdut.ron) - ron_reset) gt 0.01)
let unsettled = (away gt 0) * (time lt t_release) * time
let replica_settle_us = vecmax(unsettled) * 1e6
echo "replica_settle_us = $&replica_settle_us"

meas tran t_first_ramp when v(rep_int)=0.6 rise=1
meas tran first_ramp_start_v find ramp at=$&t_first_ramp
echo "first_ramp_start_v = $&first_ramp_start_v"
