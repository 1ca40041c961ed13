# Tests of scripts/measure.py

import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "measure.py"
CASES = Path(__file__).resolve().parent / "cases"

VDD = 1.2
PERIOD = 10e-9
FIRST_RISE = 1e-9
EDGE = 20e-12
PS = 1e-12
FIGURE = re.compile(r"^([a-z_]+) = (-?\d+(?:\.\d+)?)$")

# Input staircase in mV
VIN = [-300, -200, -100, 0, 100, 200, 300]


# Waveform builders
def pwl(initial, events):
    points = [(0.0, VDD if initial else 0.0)]
    state = initial
    for time, high in sorted(events):
        if high == state:
            continue
        points.append((time - EDGE / 2, VDD if state else 0.0))
        points.append((time + EDGE / 2, VDD if high else 0.0))
        state = high
    return points


def write_wave(path, signals, stop):
    corners = [time for points in signals.values() for time, _ in points]
    steps = np.resize(np.array([7, 61, 23, 149, 311]) * PS, int(stop / (110 * PS)) + 10)
    background = np.cumsum(steps)
    grid = np.unique(np.concatenate([[0.0, stop], corners, background[background < stop]]))
    grid = grid[(grid >= 0) & (grid <= stop)]

    names = list(signals)
    columns = [grid]
    for name in names:
        times, values = zip(*signals[name])
        columns.append(np.interp(grid, times, values))

    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in ["time"] + names) + "\n")
        for row in zip(*columns):
            handle.write("".join(f" {value:.12e} " for value in row) + "\n")
    return path


def clock(periods):
    events = []
    for period in range(periods):
        start = FIRST_RISE + period * PERIOD
        events += [(start, True), (start + PERIOD / 2, False)]
    return pwl(False, events)


def edges_for(difference_ps, width_n_ps=1800.0):
    lead = 0.3 * difference_ps + 5.0
    trail = difference_ps - lead
    rise_p = 1000.0
    rise_n = rise_p + lead
    fall_n = rise_n + width_n_ps
    return (rise_p, fall_n + trail, rise_n, fall_n)


def pulse_pair(levels, swap=False):
    """Levels are (rise_p, fall_p, rise_n, fall_n) in ps after the CK rise of their period."""
    events = {"v(pulsep)": [], "v(pulsen)": []}
    for period, (rise_p, fall_p, rise_n, fall_n) in enumerate(levels):
        start = FIRST_RISE + period * PERIOD
        events["v(pulsep)"] += [(start + rise_p * PS, True), (start + fall_p * PS, False)]
        events["v(pulsen)"] += [(start + rise_n * PS, True), (start + fall_n * PS, False)]
    if swap:
        events = {"v(pulsep)": events["v(pulsen)"], "v(pulsen)": events["v(pulsep)"]}
    return {name: pwl(False, items) for name, items in events.items()}


def code_bits(codes, latency=1):
    signals = {}
    for bit in range(6):
        events = []
        for level, code in enumerate(codes):
            start = FIRST_RISE + (level + latency) * PERIOD + 300 * PS
            events.append((start, bool((code & 63) >> bit & 1)))
        signals[f"v(code{bit})"] = pwl(False, events)
    return signals


def ring(tau, stop, stages=13):
    half = stages * tau
    events = []
    time = 0.1e-9
    while time + 2 * half < stop:
        events += [(time, True), (time + half, False)]
        time += 2 * half
    return pwl(False, events)


def staircase(path, levels, periods=None, swap=False, extra=None):
    periods = periods or len(levels)
    stop = FIRST_RISE + periods * PERIOD - 0.5e-9
    signals = {"v(ck)": clock(periods), **pulse_pair(levels, swap)}
    signals.update(extra or {})
    return write_wave(path, signals, stop)


# Script runner
def run_measure(*args):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    command = [sys.executable, str(SCRIPT), *[str(arg) for arg in args]]
    result = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=120)
    print("ran:", " ".join(command[1:]))
    print(result.stdout + result.stderr)

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"stdout line is not a figure: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return result, figures


def fails_with_message(args, message):
    result, figures = run_measure(*args)
    assert result.returncode == 1
    assert result.stdout == "" and not figures
    assert message in result.stderr


def measure_ok(*args):
    result, figures = run_measure(*args)
    assert result.returncode == 0, result.stderr
    return figures


def lin_args(path, levels=VIN):
    return ["lin", "--wave", path, "--levels", len(levels), "--vin-start", levels[0], "--vin-stop", levels[-1]]


# Linearity and sensitivity
def test_lin_known_cubic(tmp_path):
    # Fit 2.7 V + c V^3 on -300..300 mV. The slope is 2.7 + c sum(V^4)/sum(V^2) = 2.84 ps/mV and every
    # residual is 6e6 c = 12 ps, so the linearity is 12 / (2.84 * 600) = 0.704 %.
    cubic = 2e-6
    difference = [2.7 * vin + cubic * vin**3 for vin in VIN]
    path = staircase(tmp_path / "cubic.dat", [edges_for(value) for value in difference])
    slope = 2.7 + cubic * 196e8 / 2.8e5
    linearity = 6e6 * cubic / (slope * 600) * 100

    figures = measure_ok(*lin_args(path))
    assert figures["sensitivity_ps_mv"] == pytest.approx(slope, abs=1e-5)
    assert figures["linearity_pct"] == pytest.approx(linearity, abs=1e-4)


def test_lin_swapped_pulses_flip_slope(tmp_path):
    difference = [2.7 * vin + 2e-6 * vin**3 for vin in VIN]
    path = staircase(tmp_path / "swapped.dat", [edges_for(value) for value in difference], swap=True)

    figures = measure_ok(*lin_args(path))
    assert figures["sensitivity_ps_mv"] == pytest.approx(-2.84, abs=1e-5)
    assert figures["linearity_pct"] == pytest.approx(0.7042, abs=1e-4)


@pytest.mark.parametrize("level, slope", [(0, 2.67), (6, 2.73)])
def test_lin_worst_level_at_either_end(tmp_path, level, slope):
    # Put a 28 ps step on one end level, so its residual is 28 * (1 - 1/7 - 9/28) = 15 ps.
    difference = [2.7 * vin + (28.0 if index == level else 0.0) for index, vin in enumerate(VIN)]
    path = staircase(tmp_path / "bump.dat", [edges_for(value) for value in difference])

    figures = measure_ok(*lin_args(path))
    assert figures["sensitivity_ps_mv"] == pytest.approx(slope, abs=1e-5)
    assert figures["linearity_pct"] == pytest.approx(15 / (slope * 600) * 100, abs=1e-4)


# Pulse width and CK-fall margin
@pytest.mark.parametrize(
    "levels, narrowest, margin",
    [
        # PULSEP is narrowest at level 1 and falls last at level 0
        ([(1000, 4700, 1200, 3500), (1000, 1700, 1100, 3100), (1000, 3000, 1000, 3200)], 700, 300),
        # PULSEN is narrowest at level 1 and falls last at level 2
        ([(1000, 3000, 1100, 3200), (1000, 3300, 2400, 3050), (1000, 3900, 1400, 4750)], 650, 250),
    ],
    ids=["pulsep", "pulsen"],
)
def test_width_and_margin(tmp_path, levels, narrowest, margin):
    path = staircase(tmp_path / "edges.dat", levels)
    figures = measure_ok(*lin_args(path, [-100, 0, 100]))
    assert figures["min_pulse_ps"] == pytest.approx(narrowest, abs=1e-3)
    assert figures["end_margin_ps"] == pytest.approx(margin, abs=1e-3)


def test_table_edges(tmp_path):
    levels = [(1000, 4700, 1200, 3500), (1000, 1700, 1100, 3100)]
    path = staircase(tmp_path / "edges.dat", levels)
    table = tmp_path / "lin.csv"
    measure_ok(*lin_args(path, [-50, 50]), "--table", table)

    with open(table) as handle:
        rows = list(csv.DictReader(handle))
    assert [float(row["vin_mv"]) for row in rows] == [-50, 50]
    assert float(rows[0]["a_ps"]) == pytest.approx(200, abs=1e-3)
    assert float(rows[0]["b_ps"]) == pytest.approx(1200, abs=1e-3)
    assert float(rows[0]["d_ps"]) == pytest.approx(1400, abs=1e-3)
    assert float(rows[1]["d_ps"]) == pytest.approx(-1300, abs=1e-3)
    assert float(rows[1]["rise_n_ns"]) == pytest.approx(12.1, abs=1e-6)


# Offset and common-mode shift on the ngspice case
def test_offset_and_shift_from_ngspice():
    wave = CASES / "two_levels.dat"
    assert measure_ok("offset", "--wave", wave) == {"offset_ps": pytest.approx(80, abs=1e-3)}
    assert measure_ok("offset", "--wave", wave, "--levels", 2) == {"offset_ps": pytest.approx(-15, abs=1e-3)}
    assert measure_ok("shift", "--wave", wave) == {"shift_ps": pytest.approx(-190, abs=1e-3)}


def test_first_period_skips_a_bad_period(tmp_path):
    # Let PULSEP rise before CK in period 0, so only --first-period can step over it. The time given
    # is 20 ps late, and the nearest CK edge must still be taken.
    levels = [(-200, 2000, 1000, 2000), edges_for(120.0)]
    path = staircase(tmp_path / "lead.dat", levels)

    result, figures = run_measure("offset", "--wave", path)
    assert result.returncode == 1 and not figures
    assert "already high" in result.stderr

    near = FIRST_RISE + PERIOD + 20 * PS
    figures = measure_ok("offset", "--wave", path, "--first-period", near)
    assert figures["offset_ps"] == pytest.approx(120, abs=1e-3)


# Whole chain
CHAIN_D = [2.7 * vin + 12.0 for vin in VIN]
CODES_TAU_50 = [-16, -11, -6, 0, 5, 11, 16]


def chain_wave(path, difference, codes, tau=50 * PS):
    periods = len(difference) + 1
    stop = FIRST_RISE + periods * PERIOD - 0.5e-9
    extra = {**code_bits(codes), "v(ringtap)": ring(tau, stop)}
    return staircase(path, [edges_for(value) for value in difference], periods, extra=extra)


def chain_args(path, levels=7):
    return ["chain", "--wave", path, "--levels", levels, "--vin-start", -300, "--vin-stop", 300]


@pytest.mark.parametrize("source", [["--tau-ps", 50], ["--ring-col", "v(ringtap)", "--stages", 13]], ids=["given", "ring"])
def test_chain_matching_codes(tmp_path, source):
    path = chain_wave(tmp_path / "chain.dat", CHAIN_D, CODES_TAU_50)
    figures = measure_ok(*chain_args(path), *source)
    assert figures == {
        "code_error_lsb": 0,
        "non_rising_steps": 0,
        "clipped_levels": 0,
        "span_codes": (CODES_TAU_50[-1] - CODES_TAU_50[0]) / 2,
        "tau_ps": pytest.approx(50, abs=1e-3),
    }


@pytest.mark.parametrize(
    "offsets, error",
    [([2] * 7, 2), ([3, 1, 1, 0, 1, -1, 1], 3), ([1, 0, -1, 1, 0, 1, -3], 3)],
    ids=["all", "first", "last"],
)
def test_chain_code_error(tmp_path, offsets, error):
    codes = [code + offset for code, offset in zip(CODES_TAU_50, offsets)]
    path = chain_wave(tmp_path / "chain.dat", CHAIN_D, codes)
    figures = measure_ok(*chain_args(path), "--tau-ps", 50)
    assert figures["code_error_lsb"] == error


@pytest.mark.parametrize(
    "options, codes",
    [
        (["--tau-ps", 20], [-32, -27, -13, 0, 14, 27, 31]),
        (["--tau-ps", 50, "--halve"], [-8, -6, -3, 0, 2, 5, 8]),
    ],
    ids=["saturated", "wide"],
)
def test_chain_floor_and_range(tmp_path, options, codes):
    path = chain_wave(tmp_path / "chain.dat", CHAIN_D, codes)
    table = tmp_path / "chain.csv"
    figures = measure_ok(*chain_args(path), *options, "--table", table)
    assert figures["code_error_lsb"] == 0
    assert figures["clipped_levels"] == codes.count(-32) + codes.count(31)
    assert figures["span_codes"] == (codes[-1] - codes[0]) / 2

    with open(table) as handle:
        rows = list(csv.DictReader(handle))
    assert [int(row["code"]) for row in rows] == codes
    assert [int(row["expected"]) for row in rows] == codes


def test_chain_added_levels_in_order(tmp_path):
    # 5 even levels over +-300 mV, with +100 and -100 added
    vin = [-300, -150, -100, 0, 100, 150, 300]
    difference = [2.7 * value + 12.0 for value in vin]
    codes = [math.floor(value / 50) for value in difference]
    codes[4] -= 2
    path = chain_wave(tmp_path / "chain.dat", difference, codes)
    table = tmp_path / "chain.csv"
    figures = measure_ok("chain", "--wave", path, "--levels", 7, "--vin-start", -300, "--vin-stop", 300,
                         "--also-mv=100,-100", "--tau-ps", 50, "--table", table)
    assert figures["code_error_lsb"] == 2
    assert figures["non_rising_steps"] == 0
    with open(table) as handle:
        rows = list(csv.DictReader(handle))
    assert [float(row["vin_mv"]) for row in rows] == vin


def test_chain_added_levels_leave_no_staircase(tmp_path):
    path = chain_wave(tmp_path / "chain.dat", CHAIN_D, CODES_TAU_50)
    fails_with_message(["chain", "--wave", path, "--levels", 2, "--vin-start", -300, "--vin-stop", 300,
                        "--also-mv=-150,0,150", "--tau-ps", 50], "leave no even staircase")


def test_chain_truncating_code_is_caught(tmp_path):
    truncated = [-15, -10, -5, 0, 5, 11, 16]
    path = chain_wave(tmp_path / "chain.dat", CHAIN_D, truncated)
    figures = measure_ok(*chain_args(path), "--tau-ps", 50)
    assert figures["code_error_lsb"] == 1


@pytest.mark.parametrize(
    "difference, codes, steps",
    [
        (CHAIN_D[::-1], CODES_TAU_50[::-1], 6),
        (CHAIN_D, [-16, -11, -6, -6, 5, 11, 16], 1),
    ],
    ids=["reversed", "stuck"],
)
def test_chain_non_rising(tmp_path, difference, codes, steps):
    path = chain_wave(tmp_path / "chain.dat", difference, codes)
    result, figures = run_measure(*chain_args(path), "--tau-ps", 50)
    assert result.returncode == 0
    assert figures["non_rising_steps"] == steps
    assert "level 6:" in result.stderr


# Stage delay from the taps of a gated ring
def gated_taps(windows, spacings, stages=13):
    """Tap waveforms of a ring that runs only inside the windows, keeping its phase between them."""
    events = {stage: [] for stage in range(stages)}
    state = [bool(stage % 2) for stage in range(stages)]
    transition = 0
    elapsed = 0.0
    following = spacings[0]
    for start, stop in windows:
        # the next transition is due once the ring has run for 'following' more
        time = start + following
        while time < stop:
            stage = transition % stages
            state[stage] = not state[stage]
            events[stage].append((time, state[stage]))
            transition += 1
            time += spacings[transition % len(spacings)]
        following = time - stop
    return {f"v(tap{stage})": pwl(bool(stage % 2), events[stage]) for stage in range(stages)}


def tap_wave(path, difference, codes, spacings):
    periods = len(difference) + 1
    stop = FIRST_RISE + periods * PERIOD - 0.5e-9
    windows = [(FIRST_RISE + 1.0e-9, FIRST_RISE + 1.45e-9), (FIRST_RISE + 3.0e-9, FIRST_RISE + 3.4e-9)]
    extra = {**code_bits(codes), **gated_taps(windows, spacings)}
    return staircase(path, [edges_for(value) for value in difference], periods, extra=extra)


@pytest.mark.parametrize("spacings", [[50 * PS], [44 * PS, 56 * PS], [56 * PS, 44 * PS]],
                         ids=["equal", "rise-short", "fall-short"])
def test_chain_tau_from_taps(tmp_path, spacings):
    path = tap_wave(tmp_path / "taps.dat", CHAIN_D, CODES_TAU_50, spacings)
    figures = measure_ok(*chain_args(path), "--tau-period", 0)
    assert figures["tau_ps"] == pytest.approx(50, abs=0.6)
    assert figures["code_error_lsb"] == 0


def test_chain_tau_from_taps_scales(tmp_path):
    path = tap_wave(tmp_path / "taps.dat", CHAIN_D, CODES_TAU_50, [25 * PS])
    figures = measure_ok(*chain_args(path), "--tau-period", 0)
    assert figures["tau_ps"] == pytest.approx(25, abs=0.3)
    assert figures["code_error_lsb"] == 16


# Start-up
def startup_wave(path, codes):
    stop = FIRST_RISE + (len(codes) + 1) * PERIOD - 0.5e-9
    signals = {"v(ck)": clock(len(codes) + 1), **code_bits(codes, latency=0)}
    return write_wave(path, signals, stop)


@pytest.mark.parametrize(
    "codes, first",
    [
        ([0, 0, 3, 7, 11, 12, 13, 12, 12, 13, 12], 4),
        ([0, 0, 31, 25, 19, 14, 13, 12, 13, 12, 12], 6),
        ([0, 12, 12, 3, 12, 12, 11, 12, 12, 12, 12], 4),
    ],
    ids=["from-below", "from-above", "late-glitch"],
)
def test_startup_first_settled_code(tmp_path, codes, first):
    path = startup_wave(tmp_path / "startup.dat", codes)
    figures = measure_ok("startup", "--wave", path)
    assert figures["first_code_ns"] == pytest.approx((FIRST_RISE + first * PERIOD) * 1e9, abs=1e-3)
    assert figures["final_code"] == codes[-1]


def test_startup_negative_code(tmp_path):
    codes = [0, -1, -20, -9, -10, -9, -10, -10]
    path = startup_wave(tmp_path / "startup.dat", codes)
    figures = measure_ok("startup", "--wave", path)
    assert figures["final_code"] == -10
    assert figures["first_code_ns"] == pytest.approx((FIRST_RISE + 3 * PERIOD) * 1e9, abs=1e-3)


def test_startup_unsettled_run_fails(tmp_path):
    path = startup_wave(tmp_path / "startup.dat", [0, 2, 4, 6, 8, 10, 12, 14])
    result, figures = run_measure("startup", "--wave", path)
    assert result.returncode == 1 and not figures
    assert "settled codes" in result.stderr


# Broken inputs
GOOD = [edges_for(value) for value in (-100.0, 0.0, 100.0)]
THREE = [-100, 0, 100]


def drop_column(path, name):
    lines = [line.split() for line in path.read_text().splitlines()]
    keep = [index for index, field in enumerate(lines[0]) if field != name]
    path.write_text("\n".join(" ".join(fields[index] for index in keep) for fields in lines) + "\n")


def missing_file(folder):
    return lin_args(folder / "absent.dat", THREE), "cannot open"


def missing_column(folder):
    path = staircase(folder / "column.dat", GOOD)
    drop_column(path, "v(pulsen)")
    return lin_args(path, THREE), "no column v(pulsen)"


def text_row(folder):
    path = staircase(folder / "text.dat", GOOD)
    lines = path.read_text().splitlines(keepends=True)
    lines[len(lines) // 2] = " 1.0e-09  garbled  0.0  0.0\n"
    path.write_text("".join(lines))
    return lin_args(path, THREE), "is not numeric"


def too_few_periods(folder):
    path = staircase(folder / "short.dat", GOOD)
    return lin_args(path, [-150, -50, 50, 150]), "fewer than the 4 levels"


def missing_fall(folder):
    path = staircase(folder / "nofall.dat", [GOOD[0], (1000, 2000, 1100, 20000), GOOD[2]])
    return lin_args(path, THREE), "level 1 (CK rise at 11.0000 ns): PULSEN does not fall"


def missing_rise(folder):
    path = staircase(folder / "norise.dat", [GOOD[0], GOOD[1], (1000, 3000, 20000, 20000)])
    return lin_args(path, THREE), "level 2 (CK rise at 21.0000 ns): PULSEN does not rise"


def late_rise(folder):
    path = staircase(folder / "late.dat", [GOOD[0], (6000, 7000, 1100, 2900), GOOD[2]])
    return lin_args(path, THREE), "level 1 (CK rise at 11.0000 ns): PULSEP does not rise before CK falls"


def missing_code(folder):
    path = chain_wave(folder / "nocode.dat", CHAIN_D, CODES_TAU_50)
    drop_column(path, "v(code3)")
    return chain_args(path) + ["--tau-ps", 50], "no column v(code3)"


def startup_missing_code(folder):
    path = startup_wave(folder / "startup.dat", [0, 5, 5, 5, 5, 5])
    drop_column(path, "v(code5)")
    return ["startup", "--wave", path], "no column v(code5)"


def taps_missing(folder):
    path = chain_wave(folder / "chain.dat", CHAIN_D, CODES_TAU_50)
    return chain_args(path) + ["--tau-period", 0], "no column v(tap0)"


def taps_idle(folder):
    path = tap_wave(folder / "idle.dat", CHAIN_D, CODES_TAU_50, [50 * PS])
    return chain_args(path) + ["--tau-period", 3], "too few for the stage delay"


def code_past_end(folder):
    path = chain_wave(folder / "chain.dat", CHAIN_D, CODES_TAU_50)
    return chain_args(path) + ["--tau-ps", 50, "--latency", 2], "level 6: its code is read in period 8, past the end"


@pytest.mark.parametrize(
    "build",
    [missing_file, missing_column, text_row, too_few_periods, missing_fall, missing_rise, late_rise, missing_code,
     code_past_end,
     startup_missing_code, taps_missing, taps_idle],
    ids=lambda build: build.__name__,
)
def test_broken_input_fails(tmp_path, build):
    fails_with_message(*build(tmp_path))


# TDC bench
TDC_PAIRS = [(60, 40), (-60, -40), (150, -50), (-150, 50), (200, 200), (10, -30)]
TDC_SWEEP = [4.0 * step for step in range(36)]
START_STATE = [stage % 2 == 1 for stage in range(13)]
LIBERTY = """library (test) {
  time_unit : "1ns";
  cell ("sg13g2_dfrbp_1") {
    pin (D) {
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \\
            "-0.05, 0.01", \\
            "-0.1, -0.05" \\
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ( "0.02, 0.04" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ( "0.09, 0.01" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ( "0.1, -0.02" );
        }
      }
    }
  }
}
"""


def tdc_edges(lead, trail):
    """Pulse edges in ps after the CK rise: (rise_p, fall_p, rise_n, fall_n)."""
    return (1300 - lead / 2, 2300 + trail / 2, 1300 + lead / 2, 2300 - trail / 2)


def tdc_wave(path, tau=29.5, dead=0.0, phi0=0.0, codes=None, skew_rise=0.0, skew_fall=0.0,
             both_delay=600.0, enb_inverted=True, swap=False, stretch_error=0.0, one_line=None):
    """An ideal gated ring behind EN, which stretches every window by two stage delays and
    STRETCH_ERROR ps, with a dead zone of DEAD ps in every window. Level ONE_LINE moves EN alone."""
    levels = [(1000, 3500, 2500, 3300)] + [tdc_edges(*pair) for pair in TDC_PAIRS]
    levels += [tdc_edges(window, 0) for window in TDC_SWEEP]
    periods = len(levels) + 1
    stop = FIRST_RISE + periods * PERIOD - 0.5e-9
    en_delay, tap_delay = 150.0, 40.0

    taps = [[] for _ in range(13)]
    enable, enable_b, both = [], [], []
    expected = []
    for period, (rise_p, fall_p, rise_n, fall_n) in enumerate(levels):
        start = FIRST_RISE + period * PERIOD
        windows = [(min(rise_p, rise_n), max(rise_p, rise_n)), (min(fall_p, fall_n), max(fall_p, fall_n))]
        expected.append(math.floor(((rise_n - rise_p) + (fall_p - fall_n)) / tau))

        # Advance the ring by the stretched time of each window, less the dead zone
        enabled, flips = -phi0, 0
        state = list(START_STATE)
        stretch = 2 * tau + stretch_error
        for begin, end in windows:
            length = end - begin
            enable += [(start + (begin + en_delay) * PS, True), (start + (end + stretch + en_delay) * PS, False)]
            if period != one_line:
                enable_b += [(start + (begin + en_delay + skew_rise) * PS, False),
                             (start + (end + stretch + en_delay + skew_fall) * PS, True)]
            useful = max(0.0, length + stretch - dead)
            while enabled + useful >= (flips + 1) * tau:
                flips += 1
                at = begin + dead + en_delay + (flips * tau - enabled) + tap_delay
                stage = (flips - 1) % 13
                state[stage] = not state[stage]
                taps[stage].append((start + at * PS, state[stage]))
            enabled += useful
        both_rise = max(rise_p, rise_n) + both_delay
        both += [(start + both_rise * PS, True), (start + max(min(fall_p, fall_n), both_rise) * PS + 100 * PS, False)]

        # Reset the ring after CK falls
        for stage in range(13):
            taps[stage].append((start + 6000 * PS, START_STATE[stage]))

    codes = expected[1:] if codes is None else codes
    signals = {"v(ck)": clock(periods), **pulse_pair(levels, swap)}
    signals["v(both)"] = pwl(False, both)
    signals["v(en)"] = pwl(False, enable)
    signals["v(enb)"] = pwl(enb_inverted, enable_b if enb_inverted else enable)
    for stage in range(13):
        signals[f"v(tap{stage})"] = pwl(START_STATE[stage], taps[stage])
    signals.update(code_bits([0] + list(codes)))
    return write_wave(path, signals, stop), expected[1:]


def tdc_args(path, folder):
    liberty = folder / "cell.lib"
    liberty.write_text(LIBERTY)
    return ["tdc", "--wave", path, "--code-levels", len(TDC_PAIRS), "--sweep-levels", len(TDC_SWEEP), "--liberty", liberty]


def test_tdc_ideal_ring(tmp_path):
    path, _ = tdc_wave(tmp_path / "tdc.dat")
    figures = measure_ok(*tdc_args(path, tmp_path))
    assert figures["code_error_lsb"] == 0
    assert figures["tau_ps"] == pytest.approx(29.5, abs=0.01)
    # counts 5 to 8 step at 30, 58, 90 and 118 ps on the 4 ps grid, against 29.5, 59, 88.5 and 118
    assert figures["window_error_ps"] == pytest.approx(1.5, abs=0.01)
    assert figures["phase_offset_ps"] == pytest.approx(117.75, abs=0.01)
    assert figures["stretch_error_ps"] == pytest.approx(-0.125, abs=0.01)
    assert figures["en_skew_ps"] == pytest.approx(0, abs=0.01)
    assert figures["en_unpaired_edges"] == 0
    # BOTH 600 ps after the later leading edge, the last tap of a zero window 249 ps after it, setup 0.1 ns
    assert figures["mid_capture_margin_ps"] == pytest.approx(251.0, abs=0.5)


def test_tdc_dead_zone(tmp_path):
    path, _ = tdc_wave(tmp_path / "dead.dat", dead=21.0)
    figures = measure_ok(*tdc_args(path, tmp_path))
    # both windows lose 21 ps, so the steps sit 42 ps late, within half the 4 ps grid
    assert figures["window_error_ps"] == pytest.approx(43.5, abs=0.01)
    assert figures["window_error_tau"] == pytest.approx(43.5 / 29.5, abs=0.001)
    assert figures["stretch_error_ps"] == pytest.approx(-21.05, abs=0.01)


# A stretch 6 ps long puts counts 5 to 9 at 18, 46, 78, 106 and 134 ps, and one 6.25 ps short puts
# counts 4 to 8 at 14, 42, 70, 102 and 130 ps
@pytest.mark.parametrize("error, window, offset", [(6.0, 13.5, 6.05), (-6.25, 14.0, -6.3)], ids=["long", "short"])
def test_tdc_stretch_error(tmp_path, error, window, offset):
    path, _ = tdc_wave(tmp_path / "stretch.dat", stretch_error=error)
    figures = measure_ok(*tdc_args(path, tmp_path))
    assert figures["window_error_ps"] == pytest.approx(window, abs=0.01)
    assert figures["stretch_error_ps"] == pytest.approx(offset, abs=0.01)


def test_tdc_unstretched_gating(tmp_path):
    path, _ = tdc_wave(tmp_path / "plain.dat", stretch_error=-59.0)
    figures = measure_ok(*tdc_args(path, tmp_path), "--stretch", 0)
    assert figures["window_error_ps"] < 2.0
    assert figures["stretch_error_ps"] == pytest.approx(0.0, abs=1.0)

    # the same ring judged as if the gating stretched by two stage delays is two stage delays short
    figures = measure_ok(*tdc_args(path, tmp_path))
    assert figures["stretch_error_ps"] == pytest.approx(-59.0, abs=1.0)


@pytest.mark.parametrize("rise, fall", [(2.0, 5.0), (5.0, 2.0), (-5.0, 2.0)], ids=["fall", "rise", "early"])
def test_tdc_en_skew_worst_edge(tmp_path, rise, fall):
    path, _ = tdc_wave(tmp_path / "skew.dat", skew_rise=rise, skew_fall=fall)
    figures = measure_ok(*tdc_args(path, tmp_path))
    assert figures["en_skew_ps"] == pytest.approx(5.0, abs=0.05)


def test_tdc_enb_not_inverted(tmp_path):
    path, _ = tdc_wave(tmp_path / "same.dat", enb_inverted=False)
    figures = measure_ok(*tdc_args(path, tmp_path))
    assert figures["en_skew_ps"] > 59


def test_tdc_window_on_one_line(tmp_path):
    path, _ = tdc_wave(tmp_path / "one.dat", skew_fall=3.0, one_line=3)
    figures = measure_ok(*tdc_args(path, tmp_path))
    assert figures["en_unpaired_edges"] == 4
    assert figures["en_skew_ps"] == pytest.approx(3.0, abs=0.05)


# The setup side is BOTH delay - 349 ps, the hold side 1097 ps - BOTH delay (pair 150, -50, hold 0.02 ns)
@pytest.mark.parametrize("delay, margin", [(400.0, 51.0), (900.0, 197.0)], ids=["setup", "hold"])
def test_tdc_margin_takes_worse_side(tmp_path, delay, margin):
    path, _ = tdc_wave(tmp_path / "margin.dat", both_delay=delay)
    figures = measure_ok(*tdc_args(path, tmp_path))
    assert figures["mid_capture_margin_ps"] == pytest.approx(margin, abs=0.5)


@pytest.mark.parametrize("change", [(0, 2), (3, -2), (5, 1)], ids=["first", "negative", "last"])
def test_tdc_code_error(tmp_path, change):
    _, expected = tdc_wave(tmp_path / "plain.dat")
    codes = list(expected)
    codes[change[0]] += change[1]
    path, _ = tdc_wave(tmp_path / "codes.dat", codes=codes)
    figures = measure_ok(*tdc_args(path, tmp_path))
    assert figures["code_error_lsb"] == abs(change[1])


def test_tdc_swapped_pulses_fail(tmp_path):
    path, _ = tdc_wave(tmp_path / "swap.dat", swap=True)
    result, figures = run_measure(*tdc_args(path, tmp_path))
    assert result.returncode == 1 and not figures
    assert "leading window -1500.0 ps" in result.stderr


def test_tdc_liberty_constraints(tmp_path):
    liberty = tmp_path / "cell.lib"
    liberty.write_text(LIBERTY)
    sys.path.insert(0, str(SCRIPT.parent))
    import measure
    setup, hold = measure.liberty_constraints(str(liberty))
    assert setup == pytest.approx(0.1e-9)
    assert hold == pytest.approx(0.02e-9)


def tdc_missing_enb(folder):
    path, _ = tdc_wave(folder / "noenb.dat")
    drop_column(path, "v(enb)")
    return tdc_args(path, folder), "no column enb"


def tdc_short_sweep(folder):
    path, _ = tdc_wave(folder / "flat.dat", dead=140.0)
    return tdc_args(path, folder), "fewer than 3"


def tdc_no_setup_arc(folder):
    path, _ = tdc_wave(folder / "arc.dat")
    args = tdc_args(path, folder)
    (folder / "cell.lib").write_text(LIBERTY.replace("setup_rising", "recovery_rising"))
    return args, "has no setup_rising arc"


def tdc_no_corner(folder):
    path, _ = tdc_wave(folder / "corner.dat")
    args = tdc_args(path, folder)[:-2]
    return args, "no Liberty file for corner None"


@pytest.mark.parametrize("build", [tdc_missing_enb, tdc_short_sweep, tdc_no_setup_arc, tdc_no_corner],
                         ids=lambda build: build.__name__)
def test_tdc_broken_input_fails(tmp_path, build):
    fails_with_message(*build(tmp_path))
