# ------------------------------------------------------------------------------
# plot_eye.py   far-end eye plot from a lane run
# ------------------------------------------------------------------------------
"""Fold the far-end data of a lane run on its forwarded clock and plot it.

    python3 benches/plot_eye.py RUNDIR VDRV OUT.png "caption"

RUNDIR is the lane bench's run folder (it holds lane.wave) and VDRV the
driver rail of its corner in volts.  The plot is
generated; the caption names the run that made the waveform.
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import lane
import measure


def main(rundir, vdrv, out, caption):
    wave = measure.read_wrdata(Path(rundir) / "lane.wave", ["v(dfar)", "v(cfar)"])
    t = wave["time"]
    clock_edges = measure.crossings(t, wave["v(cfar)"], vdrv / 2, "rise")
    settled = clock_edges[clock_edges >= (lane.ARRIVAL_NS - 2 * lane.PERIOD_NS) * 1e-9]
    begin = measure.prbs_start(t, wave["v(dfar)"], vdrv, measure.clock_period(settled),
                               after=lane.QUIET_NS * 1e-9)
    late = t >= begin
    t, data, clock = t[late], wave["v(dfar)"][late], wave["v(cfar)"][late]
    edges = measure.crossings(t, clock, vdrv / 2, "rise")
    period = measure.clock_period(edges)
    ui = period / 8

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=110)
    for start in edges[:-1]:
        for k in range(8):
            left = start + k * ui - ui / 2
            keep = (t >= left) & (t <= left + 2 * ui)
            axis.plot((t[keep] - left) * 1e12 - ui * 1e12 / 2, data[keep] * 1e3,
                      color="tab:blue", alpha=0.15, linewidth=0.6)
    axis.axhline(vdrv / 2 * 1e3, color="grey", linewidth=0.6)
    axis.set_xlabel("time from the bit's nominal start, ps")
    axis.set_ylabel("far-end data, mV")
    axis.set_title(caption, fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main(sys.argv[1], float(sys.argv[2]), sys.argv[3], sys.argv[4])
