# ============================================================================
# master.py
# Master frequency, amplitude, start-up and loop margins
# ============================================================================
import re
import sys

import measure
import spicedeck as sd

CODES = (0, 14, 31)
LOOP_CODES = (0, 31)
STOP_US = 9
ENABLE_US = 1
STEPS_NS = (3, 2.5, 3.5)


def supplies(vdd, code):
    """Supply, bias current, code lines and the section nodes of the core."""
    return f"""
vdd vdd 0 {vdd}
vss vss 0 0
iref ibias vss 10u
rref ibias vss 10meg
* pad and line of the bias pin, as in the core bench
cpad ibias vss 1p
{sd.code_drivers(vdd, code)}
ven en 0 {vdd}
xbias ibias en osc_en vbn vbn_m vcn vcp vcm vdd vss bias
* section nodes V1 and V3 terminated as in the ladder
xt1 v1p v1n v1n v1p vcmfb1 vbn vcn vcp vdd vss gm
xt3 v3p v3n v3n v3p vcmfb3 vbn vcn vcp vdd vss gm
xcm3 v3p v3n vcm vcmfb3 vbn vdd vss cmfb
cw3p v3p vss 15f
cw3n v3n vss 15f
xcomp ap an osc osc_en vbn_m vdd vss comparator
cosc osc vss 10f
"""


def core_line(name="core"):
    return f"xcore v1p v1n v3p v3n x2p x2n vcmfb1 vcmfb3 ap an b4 b3 b2 b1 b0 osc_en vbn vbn_m vcn vcp vcm vdd vss {name}"


# ---------------------------------------------------------------- transient
def run_code(header, netlist, folder, vdd, code):
    """The master enabled at 1 us, repeated with another step limit where ngspice stops with 'timestep too small'."""
    for attempt, step_ns in enumerate(STEPS_NS, 1):
        try:
            return run_code_once(header, netlist, folder, vdd, code, step_ns)
        except sd.SimulationError as error:
            if "Timestep too small" not in str(error) or attempt == len(STEPS_NS):
                raise
            print(f"master{code}: timestep too small with a {step_ns} ns step limit, run again", file=sys.stderr)


def run_code_once(header, netlist, folder, vdd, code, step_ns):
    body = f"""
.include {header}
.include {netlist}
{supplies(vdd, code)}
vosc oscg 0 pwl(0 0 {ENABLE_US}u 0 {ENABLE_US}u 0 {ENABLE_US + 0.001}u {vdd})
rosc oscg osc_en 100
{core_line()}
.save v(ap) v(an) v(vcm) v(xcore.bp) v(xcore.bn)
.tran 1n {STOP_US}u 0 {step_ns}n
.control
set num_threads=1
set wr_singlescale
run
wrdata master.txt v(ap)-v(an) (v(ap)+v(an))/2-v(vcm) (v(xcore.bp)+v(xcore.bn))/2-v(vcm)
.endc
"""
    sd.run(folder, f"master{code}", body)
    (folder / "master.txt").rename(folder / f"master{code}.txt")
    data = measure.read_table(folder / f"master{code}.txt", 4)
    time, wave = data[:, 0], data[:, 1]
    start, amplitude = measure.settle_time(time, wave, ENABLE_US * 1e-6)
    window = (STOP_US - 4) * 1e-6
    offsets = [measure.window_mean(time, data[:, column], window, time[-1]) for column in (2, 3)]
    return measure.frequency(time, wave, window), amplitude, start, offsets


# ---------------------------------------------------------------- loops
def subckt(netlist_text, name):
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", netlist_text)
    if not found:
        raise sd.SimulationError(f"the netlist holds no subcircuit {name}")
    return found[0]


def rewire(text, old, new, instance, positions, source_lines):
    """Copy of a subcircuit with some pins of one instance moved to new nodes, and sources added."""
    lines = text.splitlines()
    lines[0] = re.sub(rf"(?i)^(\.subckt\s+){old}\b", rf"\g<1>{new}", lines[0])
    lines[-1] = f".ends {new}"
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == instance:
            for position, node in positions.items():
                words[position] = node
            lines[index] = " ".join(words)
            lines[index + 1:index + 1] = source_lines
            return "\n".join(lines)
    raise sd.SimulationError(f"subcircuit {old} holds no instance {instance}")


def loop_cells():
    """Core with its node A and B sense inputs and one section booster opened for injection.

    The loops are opened in copies of the schematic core, because the drawn core is
    simulated as a flat extracted netlist that holds no instance to open.
    """
    cells = sd.ROOT / "cells"
    text = (cells / "gm.spice").read_text() + (cells / "core.spice").read_text()
    booster = rewire(subckt(text, "gm"), "gm", "gm_loop", "xa1", {2: "d1_loop"},
                     ["vloopg d1_loop d1 dc 0 ac {kg}"])
    core = subckt(text, "core")
    core = rewire(core, "core", "core_a", "xcma", {1: "ap_loop", 2: "an_loop"},
                  ["vloopap ap_loop ap dc 0 ac {ka}", "vloopan an_loop an dc 0 ac {ka}"])
    core = rewire(core, "core_a", "core_loop", "xcmb", {1: "bp_loop", 2: "bn_loop"},
                  ["vloopbp bp_loop bp dc 0 ac {kb}", "vloopbn bn_loop bn dc 0 ac {kb}"])
    core = re.sub(r"(?im)^(xg12\s.*\s)gm\s*$", r"\1gm_loop", core)
    if "gm_loop" not in core:
        raise sd.SimulationError("the core holds no section unit xg12 to open")
    arrays = subckt(text, "cap_units").replace("cap_units", "cap_units_loop")
    core = re.sub(r"(?im)\scap_units\b", " cap_units_loop", core)
    return booster + "\n" + arrays + "\n" + core


def run_loops(header, netlist, folder, vdd, code):
    """Phase margins of the node A and B common-mode loops and of one booster, loops opened in turn."""
    body = f"""
.include {header}
.include {netlist}
{loop_cells()}
.param ka=0 kb=0 kg=0
{supplies(vdd, code)}
vosc osc_en 0 {vdd}
{core_line("core_loop")}
.control
set num_threads=1
set wr_singlescale
alterparam ka=1
reset
ac dec 40 1k 1g
let loop = -(v(ap)+v(an))/(v(xcore.ap_loop)+v(xcore.an_loop))
wrdata loop_a.txt loop
alterparam ka=0
alterparam kb=1
reset
ac dec 40 1k 1g
let loop = -(v(xcore.bp)+v(xcore.bn))/(v(xcore.bp_loop)+v(xcore.bn_loop))
wrdata loop_b.txt loop
alterparam kb=0
alterparam kg=1
reset
ac dec 40 1k 1g
let loop = -v(xcore.xg12.d1)/v(xcore.xg12.d1_loop)
wrdata loop_g.txt loop
.endc
"""
    text = sd.run(folder, f"loops{code}", body)
    if "Transient op" in text:
        raise sd.SimulationError(f"the operating point of loops{code} needed the transient fallback")
    margins = {}
    for node in ("a", "b", "g"):
        data = measure.read_table(folder / f"loop_{node}.txt", 3)
        (folder / f"loop_{node}.txt").rename(folder / f"loop_{node}_{code}.txt")
        margins[node] = measure.phase_margin(data[:, 0], data[:, 1] + 1j * data[:, 2])[0]
    return margins


def bench():
    header, netlist, folder, vdd, corner = sd.environment()
    starts, offsets = [], []
    for code in CODES:
        freq, amplitude, start, offset = run_code(header, netlist, folder, vdd, code)
        starts.append(start)
        offsets.extend(abs(value) for value in offset)
        yield f"freq_mhz_{code} = {freq / 1e6:.4f}"
        yield f"amp_mv_{code} = {amplitude * 1e3:.2f}"
        yield f"count_{code} = {16 * 16e6 / freq:.2f}"
        yield f"start_us_{code} = {start * 1e6:.3f}"
        yield f"cm_a_mv_{code} = {offset[0] * 1e3:.2f}"
        yield f"cm_b_mv_{code} = {offset[1] * 1e3:.2f}"
    yield f"start_us = {measure.worst(starts) * 1e6:.3f}"
    yield f"cm_offset_mv = {measure.worst(offsets) * 1e3:.2f}"
    cm_margins, booster_margins = [], []
    for code in LOOP_CODES:
        margins = run_loops(header, netlist, folder, vdd, code)
        yield f"pm_a_deg_{code} = {margins['a']:.1f}"
        yield f"pm_b_deg_{code} = {margins['b']:.1f}"
        yield f"pm_booster_deg_{code} = {margins['g']:.1f}"
        cm_margins += [margins["a"], margins["b"]]
        booster_margins.append(margins["g"])
    yield f"cm_pm_deg = {-measure.worst([-margin for margin in cm_margins]):.1f}"
    yield f"booster_pm_deg = {-measure.worst([-margin for margin in booster_margins]):.1f}"


if __name__ == "__main__":
    sd.main(bench)
