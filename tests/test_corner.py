import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from corner import (BenchError, cpu_minutes, deck_cpu_seconds, finish_deck, run_deck, spice_number, start_deck,  # noqa: E402
                    window_problems)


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


# MEASUREMENT WINDOWS
CASES = ROOT / "tests" / "cases"
RC = "vclock clock 0 pulse(0 1 0 100p 100p 4.9n 10n)\nrseries clock out 1k\ncload out 0 1p\n"


def case_body(name):
    """A case deck without its title line and .end, as run_deck wants it."""
    lines = (CASES / name).read_text().splitlines()
    assert lines[-1] == ".end"
    return "\n".join(lines[1:-1])


def charge_fc(text):
    found = re.search(r"^charge_fc = (\S+)$", text, re.M)
    assert found, text
    return float(found.group(1))


def test_a_window_inside_its_run_passes_with_its_known_charge(tmp_path):
    text = run_deck(Folder(tmp_path), "inside", case_body("window_inside.sp"), minutes=1)
    assert 960 < charge_fc(text) < 1000


def test_a_window_past_the_end_fails_the_deck(tmp_path):
    with pytest.raises(BenchError, match="before the window's end"):
        run_deck(Folder(tmp_path), "past_end", case_body("window_past_end.sp"), minutes=1)


@pytest.mark.parametrize("name, fails", [("window_inside.sp", False), ("window_past_end.sp", True)])
def test_the_case_decks_alone_exit_and_print_as_a_voided_run(tmp_path, name, fails):
    run = subprocess.run(["ngspice", "-b", str(CASES / name)], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120)
    errors = re.findall(r"(?m)^Error:.*$", run.stdout)
    assert (run.returncode != 0) == fails
    assert bool(errors) == fails


def test_a_clipped_window_fails_without_a_check_in_the_deck(tmp_path):
    body = RC + ".control\ntran 10p 22n 0 10p\nmeas tran charge integ i(vclock) from=20n to=25n\n.endc"
    with pytest.raises(BenchError, match="to=25n lies outside its run"):
        run_deck(Folder(tmp_path), "clipped", body, minutes=1)
    body = body.replace("22n 0", "40n 0")
    assert "charge" in run_deck(Folder(tmp_path), "whole", body, minutes=1)


def test_a_window_that_starts_after_the_run_fails(tmp_path):
    body = RC + ".control\ntran 10p 22n 0 10p\nmeas tran charge integ i(vclock) from=25n to=30n\n.endc"
    with pytest.raises(BenchError, match="outside its run"):
        run_deck(Folder(tmp_path), "late", body, minutes=1)


def test_a_missing_deck_fails_the_window_check(tmp_path):
    started = start_deck(Folder(tmp_path), "gone", DIVIDER + ".control\nop\n.endc", minutes=1)
    started[1].wait()
    (tmp_path / "gone.sp").unlink()
    with pytest.raises(BenchError, match="cannot check"):
        finish_deck(started)


TRAN = "tran 10p 60n 0 10p\n"


@pytest.mark.parametrize("deck, log, problem", [
    (TRAN + "meas tran lead integ i(v1) from=29n to=39n", "", None),
    (TRAN + "meas tran lag integ i(v1) from=49n to=61n", "", "to=61n"),
    (TRAN + "meas tran lag avg v(a) from=61n to=70n", "", "from=61n"),
    (TRAN + "meas tran level find v(a) at=59.9n", "", None),
    ("tran 10p 60n uic\nmeas tran level find v(a) at=59.9n", "", None),
    (TRAN + "meas tran level find v(a) at=60.1n", "", "at=60.1n"),
    (".tran 2p 40n\n.meas tran up when v(up)=0.9 rise=1 td=20n", "", None),
    (".tran 2p 15n\n.meas tran up when v(up)=0.9 rise=1 td=20n", "", "td=20n"),
    ("ac lin 1 3e9 3e9\nmeas ac load find v(a) at=4e9", "", "at=4e9"),
    (TRAN + "meas tran t0 when v(a)=0.5 rise=1\nmeas tran t1 when v(a)=0.5 rise=3\n"
     "meas tran mean avg v(a) from=$&t0 to=t1", "", None),
    ("tran $&step $&stop 0 $&step\nmeas tran mean avg v(a) from=1n to=2n", "", "no tran run of known length"),
    ("tran $&step $&stop 0 $&step\nmeas tran mean avg v(a) from=1n to=2n", "stop = 3e-09\n", None),
    (TRAN + "meas tran mean avg v(a) from=1n to=$finish", "", "cannot be checked"),
    ("set finish = 59n\n" + TRAN + "meas tran mean avg v(a) from=1n to=$finish", "", None),
    ("set finish = 61n\n" + TRAN + "meas tran mean avg v(a) from=1n to=$finish", "", "to=$finish"),
    (TRAN + "meas tran edge when v(a)=0.5 rise=1 from=$&settle", "", None),
    (TRAN + "meas tran edge when v(a)=0.5 rise=1 from=$&settle",
     " meas tran edge when v(a)=0.5 rise=1 from=$&settle failed!\n", "cannot be checked"),
    (TRAN, "ipast               =  0.00000e+00 from=  nan to=  2.00000e-08\n", "from nan"),
    (TRAN, "past                =  0.000000e+00 from=  2.500000e-08 to=  2.000000e-08\n", "outside its run"),
    (TRAN, "Warning: upper limit 400 should be 200\n", "upper limit"),
])
def test_window_problems(deck, log, problem):
    problems = window_problems(deck, log)
    if problem is None:
        assert problems == []
    else:
        assert problems and problem in " ".join(problems), problems


def test_a_spice_number_reads_its_scale():
    assert spice_number("29n") == pytest.approx(29e-9)
    assert spice_number("1.5meg") == pytest.approx(1.5e6)
    assert spice_number("2e-9") == pytest.approx(2e-9)
    assert spice_number("10mil") == pytest.approx(254e-6)
    assert spice_number("nan") is None
    assert spice_number("$&stop") is None


# BENCH DECKS
DECKS = ["buffer", "divider", "filter", "lock_window", "offset", "pfd", "prescaler", "pump", "serializer"]
CPU_LINE = re.compile(r"^shell exec python3 -c .*ngspice CPU time \(seconds\): %\.2f", re.M)


@pytest.mark.parametrize("name", ["pfd", "pump"])
def test_the_literal_windows_of_a_deck_lie_inside_its_runs(name):
    assert window_problems((ROOT / "benches" / f"{name}.sp").read_text(), "") == []


def test_the_offset_deck_s_computed_windows_are_left_to_its_own_check():
    # Each offset run's window follows the phase it holds, so only the deck itself can check it.
    problems = window_problems((ROOT / "benches" / "offset.sp").read_text(), "")
    assert problems and all("cannot be checked" in problem for problem in problems)


@pytest.mark.parametrize("name", DECKS)
def test_every_deck_prints_its_cpu_time_once(name):
    assert len(CPU_LINE.findall((ROOT / "benches" / f"{name}.sp").read_text())) == 1


@pytest.mark.parametrize("name", [name for name in DECKS if name != "filter"])
def test_every_transient_deck_fails_a_run_that_ends_before_its_window(name):
    deck = (ROOT / "benches" / f"{name}.sp").read_text()
    runs = len(re.findall(r"(?m)^\s*(?:tran|run)\b", deck))
    checks = re.findall(r"(?m)^\s*if (?:run_end lt|last \+ 1 gt length).*\n\s*echo \"Error: .*\"\n\s*quit 1$", deck)
    assert runs and len(checks) == runs


def test_the_cpu_line_counts_the_deck_s_own_processor_time(tmp_path):
    deck = (ROOT / "benches" / "offset.sp").read_text()
    line = CPU_LINE.search(deck).group(0)
    line = deck[deck.index(line):].splitlines()[0]
    body = f"cin a 0 1p\nrin b a 1k\nvin b 0 sin(0 1 1g)\n.control\ntran 10p 2u\n{line}\n.endc"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = run_deck(Folder(tmp_path), "cpu", body, minutes=1)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    printed = deck_cpu_seconds(text)
    assert spent > 0.5
    assert 0.6 * spent < printed <= spent


@pytest.mark.parametrize("log", ["", "ngspice CPU time (seconds): 1.50\nngspice CPU time (seconds): 2.00\n",
                                 "ngspice CPU time (seconds): nan\n"])
def test_a_missing_repeated_or_garbled_cpu_line_fails(log):
    with pytest.raises(BenchError):
        deck_cpu_seconds(log)


def test_the_cpu_line_is_read():
    assert deck_cpu_seconds("x = 1\nngspice CPU time (seconds): 12.34\nNote: done\n") == pytest.approx(12.34)


# CPU
def test_cpu_minutes_counts_children_and_not_their_sleep():
    before = cpu_minutes()
    subprocess.run([sys.executable, "-c", "import time; time.sleep(1.0)"], check=True)
    idle = cpu_minutes() - before
    subprocess.run([sys.executable, "-c", "sum(range(20_000_000))"], check=True)
    busy = cpu_minutes() - before - idle
    assert idle < 0.5 / 60
    assert 0.1 / 60 < busy < 10 / 60
