#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# kfmeasure.py  tone, distortion and settling measurements
# ---------------------------------------------------------------------------
"""Measurements that ngspice's own meas cannot make.

Each command reads a table written by ngspice's wrdata (time and value
columns in pairs) and prints figures as "name = number". A missing, empty or
garbled table raises an error and exits non-zero.
"""

import argparse
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# Input
# ---------------------------------------------------------------------------
def read_table(path, columns):
    """Time and the given value columns of a wrdata file (x y x y ...)."""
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
            if len(values) != 2 * columns:
                raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {2 * columns}")
            rows.append(values)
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


def run_noise_top(arguments):
    for rank, (device, value) in enumerate(largest(noise_totals(arguments.table), 3), 1):
        print(f"noise_top{rank}_pa = {value * 1e12:.3f}")
        print(f"noise top {rank} device: {device}")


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

    noise = commands.add_parser("noise-top")
    noise.add_argument("table")
    noise.set_defaults(run=run_noise_top)

    arguments = parser.parse_args(argv)
    if os.environ.get("SIGNOFF_DIR"):
        for name in ("table", "done"):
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
