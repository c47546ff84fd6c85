# ============================================================================
# mismatch_groups.py
# Simulated core split into mismatch groups
# ============================================================================
# Reads the simulated netlist of the core (flat, fingers merged) and places
# every device in one group by the nets on its terminals, which carry the
# schematic's names. For each group asked for it writes the netlist again with
# mm_ok=0 on every device outside that group, so that only the group's
# mismatch is drawn. A device that no rule places is an error.
#
#   mismatch_groups.py NETLIST                 device count of every group
#   mismatch_groups.py NETLIST OUTDIR G [G..]  OUTDIR/G.spice for each G
#
# G is a group (pair_degen), a group on one side (pair_degen.master) or a
# union joined by + (cmfb+limiter_start). The runs asked for together must
# cover every device exactly once, so that their squares add up to the whole.
import re
import sys
from collections import defaultdict
from pathlib import Path

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")
GROUPS = {
    "pair_degen": "units' input pairs and degeneration resistors",
    "unit_bias": "units' cascodes, boosters, PMOS loads and tails",
    "cmfb": "CMFB amplifiers",
    "arrays": "capacitor arrays, bit switches and phase-lead resistors",
    "limiter_start": "limiter, its feed and the start devices",
}
SIDES = ("section", "master")
UNIT = re.compile(r"^xg(12|32|21|23|a|b|d)_(d1|d2|s1|s2|g1|g2|a1|a2|b1|b2|tail)$")
CMFB = re.compile(r"^xcm(1|2|a|b)_(ta|tb|ad)$")
BIT = re.compile(r"^x(c1|cl2|ca|cb)_x[0-4][pn]$")
SECTION_UNITS = ("12", "32", "21", "23")
SECTION_CMFB = ("1", "2")
SECTION_NODES = {"v1p", "v1n", "x2ap", "x2an"}
MASTER_NODES = {"ap", "an", "bp", "bn"}


class Unplaced(ValueError):
    pass


def parse(text):
    """Devices of the one subcircuit: name, model, nets, parameters, line number."""
    devices, inside, ended = [], False, False
    for number, line in enumerate(text.splitlines()):
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise ValueError(f"line {number + 1}: continued line, not read: {line}")
        head = fields[0].lower()
        if head == ".subckt":
            if inside or ended:
                raise ValueError(f"line {number + 1}: a second subcircuit")
            inside = True
            continue
        if head == ".ends":
            inside, ended = False, True
            continue
        if head[0] != "x":
            continue
        if not inside:
            raise ValueError(f"line {number + 1}: device outside the subcircuit: {line}")
        nets = [f for f in fields[1:] if "=" not in f]
        params = [f for f in fields[1:] if "=" in f]
        if not nets or nets[-1] not in MODELS:
            raise ValueError(f"line {number + 1}: unknown device: {line}")
        if fields[1:] != nets + params:
            raise ValueError(f"line {number + 1}: parameter among the nets: {line}")
        if any(p.lower().startswith("mm_ok=") for p in params):
            raise ValueError(f"line {number + 1}: mm_ok already set: {line}")
        model, nets = nets[-1], nets[:-1]
        wanted = 4 if model.startswith("sg13_") else (3 if model == "rppd" else 2)
        if len(nets) != wanted:
            raise ValueError(f"line {number + 1}: {model} with {len(nets)} nets: {line}")
        devices.append(dict(name=fields[0], model=model, nets=nets, line=number))
    if not ended:
        raise ValueError("no complete subcircuit")
    if not devices:
        raise ValueError("no device")
    return devices


def resistor_ends(devices):
    """End nets of each chain of rppd segments, by device name."""
    touches = defaultdict(list)
    for dev in devices:
        terminals = dev["nets"][:2] if dev["model"] == "rppd" else dev["nets"]
        for net in terminals:
            touches[net].append(dev)
    ends = {}
    for dev in devices:
        if dev["model"] != "rppd":
            continue
        found = []
        for start in dev["nets"][:2]:
            net, came, seen = start, dev, {dev["name"]}
            # walk on through nets that join two segments and nothing else
            while (len(touches[net]) == 2 and all(d["model"] == "rppd" for d in touches[net])):
                nxt = [d for d in touches[net] if d is not came][0]
                if nxt["name"] in seen:
                    raise Unplaced(f"{dev['name']}: resistor loop")
                seen.add(nxt["name"])
                a, b = nxt["nets"][:2]
                net, came = (b if a == net else a), nxt
            found.append(net)
        ends[dev["name"]] = frozenset(found)
    return ends


def unit_side(unit):
    return "section" if unit in SECTION_UNITS else "master"


def place_resistor(ends):
    units = [UNIT.match(n) for n in ends]
    if len(ends) == 2 and all(units):
        names = {m[1] for m in units}
        parts = sorted(m[2] for m in units)
        if len(names) == 1 and parts in (["s1", "tail"], ["s2", "tail"]):
            return "pair_degen", unit_side(names.pop())
    others = ends - {"vdd"}
    if "vdd" in ends and len(others) == 1:
        (net,) = others
        m = UNIT.match(net)
        if m and m[2] in ("a1", "a2"):
            return "unit_bias", unit_side(m[1])
        m = CMFB.match(net)
        if m and m[2] == "ad":
            return "cmfb", "section" if m[1] in SECTION_CMFB else "master"
        if net in ("la1", "la2"):
            return "limiter_start", "master"
    if ends in ({"x2p", "x2ap"}, {"x2n", "x2an"}):
        return "arrays", "section"
    raise Unplaced(f"resistor between {' and '.join(sorted(ends))}")


def place_cap(nets):
    ends = set(nets)
    for net in nets:
        m = BIT.match(net)
        if m:
            other = (ends - {net}).pop() if len(ends) == 2 else None
            if m[1] == "c1" and other in ("v1p", "v1n") or m[1] == "cl2" and other in ("x2ap", "x2an"):
                return "arrays", "section"
            if m[1] == "ca" and other in ("ap", "an") or m[1] == "cb" and other in ("bp", "bn"):
                return "arrays", "master"
            raise Unplaced(f"capacitor from bit node {net} to {other}")
    if ends in ({"v1p", "v1n"}, {"x2ap", "x2an"}, {"v1p", "vss"}, {"v1n", "vss"}, {"x2ap", "vss"},
                {"x2an", "vss"}):
        return "arrays", "section"
    if ends in ({"ap", "an"}, {"bp", "bn"}, {"ap", "vss"}, {"an", "vss"}, {"bp", "vss"}, {"bn", "vss"}):
        return "arrays", "master"
    raise Unplaced(f"capacitor between {' and '.join(sorted(ends))}")


def place_mos(model, nets):
    d, g, s, b = nets
    ds = {d, s}
    nmos = model == "sg13_lv_nmos"
    if nmos and b != "vss" or not nmos and b != "vdd":
        raise Unplaced(f"{model} with bulk on {b}")
    matches = {n: UNIT.match(n) for n in (d, g, s)}
    units = {m[1] for m in matches.values() if m}
    if len(units) == 1:
        unit = units.pop()
        side = unit_side(unit)
        role = {n: matches[n][2] for n in (d, g, s) if matches[n]}
        sd = {role.get(d), role.get(s)}
        if nmos and sd in ({"d1", "s1"}, {"d2", "s2"}) and role.get(g) is None:
            return "pair_degen", side
        if nmos and sd in ({"g1", "s1"}, {"g2", "s2"}) and role.get(g) in ("d1", "d2"):
            return "unit_bias", side       # booster
        if nmos and role.get(g) in ("g1", "g2") and sd & {"d1", "d2"}:
            return "unit_bias", side       # NMOS cascode
        if nmos and sd == {"tail", None} and "vss" in ds and g in ("vbn", "vbn_m"):
            return "unit_bias", side       # tail
        if not nmos and sd in ({"g1", "a1"}, {"g2", "a2"}, {"b1", "a1"}, {"b2", "a2"}):
            return "unit_bias", side       # booster or load
        if not nmos and g == "vcp" and sd & {"b1", "b2"} and None in sd:
            return "unit_bias", side       # PMOS cascode
        raise Unplaced(f"{model} d={d} g={g} s={s} in unit xg{unit}")
    if units:
        raise Unplaced(f"{model} d={d} g={g} s={s} across units")
    cmfbs = {CMFB.match(n)[1] for n in (d, s) if CMFB.match(n)}
    if len(cmfbs) == 1:
        amp = cmfbs.pop()
        side = "section" if amp in SECTION_CMFB else "master"
        own = f"vcmfb{amp}"
        if nmos and "vss" in ds and g in ("vbn", "vbn_m"):
            return "cmfb", side            # tail
        if nmos and ds - {f"xcm{amp}_ta", f"xcm{amp}_tb"} <= {"vdd", own}:
            return "cmfb", side            # sense
        if not nmos and g == own and ds == {own, f"xcm{amp}_ad"}:
            return "cmfb", side            # replica load
        raise Unplaced(f"{model} d={d} g={g} s={s} in amplifier xcm{amp}")
    if cmfbs:
        raise Unplaced(f"{model} d={d} g={g} s={s} across amplifiers")
    lines = {n for n in ds if re.fullmatch(r"vcmfb(1|2|a|b)", n)}
    if nmos and len(lines) == 1 and "vss" in ds and g in ("vbn", "vbn_m"):
        amp = lines.pop()[-1]
        return "cmfb", "section" if amp in SECTION_CMFB else "master"   # fixed share
    bits = [BIT.match(n) for n in ds]
    if nmos and any(bits) and "vss" in ds and re.fullmatch(r"b[0-4]", g):
        array = [m for m in bits if m][0][1]
        return "arrays", "section" if array in ("c1", "cl2") else "master"
    if nmos and g in ("an", "ap") and ds in ({"ap", "tl"}, {"an", "tl"}) and {g} != ds - {"tl"}:
        return "limiter_start", "master"   # limiter pair
    if nmos and ds == {"tl", "vss"} and g == "vbn_m":
        return "limiter_start", "master"   # limiter tail
    if not nmos and g == "vcmfba" and ds in ({"ap", "la1"}, {"an", "la2"}):
        return "limiter_start", "master"   # limiter feed
    if d == "osc_enb" or s == "osc_enb":
        if g == "osc_en" and ds - {"osc_enb"} == ({"vss"} if nmos else {"vdd"}):
            return "limiter_start", "master"   # inverter
    if not nmos and g == "osc_en" and ds in ({"vcmfba", "vdd"}, {"vcmfbb", "vdd"}):
        return "limiter_start", "master"   # loads off
    if nmos and g == "osc_enb" and ds & MASTER_NODES:
        return "limiter_start", "master"   # precharge
    raise Unplaced(f"{model} d={d} g={g} s={s}")


def place(devices):
    """(group, side) of every device, by name."""
    ends = resistor_ends(devices)
    placed = {}
    for dev in devices:
        try:
            if dev["model"] == "rppd":
                placed[dev["name"]] = place_resistor(ends[dev["name"]])
            elif dev["model"] == "cap_cmim":
                placed[dev["name"]] = place_cap(dev["nets"])
            else:
                placed[dev["name"]] = place_mos(dev["model"], dev["nets"])
        except Unplaced as error:
            raise Unplaced(f"{dev['name']} not placed: {error}") from None
    return placed


def selection(spec):
    """Set of (group, side) that a run name selects."""
    chosen = set()
    for part in spec.split("+"):
        group, _, side = part.partition(".")
        if group not in GROUPS or side and side not in SIDES:
            raise ValueError(f"unknown group {part!r}: groups are {', '.join(GROUPS)}, "
                             f"sides {', '.join(SIDES)}")
        new = {(group, s) for s in ([side] if side else SIDES)}
        if new & chosen:
            raise ValueError(f"{spec}: {part} named twice")
        chosen |= new
    return chosen


def write_groups(text, runs):
    """Netlist text of each run, every device outside it with mm_ok=0."""
    devices = parse(text)
    placed = place(devices)
    chosen = {run: selection(run) for run in runs}
    if len(set(runs)) != len(runs):
        raise ValueError("a run named twice")
    for key in sorted({v for v in placed.values()}):
        holders = [run for run in runs if key in chosen[run]]
        if len(holders) != 1:
            raise ValueError(f"{key[0]}.{key[1]} is in {len(holders)} of the runs {' '.join(runs)}, "
                             "not in exactly one")
    lines = text.splitlines()
    out = {}
    for run in runs:
        edited = list(lines)
        for dev in devices:
            if placed[dev["name"]] not in chosen[run]:
                edited[dev["line"]] = lines[dev["line"]].rstrip() + " mm_ok=0"
        on = sum(1 for dev in devices if placed[dev["name"]] in chosen[run])
        edited.insert(0, f"* mismatch of {run} only ({on} of {len(devices)} devices), "
                         "by scripts/mismatch_groups.py")
        out[run] = "\n".join(edited) + "\n"
    return out, placed


def counts(placed, devices):
    table = defaultdict(lambda: defaultdict(int))
    for dev in devices:
        table[placed[dev["name"]]][dev["model"]] += 1
    return table


def main(argv):
    if len(argv) == 2 or not argv:
        raise SystemExit("usage: mismatch_groups.py NETLIST [OUTDIR GROUP...]")
    source = Path(argv[0])
    if not source.is_file():
        raise SystemExit(f"{source}: no such netlist")
    text = source.read_text()
    try:
        devices = parse(text)
        placed = place(devices)
        if len(argv) > 1:
            out, placed = write_groups(text, argv[2:])
    except ValueError as error:
        raise SystemExit(f"{source}: {error}")
    table = counts(placed, devices)
    for key in sorted(table):
        models = ", ".join(f"{n} {m}" for m, n in sorted(table[key].items()))
        print(f"{key[0]}.{key[1]}: {models}")
    print(f"{len(devices)} devices placed")
    if len(argv) > 1:
        outdir = Path(argv[1])
        outdir.mkdir(parents=True, exist_ok=True)
        for run, body in out.items():
            (outdir / f"{run}.spice").write_text(body)
            print(f"wrote {outdir / (run + '.spice')}")


if __name__ == "__main__":
    main(sys.argv[1:])
