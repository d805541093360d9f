import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure
import spice

OSDI = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"


def needs_ngspice(test):
    """A test that runs ngspice fails, rather than skips, where ngspice or the kit is missing."""
    def checked(*args, **kwargs):
        assert shutil.which("ngspice") is not None, "ngspice is not installed"
        assert OSDI.is_dir(), f"the PDK OSDI models are not under {OSDI}"
        return test(*args, **kwargs)
    checked.__name__ = test.__name__
    checked.__signature__ = __import__("inspect").signature(test)
    return checked

RC_BODY = """\
vin in 0 pulse(0 {vdd} 1n 1p 1p 10n 20n)
x1 in out rc_stage
.control
set filetype=binary
tran 2p 6n
write rc.raw v(in) v(out) i(vin)
let last_out = v(out)[length(time) - 1]
echo last_out = $&last_out
.endc
"""


@pytest.fixture
def corner(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd = 1.0\n.param vcore = 1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rc_stage in out\nr1 in out 1k\nc1 out 0 1p\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return tmp_path / "run"


def write_raw(path, names, rows, flags="real", points=None):
    lines = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data)


# runner

@needs_ngspice
def test_run_writes_deck_and_reads_back(corner):
    result = spice.run(RC_BODY, "rc", corner, timeout=60)

    deck = (corner / "rc.sp").read_text().splitlines()
    assert deck[0] == "lindrel rc"
    assert deck[1] == f'.include "{os.environ["SIGNOFF_HEADER"]}"'
    assert deck[2] == f'.include "{os.environ["SIGNOFF_NETLIST"]}"'
    assert deck[-1] == ".end"
    init = (corner / ".spiceinit").read_text().splitlines()
    assert init[:3] == ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    assert [line.split("/")[-1] for line in init[3:]] == [f"{model}'" for model in spice.OSDI_MODELS]

    vectors = spice.read_raw(result.outputs[0])
    assert set(vectors) == {"time", "v(in)", "v(out)", "i(vin)"}
    time, vin, vout, current = vectors["time"], vectors["v(in)"], vectors["v(out)"], vectors["i(vin)"]
    assert time[0] == 0 and time[-1] == pytest.approx(6e-9) and np.all(np.diff(time) > 0)

    # step through 1 kOhm into 1 pF
    late = time > 1.2e-9
    expected = 1 - np.exp(-(time[late] - 1.0005e-9) / 1e-9)
    assert np.allclose(vout[late], expected, rtol=0, atol=2e-3)
    assert np.allclose(current, -(vin - vout) / 1e3, rtol=0, atol=1e-6)
    assert current[late].max() < 0

    printed = [line for line in result.text.splitlines() if line.startswith("last_out = ")]
    assert float(printed[0].split("=")[1]) == pytest.approx(vout[-1], rel=1e-5)

    energy = 1e-12 * 1.0**2
    assert measure.average_power_mw(time, [(vin, current)], 1e-9, 6e-9) == pytest.approx(
        energy / 5e-9 * 1e3 * 0.9933, rel=3e-3)


@needs_ngspice
def test_run_fails_on_unknown_cell(corner):
    body = RC_BODY.replace("rc_stage", "missing_stage")
    with pytest.raises(spice.SimulationError):
        spice.run(body, "rc", corner, timeout=60)


@needs_ngspice
def test_run_fails_without_output_even_after_a_good_run(corner):
    spice.run(RC_BODY, "rc", corner, timeout=60)
    body = RC_BODY.replace("write rc.raw", "write other.raw")
    with pytest.raises(spice.SimulationError, match="wrote no"):
        spice.run(body, "rc", corner, timeout=60)


@needs_ngspice
def test_run_fails_on_timeout(corner):
    body = RC_BODY.replace("tran 2p 6n", "tran 0.01p 100u")
    with pytest.raises(spice.SimulationError, match="ran past"):
        spice.run(body, "rc", corner, timeout=0.5)


def test_run_needs_corner_files(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.run(RC_BODY, "rc", tmp_path)


def test_failures_in_logs():
    log = "\n".join([
        "Circuit: lindrel loop",
        "phase_error_ps = 3.1",
        "Note: No compatibility mode selected!",
        "Error: unknown subckt: x1 in out missing_stage",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-22",
        "tran simulation(s) aborted",
        "Warning: v1: no DC value, transient time 0 value used",
        "Error: measure  upw  trig(TRIG) : out of interval",
        "Note: No \".plot\", \".print\", or \".fourier\" lines; no simulations run",
        "lindrel_ctrl_cosim.vvp: Unable to open input file.",
    ])
    assert spice.failures(log) == [
        "Error: unknown subckt: x1 in out missing_stage",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-22",
        "tran simulation(s) aborted",
        "Error: measure  upw  trig(TRIG) : out of interval",
        "Note: No \".plot\", \".print\", or \".fourier\" lines; no simulations run",
        "lindrel_ctrl_cosim.vvp: Unable to open input file.",
    ]



PAUSED_LOG = [
    "7 : condition met: stop  when time > 2e-07",
    "doAnalyses: Too many iterations without convergence",
    "",
    "run simulation interrupted",
    "binary raw file \"paused_state.raw\"",
]


def test_failures_excuse_an_expected_pause_only():
    log = "\n".join(PAUSED_LOG)
    assert spice.failures(log, pauses=1) == []
    assert spice.failures(log) == ["doAnalyses: Too many iterations without convergence",
                                   "run simulation interrupted"]

    # a second interruption, or one with no pause before it, still fails the run
    twice = "\n".join(PAUSED_LOG + ["doAnalyses: Too many iterations without convergence",
                                     "run simulation interrupted"])
    assert spice.failures(twice, pauses=1) == ["doAnalyses: Too many iterations without convergence",
                                               "run simulation interrupted"]
    late = "\n".join(PAUSED_LOG[:1] + ["", "", "", "", "run simulation interrupted"])
    assert spice.failures(late, pauses=1) == ["run simulation interrupted"]


def test_failures_excuse_a_second_pause_after_a_resume():
    resumed = PAUSED_LOG + ["4 : condition met: stop  when time > 6e-08",
                            "doAnalyses: pause requested", "", "simulation interrupted"]
    assert spice.failures("\n".join(resumed), pauses=2) == []
    assert spice.failures("\n".join(resumed), pauses=1) == ["doAnalyses: pause requested",
                                                             "simulation interrupted"]


# raw reader

def test_read_raw_synthetic(tmp_path):
    path = tmp_path / "plain.raw"
    rows = [[0.0, 0.1, -1e-3], [1e-9, 0.2, -2e-3], [2e-9, 0.4, -3e-3]]
    write_raw(path, ["time", "V(Out)", "i(vdd)"], rows)
    vectors = spice.read_raw(path)
    assert list(vectors) == ["time", "v(out)", "i(vdd)"]
    assert np.array_equal(vectors["v(out)"], [0.1, 0.2, 0.4])
    assert np.array_equal(vectors["i(vdd)"], [-1e-3, -2e-3, -3e-3])


def test_read_raw_keeps_the_voltages_of_an_operating_point(tmp_path):
    path = tmp_path / "op.raw"
    write_raw(path, ["v(a)", "i(a.xtop.adac)", "i(a.xtop.adac)", "v(xtop.b)"], [[1.2, 1e-12, 2e-12, 0.3]])
    with pytest.raises(spice.RawFileError, match="repeated"):
        spice.read_raw(path)
    vectors = spice.read_raw(path, voltages_only=True)
    assert list(vectors) == ["v(a)", "v(xtop.b)"]
    assert vectors["v(a)"][0] == 1.2 and vectors["v(xtop.b)"][0] == 0.3


def test_read_raw_refuses_a_repeated_voltage(tmp_path):
    path = tmp_path / "op.raw"
    write_raw(path, ["v(a)", "i(v1)", "v(a)"], [[1.2, 1e-3, 0.3]])
    with pytest.raises(spice.RawFileError, match="repeated"):
        spice.read_raw(path, voltages_only=True)


def test_read_raw_rejects_complex(tmp_path):
    path = tmp_path / "ac.raw"
    write_raw(path, ["frequency", "v(out)"], [[1.0, 0.0, 0.5, 0.1]], flags="complex", points=1)
    with pytest.raises(spice.RawFileError, match="complex"):
        spice.read_raw(path)


def test_read_raw_rejects_truncated_and_overlong(tmp_path):
    path = tmp_path / "short.raw"
    write_raw(path, ["time", "v(out)"], [[0.0, 1.0], [1e-9, 2.0]], points=3)
    with pytest.raises(spice.RawFileError, match="truncated"):
        spice.read_raw(path)
    write_raw(path, ["time", "v(out)"], [[0.0, 1.0], [1e-9, 2.0]], points=1)
    with pytest.raises(spice.RawFileError):
        spice.read_raw(path)


def test_read_raw_rejects_garbled_header(tmp_path):
    path = tmp_path / "garbled.raw"
    write_raw(path, ["time", "v(out)"], [[0.0, 1.0]])
    content = path.read_bytes()
    for old, new in [(b"No. Variables: 2", b"No. Variables: two"), (b"\t1\tv(out)", b"\t7\tv(out)"),
                     (b"Flags: real\n", b""), (b"Binary:", b"Values:"), (b"Plotname:", b"Plotname")]:
        path.write_bytes(content.replace(old, new))
        with pytest.raises(spice.RawFileError):
            spice.read_raw(path)


@needs_ngspice
def test_read_raw_truncated_ngspice_file(corner):
    result = spice.run(RC_BODY, "rc", corner, timeout=60)
    raw = result.outputs[0]
    raw.write_bytes(raw.read_bytes()[:-12])
    with pytest.raises(spice.RawFileError, match="truncated"):
        spice.read_raw(raw)


# deck templates

TEMPLATE = """\
bench title
.param stop=6n
.param level=0.5
vin in 0 {level}
.tran 2p {stop}
.end
"""


def test_fill_sets_parameters_and_drops_the_title(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text(TEMPLATE)
    body = spice.fill(template, {"stop": 8e-9, "level": 1.25})
    lines = body.splitlines()
    assert lines[0] == ".param stop=8e-09"
    assert lines[1] == ".param level=1.25"
    assert lines[2:] == TEMPLATE.splitlines()[3:]


def test_fill_keeps_defaults_it_is_not_given(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text(TEMPLATE)
    lines = spice.fill(template, {"level": 2}).splitlines()
    assert lines[:2] == [".param stop=6n", ".param level=2"]


@pytest.mark.parametrize("values", [{"missing": 1.0}, {"stop": "8n"}, {"stop": float("nan")},
                                    {"level": True}])
def test_fill_rejects_unknown_or_bad_values(tmp_path, values):
    template = tmp_path / "bench.sp"
    template.write_text(TEMPLATE)
    with pytest.raises(ValueError):
        spice.fill(template, values)


def test_fill_rejects_a_template_without_title_or_with_a_repeated_parameter(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text(TEMPLATE.split("\n", 1)[1])
    with pytest.raises(ValueError, match="title"):
        spice.fill(template, {"stop": 1e-9})
    template.write_text(TEMPLATE.replace(".param level=0.5", ".param level=0.5\n.param stop=2n"))
    with pytest.raises(ValueError, match="twice"):
        spice.fill(template, {"stop": 1e-9})
    with pytest.raises(FileNotFoundError):
        spice.fill(tmp_path / "absent.sp", {})


@needs_ngspice
def test_filled_deck_runs_with_an_extra_include(corner, tmp_path):
    template = tmp_path / "rc.sp"
    template.write_text("rc step\n.param level=0.8\n" + RC_BODY.replace("pulse(0 {vdd}", "pulse(0 {level}"))
    extra = tmp_path / "extra.spice"
    extra.write_text("* nothing but a comment\n")
    result = spice.run(spice.fill(template, {"level": 0.4}), "rc", corner, timeout=60, includes=[extra])
    assert f'.include "{extra.resolve()}"' in result.deck.read_text().splitlines()[3]
    vout = spice.read_raw(result.outputs[0])["v(out)"]
    assert vout.max() == pytest.approx(0.4 * (1 - np.exp(-5)), rel=2e-2)
