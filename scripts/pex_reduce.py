"""Reduce signoff's extraction of a drawn cell for the whole-circuit benches.

Each device's parallel fingers become one instance named after its schematic instance, couplings
between two moving nets stay, and every other coupling goes to ground at full value on both of its
nets. Usage: python3 scripts/pex_reduce.py EXTRACTED OUT --schematic FILE... [--top CELL]
"""

import argparse
import ast
import math
import re
import sys
from collections import defaultdict

TOLERANCE = 0.01
# The kit's outer gate fringe of one finger, per side: cfrw (F/um) and the width offset (um) from
# sg13g2_moslv_parm.lib, where cfrw is divided by ng.
FRINGE = {"sg13_lv_nmos": (2e-16, -0.01), "sg13_lv_pmos": (1e-16, 0.015)}
MOS_MODELS = tuple(FRINGE)
RESISTOR_MODELS = ("rppd", "rsil", "rhigh")
CAPACITOR_MODELS = ("cap_cmim",)
JUNCTIONS = ("ad", "as", "pd", "ps")

# Supplies and bias lines that hold still in every bench. The tail source's gate vbp is left out on
# purpose: the tail's CM swing couples into it and opens a second CM path through the input pair,
# and grounding its couplings raised A's CM margin in phase 2 by 0.5 degrees at tt.
STATIC = ("vdd", "vss", "vocm", "ib", "pd", "xota.pdb", "xota.vbn", "xota.vbo", "xota.vcmslow")

# Couplings under 1 fF go to ground as well. In the first drawn A they were two thirds of the
# couplings between moving nets but 5 % of their capacitance, and each costs matrix factoring.
SMALLEST_COUPLING = 1e-15

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?i)^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")
FUNCTIONS = {"max": max, "min": min, "abs": abs, "sqrt": math.sqrt, "floor": math.floor, "ceil": math.ceil, "int": int}


class ReduceError(Exception):
    pass


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        return None
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1)


def evaluate(text, scope):
    """A SPICE value or {expression} on the parameters in scope."""
    text = text.strip().strip("{}'\"")
    if (value := number(text)) is not None:
        return value

    def token(match):
        word = match[0]
        if word[0].isdigit() or word[0] == ".":
            return repr(number(word))
        if word.lower() in FUNCTIONS:
            return word.lower()
        if word.lower() not in scope:
            raise ReduceError(f"unknown parameter {word} in {text}")
        return repr(scope[word.lower()])

    source = re.sub(r"(?i)(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?[a-z]*|[a-z_]\w*", token, text)
    try:
        return float(eval(compile(ast.parse(source, mode="eval"), "<value>", "eval"), {"__builtins__": {}}, FUNCTIONS))
    except (SyntaxError, TypeError, ValueError, ZeroDivisionError):
        raise ReduceError(f"cannot evaluate {text}") from None


# SPICE reading

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s(?:\$|;)\s", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ReduceError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def words_of(line):
    """Whitespace-separated words, with {expressions} and 'quotes' kept whole."""
    return re.findall(r"(?:\{[^}]*\}|'[^']*'|[^\s{'])+", re.sub(r"\s*=\s*", "=", line))


def split_element(line):
    """(name, nodes, model, {key: value}) of an instance line; model is '' for R and C."""
    words = words_of(line)
    name = words[0]
    values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    plain = [word for word in words[1:] if "=" not in word]
    if name[0] in "Xx":
        if len(plain) < 2:
            raise ReduceError(f"instance line too short: {line}")
        return name, plain[:-1], plain[-1], {key.lower(): value for key, value in values.items()}
    if name[0] in "RrCc":
        if len(plain) != 3 or number(plain[2]) is None:
            raise ReduceError(f"cannot read {line}")
        return name, plain[:2], "", {"value": plain[2]}
    raise ReduceError(f"unexpected element {line}")


def read_subcircuits(text):
    """{name: (ports, defaults, element lines)} of every .subckt in text."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise ReduceError(f"nested .subckt {words[1]}")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            defaults = dict(word.split("=", 1) for word in words_of(line)[2:] if "=" in word)
            current = found[words[1].lower()] = (ports, {key.lower(): value for key, value in defaults.items()}, [])
        elif keyword == ".ends":
            if not current:
                raise ReduceError(".ends without .subckt")
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            raise ReduceError(f"element outside a .subckt: {line}")
        else:
            current[2].append(line)
    if current:
        raise ReduceError("a .subckt has no .ends")
    return found


def canonical(net):
    return net.lower().replace(".", "_").replace("/", "_")


# schematic

class Device:
    def __init__(self, name, kind, model, nets, values):
        self.name, self.kind, self.model, self.nets, self.values = name, kind, model, nets, values


def kind_of(model):
    model = model.lower()
    if model in MOS_MODELS:
        return "mos"
    if model in RESISTOR_MODELS:
        return "resistor"
    if model in CAPACITOR_MODELS:
        return "capacitor"
    return None


def flatten_schematic(subcircuits, top):
    """The schematic's kit devices in instance order, named xota.xm6p, with nets as signoff names them."""
    if top not in subcircuits:
        raise ReduceError(f"no .subckt {top} in the schematic")
    devices = []

    def walk(name, prefix, nets, given):
        ports, defaults, lines = subcircuits[name]
        scope = {key: evaluate(value, given) for key, value in defaults.items()}
        scope.update({key: value for key, value in given.items() if key in defaults})
        for line in lines:
            instance, nodes, model, values = split_element(line)
            if not model:
                raise ReduceError(f"{prefix}{instance}: the schematic holds an ideal element")
            mapped = [nets.get(node.lower(), canonical(prefix.replace(".", "_") + node)) for node in nodes]
            if model.lower() in subcircuits:
                child_ports = subcircuits[model.lower()][0]
                if len(child_ports) != len(nodes):
                    raise ReduceError(f"{prefix}{instance} has {len(nodes)} nodes, {model} {len(child_ports)} ports")
                child_scope = dict(scope) | {key: evaluate(value, scope) for key, value in values.items()}
                walk(model.lower(), prefix + instance.lower() + ".", dict(zip((port.lower() for port in child_ports), mapped)), child_scope)
            elif kind := kind_of(model):
                sizes = {key: evaluate(value, scope) for key, value in values.items()}
                if sizes.get("m", 1) != 1:
                    raise ReduceError(f"{prefix}{instance} has m={values['m']}, which this reduction does not take")
                devices.append(Device(prefix + instance.lower(), kind, model.lower(), mapped, sizes))
            else:
                raise ReduceError(f"{prefix}{instance}: {model} is neither a kit device nor a subcircuit of the schematic")

    ports = subcircuits[top][0]
    walk(top, "", {port.lower(): canonical(port) for port in ports}, {})
    return ports, devices


# extraction

def read_extraction(text, top):
    subcircuits = read_subcircuits(text)
    if top not in subcircuits:
        raise ReduceError(f"the extraction has no .subckt {top}")
    ports, _, lines = subcircuits[top]
    devices, capacitors, others = [], [], []
    for line in lines:
        name, nodes, model, values = split_element(line)
        if not model:
            value = number(values["value"])
            (capacitors if name[0] in "Cc" else others).append((name, nodes[0], nodes[1], value))
            continue
        kind = kind_of(model)
        if not kind:
            raise ReduceError(f"{name}: unknown device {model} in the extraction")
        sizes = {key: number(value) for key, value in values.items()}
        if None in sizes.values():
            raise ReduceError(f"{name}: cannot read its sizes")
        if sizes.get("m", 1) != 1:
            raise ReduceError(f"{name} has m={values['m']}, which this reduction does not take")
        devices.append(Device(name, kind, model.lower(), list(nodes), sizes))
    if not devices:
        raise ReduceError("the extraction holds no devices")
    return ports, devices, capacitors, others


def match(devices, wanted, key, what):
    """{schematic name: [extracted devices]}, by the key of each; two schematic devices on one key is an error."""
    owners = defaultdict(list)
    for device in wanted:
        owners[key(device)].append(device)
    for same in owners.values():
        if len(same) > 1:
            raise ReduceError(f"{' and '.join(one.name for one in same)} are alike on their nets ({what}), so the extraction cannot tell them apart")
    groups = defaultdict(list)
    for device in devices:
        owner = owners.get(key(device))
        if not owner:
            raise ReduceError(f"{device.name} ({device.model} on {' '.join(device.nets)}) matches no {what} of the schematic")
        groups[owner[0].name].append(device)
    if missing := [one.name for one in wanted if one.name not in groups]:
        raise ReduceError(f"no extracted {what} for {', '.join(missing)}")
    return groups


def close(a, b):
    return abs(a - b) <= TOLERANCE * max(abs(a), abs(b))


def mos_key(device):
    drain, gate, source, body = (canonical(net) for net in device.nets)
    return device.model, gate, tuple(sorted((drain, source))), body, round(device.values["l"] * 1e9)


def merged_mos(name, schematic, fingers):
    """One instance of the fingers: summed width and junctions, the finger count, the schematic's drain first."""
    drain = canonical(schematic.nets[0])
    total = {key: 0.0 for key in ("w", "ng", *JUNCTIONS)}
    for finger in fingers:
        values = finger.values
        total["w"] += values["w"]
        total["ng"] += values.get("ng", 1)
        flipped = canonical(finger.nets[0]) != drain
        for key in JUNCTIONS:
            other = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if flipped else key
            total[key] += values.get(other, 0.0)
    if not close(total["w"], schematic.values["w"]):
        raise ReduceError(f"{name}: the fingers sum to w={total['w'] * 1e6:.4g}u, the schematic has {schematic.values['w'] * 1e6:.4g}u")
    nets = list(fingers[0].nets)
    if canonical(nets[0]) != drain:
        nets[0], nets[2] = nets[2], nets[0]
    extra = {key: value for key, value in fingers[0].values.items() if key not in ("w", "l", "ng", "m", *JUNCTIONS)}
    values = {"w": f"{total['w'] * 1e6:.6g}u", "l": f"{fingers[0].values['l'] * 1e6:.6g}u", "ng": f"{round(total['ng'])}"}
    values |= {key: f"{total[key] * 1e12:.6g}p" for key in ("ad", "as")}
    values |= {key: f"{total[key] * 1e6:.6g}u" for key in ("pd", "ps")}
    values |= {key: f"{value:.6g}" for key, value in extra.items()}
    return name, nets, fingers[0].model, values


def fringe(name, nets, model, values):
    """Capacitors that give a merged device the outer gate fringe of each of its fingers.

    Magic's netlist simulates every finger as a device with ng=1, so each carries the kit's full
    fringe on both sides, while the model divides it by ng for a merged device. Without these the
    input pair and the tail lose about 23 and 31 fF a side, and A's margins rose by 2 to 4 degrees.
    """
    count = int(values["ng"])
    if count < 2:
        return []
    per_width, offset = FRINGE[model]
    farads = (count - 1) * per_width * (number(values["w"]) * 1e6 / count + offset)
    drain, gate, source, _ = nets
    return [(f"{name}.{side}", gate, net, farads) for side, net in (("fringe_d", drain), ("fringe_s", source)) if canonical(net) != canonical(gate)]


def sizes(values):
    return {key: f"{value * 1e6:.6g}u" if key in ("w", "l") else f"{value:.6g}" for key, value in values.items()}


def chains(devices, ports):
    """Series runs of resistors through nets that touch two resistor ends and nothing else."""
    ends, touched = defaultdict(list), defaultdict(int)
    for device in devices:
        for position, net in enumerate(device.nets):
            touched[canonical(net)] += 1
            if device.kind == "resistor" and position < 2:
                ends[canonical(net)].append(device)
    ports = {canonical(port) for port in ports}
    inner = {net for net, users in ends.items() if len(users) == 2 and touched[net] == 2 and net not in ports}
    runs, seen = [], set()
    for device in devices:
        start = next((net for net in map(canonical, device.nets[:2]) if net not in inner), None)
        if device.kind != "resistor" or id(device) in seen or start is None:
            continue
        run, net, current = [], start, device
        while True:
            seen.add(id(current))
            run.append(current)
            far = next(canonical(other) for other in current.nets[:2] if canonical(other) != net) \
                if len({*map(canonical, current.nets[:2])}) == 2 else net
            if far not in inner:
                break
            net, current = far, next(user for user in ends[far] if user is not current)
        runs.append((start, far, run))
    if looped := [one.name for one in devices if one.kind == "resistor" and id(one) not in seen]:
        raise ReduceError(f"{', '.join(looped)} form a loop of resistors")
    return runs


def chain_key(chain):
    start, end, run = chain
    return run[0].model, tuple(sorted((start, end))), round(run[0].values["w"] * 1e9)


def reduce(extraction, schematic_text, top):
    subcircuits = read_subcircuits(schematic_text)
    schematic_ports, wanted = flatten_schematic(subcircuits, top)
    ports, devices, capacitors, others = read_extraction(extraction, top)
    if [port.lower() for port in ports] != [port.lower() for port in schematic_ports]:
        raise ReduceError(f"the extraction's ports ({' '.join(ports)}) are not the schematic's ({' '.join(schematic_ports)})")
    order = {device.name: position for position, device in enumerate(wanted)}
    by_name = {device.name: device for device in wanted}
    instances = []

    # transistors, less shorted dummies
    mos = [one for one in devices if one.kind == "mos" and len({*map(canonical, one.nets[:3])}) > 1]
    dummies = sum(one.kind == "mos" for one in devices) - len(mos)
    for name, fingers in match(mos, [one for one in wanted if one.kind == "mos"], mos_key, "transistor").items():
        instances.append((order[name], merged_mos(name, by_name[name], fingers)))

    # capacitors as drawn, numbered where one is drawn in pieces
    def capacitor_key(device):
        return device.model, tuple(map(canonical, device.nets[:2]))

    drawn = [one for one in devices if one.kind == "capacitor"]
    for name, pieces in match(drawn, [one for one in wanted if one.kind == "capacitor"], capacitor_key, "capacitor").items():
        area = sum(piece.values["w"] * piece.values["l"] for piece in pieces)
        if not close(area, by_name[name].values["w"] * by_name[name].values["l"]):
            raise ReduceError(f"{name}: the drawn pieces hold {area * 1e12:.4g} um2, the schematic {by_name[name].values['w'] * by_name[name].values['l'] * 1e12:.4g} um2")
        for count, piece in enumerate(pieces, 1):
            label = name if len(pieces) == 1 else f"{name}.{count}"
            instances.append((order[name], (label, piece.nets, piece.model, sizes(piece.values))))

    # Resistors stay segment by segment, named after the schematic's run from the same end. Joining
    # a run into one device put its inner nets' capacitance on its ends, which loads the class-AB
    # gates through their 300 kohm bias resistors and cost A's DM loop 0.9 degrees at tt.
    drawn_runs, schematic_runs = chains(devices, ports), chains(wanted, schematic_ports)
    wanted_runs = {chain_key(run): run for run in schematic_runs}
    if len(wanted_runs) != len(schematic_runs):
        raise ReduceError("two resistor runs of the schematic join the same nets with the same width")
    used = set()
    for run in drawn_runs:
        key = chain_key(run)
        if key not in wanted_runs or key in used:
            raise ReduceError(f"the resistor run {' '.join(one.name for one in run[2])} from {run[0]} to {run[1]} matches no run of the schematic")
        used.add(key)
        start, _, schematic_run = wanted_runs[key]
        segments = run[2] if run[0] == start else run[2][::-1]
        first = schematic_run[0].name
        for count, segment in enumerate(segments, 1):
            twin = schematic_run[count - 1].name if len(segments) == len(schematic_run) else f"{first}.{count}"
            instances.append((order[first] + count * 1e-3, (twin, segment.nets, segment.model, sizes(segment.values))))
    if missing := [run[2][0].name for key, run in wanted_runs.items() if key not in used]:
        raise ReduceError(f"no drawn resistor run for {', '.join(missing)}")

    instances.sort(key=lambda item: item[0])
    fringes = [capacitor for _, (name, nets, model, values) in instances if model in FRINGE for capacitor in fringe(name, nets, model, values)]

    # couplings
    used_nets = {canonical(net) for _, (_, nets, _, _) in instances for net in nets} | {canonical(port) for port in ports}
    named = {net for device in wanted for net in device.nets} | {canonical(port) for port in ports}
    ground = next((port for port in ports if canonical(port) == "vss"), None)
    if ground is None:
        raise ReduceError("the cell has no vss port to ground couplings on")
    static = {canonical(net) for net in STATIC}
    couplings, grounded, names = defaultdict(float), defaultdict(float), {}
    names |= {canonical(port): port for port in ports}
    for _, a, b, farads in capacitors:
        names.setdefault(canonical(a), a)
        names.setdefault(canonical(b), b)
        a, b = canonical(a), canonical(b)
        if a == b or farads <= 0:
            continue
        if all(net not in static and net in used_nets and net in named for net in (a, b)):
            couplings[tuple(sorted((a, b)))] += farads
        else:
            for net in (a, b):
                if net in used_nets and net != canonical(ground):
                    grounded[net] += farads
    kept = {pair: farads for pair, farads in couplings.items() if farads >= SMALLEST_COUPLING}
    for pair, farads in couplings.items():
        if pair not in kept:
            for net in pair:
                grounded[net] += farads

    # Magic ties each floating piece to ground through 1e15 ohm. The pieces go, and their ties with them.
    for name, a, b, value in others:
        if value < 1e12 or {canonical(a), canonical(b)} & used_nets - {canonical(ground)}:
            raise ReduceError(f"{name} is a resistor of {value:g} ohm between {a} and {b}, which a capacitance-only extraction should not hold")
    summary = {"devices": len(instances), "dummies": dummies, "kept": len(kept), "grounded": len(grounded),
               "kept_fF": sum(kept.values()) * 1e15, "total_fF": sum(kept.values()) * 1e15 + sum(grounded.values()) * 1e15,
               "fringe_fF": sum(farads for *_, farads in fringes) * 1e15,
               "magic_fF": sum(farads for _, a, b, farads in capacitors if canonical(a) != canonical(b)) * 1e15}

    lines = [f".subckt {top} {' '.join(ports)}"]
    for _, (name, nets, model, values) in instances:
        lines.append(" ".join([name, *nets, model, *(f"{key}={value}" for key, value in values.items())]))
    lines.append("")
    for count, ((a, b), farads) in enumerate(sorted(kept.items()), 1):
        lines.append(f"Ccoupling{count} {names[a]} {names[b]} {farads:.5g}")
    for count, (net, farads) in enumerate(sorted(grounded.items()), 1):
        lines.append(f"Cground{count} {names[net]} {ground} {farads:.5g}")
    lines.append("")
    lines += [f"C{name} {gate} {net} {farads:.5g}" for name, gate, net, farads in fringes]
    lines.append(f".ends {top}")
    return lines, summary


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("output")
    parser.add_argument("--schematic", nargs="+", required=True)
    parser.add_argument("--top", default="integrator")
    options = parser.parse_args(arguments)
    try:
        extraction = open(options.extracted).read()
        schematic = "\n".join(open(path).read() for path in options.schematic)
        lines, summary = reduce(extraction, schematic, options.top.lower())
    except (OSError, ReduceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    heading = [f"* {options.top}, generated by scripts/pex_reduce.py from {options.extracted}: fingers merged, "
               f"couplings between moving nets kept, the rest grounded",
               f"* {summary['devices']} devices ({summary['dummies']} shorted dummies dropped), {summary['kept']} couplings kept "
               f"({summary['kept_fF']:.1f} fF), {summary['grounded']} nets grounded, {summary['total_fF']:.1f} fF of wiring "
               f"against {summary['magic_fF']:.1f} fF extracted, {summary['fringe_fF']:.1f} fF of finger fringe"]
    with open(options.output, "w") as stream:
        stream.write("\n".join(heading + lines) + "\n")
    print(heading[1][2:])
    return 0


if __name__ == "__main__":
    sys.exit(main())
