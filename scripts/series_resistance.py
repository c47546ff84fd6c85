# ============================================================================
# series_resistance.py
# Series resistance of the array nets, RC extraction
# ============================================================================
# Reads the RC netlist that `signoff extract` writes with parasitics = "rc"
# and gives each array net's effective series resistance, the Elmore sum over
# its capacitors through the net's resistor network divided by the square of
# their sum, at code 31: every bit node and every other net at AC ground, the
# capacitors to the other side of the same array counted twice (differential
# drive). It is taken from the net's port (the node that bears the net's own
# name), from the best-placed node, and from each device terminal on the net
# (MOS diffusions and resistor ends), of which the worst is given. The limit is
# 1/(1000 w C) at 3.2 MHz, C being the side's capacitance so counted.
#
#   python3 scripts/series_resistance.py RC_NETLIST [OUT.csv]
import csv
import math
import re
import sys

import numpy as np

PAIRS = [("v1p", "v1n"), ("x2ap", "x2an"), ("ap", "an"), ("bp", "bn")]
FREQ = 3.2e6
# cap_cmim of the kit: area and perimeter terms, um
MIM_AREA, MIM_EDGE = 1.5e-15, 40e-18
SIZE = re.compile(r"^(\w+)=([0-9.eE+-]+)([afpnumk]?)$")
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class NetlistError(ValueError):
    pass


def net_of(node):
    return node.split("__")[0]


def number(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([afpnumk]?)", text)
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match[1]) * SCALE[match[2]]


def read(text):
    """Resistors, capacitors (MIMs as their value) and device terminals of a flat RC netlist."""
    resistors, capacitors, terminals, ports = [], [], [], []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] in "*+":
            if fields and fields[0][0] == "+":
                raise NetlistError(f"continued line, not read: {line}")
            continue
        kind = fields[0][0].upper()
        if fields[0].lower() == ".subckt":
            ports = fields[2:]
        elif kind == "R":
            if fields[0].lower().startswith("rfloat"):
                continue
            resistors.append((fields[1], fields[2], number(fields[3])))
        elif kind == "C":
            capacitors.append((fields[1], fields[2], number(fields[3])))
        elif kind == "X":
            nodes = [field for field in fields[1:] if "=" not in field]
            model, nodes = nodes[-1], nodes[:-1]
            sizes = {}
            for field in fields[1:]:
                match = SIZE.match(field)
                if match:
                    sizes[match[1]] = float(match[2]) * SCALE[match[3]] * 1e6
            if model == "cap_cmim":
                if "w" not in sizes or "l" not in sizes:
                    raise NetlistError(f"MIM without w and l: {line}")
                w, l = sizes["w"], sizes["l"]
                capacitors.append((nodes[0], nodes[1], MIM_AREA * w * l + MIM_EDGE * 2 * (w + l)))
            elif "mos" in model:
                if len(nodes) != 4:
                    raise NetlistError(f"unreadable transistor: {line}")
                terminals += [nodes[0], nodes[2]]
            elif model.startswith("r"):
                terminals += nodes[:2]
    if not ports:
        raise NetlistError("no .subckt line")
    return resistors, capacitors, terminals, ports


def loads(net, partner, capacitors):
    """Each node's capacitance at code 31 under differential drive."""
    found = {}
    for a, b, farads in capacitors:
        for here, there in ((a, b), (b, a)):
            if net_of(here) != net or net_of(there) == net:
                continue
            found[here] = found.get(here, 0.0) + farads * (2 if net_of(there) == partner else 1)
    return found


def network(net, resistors, capacitors):
    nodes = sorted({node for a, b, _ in resistors for node in (a, b) if net_of(a) == net_of(b) == net}
                   | {node for a, b, _ in capacitors for node in (a, b) if net_of(node) == net})
    if not nodes:
        raise NetlistError(f"no node of {net}")
    index = {node: i for i, node in enumerate(nodes)}
    laplacian = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in resistors:
        if net_of(a) == net_of(b) == net and a != b:
            if ohms <= 0:
                raise NetlistError(f"resistor of {ohms} ohm in {net}")
            i, j = index[a], index[b]
            laplacian[i, i] += 1 / ohms
            laplacian[j, j] += 1 / ohms
            laplacian[i, j] -= 1 / ohms
            laplacian[j, i] -= 1 / ohms
    return nodes, index, laplacian


def effective(laplacian, load, drives):
    """Elmore sum over the loads from a set of joined drive nodes, over the total load squared."""
    keep = [i for i in range(len(load)) if i not in drives]
    total = load.sum()
    if total <= 0:
        raise NetlistError("no capacitance on the net")
    reduced = laplacian[np.ix_(keep, keep)]
    try:
        potentials = np.linalg.solve(reduced, load[keep])
    except np.linalg.LinAlgError:
        raise NetlistError("a part of the net is not joined to its drive point by resistors") from None
    return float(load[keep] @ potentials) / total ** 2


def best(laplacian, load):
    """The Elmore figure from the best-placed single node, through the pseudo-inverse."""
    inverse = np.linalg.pinv(laplacian)
    total = load.sum()
    spread = inverse @ load
    figures = (load @ spread - 2 * total * spread + total ** 2 * np.diag(inverse)) / total ** 2
    return float(figures.min())


def series(text):
    resistors, capacitors, terminals, ports = read(text)
    rows = []
    for p, n in PAIRS:
        for net, partner in ((p, n), (n, p)):
            nodes, index, laplacian = network(net, resistors, capacitors)
            per_node = loads(net, partner, capacitors)
            load = np.array([per_node.get(node, 0.0) for node in nodes])
            side = load.sum()
            limit = 1 / (1000 * 2 * math.pi * FREQ * side)
            port = effective(laplacian, load, {index[net]}) if net in ports and net in index else None
            drivers = sorted({node for node in terminals if net_of(node) == net and node in index})
            if not drivers:
                raise NetlistError(f"no device terminal on {net}")
            worst = max(effective(laplacian, load, {index[node]}) for node in drivers)
            rows.append({"net": net, "side_pf": side * 1e12, "limit_ohm": limit,
                         "port_ohm": port, "best_ohm": best(laplacian, load), "worst_terminal_ohm": worst,
                         "terminals": len(drivers)})
    return rows


def main():
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: series_resistance.py RC_NETLIST [OUT.csv]")
    try:
        with open(sys.argv[1]) as handle:
            rows = series(handle.read())
    except (OSError, NetlistError) as error:
        raise SystemExit(f"error: {error}")
    text = [{key: (f"{value:.4g}" if isinstance(value, float) else "" if value is None else value)
             for key, value in row.items()} for row in rows]
    for row in text:
        print(" ".join(f"{key}={value}" for key, value in row.items()))
    if len(sys.argv) == 3:
        with open(sys.argv[2], "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(text[0]))
            writer.writeheader()
            writer.writerows(text)


if __name__ == "__main__":
    main()
