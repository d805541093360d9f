#!/usr/bin/env python3
"""Write model_params_standin.json, the model's parameters at typ typed from the datasheet and
the architecture, for use until the characterisation runs at each corner."""
import json
import math
from pathlib import Path

AVDD = 2.5
WINDOW_LOW = 1.41
WINDOW_HIGH = AVDD - 0.25
CENTRE = 0.5 * (WINDOW_LOW + WINDOW_HIGH)
POINTS = 7
SCALES = (0.7, 0.93, 1.17, 1.4)
I_CP = 100e-6
DTC_LSB = 3.94e-12


def band(number):
    # about 90 MHz a band from 1350 MHz, 250 MHz/V at 1800 MHz, gain spread 2:1 over the window
    centre_hz = 1350e6 + 90e6 * number
    gain = 250e6 * centre_hz / 1800e6
    bend = gain / (3 * (WINDOW_HIGH - CENTRE))
    vctrl = [WINDOW_LOW + (WINDOW_HIGH - WINDOW_LOW) * k / (POINTS - 1) for k in range(POINTS)]
    freq = [centre_hz + gain * (v - CENTRE) + 0.5 * bend * (v - CENTRE) ** 2 for v in vctrl]
    return {"band": number, "vctrl_v": vctrl, "freq_hz": freq, "swing_min_v": 0.8}


def pump(vctrl, scale, up):
    # flat inside the window, falling to zero against the rails, up 2% above dn
    current = I_CP * scale * (1.01 if up else 0.99)
    if up:
        return current * min(1.0, max(0.0, (AVDD - 0.1 - vctrl) / 0.25))
    return current * min(1.0, max(0.0, (vctrl - 0.1) / 0.25))


def main():
    cp_vctrl = [0.1 + 0.1 * k for k in range(24)]
    params = {
        "note": "stand-in for model/characterise.py at typ, typed from the datasheet and the "
                "architecture by tests/cases/standin_params.py; not a simulation",
        "corner": "typ",
        "avdd_v": AVDD,
        "vcore_v": 1.2,
        "temp_c": 27.0,
        "f_ref_hz": 64e6,
        "vco": {
            "window_low_v": WINDOW_LOW,
            "window_high_v": WINDOW_HIGH,
            "precharge_v": 0.74 * AVDD,
            "bands": [band(number) for number in range(16)],
            "push_avdd_hz_per_v": 10e6,
            "push_vcore_hz_per_v": 2e6,
        },
        "divider": {"latency_s": 1.2e-9, "push_vcore_s_per_v": -0.4e-9},
        "dtc": {
            # bow of 1.2 ps over the code range, near the 1.15 ps fundamental of the dtc bench
            "delay_s": [250e-12 + code * DTC_LSB + 1.2e-12 * math.sin(math.pi * code / 255)
                        for code in range(256)],
            "push_vcore_s_per_v": -1.2e-9,
        },
        "ref_buffer": {"delay_s": 1.0e-9, "push_vcore_s_per_v": -0.85e-9},
        "pfd": {"reset_width_s": 0.8e-9, "sampler_offset_s": 90e-12, "trim_step_s": 1.6e-12,
                "trim_zero_code": 128},
        "cp": {
            "vctrl_v": cp_vctrl,
            "up_a": [[pump(v, scale, True) for v in cp_vctrl] for scale in SCALES],
            "dn_a": [[pump(v, scale, False) for v in cp_vctrl] for scale in SCALES],
            "leak_standby_a": 1e-9,
        },
        "lpf": {"r_ohm": 8.5e3, "c1_f": 75.02e-12, "c2_f": 4.02e-12},
    }
    path = Path(__file__).with_name("model_params_standin.json")
    path.write_text(json.dumps(params, indent=1) + "\n")


if __name__ == "__main__":
    main()
