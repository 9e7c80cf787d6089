#!/usr/bin/env python3
# ==============================================================================
# plots.py  datasheet plots from a sign-off run
# ==============================================================================

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trip_error  # noqa: E402

CORNERS = {"typical": 3.3, "slow": 3.0, "fast": 3.6}
COLOURS = {"typical": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
FIGURE = {"figsize": (5.0, 3.2), "dpi": 110}


def figures_of(path):
    """Every 'name = number' line of a run's log."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def require(path):
    if not Path(path).is_file():
        raise SystemExit(f"missing input: {path}")
    return path


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    print(f"wrote {target}")


# ------------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------------

def startup_plot(spec, target):
    figure, axis = plt.subplots(**FIGURE)
    for corner, vdd in CORNERS.items():
        for rail, style in [(1, "-"), (0, "--")]:
            path = require(spec / "startup" / f"{corner}_rail_{rail}" / "trip.dat")
            waveform = trip_error.read_waveform(path)
            cycles = trip_error.cycle_errors(waveform, vdd / 2, 5e-6, 10e-6)
            good = [cycle for cycle in cycles if cycle.good]
            axis.plot([cycle.number for cycle in good], [cycle.error for cycle in good],
                      style, color=COLOURS[corner], linewidth=1,
                      label=f"{corner}, VBIAS at {'VDD' if rail else 'VSS'}")
    axis.set_yscale("symlog", linthresh=10)
    axis.axhspan(-12, 12, color="0.9", zorder=0)
    axis.set_xlabel("cycle")
    axis.set_ylabel("trip error (mV)")
    axis.set_title("Start-up at 1 V/us, core extracted, pump schematic", fontsize=9)
    axis.legend(fontsize=6, ncol=2)
    save(figure, target)


def settle_figures(spec):
    """Settled error and supply current of every settle case, by corner."""
    table = {}
    for folder in sorted((spec / "settle").glob("*_slope_*")):
        corner, _, slope = folder.name.partition("_slope_")
        values = figures_of(require(folder / "run.log"))
        values.update(figures_of(require(folder / "post.log")))
        table[(corner, float(slope))] = values
    if not table:
        raise SystemExit(f"no settle runs under {spec}")
    return table


def settled_error_plot(table, model_csv, target):
    figure, axis = plt.subplots(**FIGURE)
    for corner in CORNERS:
        points = sorted((slope, values["trip_error_mv"])
                        for (name, slope), values in table.items() if name == corner)
        axis.plot(*zip(*points), "o-", color=COLOURS[corner], label=f"{corner}, transistors")
    if model_csv:
        with open(require(model_csv)) as stream:
            rows = list(csv.DictReader(stream))
        for corner in CORNERS:
            points = sorted((float(row["slope_vus"]), float(row["error_mv"]))
                            for row in rows if row["corner"] == corner
                            and row.get("frequency_khz", "100") in ("100", "100.0"))
            if points:
                axis.plot(*zip(*points), ":", color=COLOURS[corner], label=f"{corner}, model")
    axis.axhspan(-5, 5, color="0.9", zorder=0)
    axis.set_xlabel("slope (V/us)")
    axis.set_ylabel("settled trip error (mV)")
    axis.set_title("Settled error at 100 kHz: transistors (core extracted,\npump schematic) and model", fontsize=9)
    axis.legend(fontsize=6)
    save(figure, target)


def supply_plot(table, target):
    figure, axis = plt.subplots(**FIGURE)
    for corner in CORNERS:
        points = sorted((slope, values["avg_supply_ua"])
                        for (name, slope), values in table.items() if name == corner)
        axis.plot(*zip(*points), "o-", color=COLOURS[corner], label=corner)
    axis.set_xlabel("slope (V/us)")
    axis.set_ylabel("supply current (uA)")
    axis.set_ylim(bottom=0)
    axis.set_title("Average supply at 100 kHz, core extracted, pump schematic", fontsize=9)
    axis.legend(fontsize=7)
    save(figure, target)


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def stability_plot(sweep_csv, target):
    with open(require(sweep_csv)) as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise SystemExit(f"{sweep_csv} holds no rows")
    figure, axis = plt.subplots(**FIGURE)
    for corner in CORNERS:
        points = sorted((float(row["slope_vus"]), float(row["cycle_gain"]))
                        for row in rows if row["corner"] == corner)
        if not points:
            continue
        axis.plot(*zip(*points), "o-", color=COLOURS[corner], markersize=3, label=corner)
        crit = [float(row["s_crit_f_vus"]) for row in rows if row["corner"] == corner][0]
        axis.axvline(crit, color=COLOURS[corner], linestyle=":", linewidth=1)
    axis.axhline(-1, color="0.5", linewidth=0.8)
    axis.axhline(1, color="0.5", linewidth=0.8)
    axis.set_xscale("log")
    axis.set_xticks([0.2, 0.5, 1, 2, 5])
    axis.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_xlabel("slope (V/us)")
    axis.set_ylabel("error gain per cycle")
    axis.set_title("Model: cycle gain against slope (dotted: S_crit with f)", fontsize=9)
    axis.legend(fontsize=7)
    save(figure, target)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run.")
    parser.add_argument("--spec", default="build/signoff/lookahead/spec",
                        help="spec folder of the macro's sign-off run")
    parser.add_argument("--model-error", help="model's settled error over slope (CSV)")
    parser.add_argument("--model-sweep", help="model's cycle gain over slope (CSV)")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    options = parser.parse_args(argv)

    spec, out = Path(options.spec), Path(options.out)
    startup_plot(spec, out / "startup.png")
    table = settle_figures(spec)
    settled_error_plot(table, options.model_error, out / "settled_error.png")
    supply_plot(table, out / "supply.png")
    if options.model_sweep:
        stability_plot(options.model_sweep, out / "stability.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
