import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from corner import BenchError, finish_deck, run_deck, start_deck  # noqa: E402


class Folder:
    def __init__(self, path):
        self.folder = path
        self.header = path / "header.spice"
        self.netlist = path / "cells.spice"
        self.header.write_text("* no models\n")
        self.netlist.write_text("* no cells\n")


DIVIDER = "v1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n"


def test_a_deck_runs_and_returns_its_log(tmp_path):
    text = run_deck(Folder(tmp_path), "divider", DIVIDER + ".control\nop\nprint v(b)\n.endc", minutes=1)
    assert "v(b) = 7.500000e-01" in text


def test_a_deck_that_spins_is_stopped_by_its_cpu_limit(tmp_path):
    body = DIVIDER + ".control\nlet n = 0\nwhile 1\nlet n = n + 1\nend\n.endc"
    started = time.monotonic()
    with pytest.raises(BenchError, match="CPU time"):
        finish_deck(start_deck(Folder(tmp_path), "spin", body, minutes=0.05))
    assert time.monotonic() - started < 60


def test_a_deck_with_an_error_fails(tmp_path):
    with pytest.raises(BenchError, match="failed"):
        run_deck(Folder(tmp_path), "broken", "x1 a b missing_cell\n", minutes=1)
