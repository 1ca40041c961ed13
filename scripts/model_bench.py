#!/usr/bin/env python3
# Rastim model bench

import csv
import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
from measure import MeasureError, Wave, crossings, first_between, line_fit  # noqa: E402
from stair import source, steps  # noqa: E402
from windows import pulse_edges, pwl  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VCM = 0.85
EDGES = ("FP", "FN", "RP", "RN")

# Ranges: clock period, full-scale input and warm-up conversions of the staircase
# The wide staircase is clocked at 20 ns, not 40 ns, because its last edge comes within 6 ns
# of CK and each simulated nanosecond of the staircase deck costs about 0.5 s of CPU.
MODES = {
    0: {"name": "narrow", "period": 10e-9, "full_mv": 300.0, "warmup": 1},
    1: {"name": "wide", "period": 20e-9, "full_mv": 400.0, "warmup": 1},
}

# First CK rising edge of a staircase; the deck starts from its operating point, precharged
FIRST_CK = 2e-9

# Sine record: coherent, 103 cycles in 1024 conversions at 100 MS/s, 90% of the narrow range
SINE_SAMPLES = 1024
SINE_CYCLES = 103
SINE_WARMUP = 4
SINE_SHARE = 0.9

# Window around the EN edge of the ring deck, for the ring's load on EN
RING_EDGE = (1.45e-9, 2.0e-9)

# Gating deck: window pairs of one sign and nearly equal size, as the VTC makes them, after a
# warm-up pair; the first CK_IN rise and the period as in the tdc bench
GATE_PAIRS = [(sign * width, sign * (width + 12)) for sign in (1, -1) for width in range(10, 491, 30)]
GATE_WARMUP = (200, 200)
GATE_FIRST_NS = 2.0
GATE_PERIOD_NS = 10.0

# Grids of the counting law's fit, in ps
GATED_TAU = (0.80, 1.20, 0.005)
DEAD_PS = (0.0, 500.0, 4.0)
LOSS_PS = (-200.0, 250.0, 2.0)

# Chain staircase on transistors, compared code by code with the model
CHAIN_LEVELS = (-300.0, 300.0, 13)
CHAIN_WARMUP = 2

# Starving-current sweep and the fit range of I(v)
SWEEP = (0.55, 1.15, 0.01)
FIT_RANGE = (0.6, 1.1)


class BenchError(Exception):
    pass


def log(text):
    print(f"model: {text}", flush=True)


# Levels of the staircase
def staircase(mode):
    """Differential level and common mode of each measured conversion.

    The two differential levels give the sensitivity. The two common-mode levels move
    both half-inputs to the ends of their range and give each edge's charge and fixed
    delay, so that the differential levels stay a prediction of the model.
    """
    full = MODES[mode]["full_mv"]
    swing = full / 2000.0
    return [(-full, VCM), (full, VCM), (0.0, VCM - swing), (0.0, VCM + swing)]


DIFFERENTIAL = (0, 1)
COMMON = (2, 3)


def sources(mode):
    """Source voltages of every conversion, warm-up first."""
    levels = staircase(mode)
    inputs = [levels[0]] * MODES[mode]["warmup"] + levels
    return [(common + vin / 2000.0, common - vin / 2000.0) for vin, common in inputs]


# ngspice
def deck(template, name, directory, params=None, extra="", substitute=None):
    """Copy a bench template, with the corner's header and cells after its title line."""
    with open(os.path.join(ROOT, "benches", template)) as handle:
        lines = handle.read().splitlines()
    body = "\n".join(lines[1:])
    for key, value in (substitute or {}).items():
        body = body.replace(f"@{key}@", value)
    if "@" in body:
        raise BenchError(f"{template}: a placeholder is left unfilled")
    header = [lines[0],
              f".include {os.environ['SIGNOFF_HEADER']}",
              f".include {os.environ['SIGNOFF_NETLIST']}"]
    for key, value in (params or {}).items():
        header.append(f".param {key}={value}")
    path = os.path.join(directory, name)
    with open(path, "w") as handle:
        handle.write("\n".join(header) + "\n" + extra + "\n" + body + "\n")
    return path


def ngspice(path, directory, outputs):
    log_path = path[:-3] + ".log"
    with open(log_path, "w") as handle:
        result = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=directory,
                                stdout=handle, stderr=subprocess.STDOUT)
    with open(log_path, errors="replace") as handle:
        text = handle.read()
    child = os.times()
    log(f"{os.path.basename(path)}: exit {result.returncode}, CPU of all runs so far "
        f"{child.children_user + child.children_system:.1f} s")
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {path} (exit {result.returncode}); see {log_path}")
    for marker in ("Error", "error:", "Timestep too small", "simulation(s) aborted"):
        if marker in text:
            raise BenchError(f"ngspice reported '{marker}' in {log_path}")

    # A transient fallback leaves latches unsettled, so the deck's start does not count
    if "Transient op started" in text:
        raise BenchError(f"{log_path}: the operating point was found only by the transient fallback")
    for output in outputs:
        target = os.path.join(directory, output)
        if not os.path.isfile(target) or os.path.getsize(target) == 0:
            raise BenchError(f"ngspice wrote no {output} ({log_path})")


# Measurements
def read_columns(path, count):
    """Rows of a wrdata file with a header, as an array of count columns, two rows at least."""
    data = read_columns_rows(path, count)
    if data.shape[0] < 2:
        raise BenchError(f"{path}: fewer than two rows")
    return data


def read_columns_rows(path, count):
    rows = []
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) != count:
            raise BenchError(f"{path}: header has {len(header)} columns, {count} expected")
        for number, line in enumerate(handle, 2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != count:
                raise BenchError(f"{path}: line {number} has {len(fields)} fields")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise BenchError(f"{path}: line {number} is not numeric") from None
    data = np.array(rows).reshape(-1, count)
    if data.shape[0] < 1 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: no rows, or a value that is not finite")
    return data


def read_columns_single(path):
    """The value of a one-point wrdata file."""
    data = read_columns_rows(path, 2)
    if data.shape[0] != 1:
        raise BenchError(f"{path}: {data.shape[0]} rows, one expected")
    return data[0, 1]


def fit_current(volts, amperes):
    """Cubic I(v) about the common mode, and its worst deviation from the sweep in %."""
    inside = (volts >= FIT_RANGE[0] - 1e-9) & (volts <= FIT_RANGE[1] + 1e-9)
    if np.count_nonzero(inside) < 5:
        raise BenchError("the current sweep has fewer than five points in the fit range")
    u = volts[inside] - VCM
    coefficients = np.polyfit(u, amperes[inside], 3)[::-1]
    fitted = np.polyval(coefficients[::-1], u)
    if np.any(amperes[inside] <= 0):
        raise BenchError("the starving current is not positive over the fit range")
    deviation = float(np.max(np.abs(fitted - amperes[inside]) / amperes[inside]) * 100)
    return [float(value) for value in coefficients], deviation


def current_at(coefficients, v):
    u = np.asarray(v, dtype=float) - VCM
    return coefficients[0] + u * (coefficients[1] + u * (coefficients[2] + u * coefficients[3]))


def edge_jitter(noise_path, ampere, duration):
    """RMS time error of an edge from the stage's current noise, in s.

    The charge error of a ramp of length T is the current noise through the window
    (sin(pi f T) / (pi f))^2, integrated over the .noise spectrum; the time error is that
    charge over the current. The transient devices are silent, so this stands in for them.
    """
    data = read_columns(noise_path, 2)
    frequency, density = data[:, 0], data[:, 1]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise BenchError(f"{noise_path}: the frequency column is not rising")
    window = (np.sin(math.pi * frequency * duration) / (math.pi * frequency)) ** 2
    charge = math.sqrt(float(np.trapezoid(density ** 2 * window, frequency)))
    return charge / ampere


def ring_stage_delay(path, vdd):
    """Stage delay from three whole periods after the first, and the charge that EN takes as it rises."""
    wave = Wave(path)
    rises = crossings(wave.time, wave.column("v(tap12)"), vdd / 2, True)
    if rises.size < 5:
        raise BenchError(f"{path}: TAP12 rises {rises.size} times, fewer than five")
    tau = float(rises[4] - rises[1]) / 3 / 26
    inside = (wave.time >= RING_EDGE[0]) & (wave.time <= RING_EDGE[1])
    charge = -float(np.trapezoid(wave.column("i(ven)")[inside], wave.time[inside]))
    if charge <= 0:
        raise BenchError(f"{path}: EN takes no charge as it rises")
    return tau, charge / vdd


def rises_and_falls(wave, column, threshold):
    values = wave.column(column)
    return crossings(wave.time, values, threshold, True), crossings(wave.time, values, threshold, False)


def conversion_edges(path, vdd, mode):
    """Edges of each measured conversion: CK, CKD and both pulses, and the column voltages."""
    wave = Wave(path)
    threshold = vdd / 2
    ck_rises, ck_falls = rises_and_falls(wave, "v(ck)", threshold)
    ckd_rises = crossings(wave.time, wave.column("v(ckd)"), threshold, True)
    pulses = {name: rises_and_falls(wave, f"v({name})", threshold) for name in ("pulsep", "pulsen")}

    warmup = MODES[mode]["warmup"]
    levels = staircase(mode)
    if ck_rises.size < warmup + len(levels):
        raise BenchError(f"{path}: CK rises {ck_rises.size} times, {warmup + len(levels)} needed")

    result = []
    for index in range(len(levels)):
        start = float(ck_rises[warmup + index])
        stop = float(ck_rises[warmup + index + 1]) if warmup + index + 1 < ck_rises.size else float(wave.time[-1])
        where = f"{MODES[mode]['name']} level {index} (CK at {start * 1e9:.3f} ns)"
        fall = first_between(ck_falls, start, stop)
        delayed = first_between(ckd_rises, start, stop)
        if fall is None or delayed is None:
            raise BenchError(f"{where}: CK or CKD is missing")
        times = {"ck": start, "ckd": delayed}
        for name, (rises, falls) in pulses.items():
            rise = first_between(rises, start, fall)
            if rise is None:
                raise BenchError(f"{where}: {name.upper()} does not rise while CK is high")
            drop = first_between(falls, rise, stop)
            if drop is None:
                raise BenchError(f"{where}: {name.upper()} does not fall")
            times[name] = (rise, drop)
        times["vinp"] = wave.value_at("v(vinp)", start)
        times["vinn"] = wave.value_at("v(vinn)", start)
        result.append(times)
    return result


def difference(times):
    rise_p, fall_p = times["pulsep"]
    rise_n, fall_n = times["pulsen"]
    return (rise_n - rise_p) + (fall_p - fall_n)


def fit_edges(conversions, currents):
    """Charge and fixed delay of each edge from the common-mode levels: t = t_fixed + Q / I(v)."""
    result = {}
    for edge in EDGES:
        times, inverse = [], []
        for index in COMMON:
            level = conversions[index]
            if edge == "FP":
                moment, v, kind = level["pulsep"][0] - level["ck"], level["vinp"], "F"
            elif edge == "FN":
                moment, v, kind = level["pulsen"][0] - level["ck"], level["vinn"], "F"
            elif edge == "RP":
                moment, v, kind = level["pulsep"][1] - level["ckd"], level["vinn"], "R"
            else:
                moment, v, kind = level["pulsen"][1] - level["ckd"], level["vinp"], "R"
            times.append(moment)
            inverse.append(1.0 / float(current_at(currents[kind], v)))
        charge, fixed = line_fit(inverse, times)
        if charge <= 0:
            raise BenchError(f"edge {edge}: the fitted charge is not positive ({charge:.3e} C)")
        result[edge] = (charge, fixed)
    return result


def sensitivity(differences_ps, mode):
    levels = staircase(mode)
    vin = [levels[index][0] for index in DIFFERENTIAL]
    slope, _ = line_fit(vin, [differences_ps[index] for index in DIFFERENTIAL])
    return slope


def sensitivity_error(transistor, model):
    """Worst relative error in % of the model's sensitivity over the modes given."""
    if not transistor or sorted(transistor) != sorted(model):
        raise BenchError("the sensitivities of the model and the transistors cover different modes")
    errors = []
    for mode, slope in transistor.items():
        if slope == 0:
            raise BenchError(f"mode {mode}: the transistor sensitivity is zero")
        errors.append(abs(model[mode] - slope) / abs(slope) * 100)
    return max(errors)


def sndr_db(codes, cycles):
    """SNDR of a coherent record: the signal bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    if codes.size < 16 or math.gcd(codes.size, cycles) != 1:
        raise BenchError("the sine record is too short or not coherent")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[cycles]
    rest = float(np.sum(spectrum[1:])) - signal
    if signal <= 0:
        raise BenchError("the sine record holds no signal")
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


# Counting law of the gated ring
WINDOWS = [(kind, sign) for kind in ("lead", "trail") for sign in ("P", "N")]


def effective_window(width, dead, loss):
    """Time that the ring runs for a window: a window no longer than its dead zone does not move
    the ring, and a longer one runs it for its length less the loss (more, where the loss is negative)."""
    width = np.asarray(width, dtype=float)
    return np.where(width > dead, np.maximum(width - loss, 0.0), 0.0)


def run_time(width, kind, law):
    """Time that the ring runs for signed windows of one kind."""
    width = np.asarray(width, dtype=float)
    return np.where(width >= 0, effective_window(np.abs(width), *law[kind, "P"]),
                    effective_window(np.abs(width), *law[kind, "N"]))


def law_counts(lead, trail, tau, law):
    """Leading and total counts of pairs of signed windows; law maps (kind, sign) to (dead zone, loss)."""
    first, second = run_time(lead, "lead", law), run_time(trail, "trail", law)
    return np.floor(first / tau + 1e-9), np.floor((first + second) / tau + 1e-9)


def grid(limits):
    return np.arange(limits[0], limits[1] + limits[2] / 2, limits[2]) * 1e-12


def best_window(widths, before, counts, tau):
    """Dead zone and loss of least count miss for windows of one kind and sign, and the miss.

    before is the time already run ahead of each window. Of a tie, the middle dead zone is
    taken, then the middle loss at it."""
    dead = grid(DEAD_PS)[:, None, None]
    loss = grid(LOSS_PS)[None, :, None]
    run = effective_window(widths[None, None, :], dead, loss)
    misses = np.abs(np.floor((before[None, None, :] + run) / tau + 1e-9) - counts[None, None, :]).sum(axis=2)
    rows, columns = np.nonzero(misses == misses.min())
    row = np.unique(rows)[len(np.unique(rows)) // 2]
    chosen = columns[rows == row]
    column = chosen[len(chosen) // 2]
    return (float(dead[row, 0, 0]), float(loss[0, column, 0])), float(misses.min())


def fit_counting(lead, trail, lead_counts, total_counts, tau):
    """Gated stage delay, and the dead zone and loss of each kind and sign of window, from counted pairs.

    The leading windows fit the counts at BOTH, the trailing ones the counts at CK falling; a
    negative leading count marks a pair without one. The stage delay is the one of least total
    miss, taken from the middle of a tie.
    """
    lead, trail = np.asarray(lead, dtype=float), np.asarray(trail, dtype=float)
    lead_counts, total_counts = np.asarray(lead_counts, dtype=float), np.asarray(total_counts, dtype=float)
    if lead.size < 4 or not (np.any(lead > 0) and np.any(lead < 0) and np.any(trail > 0) and np.any(trail < 0)):
        raise BenchError("the gating deck needs windows of both signs in both places")
    results = []
    for share in np.arange(GATED_TAU[0], GATED_TAU[1] + GATED_TAU[2] / 2, GATED_TAU[2]):
        gated = tau * share
        law, cost = {}, 0.0
        for sign, name in ((1, "P"), (-1, "N")):
            pick = (sign * lead > 0) & (lead_counts >= 0)
            law["lead", name], miss = best_window(np.abs(lead[pick]), np.zeros(np.count_nonzero(pick)),
                                                  lead_counts[pick], gated)
            cost += miss
        leading = run_time(lead, "lead", law)
        for sign, name in ((1, "P"), (-1, "N")):
            pick = sign * trail > 0
            law["trail", name], miss = best_window(np.abs(trail[pick]), leading[pick], total_counts[pick], gated)
            cost += miss
        results.append((cost, gated, law))
    least = min(cost for cost, _, _ in results)
    ties = [entry for entry in results if entry[0] == least]
    _, gated, law = ties[len(ties) // 2]
    return gated, law, least


def tap_crossings(wave, threshold):
    """Times of every transition of the ring's taps, in order."""
    times = [crossings(wave.time, wave.column(f"v(tap{stage})"), threshold, rising)
             for stage in range(13) for rising in (True, False)]
    return np.sort(np.concatenate(times))


def gate_counts(path, vdd, pairs):
    """Windows and counts of each pair of the gating deck: measured a and b, transitions at BOTH and at CK
    falling, and the mean delay of BOTH after the later leading edge."""
    wave = Wave(path)
    threshold = vdd / 2
    ck_rises, ck_falls = rises_and_falls(wave, "v(ck)", threshold)
    both_rises = crossings(wave.time, wave.column("v(both)"), threshold, True)
    edges = {name: rises_and_falls(wave, f"v({name})", threshold) for name in ("pulsep", "pulsen")}
    transitions = tap_crossings(wave, threshold)
    if ck_rises.size < len(pairs) + 1:
        raise BenchError(f"{path}: CK rises {ck_rises.size} times, {len(pairs) + 1} needed")

    lead, trail, lead_counts, total_counts, delays = [], [], [], [], []
    for index in range(len(pairs)):
        start = float(ck_rises[index + 1])
        fall = first_between(ck_falls, start, start + GATE_PERIOD_NS * 1e-9)
        if fall is None:
            raise BenchError(f"{path}: pair {index}: CK does not fall")
        times = {}
        for name, (rises, falls) in edges.items():
            rise = first_between(rises, start, fall)
            drop = first_between(falls, rise, fall) if rise is not None else None
            if rise is None or drop is None:
                raise BenchError(f"{path}: pair {index}: {name.upper()} does not rise and fall while CK is high")
            times[name] = (rise, drop)
        lead.append(times["pulsen"][0] - times["pulsep"][0])
        trail.append(times["pulsep"][1] - times["pulsen"][1])

        # Where the pulses overlap too briefly for BOTH to rise, the logic takes no mid capture,
        # so the pair has no leading count (-1) and fits the trailing law alone.
        both = first_between(both_rises, start, fall)
        if both is None:
            log(f"pair {index}: BOTH does not rise, so the pair has no leading count")
            lead_counts.append(-1)
        else:
            delays.append(both - max(times["pulsep"][0], times["pulsen"][0]))
            lead_counts.append(int(np.count_nonzero((transitions > start) & (transitions < both))))
        total_counts.append(int(np.count_nonzero((transitions > start) & (transitions < fall))))
    if not delays:
        raise BenchError(f"{path}: BOTH rises in no pair")
    return np.array(lead), np.array(trail), np.array(lead_counts), np.array(total_counts), float(np.mean(delays))


def gate_stimulus(pairs, lead_at_ps):
    """Pulse sources of the gating deck, one pair a conversion after the warm-up pair."""
    conversions = [pulse_edges(GATE_FIRST_NS + index * GATE_PERIOD_NS, lead, trail, lead_at_ps)
                   for index, (lead, trail) in enumerate([GATE_WARMUP] + list(pairs))]
    return (pwl("vpp", "pp_s", [pulses[0] for pulses in conversions]) + "\n"
            + pwl("vpn", "pn_s", [pulses[1] for pulses in conversions]) + "\n")


def chain_inputs():
    start, stop, count = CHAIN_LEVELS
    levels = [start + (stop - start) * index / (count - 1) for index in range(count)]
    return [levels[0]] * CHAIN_WARMUP + levels


def chain_codes(table):
    """Input, code and floor(D/tau) of each level of the measured chain table."""
    with open(table, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) != CHAIN_LEVELS[2]:
        raise BenchError(f"{table}: {len(rows)} levels, {CHAIN_LEVELS[2]} expected")
    try:
        return [(float(row["vin_mv"]), int(row["code"]), int(row["expected"])) for row in rows]
    except (KeyError, ValueError):
        raise BenchError(f"{table}: a level lacks its input, code or expected code") from None


# Model runs
def run_model(directory, vvp, params, name, mode, conversions, extra):
    trace = os.path.join(directory, f"{name}.trace")
    command = ["vvp", "-n", vvp, f"+model_params={params}", f"+model_trace={trace}",
               f"+period_ps={MODES[mode]['period'] * 1e12:.3f}", f"+conversions={conversions}",
               f"+first_ps={FIRST_CK * 1e12:.3f}", f"+range={mode}", f"+vcm={VCM}"] + extra
    with open(os.path.join(directory, f"{name}.log"), "w") as handle:
        result = subprocess.run(command, cwd=directory, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"the model run {name} failed (exit {result.returncode})")
    data = read_columns(trace, 12)
    if data.shape[0] != conversions:
        raise BenchError(f"{trace}: {data.shape[0]} conversions, {conversions} expected")
    return data


def main():
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set; run this through signoff")
    directory = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    log(f"corner {corner}, vdd {vdd} V, in {directory}")

    # Sweep the starving current of both stages, and take its noise at the common mode
    path = deck("model_stages.sp", "model_stages.sp", directory, params={"vcm": VCM},
                substitute={"VSTART": str(SWEEP[0]), "VSTOP": str(SWEEP[1]), "VSTEP": str(SWEEP[2])})
    ngspice(path, directory, ["stages_dc.txt", "stages_ac.txt", "stages_noise_f.txt", "stages_noise_r.txt"])
    sweep = read_columns(os.path.join(directory, "stages_dc.txt"), 3)
    load = float(read_columns_single(os.path.join(directory, "stages_ac.txt")))
    if not 10e-15 < load < 5e-12:
        raise BenchError(f"the column load of the two stages reads {load * 1e15:.1f} fF")
    log(f"column load of the two stages {load * 1e15:.1f} fF")
    currents = {}
    for column, kind in ((1, "F"), (2, "R")):
        currents[kind], deviation = fit_current(sweep[:, 0], sweep[:, column])
        log(f"{kind} stage: I(0.85 V) = {currents[kind][0] * 1e6:.3f} uA, slope "
            f"{currents[kind][1] * 1e6:.3f} uA/V, cubic fit within {deviation:.3f} %")
        if deviation > 1.0:
            raise BenchError(f"the cubic I(v) of the {kind} stage is {deviation:.2f} % off its sweep")

    # Measure the ring's stage delay on its own bias
    path = deck("model_ring.sp", "model_ring.sp", directory, substitute={"STOP": "12n"})
    ngspice(path, directory, ["ring.txt"])
    tau, switch_load = ring_stage_delay(os.path.join(directory, "ring.txt"), vdd)
    log(f"ring stage delay {tau * 1e12:.2f} ps, EN load {switch_load * 1e15:.1f} fF")

    # Run the transistor staircase of each mode
    measured = {}
    for mode, setting in MODES.items():
        period = setting["period"]
        levels = sources(mode)
        stop = FIRST_CK + len(levels) * period
        stimulus = "".join(source(name, f"{name}_s", steps(values, FIRST_CK * 1e9, period * 1e9)) + "\n"
                           for name, values in (("vinp", [p for p, _ in levels]), ("vinn", [n for _, n in levels])))
        wave = f"model_{setting['name']}.txt"
        path = deck("model_vtc.sp", f"model_{setting['name']}.sp", directory,
                    params={"period": f"{period * 1e9:g}n", "first": f"{FIRST_CK * 1e9:g}n", "range": mode,
                            "cen": f"{switch_load * 1e15:.2f}f"},
                    extra=stimulus,
                    substitute={"STOP": f"{stop * 1e9:g}n", "WAVE": wave})
        ngspice(path, directory, [wave])
        measured[mode] = conversion_edges(os.path.join(directory, wave), vdd, mode)
        for index, level in enumerate(measured[mode]):
            log(f"{setting['name']} level {index}: vinp {level['vinp']:.4f} V, vinn {level['vinn']:.4f} V, "
                f"D {difference(level) * 1e12:.2f} ps, delta {(level['ckd'] - level['ck']) * 1e12:.1f} ps")

    # Count window pairs through the gating cell and the ring, and fit the counting law
    stop = GATE_FIRST_NS + (len(GATE_PAIRS) + 1.8) * GATE_PERIOD_NS
    # The pulse pairs take the VTC's own width and timing at zero input, so that BOTH lasts as
    # long and the trailing window ends as close to CK falling as in the converter.
    narrow = [measured[0][index] for index in DIFFERENTIAL]
    pulse_width = float(np.mean([(level["pulsep"][1] - level["pulsep"][0] + level["pulsen"][1] - level["pulsen"][0]) / 2
                                 for level in narrow]))
    lead_at = float(np.mean([(level["pulsep"][0] + level["pulsen"][0]) / 2
                             - (FIRST_CK + (MODES[0]["warmup"] + index) * MODES[0]["period"])
                             for index, level in zip(DIFFERENTIAL, narrow)]))
    log(f"pulse width at zero input {pulse_width * 1e12:.1f} ps, leading edges {lead_at * 1e12:.1f} ps after CK_IN")
    path = deck("model_tdc.sp", "model_tdc.sp", directory, params={"pulse_width": f"{pulse_width * 1e12:.1f}p"},
                extra=gate_stimulus(GATE_PAIRS, lead_at * 1e12),
                substitute={"STOP": f"{stop:g}n", "WAVE": "gate.txt"})
    ngspice(path, directory, ["gate.txt"])
    lead, trail, lead_counts, total_counts, both_delay = gate_counts(os.path.join(directory, "gate.txt"), vdd,
                                                                     GATE_PAIRS)
    gated, law, misses = fit_counting(lead, trail, lead_counts, total_counts, tau)
    law_lead, law_total = law_counts(lead, trail, gated, law)
    for index in range(lead.size):
        log(f"pair {index}: a {lead[index] * 1e12:.1f} ps, b {trail[index] * 1e12:.1f} ps, counts {lead_counts[index]} "
            f"and {total_counts[index]}, law {int(law_lead[index])} and {int(law_total[index])}, "
            f"ideal {math.floor(abs(lead[index]) / tau)} and {math.floor((abs(lead[index]) + abs(trail[index])) / tau)}")
    log(f"counting law: gated stage delay {gated * 1e12:.2f} ps, " + ", ".join(
        f"{kind} {sign} dead zone {law[kind, sign][0] * 1e12:.0f} ps and loss {law[kind, sign][1] * 1e12:.0f} ps"
        for kind, sign in WINDOWS) + f"; {misses:.0f} counts missed over {lead.size} pairs; "
        f"BOTH {both_delay * 1e12:.0f} ps after the later leading edge")

    # Fit each edge, and estimate the edge jitter from the noise
    edges = {mode: fit_edges(measured[mode], currents) for mode in MODES}
    deltas = {mode: float(np.mean([level["ckd"] - level["ck"] for level in measured[mode]])) for mode in MODES}
    jitter = {}
    for kind, edge in (("F", "FP"), ("R", "RP")):
        ampere = float(current_at(currents[kind], VCM))
        duration = edges[0][edge][0] / ampere
        jitter[kind] = edge_jitter(os.path.join(directory, f"stages_noise_{kind.lower()}.txt"), ampere, duration)
        log(f"{kind} edge: ramp {duration * 1e12:.1f} ps, jitter {jitter[kind] * 1e12:.3f} ps rms from .noise")
    for mode in MODES:
        for edge in EDGES:
            charge, fixed = edges[mode][edge]
            log(f"{MODES[mode]['name']} {edge}: Q {charge * 1e15:.3f} fC, fixed {fixed * 1e12:.1f} ps")

    # Write the model's parameters for this corner
    params = os.path.join(directory, "model_params.txt")
    with open(params, "w") as handle:
        handle.write(f"# Rastim model parameters at {corner}, written by scripts/model_bench.py\n")
        handle.write(f"vcm {VCM}\nseed 1\ntau {gated:.6e}\nload {load:.6e}\n")
        handle.write(f"both {both_delay:.6e}\n")
        for kind, sign in WINDOWS:
            handle.write(f"window {kind} {sign} {law[kind, sign][0]:.6e} {law[kind, sign][1]:.6e}\n")
        for kind in ("F", "R"):
            handle.write(f"current {kind} " + " ".join(f"{value:.6e}" for value in currents[kind]) + "\n")
            handle.write(f"jitter {kind} {jitter[kind]:.6e}\n")
        for mode in MODES:
            handle.write(f"delta {mode} {deltas[mode]:.6e}\n")
            for edge in EDGES:
                handle.write(f"edge {edge} {mode} {edges[mode][edge][0]:.6e} {edges[mode][edge][1]:.6e}\n")

    # Build the model
    vvp = os.path.join(directory, "rastim_model_run.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(ROOT, "model", "rastim_model_run.sv"),
                             os.path.join(ROOT, "model", "rastim_model.sv")])
    if result.returncode != 0:
        raise BenchError("iverilog could not build the model")

    # Compare the model's sensitivity with the transistors' in both modes
    slopes = {"transistor": {}, "model": {}}
    for mode, setting in MODES.items():
        levels = sources(mode)
        level_file = os.path.join(directory, f"levels_{setting['name']}.txt")
        with open(level_file, "w") as handle:
            handle.writelines(f"{p:.6f} {n:.6f}\n" for p, n in levels)
        trace = run_model(directory, vvp, params, f"model_{setting['name']}_levels", mode, len(levels),
                          [f"+levels={level_file}"])
        trace = trace[setting["warmup"]:]
        if not np.all(trace[:, 3] == 1):
            raise BenchError(f"{setting['name']}: an edge of the model did not fall within its clock phase")
        transistor = sensitivity([difference(level) * 1e12 for level in measured[mode]], mode)
        model = sensitivity(list(trace[:, 4]), mode)
        slopes["transistor"][mode] = transistor
        slopes["model"][mode] = model
        log(f"{setting['name']}: sensitivity {transistor:.4f} ps/mV transistors, {model:.4f} ps/mV model, "
            f"error {sensitivity_error({mode: transistor}, {mode: model}):.3f} %")
        for index in range(len(measured[mode])):
            log(f"{setting['name']} level {index}: D {difference(measured[mode][index]) * 1e12:.2f} ps transistors, "
                f"{trace[index, 4]:.2f} ps model")

    # Compare the model's codes with the transistor chain's over the same staircase
    period = MODES[0]["period"]
    inputs = chain_inputs()
    stop = FIRST_CK + (len(inputs) + 0.8) * period
    values = {"vinp": [VCM + vin / 2000.0 for vin in inputs], "vinn": [VCM - vin / 2000.0 for vin in inputs]}
    stimulus = "".join(source(name, f"{name}_s", steps(points, FIRST_CK * 1e9, period * 1e9)) + "\n"
                       for name, points in values.items())
    path = deck("model_chain.sp", "model_chain.sp", directory,
                params={"period": f"{period * 1e9:g}n", "first": f"{FIRST_CK * 1e9:g}n"}, extra=stimulus,
                substitute={"STOP": f"{stop * 1e9:g}n", "WAVE": "chain.txt", "ROOT": ROOT})
    ngspice(path, directory, ["chain.txt"])
    table = os.path.join(directory, "chain.csv")
    start, end, count = CHAIN_LEVELS
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "measure.py"), "chain",
                             "--wave", os.path.join(directory, "chain.txt"), "--vdd", str(vdd), "--levels", str(count),
                             "--vin-start", f"{start:g}", "--vin-stop", f"{end:g}", "--skip", str(CHAIN_WARMUP),
                             "--tau-period", str(CHAIN_WARMUP), "--table", table], capture_output=True, text=True)
    with open(os.path.join(directory, "chain_measure.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"measure.py could not read the chain staircase (see {directory}/chain_measure.log)")
    transistor_chain = chain_codes(table)
    level_file = os.path.join(directory, "levels_chain.txt")
    with open(level_file, "w") as handle:
        handle.writelines(f"{p:.6f} {n:.6f}\n" for p, n in zip(values["vinp"], values["vinn"]))
    trace = run_model(directory, vvp, params, "model_chain", 0, len(inputs), [f"+levels={level_file}"])
    model_chain = [int(code) for code in trace[CHAIN_WARMUP:, 11]]
    chain_match = 0
    for (vin, code, expected), model_code in zip(transistor_chain, model_chain):
        chain_match = max(chain_match, abs(model_code - code))
        log(f"chain {vin:+.0f} mV: code {code} transistors, {model_code} model, floor(D/tau) {expected}")

    # Convert the sine
    frequency = SINE_CYCLES / (SINE_SAMPLES * period)
    amplitude = SINE_SHARE * MODES[0]["full_mv"] / 1000.0
    trace = run_model(directory, vvp, params, "model_sine", 0, SINE_SAMPLES + SINE_WARMUP,
                      [f"+amplitude={amplitude}", f"+frequency={frequency}"])
    codes = trace[SINE_WARMUP:, 11]
    result = sndr_db(codes, SINE_CYCLES)
    log(f"sine {frequency / 1e6:.4f} MHz, {amplitude * 1000:.0f} mV differential peak, codes {int(codes.min())} "
        f"to {int(codes.max())}, SNDR {result:.2f} dB")
    child = os.times()
    log(f"CPU of the simulations {child.children_user + child.children_system:.1f} s")

    print(f"tau_ps = {tau * 1e12:.3f}")
    print(f"gated_tau_ps = {gated * 1e12:.3f}")
    print(f"chain_match_lsb = {chain_match}")
    print(f"jitter_f_ps = {jitter['F'] * 1e12:.4f}")
    print(f"sndr_db = {result:.3f}")
    print(f"sensitivity_error_pct = {sensitivity_error(slopes['transistor'], slopes['model']):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        print(f"model_bench.py: error: {error}", file=sys.stderr)
        sys.exit(1)
