#!/usr/bin/env python3
# ==============================================================================
# results_table.py  README results table from sign-off values
# ==============================================================================

import argparse
import csv
import functools
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

VIEWS = {"schematic": "schematic", "configured": "extracted", "extracted": "extracted",
         "layout": "extracted"}

# benches whose figure is not a transistor run: the view is the bench's own
BENCH_VIEWS = {"model": "model", "agreement": "model and mixed", "sequencer": "RTL",
               "flow": "routed"}


def load_rows(config):
    """Rows of a configuration, and the names of its drawn cells."""
    rows, drawn = {}, set()
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        with open(ROOT / path, "rb") as stream:
            data = tomllib.load(stream)
        if "include" in data:
            pending.append(Path(data["include"]))
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec
        drawn |= {cell["name"] for cell in data.get("cell", []) if "layout" in cell}
    return rows, drawn


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None and low == -high:
        text = f"±{high:g}"
    elif low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif high is not None:
        text = f"≤ {high:g}"
    else:
        text = f"≥ {low:g}"
    return text + (" (stretch)" if spec.get("stretch") else "")


def number(value):
    return f"{value:.4g}"


HEADER = ["| Row | Limit | Unit | Typical | Least | Greatest | Worst at | View |",
          "|---|---|---|---|---|---|---|---|"]


@functools.lru_cache(maxsize=None)
def bench_cells(spec_folder, bench):
    """Subcircuits that a bench's first run simulated (its cells.spice)."""
    runs = sorted(path for path in (spec_folder / bench).glob("*/cells.spice"))
    if not runs:
        raise SystemExit(f"no cells.spice under {spec_folder / bench}")
    return {line.split()[1].lower() for line in runs[0].read_text().splitlines()
            if line.lower().startswith(".subckt")}


def table(rows, values, drawn=frozenset(), spec_folder=None):
    lines = []
    for name, entries in values.items():
        spec = rows.get(name)
        if spec is None:
            raise SystemExit(f"row {name} of the values is not configured")
        numbers = [value for _, value, _ in entries]
        typical = [value for where, value, _ in entries if where.startswith("typical")]
        low, high = spec.get("min"), spec.get("max")

        def distance(value):
            return max(value - high if high is not None else -1e30,
                       low - value if low is not None else -1e30)

        worst = max(entries, key=lambda entry: distance(entry[1]))
        bench = spec["figure"].split(".")[0]
        if bench in BENCH_VIEWS:
            views = [BENCH_VIEWS[bench]]
        else:
            # In a configuration with drawn cells, sign-off names a bench that
            # also holds an undrawn cell (the pump, the power-down block)
            # "schematic"; its drawn cells are still extracted, so it is "mixed".
            local = VIEWS
            if drawn and bench_cells(spec_folder, bench) & drawn:
                local = dict(VIEWS, schematic="mixed")
            views = sorted({local.get(view, view) for _, _, view in entries})
        sampled = any("sigma" in where for where, _, _ in entries)
        typical_text = "3σ " + " / ".join(map(number, typical)) if sampled else \
            " / ".join(map(number, typical)) or "-"
        lines.append(f"| {name} | {limit_text(spec)} | {spec.get('unit', '')} | "
                     f"{typical_text} | {number(min(numbers))} | {number(max(numbers))} | "
                     f"{worst[0]} | {', '.join(views)} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Markdown table of sign-off figures.")
    parser.add_argument("pairs", nargs="+", metavar="CONFIG=VALUES",
                        help="configuration and the values.csv of its run")
    options = parser.parse_args(argv)

    output = list(HEADER)
    for pair in options.pairs:
        config, _, path = pair.partition("=")
        rows, drawn = load_rows(config)
        values = defaultdict(list)
        with open(path) as stream:
            for record in csv.DictReader(stream):
                values[record["row"]].append(
                    (record["where"], float(record["value"]), record["netlist"]))
        if not values:
            raise SystemExit(f"{path} holds no values")
        output.extend(table(rows, values, drawn, Path(path).parent))
    print("\n".join(output))
    return 0


if __name__ == "__main__":
    sys.exit(main())
