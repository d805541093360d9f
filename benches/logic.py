#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import model_harness as harness  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_params_standin.json"
CHECK = re.compile(r"^check (?P<case>[^:]+): (?P<name>[^:]+): (?P<result>pass|FAIL) \((?P<figures>.*)\)$")
FIGURE = re.compile(r"^(?P<name>[a-z_]+) = (?P<value>-?\d+)$")


class BenchError(RuntimeError):
    pass


def figure(lines, name):
    """The one integer printed as 'name = N' in a tool's output."""
    values = [int(match["value"]) for match in map(FIGURE.match, lines) if match and match["name"] == name]
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines give {name}, one expected")
    return values[0]


def bench_result(lines):
    """Checks of the logic bench by case, and its failure count, after checking that the count,
    the printed failures and the check lines agree. Figure lines pass through unread."""
    if "logic bench finished" not in lines:
        raise BenchError("the logic bench stopped before its end")
    cases = {}
    for line in lines:
        if line.startswith("check "):
            match = CHECK.match(line)
            if not match:
                raise BenchError(f"unreadable check line: {line!r}")
            cases.setdefault(match["case"], []).append((match["name"], match["result"] == "pass",
                                                        match["figures"]))
    checks = sum(len(items) for items in cases.values())
    failed = sum(not passed for items in cases.values() for _, passed, _ in items)
    if checks == 0:
        raise BenchError("the logic bench made no check")
    if figure(lines, "checks") != checks or figure(lines, "failures") != failed:
        raise BenchError(f"the logic bench counts {figure(lines, 'checks')} checks and "
                         f"{figure(lines, 'failures')} failures, its lines {checks} and {failed}")
    return cases, failed


def run(command, log, cwd):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    lines = Path(log).read_text().splitlines()
    if result.returncode != 0:
        raise BenchError(f"{command[0]} returned {result.returncode} (log {log})")
    return lines


def reset_test(workdir):
    binary = workdir / "reset_tb.vvp"
    sources = [str(ROOT / "tests" / "rtl" / "reset_tb.sv")] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary)] + sources,
        workdir / "reset_build.log", workdir)
    return figure(run(["vvp", "-n", str(binary)], workdir / "reset_tb.log", workdir), "reset_unknowns")


def logic_bench(workdir):
    records = harness.load_params(PARAMS)
    params = workdir / "params.txt"
    harness.write_records(records, params)
    sources = [path for path in harness.sources() if not path.endswith("model_bench.sv")]
    sources.append(str(ROOT / "benches" / "logic_bench.sv"))
    binary = workdir / "obj" / "logic_bench"
    run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
         "--timescale", "1fs/1fs", "--top-module", "logic_bench", "-o", "logic_bench",
         "-Mdir", str(workdir / "obj"), "-j", "1"] + sources, workdir / "verilator.log", workdir)
    lines = run([str(binary), f"+params={params}"], workdir / "logic_bench.log", workdir)
    return bench_result(lines) + (lines,)


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    unknowns = reset_test(workdir)
    print(f"reset test (Icarus): {unknowns} output bits unknown at some sample")

    cases, failed, lines = logic_bench(workdir)
    print(f"logic bench around the real-number model, stand-in parameters at typ ({PARAMS.name})")
    for line in lines:
        if line.startswith("figure "):
            print("  " + line[len("figure "):])
    for case, items in cases.items():
        misses = [name for name, passed, _ in items if not passed]
        print(f"  {case}: {len(items) - len(misses)} of {len(items)} checks pass"
              + (f", missed: {'; '.join(misses)}" if misses else ""))
    print(f"reset_unknowns = {unknowns}")
    print(f"failures = {failed}")
    usage = os.times()
    print(f"cpu_s = {usage.user + usage.system + usage.children_user + usage.children_system:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, harness.ParameterError, harness.ModelError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
