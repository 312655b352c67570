# ------------------------------------------------------------------------------
# ring_trim.py   trim bank weights, range and node load of the ring
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ringsim  # noqa: E402
import spicerun  # noqa: E402
from spicerun import SpiceError  # noqa: E402

PHASES    = ringsim.PHASES
TRIM_BITS = ringsim.TRIM_BITS
TRIM_MID  = ringsim.TRIM_MID
TRIM_MAX  = ringsim.TRIM_MAX
CODE_MAX  = ringsim.CODE_MAX

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------
# A DAC code step takes about 20 ns to settle within 0.05 %, so the code is
# not searched inside the run. Each corner starts from a code near 250 MHz,
# and a run whose base segment lands more than FREQ_TOL off is repeated. The
# second code comes from the ring's current law, frequency proportional to
# the code plus CURVE_UNITS (a fit of the typical corner), and every later
# one from the secant of the last two runs, because the law is off by over
# 1 % at the skewed corners. The three corners start where their searches
# ended on the drawn ring. The crossed corners start where their searches
# ended on the schematic ring with the 50 nA DAC unit, not yet run again.

TARGET_HZ   = 250e6
START_CODES = {"tt_25C_1v80": 391, "ss_125C_1v71": 395, "ff_n40C_1v89": 383,
               "sf_25C_1v80": 1023, "fs_25C_1v80": 322, "ss_n40C_1v71": 627,
               "ff_125C_1v71": 542}
CODE_FIRST  = 528
CURVE_UNITS = 1100
FREQ_TOL    = 0.01
RUNS        = 4

# ------------------------------------------------------------------------------
# Segments
# ------------------------------------------------------------------------------
# Every segment sets one code on all eight banks at once, so the ring stays
# symmetric and each change disturbs only the edges near it. Spacing k of a
# segment is then the delay into node k+1 with every bank at that code.
# When a switch opens, its lower plate is driven below ground and clamped by
# the switch for about a period. The segments therefore climb from code 0
# and set one bit more at each step (bit b is the step from 32 + 2^b - 1 to
# 32 + 2^(b+1) - 1). A closing switch kicks its node, and with every bank
# switching at once the spacings take about 2 ns to settle within 1 ps. The
# carry follows bit 5 opening and the base follows bit 5 closing, the
# largest kicks, and both settle a period longer. One period reads a
# spacing within about 0.5 ps rms at tt and 1 ps at ff, so the base, which
# most weights are taken against, and the carry, the bank's largest
# systematic error, are measured over two.

SEGMENTS = (("bottom", 0, 1, 0), ("base", 32, 2, 1), ("bit0", 33, 1, 0),
            ("bit1", 35, 1, 0), ("bit2", 39, 1, 0), ("bit3", 47, 1, 0),
            ("top", 63, 1, 0), ("carry", 31, 2, 1))

# The segments are laid out for the ring's period at mid code, the target's
# on the first run and the one expected at the new code on a repeat, so a
# ring that runs slow is measured at its own pace and not cut short.

FIRST_NS     = 12.0      # first segment starts, 10 ns after en
PERIOD_NS    = 1e9 / TARGET_HZ
PERIOD_SLOPE = 0.009     # per code, all banks at an LSB of 4.5 ps
SETTLE_NS    = 2.0       # after a trim change, before edges count
EDGE_PS      = ringsim.EN_EDGE_PS
SPARE        = 0.2       # of a period, after the periods measured


def period_bound(code, period_ns=PERIOD_NS):
    """Longest period in ns at CODE; below mid code the mid period bounds it."""
    return period_ns * (1 + PERIOD_SLOPE * max(0, code - TRIM_MID))


def settle_ns(code, extra, period_ns=PERIOD_NS):
    return SETTLE_NS + extra * period_bound(code, period_ns)


def segment_ns(code, periods, extra, period_ns=PERIOD_NS):
    """Length of a segment: settling, then PERIODS periods and a spacing."""
    return (settle_ns(code, extra, period_ns)
            + (periods + SPARE) * period_bound(code, period_ns))


def segment_starts(period_ns=PERIOD_NS):
    """Start time in ns of each segment, and the end of the run."""
    starts, t = [], FIRST_NS
    for _, code, periods, extra in SEGMENTS:
        starts.append(t)
        t += segment_ns(code, periods, extra, period_ns)
    return starts, t


# start-up
HOLD_AT_NS  = ringsim.EN_NS - 0.1
HOLD_MARGIN = 0.1            # of vdd, n0 low and n4 high while en is low
START_SWING = 0.8            # of vdd, every node in the base segment

# node load, with the ring held and an AC current into n0, then n4
LOAD_HZ    = 100e6
LOAD_NODES = (0, 4)

WAVE = "ring_trim_wave.txt"

# kit flop node that holds Q, at Q's level, while the clock is low
FLOP_SLAVE = "a_891_413#"
CODE_LINES = (["p"] + [f"b{b}" for b in range(ringsim.DAC_BITS)]
              + [f"u{u}" for u in range(ringsim.DAC_UNARY)])


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def code_levels(code):
    """Level of every DAC code line for CODE, p low."""
    binary, unary = ringsim.dac_levels(code)
    return dict(zip(CODE_LINES, [0] + binary + unary))


def initial_state(code):
    """.ic lines that start every DAC flop holding its line's level.

    Without them the operating point leaves the flops at full code, and the
    ring needs over 20 ns to settle after the first capture. Only the slave's
    storage node is set: ph0 is low at the operating point, so the master
    follows its line. Each .ic node adds to every Newton iteration of the
    transient's operating point, which took about 40 s at ff_n40C_1v89 with
    five nodes a flop and takes about 18 s with one.
    """
    lines = []
    for name, bit in code_levels(code).items():
        level = "{vdd}" if bit else "0"
        lines.append(f".ic v(xdac.xf{name}.{FLOP_SLAVE})={level}")
    return lines


def netlist(code, period_ns=PERIOD_NS):
    """The ring deck of ringsim with every trim line behind a kit inverter.

    Each trim line of each bank has its own inverter, as it would have its
    own register, and the inverters of one bit share a level source, so each
    segment sets one code in all eight banks. A single inverter for eight
    banks' switches took about 1 ns to switch them and disturbed the edges
    that followed.
    """
    body = ringsim.netlist(code=code)
    sources = re.compile(r"^Vt\d_\d\s")
    lines = [line for line in body.split("\n") if not sources.match(line)]
    dropped = body.count("\n") + 1 - len(lines)
    if dropped != PHASES * TRIM_BITS:
        raise SpiceError(f"ring deck changed: {dropped} trim sources")

    add = lines.append
    add("* trim lines, one level source a bit for the eight banks")
    for b in range(TRIM_BITS):
        add(level_source(b, period_ns))
        for k in range(PHASES):
            add(f"Xd_t{k}_{b} dx_tb{b} vss vss vdd vdd t{k}_{b} sky130_fd_sc_hd__inv_1")
    add("")
    add("* node load probes, off during the transient")
    for k in LOAD_NODES:
        add(f"Iprobe{k} vss    n{k}    dc 0 ac {1 if k == LOAD_NODES[0] else 0}")
    add("")
    add(".save " + " ".join(saved()))
    lines += initial_state(code)
    return "\n".join(lines)


def level_source(b, period_ns=PERIOD_NS):
    """The source ahead of bit B's inverters.

    Its DC level sets mid code for the node load, and its PWL steps through
    the segments' codes in the transient, with EDGE_PS ramps. Under
    ngbehavior=hsa the transient's operating point also takes the DC level,
    so the first segment's code is set at time zero, while en holds the ring.
    """
    def level(code):
        return "0" if ringsim.trim_levels(code)[b] else "{vdd}"

    starts, _ = segment_starts(period_ns)
    codes = [code for _, code, *_ in SEGMENTS]
    points = ["0", level(codes[0])]
    for start, before, after in zip(starts[1:], codes, codes[1:]):
        if level(before) != level(after):
            points += [f"{start:.4f}n", level(before),
                       f"{start + EDGE_PS / 1000:.4f}n", level(after)]
    return (f"Vd_tb{b}  dx_tb{b}  vss    dc {level(TRIM_MID)} "
            f"pwl({' '.join(points)})")


def saved():
    return [f"v(ph{k})" for k in range(PHASES)] + [f"v(n{k})" for k in range(PHASES)]


def control(period_ns=PERIOD_NS):
    _, stop = segment_starts(period_ns)
    w = f"(2 * pi * {LOAD_HZ:g})"
    first, second = LOAD_NODES
    # solver, for all three operating points and the transient
    # Without the first plain Newton attempt, which fails under the flops'
    # .ic, an operating point takes half the time. KLU solves the DAC's
    # 6,300 equations faster than the default solver: the first 25 ns at tt
    # take 40 % less time, and no edge moves by 0.01 ps.
    lines = [".control", "set num_threads=1", "option noopiter", "option klu"]

    # node load at mid code
    lines += [f"ac lin 1 {LOAD_HZ:g} {LOAD_HZ:g}",
              f"let load_n{first} = imag(1 / v(n{first})) / {w}",
              f"print load_n{first}",
              f"alter Iprobe{first} acmag = 0",
              f"alter Iprobe{second} acmag = 1",
              f"ac lin 1 {LOAD_HZ:g} {LOAD_HZ:g}",
              f"let load_n{second} = imag(1 / v(n{second})) / {w}",
              f"print load_n{second}"]

    # segments, in one transient
    lines += [f"tran 5p {stop:.4g}n 0 {ringsim.STEP_PS:g}p",
              "set wr_singlescale", "set wr_vecnames", "set numdgt=17",
              f"wrdata {WAVE} " + " ".join(saved()),
              "rusage all", ".endc"]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def segment_window(j, period_ns=PERIOD_NS):
    """Time span in s where segment J's edges count."""
    start = segment_starts(period_ns)[0][j]
    _, code, periods, extra = SEGMENTS[j]
    return ((start + settle_ns(code, extra, period_ns)) * 1e-9,
            (start + segment_ns(code, periods, extra, period_ns)) * 1e-9)


def spacings(rises, start, stop):
    """Mean spacing k (ph(k) to ph(k+1)) over a window, k = 0..7.

    A spacing runs from a rise of ph(k) at or after START to the next rise
    of ph(k+1), which must come before STOP. Every spacing that fits counts,
    so one period and a spacing give each of the eight once.
    """
    if len(rises) != PHASES:
        raise SpiceError(f"{len(rises)} phases, {PHASES} needed")
    result = []
    for k in range(PHASES):
        mine = np.asarray(rises[k])
        nxt = np.asarray(rises[(k + 1) % PHASES])
        samples = []
        for r in mine[(mine >= start) & (mine < stop)]:
            later = nxt[nxt > r]
            if later.size and later[0] <= stop:
                samples.append(later[0] - r)
        if not samples:
            raise SpiceError(f"no spacing ph{k} to ph{(k + 1) % PHASES} "
                             f"between {start:.4g} and {stop:.4g} s")
        result.append(float(np.mean(samples)))
    return result


def segment_spacings(wave, vdd, period_ns=PERIOD_NS, names=None):
    """{code: eight spacings in s} of the segments NAMES, all by default."""
    rises = [measure.crossings(wave["time"], wave[f"v(ph{k})"], vdd / 2, "rise")
             for k in range(PHASES)]
    table = {}
    for j, (name, code, *_) in enumerate(SEGMENTS):
        if names is None or name in names:
            table[code] = spacings(rises, *segment_window(j, period_ns))
    return table


# ------------------------------------------------------------------------------
# Banks
# ------------------------------------------------------------------------------

def bank_figures(table):
    """Weights, LSB, range and DNL of every bank from the segment spacings.

    Bank k sets the delay into node k, which is spacing k-1. Bit b's weight
    is the change of that delay as bit b is set on top of bits 0 to b-1
    (bit 5 from code 0 to 32), and its DNL is the weight less its binary
    weight, in the bank's own LSB (one 63rd of its span). The carry is the
    step from 31 to 32.
    """
    banks = []
    for k in range(PHASES):
        s = {code: table[code][(k - 1) % PHASES] for code in table}
        span = s[TRIM_MAX] - s[0]
        if not span > 0:
            raise SpiceError(f"bank {k} does not delay its node: {span:.4g} s")
        lsb = span / TRIM_MAX
        weights = [s[TRIM_MID + 2 ** (b + 1) - 1] - s[TRIM_MID + 2 ** b - 1]
                   for b in range(TRIM_BITS - 1)]
        weights.append(s[TRIM_MID] - s[0])
        carry = s[TRIM_MID] - s[TRIM_MID - 1]
        dnl = [w / lsb - 2 ** b for b, w in enumerate(weights)]
        dnl.append(carry / lsb - 1)
        banks.append({"lsb": lsb, "up": s[TRIM_MAX] - s[TRIM_MID],
                      "down": s[TRIM_MID] - s[0], "weights": weights,
                      "carry": carry, "dnl": dnl,
                      "step_min": step_min(weights, carry) / lsb})
    return banks


def step_min(weights, carry):
    """Smallest delay step between neighbouring codes, in s.

    A step from a code with b trailing ones sets bit b and clears the bits
    below it. The steps are sums of the measured weights, except the mid
    carry, which is measured itself.
    """
    steps = [weights[b] - sum(weights[:b]) for b in range(len(weights))]
    return min(steps + [carry])


def summary(banks):
    """Worst figures over the banks, times in ps."""
    if len(banks) != PHASES:
        raise SpiceError(f"{len(banks)} banks, {PHASES} needed")
    lsb = [bank["lsb"] for bank in banks]
    return {"lsb_min_ps": min(lsb) * 1e12,
            "lsb_max_ps": max(lsb) * 1e12,
            "range_min_ps": min(min(b["up"], b["down"]) for b in banks) * 1e12,
            "range_up_min_ps": min(b["up"] for b in banks) * 1e12,
            "range_down_min_ps": min(b["down"] for b in banks) * 1e12,
            "dnl_max_lsb": max(abs(d) for b in banks for d in b["dnl"]),
            "step_min_lsb": min(b["step_min"] for b in banks)}


def bit_means(banks):
    """Each bit's weight and the carry in LSB, mean of the banks."""
    figures = {}
    for b in range(TRIM_BITS):
        figures[f"bit{b}_lsb"] = np.mean([k["weights"][b] / k["lsb"] for k in banks])
    figures["carry_lsb"] = np.mean([k["carry"] / k["lsb"] for k in banks])
    return figures


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def starts(wave, vdd, period_ns=PERIOD_NS):
    """1 when n0 is held low and n4 high before en, and every node swings."""
    t = wave["time"]
    hold = HOLD_AT_NS * 1e-9
    n0 = np.interp(hold, t, wave["v(n0)"])
    n4 = np.interp(hold, t, wave["v(n4)"])
    held = n0 < HOLD_MARGIN * vdd and n4 > (1 - HOLD_MARGIN) * vdd
    base = [code for _, code, *_ in SEGMENTS].index(TRIM_MID)
    start, stop = segment_window(base, period_ns)
    inside = (t >= start) & (t <= stop)
    if not inside.any():
        raise SpiceError("no time point in the base segment")
    swings = all(np.ptp(wave[f"v(n{k})"][inside]) > START_SWING * vdd
                 for k in range(PHASES))
    return 1 if held and swings else 0


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run(corner, code, name="ring_trim", period_ns=PERIOD_NS):
    """One ngspice session at DAC code CODE: (printed figures, waveform)."""
    body = netlist(code, period_ns) + "\n" + control(period_ns)
    values = spicerun.run(corner, name, body, [f"load_n{k}" for k in LOAD_NODES])
    try:
        wave = measure.read_wrdata(corner.rundir / WAVE, ["time"] + saved())
    except measure.MeasureError as error:
        raise SpiceError(str(error))
    return values, wave


def next_code(runs):
    """The code for the target, and the frequency expected there.

    RUNS holds (code, frequency) of every run so far. One run gives the
    current law's code, two or more the secant of the last two, unless they
    share a frequency or do not rise with code.
    """
    code, frequency = runs[-1]
    law = (code + CURVE_UNITS) * TARGET_HZ / frequency - CURVE_UNITS
    new, slope = law, None
    if len(runs) > 1:
        before, f_before = runs[-2]
        if code != before:
            slope = (frequency - f_before) / (code - before)
        if slope is not None and slope > 0:
            new = code + (TARGET_HZ - frequency) / slope
    new = min(CODE_MAX, max(0, round(new)))
    if slope is not None and slope > 0:
        expected = frequency + slope * (new - code)
    else:
        expected = frequency * (new + CURVE_UNITS) / (code + CURVE_UNITS)
    return new, expected


def on_target(frequency):
    return abs(frequency / TARGET_HZ - 1) <= FREQ_TOL


def schedule_period(expected):
    """Mid-code period in ns to lay a run out for, never under the target's."""
    if not expected > 0:
        return PERIOD_NS
    return max(PERIOD_NS, 1e9 / expected)


def bench(corner):
    code = START_CODES.get(corner.name, CODE_FIRST)
    period_ns, runs = PERIOD_NS, []

    # code search, on the base segment alone
    # The base segment is read first because a ring far off the target can
    # outrun the other segments' windows, and such a run is repeated anyway.
    for attempt in range(RUNS):
        values, wave = run(corner, code, f"ring_trim_{attempt}", period_ns)
        base = segment_spacings(wave, corner.vdd, period_ns, ("base",))[TRIM_MID]
        frequency = 1 / sum(base)
        runs.append((code, frequency))
        if on_target(frequency):
            break
        new, expected = next_code(runs)
        if new == code:
            break
        code, period_ns = new, schedule_period(expected)
    if not on_target(frequency):
        tried = ", ".join(f"{c} at {f / 1e6:.2f} MHz" for c, f in runs)
        raise SpiceError(f"no code within {FREQ_TOL:.0%} of {TARGET_HZ / 1e6:g} MHz, "
                         f"tried {tried}")
    table = segment_spacings(wave, corner.vdd, period_ns)

    loads = [values[f"load_n{k}"] for k in LOAD_NODES]
    for k, load in zip(LOAD_NODES, loads):
        if not 50e-15 < load < 500e-15:
            raise SpiceError(f"n{k} load {load:.4g} F is not a node load")

    banks = bank_figures(table)
    figures = {"dac_code": code, "runs": len(runs), "f_mhz": frequency / 1e6}
    figures.update(summary(banks))
    figures.update(bit_means(banks))
    for k, bank in enumerate(banks):
        figures[f"lsb_ps_{k}"] = bank["lsb"] * 1e12
        figures[f"dnl_lsb_{k}"] = max(abs(d) for d in bank["dnl"])
    figures["node_load_ff"] = np.mean(loads) * 1e15
    figures["spread_mid_ps"] = max(abs(s - sum(base) / PHASES) for s in base) * 1e12
    figures["ring_starts"] = starts(wave, corner.vdd, period_ns)
    spicerun.emit(figures)


if __name__ == "__main__":
    spicerun.main(bench)
