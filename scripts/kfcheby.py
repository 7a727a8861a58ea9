#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# kfcheby.py  fourth-order Chebyshev synthesis and response measurement
# ---------------------------------------------------------------------------
"""State-space synthesis of the fourth-order 0.1 dB Chebyshev low-pass.

    python3 scripts/kfcheby.py widths     device table of kf_integ4
    python3 scripts/kfcheby.py response FILE
                                          ripple and band edge of a wrdata
                                          table of frequency and gain in dB,
                                          FILE relative to $SIGNOFF_DIR

The state equations are those of the Chebyshev paper's section on design,
x1' = w0 x2, x2' = w0 x3, x3' = w0 x4 and
x4' = -b0 w0 x1 - b1 w0 x2 - b2 w0 x3 - b3 w0 x4 + a0 w0 u, with y = x1.
"""

import argparse
import math
import os
import sys

import numpy as np

from kfmeasure import MeasureError, read_table


# ---------------------------------------------------------------------------
# Prototype
# ---------------------------------------------------------------------------
# Normalised 0.1 dB coefficients, fourth order (Chebyshev paper, Table 1).
# w0 is the edge of the ripple band, where the gain returns to its DC value.
B0, B1, B2, B3 = 0.82851, 2.02550, 2.62680, 1.80377
A0 = B0
RIPPLE_DB = 0.1
EDGE_HZ = 25e3


def state_space(w0=1.0):
    a = w0 * np.array([[0.0, 1.0, 0.0, 0.0],
                       [0.0, 0.0, 1.0, 0.0],
                       [0.0, 0.0, 0.0, 1.0],
                       [-B0, -B1, -B2, -B3]])
    b = w0 * np.array([0.0, 0.0, 0.0, A0])
    c = np.array([1.0, 0.0, 0.0, 0.0])
    return a, b, c


def response(freq_hz, edge_hz=EDGE_HZ):
    """Complex gain of the state-space prototype at each frequency."""
    a, b, c = state_space(2 * math.pi * edge_hz)
    gains = []
    for freq in np.atleast_1d(freq_hz):
        s = 2j * math.pi * freq
        gains.append(c @ np.linalg.solve(s * np.eye(4) - a, b))
    return np.array(gains)


def polynomial_response(freq_hz, edge_hz=EDGE_HZ):
    s = 2j * math.pi * np.atleast_1d(freq_hz) / (2 * math.pi * edge_hz)
    return A0 / (s**4 + B3 * s**3 + B2 * s**2 + B1 * s + B0)


# ---------------------------------------------------------------------------
# Bias currents and device widths
# ---------------------------------------------------------------------------
# Current per width of pfet_01v8, L = 4 um, at one VSG in weak inversion,
# against a pair of W = 12 um fingers (DC sweep of the kit's models at tt,
# 27 C, 15 nA per square). The kit's narrow-channel shift makes narrow
# fingers strong, so widths are solved against this table, not scaled.
WIDTH_TABLE_UM = [9.0, 9.94, 10.0, 11.0, 12.0, 12.15, 12.61, 13.0, 14.0, 16.0, 19.88, 20.0, 22.63, 24.0]
PER_WIDTH = [1.02777, 1.01746, 1.01688, 1.00805, 1.00076, 0.999773, 0.996901, 0.994631, 0.989408,
             0.980981, 0.969587, 0.969307, 0.963928, 0.961603]


def per_width(width_um):
    inverse = 1.0 / np.array(WIDTH_TABLE_UM)
    order = np.argsort(inverse)
    if not WIDTH_TABLE_UM[0] <= width_um <= WIDTH_TABLE_UM[-1]:
        raise ValueError(f"width {width_um} um outside the fitted table")
    return float(np.interp(1.0 / width_um, inverse[order], np.array(PER_WIDTH)[order]))


def solve_width(ratio, fingers, unit_um, unit_fingers):
    """Finger width for `fingers` fingers that carry `ratio` times a unit
    of `unit_fingers` fingers of `unit_um`."""
    target = ratio * unit_fingers * unit_um * per_width(unit_um) / fingers
    width = target
    for _ in range(40):
        width = target / per_width(width)
    return round(width, 2)


# Lag factors on the drawn ratios. The level copies' lag adds phase to
# every integrator and raised the high-Q pair's peak to 6 dB on the core
# bench (schematic, I_f = 89/96 iptat, top-level wire loads). The factors
# were searched on that bench for the least worst ripple over tt, ss_cold
# and ff_hot.
LAG_FACTOR = {"b0": 1.2597, "b1": 1.2822, "b2": 1.3163, "b3": 1.3082}

# name, coefficient, fingers, kind; "reader" devices are gated by a level
# copy against a unit of two 12 um fingers, "source" devices sit on pb
# against the W = 16 um unit
DEVICES = [
    ("b0 term, node 4 from x1", B0 * LAG_FACTOR["b0"], 2, "reader"),
    ("b1 term, node 4 from x2", B1 * LAG_FACTOR["b1"], 4, "reader"),
    ("b2 term, node 4 from x3", B2 * LAG_FACTOR["b2"], 5, "reader"),
    ("a0 term, node 4 from u", A0 * LAG_FACTOR["b0"], 2, "reader"),
    ("b3 damping on node 4", B3 * LAG_FACTOR["b3"], 2, "source"),
]


def device_table():
    rows = []
    for name, ratio, fingers, kind in DEVICES:
        if kind == "reader":
            width = solve_width(ratio, fingers, 12.0, 2)
        else:
            width = solve_width(ratio, fingers, 16.0, 1)
        rows.append((name, ratio, fingers, width))
    return rows


def quiescent_states(u0=2.0):
    """Half-state currents in units of I_f with no input, uL = uR = u0.

    At rest x2 = x1^2, x3 = x2^2 and x4 = x3^2, and node 4 balances
    b0 x1 + b1 x2 + b2 x3 + a0 u0 = b3 x4 + x4^2.
    """
    def excess(x1):
        x2, x3 = x1**2, x1**4
        x4 = x3**2
        return B0 * x1 + B1 * x2 + B2 * x3 + A0 * u0 - B3 * x4 - x4**2

    low, high = 0.1, 3.0
    for _ in range(100):
        middle = 0.5 * (low + high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    x1 = 0.5 * (low + high)
    return [x1, x1**2, x1**4, x1**8]


def widths_text():
    lines = ["# Generated by python3 scripts/kfcheby.py widths; do not edit.",
             "# device                      ratio    fingers  width_um"]
    for name, ratio, fingers, width in device_table():
        lines.append(f"{name:<28}  {ratio:<7.5f}  {fingers:<7d}  {width:.2f}")
    states = quiescent_states()
    lines.append("# prototype quiescent half-states in I_f, uL = uR = 2 I_f: "
                 + ", ".join(f"x{index + 1} {value:.3f}" for index, value in enumerate(states)))
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Response measurement
# ---------------------------------------------------------------------------
def read_gain(path):
    """Frequency and gain in dB from a wrdata table of two columns."""
    frequency, (gain,) = read_table(path, 1)
    if len(frequency) < 16:
        raise MeasureError(f"{path}: {len(frequency)} rows, too few to measure")
    return frequency, gain


def falls_through(relative, level, start, stop):
    """Indices i in (start, stop] where relative falls through level."""
    return [index for index in range(max(start, 1), stop + 1)
            if relative[index - 1] >= level > relative[index]]


def crossing(log_freq, relative, index, level):
    share = (relative[index - 1] - level) / (relative[index - 1] - relative[index])
    return 10 ** (log_freq[index - 1] + share * (log_freq[index] - log_freq[index - 1]))


def passband(freq_hz, gain_db, reference_hz=1e3):
    """Gain at the reference, band edge and ripple of a low-pass response.

    The ripple band runs from the highest gain down to the lowest valley
    between the reference and the -3 dB frequency, or to the reference gain
    where that is lower. The band edge is the highest frequency below the
    -3 dB frequency at which the gain falls out of that band, which for the
    prototype is w0 of Table 1. The ripple is the band's span.
    """
    freq_hz = np.asarray(freq_hz, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if freq_hz.ndim != 1 or freq_hz.shape != gain_db.shape or freq_hz.size < 16:
        raise MeasureError("frequency and gain differ in length or hold too few points")
    if not (np.all(np.isfinite(freq_hz)) and np.all(np.isfinite(gain_db))):
        raise MeasureError("response holds nan or inf")
    if np.any(np.diff(freq_hz) <= 0):
        raise MeasureError("frequency does not increase")
    if not freq_hz[0] <= reference_hz < freq_hz[-1]:
        raise MeasureError(f"reference {reference_hz:g} Hz outside the sweep")

    log_freq = np.log10(freq_hz)
    reference_db = float(np.interp(math.log10(reference_hz), log_freq, gain_db))
    relative = gain_db - reference_db
    if relative[-1] > -20:
        raise MeasureError("the sweep ends before the stop band")
    start = int(np.searchsorted(freq_hz, reference_hz, side="right"))
    cutoff = falls_through(relative, -3.0103, start, freq_hz.size - 1)
    if not cutoff:
        raise MeasureError("the gain never falls 3 dB below its reference value")
    stop = cutoff[-1] - 1

    valleys = [relative[point] for point in range(start + 1, stop)
               if relative[point] <= relative[point - 1] and relative[point] <= relative[point + 1]]
    floor = min([0.0] + valleys)
    falls = falls_through(relative, floor, start, stop)
    if not falls:
        raise MeasureError("the gain never falls out of its ripple band")
    edge_hz = crossing(log_freq, relative, falls[-1], floor)

    inside = (freq_hz > reference_hz) & (freq_hz < edge_hz)
    peak = max([0.0] + list(relative[inside]))
    return {"gain_ref_db": reference_db, "edge_hz": edge_hz,
            "ripple_db": peak - floor, "peak_db": peak}


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("widths")
    measure = commands.add_parser("response")
    measure.add_argument("table")
    arguments = parser.parse_args(argv)

    if arguments.command == "widths":
        sys.stdout.write(widths_text())
        return 0

    table = arguments.table
    if os.environ.get("SIGNOFF_DIR") and not os.path.isabs(table):
        table = os.path.join(os.environ["SIGNOFF_DIR"], table)
    try:
        freq, gain = read_gain(table)
        result = passband(freq, gain)
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"band_edge_khz = {result['edge_hz'] / 1e3:.4f}")
    print(f"ripple_db = {result['ripple_db']:.4f}")
    print(f"peak_db = {result['peak_db']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
