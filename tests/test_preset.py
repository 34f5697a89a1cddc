import pytest

import loop
import model_osc


# PRESET SEARCH
def test_nearest_known_asks_for_the_missing_neighbour():
    tried = {28: 3.04925e9, 29: 3.03722e9, 30: 3.02358e9}
    assert loop.nearest_known(tried, 3.025e9) == (30, [31])


def test_nearest_known_ends_once_both_neighbours_are_known():
    tried = {29: 3.03722e9, 30: 3.02358e9, 31: 3.01186e9}
    assert loop.nearest_known(tried, 3.025e9) == (30, [])
    assert loop.nearest_known(tried, 3.010e9) == (31, [32])


def test_nearest_known_jumps_by_the_measured_step():
    # 13.25 MHz a code, target about two codes below code 51
    tried = {51: 2.9975e9, 52: 2.9843e9, 53: 2.9710e9}
    assert loop.nearest_known(tried, 3.025e9) == (51, [48, 49, 50])
    # The same jump upward
    tried = {10: 3.0520e9, 11: 3.0388e9, 12: 3.0255e9}
    assert loop.nearest_known(tried, 2.997e9) == (12, [13, 14, 15])


# TUNING CURVE AT THE PRESET CODE
class FakeCorner:
    vdd = 1.8
    centre = 0.9


def fake_tuning(monkeypatch, charges):
    """ideal_deck and run_deck replaced: a known quadratic curve, and the bands each deck was asked for."""
    asked = []
    monkeypatch.setattr(model_osc, "ideal_deck", lambda corner, state, code, frequency, bands: asked.append(bands) or "deck")
    f0, k1, k2 = 3.0e9, -100e6, 40e6
    lines = [f"check {name} {f0 + k1 * dv + k2 * dv * dv:.6e} {0.9 + dv:.6f} 0.01"
             for name, dv in (("ideal_low", -0.155), ("ideal_centre", 0.0), ("ideal_high", 0.155))]
    lines += charges
    monkeypatch.setattr(loop, "run_deck", lambda corner, name, body, minutes: "\n".join(lines) + "\n")
    return asked, (f0, k1, k2)


def test_tuning_at_without_the_varactor_load_runs_no_charge_step(monkeypatch):
    asked, (f0, k1, k2) = fake_tuning(monkeypatch, [])
    (code, fit_f0, fit_k1, fit_k2), varactor = loop.tuning_at(FakeCorner(), {}, 33, 3.0e9, varactor=False)
    assert asked == [{}] and varactor is None and code == 33
    assert fit_f0 == pytest.approx(f0, rel=1e-6) and fit_k1 == pytest.approx(k1, rel=1e-4)
    assert fit_k2 == pytest.approx(k2, rel=1e-3)


def test_tuning_at_with_the_varactor_load_reads_its_band(monkeypatch):
    step = model_osc.CHARGE_STEP
    asked, _ = fake_tuning(monkeypatch, [f"charge 4 up {0.9e-12 * step:.6e}", f"charge 4 down {-0.9e-12 * step:.6e}"])
    _, varactor = loop.tuning_at(FakeCorner(), {}, 33, 3.0e9)
    assert asked == [{4: 33}] and varactor == pytest.approx(0.9e-12)
    asked, _ = fake_tuning(monkeypatch, [])
    with pytest.raises(model_osc.BenchError):
        loop.tuning_at(FakeCorner(), {}, 33, 3.0e9)
