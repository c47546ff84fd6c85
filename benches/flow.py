# ============================================================================
# flow.py
# Routed tune_fsm judged at the slow and fast corners
# ============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "build/flow/results/ihp-sg13g2/tune_fsm/base"
ROUTE_LOG = ROOT / "build/flow/logs/ihp-sg13g2/tune_fsm/base/5_2_route.log"
SDC = ROOT / "flow/constraint.sdc"
LIBERTY = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"

CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
POWER_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
POWER_ACTIVITY = 0.1
DERATE = 0.05


# ---------------------------------------------------------------- report parsing
def router_violations(log):
    """Violation count of the detailed router's last iteration."""
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise ValueError("the detailed router's log gives no violation count")
    return int(counts[-1])


def drc_markers(report):
    """Markers in a report of drt::check_drc, one 'violation type' line each."""
    markers = len(re.findall(r"(?m)^\s*violation type:", report))
    if markers == 0 and report.strip():
        raise ValueError("the DRC report holds text but no marker")
    if markers != len(re.findall(r"(?m)^\s*bbox = ", report)):
        raise ValueError("a DRC marker has no bounding box")
    return markers


def tagged(text, tag):
    """The one number that a script printed as 'figure TAG VALUE'."""
    found = re.findall(rf"(?m)^figure {re.escape(tag)} (\S+)$", text)
    if len(found) != 1:
        raise ValueError(f"expected one figure {tag}, found {len(found)}")
    value = float(found[0])
    if value != value or abs(value) == float("inf"):
        raise ValueError(f"figure {tag} is {found[0]}")
    return value


def setup_findings(text):
    """Lines that check_setup printed ahead of the marker that follows it."""
    head, marker, _ = text.partition("figure setup_checked 1")
    if not marker:
        raise ValueError("check_setup did not finish")
    return [line for line in head.splitlines() if line.strip()]


def worst_slack(text, check):
    """Worst slack from OpenSTA's report_worst_slack, check max or min."""
    found = re.findall(rf"(?m)^worst slack {check} (\S+)$", text)
    if len(found) != 1:
        raise ValueError(f"expected one worst {check} slack, found {len(found)}")
    value = float(found[0])
    if value != value or abs(value) == float("inf"):
        raise ValueError(f"worst {check} slack is {found[0]}, no path was timed")
    return value


def total_power(text):
    """Total power in W from the Total row of OpenSTA's report_power."""
    found = re.findall(r"(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$", text)
    if len(found) != 1:
        raise ValueError("report_power has no single Total row")
    return float(found[0][3])


def worst(values):
    """Smallest value of a corner dictionary."""
    if not values:
        raise ValueError("no corner was timed")
    return min(values.values())


# ---------------------------------------------------------------- tools
def run(command, folder, name, script):
    path = folder / name
    path.write_text(script)
    done = subprocess.run(command + [str(path)], cwd=folder, capture_output=True, text=True)
    (folder / (name + ".log")).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{name} exited with {done.returncode}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def design(liberty):
    return f"""read_liberty {liberty}
read_verilog {RESULTS / '6_final.v'}
link_design tune_fsm
set ::clock_tree_built 1
source {SDC}
read_spef {RESULTS / '6_final.spef'}
"""


def timing(folder, corner):
    script = design(LIBERTY / CORNERS[corner]) + f"""
# Derates set here as well, so the figure never rests on the SDC alone.
set_timing_derate -early {1 - DERATE}
set_timing_derate -late {1 + DERATE}
check_setup -verbose
puts "figure setup_checked 1"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
"""
    text = run(["sta", "-no_init", "-no_splash", "-exit"], folder, f"timing_{corner}.tcl", script)
    findings = setup_findings(text)
    if findings:
        raise ValueError(f"check_setup at the {corner} corner: " + " / ".join(findings))
    return worst_slack(text, "max"), worst_slack(text, "min")


def area_and_power(folder):
    script = design(LIBERTY / POWER_LIBERTY) + f"""
set area 0.0
foreach instance [get_cells *] {{
    set area [expr {{$area + [get_property [get_lib_cells -of_objects $instance] area]}}]
}}
puts "figure area_um2 $area"
puts "figure cells [llength [get_cells *]]"
set_power_activity -input -activity {POWER_ACTIVITY}
report_power -digits 4
"""
    text = run(["sta", "-no_init", "-no_splash", "-exit"], folder, "power.tcl", script)
    return tagged(text, "area_um2"), tagged(text, "cells"), total_power(text)


def layout_checks(folder):
    script = f"""read_db {RESULTS / '6_final.odb'}
puts "figure antenna_nets [check_antennas]"
drt::check_drc -output_file {folder / 'final_drc.rpt'}
puts "figure drc_checked 1"
"""
    text = run(["openroad", "-no_init", "-no_splash", "-exit"], folder, "layout.tcl", script)
    tagged(text, "drc_checked")
    return drc_markers((folder / "final_drc.rpt").read_text()), int(tagged(text, "antenna_nets"))


# ---------------------------------------------------------------- main
def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for needed in ("6_final.v", "6_final.spef", "6_final.odb"):
        if not (RESULTS / needed).is_file():
            sys.exit(f"missing {RESULTS / needed}: run make flow first")
    if not ROUTE_LOG.is_file():
        sys.exit(f"missing {ROUTE_LOG}: run make flow first")

    router = router_violations(ROUTE_LOG.read_text())
    final_drc, antenna = layout_checks(folder)
    print(f"router_violations = {router}")
    print(f"final_drc_markers = {final_drc}")
    print(f"antenna_nets = {antenna}")
    print(f"violations = {max(router, final_drc) + antenna}")

    setup = {}
    hold = {}
    for corner in CORNERS:
        setup[corner], hold[corner] = timing(folder, corner)
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"setup_slack_ns = {worst(setup):.4f}")
    print(f"hold_slack_ns = {worst(hold):.4f}")

    area, cells, power = area_and_power(folder)
    print(f"cell_area_um2 = {area:.1f}")
    print(f"cells = {cells:.0f}")
    print(f"power_uw = {power * 1e6:.2f}")
    print(f"# power at the typical Liberty (1.20 V, 25 C), 16 MHz clock, input activity {POWER_ACTIVITY} a cycle")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"flow bench failed: {error}")
