"""CPU seconds of every bench run in a sign-off folder, as each run printed them (cpu_s = N).
Decks print into run.log, command benches into command.log."""
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*cpu_s\s*=\s*([0-9.eE+-]+)\s*$", re.M)


def cpu_seconds(log):
    found = FIGURE.findall(log.read_text(errors="replace"))
    return float(found[-1]) if found else None


def main(folder):
    runs = sorted(path for name in ("run.log", "command.log")
                  for path in Path(folder).glob(f"spec/*/*/{name}"))
    if not runs:
        print(f"cpu report: no run logs under {folder}/spec")
        return 1
    total = 0.0
    missing = []
    print(f"{'bench':<12} {'run':<14} {'cpu_s':>9}")
    for log in runs:
        bench, where = log.parent.parent.name, log.parent.name
        seconds = cpu_seconds(log)
        if seconds is None:
            missing.append(f"{bench}/{where}")
            print(f"{bench:<12} {where:<14} {'no figure':>9}")
            continue
        total += seconds
        print(f"{bench:<12} {where:<14} {seconds:9.1f}")
    print(f"cpu of the bench runs: {total:.0f} s ({total / 60:.1f} CPU-minutes) in {len(runs)} runs"
          + (f", {len(missing)} without a figure: {' '.join(missing)}" if missing else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/lindrel"))
