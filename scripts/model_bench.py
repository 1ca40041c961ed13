#!/usr/bin/env python3
# Rastim model bench

import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
from measure import MeasureError, Wave, crossings, first_between, line_fit  # noqa: E402
from stair import source, steps  # noqa: E402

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


def conversion_edges(path, vdd, mode):
    """Edges of each measured conversion: CK, CKD and both pulses, and the column voltages."""
    wave = Wave(path)
    threshold = vdd / 2
    ck = wave.column("v(ck)")
    ck_rises = crossings(wave.time, ck, threshold, True)
    ck_falls = crossings(wave.time, ck, threshold, False)
    ckd_rises = crossings(wave.time, wave.column("v(ckd)"), threshold, True)
    pulses = {}
    for name in ("pulsep", "pulsen"):
        values = wave.column(f"v({name})")
        pulses[name] = (crossings(wave.time, values, threshold, True),
                        crossings(wave.time, values, threshold, False))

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
        handle.write(f"vcm {VCM}\nseed 1\ntau {tau:.6e}\nload {load:.6e}\n")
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

    # Convert the sine
    period = MODES[0]["period"]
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
