"""Calibrate the whole circuit through its logic, and measure the filter at the code found.

signoff runs this as the command of the cal and im3 benches, once for each corner and mismatch
sample. Each bench runs its own search, the whole circuit with the calibration logic in d_cosim
from the release of en to cal_done (benches/search.sp), and then:

- cal goes on in the same run with the code held (benches/cal.sp) and records three small tones,
  which give the cutoff. The run also prints the calibration time, the replica's figures and the
  supplies with en low and after power-down.
- im3 stops the search 20 ns after cal_done (benches/im3_search.sp) and records two large tones in
  a second run, benches/im3_record.sp: the same circuit without the logic, its code pins held at
  the code found and cal_pd high, as the logic leaves them.

Every deck has the kit header (corner, temperature and mismatch seed) and the cells that signoff
gives in $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and instances the circuit in the same order, so a
mismatch sample draws the same devices in the search and the record. Nothing is kept between runs.

`power_up` is the cal bench started from a supply ramp: the supplies rise from 0 V in 20 ns and en
is released 0.5 us later (benches/power_up.sp prints how long the replica took to settle).
--en-after-us releases it at another time after the ramp, in runs outside CI.

`reenable` is a run outside CI whose search calibrates twice, with en low for 30 cycles between,
and whose record (benches/cal_record.sp) runs without the logic at the second code.
"""

import argparse
import os
import re
import resource
import subprocess
import sys

import tones
import wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The calibration runs with the cal record's small tones at the input: three of 20 mV peak
# differential on the 4 MHz grid of the 0.25 us record, which is as few as the fit of fc, Q and H0
# takes. A 2 MHz grid would need a 0.5 us record, and every calibration would run 0.25 us longer
# at trtol 1.
SMALL_TONES = {"tone": 20e-3, "frequencies": (4e6, 8e6, 12e6)}
# im3's search keeps the two small tones that its figures were taken with. The search does not
# read the input, so its code does not rest on them.
IM3_SEARCH_TONES = {"tone": 25e-3, "frequencies": (4e6, 8e6)}
SEARCH_FIGURES = ("cal_time_us", "code", "ramp_v", "ramp_ratio_8_16", "replica_low_v",
                  "en_low_vdd_ua", "en_low_vdd_cal_ua", "after_done_vdd_cal_ua")
BENCHES = {
    "cal": {
        "calibration": {**SMALL_TONES, "parts": ("benches/search.sp", "benches/cal.sp",
                                                 "benches/search_result.sp"),
                        "trtol": ("Override trtol to 3", "Reducing trtol to 1")},
        **SMALL_TONES, "data": "cal.dat", "record_us": 0.25, "measure": "cutoff",
        "figures": ("power_mw", "cal_current_ua"),
        "search_figures": SEARCH_FIGURES,
    },
    "im3": {
        "calibration": {**IM3_SEARCH_TONES, "parts": ("benches/search.sp", "benches/im3_search.sp",
                                                      "benches/search_result.sp"),
                        "trtol": ("Override trtol to 3",)},
        "tone": 250e-3, "frequencies": (2e6, 3e6), "record": "benches/im3_record.sp", "data": "im3.dat",
        "window": (0.35e-6, 1.35e-6), "measure": "im3", "figures": ("out_stage_min_ua",),
        "search_figures": ("cal_time_us", "code"),
    },
    "power_up": {
        "calibration": {**SMALL_TONES, "parts": ("benches/search.sp", "benches/cal.sp", "benches/power_up.sp",
                                                 "benches/search_result.sp"),
                        "trtol": ("Override trtol to 3", "Reducing trtol to 1"),
                        "supply_ramp": 20e-9, "en_release": 520e-9},
        **SMALL_TONES, "data": "cal.dat", "record_us": 0.25, "measure": "cutoff", "figures": (),
        "search_figures": ("cal_time_us", "code", "replica_settle_us", "first_ramp_start_v"),
    },
    # run outside CI: a second calibration that starts soon after the first
    "reenable": {
        "calibration": {**SMALL_TONES, "parts": ("benches/reenable.sp",), "trtol": ("Override trtol to 3",)},
        **SMALL_TONES, "record": "benches/cal_record.sp", "data": "cal.dat",
        "window": (0.35e-6, 0.6e-6), "measure": "cutoff", "figures": ("power_mw", "cal_current_ua"),
        "search_figures": SEARCH_FIGURES,
    },
}
TARGET_HZ = 5e6
CIRCUIT = "benches/fincal_circuit.inc"
LOGIC = "benches/fincal_cal_cosim.inc"
LIBRARY = "build/cosim/fincal_cal_cosim.so"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
OPERATING_POINT_FAILED = "Transient op started"
FAILURES = (OPERATING_POINT_FAILED, "Error:", "ERROR", "aborted", "imestep too small")
# Operating-point attempts of the whole-circuit decks, in the order tried: the node shunt, and whether
# ngspice's last resort, a transient from zero with the sources on, may give the point. Source
# stepping is marginal on this circuit: 1 Gohm failed at tt mismatch samples 3 and 4, where 10 Gohm
# passed, and 10 Gohm failed at fast_cold, where 1 Gohm passed (2026-12-26). With the delay line's
# four-finger bias, sample 4 failed with both, and with 0.1 to 1,000 Gohm, and its transient at
# ngspice's default 100 ns step stopped with "timestep too small"; at a 1 ns step for 2 us it found
# the point. A run whose operating point fails is run again with the next attempt, and its log names
# the attempt that ran.
ATTEMPTS = ((1e9, False), (1e10, False), (1e9, True))
TRANSIENT_OP = "optran 1 1 1 1n 2u 0"
TRANSIENT_OP_DONE = "Transient op finished successfully"


class RunError(Exception):
    """A simulation that failed, or printed less than the bench needs."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"${name} is not set; signoff runs this script as a command bench")
    return value


def read_text(path):
    if not os.path.isfile(path):
        raise RunError(f"{path}: no such file")
    with open(path) as stream:
        return stream.read()


def tone_parameters(stimulus):
    """The deck parameters of a stimulus: tone, the peak differential of each, and f1, f2, ..."""
    parameters = {"tone": stimulus["tone"]}
    parameters.update({f"f{index}": frequency for index, frequency in enumerate(stimulus["frequencies"], 1)})
    return parameters


def tone_sources(count):
    """A sine source on each side for each of tones f1 to f{count}, in series from 0.3 V, and 100 ohm."""
    lines = []
    for side, sign in (("p", ""), ("n", "-")):
        lines.append(f"vin{side} in{side}_source 0 dc 0.3 sin(0.3 {{{sign}tone/2}} {{f1}})")
        for index in range(2, count + 1):
            previous = f"in{side}_source{index - 1}" if index > 2 else f"in{side}_source"
            lines.append(f"vin{side}{index} in{side}_source{index} {previous} sin(0 {{{sign}tone/2}} {{f{index}}})")
    last = f"{count}" if count > 1 else ""
    lines += [f"rinp inp_source{last} inp 100", f"rinn inn_source{last} inn 100"]
    return "\n".join(lines)


def supply_sources(ramp):
    """vdd and vdd_cal at vdd, or rising from 0 V over ramp seconds.

    Source stepping failed the whole circuit's operating point at fast_cold with piecewise-linear
    supplies that stood at vdd from t = 0, so supplies that do not ramp are plain DC sources.
    """
    if ramp <= 0:
        return "vdd vdd 0 {vdd}\nvddc vdd_cal 0 {vdd}"
    return f"vdd vdd 0 pwl(0 0 {ramp:g} {{vdd}})\nvddc vdd_cal 0 pwl(0 0 {ramp:g} {{vdd}})"


def compose(title, parameters, parts, attempt=ATTEMPTS[0]):
    """A deck: the kit header and the cells from signoff, parameters, then the bench's own text,
    with the sources of the tones f1, f2, ... of the parameters in place of $TONES, the supplies
    in place of $SUPPLIES and the attempt's node shunt in place of $RSHUNT. An attempt that allows
    the transient operating point sets its step at the start of the control section."""
    shunt, transient_op = attempt
    lines = [f"* {title}",
             f".include {environment('SIGNOFF_HEADER')}",
             f".include {environment('SIGNOFF_NETLIST')}"]
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    count = 0
    while f"f{count + 1}" in parameters:
        count += 1
    for part in parts:
        text = read_text(os.path.join(ROOT, part)).replace("$ROOT", ROOT)
        if "$TONES" in text:
            if not count or "tone" not in parameters:
                raise RunError(f"{part} places tones, and the bench gives none")
            text = text.replace("$TONES", tone_sources(count))
        text = text.replace("$SUPPLIES", supply_sources(parameters.get("supply_ramp", 0)))
        text = text.replace("$RSHUNT", f"{shunt:g}")
        lines.append(text)
    deck = "\n".join(lines) + "\n"
    if transient_op:
        if "\n.control\n" not in deck:
            raise RunError(f"{title}: no control section to set the transient operating point in")
        deck = deck.replace("\n.control\n", f"\n.control\n{TRANSIENT_OP}\n", 1)
    return deck


def describe(attempt):
    shunt, transient_op = attempt
    return f"rshunt {shunt:g}" + (" with the transient operating point" if transient_op else "")


def simulate_attempts(name, deck, directory):
    """simulate() on deck(attempt) with each of ATTEMPTS in turn, until the operating point is found."""
    for index, attempt in enumerate(ATTEMPTS):
        try:
            result = simulate(name, deck(attempt), directory, attempt[1])
        except RunError as error:
            if not another_attempt(error, index):
                raise
            print(f"{name}: operating point not found with {describe(attempt)}; again with "
                  f"{describe(ATTEMPTS[index + 1])}", file=sys.stderr)
            continue
        print(f"{name}: {describe(attempt)}", file=sys.stderr)
        return result


def another_attempt(error, index):
    """Whether a run that failed with ATTEMPTS[index] runs again with the next attempt."""
    return OPERATING_POINT_FAILED in str(error) and index + 1 < len(ATTEMPTS)


def finished_figures(name, log, status, transient_op=False):
    """The figures of a run that ngspice ended with status, or an error that names a failed
    operating point where the log shows one."""
    if status != 0:
        text = read_text(log) if os.path.isfile(log) else ""
        failed = f" after '{OPERATING_POINT_FAILED}'" if OPERATING_POINT_FAILED in text else ""
        raise RunError(f"{log}: ngspice exited with {status}{failed}")
    return checked_figures(name, log, transient_op)


def simulate(name, deck, directory, transient_op=False):
    """Run one deck in batch mode; returns its figures and CPU seconds, or raises on any sign of failure."""
    path = os.path.join(directory, f"{name}.sp")
    log = os.path.join(directory, f"{name}.log")
    with open(path, "w") as stream:
        stream.write(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", path], cwd=directory, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    # CPU of the run from the kernel (ngspice's own timers read the wall clock)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{name}: CPU time (seconds) = {seconds:.0f}", file=sys.stderr)
    return finished_figures(name, log, status, transient_op), seconds


def checked_figures(name, log, transient_op=False):
    """The figures of a finished run's log, or an error at any sign of failure in it. Where the
    transient operating point is allowed, a transient one must have finished."""
    text = read_text(log)
    for line in text.splitlines():
        if line.startswith(("Accepted timepoints", "Rejected timepoints")):
            print(f"{name}: {line.strip()}", file=sys.stderr)
    failures = FAILURES
    if transient_op:
        failures = tuple(marker for marker in FAILURES if marker != OPERATING_POINT_FAILED)
    for marker in failures:
        for line in text.splitlines():
            if marker in line and "XSPICE time is behind" not in line:
                raise RunError(f"{log}: {line.strip()}")
    if transient_op and OPERATING_POINT_FAILED in text and TRANSIENT_OP_DONE not in text:
        raise RunError(f"{log}: the transient operating point did not finish")
    return printed_figures(text, log)


def search(calibration, directory):
    """The search run's figures; it fails without the logic library or its time-step control."""
    library = os.path.join(ROOT, LIBRARY)
    if not os.path.isfile(library):
        raise RunError(f"{library}: no such file; make cosim builds the logic")
    start = {"supply_ramp": calibration.get("supply_ramp", 0), "en_release": calibration.get("en_release", 20e-9)}
    parameters = {**tone_parameters(calibration), **start}
    figures, _ = simulate_attempts("calibration", lambda attempt: compose(
        "FINCAL calibration", parameters, [LOGIC, CIRCUIT, *calibration["parts"]], attempt), directory)
    text = read_text(os.path.join(directory, "calibration.log"))
    for line in calibration["trtol"]:
        if line not in text:
            raise RunError(f"calibration.log: no '{line}' line, so the run's time-step control "
                           "is not the one set")
    return figures


def printed_figures(text, log):
    """The 'name = number' lines of a run's log."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RunError(f"{log}: {line.strip()} is not a number") from None
    return figures


def found_code(value):
    """The code that the search left on the code pins, read in units of vdd."""
    if abs(value - round(value)) > 0.05 or not 0 <= round(value) <= 63:
        raise RunError(f"the search ended on code pins that read {value:g}, not a code from 0 to 63")
    return int(round(value))


def require(figures, names, run):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RunError(f"the {run} run printed no {', '.join(missing)}")


def run(bench, en_after=None):
    settings = BENCHES[bench]
    directory = environment("SIGNOFF_DIR")

    calibration = settings["calibration"]
    if en_after is not None:
        if not calibration.get("supply_ramp"):
            raise RunError(f"the {bench} bench has no supply ramp to release en after")
        calibration = {**calibration, "en_release": calibration["supply_ramp"] + en_after}
        print(f"en released {en_after * 1e6:g} us after the supply ramp", file=sys.stderr)
    calibrated = search(calibration, directory)
    require(calibrated, settings["search_figures"], "calibration")
    code = found_code(calibrated["code"])
    figures = {name: calibrated[name] for name in settings["search_figures"]}
    figures["code"] = code
    if "first_code" in calibrated:
        figures["first_code"] = found_code(calibrated["first_code"])

    if "record" in settings:
        bits = {f"bit{index}": (code >> index) & 1 for index in range(6)}
        parameters = {**tone_parameters(settings), **bits}
        record, _ = simulate_attempts("record", lambda attempt: compose(
            f"FINCAL {bench} record at code {code}", parameters, [CIRCUIT, settings["record"]], attempt), directory)
        window = settings["window"]
    else:
        record = calibrated
        require(record, ("record_from_us",), "calibration")
        start = record["record_from_us"] * 1e-6
        window = (start, start + settings["record_us"] * 1e-6)
    require(record, settings["figures"], "record")
    figures.update({name: record[name] for name in settings["figures"]})

    path = os.path.join(directory, settings["data"])
    columns = wrdata.read(path)
    time = wrdata.column(columns, "time", path)
    output = tones.differential(columns, "v(outp),v(outn)", path)
    frequencies = settings["frequencies"]
    if settings["measure"] == "cutoff":
        source = tones.differential(columns, "v(inp),v(inn)", path)
        fc, q, h0 = tones.cutoff(time, source, output, frequencies, *window)
        figures.update({"fc_mhz": fc / 1e6, "q": float(q), "h0": float(h0),
                        "fc_error_pct": float(100 * (fc / TARGET_HZ - 1))})
    else:
        value, _ = tones.im3(time, output, frequencies, *window)
        figures["im3_dbc"] = float(value)
    wrdata.report(figures)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--en-after-us", type=float, help="release en this long after the supply ramp (power_up)")
    arguments = parser.parse_args()
    if arguments.en_after_us is not None and arguments.en_after_us <= 0:
        parser.error("--en-after-us must be positive")
    try:
        run(arguments.bench, None if arguments.en_after_us is None else arguments.en_after_us * 1e-6)
    except (RunError, wrdata.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
