#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

BAND = 8
RESET_AT = 30e-9
STOP = 150e-9
CELLS = (("p1", "n1"), ("p2", "n2"), ("p3", "n3"))


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # vctrl at the pump ceiling is the worst case for the active-resistor gates
    vctrl = vdd - 0.25
    loop.compile_logic(workdir, BAND, 2408, 1, 128)
    hints = loop.block_hints(workdir / "hint", "xtop.", BAND, vctrl,
                             ("xbias", "xvco", "xdivider"), ".ic")
    deck = loop.transistor_deck(vctrl, 5e-9, STOP, hints)
    deck = deck.replace("vreset reset_source 0 {vcore}",
                        f"vreset reset_source 0 pwl(0 {{vcore}} {RESET_AT:g} {{vcore}} "
                        f"{RESET_AT + 100e-12:g} 0)")
    saved = " ".join(f"v(xtop.xvco.{node})" for cell in CELLS for node in cell)
    deck = deck.replace("+ v(xtop.p3) v(xtop.p2) v(xtop.p1) v(xtop.p0) i(vavdd) i(vvcore)\n",
                        f"+ v(xtop.xvco.vring) {saved} i(vavdd) i(vvcore)\n", 1)
    deck = deck.replace("write transistors.raw", "write reset.raw")
    deck = deck.replace("+ v(xtop.vco_p) v(xtop.vco_n) v(xtop.p3) v(xtop.p2) v(xtop.p1) v(xtop.p0) "
                        "i(vavdd) i(vvcore)",
                        f"+ v(xtop.xvco.vring) {saved}")
    result = spice.run(deck, "reset", workdir, expect="reset.raw")
    data = spice.read_raw(result.outputs[0])
    t = data["time"]

    gate = data["v(xtop.vctrl)"]
    stress = np.max([gate - np.minimum(data[f"v(xtop.xvco.{p})"], data[f"v(xtop.xvco.{n})"])
                     for p, n in CELLS], axis=0)
    after = t > RESET_AT
    measure.print_figures({
        "vgs_max_v": float(np.max(stress)),
        "vgs_after_reset_max_v": float(np.max(stress[after])),
        "vctrl_end_v": float(gate[-1]),
        "vring_end_v": float(data["v(xtop.xvco.vring)"][-1]),
    })


if __name__ == "__main__":
    main()
