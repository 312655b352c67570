#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bbpd.py   offset, resolution and hold of the phase detector
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
from stimulus import EDGE, GRID, edge_fraction  # noqa: E402
from spicerun import SpiceError  # noqa: E402

PERIOD     = 4e-9
START      = 1e-9
STEP_MAX   = 0.5e-12
SEARCH_MAX = 5e-12
PRESET     = 100e-12
SEARCH     = 20e-12
BISECTIONS = 12
SAMPLE_BISECTIONS = 8
READ_AFTER = 1.9e-9
RESOLVE    = 1e-12
WIDE       = 500e-12
HOLD_FROM  = 1e-9
HOLD_GUARD = 20e-12
HOLD_LEVEL = 0.1


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def pwl(edges):
    """PWL text of a 50 % duty clock rising at each time in EDGES.

    Every point lies on one GRID-spaced time grid, so that the two inputs'
    breakpoints never come closer than GRID: ngspice stalls on breakpoints a
    small skew apart.  The skew is carried by the sampled values.
    """
    times = set()
    for t in edges:
        for centre in (t, t + PERIOD / 2):
            first = math.floor((centre - EDGE / 2) / GRID) - 1
            last = math.ceil((centre + EDGE / 2) / GRID) + 1
            times.update(range(first, last + 1))
    points = ["0 0"]
    for index in sorted(times):
        t = index * GRID
        level = 0.0
        for rise in edges:
            level += edge_fraction(t - rise) - edge_fraction(t - rise - PERIOD / 2)
        if not -1e-9 < level < 1 + 1e-9:
            raise SpiceError(f"edges overlap at {t:.6e} s")
        points.append(f"{t:.6e} {{{level:.9f}*vdd}}")
    return "PWL(" + " ".join(points) + ")"


def cycle_edges(skews):
    """Rising times of a and b: the first of them at START + n T, the other a skew later."""
    first = [START + n * PERIOD for n in range(len(skews))]
    a = [t + max(0.0, -s) for t, s in zip(first, skews)]
    b = [t + max(0.0, s) for t, s in zip(first, skews)]
    return a, b


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# raised-cosine edge of the stimulus, and the two skews of the offset runs
SKEW_PARAMS = f"""
.param pre=0 skw=0
.func rc(x) {{0.5 - 0.5*cos({math.pi:.15f}*(min(max(x, {-EDGE / 2:.6e}), {EDGE / 2:.6e}) + {EDGE / 2:.6e})/{EDGE:.6e})}}
"""

CIRCUIT = """
* supplies
Vdd    vdd  0    {vdd}
Vss    vss  0    0

* input drivers, kit inv_1 then inv_2 sizes
.subckt bench_drive in out vdd vss
XMN1   mid  in   vss  vss  sky130_fd_pr__nfet_01v8     W=0.65 L=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP1   mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8_hvt W=1.0  L=0.15
+ ad=0.29   as=0.29   pd=2.58 ps=2.58
XMN2A  out  mid  vss  vss  sky130_fd_pr__nfet_01v8     W=0.65 L=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN2B  out  mid  vss  vss  sky130_fd_pr__nfet_01v8     W=0.65 L=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP2A  out  mid  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt W=1.0  L=0.15
+ ad=0.29   as=0.29   pd=2.58 ps=2.58
XMP2B  out  mid  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt W=1.0  L=0.15
+ ad=0.29   as=0.29   pd=2.58 ps=2.58
.ends bench_drive

* output loads, one kit inv_1 input each
.subckt bench_load in vdd vss
XMN    out  in   vss  vss  sky130_fd_pr__nfet_01v8     W=0.65 L=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP    out  in   vdd  vdd  sky130_fd_pr__pfet_01v8_hvt W=1.0  L=0.15
+ ad=0.29   as=0.29   pd=2.58 ps=2.58
.ends bench_load

* sources and drivers
Vsa    sa   0    {pwl_a}
Vsb    sb   0    {pwl_b}
XDA    sa   da   vdd  vss  bench_drive
XDB    sb   db   vdd  vss  bench_drive

* input wiring
* About 20 um from each driver, with an ammeter at the pin.
Cw_da  da   vss  3f
Cw_db  db   vss  3f
Vma    da   a    0
Vmb    db   b    0

* detector
XDUT   a    b    early late vdd  vss  bbpd

* output wiring and loads
* About 30 um to the logic's input gate.
Cw_early early vss 4.5f
Cw_late  late  vss 4.5f
XLE    early vdd  vss  bench_load
XLL    late  vdd  vss  bench_load
"""


def deck(skews, measures):
    """Deck body for cycles of the given skews (t_b - t_a) and its measures."""
    a, b = cycle_edges(skews)
    stop = START + len(skews) * PERIOD
    circuit = CIRCUIT.replace("{pwl_a}", pwl(a)).replace("{pwl_b}", pwl(b))
    return (circuit + "\n* measures\n" + "\n".join(measures) + "\n\n"
            ".control\nset num_threads=1\n"
            f"tran 0.1p {stop:.6e} 0 {STEP_MAX:.3e}\n"
            "rusage all\n.endc\n")


def decision_measures(n):
    """Skew at the pins in cycle n and both outputs just before cycle n + 1."""
    at = START + (n + 1) * PERIOD - 0.1e-9
    return [
        f".meas tran skew{n} TRIG v(a) VAL='vdd/2' RISE={n + 1} "
        f"TARG v(b) VAL='vdd/2' RISE={n + 1}",
        f".meas tran early{n} FIND v(early) AT={at:.6e}",
        f".meas tran late{n} FIND v(late) AT={at:.6e}",
    ]


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

def decided_early(early, late, vdd):
    """True when early = 1 and late = 0, False for the reverse, else an error."""
    if early > vdd / 2 and late < vdd / 2:
        return True
    if early < vdd / 2 and late > vdd / 2:
        return False
    raise SpiceError(f"outputs early {early:.3g} V and late {late:.3g} V agree")


def worst_magnitude(values):
    """The value of largest magnitude, returned as a magnitude."""
    if not values:
        raise SpiceError("no values to compare")
    return max(abs(v) for v in values)


def hold_holds(winner_min, loser_max, vdd):
    """Winner stays above 90 % of vdd and loser below 10 % over the hold window."""
    return winner_min > (1 - HOLD_LEVEL) * vdd and loser_max < HOLD_LEVEL * vdd


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def skew_pwl(net):
    """PWL text of input NET over a preset cycle and a decision cycle.

    The rising edges follow the parameters pre (cycle 0) and skw (cycle 1),
    each the skew t_b - t_a, so that alterparam moves them without a new deck.
    Every point lies on the GRID, wide enough for any preset or search skew.
    """
    late = "-" if net == "a" else ""
    rises = [f"({START:.6e} + max(0, {late}pre))",
             f"({START + PERIOD:.6e} + max(0, {late}skw))"]
    centres = [START, START + PERIOD / 2, START + PERIOD]
    reach = [PRESET, PRESET, SEARCH]
    times = set()
    for centre, skew in zip(centres, reach):
        first = math.floor((centre - EDGE / 2) / GRID) - 1
        last = math.ceil((centre + skew + EDGE / 2) / GRID) + 1
        times.update(range(first, last + 1))
    points = ["0 0"]
    for index in sorted(times):
        t = index * GRID
        terms = [f"rc({t:.6e} - {rises[0]})", f"- rc({t:.6e} - {rises[0]} - {PERIOD / 2:.6e})"]
        if t > START + PERIOD / 2 + PRESET + EDGE:
            terms = [f"rc({t:.6e} - {rises[1]})"]
        points.append(f"{t:.6e} {{vdd*({' '.join(terms)})}}")
    return "PWL(" + " ".join(points) + ")"


def search_control(side, preset, vdd, bisections=BISECTIONS, ends=True):
    """.control lines of one bisection.

    The search state lives in shell variables (set), because every run makes
    a new plot that hides the vectors of the one before.  A value passes from
    a vector to a variable with six significant digits, far finer than the
    last bisection step.
    """
    half = f"{vdd / 2:.6g}"
    read_preset = START + PERIOD - 0.1e-9
    read = START + PERIOD + READ_AFTER
    stop = read + GRID
    preset_ok = (f"(pe gt {half}) * (pl lt {half})" if preset > 0
                 else f"(pe lt {half}) * (pl gt {half})")

    def run(skew):
        return [
            f"alterparam skw = {skew}",
            "reset",
            f"tran 0.1p {stop:.6e} 0 {SEARCH_MAX:.3e}",
            f"meas tran pe find v(early) at={read_preset:.6e}",
            f"meas tran pl find v(late) at={read_preset:.6e}",
            f"meas tran de find v(early) at={read:.6e}",
            f"meas tran dl find v(late) at={read:.6e}",
            f"meas tran sk trig v(a) val={half} rise=2 targ v(b) val={half} rise=2",
            f"let is_early = (de gt {half}) * (dl lt {half})",
            f"let is_late = (de lt {half}) * (dl gt {half})",
            f"let missed = $fails + 2 - is_early - is_late - {preset_ok}",
        ]

    lines = [f"* search with the hold stage preset {side}",
             f"alterparam pre = {preset:.6e}",
             f"set lo = {-SEARCH:.6e}",
             f"set hi = {SEARCH:.6e}",
             "set fails = 0"]

    # bracket ends, late at the low end and early at the high end
    if ends:
        lines += run("$lo") + ['let missed = missed + is_early', 'set fails = "$&missed"',
                               'set sklo = "$&sk"']
        lines += run("$hi") + ['let missed = missed + is_late', 'set fails = "$&missed"',
                               'set skhi = "$&sk"']
    else:
        lines += ["set sklo = $lo", "set skhi = $hi"]

    # bisection
    lines += ["set n = 0", f"while $n lt {bisections}",
              "let middle = ($lo + $hi) / 2", 'set mid = "$&middle"']
    lines += run("$mid") + ['set fails = "$&missed"']
    lines += ["if is_early", "set hi = $mid", 'set skhi = "$&sk"',
              "else", "set lo = $mid", 'set sklo = "$&sk"', "end",
              "let count = $n + 1", 'set n = "$&count"', "end"]
    lines += [f"let flip_{side} = ($sklo + $skhi) / 2",
              f"let fails_{side} = $fails",
              f"print flip_{side} fails_{side}"]
    return lines


def offset_deck(vdd, bisections=BISECTIONS, ends=True):
    """Deck body of both offset searches in one session.

    The searches step at most 5 ps, the stimulus grid.  At tt_25C_1v80 the flip
    skew moved by 0.0003 ps against steps of at most 0.5 ps, at a fifth of the
    run time.
    """
    circuit = CIRCUIT.replace("{pwl_a}", skew_pwl("a")).replace("{pwl_b}", skew_pwl("b"))
    control = [".control", "set num_threads=1", "save v(a) v(b) v(early) v(late)"]
    control += search_control("from_late", -PRESET, vdd, bisections, ends)
    control += search_control("from_early", PRESET, vdd, bisections, ends)
    control += ["rusage all", ".endc"]
    return (SKEW_PARAMS + circuit + "\n" + "\n".join(control) + "\n")


def judge_search(flip, fails, side, bisections=BISECTIONS):
    """Flip skew of one search, or an error if any of its runs went wrong.

    A flip within the last step of either end of the bracket means every
    decision went one way, so the true flip may lie outside.
    """
    if not (isinstance(fails, (int, float)) and math.isfinite(fails)) or fails != 0:
        raise SpiceError(f"search {side}: {fails!r} runs missed their preset, "
                         "decision or bracket")
    if not (isinstance(flip, (int, float)) and math.isfinite(flip)):
        raise SpiceError(f"search {side}: flip skew {flip!r} is not a number")
    if abs(flip) >= SEARCH * (1 - 2.0 ** -bisections):
        raise SpiceError(f"search {side}: flip skew {flip * 1e12:.4g} ps is at the bracket's end")
    return flip


def offsets(corner, bisections=BISECTIONS, ends=True):
    """Flip skews (from late, from early) of one detector, both searches in one run."""
    names = ["flip_from_late", "fails_from_late", "flip_from_early", "fails_from_early"]
    values = spicerun.run(corner, "bbpd_offset", offset_deck(corner.vdd, bisections, ends),
                          names)
    return (judge_search(values["flip_from_late"], values["fails_from_late"], "from late",
                         bisections),
            judge_search(values["flip_from_early"], values["fails_from_early"], "from early",
                         bisections))


def resolve_measure(name, n, skew, output):
    """Time from the first input's rise in cycle n to OUTPUT's rise."""
    first = "a" if skew >= 0 else "b"
    after = START + n * PERIOD - 0.1e-9
    return (f".meas tran {name} TRIG v({first}) VAL='vdd/2' RISE={n + 1} "
            f"TARG v({output}) VAL='vdd/2' RISE=1 TD={after:.6e}")


# cycles of the response run: preset late, then early, late, early, late
EXPECTED = [False, True, False, True, False]


def response(corner, from_late, from_early):
    """Resolution and hold 1 ps past each flip skew, hold at +-500 ps, input capacitance."""
    skews = [-PRESET, from_late + RESOLVE, from_early - RESOLVE, WIDE, -WIDE]
    measures = []
    for n in range(len(skews)):
        measures += decision_measures(n)

    # resolution from the first input's edge, cycles 1 and 2
    measures += [
        resolve_measure("res_early", 1, skews[1], "early"),
        resolve_measure("res_late", 2, skews[2], "late"),
    ]

    # hold windows, cycles 1 to 4
    for n in range(1, len(skews)):
        winner, loser = ("early", "late") if EXPECTED[n] else ("late", "early")
        start = START + n * PERIOD + HOLD_FROM
        stop = START + (n + 1) * PERIOD - HOLD_GUARD
        measures += [
            f".meas tran win{n} MIN v({winner}) FROM={start:.6e} TO={stop:.6e}",
            f".meas tran lose{n} MAX v({loser}) FROM={start:.6e} TO={stop:.6e}",
        ]

    # input charge over the rising edges of cycle 1
    t1 = START + PERIOD
    measures += [
        f".meas tran qa INTEG i(vma) FROM={t1 - 0.2e-9:.6e} TO={t1 + 0.6e-9:.6e}",
        f".meas tran qb INTEG i(vmb) FROM={t1 - 0.2e-9:.6e} TO={t1 + 0.6e-9:.6e}",
    ]

    names = ["res_early", "res_late", "qa", "qb"]
    for n in range(len(skews)):
        names += [f"early{n}", f"late{n}"]
    for n in range(1, len(skews)):
        names += [f"win{n}", f"lose{n}"]
    values = spicerun.run(corner, "bbpd_response", deck(skews, measures), names)

    # every cycle must decide its own sign
    for n, skew in enumerate(skews):
        if decided_early(values[f"early{n}"], values[f"late{n}"], corner.vdd) != EXPECTED[n]:
            raise SpiceError(f"cycle {n} of skew {skew * 1e12:.3g} ps decided the wrong sign")

    hold = all(hold_holds(values[f"win{n}"], values[f"lose{n}"], corner.vdd)
               for n in range(1, len(skews)))
    return {
        "resolve_ns":   max(values["res_early"], values["res_late"]) * 1e9,
        "hold_ok":      1 if hold else 0,
        "cin_ff":       max(values["qa"], values["qb"]) / corner.vdd * 1e15,
    }


def offset_figures(from_late, from_early):
    return {
        "offset_ps":            worst_magnitude([from_late, from_early]) * 1e12,
        "offset_from_late_ps":  from_late * 1e12,
        "offset_from_early_ps": from_early * 1e12,
    }


def bench(corner):
    from_late, from_early = offsets(corner)
    figures = offset_figures(from_late, from_early)
    figures.update(response(corner, from_late, from_early))
    spicerun.emit(figures)


def sample_bench(corner):
    """Offset of one mismatch sample, eight bisections and no bracket runs.

    The eight steps resolve 0.16 ps against a limit of 5 ps.  A flip outside
    the bracket shows as one at its end, which fails the sample.
    """
    spicerun.emit(offset_figures(*offsets(corner, SAMPLE_BISECTIONS, ends=False)))


if __name__ == "__main__":
    spicerun.main(sample_bench if sys.argv[1:] == ["mismatch"] else bench)
