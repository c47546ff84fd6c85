# ============================================================================
# noise.py
# Output noise at the code that centres the edge
# ============================================================================
import measure
import spicedeck as sd
import system

TARGET_HZ = 2.55e6


def edge_at(header, netlist, folder, vdd, code):
    freq, gain, _ = system.response(header, netlist, folder, vdd, code)
    return measure.edge(freq, gain)


def search(header, netlist, folder, vdd):
    code, _ = measure.nearest_code(lambda code: edge_at(header, netlist, folder, vdd, code), TARGET_HZ)
    return code


def bench():
    header, netlist, folder, vdd, corner = sd.environment()
    code = search(header, netlist, folder, vdd)
    analysis = """
vsp srcp icm dc 0 ac 1
vsn srcn icm dc 0
.noise v(outp, outn) vsp dec 40 10k 2.55meg
.control
set num_threads=1
run
setplot noise2
print onoise_total
.endc
"""
    text = sd.run(folder, "noise", system.filter_deck(header, netlist, vdd, code, analysis))
    yield f"code = {code}"
    yield f"out_uvrms = {sd.value(text, 'onoise_total') * 1e6:.2f}"


if __name__ == "__main__":
    sd.main(bench)
