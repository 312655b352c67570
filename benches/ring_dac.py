#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ring_dac.py   ring DAC range, step, monotonicity, power and carry hit
# ------------------------------------------------------------------------------
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ringsim  # noqa: E402
import spicerun  # noqa: E402
from spicerun import SpiceError  # noqa: E402

PHASES    = ringsim.PHASES
CODE_MAX  = ringsim.CODE_MAX
TRIM_MID  = ringsim.TRIM_MID
TRIM_MAX  = ringsim.TRIM_MAX
IREF      = 10e-6
R_SOURCE  = 1e3
EDGE      = 80e-12
GRID      = 5e-12
EN_AT     = 2e-9
WORKERS   = 2

# ring decks: step cap
# A 100 ps cap leaves the ring's edges about 10 ps of period noise, enough for
# a frequency over several periods.  The carry run needs edges to 1 ps: a
# 40 ps cap moved its response by up to 2 ps at tt.
STEP_MAX  = 100e-12
STEP_FINE = 25e-12

# Windows are counted in ring periods.  A run is timed from a guess of the
# period; when the ring turns out too slow for its windows, it is run once
# more, timed from the period it showed.
RETRIES   = 1
MARGIN    = 0.5

# fastest ring and capture: edges skipped after enable, edges read, launch
# The request passes a flop on ph1 and one on ph5, so the lines change about
# a period and a half after it and are captured on the ph0 that follows.
FAST_PERIOD  = 2.9e-9
FAST_SKIP    = 3
FAST_EDGES   = 4
FAST_AFTER   = 3.2

# fastest ring during LOCK: code 1023 with every trim at 32
# The fast run starts with the trims at 32 and reads two periods there, then
# bit 5 of every bank falls and the ring runs on at trims 0. Opening a
# switch drives its lower plate below ground for about a period, so edges
# count from two periods after the fall. The mid-trim ring runs up to about
# a fifth slower, which its segment is laid out for.
LOCK_EDGES   = 3
LOCK_SLOWER  = 1.2
TRIM_SETTLE  = 2
LAUNCH_LATE  = 1.5e-9

# slowest ring
SLOW_PERIOD  = 12.5e-9
SLOW_SKIP    = 2
SLOW_EDGES   = 3

# carry run near 250 MHz: unit boundary, plain step, windows in periods
# The carry crosses a unit boundary, where every binary bit and one unit
# switch, from the code below it and back, and the run ends on a plain step
# of bit 4 down from that code.  Its frequencies before the first event and
# after the last give the LSB; sixteen codes keep the ring's period noise and
# the tail of the carry before it to a few percent of the step.  The boundary
# is the one nearest 250 MHz at tt.  When the ring runs more than 5 % away
# from 250 MHz at it, the run is repeated at the boundary that the measured
# frequency and the static currents point to.  The fits before each event
# span an even number of periods, so that p's toggling does not tilt them.
CARRY_BOUNDARY = 512
PLAIN_BIT      = 4
CARRY_TRIMS    = TRIM_MID
CARRY_PERIOD   = 4.2e-9
CARRY_SKIP     = 3
FIT_BEFORE     = 5
RESPONSE       = 5
CARRY_LEAD     = 2.5
CARRY_GAP      = 6
LSB_SKIP       = 3
LSB_EDGES      = 5

# power and LSB must come from a ring within 5 % of 250 MHz
# Near 250 MHz the ring's frequency grows about as Iout to FREQ_POWER at mid
# trims; it only picks the boundary of a second carry run.
TARGET_HZ    = 250e6
TARGET_SPAN  = 0.05
FREQ_POWER   = 0.7

# static sweep: dwell per code, clock after the change, settling check
# A 63-unit jump overshoots by about 10 LSB and decays with the same time
# constants, so 120 ns leaves under 0.02 LSB; 40 ns left up to 0.6 LSB.  The
# clock falls as the next code arrives, so that each code costs the solver
# two clusters of edges, not three.
DWELL        = 120e-9
CLOCK_LAG    = 1e-9
CHECK_BEFORE = 10e-9
STATIC_MAX   = 10e-9
DRIFT_MAX    = 0.1

# code lines in port order
LINES = ["p"] + [f"b{b}" for b in range(6)] + [f"u{k}" for k in range(15)]

# carry groups: binary lines launched on ph2, thermometer lines on ph3
GROUP_PHASE = {"b": "ph2", "u": "ph3"}

# First guess of the DAC's bias for the operating point.  With the flops held
# by .ic the solver otherwise falls back to gmin stepping, which takes four
# times as long; the guess only starts the solution.
BIAS_GUESS = (".nodeset v(iref)=0.61 v(xdac.sum)=0.24 v(xdac.spill)=0.24 "
              "v(xdac.go)=1.0 v(xdac.gd)=0.93 v(xdac.vr)=0.24 v(ictl)=0.78 v(iout)=0.78")

# first guess of a current cell's common node, near sum and spill
CELL_NODE = 0.24

# kit flop nodes that hold Q (level of Q) and its complement
FLOP_TRUE  = ("a_891_413#", "a_634_159#")
FLOP_FALSE = ("a_1059_315#", "a_466_413#")


# ------------------------------------------------------------------------------
# Code lines
# ------------------------------------------------------------------------------

def levels(code, p=0):
    """Level (0 or 1) of every code line for CODE and P."""
    binary, unary = ringsim.dac_levels(code)
    if p not in (0, 1):
        raise ValueError(f"p must be 0 or 1, not {p}")
    return dict(zip(LINES, [p] + binary + unary))


def carry_codes(boundary=CARRY_BOUNDARY):
    """Codes of a carry run at unit BOUNDARY: start, carry, back, plain step."""
    if boundary % 64 or not 64 <= boundary <= CODE_MAX - 63:
        raise ValueError(f"{boundary} is not a unit boundary")
    start = boundary - 1
    return start, boundary, start, start - (1 << PLAIN_BIT)


CARRY_CODES = carry_codes()


def on_grid(t):
    return round(t / GRID) * GRID


def pwl(first, changes):
    """PWL text: level FIRST, then EDGE-long ramps at the (time, level) CHANGES."""
    points = ["0", "{vdd}" if first else "0"]
    level = first
    for t, new in sorted(changes):
        start = on_grid(t)
        points += [f"{start * 1e9:.4f}n", "{vdd}" if level else "0",
                   f"{(start + EDGE) * 1e9:.4f}n", "{vdd}" if new else "0"]
        level = new
    return f"pwl({' '.join(points)})"


def sweep_changes(codes, dwell):
    """Line changes that hold each of CODES for DWELL, the first from t = 0."""
    changes = {line: [] for line in LINES[1:]}
    previous = levels(codes[0])
    for i, code in enumerate(codes[1:], start=1):
        now = levels(code)
        for line in LINES[1:]:
            if now[line] != previous[line]:
                changes[line].append((i * dwell, now[line]))
        previous = now
    return changes


def flop_state(flops, vdd):
    """.ic line that starts each kit flop of FLOPS at its level.

    FLOPS maps a flop instance path to (its Q net, level).  Without it the
    operating point leaves every flop low, and the first captures switch most
    cells at once and kick the DAC's bias, which then takes tens of ns to
    settle.
    """
    nodes = []
    for flop, (q, bit) in flops.items():
        high, low = (vdd, 0.0) if bit else (0.0, vdd)
        nodes.append(f"v({q})={high:g}")
        nodes += [f"v({flop}.{n})={high:g}" for n in FLOP_TRUE]
        nodes += [f"v({flop}.{n})={low:g}" for n in FLOP_FALSE]
    return ".ic " + " ".join(nodes)


def cell_guess(code, vdd, p=0):
    """.nodeset line that starts every current cell at its code's levels.

    Without it the operating point on KLU falls back to gmin or source
    stepping, which took up to 140 s at code 0.
    """
    nodes = []
    for line, bit in levels(code, p).items():
        high, low = (vdd, 0.0) if bit else (0.0, vdd)
        cell = "xcp" if line == "p" else f"xc{line}"
        nodes += [f"v(xdac.go{line})={high:g}", f"v(xdac.gs{line})={low:g}",
                  f"v(xdac.{cell}.qx)={low:g}", f"v(xdac.{cell}.qt)={high:g}",
                  f"v(xdac.{cell}.qc)={low:g}", f"v(xdac.{cell}.c)={CELL_NODE:g}"]
    return ".nodeset " + " ".join(nodes)


def dac_flops(code, p=0):
    """Flop paths of the DAC register with their Q nets and levels."""
    flops = {}
    for line, bit in levels(code, p).items():
        prefix = "xfp" if line == "p" else f"xf{line}"
        flops[f"xdac.{prefix}"] = (f"xdac.q{line}", bit)
    return flops


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def kit_pair(name, source, out):
    """A source behind two kit inverters, so its edge is a real gate's."""
    return [f"XA{name:<5} {source:<6} vss    vss    vdd    vdd    {name}m   "
            "sky130_fd_sc_hd__inv_1",
            f"XB{name:<5} {name}m  vss    vss    vdd    vdd    {out:<6} "
            "sky130_fd_sc_hd__inv_1"]


def netlist(vdd, code, trims=TRIM_MID, changes=None, hold=False, clock=None, high=1e-9,
            toggle_p=False, logic=(), starts=(), trim_fall=None):
    """Ring, DAC, phase buffers and lane load.

    CHANGES maps a code line to its (time, level) list.  HOLD keeps the ring
    stopped.  CLOCK, a list of rise times, clocks the DAC from the bench in
    place of ph0, each pulse HIGH long.  TOGGLE_P drives p from a kit flop on ph0 that toggles every
    period, as the logic does.  LOGIC holds extra deck lines (bench flops)
    and STARTS the (launcher, level) pairs whose flops start at a level.
    With TRIM_FALL (s) set, every trim starts at 32 and bit 5 of each bank
    falls at that time through its own kit inverter, leaving trims 0.
    """
    changes = changes or {}
    start = levels(code)
    lines = list(ringsim.SUPPLY_LINES)
    add = lines.append

    add("* enable behind a kit inverter pair")
    if hold:
        add("Ven    enx    vss    0")
    else:
        add(f"Ven    enx    vss    pwl(0 0 {EN_AT * 1e9:g}n 0 "
            f"{(EN_AT + EDGE) * 1e9:g}n {{vdd}})")
    lines += kit_pair("en", "enx", "en")
    add("")

    add("* ring")
    add("XVCO   n0 n1 n2 n3 n4 n5 n6 n7 ictl en")
    if trim_fall is None:
        bits = " ".join("vdd" if b else "vss" for b in ringsim.trim_levels(trims))
        for _ in range(PHASES):
            add("+      " + bits)
    else:
        for k in range(PHASES):
            add("+      " + " ".join(["vss"] * (ringsim.TRIM_BITS - 1) + [f"t{k}_5"]))
    add("+      vring vss ring_vco")
    add("")
    if trim_fall is not None:
        add("* bit 5 of every bank, set until it falls, an inverter a bank")
        add(f"Vtrim5 trim5x vss    {pwl(0, [(trim_fall, 1)])}")
        for k in range(PHASES):
            add(f"XT{k}    trim5x vss    vss    vdd    vdd    t{k}_5   "
                "sky130_fd_sc_hd__inv_1")
        add("")

    add("* dac, iout through an ammeter into ictl")
    add(f"Iref   vdd    iref   {IREF:g}")
    add("Vout   ictl   iout   0")
    ck = "ph0" if clock is None else "ck"
    add(f"XDAC   iref {ck} " + " ".join(LINES[:7]))
    add("+      " + " ".join(LINES[7:]))
    add("+      iout vdac vss ring_dac")
    add("")

    add("* code lines behind the source resistance")
    driven = {line for line, _ in logic}
    for name in LINES[1:]:
        if name in driven:
            continue
        if changes.get(name):
            add(f"V{name:<5} {name}x  vss    {pwl(start[name], changes[name])}")
        else:
            add(f"V{name:<5} {name}x  vss    {'{vdd}' if start[name] else '0'}")
        add(f"R{name:<5} {name}x  {name}  {R_SOURCE:g}")
    add("")

    if toggle_p:
        add("* p toggled on ph0 by a kit flop and an inverter")
        add("XTGL   ph0 pnext vss vss vdd vdd pq sky130_fd_sc_hd__dfxtp_1")
        add("XTGI   pq     vss    vss    vdd    vdd    pnext  sky130_fd_sc_hd__inv_1")
        add(f"Rp     pq     p      {R_SOURCE:g}")
    elif "p" not in driven:
        add("* p held low")
        add("Vp     px     vss    0")
        add(f"Rp     px     p      {R_SOURCE:g}")
    add("")

    for _, text in logic:
        add(text)

    if clock is not None:
        add("* bench clock of the dac")
        points = ["0", "0"]
        for t in clock:
            t = on_grid(t)
            fall = on_grid(t + high)
            points += [f"{t * 1e9:.4f}n", "0", f"{(t + EDGE) * 1e9:.4f}n", "{vdd}",
                       f"{fall * 1e9:.4f}n", "{vdd}", f"{(fall + EDGE) * 1e9:.4f}n", "0"]
        add(f"Vck    ckx    vss    pwl({' '.join(points)})")
        lines += kit_pair("ck", "ckx", "ck")
        add("")

    lines += ringsim.buffer_lines()

    flops = dac_flops(code)
    for name, level in starts:
        flops[f"xs{name}"] = (f"{name}s", level)
        flops[f"xl{name}"] = (f"{name}q", level)
    add(flop_state(flops, vdd))
    add(BIAS_GUESS)
    add(cell_guess(code, vdd))
    return "\n".join(lines)


def launcher(name, phase, steps, lines, sync="ph6", invert=(), buffered=False):
    """Bench logic that launches LINES on PHASE after a synchroniser.

    STEPS is the (time, level) list of the request, a source behind a kit
    inverter pair; a flop on SYNC takes it and a flop on PHASE launches it,
    so each line changes a clock-to-output after PHASE, the way the logic
    launches the code after ph0.  BUFFERED puts a kit inverter pair after the
    launch flop.  Lines in INVERT get the launched level through one more kit
    inverter, so they change last.
    """
    first = steps[0][1]
    rest = steps[1:]
    out = [("", f"* {name} launched on {phase}"),
           ("", f"V{name}   {name}x  vss    {pwl(first, rest)}")]
    out += [("", text) for text in kit_pair(name, f"{name}x", f"{name}r")]
    out += [("", f"XS{name}   {sync} {name}r vss vss vdd vdd {name}s "
                 "sky130_fd_sc_hd__dfxtp_1"),
            ("", f"XL{name}   {phase} {name}s vss vss vdd vdd {name}q "
                 "sky130_fd_sc_hd__dfxtp_1")]
    drive = f"{name}q"
    if buffered:
        out.append(("", f"XJ{name}   {name}q vss vss vdd vdd {name}j "
                        "sky130_fd_sc_hd__inv_1"))
        out.append(("", f"XK{name}   {name}j vss vss vdd vdd {name}k "
                        "sky130_fd_sc_hd__inv_1"))
        drive = f"{name}k"
    if invert:
        out.append(("", f"XI{name}   {drive} vss vss vdd vdd {name}n "
                        "sky130_fd_sc_hd__inv_1"))
    for line in lines:
        source = f"{name}n" if line in invert else drive
        out.append((line, f"R{line:<5} {source:<6} {line}  {R_SOURCE:g}"))
    out.append(("", ""))
    return out


# ------------------------------------------------------------------------------
# Control blocks
# ------------------------------------------------------------------------------

def control(stop, step_max, vectors, wave="wave.txt", extra=()):
    """Transient on KLU, waveform file of VECTORS, extra lines, rusage.

    KLU cut the slow run's matrix factor and solve time at tt from 56 s on
    the default sparse solver to 7 s, with the same time points.
    """
    lines = [".option klu", ".control", "set num_threads=1", "set wr_singlescale",
             "set wr_vecnames", "set numdgt=17",
             f"tran 10p {stop * 1e9:.6g}n 0 {step_max * 1e12:g}p",
             f"wrdata {wave} " + " ".join(vectors)]
    lines += list(extra)
    lines += ["rusage all", ".endc"]
    return "\n".join(lines)


def run_wave(corner, name, body, stop, step_max, vectors):
    """Run deck NAME and return its waveform columns by vector."""
    wave = f"{name}.txt"
    path = corner.rundir / wave
    if path.exists():
        path.unlink()
    spicerun.run(corner, name, body + "\n" + control(stop, step_max, vectors, wave), [])
    try:
        return measure.read_wrdata(path, vectors)
    except measure.MeasureError as error:
        raise SpiceError(f"{name}: {error}")


# ------------------------------------------------------------------------------
# Analysis
# ------------------------------------------------------------------------------

def crossings(wave, vector, level, edge):
    try:
        return measure.crossings(wave["time"], wave[vector], level, edge)
    except measure.MeasureError as error:
        raise SpiceError(f"{vector}: {error}")


def rises(wave, vector, level, after=0.0):
    """Rising crossings of LEVEL by VECTOR after time AFTER."""
    times = crossings(wave, vector, level, "rise")
    return times[times > after]


def first_cross(wave, vector, level, after):
    """First crossing of LEVEL either way by VECTOR after AFTER; missing fails."""
    both = np.sort(np.concatenate([crossings(wave, vector, level, "rise"),
                                   crossings(wave, vector, level, "fall")]))
    later = both[both > after]
    if later.size == 0:
        raise SpiceError(f"{vector} does not change after {after * 1e9:.3f} ns")
    return float(later[0])


def frequency(edges):
    """Mean frequency over rising edges EDGES (s)."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise SpiceError(f"{edges.size} edges give no period")
    if np.any(np.diff(edges) <= 0):
        raise SpiceError(f"edges out of order: {edges}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def capture_check(edges, launch, captures):
    """Lead of the launch after ph0 and whether every line was captured right.

    EDGES are ph0 rises, LAUNCH the time the lines change, CAPTURES the times
    the DAC's register outputs change.  The launch must fall inside a period;
    every output must change after the first ph0 edge that follows the
    launch and within half a period of it, which means that edge captured it.
    Returns (lead, 1 or 0, latest capture delay).
    """
    edges = np.asarray(edges, dtype=float)
    before = edges[edges < launch]
    after = edges[edges > launch]
    if before.size < 2 or after.size < 1:
        raise SpiceError("the launch does not lie between two ph0 edges")
    period = before[-1] - before[-2]
    lead = launch - before[-1]
    edge = after[0]
    delays = [t - edge for t in captures]
    good = all(0 < d < period / 2 for d in delays)
    return lead, (1 if good else 0), max(delays)


def fit_edges(index, times):
    """Least-squares intercept and period of edge times on edge numbers."""
    index = np.asarray(index, dtype=float)
    times = np.asarray(times, dtype=float)
    if index.size < 3 or index.size != times.size:
        raise SpiceError(f"a fit needs three edges, not {index.size}")
    period, intercept = np.polyfit(index, times, 1)
    return intercept, period


def fit_value(solution, n):
    intercept, period = solution
    return intercept + period * n


def event_edge(edges, capture):
    """Number of the last ph0 edge before the DAC register changed."""
    earlier = np.flatnonzero(np.asarray(edges) < capture)
    if earlier.size == 0:
        raise SpiceError("the register changed before the first edge read")
    return int(earlier[-1])


def response(edges, event, length):
    """Edge times after EVENT less the line fitted to the edges before it.

    EVENT is the number of the edge that captured the step; the fit takes
    FIT_BEFORE edges up to it, and the departures of edges event + 1 to
    event + length are returned.
    """
    edges = np.asarray(edges, dtype=float)
    if event < FIT_BEFORE - 1 or event + length >= edges.size:
        raise SpiceError(f"edge {event} leaves no room for {FIT_BEFORE} edges "
                         f"before and {length} after, of {edges.size}")
    before = np.arange(event - FIT_BEFORE + 1, event + 1)
    line = fit_edges(before, edges[before])
    numbers = np.arange(event + 1, event + length + 1)
    return np.array([edges[n] - fit_value(line, n) for n in numbers])


def carry_hit(carry, plain, scale, nominal):
    """Largest departure (s) of a carry's response from a plain step's.

    Both responses start at the edge that captured the step.  The plain
    step, times SCALE (the ratio of the two steps' static currents, near
    NOMINAL, the ratio of their codes), is the trend that a clean carry
    follows; the figure is the carry's largest distance from it.
    """
    carry = np.asarray(carry, dtype=float)
    plain = np.asarray(plain, dtype=float)
    if carry.size != plain.size or carry.size == 0:
        raise SpiceError(f"responses of {carry.size} and {plain.size} edges")
    if not (np.isfinite(scale) and 0.25 < scale / nominal < 4):
        raise SpiceError(f"the carry's current step is {scale:.3g} times a plain "
                         f"step's, not near {nominal:.3g}")
    return float(np.max(np.abs(carry - scale * plain)))


def nominal_scales(codes=CARRY_CODES):
    """Code ratios of the carry up and back down over the plain step."""
    start, carry, _, plain = codes
    return (carry - start) / (plain - start), (start - carry) / (plain - start)


def step_scales(currents, codes=CARRY_CODES):
    """Carry steps over the plain step, from static currents.

    CODES are the carry run's codes: start, carry, back and plain step.
    Returns the ratios for the carry up (start to carry) and back down.
    """
    start, carry, _, plain_code = codes
    for code in (start, carry, plain_code):
        if code not in currents:
            raise SpiceError(f"no static current for code {code}")
    plain = currents[plain_code] - currents[start]
    if not plain < 0:
        raise SpiceError(f"the plain step down moved Iout by {plain:.3g} A")
    up = currents[carry] - currents[start]
    return up / plain, -up / plain


def static_pairs():
    """Code pairs whose currents must rise: binary weights, unit boundaries."""
    pairs = [((1 << b) - 1, 1 << b) for b in range(6)]
    pairs += [(64 * k - 1, 64 * k) for k in range(1, 16)]
    return pairs


def static_codes():
    """Codes of the static pairs, the ends and the carry run's codes."""
    return sorted({c for pair in static_pairs() for c in pair}
                  | set(CARRY_CODES) | {CODE_MAX})


def monotonic(currents, lsb):
    """(1 or 0, smallest step in LSB) over the static pairs.

    CURRENTS maps a code to its measured Iout (A); LSB is the nominal step.
    """
    if not lsb > 0:
        raise SpiceError(f"nominal step {lsb} A is not positive")
    steps = []
    for low, high in static_pairs():
        if low not in currents or high not in currents:
            raise SpiceError(f"no current for codes {low} and {high}")
        steps.append((currents[high] - currents[low]) / lsb)
    smallest = min(steps)
    return (1 if smallest > 0 else 0), smallest


def settled_value(wave, vector, end, before=CHECK_BEFORE):
    """Value of VECTOR at END and its change since END - BEFORE."""
    t = wave["time"]
    if end > t[-1] or end - before < t[0]:
        raise SpiceError(f"{end * 1e9:.3f} ns is outside the run")
    at_end = float(np.interp(end, t, wave[vector]))
    earlier = float(np.interp(end - before, t, wave[vector]))
    return at_end, at_end - earlier


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class TooSlow(SpiceError):
    """The ring was too slow for a run's windows; PERIOD is what it showed."""

    def __init__(self, message, period):
        super().__init__(message)
        self.period = period


def shown_period(edges):
    """Period (s) of the last rising edges of a run, for timing a retry."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise SpiceError(f"{edges.size} ph0 edges give no period to retry with")
    return float(np.median(np.diff(edges[-3:])))


def with_retry(run, corner, period, *args):
    """RUN(corner, period, *ARGS), once more at the period shown if too slow."""
    for attempt in range(RETRIES + 1):
        try:
            return run(corner, period, *args)
        except TooSlow as slow:
            if attempt == RETRIES or not slow.period > period:
                raise
            print(f"{run.__name__}: {slow}; run again at a "
                  f"{slow.period * 1e9:.3f} ns period", file=sys.stderr)
            period = slow.period * (1 + MARGIN / 4)


def edge_window(edges, skip, count, before, what):
    """Edges SKIP to SKIP + COUNT - 1 of EDGES, all earlier than BEFORE."""
    edges = np.asarray(edges, dtype=float)
    read = edges[skip:skip + count]
    if read.size < count or read[-1] >= before:
        early = edges[edges < before]
        raise TooSlow(f"{min(read.size, np.count_nonzero(read < before))} of "
                      f"{count} ph0 edges after the first {skip} {what}",
                      shown_period(early if early.size > 1 else edges))
    return read


def fast_times(period):
    """Trim fall, request and stop times of the fast run for a ring PERIOD."""
    fall = EN_AT + (FAST_SKIP + LOCK_EDGES) * LOCK_SLOWER * period
    go = fall + (TRIM_SETTLE + FAST_EDGES + 1) * period
    return fall, go, go + FAST_AFTER * period


def run_fast(corner, period=FAST_PERIOD):
    """Code 1023 at trims 32 (the fastest ring in LOCK) and at trims 0 (the
    fastest of all), then a latest launch of every line.

    All 22 code lines fall and p rises, launched on ph5 (later than the 1.5 ns
    at which the logic's code settles), and must be captured on the next ph0.
    Returns the frequencies at trims 0 and 32, the launch's lead after ph0,
    1 if every line was captured right, the latest capture and the DAC's
    power at trims 0.
    """
    vdd = corner.vdd
    fall, go, stop = fast_times(period)
    start = levels(CODE_MAX)
    code_lines = [line for line in LINES[1:] if start[line]]
    logic = launcher("go", "ph5", [(0, 1), (go, 0)], code_lines + ["p"],
                     sync="ph1", invert=("p",), buffered=True)
    body = netlist(vdd, CODE_MAX, logic=logic, starts=[("go", 1)], trim_fall=fall)
    vectors = ["v(ph0)", "v(b0)", "i(vdac)", "i(vout)"] + [f"v(xdac.q{line})" for line in LINES]
    wave = run_wave(corner, "ring_dac_fast", body, stop, STEP_MAX, vectors)

    edges = rises(wave, "v(ph0)", vdd / 2, EN_AT)
    lock = edge_window(edges, FAST_SKIP, LOCK_EDGES, fall, "at code 1023 and trims 32")
    after = edges[edges > fall + TRIM_SETTLE * period]
    read = edge_window(after, 0, FAST_EDGES + 1, go, "before the launch at code 1023")
    launch = first_cross(wave, "v(b0)", vdd / 2, go)
    captures = []
    for line in LINES:
        try:
            captures.append(first_cross(wave, f"v(xdac.q{line})", vdd / 2, launch))
        except SpiceError:
            captures.append(float(wave["time"][-1]))
    lead, good, latest = capture_check(edges, launch, captures)
    if lead < LAUNCH_LATE:
        raise SpiceError(f"the lines changed {lead * 1e9:.3f} ns after ph0, "
                         f"earlier than {LAUNCH_LATE * 1e9:g} ns")
    power = window_power(wave, read[0], read[-1], vdd)
    return frequency(read), frequency(lock), lead, good, latest, power


def run_slow(corner, period=SLOW_PERIOD):
    """Code 0 and trims 63: slowest ring."""
    stop = EN_AT + (SLOW_SKIP + SLOW_EDGES - 1 + MARGIN) * period
    body = netlist(corner.vdd, 0, trims=TRIM_MAX)
    wave = run_wave(corner, "ring_dac_slow", body, stop, STEP_MAX, ["v(ph0)"])
    edges = rises(wave, "v(ph0)", corner.vdd / 2, EN_AT)
    read = edge_window(edges, SLOW_SKIP, SLOW_EDGES, stop, "at code 0 and trims 63")
    return frequency(read)


def carry_unit(codes=CARRY_CODES):
    """Thermometer line that turns on in the carry CODES[0] to CODES[1]."""
    below, above = levels(codes[0]), levels(codes[1])
    turned = [f"u{k}" for k in range(15) if above[f"u{k}"] > below[f"u{k}"]]
    if len(turned) != 1 or any(above[f"b{b}"] for b in range(6)):
        raise ValueError(f"{codes[0]} to {codes[1]} is not a carry into one unit")
    return turned[0]


def carry_times(period):
    """Request times of the carry run's three events and its stop, for PERIOD."""
    first = EN_AT + (CARRY_SKIP + LSB_EDGES + MARGIN - 2) * period
    events = [first + i * CARRY_GAP * period for i in range(3)]
    tail = max(RESPONSE, LSB_SKIP + LSB_EDGES - 1)
    return events, events[-1] + (CARRY_LEAD + tail + MARGIN) * period


def carry_groups(codes=CARRY_CODES):
    """Code lines of the carry run grouped by their levels through CODES.

    Returns (name, lines, levels) for every group of lines that change, in
    port order; lines of one group share a launcher.
    """
    groups = {}
    for line in LINES[1:]:
        trace = tuple(levels(code)[line] for code in codes)
        if len(set(trace)) > 1:
            groups.setdefault((line[0], trace), []).append(line)
    return [(f"l{lines[0]}", lines, trace) for (_, trace), lines in groups.items()]


def event_lines(codes=CARRY_CODES):
    """For each event of CODES, the first code line that changes in it."""
    lines = []
    for before, after in zip(codes, codes[1:]):
        old, new = levels(before), levels(after)
        changed = [line for line in LINES[1:] if old[line] != new[line]]
        if not changed:
            raise ValueError(f"{before} to {after} changes no line")
        lines.append(changed[0])
    return lines


def carry_logic(period=CARRY_PERIOD, codes=CARRY_CODES):
    """Launchers of the carry run, one for each group of code lines."""
    times, _ = carry_times(period)
    logic, starts = [], []
    for name, lines, trace in carry_groups(codes):
        steps = [(0.0 if i == 0 else times[i - 1], level) for i, level in enumerate(trace)]
        logic += launcher(name, GROUP_PHASE[lines[0][0]], steps, lines)
        starts.append((name, trace[0]))
    return logic, starts


def carry_events(edges, captures):
    """Numbers of the edges that captured each event and the response length.

    CAPTURES are the times the DAC register changed, in order.  Every event
    needs FIT_BEFORE edges up to it and RESPONSE edges after it before the
    next, and the last one LSB_SKIP + LSB_EDGES - 1 after it.
    """
    events = [event_edge(edges, t) for t in captures]
    if any(b <= a for a, b in zip(events, events[1:])):
        raise SpiceError(f"events out of order at edges {events}")
    first = events[0] - max(FIT_BEFORE, LSB_EDGES) + 1
    if first < CARRY_SKIP:
        raise TooSlow(f"the first event at edge {events[0]} leaves too few "
                      f"settled edges before it", shown_period(edges[:events[0] + 1]))
    gaps = [b - a for a, b in zip(events, events[1:])]
    gaps.append(len(edges) - 1 - events[-1])
    if min(gaps[:-1]) < RESPONSE or gaps[-1] < max(RESPONSE, LSB_SKIP + LSB_EDGES - 1):
        raise TooSlow(f"{gaps} ph0 edges after the events of the carry run",
                      shown_period(edges))
    return events


def lsb_step(f_before, f_after, steps=1):
    """Frequency step of one LSB as a percentage of the mean frequency."""
    if not (f_before > 0 and f_after > 0):
        raise SpiceError(f"frequencies {f_before:.4g} and {f_after:.4g} Hz")
    return (f_before - f_after) / steps / ((f_before + f_after) / 2) * 100


def near_target(f):
    """Whether frequency F lies within TARGET_SPAN of TARGET_HZ."""
    return abs(f / TARGET_HZ - 1) <= TARGET_SPAN


def run_carry(corner, period=CARRY_PERIOD, codes=CARRY_CODES):
    """Carry up, carry back and plain step down of CODES, p toggling.

    Returns the responses of ph0 to the three steps, the frequencies before
    the first step and after the last, and the DAC's power and the phase
    buffers' skew before the first step.
    """
    vdd = corner.vdd
    carry_unit(codes)
    logic, starts = carry_logic(period, codes)
    times, stop = carry_times(period)
    body = netlist(vdd, codes[0], trims=CARRY_TRIMS, toggle_p=True, logic=logic,
                   starts=starts)
    watched = [f"v(xdac.q{line})" for line in event_lines(codes)]
    vectors = ["v(ph0)"] + sorted(set(watched)) + ["i(vdac)", "i(vout)"]
    vectors += [f"v(ph{k})" for k in range(1, PHASES)] + [f"v(n{k})" for k in range(PHASES)]
    wave = run_wave(corner, "ring_dac_carry", body, stop, STEP_FINE, vectors)

    # edge that captured each step
    edges = rises(wave, "v(ph0)", vdd / 2, EN_AT)
    captures = [first_cross(wave, vector, vdd / 2, at) for vector, at in zip(watched, times)]
    events = carry_events(edges, captures)
    responses = [response(edges, e, RESPONSE) for e in events]

    # settled frequencies at the start code and after the plain step
    before = edges[events[0] - LSB_EDGES + 1:events[0] + 1]
    tail = edges[events[-1] + LSB_SKIP:events[-1] + LSB_SKIP + LSB_EDGES]
    f_high, f_low = frequency(before), frequency(tail)

    power = window_power(wave, before[0], before[-1], vdd)
    skew = buffer_skew(wave, vdd, before[0], before[-1])
    return responses, f_high, f_low, power, skew


def boundary_near_target(f, code, currents):
    """Unit boundary whose code gives about TARGET_HZ, from F at CODE.

    CURRENTS are static currents (A) by code; the frequency is taken to grow
    as Iout to FREQ_POWER.
    """
    codes = sorted(currents)
    values = [currents[c] for c in codes]
    if any(b <= a for a, b in zip(values, values[1:])):
        raise SpiceError("the static currents do not rise with code")
    if not f > 0:
        raise SpiceError(f"no frequency at code {code}")
    want = np.interp(code, codes, values) * (TARGET_HZ / f) ** (1 / FREQ_POWER)
    target = float(np.interp(want, values, codes))
    return int(min(CODE_MAX - 63, max(64, 64 * round(target / 64))))


def trapezoid(y, x):
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


def window_power(wave, t0, t1, vdd):
    """DAC power (W) between T0 and T1: its supply, reference and output."""
    t = wave["time"]
    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < 2:
        raise SpiceError("no samples in the power window")
    supply = -trapezoid(wave["i(vdac)"][inside], t[inside]) / (t1 - t0)
    output = trapezoid(wave["i(vout)"][inside], t[inside]) / (t1 - t0)
    return vdd * (supply + IREF + output)


def buffer_skew(wave, vdd, t0, t1):
    """Spread (s) of the phase buffers' mean rising delays from n(k) to ph(k)."""
    delays = []
    for k in range(PHASES):
        node = rises(wave, f"v(n{k})", vdd / 2, t0)
        node = node[node < t1]
        out = rises(wave, f"v(ph{k})", vdd / 2, t0)
        if node.size < 2 or out.size < node.size:
            raise SpiceError(f"n{k} and ph{k} give no delay")
        delays.append(np.mean([out[out > t][0] - t for t in node]))
    return max(delays) - min(delays)


def run_static(corner, codes=None):
    """Iout at every static code, ring held, DAC clocked from the bench."""
    codes = codes or static_codes()
    changes = sweep_changes(codes, DWELL)
    clock = [i * DWELL + CLOCK_LAG for i in range(len(codes))]
    body = netlist(corner.vdd, codes[0], changes=changes, hold=True, clock=clock,
                   high=DWELL - CLOCK_LAG)
    # Trapezoidal steps of a few ns ring by 10 LSB on the held DAC; Gear damps
    # them and leaves the settled currents as they are.
    body += "\n.option method=gear"
    stop = len(codes) * DWELL
    wave = run_wave(corner, "ring_dac_static", body, stop, STATIC_MAX, ["i(vout)"])
    currents, drifts = {}, {}
    for i, code in enumerate(codes):
        currents[code], drifts[code] = settled_value(wave, "i(vout)", (i + 1) * DWELL - GRID)
    return currents, drifts


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def in_pairs(jobs):
    """Run the (function, args) JOBS two at a time; results in order."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(job, *args) for job, *args in jobs]
        return [f.result() for f in futures]


def bench(corner):
    carry, (currents, drifts) = in_pairs(
        [(with_retry, run_carry, corner, CARRY_PERIOD), (run_static, corner)])
    jobs = [(with_retry, run_fast, corner, FAST_PERIOD),
            (with_retry, run_slow, corner, SLOW_PERIOD)]

    # LSB and power are read near 250 MHz
    codes = CARRY_CODES
    if not near_target(carry[1]):
        codes = carry_codes(boundary_near_target(carry[1], codes[0], currents))
        print(f"carry run at {carry[1] / 1e6:.1f} MHz; run again at "
              f"{codes[0]} to {codes[1]}", file=sys.stderr)
        jobs += [(with_retry, run_carry, corner, 1 / TARGET_HZ, codes),
                 (run_static, corner, sorted(set(codes)))]
    results = in_pairs(jobs)
    fast, f_min = results[:2]
    if len(results) > 2:
        carry = results[2]
        currents.update(results[3][0])
        drifts.update(results[3][1])
    responses, f_high, f_low, power, skew = carry
    f_max, f_lock_max, lead, good, latest, power_fmax = fast
    for f in (f_high, f_low):
        if not near_target(f):
            raise SpiceError(f"the carry run's ring ran at {f / 1e6:.1f} MHz, more "
                             f"than {TARGET_SPAN:.0%} from {TARGET_HZ / 1e6:g} MHz")
    lsb_pct = lsb_step(f_high, f_low, codes[0] - codes[-1])

    # static sweep, trusted only once settled
    nominal = (currents[CODE_MAX] - currents[0]) / CODE_MAX
    drift = max(abs(d) for d in drifts.values()) / nominal
    if drift > DRIFT_MAX:
        raise SpiceError(f"Iout still moves {drift:.3g} LSB in the last "
                         f"{CHECK_BEFORE * 1e9:g} ns of a {DWELL * 1e9:g} ns dwell")
    flag, smallest = monotonic(currents, nominal)

    # carry hits against the plain step, scaled by the static steps
    up, down, plain = responses
    scale_up, scale_down = step_scales(currents, codes)
    nominal_up, nominal_down = nominal_scales(codes)
    hits = [carry_hit(up, plain, scale_up, nominal_up),
            carry_hit(down, plain, scale_down, nominal_down)]

    spicerun.emit({
        "f_min_mhz": f_min / 1e6,
        "f_max_mhz": f_max / 1e6,
        "f_lock_max_mhz": f_lock_max / 1e6,
        "f_carry_mhz": f_high / 1e6,
        "lsb_pct": lsb_pct,
        "dac_monotonic": flag,
        "dac_step_min_lsb": smallest,
        "static_drift_lsb": drift,
        "iout_min_ua": currents[0] * 1e6,
        "iout_max_ua": currents[CODE_MAX] * 1e6,
        "dac_power_mw": power * 1e3,
        "dac_power_fmax_mw": power_fmax * 1e3,
        "phase_hit_ps": max(hits) * 1e12,
        "phase_hit_up_ps": hits[0] * 1e12,
        "phase_hit_down_ps": hits[1] * 1e12,
        "capture_ok": good,
        "capture_lead_ns": lead * 1e9,
        "capture_delay_ns": latest * 1e9,
        "buffer_skew_ps": skew * 1e12,
    })


if __name__ == "__main__":
    spicerun.main(bench)
