#!/usr/bin/env python3
# ==============================================================================
# model_bench.py  block parameters, model runs and model agreement
# ==============================================================================

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trip_error  # noqa: E402

ROOT   = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "model"
OSDI   = ROOT / "build" / "lookahead.osdi"

PARAMETER_FILE = "model_params.json"

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19

# macro bench timing
PERIOD = 10e-6
START  = 5e-6
FALL   = 100e-9

# block bench operating points, as in the decks of benches/model
PUMP_HIGH_S  = 4.5e-6
PUMP_SMALL_V = 5e-3
PUMP_MID_V   = 50e-3
PUMP_LARGE_V = 0.3
BENCH_CCOMP  = 1.8e-12
# The OTA is fitted at the agreement slope, at two tails that bracket the
# settled one (Qsw near 40 fC over tau, and 1.8 times that); the other slopes
# are checks.
DELAY_SLOPE  = 0.5
DELAY_CHARGE = 40e-15
DELAY_TAILS  = (1.0, 1.8)
CHECK_SLOPES = (0.2, 1.0)
CHECK_TAIL   = 1.3

# fits; the tail is fitted within a factor TAIL_FIT_SPAN of Qsw / tau
TAIL_FIT_SPAN = 3.0
CLAMP_FIT_A   = 5e-9
N_PAIR_RANGE  = (1.0, 5.0)

# estimates that no block bench gives: gate load of the diode node, HOLD
# capacitance of the pump input, switch conductance of the sampler
C_SENSE = 80e-15
C_HOLD  = 30e-15
G_ON    = 1e-3

# loop stability sweep
SWEEP_SLOPES    = [0.5 * 2 ** (step / 2) for step in range(11)]
BISECTIONS      = 5
STABLE_CYCLES   = 60
GAIN_WINDOW     = 20
UNSTABLE_GAIN   = -0.97
SETTLED_RMS_MV  = 0.01
SWEEP_VPRED_LOW = -100.0
SWEEP_RAMP_LEAD = 1.0

# fixed-bias comparator against the adaptive one
FIXED_ERROR_MV  = 12.0
FIXED_SLOPE     = 1.0
FIXED_CYCLES    = 3
FIXED_RANGE_A   = (100e-9, 200e-6)
FIXED_STEPS     = 24
ADAPTIVE_SLOPES = (0.2, 0.5, 1.0)

# agreement with the transistors
AGREE_SLOPE  = 0.5
AGREE_CYCLES = 60


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Environment and simulation
# ------------------------------------------------------------------------------

@dataclass
class Setting:
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    corner: str
    temp: float

    @property
    def vt(self):
        return BOLTZMANN * (self.temp + 273.15) / CHARGE


def setting_from_environment(environ=None):
    environ = os.environ if environ is None else environ
    values = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                "SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        text = environ.get(key, "")
        if not text:
            raise BenchError(f"{key} is not set")
        values[key] = text
    try:
        vdd = float(values["SIGNOFF_VDD"])
        temp = float(values["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    setting = Setting(Path(values["SIGNOFF_DIR"]), Path(values["SIGNOFF_HEADER"]),
                      Path(values["SIGNOFF_NETLIST"]), vdd, values["SIGNOFF_CORNER"], temp)
    for path in (setting.header, setting.netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    return setting


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            try:
                value = float(match[2])
            except ValueError:
                raise BenchError(f"figure {match[1]} is not a number: {match[2]!r}") from None
            if not math.isfinite(value):
                raise BenchError(f"figure {match[1]} is not finite: {match[2]!r}")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no value printed for {', '.join(missing)}")
    return found


def run_deck(setting, name, body, parameters, names, netlist=True, osdi=False):
    """Write a deck around a bench body, run ngspice and read its figures."""
    lines = [f"{name} model parameter bench"]
    # the model is loaded by the configuration's [spice] osdi
    if osdi and not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing; run make model")
    lines.append(f".include {setting.header}")
    if netlist:
        lines.append(f".include {setting.netlist}")
    for key, value in parameters.items():
        lines.append(f".param {key}={float(value):.12g}")
        lines.append(f".csparam {key}={{{key}}}")
    lines.append(body)
    lines.append(".end")
    deck = setting.folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")

    log = setting.folder / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=setting.folder,
                                stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    for line in text.splitlines():
        if re.search(r"\b(fatal|aborted|timestep too small)\b", line, re.IGNORECASE):
            raise BenchError(f"{deck}: {line.strip()}")
    try:
        return read_figures(text, names)
    except BenchError as error:
        raise BenchError(f"{deck}: {error}, see {log}") from None


def bench_body(name):
    """A bench body, its project files included by absolute path."""
    text = (BLOCKS / f"{name}.cir").read_text()
    return re.sub(r"^(\.include\s+)(?!/)(\S+)", lambda match: f"{match[1]}{ROOT / match[2]}",
                  text, flags=re.MULTILINE | re.IGNORECASE)


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def read_columns(path, names):
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 2:
        raise BenchError(f"{path} holds no data rows")
    header = rows[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"{path} lacks column {', '.join(missing)}")
    try:
        data = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise BenchError(f"{path} holds a row that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds a short or non-finite row")
    return [data[:, header.index(name)] for name in names]


def fit_tail(source_gate, tail, floor, vt, window):
    """Weak-inversion fit of the adaptive tail, I = I0 exp(kappa (VSG - V0) / VT)."""
    adaptive = tail - floor
    pick = (adaptive > window[0]) & (adaptive < window[1])
    if pick.sum() < 3:
        raise BenchError("fewer than three tail points in the fit range")
    slope, intercept = np.polyfit(source_gate[pick], np.log(adaptive[pick]), 1)
    kappa = slope * vt
    if not 0.3 < kappa <= 1.0:
        raise BenchError(f"tail fit gives kappa = {kappa:.3f}, outside 0.3 to 1")
    v_zero = float(np.mean(source_gate[pick]))
    i_zero = float(math.exp(intercept + slope * v_zero))
    return kappa, i_zero, v_zero


def fit_clamp(tail, lift, threshold=CLAMP_FIT_A):
    """Lifting current against tail above the clamp onset, linear in the excess."""
    lift = np.abs(lift)
    pick = np.abs(lift) > threshold
    if pick.sum() < 2:
        raise BenchError("the clamp never lifts VBIAS in the sweep")
    ratio, offset = np.polyfit(tail[pick], lift[pick], 1)
    if ratio <= 0:
        raise BenchError("clamp lifting current does not rise with the tail")
    return float(ratio), float(-offset / ratio)


def ota_delay(q_sw, tail, slope, n_pair, vt):
    """Thesis section 2.3.1: Qsw = I (2nVT/S) ln cosh(S t / 2nVT), solved for t."""
    scale = 2 * n_pair * vt / slope
    argument = q_sw / (tail * scale)
    # arccosh(exp(a)) without overflow
    return scale * (argument + math.log(1 + math.sqrt(1 - math.exp(-2 * argument))))


def ota_charge(delay, tail, slope, n_pair, vt):
    scale = 2 * n_pair * vt / slope
    u = delay / scale
    return tail * scale * (u + math.log((1 + math.exp(-2 * u)) / 2))


def fit_comparator(points, vt, n_range=N_PAIR_RANGE):
    """Switching charge and pair slope factor from two (slope, tail, delay) points."""
    (slope_a, tail_a, delay_a), (slope_b, tail_b, delay_b) = points

    def mismatch(n_pair):
        q_sw = ota_charge(delay_a, tail_a, slope_a, n_pair, vt)
        return ota_delay(q_sw, tail_b, slope_b, n_pair, vt) - delay_b

    low, high = n_range
    if mismatch(low) * mismatch(high) > 0:
        raise BenchError(f"no pair slope factor from {low} to {high} fits the delays "
                         f"{delay_a * 1e9:.1f} ns and {delay_b * 1e9:.1f} ns")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if mismatch(low) * mismatch(middle) <= 0:
            high = middle
        else:
            low = middle
    n_pair = 0.5 * (low + high)
    return ota_charge(delay_a, tail_a, slope_a, n_pair, vt), n_pair


# ------------------------------------------------------------------------------
# Block benches
# ------------------------------------------------------------------------------

def block_parameters(setting):
    vt = setting.vt
    figures = {}

    # predictor
    predictor = run_deck(setting, "predictor", bench_body("predictor"),
                         {"vdd": setting.vdd, "slope": 0.5},
                         ["tau_ns", "cpred_ff", "rpred_kohm", "rest_offset_mv"])
    figures.update({f"predictor_{key}": value for key, value in predictor.items()})

    # comparator at two tails, and checks at the other slopes
    tau = predictor["tau_ns"] * 1e-9
    runs = [(DELAY_SLOPE, share * DELAY_CHARGE / tau) for share in DELAY_TAILS]
    runs += [(slope, CHECK_TAIL * DELAY_CHARGE / tau) for slope in CHECK_SLOPES]
    measured = []
    threshold = []
    ceiling = []
    for index, (slope, tail) in enumerate(runs):
        result = run_deck(setting, f"comparator_{index + 1}", bench_body("comparator"),
                          {"vdd": setting.vdd, "slope": slope, "itail": tail},
                          ["delay_ns", "threshold_v", "ceiling_v"])
        measured.append((slope * 1e6, tail, result["delay_ns"] * 1e-9))
        threshold.append(result["threshold_v"])
        ceiling.append(result["ceiling_v"])
    q_sw, n_pair = fit_comparator(measured[:2], vt)
    for index, (slope, tail, delay) in enumerate(measured):
        tag = f"{slope / 1e6:g}_{tail * 1e9:.0f}".replace(".", "p")
        figures[f"comparator_delay_{tag}_ns"] = delay * 1e9
        if index >= 2:
            figures[f"comparator_fit_{tag}_ns"] = ota_delay(q_sw, tail, slope, n_pair, vt) * 1e9

    # bias
    bias = run_deck(setting, "bias", bench_body("bias"), {"vdd": setting.vdd},
                    ["floor_na", "ccomp_pf"])
    source_gate, tail, lift = read_columns(setting.folder / "bias_sweep.dat",
                                           ["sg", "tail", "lift"])
    floor = bias["floor_na"] * 1e-9
    centre = q_sw / tau
    kappa, i_zero, v_zero = fit_tail(source_gate, tail, floor, vt,
                                     (centre / TAIL_FIT_SPAN, centre * TAIL_FIT_SPAN))
    k_limit, i_limit = fit_clamp(tail - floor, lift)
    figures.update({"bias_floor_na": bias["floor_na"], "bias_ccomp_pf": bias["ccomp_pf"]})

    # sampler and pump
    pump = run_deck(setting, "pump", bench_body("pump"),
                    {"vdd": setting.vdd, "asmall": PUMP_SMALL_V, "amid": PUMP_MID_V,
                     "alarge": PUMP_LARGE_V, "ccomp": BENCH_CCOMP},
                    ["csamp_ff", "share", "null_mv", "gm_ns", "ipump_na", "out2_ratio",
                     "t_sample_ns", "pedestal_mv"])
    figures.update({f"pump_{key}": value for key, value in pump.items()})

    c_samp = pump["csamp_ff"] * 1e-15
    gm_pump = pump["gm_ns"] * 1e-9
    if c_samp <= 0 or gm_pump <= 0 or pump["share"] <= 0:
        raise BenchError("sampler or pump bench gives a charge or gain that is not positive")
    settled = 1 - math.exp(-PUMP_HIGH_S * gm_pump / (c_samp + C_HOLD))

    c_pred = predictor["cpred_ff"] * 1e-15
    parameters = {
        "c_pred":  c_pred,
        "r_pred":  tau / (5 * c_pred),
        "c_sense": C_SENSE,
        "q_sw":    q_sw,
        "n_pair":  n_pair,
        "v_th":    float(np.mean(threshold)),
        "v_ceil":  float(np.mean(ceiling)),
        "c_samp":  c_samp,
        "g_on":    G_ON,
        "t_samp":  pump["t_sample_ns"] * 1e-9 + c_samp / G_ON,
        "c_hold":  C_HOLD,
        "gm_pump": gm_pump,
        "i_pump":  pump["ipump_na"] * 1e-9,
        "k_out2":  pump["share"] / settled,
        "v_null":  pump["null_mv"] * 1e-3,
        "c_comp":  bias["ccomp_pf"] * 1e-12,
        "i_floor": floor,
        "i_zero":  i_zero,
        "v_zero":  v_zero,
        "kappa":   kappa,
        "i_limit": i_limit,
        "k_limit": k_limit,
    }
    derived = {"tau": tau, "share": pump["share"], "settled_share": settled, "vt": vt}
    return parameters, derived, figures


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

MODEL_BODY = """
VDD      vdd     0       {vdd}
VSRC     vsrc    0       pulse({vbottom} {vtop} {tstart} {(vtop-vbottom)*1u/slope} {tfall} {thigh} {period})
RIN      vsrc    vin     1k
VREF     rsrc    0       {vref}
RREF     rsrc    vref    1k
N1       vin     vref    vbias   zc      vdd     0       lam
.model lam lookahead_model %s
XGD1     gd      zc      vdd     vdd     sg13_hv_pmos w=4u l=0.4u
XGD2     gd      zc      0       0       sg13_hv_nmos w=2u l=0.45u
CGD      zc      0       20f
.ic v(vbias)={vbias0}

.control
set num_threads=1
save vin vref zc vbias
let tstop = tstart + cycles*period + 10n
tran 10n $&tstop
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata %s v(vin) v(vref) v(zc) v(vbias)
let vbias_end = v(vbias)[length(time) - 1]
echo "vbias_end = $&vbias_end"
.endc
"""


@dataclass
class Timing:
    period: float
    high: float
    bottom: float = 0.2

    @staticmethod
    def equal(slope, period=PERIOD, bottom=0.2):
        rise = (1.7 - bottom) * 1e-6 / slope
        return Timing(period, (period - rise - FALL) / 2, bottom)

    @staticmethod
    def light(slope, low=0.5e-6, high=40e-6):
        return Timing(1.5e-6 / slope + FALL + high + low, high)


def model_card(parameters):
    return " ".join(f"{key}={value:.9g}" for key, value in parameters.items())


def run_model(setting, parameters, name, slope, cycles, vbias0, timing=None):
    timing = timing or Timing.equal(slope)
    if timing.high <= 0:
        raise BenchError(f"slope {slope:g} V/us leaves no high dwell in a "
                         f"{timing.period * 1e6:g} us period")
    data = f"{name}.dat"
    body = MODEL_BODY % (model_card(parameters), data)
    figures = run_deck(setting, name, body,
                       {"vdd": setting.vdd, "slope": slope, "tstart": START, "tfall": FALL,
                        "thigh": timing.high, "period": timing.period, "cycles": cycles,
                        "vbias0": vbias0, "vref": 1.2, "vbottom": timing.bottom, "vtop": 1.7},
                       ["vbias_end"], netlist=False, osdi=True)
    try:
        waveform = trip_error.read_waveform(setting.folder / data)
        cycles_found = trip_error.cycle_errors(waveform, setting.vdd / 2, START, timing.period)
    except trip_error.MeasurementError as error:
        raise BenchError(f"{name}: {error}") from None
    if len(cycles_found) < cycles:
        raise BenchError(f"{name}: {len(cycles_found)} complete cycles of {cycles}")
    return cycles_found, figures["vbias_end"]


def settled_error(cycles, last):
    """Worst error of the last 10 cycles, their misses, and their drift from the 10 before."""
    window = (last - 9, last)
    try:
        return (trip_error.worst_error(cycles, [window]), trip_error.bad_cycles(cycles, [window]),
                trip_error.drift(cycles, (last - 19, last - 10), window))
    except trip_error.MeasurementError as error:
        raise BenchError(str(error)) from None


def tail_current(parameters, source_gate, vt):
    return parameters["i_floor"] + parameters["i_zero"] * math.exp(
        parameters["kappa"] * (source_gate - parameters["v_zero"]) / vt)


def source_gate_for(parameters, tail, vt):
    adaptive = tail - parameters["i_floor"]
    if adaptive <= 0:
        return parameters["v_zero"] - 1.0
    return parameters["v_zero"] + vt * math.log(adaptive / parameters["i_zero"]) / parameters["kappa"]


def start_vbias(setting, parameters, derived, slope):
    """VBIAS whose tail makes the OTA delay equal to the predictor advance."""
    tail = parameters["q_sw"] / derived["tau"]
    for _ in range(40):
        delay = ota_delay(parameters["q_sw"], tail, slope * 1e6, parameters["n_pair"], setting.vt)
        tail *= delay / derived["tau"]
    return setting.vdd - source_gate_for(parameters, tail, setting.vt)


# ------------------------------------------------------------------------------
# Loop stability
# ------------------------------------------------------------------------------

def cycle_gain(errors):
    """Least-squares cycle-to-cycle gain of the error about its window mean."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 3 or not np.all(np.isfinite(errors)):
        raise BenchError("a gain needs three or more finite errors")
    deviation = errors - errors.mean()
    if math.sqrt(np.mean(deviation ** 2)) < SETTLED_RMS_MV:
        return 0.0
    return float(np.dot(deviation[1:], deviation[:-1]) / np.dot(deviation[:-1], deviation[:-1]))


def is_unstable(cycles, window=GAIN_WINDOW):
    tail = cycles[-window:]
    if any(not cycle.good for cycle in tail):
        return True
    return cycle_gain([cycle.error for cycle in tail]) <= UNSTABLE_GAIN


def first_unstable(check, slopes=SWEEP_SLOPES, bisections=BISECTIONS):
    """Stepped sweep to the first unstable slope, then a geometric bisection."""
    stable = None
    for slope in slopes:
        if check(slope):
            unstable = slope
            break
        stable = slope
    else:
        raise BenchError(f"the loop stays stable up to {slopes[-1]:g} V/us")
    if stable is None:
        return unstable
    for _ in range(bisections):
        middle = math.sqrt(stable * unstable)
        if check(middle):
            unstable = middle
        else:
            stable = middle
    return unstable


def s_crit(parameters, derived, with_share):
    """Thesis section 2.4: S_crit = 2 VT Ccomp / (tau kappa Csamp), with f if asked."""
    share = derived["share"] if with_share else 1.0
    value = 2 * derived["vt"] * parameters["c_comp"] / (
        derived["tau"] * parameters["kappa"] * parameters["c_samp"] * share)
    return value / 1e6


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def print_figures(figures, stream=sys.stdout):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=stream)


def settle_model(setting, parameters, derived, slope, name, timing=None, cycles=None):
    cycles = cycles or (120 if slope < 0.3 else 80)
    vbias0 = start_vbias(setting, parameters, derived, slope)
    found, vbias = run_model(setting, parameters, name, slope, cycles, vbias0, timing)
    error, bad, drift = settled_error(found, cycles)
    return error, bad, drift, vbias


def write_parameters(setting, parameters, derived, figures):
    record = {"corner": setting.corner, "parameters": parameters, "derived": derived,
              "figures": figures}
    (setting.folder / PARAMETER_FILE).write_text(json.dumps(record, indent=2) + "\n")


def read_parameters(path):
    try:
        record = json.loads(Path(path).read_text())
        return record["parameters"], record["derived"], dict(record["figures"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"cannot read model parameters from {path}: {error}") from None


def command_model(setting, saved=None):
    if saved:
        parameters, derived, figures = read_parameters(saved)
    else:
        parameters, derived, figures = block_parameters(setting)
        write_parameters(setting, parameters, derived, figures)

    # settled errors and tails at the slopes of the specification
    tails = {}
    for slope in ADAPTIVE_SLOPES:
        tag = f"{slope:g}".replace(".", "p")
        error, bad, drift, vbias = settle_model(setting, parameters, derived, slope,
                                                f"model_settle_{tag}")
        tails[slope] = tail_current(parameters, setting.vdd - vbias, setting.vt)
        figures[f"model_error_{tag}_mv"] = error
        figures[f"model_bad_cycles_{tag}"] = bad
        figures[f"model_drift_{tag}_mv"] = drift
        figures[f"model_tail_{tag}_na"] = tails[slope] * 1e9

    # Slope swept up to the first instability. With the bench's ramp from
    # 0.2 V the predictor leaves its range at S tau = 1 V, below S_crit, and
    # the loop then stays stable, so the sweep lets the model's VPRED and the
    # ramp's bottom run below ground. The loop, not the predictor's range,
    # then sets the limit.
    unclamped = dict(parameters, v_low=SWEEP_VPRED_LOW)

    def unstable(slope):
        tag = f"{slope:.4f}".replace(".", "p")
        vbias0 = start_vbias(setting, parameters, derived, slope)
        bottom = 1.2 - slope * derived["tau"] * 1e6 - SWEEP_RAMP_LEAD
        found, _ = run_model(setting, unclamped, f"model_sweep_{tag}", slope,
                             STABLE_CYCLES, vbias0, Timing.equal(slope, bottom=bottom))
        return is_unstable(found)

    s_unstable = first_unstable(unstable)

    # fixed-bias comparator with no predictor: the same OTA on a fixed tail
    fixed = dict(parameters, gain=0.0, k_out2=0.0, i_zero=1e-18, k_limit=0.0)

    def fixed_error(tail):
        run = dict(fixed, i_floor=tail)
        found, _ = run_model(setting, run, "model_fixed", FIXED_SLOPE, FIXED_CYCLES,
                             setting.vdd)
        cycle = found[-1]
        if not cycle.good:
            raise BenchError(f"the fixed-bias comparator at {tail * 1e9:.4g} nA "
                             "does not trip once a cycle")
        return cycle.error

    low, high = FIXED_RANGE_A
    if fixed_error(high) > FIXED_ERROR_MV or fixed_error(low) < FIXED_ERROR_MV:
        raise BenchError("the fixed-bias error does not cross the target in the search range")
    for _ in range(FIXED_STEPS):
        middle = math.sqrt(low * high)
        if fixed_error(middle) > FIXED_ERROR_MV:
            low = middle
        else:
            high = middle
    fixed_tail = math.sqrt(low * high)
    adaptive_tail = max(tails.values())

    figures.update({
        "tau_ns":            derived["tau"] * 1e9,
        "q_sw_fc":           parameters["q_sw"] * 1e15,
        "n_pair":            parameters["n_pair"],
        "threshold_v":       parameters["v_th"],
        "ceiling_v":         parameters["v_ceil"],
        "kappa":             parameters["kappa"],
        "i_limit_na":        parameters["i_limit"] * 1e9,
        "k_limit":           parameters["k_limit"],
        "c_samp_ff":         parameters["c_samp"] * 1e15,
        "c_comp_pf":         parameters["c_comp"] * 1e12,
        "share_f":           derived["share"],
        "settled_share":     derived["settled_share"],
        "k_out2":            parameters["k_out2"],
        "s_unstable_vus":    s_unstable,
        "s_crit_vus":        s_crit(parameters, derived, with_share=False),
        "s_crit_f_vus":      s_crit(parameters, derived, with_share=True),
        "s_crit_floor_vus":  s_crit(parameters, derived, with_share=True)
                             * tails[1.0] / (tails[1.0] - parameters["i_floor"]),
        "fixed_tail_na":     fixed_tail * 1e9,
        "adaptive_tail_na":  adaptive_tail * 1e9,
        "fixed_bias_ratio":  fixed_tail / adaptive_tail,
    })
    print("# fixed_bias_ratio: tail that a fixed-bias comparator with no predictor needs to "
          f"trip within {FIXED_ERROR_MV:g} mV at {FIXED_SLOPE:g} V/us (the top of the input "
          "range, where a fixed delay errs most), over the largest settled model tail at "
          "0.2, 0.5 and 1 V/us")
    print_figures(figures)
    return 0


def command_agreement(setting, saved=None):
    if saved:
        parameters, derived, figures = read_parameters(saved)
    else:
        parameters, derived, figures = block_parameters(setting)
        write_parameters(setting, parameters, derived, figures)

    # model, settled from the tail that matches the advance
    cycles = 120 if AGREE_SLOPE < 0.3 else 80
    model_error, model_bad, model_drift, vbias = settle_model(
        setting, parameters, derived, AGREE_SLOPE, "agreement_model", cycles=cycles)

    # transistors, started where the model settled
    run_deck(setting, "agreement_macro", bench_body("macro"),
             {"vdd": setting.vdd, "slope": AGREE_SLOPE, "period": PERIOD, "tstart": START,
              "cycles": AGREE_CYCLES, "vbias0": vbias},
             ["vbias_end", "time_points"])
    try:
        waveform = trip_error.read_waveform(setting.folder / "macro.dat")
        found = trip_error.cycle_errors(waveform, setting.vdd / 2, START, PERIOD)
    except trip_error.MeasurementError as error:
        raise BenchError(f"transistor run: {error}") from None
    if len(found) < AGREE_CYCLES:
        raise BenchError(f"transistor run: {len(found)} complete cycles of {AGREE_CYCLES}")
    error, bad, drift = settled_error(found, AGREE_CYCLES)

    print(f"# settled error: worst of cycles {cycles - 9} to {cycles} of the model and "
          f"{AGREE_CYCLES - 9} to {AGREE_CYCLES} of the transistors, {AGREE_SLOPE:g} V/us")
    figures = {
        "model_error_mv":        model_error,
        "model_drift_mv":        model_drift,
        "model_bad_cycles":      model_bad,
        "model_vbias_v":         vbias,
        "transistor_error_mv":   error,
        "transistor_drift_mv":   drift,
        "transistor_bad_cycles": bad,
        "error_diff_mv":         abs(model_error - error),
    }
    # how far the transistors start from their own null
    if found[0].good:
        figures["transistor_start_mv"] = found[0].error
    print_figures(figures)
    return 0


COMMANDS = {"model": command_model, "agreement": command_agreement}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model parameter benches and model runs.")
    parser.add_argument("command", choices=sorted(COMMANDS))
    parser.add_argument("--params", help="model parameters saved by an earlier run")
    options = parser.parse_args(argv)
    try:
        setting = setting_from_environment()
        return COMMANDS[options.command](setting, options.params)
    except BenchError as error:
        print(f"{parser.prog}: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
