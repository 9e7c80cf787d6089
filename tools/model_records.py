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


def header_value(text, pattern, what):
    match = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError(f"the corner header gives no {what}")
    return float(match[1])


def corner_setting(folder, corner):
    run = Path(folder) / corner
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long model records over slope and timing.")
    parser.add_argument("folder", help="folder of the model bench runs, one per corner")
    parser.add_argument("corners", nargs="+")
    options = parser.parse_args(argv)
    try:
        rows = []
        for corner in options.corners:
            rows += record_corner(options.folder, corner)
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
