#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def figures(log_text):
    values = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log_text, re.MULTILINE):
        values[name] = float(value)
    return values


def main(run_folder, output):
    values = figures((Path(run_folder) / "run.log").read_text())
    centre, window = values["vctrl_centre_v"], values["window_v"]
    ends = {"lo": centre - window / 2, "mid": centre, "hi": centre + window / 2}

    figure, axes = plt.subplots(figsize=(6.4, 4.8))
    for band in range(16):
        points = [(ends[end], values[f"f_{end}_b{band}_mhz"]) for end in ("lo", "mid", "hi")
                  if f"f_{end}_b{band}_mhz" in values]
        if not points:
            raise SystemExit(f"band {band} is missing from {run_folder}/run.log")
        axes.plot(*zip(*points), marker="o", markersize=3, label=f"{band}" if band % 3 == 0 else None)
    for limit in (1520, 1900):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("oscillator frequency (MHz)")
    axes.set_title("Tuning curves of the 16 bands, typ, schematic (vco bench)")
    axes.legend(title="band", fontsize=7)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
