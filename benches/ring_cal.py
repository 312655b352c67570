#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ring_cal.py   mismatch seeds calibrated by the logic on transistors
# ------------------------------------------------------------------------------
import json
import sys
import traceback
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import measure  # noqa: E402
import ringsim  # noqa: E402
import spicerun  # noqa: E402

PHASES     = ringsim.PHASES
TRIM_BITS  = ringsim.TRIM_BITS
TRIM_MID   = ringsim.TRIM_MID
TRIM_MAX   = ringsim.TRIM_MAX
CODE_MAX   = ringsim.CODE_MAX
TARGET_MHZ = 250.0
DAC_CLOCK  = "ph0"
NAME       = "ring_cal"

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------
# DAC code for about 250 MHz with trims 32
# The trim bench's codes for 250 MHz without mismatch on the drawn ring
# (391, 395 and 383 at tt, ss and ff). A seed runs at this code only until
# the first stop, where the bench steps the DAC to the seed's own code.
START_CODE = {"tt_25C_1v80": 391, "ss_125C_1v71": 395, "ff_n40C_1v89": 383}

# ring_dac's fixed current is 690 units and each integral code adds one
FIXED_UNITS = 690

# The ring's frequency rises more slowly than the DAC's current, so the law
# is taken as f = a (FIXED_UNITS + code)^g. Each g is the ring_dac bench's
# 16-code step at code 511 times 640 + 511, the fixed current of the time
# (0.058, 0.055 and 0.068 % a code on the drawn ring, sign-off run of commit
# 2a94ab6); with g = 1 the first seeds' lock codes ran 1.3 and 2.0 % from
# 250 MHz at ss_125C_1v71.
DAC_EXPONENT = {"tt_25C_1v80": 0.67, "ss_125C_1v71": 0.63, "ff_n40C_1v89": 0.78}
TABLE_STEP   = 32      # codes between the model table's points near the lock code
TABLE_SPAN   = 4       # points each side of it

EN_NS           = 1.0
# Three whole periods half a period apart before this stop extrapolate the
# period the ring settles to within 0.1 to 0.8 % at the three corners; at
# 12.5 ns they were 0.5 to 1 % off at tt.
FIRST_STOP_NS   = 14.5
TRAN_NS         = 150.0   # crash guard; the session stops itself well before
# A 50 ps cap read the spacings up to 3.4 ps off a converged run, and any
# pause or breakpoint moved them by as much; 20 ps reads them within 0.6 ps
# for 14 % more iterations, as the other ring decks do.
STEP_PS         = 20.0    # largest time step
LINE_EDGE_NS    = 0.08
SWITCH_NS       = 0.3     # trim edge and the node kick it causes
# A trim switch leaves a transient for about a period (an opening switch's
# lower plate is clamped below ground): the pattern's first period read an
# own step of 3.46 against 2.59 ps at tt, and first codes read from the DAC's
# capture 2 to 7 UI after their switch left 25 against 4.7 ps. Every reading
# after a trim switch starts three quarters of a period later, where each
# share reads within 0.02 of a later period's.
SWITCH_CLEAR    = 0.75    # periods after a trim switch before a reading
# The ring still speeds up over the first windows (periods of 6.2, 5.1, 4.3
# and 4.0 ns after enable at tt_25C_1v80), so a window planned on the last
# half period can end a quarter late; three UI planned leave the decode at
# least two to settle before the next window's first edge.
LEAD_UI         = 3.0     # selection change before its first phase edge, for the decode to settle
PAUSE_UI        = 2.0     # pause after a window's a edge, before its switch
WINDOW_UI       = 7       # selection windows, s = 0, 7, 6 .. 1
# The delay line's second point. Its output must rise within the half period
# its window leaves after the a edge: at code 255 the line takes about
# 1.85 ns at ss_125C_1v71, past that half period for seeds whose drawn ring
# runs over 265 MHz. It must also pass the low pulse that a selection change
# leaves on mux_a, LEAD_UI less the mux delay (about 1.1 ns at ss): at code
# 160 the line took 1.17 ns at ss_125C_1v71 on the resized ring and swallowed
# that pulse (failure 13.13); code 96 takes about 0.8 ns. The model extends
# the line from its two points, and the logic's lock codes stay under 130.
DCDL_HIGH       = 96
BASE_PERIODS    = 2       # spacings at trims 32 before the trim pattern
MEASURE_PERIODS = 2       # the codes judged
CHECK_PERIODS   = 1       # the first codes, read to correct the model

# trim pattern, from which this seed's trim response is solved (ringsim)
# It goes on at the end of window PATTERN_WINDOW and is read under the last
# windows, whose mux and delay-line delays do not depend on the trims.
TRIM_PATTERN    = ringsim.TRIM_PATTERN
PATTERN_WINDOW  = 5
PATTERN_PERIODS = 1

# Kp is two integral LSBs in ring_dac.
KP_LSB = 2

# detector figures of the model, nominal
# The offsets are zero: the detector's halves are mirror images, and a seed's
# offset shifts every delay-line lock alike, so it cancels. The decision time
# is about what the detector decks read at the typical corner (393 ps in the
# bbpd bench, 452 ps in the model's own). The pll detector is sampled one UI
# after its decision, so from 500 ps on the model reports samples in the
# unsettled window.
RESOLVE_PS = 450.0

# lumped phase load outside the blocks in the deck, fF
# 18 fF of wire on every phase and 1.8 fF for each retimer flop clock; ph0
# also carries the clock slice's data gates (9 fF) and the detector buffer
# (2.6 fF).
RETIMER_FLOPS = (9, 1, 1, 1, 4, 1, 1, 1)
WIRE_FF       = 18.0
FLOP_CLOCK_FF = 1.8
PH0_EXTRA_FF  = 9.0 + 2.6

# slice data
# Every slice drives high, so each window shows at its pull-up gate. With the
# data alternating, slices of opposite data contend on the pad at the
# operating point and KLU fails the first time step.
SLICE_DATA = (1, 1, 1, 1, 1, 1, 1, 1)

PHASE_WAVES = [f"v(ph{k})" for k in range(PHASES)]
PATH_WAVES  = ["v(mux_a)", "v(mux_b)", "v(mux_c)", "v(dl_out)"]
GATE_WAVES  = [f"v(xs{k}.{'gu' if SLICE_DATA[k] else 'gd'})" for k in range(PHASES)]


class StepError(RuntimeError):
    pass


def rest_load(k):
    load = WIRE_FF + RETIMER_FLOPS[k] * FLOP_CLOCK_FF
    return load + (PH0_EXTRA_FF if k == 0 else 0.0)


def files(rundir):
    rundir = Path(rundir)
    return {
        "plan_wave":  rundir / f"{NAME}_plan.wave",
        "plan_cir":   rundir / f"{NAME}_plan.cir",
        "plan_json":  rundir / f"{NAME}_plan.json",
        "cal_wave":   rundir / f"{NAME}_cal.wave",
        "cal_cir":    rundir / f"{NAME}_cal.cir",
        "cal_json":   rundir / f"{NAME}_cal.json",
        "mid_wave":   rundir / f"{NAME}_mid.wave",
        "fix_cir":    rundir / f"{NAME}_fix.cir",
        "fix_json":   rundir / f"{NAME}_fix.json",
        "end_wave":   rundir / f"{NAME}_end.wave",
        "error":      rundir / f"{NAME}_error.txt",
    }


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def line_levels(code, trims, s=0, dcdl=0, park=0, p=0):
    """Level of every code, trim, selection, delay-line and park line."""
    levels = ringsim.line_levels(code, p, trims)
    levels.update({f"Vs{b}x": (s >> b) & 1 for b in range(3)})
    levels.update({f"Vc{b}": (dcdl >> b) & 1 for b in range(8)})
    levels["Vparkx"] = park
    return levels


def netlist(code, trims):
    lines = []
    add = lines.append

    add("* KLU takes a third off the run of this deck of 12 000 equations. Device")
    add("* bypass would take another third, but stalls the ring at ff_n40C_1v89.")
    add(".option klu")
    add("")

    add("* supplies")
    add("Vss    vss    0      0")
    add("Vvdd   vdd    vss    {vdd}")
    add("Vring  vring  vss    {vdd}")
    add("Vdac   vdac   vss    {vdd}")
    add("Vbuf   vbuf   vss    {vdd}")
    add("Vcal   vcal   vss    {vdd}")
    add("Vslc   vslc   vss    {vdd}")
    add("Vdrv   vdrv   vss    {vdrv}")
    add("")

    add("* enable, 80 ps edge behind a kit inverter pair")
    add(f"Ven    enx    vss    pwl(0 0 {EN_NS}n 0 {EN_NS + LINE_EDGE_NS}n {{vdd}})")
    add("XENA   enx    vss    vss    vdd    vdd    enm    sky130_fd_sc_hd__inv_1")
    add("XENB   enm    vss    vss    vdd    vdd    en     sky130_fd_sc_hd__inv_1")
    add("")

    add("* code, trim, selection and delay-line lines")
    add("* Each is a PWL that the pauses replace with alter, with 80 ps edges.")
    for source, bit in line_levels(code, trims).items():
        net = source[1:].lower()
        add(f"{source:<6} {net:<6} vss    pwl(0 {'{vdd}' if bit else '0'})")
    add("")

    lines += ringsim.ring_lines()

    add(f"* dac, 10 uA reference, register clocked by {DAC_CLOCK}")
    add("Iref   vdd    iref   10u")
    add(f"XDAC   iref {DAC_CLOCK} p " + " ".join(f"b{b}" for b in range(6)))
    add("+      " + " ".join(f"u{u}" for u in range(15)))
    add("+      ictl vdac vss ring_dac")
    add("")

    add("* dac register start state")
    add("* The register's operating point is arbitrary and the ring would run its")
    add("* first periods at that code, so the outputs start at the code itself.")
    for source, bit in ringsim.line_levels(code, 0, trims).items():
        if source[1] in "bup":
            add(f".ic v(xdac.q{source[1:].lower()}) = {'{vdd}' if bit else '0'}")
    add("")

    add("* phase buffers")
    add("XBUF   n0 n1 n2 n3 n4 n5 n6 n7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7")
    add("+      vbuf vss phase_buf")
    add("")

    add("* phase wire and retimer clocks")
    for k in range(PHASES):
        add(f"Cload{k} ph{k}   vss    {rest_load(k):.4g}f")
    add("")

    add("* data slices on one pad, slice k open from ph(k) to ph(k+1)")
    add("* The pad holds high, so pad_esd is left out: its diodes stall KLU's")
    add("* first time step on some seeds.")
    for k in range(PHASES):
        d = "vslc" if SLICE_DATA[k] else "vss"
        add(f"XS{k}    {d:<6} ph{k}    ph{(k + 1) % PHASES}    dpad   vdrv   vslc   vss    tx_slice")
    add("Cw_dpad dpad  vss    10f")
    add("")

    add("* selection and park lines, each behind a kit inverter pair")
    for net in ("s0", "s1", "s2", "park"):
        add(f"X{net.upper()}A{'':<{5 - len(net)}}{net}x{'':<{6 - len(net)}}vss    vss    vdd    vdd    {net}m    sky130_fd_sc_hd__inv_1")
        add(f"X{net.upper()}B{'':<{5 - len(net)}}{net}m{'':<{6 - len(net)}}vss    vss    vdd    vdd    {net}     sky130_fd_sc_hd__inv_1")
    add("")

    add("* calibration mux, delay line and dll detector")
    add("XMUX   ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 s0 s1 s2 park mux_a mux_b mux_c")
    add("+      vcal vss phase_mux")
    add("XDL    mux_a  dl_out " + " ".join(f"c{b}" for b in range(8)) + " vcal vss dcdl")
    add("XDLL   dl_out mux_b  dll_early dll_late vcal vss bbpd")
    add("Cw_muxc mux_c vss    5f")
    return "\n".join(lines)


def control(rundir):
    paths = files(rundir)
    script = Path(__file__).resolve()
    waves = " ".join(PHASE_WAVES + PATH_WAVES + GATE_WAVES)
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale", "set wr_vecnames", "set numdgt=17",
        f"stop when time = {FIRST_STOP_NS:g}n",
        f"tran 5p {TRAN_NS:g}n 0 {STEP_PS:g}p",
        "let high = v(vdd)[0]",
        'set high = "$&high"',
        "",
        "* selection sequence, a pause for each window",
        "* A stop given in a sourced script is not honoured after a pause, so the",
        "* script sets next_stop and the stop is given here.",
        f"repeat {PHASES}",
        f"  wrdata {paths['plan_wave']} {' '.join(PHASE_WAVES)}",
        f"  shell python3 {script} plan {rundir} $high",
        "  delete all",
        f"  source {paths['plan_cir']}",
        "  stop when time > $next_stop",
        "  resume",
        "end",
        "",
        "* calibration on this seed's model",
        f"wrdata {paths['cal_wave']} {waves}",
        f"shell python3 {script} calibrate {rundir} $high",
        "delete all",
        f"source {paths['cal_cir']}",
        "stop when time > $next_stop",
        "resume",
        "",
        "* codes applied, the model corrected by what they left",
        f"wrdata {paths['mid_wave']} {waves}",
        f"shell python3 {script} correct {rundir} $high",
        "delete all",
        f"source {paths['fix_cir']}",
        "stop when time > $next_stop",
        "resume",
        "",
        "* codes of the corrected model applied",
        f"wrdata {paths['end_wave']} {waves}",
        f"echo {NAME}_done = 1",
        "rusage all",
        ".endc",
    ])


# ------------------------------------------------------------------------------
# Alter lines
# ------------------------------------------------------------------------------

def line_pwl(changes, start_level):
    """PWL vector text of a line from START_LEVEL through CHANGES [(ns, level)]."""
    points = []
    level = start_level
    for time_ns, new in changes:
        if new == level:
            continue
        points += [f"{time_ns:.4f}n {'$high' if level else '0'}",
                   f"{time_ns + LINE_EDGE_NS:.4f}n {'$high' if new else '0'}"]
        level = new
    if not points:
        return None
    return "[ 0 " + ("$high" if start_level else "0") + " " + " ".join(points) + " ]"


def alter_lines(levels_now, changes):
    """alter lines for every source whose level changes.

    LEVELS_NOW maps source to its level at the pause; CHANGES is a list of
    (ns, {source: level}), each dict holding the sources that it sets.
    """
    lines = []
    changes = sorted(changes, key=lambda change: change[0])
    for source, level in levels_now.items():
        steps = [(t, new[source]) for t, new in changes if source in new]
        vector = line_pwl(steps, level)
        if vector:
            lines.append(f"alter @{source}[pwl] = {vector}")
    return lines


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def rises(wave, names, vdd):
    return {name: measure.crossings(wave["time"], wave[name], vdd / 2, "rise")
            for name in names}


def phase_rises(wave, vdd):
    found = rises(wave, PHASE_WAVES, vdd)
    return [found[name] for name in PHASE_WAVES]


def latest_period(edges, before, count=PHASES // 2):
    """Period from the last COUNT spacings of the merged rises before BEFORE (s).

    Half a period follows the ring while it still speeds up after start-up.
    """
    times = np.sort(np.concatenate([e[e < before] for e in edges]))
    if times.size < count + 1:
        raise StepError(f"{times.size} phase rises before {before * 1e9:.3g} ns, "
                        f"need {count + 1}")
    return (times[-1] - times[-count - 1]) / count * PHASES


def spacings_between(edges, start, stop):
    """measure.spacing() over the phase rises inside [START, STOP]."""
    inside = [e[(e >= start) & (e <= stop)] for e in edges]
    try:
        return measure.spacing(inside)
    except measure.MeasureError as error:
        raise StepError(f"spacing between {start * 1e9:.4g} and {stop * 1e9:.4g} ns: {error}")


def spacings_from(edges, start, stop):
    """spacings_between() with the chains starting at whichever phase rises first after START.

    Indices stay those of ph(k) to ph(k+1).
    """
    firsts = [e[e >= start] for e in edges]
    if any(f.size == 0 for f in firsts):
        raise StepError(f"a phase does not rise after {start * 1e9:.4g} ns")
    k = int(np.argmin([f[0] for f in firsts]))
    found = spacings_between(edges[k:] + edges[:k], start, stop)
    worst = (found.worst + k) % PHASES
    return found._replace(dphi=np.roll(found.dphi, k), error=np.roll(found.error, k),
                          worst=worst)


def node_delays(edges, start, count=PHASES):
    """Delay into each node from the first COUNT spacings after START.

    A spacing from ph(j) to ph(j+1) is the delay into node j+1.
    """
    times = np.concatenate(edges)
    labels = np.concatenate([np.full(e.size, k) for k, e in enumerate(edges)])
    order = np.argsort(times)
    times, labels = times[order], labels[order]
    keep = times >= start
    times, labels = times[keep][:count + 1], labels[keep][:count + 1]
    if times.size < count + 1:
        raise StepError(f"{times.size} phase rises after {start * 1e9:.4g} ns, need {count + 1}")
    if np.any((labels[1:] - labels[:-1]) % PHASES != 1):
        raise StepError(f"phases out of order after {start * 1e9:.4g} ns: {labels.tolist()}")
    delay = np.full(PHASES, np.nan)
    delay[labels[1:]] = np.diff(times)
    if np.any(np.isnan(delay)):
        raise StepError("a node delay was not reached")
    return delay


def first_after(times, start, stop):
    inside = times[(times > start) & (times < stop)]
    if inside.size == 0:
        raise StepError(f"no rise between {start * 1e9:.4g} and {stop * 1e9:.4g} ns")
    return inside[0]


def last_before(times, at):
    before = times[times < at]
    if before.size == 0:
        raise StepError(f"no rise before {at * 1e9:.4g} ns")
    return before[-1]


# ------------------------------------------------------------------------------
# The seed's own code
# ------------------------------------------------------------------------------

def settled_period(edges, before):
    """Period the ring settles to, from its rises before BEFORE (s).

    Three whole periods P1, P2, P3 ending half a period apart give
    P = P3 + d2 r / (1 - r), d1 = P2 - P1, d2 = P3 - P2, r = d2 / d1
    (Aitken's extrapolation of a geometric approach). Unless the three
    approach one value that way (0 < r < 0.8), P3 is taken.
    """
    times = np.sort(np.concatenate([e[e < before] for e in edges]))
    need = 2 * PHASES + 1
    if times.size < need:
        raise StepError(f"{times.size} phase rises before {before * 1e9:.3g} ns, need {need}")
    half = PHASES // 2
    p1, p2, p3 = (times[-1 - j * half] - times[-1 - j * half - PHASES] for j in (2, 1, 0))
    d1, d2 = p2 - p1, p3 - p2
    if d1 != 0 and 0 < d2 / d1 < 0.8:
        r = d2 / d1
        return p3 + d2 * r / (1 - r)
    return p3


def lock_code(code, period, exponent, target_mhz=TARGET_MHZ):
    """Code for TARGET_MHZ from the PERIOD (s) at CODE.

    c = (FIXED_UNITS + code) (f_target T)^(1/g) - FIXED_UNITS, from the
    DAC's law.
    """
    if not period > 0 or not 0 <= code <= CODE_MAX or not exponent > 0:
        raise StepError(f"no lock code from a period of {period} s at code {code}")
    value = (FIXED_UNITS + code) * (target_mhz * 1e6 * period) ** (1 / exponent) - FIXED_UNITS
    if not 0 < value < CODE_MAX:
        raise StepError(f"{target_mhz} MHz needs code {value:.0f}, outside the DAC")
    return int(round(value))


def dac_lines(code, p):
    """Levels of the DAC's code and p lines alone."""
    return {source: level for source, level in ringsim.line_levels(code, p).items()
            if not source.startswith("Vt")}


def code_change_time(ph0, after, period):
    """Time (s) at or after AFTER for a DAC code change, away from ph0's rise.

    The DAC captures its lines on ph0, so they change between one and seven
    UI after a ph0 rise, at least a UI before the next; the code then takes
    effect on that next rise.
    """
    ui = period / PHASES
    last = last_before(ph0, after)
    phase = (after - last) % period
    if phase < ui:
        return after + ui - phase
    if phase > 7 * ui:
        return after + period - phase + ui
    return after


def capture_edge(ph0, change, period):
    """Predicted ph0 rise that captures lines changed at CHANGE (s)."""
    last = last_before(ph0, change)
    return last + period * np.ceil((change - last) / period)


# ------------------------------------------------------------------------------
# Step 1: plan
# ------------------------------------------------------------------------------

def next_window(edges, pause, count, period, start):
    """Window COUNT, paused after its a edge: its selection, edge and end.

    Window i holds s = -i mod 8 from START. Its a edge is the last rise of
    ph(s) before the pause, at least half a UI after the selection changed.
    The window ends WINDOW_UI - LEAD_UI UI after that edge. There the a and b
    inputs of both selections are low or falling and c stays high, so every
    output rises from a settled low level, and the decode has LEAD_UI UI to
    settle before the next a edge.
    """
    s = (-count) % PHASES
    ui = period / PHASES
    edge = last_before(edges[s], pause)
    if not count:
        if edge + (WINDOW_UI - LEAD_UI) * ui < pause + PAUSE_UI * ui:
            edge += period
        start = edge - LEAD_UI * ui
    if count and edge < start + ui / 2:
        raise StepError(f"window {count}: ph{s} rose at {edge * 1e9:.4g} ns, "
                        f"too soon after the selection changed at {start * 1e9:.4g} ns")
    return {"s": s, "a_edge": edge, "start": start,
            "stop": edge + (WINDOW_UI - LEAD_UI) * ui}


def plan(rundir, vdd):
    """One pause of the selection sequence: schedule the next change."""
    paths = files(rundir)
    wave = measure.read_wrdata(paths["plan_wave"], PHASE_WAVES)
    edges = phase_rises(wave, vdd)
    pause = wave["time"][-1]
    period = latest_period(edges, pause)
    state = json.loads(paths["plan_json"].read_text())
    code, count = state["code"], len(state["windows"])
    if count >= PHASES:
        raise StepError("every selection window is already planned")
    window = next_window(edges, pause, count, period, state.get("switch", 0.0))
    state["windows"].append(window)
    state["period"] = period

    # the seed's own code, stepped to at the first stop so that the DAC
    # settles while the selection windows run
    mid = (TRIM_MID,) * PHASES
    changes = []
    if count == 0:
        settled = settled_period(edges, pause)
        lock = lock_code(code, settled, state["exponent"])
        change = code_change_time(edges[0], pause + 0.1e-9, settled)
        changes.append((change * 1e9, dac_lines(lock, 0)))
        state.update({"start_code": code, "start_period": settled, "code": lock,
                      "code_at": change})

    # next change: the following selection, and the trim pattern at the end
    # of window PATTERN_WINDOW; after the last window, the pattern's reading
    ui = period / PHASES
    dcdl = DCDL_HIGH if count >= PHASES // 2 else 0
    trims = TRIM_PATTERN if count > PATTERN_WINDOW else mid
    now = line_levels(code, trims, window["s"], dcdl)
    code = state["code"]
    at = window["stop"]
    if count == PATTERN_WINDOW:
        state["pattern_at"] = at
        trims = TRIM_PATTERN
    if count + 1 < PHASES:
        after = (-(count + 1)) % PHASES
        dcdl = DCDL_HIGH if count + 1 >= PHASES // 2 else 0
        new = line_levels(code, trims, after, dcdl)
        stop = window["a_edge"] + (WINDOW_UI + PAUSE_UI) * ui
    else:
        new = now
        stop = max(at, state["pattern_at"] + SWITCH_NS * 1e-9
                   + (SWITCH_CLEAR + PATTERN_PERIODS + 0.15) * 1.03 * period)
    state["switch"] = at
    state["stop"] = stop
    changes.append((at * 1e9, {source: level for source, level in new.items()
                               if source not in dac_lines(code, 0)}))
    lines = ["*ng_script"] + alter_lines(now, changes)
    lines.append(f"set next_stop = {stop * 1e9:.4f}n")
    paths["plan_json"].write_text(json.dumps(state, indent=1))
    paths["plan_cir"].write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Step 2: this seed's model and its calibration
# ------------------------------------------------------------------------------

def mux_legs(path, edges, windows):
    """Delay from ph(k) to each mux output when ph(k) is that output's input, ps.

    Returns {output: [8 delays]} with output a = ph(s), b = ph(s+1), c = ph(s+3).
    """
    legs = {"a": [None] * PHASES, "b": [None] * PHASES, "c": [None] * PHASES}
    shift = {"a": 0, "b": 1, "c": 3}
    for window in windows:
        for out, offset in shift.items():
            k = (window["s"] + offset) % PHASES
            rise = first_after(path[f"v(mux_{out})"], window["start"], window["stop"])
            delay = rise - last_before(edges[k], rise)
            legs[out][k] = delay * 1e12
    for out, values in legs.items():
        if any(v is None for v in values):
            raise StepError(f"mux {out}: no leg measured for every phase")
        if not all(0 < v < 500 for v in values):
            raise StepError(f"mux {out} legs out of range: {values}")
    return legs


def dcdl_points(path, windows, split):
    """Delay-line delay (input to output) at code 0 and DCDL_HIGH, ps."""
    delays = {0: [], DCDL_HIGH: []}
    for i, window in enumerate(windows):
        start = first_after(path["v(mux_a)"], window["start"], window["stop"])
        out = first_after(path["v(dl_out)"], start, window["stop"])
        delays[0 if i < split else DCDL_HIGH].append((out - start) * 1e12)
    points = {code: float(np.mean(v)) for code, v in delays.items()}
    if not points[DCDL_HIGH] > points[0] > 0:
        raise StepError(f"delay line is not slower at code {DCDL_HIGH}: {points}")
    return points


def trim_response(base_ps, moved_ps, pattern=TRIM_PATTERN):
    """ringsim.trim_response, failing the session step on a bad reading."""
    try:
        return ringsim.trim_response(base_ps, moved_ps, pattern)
    except ValueError as error:
        raise StepError(str(error))


def mean_node_delays(edges, start, periods):
    """Delay into each node, mean of PERIODS whole periods from START."""
    delays = [node_delays(edges, start)]
    for _ in range(periods - 1):
        start = start + np.sum(delays[-1])
        delays.append(node_delays(edges, start))
    return np.mean(delays, axis=0)


def dac_table(code, mhz, exponent):
    """Model table f(c) = f(code) ((FIXED_UNITS + c) / (FIXED_UNITS + code))^g.

    Points lie every TABLE_STEP codes near CODE, where the logic locks, and at
    both ends. Only the point at CODE is measured, so the table reaches
    250 MHz wherever the seed's ring does; the law's error moves only the
    frequency of the lock code.
    """
    if not mhz > 0 or not 0 < code < CODE_MAX or not exponent > 0:
        raise StepError(f"no table from {mhz} MHz at code {code}")
    near = [code + TABLE_STEP * j for j in range(-TABLE_SPAN, TABLE_SPAN + 1)]
    codes = sorted({0, CODE_MAX} | {c for c in near if 0 < c < CODE_MAX})
    return codes, [mhz * ((FIXED_UNITS + c) / (FIXED_UNITS + code)) ** exponent
                   for c in codes]


def dac_slope(code, mhz, exponent):
    """df/dc (MHz a code) of the DAC's law at CODE: g f / (FIXED_UNITS + code)."""
    return exponent * mhz / (FIXED_UNITS + code)


def model_params(table, slope, offsets, response, legs, dcdl, detector):
    weights = response[0] * 2.0 ** np.arange(TRIM_BITS)
    share = response / response[0]
    codes, mhz = table
    return {
        "ref_mhz":        TARGET_MHZ,
        "ref_present":    1,
        "dac_points":     len(codes),
        "dac_code":       list(codes),
        "dac_mhz":        list(mhz),
        "kp_mhz":         KP_LSB * slope,
        "node_offset_ps": list(offsets),
        "trim_bit_ps":    list(np.tile(weights, PHASES)),
        "trim_share":     list(share),
        "mux_a_ps":       list(legs["a"]),
        "mux_b_ps":       list(legs["b"]),
        "mux_c_ps":       list(legs["c"]),
        "dcdl_points":    len(dcdl),
        "dcdl_code":      sorted(dcdl),
        "dcdl_ps":        [dcdl[c] for c in sorted(dcdl)],
        "pll_offset_ps":  detector["pll_offset_ps"],
        "dll_offset_ps":  detector["dll_offset_ps"],
        "bbpd_resolve_ps": detector["bbpd_resolve_ps"],
    }


def calibration_clean(figures):
    return (figures["locked"] == 1 and figures["cal_ok"] == 1
            and figures["trim_sat"] == 0 and figures["timeout"] == 0)


def calibrate(rundir, vdd):
    import calibrate as harness

    paths = files(rundir)
    plan_ = json.loads(paths["plan_json"].read_text())
    wave = measure.read_wrdata(paths["cal_wave"], PHASE_WAVES + PATH_WAVES)
    edges = phase_rises(wave, vdd)
    path = rises(wave, PATH_WAVES, vdd)
    windows = plan_["windows"]

    # spacings before calibration, trims 32
    # The DAC still settles from the first stop's step while the base is
    # read (0.15 to 0.9 % of the period at the three corners), so the base
    # is scaled to the period that the last whole periods before the pattern
    # extrapolate to (within 0.03 %, once 0.26 %). The table takes that
    # period, and the trim response is read against it.
    pattern_at = plan_["pattern_at"]
    base = spacings_between(edges, pattern_at - (BASE_PERIODS + 1.2) * plan_["period"],
                            pattern_at)
    settled = settled_period(edges, pattern_at)
    delays = np.roll(base.dphi, 1) * settled / base.period
    offsets = (delays - settled / PHASES) * 1e12

    # trim response
    moved = mean_node_delays(edges, pattern_at + SWITCH_NS * 1e-9 + SWITCH_CLEAR * base.period,
                             PATTERN_PERIODS)
    response = trim_response(delays * 1e12, moved * 1e12)

    # mux legs and delay line
    legs = mux_legs(path, edges, windows)
    dcdl = dcdl_points(path, windows, PHASES // 2)

    # dac table
    f_code = 1e-6 / settled
    exponent = plan_["exponent"]
    codes, mhz = dac_table(plan_["code"], f_code, exponent)
    slope = dac_slope(plan_["code"], f_code, exponent)

    detector = {"pll_offset_ps": 0.0, "dll_offset_ps": 0.0,
                "bbpd_resolve_ps": RESOLVE_PS}
    params = model_params((codes, mhz), slope, offsets, response, legs, dcdl, detector)
    figures = harness.calibrate(params, rundir, f"{NAME}_model")
    clean = calibration_clean(figures)

    result = {
        "spread_before_ps": base.spread * 1e12,
        "harmonic1_before_ps": first_harmonic(base.error * 1e12),
        "rms_before_ps": rms_error(base.error * 1e12),
        "f_code_mhz": f_code,
        "start_code": plan_["start_code"],
        "start_mhz": 1e-6 / plan_["start_period"],
        "lock_code": plan_["code"],
        "mux_legs": legs, "dcdl": dcdl, "response": response.tolist(),
        "offsets": offsets.tolist(), "model": figures, "clean": clean,
    }

    now = line_levels(plan_["code"], TRIM_PATTERN, windows[-1]["s"], DCDL_HIGH)
    result["params"] = params
    apply_codes(paths["cal_json"], paths["cal_cir"], result, now, edges[0],
                wave["time"][-1], base.period, CHECK_PERIODS)


def applied_setting(figures):
    """Integral code, p and trims that a calibration on the model ended with."""
    code = int(round(figures["code"]))
    p = int(round(figures["p"]))
    trims = tuple(int(round(figures[f"trim{k}"])) for k in range(PHASES))
    return code, p, trims


def apply_codes(json_path, cir_path, result, now, ph0, pause, period, periods):
    """Alter lines that apply a clean calibration's codes, and its measure window.

    The trims change at the pause and the integral code and p away from
    ph0's rise. The window opens once the code is captured and the trims'
    switch has cleared, at whichever phase rises next. An unclean
    calibration quits.
    """
    lines = ["*ng_script"]
    if result["clean"]:
        code, p, trims = applied_setting(result["model"])
        switch = pause + 0.1e-9
        change = code_change_time(ph0, switch, period)
        dac = dac_lines(code, p)
        others = {source: level for source, level in line_levels(code, trims, 0, 0, park=1).items()
                  if source not in dac}
        lines += alter_lines(now, [(switch * 1e9, others), (change * 1e9, dac)])
        start = max(capture_edge(ph0, change, period),
                    switch + SWITCH_NS * 1e-9 + SWITCH_CLEAR * period)
        stop = start + (periods + 0.25) * period
        result.update({"measure_from": start, "measure_to": stop, "code": code,
                       "p": p, "trims": list(trims)})
        lines.append(f"set next_stop = {stop * 1e9:.4f}n")
    else:
        lines.append("quit")
    json_path.write_text(json.dumps(result, indent=1))
    cir_path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Step 3: the model corrected by the transistors
# ------------------------------------------------------------------------------
# The first codes leave a few ps to 30 ps that the model did not predict (its
# trim response is linear, alike for every bank and binary in its bits). The
# spacings they leave are measured, each node's offset in the model moves by
# what the transistors left less what the model left, and the logic
# calibrates the corrected model again from reset, as it would calibrate the
# ring itself. The DAC table keeps the point read before the trim pattern:
# the first codes' period is read within a period of their code's capture
# and still carries the DAC's settling, and a table moved by it sent the
# second code past 250 MHz in the other direction.

def corrected_offsets(offsets, model_figures, measured_dphi, measured_period):
    """Node offsets (ps) moved by the measured less the model's residual.

    MEASURED_DPHI[k] and the model's spacing k are ph(k) to ph(k+1), the
    delay into node k+1.
    """
    model_dphi = np.array([model_figures[f"spacing{k}_ps"] for k in range(PHASES)])
    model_error = model_dphi - model_dphi.sum() / PHASES
    measured = np.asarray(measured_dphi, dtype=float) * 1e12
    measured_error = measured - measured_period * 1e12 / PHASES
    if measured.shape != (PHASES,) or not np.all(np.isfinite(measured)):
        raise StepError(f"no eight spacings to correct the model with: {measured.tolist()}")
    return np.asarray(offsets, dtype=float) + np.roll(measured_error - model_error, 1)


def correct(rundir, vdd):
    import calibrate as harness

    paths = files(rundir)
    cal = json.loads(paths["cal_json"].read_text())
    wave = measure.read_wrdata(paths["mid_wave"], PHASE_WAVES)
    edges = phase_rises(wave, vdd)
    delays = node_delays(edges, cal["measure_from"])
    period = delays.sum()
    if cal["measure_from"] + period > cal["measure_to"]:
        raise StepError(f"the first codes' period ends after {cal['measure_to'] * 1e9:.4g} ns")

    params = dict(cal["params"])
    params["node_offset_ps"] = corrected_offsets(cal["offsets"], cal["model"],
                                                 np.roll(delays, -1), period).tolist()
    figures = harness.calibrate(params, rundir, f"{NAME}_model_corrected")
    first_spread = float(np.max(np.abs(delays - period / PHASES))) * 1e12
    result = {"first_spread_ps": first_spread, "first_code": cal["code"],
              "first_p": cal["p"], "first_trims": cal["trims"],
              "first_mhz": 1e-6 / period, "offsets": params["node_offset_ps"],
              "model": figures, "clean": calibration_clean(figures)}
    now = line_levels(cal["code"], cal["trims"], 0, 0, park=1, p=cal["p"])
    apply_codes(paths["fix_json"], paths["fix_cir"], result, now, edges[0],
                wave["time"][-1], period, MEASURE_PERIODS)


# ------------------------------------------------------------------------------
# Figures at the logic's codes
# ------------------------------------------------------------------------------

def windows_against(gates, start, stop, period, vdd):
    """Each slice's window (gate high time) less T/8, ps, slice k from ph(k)."""
    errors = []
    for k, (t, v) in enumerate(gates):
        up = measure.crossings(t, v, vdd / 2, "rise")
        down = measure.crossings(t, v, vdd / 2, "fall")
        widths = []
        for rise in up[(up >= start) & (up <= stop)]:
            after = down[down > rise]
            if after.size and after[0] <= stop:
                widths.append(after[0] - rise)
        if not widths:
            raise StepError(f"slice {k}: no whole window between {start * 1e9:.4g} "
                            f"and {stop * 1e9:.4g} ns")
        errors.append((np.mean(widths) - period / PHASES) * 1e12)
    return errors


def end_figures(corner, cal):
    paths = files(corner.rundir)
    wave = measure.read_wrdata(paths["end_wave"], PHASE_WAVES + GATE_WAVES)
    edges = phase_rises(wave, corner.vdd)
    start, stop = cal["measure_from"], cal["measure_to"]
    after = spacings_from(edges, start, stop)
    gates = [(wave["time"], wave[name]) for name in GATE_WAVES]
    windows = windows_against(gates, start, stop, after.period, corner.vdd)
    return after, windows


def first_harmonic(errors_ps):
    """Amplitude (ps) of the spacing errors' pattern that goes once round the ring.

    a1 = (2/8) |sum_k e_k exp(-2 pi i k / 8)|, e_k of the spacing ph(k) to ph(k+1).
    """
    errors = finite_eight(errors_ps, "spacing errors")
    return float(2 / PHASES * abs(np.sum(errors * np.exp(-2j * np.pi * np.arange(PHASES) / PHASES))))


def rms_error(errors_ps):
    """rms (ps) of the eight spacing errors: sqrt(sum_k e_k^2 / 8)."""
    return float(np.sqrt(np.mean(finite_eight(errors_ps, "spacing errors") ** 2)))


def trim_headroom(trims):
    """Smallest distance in codes of any trim from 0 or 63: min_k min(t_k, 63 - t_k)."""
    values = finite_eight(trims, "trims")
    if np.any(values != np.round(values)) or np.any(values < 0) or np.any(values > TRIM_MAX):
        raise StepError(f"trims are not codes 0 to {TRIM_MAX}: {values.tolist()}")
    return int(np.min(np.minimum(values, TRIM_MAX - values)))


def freq_err_pct(mhz, target_mhz=TARGET_MHZ):
    """|f - f_target| / f_target in %."""
    if not np.isfinite(mhz) or not mhz > 0:
        raise StepError(f"no frequency to judge: {mhz}")
    return float(abs(mhz - target_mhz) / target_mhz * 100)


def finite_eight(values, what):
    values = np.asarray(values, dtype=float)
    if values.shape != (PHASES,) or not np.all(np.isfinite(values)):
        raise StepError(f"need eight finite {what}, got {values.tolist()}")
    return values


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def step(kind, rundir, vdd):
    """One pause of the session; any failure leaves an error file and quits it."""
    paths = files(rundir)
    steps = {"plan": (plan, "plan_cir"), "calibrate": (calibrate, "cal_cir"),
             "correct": (correct, "fix_cir")}
    action, target = steps[kind]
    target = paths[target]
    try:
        action(rundir, vdd)
    except Exception as error:  # every failure must stop the session
        paths["error"].write_text(f"{kind}: {error}\n{traceback.format_exc()}")
        target.write_text("*ng_script\nquit\n")


def bench(corner):
    paths = files(corner.rundir)
    for path in paths.values():
        if path.exists():
            path.unlink()
    if corner.name not in START_CODE or corner.name not in DAC_EXPONENT:
        raise spicerun.SpiceError(f"{NAME}: no start code or DAC law for corner {corner.name}")
    code = START_CODE[corner.name]
    paths["plan_json"].write_text(json.dumps({"code": code, "windows": [],
                                              "exponent": DAC_EXPONENT[corner.name]}))
    body = netlist(code, (TRIM_MID,) * PHASES)
    body += "\n" + control(corner.rundir)
    try:
        spicerun.run(corner, NAME, body, [f"{NAME}_done"])
    except spicerun.SpiceError:
        if paths["error"].exists():
            raise spicerun.SpiceError(paths["error"].read_text().splitlines()[0])
        for name in ("cal_json", "fix_json"):
            if not paths[name].exists():
                continue
            stage = json.loads(paths[name].read_text())
            if not stage["clean"]:
                # Codes of an unclean calibration are not applied, so no
                # spacing is printed and the spacing rows fail unmeasured.
                cal = json.loads(paths["cal_json"].read_text())
                model = stage["model"]
                code, p, trims = applied_setting(model)
                figures = before_figures(cal)
                figures.update({"cal_ok": 0, "trim_headroom": trim_headroom(trims),
                                "locked": model["locked"], "timeout": model["timeout"],
                                "trim_sat": model["trim_sat"], "code": code, "p": p})
                figures.update({f"trim{k}": t for k, t in enumerate(trims)})
                figures.update(seed_figures(cal))
                spicerun.emit(figures)
                print(f"the model's calibration was not clean ({name}), so its codes "
                      "were not applied", file=sys.stderr)
                return
        raise

    cal = json.loads(paths["cal_json"].read_text())
    fix = json.loads(paths["fix_json"].read_text())
    try:
        after, windows = end_figures(corner, fix)
    except (StepError, measure.MeasureError) as error:
        raise spicerun.SpiceError(f"{NAME}: {error}")
    mhz = 1e-6 / after.period
    figures = before_figures(cal)
    figures.update({
        "spacing_err_ps":   after.spread * 1e12,
        "cal_ok":           1,
        "freq_err_pct":     freq_err_pct(mhz),
        "judged_mhz":       mhz,
        "trim_headroom":    trim_headroom(fix["trims"]),
        "window_err_ps":    max(abs(w) for w in windows),
        "code":             fix["code"],
        "p":                fix["p"],
    })
    figures.update({f"trim{k}": t for k, t in enumerate(fix["trims"])})
    figures.update({f"window{k}_err_ps": w for k, w in enumerate(windows)})
    figures.update({
        "first_code":       fix["first_code"],
        "first_p":          fix["first_p"],
        "first_mhz":        fix["first_mhz"],
        "first_spread_ps":  fix["first_spread_ps"],
        "model_spread_ps":  fix["model"]["spread_after_ps"],
    })
    figures.update(seed_figures(cal))
    spicerun.emit(figures)


def before_figures(cal):
    """Spacing figures of the seed at its lock code with every trim at 32."""
    return {"spread_before_ps":    cal["spread_before_ps"],
            "harmonic1_before_ps": cal["harmonic1_before_ps"],
            "rms_before_ps":       cal["rms_before_ps"]}


def seed_figures(cal):
    """Start and lock codes, frequencies and the measured blocks of the seed."""
    figures = {
        "start_code":   cal["start_code"],
        "start_mhz":    cal["start_mhz"],
        "lock_code":    cal["lock_code"],
        "mhz_before":   cal["f_code_mhz"],
        "mux_spread_ps": max(np.ptp(v) for v in cal["mux_legs"].values()),
        "trim_lsb_ps":  cal["response"][0],
    }
    figures.update({f"trim_share{d}": cal["response"][d] / cal["response"][0]
                    for d in range(1, PHASES)})
    return figures


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] in ("plan", "calibrate", "correct"):
        step(sys.argv[1], sys.argv[2], float(sys.argv[3]))
    else:
        spicerun.main(bench)
