import os
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "plot.py")


def plot(*args):
    return subprocess.run([sys.executable, SCRIPT, *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def test_writes_png(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("sabsar_test")
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 40, 1))
    cell.shapes(layout.layer(10, 0)).insert(db.DBox(10, -5, 11, 15))
    layout.write(str(tmp_path / "case.gds"))

    result = plot(tmp_path / "case.gds", tmp_path / "case.png")
    assert result.returncode == 0, result.stderr
    picture = (tmp_path / "case.png").read_bytes()
    assert picture.startswith(b"\x89PNG")
    assert int.from_bytes(picture[16:20], "big") == 800
    assert len(picture) > 1000


def test_missing_file(tmp_path):
    result = plot(tmp_path / "none.gds", tmp_path / "none.png")
    assert result.returncode != 0
    assert not (tmp_path / "none.png").exists()
