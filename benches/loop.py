#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

F_REF = 64e6
F_CHANNEL = 1736.6e6
N_INT = int(F_CHANNEL // F_REF)
FRAC = round((F_CHANNEL / F_REF - N_INT) * 2**24)
F_TARGET = F_REF * (N_INT + FRAC / 2**24)
T_REF = 1 / F_REF
T_VCO = 1 / F_TARGET
STEP = T_VCO / 50

PHASE_STEP = 1e-9
WINDOW_CYCLES = 64
STOP = float(os.environ.get("LOOP_STOP", "3e-6"))

BANDS = range(16)
NOMINAL_LOOP_GAIN = 100e-6 * 250e6
PUMP_SCALES = (0.7, 0.93, 1.17, 1.4)

VCO_NETLIST = """
vavdd avdd 0 {vdd}
vvcore vcore 0 {vcore}
vband3 band3 0 %(b3)s
vband2 band2 0 %(b2)s
vband1 band1 0 %(b1)s
vband0 band0 0 %(b0)s
venable enable 0 {vcore}
vtune tune 0 %(vctrl)g
rtune tune vctrl 1k
xbias avdd 0 ib_ring ib_buf ib_div2 ib_loi ib_loq ib_div ib_cp bias
xvco avdd vcore 0 enable vctrl band3 band2 band1 band0 ib_ring ib_buf vco_p vco_n vco
xdiv2 avdd 0 vco_p vco_n ib_div2 i_p i_n q_p q_n div2
xlo_i avdd 0 i_p i_n ib_loi lo_ip lo_in lo_buffer
xlo_q avdd 0 q_p q_n ib_loq lo_qp lo_qn lo_buffer
* divider input stage as the second load, its digital side idle
xdivider avdd vcore 0 vco_p vco_n ib_div vcore vss vcore vcore div_out divider
vss vss 0 0
ccp ib_cp 0 1p
rcp ib_cp 0 10k
clo1 lo_ip 0 100f
clo2 lo_in 0 100f
clo3 lo_qp 0 100f
clo4 lo_qn 0 100f
cdiv div_out 0 20f
"""


def level(bit):
    return "{vcore}" if bit else "0"


def vco_frequency(workdir, band, vctrl, stop=40e-9):
    """Frequency of the oscillator alone at one band and a fixed vctrl."""
    values = {"b%d" % i: level((band >> i) & 1) for i in range(4)}
    values["vctrl"] = vctrl
    body = VCO_NETLIST % values + f"""
.options method=trap
.control
tran {STEP:.4g} {stop:.4g} 0 {STEP:.4g}
set filetype=binary
write tune.raw v(vco_p) v(vco_n)
.endc
.end
"""
    result = spice.run(body, "tune", workdir, expect="tune.raw")
    data = spice.read_raw(result.outputs[0])
    edges = measure.crossings(data["time"], data["v(vco_p)"] - data["v(vco_n)"], 0.0)
    edges = edges[edges > stop / 2]
    if len(edges) < 8:
        raise RuntimeError(f"band {band} at {vctrl} V: the ring did not oscillate")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def choose_band(workdir, vctrl_centre):
    """Band whose frequency at the window centre lies nearest the channel."""
    low, high = 0, 15
    measured = {}
    while low < high:
        middle = (low + high) // 2
        measured[middle] = vco_frequency(workdir, middle, vctrl_centre)
        if measured[middle] < F_TARGET:
            low = middle + 1
        else:
            high = middle
    for band in (low - 1, low):
        if 0 <= band <= 15 and band not in measured:
            measured[band] = vco_frequency(workdir, band, vctrl_centre)
    candidates = [band for band in (low - 1, low) if band in measured]
    return min(candidates, key=lambda band: abs(measured[band] - F_TARGET)), measured


def solve_vctrl(workdir, band, vctrl_centre):
    """vctrl for the channel, and the fine-tune gain, by the secant method."""
    points = [(vctrl_centre - 0.15, None), (vctrl_centre + 0.15, None)]
    points = [(v, vco_frequency(workdir, band, v)) for v, _ in points]
    kvco = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])
    for _ in range(3):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        slope = (f1 - f0) / (v1 - v0)
        guess = v1 + (F_TARGET - f1) / slope
        guess = min(max(guess, 1.0), float(os.environ["SIGNOFF_VDD"]) - 0.2)
        points.append((guess, vco_frequency(workdir, band, guess)))
        if abs(points[-1][1] / F_TARGET - 1) < 3e-4:
            break
    best = min(points, key=lambda point: abs(point[1] - F_TARGET))
    return best[0], best[1], kvco


DTC_NETLIST = """
vvcore vcore 0 {vcore}
vclock clock_source 0 pulse(0 {vcore} 2n 50p 50p 5n %(period)g)
rclock clock_source clock_in 100
xdrive clock clock_in vcore 0 sg13g2_buf_2
%(code)s
xdtc vcore 0 clock d7 d6 d5 d4 d3 d2 d1 d0 out dtc
xload load out vcore 0 sg13g2_inv_2
cload out 0 20f
"""


def dtc_delay(workdir, code):
    """Rising-edge delay of the DTC at one code, clock to output."""
    bits = "\n".join(f"vd{i} d{i} 0 {level((code >> i) & 1)}" for i in range(8))
    body = DTC_NETLIST % {"period": T_REF, "code": bits} + f"""
.options method=trap
.control
tran 2p {2 * T_REF + 4e-9:.4g} 0 2p
set filetype=binary
write dtc.raw v(clock) v(out)
.endc
.end
"""
    result = spice.run(body, "dtc", workdir, expect="dtc.raw")
    data = spice.read_raw(result.outputs[0])
    half = float(os.environ["SIGNOFF_VCORE"]) / 2
    start = measure.crossings(data["time"], data["v(clock)"], half)
    end = measure.crossings(data["time"], data["v(out)"], half)
    return measure.pair_edges(start[-1:], end)[0]


def compile_logic(workdir, band, gain, scale, trim):
    parameters = {"N_INT": N_INT, "FRAC": FRAC, "GAIN": gain, "TRIM": trim, "BAND": band,
                  "SCALE": scale, "LMS": 1, "OFFSET": 1, "START_RUNNING": 1}
    command = ["iverilog", "-g2012", "-o", str(Path(workdir) / "lindrel_ctrl_cosim.vvp")]
    for name, value in parameters.items():
        command += ["-P", f"lindrel_ctrl_cosim.{name}={value}"]
    command += [str(ROOT / "benches" / "ctrl_cosim.sv")]
    command += sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(command, check=True)


LOOP_NETLIST = """
.include "%(top)s"
vavdd avdd 0 {vdd}
vvcore vcore 0 {vcore}
vreset reset_source 0 {vcore}
rreset reset_source rst_n 1k
vref ref_source 0 pulse(0 {vcore} %(ref_delay)g 100p 100p %(ref_high)g %(ref_period)g)
rref ref_source ref 50
xtop avdd vcore 0 ref rst_n lo_ip lo_in lo_qp lo_qn lindrel
clo1 lo_ip 0 100f
clo2 lo_in 0 100f
clo3 lo_qp 0 100f
clo4 lo_qn 0 100f
.ic v(xtop.vctrl)=%(vctrl)g %(lpf_ic)s
.options method=trap
"""


def loop_deck(vctrl, ref_delay, stop, name):
    values = {"top": ROOT / "circuits" / "lindrel.spice", "vctrl": vctrl,
              "lpf_ic": "v(xtop.xlpf.zero)=%g" % vctrl,
              "ref_delay": ref_delay, "ref_high": T_REF / 2 - 100e-12, "ref_period": T_REF}
    return LOOP_NETLIST % values + f"""
.control
save v(xtop.ref_out) v(xtop.clk_dtc) v(xtop.vctrl) v(xtop.vco_p) v(xtop.vco_n) i(vavdd) i(vvcore)
tran {STEP:.4g} {stop:.4g} 0 {STEP:.4g}
set filetype=binary
write {name}.raw v(xtop.ref_out) v(xtop.clk_dtc) v(xtop.vctrl) v(xtop.vco_p) v(xtop.vco_n) i(vavdd) i(vvcore)
rusage everything
.endc
.end
"""


def step_cost(log_text):
    seconds = re.search(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", log_text)
    points = re.search(r"Accepted timepoints\s*=\s*(\d+)", log_text)
    if not seconds or not points:
        raise RuntimeError("ngspice printed no transient statistics")
    return float(seconds.group(1)), int(points.group(1))


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcore = float(os.environ["SIGNOFF_VCORE"])
    began = time.time()

    # oscillator at this corner
    vctrl_centre = (1.45 + vdd - 0.25) / 2
    band, scan = choose_band(workdir / "tune", vctrl_centre)
    vctrl, f_preset, kvco = solve_vctrl(workdir / "tune", band, vctrl_centre)
    loop_gain = [scale * 100e-6 * kvco for scale in PUMP_SCALES]
    scale = min(range(4), key=lambda code: abs(np.log(loop_gain[code] / NOMINAL_LOOP_GAIN)))

    # dtc gain at this corner over the code range in use
    low, high = dtc_delay(workdir / "dtc", 16), dtc_delay(workdir / "dtc", 176)
    lsb = (high - low) / 160
    gain = int(round(T_VCO / lsb * 16))
    if not 1024 <= gain <= 4095:
        raise RuntimeError(f"dtc gain {gain / 16:.1f} codes a period lies outside the logic's range")

    # first divider edge without a reference, then the loop with the reference 1 ns ahead
    compile_logic(workdir, band, gain, scale, 128)
    probe = spice.run(loop_deck(vctrl, 200e-9, 60e-9, "first"), "first", workdir, expect="first.raw")
    data = spice.read_raw(probe.outputs[0])
    first_dtc = measure.crossings(data["time"], data["v(xtop.clk_dtc)"], vcore / 2)
    if len(first_dtc) == 0:
        raise RuntimeError("no clk_dtc edge within 60 ns of the start")
    reference_delay = float(os.environ.get("LOOP_REF_DELAY", "0.25e-9"))
    ref_delay = first_dtc[0] - PHASE_STEP - reference_delay - 50e-12

    result = spice.run(loop_deck(vctrl, ref_delay, STOP, "loop"), "loop", workdir, expect="loop.raw")
    seconds, points = step_cost(result.text)
    data = spice.read_raw(result.outputs[0])
    t = data["time"]

    ref_edges = measure.crossings(t, data["v(xtop.ref_out)"], vcore / 2)
    dtc_edges = measure.crossings(t, data["v(xtop.clk_dtc)"], vcore / 2)
    vco_edges = measure.crossings(t, data["v(xtop.vco_p)"] - data["v(xtop.vco_n)"], 0.0)
    end = ref_edges[-1]
    start = end - WINDOW_CYCLES * T_REF
    window_ref = ref_edges[(ref_edges > start - 1e-12) & (ref_edges < end - T_REF / 2)]
    window_vco = vco_edges[(vco_edges >= start) & (vco_edges <= end)]
    differences = measure.pair_edges(window_ref, dtc_edges)
    initial = measure.pair_edges(ref_edges[:1], dtc_edges)[0]

    power = measure.average_power_mw(t, [(vdd, data["i(vavdd)"]), (vcore, data["i(vvcore)"])],
                                     start, end)

    trace = np.column_stack([ref_edges[: len(ref_edges)],
                             np.interp(ref_edges, t, data["v(xtop.vctrl)"])])
    np.savetxt(workdir / "lock_vctrl.csv", trace, delimiter=",", header="time_s,vctrl_v")
    pairs = [(edge, measure.pair_edges([edge], dtc_edges)[0]) for edge in ref_edges[:-1]]
    np.savetxt(workdir / "lock_phase.csv", np.array(pairs), delimiter=",",
               header="time_s,dtc_minus_ref_s")

    measure.print_figures({
        "freq_error_ppm": measure.freq_error_ppm(window_vco, F_TARGET),
        "phase_error_ps": measure.phase_error_ps(differences),
        "phase_offset_ps": float(np.mean(differences)) * 1e12,
        "power_mw": power,
        "ref_spur_dbc": measure.spur_dbc(window_vco, F_REF),
        "initial_phase_ns": initial * 1e9,
        "band": band,
        "vctrl_preset_v": vctrl,
        "f_preset_mhz": f_preset / 1e6,
        "kvco_mhz_per_v": kvco / 1e6,
        "pump_scale": scale,
        "dtc_lsb_ps": lsb * 1e12,
        "dtc_gain_codes": gain / 16,
        "vctrl_final_v": float(np.interp(end, t, data["v(xtop.vctrl)"])),
        "loop_steps": points,
        "ms_per_step": seconds / points * 1e3,
        "loop_minutes": (time.time() - began) / 60,
    })


if __name__ == "__main__":
    main()
