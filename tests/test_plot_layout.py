import importlib.util
import os
import struct
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "plot_layout.py")

if importlib.util.find_spec("klayout") is None:
    print("test_plot_layout: the klayout module is not importable in this Python, so these tests are skipped")
    pytest.skip("klayout module not importable", allow_module_level=True)

import klayout.db as db


def tiny_gds(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tiny")
    top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 40000, 4000))
    top.shapes(layout.layer(66, 20)).insert(db.Box(5000, -2000, 5500, 10000))
    top.shapes(layout.layer(65, 20)).insert(db.Box(0, 2000, 30000, 8000))
    layout.write(str(path))


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_png_written(tmp_path):
    gds = tmp_path / "tiny.gds"
    png = tmp_path / "tiny.png"
    tiny_gds(gds)
    result = subprocess.run([sys.executable, SCRIPT, str(gds), str(png)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    width, height = png_size(png)
    assert width == 900
    assert 200 <= height < 900
    assert os.path.getsize(png) < 150_000


def test_missing_gds_fails(tmp_path):
    png = tmp_path / "none.png"
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "missing.gds"), str(png)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not png.exists()


def test_empty_top_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    gds = tmp_path / "empty.gds"
    layout.write(str(gds))
    result = subprocess.run([sys.executable, SCRIPT, str(gds), str(tmp_path / "empty.png")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "empty" in result.stderr
