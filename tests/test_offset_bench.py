import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "offset.sp"

GAIN = 100e-6  # A a second of lead, so 0.1 fC a ps
CYCLE = 10e-9

# An ideal pump in place of the PFD, pump and bias. fdiv follows po while two is high, as
# the counter's flop would with no delay, or follows two itself, which rises a quarter of
# po's period before po. Each clock is held at its peak once it has risen, so only the
# rising edges count; the 5 ps lag of the peak nodes is the same for both. Over the
# reference's rising edge the pump sources gain_dn times the divided clock's lead and
# sinks gain_up times its lag, and a constant current that depends on the held level
# sets each level's zero.
TOY_RIG = """
.param vdd=1.8
vsupply vdd 0 {{vdd}}
bflop fdiv 0 v = {flop}
vclear clear 0 pulse(0 1 8n 10p 10p 1n 10n)
bfdiv_peak 0 fdiv_peak i = 1e-3*(max(v(fdiv) - v(fdiv_peak), 0) - v(clear)*v(fdiv_peak))
cfdiv_peak fdiv_peak 0 5f
rfdiv_peak fdiv_peak 0 1e12
bref_peak 0 ref_peak i = 1e-3*(max(v(ref) - v(ref_peak), 0) - v(clear)*v(ref_peak))
cref_peak ref_peak 0 5f
rref_peak ref_peak 0 1e12
vgate gate 0 pulse(0 1 0.5n 10p 10p 4n 10n)
bedge 0 pump i = v(gate)*({gain_dn}*max(v(fdiv_peak) - v(ref_peak), 0) + {gain_up}*min(v(fdiv_peak) - v(ref_peak), 0))/{vdd}
bleak 0 pump i = pwl(v(held), 0.4, {leak_low}, {calibration}, {leak_calibration}, 0.9, {leak_centre}, 1.4, {leak_high})
vcalibration xpump.vcal 0 {calibration}
vsense pump held 0
"""
CALIBRATION = 0.65  # V, the toy's calibration level
FLOP = "v(two) > {vdd}/2 ? v(po) : 0"
EARLY = "v(two)"
TOLERANCE = 0.3  # ps, the peak nodes' numerical error


def leak(zero_ps, gain_dn, gain_up):
    """Constant current whose charge a cycle puts the zero at zero_ps."""
    gain = gain_up if zero_ps > 0 else gain_dn
    return gain * zero_ps * 1e-12 / CYCLE


def run_deck(tmp_path, centre, low, high, calibration=None, gain_dn=GAIN, gain_up=GAIN, flop=FLOP,
             text=None, rig=TOY_RIG):
    """Runs the deck on the toy; calibration defaults to a zero between low and centre."""
    if calibration is None:
        calibration = (low + centre) / 2
    text = text or DECK.read_text()
    head, rest = text.split("* RIG\n", 1)
    tail = rest[rest.index("* HELD LEVEL\n"):]
    rig = rig.format(
        gain_dn=gain_dn, gain_up=gain_up, vdd=1.8, flop=flop.format(vdd=1.8), calibration=CALIBRATION,
        leak_low=leak(low, gain_dn, gain_up),
        leak_calibration=leak(calibration, gain_dn, gain_up),
        leak_centre=leak(centre, gain_dn, gain_up),
        leak_high=leak(high, gain_dn, gain_up))
    deck = head + rig + "\n" + tail
    # the toy has no PFD, so its latches have nothing to hold
    deck = re.sub(r"^\.ic .*\n(\+.*\n)*", "", deck, flags=re.M)
    path = tmp_path / "toy.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=180)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(static_phase_ps|offset_\w+_ps|pump_gain_ua|charge_\w+_fc|\w+_rise_ps|flop_delay_ps|calibration_level_v) = (\S+)$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


# KNOWN ZEROS
def test_linear_pump_gives_each_level_zero(tmp_path):
    result, figures = run_deck(tmp_path, centre=-7, low=-25, high=15, calibration=-19)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["offset_centre_ps"] == pytest.approx(-7, abs=TOLERANCE)
    assert figures["offset_low_ps"] == pytest.approx(-25, abs=TOLERANCE)
    assert figures["offset_high_ps"] == pytest.approx(15, abs=TOLERANCE)
    assert figures["offset_calibration_ps"] == pytest.approx(-19, abs=TOLERANCE)
    assert figures["calibration_level_v"] == pytest.approx(CALIBRATION, abs=1e-6)
    assert figures["static_phase_ps"] == pytest.approx(25, abs=TOLERANCE)
    assert figures["pump_gain_ua"] == pytest.approx(100, rel=0.01)
    # 80 ps of lead is 8 fC, less 0.7 fC of offset
    assert figures["charge_lead_fc"] == pytest.approx(7.3, abs=0.01)
    assert figures["charge_lag_fc"] == pytest.approx(-8.7, abs=0.01)


# FLOP DELAY AND EDGES
@pytest.mark.parametrize("flop, delay_ps", [(FLOP, 0), (EARLY, -1e4 / 7 / 4)])
def test_flop_delay_leaves_the_zeros_at_the_pins(tmp_path, flop, delay_ps):
    result, figures = run_deck(tmp_path, centre=-7, low=-25, high=15, calibration=-19, flop=flop)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["flop_delay_ps"] == pytest.approx(delay_ps, abs=0.5)
    assert figures["offset_centre_ps"] == pytest.approx(-7, abs=TOLERANCE)
    assert figures["offset_calibration_ps"] == pytest.approx(-19, abs=TOLERANCE)


def test_edge_times_are_ten_to_ninety_percent(tmp_path):
    # The reference's 100 ps ramp and po's 60 ps ramp, which the toy's fdiv follows
    result, figures = run_deck(tmp_path, centre=-7, low=-25, high=15)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["ref_rise_ps"] == pytest.approx(80, abs=1)
    assert figures["fdiv_rise_ps"] == pytest.approx(48, abs=1)


@pytest.mark.parametrize("zero_ps", [-30, 30])
def test_bent_pump_reads_zero_on_the_bracketing_side(tmp_path, zero_ps):
    # The stronger half puts the chord's zero 17 ps from the true one, on the far side
    # of the bend, so only the sub-span that brackets the zero gives it exactly.
    strong, weak = 2 * GAIN, GAIN
    gain_dn, gain_up = (strong, weak) if zero_ps < 0 else (weak, strong)
    result, figures = run_deck(tmp_path, centre=zero_ps, low=zero_ps, high=zero_ps, gain_dn=gain_dn, gain_up=gain_up)
    assert result.returncode == 0, result.stdout + result.stderr
    for name in ("offset_centre_ps", "offset_low_ps", "offset_high_ps"):
        assert figures[name] == pytest.approx(zero_ps, abs=TOLERANCE)


# WORST LEVEL
@pytest.mark.parametrize("centre, low, high, calibration",
                         [(-30, 12, 5, 8), (12, -30, 5, 8), (5, 12, -30, 8), (5, 12, 8, -30), (30, -12, -5, -8)])
def test_worst_level_in_every_position(tmp_path, centre, low, high, calibration):
    result, figures = run_deck(tmp_path, centre, low, high, calibration)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["static_phase_ps"] == pytest.approx(30, abs=TOLERANCE)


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
    assert figures[f"offset_{level}_ps"] == pytest.approx(zero_ps, abs=TOLERANCE)
    assert figures["static_phase_ps"] == pytest.approx(abs(zero_ps), abs=TOLERANCE)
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


# Each case: a change to the deck's text, the toy rig or the toy flop, and the deck's message.
STOPS = {
    "run short of its window": (("let run_to = window_to + 0.5e-9", "let run_to = window_to - 1e-9"), None, FLOP,
                                "before the window's end"),
    "short delay run": (("tran 2p 5n 0 1n", "tran 2p 4n 0 1n"), None, FLOP, "the delay run ends"),
    "dead divided clock": (None, None, "0", "no rising edge"),
    "divided clock high at the start": (None, None, "time < 0.2n ? {vdd} : (" + FLOP + ")", "fdiv starts high"),
    "calibration level outside the window": (
        None, ("vcalibration xpump.vcal 0 {calibration}", "vcalibration xpump.vcal 0 0.3"), FLOP,
        "outside the control window"),
}


@pytest.mark.parametrize("case", list(STOPS))
def test_a_broken_input_stops_the_deck(tmp_path, case):
    deck_change, rig_change, flop, message = STOPS[case]
    text = DECK.read_text()
    rig = TOY_RIG
    if deck_change:
        assert deck_change[0] in text
        text = text.replace(*deck_change)
    if rig_change:
        assert rig_change[0] in rig
        rig = rig.replace(*rig_change)
    result, figures = run_deck(tmp_path, centre=-7, low=-15, high=15, flop=flop, text=text, rig=rig)
    assert result.returncode != 0
    assert message in result.stdout
    assert "static_phase_ps" not in figures
