#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# kfmodel.py  block parameters and figures of the model
# ---------------------------------------------------------------------------
"""Turns the block simulations of the model bench into kf_model parameters.

Every reader raises ModelError on a missing, repeated, garbled or
non-finite figure, so that no parameter or figure is ever guessed.
"""

import math
import re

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
