import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "offset.sp"

GAIN = 100e-6  # A a second of lead, so 0.1 fC a ps
CYCLE = 10e-9

# An ideal pump in place of the PFD, pump and bias. Over the reference's rising edge it
# sources gain_dn times the divided clock's lead and sinks gain_up times its lag, and a
# constant current that depends on the held level sets each level's zero.
TOY_RIG = """
.param vdd=1.8
vsupply vdd 0 {{vdd}}
vgate gate 0 pulse(0 1 0.5n 10p 10p 4n 10n)
bedge 0 pump i = v(gate)*({gain_dn}*max(v(fdiv) - v(ref), 0) + {gain_up}*min(v(fdiv) - v(ref), 0))/{vdd}
bleak 0 pump i = pwl(v(held), 0.4, {leak_low}, 0.9, {leak_centre}, 1.4, {leak_high})
vsense pump held 0
"""


def leak(zero_ps, gain_dn, gain_up):
    """Constant current whose charge a cycle puts the zero at zero_ps."""
    gain = gain_up if zero_ps > 0 else gain_dn
    return gain * zero_ps * 1e-12 / CYCLE


def run_deck(tmp_path, centre, low, high, gain_dn=GAIN, gain_up=GAIN, text=None):
    text = text or DECK.read_text()
    head, rest = text.split("* RIG\n", 1)
    tail = rest[rest.index("* HELD LEVEL\n"):]
    rig = TOY_RIG.format(
        gain_dn=gain_dn, gain_up=gain_up, vdd=1.8,
        leak_low=leak(low, gain_dn, gain_up),
        leak_centre=leak(centre, gain_dn, gain_up),
        leak_high=leak(high, gain_dn, gain_up))
    deck = head + rig + "\n" + tail
    # the toy has no PFD, so its latches have nothing to hold
    deck = re.sub(r"^\.ic .*\n(\+.*\n)*", "", deck, flags=re.M)
    path = tmp_path / "toy.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(static_phase_ps|offset_\w+_ps|pump_gain_ua|charge_\w+_fc) = (\S+)$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


# KNOWN ZEROS
def test_linear_pump_gives_each_level_zero(tmp_path):
    result, figures = run_deck(tmp_path, centre=-7, low=-25, high=15)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["offset_centre_ps"] == pytest.approx(-7, abs=0.05)
    assert figures["offset_low_ps"] == pytest.approx(-25, abs=0.05)
    assert figures["offset_high_ps"] == pytest.approx(15, abs=0.05)
    assert figures["static_phase_ps"] == pytest.approx(25, abs=0.05)
    assert figures["pump_gain_ua"] == pytest.approx(100, rel=0.01)
    # 80 ps of lead is 8 fC, less 0.7 fC of offset
    assert figures["charge_lead_fc"] == pytest.approx(7.3, abs=0.01)
    assert figures["charge_lag_fc"] == pytest.approx(-8.7, abs=0.01)


@pytest.mark.parametrize("zero_ps", [-30, 30])
def test_bent_pump_reads_zero_on_the_bracketing_side(tmp_path, zero_ps):
    # The stronger half puts the chord's zero 17 ps from the true one, on the far side
    # of the bend, so only the sub-span that brackets the zero gives it exactly.
    strong, weak = 2 * GAIN, GAIN
    gain_dn, gain_up = (strong, weak) if zero_ps < 0 else (weak, strong)
    result, figures = run_deck(tmp_path, centre=zero_ps, low=zero_ps, high=zero_ps, gain_dn=gain_dn, gain_up=gain_up)
    assert result.returncode == 0, result.stdout + result.stderr
    for name in ("offset_centre_ps", "offset_low_ps", "offset_high_ps"):
        assert figures[name] == pytest.approx(zero_ps, abs=0.05)


# WORST LEVEL
@pytest.mark.parametrize("centre, low, high", [(-30, 12, 5), (12, -30, 5), (5, 12, -30), (30, -12, -5)])
def test_worst_level_in_every_position(tmp_path, centre, low, high):
    result, figures = run_deck(tmp_path, centre, low, high)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["static_phase_ps"] == pytest.approx(30, abs=0.05)


# SIGN
def test_swapped_pump_gives_negative_gain(tmp_path):
    result, figures = run_deck(tmp_path, centre=-7, low=-25, high=15, gain_dn=-GAIN, gain_up=-GAIN)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["pump_gain_ua"] == pytest.approx(-100, rel=0.01)


# WIDER SPAN
@pytest.mark.parametrize("level, zero_ps", [("high", -95), ("high", 300), ("centre", -95)])
def test_zero_past_first_span_is_bracketed(tmp_path, level, zero_ps):
    zeros = {"centre": -7, "low": -25, "high": 15, level: zero_ps}
    result, figures = run_deck(tmp_path, **zeros)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures[f"offset_{level}_ps"] == pytest.approx(zero_ps, abs=0.05)
    assert figures["static_phase_ps"] == pytest.approx(abs(zero_ps), abs=0.05)
    assert figures["pump_gain_ua"] == pytest.approx(100, rel=0.01)


# FAILURES
def test_zero_outside_widest_span_stops_the_deck(tmp_path):
    result, figures = run_deck(tmp_path, centre=-7, low=-1500, high=15)
    assert result.returncode != 0
    assert "zero lies outside the span" in result.stdout
    assert "static_phase_ps" not in figures


def test_dead_pump_stops_the_deck(tmp_path):
    result, figures = run_deck(tmp_path, centre=0, low=0, high=0, gain_dn=0, gain_up=0)
    assert result.returncode != 0
    assert "static_phase_ps" not in figures


def test_a_run_short_of_its_window_stops_the_deck(tmp_path):
    text = DECK.read_text()
    assert "let run_to = window_to + 0.5e-9" in text
    short = text.replace("let run_to = window_to + 0.5e-9", "let run_to = window_to - 1e-9")
    result, figures = run_deck(tmp_path, centre=-7, low=-15, high=15, text=short)
    assert result.returncode != 0
    assert "before the window's end" in result.stdout
    assert "static_phase_ps" not in figures
