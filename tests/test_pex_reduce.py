import re
from pathlib import Path

import pytest

import pex_reduce

ROOT = Path(__file__).resolve().parent.parent
REDUCED = ROOT / "build/layout/integrator.reduced.spice"

SCHEMATIC = """
.subckt pair d g s vss
xm1 d g s vss sg13_lv_nmos w=4u l=0.13u ng=2
.ends pair
.subckt cell a b g bias vdd vss
xsub a g b vss pair
xr1 a bias vss rppd w=0.5u l=20u
.ends cell
"""

EXTRACTION = """* cell, extracted by Magic
.subckt cell a b g bias vdd vss
X0 a g b vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2u w=2u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.6p pd=4u as=0.3p ps=1u w=2u l=0.13u pre_layout=0
X2 a net_1 vss rppd l=10u w=0.5u
X3 net_1 bias vss rppd l=10u w=0.5u
C0 a b 1f
C1 a vdd 2f
C2 b vss 3f
C3 net_1 a 0.5f
C4 a float_1 4f
Rfloat0 float_1 0 1e15
.ends cell
"""


def reduced(extraction=EXTRACTION, schematic=SCHEMATIC):
    lines, _ = pex_reduce.reduce(extraction, schematic, "cell")
    return lines


def element(lines, name):
    found = [line.split() for line in lines if line.split() and line.split()[0] == name]
    assert len(found) == 1, f"{name} in {lines}"
    words = found[0]
    return words[1:], dict(word.split("=") for word in words if "=" in word)


def capacitors(lines):
    values = {}
    for line in lines:
        words = line.split()
        if words and words[0][0] == "C":
            values[tuple(sorted(words[1:3]))] = pex_reduce.number(words[3])
    return values


def test_fingers_merge_with_summed_width_and_junctions():
    nets, values = element(reduced(), "xsub.xm1")
    assert nets[:5] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert pex_reduce.number(values["w"]) == pytest.approx(4e-6)
    assert values["ng"] == "2"
    assert pex_reduce.number(values["ad"]) == pytest.approx(0.8e-12)
    assert pex_reduce.number(values["as"]) == pytest.approx(1.0e-12)
    assert pex_reduce.number(values["pd"]) == pytest.approx(4e-6)
    assert pex_reduce.number(values["ps"]) == pytest.approx(6e-6)


def test_resistor_segments_take_the_schematic_name():
    lines = reduced()
    assert element(lines, "xr1.1")[0][:2] == ["a", "net_1"]
    assert element(lines, "xr1.2")[0][:2] == ["net_1", "bias"]


def test_couplings_kept_between_moving_nets_and_grounded_otherwise():
    values = capacitors(reduced())
    fringe = 2e-16 * (2 - 0.01)
    assert values[("a", "b")] == pytest.approx(1e-15)
    assert values[("a", "vss")] == pytest.approx(2e-15 + 0.5e-15 + 4e-15)
    assert values[("net_1", "vss")] == pytest.approx(0.5e-15)
    assert values[("vdd", "vss")] == pytest.approx(2e-15)
    assert values[("b", "vss")] == pytest.approx(3e-15)
    assert values[("a", "g")] == pytest.approx(fringe)
    assert values[("b", "g")] == pytest.approx(fringe)
    assert not any("float_1" in pair for pair in values)


def test_two_alike_devices_are_an_error():
    schematic = SCHEMATIC.replace("xr1 a bias", "xsub2 a g b vss pair\nxr1 a bias")
    with pytest.raises(pex_reduce.ReduceError, match="alike"):
        reduced(schematic=schematic)


def test_a_finger_with_no_schematic_device_is_an_error():
    with pytest.raises(pex_reduce.ReduceError, match="matches no transistor"):
        reduced(EXTRACTION.replace("X1 b g a vss", "X1 b bias a vss"))


def test_missing_or_garbled_input_fails(tmp_path):
    schematic = tmp_path / "cell.spice"
    schematic.write_text(SCHEMATIC)
    out = tmp_path / "out.spice"
    assert pex_reduce.main([str(tmp_path / "none.spice"), str(out), "--schematic", str(schematic), "--top", "cell"]) == 1
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(EXTRACTION.replace("C2 b vss 3f", "C2 b vss").replace(".ends cell", ""))
    assert pex_reduce.main([str(garbled), str(out), "--schematic", str(schematic), "--top", "cell"]) == 1
    assert not out.exists()


# device probes of the benches through integrator A

def definitions(text):
    """{subcircuit: {element: model}}, with '' for the top level; a kit device's model is its name."""
    found, current = {"": {}}, ""
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = {}
        elif keyword == ".ends":
            current = ""
        elif keyword == ".control":
            current = None
        elif keyword == ".endc":
            current = ""
        elif current is not None and not keyword.startswith("."):
            plain = [word for word in words if "=" not in word and word.lower() != "params:"]
            found[current][keyword] = plain[-1].lower() if keyword[0] == "x" else ""
    return found


def resolve(path, letter, scope, library):
    """Whether the dotted path names a device, letting an instance name carry dots."""
    parts = path.split(".")
    for end in range(len(parts), 0, -1):
        name = ".".join(parts[:end])
        if name not in scope:
            continue
        model, rest = scope[name], parts[end:]
        if not rest:
            return name[0] == letter or model == ""
        if model in library:
            if resolve(".".join(rest), letter, library[model], library):
                return True
        elif len(rest) == 1 and rest[0] == letter + model:
            return True
    return False


def test_every_device_probe_resolves_in_the_reduced_netlist():
    assert REDUCED.exists(), f"{REDUCED} is missing: run make layout-reduced"
    library = {}
    for path in sorted((ROOT / "cells").glob("*.spice")):
        library |= {name: parts for name, parts in definitions(path.read_text()).items() if name}
    library["integrator"] = definitions(REDUCED.read_text())["integrator"]
    shared = {}
    for path in sorted((ROOT / "benches").glob("*.inc")):
        shared |= definitions(path.read_text())[""]
    probes = 0
    for bench in sorted((ROOT / "benches").glob("*.sp")):
        own = definitions(bench.read_text())
        scope = shared | own.pop("")
        for letter, path in re.findall(r"@([a-z])\.([\w.]+)\[", bench.read_text()):
            probes += 1
            assert resolve(path.lower(), letter, scope, library | own), f"{bench.name}: @{letter}.{path} does not resolve"
    assert probes > 0
