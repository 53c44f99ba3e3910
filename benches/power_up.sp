* FINCAL power-up bench after benches/cal.sp: how long the replica took to settle in reset after the
* supply ramp, and where the first trial's ramp started (-0.45 V when the replica is settled)

* Settled: both outputs within 10 mV of their levels when en rises, from the ramp's start. Outputs
* whose CM is then over 50 mV from vocmr have not settled, and the figure is the release time.
meas tran t_release when v(en)=0.6 rise=1
meas tran rop_release find v(xdut.rop) at=$&t_release
meas tran ron_release find v(xdut.ron) at=$&t_release
meas tran vocmr_release find v(xdut.vocmr) at=$&t_release
let away = (abs(v(xdut.rop) - rop_release) gt 0.01) + (abs(v(xdut.ron) - ron_release) gt 0.01)
let unsettled = (away gt 0) * (time lt t_release) * time
let replica_settle_us = vecmax(unsettled) * 1e6
if abs((rop_release + ron_release) / 2 - vocmr_release) gt 0.05
  let replica_settle_us = t_release * 1e6
end
echo "replica_settle_us = $&replica_settle_us"

meas tran t_first_ramp when v(rep_int)=0.6 rise=1
meas tran first_ramp_start_v find ramp at=$&t_first_ramp
echo "first_ramp_start_v = $&first_ramp_start_v"
