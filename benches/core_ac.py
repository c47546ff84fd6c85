# ============================================================================
# core_ac.py
# Master and section of the core, one netlist
# ============================================================================
import cmath
import math

import model
import spicedeck as sd


def bench():
    header, netlist, folder, vdd, corner = sd.environment()
    path = folder / "master_params.txt"
    parameters = model.master_parameters(header, netlist, folder, vdd, path)
    code, done, _ = model.search(folder, path)
    if not done:
        raise sd.SimulationError("the search on the master model did not finish")
    omega = 2 * math.pi * model.ARRAY_HZ
    core = model.core_nodes(header, netlist, folder, vdd, code)
    figures = {
        "code": f"{code}",
        "master14_mhz": f"{parameters['master_freq_hz_14'] / 1e6:.4f}",
        "master14_mv": f"{parameters['master_amp_v_14'] * 1e3:.1f}",
        "c1_pf": f"{core['v1']['v1'].imag / omega * 1e12:.4f}",
        "v1_loss_us": f"{core['v1']['v1'].real * 1e6:.4f}",
        "cl2_pf": f"{core['x2']['x2'].imag / omega * 1e12:.4f}",
        "x2_loss_us": f"{core['x2']['x2'].real * 1e6:.4f}",
        "g21_phase_deg": f"{math.degrees(cmath.phase(core['x2']['v1'])):.3f}",
        "g12_phase_deg": f"{math.degrees(cmath.phase(-core['v1']['x2'])):.3f}",
    }
    for name, value in figures.items():
        yield f"{name} = {value}"
    # one row for the records
    (folder / "core_ac.csv").write_text("corner," + ",".join(figures) + "\n" + f"{corner}," + ",".join(figures.values()) + "\n")


if __name__ == "__main__":
    sd.main(bench)
