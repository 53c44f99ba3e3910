"""Calibrate the whole circuit through its logic, then measure the filter at the code found.

signoff runs this as the command of the cal and im3 benches, once for each corner and mismatch
sample. Two ngspice runs share the kit header (corner, temperature and mismatch seed) and the
cells that signoff gives in $SIGNOFF_HEADER and $SIGNOFF_NETLIST:

1. benches/search.sp: the whole circuit with the calibration logic in d_cosim, from the release of
   en to 30 ns after cal_done. It prints the code, the calibration time and the replica's figures.
2. benches/cal_record.sp or benches/im3_record.sp: the same circuit without the logic, its code
   pins held at the code found and cal_pd high, as the logic leaves them. The tone record and the
   supply currents come from this run, which has no XSPICE device and so runs at ngspice's own
   trtol.

Both runs instance the circuit in the same order, so each mismatch sample draws the same devices
in both. The figures of both runs, and the cutoff or IM3 from the record, go to standard output.
`reenable` is a run outside CI whose search calibrates twice, with en low for 30 cycles between.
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

CUTOFF = {"tone": 25e-3, "f1": 4e6, "f2": 8e6, "record": "benches/cal_record.sp", "data": "cal.dat",
          "window": (0.35e-6, 0.6e-6), "measure": "cutoff", "figures": ("power_mw", "cal_current_ua")}
BENCHES = {
    "cal": {"search": "benches/search.sp", **CUTOFF},
    "im3": {
        "search": "benches/search.sp", "tone": 250e-3, "f1": 2e6, "f2": 3e6,
        "record": "benches/im3_record.sp", "data": "im3.dat", "window": (0.35e-6, 1.35e-6),
        "measure": "im3", "figures": ("out_stage_min_ua",),
    },
    # run outside CI: a second calibration that starts soon after the first
    "reenable": {"search": "benches/reenable.sp", **CUTOFF},
}
TARGET_HZ = 5e6
SEARCH_FIGURES = ("cal_time_us", "code", "ramp_v", "ramp_ratio_8_16", "replica_low_v",
                  "en_low_vdd_ua", "en_low_vdd_cal_ua", "after_done_vdd_cal_ua")
CIRCUIT = "benches/fincal_circuit.inc"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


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


def compose(title, parameters, parts):
    """A deck: the kit header and the cells from signoff, parameters, then the bench's own text."""
    lines = [f"* {title}",
             f".include {environment('SIGNOFF_HEADER')}",
             f".include {environment('SIGNOFF_NETLIST')}"]
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    for part in parts:
        lines.append(read_text(os.path.join(ROOT, part)).replace("$ROOT", ROOT))
    return "\n".join(lines) + "\n"


def simulate(name, deck, directory):
    """Run one deck in batch mode; returns its figures, or raises on any sign of failure."""
    path = os.path.join(directory, f"{name}.sp")
    log = os.path.join(directory, f"{name}.log")
    with open(path, "w") as stream:
        stream.write(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", path], cwd=directory, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = read_text(log)

    # CPU of the run from the kernel (ngspice's own timers read the wall clock)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{name}: CPU time (seconds) = {seconds:.0f}", file=sys.stderr)
    for line in text.splitlines():
        if line.startswith(("Accepted timepoints", "Rejected timepoints")):
            print(f"{name}: {line.strip()}", file=sys.stderr)
    if status != 0:
        raise RunError(f"{log}: ngspice exited with {status}")
    for marker in ("Transient op started", "Error:", "ERROR", "aborted", "imestep too small"):
        for line in text.splitlines():
            if marker in line and "XSPICE time is behind" not in line:
                raise RunError(f"{log}: {line.strip()}")
    return printed_figures(text, log)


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


def run(bench):
    settings = BENCHES[bench]
    directory = environment("SIGNOFF_DIR")

    stimulus = {name: settings[name] for name in ("tone", "f1", "f2")}
    search = simulate("search", compose(f"FINCAL {bench} search", stimulus,
                                        ["benches/fincal_cal_cosim.inc", CIRCUIT, settings["search"]]), directory)
    require(search, SEARCH_FIGURES, "search")
    code = found_code(search["code"])

    bits = {f"bit{index}": (code >> index) & 1 for index in range(6)}
    record = simulate("record", compose(f"FINCAL {bench} record at code {code}", {**stimulus, **bits},
                                        [CIRCUIT, settings["record"]]), directory)
    require(record, settings["figures"], "record")

    path = os.path.join(directory, settings["data"])
    columns = wrdata.read(path)
    time = wrdata.column(columns, "time", path)
    output = tones.differential(columns, "v(outp),v(outn)", path)
    frequencies = [settings["f1"], settings["f2"]]
    figures = {name: search[name] for name in SEARCH_FIGURES}
    figures["code"] = code
    figures.update({name: record[name] for name in settings["figures"]})
    if "first_code" in search:
        figures["first_code"] = found_code(search["first_code"])
    if settings["measure"] == "cutoff":
        source = tones.differential(columns, "v(inp),v(inn)", path)
        fc, q, h0 = tones.cutoff(time, source, output, frequencies, *settings["window"])
        figures.update({"fc_mhz": fc / 1e6, "q": float(q), "h0": float(h0),
                        "fc_error_pct": float(100 * (fc / TARGET_HZ - 1))})
    else:
        value, _ = tones.im3(time, output, frequencies, *settings["window"])
        figures["im3_dbc"] = float(value)
    wrdata.report(figures)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args()
    try:
        run(arguments.bench)
    except (RunError, wrdata.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
