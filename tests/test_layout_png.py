"""The layout picture: size, and a refusal of a missing layout."""

import struct
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import layout_png  # noqa: E402


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_picture_keeps_the_aspect(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("block")
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 40, 10))
    cell.shapes(layout.layer(10, 0)).insert(db.DBox(5, 2, 35, 8))
    layout.write(str(tmp_path / "block.gds"))
    layout_png.main([str(tmp_path / "block.gds"), str(tmp_path / "block.png"), "--width", "400"])
    assert png_size(tmp_path / "block.png") == (400, 100)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(SystemExit, match="no layout"):
        layout_png.main([str(tmp_path / "none.gds"), str(tmp_path / "none.png")])
    assert not (tmp_path / "none.png").exists()
