# ------------------------------------------------------------------------------
# measure.py   receiver, eye, energy and phase spacing measurements
# ------------------------------------------------------------------------------
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

PRBS7_PERIOD = 127
PRBS7_SEED   = 0x7F
ALIGN_MIN    = PRBS7_PERIOD
TRAIN_STEPS  = 32
TRAIN_SPLIT  = 1024
EYE_POINTS   = 128

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TIME   = r"\d\.\d{17}e[-+]\d+"


class MeasureError(RuntimeError):
    pass


class Alignment(NamedTuple):
    compared: int
    errors:   int
    shift:    int
    inverted: bool


class Training(NamedTuple):
    offset: float
    errors: int
    span:   float


class Eye(NamedTuple):
    width_ui:     float
    height_mv:    float
    widths_ui:    np.ndarray
    heights_mv:   np.ndarray
    worst_width:  int
    worst_height: int
    periods:      int


class Energy(NamedTuple):
    pj_per_bit: float
    power_mw:   dict


class Spacing(NamedTuple):
    period: float
    dphi:   np.ndarray
    error:  np.ndarray
    spread: float
    worst:  int
    chains: int


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: wave[name][j] = row j, column of name.

    The only layout read is the one ngspice writes after `set wr_singlescale`,
    `set wr_vecnames` and `set numdgt=17`: a header line 'time name1 name2 ...'
    and one row of numbers per time point, a single time column first, time
    printed to 18 significant digits.  At the default 9 digits the sub-fs
    steps that ngspice takes at breakpoints print as repeated times.  Names
    match without regard to case.  The result holds 'time' and each
    requested name as given.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two time points")

    # header
    header = lines[0].split()
    if not header or re.fullmatch(NUMBER, header[0]):
        raise MeasureError(f"{path}: no header line (wr_vecnames not set)")
    if header[0].lower() != "time":
        raise MeasureError(f"{path}: first column is '{header[0]}', not time")
    keys = [h.lower() for h in header]
    if "time" in keys[1:]:
        raise MeasureError(f"{path}: several time columns (wr_singlescale not set)")
    if len(set(keys)) != len(keys):
        raise MeasureError(f"{path}: a column name appears twice")
    columns = {}
    for name in names:
        if name.lower() not in keys:
            raise MeasureError(f"{path}: no column {name}")
        columns[name] = keys.index(name.lower())

    # rows
    width = len(header)
    row = re.compile(rf"\s*{TIME}(?:\s+{NUMBER}){{{width - 1}}}\s*")
    for number, line in enumerate(lines[1:], start=2):
        if not row.fullmatch(line):
            fields = line.split()
            if len(fields) != width:
                raise MeasureError(
                    f"{path}:{number}: {len(fields)} fields, header has {width}")
            if any(f.lower().lstrip("+-") in ("nan", "inf") for f in fields):
                raise MeasureError(f"{path}:{number}: NaN or infinite value")
            if not all(re.fullmatch(NUMBER, f) for f in fields):
                raise MeasureError(f"{path}:{number}: non-numeric field")
            raise MeasureError(f"{path}:{number}: time not printed to 18 digits "
                               f"(numdgt=17 not set)")
    table = np.array(" ".join(lines[1:]).split(), dtype=float).reshape(-1, width)

    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    wave = {"time": time}
    for name, index in columns.items():
        wave[name] = table[:, index]
    return wave


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def check_wave(t, v):
    """Both arrays as float, checked: finite, same length, time increasing."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value arrays differ in shape")
    if t.size < 2:
        raise MeasureError("fewer than two time points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("NaN or infinite sample")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def crossings(t, v, level, edge):
    """Times where v crosses level: t[i] + (level - v[i]) (t[i+1] - t[i]) / (v[i+1] - v[i]).

    A sample exactly at level counts as below it, so rising and falling
    crossings always alternate.  EDGE is 'rise' or 'fall'.
    """
    t, v = check_wave(t, v)
    above = v > level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def clock_period(edges):
    """Mean period of a run of edges: T = (e[-1] - e[0]) / (n - 1)."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("fewer than two clock edges")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def check_clock(edges, T):
    """Clock edges one period apart: |e[n+1] - e[n] - T| < T/8 for every n.

    An edge closer or further than one UI from where the period puts it
    means an extra crossing (ringing at the threshold) or a missing one.
    """
    if not T > 0:
        raise MeasureError(f"clock period {T} is not positive")
    intervals = np.diff(edges)
    wrong = np.flatnonzero(np.abs(intervals - T) >= T / 8)
    if wrong.size:
        n = wrong[0]
        raise MeasureError(f"clock edge at {edges[n + 1]:.6g} s is {intervals[n]:.4g} s "
                           f"after the one before, period {T:.4g} s")


# ------------------------------------------------------------------------------
# PRBS7 and the bench receiver
# ------------------------------------------------------------------------------

def prbs7(n, seed):
    """PRBS7 of x^7 + x^6 + 1 in generation order: b[n] = b[n-6] xor b[n-7].

    SEED is the 7-bit register before the first bit (bit 6 oldest, bit 0
    newest) and must not be zero.
    """
    if not 0 < seed < 1 << 7:
        raise MeasureError(f"PRBS7 seed {seed} is not a nonzero 7-bit value")
    state = seed
    period = np.empty(PRBS7_PERIOD, dtype=np.uint8)
    for i in range(PRBS7_PERIOD):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        period[i] = new
    return np.resize(period, n)


def receiver(t, clk, data, vdrv, offset, T=None):
    """Bench receiver: bit(n, k) = data(e_n + offset + k T/8) > vdrv/2.

    e_n are the rising edges of the forwarded clock at vdrv/2 and T their mean
    period unless given.  Every edge must lie within one UI of a period after
    the one before.  Only clock periods whose eight samples all fall inside
    the record are kept.  Bits are returned in time order.
    """
    t, clk = check_wave(t, clk)
    t, data = check_wave(t, data)
    edges = crossings(t, clk, vdrv / 2, "rise")
    if T is None:
        T = clock_period(edges)
    check_clock(edges, T)
    times = edges[:, None] + offset + np.arange(8)[None, :] * T / 8
    whole = (times[:, 0] >= t[0]) & (times[:, -1] <= t[-1])
    times = times[whole].ravel()
    if times.size == 0:
        raise MeasureError("no whole clock period inside the record")
    return (np.interp(times, t, data) > vdrv / 2).astype(np.uint8)


def prbs_start(t, data, vdrv, T, after=None):
    """Start of the PRBS7 record: t1 - T/32, t1 the first rise of data through vdrv/2 after AFTER.

    The line carries zeros until the first word, whose first bits are ones
    for a seed of 0x7F, so t1 ends the last zero bit. A record that starts a
    quarter UI before t1 leaves out the centre of that bit and keeps the
    centre of the first PRBS7 bit. AFTER leaves out what the line carries
    before the logic's reset has reached it.
    """
    if not T > 0:
        raise MeasureError(f"clock period {T} is not positive")
    rises = crossings(t, data, vdrv / 2, "rise")
    if after is not None:
        rises = rises[rises >= after]
    if rises.size == 0:
        raise MeasureError("the data line never rises through vdrv/2")
    return float(rises[0] - T / 32)


def align(bits, seed=PRBS7_SEED):
    """Self-aligning compare: errors = min over s of sum_i bits[i] xor P[(i + s) mod 127].

    The inverted sequence is tried as well.  A stream that matches inverted
    better than upright counts every compared bit as an error.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bits must be a sequence of 0 and 1")
    if bits.size < ALIGN_MIN:
        raise MeasureError(f"{bits.size} bits are too few to align, need {ALIGN_MIN}")
    # ones and bits per residue of i mod 127
    residue = np.arange(bits.size) % PRBS7_PERIOD
    ones = np.bincount(residue, weights=bits, minlength=PRBS7_PERIOD)
    count = np.bincount(residue, minlength=PRBS7_PERIOD)

    # errors of every shift
    pattern = prbs7(PRBS7_PERIOD, seed)
    shifts = np.arange(PRBS7_PERIOD)
    expected = pattern[(shifts[None, :] + shifts[:, None]) % PRBS7_PERIOD]
    wrong = np.where(expected == 1, count - ones, ones).sum(axis=1).round().astype(int)
    upright = int(np.argmin(wrong))
    flipped = int(np.argmax(wrong))
    if bits.size - wrong[flipped] < wrong[upright]:
        return Alignment(bits.size, bits.size, flipped, True)
    return Alignment(bits.size, int(wrong[upright]), upright, False)


def train_offset(t, clk, data, vdrv, T=None, start=0.0, steps=TRAIN_STEPS,
                 split=TRAIN_SPLIT):
    """Eye centre: offset = (left + right) / 2 of the widest run of offsets with fewest errors.

    Offsets from START over one UI (T/8) are scanned in STEPS, the run is taken
    around the circle (an offset one UI later samples the next bit), and both
    of its ends are bisected to UI/SPLIT.  Inverted data counts as all errors.
    When every scanned offset does equally well, the middle of the scan is
    taken.  The result also holds that error count and the run's span in
    seconds.
    """
    t, clk = check_wave(t, clk)
    if T is None:
        T = clock_period(crossings(t, clk, vdrv / 2, "rise"))
    ui = T / 8
    step = ui / steps

    def errors(offset):
        return align(receiver(t, clk, data, vdrv, offset, T)).errors

    # coarse scan
    counts = np.array([errors(start + j * step) for j in range(steps)])
    fewest = counts.min()
    good = counts == fewest
    if np.all(good):
        return Training(float(start + ui / 2), int(fewest), float(ui))

    # widest circular run
    first = int(np.argmin(good))
    best_len, best_at, length = 0, 0, 0
    for j in range(first + 1, first + steps + 1):
        if good[j % steps]:
            length += 1
            if length > best_len:
                best_len, best_at = length, j - length + 1
        else:
            length = 0

    # bisect both ends
    def edge_between(inside, outside):
        while abs(outside - inside) > ui / split:
            middle = (inside + outside) / 2
            if errors(middle) <= fewest:
                inside = middle
            else:
                outside = middle
        return (inside + outside) / 2

    left_good = start + best_at * step
    right_good = start + (best_at + best_len - 1) * step
    left = edge_between(left_good, left_good - step)
    right = edge_between(right_good, right_good + step)
    centre = start + ((left + right) / 2 - start) % ui
    return Training(float(centre), int(fewest), float(right - left))


# ------------------------------------------------------------------------------
# Eye at the far-end pad
# ------------------------------------------------------------------------------

def open_span(phase, margin):
    """Widest run of margin > 0 over the phase grid, ends interpolated to margin = 0."""
    is_open = margin > 0
    best = 0.0
    j = 0
    while j < phase.size:
        if not is_open[j]:
            j += 1
            continue
        a = j
        while j < phase.size and is_open[j]:
            j += 1
        b = j - 1
        left = phase[a]
        if a > 0:
            left = phase[a - 1] + (phase[a] - phase[a - 1]) * (
                -margin[a - 1] / (margin[a] - margin[a - 1]))
        right = phase[b]
        if b < phase.size - 1:
            right = phase[b] + (phase[b + 1] - phase[b]) * (
                margin[b] / (margin[b] - margin[b + 1]))
        best = max(best, right - left)
    return best


def eye(t, data, clock_edges, T, vdrv, offset, points=EYE_POINTS):
    """Eye: width = min_k span(ones > vdrv/2 > zeros), height = min_k max_phi(min ones - max zeros).

    The waveform is folded on the clock: position k of period n is sampled at
    e_n + k T/8 + phi, with phi over one UI centred on OFFSET (the trained
    sampling point).  Each UI's bit is decided by its sample at phi = OFFSET,
    so a bit error is not seen here and must be counted by align().
    Per position k, width is the widest span of phi over which every one lies
    above and every zero below vdrv/2 (ends interpolated between grid points),
    and height is min(ones) - max(zeros) at the phase where that is largest.
    The figures are the worst position's, width in UI and height in mV.
    """
    t, data = check_wave(t, data)
    edges = np.asarray(clock_edges, dtype=float)
    check_clock(edges, T)
    ui = T / 8
    threshold = vdrv / 2
    phase = offset + ui * (np.arange(points + 1) / points - 0.5)
    whole = (edges + phase[0] >= t[0]) & (edges + 7 * ui + phase[-1] <= t[-1])
    edges = edges[whole]
    if edges.size == 0:
        raise MeasureError("no whole clock period inside the record")

    widths = np.zeros(8)
    heights = np.zeros(8)
    for k in range(8):
        base = edges + k * ui
        bit = np.interp(base + offset, t, data) > threshold
        if bit.all() or not bit.any():
            raise MeasureError(f"UI position {k} holds only {int(bit[0])}s")
        fold = np.interp(base[:, None] + phase[None, :], t, data)
        ones = fold[bit].min(axis=0)
        zeros = fold[~bit].max(axis=0)
        margin = np.minimum(ones - threshold, threshold - zeros)
        widths[k] = open_span(phase, margin) / ui
        heights[k] = (ones - zeros).max() * 1e3

    worst_width = int(np.argmin(widths))
    worst_height = int(np.argmin(heights))
    return Eye(float(widths[worst_width]), float(heights[worst_height]), widths,
               heights, worst_width, worst_height, edges.size)


# ------------------------------------------------------------------------------
# Energy per bit
# ------------------------------------------------------------------------------

def energy(t, currents, voltages, t0, t1, bit_rate, period=None):
    """Energy per bit: E = sum_s mean(-v_s i_s over [t0, t1]) / bit_rate, in pJ/bit.

    Currents are ngspice source branch currents, which flow into the
    positive terminal and so are negative while the source delivers power.
    VOLTAGES gives each source's voltage as an array or a number.  The window
    must lie inside the record and, if PERIOD is given, hold whole periods.
    Each source's mean delivered power is returned in mW.
    """
    t, _ = check_wave(t, t)
    if not t1 > t0 or t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window [{t0}, {t1}] is not inside the record")
    if not bit_rate > 0:
        raise MeasureError(f"bit rate {bit_rate} is not positive")
    if period is not None:
        count = (t1 - t0) / period
        if round(count) < 1 or abs(count - round(count)) > 1e-6:
            raise MeasureError(f"window holds {count:.6g} periods, not a whole number")
    if set(currents) != set(voltages) or not currents:
        raise MeasureError("currents and voltages must name the same sources")

    inner = (t > t0) & (t < t1)
    grid = np.concatenate(([t0], t[inner], [t1]))
    power = {}
    for name, current in currents.items():
        _, current = check_wave(t, current)
        voltage = np.broadcast_to(np.asarray(voltages[name], dtype=float), t.shape)
        _, voltage = check_wave(t, voltage)
        delivered = np.interp(grid, t, -voltage * current)
        mean = np.sum((delivered[1:] + delivered[:-1]) * np.diff(grid)) / 2 / (t1 - t0)
        power[name] = float(mean) * 1e3
    total = sum(power.values()) * 1e-3
    return Energy(float(total / bit_rate * 1e12), power)


# ------------------------------------------------------------------------------
# Phase spacing
# ------------------------------------------------------------------------------

def spacing(edges):
    """Phase spacing: dphi(k) = mean(t(ph(k+1)) - t(ph(k))), error(k) = dphi(k) - T/8.

    EDGES holds the rising-edge times of ph0..ph7.  From each ph0 edge a chain
    takes the next edge of ph1, ph2 .. ph7 and then the next ph0 (ph8).  T is
    the mean chain length, so the errors sum to zero.  Spread is the largest
    |error| and worst its index k.
    """
    if len(edges) != 8:
        raise MeasureError(f"{len(edges)} phases given, need 8")
    phases = []
    for k, times in enumerate(edges):
        times = np.asarray(times, dtype=float)
        if times.ndim != 1 or times.size < 2 or not np.all(np.isfinite(times)):
            raise MeasureError(f"ph{k}: fewer than two finite edges")
        if np.any(np.diff(times) <= 0):
            raise MeasureError(f"ph{k}: edge times do not increase")
        phases.append(times)

    chains = []
    for n, start in enumerate(phases[0][:-1]):
        chain = [start]
        for times in phases[1:] + [phases[0]]:
            index = np.searchsorted(times, chain[-1], side="right")
            if index == times.size:
                break
            chain.append(times[index])
        if len(chain) < 9:
            break
        if chain[8] != phases[0][n + 1]:
            raise MeasureError(f"phases out of order after ph0 edge {n}")
        chains.append(chain)
    if len(chains) < 2:
        raise MeasureError(f"{len(chains)} whole ph0..ph7 periods, need 2")

    chains = np.array(chains)
    dphi = np.diff(chains, axis=1).mean(axis=0)
    period = dphi.sum()
    error = dphi - period / 8
    worst = int(np.argmax(np.abs(error)))
    return Spacing(float(period), dphi, error, float(abs(error[worst])), worst,
                   len(chains))
