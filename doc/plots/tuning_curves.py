#!/usr/bin/env python3
import re
import subprocess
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
    low, high = values["vctrl_low_v"], values["vctrl_high_v"]
    points = 5
    vctrl = [low + k * (high - low) / (points - 1) for k in range(points)]

    figure, axes = plt.subplots(figsize=(6.4, 4.8))
    for band in range(16):
        names = [f"f_v{k}_b{band}_mhz" for k in range(points)]
        missing = [name for name in names if name not in values]
        if missing:
            raise SystemExit(f"{', '.join(missing)} missing from {run_folder}/run.log")
        axes.plot(vctrl, [values[name] for name in names], marker="o", markersize=3,
                  label=f"{band}" if band % 3 == 0 else None)
    for limit in (1520, 1900):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("oscillator frequency (MHz)")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            check=True).stdout.strip()
    axes.set_title(f"Tuning curves of the 16 bands, typ, schematic (vco bench on {commit})")
    axes.legend(title="band", fontsize=7)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
