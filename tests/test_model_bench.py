# Tests of the measurements in scripts/model_bench.py

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench as bench  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
CURRENT = [30e-6, 50e-6, 20e-6, -30e-6]


# File builders
def write_table(path, names, columns):
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return str(path)


def square(time, edges, initial=0.0):
    """A rail-to-rail signal that toggles at each time in edges, with 10 ps ramps."""
    values = np.full(time.shape, initial * VDD)
    level = initial
    for edge in sorted(edges):
        level = 1.0 - level
        ramp = np.clip((time - edge) / 10e-12 + 0.5, 0.0, 1.0)
        values = np.where(time >= edge - 5e-12, (1.0 - level) * VDD + (2 * level - 1) * VDD * ramp, values)
    return values


def staircase_wave(path, mode, times):
    """VTC wave with one conversion per level; times gives (FP, FN, RP, RN) per level after CK or CKD."""
    period = bench.MODES[mode]["period"]
    warmup = bench.MODES[mode]["warmup"]
    levels = bench.sources(mode)
    time = np.arange(0.0, bench.FIRST_CK + len(levels) * period, 2e-12)
    ck_edges, ckd_edges, p_edges, n_edges = [], [], [], []
    delta = 1.0e-9
    for index in range(len(levels)):
        start = bench.FIRST_CK + index * period
        ck_edges += [start, start + period / 2]
        ckd_edges += [start + delta, start + period / 2 + delta]
        fp, fn, rp, rn = times[max(0, index - warmup)]
        p_edges += [start + fp, start + delta + rp]
        n_edges += [start + fn, start + delta + rn]
    vinp = np.interp(time, [0, time[-1]], [levels[0][0], levels[0][0]])
    vinn = np.interp(time, [0, time[-1]], [levels[0][1], levels[0][1]])
    for index, (p, n) in enumerate(levels):
        after = time >= bench.FIRST_CK + (index - 0.5) * period
        vinp[after] = p
        vinn[after] = n
    return write_table(path, ["time", "v(ck)", "v(ckd)", "v(pulsep)", "v(pulsen)", "v(vinp)", "v(vinn)"],
                       [time, square(time, ck_edges), square(time, ckd_edges), square(time, p_edges),
                        square(time, n_edges), vinp, vinn])


def edge_times(charge, fixed, levels):
    """Edge times t = fixed + Q / I(v) of each edge at each level's source voltages."""
    result = []
    for p, n in levels:
        result.append((fixed + charge / bench.current_at(CURRENT, p), fixed + charge / bench.current_at(CURRENT, n),
                       fixed + charge / bench.current_at(CURRENT, n), fixed + charge / bench.current_at(CURRENT, p)))
    return result


# Edges and fits
def test_conversion_edges_give_the_difference_with_its_sign(tmp_path):
    levels = bench.sources(0)[bench.MODES[0]["warmup"]:]
    times = [(1.0e-9, 1.3e-9, 0.9e-9, 1.1e-9)] * len(levels)
    path = staircase_wave(tmp_path / "wave.txt", 0, times)
    conversions = bench.conversion_edges(path, VDD, 0)
    assert len(conversions) == len(levels)
    # a = FN - FP = +300 ps, b = RP - RN = -200 ps
    assert bench.difference(conversions[0]) == pytest.approx(100e-12, abs=1e-12)
    assert conversions[0]["ckd"] - conversions[0]["ck"] == pytest.approx(1.0e-9, abs=1e-12)


def test_fit_recovers_charge_and_fixed_delay_of_each_edge(tmp_path):
    levels = bench.sources(0)[bench.MODES[0]["warmup"]:]
    times = edge_times(30e-15, 0.2e-9, levels)
    path = staircase_wave(tmp_path / "wave.txt", 0, times)
    conversions = bench.conversion_edges(path, VDD, 0)
    edges = bench.fit_edges(conversions, {"F": CURRENT, "R": CURRENT})
    for edge in bench.EDGES:
        charge, fixed = edges[edge]
        assert charge == pytest.approx(30e-15, rel=0.01)
        assert fixed == pytest.approx(0.2e-9, abs=3e-12)


def test_fit_fails_on_a_charge_that_is_not_positive(tmp_path):
    levels = bench.sources(0)[bench.MODES[0]["warmup"]:]
    # edges that come earlier at lower current cannot be a starved discharge
    times = edge_times(-5e-15, 1.5e-9, levels)
    path = staircase_wave(tmp_path / "wave.txt", 0, times)
    conversions = bench.conversion_edges(path, VDD, 0)
    with pytest.raises(bench.BenchError):
        bench.fit_edges(conversions, {"F": CURRENT, "R": CURRENT})


def test_missing_pulse_column_fails(tmp_path):
    path = write_table(tmp_path / "wave.txt", ["time", "v(ck)", "v(ckd)", "v(pulsep)"],
                       [np.linspace(0, 1e-9, 5)] + [np.zeros(5)] * 3)
    with pytest.raises(MeasureError):
        bench.conversion_edges(path, VDD, 0)


def test_missing_conversion_fails(tmp_path):
    levels = bench.sources(0)[bench.MODES[0]["warmup"]:]
    times = [(1.0e-9, 1.3e-9, 0.9e-9, 1.1e-9)] * len(levels)
    path = staircase_wave(tmp_path / "wave.txt", 0, times)
    lines = Path(path).read_text().splitlines()
    Path(path).write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(bench.BenchError):
        bench.conversion_edges(path, VDD, 0)


# Current, ring and noise
def test_cubic_current_fit():
    volts = np.arange(0.55, 1.151, 0.01)
    amperes = bench.current_at(CURRENT, volts)
    coefficients, deviation = bench.fit_current(volts, amperes)
    assert coefficients == pytest.approx(CURRENT, rel=1e-6, abs=1e-12)
    assert deviation < 1e-6


def test_ring_stage_delay_and_switch_load(tmp_path):
    period = 26 * 40e-12
    time = np.arange(0.0, 12e-9, 1e-12)
    rises = [2e-9 + k * period for k in range(8)]
    edges = sorted(rises + [rise + period / 2 for rise in rises])
    # EN takes 24 fF times VDD over 50 ps at 1.5 ns
    current = np.where((time >= 1.5e-9) & (time < 1.55e-9), -24e-15 * VDD / 50e-12, 0.0)
    path = write_table(tmp_path / "ring.txt", ["time", "v(tap12)", "i(ven)"], [time, square(time, edges), current])
    tau, load = bench.ring_stage_delay(path, VDD)
    assert tau == pytest.approx(40e-12, rel=1e-3)
    assert load == pytest.approx(24e-15, rel=0.03)


def test_ring_with_too_few_periods_fails(tmp_path):
    time = np.arange(0.0, 3e-9, 1e-12)
    path = write_table(tmp_path / "ring.txt", ["time", "v(tap12)", "i(ven)"],
                       [time, square(time, [2e-9]), np.zeros(time.shape)])
    with pytest.raises(bench.BenchError):
        bench.ring_stage_delay(path, VDD)


def test_jitter_of_white_current_noise(tmp_path):
    # A flat current density S gives a charge variance S * T / 2 over a ramp of length T.
    density = 2e-12
    frequency = np.logspace(3, 13, 4001)
    path = write_table(tmp_path / "noise.txt", ["frequency", "onoise_spectrum"],
                       [frequency, np.full(frequency.shape, density)])
    duration, ampere = 1e-9, 30e-6
    expected = math.sqrt(density ** 2 * duration / 2) / ampere
    assert bench.edge_jitter(path, ampere, duration) == pytest.approx(expected, rel=0.02)
    assert bench.edge_jitter(path, ampere, 4 * duration) == pytest.approx(2 * expected, rel=0.02)


def test_garbled_noise_file_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("frequency onoise_spectrum\n1e3 1e-12\n1e4 nan\n")
    with pytest.raises(bench.BenchError):
        bench.edge_jitter(str(path), 30e-6, 1e-9)
    path.write_text("frequency onoise_spectrum\n1e3 1e-12\n1e4 x\n")
    with pytest.raises(bench.BenchError):
        bench.edge_jitter(str(path), 30e-6, 1e-9)


# Figures
def test_sensitivity_is_the_slope_over_the_differential_levels():
    full = bench.MODES[0]["full_mv"]
    differences = [-2.5 * full, 2.5 * full, 40.0, -40.0]
    assert bench.sensitivity(differences, 0) == pytest.approx(2.5)
    assert bench.sensitivity([-value for value in differences], 0) == pytest.approx(-2.5)


def test_sensitivity_error_takes_the_worse_mode_in_either_order():
    assert bench.sensitivity_error({0: 3.0, 1: 4.0}, {0: 3.3, 1: 4.04}) == pytest.approx(10.0)
    assert bench.sensitivity_error({0: 3.0, 1: 4.0}, {0: 3.03, 1: 4.4}) == pytest.approx(10.0)
    assert bench.sensitivity_error({0: 3.0}, {0: 1.5}) == pytest.approx(50.0)
    with pytest.raises(bench.BenchError):
        bench.sensitivity_error({0: 3.0, 1: 4.0}, {0: 3.0})


def test_sndr_of_a_sine_with_a_known_third_harmonic():
    samples, cycles = 1024, 103
    phase = 2 * math.pi * cycles * np.arange(samples) / samples
    codes = 20 * np.sin(phase) + 0.2 * np.sin(3 * phase + 0.4)
    assert bench.sndr_db(codes, cycles) == pytest.approx(40.0, abs=0.01)
    assert bench.sndr_db(codes + 5.0, cycles) == pytest.approx(40.0, abs=0.01)
    louder = 20 * np.sin(phase) + 0.4 * np.sin(3 * phase + 0.4)
    assert bench.sndr_db(louder, cycles) == pytest.approx(34.0, abs=0.05)


def test_sndr_of_a_quantised_sine_is_near_the_textbook_value():
    samples, cycles = 1024, 103
    codes = np.floor(24 * 0.9 * np.sin(2 * math.pi * cycles * np.arange(samples) / samples))
    # 6.02 * log2(48) + 1.76 dB less 0.92 dB for 90 % of full scale
    assert bench.sndr_db(codes, cycles) == pytest.approx(34.5, abs=1.0)


def test_sndr_refuses_a_record_that_is_not_coherent():
    codes = np.sin(2 * math.pi * 102 * np.arange(1024) / 1024)
    with pytest.raises(bench.BenchError):
        bench.sndr_db(codes, 102)
    with pytest.raises(bench.BenchError):
        bench.sndr_db(np.zeros(1024), 103)


# Counting law of the gated ring
LAW_TAU = 40e-12
LAW = {("lead", "P"): (120e-12, -60e-12), ("lead", "N"): (100e-12, 30e-12),
       ("trail", "P"): (200e-12, 40e-12), ("trail", "N"): (60e-12, 0.0)}


def law_pairs():
    widths = np.arange(10, 400, 9) * 1e-12
    lead = np.concatenate([widths, -widths])
    trail = np.concatenate([widths + 12e-12, -(widths + 12e-12)])
    return lead, trail


def test_effective_window_loses_short_windows_whole():
    runs = bench.effective_window([50e-12, 100e-12, 0.0], 60e-12, 20e-12)
    assert runs.tolist() == pytest.approx([0.0, 80e-12, 0.0])
    assert bench.effective_window([70e-12], 60e-12, -30e-12).tolist() == pytest.approx([100e-12])


def test_law_counts_carry_the_phase_into_the_trailing_window():
    law = {key: (0.0, 0.0) for key in LAW}
    lead, total = bench.law_counts([60e-12], [60e-12], LAW_TAU, law)
    assert (lead[0], total[0]) == (1, 3)


def test_law_counts_take_the_sign_of_each_window():
    lead, total = bench.law_counts([-110e-12, 110e-12], [-110e-12, 110e-12], LAW_TAU, LAW)
    # N: leading 110 - 30 = 80 ps, trailing 110 - 0; P: leading below its dead zone, trailing too
    assert lead.tolist() == [2, 0]
    assert total.tolist() == [4, 0]


def test_fit_recovers_the_law_of_each_kind_and_sign():
    lead, trail = law_pairs()
    lead_counts, total_counts = bench.law_counts(lead, trail, LAW_TAU, LAW)
    gated, law, misses = bench.fit_counting(lead, trail, lead_counts, total_counts, LAW_TAU)
    assert misses == 0
    assert gated == pytest.approx(LAW_TAU, rel=0.01)
    refit_lead, refit_total = bench.law_counts(lead, trail, gated, law)
    assert np.array_equal(refit_lead, lead_counts) and np.array_equal(refit_total, total_counts)
    assert law["lead", "P"][0] == pytest.approx(120e-12, abs=10e-12)
    assert law["lead", "P"][1] == pytest.approx(-60e-12, abs=6e-12)


def test_fit_with_the_signs_swapped_swaps_the_law():
    lead, trail = law_pairs()
    lead_counts, total_counts = bench.law_counts(-lead, -trail, LAW_TAU, LAW)
    _, law, _ = bench.fit_counting(lead, trail, lead_counts, total_counts, LAW_TAU)
    assert law["lead", "N"][1] == pytest.approx(LAW["lead", "P"][1], abs=6e-12)
    assert law["lead", "P"][1] == pytest.approx(LAW["lead", "N"][1], abs=6e-12)


def test_fit_needs_both_signs():
    lead, trail = law_pairs()
    half = lead > 0
    lead_counts, total_counts = bench.law_counts(lead, trail, LAW_TAU, LAW)
    with pytest.raises(bench.BenchError):
        bench.fit_counting(lead[half], trail[half], lead_counts[half], total_counts[half], LAW_TAU)


def test_chain_table_with_a_missing_level_fails(tmp_path):
    table = tmp_path / "chain.csv"
    table.write_text("level,vin_mv,code,expected\n0,-300.0,-20,-20\n")
    with pytest.raises(bench.BenchError):
        bench.chain_codes(str(table))


def test_fit_passes_over_pairs_without_a_leading_count():
    lead, trail = law_pairs()
    lead_counts, total_counts = bench.law_counts(lead, trail, LAW_TAU, LAW)
    marked = lead_counts.copy()
    marked[::5] = -1
    gated, law, misses = bench.fit_counting(lead, trail, marked, total_counts, LAW_TAU)
    assert misses == 0
    refit_lead, refit_total = bench.law_counts(lead, trail, gated, law)
    assert np.array_equal(refit_total, total_counts)
