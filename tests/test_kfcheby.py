# ---------------------------------------------------------------------------
# test_kfcheby.py  synthesis and response measurement of the Chebyshev filter
# ---------------------------------------------------------------------------
import math
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import kfcheby  # noqa: E402

CASES = ROOT / "tests" / "cases"
SWEEP = np.logspace(2, 6, 1601)


def ideal_gain_db(freq=SWEEP, edge_hz=kfcheby.EDGE_HZ):
    return 20 * np.log10(np.abs(kfcheby.response(freq, edge_hz)))


def write_gain(path, freq, gain):
    np.savetxt(path, np.column_stack([freq, gain]))
    return path


# ---------------------------------------------------------------------------
# Synthesis
# ---------------------------------------------------------------------------
def test_state_space_matches_table_polynomial():
    assert np.allclose(kfcheby.response(SWEEP), kfcheby.polynomial_response(SWEEP), rtol=1e-9, atol=1e-12)


def test_prototype_ripple_and_edge():
    gain = ideal_gain_db()
    assert gain[0] == pytest.approx(0.0, abs=0.01)
    band = (SWEEP >= 100) & (SWEEP <= kfcheby.EDGE_HZ)
    assert gain[band].max() - gain[band].min() == pytest.approx(kfcheby.RIPPLE_DB, abs=2e-3)
    assert 20 * math.log10(abs(kfcheby.response([kfcheby.EDGE_HZ])[0])) == pytest.approx(0.0, abs=1e-3)
    dense = np.linspace(29e3, 32e3, 3001)
    fine = ideal_gain_db(dense)
    f3db = dense[np.argmin(np.abs(fine + 3.0103))]
    assert f3db == pytest.approx(30.42e3, rel=2e-3)


def test_prototype_is_stable():
    a, _, _ = kfcheby.state_space(2 * math.pi * kfcheby.EDGE_HZ)
    assert np.all(np.linalg.eigvals(a).real < 0)


def test_quiescent_states_balance_node_four():
    x1, x2, x3, x4 = kfcheby.quiescent_states(2.0)
    assert x2 == pytest.approx(x1**2) and x3 == pytest.approx(x2**2) and x4 == pytest.approx(x3**2)
    inflow = kfcheby.B0 * x1 + kfcheby.B1 * x2 + kfcheby.B2 * x3 + kfcheby.A0 * 2.0
    assert inflow == pytest.approx(kfcheby.B3 * x4 + x4**2, rel=1e-6)


def test_widths_carry_their_ratios():
    for name, ratio, fingers, width in kfcheby.device_table():
        unit_um, unit_fingers = (16.0, 1) if "damping" in name else (12.0, 2)
        drawn = fingers * width * kfcheby.per_width(width) / (unit_fingers * unit_um * kfcheby.per_width(unit_um))
        assert drawn == pytest.approx(ratio, rel=2e-3), name


def test_committed_table_is_current():
    assert (CASES / "cheby_widths.txt").read_text() == kfcheby.widths_text()


def test_schematic_uses_generated_widths():
    netlist = (ROOT / "design" / "kf_integ4.spice").read_text()
    prefixes = {"b0": "xf4", "b1": "xh4", "b2": "xm4", "a0": "xu4", "b3": "xd4"}
    for name, _, fingers, width in kfcheby.device_table():
        prefix = prefixes[name.split()[0]]
        for half in "lr":
            widths = re.findall(rf"^{prefix}{half}_\w+\s.*?\sw=([0-9.]+)\s", netlist, re.MULTILINE)
            assert len(widths) == fingers, (prefix, half)
            assert all(float(value) == pytest.approx(width, abs=0.005) for value in widths), (prefix, half)


def test_width_outside_table_is_refused():
    with pytest.raises(ValueError):
        kfcheby.per_width(4.0)


# ---------------------------------------------------------------------------
# Response measurement
# ---------------------------------------------------------------------------
def test_passband_known_answer():
    result = kfcheby.passband(SWEEP, ideal_gain_db())
    assert result["ripple_db"] == pytest.approx(0.1, abs=2e-3)
    assert result["edge_hz"] == pytest.approx(kfcheby.EDGE_HZ, rel=2e-3)
    assert result["gain_ref_db"] == pytest.approx(0.0025, abs=1e-3)


def test_passband_edge_follows_scale():
    result = kfcheby.passband(SWEEP, ideal_gain_db(edge_hz=20e3) - 1.0)
    assert result["edge_hz"] == pytest.approx(20e3, rel=2e-3)
    expected = 20 * math.log10(abs(kfcheby.response([1e3], 20e3)[0])) - 1.0
    assert result["gain_ref_db"] == pytest.approx(expected, abs=1e-4)


def bump(freq, centre, height, width=0.08):
    return height * np.exp(-((np.log10(freq) - math.log10(centre)) / width) ** 2)


@pytest.mark.parametrize("peak_first", [True, False])
def test_ripple_takes_highest_peak_and_lowest_valley_in_either_order(peak_first):
    flat = np.where(SWEEP < 20e3, 0.0, -60 * np.log10(np.maximum(SWEEP / 20e3, 1.0)))
    early, late = (3e3, 10e3) if peak_first else (10e3, 3e3)
    gain = flat + bump(SWEEP, early, 0.3) + bump(SWEEP, late, -0.05)
    result = kfcheby.passband(SWEEP, gain)
    assert result["ripple_db"] == pytest.approx(0.35, abs=5e-3)
    assert result["peak_db"] == pytest.approx(0.3, abs=5e-3)


@pytest.mark.parametrize("dip_hz", [5e3, 15e3])
def test_edge_is_the_last_fall(dip_hz):
    flat = np.where(SWEEP < 20e3, 0.0, -60 * np.log10(np.maximum(SWEEP / 20e3, 1.0)))
    gain = flat + bump(SWEEP, dip_hz, -0.4, width=0.03)
    result = kfcheby.passband(SWEEP, gain)
    expected = 20e3 * 10 ** (0.4 / 60)
    assert result["edge_hz"] == pytest.approx(expected, rel=3e-3)
    assert result["ripple_db"] == pytest.approx(0.4, abs=0.02)


def test_table_round_trip(tmp_path):
    path = write_gain(tmp_path / "gain.txt", SWEEP, ideal_gain_db())
    freq, gain = kfcheby.read_gain(path)
    assert kfcheby.passband(freq, gain)["ripple_db"] == pytest.approx(0.1, abs=2e-3)


def test_command_prints_figures(tmp_path, capsys, monkeypatch):
    write_gain(tmp_path / "gain.txt", SWEEP, ideal_gain_db())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert kfcheby.main(["response", "gain.txt"]) == 0
    printed = capsys.readouterr().out
    assert re.search(r"^(band_edge_khz = 24\.9\d*|band_edge_khz = 25\.0\d*)$", printed, re.MULTILINE)
    assert re.search(r"^ripple_db = 0\.1\d*$", printed, re.MULTILINE)


# ---------------------------------------------------------------------------
# Garbled input
# ---------------------------------------------------------------------------
def test_garbled_table_fails():
    with pytest.raises(kfcheby.MeasureError):
        kfcheby.read_gain(CASES / "cheby_garbled_gain.txt")


def test_garbled_table_exits_non_zero(capsys):
    assert kfcheby.main(["response", str(CASES / "cheby_garbled_gain.txt")]) == 1


def test_missing_table_fails(tmp_path):
    with pytest.raises(kfcheby.MeasureError):
        kfcheby.read_gain(tmp_path / "none.txt")


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "gain.txt"
    np.savetxt(path, np.column_stack([SWEEP, SWEEP, ideal_gain_db()]))
    with pytest.raises(kfcheby.MeasureError):
        kfcheby.read_gain(path)


def test_nan_fails():
    gain = ideal_gain_db()
    gain[400] = math.nan
    with pytest.raises(kfcheby.MeasureError):
        kfcheby.passband(SWEEP, gain)


def test_reversed_sweep_fails():
    with pytest.raises(kfcheby.MeasureError):
        kfcheby.passband(SWEEP[::-1], ideal_gain_db()[::-1])


def test_sweep_short_of_stop_band_fails():
    keep = SWEEP < 30e3
    with pytest.raises(kfcheby.MeasureError):
        kfcheby.passband(SWEEP[keep], ideal_gain_db()[keep])


def test_sweep_missing_reference_fails():
    keep = SWEEP > 2e3
    with pytest.raises(kfcheby.MeasureError):
        kfcheby.passband(SWEEP[keep], ideal_gain_db()[keep])
