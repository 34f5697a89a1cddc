import numpy as np
import pytest

import settling

VDD = 1.8
PERIOD = 1 / settling.FREF


def clock(edges, stop, period=PERIOD):
    """A rail-to-rail clock that rises at each edge and falls half a period later, with 2 ps ramps."""
    points = [(0.0, 0.0)]
    for edge in edges:
        for at, level in ((edge - 1e-12, 0.0), (edge + 1e-12, VDD),
                          (edge + period / 2 - 1e-12, VDD), (edge + period / 2 + 1e-12, 0.0)):
            points.append((at, level))
    points.append((stop, 0.0))
    time, level = np.array(points).T
    return time, level


def settling_data(errors, flags=None):
    """Clocks with the given errors, and the lock-window flag high wherever |error| is under 1 ns."""
    reference = 2e-9 + PERIOD * np.arange(errors.size)
    stop = reference[-1] + PERIOD
    flat = (np.array([0.0, stop]), np.array([0.9, 0.9]))
    if flags is None:
        flags = np.abs(errors) < 1e-9
    flag_time = np.repeat(reference + 1e-9, 2) + np.tile([0.0, 10e-12], errors.size)
    flag_level = np.repeat(np.where(flags, VDD, 0.0), 2)
    flag_level = np.concatenate(([VDD], flag_level[1:]))
    window = (np.concatenate(([0.0], flag_time, [stop])), np.concatenate(([VDD], flag_level, [flag_level[-1]])))
    return {"v(ref)": clock(reference, stop), "v(fdiv)": clock(reference + errors, stop),
            "v(vctrl)": flat, "v(modulus)": flat, "v(pump)": flat, "v(xfilter.zero)": flat, "v(in_window)": window}


# SETTLING RUN
def test_decaying_error_settles_to_its_final_value():
    cycles = np.arange(1200)
    errors = 300e-12 * np.exp(-cycles / 100) + 5e-12
    figures = settling.settling_figures(settling_data(errors), VDD / 2)
    assert figures["settled"]
    assert figures["phase_error_ps"] == pytest.approx(5.0, abs=0.01)
    assert figures["start_error_ps"] == pytest.approx(305.0, abs=0.01)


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
