# ---------------------------------------------------------------------------
# test_kfmodel.py  known-answer tests of the model's parameter code
# ---------------------------------------------------------------------------
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import kfmodel  # noqa: E402
from kfmodel import ModelError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# ---------------------------------------------------------------------------
# Reading figures
# ---------------------------------------------------------------------------
def test_figures_known_answer():
    text = (CASES / "model_blocks_log.txt").read_text()
    figures = kfmodel.read_figures(text, ("residue_t27", "delay_t27", "unit_t27_c63", "t_rel"))
    assert figures["residue_t27"] == pytest.approx(2.51538e-05)
    assert figures["delay_t27"] == pytest.approx(2.5388e-07)
    assert figures["unit_t27_c63"] == pytest.approx(1.32764e-07)
    assert figures["t_rel"] == pytest.approx(2.4005e-05)


def test_garbled_figure_fails():
    text = (CASES / "model_garbled_log.txt").read_text()
    with pytest.raises(ModelError):
        kfmodel.read_figures(text, ("delay_t27",))


def test_nan_figure_fails():
    text = (CASES / "model_garbled_log.txt").read_text()
    with pytest.raises(ModelError):
        kfmodel.read_figures(text, ("crossing_t27",))


def test_missing_figure_fails():
    text = (CASES / "model_blocks_log.txt").read_text()
    with pytest.raises(ModelError):
        kfmodel.read_figures(text, ("residue_t27", "residue_t70"))


def test_figure_printed_twice_differently_fails():
    with pytest.raises(ModelError):
        kfmodel.read_figures("a = 1\na = 2\n", ("a",))


# ---------------------------------------------------------------------------
# Fits
# ---------------------------------------------------------------------------
def test_dac_fit_known_answer():
    codes = (0, 16, 32, 48, 63)
    units = [1.004 * (63.956 + code) * 100e-9 / 96 for code in codes]
    gain, fixed = kfmodel.fit_dac(codes, units, 100e-9)
    assert gain == pytest.approx(1.004, rel=1e-9)
    assert fixed == pytest.approx(63.956, rel=1e-9)


def test_dac_fit_of_the_case_log():
    text = (CASES / "model_blocks_log.txt").read_text()
    codes = (0, 16, 32, 48, 63)
    names = [f"unit_t27_c{code}" for code in codes] + ["iptat_t27"]
    figures = kfmodel.read_figures(text, names)
    gain, fixed = kfmodel.fit_dac(codes, [figures[f"unit_t27_c{code}"] for code in codes], figures["iptat_t27"])
    assert gain == pytest.approx(1.0046, abs=2e-3)
    assert fixed == pytest.approx(63.9, abs=0.5)


def test_dac_fit_falling_current_fails():
    with pytest.raises(ModelError):
        kfmodel.fit_dac((0, 63), (2e-7, 1e-7), 100e-9)


def test_log_fit_known_answer():
    units = [60e-9, 90e-9, 130e-9]
    values = [2.2 + 0.08 * math.log(unit / 100e-9) for unit in units]
    base, slope = kfmodel.fit_log(units, values)
    assert base == pytest.approx(2.2)
    assert slope == pytest.approx(0.08)
    assert kfmodel.log_slope(base, slope, 100e-9) == pytest.approx(2.2)


def test_log_fit_one_current_fails():
    with pytest.raises(ModelError):
        kfmodel.fit_log([90e-9, 90e-9], [2.2, 2.3])


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------
def test_core_n_known_answer():
    # I_f = 2 pi f C n V_T at 27 C
    unit = 2 * math.pi * 25e3 * kfmodel.C_STATE * 2.2 * kfmodel.thermal_voltage(27)
    assert kfmodel.core_n(unit, 25e3, 27) == pytest.approx(2.2)


def test_ramp_capacitance_known_answer():
    # 0.2357 V of travel in 15.75 us at 34/21 of 95 nA
    c_ramp = kfmodel.ramp_capacitance(95e-9, 16.0e-6, 0.25e-6, 0.2357, 0.0)
    assert c_ramp == pytest.approx(34 / 21 * 95e-9 * 15.75e-6 / 0.2357)


def test_ramp_capacitance_past_threshold_fails():
    with pytest.raises(ModelError):
        kfmodel.ramp_capacitance(95e-9, 16e-6, 0.25e-6, 0.2, 0.3)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def test_worst_signed_both_orders():
    assert kfmodel.worst_signed([2.0, -3.0]) == -3.0
    assert kfmodel.worst_signed([-3.0, 2.0]) == -3.0
    assert kfmodel.worst_signed([-1.0, 4.0]) == 4.0
    assert kfmodel.worst_signed([4.0, -1.0]) == 4.0


def test_worst_signed_empty_fails():
    with pytest.raises(ModelError):
        kfmodel.worst_signed([])


def test_error_known_answer():
    assert kfmodel.error_pct(25.5, 25.0) == pytest.approx(2.0)
    assert kfmodel.error_pct(24.5, 25.0) == pytest.approx(-2.0)


def test_error_of_zero_cutoff_fails():
    with pytest.raises(ModelError):
        kfmodel.error_pct(25.0, 0.0)


def test_overrides_text():
    text = kfmodel.overrides({"N_CORE_L": 2.43, "C_RAMP": 10.8e-12})
    assert "`define KF_MODEL_OVERRIDES" in text
    assert ".N_CORE_L" in text and "(2.43)" in text
    assert "(1.08e-11)" in text


def test_overrides_bad_value_fails():
    with pytest.raises(ModelError):
        kfmodel.overrides({"N_CORE_L": math.nan})
    with pytest.raises(ModelError):
        kfmodel.overrides({"n core": 2.2})


# ---------------------------------------------------------------------------
# Long record
# ---------------------------------------------------------------------------
def write_record(path, time, value):
    np.savetxt(path, np.column_stack([time, value]))
    return path


def test_spectrum_known_answer(tmp_path):
    count = 4096
    time = np.arange(count) * 1e-6
    tone = 32 / (count * 1e-6)
    phase = 2 * math.pi * tone * time
    value = np.sin(phase) + 0.01 * np.sin(2 * phase) + 0.001 * np.sin(2 * math.pi * 50 * tone / 32 * time)
    read_time, read_value = kfmodel.read_record(write_record(tmp_path / "record.txt", time, value))
    thd, snr = kfmodel.spectrum(read_time, read_value, tone, 25e3)
    assert thd == pytest.approx(-40.0, abs=0.01)
    assert snr == pytest.approx(60.0, abs=0.01)


def test_spectrum_tone_off_bin_fails():
    time = np.arange(1024) * 1e-6
    with pytest.raises(ModelError):
        kfmodel.spectrum(time, np.sin(2 * math.pi * 1000 * time), 1000.0, 25e3)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("0 1\n1e-6 x\n")
    with pytest.raises(ModelError):
        kfmodel.read_record(path)


def test_uneven_record_fails(tmp_path):
    time = np.arange(128) * 1e-6
    time[5] += 0.3e-6
    with pytest.raises(ModelError):
        kfmodel.read_record(write_record(tmp_path / "record.txt", time, np.zeros(128)))


def test_overrides_round_trip():
    parameters = {"N_CORE_L": 2.4311, "C_RAMP": 10.796e-12, "IPTAT": 1e-7}
    assert kfmodel.parse_overrides(kfmodel.overrides(parameters)) == pytest.approx(parameters)


def test_garbled_overrides_fail():
    with pytest.raises(ModelError):
        kfmodel.parse_overrides("`define KF_MODEL_OVERRIDES \\\n  .N_CORE_L (2.4x)\n")
    with pytest.raises(ModelError):
        kfmodel.parse_overrides("  .N_CORE_L (2.4)\n")
