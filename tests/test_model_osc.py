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
