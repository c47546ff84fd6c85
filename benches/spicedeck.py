# ============================================================================
# spicedeck.py
# Writes and runs the decks of the command benches
# ============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FATAL = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|"
                   r"Unable to open|interrupted due to error|is not a valid", re.M)


class SimulationError(RuntimeError):
    pass


def environment():
    """Header, cell netlist, run folder and corner as the sign-off command hands them over."""
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
        header, netlist, folder, vdd, corner = (os.environ[name] for name in names)
    except KeyError as error:
        raise SimulationError(f"{error.args[0]} is not set: run this bench through signoff") from None
    return Path(header), Path(netlist), Path(folder), float(vdd), corner


def project_cells(*names):
    return "\n".join(f".include {ROOT / 'cells' / name}.spice" for name in names)


def code_drivers(vdd, code):
    """Code lines b4..b0 from static levels through the kit's buffers."""
    return "\n".join(f"vb{bit} l{bit} 0 {vdd * ((code >> bit) & 1)}\nxd{bit} b{bit} l{bit} vdd vss sg13g2_buf_4" for bit in range(5))


def run(folder, name, body):
    """Run one deck in folder, return its log; any ngspice error raises."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(f"* {name}\n{body}\n.end\n")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              env=os.environ | {"OMP_NUM_THREADS": "1"})
    text = log.read_text(errors="replace")
    if done.returncode != 0 or FATAL.search(text):
        found = FATAL.search(text)
        raise SimulationError(f"{deck}: ngspice failed ({found[0] if found else f'exit {done.returncode}'}), see {log}")
    return text


def value(text, name):
    """The last 'name = number' that a deck printed."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text)
    if not found:
        raise SimulationError(f"the run printed no value of {name}")
    return float(found[-1])


def main(bench):
    try:
        for line in bench():
            print(line, flush=True)
    except (SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
