# ============================================================================
# master.py
# Master frequency, amplitude and start-up at the code ends
# ============================================================================
import measure
import spicedeck as sd

CODES = (0, 14, 31)
STOP_US = 9
ENABLE_US = 1


def run_code(header, netlist, folder, vdd, code):
    body = f"""
.include {header}
.include {netlist}
.include {sd.STDCELLS}
{sd.project_cells("ladder")}
vdd vdd 0 {vdd}
vss vss 0 0
iref ibias vss 10u
rref ibias vss 10meg
vin_cm icm 0 0.6
rsp inp icm 1k
rsn inn icm 1k
cpp outp vss 0.5p
cpn outn vss 0.5p
{sd.code_drivers(vdd, code)}
ven en 0 {vdd}
vosc oscg 0 pwl(0 0 {ENABLE_US}u 0 {ENABLE_US}u 0 {ENABLE_US + 0.001}u {vdd})
rosc oscg osc_en 100
xbias ibias en osc_en vbn vbn_m vcn vcp vcm vdd vss bias
xladder inp inn outp outn b4 b3 b2 b1 b0 osc_en ap an vbn vbn_m vcn vcp vcm vdd vss ladder
xcomp ap an osc osc_en vbn_m vdd vss comparator
cosc osc vss 10f
.save v(ap) v(an) v(osc)
.tran 1n {STOP_US}u 0 2n
.control
set num_threads=1
set wr_singlescale
run
wrdata master.txt v(ap)-v(an)
.endc
"""
    sd.run(folder, f"master{code}", body)
    (folder / "master.txt").rename(folder / f"master{code}.txt")
    data = measure.read_table(folder / f"master{code}.txt", 2)
    time, wave = data[:, 0], data[:, 1]
    start, amplitude = measure.settle_time(time, wave, ENABLE_US * 1e-6)
    return measure.frequency(time, wave, (STOP_US - 4) * 1e-6), amplitude, start


def bench():
    header, netlist, folder, vdd, corner = sd.environment()
    starts = []
    for code in CODES:
        freq, amplitude, start = run_code(header, netlist, folder, vdd, code)
        starts.append(start)
        yield f"freq_mhz_{code} = {freq / 1e6:.4f}"
        yield f"amp_mv_{code} = {amplitude * 1e3:.2f}"
        yield f"count_{code} = {16 * 16e6 / freq:.2f}"
        yield f"start_us_{code} = {start * 1e6:.3f}"
    yield f"start_us = {measure.worst(starts) * 1e6:.3f}"


if __name__ == "__main__":
    sd.main(bench)
