# ------------------------------------------------------------------------------
# blockparams.py   block runs that set the model's parameters
# ------------------------------------------------------------------------------
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

import measure
import ringsim
import spicerun
from spicerun import SpiceError

PHASES    = 8
TRIM_BITS = 6
TRIM_MID  = 32
REF_MHZ   = 250.0
UI        = 500e-12
PERIOD    = 4e-9

# ------------------------------------------------------------------------------
# Ring runs
# ------------------------------------------------------------------------------
# Three transients in one session, each from its own operating point: a code
# step in mid-run leaves the DAC's regulated cascodes ringing for 30 to 50 ns,
# while a start from the operating point settles to 0.1 % in four periods.
#   high   code 1023, one period after the first
#   low    code 0, half a period after the first
#   lock   code 528 (262 to 274 MHz at the three corners, about 70 to 150
#          codes above 250 MHz): two periods at p = 0 for the table, the
#          node offsets and the frequency, then p = 1, then
#          with p = 1 the trim pattern of ringsim, read on its last two
#          periods, half a period clear of the trim edge (the node that is
#          switching when the trims move is kicked), which gives the trim
#          response and the banks' step
#
# The DAC's register is clocked by ph0, which is low at the operating point,
# so its flops come out of it in either state (code 0 for a deck set to
# 1023), and the set code then reaches the ring only after the slow settling.
# Each run's operating point therefore holds the register at the run's code,
# as if an earlier ph0 edge had loaded it (.ic).

HIGH_CODE     = 1023
LOW_CODE      = 0
LOCK_CODE     = 528
HIGH_STOP_NS  = 10.5
LOW_STOP_NS   = 14.0
BASE_STOP_NS  = 23.0       # end of the two lock periods measured
P_NS          = 11.5       # p = 1 before the trim pattern
PATTERN_NS    = 15.0       # two periods and the clearance, periods up to 6 ns
PATTERN_PERIODS = 2
CLEAR         = 0.45       # of a period between the trim edge and a reading
LINE_EDGE_NS  = 0.08
REGISTER      = ["qp"] + [f"qb{b}" for b in range(6)] + [f"qu{u}" for u in range(15)]


def p_start():
    return BASE_STOP_NS


def pattern_start():
    return p_start() + P_NS


def lock_stop():
    return pattern_start() + PATTERN_NS


def share_matrix(share):
    """Circulant matrix S: S[j, m] = share[(j - m) mod 8], node j from bank m."""
    share = np.asarray(share, dtype=float)
    return np.array([[share[(j - m) % PHASES] for m in range(PHASES)]
                     for j in range(PHASES)])


def bit_weights(response):
    """Own bit weights [bank, bit] (ps) and shares from the trim response."""
    response = np.asarray(response, dtype=float)
    weights = np.tile(response[0] * 2.0 ** np.arange(TRIM_BITS), (PHASES, 1))
    return weights, response / response[0]


def line_pwl(levels, times):
    """PWL of a line that takes LEVELS[i] (0 or 1) from TIMES[i] (ns) on."""
    points = [f"0 {'{vdd}' if levels[0] else '0'}"]
    for i in range(1, len(levels)):
        if levels[i] != levels[i - 1]:
            before = "{vdd}" if levels[i - 1] else "0"
            after = "{vdd}" if levels[i] else "0"
            points.append(f"{times[i]:.4f}n {before}")
            points.append(f"{times[i] + LINE_EDGE_NS:.4f}n {after}")
    return "pwl(" + " ".join(points) + ")"


def lock_schedule():
    """(start ns, p, trims) of every segment of the lock run."""
    mid = (TRIM_MID,) * PHASES
    return [(0.0, 0, mid), (p_start(), 1, mid), (pattern_start(), 1, ringsim.TRIM_PATTERN)]


def code_params(code):
    """Level parameter (0 or 1) of every code line, by parameter name."""
    levels = ringsim.line_levels(code)
    return {f"lv_{name[1:].lower()}": bit for name, bit in levels.items()
            if name.startswith(("Vb", "Vu"))}


def ring_netlist(code=HIGH_CODE, plan=None):
    """ringsim's ring, DAC, buffers and lane loads.

    Code lines are levels set by parameters, so that a reset can move them
    and the register's initial condition together. Trim and p lines are PWL
    over PLAN, a list of (start ns, p, trims), the lock run's by default.
    """
    plan = plan or lock_schedule()
    times = [start for start, _, _ in plan]
    levels = [ringsim.line_levels(code, p, trims) for _, p, trims in plan]
    stepped = {name for name in levels[0] if name.startswith("Vt") or name == "Vp"}
    rows = [".param " + " ".join(f"{name}={bit}" for name, bit in code_params(code).items())]
    for row in ringsim.netlist(code=code, p=plan[0][1], trims=plan[0][2]).splitlines():
        words = row.split()
        if words and words[0] in stepped:
            name = words[0]
            row = (f"{name:<6} {words[1]:<6} vss    "
                   + line_pwl([lv[name] for lv in levels], times))
        elif words and words[0].startswith(("Vb", "Vu")) and words[0] in levels[0]:
            row = f"{words[0]:<6} {words[1]:<6} vss    {{vdd*lv_{words[1]}}}"
        rows.append(row)
    rows.append("")
    rows.append("* register at the run's code")
    for name in REGISTER:
        level = ("{vdd}" if plan[0][1] else "0") if name == "qp" else f"{{vdd*lv_{name[1:]}}}"
        rows += register_ic(name, level)
    return "\n".join(rows)


def register_ic(name, level, dac="xdac"):
    """Initial condition of one register flop holding LEVEL on its output NAME.

    The slave latch of the kit's dfxtp_1 is the node pair a_891_413# (the
    output's level) and a_1059_315# (its complement). Holding the output
    alone leaves the latch to flip when released, which steps the DAC. DAC
    is the ring_dac instance's path (xlane.xdac in the lane deck).
    """
    flop = f"{dac}.xf{name[1:]}"
    inverse = "0" if level == "{vdd}" else ("{vdd}" if level == "0"
                                             else level.replace("{vdd*", "{vdd-vdd*"))
    return [f".ic v({dac}.{name})={level}",
            f".ic v({flop}.a_891_413#)={level}",
            f".ic v({flop}.a_1059_315#)={inverse}"]


def register_lines(code, p, dac="xdac"):
    """.ic lines holding the whole register at CODE and P."""
    levels = {"qp": p} | {"q" + key[3:]: bit for key, bit in code_params(code).items()}
    lines = []
    for name in REGISTER:
        lines += register_ic(name, "{vdd}" if levels[name] else "0", dac)
    return lines


def check_register(corner, name):
    """Fail when ngspice dropped an initial condition of the register."""
    log = (corner.rundir / f"{name}.log").read_text()
    if "IC on non-existent node" in log:
        raise SpiceError(f"{name}: the DAC register's nodes are not where the deck "
                         f"holds them, see {name}.log")


def ring_control(vdd):
    """The three transients; a reset between them moves the code parameters."""
    waves = [f"v(ph{k})" for k in range(PHASES)]
    lines = [".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames", "set numdgt=17"]
    runs = [("high", HIGH_CODE, HIGH_STOP_NS), ("low", LOW_CODE, LOW_STOP_NS),
            ("lock", LOCK_CODE, lock_stop())]
    before = None
    for name, code, stop in runs:
        if before is not None:
            old, new = code_params(before), code_params(code)
            lines += [f"alterparam {key} = {bit}" for key, bit in new.items()
                      if old[key] != bit]
            lines.append("reset")
        lines.append(f"tran 5p {stop:.4g}n 0 {ringsim.STEP_PS:g}p")
        lines.append(f"wrdata ring_{name}.wave " + " ".join(waves))
        before = code
    lines += ["echo ring_done = 1", "rusage all", ".endc"]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Ring edges
# ------------------------------------------------------------------------------

def phase_edges(wave, vdd):
    """Rising edges at vdd/2 of every phase, merged: (times, phase numbers)."""
    times, labels = [], []
    for k in range(PHASES):
        rises = measure.crossings(wave["time"], wave[f"v(ph{k})"], vdd / 2, "rise")
        times.append(rises)
        labels.append(np.full(rises.size, k))
    times = np.concatenate(times)
    labels = np.concatenate(labels)
    order = np.argsort(times)
    return times[order], labels[order]


def node_delays(times, labels, start, stop, count, last=True):
    """Mean delay into each node over COUNT spacings inside [start, stop].

    A spacing from ph(j) to ph(j+1) is the delay into node j+1. The COUNT
    spacings are the last ones before STOP (or the first after START), and
    must follow the phase order without a gap. Returns an array of PHASES
    delays, NaN for a node that no spacing reached.
    """
    inside = (times >= start) & (times <= stop)
    t, k = times[inside], labels[inside]
    if t.size < count + 1:
        raise SpiceError(f"{t.size} phase edges between {start * 1e9:.3g} and "
                         f"{stop * 1e9:.3g} ns, need {count + 1}")
    if last:
        t, k = t[-(count + 1):], k[-(count + 1):]
    else:
        t, k = t[:count + 1], k[:count + 1]
    if np.any((k[1:] - k[:-1]) % PHASES != 1):
        raise SpiceError(f"phases out of order between {start * 1e9:.3g} and "
                         f"{stop * 1e9:.3g} ns: {k.tolist()}")
    total = np.zeros(PHASES)
    seen = np.zeros(PHASES)
    for delay, node in zip(np.diff(t), k[1:]):
        total[node] += delay
        seen[node] += 1
    with np.errstate(invalid="ignore"):
        return np.where(seen > 0, total / np.maximum(seen, 1), np.nan)


class Ring(NamedTuple):
    dac_code:    list
    dac_mhz:     list
    kp_mhz:      float
    node_ps:     np.ndarray     # node delays at the lock code, trims 32
    offset_ps:   np.ndarray
    trim_bit_ps: np.ndarray     # [bank, bit], own weights
    p_mhz:       float
    share:       np.ndarray     # node k+d's share of bank k's own step


def ring_figures(high, low, lock):
    """Model parameters from the merged edges of the three runs.

    Each argument is (times, labels) in s.
    """
    ns = 1e-9

    # far points
    top = node_delays(*high, 0.0, HIGH_STOP_NS * ns, PHASES)
    # the low run measures half a period, so the four nodes it reached
    # stand for the other four
    half = node_delays(*low, 0.0, LOW_STOP_NS * ns, PHASES // 2)
    f_high = 1e-6 / top.sum()
    f_low = 1e-6 / (2 * np.nansum(half))

    # lock code, trims 32
    base = node_delays(*lock, 0.0, BASE_STOP_NS * ns, 2 * PHASES)
    period = base.sum()
    f_lock = 1e-6 / period
    offset = (base - period / PHASES) * 1e12

    # p = 1
    fast = node_delays(*lock, p_start() * ns, pattern_start() * ns, PHASES)
    f_p = 1e-6 / fast.sum()

    # trim pattern against p = 1
    start, stop = pattern_start() * ns, lock_stop() * ns
    moved = node_delays(*lock, start, stop, PATTERN_PERIODS * PHASES)
    if stop - PATTERN_PERIODS * moved.sum() < start + CLEAR * period:
        raise SpiceError("the trim pattern is too short for its period")
    try:
        response = ringsim.trim_response(fast * 1e12, moved * 1e12)
    except ValueError as error:
        raise SpiceError(f"trim response: {error}")
    weights, share = bit_weights(response)

    codes = [LOW_CODE, LOCK_CODE, HIGH_CODE]
    mhz = [f_low, f_lock, f_high]
    if any(b <= a for a, b in zip(mhz, mhz[1:])):
        raise SpiceError(f"ring frequency does not rise with code: {list(zip(codes, mhz))}")
    return Ring(codes, mhz, f_p - f_lock, base * 1e12, offset, weights, f_p, share)


def ring_run(corner):
    """Run the ring session and return a Ring."""
    body = ring_netlist() + "\n" + ring_control(corner.vdd)
    spicerun.run(corner, "model_ring", body, ["ring_done"])
    check_register(corner, "model_ring")
    merged = []
    try:
        for name in ("high", "low", "lock"):
            wave = measure.read_wrdata(corner.rundir / f"ring_{name}.wave",
                                       [f"v(ph{k})" for k in range(PHASES)])
            merged.append(phase_edges(wave, corner.vdd))
    except measure.MeasureError as error:
        raise SpiceError(f"model_ring: {error}")
    return ring_figures(*merged)


# ------------------------------------------------------------------------------
# Ring at a chosen code
# ------------------------------------------------------------------------------
# The lane's frequency checks: the ring with the DAC, buffers and lane loads at
# the code, p and trims chosen, each code from its own operating point. The
# first edges after en pull the ring's nmos bias node down, and it recovers
# with a time constant of about 5 ns at ss_125C_1v71, so the period falls by
# 0.5 % over the first 30 ns while the lane compares bits from about 29 ns on.
# A check therefore reads the mean of its last periods only once it agrees
# with the mean of the periods before, and runs twice as long when it does not.

CHECK_STOP_NS  = 48.0
CHECK_PERIODS  = 3
SETTLE_PCT     = 0.05
CHECK_RUNS     = 2
SLOPE_CODES    = 16
# KLU's direct operating-point search needs about 120 iterations here at
# ss_125C_1v71 and otherwise falls to gmin stepping, which takes longer.
OP_ITERATIONS  = 300


def settled_period(edges, periods=CHECK_PERIODS, settle_pct=SETTLE_PCT):
    """Mean of the last PERIODS periods of rising EDGES (s), None while settling.

    The ring has settled when that mean is within SETTLE_PCT of the mean of
    the PERIODS periods before it.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 * periods + 1:
        raise SpiceError(f"{edges.size} ph0 edges, need {2 * periods + 1} to judge settling")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise SpiceError("ph0 edges are not a rising sequence of times")
    last = (edges[-1] - edges[-1 - periods]) / periods
    before = (edges[-1 - periods] - edges[-1 - 2 * periods]) / periods
    if abs(last - before) > settle_pct / 100 * last:
        return None
    return last


def check_control(name, codes, stop_ns):
    """Options, then a transient for each of CODES with a reset between."""
    # Solver options set in .control are dropped by a reset, so they are
    # given as netlist options, which every run keeps.
    lines = [".option klu", f".option itl1={OP_ITERATIONS}",
             ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames", "set numdgt=17"]
    for n, code in enumerate(codes):
        if n:
            old, new = code_params(codes[n - 1]), code_params(code)
            lines += [f"alterparam {key} = {bit}" for key, bit in new.items()
                      if old[key] != bit]
            lines.append("reset")
        lines.append(f"tran 5p {stop_ns:.4g}n 0 {ringsim.STEP_PS:g}p")
        lines.append(f"wrdata {name}_{n}.wave v(ph0)")
    lines += [f"echo {name}_done = 1", "rusage all", ".endc"]
    return "\n".join(lines)


def check_periods(corner, codes, p, trims, name, stop_ns):
    """Settled period (s) at each of CODES, None where it is still settling."""
    body = ring_netlist(codes[0], [(0.0, p, trims)]) + "\n" + check_control(name, codes, stop_ns)
    spicerun.run(corner, name, body, [f"{name}_done"])
    check_register(corner, name)
    periods = []
    for n in range(len(codes)):
        try:
            wave = measure.read_wrdata(corner.rundir / f"{name}_{n}.wave", ["v(ph0)"])
            edges = measure.crossings(wave["time"], wave["v(ph0)"], corner.vdd / 2, "rise")
        except measure.MeasureError as error:
            raise SpiceError(f"{name}: {error}")
        periods.append(settled_period(edges))
    return periods


def ring_check(corner, codes, trims, name="model_check", p=0):
    """Settled frequency (MHz) at each of CODES, with TRIMS and P."""
    trims = tuple(int(x) for x in trims)
    stop = CHECK_STOP_NS
    for _ in range(CHECK_RUNS):
        periods = check_periods(corner, list(codes), p, trims, name, stop)
        if None not in periods:
            return [1e-6 / period for period in periods]
        stop *= 2
    raise SpiceError(f"{name}: the ring's period was still moving by more than "
                     f"{SETTLE_PCT} % a window at {stop / 2:g} ns")


def slope_codes(code):
    """CODE and a code SLOPE_CODES away inside the DAC's range."""
    other = code + SLOPE_CODES if code + SLOPE_CODES <= HIGH_CODE else code - SLOPE_CODES
    return [code, other]


# ------------------------------------------------------------------------------
# Mux and delay line
# ------------------------------------------------------------------------------
# Ideal phases through 200 ohm drive the mux, whose a output feeds the line.
# After a first period from the operating point, each selection s is set
# 1.75 ns before its ph(s) edge, while ph(s-1) and ph(s) are both low and
# well before ph(s-1) rises again (the select decode takes over 0.25 ns at
# ss_125C_1v71), so that ph(s), ph(s+1) and ph(s+3) and the three outputs
# fall inside its 4.5 ns. Then the table codes follow with
# s = 0, one period each, every code set 2 ns before its ph0 edge, just after
# ph0 falls: the first edge after a change of the line's top bit comes late
# when the change is only 1 ns ahead.

DCDL_CODES  = (0, 16, 32, 48, 64, 96, 128, 192, 255)
PHASE_START = 1e-9
PHASE_EDGE  = 70e-12
PHASE_OHMS  = 200
LINE_OHMS   = 1000
SELECT_LEAD = 1.75e-9
SELECT_SLOT = PERIOD + UI
CODE_START  = 40e-9
CODE_LEAD   = 2e-9
LINE_EDGE   = 100e-12
PATH_STEP   = 40e-12
DETECTOR_FF = 1.9          # a bbpd input
ROUTE_FF    = 5.0          # mux c to its sampler


def phase_source(k):
    """ph(k) rising at PHASE_START + k UI each period, through PHASE_OHMS.

    ph4 to ph7 start high, as the ring leaves them, so that window 7 is open
    at the operating point and the pad is driven from the start.
    """
    width = PERIOD / 2 - PHASE_EDGE
    if k < PHASES // 2:
        delay = PHASE_START + k * UI - PHASE_EDGE / 2
        wave = f"pulse(0 {{vdd}} {delay:.6e}"
    else:
        delay = PHASE_START + (k - PHASES // 2) * UI - PHASE_EDGE / 2
        wave = f"pulse({{vdd}} 0 {delay:.6e}"
    return (f"Vph{k} sph{k} 0 {wave} {PHASE_EDGE:.3e} {PHASE_EDGE:.3e} "
            f"{width:.6e} {PERIOD:.6e})\nRph{k} sph{k} ph{k} {PHASE_OHMS}")


def select_edge(s):
    """Time of the ph(s) edge judged for selection s."""
    return PERIOD + PHASE_START + s * SELECT_SLOT


def code_edge(j):
    """Time of the ph0 edge judged for table code j."""
    return CODE_START + PHASE_START + j * PERIOD


def events_pwl(events):
    """PWL of a line from (time, level) events, the first at time 0."""
    points = [f"0 {'{vdd}' if events[0][1] else '0'}"]
    for (_, before), (at, after) in zip(events, events[1:]):
        if after != before:
            points.append(f"{at - LINE_EDGE / 2:.6e} {'{vdd}' if before else '0'}")
            points.append(f"{at + LINE_EDGE / 2:.6e} {'{vdd}' if after else '0'}")
    return "pwl(" + " ".join(points) + ")"


def path_events():
    """(time, select) and (time, code) events of the path run."""
    selects = [(0.0, 0)] + [(select_edge(s) - SELECT_LEAD, s) for s in range(PHASES)]
    selects.append((code_edge(0) - CODE_LEAD - UI, 0))
    codes = [(0.0, DCDL_CODES[0])]
    codes += [(code_edge(j) - CODE_LEAD, c) for j, c in enumerate(DCDL_CODES) if j]
    return selects, codes


def path_stop():
    return code_edge(len(DCDL_CODES)) - PHASE_START


def path_deck():
    selects, codes = path_events()
    lines = ["* supply", "Vdd vdd 0 {vdd}", "",
             "* phases through a driver resistance"]
    lines += [phase_source(k) for k in range(PHASES)]
    lines += ["", "* select and code lines"]
    for b in range(3):
        lines.append(f"Vs{b} ss{b} 0 " + events_pwl([(at, (s >> b) & 1) for at, s in selects]))
        lines.append(f"Rs{b} ss{b} s{b} {LINE_OHMS}")
    for b in range(8):
        lines.append(f"Vc{b} sc{b} 0 " + events_pwl([(at, (c >> b) & 1) for at, c in codes]))
        lines.append(f"Rc{b} sc{b} c{b} {LINE_OHMS}")
    lines += ["", "* mux and line",
              "XMUX ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 s0 s1 s2 0 a b c vdd 0 phase_mux",
              "XDL  a out c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 dcdl",
              "", "* next stages",
              f"Cdet_out out 0 {DETECTOR_FF}f",
              f"Cdet_b   b   0 {DETECTOR_FF}f",
              f"Croute_c c   0 {ROUTE_FF}f",
              "",
              "* The tighter truncation limit keeps interpolated edges within"
              " about 0.5 ps.",
              ".option trtol=3",
              ".control", "set num_threads=1",
              f"tran 1p {path_stop():.6e} 0 {PATH_STEP:.3e}",
              "set wr_singlescale", "set wr_vecnames", "set numdgt=17",
              "wrdata model_path.wave " + " ".join(f"v(ph{k})" for k in range(PHASES))
              + " v(a) v(b) v(c) v(out)",
              "echo path_done = 1", "rusage all", ".endc"]
    return "\n".join(lines)


def first_rise(t, v, level, after):
    rises = measure.crossings(t, v, level, "rise")
    rises = rises[rises > after]
    if rises.size == 0:
        raise SpiceError(f"no rising edge after {after * 1e9:.4g} ns")
    return rises[0]


def path_figures(wave, vdd):
    """Mux leg delays and line delay table (ps) from the path run."""
    t = wave["time"]
    half = vdd / 2
    look = 0.25e-9
    mux = {name: np.zeros(PHASES) for name in "abc"}
    for s in range(PHASES):
        edge = select_edge(s)
        for name, step in (("a", 0), ("b", 1), ("c", 3)):
            k = (s + step) % PHASES
            source = first_rise(t, wave[f"v(ph{k})"], half, edge + step * UI - look)
            output = first_rise(t, wave[f"v({name})"], half, source - 50e-12)
            mux[name][k] = (output - source) * 1e12
        if s == 0:
            a = first_rise(t, wave["v(a)"], half, edge - look)
            code0 = (first_rise(t, wave["v(out)"], half, a) - a) * 1e12
    dcdl = []
    for j in range(len(DCDL_CODES)):
        source = first_rise(t, wave["v(ph0)"], half, code_edge(j) - look)
        a = first_rise(t, wave["v(a)"], half, source - 50e-12)
        dcdl.append((first_rise(t, wave["v(out)"], half, a) - a) * 1e12)
    dcdl = np.array(dcdl)
    # Two runs of the same code agree within half a step, or within 1 ps,
    # the edge noise of separate runs, where a step is finer than 2 ps.
    half_step = (dcdl[1] - dcdl[0]) / (DCDL_CODES[1] - DCDL_CODES[0]) / 2
    if abs(dcdl[0] - code0) > max(half_step, 1.0):
        raise SpiceError(f"line delay at code 0 differs between runs of it by more "
                         f"than half a step: {code0:.4g} and {dcdl[0]:.4g} ps")
    if np.any(np.diff(dcdl) <= 0):
        raise SpiceError(f"line delay does not rise with code: {dcdl.round(2).tolist()}")
    for name, values in mux.items():
        if np.any(values <= 0) or np.any(values > 1000):
            raise SpiceError(f"mux {name} delays {values.round(1).tolist()} ps are not delays")
    return mux, dcdl


def path_run(corner):
    spicerun.run(corner, "model_path", path_deck(), ["path_done"])
    names = [f"v(ph{k})" for k in range(PHASES)] + ["v(a)", "v(b)", "v(c)", "v(out)"]
    try:
        wave = measure.read_wrdata(corner.rundir / "model_path.wave", names)
        return path_figures(wave, corner.vdd)
    except measure.MeasureError as error:
        raise SpiceError(f"model_path: {error}")


# ------------------------------------------------------------------------------
# Phase detectors
# ------------------------------------------------------------------------------
# Both detectors of the lane in one deck. The pll one takes the reference and
# ph0 through the lane's buffer inverters, the dll one its inputs through
# kit-sized drivers. Each run has a preset cycle in which b leads by 100 ps
# (late), then the judged cycle at skew x = t_a - t_b. Both flips are
# bisected at once in a .control loop, one short transient a step, and the
# skew is read at the detector's reference nets.
# Near its flip the latch resolves with a time constant of about 0.13 ns at
# ss_n40C_1v71, so a step that lands within 0.07 ps of the flip is still
# undecided at DECIDE_NS there. Only such a step is run again, up to
# LATE_NS, just before the judged pulses fall, and judged there.

SEARCH_PS  = 20.0
BISECTIONS = 10
PRESET_PS  = 100.0
RISE_1_NS  = 0.3
FALL_1_NS  = 1.3
RISE_2_NS  = 2.3
FALL_2_NS  = 5.0
DECIDE_NS  = 3.4
LATE_NS    = 4.9
BBPD_STEP  = 2e-12
RESOLVE_PS = 1.0


def detector_deck():
    lane = spicerun.ROOT / "blocks" / "lane.sp"

    def source(name, shifts):
        """Two pulses rising at RISE_1_NS and RISE_2_NS less the SHIFTS (s)."""
        edge = 60e-12
        points = ["0 0"]
        for rise, fall, shift in ((RISE_1_NS * 1e-9, FALL_1_NS * 1e-9, shifts[0]),
                                  (RISE_2_NS * 1e-9, FALL_2_NS * 1e-9, shifts[1])):
            start = f"{{{rise:.6e}-{shift}}}"
            top = f"{{{rise + edge:.6e}-{shift}}}"
            points += [f"{start} 0", f"{top} {{vdd}}",
                       f"{fall:.6e} {{vdd}}", f"{fall + edge:.6e} 0"]
        return f"V{name} s{name} 0 pwl({' '.join(points)})"

    return f"""\
.include {lane}
.param xp=0 xd=0

* supplies
Vdd    vdd  0    {{vdd}}
Vss    vss  0    0

* drivers, kit inv_1 then two inv_1 in parallel
.subckt bench_drive in out vdd vss
XMN1   mid  in   vss  vss  sky130_fd_pr__nfet_01v8     W=0.65 L=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP1   mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8_hvt W=1.0  L=0.15
+ ad=0.29   as=0.29   pd=2.58 ps=2.58
XMN2   out  mid  vss  vss  sky130_fd_pr__nfet_01v8     W=0.65 L=0.15 m=2
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP2   out  mid  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt W=1.0  L=0.15 m=2
+ ad=0.29   as=0.29   pd=2.58 ps=2.58
.ends bench_drive

* pll detector: a is the reference, b is ph0, each through two lane buffers
{source('ref', ('0', '0'))}
{source('ph0', (f'{PRESET_PS * 1e-12:g}', 'xp'))}
XDR    sref  ref  vdd vss bench_drive
XDP    sph0  ph0  vdd vss bench_drive
XRI1   ref   refb vdd vss lane_inv
XRI2   refb  refd vdd vss lane_inv
XRD1   ph0   ph0x vdd vss lane_inv
XRD2   ph0x  ph0d vdd vss lane_inv
XPLL   refd  ph0d pll_early pll_late vdd vss bbpd

* dll detector: a is the line output, b is mux b
{source('la', ('0', '0'))}
{source('lb', (f'{PRESET_PS * 1e-12:g}', 'xd'))}
XDA    sla   la   vdd vss bench_drive
XDB    slb   lb   vdd vss bench_drive
Cw_la  la    vss  3f
Cw_lb  lb    vss  3f
XDLL   la    lb   dll_early dll_late vdd vss bbpd

* samplers, one kit inverter input each
XSPE   pll_early vss vss vdd vdd spe sky130_fd_sc_hd__inv_1
XSPL   pll_late  vss vss vdd vdd spl sky130_fd_sc_hd__inv_1
XSDE   dll_early vss vss vdd vdd sde sky130_fd_sc_hd__inv_1
XSDL   dll_late  vss vss vdd vdd sdl sky130_fd_sc_hd__inv_1
"""


def detector_control(vdd):
    half = vdd / 2
    stop = DECIDE_NS + 0.1
    detectors = (("p", "ref", "ph0", "pll"), ("d", "la", "lb", "dll"))

    # decision 1 (early), -1 (late) or 0 (undecided) from levels e and l
    def decide(name, e, l):
        return [f"let dec_{name} = 0",
                f"if {e} > {half:.6g} and {l} < {half:.6g}",
                f"  let dec_{name} = 1",
                "end",
                f"if {e} < {half:.6g} and {l} > {half:.6g}",
                f"  let dec_{name} = -1",
                "end"]

    # read at DECIDE_NS
    judge = []
    for name, a, b, det in detectors:
        judge += [
            f"meas tran ta_{name} when v({a})={half:.6g} rise=2",
            f"meas tran tb_{name} when v({b})={half:.6g} rise=2",
            f"meas tran e0_{name} find v({det}_early) at={FALL_1_NS - 0.05:g}n",
            f"meas tran l0_{name} find v({det}_late) at={FALL_1_NS - 0.05:g}n",
            f"meas tran e1_{name} find v({det}_early) at={DECIDE_NS:g}n",
            f"meas tran l1_{name} find v({det}_late) at={DECIDE_NS:g}n",
            f"if e0_{name} > {half:.6g} or l0_{name} < {half:.6g}",
            f"  echo preset_failed_{name} = 1",
            "end",
            f"let sx_{name} = ta_{name} - tb_{name}",
        ]
        judge += decide(name, f"e1_{name}", f"l1_{name}")

    # an undecided step again, read at LATE_NS
    judge += ["if dec_p = 0 or dec_d = 0",
              f"  tran 0.5p {LATE_NS + 0.05:g}n 0 {BBPD_STEP:.3e}"]
    for name, _, _, det in detectors:
        judge += [f"  meas tran e2_{name} find v({det}_early) at={LATE_NS:g}n",
                  f"  meas tran l2_{name} find v({det}_late) at={LATE_NS:g}n",
                  f"  if dec_{name} = 0"]
        judge += ["    " + row for row in decide(name, f"e2_{name}", f"l2_{name}")]
        judge += ["  end"]
    judge += ["end"]

    # bracket update
    for name, *_ in detectors:
        judge += [
            f"if dec_{name} = 1",
            f"  let lo_{name} = m_{name}",
            f"  let slo_{name} = sx_{name}",
            "end",
            f"if dec_{name} = -1",
            f"  let hi_{name} = m_{name}",
            f"  let shi_{name} = sx_{name}",
            "end",
            f"if dec_{name} = 0",
            f"  echo undecided_{name} = 1",
            "end",
        ]
    search = SEARCH_PS * 1e-12
    lines = [".control", "set num_threads=1",
             f"let lo_p = {-search:g}", f"let hi_p = {search:g}",
             f"let lo_d = {-search:g}", f"let hi_d = {search:g}",
             "let slo_p = 0", "let shi_p = 0", "let slo_d = 0", "let shi_d = 0",
             # made here so that values set after a second transient outlive it
             "let sx_p = 0", "let sx_d = 0", "let dec_p = 0", "let dec_d = 0",
             # the ends are run first, then the bisection proper
             "let step = 0",
             f"repeat {BISECTIONS + 2}",
             "  if step = 0",
             "    let m_p = lo_p", "    let m_d = lo_d",
             "  else",
             "    if step = 1",
             "      let m_p = hi_p", "      let m_d = hi_d",
             "    else",
             "      let m_p = (lo_p + hi_p) / 2", "      let m_d = (lo_d + hi_d) / 2",
             "    end",
             "  end",
             "  alterparam xp = $&m_p", "  alterparam xd = $&m_d",
             "  reset",
             f"  tran 0.5p {stop:g}n 0 {BBPD_STEP:.3e}"]
    lines += ["  " + row for row in judge]
    lines += ["  if step = 0 and (hi_p = m_p or hi_d = m_d)",
              "    echo end_not_early = 1",
              "  end",
              "  if step = 1 and (lo_p = m_p or lo_d = m_d)",
              "    echo end_not_late = 1",
              "  end",
              "  let step = step + 1",
              "end",
              "let pll_flip = (slo_p + shi_p) / 2",
              "let dll_flip = (slo_d + shi_d) / 2",
              "let pll_width = hi_p - lo_p",
              "let dll_width = hi_d - lo_d",
              "print pll_flip dll_flip pll_width dll_width",
              # resolution 1 ps to the early side of each flip
              f"let m_p = lo_p - {RESOLVE_PS * 1e-12:g}",
              f"let m_d = lo_d - {RESOLVE_PS * 1e-12:g}",
              "alterparam xp = $&m_p", "alterparam xd = $&m_d",
              "reset",
              f"tran 0.5p {stop:g}n 0 {BBPD_STEP:.3e}",
              f"meas tran res_p trig v(ph0) val={half:.6g} rise=2 "
              f"targ v(pll_early) val={half:.6g} rise=1 td={RISE_2_NS - 0.3:g}n",
              f"meas tran res_d trig v(lb) val={half:.6g} rise=2 "
              f"targ v(dll_early) val={half:.6g} rise=1 td={RISE_2_NS - 0.3:g}n",
              "print res_p res_d",
              "rusage all", ".endc"]
    return "\n".join(lines)


def detector_run(corner):
    body = detector_deck() + "\n" + detector_control(corner.vdd)
    names = ["pll_flip", "dll_flip", "pll_width", "dll_width", "res_p", "res_d"]
    values = spicerun.run(corner, "model_bbpd", body, names)
    log = (corner.rundir / "model_bbpd.log").read_text()
    for flag in ("preset_failed", "undecided", "end_not_early", "end_not_late"):
        if flag in log:
            raise SpiceError(f"model_bbpd: {flag.replace('_', ' ')} in model_bbpd.log")
    limit = 2 * SEARCH_PS * 1e-12 / 2 ** BISECTIONS * 1.01
    if values["pll_width"] > limit or values["dll_width"] > limit:
        raise SpiceError("model_bbpd: the bisection did not close")
    for name in ("res_p", "res_d"):
        if not 0 < values[name] < 2e-9:
            raise SpiceError(f"model_bbpd: resolution {values[name]:.3g} s is not a delay")
    return {"pll_offset_ps": values["pll_flip"] * 1e12,
            "dll_offset_ps": values["dll_flip"] * 1e12,
            "bbpd_resolve_ps": max(values["res_p"], values["res_d"]) * 1e12}


# ------------------------------------------------------------------------------
# Driver and channel
# ------------------------------------------------------------------------------
# The eight data slices and the pad drive the data line, the clock slice holds
# the clock line low, and both far ends are 200 fF. Ideal phases through 200
# ohm open the windows. Window 7 is open at the operating point with its data
# low, and slice 0's data is high only through the first window 0, so the far
# end gives the pulse response of one window. A second, DC deck reads the
# on-slice resistance up and down against 50 ohm, as the driver bench does.

FAR_FF       = 200.0
PAD_WIRE_FF  = 10.0
PULSE_AT     = PHASE_START                # window 0 of the first period
PULSE_TAIL   = 6e-9                       # three round trips of the line
LINE_STEP    = 5e-12
REFERENCE    = 50


def line_deck():
    channel = spicerun.ROOT / "channel" / "channel.sp"
    stop = PULSE_AT + PULSE_TAIL
    lines = [f".include {channel}", "", "* supplies",
             "Vvdd  vdd  0 {vdd}", "Vdrv  vdrv 0 {vdrv}", "",
             "* phases through a driver resistance"]
    lines += [phase_source(k) for k in range(PHASES)]
    fall = PULSE_AT + PERIOD / 2
    lines += ["", "* slice 0 data, high until half a period after its window opens,",
              "* behind a kit inverter pair",
              f"Vdx dx 0 pwl(0 {{vdd}} {fall:.6e} {{vdd}} {fall + 80e-12:.6e} 0)",
              "XDA dx  0 0 vdd vdd dxm sky130_fd_sc_hd__inv_1",
              "XDB dxm 0 0 vdd vdd d0  sky130_fd_sc_hd__inv_1",
              "", "* data slices and pad"]
    for k in range(PHASES):
        data = "d0" if k == 0 else "0"
        lines.append(f"XS{k} {data} ph{k} ph{(k + 1) % PHASES} dpad vdrv vdd 0 tx_slice")
    lines += ["XPD dpad vdd 0 pad_esd", f"Cw_dpad dpad 0 {PAD_WIRE_FF:g}f", "",
              "* clock slice held low, window open",
              "XSC 0 vdd 0 cpad vdrv vdd 0 tx_slice",
              "XPC cpad vdd 0 pad_esd", f"Cw_cpad cpad 0 {PAD_WIRE_FF:g}f", "",
              "* channel and far ends",
              "XCH dpad cpad dfar cfar channel",
              f"Cfar_d dfar 0 {FAR_FF:g}f", f"Cfar_c cfar 0 {FAR_FF:g}f", "",
              ".control", "set num_threads=1",
              f"tran {LINE_STEP:.3e} {stop:.6e} 0 {LINE_STEP:.3e}",
              "set wr_singlescale", "set wr_vecnames", "set numdgt=17",
              "wrdata model_line.wave v(ph0) v(dpad) v(dfar) v(cfar)",
              "echo line_done = 1", "rusage all", ".endc"]
    return "\n".join(lines)


def resistance_deck():
    return f"""\
* supplies
Vvdd  vdd  0 {{vdd}}
Vdrv  vdrv 0 {{vdrv}}

* slice driving up against 50 ohm to ground
XSU vdd vdd 0 padu vdrv vdd 0 tx_slice
XPU padu vdd 0 pad_esd
Rup padu refu {REFERENCE}
Vup refu 0 0

* slice driving down against 50 ohm to vdrv
XSD 0 vdd 0 padd vdrv vdd 0 tx_slice
XPE padd vdd 0 pad_esd
Rdn padd refd {REFERENCE}
Vdn refd 0 {{vdrv}}

.control
set num_threads=1
op
let rs_up = (v(vdrv) - v(padu)) / i(vup)
let rs_down = v(padd) / (-i(vdn))
print rs_up rs_down
rusage all
.endc
"""


class Line(NamedTuple):
    time:        np.ndarray     # s from the ph0 edge that opens the window
    pulse:       np.ndarray     # V at the far end
    rs_up:       float
    rs_down:     float
    edge_ps:     float          # 20 to 80 % rise at the pad
    delay_ps:    float          # pad to far end at half the pulse's height
    z0_ohm:      float
    tau_ps:      float


def line_figures(wave, rs_up, rs_down, vdrv, vdd):
    t = wave["time"]
    opened = first_rise(t, wave["v(ph0)"], vdd / 2, PULSE_AT - 0.3e-9)
    pad, far = wave["v(dpad)"], wave["v(dfar)"]
    before = t < opened
    if np.max(np.abs(far[before])) > 0.02 * vdrv:
        raise SpiceError("the far end moves before the window opens")

    # pad edge and launch level
    top = np.max(pad)
    if not 0.2 * vdrv < top < vdrv:
        raise SpiceError(f"pad pulse peaks at {top:.3g} V with vdrv {vdrv:.3g} V")
    r20 = first_rise(t, pad, 0.2 * top, opened - 0.1e-9)
    r80 = first_rise(t, pad, 0.8 * top, r20)
    r50 = first_rise(t, pad, 0.5 * top, opened - 0.1e-9)
    f50 = first_rise(t, far, 0.5 * np.max(far), opened - 0.1e-9)
    f10 = first_rise(t, far, 0.1 * np.max(far), opened - 0.1e-9)
    f90 = first_rise(t, far, 0.9 * np.max(far), f10)
    rs = (rs_up + rs_down) / 2
    z0 = rs * top / (vdrv - top)

    # pulse on a 1 ps grid from the window's opening
    grid = np.arange(0.0, t[-1] - opened, 1e-12)
    pulse = np.interp(grid + opened, t, far)
    return Line(grid, pulse, rs_up, rs_down, (r80 - r20) * 1e12,
                (f50 - r50) * 1e12, z0, (f90 - f10) / 2.2 * 1e12)


def line_run(corner):
    spicerun.run(corner, "model_line", line_deck(), ["line_done"])
    rs = spicerun.run(corner, "model_rs", resistance_deck(), ["rs_up", "rs_down"])
    for name, value in rs.items():
        if not 5 < value < 500:
            raise SpiceError(f"model_rs: {name} = {value:.4g} ohm is not a driver")
    try:
        wave = measure.read_wrdata(corner.rundir / "model_line.wave",
                                   ["v(ph0)", "v(dpad)", "v(dfar)", "v(cfar)"])
        return line_figures(wave, rs["rs_up"], rs["rs_down"], corner.vdrv, corner.vdd)
    except measure.MeasureError as error:
        raise SpiceError(f"model_line: {error}")


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

class Blocks(NamedTuple):
    params:    dict
    ring:      Ring
    line:      Line
    figures:   dict


def step_file(path, line, vdrv):
    """Far-end step per volt of source step: sum of the pulse at whole UIs."""
    step = np.zeros_like(line.pulse)
    shift = int(round(UI / 1e-12))
    for n in range(0, line.pulse.size, shift):
        step[n:] += line.pulse[:line.pulse.size - n]
    rows = [f"{t * 1e12:.1f} {v / vdrv:.6f}" for t, v in zip(line.time, step)]
    Path(path).write_text("# far-end step per volt, generated by benches/blockparams.py\n"
                          + "\n".join(rows[::2]) + "\n")


def parameters(ring, path, detectors, line, vdrv, rundir):
    mux, dcdl = path
    params = {
        "ref_mhz":         REF_MHZ,
        "ref_present":     1,
        "dac_points":      len(ring.dac_code),
        "dac_code":        list(ring.dac_code),
        "dac_mhz":         list(ring.dac_mhz),
        "kp_mhz":          ring.kp_mhz,
        "node_offset_ps":  list(ring.offset_ps),
        "trim_bit_ps":     list(ring.trim_bit_ps.ravel()),
        "trim_share":      list(ring.share),
        "mux_a_ps":        list(mux["a"]),
        "mux_b_ps":        list(mux["b"]),
        "mux_c_ps":        list(mux["c"]),
        "dcdl_points":     len(DCDL_CODES),
        "dcdl_code":       list(DCDL_CODES),
        "dcdl_ps":         list(dcdl),
    }
    params.update(detectors)
    channel = Path(rundir) / "model_step.txt"
    step_file(channel, line, vdrv)
    params.update({
        "vdrv":            vdrv,
        "drv_ohm":         (line.rs_up + line.rs_down) / 2,
        "drv_edge_ps":     line.edge_ps / 0.6,
        "z0_ohm":          line.z0_ohm,
        "line_delay_ps":   line.delay_ps,
        "line_tau_ps":     line.tau_ps,
        "channel_file":    str(channel),
    })
    return params


def measure_blocks(corner):
    """Every block run at this corner; the ring runs beside the others."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        ring_job = pool.submit(ring_run, corner)
        path = path_run(corner)
        detectors = detector_run(corner)
        line = line_run(corner)
        ring = ring_job.result()
    params = parameters(ring, path, detectors, line, corner.vdrv, corner.rundir)
    lsb = ring.trim_bit_ps[:, 0]
    figures = {
        "f_low_mhz":       ring.dac_mhz[0],
        "f_lock_mhz":      ring.dac_mhz[1],
        "f_high_mhz":      ring.dac_mhz[2],
        "kp_mhz":          ring.kp_mhz,
        "node_offset_max_ps": float(np.max(np.abs(ring.offset_ps))),
        "trim_lsb_ps":     float(lsb[0]),
        "trim_range_ps":   float(ring.trim_bit_ps.sum(axis=1).min() / 2),
        **{f"trim_share{d}": ring.share[d] for d in range(1, PHASES)},
        "mux_leg_spread_ps": float(max(np.ptp(v) for v in path[0].values())),
        "dcdl_code0_ps":   float(path[1][0]),
        "dcdl_range_ps":   float(path[1][-1] - path[1][0]),
        "pll_offset_ps":   detectors["pll_offset_ps"],
        "dll_offset_ps":   detectors["dll_offset_ps"],
        "bbpd_resolve_ps": detectors["bbpd_resolve_ps"],
        "rs_up_ohm":       line.rs_up,
        "rs_down_ohm":     line.rs_down,
        "pad_edge_ps":     line.edge_ps,
        "pulse_peak_mv":   float(line.pulse.max() * 1e3),
    }
    return Blocks(params, ring, line, figures)
