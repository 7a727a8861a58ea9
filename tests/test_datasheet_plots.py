# ---------------------------------------------------------------------------
# test_datasheet_plots.py  tests of the datasheet plot script
# ---------------------------------------------------------------------------
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_plots  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def make_run(root):
    for corner, edge in (("tt", 25e3), ("ss_cold", 24e3), ("ff_hot", 26e3)):
        folder = root / "response" / corner
        folder.mkdir(parents=True)
        lines = []
        for index in range(161):
            frequency = 100 * 10 ** (index / 40)
            gain = -10 * math.log10(1 + (frequency / edge) ** 4)
            lines.append(f"{frequency:.6e} {gain:.6e}")
        (folder / "response_ac.txt").write_text("\n".join(lines) + "\n")
    folder = root / "powerup" / "tt"
    folder.mkdir(parents=True)
    rows = []
    settle = []
    for index in range(500):
        time = index * 0.5e-6
        ramp = 0.3 + 0.015 * ((time * 1e6) % 20)
        rows.append(f"{time:e} {ramp:e} {time:e} 0.3 {time:e} {1.8 * (ramp > 0.5):e} {time:e} {1.8 * (time > 141e-6):e}")
        settle.append(f"{time:e} {1e-9 * math.exp(-time / 20e-6):e}")
    (folder / "calibration.txt").write_text("\n".join(rows) + "\n")
    (folder / "settle.txt").write_text("\n".join(settle) + "\n")


def test_read_columns_known(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("1 2\n3 4\n\n5 6\n")
    assert datasheet_plots.read_columns(path, 2) == [(1.0, 3.0, 5.0), (2.0, 4.0, 6.0)]


def test_read_columns_garbled():
    with pytest.raises(ValueError):
        datasheet_plots.read_columns(CASES / "garbled_table.txt", 2)


def test_read_columns_wrong_width(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("1 2 3\n")
    with pytest.raises(ValueError):
        datasheet_plots.read_columns(path, 2)


def test_read_columns_empty(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("\n")
    with pytest.raises(ValueError):
        datasheet_plots.read_columns(path, 2)


def test_plots_written(tmp_path):
    make_run(tmp_path / "spec")
    out = tmp_path / "plots"
    sys.argv = ["datasheet_plots.py", str(tmp_path / "spec"), str(out)]
    assert datasheet_plots.main() == 0
    assert (out / "response_corners.png").stat().st_size > 1000
    assert (out / "calibration_tt.png").stat().st_size > 1000


def test_missing_corner_fails(tmp_path):
    make_run(tmp_path / "spec")
    (tmp_path / "spec" / "response" / "ff_hot" / "response_ac.txt").unlink()
    sys.argv = ["datasheet_plots.py", str(tmp_path / "spec"), str(tmp_path / "plots")]
    assert datasheet_plots.main() == 1
