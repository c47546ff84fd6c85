# ============================================================================
# reset.py
# Reset test of tune_fsm, RTL and routed netlist
# ============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = "tb/tb_reset.sv"
NETLIST = ROOT / "build/flow/results/ihp-sg13g2/tune_fsm/base/6_final.v"
CELLS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
OUTPUT_BITS = 7


# ---------------------------------------------------------------- log reading
def figure(log, name):
    """The one count that the testbench printed as 'NAME = N'."""
    found = re.findall(rf"(?m)^{name} = (\d+)$", log)
    if len(found) != 1:
        raise ValueError(f"the reset test printed {len(found)} lines '{name} = N'")
    return int(found[0])


def unknown_outputs(log):
    """Output bits off their reset value, after checking that they started unknown."""
    before = figure(log, "unknown_before_reset")
    if before != OUTPUT_BITS:
        raise ValueError(f"{OUTPUT_BITS - before} output bits were known before reset, so the test shows nothing")
    return figure(log, "unknown_outputs")


# ---------------------------------------------------------------- simulation
def simulate(folder, name, sources):
    program = folder / f"{name}.vvp"
    compile_line = ["iverilog", "-g2012", "-s", "tb_reset", "-o", str(program), *map(str, sources)]
    built = subprocess.run(compile_line, cwd=ROOT, capture_output=True, text=True)
    # The kit's cell models hold ifnone edge paths, which Icarus skips with a note.
    notes = [line for line in built.stderr.splitlines() if "ifnone with an edge-sensitive path" not in line]
    (folder / f"{name}_iverilog.log").write_text(" ".join(compile_line) + "\n" + built.stdout + built.stderr)
    if built.returncode != 0 or not program.is_file():
        raise RuntimeError(f"iverilog failed for the {name}:\n" + "\n".join(notes[-40:]))
    ran = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}_vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise RuntimeError(f"vvp exited with {ran.returncode} for the {name}:\n{ran.stdout}{ran.stderr}")
    return ran.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/reset")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not NETLIST.is_file():
        sys.exit(f"missing routed netlist {NETLIST}: run make flow first")

    runs = {
        "rtl": [TESTBENCH, "rtl/tune_fsm.sv"],
        "netlist": [TESTBENCH, NETLIST, CELLS / "sg13g2_stdcell.v", CELLS / "sg13g2_udp.v"],
    }
    total = 0
    for name, sources in runs.items():
        log = simulate(folder, name, sources)
        for line in log.splitlines():
            if ":" in line and "$finish" not in line:
                print(f"# {name} {line}")
        count = unknown_outputs(log)
        print(f"{name}_unknown_outputs = {count}")
        total += count
    print(f"unknown_outputs = {total}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"reset test failed: {error}")
