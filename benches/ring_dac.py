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
TARGET_HZ = 250e6
LSB_SPAN  = 8

# ring decks: step cap, first edge read
# A 100 ps cap leaves the ring's edges about 10 ps of period noise, enough for
# a frequency over several periods; the carry run needs edges to 1 ps.
STEP_MAX  = 100e-12
STEP_FINE = 25e-12
SETTLE    = 12e-9

# fastest ring and capture: edges read before the launch, the launch itself
FAST_EDGES   = 4
FAST_GO      = 28e-9
FAST_STOP    = 37e-9
LAUNCH_LATE  = 1.5e-9

# slowest ring
SLOW_SETTLE  = 20e-9
SLOW_EDGES   = 4
SLOW_STOP    = 74e-9

# carry run: code after each event, event times, edges fitted before an event
# The DAC's output settles with a time constant of 8 ns at tt and 13 ns at ss,
# so a step 34 ns after the last leaves a few percent of its tail in the fit.
CARRY_CODES  = (511, 512, 511, 510)
CARRY_TRIMS  = TRIM_MID
CARRY_FIRST  = 33e-9
CARRY_GAP    = 34e-9
FIT_BEFORE   = 4

# step run for the LSB and the power near 250 MHz
LSB_AT       = 34e-9
LSB_SETTLE   = 12e-9
LSB_STOP     = 70e-9
LSB_EDGES    = 4
LSB_TRIES    = 2

# Near 250 MHz the ring's frequency grows about as Iout to this power (ring_dac
# runs at mid trims); it only places the first try of the LSB run.
FREQ_POWER   = 0.7

# static sweep: dwell per code, clock after the change, settling check
# A 63-unit jump overshoots by about 10 LSB and decays with the same time
# constants, so 120 ns leaves under 0.02 LSB; 40 ns left up to 0.6 LSB.
DWELL        = 120e-9
CLOCK_LAG    = 1e-9
CLOCK_HIGH   = 1e-9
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
BIAS_GUESS = (".nodeset v(iref)=0.59 v(xdac.sum)=0.46 v(xdac.spill)=0.46 "
              "v(xdac.go)=1.19 v(xdac.gd)=1.12 v(ictl)=0.87 v(iout)=0.87")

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


def netlist(vdd, code, trims=TRIM_MID, changes=None, hold=False, clock=None,
            toggle_p=False, logic=(), starts=()):
    """Ring, DAC, phase buffers and lane load.

    CHANGES maps a code line to its (time, level) list.  HOLD keeps the ring
    stopped.  CLOCK, a list of rise times, clocks the DAC from the bench in
    place of ph0.  TOGGLE_P drives p from a kit flop on ph0 that toggles every
    period, as the logic does.  LOGIC holds extra deck lines (bench flops)
    and STARTS the (launcher, level) pairs whose flops start at a level.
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
    bits = " ".join("vdd" if b else "vss" for b in ringsim.trim_levels(trims))
    for _ in range(PHASES):
        add("+      " + bits)
    add("+      vring vss ring_vco")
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
            fall = t + CLOCK_HIGH
            points += [f"{t * 1e9:.4f}n", "0", f"{(t + EDGE) * 1e9:.4f}n", "{vdd}",
                       f"{fall * 1e9:.4f}n", "{vdd}", f"{(fall + EDGE) * 1e9:.4f}n", "0"]
        add(f"Vck    ckx    vss    pwl({' '.join(points)})")
        lines += kit_pair("ck", "ckx", "ck")
        add("")

    add("* phase buffers")
    add("XBUF   n0 n1 n2 n3 n4 n5 n6 n7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7")
    add("+      vbuf vss phase_buf")
    add("")

    add("* lane load")
    for k in range(PHASES):
        add(f"Cload{k} ph{k}   vss    {ringsim.PHASE_LOAD_FF[k]:.4g}f")
    add("")

    flops = dac_flops(code)
    for name, level in starts:
        flops[f"xs{name}"] = (f"{name}s", level)
        flops[f"xl{name}"] = (f"{name}q", level)
    add(flop_state(flops, vdd))
    add(BIAS_GUESS)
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
    """Transient, waveform file of VECTORS, extra lines, rusage."""
    lines = [".control", "set num_threads=1", "set wr_singlescale",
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


def carry_hit(carry, plain, scale):
    """Largest departure (s) of a carry's response from a plain step's.

    Both responses start at the edge that captured the step.  The plain
    one-code step, times SCALE (the ratio of the two steps' static currents),
    is the trend that a clean carry follows; the figure is the carry's
    largest distance from it.
    """
    carry = np.asarray(carry, dtype=float)
    plain = np.asarray(plain, dtype=float)
    if carry.size != plain.size or carry.size == 0:
        raise SpiceError(f"responses of {carry.size} and {plain.size} edges")
    if not (np.isfinite(scale) and 0.25 < abs(scale) < 4):
        raise SpiceError(f"the carry's current step is {scale:.3g} times a plain step's")
    return float(np.max(np.abs(carry - scale * plain)))


def step_scales(currents):
    """Carry steps over the plain step 511 to 510, from static currents.

    Returns the ratios for the carry up (511 to 512) and down (512 to 511).
    """
    for code in (510, 511, 512):
        if code not in currents:
            raise SpiceError(f"no static current for code {code}")
    plain = currents[510] - currents[511]
    if not plain < 0:
        raise SpiceError(f"the plain step down moved Iout by {plain:.3g} A")
    up = currents[512] - currents[511]
    return up / plain, -up / plain


def static_pairs():
    """Code pairs whose currents must rise: binary weights, unit boundaries."""
    pairs = [((1 << b) - 1, 1 << b) for b in range(6)]
    pairs += [(64 * k - 1, 64 * k) for k in range(1, 16)]
    return pairs


def static_codes():
    """Codes of the static pairs, the ends and 510, the carry run's plain step."""
    return sorted({c for pair in static_pairs() for c in pair} | {510, CODE_MAX})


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

def run_fast(corner):
    """Code 1023 and trims 0: fastest ring, then a latest launch of every line.

    All 22 code lines fall and p rises, launched on ph5 (later than the 1.5 ns
    at which the logic's code settles), and must be captured on the next ph0.
    """
    vdd = corner.vdd
    start = levels(CODE_MAX)
    code_lines = [line for line in LINES[1:] if start[line]]
    logic = launcher("go", "ph5", [(0, 1), (FAST_GO, 0)], code_lines + ["p"],
                     sync="ph1", invert=("p",), buffered=True)
    body = netlist(vdd, CODE_MAX, trims=0, logic=logic, starts=[("go", 1)])
    vectors = ["v(ph0)", "v(b0)", "i(vdac)", "i(vout)"] + [f"v(xdac.q{line})" for line in LINES]
    wave = run_wave(corner, "ring_dac_fast", body, FAST_STOP, STEP_MAX, vectors)

    edges = rises(wave, "v(ph0)", vdd / 2)
    read = edges[edges > SETTLE][:FAST_EDGES + 1]
    if read.size < FAST_EDGES + 1 or read[-1] >= FAST_GO:
        raise SpiceError(f"{read.size} ph0 edges between {SETTLE * 1e9:g} and "
                         f"{FAST_GO * 1e9:g} ns at code 1023")
    launch = first_cross(wave, "v(b0)", vdd / 2, FAST_GO)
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
    return frequency(read), lead, good, latest, power


def run_slow(corner):
    """Code 0 and trims 63: slowest ring."""
    body = netlist(corner.vdd, 0, trims=TRIM_MAX)
    wave = run_wave(corner, "ring_dac_slow", body, SLOW_STOP, STEP_MAX, ["v(ph0)"])
    edges = rises(wave, "v(ph0)", corner.vdd / 2, SLOW_SETTLE)
    if edges.size < SLOW_EDGES:
        raise SpiceError(f"{edges.size} ph0 edges after {SLOW_SETTLE * 1e9:g} ns "
                         f"at code 0 and trims 63")
    return frequency(edges[:SLOW_EDGES])


def carry_logic():
    """Launchers of the carry run: b0, b1 to b5 and u7 in their two groups."""
    steps = {"b0": [], "b1": [], "u7": []}
    for i, code in enumerate(CARRY_CODES):
        now = levels(code)
        at = 0.0 if i == 0 else CARRY_FIRST + (i - 1) * CARRY_GAP
        for line in steps:
            steps[line].append((at, now[line]))
    logic = launcher("lb0", GROUP_PHASE["b"], steps["b0"], ["b0"])
    logic += launcher("lb1", GROUP_PHASE["b"], steps["b1"], [f"b{b}" for b in range(1, 6)])
    logic += launcher("lu7", GROUP_PHASE["u"], steps["u7"], ["u7"])
    starts = [(name, steps[line][0][1]) for name, line in
              (("lb0", "b0"), ("lb1", "b1"), ("lu7", "u7"))]
    return logic, starts


def run_carry(corner):
    """Carry 511 to 512, carry back to 511 and plain step to 510, p toggling.

    Returns the responses of ph0 to the three steps and the ring's frequency
    at 511 and 510.
    """
    vdd = corner.vdd
    logic, starts = carry_logic()
    body = netlist(vdd, CARRY_CODES[0], trims=CARRY_TRIMS, toggle_p=True, logic=logic,
                   starts=starts)
    stop = CARRY_FIRST + (len(CARRY_CODES) - 1) * CARRY_GAP
    vectors = ["v(ph0)", "v(xdac.qu7)", "v(xdac.qb0)"]
    wave = run_wave(corner, "ring_dac_carry", body, stop, STEP_FINE, vectors)

    # edge that captured each step
    edges = rises(wave, "v(ph0)", vdd / 2, SETTLE)
    events = []
    for i, vector in enumerate(["v(xdac.qu7)", "v(xdac.qu7)", "v(xdac.qb0)"]):
        after = CARRY_FIRST + (i - 0.5) * CARRY_GAP
        events.append(event_edge(edges, first_cross(wave, vector, vdd / 2, after)))
    ends = events[1:] + [edges.size - 1]
    length = min(b - a for a, b in zip(events, ends))
    responses = [response(edges, e, length) for e in events]

    # settled frequencies at 511, before the first step, and 510, at the end
    before = np.arange(events[0] - FIT_BEFORE + 1, events[0] + 1)
    f511 = 1 / fit_edges(before, edges[before])[1]
    tail = np.arange(edges.size - FIT_BEFORE, edges.size)
    f510 = 1 / fit_edges(tail, edges[tail])[1]

    return responses, f511, f510


def lsb_centre(points, currents):
    """Code whose static current gives TARGET_HZ at mid trims.

    POINTS are (code, frequency) pairs measured at mid trims.  With one
    point the frequency is taken to grow as Iout to FREQ_POWER, with two it
    is a line through both; the code is then read from the static CURRENTS.
    """
    codes = sorted(currents)
    values = [currents[c] for c in codes]
    if any(b <= a for a, b in zip(values, values[1:])):
        raise SpiceError("the static currents do not rise with code")
    if len(points) == 1:
        (code, f), = points
        want = np.interp(code, codes, values) * (TARGET_HZ / f) ** (1 / FREQ_POWER)
    else:
        (c1, f1), (c2, f2) = points[-2:]
        i1, i2 = np.interp([c1, c2], codes, values)
        if f1 == f2 or i1 == i2:
            raise SpiceError(f"codes {c1} and {c2} give no slope")
        want = i1 + (TARGET_HZ - f1) * (i2 - i1) / (f2 - f1)
    centre = int(round(float(np.interp(want, values, codes))))
    return min(CODE_MAX - LSB_SPAN, max(LSB_SPAN, centre))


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


def run_lsb(corner, centre):
    """Codes centre - 8 and centre + 8 in one run: LSB, power, buffer skew."""
    vdd = corner.vdd
    low, high = centre - LSB_SPAN, centre + LSB_SPAN
    changes = sweep_changes([low, high], LSB_AT)
    body = netlist(vdd, low, trims=TRIM_MID, changes=changes)
    vectors = ["i(vdac)", "i(vout)"] + [f"v(ph{k})" for k in range(PHASES)]
    vectors += [f"v(n{k})" for k in range(PHASES)]
    wave = run_wave(corner, "ring_dac_lsb", body, LSB_STOP, STEP_FINE, vectors)

    edges = rises(wave, "v(ph0)", vdd / 2)
    before = edges[(edges > SETTLE) & (edges < LSB_AT)][-(LSB_EDGES + 1):]
    after = edges[edges > LSB_AT + LSB_SETTLE][:LSB_EDGES + 1]
    if before.size < LSB_EDGES + 1 or after.size < LSB_EDGES + 1:
        raise SpiceError(f"{before.size} and {after.size} ph0 edges around the step")
    f_low, f_high = frequency(before), frequency(after)
    lsb_pct = (f_high - f_low) / (2 * LSB_SPAN) / ((f_low + f_high) / 2) * 100
    power = (window_power(wave, before[0], before[-1], vdd)
             + window_power(wave, after[0], after[-1], vdd)) / 2
    return f_low, f_high, lsb_pct, power, buffer_skew(wave, vdd, after[0], after[-1])


def near_target(f_low, f_high):
    """Whether F_LOW and F_HIGH bracket TARGET_HZ within 5 %."""
    return f_low < TARGET_HZ * 1.05 and f_high > TARGET_HZ * 0.95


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


def run_static(corner):
    """Iout at every static code, ring held, DAC clocked from the bench."""
    codes = static_codes()
    changes = sweep_changes(codes, DWELL)
    clock = [i * DWELL + CLOCK_LAG for i in range(len(codes))]
    body = netlist(corner.vdd, codes[0], changes=changes, hold=True, clock=clock)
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
    (responses, f511, _), (currents, drifts) = in_pairs(
        [(run_carry, corner), (run_static, corner)])

    # LSB near 250 MHz; a second try starts from the first one's frequency
    points = [(511, f511)]
    for attempt in range(LSB_TRIES):
        centre = lsb_centre(points, currents)
        print(f"lsb measured around code {centre}", file=sys.stderr)
        jobs = [(run_lsb, corner, centre)]
        if attempt == 0:
            jobs += [(run_fast, corner), (run_slow, corner)]
            (f_low, f_high, lsb_pct, power, skew), fast, f_min = in_pairs(jobs)
        else:
            (f_low, f_high, lsb_pct, power, skew), = in_pairs(jobs)
        if near_target(f_low, f_high):
            break
        points.append((centre, (f_low + f_high) / 2))
    else:
        raise SpiceError(f"no code near {TARGET_HZ / 1e6:g} MHz in {LSB_TRIES} runs: "
                         f"{f_low / 1e6:.1f}..{f_high / 1e6:.1f} MHz at code {centre}")
    f_max, lead, good, latest, power_fmax = fast

    # static sweep, trusted only once settled
    nominal = (currents[CODE_MAX] - currents[0]) / CODE_MAX
    drift = max(abs(d) for d in drifts.values()) / nominal
    if drift > DRIFT_MAX:
        raise SpiceError(f"Iout still moves {drift:.3g} LSB in the last "
                         f"{CHECK_BEFORE * 1e9:g} ns of a {DWELL * 1e9:g} ns dwell")
    flag, smallest = monotonic(currents, nominal)

    # carry hits against the plain step, scaled by the static steps
    up, down, plain = responses
    scale_up, scale_down = step_scales(currents)
    hits = [carry_hit(up, plain, scale_up), carry_hit(down, plain, scale_down)]

    spicerun.emit({
        "f_min_mhz": f_min / 1e6,
        "f_max_mhz": f_max / 1e6,
        "f_carry_mhz": f511 / 1e6,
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
