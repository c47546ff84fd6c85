# ============================================================================
# noise.py
# Output noise at the code that centres the edge
# ============================================================================
import measure
import spicedeck as sd
import system

TARGET_HZ = 2.55e6


def bench():
    header, netlist, folder, vdd, corner = sd.environment()
    settled = {}

    def edge_at(code):
        settled[code] = system.settle(header, netlist, folder, vdd, code)
        freq, gain, _ = system.response(header, netlist, folder, vdd, code, settled=settled[code])
        return measure.edge(freq, gain)

    code, _ = measure.nearest_code(edge_at, TARGET_HZ)
    analysis = """
vsp srcp icm dc 0 ac 1
vsn srcn icm dc 0
.noise v(outp, outn) vsp dec 40 10k 2.55meg
"""
    control = """run
setplot noise2
print onoise_total"""
    text = system.solved(header, netlist, folder, vdd, code, "noise", analysis, control, settled[code])
    yield f"code = {code}"
    yield f"out_uvrms = {sd.value(text, 'onoise_total') * 1e6:.2f}"


if __name__ == "__main__":
    sd.main(bench)
