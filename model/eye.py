# ------------------------------------------------------------------------------
# eye.py   statistical and PRBS7 eyes from the far-end pulse
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

PHASES   = 8
GRID     = 1e-12          # time grid of every waveform here
WINDOW   = 500e-12        # slice window of the simulated pulse
BER      = 1e-12
RJ_RMS   = 4e-12
PRE_UI   = 3              # later bits that reach back into a bit
PRBS_BITS = 3 * 127 + 24  # bits of the PRBS7 record


class EyeError(RuntimeError):
    pass


class StatEye(NamedTuple):
    width_ui:    float
    widths_ui:   np.ndarray      # each UI position of the frame
    worst:       int
    q:           float
    rj_rms:      float
    spread:      float           # largest |spacing - T/8|, s
    assumptions: list


class PrbsEye(NamedTuple):
    width_ui:  float
    height_mv: float
    errors:    int
    bits:      int
    offset:    float


# ------------------------------------------------------------------------------
# Pulse and step
# ------------------------------------------------------------------------------

def check_pulse(pulse, vdrv):
    """The far-end pulse as an array: finite, long enough, and a pulse."""
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or pulse.size < 2 * PHASES:
        raise EyeError("the pulse has fewer than 16 samples")
    if not np.all(np.isfinite(pulse)):
        raise EyeError("the pulse holds NaN or infinite samples")
    if not vdrv > 0:
        raise EyeError(f"vdrv {vdrv} is not positive")
    if not pulse.max() > vdrv / 2:
        raise EyeError(f"the pulse peaks at {pulse.max():.3g} V, under vdrv/2")
    return pulse


def step_from_pulse(pulse, window, grid=GRID):
    """Step response s(t) = sum over n >= 0 of p(t - n W), on the pulse's grid.

    The pulse is the far-end response to one slice window of width W, so for
    a linear path the sum is the response to a step at t = 0.
    """
    shift = int(round(window / grid))
    if shift < 1 or abs(shift * grid - window) > 1e-3 * grid:
        raise EyeError(f"window {window} s is not a whole number of {grid} s samples")
    step = np.zeros_like(pulse)
    for n in range(0, pulse.size, shift):
        step[n:] += pulse[:pulse.size - n]
    return step


def edge_times(spacings):
    """Edge k of the frame: e(k) = sum of spacings before it, e(0) = 0."""
    spacings = np.asarray(spacings, dtype=float)
    if spacings.shape != (PHASES,) or not np.all(spacings > 0):
        raise EyeError(f"need eight positive spacings, got {spacings}")
    return np.concatenate(([0.0], np.cumsum(spacings)[:-1])), float(spacings.sum())


def shifted(step, start, times, grid=GRID):
    """s(t - start) at TIMES, zero before the step and its last value after."""
    index = (times - start) / grid
    return np.interp(index, np.arange(step.size), step, left=0.0, right=step[-1])


# ------------------------------------------------------------------------------
# Statistical eye
# ------------------------------------------------------------------------------

def q_of(ber):
    """Q with 0.5 erfc(Q / sqrt 2) = BER, by bisection."""
    if not 0 < ber < 0.5:
        raise EyeError(f"BER {ber} is outside (0, 0.5)")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if 0.5 * math.erfc(middle / math.sqrt(2)) > ber:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def position_span(step, edges, period, k, vdrv, grid=GRID):
    """Open span (s) of frame position k under the worst pattern of the others.

    Every bit j is p_j(t) = s(t - E_j) - s(t - E_j+1) with its own edges, so a
    one at k meets min(0, p_j) of every other bit and a zero meets max(0, p_j).
    The margin min(ones - vdrv/2, vdrv/2 - zeros) is scanned over the bit's
    window and one UI to each side.
    """
    ui = period / PHASES
    reach = int(math.ceil(step.size * grid / ui)) + 1

    def edge(n):
        return (n // PHASES) * period + edges[n % PHASES]

    times = np.arange(edge(k) - ui, edge(k + 1) + step.size * grid, grid)
    own = shifted(step, edge(k), times, grid) - shifted(step, edge(k + 1), times, grid)
    low = np.zeros_like(times)
    high = np.zeros_like(times)
    for n in range(k - reach, k + PRE_UI + 1):
        if n == k:
            continue
        other = (shifted(step, edge(n), times, grid)
                 - shifted(step, edge(n + 1), times, grid))
        low += np.minimum(other, 0.0)
        high += np.maximum(other, 0.0)
    threshold = vdrv / 2
    margin = np.minimum(own + low - threshold, threshold - high)
    return measure.open_span(times, margin)


def statistical_eye(pulse, vdrv, spacings, rj_rms=RJ_RMS, ber=BER, window=WINDOW,
                    grid=GRID):
    """Eye width at BER: min over k of span(k) - 2 Q(BER) rj_rms, in UI.

    span(k) is the peak-distortion opening of frame position k with the
    frame's own bit widths, so the spacing spread and every pattern of the
    other bits are taken at their worst, and random jitter adds Gaussian
    tails of Q standard deviations on each side.
    """
    pulse = check_pulse(pulse, vdrv)
    edges, period = edge_times(spacings)
    ui = period / PHASES
    if not rj_rms >= 0:
        raise EyeError(f"random jitter {rj_rms} is negative")
    step = step_from_pulse(pulse, window, grid)
    q = q_of(ber)
    spans = np.array([position_span(step, edges, period, k, vdrv, grid)
                      for k in range(PHASES)])
    widths = np.maximum(spans - 2 * q * rj_rms, 0.0) / ui
    worst = int(np.argmin(widths))
    spread = float(np.max(np.abs(np.asarray(spacings) - ui)))
    assumptions = [
        f"bit error rate {ber:g}, Q = {q:.3f} on each side of the eye",
        f"random jitter {rj_rms * 1e12:g} ps rms, Gaussian, between data and sampling clock",
        f"bit widths from the calibrated spacings, largest error {spread * 1e12:.2f} ps",
        "random data, every pattern of the other bits taken at its worst",
        "linear superposition of the far-end pulse of one window",
        f"threshold vdrv/2 = {vdrv / 2 * 1e3:.1f} mV, no crosstalk, no supply noise",
    ]
    return StatEye(float(widths[worst]), widths, worst, q, rj_rms, spread, assumptions)


# ------------------------------------------------------------------------------
# PRBS7 eye, as the lane's bench receiver sees it
# ------------------------------------------------------------------------------

def prbs_waveforms(pulse, spacings, bits=PRBS_BITS, seed=measure.PRBS7_SEED,
                   window=WINDOW, grid=GRID):
    """Far-end data and clock of PRBS7 on the frame's edges, by superposition.

    Bit n occupies [E_n, E_n+1); the clock is high from each ph0 edge to the
    ph4 edge after it, like the clock slice.
    """
    edges, period = edge_times(spacings)
    step = step_from_pulse(pulse, window, grid)
    count = int(math.ceil(bits / PHASES)) * PHASES
    pattern = measure.prbs7(count, seed).astype(float)
    starts = np.array([(n // PHASES) * period + edges[n % PHASES] for n in range(count + 1)])
    stop = starts[-1] + step.size * grid
    times = np.arange(0.0, stop, grid)

    data = np.zeros_like(times)
    level = np.concatenate(([0.0], pattern, [0.0]))
    for n in range(count + 1):
        change = level[n + 1] - level[n]
        if change:
            data += change * shifted(step, starts[n], times, grid)

    clock = np.zeros_like(times)
    for m in range(count // PHASES):
        rise = m * period + edges[0]
        fall = m * period + edges[PHASES // 2]
        clock += shifted(step, rise, times, grid) - shifted(step, fall, times, grid)
    return times, data, clock, float(starts[-1])


def prbs_eye(pulse, vdrv, spacings, bits=PRBS_BITS, grid=GRID):
    """Width and height of the PRBS7 eye with the lane's receiver and eye code.

    The record starts after the pulse's length of bits, so that every sample
    sees a full history, and ends at the last bit.
    """
    pulse = check_pulse(pulse, vdrv)
    times, data, clock, end = prbs_waveforms(pulse, spacings, bits, grid=grid)
    settle = pulse.size * grid
    keep = (times >= settle) & (times <= end)
    t, d, c = times[keep], data[keep], clock[keep]
    try:
        training = measure.train_offset(t, c, d, vdrv)
        result = measure.align(measure.receiver(t, c, d, vdrv, training.offset))
        edges = measure.crossings(t, c, vdrv / 2, "rise")
        period = measure.clock_period(edges)
        opening = measure.eye(t, d, edges, period, vdrv, training.offset)
    except measure.MeasureError as error:
        raise EyeError(f"model eye: {error}")
    return PrbsEye(opening.width_ui, opening.height_mv, result.errors, result.compared,
                   training.offset)


def agreement_pct(model, transistors):
    """100 |model - transistors| / transistors."""
    if not transistors > 0:
        raise EyeError(f"transistor figure {transistors} is not positive")
    return 100 * abs(model - transistors) / transistors
