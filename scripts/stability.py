"""Stability bench: every OTA loop by Tian's method, each CM loop broken at the error amplifier's gates.

The CMFB loop closes inside the OTA cell, where LVS allows no probe. The bench therefore copies the
netlist that signoff gives with the gates on the CM sense node (vcms) moved to a net of their own
(vcmg), and benches/stability.sp joins the two through Tian's probe.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import pm
import wrdata

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "stability.sp"
SENSE = "vcms"
GATES = "vcmg"

# The error amplifier's vcms-side devices, the only MOSFETs whose gate is on vcms
ERROR_AMPLIFIER = {"ota": ("xm8sf", "xm8ss"), "replica_ota": ("xm8sf", "xm8ss")}

# integrator A's estimated wire loads in the biquad, which its extraction replaces
A_WIRE_LOADS = ("cvgap", "cvgan", "coutap", "coutan")

FAILURES = ("error", "timestep too small", "singular matrix", "failed")


class BenchError(Exception):
    pass


def logical_lines(text):
    """Lines with SPICE continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def subcircuits(lines):
    """{name: (first line, .ends line)} by index."""
    found, start = {}, None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if start is not None:
                raise BenchError(f"nested .subckt {words[1]}")
            name, start = words[1].lower(), index
        elif keyword == ".ends":
            if start is None:
                raise BenchError(".ends without .subckt")
            found[name] = (start, index)
            start = None
    if start is not None:
        raise BenchError(f".subckt {name} has no .ends")
    return found


def mosfet(line):
    """(name, [drain, gate, source, bulk], {parameter: value}) of a kit MOSFET instance, else None."""
    words = re.sub(r"\s*=\s*", "=", line.split(" $ ")[0].split(" ; ")[0]).split()
    if not words or words[0][0] not in "xX":
        return None
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) != 5 or not re.fullmatch(r"sg13_(lv|hv)_[np]mos", plain[4].lower()):
        return None
    values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    return words[0].lower(), [net.lower() for net in plain[:4]], values


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip("{}").lower())
    if not match:
        raise BenchError(f"cannot read {text} as a number")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match[1]) * scale.get(match[2] or "", 1.0)


def move_gates(lines, first, last, sense, gates):
    """Move every MOSFET gate on sense to gates between two line indices; the devices moved."""
    moved = []
    for index in range(first + 1, last):
        device = mosfet(lines[index])
        if device and device[1][1] == sense:
            lines[index] = re.sub(r"^(\s*\S+\s+\S+\s+)\S+", rf"\g<1>{gates}", lines[index])
            moved.append(device)
    return moved


def break_cm_loops(text, extracted=()):
    """The netlist with each OTA's vcms gates on vcmg, and a line per cell on what was moved.

    Each OTA cell must move exactly its error amplifier's vcms-side devices. Each cell named in
    extracted is a flat extraction that holds the ota cell as xota, and must move fingers that add
    up to the same width and finger count.
    """
    lines = logical_lines(text)
    cells = subcircuits(lines)
    notes = []
    schematic = {}
    for cell, names in ERROR_AMPLIFIER.items():
        if cell not in cells:
            continue
        moved = move_gates(lines, *cells[cell], SENSE, GATES)
        found = sorted(name for name, _, _ in moved)
        if found != sorted(names):
            raise BenchError(f"{cell}: the gates on {SENSE} are {', '.join(found) or 'none'}, "
                             f"not the error amplifier's {', '.join(names)}")
        schematic[cell] = size(moved)
        notes.append(f"{cell}: {', '.join(found)} moved to {GATES}")
    if not schematic:
        raise BenchError(f"the netlist holds none of the OTA cells {', '.join(ERROR_AMPLIFIER)}")

    for cell in extracted:
        if cell not in cells:
            raise BenchError(f"the netlist has no .subckt {cell}")
        if "ota" not in schematic:
            raise BenchError(f"{cell}: no ota cell to compare its extraction with")
        moved = move_gates(lines, *cells[cell], f"xota.{SENSE}", f"xota.{GATES}")
        (width, fingers), (expected_width, expected_fingers) = size(moved), schematic["ota"]
        if fingers != expected_fingers or abs(width - expected_width) > 0.01 * expected_width:
            raise BenchError(f"{cell}: {len(moved)} extracted devices on xota.{SENSE} with {fingers} fingers and "
                             f"w = {width * 1e6:.4g}u, against {expected_fingers} fingers and "
                             f"{expected_width * 1e6:.4g}u in the ota cell")
        notes.append(f"{cell}: {len(moved)} extracted devices moved to xota.{GATES}")
    return "\n".join(lines) + "\n", notes


def size(devices):
    """(total width, total fingers) of MOSFETs."""
    return (sum(number(values["w"]) for _, _, values in devices),
            sum(int(number(values.get("ng", "1"))) for _, _, values in devices))


def with_cells(text, folder=ROOT / "cells"):
    """The netlist with every cell of the library that it does not define, from the project's files."""
    defined = set(subcircuits(logical_lines(text)))
    added = []
    for path in sorted(Path(folder).glob("*.spice")):
        own = path.read_text()
        names = set(subcircuits(logical_lines(own)))
        if names and not names & defined:
            added.append(own)
        elif names - defined and names & defined:
            raise BenchError(f"{path.name} defines {', '.join(sorted(names))}, of which the netlist has only some")
    return "\n".join([text, *added])


def holds_ota(text, cell):
    """Whether the cell instances an OTA cell, as a schematic does and a flat extraction does not."""
    lines = logical_lines(text)
    cells = subcircuits(lines)
    if cell not in cells:
        raise BenchError(f"the netlist has no .subckt {cell}")
    first, last = cells[cell]
    for line in lines[first + 1:last]:
        plain = [word for word in re.sub(r"\s*=\s*", "=", line.split(" $ ")[0]).split() if "=" not in word]
        if plain and plain[0][0] in "xX" and plain[-1].lower() in ERROR_AMPLIFIER:
            return True
    return False


def without_wire_loads(text):
    """The biquad without integrator A's estimated wire loads."""
    lines = logical_lines(text)
    cells = subcircuits(lines)
    if "biquad" not in cells:
        raise BenchError("the netlist has no .subckt biquad")
    first, last = cells["biquad"]
    kept = lines[:first + 1]
    dropped = 0
    for line in lines[first + 1:last]:
        if line.split() and line.split()[0].lower() in A_WIRE_LOADS:
            dropped += 1
            continue
        kept.append(line)
    if dropped != len(A_WIRE_LOADS):
        raise BenchError(f"the biquad holds {dropped} of A's {len(A_WIRE_LOADS)} estimated wire loads")
    return "\n".join(kept + lines[last:]) + "\n"


def netlist(text, drawn):
    """The cells for the deck: the library completed, A's estimates dropped if A is drawn, the CM loops broken."""
    text = with_cells(text)
    flat = not holds_ota(text, "integrator")
    if drawn and not flat:
        raise BenchError("--drawn, but integrator A is its schematic in this netlist")
    if flat and not drawn:
        raise BenchError("integrator A is an extraction in this netlist; run with --drawn")
    if drawn:
        text = without_wire_loads(text)
    return break_cm_loops(text, ("integrator",) if drawn else ())


def body(path=DECK):
    """The deck's title and text without its own .include lines of the cells."""
    title, *rest = Path(path).read_text().splitlines()
    return title, [line for line in rest if not re.match(r"\s*\.include\s+cells/", line, re.IGNORECASE)]


def check_log(path):
    text = Path(path).read_text(errors="replace")
    for line in text.splitlines():
        lowered = line.lower()
        if any(marker in lowered for marker in FAILURES) and "gmin stepping failed" not in lowered:
            raise BenchError(f"{path}: {line.strip()}")
    return text


def run(folder, header, source, drawn):
    folder = Path(folder)
    text, notes = netlist(Path(source).read_text(), drawn)
    (folder / "netlist.spice").write_text(text)
    title, rest = body()
    (folder / "run.sp").write_text("\n".join([title, f".include {header}", ".include netlist.spice", *rest]) + "\n")
    for note in notes:
        print(f"# {note}")

    (folder / "loops.txt").unlink(missing_ok=True)
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    print(f"# ngspice CPU time (seconds) = {usage.ru_utime + usage.ru_stime:.1f}")
    if os.waitstatus_to_exitcode(status) != 0:
        raise BenchError(f"{folder / 'run.log'}: ngspice exited with {os.waitstatus_to_exitcode(status)}")
    check_log(folder / "run.log")
    pm.measure(str(folder / "loops.txt"))


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--drawn", action="store_true", help="integrator A is its extraction, without its estimated wire loads")
    options = parser.parse_args(arguments)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        source = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"error: ${missing.args[0]} is not set; signoff runs this script as a command bench", file=sys.stderr)
        return 2
    try:
        run(folder, header, source, options.drawn)
    except (BenchError, wrdata.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
