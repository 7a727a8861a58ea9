# ---------------------------------------------------------------------------
# test_kfmeasure.py  known-answer tests of the measurement script
# ---------------------------------------------------------------------------
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import kfmeasure  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def write_table(path, time, *values):
    columns = []
    for value in values:
        columns += [time, value]
    np.savetxt(path, np.column_stack(columns))
    return path


# ---------------------------------------------------------------------------
# Tones
# ---------------------------------------------------------------------------
def test_tone_amplitude_known():
    time = np.sort(np.random.default_rng(1).uniform(0, 1e-3, 6000))
    value = 0.3 + 2.0 * np.sin(2 * math.pi * 5e3 * time + 0.4) + 0.5 * np.cos(2 * math.pi * 25e3 * time)
    five, twenty_five = kfmeasure.fit_tones(time, value, [5e3, 25e3])
    assert five == pytest.approx(2.0, rel=5e-3)
    assert twenty_five == pytest.approx(0.5, rel=5e-3)


def test_thd_known_answer():
    time = np.linspace(0, 4e-3, 8001)
    phase = 2 * math.pi * 1e3 * time
    value = np.sin(phase) + 0.01 * np.sin(2 * phase) + 0.005 * np.sin(3 * phase + 1.0)
    expected = 20 * math.log10(math.hypot(0.01, 0.005))
    assert kfmeasure.thd_dbc(time, value, 1e3) == pytest.approx(expected, abs=0.05)


def test_thd_catches_doubled_harmonic():
    time = np.linspace(0, 4e-3, 8001)
    phase = 2 * math.pi * 1e3 * time
    single = kfmeasure.thd_dbc(time, np.sin(phase) + 0.01 * np.sin(3 * phase), 1e3)
    double = kfmeasure.thd_dbc(time, np.sin(phase) + 0.02 * np.sin(3 * phase), 1e3)
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.05)


def test_gain_sign_and_factor():
    time = np.linspace(0, 1e-3, 5001)
    source = np.sin(2 * math.pi * 25e3 * time)
    assert kfmeasure.gain_db(time, source, 0.5 * source, 25e3) == pytest.approx(-6.0206, abs=0.01)
    assert kfmeasure.gain_db(time, source, -0.5 * source, 25e3) == pytest.approx(-6.0206, abs=0.01)
    assert kfmeasure.gain_db(time, source, 2 * source, 25e3) == pytest.approx(6.0206, abs=0.01)


def test_system_command_prints_corner_over_passband(tmp_path, capsys):
    time = np.linspace(0, 1e-3, 20001)
    source = np.sin(2 * math.pi * 5e3 * time) + np.sin(2 * math.pi * 25e3 * time)
    response = 0.98 * np.sin(2 * math.pi * 5e3 * time) + 0.98 * 0.7079 * np.sin(2 * math.pi * 25e3 * time - 1.5)
    table = write_table(tmp_path / "tones.txt", time, source, response)
    assert kfmeasure.main(["system", str(table)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["gain_fc_db"]) == pytest.approx(20 * math.log10(0.7079), abs=0.01)
    assert float(printed["gain_pass_db"]) == pytest.approx(20 * math.log10(0.98), abs=0.01)


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------
def test_settle_time_known():
    time = np.linspace(0, 200e-6, 20001)
    value = 1.0 - np.exp(-time / 10e-6)
    # exp(-t/tau) = 0.01 at t = tau ln 100
    assert kfmeasure.settle_time(time, value, 1.0, 0.01) == pytest.approx(10e-6 * math.log(100), rel=2e-3)


def test_settle_time_from_both_sides():
    time = np.linspace(0, 100e-6, 10001)
    rising = 1.0 - np.exp(-time / 5e-6)
    falling = 1.0 + np.exp(-time / 8e-6)
    assert kfmeasure.settle_time(time, rising, 1.0, 0.01) < kfmeasure.settle_time(time, falling, 1.0, 0.01)
    assert kfmeasure.settle_time(time, falling, 1.0, 0.01) == pytest.approx(8e-6 * math.log(100), rel=2e-3)


def test_settle_time_late_excursion_counts():
    time = np.linspace(0, 100e-6, 10001)
    value = np.ones_like(time)
    value[(time > 60e-6) & (time < 61e-6)] = 1.5
    assert kfmeasure.settle_time(time, value, 1.0, 0.01) == pytest.approx(61e-6, abs=0.02e-6)


def test_never_settling_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(kfmeasure.MeasureError):
        kfmeasure.settle_time(time, time, 0.0, 1e-9)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------
def test_missing_table_fails(tmp_path):
    assert kfmeasure.main(["distortion", str(tmp_path / "absent.txt")]) == 2


def test_garbled_table_fails():
    assert kfmeasure.main(["distortion", str(CASES / "garbled_table.txt")]) == 2


def test_short_table_fails():
    assert kfmeasure.main(["distortion", str(CASES / "short_table.txt")]) == 2


def test_wrong_column_count_fails(tmp_path):
    time = np.linspace(0, 1e-3, 100)
    table = write_table(tmp_path / "one.txt", time, time)
    assert kfmeasure.main(["system", str(table)]) == 2


def test_settle_command_relative_band(tmp_path, capsys):
    time = np.linspace(0, 250e-6, 25001)
    value = 400e-9 * (1.0 - np.exp(-np.maximum(time - 130e-6, 0) / 4e-6)) * (time > 130e-6)
    table = write_table(tmp_path / "settle.txt", time, value)
    assert kfmeasure.main(["settle", str(table), "--relative", "0.01"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["settle_us"]) == pytest.approx(130 + 4 * math.log(100), abs=0.05)


def test_settle_counts_calibration_done(tmp_path, capsys):
    time = np.linspace(0, 250e-6, 2501)
    value = np.full_like(time, 400e-9)
    table = write_table(tmp_path / "flat.txt", time, value)
    done = tmp_path / "done.txt"
    done.write_text("1.41e-04\n")
    assert kfmeasure.main(["settle", str(table), "--done", str(done)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["settle_us"]) == pytest.approx(141.0, abs=1e-6)


def test_settle_garbled_done_fails(tmp_path):
    time = np.linspace(0, 250e-6, 2501)
    table = write_table(tmp_path / "flat.txt", time, np.ones_like(time))
    done = tmp_path / "done.txt"
    done.write_text("failed\n")
    assert kfmeasure.main(["settle", str(table), "--done", str(done)]) == 2
    assert kfmeasure.main(["settle", str(table), "--done", str(tmp_path / "absent.txt")]) == 2


# ---------------------------------------------------------------------------
# Noise contributions
# ---------------------------------------------------------------------------
def test_noise_top_known_answer(capsys):
    assert kfmeasure.main(["noise-top", str(CASES / "noise_totals.txt")]) == 0
    lines = capsys.readouterr().out.strip().split("\n")
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(figures["noise_top1_pa"]) == pytest.approx(200.0)
    assert float(figures["noise_top2_pa"]) == pytest.approx(150.0)
    assert float(figures["noise_top3_pa"]) == pytest.approx(120.0)
    assert "xs1l1" in lines[1] and "xg1l" in lines[3] and "xk1l" in lines[5]


def test_noise_top_either_order():
    forward = {"a": 3.0, "b": 1.0, "c": 2.0, "d": 0.5}
    backward = dict(reversed(list(forward.items())))
    assert kfmeasure.largest(forward, 3) == kfmeasure.largest(backward, 3) == [("a", 3.0), ("c", 2.0), ("b", 1.0)]


def test_noise_top_garbled_fails(tmp_path):
    garbled = tmp_path / "totals.txt"
    garbled.write_text("onoise_total.m.x1 = not-a-number\n")
    assert kfmeasure.main(["noise-top", str(garbled)]) == 2
    empty = tmp_path / "empty.txt"
    empty.write_text("inoise_total = 1e-10\n")
    assert kfmeasure.main(["noise-top", str(empty)]) == 2


def test_settle_window_ends_before_input_step(tmp_path, capsys):
    time = np.linspace(0, 250e-6, 25001)
    value = 400e-9 * (1.0 - np.exp(-np.maximum(time - 130e-6, 0) / 4e-6)) * (time > 130e-6)
    value = np.where(time > 180e-6, 0.0, value)
    table = write_table(tmp_path / "step.txt", time, value)
    assert kfmeasure.main(["settle", str(table), "--end", "180e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["settle_us"]) == pytest.approx(130 + 4 * math.log(100), abs=0.05)
    assert float(printed["final_na"]) == pytest.approx(400, rel=1e-3)


def test_settle_window_past_record_fails(tmp_path):
    time = np.linspace(0, 250e-6, 2501)
    table = write_table(tmp_path / "flat.txt", time, np.ones_like(time))
    assert kfmeasure.main(["settle", str(table), "--end", "300e-6"]) == 2


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------
DESIGN = pathlib.Path(__file__).resolve().parents[1] / "design"


def test_cut_moves_only_the_output_switches():
    cut = kfmeasure.cut_pb_loop((CASES / "pb_loop_netlist.spice").read_text()).splitlines()
    assert cut[0].split() == [".subckt", "kf_dac_loop", "vdd", "vss", "reg_en", "pb", "nb", "pb_loop"]
    assert cut[-1] == ".ends kf_dac_loop"
    devices = {line.split()[0]: line.split() for line in cut if line.startswith("x")}
    assert devices["xamp_out_n"][3] == "pb_loop"
    assert devices["xamp_out_p"][3] == "pb_loop"
    assert devices["xpb"][2] == "pb"
    assert devices["xnb_feed"][2] == "pb"


def test_cut_of_the_design():
    cut = kfmeasure.cut_pb_loop((DESIGN / "kf_dac.spice").read_text())
    header = cut.splitlines()[0].split()
    assert header[1] == "kf_dac_loop" and header[-1] == "pb_loop" and "pb" in header
    assert cut.count(" pb_loop ") == 2


def test_cut_without_kf_dac_fails():
    with pytest.raises(kfmeasure.MeasureError):
        kfmeasure.cut_pb_loop(".subckt kf_split vdd vss pb nb\n.ends kf_split\n")


def test_cut_with_a_switch_off_pb_fails():
    text = (CASES / "pb_loop_netlist.spice").read_text().replace("reg_off  pb ", "reg_off  nb ")
    with pytest.raises(kfmeasure.MeasureError):
        kfmeasure.cut_pb_loop(text)


def test_cut_with_a_switch_missing_fails():
    text = "\n".join(line for line in (CASES / "pb_loop_netlist.spice").read_text().splitlines()
                     if not line.startswith("xamp_out_p"))
    with pytest.raises(kfmeasure.MeasureError):
        kfmeasure.cut_pb_loop(text)


def test_middlebrook_known_answer():
    # An inverting gain of 100 through 1 Mohm into a 100 kohm load: Tv = 110,
    # Ti = 10.1, and the loop gain is 100/11.
    assert kfmeasure.loop_gain(np.array([110.0]), np.array([10.1]))[0] == pytest.approx(100 / 11)


def two_pole(frequency, gain, first, second):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def test_margins_of_two_poles():
    frequency = np.logspace(0, 9, 721)
    unity, margin, gain_margin = kfmeasure.loop_margins(frequency, two_pole(frequency, 1e4, 100.0, 1e6))
    # Solve |T| = 1 on the closed form.
    low, high = 1e3, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, 1e4, 100.0, 1e6)) > 1:
            low = middle
        else:
            high = middle
    expected = 180 - math.degrees(math.atan(low / 100.0) + math.atan(low / 1e6))
    assert unity == pytest.approx(low, rel=1e-3)
    assert margin == pytest.approx(expected, abs=0.05)
    assert gain_margin is None


def test_margins_with_a_third_pole_give_gain_margin():
    frequency = np.logspace(0, 10, 801)
    gain = two_pole(frequency, 1e4, 100.0, 1e6) / (1 + 2j * math.pi * frequency / (2 * math.pi * 1e7))
    _, margin, gain_margin = kfmeasure.loop_margins(frequency, gain)
    assert 0 < margin < 90
    assert gain_margin > 0


def test_margins_without_gain_fail():
    frequency = np.logspace(0, 9, 100)
    with pytest.raises(kfmeasure.MeasureError):
        kfmeasure.loop_margins(frequency, two_pole(frequency, 0.5, 100.0, 1e6))


def test_margins_without_crossover_fail():
    frequency = np.logspace(0, 3, 100)
    with pytest.raises(kfmeasure.MeasureError):
        kfmeasure.loop_margins(frequency, two_pole(frequency, 1e4, 100.0, 1e6))


def test_margins_with_nan_fail():
    frequency = np.logspace(0, 9, 100)
    gain = two_pole(frequency, 1e4, 100.0, 1e6)
    gain[40] = np.nan
    with pytest.raises(kfmeasure.MeasureError):
        kfmeasure.loop_margins(frequency, gain)


def test_worst_margin_either_order():
    results = [(0, 5e5, 60.2, 40.0), (63, 1e6, 56.5, 39.0)]
    assert kfmeasure.worst_margin(results)[0] == 63
    assert kfmeasure.worst_margin(results[::-1])[0] == 63


def test_complex_table_known(tmp_path):
    frequency = np.logspace(0, 3, 10)
    value = 3 - 4j * frequency
    path = write_table(tmp_path / "loop", frequency, value.real, value.imag)
    read_frequency, read_value = kfmeasure.read_complex(path)
    assert np.allclose(read_frequency, frequency)
    assert np.allclose(read_value, value)


def test_complex_table_garbled_fails():
    with pytest.raises(kfmeasure.MeasureError):
        kfmeasure.read_complex(CASES / "garbled_table.txt")


def test_echoed_figures():
    log = "Doing analysis\npb_shift_uv = 10.7\nunit_shift_pct = -0.019\n"
    assert kfmeasure.echoed(log, ("pb_shift_uv", "unit_shift_pct")) == {"pb_shift_uv": 10.7, "unit_shift_pct": -0.019}


def test_echoed_missing_or_garbled_fails():
    with pytest.raises(kfmeasure.MeasureError):
        kfmeasure.echoed("pb_shift_uv = 10.7\n", ("pb_shift_uv", "unit_shift_pct"))
    with pytest.raises(kfmeasure.MeasureError):
        kfmeasure.echoed("pb_shift_uv = ten\nunit_shift_pct = 0\n", ("pb_shift_uv", "unit_shift_pct"))


def test_pb_loop_without_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert kfmeasure.main(["pb-loop", "benches/pb_loop.sp"]) == 2


def test_split_cut_moves_only_the_feed_gate():
    cut = kfmeasure.cut_split_loop((CASES / "split_loop_netlist.spice").read_text()).splitlines()
    assert cut[0].split() == [".subckt", "kf_split_loop", "vdd", "vss", "pb", "nb", "iin", "ul", "ur", "x", "x_loop"]
    assert cut[-1] == ".ends kf_split_loop"
    devices = {line.split()[0]: line.split() for line in cut if line.startswith("X")}
    assert devices["X0"][1:5] == ["vdd", "x_loop", "s", "vdd"]
    assert devices["X2"][3] == "x"
    assert devices["X4"][2] == "x"


def test_split_cut_of_the_design():
    cut = kfmeasure.cut_split_loop((DESIGN / "kf_split.spice").read_text())
    assert cut.count(" x_loop ") == 1
    assert cut.splitlines()[0].split()[-2:] == ["x", "x_loop"]


def test_split_cut_without_the_feed_fails():
    text = (CASES / "split_loop_netlist.spice").read_text().replace("X0 vdd x s", "X0 vdd x s2")
    with pytest.raises(kfmeasure.MeasureError):
        kfmeasure.cut_split_loop(text)


def test_split_cut_with_two_feeds_fails():
    text = (CASES / "split_loop_netlist.spice").read_text().replace("X4 mb x s s", "X4 vdd x s s")
    with pytest.raises(kfmeasure.MeasureError):
        kfmeasure.cut_split_loop(text)


# ---------------------------------------------------------------------------
# Search target
# ---------------------------------------------------------------------------
TRIALS = [
    (32, 19.5e-6, 0.0, 35.5e-6),
    (16, 39.5e-6, 55.0e-6, 55.5e-6),
    (24, 59.5e-6, 74.9e-6, 75.5e-6),
    (20, 79.5e-6, 95.2e-6, 95.5e-6),
    (18, 99.5e-6, 0.0, 115.5e-6),
    (19, 119.5e-6, 135.4e-6, 135.5e-6),
]


def test_search_target_known_answer():
    # code 19 crosses 15.9 us after release, 0.1 us before its sample
    target_code, target, lowest = kfmeasure.search_target(TRIALS, 18, 23612.0, 0.0)
    assert target_code == pytest.approx(82 * 15.9 / 16.0 - 63)
    assert target == pytest.approx(23612.0 * 82 * 15.9 / 16.0 / 81)
    assert lowest == pytest.approx(target * 81 / 82)


def test_search_target_either_order():
    forward = kfmeasure.search_target(TRIALS, 18, 23612.0, 0.27e-6)
    backward = kfmeasure.search_target(list(reversed(TRIALS)), 18, 23612.0, 0.27e-6)
    assert forward == pytest.approx(backward)


def test_search_target_delay_counts():
    plain = kfmeasure.search_target(TRIALS, 18, 23612.0, 0.0)[0]
    delayed = kfmeasure.search_target(TRIALS, 18, 23612.0, 0.27e-6)[0]
    assert delayed == pytest.approx(82 * (15.9 - 0.27) / (16.0 - 0.27) - 63)
    assert delayed < plain


def test_search_target_without_crossing_fails():
    with pytest.raises(kfmeasure.MeasureError):
        kfmeasure.search_target([(trial[0], trial[1], 0.0, trial[3]) for trial in TRIALS], 18, 23612.0, 0.0)


def test_search_target_garbled_trials_fail():
    with pytest.raises(kfmeasure.MeasureError):
        kfmeasure.search_target([(18.5, 99.5e-6, 115.0e-6, 115.5e-6)], 18, 23612.0, 0.0)
    with pytest.raises(kfmeasure.MeasureError):
        kfmeasure.search_target([(18, 99.5e-6, 99.0e-6, 115.5e-6)], 18, 23612.0, 0.0)
    with pytest.raises(kfmeasure.MeasureError):
        kfmeasure.search_target([(18, 115.5e-6, 116.0e-6, 99.5e-6)], 18, 23612.0, 0.0)


def test_target_command(tmp_path, capsys):
    trials = tmp_path / "trials.txt"
    trials.write_text("".join(f"{code} {release} {rise} {sample}\n" for code, release, rise, sample in TRIALS))
    final = tmp_path / "final.txt"
    final.write_text("18 23612\n")
    assert kfmeasure.main(["target", str(trials), "--final", str(final), "--delay", "0"]) == 0
    printed = kfmeasure.echoed(capsys.readouterr().out, ["target_code", "target_khz", "lowest_khz"])
    assert printed["target_khz"] == pytest.approx(23.612 * 82 * 15.9 / 16.0 / 81, abs=1e-4)


def test_target_command_garbled_fails(tmp_path):
    trials = tmp_path / "trials.txt"
    trials.write_text("18 99.5e-6 115.0e-6\n")
    final = tmp_path / "final.txt"
    final.write_text("18 23612\n")
    assert kfmeasure.main(["target", str(trials), "--final", str(final)]) == 2
    trials.write_text("18 99.5e-6 nan 115.5e-6\n")
    assert kfmeasure.main(["target", str(trials), "--final", str(final)]) == 2
    trials.write_text("18 99.5e-6 115.0e-6 115.5e-6\n")
    final.write_text("code 23612\n")
    assert kfmeasure.main(["target", str(trials), "--final", str(final)]) == 2
