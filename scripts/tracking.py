"""Biquad and replica against the S-2R formula, with one piece at a time made ideal."""

import argparse
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

import response
import tones
import wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = {"biquad": os.path.join(ROOT, "benches", "tracking_block.sp"),
         "replica": os.path.join(ROOT, "benches", "tracking_replica.sp")}
TONES = response.STIMULI[32]["frequencies"]
PERIOD = 10e-9
SETTLE = 0.35e-6
RECORD = 0.5e-6
SWITCH_OHMS = {"xs1": 58.0, "xs2": 232.0}
REPLICA_G = 0.125
RAMP_WINDOW = (328e-9, 448e-9)
# the response bench's ramp times around the 16 periods, on this deck's int
WHOLE_RAMP = (309e-9, 475e-9)
REPLICA_RATIO = 1.126
# Each variant makes these pieces ideal:
# switch  each S-2R switch a phase-gated conductance of its design on-resistance
# ota     each OTA a VCVS of 100 dB, outputs at vocm
# edges   complementary phases with 10 ps edges and no non-overlap, in place of the drivers
# wires   no estimated loads on the virtual grounds and the switch nodes
VARIANTS = {
    "base": (),
    "switch": ("switch",),
    "ota": ("ota",),
    "edges": ("edges",),
    "wires": ("wires",),
    "timing": ("switch", "edges", "wires"),
    "ideal": ("switch", "ota", "edges", "wires"),
}
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", re.M)
FAILURES = ("Error:", "ERROR", "aborted", "imestep too small")

IDEAL_OTA = """.subckt ota inp inn outp outn vocm ib pd vdd vss cc=1
eoutp outp vocm inp inn 5e4
eoutn outn vocm inn inp 5e4
rib ib vss 10k
.ends ota
"""

IDEAL_REPLICA_OTA = """.subckt replica_ota inp inn outp outn vocm ib pd settle settleb vdd vss
eoutp outp vocm inp inn 5e4
eoutn outn vocm inn inp 5e4
rib ib vss 10k
.ends replica_ota
"""

# A first ramp before the measured one, so that the measured ramp follows a reset without wake,
# as a later trial of the calibration does
TWO_RAMPS = """vrst rst 0 pwl(0 {vdd} 60.2n {vdd} 60.3n 0 240.3n 0 240.4n {vdd} 300.2n {vdd} 300.3n 0)
vint int 0 pwl(0 0 70.3n 0 70.4n {vdd} 230.3n {vdd} 230.4n 0 310.3n 0 310.4n {vdd} 470.3n {vdd} 470.4n 0)
vwake wake 0 pwl(0 {vdd} 60.2n {vdd} 60.3n 0)
"""

# the bias cell in place of the ideal currents and CM levels, as in the whole circuit
REAL_BIAS = """vref vref 0 0.9
iib 0 ibias 10u
vcalpd calpd 0 0
xbias ibias vref calpd iba ibb ibr ibd vocma vocmb vocmr vgpre prep pren betap betan vdd vdd 0 bias
rir vdd ibr 10k
rid vdd ibd 10k
"""

# the biquad on the phase nets, so that the replica's gates see the phases' own edges
BIQUAD_LOAD = """vloadin loadin 0 0.3
xload loadin loadin loadp loadn loadap loadan loadap loadan loadbp loadbn loadbp loadbn vocma vocmb iba ibb ph1 ph2 vdd 0 biquad
"""

IDEAL_PHASES = """vph1 ph1 0 pulse(0 {vdd} 0 10p 10p {duty*period - 10p} {period})
vph2 ph2 0 pulse({vdd} 0 0 10p 10p {duty*period - 10p} {period})
"""

STATIC_PHASES = """vph1 ph1 0 dc 0
vph2 ph2 0 dc 0
"""

STATIC_CONTROL = """.control
set wr_singlescale
set wr_vecnames
option noinit
op
let supply = v(vdd)
set supply_volts = $&supply
foreach phase 1 2
  if $phase = 1
    alter vph1 dc = $supply_volts
    alter vph2 dc = 0
  else
    alter vph1 dc = 0
    alter vph2 dc = $supply_volts
  end
  ac lin 4 2meg 8meg
  wrdata static_ph{$phase}.dat v(inp) v(inn) v(outp) v(outn)
end
.endc
"""


class RunError(Exception):
    """A simulation that failed or printed less than the measurement needs."""


def subcircuit(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}\s*$", text, re.M | re.S)
    if not match:
        raise RunError(f"no subcircuit {name} in the netlist")
    return match


def switch_source(drain, gate, source, conductance):
    # A B-source rather than an ngspice switch: in a linear netlist the op converges before a
    # switch updates its state, and the static runs read an open filter.
    return (f"v({drain},{source}) * ({conductance} * 0.5 * (1 + tanh((v({gate},vss) - {{vdd/2}}) / 0.02)) + 1e-12)")


def ideal_switches(text):
    """Each S-2R MOS switch becomes a conductance of its design on-resistance, gated by its phase."""
    cell = subcircuit(text, "s2r")
    body = cell.group(0)
    for name, ohms in SWITCH_OHMS.items():
        line = re.search(rf"^{name} (\S+) (\S+) (\S+) \S+ sg13_lv_nmos .*$", body, re.M)
        if not line:
            raise RunError(f"s2r has no switch {name}")
        drain, gate, source = line.groups()
        body = body.replace(line.group(0), f"b{name[1:]} {drain} {source} i = "
                                           + switch_source(drain, gate, source, f"{{g/{ohms}}}"))
    text = text[:cell.start()] + body + text[cell.end():]

    # the replica's own pair, drawn out at g = 0.125
    if re.search(r"^\.subckt replica ", text, re.M):
        cell = subcircuit(text, "replica")
        body = cell.group(0)
        for name, ohms in SWITCH_OHMS.items():
            for side in "pn":
                line = re.search(rf"^{name}{side} (\S+) (\S+) (\S+) \S+ sg13_lv_nmos .*$", body, re.M)
                if not line:
                    raise RunError(f"replica has no switch {name}{side}")
                drain, gate, source = line.groups()
                body = body.replace(line.group(0), f"b{name[1:]}{side} {drain} {source} i = "
                                                   + switch_source(drain, gate, source, REPLICA_G / ohms))
        text = text[:cell.start()] + body + text[cell.end():]
    return text


def ideal_ota(text):
    cell = subcircuit(text, "ota")
    text = text[:cell.start()] + IDEAL_OTA.rstrip("\n") + text[cell.end():]
    if re.search(r"^\.subckt replica_ota ", text, re.M):
        cell = subcircuit(text, "replica_ota")
        text = text[:cell.start()] + IDEAL_REPLICA_OTA.rstrip("\n") + text[cell.end():]
    return text


def no_wires(text):
    """Drop the estimated loads on the virtual grounds and on the switch nodes."""
    loads = [("biquad", ("cvgap", "cvgan")), ("integrator_b", ("cvgp", "cvgn")), ("s2r", ("cn1", "cn2"))]
    if re.search(r"^\.subckt replica ", text, re.M):
        loads.append(("replica", ("cvgp", "cvgn", "cn1p", "cn2p", "cn1n", "cn2n")))
    for cell_name, lines in loads:
        if not re.search(rf"^\.subckt {cell_name} ", text, re.M):
            continue
        cell = subcircuit(text, cell_name)
        body = cell.group(0)
        for name in lines:
            body, count = re.subn(rf"^{name} .*\n", "", body, flags=re.M)
            if count != 1:
                raise RunError(f"{cell_name} has no load {name}")
        text = text[:cell.start()] + body + text[cell.end():]
    return text


def driven_phases(deck, replacement):
    block = re.search(r"^vx x 0 .*\nxphases .*\n", deck, re.M)
    if not block:
        raise RunError("the deck has no phase block")
    return deck[:block.start()] + replacement + deck[block.end():]


def build(variant, static, header, cells, folder, block="biquad", two_ramps=False, real_bias=False, biquad_load=False):
    changes = VARIANTS[variant]
    if "switch" in changes:
        cells = ideal_switches(cells)
    if "ota" in changes:
        cells = ideal_ota(cells)
    if "wires" in changes:
        cells = no_wires(cells)
    with open(DECKS[block]) as stream:
        deck = stream.read()
    if block == "replica":
        with open(DECKS["biquad"]) as stream:
            driver = subcircuit(stream.read(), "phase_driver").group(0)
        deck = deck.replace("\nvdd vdd 0", f"\n{driver}\n\nvdd vdd 0", 1)
        if biquad_load:
            deck, count = re.subn(r"^ria vdd iba 10k\nrib vdd ibb 10k\n", BIQUAD_LOAD, deck, flags=re.M)
            if count != 1:
                raise RunError("the replica deck has no loads on iba and ibb")
        if two_ramps:
            deck, count = re.subn(r"^vrst rst 0 .*\nvint int 0 .*\nvwake wake 0 .*\n", TWO_RAMPS, deck, flags=re.M)
            if count != 1:
                raise RunError("the replica deck has no reset and ramp sources")
    deck = re.sub(r"^\.include cells/.*\n", "", deck, flags=re.M)
    if real_bias:
        deck, count = re.subn(r"^iba iba 0 10u\nibb ibb 0 10u\nvocma vocma 0 0.36\nvocmb vocmb 0 0.45\n", REAL_BIAS,
                              deck, flags=re.M)
        if count != 1:
            raise RunError("the deck has no ideal bias block")
    title, rest = deck.split("\n", 1)
    if static:
        deck = driven_phases(rest, STATIC_PHASES)
        deck = re.sub(r"^\.control.*?^\.endc\n", STATIC_CONTROL, deck, flags=re.M | re.S)
        deck = deck.replace("vinp inp_source 0 dc 0.3", "vinp inp_source 0 dc 0.3 ac 0.5")
        deck = deck.replace("vinn inn_source 0 dc 0.3", "vinn inn_source 0 dc 0.3 ac 0.5 180")
    else:
        deck = driven_phases(rest, IDEAL_PHASES) if "edges" in changes else rest
    name = f"{variant}_static" if static else variant
    deck = deck.replace("wrdata tracking.dat", f"wrdata {name}.dat")
    deck = deck.replace("wrdata static_ph{$phase}.dat", f"wrdata {name}_ph{{$phase}}.dat")
    cells_path = os.path.join(folder, f"{name}.cells.spice")
    with open(cells_path, "w") as stream:
        stream.write(cells)
    deck_path = os.path.join(folder, f"{name}.sp")
    with open(deck_path, "w") as stream:
        stream.write(f"{title} ({name})\n.include {header}\n.include {cells_path}\n{deck}")
    return name, deck_path


def run_all(jobs, folder, parallel):
    """Run ngspice on each deck, at most `parallel` at once; returns {name: cpu seconds}."""
    pending, running, cpu, failed = list(jobs), {}, {}, []
    while pending or running:
        while pending and len(running) < parallel:
            name, deck_path = pending.pop(0)
            log = open(os.path.join(folder, f"{name}.log"), "w")
            process = subprocess.Popen(["ngspice", "-b", os.path.basename(deck_path)], cwd=folder,
                                       stdout=log, stderr=subprocess.STDOUT)
            running[process.pid] = (name, process, log)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        name, process, log = running.pop(pid)
        log.close()
        cpu[name] = usage.ru_utime + usage.ru_stime
        code = os.waitstatus_to_exitcode(status)
        print(f"# {name}: exit {code}, {cpu[name]:.1f} s CPU", flush=True)
        if code:
            failed.append(name)
    if failed:
        raise RunError(f"ngspice failed on {', '.join(failed)}")
    return cpu


def log_of(folder, name):
    with open(os.path.join(folder, f"{name}.log")) as stream:
        text = stream.read()

    # The capacitor probe's ac op may fail at slow_cold. It echoes C = 0, and only that failure
    # is let through.
    failed_op = ("Error: Transient op failed, timestep too small",
                 "Error: The operating point could not be simulated successfully.",
                 "ac simulation(s) aborted", "Transient op started",
                 "doAnalyses: AC:  Timestep too small")
    if re.search(r"^c_farads = 0\s*$", text, re.M) and all(text.count(line) == 1 for line in failed_op):
        for line in failed_op:
            text = text.replace(line, "")
    for failure in FAILURES:
        if failure in text:
            raise RunError(f"{name}: '{failure}' in its log")
    # The ideal-switch netlists sometimes reach their operating point only through a transient
    # op. Nothing in the filter can latch, so that is accepted once it finishes.
    if text.count("Transient op started") != text.count("Transient op finished successfully"):
        raise RunError(f"{name}: a transient op did not finish")
    return text


def design_fc(m, r1, c):
    return (1 + 3 * m) / (4 * r1 * c) / (2 * math.pi)


def printed_figures(folder, name, capacitance):
    """Figures echoed in a log. A probe whose op failed echoes C = 0; C then comes from another
    variant at the corner, whose probe capacitor is the same device."""
    printed = {key: float(value) for key, value in FIGURE.findall(log_of(folder, name))}
    if printed.get("c_farads", 0) <= 0:
        if not capacitance:
            raise RunError(f"{name}: no capacitance from its probe or another variant's")
        printed["c_farads"] = capacitance
    return printed


def corner_capacitance(folder, names):
    for name in names:
        path = os.path.join(folder, f"{name}.log")
        if os.path.isfile(path):
            with open(path) as stream:
                value = dict(FIGURE.findall(stream.read())).get("c_farads")
            if value and float(value) > 0:
                return float(value)
    return None


def measure_transient(folder, name, capacitance=None):
    printed = printed_figures(folder, name, capacitance)
    path = os.path.join(folder, f"{name}.dat")
    columns = wrdata.read(path)
    time = wrdata.column(columns, "time", path)
    stimulus = tones.differential(columns, "v(inp),v(inn)", path)
    output = tones.differential(columns, "v(outp),v(outn)", path)
    window = (SETTLE, SETTLE + RECORD)
    fc, q, _ = tones.cutoff(time, stimulus, output, TONES, *window)
    m1 = response.phase_duty(time, wrdata.column(columns, "v(ph1)", path), *window)
    m2 = response.phase_duty(time, wrdata.column(columns, "v(ph2)", path), *window)
    r1 = printed["unit_ohms"] + SWITCH_OHMS["xs1"]
    reference = design_fc(m1, r1, printed["c_farads"])
    static = (m1 / printed["r1_ohms"] + (1 - m1) / printed["r2_ohms"]) / printed["c_farads"] / (2 * math.pi)
    return {
        "fc_mhz": fc / 1e6, "q": float(q), "duty1_pct": 100 * m1, "duty2_pct": 100 * m2,
        "loss_pct": 100 * (fc / reference - 1),
        "loss_nominal_pct": 100 * (fc / response.formula_fc(m1) - 1),
        "static_pct": 100 * (static / reference - 1),
        "unit_ohms": printed["unit_ohms"], "r1_ohms": printed["r1_ohms"], "r2_ohms": printed["r2_ohms"],
        "c_pf": printed["c_farads"] * 1e12,
    }


def measure_ramp(folder, name, capacitance=None):
    printed = printed_figures(folder, name, capacitance)
    path = os.path.join(folder, f"{name}.dat")
    columns = wrdata.read(path)
    time = wrdata.column(columns, "time", path)
    ramp = tones.differential(columns, "v(rop),v(ron)", path)
    beta = tones.differential(columns, "v(betap),v(betan)", path)
    start, stop = RAMP_WINDOW
    rise = float(np.interp(stop, time, ramp) - np.interp(start, time, ramp))
    inside = (time >= start) & (time <= stop)
    loaded = float(np.trapezoid(beta[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    unloaded = float(np.interp(start - 30e-9, time, beta))
    m1 = response.phase_duty(time, wrdata.column(columns, "v(ph1)", path), start, stop)
    m2 = response.phase_duty(time, wrdata.column(columns, "v(ph2)", path), start, stop)
    r1 = printed["unit_ohms"] + SWITCH_OHMS["xs1"] / REPLICA_G
    expected = loaded * (stop - start) * (1 + 3 * m1) / (4 * r1 * printed["c_farads"])
    static = loaded * (stop - start) * (m1 / printed["r1_ohms"] + (1 - m1) / printed["r2_ohms"]) / printed["c_farads"]
    whole = float(np.interp(WHOLE_RAMP[1], time, ramp) - np.interp(WHOLE_RAMP[0], time, ramp))
    predicted = response.predicted_fc(whole, unloaded, REPLICA_RATIO)
    return {
        "ramp_v": rise, "ramp16_v": whole, "predicted_fc_mhz": predicted / 1e6,
        "duty1_pct": 100 * m1, "duty2_pct": 100 * m2,
        "loss_pct": 100 * (rise / expected - 1), "static_pct": 100 * (static / expected - 1),
        "tap_pct": 100 * (loaded / unloaded - 1), "beta_v": loaded,
        "unit_ohms": printed["unit_ohms"], "r1_ohms": printed["r1_ohms"], "r2_ohms": printed["r2_ohms"],
        "c_pf": printed["c_farads"] * 1e12,
    }


def measure_static(folder, name, unit_ohms, c_farads):
    log_of(folder, name)
    found = {}
    for phase, m in ((1, 1.0), (2, 0.0)):
        path = os.path.join(folder, f"{name}_ph{phase}.dat")
        columns = wrdata.read(path)
        frequency = np.real(wrdata.column(columns, "frequency", path))
        rows = [int(np.argmin(np.abs(frequency - tone))) for tone in TONES]
        stimulus = tones.differential(columns, "v(inp),v(inn)", path)[rows]
        output = tones.differential(columns, "v(outp),v(outn)", path)[rows]
        fc, _, _ = tones.natural_frequency(frequency[rows], output / stimulus)
        reference = design_fc(m, unit_ohms + SWITCH_OHMS["xs1"], c_farads)
        found[f"m{int(100 * m)}_fc_mhz"] = fc / 1e6
        found[f"m{int(100 * m)}_loss_pct"] = 100 * (fc / reference - 1)
    return found


def main():
    parser = argparse.ArgumentParser(description="Biquad cutoff against the S-2R formula, one piece ideal at a time.")
    parser.add_argument("--variants", default=os.environ.get("TRACKING_VARIANTS", ",".join(VARIANTS)), help="comma-separated, from " + ", ".join(VARIANTS))
    parser.add_argument("--static", default=os.environ.get("TRACKING_STATIC", "base,switch,ota,wires,ideal"),
                        help="variants whose static ends (m = 0 and 100 %%) are run, or none")
    parser.add_argument("--block", choices=sorted(DECKS), default="biquad")
    parser.add_argument("--duty", type=float, default=0.5)
    parser.add_argument("--biquad-load", action="store_true", default=bool(os.environ.get("TRACKING_BIQUAD_LOAD")),
                        help="replica: the biquad's switches on the phase nets")
    parser.add_argument("--real-bias", action="store_true", help="biquad: the bias cell's currents and CM levels")
    parser.add_argument("--two-ramps", action="store_true", default=bool(os.environ.get("TRACKING_TWO_RAMPS")),
                        help="replica: measure the second of two ramps")
    parser.add_argument("--parallel", type=int, default=2)
    parser.add_argument("--measure-only", action="store_true", help="measure the records already in $SIGNOFF_DIR")
    arguments = parser.parse_args()

    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        with open(os.environ["SIGNOFF_NETLIST"]) as stream:
            cells = stream.read()
        variants = [name for name in arguments.variants.split(",") if name]
        statics = [name for name in arguments.static.split(",") if name and name != "none"]
        if arguments.block == "replica":
            statics = []
        for name in variants + statics:
            if name not in VARIANTS:
                raise RunError(f"unknown variant {name}")

        cpu_path = os.path.join(folder, "cpu.json")
        if arguments.measure_only:
            with open(cpu_path) as stream:
                cpu = json.load(stream)
        else:
            # static ends first, they are quick and they check the netlists
            jobs = [build(name, True, header, cells, folder, real_bias=arguments.real_bias) for name in statics]
            jobs += [build(name, False, header, cells, folder, arguments.block, arguments.two_ramps,
                           arguments.real_bias, arguments.biquad_load) for name in variants]
            for name, deck_path in jobs:
                with open(deck_path) as stream:
                    text = stream.read()
                with open(deck_path, "w") as stream:
                    stream.write(re.sub(r"^\.param period=10n duty=\S+", f".param period=10n duty={arguments.duty}",
                                        text, flags=re.M))
            cpu = run_all(jobs, folder, arguments.parallel)
            with open(cpu_path, "w") as stream:
                json.dump(cpu, stream)

        found, passives = {}, None
        measure = measure_ramp if arguments.block == "replica" else measure_transient
        capacitance = corner_capacitance(folder, variants)
        for name in variants:
            result = measure(folder, name, capacitance)
            passives = passives or (result["unit_ohms"], result["c_pf"] * 1e-12)
            for key, value in result.items():
                found[f"{name}_{key}"] = value
            found[f"{name}_cpu_s"] = cpu[name]
        if passives is None and statics:
            raise RunError("the static ends need a transient variant for the corner's R1 and C")
        for name in statics:
            for key, value in measure_static(folder, f"{name}_static", *passives).items():
                found[f"{name}_{key}"] = value
            found[f"{name}_static_cpu_s"] = cpu[f"{name}_static"]
        if "base" in variants:
            for name in variants:
                if name not in ("base", "ideal"):
                    found[f"cause_{name}_pct"] = found["base_loss_pct"] - found[f"{name}_loss_pct"]
        wrdata.report(found)
    except (RunError, wrdata.MeasureError, KeyError, OSError) as error:
        print(f"tracking: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
