#!/usr/bin/env python3
# ==============================================================================
# trip_error.py  per-cycle trip error from an ngspice waveform
# ==============================================================================

import argparse
import math
import os
import re
import sys
from array import array
from dataclasses import dataclass

import numpy as np

COLUMNS        = ("time", "v(vin)", "v(vref)", "v(zc)")
LOW_COLUMN     = "v(zc_l)"
DEFAULT_FILE   = "trip.dat"
DEFAULT_PERIOD = 10e-6

# The deck stops on a cycle boundary and the printed stop time can round just
# below it, so a cycle counts as complete within this fraction of a period.
END_SLACK = 1e-6

# Errors within a nanovolt count as equal, so that rounding noise does not
# decide a tie between cycles (the later cycle wins a tie).
TIE_MV = 1e-6


class MeasurementError(Exception):
    pass


@dataclass
class Waveform:
    time: np.ndarray
    vin: np.ndarray
    vref: np.ndarray
    zc: np.ndarray
    zc_l: np.ndarray = None


@dataclass
class Cycle:
    number: int
    edges: int
    time: float = math.nan
    error: float = math.nan
    low_edges: int = None

    @property
    def good(self):
        return self.edges == 1

    @property
    def extra(self):
        return max(0, self.low_edges - 1)


# ------------------------------------------------------------------------------
# Waveform
# ------------------------------------------------------------------------------

def read_waveform(path, low_output=False):
    wanted = COLUMNS + (LOW_COLUMN,) if low_output else COLUMNS
    names = None
    picks = []
    values = array("d")
    previous = -math.inf

    try:
        stream = open(path)
    except OSError as error:
        raise MeasurementError(f"cannot open {path}: {error.strerror}") from None

    with stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields:
                continue

            # header, after any leading comment lines
            if names is None:
                if fields[0].startswith("#"):
                    continue
                names = fields
                missing = [name for name in wanted if name not in names]
                if missing:
                    raise MeasurementError(
                        f"{path} line {number}: header lacks column {', '.join(missing)}"
                        + (", which --extra needs" if LOW_COLUMN in missing else ""))
                picks = [names.index(name) for name in wanted]
                continue

            # data row
            if len(fields) != len(names):
                raise MeasurementError(
                    f"{path} line {number}: {len(fields)} fields, header has {len(names)}")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise MeasurementError(f"{path} line {number}: not a row of numbers") from None
            if not all(map(math.isfinite, row)):
                raise MeasurementError(f"{path} line {number}: NaN or infinite value")
            time = row[picks[0]]
            if time <= previous:
                raise MeasurementError(f"{path} line {number}: time does not increase")
            previous = time
            values.extend(row[index] for index in picks)

    if names is None:
        raise MeasurementError(f"{path} is empty")
    if not values:
        raise MeasurementError(f"{path} has a header but no data rows")

    columns = np.frombuffer(values, dtype=float).reshape(-1, len(wanted)).T
    return Waveform(*columns)


def rising_edges(time, signal, threshold):
    index = np.flatnonzero((signal[:-1] < threshold) & (signal[1:] >= threshold))
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycle_errors(waveform, threshold, start, period, low_threshold=None):
    time = waveform.time
    if start < time[0]:
        raise MeasurementError(f"start {start:g} s lies before the first sample at {time[0]:g} s")
    complete = max(0, math.floor((time[-1] - start) / period + END_SLACK))

    edges = rising_edges(time, waveform.zc, threshold)
    errors = 1e3 * np.interp(edges, time, waveform.vin - waveform.vref)
    slots = np.floor((edges - start) / period).astype(int)

    # ZC_L edges, counted in the same slots as ZC
    low_slots = None
    if low_threshold is not None:
        if waveform.zc_l is None:
            raise MeasurementError(f"the waveform holds no {LOW_COLUMN}")
        low_edges = rising_edges(time, waveform.zc_l, low_threshold)
        low_slots = np.floor((low_edges - start) / period).astype(int)

    cycles = []
    for number in range(1, complete + 1):
        inside = np.flatnonzero(slots == number - 1)
        cycle = Cycle(number, inside.size)
        if cycle.good:
            cycle.time = float(edges[inside[0]])
            cycle.error = float(errors[inside[0]])
        if low_slots is not None:
            cycle.low_edges = int(np.count_nonzero(low_slots == number - 1))
        cycles.append(cycle)
    return cycles


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def window_cycles(cycles, window):
    first, last = window
    if last > len(cycles):
        raise MeasurementError(
            f"cycles {first}:{last} reach beyond the {len(cycles)} complete cycles of the data")
    return cycles[first - 1:last]


def good_errors(cycles, window):
    errors = [cycle.error for cycle in window_cycles(cycles, window) if cycle.good]
    if not errors:
        raise MeasurementError(f"cycles {window[0]}:{window[1]} hold no cycle with exactly one trip")
    return errors


def worst_error(cycles, windows):
    # every window must measure, and the windows are taken in cycle order, so
    # a tie goes to the later cycle whatever order they were given in
    errors = []
    for window in sorted(windows):
        good_errors(cycles, window)
        errors += [cycle.error for cycle in window_cycles(cycles, window) if cycle.good]
    worst = errors[0]
    for error in errors[1:]:
        if abs(error) >= abs(worst) - TIE_MV:
            worst = error
    return worst


def bad_cycles(cycles, windows):
    return sum(not cycle.good for window in windows for cycle in window_cycles(cycles, window))


def extra_edges(cycles, windows):
    return sum(cycle.extra for window in windows for cycle in window_cycles(cycles, window))


def peak_to_peak(cycles, window):
    errors = good_errors(cycles, window)
    return max(errors) - min(errors)


def drift(cycles, first, second):
    return float(np.mean(good_errors(cycles, second)) - np.mean(good_errors(cycles, first)))


def first_trip(cycles):
    return int(window_cycles(cycles, (1, 1))[0].good)


def write_table(cycles, stream):
    low = bool(cycles) and cycles[0].low_edges is not None
    print(f"{'cycle':>6} {'edges':>5} {'time_s':>16} {'error_mv':>10}"
          + (f" {'zc_l_edges':>10}" if low else ""), file=stream)
    for cycle in cycles:
        if cycle.good:
            row = f"{cycle.number:6d} {cycle.edges:5d} {cycle.time:16.9e} {cycle.error:10.4f}"
        else:
            row = f"{cycle.number:6d} {cycle.edges:5d} {'-':>16} {'-':>10}"
        if low:
            row += f" {cycle.low_edges:10d}"
        print(row, file=stream)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def figure_option(windows=None):
    # windows=None takes one or more windows, which must not overlap
    def parse(text):
        name, _, spans = text.partition("=")
        if not re.fullmatch(r"[A-Za-z_]\w*", name):
            raise argparse.ArgumentTypeError(f"no valid figure name in {text!r}")
        matches = [re.fullmatch(r"(\d+):(\d+)", span) for span in spans.split(",")]
        if not all(matches) or windows is not None and len(matches) != windows:
            count = "one or more" if windows is None else str(windows)
            raise argparse.ArgumentTypeError(
                f"{text!r} needs {count} window(s) written as A:B")
        parsed = [(int(match[1]), int(match[2])) for match in matches]
        if any(first < 1 or last < first for first, last in parsed):
            raise argparse.ArgumentTypeError(f"{text!r} needs 1 <= A <= B in every window")
        if windows is None:
            ordered = sorted(parsed)
            if any(later[0] <= earlier[1] for earlier, later in zip(ordered, ordered[1:])):
                raise argparse.ArgumentTypeError(f"{text!r} has overlapping windows")
        return name, parsed
    return parse


def figure_name(text):
    if not re.fullmatch(r"[A-Za-z_]\w*", text):
        raise argparse.ArgumentTypeError(f"{text!r} is no valid figure name")
    return text


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        description="Trip error of every input cycle from an ngspice wrdata file.")
    parser.add_argument("file", nargs="?",
                        help=f"waveform file (default $SIGNOFF_DIR/{DEFAULT_FILE})")
    parser.add_argument("--vdd", type=float, help="supply in V (default $SIGNOFF_VDD)")
    parser.add_argument("--vddl", type=float,
                        help="logic supply in V for ZC_L, with --extra (default $SIGNOFF_VDDL)")
    parser.add_argument("--start", type=float, required=True,
                        help="time in s at which the rise of cycle 1 begins")
    parser.add_argument("--period", type=float, default=DEFAULT_PERIOD,
                        help="cycle period in s (default %(default)g)")
    parser.add_argument("--error", type=figure_option(), action="append", default=[],
                        metavar="NAME=A:B[,C:D...]",
                        help="worst signed error in mV over cycles A to B (and C to D ...)")
    parser.add_argument("--bad", type=figure_option(), action="append", default=[],
                        metavar="NAME=A:B[,C:D...]", help="cycles without exactly one trip")
    parser.add_argument("--extra", type=figure_option(), action="append", default=[],
                        metavar="NAME=A:B[,C:D...]",
                        help="rising ZC_L edges beyond one a cycle, summed over the cycles")
    parser.add_argument("--p2p", type=figure_option(1), action="append", default=[],
                        metavar="NAME=A:B", help="largest minus smallest error in mV")
    parser.add_argument("--drift", type=figure_option(2), action="append", default=[],
                        metavar="NAME=A:B,C:D", help="mean error of C:D minus mean of A:B in mV")
    parser.add_argument("--first", type=figure_name, action="append", default=[],
                        metavar="NAME", help="1 if cycle 1 trips exactly once, else 0")
    parser.add_argument("--table", metavar="FILE", help="per-cycle table, '-' for stderr")
    options = parser.parse_args(argv)

    names = [name for name, _ in
             options.error + options.bad + options.extra + options.p2p + options.drift]
    names += options.first
    if not names and options.table is None:
        parser.error("no figure requested")
    for name in names:
        if names.count(name) > 1:
            parser.error(f"figure {name} is requested more than once")
    if options.period <= 0:
        parser.error("--period must be positive")
    return parser, options


def supply(value, option, variable):
    if value is None:
        text = os.environ.get(variable)
        if not text:
            raise MeasurementError(f"no {option} given and {variable} is not set")
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{variable} {text!r} is not a number") from None
    if not value > 0:
        raise MeasurementError(f"supply {value:g} V is not positive")
    return value


def resolve_inputs(options):
    path = options.file
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasurementError("no waveform file given and SIGNOFF_DIR is not set")
        path = os.path.join(folder, DEFAULT_FILE)

    vdd = supply(options.vdd, "--vdd", "SIGNOFF_VDD")
    vddl = supply(options.vddl, "--vddl", "SIGNOFF_VDDL") if options.extra else None
    return path, vdd, vddl


def millivolts(value):
    # round first, so a value just below zero does not print as -0.0000
    return f"{round(value, 4) + 0.0:.4f}"


def figures(cycles, options):
    results = []
    for name, windows in options.error:
        results.append((name, millivolts(worst_error(cycles, windows))))
    for name, windows in options.bad:
        results.append((name, str(bad_cycles(cycles, windows))))
    for name, windows in options.extra:
        results.append((name, str(extra_edges(cycles, windows))))
    for name, (window,) in options.p2p:
        results.append((name, millivolts(peak_to_peak(cycles, window))))
    for name, (first, second) in options.drift:
        results.append((name, millivolts(drift(cycles, first, second))))
    for name in options.first:
        results.append((name, str(first_trip(cycles))))
    return results


def write_requested_table(cycles, target):
    if target == "-":
        write_table(cycles, sys.stderr)
        return
    try:
        with open(target, "w") as stream:
            write_table(cycles, stream)
    except OSError as error:
        raise MeasurementError(f"cannot write {target}: {error.strerror}") from None


def main(argv=None):
    parser, options = parse_arguments(argv)
    try:
        path, vdd, vddl = resolve_inputs(options)
        waveform = read_waveform(path, low_output=vddl is not None)
        cycles = cycle_errors(waveform, vdd / 2, options.start, options.period,
                              None if vddl is None else vddl / 2)

        # table first, so it is there to debug a figure that fails
        if options.table is not None:
            write_requested_table(cycles, options.table)
        results = figures(cycles, options)
    except MeasurementError as error:
        print(f"{parser.prog}: error: {error}", file=sys.stderr)
        return 1

    for name, value in results:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
