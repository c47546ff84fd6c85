# ============================================================================
# ladder_ac.py
# Ladder response at the code the master calibrates to
# ============================================================================
import measure
import model
import spicedeck as sd
import system


def bench():
    header, netlist, folder, vdd, corner = sd.environment()
    _, code = model.calibrated_code(header, netlist, folder, vdd)
    settled = system.settle(header, netlist, folder, vdd, code)
    freq, gain, _ = system.response(header, netlist, folder, vdd, code, settled=settled, fallback=False)
    edge = measure.edge(freq, gain)
    figures = {"code": f"{code}", "edge_mhz": f"{edge / 1e6:.4f}", "edge_error_pct": f"{measure.edge_error_pct(edge):.2f}",
               "ripple_db": f"{measure.ripple(freq, gain, edge):.3f}",
               "atten_5mhz_db": f"{measure.attenuation(freq, gain, 5e6):.2f}"}
    for name, value in figures.items():
        yield f"{name} = {value}"
    model.write_record(folder, "ladder_ac", corner, figures)


if __name__ == "__main__":
    sd.main(bench)
