#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# kfmodel.py  block parameters and figures of the model
# ---------------------------------------------------------------------------
"""Turns the block simulations of the model bench into kf_model parameters.

Every reader raises ModelError on a missing, repeated, garbled or
non-finite figure, so that no parameter or figure is ever guessed.
"""

import argparse
import math
import os
import re
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
DAC_DIVIDER = 96.0
K_RAMP = 34.0 / 21.0
THRESHOLD_RATIO = 64.0
C_STATE = 10.22e-12
UNIT_REFERENCE = 100e-9


class ModelError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading figures
# ---------------------------------------------------------------------------
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """Values of the named 'name = number' lines of a log, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise ModelError(f"{name}: not a number: {word}")
        if not math.isfinite(value):
            raise ModelError(f"{name}: {word} is not finite")
        if name in found and found[name] != value:
            raise ModelError(f"{name}: printed twice with different values")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"not printed: {', '.join(missing)}")
    return found


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


# ---------------------------------------------------------------------------
# Fits
# ---------------------------------------------------------------------------
def fit_dac(codes, units, iptat):
    """Gain and fixed part of I_f = gain (fixed + code) iptat / 96."""
    if len(codes) != len(units) or len(codes) < 2 or iptat <= 0:
        raise ModelError("the DAC fit needs two or more codes and a positive iptat")
    scaled = np.asarray(units, dtype=float) * DAC_DIVIDER / iptat
    if np.any(scaled <= 0):
        raise ModelError("a DAC unit current is not positive")
    slope, intercept = np.polyfit(np.asarray(codes, dtype=float), scaled, 1)
    if slope <= 0:
        raise ModelError("the DAC's current does not rise with the code")
    return float(slope), float(intercept / slope)


def fit_log(units, values):
    """value = base + slope ln(I / UNIT_REFERENCE), by least squares."""
    if len(units) != len(values) or len(units) < 2:
        raise ModelError("the fit needs two or more points")
    if min(units) <= 0:
        raise ModelError("a unit current is not positive")
    logs = np.log(np.asarray(units, dtype=float) / UNIT_REFERENCE)
    if np.ptp(logs) == 0:
        raise ModelError("the fit needs two different currents")
    slope, base = np.polyfit(logs, np.asarray(values, dtype=float), 1)
    return float(base), float(slope)


def log_slope(base, slope, unit):
    """n = base + slope ln(I / UNIT_REFERENCE), as kf_model evaluates it."""
    if unit <= 0:
        raise ModelError("a unit current is not positive")
    return base + slope * math.log(unit / UNIT_REFERENCE)


def unit_current(gain, fixed, code, iptat):
    return gain * (fixed + code) * iptat / DAC_DIVIDER


# ---------------------------------------------------------------------------
# Parameters from the block figures
# ---------------------------------------------------------------------------
def threshold_slope(celsius):
    return thermal_voltage(celsius) * math.log(THRESHOLD_RATIO)


def core_n(unit, f3db, celsius):
    """Effective n of the core from its -3 dB frequency at unit current I_f."""
    if f3db <= 0 or unit <= 0:
        raise ModelError("the core's cutoff and unit current must be positive")
    return unit / (2 * math.pi * f3db * C_STATE * thermal_voltage(celsius))


def ramp_capacitance(unit, crossing, delay, pair, residue):
    """Ramp capacitance that gives the measured crossing at K_RAMP I_f."""
    travel = pair - residue
    ramp_time = crossing - delay
    if travel <= 0 or ramp_time <= 0 or unit <= 0:
        raise ModelError("the ramp's travel, time and current must be positive")
    return K_RAMP * unit * ramp_time / travel


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def worst_signed(values):
    """The value farthest from zero, with its sign; the first of equals."""
    if not values:
        raise ModelError("no values to pick the worst from")
    worst = values[0]
    for value in values[1:]:
        if abs(value) > abs(worst):
            worst = value
    return worst


def error_pct(model, reference):
    if reference <= 0 or model <= 0:
        raise ModelError("cutoffs must be positive")
    return (model / reference - 1) * 100


def overrides(parameters):
    """The KF_MODEL_OVERRIDES macro of kf_model_params.svh."""
    if not parameters:
        raise ModelError("no parameters")
    lines = []
    for name, value in parameters.items():
        if not re.fullmatch(r"[A-Z][A-Z0-9_]*", name):
            raise ModelError(f"not a parameter name: {name}")
        if not math.isfinite(value):
            raise ModelError(f"{name}: {value} is not finite")
        lines.append(f"  .{name:<18} ({value:.9g})")
    body = ", \\\n".join(lines)
    return ("// kf_model_params.svh  written by benches/model_bench.py\n"
            f"`define KF_MODEL_OVERRIDES \\\n{body}\n")


def parse_overrides(text):
    """The parameters of a kf_model_params.svh, as overrides() wrote them."""
    if "`define KF_MODEL_OVERRIDES" not in text:
        raise ModelError("no KF_MODEL_OVERRIDES macro")
    parameters = {}
    for name, word in re.findall(r"\.([A-Z][A-Z0-9_]*)\s*\(([^)]*)\)", text):
        try:
            value = float(word)
        except ValueError:
            raise ModelError(f"{name}: not a number: {word}")
        if not math.isfinite(value) or name in parameters:
            raise ModelError(f"{name}: not finite, or given twice")
        parameters[name] = value
    if not parameters:
        raise ModelError("the macro holds no parameters")
    return parameters


# ---------------------------------------------------------------------------
# Long record
# ---------------------------------------------------------------------------
def read_record(path):
    """Time and value columns of the model's long record, uniformly sampled."""
    if not os.path.isfile(path):
        raise ModelError(f"no record at {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: {error}")
    if table.shape[1] != 2 or table.shape[0] < 64:
        raise ModelError(f"{path}: needs two columns and 64 rows or more")
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: holds nan or inf")
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise ModelError(f"{path}: not uniformly sampled")
    return table[:, 0], table[:, 1]


def spectrum(time, value, tone, band, harmonics=5):
    """THD and signal over noise in the band, from a coherent record.

    The tone must fall on a bin, so no window is needed. Bins of the tone's
    harmonics are left out of the noise.
    """
    count = len(value)
    step = time[1] - time[0]
    resolution = 1.0 / (count * step)
    tone_bin = tone / resolution
    if abs(tone_bin - round(tone_bin)) > 1e-3 or round(tone_bin) < 1:
        raise ModelError(f"the tone at {tone:g} Hz is not on a bin of {resolution:g} Hz")
    tone_bin = int(round(tone_bin))
    power = np.abs(np.fft.rfft(value - value.mean())) ** 2
    harmonic_bins = [tone_bin * order for order in range(2, harmonics + 1) if tone_bin * order < len(power)]
    distortion = sum(power[index] for index in harmonic_bins)
    last = min(int(band / resolution), len(power) - 1)
    noise_bins = [index for index in range(1, last + 1) if index != tone_bin and index not in harmonic_bins]
    noise = sum(power[index] for index in noise_bins)
    signal = power[tone_bin]
    if signal <= 0:
        raise ModelError("no tone in the record")
    return 10 * math.log10(max(distortion, 1e-300) / signal), 10 * math.log10(signal / max(noise, 1e-300))


def run_spectrum(arguments):
    time, value = read_record(arguments.record)
    thd, snr = spectrum(time, value, arguments.tone, arguments.band)
    print(f"model_record_thd_dbc = {thd:.2f}")
    print(f"model_record_snr_db = {snr:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    record = commands.add_parser("spectrum")
    record.add_argument("record")
    record.add_argument("--tone", type=float, default=1007.080078125)
    record.add_argument("--band", type=float, default=25e3)
    record.set_defaults(run=run_spectrum)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except ModelError as error:
        print(f"kfmodel: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
