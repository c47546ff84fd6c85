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

    A code given in CORE_AC_CODE is taken as it is and the master is not run, because
    a 2.5 us master transient on the RC extraction does not finish in 30 minutes.
    """
    given = os.environ.get("CORE_AC_CODE")
    if given is None:
        parameters, code = model.calibrated_code(header, netlist, folder, vdd)
        return {"master14_mhz": f"{parameters['master_freq_hz_14'] / 1e6:.4f}",
                "master14_mv": f"{parameters['master_amp_v_14'] * 1e3:.1f}"}, code
    if not given.isdigit() or int(given) > 31:
        raise sd.SimulationError(f"CORE_AC_CODE={given!r} is not a code from 0 to 31")
    return {"master14_mhz": "not run", "master14_mv": "not run"}, int(given)


def bench():
    header, netlist, folder, vdd, corner = sd.environment()
    master, code = master_and_code(header, netlist, folder, vdd)
    omega = 2 * math.pi * model.ARRAY_HZ
    core = model.core_nodes(header, netlist, folder, vdd, code)
    figures = {
        "code": f"{code}",
        **master,
        "c1_pf": f"{core['v1']['v1'].imag / omega * 1e12:.4f}",
        "v1_loss_us": f"{core['v1']['v1'].real * 1e6:.4f}",
        "cl2_pf": f"{core['x2']['x2'].imag / omega * 1e12:.4f}",
        "x2_loss_us": f"{core['x2']['x2'].real * 1e6:.4f}",
        "g21_phase_deg": f"{math.degrees(cmath.phase(core['x2']['v1'])):.3f}",
        "g12_phase_deg": f"{math.degrees(cmath.phase(-core['v1']['x2'])):.3f}",
    }
    for name, value in figures.items():
        if value != "not run":
            yield f"{name} = {value}"
    model.write_record(folder, "core_ac", corner, figures)


if __name__ == "__main__":
    sd.main(bench)
