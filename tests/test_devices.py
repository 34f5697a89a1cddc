import pytest

from devices import DeviceError, count_outside, project_netlists, subcircuits

PFD = """** sch_path: xschem/pfd.sch
.subckt pfd ref fdiv up vdd vss
XMA1N refb ref vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.5 nf=1
XMA1P refb ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.65 nf=1
XMB1N fdivb fdiv vss vss
+ sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.5 nf=1
*XMC1N x y vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1
XMD1N x y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
XMD1P x y vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4
x1 refb fdivb up vdd vss sky130_fd_sc_hd__nand2_1
.ends
"""

PRESCALER = """.subckt prescaler ck po vdd vss
XM4 x1 q2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1
XM5 x1 q3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1
XM6 x1 q3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1
.ends
"""

COUNTER = """.subckt main_counter po fdiv vdd vss
XM5 yl po vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.2 nf=1
.ends
"""


def test_lvt_nfets_are_counted_outside_the_speed_cells():
    outside = count_outside({"pfd.spice": PFD, "prescaler.spice": PRESCALER, "counter.spice": COUNTER})
    assert outside == {"pfd": ["XMA1N", "XMB1N"], "main_counter": ["XM5"]}


def test_order_of_the_netlists_does_not_matter():
    outside = count_outside({"counter.spice": COUNTER, "prescaler.spice": PRESCALER, "pfd.spice": PFD})
    assert sum(len(devices) for devices in outside.values()) == 3


def test_a_clean_cell_reads_zero():
    clean = PFD.replace("nfet_01v8_lvt", "nfet_01v8")
    assert count_outside({"pfd.spice": clean}) == {"pfd": []}


def test_the_core_is_exempt_but_not_a_cell_named_like_it():
    core = PRESCALER.replace("prescaler", "vco_core")
    assert count_outside({"core.spice": core}) == {}
    other = PRESCALER.replace("prescaler", "vco_core_copy")
    assert len(count_outside({"copy.spice": other})["vco_core_copy"]) == 3


@pytest.mark.parametrize("text", [
    PFD.replace(".ends", ""),
    PFD.replace(".subckt pfd ref fdiv up vdd vss", ""),
    "* nothing here\n",
    PFD + PFD,
])
def test_a_garbled_netlist_fails(text):
    with pytest.raises(DeviceError):
        subcircuits(text, "pfd.spice")


def test_a_cell_in_two_netlists_fails():
    with pytest.raises(DeviceError):
        count_outside({"a.spice": PFD, "b.spice": PFD})


def test_a_schematic_without_its_netlist_fails(tmp_path):
    (tmp_path / "xschem").mkdir()
    (tmp_path / "xschem/pfd.sch").write_text("v {xschem version=3.4.5}\n")
    (tmp_path / "xschem/prescaler.sch").write_text("v {xschem version=3.4.5}\n")
    (tmp_path / "build/xschem").mkdir(parents=True)
    (tmp_path / "build/xschem/prescaler.spice").write_text(PRESCALER)
    with pytest.raises(DeviceError, match="pfd.spice"):
        project_netlists(tmp_path)
    (tmp_path / "build/xschem/pfd.spice").write_text(PFD)
    assert set(project_netlists(tmp_path)) == {"build/xschem/pfd.spice", "build/xschem/prescaler.spice"}


def test_no_schematics_fails(tmp_path):
    with pytest.raises(DeviceError):
        project_netlists(tmp_path)
