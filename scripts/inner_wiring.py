# ============================================================================
# inner_wiring.py
# Extracted wiring on the inner nets of each unit and amplifier
# ============================================================================
# Reads a flat extraction of the core, whose nets carry schematic names
# (instance, underscore, net: xg12_s1), and prints for each gm unit and each
# CMFB amplifier the sum of the parasitic capacitors that touch one of its
# inner nets, each capacitor counted once. The inner nets are the nets of the
# cell's subcircuit that are not ports. The midpoints of a resistor drawn in
# series segments carry no schematic name: such a net, joined only to
# resistor ends, belongs to the instance whose inner net ends its chain.
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KINDS = {"unit": ROOT / "cells" / "gm.spice", "CMFB amplifier": ROOT / "cells" / "cmfb.spice"}
RESISTORS = ("rppd", "rsil", "rhigh")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumkg])?$", re.IGNORECASE)
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9}


def value(text, line):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"unreadable value {text!r} in: {line}")
    return float(match[1]) * SCALE[(match[2] or "").lower()]


def lines_of(path):
    """SPICE lines with continuations joined, comments dropped."""
    joined = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"continuation without a line: {raw}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def device_nets(fields):
    """Nets of an X line: the fields before the model, which is the last bare field."""
    bare = [i for i, field in enumerate(fields) if "=" not in field]
    if len(bare) < 3:
        raise ValueError(f"device without nets: {' '.join(fields)}")
    return fields[1:bare[-1]], fields[bare[-1]]


def inner_nets(path):
    """Nets of the cell's subcircuit that are not its ports."""
    ports, nets = None, set()
    for line in lines_of(path):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            ports = set(fields[2:])
        elif keyword == ".ends":
            break
        elif ports is not None and keyword[0] in "xmrcd":
            if keyword[0] == "x":
                nets.update(device_nets(fields)[0])
            else:
                nets.update(fields[1:3])
    if not ports or not nets:
        raise ValueError(f"no subcircuit with devices in {path}")
    return nets - ports


def read(path):
    """Capacitors (a, b, farad) and resistor ends of a flat extraction."""
    capacitors, resistors, others = [], [], set()
    for line in lines_of(path):
        fields = line.split()
        kind = fields[0][0].upper()
        if fields[0].startswith("."):
            continue
        if kind == "C":
            if len(fields) < 4:
                raise ValueError(f"capacitor without value: {line}")
            capacitors.append((fields[1], fields[2], value(fields[3], line)))
        elif kind == "X":
            nets, model = device_nets(fields)
            if model in RESISTORS:
                resistors.append((nets[0], nets[1]))
                others.update(nets[2:])
            else:
                others.update(nets)
        elif kind in "RMDQLV I":
            others.update(fields[1:3])
    if not capacitors:
        raise ValueError(f"no parasitic capacitors in {path}")
    return capacitors, resistors, others


def instances(nets, kinds):
    """{instance: (kind, inner nets)} from the schematic names of the nets."""
    found = {}
    for net in nets:
        prefix, _, rest = net.partition("_")
        for kind, inner in kinds.items():
            if rest in inner:
                if found.get(prefix, (kind,))[0] != kind:
                    raise ValueError(f"{prefix} has inner nets of two cells")
                found[prefix] = (kind, inner)
    result = {}
    for prefix, (kind, inner) in found.items():
        missing = sorted(net for net in inner if f"{prefix}_{net}" not in nets)
        if missing:
            raise ValueError(f"{prefix} ({kind}) lacks its inner nets {', '.join(missing)}")
        result[prefix] = (kind, {f"{prefix}_{net}" for net in inner})
    return result


def midpoints(resistors, others, named):
    """{midpoint net: nets that end its chain} for unnamed nets joined only to resistor ends."""
    ends = {}
    for a, b in resistors:
        ends.setdefault(a, []).append(b)
        ends.setdefault(b, []).append(a)
    middle = {net for net, far in ends.items() if net not in others and net not in named and len(far) == 2}
    chains = {}
    for start in middle:
        seen, stack, bounds = {start}, [start], set()
        while stack:
            for far in ends[stack.pop()]:
                if far in middle and far not in seen:
                    seen.add(far)
                    stack.append(far)
                elif far not in middle:
                    bounds.add(far)
        chains[start] = bounds
    return chains


def wiring(path, kinds):
    capacitors, resistors, others = read(path)
    nets = others | {net for a, b, _ in capacitors for net in (a, b)} | {n for pair in resistors for n in pair}
    found = instances(nets, kinds)
    if not found:
        raise ValueError(f"no unit or amplifier found in {path}")
    owner = {net: name for name, (_, inner) in found.items() for net in inner}
    for net, bounds in midpoints(resistors, others, set(owner)).items():
        owners = {owner[b] for b in bounds if b in owner}
        if len(owners) > 1:
            raise ValueError(f"resistor midpoint {net} joins {', '.join(sorted(owners))}")
        if owners:
            owner[net] = owners.pop()
    totals = {name: 0.0 for name in found}
    for a, b, farad in capacitors:
        for name in {owner.get(a), owner.get(b)} - {None}:
            totals[name] += farad
    return {name: (found[name][0], totals[name]) for name in found}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat extraction, such as build/extracted/core_sim.spice")
    args = parser.parse_args(argv)
    try:
        kinds = {kind: inner_nets(path) for kind, path in KINDS.items()}
        result = wiring(args.netlist, kinds)
    except (OSError, ValueError) as error:
        print(f"inner_wiring: {error}", file=sys.stderr)
        return 1
    print(f"{'instance':<10} {'cell':<16} {'inner wiring, fF':>16}")
    for name in sorted(result, key=lambda n: (result[n][0], n)):
        kind, farad = result[name]
        print(f"{name:<10} {kind:<16} {farad * 1e15:16.1f}")
    for kind in KINDS:
        members = [n for n in result if result[n][0] == kind]
        if not members:
            print(f"inner_wiring: no {kind} found", file=sys.stderr)
            return 1
        worst = max(members, key=lambda n: result[n][1])
        print(f"worst {kind}: {worst} {result[worst][1] * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
