import os
import subprocess
import sys
from pathlib import Path

import pytest

from check_netlist import problems

ROOT = Path(__file__).resolve().parents[1]
GENERATORS = ROOT / "xschem" / "generate"
BLOCKS = ["pump", "filter_buffer", "oscillator", "divider"]

sys.path.insert(0, str(GENERATORS))
from schematic import Schematic  # noqa: E402


def netlist(schematic, folder):
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
                    "--tcl", "set undo_type memory; set top_is_subckt 1",
                    "-o", str(folder), "-N", f"{schematic.stem}.spice", str(schematic)],
                   check=True, capture_output=True)
    return (folder / f"{schematic.stem}.spice").read_text()


def test_committed_schematics_match_their_descriptions(tmp_path):
    for block in BLOCKS:
        subprocess.run([sys.executable, str(GENERATORS / f"{block}.py"), str(tmp_path)],
                       check=True, capture_output=True)
    generated = sorted(path.name for path in tmp_path.glob("*.sch"))
    committed = sorted(path.name for path in (ROOT / "xschem").glob("*.sch"))
    assert generated == committed
    for name in generated:
        assert (tmp_path / name).read_text() == (ROOT / "xschem" / name).read_text(), name


def test_labels_land_on_the_symbol_pins(tmp_path):
    sheet = Schematic("inverter", __file__, ports=[("a", "in"), ("y", "out"), ("vdd", "inout"), ("vss", "inout")])
    sheet.pfet("MP", "y", "a", "vdd", W=2, L=0.15, reason="pull-up")
    sheet.nfet("MN", "y", "a", "vss", W=1, L=0.15, reason="pull-down")
    text = netlist(sheet.write(tmp_path), tmp_path)

    assert problems(text, "inverter") == []
    assert ".subckt inverter a y vdd vss" in text
    assert "XMP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2" in text
    assert "XMN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1" in text


@pytest.mark.parametrize("reason", [None, "", "  "])
def test_a_device_without_a_reason_is_refused(reason):
    sheet = Schematic("inverter", __file__, ports=[("a", "in"), ("vss", "inout")])
    with pytest.raises(ValueError, match="no reason"):
        sheet.nfet("MN", "a", "a", "vss", W=1, L=0.15, reason=reason)
