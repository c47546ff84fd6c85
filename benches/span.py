# ============================================================================
# span.py
# Tuning span of the ladder, and its largest switches
# ============================================================================
import re

import measure
import spicedeck as sd
import system

CODES = (0, 31)
SETTLE_US = 20
# inner nodes of the master's units and CMFBs, drawn or schematic
IDLE_MASTER = re.compile(r"xcore[._](xg[abd]|xcm[ab])[._]")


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
    sd.run(folder, f"settle{code}", system.filter_deck(header, netlist, vdd, code, analysis, enable))
    text = (folder / "settled.ic").read_text()
    nodesets = re.findall(r"(?m)^\.ic\s+(v\([^)]*\))\s*=\s*(\S+)", text)
    if len(nodesets) < 100:
        raise sd.SimulationError(f"the settled state of code {code} holds only {len(nodesets)} nodes")
    (folder / "settled.ic").unlink()
    return nodesets


def response(header, netlist, folder, vdd, code):
    """Ladder edge in AC, the operating point solved from the settled state without the transient fallback."""
    settled = settle(header, netlist, folder, vdd, code)
    name = f"response{code}"
    # Try Newton alone first, so that a miss costs seconds.
    # Then free the idle master's inner nodes and allow gmin and source stepping, because
    # only leakage holds those nodes and at ss_cold 20 us leaves them up to 0.1 V off.
    free = [(node, level) for node, level in settled if not IDLE_MASTER.search(node)]
    for nodesets, stepping in ((settled, "0 0"), (free, "1 1")):
        analysis = "\n".join(f".nodeset {node}={level}" for node, level in nodesets) + f"""
vsp srcp icm dc 0 ac 0.5
vsn srcn icm dc 0 ac -0.5
.ac dec 200 50k 20meg
.control
set num_threads=1
set wr_singlescale
* Newton, gmin and source stepping as told, no transient operating point
optran 1 {stepping} 0 1u 0
run
wrdata {name}.txt vdb(outp, outn)
.endc
"""
        try:
            sd.run(folder, name, system.filter_deck(header, netlist, vdd, code, analysis))
        except sd.SimulationError:
            if "operating point could not be simulated" not in (folder / f"{name}.log").read_text(errors="replace"):
                raise
            continue
        data = measure.read_table(folder / f"{name}.txt", 2)
        return measure.edge(data[:, 0], data[:, 1])
    raise sd.SimulationError(f"no operating point at code {code} from the settled state without the transient fallback")


def switches(header, netlist, folder, vdd):
    """On-resistance of the C3 bit 4 shunt switch and the C2 bit 4 series switch, as sized in the arrays."""
    shunt = 13e-6 * 32 * 0.02 * 6.05
    series = 70e-6 * 32 * 0.02 * 1.28
    body = f"""
.include {header}
vdd vdd 0 {vdd}
vrsd rsd 0 1m
xrs rsd vdd 0 0 sg13_lv_nmos w={shunt} l=0.13u ng=8 ad={shunt * 0.19e-6} as={shunt * 0.23e-6} pd={shunt + 3.04e-6} ps={1.25 * shunt + 3.4e-6}
vrcm rcm 0 0.6
vrsr rsr rcm 1m
xrr rsr vdd rcm 0 sg13_lv_nmos w={series} l=0.5u ng=8 ad={series * 0.19e-6} as={series * 0.23e-6} pd={series + 3.04e-6} ps={1.25 * series + 3.4e-6}
.control
set num_threads=1
op
let ron_shunt = 1m / abs(i(vrsd))
let ron_series = 1m / abs(i(vrsr))
echo ron_shunt = $&ron_shunt
echo ron_series = $&ron_series
.endc
"""
    text = sd.run(folder, "switches", body)
    return sd.value(text, "ron_shunt"), sd.value(text, "ron_series")


def bench():
    header, netlist, folder, vdd, corner = sd.environment()
    shunt, series = switches(header, netlist, folder, vdd)
    yield f"ron_shunt_ohm = {shunt:.2f}"
    yield f"ron_series_ohm = {series:.2f}"
    edges = {code: response(header, netlist, folder, vdd, code) for code in CODES}
    yield f"edge0_mhz = {edges[0] / 1e6:.4f}"
    yield f"edge31_mhz = {edges[31] / 1e6:.4f}"
    yield f"ratio = {edges[0] / edges[31]:.4f}"


if __name__ == "__main__":
    sd.main(bench)
