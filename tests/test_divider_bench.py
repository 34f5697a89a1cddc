import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "divider.sp"
BAND_RIG = ROOT / "tests" / "cases" / "divider_band_rig.sp"
DEAD_RIG = ROOT / "tests" / "cases" / "divider_dead_rig.sp"


def section(text, first, after):
    return text[text.index(first):text.index(after)]


def run(tmp_path, deck):
    path = tmp_path / "case.sp"
    path.write_text(deck)
    # line buffered, as signoff runs it, so that the shell's CPU line lands in order
    result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout)}
    return result, figures


def band_deck(*replacements):
    """The bench's band edges on the ideal fdiv and sequencer, with rig lines replaced."""
    rig = BAND_RIG.read_text()
    for old, new in replacements:
        assert old in rig
        rig = rig.replace(old, new)
    band = section(BENCH.read_text(), "* BAND EDGES\n", "* CPU TIME\n")
    return rig.replace("set num_threads=1\n", "set num_threads=1\n" + band)


PERIODS = ".param first=20 n0=28 n1=29 n2=30 n3=31 n4=32 n5=32 n6=32"


# KNOWN COUNTS
def test_right_counts_give_no_error(tmp_path):
    result, figures = run(tmp_path, band_deck())
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["band_count_errors"] == 0
    # five ratios and one more period at 32 at each edge
    assert len(re.findall(r"(?m)^band 2\.92 GHz: a period of", result.stdout)) == 6
    assert len(re.findall(r"(?m)^band 3\.06 GHz: a period of", result.stdout)) == 6


def test_an_error_at_one_edge_only(tmp_path):
    wrong_high = PERIODS.replace("n3=31", "n3={fin > 3e9 ? 30 : 31}")
    result, figures = run(tmp_path, band_deck((PERIODS, wrong_high)))
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["band_count_errors"] == 1


@pytest.mark.parametrize("n1, errors", [("29.2", 0), ("29.3", 2), ("28.8", 0), ("28.7", 2)])
def test_quarter_cycle_tolerance(tmp_path, n1, errors):
    result, figures = run(tmp_path, band_deck((PERIODS, PERIODS.replace("n1=29", f"n1={n1}"))))
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["band_count_errors"] == errors


# one period a cycle long at both edges, the period held at 32 too long, every ratio doubled
@pytest.mark.parametrize("periods, errors", [(PERIODS.replace("n2=30", "n2=31"), 2),
                                             (PERIODS.replace("n5=32", "n5=33"), 2),
                                             (".param first=20 n0=56 n1=58 n2=60 n3=62 n4=64 n5=64 n6=64", 10)])
def test_wrong_periods_are_counted(tmp_path, periods, errors):
    result, figures = run(tmp_path, band_deck((PERIODS, periods)))
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["band_count_errors"] == errors


def test_a_run_too_short_for_every_ratio_fails_the_rest(tmp_path):
    # from cycle 140 each edge sees N = 28 to 30 before the run ends
    late = PERIODS.replace("first=20", "first=140")
    result, figures = run(tmp_path, band_deck((PERIODS, late)))
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["band_count_errors"] == 4


# DEAD FDIV
@pytest.mark.parametrize("levels", [".param fdiv_low=0 fdiv_high=0", ".param fdiv_low=1.8 fdiv_high=1.8"])
def test_dead_fdiv_fails_every_case(tmp_path, levels):
    result, figures = run(tmp_path, band_deck((".param fdiv_low=0 fdiv_high=1.8", levels)))
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["band_count_errors"] == 10
    assert "no period to count" in result.stdout


def test_missing_fdiv_is_never_a_pass(tmp_path):
    result, figures = run(tmp_path, band_deck(("vfdiv fdiv 0", "vfdiv fdiv_other 0"),
                                              ("rfdiv fdiv 0 1k", "rfdiv fdiv_other 0 1k")))
    assert result.returncode != 0 or figures.get("band_count_errors") == 10


# WHOLE DECK
def test_dead_fdiv_at_3_ghz_prints_failures(tmp_path):
    bench = BENCH.read_text()
    deck = DEAD_RIG.read_text() + section(bench, ".control\n", ".end\n") + ".end\n"
    result, figures = run(tmp_path, deck)
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["failures"] == 5
    assert figures["cal_count"] == 60
    assert figures["cal_error"] == 0
    assert "mode_loop_periods" not in figures
    assert figures["band_count_errors"] == 10
    lines = [line for line in result.stdout.splitlines() if line.strip() and not line.startswith("Note:")]
    assert lines[-1].startswith("ngspice CPU time")
