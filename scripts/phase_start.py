#!/usr/bin/env python3
"""When the duty generator's phase 1 runs and settles after a supply ramp, from the phase-start bench's wrdata file."""

import os

import numpy as np

import duty
import wrdata

# ph1's high time counts as settled within 10 ps of its final value, about a quarter of a code's step
# at fast_cold. The final value is the mean of the last five periods, and at least ten periods must
# lie inside the tolerance at the end of the record.
TOLERANCE = 10e-12
FINAL_PERIODS = 5
SETTLED_PERIODS = 10


def supplies_up(t, vdd):
    """The time at which the supply first reaches 99 % of its final value."""
    final = vdd[-1]
    if final <= 0:
        raise wrdata.MeasureError("the supply never rises")
    return t[np.flatnonzero(vdd >= 0.99 * final)[0]]


def clock_period(t, clk, level):
    rises = duty.crossings(t, clk, level, rising=True)
    if rises.size < 3:
        raise wrdata.MeasureError("the clock has fewer than three rising edges")
    return float(np.median(np.diff(rises)))


def phase_start(t, vdd, clk, ph1):
    """(run, settled, high): the times after the supply ramp from which ph1 rises in every clock
    period and from which its high time stays within TOLERANCE of its final value, and that value."""
    level = vdd[-1] / 2
    up = supplies_up(t, vdd)
    period = clock_period(t, clk, level)
    rises = duty.crossings(t, ph1, level, rising=True)
    falls = duty.crossings(t, ph1, level, rising=False)
    if rises.size < FINAL_PERIODS + SETTLED_PERIODS:
        raise wrdata.MeasureError(f"ph1 rises only {rises.size} times")
    if t[-1] - rises[-1] > 1.5 * period:
        raise wrdata.MeasureError(f"ph1 stops after {rises[-1] * 1e6:.3f} us")

    gaps = np.flatnonzero(np.diff(rises) > 1.5 * period)
    run = rises[gaps[-1] + 1] if gaps.size else rises[0]

    # high time of every period that ends inside the record
    starts, highs = [], []
    for rise in rises:
        later = falls[falls > rise]
        if later.size and later[0] - rise < period:
            starts.append(rise)
            highs.append(later[0] - rise)
    starts, highs = np.array(starts), np.array(highs)
    if highs.size < FINAL_PERIODS + SETTLED_PERIODS:
        raise wrdata.MeasureError(f"only {highs.size} whole ph1 pulses")
    final = highs[-FINAL_PERIODS:].mean()
    away = np.flatnonzero(np.abs(highs - final) > TOLERANCE)
    first = away[-1] + 1 if away.size else 0
    if highs.size - first < SETTLED_PERIODS:
        raise wrdata.MeasureError("ph1's high time is still moving at the end of the record")
    return run - up, starts[first] - up, final


def measure():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "phase_start.txt")
    columns = wrdata.read(path)
    t = wrdata.column(columns, "time", path)
    vdd = wrdata.column(columns, "v(vdd)", path)
    clk = wrdata.column(columns, "v(clk)", path)
    ph1 = wrdata.column(columns, "v(ph1)", path)
    run, settled, high = phase_start(t, vdd, clk, ph1)
    wrdata.report({"phases_run_us": float(run * 1e6), "phases_settled_us": float(settled * 1e6),
                   "ph1_high_ns": float(high * 1e9)})


if __name__ == "__main__":
    wrdata.main(measure)
