#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(run_folder, output):
    data = np.loadtxt(Path(run_folder) / "lock_transient.csv", delimiter=",")
    time, phase, vctrl = data[:, 0] * 1e6, data[:, 1] * 1e12, data[:, 2]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(time, phase, ".", markersize=2)
    top.set_ylabel("dtc - ref at the PFD (ps)")
    top.grid(True, alpha=0.3)
    bottom.plot(time, vctrl)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    # a loop folder is named after its corner
    corner = Path(run_folder).resolve().name
    figure.suptitle(f"Lock from preset codes, reference 1 ns ahead, 1736.6 MHz, {corner} (settling run)")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
