#!/usr/bin/env python3
# ==============================================================================
# make_cases.py  synthetic waveforms with known trip errors
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

VDD    = 3.3
VDDL   = 1.2
VREF   = 1.2
LOW    = 0.2
HIGH   = 1.7
SLOPE  = 0.5e6
FALL   = 100e-9
PERIOD = 10e-6
START  = 1e-6
RESET  = 6.7e-6
EDGE   = 1e-9

RISE  = (HIGH - LOW) / SLOPE
DWELL = (PERIOD - RISE - FALL) / 2
CROSS = (VREF - LOW) / SLOPE

# uneven extra sample times inside each cycle, like an adaptive step
FILLERS = (0.37e-6, 1.1e-6, 1.63e-6, 2.45e-6, 4.2e-6, 5.05e-6, 7.3e-6, 8.8e-6, 9.6e-6)

STANDARD = ("time", "v(vin)", "v(vref)", "v(zc)")
WITH_LOW = ("time", "v(vin)", "v(vref)", "v(zc)", "v(zc_l)")
SHUFFLED = ("time", "v(zc)", "v(vbias)", "v(vref)", "v(vin)")

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
# Each cycle is (kind, error in mV). Trips land where VIN - VREF equals the error.

KNOWN = [("trip", 3.0), ("trip", -2.5), ("exact", 7.25), ("trip", -4.0),
         ("trip", 0.5), ("trip", -6.75), ("trip", 1.0), ("trip", 2.0),
         ("trip", 5.0)]

ORDERS = [("trip", error) for error in
          (5.0, 1.0, -8.0, -8.0, 1.0, 5.0, 8.0, -1.0, -5.0, -5.0, -1.0, 8.0, 4.0, -4.0, -4.0, 4.0)]

BAD = [("trip", 2.0), ("glitch", 1.5), ("none", 0.0), ("trip", -3.0),
       ("touch", 2.5), ("trip", 1.0)]

# extra ZC_L pulses in the low dwell of a cycle, with ZC left alone
RINGS = [("trip", 2.0), ("trip", -1.0, 2), ("trip", 4.0), ("trip", -3.0, 1),
         ("trip", 1.5), ("trip", 0.5)]

CASES = {
    # the last cycle is cut halfway, after its trip
    "known.dat":  (KNOWN, START + 8 * PERIOD + 5e-6, SHUFFLED, True),
    "orders.dat": (ORDERS, START + len(ORDERS) * PERIOD, STANDARD, False),
    "bad.dat":    (BAD, START + len(BAD) * PERIOD, STANDARD, False),
    "rings.dat":  (RINGS, START + len(RINGS) * PERIOD, WITH_LOW, False),
}
RING_TIMES = (7.4e-6, 8.3e-6)


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def input_corners(cycles):
    corners = [(0.0, LOW)]
    for number in range(cycles):
        begin = START + number * PERIOD
        corners += [(begin, LOW), (begin + RISE, HIGH), (begin + RISE + DWELL, HIGH),
                    (begin + RISE + DWELL + FALL, LOW)]
    return corners


def trip_corners(edge, exact):
    # the threshold falls three quarters into a sampled segment, or on a sample
    if exact:
        return [(edge - 4 * EDGE, 0.0), (edge, VDD / 2), (edge + 3 * EDGE, VDD)]
    return [(edge - 4 * EDGE, 0.0), (edge - 1.5 * EDGE, VDD / 2 - 0.6),
            (edge + 0.5 * EDGE, VDD / 2 + 0.2), (edge + 3 * EDGE, VDD)]


def output_corners(cycles, early_pulse):
    corners = [(0.0, 0.0)]
    if early_pulse:
        corners += [(0.3e-6, 0.0), (0.3e-6 + 3 * EDGE, VDD), (0.35e-6, VDD),
                    (0.35e-6 + 3 * EDGE, 0.0)]

    for number, (kind, error, *_) in enumerate(cycles):
        begin = START + number * PERIOD
        if kind == "none":
            continue
        if kind == "glitch":
            pulse = begin + 0.5e-6
            corners += [(pulse, 0.0), (pulse + 3 * EDGE, VDD), (pulse + 50 * EDGE, VDD),
                        (pulse + 53 * EDGE, 0.0)]
        if kind == "touch":
            touch = begin + 1e-6
            corners += [(touch - 4 * EDGE, 0.0), (touch, VDD / 2), (touch + 4 * EDGE, 0.0)]

        edge = begin + CROSS + error * 1e-3 / SLOPE
        corners += trip_corners(edge, kind == "exact")
        corners += [(begin + RESET, VDD), (begin + RESET + 3 * EDGE, 0.0)]
    return corners


def low_corners(cycles):
    corners = []
    for number, (_, _, *extra) in enumerate(cycles):
        begin = START + number * PERIOD
        for pulse in RING_TIMES[:extra[0] if extra else 0]:
            corners += [(begin + pulse, 0.0), (begin + pulse + 3 * EDGE, VDDL),
                        (begin + pulse + 20 * EDGE, VDDL), (begin + pulse + 23 * EDGE, 0.0)]
    return corners


def sample(corners, times):
    points = np.array(corners)
    return np.interp(times, points[:, 0], points[:, 1])


def waveform(cycles, end, early_pulse):
    inputs = input_corners(len(cycles))
    outputs = output_corners(cycles, early_pulse)
    rings = low_corners(cycles)

    times = [time for time, _ in inputs + outputs + rings]
    times += [START + number * PERIOD + filler
              for number in range(len(cycles)) for filler in FILLERS]
    times = np.unique(np.array(times + [0.25e-6, end]))
    times = times[times <= end]

    return {
        "time":     times,
        "v(vin)":   sample(inputs, times),
        "v(vref)":  np.full(times.size, VREF),
        "v(zc)":    sample(outputs, times),
        "v(zc_l)":  sample(outputs, times) * VDDL / VDD
                    + (sample(rings, times) if rings else 0.0),
        "v(vbias)": 1.9 + 0.01 * times / times[-1],
    }


def write_case(path, cycles, end, columns, early_pulse):
    signals = waveform(cycles, end, early_pulse)
    with open(path, "w") as stream:
        stream.write(f"# generated by {Path(__file__).name}, rerun it rather than editing\n")
        stream.write(" " + "".join(f"{name:<23}" for name in columns).rstrip() + "\n")
        for row in zip(*(signals[name] for name in columns)):
            stream.write(" " + "  ".join(f"{value:.15e}" for value in row) + "\n")


def write_cases(folder):
    for name, (cycles, end, columns, early_pulse) in CASES.items():
        write_case(Path(folder) / name, cycles, end, columns, early_pulse)


if __name__ == "__main__":
    write_cases(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
