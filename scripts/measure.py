#!/usr/bin/env python3
# Rastim pulse measurements

import argparse
import csv
import math
import os
import re
import sys

import numpy as np

CODE_COLUMNS = [f"v(code{bit})" for bit in range(6)]
CODE_MIN = -32
CODE_MAX = 31


class MeasureError(Exception):
    pass


class Wave:
    def __init__(self, path):
        self.path = path
        names, rows = read_table(path)
        data = np.array(rows, dtype=float)
        if not np.all(np.isfinite(data)):
            row = int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0])
            raise MeasureError(f"{path}: data row {row + 1} holds a value that is not a finite number")
        self.time = data[:, 0]
        if np.any(np.diff(self.time) < 0):
            raise MeasureError(f"{path}: the time column goes backwards")
        self.columns = {}
        for index, name in enumerate(names):
            self.columns.setdefault(name, data[:, index])

    def column(self, name):
        key = name.lower()
        bare = key[2:-1] if key.startswith("v(") and key.endswith(")") else key
        # accept both v(ck) and a vector made with let, which ngspice writes as ck
        for candidate in (key, f"v({bare})", bare):
            if candidate in self.columns:
                return self.columns[candidate]
        found = " ".join(self.columns)
        raise MeasureError(f"{self.path}: no column {name} (the file has: {found})")

    def value_at(self, name, time):
        return float(np.interp(time, self.time, self.column(name)))


def read_table(path):
    try:
        handle = open(path, encoding="utf-8", errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot open {path}: {error.strerror}") from None

    names = None
    rows = []
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if names is None:
                names = [field.lower() for field in fields]
                if names[0] != "time":
                    raise MeasureError(f"{path}: line {number} is not a wrdata header starting with 'time'")
                continue
            if len(fields) != len(names):
                raise MeasureError(f"{path}: line {number} has {len(fields)} fields, the header has {len(names)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}: line {number} is not numeric: {line.strip()[:60]}") from None

    if names is None:
        raise MeasureError(f"{path}: the file is empty")
    if len(rows) < 2:
        raise MeasureError(f"{path}: the file holds fewer than two time points")
    return names, rows


def crossings(time, values, threshold, rising):
    high = values >= threshold
    if rising:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    start, stop = time[index], time[index + 1]
    low_value, high_value = values[index], values[index + 1]
    return start + (threshold - low_value) * (stop - start) / (high_value - low_value)


def all_crossings(time, values, threshold):
    return np.sort(np.concatenate([crossings(time, values, threshold, True),
                                   crossings(time, values, threshold, False)]))


def between(edges, start, stop):
    return edges[(edges > start) & (edges < stop)]


def first_between(edges, start, stop):
    hits = edges[(edges > start) & (edges < stop)]
    return float(hits[0]) if hits.size else None


def ns(seconds):
    return f"{seconds * 1e9:.4f} ns"


class Level:
    def __init__(self, index, vin_mv, ck_rise, ck_fall, edges):
        self.index = index
        self.vin_mv = vin_mv
        self.ck_rise = ck_rise
        self.ck_fall = ck_fall
        self.rise_p, self.fall_p = edges["pulsep"]
        self.rise_n, self.fall_n = edges["pulsen"]

    @property
    def width_p(self):
        return self.fall_p - self.rise_p

    @property
    def width_n(self):
        return self.fall_n - self.rise_n

    @property
    def lead(self):
        return self.rise_n - self.rise_p

    @property
    def trail(self):
        return self.fall_p - self.fall_n

    @property
    def difference(self):
        return self.lead + self.trail

    @property
    def margin(self):
        return self.ck_fall - max(self.fall_p, self.fall_n)


class Clock:
    def __init__(self, wave, threshold, options):
        ck = wave.column("v(ck)")
        self.rises = crossings(wave.time, ck, threshold, True)
        self.falls = crossings(wave.time, ck, threshold, False)
        self.end = float(wave.time[-1])
        if self.rises.size == 0:
            raise MeasureError(f"{wave.path}: CK never rises through {threshold:.3f} V")

        if options.period is not None:
            self.period = options.period
        elif self.rises.size >= 2:
            self.period = float(self.rises[-1] - self.rises[0]) / (self.rises.size - 1)
        else:
            self.period = None

        # Take the CK edge nearest to --first-period so that a nominal time a few ps off still finds it.
        self.first = 0
        if options.first_period is not None:
            self.first = int(np.searchsorted(self.rises, options.first_period - self.need_period() / 2))
        self.first += options.skip

    def need_period(self):
        if self.period is None:
            raise MeasureError("CK rises only once in the file; give --period")
        return self.period

    def available(self):
        return self.rises.size - self.first

    def rise(self, level):
        return float(self.rises[self.first + level])

    def next_rise(self, level):
        index = self.first + level + 1
        return float(self.rises[index]) if index < self.rises.size else self.end


def level_inputs(options):
    """Inputs of the levels in mV: the even staircase with the added levels in order."""
    added = list(getattr(options, "also", None) or [])
    even = options.levels - len(added)
    if even < 1:
        raise MeasureError(f"{len(added)} added levels leave no even staircase in {options.levels} levels")
    if even == 1:
        inputs = [options.vin_start]
    else:
        step = (options.vin_stop - options.vin_start) / (even - 1)
        inputs = [options.vin_start + level * step for level in range(even)]
    return sorted(inputs + added)


def measure_levels(wave, clock, threshold, options):
    if clock.available() < options.levels:
        raise MeasureError(
            f"{wave.path}: {clock.available()} CK periods from the first one used, fewer than the {options.levels} levels"
        )

    pulses = {}
    for name in ("pulsep", "pulsen"):
        values = wave.column(f"v({name})")
        pulses[name] = (
            values,
            crossings(wave.time, values, threshold, True),
            crossings(wave.time, values, threshold, False),
        )

    # Find the edges of each level
    levels = []
    for index, vin_mv in enumerate(level_inputs(options)):
        start = clock.rise(index)
        stop = clock.next_rise(index)
        where = f"level {index} (CK rise at {ns(start)})"

        ck_fall = first_between(clock.falls, start, stop)
        if ck_fall is None:
            raise MeasureError(f"{where}: CK does not fall before {ns(stop)}; the period is cut short")

        edges = {}
        for name, (values, rises, falls) in pulses.items():
            label = name.upper()
            if np.interp(start, wave.time, values) >= threshold:
                raise MeasureError(f"{where}: {label} is already high at the CK rising edge")
            # A pulse must start while CK is high; one that starts later belongs to the reset phase.
            rise = first_between(rises, start, ck_fall)
            if rise is None:
                raise MeasureError(f"{where}: {label} does not rise before CK falls at {ns(ck_fall)}")
            fall = first_between(falls, rise, stop)
            if fall is None:
                raise MeasureError(f"{where}: {label} does not fall before {ns(stop)}")
            edges[name] = (rise, fall)

        levels.append(Level(index, vin_mv, start, ck_fall, edges))
    return levels


def code_at(wave, time, threshold):
    bits = [wave.value_at(name, time) >= threshold for name in CODE_COLUMNS]
    return sum(int(bit) << position for position, bit in enumerate(bits[:5])) - 32 * int(bits[5])


def read_codes(wave, clock, threshold, levels, options):
    period = clock.need_period()
    codes = []
    for level in levels:
        reading = level.index + options.latency
        if reading >= clock.available():
            raise MeasureError(f"level {level.index}: its code is read in period {reading}, past the end of the file")
        sample = clock.rise(reading) + options.sample * period
        if sample > clock.end:
            raise MeasureError(f"level {level.index}: its code is read at {ns(sample)}, past the end of the file")
        codes.append(code_at(wave, sample, threshold))
    return codes


def ring_tau(wave, threshold, options):
    rises = crossings(wave.time, wave.column(options.ring_col), threshold, True)
    if rises.size < 2:
        raise MeasureError(f"{wave.path}: {options.ring_col} holds fewer than one full period")
    period = float(rises[-1] - rises[0]) / (rises.size - 1)
    return period / (2 * options.stages)


def tap_tau(wave, clock, threshold, options):
    """Mean stage delay from the tap transitions of one CK high phase, inside the gated runs."""
    if options.tau_period >= clock.rises.size:
        raise MeasureError(f"{wave.path}: no CK period {options.tau_period} to take the stage delay from")
    start = float(clock.rises[options.tau_period])
    stop = first_between(clock.falls, start, clock.end + 1)
    if stop is None:
        raise MeasureError(f"{wave.path}: CK does not fall after {ns(start)}, so the stage delay has no window")

    # Merge every tap transition of that phase
    edges = [all_crossings(wave.time, wave.column(f"v(tap{stage})"), threshold) for stage in range(options.stages)]
    times = np.sort(np.concatenate([between(stage_edges, start, stop) for stage_edges in edges]))
    if times.size < 4:
        raise MeasureError(f"{wave.path}: {times.size} tap transitions in the CK period at {ns(start)}, too few for the stage delay")

    # Keep an even number of spacings inside each run and drop the gaps between the windows.
    # A run alternates the tap buffers' rise and fall delays, so an even count averages them out
    # and gaps are judged against the median of neighbouring pairs.
    spacing = np.diff(times)
    pairs = (spacing[:-1] + spacing[1:]) / 2 if spacing.size > 1 else spacing
    gap = spacing >= 2.5 * np.median(pairs)
    inside = []
    run = []
    for value, is_gap in zip(spacing, gap):
        if is_gap:
            inside.extend(run[:len(run) // 2 * 2])
            run = []
        else:
            run.append(value)
    inside.extend(run[:len(run) // 2 * 2])
    inside = np.array(inside)
    if inside.size < 4:
        raise MeasureError(f"{wave.path}: {inside.size} stage spacings inside the gated runs, too few for the stage delay")
    log(f"stage delay from {inside.size} tap spacings in the CK period at {ns(start)}")
    return float(inside.mean())


def expected_code(difference, tau, halve):
    step = 2 * tau if halve else tau
    return min(CODE_MAX, max(CODE_MIN, math.floor(difference / step)))


def line_fit(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    spread = x - x.mean()
    slope = float(np.sum(spread * (y - y.mean())) / np.sum(spread * spread))
    intercept = float(y.mean() - slope * x.mean())
    return slope, intercept


def write_table(path, levels, extra=None):
    names = [
        "level", "vin_mv", "ck_rise_ns", "ck_fall_ns", "rise_p_ns", "fall_p_ns", "rise_n_ns", "fall_n_ns",
        "width_p_ps", "width_n_ps", "a_ps", "b_ps", "d_ps",
    ]
    if extra:
        names += list(extra[0])
    try:
        with open(path, "w", newline="", encoding="utf-8") as handle:
            writer = csv.writer(handle)
            writer.writerow(names)
            for position, level in enumerate(levels):
                times = [level.ck_rise, level.ck_fall, level.rise_p, level.fall_p, level.rise_n, level.fall_n]
                widths = [level.width_p, level.width_n, level.lead, level.trail, level.difference]
                row = [level.index, f"{level.vin_mv:.4f}"]
                row += [f"{value * 1e9:.6f}" for value in times]
                row += [f"{value * 1e12:.4f}" for value in widths]
                if extra:
                    row += list(extra[position].values())
                writer.writerow(row)
    except OSError as error:
        raise MeasureError(f"cannot write {path}: {error.strerror}") from None


def log(text):
    print(text, file=sys.stderr)


def log_levels(levels, extra=None):
    for position, level in enumerate(levels):
        text = (
            f"level {level.index}: vin {level.vin_mv:.3f} mV, width P {level.width_p * 1e12:.3f} ps,"
            f" width N {level.width_n * 1e12:.3f} ps, D {level.difference * 1e12:.3f} ps"
        )
        if extra:
            text += "".join(f", {name} {value}" for name, value in extra[position].items())
        log(text)


def format_figure(name, value, decimals):
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {round(value, decimals) + 0.0:.{decimals}f}"


# Subcommands
def run_lin(wave, clock, threshold, options):
    if options.levels < 2:
        raise MeasureError("lin needs at least two levels")
    if options.vin_start == options.vin_stop:
        raise MeasureError("lin needs --vin-start and --vin-stop to differ")

    levels = measure_levels(wave, clock, threshold, options)
    log_levels(levels)
    vin = np.array([level.vin_mv for level in levels])
    difference = np.array([level.difference * 1e12 for level in levels])

    # Fit D against the input
    slope, intercept = line_fit(vin, difference)
    if slope == 0:
        raise MeasureError("the fitted slope is zero, so linearity has no span")
    span = abs(slope) * (vin.max() - vin.min())
    deviation = np.abs(difference - (slope * vin + intercept))
    worst = int(np.argmax(deviation))
    log(f"fit: {slope:.5f} ps/mV, {intercept:.3f} ps at 0 mV, worst deviation {deviation[worst]:.3f} ps at level {worst}")

    # Check pulse widths and margin
    widths = [width for level in levels for width in (level.width_p, level.width_n)]
    if options.table:
        write_table(options.table, levels)
    return [
        ("linearity_pct", float(deviation.max() / span * 100), 4),
        ("sensitivity_ps_mv", slope, 5),
        ("min_pulse_ps", min(widths) * 1e12, 3),
        ("end_margin_ps", min(level.margin for level in levels) * 1e12, 3),
    ]


def run_offset(wave, clock, threshold, options):
    levels = measure_levels(wave, clock, threshold, options)
    log_levels(levels)
    if len(levels) == 1:
        log("offset_ps is D of level 0")
    else:
        log(f"offset_ps is the mean D of levels 0 to {len(levels) - 1}")
    if options.table:
        write_table(options.table, levels)
    offset = sum(level.difference for level in levels) / len(levels)
    return [("offset_ps", offset * 1e12, 3)]


def run_shift(wave, clock, threshold, options):
    if options.levels != 2:
        raise MeasureError("shift takes exactly two levels")
    levels = measure_levels(wave, clock, threshold, options)
    log_levels(levels)
    log("shift_ps is D of level 1 minus D of level 0")
    if options.table:
        write_table(options.table, levels)
    return [("shift_ps", (levels[1].difference - levels[0].difference) * 1e12, 3)]


def run_chain(wave, clock, threshold, options):
    for name in CODE_COLUMNS:
        wave.column(name)
    if options.tau_ps is not None:
        tau = options.tau_ps * 1e-12
    elif options.ring_col is not None:
        tau = ring_tau(wave, threshold, options)
    else:
        tau = tap_tau(wave, clock, threshold, options)

    # Compare the codes with the quantised D
    levels = measure_levels(wave, clock, threshold, options)
    codes = read_codes(wave, clock, threshold, levels, options)
    expected = [expected_code(level.difference, tau, options.halve) for level in levels]
    extra = [{"expected": want, "code": code} for want, code in zip(expected, codes)]
    log(f"tau {tau * 1e12:.4f} ps, {'wide' if options.halve else 'normal'} mode, latency {options.latency}")
    log_levels(levels, extra)

    error = max(abs(code - want) for code, want in zip(codes, expected))
    non_rising = sum(1 for before, after in zip(codes, codes[1:]) if after <= before)
    clipped = sum(1 for code in codes if code in (CODE_MIN, CODE_MAX))
    span = (codes[-1] - codes[0]) / 2
    if options.table:
        write_table(options.table, levels, extra)
    return [
        ("code_error_lsb", error, 0),
        ("non_rising_steps", non_rising, 0),
        ("clipped_levels", clipped, 0),
        ("span_codes", span, 1),
        ("tau_ps", tau * 1e12, 4),
    ]


def run_startup(wave, clock, threshold, options):
    for name in CODE_COLUMNS:
        wave.column(name)
    period = clock.need_period()

    # Read the code register once in every CK period
    times = []
    codes = []
    for index in range(clock.available()):
        sample = clock.rise(index) + options.sample * period
        if sample > clock.end:
            break
        times.append(clock.rise(index))
        codes.append(code_at(wave, sample, threshold))
    if len(codes) < options.settled + 1:
        raise MeasureError(f"{wave.path}: {len(codes)} codes read, fewer than {options.settled + 1}")
    for time, code in zip(times, codes):
        log(f"CK rise at {ns(time)}: code {code}")

    # Find the first code that stays within 1 LSB of the final one
    final = codes[-1]
    first = len(codes)
    while first > 0 and abs(codes[first - 1] - final) <= 1:
        first -= 1
    if len(codes) - first < options.settled:
        raise MeasureError(
            f"{wave.path}: only the last {len(codes) - first} codes lie within 1 LSB of the final code {final};"
            f" the run ends before {options.settled} settled codes"
        )
    log(f"final code {final}, first code within 1 LSB of it at {ns(times[first])}")
    return [("first_code_ns", times[first] * 1e9, 3), ("final_code", final, 0)]


# TDC bench
TAP_COLUMNS = [f"v(tap{stage})" for stage in range(13)]
LIBERTY_DIR = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
LIBERTY_FILES = {
    "tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "ss_cold": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "ff_hot": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    # crossed corners of make crossed take the nearest Liberty corner
    "ss_hot_low": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "ss_cold_high": "sg13g2_stdcell_slow_1p35V_125C.lib",
    "ss_cold_bcs": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "ff_cold_low": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "ff_cold_high": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "ff_hot_wcs": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "sf_tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "fs_tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "sf_hot_low": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "fs_cold_high": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}


def liberty_groups(text, keyword, name=None):
    # Yield the body of each group KEYWORD (NAME) { ... }, matching its braces
    label = r'\s*' if name is None else rf'\s*"?{re.escape(name)}"?\s*'
    for match in re.finditer(rf"\b{keyword}\s*\({label}\)\s*{{", text):
        depth = 1
        for position in range(match.end(), len(text)):
            if text[position] == "{":
                depth += 1
            elif text[position] == "}":
                depth -= 1
                if depth == 0:
                    yield text[match.end():position]
                    break


def liberty_group(text, keyword, name, where):
    for body in liberty_groups(text, keyword, name):
        return body
    raise MeasureError(f"{where}: no complete group {keyword} ({name})")


def liberty_constraints(path, cell="sg13g2_dfrbp_1", pin="D"):
    """Setup and hold of PIN against the clock in s, from the fastest slews of each table."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot open {path}: {error.strerror}") from None
    unit = re.search(r'\btime_unit\s*:\s*"?([0-9a-z]+)"?', text)
    if unit is None or unit.group(1) not in TIME_UNITS:
        raise MeasureError(f"{path}: no time_unit that this script knows")
    scale = TIME_UNITS[unit.group(1)]

    body = liberty_group(liberty_group(text, "cell", cell, path), "pin", pin, f"{path}: {cell}")
    found = {}
    for timing in liberty_groups(body, "timing"):
        kind = re.search(r"timing_type\s*:\s*(\w+)", timing)
        if kind is None or kind.group(1) not in ("setup_rising", "hold_rising"):
            continue
        firsts = [float(value) for value in re.findall(r'values\s*\(\s*\\?\s*"\s*([-0-9.eE+]+)', timing)]
        if not firsts:
            raise MeasureError(f"{path}: {cell} pin {pin} has a {kind.group(1)} arc without values")
        found[kind.group(1)] = max(firsts) * scale
    for kind in ("setup_rising", "hold_rising"):
        if kind not in found:
            raise MeasureError(f"{path}: {cell} pin {pin} has no {kind} arc")
    return found["setup_rising"], found["hold_rising"]


def corner_liberty(options):
    if options.liberty:
        return options.liberty
    corner = os.environ.get("SIGNOFF_CORNER")
    root = os.environ.get("PDK_ROOT")
    if corner not in LIBERTY_FILES:
        raise MeasureError(f"no Liberty file for corner {corner!r}; give --liberty")
    if not root:
        raise MeasureError("PDK_ROOT is not set; give --liberty")
    return os.path.join(root, LIBERTY_DIR, LIBERTY_FILES[corner])


def stage_delay(edges, start, stop, skip=4):
    """Mean spacing of the tap transitions of a running ring, past its first SKIP transitions."""
    inside = between(edges, start, stop)[skip:]
    # Use an even number of intervals, because rising and falling taps alternate
    if inside.size % 2 == 0:
        inside = inside[1:]
    if inside.size < 9:
        raise MeasureError(f"only {inside.size} tap transitions in the stage delay window from {ns(start)} to {ns(stop)}")
    return float(inside[-1] - inside[0]) / (inside.size - 1)


def count_steps(windows, counts):
    """Window at which the count first reaches k and stays there, as the midpoint of the sweep steps.

    Only counts that the sweep crosses are steps: those that every window reaches already, or
    that none reaches, have no place in the sweep.
    """
    order = np.argsort(windows)
    windows = np.asarray(windows, dtype=float)[order]
    counts = np.asarray(counts)[order]
    steps = []
    for k in range(int(counts.min()) + 1, int(counts.max()) + 1):
        last = np.flatnonzero(counts < k)[-1]
        if last < windows.size - 1:
            steps.append((k, float(windows[last] + windows[last + 1]) / 2))
    return steps


def window_error(steps, tau, stretch):
    """Largest distance of a count step from its ideal place, and the fitted offset of the steps.

    Each sweep conversion holds two windows, each stretched by STRETCH stage delays, so count k is
    ideally reached at a window of (k - 2 * STRETCH) * tau. The offset is the mean of k * tau less
    the step, which is 2 * STRETCH * tau plus twice the stretch error of one window.
    """
    if len(steps) < 3:
        raise MeasureError(f"the sweep shows {len(steps)} count steps, fewer than 3")
    errors = [window - (k - 2 * stretch) * tau for k, window in steps]
    worst = int(np.argmax(np.abs(errors)))
    offset = float(np.mean([k * tau - window for k, window in steps]))
    return abs(errors[worst]), offset, steps[worst][0]


def paired_skew(en_rises, en_falls, enb_rises, enb_falls):
    """Largest skew between each EN edge and the opposite ENB edge of the same window, and the unpaired edges.

    The edges of one conversion are paired in order: EN rising with ENB falling, EN falling with
    ENB rising. When the two lines have different numbers of edges, a window moved one line
    alone, so the conversion's edges count as unpaired and give no skew.
    """
    if en_rises.size != enb_falls.size or en_falls.size != enb_rises.size:
        unpaired = abs(int(en_rises.size) - int(enb_falls.size)) + abs(int(en_falls.size) - int(enb_rises.size))
        return None, unpaired
    skews = np.concatenate([np.abs(en_rises - enb_falls), np.abs(en_falls - enb_rises)])
    return (float(skews.max()) if skews.size else None), 0


def run_tdc(wave, clock, threshold, options):
    for name in CODE_COLUMNS + TAP_COLUMNS + ["v(both)", "en", "enb"]:
        wave.column(name)
    setup, hold = liberty_constraints(corner_liberty(options))
    log(f"flip-flop setup {setup * 1e12:.1f} ps, hold {hold * 1e12:.1f} ps (a negative hold is taken as 0)")
    hold = max(hold, 0.0)

    options.levels = 1 + options.code_levels + options.sweep_levels
    levels = measure_levels(wave, clock, threshold, options)
    codes = read_codes(wave, clock, threshold, levels, options)
    taps = [wave.column(name) for name in TAP_COLUMNS]
    tap_edges = np.sort(np.concatenate([all_crossings(wave.time, values, threshold) for values in taps]))
    both_rises = crossings(wave.time, wave.column("v(both)"), threshold, True)
    enable = {name: (crossings(wave.time, wave.column(name), threshold, True),
                     crossings(wave.time, wave.column(name), threshold, False)) for name in ("en", "enb")}

    # Measure the stage delay while EN is high in the long leading window of level 0
    first = levels[0]
    en_rises, en_falls = enable["en"]
    begin = first_between(en_rises, min(first.rise_p, first.rise_n), first.ck_fall)
    end = first_between(en_falls, begin, first.ck_fall) if begin is not None else None
    if end is None:
        raise MeasureError(f"level 0: EN does not rise and fall in the leading window (leading window {first.lead * 1e12:.1f} ps)")
    tau = stage_delay(tap_edges, begin, end)
    log(f"tau {tau * 1e12:.3f} ps from level 0 (leading window {first.lead * 1e12:.1f} ps, EN high for {(end - begin) * 1e12:.1f} ps)")

    extra = []
    margins = []
    skews = []
    unpaired = 0
    sweep_windows = []
    sweep_counts = []
    for position, level in enumerate(levels[1:], 1):
        lead_start = min(level.rise_p, level.rise_n)
        lead_stop = min(level.fall_p, level.fall_n)
        start_state = [np.interp(lead_start, wave.time, values) >= threshold for values in taps]
        end_state = [np.interp(level.ck_fall, wave.time, values) >= threshold for values in taps]
        count = sum(before != after for before, after in zip(start_state, end_state))
        expected = expected_code(level.difference, tau, False)
        row = {"code": codes[position], "expected": expected, "flips": count}

        # Check the mid capture against the tap transitions of each window
        if abs(level.difference) <= options.margin_span_ps * 1e-12:
            both = first_between(both_rises, lead_start, level.ck_fall)
            if both is None:
                raise MeasureError(f"level {level.index}: BOTH does not rise before CK falls")
            lead_edges = between(tap_edges, lead_start, lead_stop)
            trail_edges = between(tap_edges, lead_stop, level.ck_fall)
            if lead_edges.size:
                margins.append(both - lead_edges[-1] - setup)
                row["setup_ps"] = f"{(both - lead_edges[-1] - setup) * 1e12:.1f}"
            if trail_edges.size:
                margins.append(trail_edges[0] - both - hold)
                row["hold_ps"] = f"{(trail_edges[0] - both - hold) * 1e12:.1f}"

        # Pair the EN and ENB edges of each window, up to the next CK rise because a window
        # that CK ends is stretched past CK falling
        start, stop = level.ck_rise, 2 * level.ck_fall - level.ck_rise
        skew, missing = paired_skew(*[between(edges, start, stop) for name in ("en", "enb") for edges in enable[name]])
        if missing:
            log(f"level {level.index}: {missing} EN or ENB edges without a partner on the other line")
            unpaired += missing
        elif skew is not None:
            skews.append(skew)
            row["skew_ps"] = f"{skew * 1e12:.1f}"

        if position > options.code_levels:
            sweep_windows.append(level.difference)
            sweep_counts.append(count)
            if count >= len(TAP_COLUMNS):
                raise MeasureError(f"level {level.index}: the sweep window turns the ring a whole lap")
        extra.append(row)

    # Compare the codes with the quantised windows
    code_error = max(abs(row["code"] - row["expected"]) for row in extra)
    steps = count_steps(sweep_windows, sweep_counts)
    error, offset, worst = window_error(steps, tau, options.stretch)
    stretch_error = offset / 2 - options.stretch * tau
    log("count steps: " + ", ".join(f"{k} at {window * 1e12:.1f} ps" for k, window in steps))
    log(f"offset {offset * 1e12:.2f} ps against {2 * options.stretch} stage delays, worst step {worst}")
    if not margins:
        raise MeasureError(f"no level within {options.margin_span_ps:g} ps has a tap transition")
    if not skews:
        raise MeasureError("no level has EN and ENB edges in pairs")
    log_levels(levels[1:], [{key: value for key, value in row.items()} for row in extra])
    if options.table:
        write_table(options.table, levels[1:], [{key: row.get(key, "") for key in
                    ("code", "expected", "flips", "setup_ps", "hold_ps", "skew_ps")} for row in extra])
    return [
        ("code_error_lsb", code_error, 0),
        ("window_error_ps", error * 1e12, 3),
        ("window_error_tau", error / tau, 4),
        ("tau_ps", tau * 1e12, 3),
        ("phase_offset_ps", offset * 1e12, 3),
        ("stretch_error_ps", stretch_error * 1e12, 3),
        ("stretch_error_tau", stretch_error / tau, 4),
        ("en_skew_ps", max(skews) * 1e12, 3),
        ("en_skew_tau", max(skews) / tau, 4),
        ("en_unpaired_edges", unpaired, 0),
        ("mid_capture_margin_ps", min(margins) * 1e12, 3),
    ]


# Command line
def positive(text):
    value = float(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not positive")
    return value


def count(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is below 1")
    return value


def whole(text):
    value = int(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"{text} is negative")
    return value


def fraction(text):
    value = float(text)
    if not 0 <= value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not in [0, 1)")
    return value


def default_vdd():
    # Follow the corner supply under signoff, because a fixed 1.2 V threshold would be off at ss and ff.
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        return 1.2
    try:
        return positive(text)
    except (ValueError, argparse.ArgumentTypeError):
        raise MeasureError(f"SIGNOFF_VDD={text} is not a supply voltage") from None


def millivolts(text):
    try:
        return [float(value) for value in text.split(",") if value.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not a comma list of inputs in mV") from None


def parse(argv):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--wave", required=True, help="ngspice wrdata table")
    common.add_argument("--vdd", type=positive, default=None,
                        help="supply in V, the threshold is half of it (default $SIGNOFF_VDD, else 1.2)")
    common.add_argument("--vin-start", type=float, default=0.0, help="differential input of level 0 in mV")
    common.add_argument("--vin-stop", type=float, default=0.0, help="differential input of the last level in mV")
    common.add_argument("--first-period", type=float, default=None,
                        help="time in s of the level-0 CK rising edge (the nearest edge is taken)")
    common.add_argument("--skip", type=int, default=0,
                        help="CK periods to pass over before level 0, such as a warm-up conversion")
    common.add_argument("--period", type=positive, default=None,
                        help="CK period in s (default: mean spacing of the CK rising edges)")
    common.add_argument("--table", default=None, help="CSV file for the per-level results")

    parser = argparse.ArgumentParser(description="Measure Rastim pulse widths and codes from an ngspice wrdata file.")
    commands = parser.add_subparsers(dest="command", required=True)

    lin = commands.add_parser("lin", parents=[common], help="linearity, sensitivity, pulse width and margin")
    lin.add_argument("--levels", type=count, required=True)

    offset = commands.add_parser("offset", parents=[common], help="D of one level, or the mean over the levels")
    offset.add_argument("--levels", type=count, default=1)

    shift = commands.add_parser("shift", parents=[common], help="D of level 1 minus D of level 0")
    shift.add_argument("--levels", type=count, default=2)

    chain = commands.add_parser("chain", parents=[common], help="output code against the quantised D")
    chain.add_argument("--levels", type=count, required=True, help="levels in all, the added ones included")
    chain.add_argument("--also-mv", dest="also", type=millivolts, default=[],
                       help="comma list of levels in mV added to the even staircase, in order")
    source = chain.add_mutually_exclusive_group(required=True)
    source.add_argument("--tau-ps", type=positive, help="ring stage delay in ps")
    source.add_argument("--ring-col", help="free-running ring tap column, e.g. v(ringtap)")
    source.add_argument("--tau-period", type=int,
                        help="CK period (0 is the first in the file) whose gated runs give the stage delay"
                             " from the columns v(tap0) to v(tapN-1)")
    chain.add_argument("--stages", type=count, default=13, help="ring stages (default 13)")
    chain.add_argument("--latency", type=int, default=1, help="periods from conversion to code (default 1)")
    chain.add_argument("--sample", type=fraction, default=0.75,
                       help="fraction of the reading period where the bits are read (default 0.75)")
    chain.add_argument("--halve", action="store_true", help="wide mode, one LSB is two stage delays")
    tdc = commands.add_parser("tdc", parents=[common], help="TDC code, window counting, EN skew and mid-capture margin")
    tdc.add_argument("--code-levels", type=count, required=True, help="window pairs after the stage delay level")
    tdc.add_argument("--sweep-levels", type=count, required=True, help="single windows after the pairs")
    tdc.add_argument("--liberty", default=None,
                     help="Liberty file for the flip-flop timing (default: the one of $SIGNOFF_CORNER)")
    tdc.add_argument("--margin-span-ps", type=positive, default=200.0,
                     help="largest |a + b| whose mid-capture margin is taken (default 200)")
    tdc.add_argument("--stretch", type=whole, default=2,
                     help="stage delays by which the gating stretches every window (default 2)")
    tdc.add_argument("--latency", type=int, default=1, help="periods from conversion to code (default 1)")
    tdc.add_argument("--sample", type=fraction, default=0.75,
                     help="fraction of the reading period where the bits are read (default 0.75)")

    startup = commands.add_parser("startup", parents=[common],
                                  help="time to the first code that stays within 1 LSB of the final code")
    startup.add_argument("--sample", type=fraction, default=0.75,
                         help="fraction of each CK period where the bits are read (default 0.75)")
    startup.add_argument("--settled", type=count, default=4,
                         help="final codes that must lie within 1 LSB of the last one (default 4)")

    options = parser.parse_args(argv)
    if options.command == "chain" and options.latency < 0:
        parser.error("--latency must not be negative")
    if options.command == "chain" and options.tau_period is not None and options.tau_period < 0:
        parser.error("--tau-period must not be negative")
    return options


def main(argv=None):
    options = parse(argv)
    runners = {"lin": run_lin, "offset": run_offset, "shift": run_shift, "chain": run_chain, "startup": run_startup,
               "tdc": run_tdc}
    try:
        vdd = options.vdd if options.vdd is not None else default_vdd()
        threshold = vdd / 2
        wave = Wave(options.wave)
        clock = Clock(wave, threshold, options)
        period = f"{clock.period * 1e9:.4f} ns" if clock.period else "unknown"
        log(
            f"measure {options.command}: {options.wave}, {wave.time.size} points,"
            f" {clock.available()} CK periods used, period {period}, threshold {threshold:.3f} V"
        )
        figures = runners[options.command](wave, clock, threshold, options)
    except MeasureError as error:
        print(f"measure.py: error: {error}", file=sys.stderr)
        return 1

    for name, value, decimals in figures:
        print(format_figure(name, value, decimals))
    return 0


if __name__ == "__main__":
    sys.exit(main())
