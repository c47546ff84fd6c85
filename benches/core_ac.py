# ============================================================================
# core_ac.py
# Master and section of the core, one netlist
# ============================================================================
import cmath
import math
import os

import model
import spicedeck as sd


def master_and_code(header, netlist, folder, vdd):
    """Master at code 14, and the code that the tuning logic finds on the master's block runs.

    A code given in CORE_AC_CODE is taken as it is, and the master runs at code 14
    alone, which keeps a run on an RC extraction within a few transients.
    """
    given = os.environ.get("CORE_AC_CODE")
    if given is None:
        path = folder / "master_params.txt"
        parameters = model.master_parameters(header, netlist, folder, vdd, path)
        code, done, _ = model.search(folder, path)
        if not done:
            raise sd.SimulationError("the search on the master model did not finish")
        return parameters["master_freq_hz_14"], parameters["master_amp_v_14"], code
    if not given.isdigit() or int(given) > 31:
        raise sd.SimulationError(f"CORE_AC_CODE={given!r} is not a code from 0 to 31")
    data = model.master_run(header, netlist, folder, vdd, 14, model.MASTER_IC_MV)
    freq, amplitude = model.last_periods(data[:, 0], data[:, 1], model.MASTER_PERIODS)
    return freq, amplitude, int(given)


def bench():
    header, netlist, folder, vdd, corner = sd.environment()
    freq, amplitude, code = master_and_code(header, netlist, folder, vdd)
    omega = 2 * math.pi * model.ARRAY_HZ
    core = model.core_nodes(header, netlist, folder, vdd, code)
    figures = {
        "code": f"{code}",
        "master14_mhz": f"{freq / 1e6:.4f}",
        "master14_mv": f"{amplitude * 1e3:.1f}",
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
