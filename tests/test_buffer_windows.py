import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "buffer.sp"
CASE = ROOT / "tests" / "cases" / "buffer_windows.sp"
PERIOD = 1e-12 * 1000 / 3
OUT = "vout clk_out 0 pulse(0 1.8 0 1p 1p 149p 333.3333p)"
OUTB = "voutb clk_outb 0 pulse(0 1.8 0 1p 1p 175.667p 333.3333p)"
FIGURES = ["duty_out_code0_pct", "duty_outb_code0_pct", "duty_out_code63_pct", "duty_outb_code63_pct",
           "duty_pct", "supply_ma", "tank_swing_code0_v", "tank_swing_code63_v"]


def section(text, first, after):
    return text[text.index(first):text.index(after)]


def clock(name, node, duties, cycles=46):
    """A PWL clock with 1 ps edges whose duty cycle in percent is duties[0] before cycle 32 and duties[1] after."""
    points = []
    for cycle in range(cycles):
        start = cycle * PERIOD
        high = (duties[0] if cycle < 32 else duties[1]) / 100 * PERIOD
        points += [(start, 0), (start + 1e-12, 1.8), (start + high, 1.8), (start + high + 1e-12, 0)]
    body = " ".join(f"{time * 1e12:.4f}p {volts:g}" for time, volts in points)
    return f"{name} {node} 0 pwl({body})"


def pulse(name, node, duty):
    return f"{name} {node} 0 pulse(0 1.8 0 1p 1p {duty / 100 * PERIOD * 1e12 - 1:.4f}p 333.3333p)"


def run(tmp_path, deck):
    path = tmp_path / "case.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout)}
    errors = re.findall(r"(?m)^Error:.*$", result.stdout)
    return result.returncode, figures, errors


def case(*replacements):
    text = CASE.read_text()
    for old, new in replacements:
        assert old in text
        text = text.replace(old, new)
    return text


def test_the_case_reads_the_bench_s_own_windows():
    bench, text = BENCH.read_text(), CASE.read_text()
    assert section(text, "* WINDOWS\n", ".endc\n") == section(bench, "* WINDOWS\n", "* CPU TIME\n")
    assert section(text, "tran ", "\n* WINDOWS") == section(bench, "tran ", "\n* WINDOWS")


def test_known_clocks_read_their_duty_swing_and_supply(tmp_path):
    code, figures, errors = run(tmp_path, CASE.read_text())
    assert code == 0 and not errors
    assert set(FIGURES) <= set(figures)
    for name, wanted in [("duty_out_code0_pct", 45), ("duty_out_code63_pct", 45), ("duty_outb_code0_pct", 53),
                         ("duty_outb_code63_pct", 53), ("duty_pct", 45)]:
        assert figures[name] == pytest.approx(wanted, abs=0.02), name
    assert figures["supply_ma"] == pytest.approx(1.8, rel=1e-3)
    assert figures["tank_swing_code0_v"] == pytest.approx(1.9, rel=2e-3)
    assert figures["tank_swing_code63_v"] == pytest.approx(1.7, rel=2e-3)


@pytest.mark.parametrize("out, outb, worst", [(45, 53, 45), (53, 45, 45), (56, 47, 56), (47, 56, 56)])
def test_the_output_farthest_from_half_is_taken_in_either_order(tmp_path, out, outb, worst):
    code, figures, errors = run(tmp_path, case((OUT, pulse("vout", "clk_out", out)),
                                               (OUTB, pulse("voutb", "clk_outb", outb))))
    assert code == 0 and not errors
    assert figures["duty_pct"] == pytest.approx(worst, abs=0.02)


@pytest.mark.parametrize("duties, worst", [((50, 43), 43), ((43, 50), 43), ((52, 58), 58), ((58, 52), 58)])
def test_the_worse_window_is_taken_at_either_swing(tmp_path, duties, worst):
    code, figures, errors = run(tmp_path, case((OUT, clock("vout", "clk_out", duties)),
                                               (OUTB, pulse("voutb", "clk_outb", 48))))
    assert code == 0 and not errors
    assert figures["duty_out_code0_pct"] == pytest.approx(duties[0], abs=0.02)
    assert figures["duty_out_code63_pct"] == pytest.approx(duties[1], abs=0.02)
    assert figures["duty_pct"] == pytest.approx(worst, abs=0.02)


@pytest.mark.parametrize("replacement, message", [
    ((OUTB, "voutb clk_outb 0 0"), "clk_outb did not toggle"),
    ((OUTB, "voutb clk_outb 0 pulse(0 1.8 0 1p 1p 175.667p 666.6667p)"), "clk_outb did not toggle"),
    ((OUT, "vout clk_out 0 pulse(0 1.8 0 1p 1p 149p 166.6667p)"), "clk_out did not toggle"),
    ((OUTB, ""), "clk_outb did not toggle"),
    (("tran 0.1p 14.7n", "tran 0.1p 13n"), "past the run's last grid point"),
    (("set swing_code63 = 1.7", "set swing_code63 = 1.8"), "missed its target"),
    (("set swing_code0 = 1.9", "set swing_code0 = 0.95"), "missed its target"),
    (("btank_p tp", "btank_p tp_open"), "missed its target"),
])
def test_a_clock_at_the_wrong_rate_a_short_run_or_a_wrong_swing_fails(tmp_path, replacement, message):
    code, figures, errors = run(tmp_path, case(replacement))
    assert code != 0
    assert "duty_pct" not in figures
    assert any(message in error for error in errors), errors


# CORNER TABLE
def corner_deck(vdd, temp, shift):
    table = section(BENCH.read_text(), "* TANK SWING AT EACH CORNER\n", "* DRIVE\n")
    return (f"tank swing of the corner\n.param vdd={vdd}\n.param sw_vth0_sky130_fd_pr__nfet_01v8={shift}\n"
            f".temp {temp}\n.csparam supply={{vdd}}\n.csparam nfet_shift={{sw_vth0_sky130_fd_pr__nfet_01v8}}\n"
            "v1 a 0 1\nr1 a 0 1k\n.control\nop\n" + table + 'echo "code0 = $swing_code0"\necho "code63 = $swing_code63"\n'
            ".endc\n.end\n")


@pytest.mark.parametrize("vdd, temp, shift, swings", [(1.8, 25, 0, (1.897, 1.721)), (1.71, 125, 0.015, (1.724, 1.433)),
                                                      (1.89, -40, -0.015, (2.060, 1.942))])
def test_each_corner_takes_its_own_swings(tmp_path, vdd, temp, shift, swings):
    code, figures, errors = run(tmp_path, corner_deck(vdd, temp, shift))
    assert code == 0 and not errors
    assert (figures["code0"], figures["code63"]) == pytest.approx(swings)


@pytest.mark.parametrize("vdd, temp, shift", [(1.71, 125, 0), (1.71, -40, 0.015), (1.62, 125, 0.015), (1.8, 25, -0.015)])
def test_a_corner_without_a_measured_swing_fails(tmp_path, vdd, temp, shift):
    code, figures, errors = run(tmp_path, corner_deck(vdd, temp, shift))
    assert code != 0
    assert any("no tank swing is known" in error for error in errors), errors
