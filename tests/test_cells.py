"""Every rppd that the chip instances is at least the kit's 0.5 um wide."""

import math
import re
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"
MINIMUM_WIDTH = 0.5e-6
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER = re.compile(r"(?<![\w.])(\d+(?:\.\d*)?|\.\d+)(?:e([-+]?\d+))?([fpnumk]?)(?![\w.])", re.IGNORECASE)


def value(text, parameters):
    """A SPICE number or a {expression} of the enclosing subcircuit's parameters."""
    expression = text.strip("{}'")

    def number(match):
        scale = SUFFIXES.get(match.group(3).lower(), 1.0) if match.group(3) else 1.0
        exponent = float(f"1e{match.group(2)}") if match.group(2) else 1.0
        return repr(float(match.group(1)) * exponent * scale)

    names = {"sqrt": math.sqrt, "max": max, "min": min, "floor": math.floor, **parameters}
    return eval(NUMBER.sub(number, expression), {"__builtins__": {}}, names)


def statements(path):
    """Lines of a netlist with comments removed and continuations joined."""
    joined = []
    for line in path.read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def split_parameters(tokens):
    names = [token for token in tokens if "=" not in token]
    parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
    return names, parameters


def library():
    """Subcircuits of cells/: their default parameters and instance lines."""
    found = {}
    for path in sorted(CELLS.glob("*.spice")):
        current = None
        for line in statements(path):
            tokens = line.split()
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                _, defaults = split_parameters(tokens[2:])
                current = found.setdefault(tokens[1], {"defaults": defaults, "instances": []})
            elif keyword.startswith(".ends"):
                current = None
            elif current is not None and keyword.startswith("x"):
                names, parameters = split_parameters(tokens)
                current["instances"].append((names[0], names[-1], parameters))
    return found


def rppd_widths(cells, name, parameters, path=""):
    """(instance path, width) of every rppd below subcircuit name."""
    for instance, model, given in cells[name]["instances"]:
        if model == "rppd":
            yield path + instance, value(given["w"], parameters)
        elif model in cells:
            inner = {key: value(text, {}) for key, text in cells[model]["defaults"].items()}
            inner.update({key: value(text, parameters) for key, text in given.items()})
            yield from rppd_widths(cells, model, inner, f"{path}{instance}.")


def test_every_rppd_is_wide_enough():
    cells = library()
    widths = list(rppd_widths(cells, "fincal", {}))
    assert len(widths) > 100
    narrow = [(where, width) for where, width in widths if width < MINIMUM_WIDTH * (1 - 1e-9)]
    assert narrow == []


def test_narrow_pair_is_found():
    cells = library()
    cells["probe"] = {"defaults": {}, "instances": [("xnarrow", "s2r", {"g": "0.125"})]}
    assert [where for where, width in rppd_widths(cells, "probe", {}) if width < MINIMUM_WIDTH]


def test_expression_values():
    assert math.isclose(value("{2.5u*g}", {"g": 0.2}), 0.5e-6)
    assert math.isclose(value("{32.7u*sqrt(cc)}", {"cc": 0.64}), 32.7e-6 * 0.8)
    assert math.isclose(value("1.25u", {}), 1.25e-6)
    assert math.isclose(value("5e-1u", {}), 0.5e-6)
