import pathlib
import re
import subprocess

import pytest

BENCH = pathlib.Path(__file__).resolve().parent.parent / "benches" / "lock_window.sp"

# IDEAL WINDOW
# The lead of one clock over the other is integrated at 1 V/ns, held late in the cycle and
# compared with a threshold for each side. With equal linear edges the area is exactly the error.
IDEAL_CELL = """
.model ideal_switch sw vt=0.9 vh=0 ron=1 roff=1e12
blag 0 lag_ramp i={{max(v(ref) - v(fdiv), 0)/vdd*1m}}
blead 0 lead_ramp i={{max(v(fdiv) - v(ref), 0)/vdd*1m}}
clag lag_ramp 0 1p
clead lead_ramp 0 1p
vclear clear 0 pulse(0 1.8 9.2n 10p 10p 0.6n 10n)
vsample sample 0 pulse(0 1.8 8.5n 10p 10p 0.4n 10n)
slag lag_ramp 0 clear 0 ideal_switch
slead lead_ramp 0 clear 0 ideal_switch
blagbuf lag_copy 0 v={{v(lag_ramp)}}
bleadbuf lead_copy 0 v={{v(lead_ramp)}}
slaghold lag_copy lag_hold sample 0 ideal_switch
sleadhold lead_copy lead_hold sample 0 ideal_switch
claghold lag_hold 0 1p
cleadhold lead_hold 0 1p
{verdict}
vwindow vdd_window 0 {{vdd}}
rwindow vdd_window 0 1meg
"""

VERDICT = "bwindow in_window 0 v={{(v(lag_hold) > {lag}) || (v(lead_hold) > {lead}) ? 0 : vdd}}"


def run_bench(tmp_path, verdict):
    text = BENCH.read_text()
    start = text.index("* PFD, PUMP AND FILTER")
    end = text.index(".control")
    lines = text[:start].split("\n")
    deck = "\n".join(lines[:1] + [".param vdd=1.8"] + lines[1:])
    deck += IDEAL_CELL.format(verdict=verdict) + "\n" + text[end:]
    path = tmp_path / "lock_window_ideal.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=300)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M):
        figures[name] = float(value)
    return result, figures


@pytest.mark.parametrize("lag, lead, lag_ns, lead_ns", [
    (0.90, 1.22, 0.91, 1.23),
    (1.22, 0.90, 1.23, 0.91),
    (0.5, 1.7, 0.55, 99),
])
def test_windows_from_known_thresholds(tmp_path, lag, lead, lag_ns, lead_ns):
    result, figures = run_bench(tmp_path, VERDICT.format(lag=lag, lead=lead))
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["window_lag_ns"] == pytest.approx(lag_ns, abs=1e-6)
    assert figures["window_lead_ns"] == pytest.approx(lead_ns, abs=1e-6)
    assert figures["flag_2ns"] == 1
    assert figures["pass_035ns"] == 1


def test_small_and_large_errors(tmp_path):
    result, figures = run_bench(tmp_path, VERDICT.format(lag=0.3, lead=2.5))
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["flag_2ns"] == 0
    assert figures["pass_035ns"] == 0
    assert figures["window_lag_ns"] == pytest.approx(0.55, abs=1e-6)
    assert figures["window_lead_ns"] == pytest.approx(99, abs=1e-6)


def test_missing_verdict_fails(tmp_path):
    result, figures = run_bench(tmp_path, "rwindow_open in_floating 0 1k")
    assert result.returncode != 0
    assert "Error: in_window could not be read" in result.stdout
    assert "window_lag_ns" not in figures
