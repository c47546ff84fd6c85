# ============================================================================
# model.py
# Block runs for the real-number model, then its edge
# ============================================================================
import cmath
import math
import re
import subprocess
import sys

import numpy as np

import master
import measure
import spicedeck as sd
import system

CODES = range(32)
MASTER_CODES = (0, 14, 31)
MASTER_RUN_US = 2.5
MASTER_STEPS_NS = (5, 4, 6)
MASTER_IC_MV = 160
MASTER_START_MV = 20
MASTER_PERIODS = 2
ARRAY_HZ = 2.55e6
UNIT_SWEEP_V = 0.6

# ---------------------------------------------------------------- design as intended
# Node capacitance is C_nom (0.72 + 0.02 k), C_nom = prototype value x G / (2 pi 2.55 MHz)
# at G = 50 uS. The parasitic share (units, CMFB, wiring, next stage) is taken off
# each fixed MIM and added back here as the design estimates it.
G_DESIGN = 50e-6
EDGE_HZ = 2.55e6
PROTOTYPE_RIPPLE_DB = 0.1
# elements of the 0.1 dB design from scripts/prototype.py, edge at 1 rad/s
PROTOTYPE = {"C1": 0.8781, "L2": 0.9864, "C2": 0.4095, "C3": 1.6865, "L4": 1.2484, "C4": 0.1427, "C5": 1.0346}
MASTER_CNOM = 3.98e-12
NODES = {
    # name   prototype  kind      parasitic share
    "c1":  ("C1", "shunt",  0.482e-12),
    "l2":  ("L2", "shunt",  0.511e-12),
    "c2":  ("C2", "series", 0.0),
    "c3":  ("C3", "shunt",  0.335e-12),
    "l4":  ("L4", "shunt",  0.12e-12),
    "c4":  ("C4", "series", 0.0),
    "c5":  ("C5", "shunt",  0.42e-12),
}
# phase-lead rppd in series with C_L2 and C_L4, each side
LEADS = {"l2": "w=6.3u l=0.8u", "l4": "w=6.3u l=0.5u"}

# Array instances. A change of the cells' ports is an edit of these lines alone.
SHUNT = "x{name} {p} {n} {bits} 0 cap_array cu={cu} cf={cf} cg={cg}"
SERIES = "x{name} {p} {n} {bits} 0 cap_series cu={cu} cf={cf}"
UNITS = "x{name} {p} {n} {bits} 0 cap_units wu=10.25u cu={cu}"


def nominal():
    """Differential node capacitance at code 14 of every ladder array, from the prototype."""
    scale = G_DESIGN / (2 * math.pi * EDGE_HZ)
    return {name: PROTOTYPE[element] * scale for name, (element, _, _) in NODES.items()}


# ---------------------------------------------------------------- parameter file
def write_parameters(path, parameters):
    lines = []
    for name, number in parameters.items():
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name) or not math.isfinite(number):
            raise sd.SimulationError(f"parameter {name} = {number} cannot be written")
        lines.append(f"{name} {number:.9e}")
    path.write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Lines 'name value' in SI units; anything else fails."""
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != 2 or not re.fullmatch(r"[a-z][a-z0-9_]*", words[0]):
                raise ValueError
            parameters[words[0]] = float(words[1])
        except ValueError:
            raise measure.MeasureError(f"{path}:{number}: garbled line '{line}'") from None
        if not math.isfinite(parameters[words[0]]):
            raise measure.MeasureError(f"{path}:{number}: {words[0]} is not a number")
    return parameters


# ---------------------------------------------------------------- master
def last_periods(time, value, periods):
    """Frequency over the last whole periods of a run, and the peak amplitude in them."""
    crossings = measure.rising_crossings(time, value)
    if crossings.size < periods + 1:
        raise measure.MeasureError(f"only {crossings.size} rising crossings, wanted {periods + 1}")
    start, stop = crossings[-periods - 1], crossings[-1]
    inside = (time >= start) & (time <= stop)
    return periods / (stop - start), float(np.max(np.abs(value[inside])))


def master_run(header, netlist, folder, vdd, code, start_mv):
    """The master on the extracted core, started with start_mv across node A.

    ngspice can stop with 'timestep too small' on a node far from the master, as it
    did on the bias input at ff_cold. The run is then repeated with another step limit.
    """
    half = start_mv / 2e3
    for attempt, step_ns in enumerate(MASTER_STEPS_NS, 1):
        body = f"""
.include {header}
.include {netlist}
{master.supplies(vdd, code)}
vosc osc_en 0 {vdd}
{master.core_line()}
.ic v(ap)={vdd / 2 + half} v(an)={vdd / 2 - half} v(xcore.bp)={vdd / 2} v(xcore.bn)={vdd / 2}
.save v(ap) v(an)
.tran {step_ns}n {MASTER_RUN_US}u 0 {step_ns}n
.control
set num_threads=1
set wr_singlescale
run
wrdata master{code}.txt v(ap)-v(an)
.endc
"""
        try:
            text = sd.run(folder, f"master{code}", body)
            break
        except sd.SimulationError as error:
            if "Timestep too small" not in str(error) or attempt == len(MASTER_STEPS_NS):
                raise
            print(f"master{code}: timestep too small with a {step_ns} ns step limit, run again", file=sys.stderr)
    if "Transient op" in text:
        raise sd.SimulationError(f"the operating point of master{code} needed the transient fallback")
    return measure.read_table(folder / f"master{code}.txt", 2)


def master_parameters(header, netlist, folder, vdd, path=None):
    """Master frequency and amplitude at codes 0, 14 and 31, its start and its array per code.

    Codes 0 and 31 start near their final amplitude and run a few periods. Code 14
    starts from 20 mV, which also gives the start-up time to 90 percent of the amplitude.
    """
    parameters = {}
    for code in MASTER_CODES:
        start_mv = MASTER_START_MV if code == 14 else MASTER_IC_MV
        data = master_run(header, netlist, folder, vdd, code, start_mv)
        freq, amplitude = last_periods(data[:, 0], data[:, 1], MASTER_PERIODS)
        parameters[f"master_freq_hz_{code}"] = freq
        parameters[f"master_amp_v_{code}"] = amplitude
        if code == 14:
            parameters["master_start_s"] = measure.settle_time(data[:, 0], data[:, 1], 0.0, final_periods=2)[0]
    caps = arrays(header, netlist, folder, vdd, oscillator=True)
    parameters.update({f"master_cap_f_{code}": caps["master"][code] for code in CODES})
    if path is not None:
        write_parameters(path, parameters)
    return parameters


# ---------------------------------------------------------------- AC points
def ac_points(analyses):
    """Control lines that run one AC point per entry and keep the admittances in two vectors.

    Each entry is (alter lines, sources), and every source's admittance is kept. They are
    printed once at the end, so the simulator's notes cannot break into them.
    """
    count = sum(len(sources) for _, sources in analyses)
    lines = [f"let yre = vector({count})", f"let yim = vector({count})"]
    index = 0
    for alters, sources in analyses:
        lines += alters + [f"ac lin 1 {ARRAY_HZ} {ARRAY_HZ}"]
        for source in sources:
            lines += [f"let yre[{index}] = real(-i({source}))", f"let yim[{index}] = imag(-i({source}))"]
            index += 1
    return "\n".join(lines + ["print yre yim"])


def ac_table(text, count):
    rows = re.findall(r"(?m)^\s*(\d+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$", text)
    if [int(row[0]) for row in rows] != list(range(count)):
        raise sd.SimulationError(f"the run printed {len(rows)} admittances, wanted {count}")
    return np.array([complex(float(row[1]), float(row[2])) for row in rows])


def code_alters(vdd, code):
    return [f"alter vb{bit} dc={vdd * ((code >> bit) & 1)}" for bit in range(5)]


# ---------------------------------------------------------------- arrays
def array_lines(name, nominal_f):
    p, n, lines = f"{name}p", f"{name}n", "b4 b3 b2 b1 b0"
    if name == "master":
        line = UNITS.format(name=name, p=p, n=n, bits=lines, cu=0.02 * nominal_f)
    else:
        _, kind, parasitic = NODES[name]
        if kind == "shunt":
            line = SHUNT.format(name=name, p=p, n=n, bits=lines, cu=0.02 * nominal_f,
                                cf=0.60 * nominal_f - parasitic, cg=0.24 * nominal_f)
        else:
            line = SERIES.format(name=name, p=p, n=n, bits=lines, cu=0.02 * nominal_f,
                                 cf=0.72 * nominal_f - parasitic)
    return f"{line}\nv{p} {p} 0 dc {{vcm}} ac 0.5\nv{n} {n} 0 dc {{vcm}} ac -0.5"


def arrays(header, netlist, folder, vdd, oscillator=False):
    """Differential capacitance per code of every array at 2.55 MHz, and the lead resistors."""
    cells = (sd.ROOT / "cells" / "core.spice").read_text()
    sizes = {"master": MASTER_CNOM} if oscillator else nominal()
    leads = {} if oscillator else LEADS
    sources = [f"v{name}p" for name in sizes] + [f"vr{name}" for name in leads]
    body = f"""
.include {header}
.include {netlist}
{master.subckt(cells, "cap_units") if oscillator else ""}
.param vcm={vdd / 2}
{chr(10).join(f"vb{bit} b{bit} 0 0" for bit in range(5))}
{chr(10).join(array_lines(name, size) for name, size in sizes.items())}
{chr(10).join(f"xr{name} r{name} 0 0 rppd {geometry} b=0{chr(10)}vr{name} r{name} 0 dc 0 ac 1" for name, geometry in leads.items())}
.control
set num_threads=1
{ac_points([(code_alters(vdd, code), sources) for code in CODES])}
.endc
"""
    text = sd.run(folder, "arrays_master" if oscillator else "arrays", body)
    table = ac_table(text, 32 * len(sources)).reshape(32, len(sources))
    omega = 2 * math.pi * ARRAY_HZ
    result = {}
    for index, name in enumerate(sizes):
        # one side of a series array couples the p nodes, half of it differentially
        share = 0.5 if name != "master" and NODES[name][1] == "series" else 1.0
        result[name] = list(share * table[:, index].imag / omega)
        result[f"loss_{name}"] = list(share * table[:, index].real)
    for index, name in enumerate(leads):
        result[f"lead_{name}"] = 2 / table[0, len(sizes) + index].real
    return result


# ---------------------------------------------------------------- core nodes
CORE_PORTS = ("v1", "x2", "v3")
# section units: input port, output port, and the sign of their current into it
SECTION_UNITS = {"g12": ("v1", "x2", 1), "g32": ("v3", "x2", -1), "g21": ("x2", "v1", -1), "g23": ("x2", "v3", 1)}


def core_deck(header, netlist, vdd, code, holding, analysis):
    return f"""
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
vss vss 0 0
iref ibias vss 10u
rref ibias vss 10meg
ven en 0 {vdd}
vosc osc_en 0 0
xbias ibias en osc_en vbn vbn_m vcn vcp vcm vdd vss bias
{chr(10).join(f"vb{bit} b{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(5))}
{holding}
xcm3 v3p v3n vcm vcmfb3 vbn vdd vss cmfb
{master.core_line()}
.control
set num_threads=1
{analysis}
.endc
"""


def core_nodes(header, netlist, folder, vdd, code):
    """Admittances between the core's V1, X2 and V3 ports at one code, each port driven alone, the others held.

    Entry [a][b] is the current into port b for a volt on port a. Each port is held or
    driven differentially only, so its common mode stays with its own CMFB amplifier.
    The diagonal holds the drawn arrays with their extracted wiring, the core's units and
    its CMFB amplifiers. The other entries are the section's units as drawn, wiring
    couplings included.

    Newton alone does not find that operating point at every corner, so it starts from
    the one found with each side held at vcm, through a buffer so that the bias divider
    is not loaded.
    """
    forced = ("evcm vcm_held 0 vcm 0 1\n"
              + "\n".join(f"v{port}{side} {port}{side} vcm_held 0" for port in CORE_PORTS for side in "pn"))
    text = sd.run(folder, "core_held", core_deck(header, netlist, vdd, code, forced, "op\nwrnodev core_held.ic"))
    if "Transient op" in text:
        raise sd.SimulationError("the operating point of core_held needed the transient fallback")
    levels = re.findall(r"(?m)^\.ic\s+(v\([^)]*\))\s*=\s*(\S+)", (folder / "core_held.ic").read_text())
    if len(levels) < 100:
        raise sd.SimulationError(f"the held core's operating point holds only {len(levels)} nodes")
    analyses = []
    for port in CORE_PORTS:
        drives = [f"alter v{other} ac={1 if other == port else 0}" for other in CORE_PORTS]
        analyses.append((drives, [f"v{other}" for other in CORE_PORTS]))
    holding = "\n".join([f"v{port} {port}p {port}n dc 0 ac 0" for port in CORE_PORTS]
                         + [f".nodeset {node}={level}" for node, level in levels])
    text = sd.run(folder, "core_nodes", core_deck(header, netlist, vdd, code, holding, ac_points(analyses)))
    if "Transient op" in text:
        raise sd.SimulationError("the operating point of core_nodes needed the transient fallback")
    table = ac_table(text, len(CORE_PORTS) ** 2).reshape(len(CORE_PORTS), len(CORE_PORTS))
    return {port: dict(zip(CORE_PORTS, row)) for port, row in zip(CORE_PORTS, table)}


# ---------------------------------------------------------------- unit
def unit_run(header, netlist, folder, vdd):
    """G and excess phase with the output shorted, output admittance with the input at vcm, transfer curve.

    Each unit drives a CMFB amplifier of its own, as on every ladder node, and carries the
    drawn unit's inner wiring as the undrawn units of the ladder do.
    """
    body = f"""
.include {header}
.include {netlist}
{sd.project_cells("ladder")}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vosc osc 0 0
iib ibias 0 10u
rib ibias 0 10meg
xb ibias en osc vbn vbn_m vcn vcp vcm vdd 0 bias
* transconductance, 2 kohm source, output shorted differentially
vid id 0 dc 0 ac 1
eip sp vcm id 0 0.5
ein sn vcm id 0 -0.5
rsp sp inp 1k
rsn sn inn 1k
xg inp inn outp outn fb vbn vcn vcp vdd 0 gm
xcm outp outn vcm fb vbn vdd 0 cmfb
vsh outp outn 0
* output admittance, input at vcm, output driven differentially
rip vcm iop 1k
rin vcm ion 1k
xgo iop ion oop oon fbo vbn vcn vcp vdd 0 gm
xcmo oop oon vcm fbo vbn vdd 0 cmfb
xw xg.s1 xg.s2 xg.d1 xg.d2 xg.g1 xg.g2 xg.a1 xg.a2 xg.b1 xg.b2 xg.tail 0 unit_wiring
xwo xgo.s1 xgo.s2 xgo.d1 xgo.d2 xgo.g1 xgo.g2 xgo.a1 xgo.a2 xgo.b1 xgo.b2 xgo.tail 0 unit_wiring
vdrive oop oon dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
dc vid -{UNIT_SWEEP_V} {UNIT_SWEEP_V} {UNIT_SWEEP_V / 80}
wrdata unit_curve.txt i(vsh)
ac lin 1 {EDGE_HZ} {EDGE_HZ}
let y21 = i(vsh) / (v(inp) - v(inn))
let y22 = -i(vdrive)
let y11 = (v(sp) - v(inp)) / 1k / (v(inp) - v(inn))
print real(y21) imag(y21) real(y22) imag(y22) real(y11) imag(y11)
.endc
"""
    text = sd.run(folder, "unit", body)
    curve = measure.read_table(folder / "unit_curve.txt", 2)
    y21 = complex(sd.value(text, "real(y21)"), sd.value(text, "imag(y21)"))
    y22 = complex(sd.value(text, "real(y22)"), sd.value(text, "imag(y22)"))
    parameters = unit_parameters(curve[:, 0], curve[:, 1], y21, y22.real, y22.imag / (2 * math.pi * EDGE_HZ))
    parameters["unit_cin_f"] = sd.value(text, "imag(y11)") / (2 * math.pi * EDGE_HZ)
    parameters["unit_gin_s"] = sd.value(text, "real(y11)")
    return parameters


def unit_parameters(volts, amps, y21_edge, g_out, c_out):
    """Model parameters of a unit from its DC sweep and its admittances at the edge.

    The transfer curve is made odd, as the differential circuit is, and scaled to the
    transconductance at the edge. The phase lag there becomes a delay.
    """
    volts, amps = np.asarray(volts, float), np.asarray(amps, float)
    if volts.size < 5 or volts.size % 2 == 0 or not np.allclose(volts, -volts[::-1], atol=1e-9):
        raise measure.MeasureError("the transfer curve needs an odd number of points symmetric about zero")
    odd = (amps - amps[::-1]) / 2
    middle = volts.size // 2
    slope = (odd[middle + 1] - odd[middle - 1]) / (volts[middle + 1] - volts[middle - 1])
    size = abs(y21_edge)
    if not (slope > 0 and size > 0):
        raise measure.MeasureError("the unit's transconductance is not positive")
    lag = -math.atan2(y21_edge.imag, y21_edge.real)
    if not -math.pi / 4 < lag < math.pi / 4:
        raise measure.MeasureError(f"the unit's phase at the edge, {-math.degrees(lag):.1f} deg, is not a small lag or lead")
    parameters = {"unit_g_s": size, "unit_delay_s": lag / (2 * math.pi * EDGE_HZ), "unit_go_s": g_out,
                  "unit_cout_f": c_out, "unit_curve_points": float(volts.size),
                  "unit_curve_step_v": float(volts[1] - volts[0]), "unit_curve_slope_s": slope}
    parameters.update({f"unit_curve_a_{index}": current * size / slope for index, current in enumerate(odd)})
    return parameters


# ---------------------------------------------------------------- model runs
SOURCES = ["model_params.sv", "unit_model.sv", "cap_array_model.sv", "ladder_model.sv", "master_model.sv"]
SOURCE_OHM = 2e3
V1_WIRING_F = 7.5e-15
STEP_NS = 2
PULSE_NS = 10
PULSE_V = 1e-3
PULSE_STOP_NS = 12000
TONE_HZ = 1e6
TONE_V = 0.1
TONE_STOP_NS = 10000
SWEEP = np.logspace(math.log10(50e3), math.log10(20e6), 1041)


def ladder_parameters(header, netlist, folder, vdd):
    """Parameters of the ladder model: units, arrays with their parasitic shares, leads and source."""
    parameters = unit_run(header, netlist, folder, vdd)
    tables = arrays(header, netlist, folder, vdd)
    for name in NODES:
        parameters.update({f"cap_{name}_f_{code}": tables[name][code] for code in CODES})
        parameters.update({f"loss_{name}_s_{code}": tables[f"loss_{name}"][code] for code in CODES})
        parameters[f"share_{name}_f"] = NODES[name][2]
    parameters["lead_l2_ohm"] = tables["lead_l2"]
    parameters["lead_l4_ohm"] = tables["lead_l4"]
    parameters["source_ohm"] = SOURCE_OHM
    return parameters


def compile_model(folder, top):
    """The model and one of its benches, built with Icarus."""
    program = folder / f"{top}.vvp"
    files = [str(sd.ROOT / "model" / name) for name in SOURCES + [f"{top}.sv"]] + [str(sd.ROOT / "rtl" / "tune_fsm.sv")]
    built = subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", top] + files, capture_output=True, text=True)
    if built.returncode != 0:
        raise sd.SimulationError(f"iverilog failed on {top}: {built.stderr.strip()}")
    return program


def run_model(program, folder, parameters, name, **plusargs):
    """One run of a compiled model bench; its samples as time, input and output columns."""
    out = folder / f"{name}.txt"
    arguments = [f"+model_params={parameters}", f"+out={out}"] + [f"+{key}={value}" for key, value in plusargs.items()]
    done = subprocess.run(["vvp", "-n", str(program)] + arguments, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise sd.SimulationError(f"the model run {name} failed, see {folder / name}.log")
    data = measure.read_table(out, 3)
    data[:, 0] *= 1e-9
    return data


def pulse_response(time, drive, output, freq):
    """Gain in dB of a system from a pulse at its input and the output it gave, by a direct DFT.

    Both records must have decayed by their end, so the DFT is the whole transform.
    """
    time, drive, output = (np.asarray(column, float) for column in (time, drive, output))
    if time.ndim != 1 or time.size < 16 or drive.shape != time.shape or output.shape != time.shape:
        raise measure.MeasureError("need equal columns of time, drive and output")
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(output))):
        raise measure.MeasureError("the record holds a value that is not a number")
    steps = np.diff(time)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise measure.MeasureError("the record is not uniformly sampled")
    tail = time.size // 20
    for name, column in (("drive", drive), ("output", output)):
        peak = np.max(np.abs(column))
        if peak == 0 or np.max(np.abs(column[-tail:])) > 1e-4 * peak:
            raise measure.MeasureError(f"the {name} has not decayed by the end of the record")
    freq = np.asarray(freq, float)
    kernel = np.exp(-2j * np.pi * np.outer(freq, time))
    return 20 * np.log10(np.abs(kernel @ output) / np.abs(kernel @ drive))


def model_response(program, folder, parameters, code, name="pulse", step_ns=STEP_NS):
    data = run_model(program, folder, parameters, name, code=code, stop_ns=PULSE_STOP_NS,
                     pulse_v=PULSE_V, pulse_ns=PULSE_NS, step_ns=step_ns)
    return SWEEP, pulse_response(data[:, 0], data[:, 1], data[:, 2], SWEEP)


def model_hd3(program, folder, parameters, code):
    """Third harmonic of the 1 MHz, 100 mV peak differential tone, as the system bench takes it."""
    data = run_model(program, folder, parameters, "tone", code=code, stop_ns=TONE_STOP_NS,
                     tone_v_1=TONE_V, tone_hz_1=TONE_HZ, step_ns=STEP_NS)
    return measure.harmonic_dbc(data[:, 0], data[:, 2], TONE_HZ, 4)


def tone_level(time, value, freq_hz, window_s):
    """Peak amplitude of one tone over the last window of a run, which must hold whole periods of it."""
    periods = freq_hz * window_s
    if freq_hz <= 0 or abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise measure.MeasureError(f"a window of {window_s:g} s holds no whole number of periods of {freq_hz:g} Hz")
    time, value = np.asarray(time, float), np.asarray(value, float)
    points = max(64, int(round(window_s * 4 * 20e6)))
    samples = measure.uniform(time, value, time[-1] - window_s, time[-1], points)
    phase = 2 * np.pi * freq_hz * window_s * np.arange(points) / points
    return float(2 * abs(np.dot(samples, np.exp(-1j * phase))) / points)


def master_frequency(parameters, code):
    """Master frequency at a code, as master_model.sv interpolates its period between codes 0, 14 and 31."""
    low, high = (0, 14) if code <= 14 else (14, 31)
    cap = [parameters[f"master_cap_f_{k}"] for k in (low, code, high)]
    periods = [1 / parameters[f"master_freq_hz_{k}"] for k in (low, high)]
    return 1 / (periods[0] + (periods[1] - periods[0]) * (cap[1] - cap[0]) / (cap[2] - cap[0]))


def reference_search(frequency, target, phase):
    """Code that the tuning logic picks, from the master frequency per code.

    Each trial counts the 16 MHz cycles between the clock that sees the first counted
    master edge and the one that sees the 16th after it, and keeps its bit while the count
    is below the target. phase (0 to 1) is where the first counted edge falls within a
    clock cycle.
    """
    code = 0
    for bit in (16, 8, 4, 2, 1):
        count = math.floor(16 * 16e6 / frequency(code | bit) + phase)
        if count < target:
            code |= bit
    return code


def target_count(text=None):
    """TARGET of the tuning logic, as its source sets it."""
    text = (sd.ROOT / "rtl" / "tune_fsm.sv").read_text() if text is None else text
    found = re.search(r"parameter\s+int\s+TARGET\s*=\s*(\d+)", text)
    if not found:
        raise measure.MeasureError("the tuning logic sets no TARGET")
    return int(found[1])


def search(folder, parameters):
    """The code that the tuning logic finds on the master model, and whether it finished."""
    program = compile_model(folder, "search_bench")
    done = subprocess.run(["vvp", "-n", str(program), f"+model_params={parameters}"], capture_output=True, text=True)
    (folder / "search.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise sd.SimulationError(f"the search on the master model failed, see {folder / 'search.log'}")
    return int(sd.value(done.stdout, "code")), int(sd.value(done.stdout, "done")), sd.value(done.stdout, "cal_us")


def calibrated_code(header, netlist, folder, vdd):
    """The master's block runs and the code that the tuning logic finds on them."""
    path = folder / "master_params.txt"
    parameters = master_parameters(header, netlist, folder, vdd, path)
    code, done, _ = search(folder, path)
    if not done:
        raise sd.SimulationError("the search on the master model did not finish")
    return parameters, code


def write_record(folder, name, corner, figures):
    """One row of figures for the records, with its header line."""
    (folder / f"{name}.csv").write_text("corner," + ",".join(figures) + "\n" + f"{corner}," + ",".join(figures.values()) + "\n")


def model_parameters(header, netlist, folder, vdd):
    """Every block run of the model at this corner, written to one parameter file."""
    parameters = master_parameters(header, netlist, folder, vdd)
    parameters.update(ladder_parameters(header, netlist, folder, vdd))
    path = folder / "model_params.txt"
    write_parameters(path, parameters)
    return parameters, path


def drawn_nodes(parameters, core, code):
    """C1, C_L2 and the section's units as the drawn core holds them at the code.

    The core's V1 port holds the array, the core's units and CMFB amplifier and the extracted
    wiring. Outside the core V1 carries the input unit's output, both sides of its
    termination and the ladder's wiring estimate. X2 lies wholly inside the core. Away
    from the code the arrays follow the schematic arrays' steps. Each section unit's phase
    at the edge, wiring couplings included, becomes its delay.
    """
    omega = 2 * math.pi * ARRAY_HZ
    outside = {"c1": 2 * parameters["unit_cout_f"] + parameters["unit_cin_f"] + V1_WIRING_F, "l2": 0.0}
    drawn = dict(parameters)
    for name, port in (("c1", "v1"), ("l2", "x2")):
        offset = core[port][port].imag / omega - parameters[f"cap_{name}_f_{code}"]
        drawn.update({f"cap_{name}_f_{k}": parameters[f"cap_{name}_f_{k}"] + offset for k in CODES})
        drawn[f"share_{name}_f"] = outside[name]

    # V1 inside the core holds one unit output and one unit input besides the array
    units = parameters["unit_go_s"] + parameters["unit_gin_s"]
    offset = core["v1"]["v1"].real - units - parameters[f"loss_c1_s_{code}"]
    drawn.update({f"loss_c1_s_{k}": max(0.0, parameters[f"loss_c1_s_{k}"] + offset) for k in CODES})

    # X2 holds two outputs and two inputs, and the rest of its conductance is the lead
    cap = drawn[f"cap_l2_f_{code}"]
    rest = core["x2"]["x2"].real - 2 * units - parameters[f"loss_l2_s_{code}"]
    if rest <= 0:
        raise measure.MeasureError("the drawn X2 node shows no phase lead")
    drawn["lead_l2_ohm"] = rest / (omega * cap) ** 2

    # a unit pushing into a held port shows as minus its transadmittance there
    for unit, (source, port, sign) in SECTION_UNITS.items():
        drawn[f"delay_{unit}_s"] = -cmath.phase(-sign * core[source][port]) / omega
        drawn[f"gain_{unit}"] = abs(core[source][port]) / parameters["unit_g_s"]
    return drawn


def bench():
    header, netlist, folder, vdd, corner = sd.environment()
    parameters, path = model_parameters(header, netlist, folder, vdd)
    for code in MASTER_CODES:
        yield f"master_mhz_{code} = {parameters[f'master_freq_hz_{code}'] / 1e6:.4f}"
        yield f"master_mv_{code} = {parameters[f'master_amp_v_{code}'] * 1e3:.2f}"
    yield f"master_start_us = {parameters['master_start_s'] * 1e6:.3f}"
    yield f"unit_g_us = {parameters['unit_g_s'] * 1e6:.3f}"
    yield f"unit_gain_db = {20 * math.log10(parameters['unit_g_s'] / parameters['unit_go_s']):.2f}"
    yield f"unit_phase_deg = {-360 * EDGE_HZ * parameters['unit_delay_s']:.3f}"

    code, done, cal_us = search(folder, path)
    yield f"code = {code}"
    yield f"done = {done}"
    yield f"cal_us = {cal_us:.2f}"

    parameters = drawn_nodes(parameters, core_nodes(header, netlist, folder, vdd, code), code)
    path = folder / "model_params_drawn.txt"
    write_parameters(path, parameters)
    yield f"drawn_c1_pf = {(parameters[f'cap_c1_f_{code}'] + parameters['share_c1_f']) * 1e12:.4f}"
    for unit in SECTION_UNITS:
        yield f"phase_{unit}_deg = {-360 * EDGE_HZ * parameters[f'delay_{unit}_s']:.3f}"
        yield f"gain_{unit} = {parameters[f'gain_{unit}']:.4f}"
    yield f"lead_l2_ohm = {parameters['lead_l2_ohm']:.1f}"

    freq, gain, _ = system.response(header, netlist, folder, vdd, code)
    edge = measure.edge(freq, gain)
    yield f"transistor_edge_mhz = {edge / 1e6:.4f}"
    yield f"transistor_ripple_db = {measure.ripple(freq, gain, edge):.3f}"

    program = compile_model(folder, "ladder_bench")
    model_freq, model_gain = model_response(program, folder, path, code)
    model_edge = measure.edge(model_freq, model_gain)
    yield f"model_edge_mhz = {model_edge / 1e6:.4f}"
    yield f"model_ripple_db = {measure.ripple(model_freq, model_gain, model_edge):.3f}"
    yield f"edge_error_pct = {100 * (model_edge / edge - 1):.2f}"
    yield f"hd3_dbc = {model_hd3(program, folder, path, code):.2f}"


if __name__ == "__main__":
    sd.main(bench)
