import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import logic


def bench_lines(checks):
    """Output of the logic bench for (case, name, passed) checks, with its own counts."""
    lines = [f"check {case}: {name}: {'pass' if passed else 'FAIL'} (figures {index})"
             for index, (case, name, passed) in enumerate(checks)]
    lines += [f"checks = {len(checks)}", f"failures = {sum(not passed for _, _, passed in checks)}",
              "logic bench finished"]
    return lines


# figures

def test_figure_reads_the_one_line():
    assert logic.figure(["x", "reset_unknowns = 3", "done"], "reset_unknowns") == 3


def test_figure_missing_fails():
    with pytest.raises(logic.BenchError):
        logic.figure(["reset_unknowns: 0"], "reset_unknowns")


def test_figure_twice_fails():
    with pytest.raises(logic.BenchError):
        logic.figure(["failures = 0", "failures = 0"], "failures")


def test_figure_not_a_number_fails():
    with pytest.raises(logic.BenchError):
        logic.figure(["failures = two"], "failures")


# bench output

def test_failures_counted_by_case():
    lines = bench_lines([("cold start", "locked", True), ("cold start", "band", False),
                         ("standby", "codes kept", True), ("standby", "order", False),
                         ("retune", "locked", True)])
    cases, failed = logic.bench_result(lines)
    assert failed == 2
    assert [name for name, passed, _ in cases["cold start"] if not passed] == ["band"]
    assert [name for name, passed, _ in cases["standby"] if not passed] == ["order"]
    assert all(passed for _, passed, _ in cases["retune"])


def test_failure_last_or_first_is_counted():
    for checks in ([("a", "x", False), ("a", "y", True)], [("a", "x", True), ("a", "y", False)]):
        assert logic.bench_result(bench_lines(checks))[1] == 1


def test_count_that_disagrees_with_the_lines_fails():
    lines = bench_lines([("a", "x", False), ("a", "y", True)])
    lines[lines.index("failures = 1")] = "failures = 0"
    with pytest.raises(logic.BenchError):
        logic.bench_result(lines)


def test_garbled_check_line_fails():
    lines = bench_lines([("a", "x", True)])
    lines[0] = "check a x pass"
    with pytest.raises(logic.BenchError):
        logic.bench_result(lines)


def test_unfinished_bench_fails():
    lines = bench_lines([("a", "x", True)])
    with pytest.raises(logic.BenchError):
        logic.bench_result(lines[:-1])


def test_bench_without_checks_fails():
    with pytest.raises(logic.BenchError):
        logic.bench_result(["checks = 0", "failures = 0", "logic bench finished"])
