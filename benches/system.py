# ============================================================================
# system.py
# Whole-circuit calibration, then AC and distortion at its code
# ============================================================================
import re
import sys

import measure
import spicedeck as sd

COSIM = sd.ROOT / "build/cosim/tune_cosim.so"
CAL_STOP_US = 76
CAL_STEPS_NS = (10, 9, 11)
START_US = 1.0
IDLE_US = 1.5
FILTER_CELLS = ("ladder",)
SETTLE_US = 20
# inner nodes of the master's units and CMFBs, drawn or schematic
IDLE_MASTER = re.compile(r"xcore[._](xg[abd]|xcm[ab])[._]")


def sources(vdd):
    """Supply, bias current, and the 2 kohm differential source at vcm."""
    return f"""
vdd vdd 0 {vdd}
vss vss 0 0
iref ibias vss 10u
rref ibias vss 10meg
vin_cm icm 0 0.6
rsp inp srcp 1k
rsn inn srcn 1k
cpp outp vss 0.5p
cpn outn vss 0.5p
"""


def calibration(header, netlist, folder, vdd):
    """The calibration transient, and how many attempts it took.

    ngspice can stop with 'timestep too small' where a logic event falls next to an
    analog breakpoint. The run is then repeated on a shifted time grid.
    """
    for attempt, step_ns in enumerate(CAL_STEPS_NS, 1):
        try:
            name = "calibration" if attempt == 1 else f"calibration_{step_ns}ns"
            return sd.run(folder, name, calibration_deck(header, netlist, vdd, step_ns)), attempt
        except sd.SimulationError as error:
            if "Timestep too small" not in str(error) or attempt == len(CAL_STEPS_NS):
                raise


def calibration_deck(header, netlist, vdd, step_ns):
    return f"""
.include {header}
.include {netlist}
{sd.project_cells(*FILTER_CELLS, "faithcutoff")}
.model tune_fsm_cosim d_cosim simulation="{COSIM}"
{sources(vdd)}
vsp srcp icm 0
vsn srcn icm 0
* 4 ns edges let the step grow back after each corner; 1 ns edges cost 8 percent more timepoints.
vclk clkg 0 pulse(0 {vdd} 20n 4n 4n 27.25n 62.5n)
rclk clkg clk 100
ven eng 0 pwl(0 0 0.2u 0 0.201u {vdd})
ren eng en 100
vstart startg 0 pwl(0 0 {START_US}u 0 {START_US + 0.001}u {vdd} {START_US + 0.5}u {vdd} {START_US + 0.501}u 0)
rstart startg start 100
xtop inp inn outp outn clk ibias en start c4 c3 c2 c1 c0 done vcm vdd vss faithcutoff
.save v(done) v(c4) v(c3) v(c2) v(c1) v(c0) v(start) i(vdd)
.control
set num_threads=1
stop when v(done) > {vdd / 2}
tran {step_ns}n {CAL_STOP_US}u
let finished = v(done)[length(time) - 1] gt {vdd / 2}
if finished
  let idle_to = time[length(time) - 1] + {IDLE_US}u
  delete all
  stop when time > $&idle_to
  resume
end
let points = length(time)
set wr_singlescale
wrdata calibration.txt v(start) v(done) v(c4) v(c3) v(c2) v(c1) v(c0) i(vdd)
let stop_time = time[length(time) - 1]
let idle_from = stop_time - 1u
meas tran t_start when v(start)={vdd / 2} rise=1
meas tran idd_a avg i(vdd) from=$&idle_from to=$&stop_time
let code = (v(c4)[length(time) - 1] gt {vdd / 2}) * 16 + (v(c3)[length(time) - 1] gt {vdd / 2}) * 8 + (v(c2)[length(time) - 1] gt {vdd / 2}) * 4 + (v(c1)[length(time) - 1] gt {vdd / 2}) * 2 + (v(c0)[length(time) - 1] gt {vdd / 2})
print code finished points stop_time idd_a
let points_before_start = mean(time lt t_start) * points
print points_before_start
if finished
  meas tran t_done when v(done)={vdd / 2} rise=1
  let cal = t_done - t_start
  let points_after_done = mean(time gt t_done) * points
  print cal points_after_done
end
.endc
"""


def filter_deck(header, netlist, vdd, code, analysis, enable=None):
    """The ladder at a fixed code with the master off, enabled by a static en unless told otherwise."""
    return f"""
.include {header}
.include {netlist}
{sd.project_cells(*FILTER_CELLS)}
{sources(vdd)}
{sd.code_drivers(vdd, code)}
{enable or f"ven en 0 {vdd}"}
vosc osc_en 0 0
xbias ibias en osc_en vbn vbn_m vcn vcp vcm vdd vss bias
xladder inp inn outp outn b4 b3 b2 b1 b0 osc_en ap an vbn vbn_m vcn vcp vcm vdd vss ladder
{analysis}
"""


def settle(header, netlist, folder, vdd, code):
    """Node voltages at the end of a power-up transient, as node and level pairs."""
    analysis = f"""
vsp srcp icm 0
vsn srcn icm 0
.control
set num_threads=1
stop when time > {SETTLE_US - 0.1}u
tran 20n {SETTLE_US}u 0 100n uic
wrnodev settled.ic
.endc
"""
    enable = f"ven en 0 pwl(0 0 1u 0 1.01u {vdd})"
    sd.run(folder, f"settle{code}", filter_deck(header, netlist, vdd, code, analysis, enable))
    text = (folder / "settled.ic").read_text()
    nodesets = re.findall(r"(?m)^\.ic\s+(v\([^)]*\))\s*=\s*(\S+)", text)
    if len(nodesets) < 100:
        raise sd.SimulationError(f"the settled state of code {code} holds only {len(nodesets)} nodes")
    (folder / "settled.ic").unlink()
    return nodesets


def solved(header, netlist, folder, vdd, code, name, analysis, control, settled=None, fallback=True):
    """One run at a fixed code from an operating point that Newton solves from the settled state.

    The ladder's operating point does not converge from power-up, and ngspice's
    transient fallback leaves open bit nodes charged, so Newton from the settled
    state comes first. Where it fails the fallback is taken if allowed, and said so.
    """
    settled = settled or settle(header, netlist, folder, vdd, code)
    tries = [settled]
    if not fallback:
        # Only leakage holds the idle master's inner nodes, and at ss_cold 20 us leaves
        # them up to 0.1 V off: free them for a second Newton run.
        tries.append([(node, level) for node, level in settled if not IDLE_MASTER.search(node)])
    for nodesets in tries:
        deck = "\n".join(f".nodeset {node}={level}" for node, level in nodesets) + f"""
{analysis}
.control
set num_threads=1
* Newton alone, no stepping and no transient operating point
optran 1 0 0 0 1u 0
{control}
.endc
"""
        try:
            return sd.run(folder, name, filter_deck(header, netlist, vdd, code, deck))
        except sd.SimulationError:
            if "operating point could not be simulated" not in (folder / f"{name}.log").read_text(errors="replace"):
                raise
    if not fallback:
        raise sd.SimulationError(f"no operating point at code {code} from the settled state without the transient fallback")
    print(f"{name}: no Newton operating point at code {code}, the transient fallback is taken", file=sys.stderr)
    deck = f"""
{analysis}
.control
set num_threads=1
{control}
.endc
"""
    return sd.run(folder, name, filter_deck(header, netlist, vdd, code, deck))


def response(header, netlist, folder, vdd, code, name="response", per_decade=400, settled=None, fallback=True):
    """Differential gain in AC at a fixed code, and the log of its run."""
    analysis = f"""
vsp srcp icm dc 0 ac 0.5
vsn srcn icm dc 0 ac -0.5
.ac dec {per_decade} 50k 20meg
"""
    control = f"""set wr_singlescale
run
wrdata {name}.txt vdb(outp, outn)"""
    text = solved(header, netlist, folder, vdd, code, name, analysis, control, settled, fallback)
    data = measure.read_table(folder / f"{name}.txt", 2)
    return data[:, 0], data[:, 1], text


def distortion(header, netlist, folder, vdd, code, settled=None):
    analysis = """
vsp srcp icm sin(0 0.05 1meg)
vsn srcn icm sin(0 -0.05 1meg)
.save v(outp) v(outn)
"""
    control = """set wr_singlescale
tran 2n 10u 0 2n
wrdata tone.txt v(outp)-v(outn)"""
    solved(header, netlist, folder, vdd, code, "tone", analysis, control, settled)
    data = measure.read_table(folder / "tone.txt", 2)
    return measure.harmonic_dbc(data[:, 0], data[:, 1], 1e6, 4)


def bench():
    header, netlist, folder, vdd, corner = sd.environment()
    text, attempts = calibration(header, netlist, folder, vdd)
    code = int(round(sd.value(text, "code")))
    done = sd.value(text, "finished") > 0.5
    yield f"points = {sd.value(text, 'points'):.0f}"
    yield f"attempts = {attempts}"
    yield f"code = {code}"
    yield f"done = {int(done)}"
    yield f"cal_us = {sd.value(text, 'cal') * 1e6:.3f}" if done else "cal_us = nan"
    yield f"idd_ma = {-sd.value(text, 'idd_a') * 1e3:.4f}"
    settled = settle(header, netlist, folder, vdd, code)
    freq, gain, _ = response(header, netlist, folder, vdd, code, settled=settled)
    edge = measure.edge(freq, gain)
    yield f"edge_mhz = {edge / 1e6:.4f}"
    yield f"edge_error_pct = {measure.edge_error_pct(edge):.2f}"
    yield f"atten_5mhz_db = {measure.attenuation(freq, gain, 5e6):.2f}"
    yield f"ripple_db = {measure.ripple(freq, gain, edge):.3f}"
    yield f"gain_db = {measure.gain_at(freq, gain, 100e3):.3f}"
    yield f"hd3_dbc = {distortion(header, netlist, folder, vdd, code, settled):.2f}"


if __name__ == "__main__":
    sd.main(bench)
