#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# characterise.py  one-device sweep of the exponential unit
# ---------------------------------------------------------------------------
"""Sweeps pfet_01v8 W=24 L=4 (source and well tied) at the three corners
and prints VSG, the log slope n = I/(gm UT) and the density in nA per square
at the currents the core uses."""

import math
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = (("tt", 1.8, 27), ("ss", 1.62, 0), ("ff", 1.98, 70))
CURRENTS = (10e-9, 30e-9, 90e-9, 270e-9, 800e-9)
SQUARES = 24 / 4
BOLTZMANN_OVER_Q = 8.617333e-5


def sweep(corner, vdd, temperature, folder):
    library = pathlib.Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "sweep.sp"
    body = (ROOT / "benches/pfet_sweep.sp").read_text().split("\n", 1)[1]
    deck.write_text(f"* pfet sweep at {corner}\n.lib {library} {corner}\n.temp {temperature}\n.param vdd={vdd}\n{body}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    if done.returncode != 0 or not (folder / "sweep.txt").exists():
        raise SystemExit(f"ngspice failed at {corner}: {done.stdout[-400:]}{done.stderr[-400:]}")
    table = np.loadtxt(folder / "sweep.txt")
    return vdd - table[:, 0], -table[:, 1]


def main():
    print("corner  I_nA    VSG_V   n      nA_per_sq")
    for corner, vdd, temperature in CORNERS:
        vsg, current = sweep(corner, vdd, temperature, ROOT / "build/characterise" / corner)
        order = np.argsort(vsg)
        vsg, current = vsg[order], current[order]
        thermal = BOLTZMANN_OVER_Q * (temperature + 273.15)
        slope = np.gradient(np.log(np.abs(current)), vsg)
        for target in CURRENTS:
            index = int(np.argmin(np.abs(np.log(np.abs(current)) - math.log(target))))
            n = 1 / (slope[index] * thermal)
            print(f"{corner:6s}  {target * 1e9:6.0f}  {vsg[index]:.3f}   {n:.3f}  {target * 1e9 / SQUARES:7.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
