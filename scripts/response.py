"""Cutoff, duty and replica tracking at codes 0, 32 and 63, from the response bench's records."""

import argparse
import math
import os

import numpy as np

import duty
import tones
import wrdata

CODES = (0, 32, 63)
TONES = (4e6, 8e6)
R1 = 1.5e3
C = 13.3e-12
PERIOD = 10e-9
RAMP_PERIODS = 16


def formula_fc(m):
    """S-2R cutoff for phase-1 duty m: (1 + 3m)/(4 R1 C)/(2 pi)."""
    return (1 + 3 * m) / (4 * R1 * C) / (2 * math.pi)


def phase_duty(time, phase, start, stop):
    """Share of whole clock periods in [start, stop] that phase 1 spends above mid-swing."""
    periods = int(round((stop - start) / PERIOD))
    if periods < 1:
        raise wrdata.MeasureError("the duty window holds no whole clock period")
    stop = start + periods * PERIOD
    inside = (time >= start) & (time <= stop)
    level = (phase[inside].max() + phase[inside].min()) / 2
    if phase[inside].max() - phase[inside].min() < 0.5 * phase[inside].max():
        raise wrdata.MeasureError("phase 1 does not switch inside the duty window")
    return duty.high_time(time, phase, level, start, stop) / (stop - start)


def predicted_fc(ramp, beta_volts, replica_ratio):
    """Cutoff that the replica's ramp over 16 periods implies for the biquad."""
    if beta_volts <= 0:
        raise wrdata.MeasureError(f"beta*VREF is {beta_volts:g} V")
    return ramp * replica_ratio / (beta_volts * RAMP_PERIODS * PERIOD) / (2 * math.pi)


def nearest_to_half(duties):
    """The code whose duty lies nearest 50 %."""
    return min(duties, key=lambda code: abs(duties[code] - 0.5))


def measure_code(columns, path, window, ramp_times, beta_time, replica_ratio):
    time = wrdata.column(columns, "time", path)
    stimulus = tones.differential(columns, "v(inp),v(inn)", path)
    response = tones.differential(columns, "v(outp),v(outn)", path)
    fc, q, _ = tones.cutoff(time, stimulus, response, TONES, *window)
    m = phase_duty(time, wrdata.column(columns, "v(xdut.ph1)", path), *window)

    replica = tones.differential(columns, "v(xdut.rop),v(xdut.ron)", path)
    ramp = float(np.interp(ramp_times[1], time, replica) - np.interp(ramp_times[0], time, replica))
    beta_volts = float(np.interp(beta_time, time, tones.differential(columns, "v(xdut.betap),v(xdut.betan)", path)))
    return {"fc": fc, "q": q, "duty": m, "ramp": ramp, "predicted": predicted_fc(ramp, beta_volts, replica_ratio)}


def figures(results):
    """Figures of the bench from {code: measure_code(...)}."""
    found = {}
    for code, result in results.items():
        found[f"fc_code{code}_mhz"] = result["fc"] / 1e6
        found[f"q_code{code}"] = float(result["q"])
        found[f"duty_code{code}_pct"] = 100 * result["duty"]
        found[f"ramp_code{code}_v"] = result["ramp"]
        found[f"tracking_code{code}_pct"] = 100 * (result["predicted"] / result["fc"] - 1)
    ordered = [results[code]["fc"] for code in sorted(results)]
    found["monotonic"] = int(all(low < high for low, high in zip(ordered, ordered[1:])))
    centre = nearest_to_half({code: result["duty"] for code, result in results.items()})
    found["formula_code"] = centre
    found["fc_formula_error_pct"] = 100 * (results[centre]["fc"] / formula_fc(results[centre]["duty"]) - 1)
    tracking = [found[f"tracking_code{code}_pct"] for code in results]
    found["tracking_worst_pct"] = max(tracking, key=abs)
    return found


def main():
    parser = argparse.ArgumentParser(description="Response bench figures from its record of codes 0, 32 and 63.")
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "response.dat"))
    parser.add_argument("--lead", type=float, default=0.45e-6, help="settling time before the first code's segment")
    parser.add_argument("--segment", type=float, default=0.45e-6, help="time each code is held, from --lead in code order")
    parser.add_argument("--window", default="0.2e-6,0.45e-6", help="start,stop of the tone record in a segment, s")
    parser.add_argument("--ramp", default="99e-9,265e-9", help="times before and after the replica's 16 periods")
    parser.add_argument("--beta-time", type=float, default=95e-9, help="time at which beta*VREF is read, unloaded")
    parser.add_argument("--replica-ratio", type=float, required=True, help="K in fc = ramp K / (beta VREF 16 T 2 pi): the ramp-to-cutoff constant of the replica as designed")
    arguments = parser.parse_args()

    def measure():
        window = tuple(float(value) for value in arguments.window.split(","))
        ramp_times = tuple(float(value) for value in arguments.ramp.split(","))
        columns = wrdata.read(arguments.file)
        results = {}
        for index, code in enumerate(CODES):
            offset = arguments.lead + index * arguments.segment
            results[code] = measure_code(columns, arguments.file, tuple(offset + value for value in window),
                                         tuple(offset + value for value in ramp_times), offset + arguments.beta_time,
                                         arguments.replica_ratio)
        wrdata.report(figures(results))

    wrdata.main(measure)


if __name__ == "__main__":
    main()
