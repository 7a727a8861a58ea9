#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# kfmeasure.py  tone, settling, loop and search measurements
# ---------------------------------------------------------------------------
"""Measurements that ngspice's own meas cannot make.

Each command reads a table written by ngspice's wrdata (time and value
columns in pairs), or for the target command the rows that
benches/trials.sp echoes, and prints figures as "name = number". A missing,
empty or garbled table raises an error and exits non-zero. The pb-loop and
split-loop commands run their own deck first, on a copy of kf_dac whose pb
amplifier output is cut open, or of kf_split whose follower loop is cut
open.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# Input
# ---------------------------------------------------------------------------
def read_rows(path, width):
    """Number rows of a whitespace table, each of the given width."""
    if not os.path.isfile(path):
        raise MeasureError(f"no table at {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number row: {line.strip()[:60]}")
            if len(values) != width:
                raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {width}")
            rows.append(values)
    return rows


def read_table(path, columns):
    """Time and the given value columns of a wrdata file (x y x y ...)."""
    rows = read_rows(path, 2 * columns)
    if len(rows) < 8:
        raise MeasureError(f"{path}: {len(rows)} rows, too few to measure")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds nan or inf")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, [table[:, 2 * index + 1] for index in range(columns)]


def read_time(path):
    """One time in seconds, alone in a file."""
    if not os.path.isfile(path):
        raise MeasureError(f"no time at {path}")
    words = open(path).read().split()
    try:
        value = float(words[0]) if len(words) == 1 else math.nan
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value < 0:
        raise MeasureError(f"{path}: not one time in seconds")
    return value


def window(time, values, start, stop):
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 8:
        raise MeasureError(f"window {start:g} to {stop:g} s holds {keep.sum()} samples")
    return time[keep], [value[keep] for value in values]


# ---------------------------------------------------------------------------
# Tones
# ---------------------------------------------------------------------------
def fit_tones(time, value, frequencies):
    """Least-squares amplitudes of sines at the given frequencies, plus offset.

    The samples of a variable-step transient are resampled onto a uniform grid
    first, so that dense stretches do not outweigh sparse ones.
    """
    if not frequencies or min(frequencies) <= 0:
        raise MeasureError("tone frequencies must be positive")
    grid = np.linspace(time[0], time[-1], max(4096, 2 * len(time)))
    sample = np.interp(grid, time, value)
    columns = [np.ones_like(grid)]
    for frequency in frequencies:
        phase = 2 * math.pi * frequency * grid
        columns += [np.sin(phase), np.cos(phase)]
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, sample, rcond=None)
    return [math.hypot(coefficients[1 + 2 * k], coefficients[2 + 2 * k]) for k in range(len(frequencies))]


def thd_dbc(time, value, fundamental, harmonics=9):
    """Total harmonic distortion over the fundamental, in dBc."""
    amplitudes = fit_tones(time, value, [fundamental * k for k in range(1, harmonics + 1)])
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    rest = math.sqrt(sum(amplitude ** 2 for amplitude in amplitudes[1:]))
    return 20 * math.log10(max(rest, 1e-30) / amplitudes[0])


def gain_db(time, source, response, frequency):
    inward, = fit_tones(time, source, [frequency])
    outward, = fit_tones(time, response, [frequency])
    if inward <= 0:
        raise MeasureError(f"no input tone at {frequency:g} Hz")
    return 20 * math.log10(max(outward, 1e-30) / inward)


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------
def settle_time(time, value, final, tolerance, start=0.0):
    """Time from start after which value stays within tolerance of final."""
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    outside = np.nonzero(np.abs(value - final) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("never settles within the record")
    return time[last + 1] - start


# ---------------------------------------------------------------------------
# Noise contributions
# ---------------------------------------------------------------------------
def noise_totals(path):
    """{device: integrated output noise} from ngspice's noise2 plot, printed as
    lines "onoise_total.DEVICE = value"; the parts of a device are left out."""
    if not os.path.isfile(path):
        raise MeasureError(f"no noise totals at {path}")
    totals = {}
    for number, line in enumerate(open(path), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        if not equals:
            raise MeasureError(f"{path}:{number}: not a 'name = value' line: {line.strip()[:60]}")
        try:
            number_value = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {value.strip()[:40]}")
        name = name.strip()
        if not name.startswith("onoise_total.") or not math.isfinite(number_value):
            continue
        device = name.removeprefix("onoise_total.")
        if device.rsplit(".", 1)[-1] in ("id", "rd", "rs", "rg", "igs", "igd", "igb", "1overf", "corl"):
            continue
        totals[device] = number_value
    if not totals:
        raise MeasureError(f"{path}: no device totals")
    return totals


def largest(totals, count):
    """The count largest contributions, largest first."""
    return sorted(totals.items(), key=lambda item: item[1], reverse=True)[:count]


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------
LOOP_SWITCHES = ("xamp_out_n", "xamp_out_p")


def cut_pb_loop(text):
    """kf_dac_loop: kf_dac with its pb amplifier's output switches ending on
    an extra last pin pb_loop instead of pb."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+kf_dac\s", line, re.I)]
    if len(starts) != 1:
        raise MeasureError(f"{len(starts)} definitions of kf_dac in the netlist")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[index], re.I)]
    if not ends:
        raise MeasureError("kf_dac has no .ends")
    end = ends[0]
    header_end = start
    while header_end + 1 < end and lines[header_end + 1].startswith("+"):
        header_end += 1
    header = " ".join([lines[start]] + [line[1:] for line in lines[start + 1:header_end + 1]]).split()
    if any("=" in word for word in header) or "pb" not in [word.lower() for word in header[2:]]:
        raise MeasureError("kf_dac's pin list is not a plain list holding pb")
    body = []
    moved = []
    for line in lines[header_end + 1:end]:
        words = line.split()
        if words and words[0].lower() in LOOP_SWITCHES:
            if len(words) < 6 or words[3].lower() != "pb":
                raise MeasureError(f"{words[0]} does not end on pb: {line.strip()[:60]}")
            words[3] = "pb_loop"
            moved.append(words[0].lower())
            line = " ".join(words)
        body.append(line)
    if sorted(moved) != sorted(LOOP_SWITCHES):
        raise MeasureError(f"found the amplifier output switches {moved}, expected {list(LOOP_SWITCHES)}")
    return "\n".join([".subckt kf_dac_loop " + " ".join(header[2:]) + " pb_loop"] + body + [".ends kf_dac_loop", ""])


def cut_split_loop(text):
    """kf_split_loop: kf_split with its follower's node x on an extra pin and
    the gate of the feed pfet (the lvt pfet from vdd to s gated by x) on a
    last pin x_loop."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+kf_split\s", line, re.I)]
    if len(starts) != 1:
        raise MeasureError(f"{len(starts)} definitions of kf_split in the netlist")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[index], re.I)]
    if not ends:
        raise MeasureError("kf_split has no .ends")
    end = ends[0]
    header_end = start
    while header_end + 1 < end and lines[header_end + 1].startswith("+"):
        header_end += 1
    header = " ".join([lines[start]] + [line[1:] for line in lines[start + 1:header_end + 1]]).split()
    if any("=" in word for word in header):
        raise MeasureError("kf_split's pin list is not a plain list")
    body = []
    moved = 0
    for line in lines[header_end + 1:end]:
        words = line.split()
        if (len(words) >= 6 and words[0][0].lower() == "x" and words[5].lower().endswith("pfet_01v8_lvt")
                and words[2].lower() == "x" and sorted(word.lower() for word in (words[1], words[3])) == ["s", "vdd"]):
            words[2] = "x_loop"
            moved += 1
            line = " ".join(words)
        body.append(line)
    if moved != 1:
        raise MeasureError(f"found {moved} lvt pfets from vdd to s gated by x in kf_split, expected one")
    if "x" in [word.lower() for word in header[2:]]:
        raise MeasureError("kf_split already has a pin x")
    return "\n".join([".subckt kf_split_loop " + " ".join(header[2:]) + " x x_loop"] + body
                     + [".ends kf_split_loop", ""])


def read_complex(path):
    """Frequency and one complex response from a wrdata table of its real and
    imaginary parts."""
    frequency, (real, imaginary) = read_table(path, 2)
    return frequency, real + 1j * imaginary


def loop_gain(voltage_ratio, current_ratio):
    """Middlebrook's combination of the voltage and current injection ratios."""
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise MeasureError("injection ratios sum to -2, the loop gain is undefined")
    return (voltage_ratio * current_ratio - 1) / denominator


def loop_margins(frequency, gain):
    """Unity-gain frequency, phase margin in degrees and gain margin in dB.

    The record must start low enough that the phase still holds its DC value
    within half a turn. The gain margin is taken where the phase passes -180
    degrees above the crossover, and is None if it does not in the record.
    """
    if np.any(frequency <= 0) or not np.all(np.isfinite(gain)):
        raise MeasureError("loop record holds a non-positive frequency or a non-finite gain")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:g} Hz, no crossover to find")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain stays above one over the record")
    cross = below[0]
    share = math.log(magnitude[cross - 1]) / (math.log(magnitude[cross - 1]) - math.log(magnitude[cross]))
    log_frequency = math.log(frequency[cross - 1]) + share * (math.log(frequency[cross]) - math.log(frequency[cross - 1]))
    unity = math.exp(log_frequency)
    margin = 180 + phase[cross - 1] + share * (phase[cross] - phase[cross - 1])
    turned = np.nonzero((phase <= -180) & (np.arange(len(phase)) >= cross))[0]
    gain_margin = None
    if len(turned):
        index = turned[0]
        part = (phase[index - 1] + 180) / (phase[index - 1] - phase[index])
        level = 20 * math.log10(magnitude[index - 1]) + part * 20 * (math.log10(magnitude[index]) - math.log10(magnitude[index - 1]))
        gain_margin = -level
    return unity, margin, gain_margin


def worst_margin(results):
    """The (label, unity, phase margin, gain margin) entry with the least phase margin."""
    if not results:
        raise MeasureError("no loop results")
    return min(results, key=lambda entry: entry[2])


def echoed(log, names):
    """Figures echoed by a deck as name = number, each of the given names once."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{match.group(1)} is not a number: {match.group(2)}")
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise MeasureError(f"deck printed no {', '.join(missing)}")
    return found


# ---------------------------------------------------------------------------
# Search target
# ---------------------------------------------------------------------------
def read_numbers(path, columns):
    """Finite rows of a plain whitespace table with the given number of columns."""
    rows = read_rows(path, columns)
    if not rows:
        raise MeasureError(f"{path}: no rows")
    if not all(math.isfinite(value) for row in rows for value in row):
        raise MeasureError(f"{path}: holds nan or inf")
    return rows


def search_target(trials, code, cutoff, delay):
    """Target code, target cutoff and the lowest cutoff one code step below.

    The DAC gives I_f in proportion to 63 + code, and a ramp's crossing time
    less the comparator's delay in inverse proportion. The trial whose rise
    lies nearest its sampling edge sets the code at which the ramp would
    cross exactly there. Each trial is (code, release, rise, sample), with
    rise 0 for a ramp that did not cross.
    """
    crossed = []
    for trial_code, release, rise, sample in trials:
        if not 0 <= trial_code <= 63 or trial_code != int(trial_code):
            raise MeasureError(f"trial code {trial_code} is not a code")
        if sample <= release + delay:
            raise MeasureError("a sampling edge lies before its release")
        if rise != 0:
            if rise <= release + delay:
                raise MeasureError("a comparator rise lies before its ramp could cross")
            crossed.append((trial_code, release, rise, sample))
    if not crossed:
        raise MeasureError("no trial ramp crossed")
    trial_code, release, rise, sample = min(crossed, key=lambda trial: (abs(trial[2] - trial[3]), trial[0]))
    units = (63 + trial_code) * (rise - delay - release) / (sample - delay - release)
    target = cutoff * units / (63 + code)
    below = math.floor(units) - 63
    return units - 63, target, target * (63 + below) / (64 + below)


# ---------------------------------------------------------------------------
# Commands
# ---------------------------------------------------------------------------
def run_distortion(arguments):
    time, (value,) = read_table(arguments.table, 1)
    time, (value,) = window(time, [value], arguments.start, time[-1])
    print(f"thd_dbc = {thd_dbc(time, value, arguments.frequency):.4f}")


def run_system(arguments):
    time, (source, response) = read_table(arguments.table, 2)
    time, (source, response) = window(time, [source, response], arguments.start, time[-1])
    passband = gain_db(time, source, response, arguments.passband)
    corner = gain_db(time, source, response, arguments.corner)
    print(f"gain_pass_db = {passband:.4f}")
    print(f"gain_fc_db = {corner - passband:.4f}")


def run_settle(arguments):
    time, (value,) = read_table(arguments.table, 1)
    if arguments.end is not None:
        if arguments.end > time[-1]:
            raise MeasureError("the record ends before the end of the settling window")
        kept = time <= arguments.end
        time, value = time[kept], value[kept]
    final = float(np.mean(value[time >= time[-1] - arguments.average]))
    if final == 0:
        raise MeasureError("final value is zero, so a relative band has no width")
    tolerance = arguments.relative * abs(final)
    settled = settle_time(time, value, final, tolerance, arguments.start)
    if arguments.done:
        settled = max(settled, read_time(arguments.done) - arguments.start)
    print(f"final_na = {final * 1e9:.4f}")
    print(f"settle_us = {settled * 1e6:.4f}")


def run_target(arguments):
    trials = read_numbers(arguments.table, 4)
    ((code, cutoff),) = read_numbers(arguments.final, 2)
    target_code, target, lowest = search_target(trials, code, cutoff, arguments.delay)
    print(f"target_code = {target_code:.3f}")
    print(f"target_khz = {target * 1e-3:.4f}")
    print(f"lowest_khz = {lowest * 1e-3:.4f}")


def run_noise_top(arguments):
    for rank, (device, value) in enumerate(largest(noise_totals(arguments.table), 3), 1):
        print(f"noise_top{rank}_pa = {value * 1e12:.3f}")
        print(f"noise top {rank} device: {device}")


def run_pb_loop(arguments):
    paths = {name: os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}
    if not all(paths.values()):
        raise MeasureError("needs SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR from signoff")
    folder = paths["SIGNOFF_DIR"]
    with open(paths["SIGNOFF_NETLIST"]) as handle:
        cut = cut_pb_loop(handle.read())
    with open(os.path.join(folder, "kf_dac_loop.spice"), "w") as handle:
        handle.write(cut)
    with open(os.path.join(folder, "corner.spice"), "w") as handle:
        handle.write(f".include {paths['SIGNOFF_HEADER']}\n")
    shutil.copy(arguments.deck, os.path.join(folder, "pb_loop.sp"))
    try:
        done = subprocess.run(["ngspice", "-b", "pb_loop.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=arguments.timeout)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice ran past {arguments.timeout:g} s")
    log = done.stdout + done.stderr
    with open(os.path.join(folder, "pb_loop.log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.I)]
    if done.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed (exit {done.returncode}): {errors[:1]}")
    shift = echoed(log, ("pb_shift_uv", "unit_shift_pct"))
    print(f"pb_shift_uv = {shift['pb_shift_uv']:.3f}")
    print(f"unit_shift_pct = {shift['unit_shift_pct']:.5f}")

    results = []
    for code in arguments.codes:
        frequency, voltage_ratio = read_complex(os.path.join(folder, f"loop_voltage_{code}"))
        again, current_ratio = read_complex(os.path.join(folder, f"loop_current_{code}"))
        if len(again) != len(frequency) or np.any(again != frequency):
            raise MeasureError(f"code {code}: the two injection runs have different frequencies")
        unity, margin, gain_margin = loop_margins(frequency, loop_gain(voltage_ratio, current_ratio))
        results.append((code, unity, margin, gain_margin))
        print(f"unity_gain_khz_code{code} = {unity * 1e-3:.2f}")
        print(f"phase_margin_deg_code{code} = {margin:.2f}")
        if gain_margin is None:
            print(f"gain margin at code {code}: phase stays above -180 degrees up to {frequency[-1]:g} Hz")
        else:
            print(f"gain_margin_db_code{code} = {gain_margin:.2f}")
    code, unity, margin, _ = worst_margin(results)
    print(f"unity_gain_khz = {unity * 1e-3:.2f}")
    print(f"phase_margin_deg = {margin:.2f}")

    time, (unit,) = read_table(os.path.join(folder, "unit.txt"), 1)
    handover = arguments.handover
    before = window(time, [unit], handover - 5e-6, handover - 0.1e-6)[1][0].mean()
    after = window(time, [unit], time[-1] - 5e-6, time[-1])[1][0].mean()
    if before == 0 or after == 0:
        raise MeasureError("the metered unit current is zero")
    early, (rising,) = window(time, [unit], 0.0, handover - 0.1e-6)
    start = settle_time(early, rising, before, arguments.relative * abs(before), arguments.enable)
    late, (falling,) = window(time, [unit], handover, time[-1])
    settled = settle_time(late, falling, after, arguments.relative * abs(after), handover)
    print(f"start_us = {start * 1e6:.3f}")
    print(f"handover_us = {settled * 1e6:.3f}")
    print(f"handover_pct = {(after / before - 1) * 100:.4f}")
    print(f"handover_peak_pct = {np.max(np.abs(falling / before - 1)) * 100:.3f}")


def run_ngspice(folder, deck, timeout):
    """Runs a deck in folder and returns its log; any error fails."""
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice ran past {timeout:g} s")
    log = done.stdout + done.stderr
    with open(os.path.join(folder, os.path.splitext(deck)[0] + ".log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.I)]
    if done.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed (exit {done.returncode}): {errors[:1]}")
    return log


def run_split_loop(arguments):
    paths = {name: os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}
    if not all(paths.values()):
        raise MeasureError("needs SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR from signoff")
    folder = paths["SIGNOFF_DIR"]
    with open(paths["SIGNOFF_NETLIST"]) as handle:
        cut = cut_split_loop(handle.read())
    with open(os.path.join(folder, "kf_split_loop.spice"), "w") as handle:
        handle.write(cut)
    with open(os.path.join(folder, "corner.spice"), "w") as handle:
        handle.write(f".include {paths['SIGNOFF_HEADER']}\n")
    shutil.copy(arguments.deck, os.path.join(folder, "split_loop.sp"))
    run_ngspice(folder, "split_loop.sp", arguments.timeout)

    results = []
    for level in arguments.levels:
        frequency, voltage_ratio = read_complex(os.path.join(folder, f"loop_voltage_{level}"))
        again, current_ratio = read_complex(os.path.join(folder, f"loop_current_{level}"))
        if len(again) != len(frequency) or np.any(again != frequency):
            raise MeasureError(f"input {level}: the two injection runs have different frequencies")
        gain = loop_gain(voltage_ratio, current_ratio)
        peak = float(np.max(np.abs(gain)))
        if np.all(np.isfinite(gain)) and peak < 1:
            # The feed pfet is off at this level and the follower alone holds s.
            print(f"loop_gain_peak_{level} = {peak:.4f}")
            print(f"input {level}: loop gain below one over the record, no crossover")
            continue
        unity, margin, gain_margin = loop_margins(frequency, gain)
        results.append((level, unity, margin, gain_margin))
        print(f"unity_gain_khz_{level} = {unity * 1e-3:.2f}")
        print(f"phase_margin_deg_{level} = {margin:.2f}")
        if gain_margin is not None:
            print(f"gain_margin_db_{level} = {gain_margin:.2f}")
    level, unity, margin, _ = worst_margin(results)
    print(f"unity_gain_khz = {unity * 1e-3:.2f}")
    print(f"phase_margin_deg = {margin:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    distortion = commands.add_parser("distortion")
    distortion.add_argument("table")
    distortion.add_argument("--frequency", type=float, default=1e3)
    distortion.add_argument("--start", type=float, default=0.0)
    distortion.set_defaults(run=run_distortion)

    system = commands.add_parser("system")
    system.add_argument("table")
    system.add_argument("--passband", type=float, default=5e3)
    system.add_argument("--corner", type=float, default=25e3)
    system.add_argument("--start", type=float, default=0.0)
    system.set_defaults(run=run_system)

    settle = commands.add_parser("settle")
    settle.add_argument("table")
    settle.add_argument("--relative", type=float, default=0.01)
    settle.add_argument("--start", type=float, default=0.0)
    settle.add_argument("--average", type=float, default=5e-6)
    settle.add_argument("--end", type=float, help="end of the settling window, in seconds")
    settle.add_argument("--done", help="file holding the time at which calibration was done")
    settle.set_defaults(run=run_settle)

    target = commands.add_parser("target")
    target.add_argument("table", help="trials.txt: code, release, rise and sample of each trial")
    target.add_argument("--final", default="final.txt", help="code found and its cutoff in Hz")
    target.add_argument("--delay", type=float, default=0.27e-6, help="comparator delay, in seconds")
    target.set_defaults(run=run_target)

    noise = commands.add_parser("noise-top")
    noise.add_argument("table")
    noise.set_defaults(run=run_noise_top)

    loop = commands.add_parser("pb-loop")
    loop.add_argument("deck")
    loop.add_argument("--codes", type=int, nargs="+", default=[0, 63])
    loop.add_argument("--enable", type=float, default=1e-6, help="time at which en rises, in seconds")
    loop.add_argument("--handover", type=float, default=57e-6,
                      help="time at which cal_en falls, three cycles before reg_en, in seconds")
    loop.add_argument("--relative", type=float, default=1e-3)
    loop.add_argument("--timeout", type=float, default=120)
    loop.set_defaults(run=run_pb_loop)

    split = commands.add_parser("split-loop")
    split.add_argument("deck")
    split.add_argument("--levels", nargs="+", default=["minus", "zero", "plus"],
                       help="input levels the deck writes loop records for")
    split.add_argument("--timeout", type=float, default=120)
    split.set_defaults(run=run_split_loop)

    arguments = parser.parse_args(argv)
    if os.environ.get("SIGNOFF_DIR"):
        for name in ("table", "done", "final"):
            path = getattr(arguments, name, None)
            if path and not os.path.isabs(path):
                setattr(arguments, name, os.path.join(os.environ["SIGNOFF_DIR"], path))
    try:
        arguments.run(arguments)
    except MeasureError as error:
        print(f"kfmeasure: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
