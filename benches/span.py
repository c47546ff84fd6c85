# ============================================================================
# span.py
# Tuning span of the ladder, and its largest switches
# ============================================================================
import measure
import spicedeck as sd
import system

CODES = (0, 31)


def response(header, netlist, folder, vdd, code):
    """Ladder edge in AC from an operating point solved without the transient fallback."""
    freq, gain, _ = system.response(header, netlist, folder, vdd, code, name=f"response{code}", per_decade=200, fallback=False)
    return measure.edge(freq, gain)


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
