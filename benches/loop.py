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
SETTLING_STOP = 3e-6
TRANSISTOR_CYCLES = 10
NOMINAL_LOOP_GAIN = 100e-6 * 250e6
PUMP_SCALES = (0.7, 0.93, 1.17, 1.4)
CURVE_OFFSETS = (-0.3, -0.15, 0.0, 0.15, 0.3)


def level(bit):
    return "{vcore}" if bit else "0"


BLOCKS_ALONE = """
vavdd avdd 0 {vdd}
vvcore vcore 0 {vcore}
vcml cml 0 {vdd - 0.3}
vtune vctrl 0 %(vctrl)g
%(bits)s
xbias avdd 0 l1 l2 l3 l4 l5 l6 l7 bias
vl1 l1 0 0.8
vl2 l2 0 0.8
vl3 l3 0 0.8
vl4 l4 0 0.8
vl5 l5 0 0.8
vl6 l6 0 0.8
vl7 l7 0 0.8
iring avdd ib_ring 50u
ibuf avdd ib_buf 50u
xvco avdd vcore 0 vcore vctrl band3 band2 band1 band0 ib_ring ib_buf vco_p vco_n vco
cvp vco_p 0 30f
cvn vco_n 0 30f
idiv avdd ib_div 50u
xdivider avdd vcore 0 cml cml ib_div p3 p2 p1 p0 div_out divider
cload div_out 0 20f
.options rshunt=1e12
.control
op
set filetype=binary
write hint.raw all
.endc
.end
"""


def block_hints(workdir, prefix, band, vctrl, blocks, card=".nodeset"):
    """Operating points of blocks, each on ideal stimuli, as .nodeset or .ic lines."""
    p = N_INT - 16
    bits = [f"vp{i} p{i} 0 {level((p >> i) & 1)}" for i in range(4)]
    bits += [f"vband{i} band{i} 0 {level((band >> i) & 1)}" for i in range(4)]
    lines = []
    for block in blocks:
        deck = "\n".join(line for line in BLOCKS_ALONE.splitlines()
                         if not line.startswith("x") or line.startswith(block + " "))
        result = spice.run(deck % {"bits": "\n".join(bits), "vctrl": vctrl}, "hint", workdir,
                           expect="hint.raw")
        data = spice.read_raw(result.outputs[0])
        inner = [(name[2:-1], values[0]) for name, values in data.items()
                 if name.startswith(f"v({block}.") and "#" not in name]
        if not inner:
            raise RuntimeError(f"the operating point of {block} gave no inner nodes")
        lines += [f"{card} v({prefix}{name})={value:.5f}" for name, value in inner]
    return "\n".join(lines)


TUNE_NETLIST = """
vavdd avdd 0 {vdd}
vvcore vcore 0 {vcore}
%(bits)s
venable enable 0 {vcore}
vtune tune 0 %(vctrl)g
rtune tune vctrl 1k
xbias avdd 0 ib_ring ib_buf ib_div2 ib_loi ib_loq ib_div ib_cp bias
xvco avdd vcore 0 enable vctrl band3 band2 band1 band0 ib_ring ib_buf vco_p vco_n vco
* div2 and divider inputs, and the unused bias outputs into diode loads
cvp vco_p 0 60f
cvn vco_n 0 60f
xl1 ib_div2 ib_div2 0 0 sg13_hv_nmos w=4u l=1u
xl2 ib_loi ib_loi 0 0 sg13_hv_nmos w=4u l=1u
xl3 ib_loq ib_loq 0 0 sg13_hv_nmos w=4u l=1u
xl4 ib_div ib_div 0 0 sg13_hv_nmos w=4u l=1u
xl5 ib_cp ib_cp 0 0 sg13_hv_nmos w=4u l=1u
%(hints)s
.options method=trap rshunt=1e12
.control
tran %(step).4g %(stop).4g 0 %(step).4g
set filetype=binary
write tune.raw v(vco_p) v(vco_n)
.endc
.end
"""


def vco_frequency(workdir, band, vctrl, stop=30e-9):
    """Frequency of the oscillator and bias alone at one band and a fixed vctrl."""
    bits = "\n".join(f"vband{i} band{i} 0 {level((band >> i) & 1)}" for i in range(4))
    hints = block_hints(Path(workdir) / "hint", "", band, vctrl, ("xbias", "xvco"))
    body = TUNE_NETLIST % {"bits": bits, "vctrl": vctrl, "hints": hints, "step": STEP,
                           "stop": stop}
    result = spice.run(body, "tune", workdir, expect="tune.raw")
    data = spice.read_raw(result.outputs[0])
    edges = measure.crossings(data["time"], data["v(vco_p)"] - data["v(vco_n)"], 0.0)
    edges = edges[edges > stop / 3]
    if len(edges) < 8:
        raise RuntimeError(f"band {band} at {vctrl} V: the ring did not oscillate")
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    log(f"band {band} at {vctrl:.3f} V: {frequency / 1e6:.1f} MHz")
    return frequency


def choose_band(workdir, centre):
    """Band whose frequency at the window centre lies nearest the channel."""
    low, high = 0, 15
    measured = {}
    while low < high:
        middle = (low + high) // 2
        measured[middle] = vco_frequency(workdir, middle, centre)
        if measured[middle] < F_TARGET:
            low = middle + 1
        else:
            high = middle
    for band in (low - 1, low):
        if 0 <= band <= 15 and band not in measured:
            measured[band] = vco_frequency(workdir, band, centre)
    candidates = [band for band in (low - 1, low) if band in measured]
    band = min(candidates, key=lambda band: abs(measured[band] - F_TARGET))
    return band, measured[band]


def tuning_curve(workdir, band, centre, f_centre):
    """Frequency against vctrl over the window, the oscillator's model at this corner."""
    points = []
    for offset in CURVE_OFFSETS:
        vctrl = centre + offset
        points.append((vctrl, f_centre if offset == 0 else vco_frequency(workdir, band, vctrl)))
    vctrl, frequency = (np.array(values) for values in zip(*points))
    rising = [index for index in range(len(vctrl) - 1)
              if frequency[index] <= F_TARGET <= frequency[index + 1]]
    if not rising:
        raise RuntimeError(f"band {band}: no rising part of the curve holds {F_TARGET / 1e6:.1f} MHz "
                           f"({np.round(frequency / 1e6, 1)} MHz)")
    return vctrl, frequency, rising[-1]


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
tran 2p {2 * T_REF + 8e-9:.4g} 0 2p
set filetype=binary
write dtc.raw v(clock) v(out)
.endc
.end
"""
    result = spice.run(body, "dtc", workdir, expect="dtc.raw")
    return last_delay(spice.read_raw(result.outputs[0]), "v(clock)", "v(out)")


def last_delay(data, driven, output):
    """Delay from the last rising edge of driven to the next rising edge of output."""
    half = float(os.environ["SIGNOFF_VCORE"]) / 2
    start = measure.crossings(data["time"], data[driven], half)
    end = measure.crossings(data["time"], data[output], half)
    later = end[end > start[-1]]
    if len(later) == 0:
        raise RuntimeError(f"no {output} edge after the last {driven} edge")
    return later[0] - start[-1]


REF_NETLIST = """
vvcore vcore 0 {vcore}
vref ref_source 0 pulse(0 {vcore} 2n 100p 100p %(high)g %(period)g)
rref ref_source ref 50
xref vcore 0 ref ref_out ref_buffer
xload load ref_out vcore 0 sg13g2_inv_2
.options method=trap
.control
tran 2p %(stop)g 0 2p
set filetype=binary
write ref.raw v(ref) v(ref_out)
.endc
.end
"""


def reference_delay(workdir):
    """ref pin to ref_buffer output, rising edges."""
    body = REF_NETLIST % {"high": T_REF / 2 - 100e-12, "period": T_REF, "stop": 2 * T_REF + 2e-9}
    result = spice.run(body, "ref", workdir, expect="ref.raw")
    return last_delay(spice.read_raw(result.outputs[0]), "v(ref)", "v(ref_out)")


def compile_logic(workdir, band, gain, scale, trim):
    parameters = {"N_INT": N_INT, "FRAC": FRAC, "GAIN": gain, "TRIM": trim, "BAND": band,
                  "SCALE": scale, "LMS": 1, "OFFSET": 1, "START_RUNNING": 1}
    command = ["iverilog", "-g2012", "-o", str(Path(workdir) / "lindrel_ctrl_cosim.vvp")]
    for name, value in parameters.items():
        command += ["-P", f"lindrel_ctrl_cosim.{name}={value}"]
    command += [str(ROOT / "benches" / "ctrl_cosim.sv")]
    command += sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(command, check=True)

    command = ["iverilog", "-g2012", "-o", str(Path(workdir) / "settling_cosim.vvp")]
    for name, value in parameters.items():
        command += ["-P", f"settling_cosim.{name}={value}"]
    command += [str(ROOT / "benches" / name) for name in ("settling_cosim.sv", "ctrl_cosim.sv",
                                                         "divider_model.sv")]
    command += sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(command, check=True)


SOURCES = """
vavdd avdd 0 {vdd}
vvcore vcore 0 {vcore}
vreset reset_source 0 {vcore}
rreset reset_source rst_n 1k
vref ref_source 0 pulse(0 {vcore} %(ref_delay)g 100p 100p %(ref_high)g %(ref_period)g)
rref ref_source ref 50
"""

CODES = (["p3", "p2", "p1", "p0"] + [f"d{i}" for i in range(7, -1, -1)]
         + [f"trim{i}" for i in range(7, -1, -1)]
         + ["band3", "band2", "band1", "band0", "scale1", "scale0",
            "ring_en", "pump_en", "vctrl_pre", "vctrl_dis"])

# the settling run: oscillator and divider behavioural, fitted at this corner, the rest transistors
SETTLING_NETLIST = """
xbias avdd 0 ib_ring ib_buf ib_div2 ib_loi ib_loq ib_div ib_cp bias
xl1 ib_ring ib_ring 0 0 sg13_hv_nmos w=4u l=1u
xl2 ib_buf ib_buf 0 0 sg13_hv_nmos w=4u l=1u
xl3 ib_div2 ib_div2 0 0 sg13_hv_nmos w=4u l=1u
xl4 ib_loi ib_loi 0 0 sg13_hv_nmos w=4u l=1u
xl5 ib_loq ib_loq 0 0 sg13_hv_nmos w=4u l=1u
xl6 ib_div ib_div 0 0 sg13_hv_nmos w=4u l=1u
xdtc vcore 0 div_out d7 d6 d5 d4 d3 d2 d1 d0 clk_dtc dtc
xref vcore 0 ref ref_out ref_buffer
xpfd vcore 0 ref_out clk_dtc trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 up dn early pfd
xcp avdd vcore 0 up dn scale1 scale0 pump_en vctrl_pre vctrl_dis ib_cp vctrl cp
xlpf vctrl 0 lpf

aadc [ref_out clk_dtc early rst_n] [dig_ref dig_dtc dig_early dig_rst] settling_adc
.model settling_adc adc_bridge in_low={vcore/2} in_high={vcore/2} rise_delay=2p fall_delay=2p
* the 2 ns output delay stands for the placed logic and, on div_d, for the divider's latency
actrl [vco_d dig_ref dig_dtc dig_early dig_rst] [%(dig)s div_d] settling_ctrl
.model settling_ctrl d_cosim simulation="ivlng" sim_args=["settling_cosim.vvp"] delay=2n
adac [%(dig)s] [%(drv)s] settling_dac
.model settling_dac dac_bridge out_low=0 out_high={vcore} t_rise=30p t_fall=30p
%(drivers)s

* the oscillator runs at half its frequency, one edge a period, to halve the simulator's breakpoints
aosc vctrl vco_d settling_vco
.model settling_vco d_osc cntl_array=[%(cntl)s] freq_array=[%(freq)s]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12
adivout [div_d] [div_drive] settling_edge
.model settling_edge dac_bridge out_low=0 out_high={vcore} t_rise=20p t_fall=20p
xdivout div_out div_drive vcore 0 sg13g2_buf_2

%(hints)s
.ic v(vctrl)=%(vctrl)g v(xlpf.zero)=%(vctrl)g
.options method=trap rshunt=1e12
.control
save v(ref_out) v(clk_dtc) v(vctrl) i(vavdd) i(vvcore)
tran 5p %(stop)g 0 %(max_step)g
set filetype=binary
write %(name)s.raw v(ref_out) v(clk_dtc) v(vctrl) i(vavdd) i(vvcore)
rusage everything
.endc
.end
"""


def settling_deck(name, vctrl, ref_delay, stop, curve, hints):
    # the modulus reaches the behavioural divider digitally, and band and ring_en drive nothing
    unused = ("p3", "p2", "p1", "p0", "band3", "band2", "band1", "band0", "ring_en")
    drivers = "\n".join(f"xdrv_{code} {code} drv_{code} vcore 0 sg13g2_inv_1" for code in CODES
                        if code not in unused)
    values = {"name": name, "vctrl": vctrl, "stop": stop, "max_step": 200e-12, "hints": hints,
              "dig": " ".join("dig_" + code for code in CODES),
              "drv": " ".join("drv_" + code for code in CODES), "drivers": drivers,
              "cntl": " ".join(f"{v:.4f}" for v in curve[0]),
              "freq": " ".join(f"{f / 2:.6e}" for f in curve[1])}
    sources = SOURCES % {"ref_delay": ref_delay, "ref_high": T_REF / 2 - 100e-12,
                         "ref_period": T_REF}
    return sources + SETTLING_NETLIST % values


# ten reference cycles with every block as transistors and the logic through d_cosim
TRANSISTOR_NETLIST = """
.include "%(top)s"
xtop avdd vcore 0 ref rst_n lo_ip lo_in lo_qp lo_qn lindrel
clo1 lo_ip 0 100f
clo2 lo_in 0 100f
clo3 lo_qp 0 100f
clo4 lo_qn 0 100f
%(hints)s
.ic v(xtop.vctrl)=%(vctrl)g v(xtop.xlpf.zero)=%(vctrl)g
.options method=trap rshunt=1e12
.control
save v(xtop.ref_out) v(xtop.clk_dtc) v(xtop.div_out) v(xtop.vctrl) v(xtop.vco_p) v(xtop.vco_n)
+ v(xtop.p3) v(xtop.p2) v(xtop.p1) v(xtop.p0) i(vavdd) i(vvcore)
tran %(step).4g %(stop)g 0 %(step).4g
set filetype=binary
write transistors.raw v(xtop.ref_out) v(xtop.clk_dtc) v(xtop.div_out) v(xtop.vctrl)
+ v(xtop.vco_p) v(xtop.vco_n) v(xtop.p3) v(xtop.p2) v(xtop.p1) v(xtop.p0) i(vavdd) i(vvcore)
rusage everything
.endc
.end
"""


def transistor_deck(vctrl, ref_delay, stop, hints):
    sources = SOURCES % {"ref_delay": ref_delay, "ref_high": T_REF / 2 - 100e-12,
                         "ref_period": T_REF}
    return sources + TRANSISTOR_NETLIST % {"top": ROOT / "circuits" / "lindrel.spice",
                                           "hints": hints, "vctrl": vctrl, "step": STEP,
                                           "stop": stop}


def step_cost(log_text):
    seconds = re.search(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", log_text)
    points = re.search(r"Accepted timepoints\s*=\s*(\d+)", log_text)
    if not seconds or not points:
        raise RuntimeError("ngspice printed no transient statistics")
    return float(seconds.group(1)), int(points.group(1))


def log(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def nearest(edge, edges):
    """Time from edge to the nearest of edges, or NaN beyond half a reference period."""
    gap = edges[np.argmin(np.abs(edges - edge))] - edge
    return gap if abs(gap) < T_REF / 2 else np.nan


def settling_figures(workdir, data, vcore, kvco):
    t = data["time"]
    ref_edges = measure.crossings(t, data["v(ref_out)"], vcore / 2)
    dtc_edges = measure.crossings(t, data["v(clk_dtc)"], vcore / 2)
    end = ref_edges[-1]
    start = end - WINDOW_CYCLES * T_REF
    window_ref = ref_edges[(ref_edges > start - 1e-12) & (ref_edges < end - T_REF / 2)]
    window_dtc = dtc_edges[(dtc_edges > start - T_REF / 2) & (dtc_edges < end - T_REF / 2)]
    differences = measure.pair_edges(window_ref, dtc_edges)

    usable = ref_edges[(ref_edges > dtc_edges[0] - T_REF / 2) & (ref_edges < dtc_edges[-1])]
    phase = np.array([nearest(edge, dtc_edges) for edge in usable])
    np.savetxt(workdir / "lock_transient.csv",
               np.column_stack([usable, phase, np.interp(usable, t, data["v(vctrl)"])]),
               delimiter=",", header="time_s,dtc_minus_ref_s,vctrl_v")
    # the dtc edges run at exactly the reference frequency when the oscillator sits at N times it
    return {
        "freq_error_ppm": measure.freq_error_ppm(window_dtc, F_REF),
        "phase_error_ps": measure.phase_error_ps(differences),
        "phase_offset_ps": float(np.mean(differences)) * 1e12,
        "ref_spur_dbc": measure.fm_spur_dbc(t, data["v(vctrl)"], kvco, F_REF, start, end),
        "initial_phase_ns": float(phase[np.isfinite(phase)][0]) * 1e9,
        "vctrl_final_v": float(np.interp(end, t, data["v(vctrl)"])),
    }


def transistor_figures(data, vdd, vcore):
    """Count and correction sign over the ten cycles, and the power of the whole loop."""
    t = data["time"]
    ref_edges = measure.crossings(t, data["v(xtop.ref_out)"], vcore / 2)
    dtc_edges = measure.crossings(t, data["v(xtop.clk_dtc)"], vcore / 2)
    div_edges = measure.crossings(t, data["v(xtop.div_out)"], vcore / 2)
    vco_edges = measure.crossings(t, data["v(xtop.vco_p)"] - data["v(xtop.vco_n)"], 0.0)
    if len(div_edges) < TRANSISTOR_CYCLES:
        raise RuntimeError(f"{len(div_edges)} divider edges in the transistor run")

    # p is read 8 ns into each cycle, after the logic has moved it
    counts, errors = [], 0
    for first, second in zip(div_edges[:-1], div_edges[1:]):
        count = int(np.sum((vco_edges > first) & (vco_edges <= second)))
        bits = [np.interp(first + 8e-9, t, data[f"v(xtop.p{i})"]) > vcore / 2 for i in range(4)]
        ratio = 16 + sum(bit << i for i, bit in enumerate(bits))
        counts.append(count)
        errors += count != ratio

    # each reference cycle: a late dtc edge must raise vctrl by the next reference edge
    judged, wrong = 0, 0
    for edge, following in zip(ref_edges[:-1], ref_edges[1:]):
        error = nearest(edge, dtc_edges)
        if not abs(error) >= 30e-12:
            continue
        change = np.interp(following, t, data["v(xtop.vctrl)"]) - np.interp(edge, t, data["v(xtop.vctrl)"])
        judged += 1
        wrong += np.sign(change) != np.sign(error)
    if judged == 0:
        raise RuntimeError("no reference cycle with a phase error to judge the correction by")

    end = t[-1]
    power = measure.average_power_mw(t, [(vdd, data["i(vavdd)"]), (vcore, data["i(vvcore)"])],
                                     end - 4 * T_REF, end)
    return {"count_errors": errors, "cycles_counted": len(counts),
            "correction_errors": int(wrong), "corrections_judged": judged, "power_mw": power}


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcore = float(os.environ["SIGNOFF_VCORE"])
    began = time.time()

    # oscillator at this corner
    centre = vdd - 0.25 - 0.42
    band, f_centre = choose_band(workdir / "tune", centre)
    curve = tuning_curve(workdir / "tune", band, centre, f_centre)
    *curve, segment = curve
    (v0, v1), (f0, f1) = curve[0][segment:segment + 2], curve[1][segment:segment + 2]
    kvco = (f1 - f0) / (v1 - v0)
    vctrl = float(v0 + (F_TARGET - f0) / kvco)
    loop_gain = [scale * 100e-6 * kvco for scale in PUMP_SCALES]
    scale = min(range(4), key=lambda code: abs(np.log(loop_gain[code] / NOMINAL_LOOP_GAIN)))
    log(f"band {band}, vctrl {vctrl:.3f} V, kvco {kvco / 1e6:.0f} MHz/V, pump scale {scale}")

    # dtc gain over the code range in use
    low, high = dtc_delay(workdir / "dtc", 16), dtc_delay(workdir / "dtc", 176)
    lsb = (high - low) / 160
    gain = int(round(T_VCO / lsb * 16))
    if not 1024 <= gain <= 4095:
        raise RuntimeError(f"dtc gain {gain / 16:.1f} codes a period lies outside the logic's range")
    buffer_delay = reference_delay(workdir / "ref")
    compile_logic(workdir, band, gain, scale, 128)
    bias_hints = block_hints(workdir / "hint", "", band, vctrl, ("xbias",), ".ic")

    # settling run, its first dtc edge found with the reference held back
    probe = spice.run(settling_deck("first", vctrl, 1e-6, 40e-9, curve, bias_hints), "first",
                      workdir, expect="first.raw")
    data = spice.read_raw(probe.outputs[0])
    first_dtc = measure.crossings(data["time"], data["v(clk_dtc)"], vcore / 2)
    if len(first_dtc) == 0:
        raise RuntimeError("no clk_dtc edge within 40 ns of the start")
    ref_delay = first_dtc[0] - PHASE_STEP - buffer_delay - 50e-12
    result = spice.run(settling_deck("settling", vctrl, ref_delay, SETTLING_STOP, curve,
                                     bias_hints), "settling", workdir, expect="settling.raw")
    settling_seconds, settling_points = step_cost(result.text)
    figures = settling_figures(workdir, spice.read_raw(result.outputs[0]), vcore, kvco)
    log(f"settling run: {settling_points} steps in {settling_seconds:.0f} s")

    # ten cycles on transistors, started from the same codes and vctrl
    hints = block_hints(workdir / "hint", "xtop.", band, vctrl, ("xbias", "xvco", "xdivider"), ".ic")
    stop = (TRANSISTOR_CYCLES + 2) * T_REF
    result = spice.run(transistor_deck(vctrl, first_dtc[0] - buffer_delay - 50e-12, stop, hints),
                       "transistors", workdir, expect="transistors.raw")
    seconds, points = step_cost(result.text)
    figures.update(transistor_figures(spice.read_raw(result.outputs[0]), vdd, vcore))

    figures.update({
        "band": band,
        "vctrl_preset_v": vctrl,
        "kvco_mhz_per_v": kvco / 1e6,
        "pump_scale": scale,
        "dtc_lsb_ps": lsb * 1e12,
        "dtc_gain_codes": gain / 16,
        "settling_steps": settling_points,
        "transistor_steps": points,
        "transistor_ms_per_step": seconds / points * 1e3,
        "loop_minutes": (time.time() - began) / 60,
    })
    measure.print_figures(figures)


if __name__ == "__main__":
    main()
