# ------------------------------------------------------------------------------
# plot_trace.py   training trace of one calibration on the model
# ------------------------------------------------------------------------------
"""Plot a calibration trace written by model/calibrate.py (trace=True).

Usage: python3 model/plot_trace.py TRACE.csv OUT.png "caption"
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

PHASES = 8


def read(path):
    """Columns of the trace as lists of floats, by header name."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path}: no rows")
    needed = (["time_us", "step", "code", "dcdl_code"]
              + [f"trim{k}" for k in range(PHASES)]
              + [f"spacing{k}" for k in range(PHASES)])
    missing = [name for name in needed if name not in rows[0]]
    if missing:
        raise SystemExit(f"{path}: no column {', '.join(missing)}")
    try:
        return {name: [float(row[name]) for row in rows] for name in needed}
    except ValueError as error:
        raise SystemExit(f"{path}: {error}")


def plot(trace, out, caption):
    time = trace["time_us"]
    figure, axes = plt.subplots(3, 1, figsize=(7.0, 6.4), sharex=True)

    # integral code and delay line
    axes[0].plot(time, trace["code"], color="black", lw=1.0, label="DAC code")
    axes[0].set_ylabel("DAC code")
    twin = axes[0].twinx()
    twin.plot(time, trace["dcdl_code"], color="tab:orange", lw=0.8)
    twin.set_ylabel("delay-line code", color="tab:orange")

    # trims
    for k in range(PHASES):
        axes[1].step(time, trace[f"trim{k}"], where="post", lw=0.8, label=f"t{k}")
    axes[1].set_ylabel("trim code")
    axes[1].legend(ncol=8, fontsize=6, loc="upper right")

    # spacings
    for k in range(PHASES):
        axes[2].plot(time, trace[f"spacing{k}"], lw=0.8)
    axes[2].set_ylabel("spacing, ps")
    axes[2].set_xlabel("time, us")

    # step boundaries
    steps = trace["step"]
    for i in range(1, len(steps)):
        if steps[i] != steps[i - 1]:
            for axis in axes:
                axis.axvline(time[i], color="grey", lw=0.5, ls=":")

    figure.suptitle(caption, fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    plot(read(Path(sys.argv[1])), Path(sys.argv[2]), sys.argv[3])
