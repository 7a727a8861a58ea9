# ---------------------------------------------------------------------------
# datasheet_plots.py  response and calibration plots from a sign-off run
# ---------------------------------------------------------------------------

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt", "ss_cold", "ff_hot")


def read_columns(path, columns):
    """Rows of a wrdata file, every line exactly `columns` numbers wide."""
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        rows.append([float(field) for field in fields])
    if not rows:
        raise ValueError(f"{path}: no data")
    return list(zip(*rows))


def response_plot(spec, out):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in CORNERS:
        frequency, gain = read_columns(spec / "response" / corner / "response_ac.txt", 2)
        axes.semilogx([f / 1e3 for f in frequency], gain, label=corner)
    axes.axhline(-3.0103, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlim(0.1, 1000)
    axes.set_ylim(-60, 5)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Gain (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(title="after calibration")
    figure.tight_layout()
    figure.savefig(out / "response_corners.png")
    plt.close(figure)


def calibration_plot(spec, out):
    run = spec / "powerup" / "tt"
    time, ramp, _, floor, _, cmp, _, done = read_columns(run / "calibration.txt", 8)
    settle_time, output = read_columns(run / "settle.txt", 2)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4), dpi=100)
    upper.plot([t * 1e6 for t in time], [(r - f) * 1e3 for r, f in zip(ramp, floor)],
               linewidth=0.7, label="ramp over floor")
    upper.plot([t * 1e6 for t in time], [c * 100 for c in cmp], linewidth=0.5, label="cmp (V x 100)")
    upper.plot([t * 1e6 for t in time], [d * 100 for d in done], linewidth=0.8, label="done (V x 100)")
    upper.set_ylabel("mV")
    upper.legend(loc="upper right", fontsize="small")
    upper.grid(True, linewidth=0.3)
    lower.plot([t * 1e6 for t in settle_time], [o * 1e9 for o in output], linewidth=0.7)
    lower.set_title("Output, DC input of 2 I_Q until 180 us", fontsize="small")
    lower.set_xlabel("Time from enable (us)")
    lower.set_ylabel("Output (nA)")
    lower.set_xlim(0, 250)
    lower.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "calibration_tt.png")
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", type=pathlib.Path, help="spec folder of a sign-off run")
    parser.add_argument("out", type=pathlib.Path)
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        response_plot(args.spec, args.out)
        calibration_plot(args.spec, args.out)
    except (OSError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
