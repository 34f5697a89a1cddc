from types import SimpleNamespace

import numpy as np
import pytest

import settling
from clocks import clock

VDD = 1.8
PERIOD = 1 / settling.FREF
FIRST = 2e-9
# Moduli of a MASH 1-1 at N = 30.25 with its second stage's carries; twelve of them make 363
MODULI = np.array([30, 30, 31, 30, 30, 31, 29, 32, 30, 30, 30, 30])
OSCILLATOR_PERIOD = 1 / (30.25 * settling.FREF)


def settling_data(errors, flags=None, moduli=None):
    """Clocks with the given errors, the moduli set 20 ps after each divided edge, and the lock-window
    flag high wherever |error| is under 1 ns."""
    reference = FIRST + PERIOD * np.arange(errors.size)
    stop = reference[-1] + PERIOD
    flat = (np.array([0.0, stop]), np.array([0.9, 0.9]))
    modulus = flat
    if moduli is not None:
        changes = reference + errors + 20e-12
        before = np.concatenate(([0.0], moduli[:-1]))
        modulus = (np.concatenate(([0.0], np.ravel(np.column_stack([changes - 0.5e-12, changes + 0.5e-12])), [stop])),
                   np.concatenate(([0.0], np.ravel(np.column_stack([before, moduli])), [moduli[-1]])))
    if flags is None:
        flags = np.abs(errors) < 1e-9
    flag_time = np.repeat(reference + 1e-9, 2) + np.tile([0.0, 10e-12], errors.size)
    flag_level = np.repeat(np.where(flags, VDD, 0.0), 2)
    flag_level = np.concatenate(([VDD], flag_level[1:]))
    window = (np.concatenate(([0.0], flag_time, [stop])), np.concatenate(([VDD], flag_level, [flag_level[-1]])))
    return {"v(ref)": clock(reference, stop), "v(fdiv)": clock(reference + errors, stop),
            "v(vctrl)": flat, "v(modulus)": modulus, "v(pump)": flat, "v(xfilter.zero)": flat, "v(in_window)": window}


def modulated(errors):
    """The errors with the quantization that the moduli put on each edge, and the moduli."""
    moduli = np.resize(MODULI, errors.size)
    quantization = np.concatenate(([0.0], np.cumsum(moduli[:-1] - 30.25))) * OSCILLATOR_PERIOD
    return errors + quantization, moduli


def decay(cycles, start=300e-12, constant=0.5e-6, final=5e-12):
    return start * np.exp(-PERIOD * np.arange(cycles) / constant) + final


# SETTLING TIME
def last_span_mean(errors):
    times = FIRST + PERIOD * np.arange(errors.size) + errors
    return np.mean(errors[times > times[-1] - settling.SPAN]) * 1e12


@pytest.mark.parametrize("sign", [1, -1])
def test_decaying_error_settles_at_its_known_time(sign):
    errors, moduli = modulated(sign * decay(800))
    figures = settling.settling_figures(settling_data(errors, moduli=moduli), VDD / 2)
    assert figures["settled"]
    assert figures["settle_us"] == pytest.approx(0.5 * np.log(300 / 20), abs=PERIOD * 1e6)
    assert figures["phase_error_ps"] == pytest.approx(last_span_mean(errors), abs=0.01)
    assert figures["start_error_ps"] == pytest.approx(errors[0] * 1e12, abs=0.01)


def test_band_is_about_the_final_mean_and_not_zero():
    errors, moduli = modulated(decay(800, final=60e-12))
    figures = settling.settling_figures(settling_data(errors, moduli=moduli), VDD / 2)
    assert figures["settled"]
    assert figures["phase_error_ps"] > 50
    assert figures["settle_us"] == pytest.approx(0.5 * np.log(300 / 20), abs=PERIOD * 1e6)


def test_quantization_is_taken_off_and_not_averaged():
    errors, moduli = modulated(np.full(800, 5e-12))
    figures = settling.settling_figures(settling_data(errors, moduli=moduli), VDD / 2)
    assert figures["settled"]
    assert figures["settle_us"] < 0.1

    # The same edges read against a fixed ratio never settle.
    assert not settling.settling_figures(settling_data(errors), VDD / 2)["settled"]


def test_quantization_of_a_garbled_modulus_is_an_error():
    errors, moduli = modulated(np.full(800, 5e-12))
    data = settling_data(errors, moduli=moduli + 0.3)
    with pytest.raises(settling.BenchError, match="integer"):
        settling.settling_figures(data, VDD / 2)


@pytest.mark.parametrize("sign", [1, -1])
def test_error_that_leaves_again_is_judged_from_its_last_leave(sign):
    errors = decay(800, constant=0.3e-6)
    errors[250:254] += sign * 200e-12
    errors, moduli = modulated(errors)
    figures = settling.settling_figures(settling_data(errors, moduli=moduli), VDD / 2)
    leave = PERIOD * 253 * 1e6
    assert figures["settled"]
    assert leave < figures["settle_us"] <= leave + settling.MEAN_CYCLES * PERIOD * 1e6


def test_settling_inside_the_last_span_is_not_settled():
    cycles = np.arange(900)
    ringing = 320e-12 * np.cos(2 * np.pi * cycles / 20) * np.exp(-PERIOD * cycles / 2e-6)
    errors = 5e-12 + ringing

    short = settling.settling_figures(settling_data(errors[:600]), VDD / 2)
    assert short["drift_ps"] < 1 and short["window_cycles"] >= settling.LOCK_CYCLES
    assert 4.0 < short["settle_us"] and not short["settled"]

    long = settling.settling_figures(settling_data(errors), VDD / 2)
    assert long["settled"]
    assert long["settle_us"] == pytest.approx(2 * np.log(0.76 * 320 / 20), abs=0.2)


def test_last_mean_outside_the_band_gives_no_settling_time():
    times = FIRST + PERIOD * np.arange(100)
    errors = np.zeros(100)
    errors[-1] = 400e-12
    assert settling.settling_time(times, errors, 0.0) is None
    errors[-1] = 100e-12
    assert settling.settling_time(times, errors, 0.0) == pytest.approx(times[settling.MEAN_CYCLES // 2])


# SETTLED JUDGEMENT
def test_drifting_error_has_not_settled():
    errors = -200e-12 + 20e-12 * np.arange(1200) / 100      # 20 ps a microsecond, inside the window
    figures = settling.settling_figures(settling_data(errors), VDD / 2)
    assert figures["drift_ps"] == pytest.approx(40.0, rel=0.01)
    assert not figures["settled"]


@pytest.mark.parametrize("sign", [1, -1])
def test_error_outside_the_lock_window_is_not_settled(sign):
    errors = np.full(1200, sign * 1.2e-9)
    assert not settling.settling_figures(settling_data(errors), VDD / 2)["settled"]


def test_lock_window_flag_counts_cycles_from_its_last_fall():
    errors = np.full(1200, 5e-12)
    flags = np.ones(1200, dtype=bool)
    flags[1000] = False
    figures = settling.settling_figures(settling_data(errors, flags), VDD / 2)
    assert figures["window_cycles"] == 199
    assert not figures["settled"]

    flags[1000] = True
    flags[900] = False
    figures = settling.settling_figures(settling_data(errors, flags), VDD / 2)
    assert figures["window_cycles"] == 299
    assert figures["settled"]


def test_short_run_cannot_be_judged():
    with pytest.raises(settling.BenchError):
        settling.settling_figures(settling_data(np.zeros(300)), VDD / 2)
    with pytest.raises(settling.BenchError):
        settling.running_means(np.zeros(settling.MEAN_CYCLES - 1))


@pytest.mark.parametrize("name", ["v(ref)", "v(fdiv)", "v(modulus)", "v(in_window)"])
def test_missing_vector_is_an_error(name):
    data = settling_data(np.full(800, 5e-12))
    del data[name]
    with pytest.raises(settling.BenchError):
        settling.settling_figures(data, VDD / 2)


def test_model_needs_four_microseconds_of_the_step():
    data = settling_data(np.full(350, 5e-12))
    data["v(modulus)"] = (data["v(modulus)"][0], np.full(2, 30.0))
    step = settling.settling_step(data, VDD / 2)
    with pytest.raises(settling.BenchError):
        settling.model_agreement(step, {}, 30, 0.7e-12)
    del data["v(modulus)"]
    with pytest.raises(settling.BenchError):
        settling.settling_step(data, VDD / 2)


# NGSPICE SESSION
def session_corner(tmp_path):
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    return SimpleNamespace(folder=tmp_path, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")


RC_DECK = """
vsource in 0 pulse(0 1 1n 1n 1n 40n 100n)
rseries in out 1k
cload out 0 1p
.control
set wr_singlescale
.endc
"""


def test_session_pauses_and_resumes(tmp_path):
    session = settling.Session(session_corner(tmp_path), "rc", RC_DECK, minutes=1)
    session.run("stop when time > 100n", "tran 1n 300n")
    session.run("wrdata part.txt v(out)")
    paused = np.loadtxt(tmp_path / "part.txt")[:, 0]
    session.run("delete all", "resume", "wrdata part.txt v(out)")
    ended = np.loadtxt(tmp_path / "part.txt")[:, 0]
    assert session.close() == 0
    assert 100e-9 < paused[-1] < 110e-9
    assert ended[-1] == pytest.approx(300e-9)


def test_dead_ngspice_fails(tmp_path):
    session = settling.Session(session_corner(tmp_path), "rc", RC_DECK, minutes=1)
    with pytest.raises(settling.BenchError, match="ended"):
        session.run("quit")


def test_ngspice_error_fails(tmp_path):
    session = settling.Session(session_corner(tmp_path), "rc", RC_DECK, minutes=1)
    with pytest.raises(settling.BenchError, match="failed"):
        session.run("tran 1n 300n", "wrdata part.txt v(nonode)")
