# ============================================================================
# logic.py
# Self-checking tune_fsm testbench in Icarus
# ============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = "tb/tb_tune_fsm.sv"
DESIGN = "rtl/tune_fsm.sv"
MASTER_MODEL = "model/master_model.sv"
MODEL_PARAMS = "model/model_params.sv"


# ---------------------------------------------------------------- log reading
def summary(log):
    """Cases, checks and failure lines of a testbench log, held to its own count."""
    counts = {}
    for name in ("cases", "checks", "failures"):
        found = re.findall(rf"(?m)^{name} = (\d+)$", log)
        if len(found) != 1:
            raise ValueError(f"the testbench printed {len(found)} lines '{name} = N'")
        counts[name] = int(found[0])
    lines = re.findall(r"(?m)^FAIL .*$", log)
    if len(lines) != counts["failures"]:
        raise ValueError(f"the testbench counts {counts['failures']} failures and lists {len(lines)}")
    if counts["checks"] == 0 or counts["cases"] == 0:
        raise ValueError("the testbench checked nothing")
    return counts["cases"], counts["checks"], lines


# ---------------------------------------------------------------- simulation
def simulate(folder, name, sources, defines=(), plusargs=()):
    """Compiles the sources from the project root and runs them, returning the log."""
    program = folder / f"{name}.vvp"
    compile_line = ["iverilog", "-g2012", "-o", str(program), "-s", "tb_tune_fsm"]
    compile_line += [f"-D{define}" for define in defines] + list(sources)
    built = subprocess.run(compile_line, cwd=ROOT, capture_output=True, text=True)
    (folder / f"{name}_iverilog.log").write_text(" ".join(compile_line) + "\n" + built.stdout + built.stderr)
    if built.returncode != 0 or not program.is_file():
        raise RuntimeError(f"iverilog failed:\n{built.stdout}{built.stderr}")
    ran = subprocess.run(["vvp", "-n", str(program), *plusargs], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}_vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise RuntimeError(f"vvp exited with {ran.returncode}:\n{ran.stdout[-2000:]}{ran.stderr[-2000:]}")
    return ran.stdout


def model_case(folder):
    """Master block runs at this corner, then the tt table case on the master model."""
    sys.path.insert(0, str(ROOT / "benches"))
    import model
    import spicedeck

    header, netlist, _, vdd, _ = spicedeck.environment()
    parameters = folder / "model_params.txt"
    model.master_parameters(header, netlist, folder, vdd, parameters)
    return simulate(folder, "model", [MODEL_PARAMS, TESTBENCH, DESIGN, MASTER_MODEL], ["MASTER_MODEL"],
                    [f"+model_params={parameters}"])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cases, checks, lines = summary(simulate(folder, "bench", [TESTBENCH, DESIGN]))

    # The tt table case needs the master model, and runs once it is in the project.
    if (ROOT / MASTER_MODEL).is_file():
        log = model_case(folder)
        model_cases, model_checks, model_lines = summary(log)
        cases += model_cases
        checks += model_checks
        lines += model_lines
        for line in re.findall(r"(?m)^model.*$", log):
            print(f"# {line}")
    else:
        lines.append(f"FAIL model_tt_table: {MASTER_MODEL} is not in the project, so the tt table case cannot run")

    for line in lines:
        print(line)
    print(f"cases = {cases}")
    print(f"checks = {checks}")
    print(f"failures = {len(lines)}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"logic bench failed: {error}")
