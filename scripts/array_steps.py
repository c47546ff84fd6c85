# ============================================================================
# array_steps.py
# Bit steps of the drawn core's arrays, from AC
# ============================================================================
# Each array of the extracted core is driven on its own at 2.55 MHz and tt:
# its p and n nets by opposite AC halves about 0.6 V, its bit nodes left free,
# every other net on a DC source (AC ground) and the code lines static. The
# differential capacitance at codes 0, 1, 2, 4, 8, 16, 14, 15 and 31 gives each
# bit's step in ideal LSB (0.02 of the array's nominal value) per unit of the
# bit, and the joined (simulated) netlist is checked against the unjoined one
# at codes 0, 14 and 31.
#
#   python3 scripts/array_steps.py UNJOINED JOINED RUNDIR OUT.csv
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import merge_fingers  # noqa: E402

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
FREQ = 2.55e6
VDD = 1.2
# name: p, n, nominal differential capacitance (cells/core.spice)
ARRAYS = {
    "C1": ("v1p", "v1n", 2.740e-12),
    "C_L2": ("x2ap", "x2an", 3.078e-12),
    "C_A": ("ap", "an", 3.98e-12),
    "C_B": ("bp", "bn", 3.98e-12),
}
CODES = [0, 1, 2, 4, 8, 16, 14, 15, 31]
MERGE_CODES = [0, 14, 31]
STEP_LIMIT = 0.1    # LSB per unit of a bit, against an ideal step of 1
MERGE_LIMIT = 0.1   # percent between the joined and the unjoined netlist
VALUE = re.compile(r"^cdiff_(\d+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
FATAL = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|no such vector|"
                   r"Unable to open|interrupted due to error|is not a valid", re.M)


class StepError(RuntimeError):
    pass


# ---------------------------------------------------------------- netlist
def body(text):
    """Port list and device lines of the one subcircuit of an extraction."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise StepError("the netlist has no single complete subcircuit")
    ports = lines[starts[0]].split()[2:]
    devices = [line for line in lines[starts[0] + 1:ends[0]] if line.strip() and not line.startswith("*")]
    if any(line.startswith("+") for line in devices):
        raise StepError("continued lines are not read")
    return ports, devices


def nets(devices):
    found = set()
    for line in devices:
        fields = line.split()
        if fields[0][0] in "Cc":
            found.update(fields[1:3])
        elif fields[0][0] in "Xx":
            found.update([field for field in fields[1:] if "=" not in field][:-1])
        else:
            found.update(fields[1:3])
    return found


def free_nets(devices, p, n):
    """The array's own nets: its two sides and the bit nodes under their MIMs."""
    groups, _ = merge_fingers.bit_groups(devices)
    mine = {net for (_, plate, *_), found in groups.items() if plate in (p, n) for net in found}
    all_nets = nets(devices)
    for net in (p, n):
        if net not in all_nets:
            raise StepError(f"no net {net} in the netlist")
    if not mine:
        raise StepError(f"no bit node found under {p} and {n}")
    return {p, n} | mine


def deck(devices, p, n):
    """An AC deck that prints the differential capacitance of one array at every code."""
    free = free_nets(devices, p, n)
    sources = [f"vp {p} 0 dc 0.6 ac 0.5", f"vn {n} 0 dc 0.6 ac 0.5 180"]
    for i, net in enumerate(sorted(nets(devices) - free - {"0"})):
        level = VDD if net == "vdd" else 0.0
        sources.append(f"vg{i} {net} 0 dc {level}" if not re.fullmatch(r"b[0-4]", net) else f"v{net} {net} 0 dc 0")
    control = ["set num_threads=1"]
    for code in CODES:
        control += [f"alter vb{bit} dc = {VDD * ((code >> bit) & 1)}" for bit in range(5)]
        control += [f"ac lin 1 {FREQ} {FREQ}",
                    f"let cd = imag(-(i(vp) - i(vn)) / 2) / (2 * pi * {FREQ})",
                    f"echo cdiff_{code} = $&cd"]
    header = [f".lib {KIT}/models/cornerMOSlv.lib mos_tt", f".lib {KIT}/models/cornerRES.lib res_typ",
              f".lib {KIT}/models/cornerCAP.lib cap_typ", ".temp 27"]
    return "\n".join(header + devices + sources + [".control"] + control + [".endc", ".end", ""])


def run(folder, name, text):
    """Run one deck, return the capacitance at every code."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("".join(f"osdi '{path}'\n" for path in sorted((KIT / "osdi").glob("*.osdi"))))
    (folder / f"{name}.sp").write_text(f"* {name}\n" + text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=os.environ | {"OMP_NUM_THREADS": "1"})
    output = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or FATAL.search(output):
        raise StepError(f"{folder / name}.sp: ngspice failed, see {name}.log")
    return capacitances(output)


def capacitances(output):
    """Differential capacitance per code from a run's log; every code must be there."""
    found = {int(code): float(value) for code, value in VALUE.findall(output)}
    missing = [code for code in CODES if code not in found]
    if missing:
        raise StepError(f"the run printed no capacitance at codes {missing}")
    if any(not math.isfinite(value) or value <= 0 for value in found.values()):
        raise StepError("the run printed a capacitance that is not positive")
    return found


# ---------------------------------------------------------------- measures
def steps(cap, nominal):
    """Each bit's step per unit in ideal LSB, the mean steps about code 14, the step at 15 to 16."""
    lsb = 0.02 * nominal
    found = {f"bit{bit}": (cap[2 ** bit] - cap[0]) / lsb / 2 ** bit for bit in range(5)}
    found["down_14_to_0"] = (cap[14] - cap[0]) / lsb / 14
    found["up_14_to_31"] = (cap[31] - cap[14]) / lsb / 17
    found["step_15_to_16"] = (cap[16] - cap[15]) / lsb
    found["worst_bit_error"] = max(abs(found[f"bit{bit}"] - 1) for bit in range(5))
    return found


def merge_error(joined, unjoined):
    """Worst difference of the joined netlist from the unjoined one, percent, at the merge codes."""
    return max(abs(joined[code] / unjoined[code] - 1) * 100 for code in MERGE_CODES)


def rows(results):
    """CSV rows from {(array, netlist): capacitance per code}."""
    out = []
    for array, (_, _, nominal) in ARRAYS.items():
        for netlist in ("unjoined", "joined"):
            cap = results[(array, netlist)]
            step = steps(cap, nominal)
            row = {"array": array, "netlist": netlist}
            row.update({f"c{code}_pf": f"{cap[code] * 1e12:.5f}" for code in MERGE_CODES})
            row.update({key: f"{value:.4f}" for key, value in step.items()})
            error = merge_error(results[(array, "joined")], results[(array, "unjoined")])
            row["merge_error_pct"] = f"{error:.4f}"
            row["status"] = "met" if step["worst_bit_error"] <= STEP_LIMIT and error <= MERGE_LIMIT else "missed"
            out.append(row)
    return out


def main():
    if len(sys.argv) != 5:
        raise SystemExit("usage: array_steps.py UNJOINED JOINED RUNDIR OUT.csv")
    unjoined, joined, folder, target = sys.argv[1:]
    results = {}
    try:
        for netlist, path in (("unjoined", unjoined), ("joined", joined)):
            _, devices = body(Path(path).read_text())
            for array, (p, n, _) in ARRAYS.items():
                results[(array, netlist)] = run(Path(folder), f"{array}_{netlist}", deck(devices, p, n))
        table = rows(results)
    except (StepError, OSError) as error:
        raise SystemExit(f"error: {error}")
    with open(target, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(table[0]))
        writer.writeheader()
        writer.writerows(table)
    for row in table:
        print(" ".join(f"{key}={value}" for key, value in row.items()))
    if any(row["status"] != "met" for row in table):
        raise SystemExit(f"{target}: a bit step or the merge check is outside its limit")


if __name__ == "__main__":
    main()
