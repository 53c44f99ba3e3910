#!/usr/bin/env python3
"""Short benches at the corner crossings that signoff's locked corners leave out."""

import argparse
import csv
import json
import os
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import stability

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# Integrator A is simulated from its layout: this netlist replaces cells/integrator.spice, and the
# biquad's estimates of A's wiring go, because the extraction carries that wiring itself. It is
# the full extraction, as in signoff/integrator.toml: on the reduced one the stability bench's
# second operating point failed at ss with bcs passives, -40 C.
INTEGRATOR = ROOT / "build" / "layout" / "integrator.pex.spice"
A_WIRE_LOADS = ("cvgap", "cvgan", "coutap", "coutan")


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    optional: bool = False

    @property
    def devices(self):
        """HBT and diode corners follow the MOS process, although no cell uses either."""
        return {"tt": ("typ", "tt"), "ss": ("wcs", "ss"), "ff": ("bcs", "ff")}[self.process]

    def describe(self):
        passives = f"res/cap {self.res}" if self.res == self.cap else f"res {self.res}, cap {self.cap}"
        return f"{self.process}, {self.vdd:.2f} V, {self.temp:g} C, {passives}"


CROSSINGS = [
    Crossing("ff_lowv_hot", "ff", 1.08, 85, "typ", "typ"),
    Crossing("ss_bcs_cold", "ss", 1.08, -40, "bcs", "bcs"),
    Crossing("ss_bcs_hot", "ss", 1.08, 85, "bcs", "bcs"),
    Crossing("ff_wcs_cold", "ff", 1.32, -40, "wcs", "wcs"),
    Crossing("ff_wcs_hot", "ff", 1.32, 85, "wcs", "wcs"),
    Crossing("ff_lowv_hot_bcs", "ff", 1.08, 85, "bcs", "bcs", optional=True),
]

# The ends of the supply and temperature ranges with each process and the passives that the locked
# corners pair with it, for the benches whose figure follows supply and temperature most.
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
SUPPLY_TEMPERATURE = [
    Crossing(f"{process}_{PASSIVES[process]}_{supply}_{heat}", process, vdd, temp,
             PASSIVES[process], PASSIVES[process])
    for process in ("tt", "ss", "ff")
    for supply, vdd in (("lowv", 1.08), ("highv", 1.32))
    for heat, temp in (("cold", -40), ("hot", 85))
]


@dataclass(frozen=True)
class Bench:
    name: str
    deck: str
    post: str = ""
    supply_temperature: bool = False  # runs at SUPPLY_TEMPERATURE rather than CROSSINGS by default


# shortest first, so a partial run still covers every crossing
BENCHES = [
    Bench("comparator", "benches/comparator.sp"),
    Bench("stability", "benches/stability.sp", "scripts/pm.py"),
    Bench("noise", "benches/noise.sp", "scripts/noise.py"),
    Bench("duty", "benches/duty.sp", "scripts/duty.py"),
    Bench("phases", "benches/phase_start.sp", "scripts/phase_start.py", supply_temperature=True),
]

# (figure, low, high, note). The noise row is locked at slow_hot only. The comparator's row is a
# sigma over mismatch samples, so a nominal run only checks that the bisection stays inside its
# +-16 mV range and that the 1 mV decisions come within the 5 ns strobe.
ROWS = {
    "duty": [("duty_min_pct", None, 25, ""), ("duty_max_pct", 75, None, ""), ("monotonic", 1, None, "")],
    "stability": [("pm_min_deg", 55, None, "")],
    "noise": [("vn_in_uvrms", None, 100, "row at slow_hot only")],
    "comparator": [("offset_mv", -15.9, 15.9, "decides"), ("decision_ns", 0, 5, "decides")],
    "phases": [("phases_settled_us", None, 0.3, "before en at its least time")],
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {kit}/osdi/mosvar.osdi
osdi {kit}/osdi/psp103.osdi
osdi {kit}/osdi/psp103_nqs.osdi
osdi {kit}/osdi/r3_cmc.osdi
setcs sourcepath = ( $sourcepath '{root}' )
"""


def header(crossing):
    hbt, dio = crossing.devices
    models = KIT / "models"
    return "\n".join([
        f"* crossing {crossing.name}: {crossing.describe()}",
        f".lib {models}/cornerMOSlv.lib mos_{crossing.process}",
        f".lib {models}/cornerMOShv.lib mos_{crossing.process}",
        f".lib {models}/cornerRES.lib res_{crossing.res}",
        f".lib {models}/cornerCAP.lib cap_{crossing.cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{dio}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {crossing.temp:g}",
        f".param vdd={crossing.vdd:g}",
    ])


def without_wire_loads(text):
    return "\n".join(line for line in text.splitlines()
                     if not (line.split() and line.split()[0].lower() in A_WIRE_LOADS))


def cells(integrator=None):
    """Every cell of the library; the bench's own .include lines are dropped in their favour.
    With a netlist of integrator A, that netlist stands in for its schematic."""
    texts = []
    for path in sorted((ROOT / "cells").glob("*.spice")):
        text = path.read_text()
        if integrator and path.name == "integrator.spice":
            text = integrator.read_text()
        elif integrator and path.name == "biquad.spice":
            text = without_wire_loads(text)
        texts.append(text)
    return "\n".join(texts)


def deck(crossing, bench, integrator=None):
    title, *body = (ROOT / bench.deck).read_text().splitlines()
    body = [line for line in body if not re.match(r"\s*\.include\s+cells/", line, re.IGNORECASE)]
    library = cells(integrator)
    if bench.name == "stability":
        library, _ = stability.break_cm_loops(library, ("integrator",) if integrator else ())
    return "\n".join([title, header(crossing), library, *body]) + "\n"


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def judge(bench, found):
    """('figure', 'met' or 'missed' or 'no figure') for each row of the bench."""
    verdicts = []
    for name, low, high, note in ROWS[bench.name]:
        value = found.get(name)
        if value is None:
            verdicts.append((name, "no figure"))
            continue
        met = (low is None or value >= low) and (high is None or value <= high)
        label = "met" if met else "missed"
        verdicts.append((name, f"{label} ({note})" if note else label))
    return verdicts


def simulate(crossing, bench, out, integrator):
    """Run the deck and its post script in the crossing's own folder; ngspice's CPU time goes to status.json."""
    folder = out / crossing.name / bench.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(crossing, bench, integrator))
    for stale in ("post.log", "status.json"):
        (folder / stale).unlink(missing_ok=True)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(out / "spice"))
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, wait_status, usage = os.wait4(process.pid, 0)
    status = {"ngspice": os.waitstatus_to_exitcode(wait_status), "post": 0,
              "cpu_s": round(usage.ru_utime + usage.ru_stime, 1)}

    if bench.post and status["ngspice"] == 0:
        result = subprocess.run([sys.executable, bench.post], cwd=ROOT, capture_output=True, text=True,
                                env=dict(os.environ, SIGNOFF_DIR=str(folder)))
        (folder / "post.log").write_text(result.stdout + result.stderr)
        status["post"] = result.returncode
    (folder / "status.json").write_text(json.dumps(status) + "\n")


def collect(crossing, bench, out):
    """The record of one finished run, read back from its folder."""
    folder = out / crossing.name / bench.name
    if not (folder / "status.json").is_file():
        return None
    status = json.loads((folder / "status.json").read_text())
    log_text = (folder / "run.log").read_text(errors="replace")
    post_path = folder / "post.log"
    post_text = post_path.read_text(errors="replace") if post_path.is_file() else ""

    # ngspice can exit 0 after an error in the control section. A failed gmin stepping is followed
    # by source stepping, which reports its own failure.
    errors = [line.strip() for line in log_text.splitlines()
              if re.search(r"\berror\b|timestep too small|failed", line, re.IGNORECASE)
              and not re.search(r"gmin stepping failed", line, re.IGNORECASE)]
    found = figures(log_text) | figures(post_text)
    return {
        "crossing": crossing.name,
        "corner": crossing.describe(),
        "bench": bench.name,
        "status": status["ngspice"] or status["post"],
        "cpu_s": status["cpu_s"],
        "figures": found,
        "verdicts": judge(bench, found),
        "errors": errors[:5],
    }


def run(crossing, bench, out, integrator, lock):
    simulate(crossing, bench, out, integrator)
    record = collect(crossing, bench, out)
    with lock:
        print(f"{crossing.name:16s} {bench.name:11s} {record['cpu_s']:7.1f} s  status {record['status']}  "
              + "  ".join(f"{name} {verdict}" for name, verdict in record["verdicts"]), flush=True)
    return record


def write_table(records, path):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["crossing", "corner", "bench", "status", "cpu_s", "verdicts", "errors", "figures"])
        for record in records:
            writer.writerow([
                record["crossing"], record["corner"], record["bench"], record["status"], record["cpu_s"],
                "; ".join(f"{name} {verdict}" for name, verdict in record["verdicts"]),
                " | ".join(record["errors"]),
                "; ".join(f"{name}={value:.6g}" for name, value in record["figures"].items()),
            ])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    parser.add_argument("--crossing", action="append", help="a crossing by name (default: all but the optional)")
    parser.add_argument("--bench", action="append", help="a bench by name (default: all)")
    parser.add_argument("--deck-only", action="store_true", help="write the decks without running them")
    parser.add_argument("--report", action="store_true", help="rebuild the table from finished runs")
    parser.add_argument("--integrator", type=Path, default=INTEGRATOR,
                        help=f"integrator A's extracted netlist (default: {INTEGRATOR.relative_to(ROOT)})")
    parser.add_argument("--schematic", action="store_true",
                        help="simulate integrator A's schematic with its estimated wire loads instead")
    parser.add_argument("--figures", action="store_true",
                        help="print each row's figure per crossing, and the least phase margin, as signoff reads them")
    arguments = parser.parse_args()

    every = {c.name: c for c in CROSSINGS + SUPPLY_TEMPERATURE}
    benches = [b for b in BENCHES if not arguments.bench or b.name in arguments.bench]
    unknown = set(arguments.crossing or []) - set(every)
    unknown |= set(arguments.bench or []) - {b.name for b in BENCHES}
    if unknown:
        parser.error(f"unknown crossing or bench: {', '.join(sorted(unknown))}")

    integrator = None
    if not (arguments.schematic or arguments.report):
        integrator = (ROOT / arguments.integrator).resolve()
        if not integrator.is_file():
            sys.exit(f"error: integrator A's extracted netlist {integrator} is missing "
                     f"(make layout-pex builds the full extraction, make layout-reduced the reduced one)")
        if not re.search(r"^\.subckt\s+integrator\s", integrator.read_text(), re.IGNORECASE | re.MULTILINE):
            sys.exit(f"error: {integrator} holds no subcircuit integrator")

    out = arguments.out.resolve()
    (out / "spice").mkdir(parents=True, exist_ok=True)
    (out / "spice" / ".spiceinit").write_text(SPICEINIT.format(kit=KIT, root=ROOT))
    if shutil.which("ngspice") is None:
        sys.exit("ngspice is not on the path")

    def crossings_of(bench):
        if arguments.crossing:
            return [every[name] for name in dict.fromkeys(arguments.crossing)]
        if bench.supply_temperature:
            return SUPPLY_TEMPERATURE
        return [c for c in CROSSINGS if not c.optional]

    jobs = [(crossing, bench) for bench in benches for crossing in crossings_of(bench)]
    if arguments.deck_only:
        for crossing, bench in jobs:
            folder = out / crossing.name / bench.name
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.sp").write_text(deck(crossing, bench, integrator))
        return

    if arguments.report:
        records = [record for record in (collect(*job, out) for job in jobs) if record]
    else:
        lock = threading.Lock()
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            records = list(pool.map(lambda job: run(*job, out, integrator, lock), jobs))
    table = out / "results.csv"
    write_table(records, table)
    print(f"table in {table}")
    failed = [record for record in records if record["status"] or record["errors"]]
    if arguments.figures:
        failed += print_figures(records)
    sys.exit(1 if failed else 0)


def print_figures(records):
    """Figures as 'name = value' lines; returns the records that lack one."""
    missing, margins = [], []
    for record in records:
        for name, *_ in ROWS[record["bench"]]:
            value = record["figures"].get(name)
            if value is None:
                print(f"error: {record['crossing']} {record['bench']} printed no {name}", file=sys.stderr)
                missing.append(record)
                continue
            print(f"{name}_{record['crossing']} = {value:.6g}")
            if name == "pm_min_deg":
                margins.append(value)
    if margins and not missing:
        print(f"pm_min_deg = {min(margins):.6g}")
    return missing


if __name__ == "__main__":
    main()
