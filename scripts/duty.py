#!/usr/bin/env python3
"""Phase-1 duty at every code of the duty generator, from the duty bench's wrdata file."""

import os
import sys

import numpy as np

import wrdata

CODES = 64

# An edge already in the tap tree when the code changes can reach ph1 up to 2.5 ns later, so a code must
# be held for 1.35 clock periods to leave a whole settled period to measure.
LEAST_HOLD = 1.35


def crossings(t, v, level, rising):
    """Interpolated times at which v passes level, upwards if rising, else downwards."""
    above = v >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def high_time(t, v, level, start, stop):
    """Time within [start, stop] that v spends above level, with linear interpolation."""
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    a, b = times[:-1], times[1:]
    va, vb = values[:-1], values[1:]
    high_a, high_b = va >= level, vb >= level
    total = np.sum((b - a)[high_a & high_b])

    # intervals cut by a crossing count only their part above the level
    cut = high_a != high_b
    crossing = a[cut] + (level - va[cut]) / (vb[cut] - va[cut]) * (b[cut] - a[cut])
    total += np.sum(np.where(high_a[cut], crossing - a[cut], b[cut] - crossing))
    return total


def wrap(delta, period):
    """delta folded into (-period/2, period/2]."""
    return delta - period * np.ceil(delta / period - 0.5)


def code_windows(t, index, period, codes=CODES):
    """The last whole clock period of each code's hold, as {code: (start, stop)}."""
    nearest = np.rint(index)
    settled = np.abs(index - nearest) < 0.02
    label = np.where(settled, nearest, -1)
    bounds = np.flatnonzero(np.diff(label)) + 1
    windows = {}
    for first, stop in zip(np.concatenate(([0], bounds)), np.concatenate((bounds, [label.size]))):
        last = stop - 1
        code = int(label[first])
        if code < 0:
            continue
        hold = t[last] - t[first]
        if code in windows and windows[code][2] >= hold:
            continue
        windows[code] = (t[last] - period, t[last], hold)

    missing = [code for code in range(codes) if code not in windows]
    if missing:
        raise wrdata.MeasureError(f"no hold found for code {missing[0]} ({len(missing)} codes missing)")
    for code in range(codes):
        start, stop, hold = windows[code]
        if hold < LEAST_HOLD * period:
            raise wrdata.MeasureError(f"code {code} is held {hold * 1e9:.2f} ns, less than {LEAST_HOLD} clock periods")
    return {code: windows[code][:2] for code in range(codes)}


def edge_times(t, v, low, high, start, stop):
    """10-to-90 % rise and fall times of v inside [start, stop]."""
    times = []
    for rising in (True, False):
        first = crossings(t, v, low if rising else high, rising)
        second = crossings(t, v, high if rising else low, rising)
        for end in second[(second > start) & (second < stop)]:
            before = first[first < end]
            if before.size:
                times.append(end - before[-1])
    return times


def measure(path):
    columns = wrdata.read(path)
    t = wrdata.column(columns, "time", path)
    supply = wrdata.column(columns, "v(vdd)", path)
    clock = wrdata.column(columns, "v(clk)", path)
    index = wrdata.column(columns, "v(idx)", path)
    ph1 = wrdata.column(columns, "v(ph1)", path)
    ph2 = wrdata.column(columns, "v(ph2)", path)
    if np.any(np.diff(t) <= 0):
        raise wrdata.MeasureError(f"{path}: time does not increase")

    vdd = float(np.median(supply))
    if vdd <= 0:
        raise wrdata.MeasureError(f"{path}: supply is {vdd} V")
    level = vdd / 2

    clock_rises = crossings(t, clock, level, True)
    if clock_rises.size < 3:
        raise wrdata.MeasureError(f"{path}: the clock has {clock_rises.size} rising edges")
    period = float(np.median(np.diff(clock_rises)))

    duty = np.zeros(CODES)
    gaps, edges, swings, no_phase2 = [], [], [], []
    for code, (start, stop) in code_windows(t, index, period).items():
        duty[code] = 100 * high_time(t, ph1, level, start, stop) / period
        window = (t >= start) & (t <= stop)
        swings.append(100 * (ph1[window].max() - ph1[window].min()) / vdd)
        edges += edge_times(t, ph1, 0.1 * vdd, 0.9 * vdd, start, stop)

        # non-overlap: from each falling edge of one phase to the nearest rising edge of the other
        found = False
        for falling, rising in ((ph1, ph2), (ph2, ph1)):
            falls = crossings(t, falling, level, False)
            rises = crossings(t, rising, level, True)
            falls = falls[(falls >= start) & (falls < stop)]
            rises = rises[(rises >= start) & (rises < stop)]
            for fall in falls:
                if rises.size:
                    gap = wrap(rises - fall, period)
                    gaps.append(gap[np.argmin(np.abs(gap))])
                    found = True
        if not found:
            no_phase2.append(code)

    steps = np.diff(duty)
    median = float(np.median(steps))
    if median == 0:
        raise wrdata.MeasureError(f"{path}: the median duty step is zero, so the codes do not tune phase 1")

    # 32-stage spans from the 31 steps inside each mode, rising tap edges in AND mode, falling in OR mode
    span_and = (duty[31] - duty[0]) / 100 * period * 32 / 31
    span_or = (duty[63] - duty[32]) / 100 * period * 32 / 31

    figures = {
        "duty_min_pct": float(duty[0]),
        "duty_max_pct": float(duty[63]),
        "monotonic": int(np.all(steps > 0)),
        "step_ratio": float(np.abs(steps).max() / abs(median)),
        "step_31_32_pct": float(steps[31]),
        "tau_ps": abs(median) / 100 * period * 1e12,
        "span_ns": (span_and + span_or) / 2 * 1e9,
        "span_min_ns": min(span_and, span_or) * 1e9,
        "span_max_ns": max(span_and, span_or) * 1e9,
        "ph1_swing_pct": float(min(swings)),
    }
    if gaps:
        figures["nonoverlap_ps"] = float(min(gaps)) * 1e12
    if edges:
        figures["ph1_edge_ps"] = float(max(edges)) * 1e12

    print("code  duty %   step %")
    for code in range(CODES):
        step = f"{steps[code - 1]:8.3f}" if code else ""
        print(f"{code:4d} {duty[code]:8.3f} {step}")
    if no_phase2:
        print(f"no phase edges to pair at codes {no_phase2}")
    return figures


def run():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(folder, "duty.txt")
    wrdata.report(measure(path))


if __name__ == "__main__":
    wrdata.main(run)
