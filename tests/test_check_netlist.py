import pytest

from check_netlist import problems

GOOD = """** sch_path: xschem/inv.sch
.subckt inv a y vdd vss
XM1 y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XM2 y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
"""


def test_clean_leaf_passes():
    assert problems(GOOD, "inv") == []


def test_unlabelled_pin_is_found():
    text = GOOD.replace("XM2 y a vss", "XM2 net3 a vss")
    assert problems(text, "inv") == ["unlabelled nets net3"]


def test_commented_subckt_is_refused():
    text = GOOD.replace(".subckt inv", "**.subckt inv").replace(".ends", "**.ends")
    assert len(problems(text, "inv")) == 2


def test_wrong_cell_name_is_refused():
    assert problems(GOOD, "buffer") == ["expected one .subckt buffer, found ['inv']"]


@pytest.mark.parametrize("name", ["net", "xnet4", "subnet12"])
def test_names_that_only_look_like_unlabelled_nets_pass(name):
    assert problems(GOOD.replace("a y vdd vss\n", f"a y vdd vss\n* {name}\n"), "inv") == []
