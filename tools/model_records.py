#!/usr/bin/env python3
# ==============================================================================
# model_records.py  settled error of the model over slope and timing
# ==============================================================================

import argparse
import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402
from model_bench import BenchError, Setting, Timing  # noqa: E402

SLOPES      = (0.1, 0.2, 0.5, 1.0, 2.0)
FREQUENCIES = (25e3, 50e3, 100e3, 200e3)
CYCLES      = 120

# converter timing: 200 kHz with equal dwells, and VIN low 0.5 us before each
# ramp and high 40 us after it
HEAVY_SLOPES = (0.5, 1.0)
LIGHT_SLOPES = (0.2, 1.0)

FIELDS = ["corner", "case", "slope_vus", "frequency_khz", "error_mv", "drift_mv",
          "bad_cycles", "tail_na"]

# cycle gain of the error over slope, against S_crit: the model bench's sweep
# (VPRED and the ramp's bottom free to run below ground) at fixed slopes
SWEEP_SLOPES = (0.2, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0)
SWEEP_CYCLES = 60
SWEEP_KICK_V = 0.002   # V times V/us
SWEEP_FIT    = 12
SWEEP_FIELDS = ["corner", "slope_vus", "cycle_gain", "bad_cycles", "s_crit_vus",
                "s_crit_f_vus"]


def header_value(text, pattern, what):
    match = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError(f"the corner header gives no {what}")
    return float(match[1])


def corner_setting(folder, corner):
    run = Path(folder).resolve() / corner
    bench = run / "spec" / "model" / corner
    header = bench / "header.spice"
    try:
        text = header.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {header}: {error.strerror}") from None
    vdd = header_value(text, r"^\.param\s+vdd\s*=\s*(\S+)", "vdd")
    temp = header_value(text, r"^\.temp\s+(\S+)", "temperature")
    records = run / "records"
    records.mkdir(exist_ok=True)
    # the model is loaded by the .spiceinit that the sign-off run wrote
    os.environ["SPICE_USERINIT_DIR"] = str(run / "spice")
    setting = Setting(records, header, header, vdd, corner, temp)
    return setting, bench / model_bench.PARAMETER_FILE


def cases():
    for slope in SLOPES:
        for frequency in FREQUENCIES:
            period = 1 / frequency
            timing = Timing.equal(slope, period=period)
            if timing.high > 0:
                yield "frequency", slope, frequency, timing
    for slope in HEAVY_SLOPES:
        yield "heavy", slope, 200e3, Timing.equal(slope, period=5e-6)
    for slope in LIGHT_SLOPES:
        timing = Timing.light(slope)
        yield "light", slope, 1 / timing.period, timing


def record_corner(folder, corner):
    setting, saved = corner_setting(folder, corner)
    parameters, derived, _ = model_bench.read_parameters(saved)
    rows = []
    for case, slope, frequency, timing in cases():
        tag = f"{case}_{slope:g}_{frequency / 1e3:g}".replace(".", "p")
        error, bad, drift, vbias = model_bench.settle_model(
            setting, parameters, derived, slope, f"record_{tag}", timing, CYCLES)
        tail = model_bench.tail_current(parameters, setting.vdd - vbias, setting.vt)
        rows.append({"corner": corner, "case": case, "slope_vus": slope,
                     "frequency_khz": round(frequency / 1e3, 3), "error_mv": round(error, 4),
                     "drift_mv": round(drift, 4), "bad_cycles": bad,
                     "tail_na": round(tail * 1e9, 2)})
    return rows


def sweep_corner(folder, corner):
    """Small-signal cycle gain of the error at each sweep slope.

    VBIAS starts SWEEP_KICK_V / slope above the delay-matched value, so the
    first errors are a few millivolts at 0.2 V/us and a few tens at the top
    of the sweep, off the settled error. The gain
    is the least-squares ratio of successive errors, taken about the mean of
    the last 10 cycles, over cycles 2 to SWEEP_FIT + 1, before an unstable loop
    reaches its limit cycle.
    """
    setting, saved = corner_setting(folder, corner)
    parameters, derived, _ = model_bench.read_parameters(saved)
    unclamped = dict(parameters, v_low=model_bench.SWEEP_VPRED_LOW)
    crit = model_bench.s_crit(parameters, derived, with_share=False)
    crit_f = model_bench.s_crit(parameters, derived, with_share=True)
    rows = []
    for slope in SWEEP_SLOPES:
        tag = f"{slope:g}".replace(".", "p")
        vbias0 = model_bench.start_vbias(setting, parameters, derived, slope) \
            + SWEEP_KICK_V / slope
        bottom = 1.2 - slope * derived["tau"] * 1e6 - model_bench.SWEEP_RAMP_LEAD
        found, _ = model_bench.run_model(
            setting, unclamped, f"record_sweep_{tag}", slope, SWEEP_CYCLES,
            vbias0, Timing.equal(slope, bottom=bottom))
        bad = sum(1 for cycle in found[1:] if not cycle.good)
        gain = float("nan")
        if bad == 0:
            errors = np.array([cycle.error for cycle in found])
            deviation = errors[1:SWEEP_FIT + 1] - errors[-10:].mean()
            scale = float(np.dot(deviation[:-1], deviation[:-1]))
            gain = float(np.dot(deviation[1:], deviation[:-1]) / scale) if scale > 1e-6 else 0.0
        rows.append({"corner": corner, "slope_vus": slope, "cycle_gain": round(gain, 4),
                     "bad_cycles": bad, "s_crit_vus": round(crit, 4),
                     "s_crit_f_vus": round(crit_f, 4)})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long model records over slope and timing.")
    parser.add_argument("folder", help="folder of the model bench runs, one per corner")
    parser.add_argument("corners", nargs="+")
    options = parser.parse_args(argv)
    try:
        rows, sweep = [], []
        for corner in options.corners:
            rows += record_corner(options.folder, corner)
            sweep += sweep_corner(options.folder, corner)
    except BenchError as error:
        print(f"{parser.prog}: error: {error}", file=sys.stderr)
        return 1

    for case in ("frequency", "heavy", "light"):
        path = Path(options.folder) / f"model_{case}.csv"
        with open(path, "w", newline="") as stream:
            writer = csv.DictWriter(stream, FIELDS)
            writer.writeheader()
            writer.writerows(row for row in rows if row["case"] == case)
        print(f"wrote {path}")
    path = Path(options.folder) / "model_sweep.csv"
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, SWEEP_FIELDS)
        writer.writeheader()
        writer.writerows(sweep)
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
