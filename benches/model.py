# ============================================================================
# model.py
# Block runs for the real-number model, then its edge
# ============================================================================
import math
import re
import subprocess
import sys

import numpy as np

import master
import measure
import spicedeck as sd

CODES = range(32)
MASTER_CODES = (0, 14, 31)
MASTER_RUN_US = 2.5
MASTER_IC_MV = 160
MASTER_START_MV = 20
MASTER_PERIODS = 2
ARRAY_HZ = 2.55e6
UNIT_SWEEP_V = 0.3

# ---------------------------------------------------------------- design as intended
# Node capacitance is C_nom (0.72 + 0.02 k), C_nom = prototype value x G / (2 pi 2.55 MHz)
# at G = 50 uS. The parasitic share (units, CMFB, wiring, next stage) is taken off
# each fixed MIM and added back here as the design estimates it.
G_DESIGN = 50e-6
EDGE_HZ = 2.55e6
# elements of the 0.2 dB design from scripts/prototype.py, edge at 1 rad/s
PROTOTYPE = {"C1": 1.0399, "L2": 0.9721, "C2": 0.4045, "C3": 1.8287, "L4": 1.2041, "C4": 0.1441, "C5": 1.2241}
MASTER_CNOM = 3.98e-12
NODES = {
    # name   prototype  kind      parasitic share
    "c1":  ("C1", "shunt",  0.482e-12),
    "l2":  ("L2", "shunt",  0.511e-12),
    "c2":  ("C2", "series", 0.0),
    "c3":  ("C3", "shunt",  0.31e-12),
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
    """The master on the extracted core, started with start_mv across node A."""
    half = start_mv / 2e3
    body = f"""
.include {header}
.include {netlist}
.include {sd.STDCELLS}
{master.supplies(vdd, code)}
vosc osc_en 0 {vdd}
{master.core_line()}
.ic v(ap)={vdd / 2 + half} v(an)={vdd / 2 - half} v(xcore.bp)={vdd / 2} v(xcore.bn)={vdd / 2}
.save v(ap) v(an)
.tran 5n {MASTER_RUN_US}u 0 5n
.control
set num_threads=1
set wr_singlescale
run
wrdata master{code}.txt v(ap)-v(an)
.endc
"""
    text = sd.run(folder, f"master{code}", body)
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


def code_steps(vdd, sources):
    """One AC point a code, the code lines altered in between."""
    steps = []
    for code in CODES:
        steps += [f"alter vb{bit} dc={vdd * ((code >> bit) & 1)}" for bit in range(5)]
        steps.append(f"ac lin 1 {ARRAY_HZ} {ARRAY_HZ}")
        steps += [f"let y = -i({source})\nprint real(y) imag(y)" for source in sources]
    return "\n".join(steps)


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
{code_steps(vdd, sources)}
.endc
"""
    text = sd.run(folder, "arrays_master" if oscillator else "arrays", body)
    admittances = re.findall(r"(?m)^real\(y\) = (\S+)\s+imag\(y\) = (\S+)\s*$", text)
    if len(admittances) != 32 * len(sources):
        raise sd.SimulationError(f"the array run printed {len(admittances)} admittances, wanted {32 * len(sources)}")
    table = np.array(admittances, float).reshape(32, len(sources), 2)
    omega = 2 * math.pi * ARRAY_HZ
    result = {}
    for index, name in enumerate(sizes):
        caps = table[:, index, 1] / omega
        # one side of a series array couples the p nodes, half of it differentially
        series = name != "master" and NODES[name][1] == "series"
        result[name] = list(caps / 2 if series else caps)
    for index, name in enumerate(leads):
        result[f"lead_{name}"] = 2 / table[0, len(sizes) + index, 0]
    return result


def bench():
    header, netlist, folder, vdd, corner = sd.environment()
    parameters = master_parameters(header, netlist, folder, vdd, folder / "master.txt")
    for code in MASTER_CODES:
        yield f"master_mhz_{code} = {parameters[f'master_freq_hz_{code}'] / 1e6:.4f}"
        yield f"master_mv_{code} = {parameters[f'master_amp_v_{code}'] * 1e3:.2f}"
    yield f"master_start_us = {parameters['master_start_s'] * 1e6:.3f}"


if __name__ == "__main__":
    sd.main(bench)
