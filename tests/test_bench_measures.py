import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def control_block(bench):
    text = (ROOT / "benches" / bench).read_text()
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    return text[start:end].replace("$ROOT", str(ROOT))


def run_deck(tmp_path, circuit, bench):
    deck = tmp_path / "case.sp"
    deck.write_text(f"measurement case\n{circuit}\n{control_block(bench)}\n.end\n")
    process = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                             text=True, timeout=300, stdin=subprocess.DEVNULL)
    log = process.stdout + process.stderr
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures, log


# quadrature outputs at half of fin: i, and q a quarter period plus skew later
QUADRATURE = """\
.param vdd=2.5
.param fin=1.9e9
.param period={{2/fin}}
.param edge=20p
.param skew={skew}
{source} {supply} 0 {{vdd}}
rsupply {supply} 0 2.5k
v1 {ip} 0 pulse({{vdd-{amp_i}}} {{vdd}} 0 {{edge}} {{edge}} {{period/2-edge}} {{period}})
v2 {in} 0 pulse({{vdd}} {{vdd-{amp_i}}} 0 {{edge}} {{edge}} {{period/2-edge}} {{period}})
v3 {qp} 0 pulse({{vdd-{amp_q}}} {{vdd}} {{period/4+skew*period}} {{edge}} {{edge}} {{period/2-edge}} {{period}})
v4 {qn} 0 pulse({{vdd}} {{vdd-{amp_q}}} {{period/4+skew*period}} {{edge}} {{edge}} {{period/2-edge}} {{period}})
"""

NODES = {
    "div2.sp": {"ip": "ip", "in": "in", "qp": "qp", "qn": "qn", "supply": "avdd_div",
                "source": "vdiv"},
    "lo_buffer.sp": {"ip": "outp", "in": "outn", "qp": "outqp", "qn": "outqn",
                     "supply": "avdd_loi", "source": "vloi"},
}


def quadrature_case(bench, skew_deg=0.0, amp_i=0.3, amp_q=0.3):
    return QUADRATURE.format(skew=skew_deg / 360, amp_i=amp_i, amp_q=amp_q, **NODES[bench])


@needs_ngspice
@pytest.mark.parametrize("bench", ["div2.sp", "lo_buffer.sp"])
@pytest.mark.parametrize("skew", [3.0, -5.0])
def test_quadrature_error_of_a_known_skew(tmp_path, bench, skew):
    figures, log = run_deck(tmp_path, quadrature_case(bench, skew_deg=skew), bench)
    assert not spice.failures(log), log
    assert figures["quad_error_deg"] == pytest.approx(abs(skew), abs=0.05)


@needs_ngspice
@pytest.mark.parametrize("bench", ["div2.sp", "lo_buffer.sp"])
def test_swapped_outputs_read_as_half_a_period_wrong(tmp_path, bench):
    circuit = quadrature_case(bench, skew_deg=180.0)
    figures, log = run_deck(tmp_path, circuit, bench)
    assert not spice.failures(log), log
    assert figures["quad_error_deg"] == pytest.approx(180, abs=0.5)


@needs_ngspice
@pytest.mark.parametrize("bench", ["div2.sp", "lo_buffer.sp"])
@pytest.mark.parametrize("amp_i, amp_q", [(0.25, 0.35), (0.35, 0.25)])
def test_swing_is_the_smaller_output(tmp_path, bench, amp_i, amp_q):
    circuit = quadrature_case(bench, amp_i=amp_i, amp_q=amp_q)
    figures, log = run_deck(tmp_path, circuit, bench)
    assert not spice.failures(log), log
    assert figures["swing_v"] == pytest.approx(min(amp_i, amp_q), rel=0.02)


@needs_ngspice
@pytest.mark.parametrize("bench", ["div2.sp", "lo_buffer.sp"])
def test_supply_current(tmp_path, bench):
    figures, log = run_deck(tmp_path, quadrature_case(bench), bench)
    assert not spice.failures(log), log
    assert figures["avdd_ma"] == pytest.approx(1.0, rel=0.01)


@needs_ngspice
def test_divided_frequency_error(tmp_path):
    # outputs at 0.45 of fin, not half, are 95 MHz off at 1900 MHz in
    circuit = quadrature_case("div2.sp").replace("{2/fin}", "{1/(0.45*fin)}")
    figures, log = run_deck(tmp_path, circuit, "div2.sp")
    assert not spice.failures(log), log
    assert figures["fout_error_mhz"] == pytest.approx(95, rel=0.01)


@needs_ngspice
@pytest.mark.parametrize("bench", ["div2.sp", "lo_buffer.sp"])
def test_missing_q_output_fails(tmp_path, bench):
    nodes = NODES[bench]
    circuit = quadrature_case(bench)
    circuit = "\n".join(line for line in circuit.splitlines()
                        if not line.startswith(("v3", "v4")))
    circuit += f"\nr3 {nodes['qp']} 0 1k\nr4 {nodes['qn']} 0 1k\n"
    figures, log = run_deck(tmp_path, circuit, bench)
    assert spice.failures(log)


# reference buffer stand-in: ck switches where the reference crosses a threshold that
# moves with the supply, and out follows ck through an RC of 0.5 ns, so delay, duty and
# push are known
RC_DELAY_PS = 500 * math.log(2)
REFERENCE = """\
.param vcore=1.2
.subckt ref_buffer vcore vss ref out
bck ck vss v = v(vcore) * (0.5 + 0.5 * tanh(400 * (v(ref) - {threshold} - {push} * (v(vcore) - 1.2))))
rout ck out 1k
cout out vss 0.5p
.ends
.subckt ref_load vcore vss in
r1 in vss 1meg
.ends
"""


def reference_circuit(bench_text, threshold, push, square_offset=0.0):
    start = bench_text.index("vsup vcore")
    end = bench_text.index(".control")
    circuit = bench_text[start:end]
    # the kit buffer of the square reference becomes an ideal squarer of its sine
    circuit = circuit.replace("xdrv sqsrc clk vcore 0 sg13g2_buf_2",
                              f"bdrv sqsrc 0 v = 1.2 * (0.5 + 0.5 * tanh(400 * (v(clk) - 0.6 - {square_offset})))")
    return REFERENCE.format(threshold=threshold, push=push) + circuit


@needs_ngspice
@pytest.mark.parametrize("threshold", [0.185, 0.3])
def test_reference_duty_and_delay(tmp_path, threshold):
    bench_text = (ROOT / "benches" / "ref_buffer.sp").read_text()
    figures, log = run_deck(tmp_path, reference_circuit(bench_text, threshold, 0.0), "ref_buffer.sp")
    assert not spice.failures(log), log
    angle = math.asin(threshold / 0.6)
    delay_ps = 1e12 * angle / (2 * math.pi * 64e6) + RC_DELAY_PS
    assert figures["duty_sine_pct"] == pytest.approx(100 * (0.5 - angle / math.pi), abs=0.2)
    assert figures["delay_ps"] == pytest.approx(delay_ps, abs=5)
    # the square reference crosses any threshold at once, so its duty stays at 50%
    assert figures["duty_square_pct"] == pytest.approx(50, abs=0.5)
    assert figures["duty_pct"] == pytest.approx(figures["duty_sine_pct"], abs=1e-6)


@needs_ngspice
def test_reference_duty_picks_the_square_when_it_is_worse(tmp_path):
    bench_text = (ROOT / "benches" / "ref_buffer.sp").read_text()
    circuit = reference_circuit(bench_text, 0.1, 0.0, square_offset=0.185)
    figures, log = run_deck(tmp_path, circuit, "ref_buffer.sp")
    assert not spice.failures(log), log
    assert figures["duty_square_pct"] == pytest.approx(40.0, abs=0.3)
    assert figures["duty_sine_pct"] == pytest.approx(44.7, abs=0.3)
    assert figures["duty_pct"] == pytest.approx(figures["duty_square_pct"], abs=1e-6)


@needs_ngspice
@pytest.mark.parametrize("push", [2.0, -2.0])
def test_reference_push(tmp_path, push):
    bench_text = (ROOT / "benches" / "ref_buffer.sp").read_text()
    figures, log = run_deck(tmp_path, reference_circuit(bench_text, 0.1, push), "ref_buffer.sp")
    assert not spice.failures(log), log

    # the threshold moves by push volts a volt, 10 mV either side of 1.2 V
    def delay(threshold):
        return math.asin(threshold / 0.6) / (2 * math.pi * 64e6)

    expected = 1e12 * abs(delay(0.1 + 0.01 * push) - delay(0.1 - 0.01 * push)) / 0.02
    assert figures["squarer_push_ps_per_v"] == pytest.approx(expected, rel=0.03)
    assert figures["path_push_ps_per_v"] == pytest.approx(expected, rel=0.03)


@needs_ngspice
def test_reference_without_output_edges_fails(tmp_path):
    bench_text = (ROOT / "benches" / "ref_buffer.sp").read_text()
    circuit = reference_circuit(bench_text, 5.0, 0.0)
    figures, log = run_deck(tmp_path, circuit, "ref_buffer.sp")
    assert spice.failures(log)


# bias stand-in: each output follows the supply through its own RC once the supply
# passes 2.4 V, scaled by its own factor, and rises 1% a volt of output voltage
BIAS = """\
.param vdd=2.5
.param vcore=1.2
.param ramp=1u
.subckt bias avdd vss o1 o2 o3 o4 o5 o6 o7
bstart s vss v = 0.5 + 0.5 * tanh(200 * (v(avdd) - 2.4))
rfast s fast 100k
cfast fast vss 1p
rslow s slow 200k
cslow slow vss 1p
rcore avdd vss 25k
{outputs}
.ends
vdd avdd 0 dc {{vdd}} pwl(0 0 {{ramp}} {{vdd}})
xdut avdd 0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias
{loads}
vdd2 avdd2 0 {{vdd}}
xcopy avdd2 0 vtest nc2 nc3 nc4 nc5 nc6 nc7 bias
vtest vtest 0 0.4
{copy_loads}
"""


def bias_case(factors, slow_output, stuck_output=None):
    outputs, loads, copy_loads = [], [], []
    for index, factor in enumerate(factors, start=1):
        node = "slow" if index == slow_output else "fast"
        scale = 0 if index == stuck_output else factor
        outputs.append(f"b{index} avdd o{index} i = {scale} * 50u * v({node})"
                       f" * (1 + 0.01 * (v(o{index}) - 0.4))")
        loads.append(f"v{index} ib{index} d{index} 0\nr{index} d{index} 0 {0.4 / (50e-6 * factor):.6g}")
        if index > 1:
            copy_loads.append(f"rc{index} nc{index} 0 8k")
    return BIAS.format(outputs="\n".join(outputs), loads="\n".join(loads),
                       copy_loads="\n".join(copy_loads))


@needs_ngspice
@pytest.mark.parametrize("factors, slow_output", [
    ([1.0, 1.02, 1.04, 1.06, 1.08, 1.10, 1.12], 1),
    ([1.12, 1.10, 1.08, 1.06, 1.04, 1.02, 1.0], 7),
])
def test_bias_currents_and_startup(tmp_path, factors, slow_output):
    figures, log = run_deck(tmp_path, bias_case(factors, slow_output), "bias.sp")
    assert not spice.failures(log), log
    assert figures["iout_min_ua"] == pytest.approx(50.0, rel=0.002)
    assert figures["iout_max_ua"] == pytest.approx(56.0, rel=0.002)
    assert figures["icore_ua"] == pytest.approx(100.0, rel=0.002)
    assert figures["compliance_shift_pct"] == pytest.approx(1.5, rel=0.02)
    assert figures["startup_failures"] == 0

    # the slow output reaches 90% at 0.2 us ln 10 after the supply passes 2.4 V,
    # which the 10 ns ramp does 0.4 ns before its top
    assert figures["startup_us"] == pytest.approx(0.2 * math.log(10) - 0.0004, abs=0.01)


@needs_ngspice
def test_bias_output_that_never_starts_fails(tmp_path):
    circuit = bias_case([1.0] * 7, 1, stuck_output=4)
    figures, log = run_deck(tmp_path, circuit, "bias.sp")
    assert spice.failures(log)
