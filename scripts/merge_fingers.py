# ============================================================================
# merge_fingers.py
# Simulated netlist of an extraction, fingers merged
# ============================================================================
# Reads the flat netlist that `signoff extract` writes and writes it again
# with the fingers of each MOS merged into one instance: same model, L, finger
# width, gate, bulk and pair of diffusion nets. The instance is m copies of
# the mean finger, so that junction areas and perimeters add up as extracted. Devices whose terminals are all one net are dropped. Every other
# line, parasitic capacitors included, is kept as it is.
#
# Couplings below FOLD_F between two nets other than vss are folded to vss on
# both nets, summed per net, because thousands of them fill the sparse matrix
# and cost several times the core's simulation time for under 1 percent of the
# wiring capacitance.
#
# With --join-bits, the bit nodes of the capacitor arrays are joined first.
# The sign-off command takes a netlist to simulate only where it matches the
# schematic, which has a bit node per unit, so the joined netlist serves the
# merge check of the array steps and not the benches. A bit node is
# a net that touches nothing but MIM plates, parasitic capacitors and one
# diffusion of one MOS whose gate is a code line b0 to b4. The bit nodes with
# the same code line, the same net on the MIMs' other plates and the same
# switch type, source and bulk are one bit of one side of one array, and they
# become one net: their MIMs lie in parallel, their switches merge as fingers
# do, and a parasitic capacitor between two of them is dropped.
import re
import sys

MOS = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sg13_\w*(?:nmos|pmos)\w*) (.*)$")
SIZE = re.compile(r"^(\w+)=([0-9.eE+-]+)([afpnumk]?)$")
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
SUMMED = ("w", "ad", "as", "pd", "ps")


def parameters(text, line):
    values = {}
    for item in text.split():
        match = SIZE.match(item)
        if not match:
            raise ValueError(f"unreadable parameter {item!r} in: {line}")
        values[match[1]] = float(match[2]) * SCALE[match[3]]
    for key in SUMMED + ("l",):
        if key not in values:
            raise ValueError(f"no {key} in: {line}")
    return values


CODE_LINE = re.compile(r"^b[0-4]$")
MIM = re.compile(r"^(X\S+) (\S+) (\S+) (cap_cmim) (.*)$")


def ports(lines):
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            return set(fields[2:])
    return set()


def bit_groups(lines):
    """The bit nodes of each bit, keyed by code line, plate net, switch source, bulk, model and L."""
    touches = {}  # net: list of (kind, device key or other plate)

    def touch(net, what):
        touches.setdefault(net, []).append(what)

    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] in "*.+":
            continue
        mos = MOS.match(line)
        mim = MIM.match(line)
        if mos:
            name, d, g, s, b, model, rest = mos.groups()
            size = parameters(rest, line)
            for net, other in ((d, s), (s, d)):
                touch(net, ("diffusion", g, other, b, model, round(size["l"] * 1e9)))
            touch(g, ("gate",))
            touch(b, ("bulk",))
        elif mim:
            _, top, bottom, _, _ = mim.groups()
            touch(top, ("mim", bottom))
            touch(bottom, ("mim", top))
        elif fields[0][0] in "Cc" and len(fields) >= 4:
            touch(fields[1], ("parasitic",))
            touch(fields[2], ("parasitic",))
        elif fields[0][0] in "Xx":
            for net in [field for field in fields[1:] if "=" not in field][:-1]:
                touch(net, ("other",))
        else:
            for net in fields[1:3]:
                touch(net, ("other",))
    outside = ports(lines)
    groups = {}
    for net, found in touches.items():
        kinds = [what[0] for what in found]
        if net in outside or set(kinds) - {"diffusion", "mim", "parasitic"}:
            continue
        diffusions = [what for what in found if what[0] == "diffusion"]
        plates = {what[1] for what in found if what[0] == "mim"}
        if len(diffusions) != 1 or len(plates) != 1 or not CODE_LINE.match(diffusions[0][1]):
            continue
        _, gate, source, bulk, model, length = diffusions[0]
        groups.setdefault((gate, plates.pop(), source, bulk, model, length), []).append(net)
    return groups, set(touches)


def bit_nodes(lines):
    """Map every bit node to the name of the joined node of its bit."""
    groups, touches = bit_groups(lines)
    joined = {}
    for (gate, plate, *_), nets in sorted(groups.items()):
        name = f"{plate}_{gate}_bit"
        while name in touches:
            name += "_"
        joined.update({net: name for net in nets})
    return joined


def rename(lines, joined):
    """The lines with every bit node renamed, capacitors within one bit node dropped."""
    out = []
    for line in lines:
        fields = line.rstrip("\n").split()
        if not fields or fields[0][0] in "*.+" or not any(field in joined for field in fields):
            out.append(line.rstrip("\n"))
            continue
        fields = [joined.get(field, field) if i > 0 and "=" not in field else field
                  for i, field in enumerate(fields)]
        if fields[0][0] in "Cc" and fields[1] == fields[2]:
            continue
        out.append(" ".join(fields))
    return out


def merge(lines):
    kept, devices = [], {}
    for line in lines:
        line = line.rstrip("\n")
        fields = line.split()
        if line.startswith("+"):
            raise ValueError(f"continued line, not read: {line}")
        if not fields or fields[0][0] not in "Xx":
            kept.append(line)
            continue
        match = MOS.match(line)
        if not match:
            if re.search(r"\b(nmos|pmos)\b", line) or "sg13_" in line:
                raise ValueError(f"unreadable transistor: {line}")
            nets = [field for field in fields[1:] if "=" not in field][:-1]
            if not nets:
                raise ValueError(f"device without nets: {line}")
            # a shorted dummy: every terminal on one net
            if len(set(nets)) > 1:
                kept.append(line)
            continue
        name, d, g, s, b, model, rest = match.groups()
        size = parameters(rest, line)
        if d == g == s == b:
            continue
        # the diffusion nets in a fixed order, their areas following
        if s < d:
            d, s = s, d
            size["ad"], size["as"] = size["as"], size["ad"]
            size["pd"], size["ps"] = size["ps"], size["pd"]
        fingers = round(size.get("ng", 1))
        key = (model, round(size["l"] * 1e9), d, g, s, b, round(size["w"] / fingers * 1e9))
        if key not in devices:
            devices[key] = dict(name=name, ng=0, **{k: 0.0 for k in SUMMED})
            kept.append(key)
        device = devices[key]
        device["ng"] += fingers
        for k in SUMMED:
            device[k] += size[k]
    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        model, l_nm, d, g, s, b, _ = item
        dev = devices[item]
        # m copies of the mean finger: the model's own finger count (ng) would
        # share diffusions that the extraction has already split
        m = dev["ng"]
        out.append(f"{dev['name']} {d} {g} {s} {b} {model} w={dev['w'] / m * 1e6:.6g}u l={l_nm / 1e3:g}u "
                   f"ng=1 m={m} ad={dev['ad'] / m * 1e12:.6g}p as={dev['as'] / m * 1e12:.6g}p "
                   f"pd={dev['pd'] / m * 1e6:.6g}u ps={dev['ps'] / m * 1e6:.6g}u pre_layout=0")
    return out


FOLD_F = 0.1e-15
GROUND = "vss"
VALUE = re.compile(r"^([0-9.eE+-]+)([afpnum]?)$")


def fold(lines, limit=FOLD_F):
    """The lines with every coupling below limit folded to ground, one capacitor a net before .ends."""
    out, folded = [], {}
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Cc" and len(fields) >= 4 and GROUND not in fields[1:3]:
            found = VALUE.match(fields[3])
            if not found:
                raise ValueError(f"unreadable capacitor: {line}")
            value = float(found[1]) * SCALE[found[2]]
            if value < limit:
                for net in fields[1:3]:
                    folded[net] = folded.get(net, 0.0) + value
                continue
        if fields and fields[0].lower() == ".ends":
            out += [f"Cfold{index} {net} {GROUND} {value:.6g}" for index, (net, value) in enumerate(sorted(folded.items()))]
            folded = {}
        out.append(line)
    return out


def main():
    arguments = sys.argv[1:]
    join = "--join-bits" in arguments
    arguments = [argument for argument in arguments if argument != "--join-bits"]
    if len(arguments) != 2:
        raise SystemExit("usage: merge_fingers.py [--join-bits] SOURCE TARGET")
    source, target = arguments
    with open(source) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines) or \
            not any(line.lower().startswith(".ends") for line in lines):
        raise SystemExit(f"{source}: no complete subcircuit")
    try:
        joined = bit_nodes(lines) if join else {}
        out = fold(merge(rename(lines, joined)))
    except ValueError as error:
        raise SystemExit(f"{source}: {error}")
    out.insert(0, "* bit nodes joined, fingers merged and small couplings folded by scripts/merge_fingers.py")
    with open(target, "w") as handle:
        handle.write("\n".join(out) + "\n")
    before = sum(1 for line in lines if MOS.match(line.rstrip("\n")))
    after = sum(1 for line in out if MOS.match(line))
    print(f"{target}: {len(joined)} bit nodes joined into {len(set(joined.values()))}, "
          f"{before} MOS fingers merged into {after} devices")


if __name__ == "__main__":
    main()
