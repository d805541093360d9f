#!/usr/bin/env python3
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import model_analysis as analysis  # noqa: E402
import model_harness as harness  # noqa: E402

BANDS_MHZ = ((779.0, 787.0), (863.0, 870.0), (902.0, 928.0))
SPACING_MHZ = 0.2
RECORD_CYCLES = 1280
RIPPLE_AMPLITUDE_V = 0.01
RIPPLE_HZ = 100e3
RIPPLE_PERIODS = 3
STANDBY_S = 1e-3
RELOCK_CYCLES = 1920
COLDSTART_CYCLES = 4096
TRACK_STATE = 7

# one channel in each band, the middle one at the plan's 1736.6 MHz
PROBE_LO_MHZ = (783.0, 868.3, 915.0)


def channels_lo_mhz():
    channels = []
    for low, high in BANDS_MHZ:
        count = int(round((high - low) / SPACING_MHZ))
        channels += [round(low + SPACING_MHZ * k, 1) for k in range(count + 1)]
    return channels


def parameters(workdir):
    """The corner's parameter file from model/characterise.py at this corner or sample, and True
    for characterised, which the loop bench checks."""
    target = workdir / "params.json"
    log = workdir / "characterise.log"
    with open(log, "w") as stream:
        result = subprocess.run([sys.executable, str(ROOT / "model" / "characterise.py"),
                                 str(target)], cwd=ROOT, stdin=subprocess.DEVNULL, stdout=stream,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0 or not target.is_file():
        raise harness.ModelError(f"model/characterise.py failed ({result.returncode}, log {log})")
    return target, True


def loop_figures(model, blocks):
    """Spur, bandwidth and peaking over every channel at its own lock point."""
    records = model.records
    delay = 0.5 / model.f_ref
    r, c1, c2 = (records[key][0] for key in ("filter_r_ohm", "filter_c1_f", "filter_c2_f"))
    worst_spur, worst = -300.0, None
    bandwidths, peakings, unlocked = [], [], 0
    for block in blocks:
        state = block["state"]
        f_vco = block["f_vco_hz"]
        unlocked += state["lock"] != 1
        level, offset = analysis.spur_dbc(block["phase"], model.f_ref, f_vco)
        if level > worst_spur:
            worst_spur, worst = level, (f_vco, offset)
        band, scale = int(state["band"]), int(state["scale"])
        _, kvco = analysis.tuning(records, band, block["vctrl_mean"])
        i_cp = analysis.pump_current(records, scale, block["vctrl_mean"])
        # a lock point on a flat or falling part of the curve has no loop, so its bandwidth
        # counts as zero
        if kvco <= 0 or i_cp <= 0:
            harness.log(f"{f_vco / 2e6:.1f} MHz LO: no loop gain at {block['vctrl_mean']:.3f} V "
                        f"in band {band}")
            bandwidths.append(0.0)
            continue
        bandwidth, peaking = analysis.closed_loop(i_cp, kvco, f_vco / model.f_ref, r, c1, c2, delay)
        bandwidths.append(bandwidth)
        peakings.append(peaking)
    harness.log(f"worst spur {worst_spur:.1f} dBc at {worst[0] / 2e6:.1f} MHz LO, "
                f"{worst[1] / 1e3:.0f} kHz offset")
    figures = {"spur_dbc": worst_spur, "bw_min_mhz": min(bandwidths) / 1e6,
               "bw_max_mhz": max(bandwidths) / 1e6, "unlocked_channels": unlocked,
               "spur_channel_mhz": worst[0] / 2e6}

    # a missing figure fails its row, where a crash would withhold every other figure
    if peakings:
        figures["peaking_db"] = max(peakings)
    else:
        harness.log("no channel has loop gain at its lock point, so no peaking figure")
    return figures


def relock_us(model, f_vco):
    block = model.relock(f_vco, STANDBY_S, RELOCK_CYCLES)
    period = 1.0 / model.f_ref
    settled = analysis.relock_time(block["phase"], model.f_ref)
    finished = settled is not None
    if not finished:
        harness.log(f"{f_vco / 2e6:.1f} MHz LO: no relock within the {RELOCK_CYCLES}-cycle record, "
                    f"so its figure is the record's length")
        settled = RELOCK_CYCLES * period
    # the record starts on the first reference edge after standby falls
    return (settled + period) * 1e6, block["droop_v"], finished


def coldstart_us(model, f_vco):
    """Reset release to lock in the tracking state, which the logic enters once LMS converges."""
    block = model.coldstart(f_vco, COLDSTART_CYCLES)
    samples = np.asarray(block["coldstart"])
    done = (samples[:, 0] == 1) & (samples[:, 1] == TRACK_STATE)
    if not done[-1]:
        harness.log(f"{f_vco / 2e6:.1f} MHz LO: not tracking with lock after {COLDSTART_CYCLES} "
                    f"cycles, so its figure is the record's length")
        return block["record_us"] - block["start_us"] + COLDSTART_CYCLES / model.f_ref * 1e6, False
    if block["state"]["lms_fail"]:
        harness.log(f"{f_vco / 2e6:.1f} MHz LO: cold start ended with lms_fail")
    end = analysis.settle_index(done.astype(float), 0.5, 64)
    return block["record_us"] - block["start_us"] + end / model.f_ref * 1e6, True


def own_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"]) / "model"
    workdir.mkdir(parents=True, exist_ok=True)
    began = time.time()

    began_cpu, began_own = harness.child_seconds(), own_seconds()
    source, _ = parameters(workdir)
    figures = {"charac_cpu_s": harness.child_seconds() - began_cpu}
    model = harness.Model(source, workdir)

    lo = channels_lo_mhz()
    blocks, sweep_cpu = model.sweep([2e6 * f for f in lo], RECORD_CYCLES)
    figures.update(loop_figures(model, blocks))
    figures["cpu_s_per_channel"] = sweep_cpu / len(lo)
    figures["channels"] = len(lo)

    ripple = [harness.ripple_jitter(model, 2e6 * f, RIPPLE_AMPLITUDE_V, RIPPLE_HZ, RIPPLE_PERIODS)
              for f in PROBE_LO_MHZ]
    figures["ripple_avdd_ps"] = max(item["avdd"] for item in ripple) * 1e12
    figures["ripple_vcore_ps"] = max(item["vcore"] for item in ripple) * 1e12

    relocks = [relock_us(model, 2e6 * f) for f in PROBE_LO_MHZ]
    figures["relock_us"] = max(item[0] for item in relocks)
    figures["standby_droop_mv"] = max(abs(item[1]) for item in relocks) * 1e3
    figures["relock_unfinished"] = sum(not item[2] for item in relocks)

    colds = [coldstart_us(model, 2e6 * f) for f in PROBE_LO_MHZ]
    figures["coldstart_us"] = max(item[0] for item in colds)
    figures["coldstart_unfinished"] = sum(not item[1] for item in colds)

    figures["model_cpu_s"] = model.cpu_s
    figures["model_build_cpu_s"] = model.build_cpu_s
    for mode in ("sweep", "ripple", "relock", "coldstart"):
        figures[f"model_{mode}_cpu_s"] = model.cpu_by_mode.get(mode, 0.0)
    figures["cpu_s"] = harness.child_seconds() + own_seconds() - began_cpu - began_own
    figures["bench_minutes"] = (time.time() - began) / 60

    print("model figures: every figure below comes from the real-number model in Verilator, with "
          "parameters characterised through this corner's netlist, not from a "
          "transistor loop", flush=True)
    measure.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (harness.ModelError, harness.ParameterError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
