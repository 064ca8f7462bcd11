import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plots" / "plot_layout.py"


def plot(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_small_layout_gives_a_png(tmp_path):
    library = gdstk.Library()
    cell = library.new_cell("block")
    cell.add(gdstk.rectangle((0, 0), (10, 2), layer=8, datatype=0))
    cell.add(gdstk.rectangle((0, 0), (2, 10), layer=1, datatype=0))
    library.write_gds(tmp_path / "block.gds")
    done = plot(tmp_path / "block.gds", tmp_path / "block.png")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "block.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_or_garbled_gds_fails(tmp_path):
    assert plot(tmp_path / "none.gds", tmp_path / "none.png").returncode != 0
    (tmp_path / "garbled.gds").write_bytes(b"not a layout" * 50)
    assert plot(tmp_path / "garbled.gds", tmp_path / "garbled.png").returncode != 0
    assert not (tmp_path / "none.png").exists()
    assert not (tmp_path / "garbled.png").exists()
