import math
from pathlib import Path

import numpy as np
import pytest

from dropinsynth.measure import (
    correction_sign,
    counts_between,
    crossings,
    frequency,
    phase_errors,
    read_wrdata,
    settling_time,
    supply_power,
    worst_magnitude,
)

CASES = Path(__file__).parent / "cases"
NAMES = ["v(a)", "i(vdd)"]


def uneven_times(stop, step, seed=1):
    """Sample times from 0 to past stop, each step drawn between 0.5 and 1.5 of step."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5 * step, 1.5 * step, int(2 * stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[: np.searchsorted(t, stop) + 1]


# READ_WRDATA

@pytest.mark.parametrize("file", ["wrdata_pair.txt", "wrdata_single.txt"])
def test_wrdata_layouts_give_the_ramp_and_the_supply_current(file):
    data = read_wrdata(CASES / file, NAMES)
    t, ramp = data["v(a)"]
    current_time, current = data["i(vdd)"]
    assert t.size == 59
    assert t[-1] == pytest.approx(1e-9)
    np.testing.assert_array_equal(t, current_time)
    np.testing.assert_allclose(ramp, t / 1e-9, rtol=0, atol=1e-8)
    np.testing.assert_allclose(current, -0.01, rtol=1e-9)


def test_wrdata_layouts_agree():
    pair = read_wrdata(CASES / "wrdata_pair.txt", NAMES)
    single = read_wrdata(CASES / "wrdata_single.txt", NAMES)
    for name in NAMES:
        np.testing.assert_array_equal(pair[name][0], single[name][0])
        np.testing.assert_array_equal(pair[name][1], single[name][1])


def test_wrdata_header_catches_swapped_names():
    with pytest.raises(ValueError, match="holds vectors"):
        read_wrdata(CASES / "wrdata_single.txt", ["i(vdd)", "v(a)"])


@pytest.mark.parametrize("names", [["v(a)"], ["v(a)", "i(vdd)", "v(s)"], [], "v(a)", ["v(a)", "v(a)"]])
def test_wrdata_wrong_names_raise(names):
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_pair.txt", names)


def test_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", NAMES)


def garble(lines, how):
    """The pair case with one fault planted."""
    if how == "token":
        lines[5] = lines[5].replace("e-", "x-", 1)
    elif how == "nan":
        fields = lines[5].split()
        fields[1] = "nan"
        lines[5] = " ".join(fields)
    elif how == "column":
        lines[5] = " ".join(lines[5].split()[:-1])
    elif how == "order":
        lines[5], lines[6] = lines[6], lines[5]
    elif how == "scale":
        fields = lines[5].split()
        fields[2] = "9.99e-10"
        lines[5] = " ".join(fields)
    elif how == "short":
        lines = lines[:1]
    elif how == "empty":
        lines = []
    return "\n".join(lines) + "\n"


def test_wrdata_repeated_time_keeps_its_last_row(tmp_path):
    lines = (CASES / "wrdata_single.txt").read_text().splitlines()
    first = [line for line in lines if line.strip()][1]
    repeated = first.split()
    repeated[1] = "0.123"
    path = tmp_path / "repeated.txt"
    path.write_text("\n".join(lines[:2] + [" ".join(repeated)] + lines[2:]) + "\n")
    original = read_wrdata(CASES / "wrdata_single.txt", NAMES)
    found = read_wrdata(path, NAMES)
    name = NAMES[0]
    assert found[name][0].size == original[name][0].size
    assert found[name][1][0] == pytest.approx(0.123)
    assert np.array_equal(found[name][1][1:], original[name][1][1:])


@pytest.mark.parametrize("how", ["token", "nan", "column", "order", "scale", "short", "empty"])
def test_wrdata_garbled_raises(tmp_path, how):
    lines = (CASES / "wrdata_pair.txt").read_text().splitlines()
    path = tmp_path / "garbled.txt"
    path.write_text(garble(lines, how))
    with pytest.raises(ValueError):
        read_wrdata(path, NAMES)


def test_wrdata_header_only_raises(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text((CASES / "wrdata_single.txt").read_text().splitlines()[0] + "\n")
    with pytest.raises(ValueError, match="data rows"):
        read_wrdata(path, NAMES)


# CROSSINGS AND FREQUENCY

def test_crossings_of_a_30_percent_square_wave():
    period = 1e-9
    corners_t, corners_v = [], []
    for k in range(5):
        base = k * period
        corners_t += [base + 0.19e-9, base + 0.21e-9, base + 0.49e-9, base + 0.51e-9]
        corners_v += [0.0, 1.8, 1.8, 0.0]
    t = uneven_times(5e-9, 4e-12)
    v = np.interp(t, corners_t, corners_v)

    rises = crossings(t, v, 0.9, "rise")
    falls = crossings(t, v, 0.9, "fall")
    expected = np.arange(5) * period
    np.testing.assert_allclose(rises, expected + 0.2e-9, rtol=0, atol=1e-16)
    np.testing.assert_allclose(falls, expected + 0.5e-9, rtol=0, atol=1e-16)


def test_crossings_sample_on_level_alternates():
    t = np.arange(7.0)
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0, 0.5, 0.0])
    np.testing.assert_array_equal(crossings(t, v, 0.5, "rise"), [1.0, 5.0])
    np.testing.assert_array_equal(crossings(t, v, 0.5, "fall"), [3.0, 5.0])


def test_crossings_of_a_flat_signal_are_empty():
    assert crossings([0.0, 1.0, 2.0], [0.0, 0.0, 0.0], 0.5, "rise").size == 0


@pytest.mark.parametrize("edge", ["both", "Rise", "", None])
def test_crossings_unknown_edge_raises(edge):
    with pytest.raises(ValueError, match="edge"):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, edge)


@pytest.mark.parametrize(
    "t, v",
    [
        ([0.0], [1.0]),
        ([], []),
        ([0.0, 1.0, 2.0], [0.0, 1.0]),
        ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
        ([0.0, 1.0, 2.0], [0.0, math.nan, 0.0]),
        ([0.0, 1.0, 2.0], ["0", "x", "0"]),
    ],
)
def test_crossings_bad_record_raises(t, v):
    with pytest.raises(ValueError):
        crossings(t, v, 0.5, "rise")


def test_frequency_of_an_unevenly_sampled_sine():
    t = uneven_times(20e-9, 1 / 3.0e9 / 50)
    v = 0.9 + 0.6 * np.sin(2 * np.pi * 3.0e9 * t + 0.3)
    assert frequency(t, v, 0.9) == pytest.approx(3.0e9, rel=1e-4)
    assert frequency(t, v, 1.2) == pytest.approx(3.0e9, rel=1e-4)


def test_frequency_ignores_crossings_before_start():
    t = uneven_times(20e-9, 1 / 3.0e9 / 50)
    phase = 2 * np.pi * np.where(t < 10e-9, 1.5e9 * t, 1.5e9 * 10e-9 + 3.0e9 * (t - 10e-9))
    v = np.sin(phase)
    assert frequency(t, v, 0.0, start=10.05e-9) == pytest.approx(3.0e9, rel=1e-4)
    assert frequency(t, v, 0.0) == pytest.approx(2.25e9, rel=2e-2)


def test_frequency_needs_two_rises():
    t = np.linspace(0.0, 1e-9, 101)
    with pytest.raises(ValueError, match="rising crossings"):
        frequency(t, np.sin(2 * np.pi * 1e9 * t), 0.0, start=0.1e-9)
    with pytest.raises(ValueError, match="rising crossings"):
        frequency(t, np.zeros_like(t), 0.5)


# COUNTS

def test_counts_of_30_edges_per_reference_cycle():
    edges = (np.arange(300) + 0.5) / 3.0e9
    windows = np.arange(11) * 10e-9
    counts = counts_between(edges, windows)
    assert counts.dtype.kind == "i"
    np.testing.assert_array_equal(counts, np.full(10, 30))


def test_counts_take_the_window_start_not_its_end():
    np.testing.assert_array_equal(counts_between([1.0, 2.0], [0.0, 1.0, 2.0]), [0, 1])
    np.testing.assert_array_equal(counts_between([1.0, 1.5, 2.5, 3.0], [1.0, 2.0, 3.0]), [2, 1])
    np.testing.assert_array_equal(counts_between([5.0], [0.0, 1.0, 2.0]), [0, 0])


@pytest.mark.parametrize(
    "edges, windows",
    [([], [0.0, 1.0]), ([0.5], [0.0]), ([0.5], [1.0, 0.0]), ([0.5], [0.0, 0.0]), ([0.6, 0.5], [0.0, 1.0])],
)
def test_counts_bad_input_raises(edges, windows):
    with pytest.raises(ValueError):
        counts_between(edges, windows)


# PHASE ERRORS AND CORRECTION SIGN

def test_phase_errors_lag_and_lead():
    reference = np.arange(10) * 10e-9
    np.testing.assert_allclose(phase_errors(reference, reference[1:] + 40e-12), 40e-12, rtol=1e-6)
    np.testing.assert_allclose(phase_errors(reference, reference[1:] - 40e-12), -40e-12, rtol=1e-6)


def test_phase_errors_take_the_nearest_reference_edge():
    reference = np.arange(10) * 10e-9
    divided = [24.9e-9, 35.1e-9, 45e-9, 90e-9, 97e-9]
    np.testing.assert_allclose(phase_errors(reference, divided), [4.9e-9, -4.9e-9, 5e-9, 0.0, 7e-9], atol=1e-18)


@pytest.mark.parametrize(
    "reference, divided",
    [([], [1.0]), ([1.0], []), ([2.0, 1.0], [1.5]), ([1.0, math.inf], [1.5])],
)
def test_phase_errors_bad_input_raises(reference, divided):
    with pytest.raises(ValueError):
        phase_errors(reference, divided)


@pytest.mark.parametrize(
    "error, change, sign",
    [(40e-12, 1e6, 1), (-40e-12, -1e6, 1), (40e-12, -1e6, -1), (-40e-12, 1e6, -1)],
)
def test_correction_sign(error, change, sign):
    assert correction_sign(error, change) == sign


@pytest.mark.parametrize(
    "error, change", [(0.0, 1e6), (40e-12, 0.0), (math.nan, 1e6), (40e-12, math.inf), (None, 1e6), ("x", 1e6)]
)
def test_correction_sign_without_sign_raises(error, change):
    with pytest.raises(ValueError):
        correction_sign(error, change)


# WORST MAGNITUDE

@pytest.mark.parametrize(
    "values, worst", [([5.0, -7.0], -7.0), ([-7.0, 5.0], -7.0), ([7.0, -5.0], 7.0), ([-5.0, 7.0], 7.0), ([3.0], 3.0)]
)
def test_worst_magnitude_keeps_the_sign(values, worst):
    assert worst_magnitude(values) == worst


@pytest.mark.parametrize("values", [[], 5.0, [1.0, math.nan], ["x"]])
def test_worst_magnitude_bad_input_raises(values):
    with pytest.raises(ValueError):
        worst_magnitude(values)


# SUPPLY POWER

def test_power_of_a_supply_delivering_10_milliamps():
    t = uneven_times(10e-9, 0.1e-9)
    current = np.full(t.size, -10e-3)
    assert supply_power(t, current, 1.8, 1e-9, 9e-9) == pytest.approx(18e-3, rel=1e-12)
    assert supply_power(t, -current, 1.8, 1e-9, 9e-9) == pytest.approx(-18e-3, rel=1e-12)


def test_power_from_the_ngspice_case():
    t, current = read_wrdata(CASES / "wrdata_pair.txt", NAMES)["i(vdd)"]
    assert supply_power(t, current, 1.8, 0.2e-9, 0.8e-9) == pytest.approx(18e-3, rel=1e-6)


def test_power_averages_over_the_window_only():
    t = uneven_times(1e-9, 0.03e-9)
    current = -10e-3 * t / 1e-9
    assert supply_power(t, current, 1.8, 0.25e-9, 0.75e-9) == pytest.approx(9e-3, rel=1e-9)
    assert supply_power(t, current, 1.8, 0.5e-9, 1e-9) == pytest.approx(13.5e-3, rel=1e-9)


@pytest.mark.parametrize(
    "vdd, start, stop",
    [(1.8, -1e-9, 0.5e-9), (1.8, 0.5e-9, 2e-9), (1.8, 0.6e-9, 0.4e-9), (1.8, 0.41e-9, 0.42e-9), (0.0, 0.0, 1e-9)],
)
def test_power_bad_window_raises(vdd, start, stop):
    t = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(ValueError):
        supply_power(t, np.full(t.size, -1e-3), vdd, start, stop)


# SETTLING TIME

@pytest.mark.parametrize("polarity", [1.0, -1.0])
def test_settling_of_an_exponential(polarity):
    t = np.linspace(0.0, 10e-6, 10001)
    error = polarity * 100e-12 * np.exp(-t / 1e-6)
    assert settling_time(t, error, 1e-12) == pytest.approx(1e-6 * math.log(100), rel=1e-4)


def test_settling_ignores_the_record_before_start():
    t = np.linspace(0.0, 10e-6, 101)
    error = np.where(t < 2e-6, 1.0, 0.0)
    assert settling_time(t, error, 0.1, start=3e-6) == pytest.approx(3e-6)
    assert settling_time(t, error, 0.1) == pytest.approx(1.9e-6 + 0.9 * 0.1e-6)


def test_settling_needs_a_settled_tail():
    t = np.linspace(0.0, 10e-6, 101)
    with pytest.raises(ValueError, match="end of the record"):
        settling_time(t, np.ones_like(t), 0.1)
    with pytest.raises(ValueError, match="end of the record"):
        settling_time(t, np.where(t < 9.95e-6, 0.0, 1.0), 0.1)
    with pytest.raises(ValueError, match="under 10 %"):
        settling_time(t, np.where(t < 9.5e-6, 1.0, 0.0), 0.1)


@pytest.mark.parametrize("window, start", [(0.0, 0.0), (-0.1, 0.0), (math.nan, 0.0), (0.1, 10e-6)])
def test_settling_bad_input_raises(window, start):
    t = np.linspace(0.0, 10e-6, 101)
    with pytest.raises(ValueError):
        settling_time(t, np.zeros_like(t), window, start)
