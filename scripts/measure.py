#!/usr/bin/env python3
# Rastim pulse measurements

import argparse
import csv
import math
import os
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
    if options.levels == 1:
        return [options.vin_start]
    step = (options.vin_stop - options.vin_start) / (options.levels - 1)
    return [options.vin_start + level * step for level in range(options.levels)]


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
        bits = [wave.value_at(name, sample) >= threshold for name in CODE_COLUMNS]
        code = sum(int(bit) << position for position, bit in enumerate(bits[:5])) - 32 * int(bits[5])
        codes.append(code)
    return codes


def ring_tau(wave, threshold, options):
    rises = crossings(wave.time, wave.column(options.ring_col), threshold, True)
    if rises.size < 2:
        raise MeasureError(f"{wave.path}: {options.ring_col} holds fewer than one full period")
    period = float(rises[-1] - rises[0]) / (rises.size - 1)
    return period / (2 * options.stages)


def tap_tau(wave, clock, threshold, options):
    """Mean stage delay from the tap transitions of one CK high phase, inside the gated runs."""
    start = float(clock.rises[options.tau_period]) if options.tau_period < clock.rises.size else None
    if start is None:
        raise MeasureError(f"{wave.path}: no CK period {options.tau_period} to take the stage delay from")
    stop = first_between(clock.falls, start, clock.end + 1)
    if stop is None:
        raise MeasureError(f"{wave.path}: CK does not fall after {ns(start)}, so the stage delay has no window")

    # Merge every tap transition of that phase
    times = []
    for stage in range(options.stages):
        values = wave.column(f"v(tap{stage})")
        for rising in (True, False):
            edges = crossings(wave.time, values, threshold, rising)
            times.extend(edges[(edges > start) & (edges < stop)])
    times = np.sort(np.array(times))
    if times.size < 4:
        raise MeasureError(f"{wave.path}: {times.size} tap transitions in the CK period at {ns(start)}, too few for the stage delay")

    # Keep the spacings inside each run, an even number of them, so that unequal rise and
    # fall delays average out, and drop the gaps between the windows
    spacing = np.diff(times)
    gap = spacing >= 1.8 * np.median(spacing)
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
    if inside.size < 6:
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
        bits = [wave.value_at(name, sample) >= threshold for name in CODE_COLUMNS]
        times.append(clock.rise(index))
        codes.append(sum(int(bit) << position for position, bit in enumerate(bits[:5])) - 32 * int(bits[5]))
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
    chain.add_argument("--levels", type=count, required=True)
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
    runners = {"lin": run_lin, "offset": run_offset, "shift": run_shift, "chain": run_chain, "startup": run_startup}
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
