"""Cutoff, duty and replica tracking at codes 0, 32 and 63, one ngspice run a code."""

import argparse
import math
import os
import subprocess
import sys

import numpy as np

import calibrate
import duty
import tones
import wrdata

CODES = (0, 32, 63)
# settling before each code's replica sequence and tone record (benches/response.sp)
LEADS = {0: 0.8e-6, 32: 0.0, 63: 0.0}
DECK = "benches/response.sp"
# Tones and record of each code, which starts SETTLE after the code's lead. Code 0 sits near 1.5 MHz
# at the slow corners, so its tones start at 1 MHz, on the grid of a 1 us record. With every tone
# above its cutoff the magnitude fit found no low-pass there (2 to 8 MHz), and on the cal bench's
# 4 MHz grid code 0 read 11 % low at tt.
SETTLE = 0.2e-6
WIDE = {"tone": 20e-3, "frequencies": (2e6, 4e6, 6e6, 8e6), "record": 0.5e-6}
STIMULI = {0: {"tone": 20e-3, "frequencies": (1e6, 2e6, 3e6, 4e6, 5e6, 6e6), "record": 1e-6},
           32: WIDE, 63: WIDE}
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


def measure_code(columns, path, frequencies, window, ramp_times, beta_time, replica_ratio):
    time = wrdata.column(columns, "time", path)
    stimulus = tones.differential(columns, "v(inp),v(inn)", path)
    response = tones.differential(columns, "v(outp),v(outn)", path)
    fc, q, _ = tones.cutoff(time, stimulus, response, frequencies, *window)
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


def simulate(directory):
    """Run the three codes side by side, each in directory/codeN, and check that each ran. A code whose
    operating point fails runs again with the next of calibrate.ATTEMPTS."""
    pending, failures = list(CODES), []
    for index, attempt in enumerate(calibrate.ATTEMPTS):
        started = {}
        for code in pending:
            folder = os.path.join(directory, f"code{code}")
            os.makedirs(folder, exist_ok=True)
            bits = {f"bit{bit}": (code >> bit) & 1 for bit in range(6)}
            parameters = {**calibrate.tone_parameters(STIMULI[code]), **bits, "lead": LEADS[code],
                          "record": STIMULI[code]["record"]}
            deck = calibrate.compose(f"FINCAL response at code {code}", parameters, [calibrate.CIRCUIT, DECK], attempt)
            path = os.path.join(folder, "response.sp")
            with open(path, "w") as stream:
                stream.write(deck)
            with open(os.path.join(folder, "response.log"), "w") as log:
                try:
                    started[code] = subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=log,
                                                     stderr=subprocess.STDOUT)
                except OSError as error:
                    for process in started.values():
                        process.kill()
                        process.wait()
                    raise calibrate.RunError(f"ngspice did not start: {error}") from None
        pending = []
        for code, process in started.items():
            # CPU of each run from the kernel (ngspice's own timers read the wall clock)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
            print(f"code {code}: CPU time (seconds) = {usage.ru_utime + usage.ru_stime:.0f}, "
                  f"{calibrate.describe(attempt)}", file=sys.stderr)
            log = os.path.join(directory, f"code{code}", "response.log")
            try:
                calibrate.finished_figures(f"code {code}", log, process.returncode, attempt[1])
            except calibrate.RunError as error:
                if calibrate.another_attempt(error, index):
                    pending.append(code)
                else:
                    failures.append(str(error))
        if not pending:
            break
    if failures:
        raise calibrate.RunError("; ".join(failures))


def measure(directory, ramp_times, beta_time, replica_ratio):
    """Figures of the bench from the records in directory/codeN/response.dat."""
    results = {}
    for code in CODES:
        path = os.path.join(directory, f"code{code}", "response.dat")
        columns = wrdata.read(path)
        lead, stimulus = LEADS[code], STIMULI[code]
        window = (lead + SETTLE, lead + SETTLE + stimulus["record"])
        results[code] = measure_code(columns, path, stimulus["frequencies"], window,
                                     tuple(lead + value for value in ramp_times), lead + beta_time, replica_ratio)
    return figures(results)


def main():
    parser = argparse.ArgumentParser(description="Response bench: codes 0, 32 and 63 simulated and measured.")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="where the runs go (default $SIGNOFF_DIR)")
    parser.add_argument("--measure-only", action="store_true", help="measure the records already in --folder")
    parser.add_argument("--ramp", default="99e-9,265e-9", help="times before and after the replica's 16 periods, after the lead")
    # Read beta*VREF in the reset, before 90 ns. Just after the reset the preset gates pull the
    # string, and at slow_hot it read 11 % low 5 ns later.
    parser.add_argument("--beta-time", type=float, default=85e-9, help="time after the lead at which beta*VREF is read, unloaded")
    parser.add_argument("--replica-ratio", type=float, required=True, help="K in fc = ramp K / (beta VREF 16 T 2 pi): the ramp-to-cutoff constant of the replica as designed")
    arguments = parser.parse_args()
    if not arguments.folder:
        parser.error("no --folder and no $SIGNOFF_DIR; signoff runs this script as a command bench")

    def bench():
        if not arguments.measure_only:
            try:
                simulate(arguments.folder)
            except calibrate.RunError as error:
                raise wrdata.MeasureError(str(error)) from None
        ramp_times = tuple(float(value) for value in arguments.ramp.split(","))
        wrdata.report(measure(arguments.folder, ramp_times, arguments.beta_time, arguments.replica_ratio))

    wrdata.main(bench)


if __name__ == "__main__":
    main()
