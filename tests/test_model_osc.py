from pathlib import Path

import numpy as np
import pytest

import model_osc
from corner import BenchError

VDD = 1.8


def quadratic(voltage, f0=3.0e9, k1=-100e6, k2=40e6):
    return f0 + k1 * (voltage - VDD / 2) + k2 * (voltage - VDD / 2) ** 2


def sweep_text(codes=range(64), skip=None, garble=None):
    lines = []
    for code in codes:
        for index, level in enumerate(model_osc.levels(VDD)):
            if (code, index) == skip:
                continue
            frequency = quadratic(level, f0=3.4e9 - 12.5e6 * code)
            value = "nan" if (code, index) == garble else f"{frequency:.9e}"
            lines.append(f"point {code} {index} {value} {level + 0.003:.6f} -0.0065")
    return "\n".join(lines) + "\n"


# LEVELS AND CODES
def test_levels_hold_the_window_and_the_centre():
    window = model_osc.levels(VDD)
    assert window[0] == pytest.approx(0.40) and window[-1] == pytest.approx(1.40)
    assert window[3] == VDD / 2
    assert window[1] == pytest.approx(0.59) and window[5] == pytest.approx(1.21)
    assert np.all(np.diff(window) > 0)


def test_band_bits_lsb_first():
    assert model_osc.band_bits(1) == [1, 0, 0, 0, 0, 0]
    assert model_osc.band_bits(40) == [0, 0, 0, 1, 0, 1]
    with pytest.raises(ValueError):
        model_osc.band_bits(64)


def test_code_alters_set_each_bit():
    lines = model_osc.code_alters(5, VDD).splitlines()
    assert lines[0] == "alter vband0 dc = 1.8"
    assert lines[1] == "alter vband1 dc = 0.0"
    assert lines[2] == "alter vband2 dc = 1.8"


# SLOPES
def test_slopes_of_a_known_curve():
    voltages = np.array(model_osc.levels(VDD)) + 0.003
    spline = model_osc.curve(voltages, quadratic(voltages))
    centre, low, high = model_osc.slopes(spline, VDD / 2)
    assert centre == pytest.approx(-100e6, rel=1e-6)
    # |slope| is least at the top of the span and greatest at the bottom
    assert low == pytest.approx(-100e6 + 2 * 40e6 * 0.31, rel=1e-6)
    assert high == pytest.approx(-100e6 - 2 * 40e6 * 0.31, rel=1e-6)


def test_slopes_do_not_depend_on_point_order():
    voltages = np.array(model_osc.levels(VDD))
    forward = model_osc.slopes(model_osc.curve(voltages, quadratic(voltages)), VDD / 2)
    backward = model_osc.slopes(model_osc.curve(voltages[::-1], quadratic(voltages[::-1])), VDD / 2)
    assert forward == pytest.approx(backward)


def test_slopes_keep_the_sign():
    voltages = np.array(model_osc.levels(VDD))
    rising = model_osc.slopes(model_osc.curve(voltages, quadratic(voltages, k1=80e6, k2=-30e6)), VDD / 2)
    assert rising[0] == pytest.approx(80e6)
    assert rising[1] == pytest.approx(80e6 - 2 * 30e6 * 0.31)
    assert rising[2] == pytest.approx(80e6 + 2 * 30e6 * 0.31)


def test_curve_rejects_bad_points():
    with pytest.raises(ValueError):
        model_osc.curve([0.4, 0.5, 0.5, 0.6], [1, 2, 3, 4])
    with pytest.raises(ValueError):
        model_osc.curve([0.4, 0.5, 0.6], [1, 2, 3])
    with pytest.raises(ValueError):
        model_osc.curve([0.4, 0.5, 0.6, 0.7], [1, np.nan, 3, 4])


def test_quadratic_slope_and_correction():
    voltages = [0.745, 0.9, 1.055]
    assert model_osc.quadratic_slope(voltages, [quadratic(v) for v in voltages], 0.9) == pytest.approx(-100e6)
    assert model_osc.corrected(3.0e9, 0.91, 0.9, -100e6) == pytest.approx(3.001e9)
    with pytest.raises(ValueError):
        model_osc.quadratic_slope([0.8, 0.9], [1.0, 2.0], 0.9)


# CODES IN USE AND SPREAD
def test_codes_in_use_take_a_neighbour_each_side():
    centre = 3.4e9 - 12.5e6 * np.arange(64)
    used = model_osc.codes_in_use(centre)
    inside = [code for code in range(64) if 2.92e9 <= centre[code] <= 3.06e9]
    assert used == list(range(inside[0] - 1, inside[-1] + 2))
    assert model_osc.codes_in_use(centre[::-1]) == sorted(63 - code for code in used)
    with pytest.raises(BenchError):
        model_osc.codes_in_use(np.full(64, 2.5e9))


def test_spread_is_the_worst_deviation_either_order():
    assert model_osc.spread_pct([-90e6, -100e6, -110e6, -100e6]) == pytest.approx(10.0)
    assert model_osc.spread_pct([-100e6, -100e6, -130e6, -90e6]) == pytest.approx(25 / 105 * 100)
    assert model_osc.spread_pct([-90e6, -130e6, -100e6, -100e6]) == pytest.approx(25 / 105 * 100)
    with pytest.raises(ValueError):
        model_osc.spread_pct([])


def test_nearest_code():
    assert model_osc.nearest_code([3.2e9, 3.01e9, 2.98e9]) == 1
    assert model_osc.nearest_code([2.98e9, 3.01e9, 3.2e9]) == 1


# READING THE LOGS
def test_sweep_points_round_trip():
    points = model_osc.read_points(sweep_text())
    table = model_osc.tuning(points, VDD)
    assert len(table["frequency_hz"]) == 64 and len(table["frequency_hz"][0]) == 7
    assert table["kvco_hz_per_v"][10] == pytest.approx(-100e6 - 2 * 40e6 * 0.003, rel=1e-6)
    assert table["frequency_hz"][0][3] == pytest.approx(3.4e9 + 100e6 * 0.003 + 40e6 * 0.003 ** 2)
    assert table["frequency_hz"][0][3] - table["frequency_hz"][1][3] == pytest.approx(12.5e6)


def test_sweep_with_a_missing_or_garbled_point_fails():
    with pytest.raises(BenchError, match="no point"):
        model_osc.read_points(sweep_text(skip=(12, 3)))
    with pytest.raises(BenchError):
        model_osc.read_points(sweep_text(garble=(40, 0)))
    with pytest.raises(BenchError):
        model_osc.read_points("")


def test_figures_need_every_value_and_no_failed_measure():
    text = "cal_swing = 1.87\ncal_common = 8.2e-01\n"
    assert model_osc.figures(text, ["cal_swing", "cal_common"]) == {"cal_swing": 1.87, "cal_common": 0.82}
    with pytest.raises(BenchError, match="cal_park"):
        model_osc.figures(text, ["cal_park"])
    with pytest.raises(BenchError, match="failed"):
        model_osc.figures(text + "Error: measure cal_swing failed\n", ["cal_swing"])


def test_varactor_load_from_the_two_steps():
    text = "charge 0 up 2.5e-14\ncharge 0 down -1.5e-14\ncharge 1 down -3e-14\ncharge 1 up 4e-14\n"
    loads = model_osc.read_charges(text, [0, 1])
    assert loads[0] == pytest.approx(4e-14 / (2 * model_osc.CHARGE_STEP))
    assert loads[1] == pytest.approx(7e-14 / (2 * model_osc.CHARGE_STEP))
    with pytest.raises(BenchError, match="band 2"):
        model_osc.read_charges(text, [0, 1, 2])


@pytest.mark.parametrize("preset_band, expected", [(4, [0, 4, 7]), (3, [0, 3, 7]), (0, [0, 4, 7]), (7, [0, 4, 7])])
def test_charged_bands_hold_the_ends_and_the_preset(preset_band, expected):
    assert model_osc.charged_bands(preset_band) == expected
    with pytest.raises(ValueError):
        model_osc.charged_bands(8)


def test_band_loads_interpolate_between_the_bands_charged():
    loads = model_osc.band_loads({0: 0.5e-12, 4: 0.9e-12, 7: 1.2e-12})
    assert len(loads) == 64
    assert loads[0] == loads[7] == pytest.approx(0.5e-12)
    assert loads[16] == pytest.approx(0.7e-12) and loads[23] == pytest.approx(0.7e-12)
    assert loads[32] == pytest.approx(0.9e-12) and loads[48] == pytest.approx(1.1e-12)
    assert loads[63] == pytest.approx(1.2e-12)


def test_band_loads_need_both_ends_and_a_positive_load():
    with pytest.raises(BenchError, match="bands 0 and 7"):
        model_osc.band_loads({0: 0.5e-12, 4: 0.9e-12})
    with pytest.raises(BenchError, match="positive"):
        model_osc.band_loads({0: 0.5e-12, 4: -0.9e-12, 7: 1.2e-12})
    with pytest.raises(BenchError, match="positive"):
        model_osc.band_loads({0: float("nan"), 7: 1.2e-12})


def test_checks_read_by_name():
    text = "check push_low 3.01e9 0.901 -0.0066\ncheck push_high 2.995e9 0.899 -0.0070\n"
    found = model_osc.read_checks(text, ["push_low", "push_high"])
    assert found["push_high"] == (2.995e9, 0.899, -0.0070)
    with pytest.raises(BenchError):
        model_osc.read_checks(text, ["ideal_low"])


def test_noise_summary_sums_the_flicker_parts(tmp_path):
    raw = tmp_path / "noise.raw"
    raw.write_text("Title: t\nPlotname: Noise Spectral Density Curves\nNo. Variables: 5\nNo. Points: 1\nVariables:\n"
                   "\t0\tfrequency\tfrequency\n\t1\tonoise.m.xa.1overf\tvoltage-density\n"
                   "\t2\tonoise.m.xa.id\tvoltage-density\n\t3\tonoise_r1_1overf\tvoltage-density\n"
                   "\t4\tonoise_spectrum\tvoltage-density\nValues:\n 0\t1.0e4\n\t3e-9\n\t1e-9\n\t4e-9\n\t6e-9\n")
    total, flicker = model_osc.read_raw_noise(raw)
    assert total == pytest.approx(36e-18)
    assert flicker == pytest.approx({"onoise.m.xa.1overf": 9e-18, "onoise_r1_1overf": 16e-18})
    raw.write_text(raw.read_text().replace("onoise_spectrum", "inoise_spectrum"))
    with pytest.raises(BenchError):
        model_osc.read_raw_noise(raw)


def test_spice_numbers():
    assert model_osc.spice_number("2.0n") == pytest.approx(2e-9)
    assert model_osc.spice_number("3.77") == pytest.approx(3.77)
    assert model_osc.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(ValueError):
        model_osc.spice_number("two")


# SUMMARY
def test_summary_over_the_codes_in_use():
    points = model_osc.read_points(sweep_text())
    result = {"vctrl_v": model_osc.levels(VDD), **model_osc.tuning(points, VDD), "current_a": 6.5e-3,
              "varactor_farad": [0.3e-12] * 32 + [1.2e-12] * 32, "pushing_hz_per_v": -150e6,
              "kvco_check": {"code": 32, "ideal_source_hz_per_v": -100e6, "through_r3c3_hz_per_v": -95e6}}
    figures = model_osc.summary(result)
    assert figures["kvco_mean_mhz_v"] == pytest.approx(-100.24, abs=1e-3)
    assert figures["kvco_spread_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["varactor_pf_min"] == pytest.approx(0.3) and figures["varactor_pf_max"] == pytest.approx(1.2)
    assert figures["kvco_r3c3_shift_pct"] == pytest.approx(-5.0)
    assert figures["pushing_mhz_v"] == pytest.approx(-150)
    assert figures["current_ma"] == pytest.approx(6.5)


# TUNING PLOT INPUT
def test_plot_reads_either_file_and_rejects_a_short_one(tmp_path):
    import json

    import plot_tuning

    points = model_osc.read_points(sweep_text())
    result = {"vctrl_v": model_osc.levels(VDD), **model_osc.tuning(points, VDD)}
    alone = tmp_path / "oscillator.json"
    alone.write_text(json.dumps(result))
    nested = tmp_path / "measured.json"
    nested.write_text(json.dumps({"oscillator": result}))
    assert plot_tuning.read_oscillator(alone)["kvco_hz_per_v"] == plot_tuning.read_oscillator(nested)["kvco_hz_per_v"]
    result["frequency_hz"] = result["frequency_hz"][:63]
    alone.write_text(json.dumps(result))
    with pytest.raises(SystemExit):
        plot_tuning.read_oscillator(alone)
    alone.write_text("{")
    with pytest.raises(SystemExit):
        plot_tuning.read_oscillator(alone)


def test_stage_state_takes_the_bias_and_divider_buffer_nodes():
    log = ("Initial Transient Solution\n--------------------------\nNode Voltage\n---- -------\n"
           "tp 0.9\nxbias.n1 0.61\nxdivbuffer.op 0.87\nxdivbuffer.xm1.msky#dbody 0.2\niref_cml 0.7\n")
    state = model_osc.stage_state(log)
    assert state == {"xbias.n1": 0.61, "xdivbuffer.op": 0.87, "iref_cml": 0.7}
    with pytest.raises(BenchError):
        model_osc.stage_state(log.replace("xbias.n1", "xother.n1"))
    with pytest.raises(BenchError):
        model_osc.stage_state(log.replace("xdivbuffer.op", "xother.op"))
    with pytest.raises(BenchError):
        model_osc.stage_state("no solution here")


# DERIVATION FROM BANDS AND LSB WEIGHTS
INDUCTANCE = 2.0e-9
UNIT = 6e-15                                   # one LSB unit of the synthetic tank


def tank_capacitance(code, volts):
    """Synthetic tank: fixed part, eight units a band, LSB units, a varactor that grows with the band."""
    band, lsbs = divmod(code, 8)
    offset = np.asarray(volts, dtype=float) - VDD / 2
    varactor = (1 + 0.1 * band) * (110e-15 - 40e-15 * offset + 15e-15 * offset ** 2)
    return 1.0e-12 + 8 * UNIT * band + UNIT * lsbs + varactor


def tank_frequency(code, volts):
    return 1 / (2 * np.pi * np.sqrt(INDUCTANCE * tank_capacitance(code, volts)))


def tank_points(codes, indices=range(7), shift=0.004):
    """(code, level) points as a sweep prints them, each at a mean vctrl a little off its level."""
    window = model_osc.levels(VDD)
    points = {}
    for code in codes:
        for index in indices:
            volts = window[index] + shift * ((code + index) % 3 - 1)
            points[(code, index)] = (float(tank_frequency(code, volts)), volts, -0.0065)
    return points


def tank_derivation(band=4):
    codes = [model_osc.band_code(number) for number in range(8)]
    points = tank_points(codes)
    points.update(tank_points([8 * band + pattern for pattern in model_osc.WEIGHT_CODES], indices=[3]))
    curves = model_osc.band_curves(points)
    return curves, model_osc.lsb_weights(points, curves, band)


def test_weights_are_the_units_of_the_tank():
    _, weights = tank_derivation()
    farad = model_osc.weights_farad(weights)
    assert farad == pytest.approx([UNIT, 2 * UNIT, 4 * UNIT], rel=1e-6)


def test_derivation_reproduces_every_code_of_the_tank():
    curves, weights = tank_derivation(band=2)
    volts = np.linspace(0.4, 1.4, 11)
    for code in range(64):
        derived = model_osc.derived_curve(curves, weights, code)
        assert derived(volts) == pytest.approx(tank_frequency(code, volts), rel=1e-9)


def test_derived_slope_is_the_tank_slope():
    curves, weights = tank_derivation()
    table = model_osc.derived_table(curves, weights, VDD)
    for code in (0, 29, 63):
        # df/dv = -f^3 (2 pi)^2 L dC/dv / 2, and dC/dv = -40 fF/V (1 + 0.1 band) at the centre
        frequency = tank_frequency(code, VDD / 2)
        expected = 0.5 * frequency ** 3 * (2 * np.pi) ** 2 * INDUCTANCE * 40e-15 * (1 + 0.1 * (code // 8))
        assert expected > 0
        assert table["kvco_hz_per_v"][code] == pytest.approx(expected, rel=1e-6)
        assert table["frequency_hz"][code][3] == pytest.approx(frequency, rel=1e-9)


def test_derivation_check_passes_on_the_tank():
    curves, weights = tank_derivation()
    codes = [0, 31, 32, 37, 42, 63]
    direct = tank_points(codes, indices=model_osc.CHECK_LEVELS, shift=0.006)
    hertz, share = model_osc.derivation_error(direct, curves, weights, codes, VDD / 2)
    assert hertz < 1e-3 and share < 1e-9
    model_osc.judge_derivation(hertz, share, codes)


@pytest.mark.parametrize("bit", [0, 1, 2])
def test_derivation_check_catches_a_doubled_lsb_weight(bit):
    curves, weights = tank_derivation()
    doubled = weights.copy()
    doubled[bit] *= 2
    codes = [0, 31, 32, 37, 42, 63]
    direct = tank_points(codes, indices=model_osc.CHECK_LEVELS)
    hertz, share = model_osc.derivation_error(direct, curves, doubled, codes, VDD / 2)
    assert hertz > model_osc.DERIVATION_MHZ * 1e6
    with pytest.raises(BenchError, match="misses"):
        model_osc.judge_derivation(hertz, share, codes)


def test_derivation_error_is_the_worst_code_either_order():
    curves, weights = tank_derivation()
    direct = tank_points([0, 63], indices=model_osc.CHECK_LEVELS)
    hertz, volts, current = direct[(63, 3)]
    direct[(63, 3)] = (hertz + 1.5e6, volts, current)
    hertz, volts, current = direct[(0, 2)]
    direct[(0, 2)] = (hertz - 0.5e6, volts, current)
    forward = model_osc.derivation_error(direct, curves, weights, [0, 63], VDD / 2)
    backward = model_osc.derivation_error(direct, curves, weights, [63, 0], VDD / 2)
    assert forward[0] == pytest.approx(1.5e6, rel=1e-6)
    assert forward == pytest.approx(backward)


def test_judge_derivation_limits():
    model_osc.judge_derivation(1.99e6, 0.0299, [0, 63])
    with pytest.raises(BenchError):
        model_osc.judge_derivation(2.01e6, 0.01, [0, 63])
    with pytest.raises(BenchError):
        model_osc.judge_derivation(0.5e6, 0.0301, [0, 63])
    with pytest.raises(BenchError, match="no number"):
        model_osc.judge_derivation(float("nan"), 0.01, [0, 63])


def test_a_weight_that_raises_the_frequency_fails():
    codes = [model_osc.band_code(number) for number in range(8)]
    points = tank_points(codes)
    lsb = tank_points([37, 38, 32], indices=[3])
    hertz, volts, current = lsb[(32, 3)]
    lsb[(32, 3)] = (tank_frequency(36, volts) * 0.99, volts, current)
    points.update(lsb)
    with pytest.raises(BenchError, match="does not lower"):
        model_osc.lsb_weights(points, model_osc.band_curves(points), 4)


def test_weight_codes_must_separate_the_units():
    points = tank_points([36, 37, 38, 39, 32], indices=range(7))
    curves = model_osc.band_curves(points, bands=[4])
    with pytest.raises(ValueError):
        model_osc.lsb_weights(points, curves, 4, codes=[37, 39, 38])


def test_check_codes_hold_the_ends_and_two_codes_in_use():
    centre = 3.4e9 - 12.5e6 * np.arange(64)
    preset = model_osc.nearest_code(centre)
    codes = model_osc.check_codes(centre, preset)
    used = model_osc.codes_in_use(centre)
    assert len(codes) == 6 and codes == sorted(set(codes))
    assert 0 in codes and 63 in codes and preset in codes
    assert len([code for code in codes if code in used]) >= 2


# POINT DECKS
def test_band_pairs_put_the_weight_points_after_their_band():
    pairs, hints = model_osc.band_pairs(4)
    assert len(pairs) == 8 * 7 + 3 and len(hints) == len(pairs)
    assert pairs[:7] == [(4, index) for index in range(7)]
    assert pairs[5 * 7:5 * 7 + 3] == [(37, 3), (38, 3), (32, 3)]
    assert hints[5 * 7:5 * 7 + 3] == [-1.0] * 3 and hints[5 * 7 + 3] == 0.0


def test_points_named_by_pairs_and_the_precharge():
    text = "point 36 3 3.2e9 0.9 -0.0065\npoint 37 3 3.19e9 0.901 -0.0066\n"
    text += "".join(f"precharge {index} 0.08\n" for index in range(7))
    points = model_osc.read_points(text, pairs=[(36, 3), (37, 3)])
    assert points[(37, 3)] == (3.19e9, 0.901, -0.0066)
    assert model_osc.read_precharge(text) == [0.08] * 7
    with pytest.raises(BenchError, match="no point"):
        model_osc.read_points(text, pairs=[(36, 3), (38, 3)])
    with pytest.raises(BenchError):
        model_osc.read_points(text.replace("3.19e9", "nan"), pairs=[(36, 3), (37, 3)])
    with pytest.raises(BenchError, match="failed"):
        model_osc.read_points(text + "meas tran t_last failed!\n", pairs=[(36, 3)])
    with pytest.raises(BenchError, match="precharge"):
        model_osc.read_precharge(text.replace("precharge 6 0.08\n", ""))


class FakeCorner:
    vdd = VDD
    centre = VDD / 2


STATE = {"common": 0.82, "kick": 0.09, "park": 0.9, "precharge": 0.1, "frequency": 3.0e9}


def test_point_deck_lists_every_point_once():
    deck = model_osc.point_deck(FakeCorner(), STATE, [(36, 3), (37, 3)], hints=[0, -1])
    assert "let codes[1] = 3.700000e+01" in deck and "let hints[1] = -1.000000e+00" in deck
    assert deck.count("tran $&step $&stop") == 1 and "echo \"precharge" in deck
    sweep = model_osc.sweep_deck(FakeCorner(), STATE, [0, 63])
    assert "let indices[13] = 6.000000e+00" in sweep and "let codes[13] = 6.300000e+01" in sweep
    with pytest.raises(ValueError):
        model_osc.point_deck(FakeCorner(), STATE, [(36, 3), (37, 3)], hints=[0])
    with pytest.raises(ValueError):
        model_osc.point_deck(FakeCorner(), STATE, [(36, 3)], precharge=[0.1] * 6)


def test_klu_on_the_transient_decks_only():
    state = dict(STATE, nodeset={"xbias.bn": 0.76})
    bands = {band: model_osc.band_code(band) for band in model_osc.charged_bands(4)}
    transient = [model_osc.point_deck(FakeCorner(), STATE, [(36, 3)]),
                 model_osc.kick_deck(FakeCorner(), STATE, 36, 3.0e9, 25e-15)[0],
                 model_osc.ideal_deck(FakeCorner(), STATE, 36, 3.0e9, bands)]
    assert all(deck.count(".options klu") == 1 for deck in transient)
    noise = model_osc.noise_deck(FakeCorner(), state, 36, 3.0e9, [(0.9, 0.7)])
    assert "klu" not in noise and ".options sparse" in noise
    assert transient[2].count("charge 0 up") == 1 and transient[2].count("charge 4 down") == 1
    assert "charge 1 up" not in transient[2]


# PUSHING AND KICKS
def test_trapezoidal_frequency_is_low_by_its_known_share():
    assert model_osc.simulated_frequency(3.0e9) == pytest.approx(3.0e9 * (1 - 1.31595e-3), rel=1e-7)


def test_kicks_cover_one_simulated_cycle_evenly():
    frequency = 3.0e9
    times = np.array(model_osc.kick_times(frequency, model_osc.KICK_START))
    assert times.size == model_osc.KICKS and np.all(np.diff(times) > 0)
    cycles = (times - model_osc.KICK_START) * model_osc.simulated_frequency(frequency)
    assert np.allclose(cycles % 1, np.arange(model_osc.KICKS) / model_osc.KICKS, atol=1e-9)
    assert np.allclose(np.floor(cycles + 1e-9), np.arange(model_osc.KICKS) * model_osc.KICK_SPACING)

    # at the expected period the same schedule falls short of a whole cycle
    drifted = ((times - model_osc.KICK_START) * frequency) % 1
    assert drifted[-1] < (model_osc.KICKS - 1) / model_osc.KICKS - 0.1


def test_kick_deck_runs_pushing_first_at_nominal_supply_after():
    deck, times = model_osc.kick_deck(FakeCorner(), STATE, 36, 3.0e9, 25e-15)
    low, high = deck.index("echo \"check push_low"), deck.index("echo \"check push_high")
    restore = deck.index(f"alter vsupply_osc dc = {VDD:.4f}")
    reference, kicked = deck.index("wrdata kick_reference.txt"), deck.index("wrdata kick_kicked.txt")
    assert low < high < restore < reference < kicked
    assert f"alter vsupply_osc dc = {VDD - model_osc.PUSH_STEP:.4f}" in deck[:low]
    assert f"alter vsupply_osc dc = {VDD + model_osc.PUSH_STEP:.4f}" in deck[low:high]
    assert deck.count("alter @ikick[pwl]") == 1 and deck.index("alter @ikick[pwl]") > reference
    assert f"{times[0]:.5e} 0 " in deck and f"{times[-1]:.5e} 0 " in deck


# THE EXTRACTED TANK AT TT
CASES = Path(__file__).resolve().parent / "cases"


def extracted_derivation():
    pairs, _ = model_osc.band_pairs(model_osc.WEIGHT_BAND)
    points = model_osc.read_points((CASES / "osc_bands_tt.txt").read_text(), pairs=pairs)
    curves = model_osc.band_curves(points)
    weights = model_osc.lsb_weights(points, curves, model_osc.WEIGHT_BAND)
    codes = [0, 16, 31, 32, 39, 63]
    direct = model_osc.read_points((CASES / "osc_check_tt.txt").read_text(),
                                   pairs=[(code, index) for code in codes for index in model_osc.CHECK_LEVELS])
    return curves, weights, codes, direct


def test_extracted_tank_passes_its_check():
    curves, weights, codes, direct = extracted_derivation()
    assert model_osc.weights_farad(weights) * 1e15 == pytest.approx([11.04, 23.43, 48.05], abs=0.01)
    hertz, share = model_osc.derivation_error(direct, curves, weights, codes, VDD / 2)
    assert hertz == pytest.approx(0.564e6, abs=0.01e6) and share == pytest.approx(0.01004, abs=1e-4)
    model_osc.judge_derivation(hertz, share, codes)
    table = model_osc.derived_table(curves, weights, VDD)
    assert model_osc.nearest_code([row[3] for row in table["frequency_hz"]]) == 32
    assert all(kvco < 0 for kvco in table["kvco_hz_per_v"])


@pytest.mark.parametrize("bit", [0, 1, 2])
def test_extracted_tank_check_catches_a_halved_or_doubled_weight(bit):
    curves, weights, codes, direct = extracted_derivation()
    for scale in (0.5, 2.0):
        wrong = weights.copy()
        wrong[bit] *= scale
        with pytest.raises(BenchError):
            model_osc.judge_derivation(*model_osc.derivation_error(direct, curves, wrong, codes, VDD / 2), codes)


def test_no_deck_is_started_beside_another():
    assert not hasattr(model_osc, "start_deck") and not hasattr(model_osc, "finish_deck")
