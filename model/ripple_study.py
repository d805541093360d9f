#!/usr/bin/env python3
"""Supply-ripple study: peak-to-peak phase added at the oscillator by 20 mV peak to peak on each
rail, against the ripple frequency, at one channel.

    python3 model/ripple_study.py PARAMS.json WORKDIR

PARAMS.json is one corner's characterisation (the model bench leaves it as
model/params.json in its run folder). Prints one table row a frequency."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_harness as harness  # noqa: E402

FREQUENCIES_HZ = (10e3, 30e3, 100e3, 300e3, 1e6, 3e6)
AMPLITUDE_V = 0.01
CHANNEL_HZ = 1736.6e6


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    model = harness.Model(sys.argv[1], sys.argv[2])
    print("ripple_khz  avdd_ps  vcore_ps")
    for frequency in FREQUENCIES_HZ:
        # at least three ripple periods and 1920 reference cycles, the first period left out
        periods = max(3, int(1920 * frequency / model.f_ref) + 1)
        result = harness.ripple_jitter(model, CHANNEL_HZ, AMPLITUDE_V, frequency, periods)
        print(f"{frequency / 1e3:10.0f}  {result['avdd'] * 1e12:7.2f}  {result['vcore'] * 1e12:8.2f}",
              flush=True)


if __name__ == "__main__":
    try:
        main()
    except (harness.ModelError, harness.ParameterError, ValueError) as error:
        sys.exit(f"ripple_study: {error}")
