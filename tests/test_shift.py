import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import shift  # noqa: E402
import shift_table  # noqa: E402


def write_runs(folder, extracted_scale=0.98):
    for corner in shift_table.CORNERS:
        for view in shift_table.VIEWS:
            scale = extracted_scale if view == "extracted" else 1.0
            centre = "".join(f"centre_code{code}_ghz = {scale * (3.5 - code / 63):.5f}\n" for code in shift_table.CODES)
            (folder / f"{corner}_{view}_shift.txt").write_text("# run\n" + centre)
            (folder / f"{corner}_{view}_osc.txt").write_text(
                f"low_ghz = {scale * 2.6:.5f}\nhigh_ghz = {scale * 3.6:.5f}\nkvco_spread_pct = {4 if scale == 1 else 6}\n")


def test_centre_frequency_of_a_linear_curve():
    # f = 3.2 GHz - 100 MHz/V * (v - 0.9) for code 8, so 3.2 GHz at the centre of 1.8 V
    levels = shift.model_osc.levels(1.8)
    points = {(8, index): (3.2e9 - 1e8 * (volts - 0.9), volts, 0.0) for index, volts in enumerate(levels)}
    found = shift.centre_frequencies(points, 1.8, codes=[8])
    assert found[8] == pytest.approx(3.2e9, rel=1e-9)


def test_centre_frequency_needs_every_level():
    levels = shift.model_osc.levels(1.8)
    points = {(8, index): (3e9, volts, 0.0) for index, volts in enumerate(levels[:-1])}
    with pytest.raises(KeyError):
        shift.centre_frequencies(points, 1.8, codes=[8])


def test_shift_sign_and_size(tmp_path):
    write_runs(tmp_path, extracted_scale=0.98)
    runs = shift_table.read_runs(tmp_path)
    text = shift_table.table(runs, "test")
    assert "-2.00" in text and "+2.00" not in text
    assert shift_table.shift_pct(3.0, 2.94) == pytest.approx(-2.0)
    assert shift_table.shift_pct(2.94, 3.0) == pytest.approx(2.0 * 3.0 / 2.94)


def test_missing_output_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "ss_extracted_osc.txt").unlink()
    with pytest.raises(ValueError, match="missing run output"):
        shift_table.read_runs(tmp_path)


def test_garbled_value_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "ff_schematic_shift.txt").write_text("centre_code0_ghz = fast\n")
    with pytest.raises(ValueError, match="not a number"):
        shift_table.read_runs(tmp_path)


def test_markdown_has_every_code(tmp_path):
    write_runs(tmp_path)
    text = shift_table.markdown(shift_table.read_runs(tmp_path))
    assert all(f"| {code} |" in text for code in shift_table.CODES)
    assert "-2.0 %" in text


def test_summary_line_of_signoff_sim():
    text = "shift tt: centre_code0_ghz=4.0434, centre_code8_ghz=3.8039\nNot a sign-off.\n"
    assert shift_table.printed(text, "centre_code8_ghz", "run") == pytest.approx(3.8039)
    assert shift_table.printed(text, "centre_code0_ghz", "run") == pytest.approx(4.0434)
    with pytest.raises(ValueError, match="no value"):
        shift_table.printed(text, "centre_code16_ghz", "run")
