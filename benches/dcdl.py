#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dcdl.py   step, range and code-0 delay of mux and line
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
from spicerun import SpiceError  # noqa: E402

PERIOD      = 4e-9
UI          = PERIOD / 8
START       = 1e-9
LEGS        = 8
CODES       = 256
BITS        = 8
PHASE_EDGE  = 70e-12
PHASE_OHMS  = 200
LINE_EDGE   = 100e-12
LINE_OHMS   = 1000
LOOK_BACK   = 250e-12
TSTEP       = 40e-12

# leg run
FIRST_LEG   = START + PERIOD
LEG_STRIDE  = 7
SELECT_LEAD = 1.75e-9

# code run
SLOT        = 2 * PERIOD
SETTLE      = 1e-9

# next-stage loads
# A detector input is 1.8 to 1.9 fF (bbpd bench); c runs to a 5 fF route.
DETECTOR_FF = 1.9
ROUTE_FF    = 5


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------
# The leg run tours the selections downwards (0, 7, 6, ... 1), so that each
# leg is timed on a rising edge of its phase 3.5 ns after the last, at code 0.
# A selection changes 1.75 ns before its timed edge, when the new a phase is
# low and the old one high, so every leg sees the same history: a fell at the
# change and rises on the timed edge.  The first timed edge is that of leg 0,
# which also times mux and line at code 0.
#
# The code run holds code j for two periods from j SLOT, midway between a
# falling and a rising edge of the line's input, and times the second rising
# edge.  The first edge after a unit switches off is over 100 ps late at
# ss_125C_1v71, because its bottom plate is still settling.

def tour():
    """Selections in the order the leg run times them."""
    return [(LEG_STRIDE * j) % LEGS for j in range(LEGS)]


def leg_edge(k):
    """Time at which the timed rising edge of ph(k) crosses half supply."""
    return FIRST_LEG + tour().index(k) * LEG_STRIDE * UI


def select_change(k):
    return leg_edge(k) - SELECT_LEAD


def leg_stop():
    return FIRST_LEG + LEGS * LEG_STRIDE * UI


def code_edge(code):
    """Time at which the timed rising edge of code CODE crosses half supply."""
    return code * SLOT + START + PERIOD


def code_stop():
    return CODES * SLOT


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

def phase_source(k):
    """Pulse of ph(k): rising at START + k UI, half-supply points on the edge middles."""
    delay = START + k * UI - PHASE_EDGE / 2
    width = PERIOD / 2 - PHASE_EDGE
    return (f"Vph{k} sph{k} 0 pulse(0 {{vdd}} {delay:.6e} {PHASE_EDGE:.3e} "
            f"{PHASE_EDGE:.3e} {width:.6e} {PERIOD:.6e})\n"
            f"Rph{k} sph{k} ph{k} {PHASE_OHMS}\n")


def select_source(bit):
    """PWL of select line s(bit) over the tour, starting at the selection before leg 0."""
    order = tour()
    level = ((-LEG_STRIDE % LEGS) >> bit) & 1
    points = [f"0 {{{level}*vdd}}"]
    for k in order:
        new = (k >> bit) & 1
        if new != level:
            t = select_change(k)
            points.append(f"{t - LINE_EDGE / 2:.6e} {{{level}*vdd}}")
            points.append(f"{t + LINE_EDGE / 2:.6e} {{{new}*vdd}}")
            level = new
    return (f"Vs{bit} ss{bit} 0 pwl({' '.join(points)})\n"
            f"Rs{bit} ss{bit} s{bit} {LINE_OHMS}\n")


def code_source(bit):
    """Pulse of code line c(bit): high in the slots whose code has that bit set."""
    half = 2 ** bit * SLOT
    delay = half - LINE_EDGE / 2
    return (f"Vc{bit} sc{bit} 0 pulse(0 {{vdd}} {delay:.6e} {LINE_EDGE:.3e} "
            f"{LINE_EDGE:.3e} {half - LINE_EDGE:.6e} {2 * half:.6e})\n"
            f"Rc{bit} sc{bit} c{bit} {LINE_OHMS}\n")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

LEG_CIRCUIT = f"""
* supply
Vdd vdd 0 {{vdd}}

* mux and line at code 0, running
XMUX ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 s0 s1 s2 0 a b c vdd 0 phase_mux
XDL  a out 0 0 0 0 0 0 0 0 vdd 0 dcdl

* next-stage loads
Cdet_out out 0 {DETECTOR_FF}f
Cdet_b   b   0 {DETECTOR_FF}f
Croute_c c   0 {ROUTE_FF}f
"""

# The code run drives the line from one leg of a mux output: the kit gate of leg
# 0 and its pull-up and pull-down, with the seven unselected legs' output
# devices held off on the same node.  The whole mux with eight phases costs
# four times as long and does not move the line's delay steps.  The sizes are
# those of phase_mux_out.
CODE_CIRCUIT = f"""
* supply
Vdd vdd 0 {{vdd}}

* one mux leg onto a, seven legs off
XLEG  ph0 vdd 0 up down vdd 0 phase_mux_gate
XMP   a   up   vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=1.45 as=2.9  pd=10.58 ps=21.16
XMN   a   down 0   0   sky130_fd_pr__nfet_01v8 W=1  L=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMPX  a   vdd  vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=1.45 as=2.9  pd=10.58 ps=21.16 m=7
XMNX  a   0    0   0   sky130_fd_pr__nfet_01v8 W=1  L=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  m=7
XMH   a   0    0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_up   up   0 1.5f
Cw_down down 0 1.5f
Cw_a    a    0 4.5f

* line
XDL  a out c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 dcdl

* next-stage load
Cdet_out out 0 {DETECTOR_FF}f
"""


def accuracy():
    return ("* accuracy\n"
            "* A tighter truncation limit than the default keeps the interpolated edge\n"
            "* times within about 0.5 ps at this maximum step, at half the run time of a\n"
            "* four times finer step.\n"
            ".option trtol=3\n")


def control(stop):
    return (".control\nset num_threads=1\n"
            f"tran {TSTEP:.3e} {stop:.6e}\n"
            "rusage all\n.endc\n")


def leg_measures(vdd):
    half = vdd / 2
    lines = []
    for k in range(LEGS):
        td = leg_edge(k) - LOOK_BACK
        lines.append(f".meas tran leg_a{k} trig v(ph{k}) val={half:.6g} rise=1 td={td:.6e} "
                     f"targ v(a) val={half:.6g} rise=1 td={td:.6e}")
        td_b = td + UI
        lines.append(f".meas tran leg_b{k} trig v(ph{(k + 1) % LEGS}) val={half:.6g} rise=1 "
                     f"td={td_b:.6e} targ v(b) val={half:.6g} rise=1 td={td_b:.6e}")
    td = leg_edge(0) - LOOK_BACK
    lines.append(f".meas tran code0 trig v(ph0) val={half:.6g} rise=1 td={td:.6e} "
                 f"targ v(out) val={half:.6g} rise=1 td={td:.6e}")
    return "\n".join(lines) + "\n"


def code_measures(vdd):
    half = vdd / 2
    lines = []
    for code in range(CODES):
        td = code_edge(code) - LOOK_BACK
        lines.append(f".meas tran line{code} trig v(a) val={half:.6g} rise=1 td={td:.6e} "
                     f"targ v(out) val={half:.6g} rise=1 td={td:.6e}")
    return "\n".join(lines) + "\n"


def leg_deck(vdd):
    sources = "".join(phase_source(k) for k in range(LEGS))
    sources += "".join(select_source(b) for b in range(3))
    return (accuracy() + LEG_CIRCUIT + "\n* phases and selects\n" + sources + "\n"
            + leg_measures(vdd) + "\n" + control(leg_stop()))


def code_deck(vdd):
    sources = phase_source(0) + "Cw_ph0 ph0 0 3f\n"
    sources += "".join(code_source(b) for b in range(BITS))
    return (accuracy() + CODE_CIRCUIT + "\n* line input and code\n" + sources + "\n"
            + code_measures(vdd) + "\n" + control(code_stop()))


def leg_names():
    return ([f"leg_a{k}" for k in range(LEGS)] + [f"leg_b{k}" for k in range(LEGS)]
            + ["code0"])


def code_names():
    return [f"line{j}" for j in range(CODES)]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def check_delays(values, count, what, longest):
    if len(values) != count:
        raise SpiceError(f"{len(values)} {what} delays, expected {count}")
    for value in values:
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise SpiceError(f"{what} delay {value!r} is not a number")
        if not 0 < value < longest:
            raise SpiceError(f"{what} delay {value:.4g} s is outside its slot")


def leg_skews(legs_a, legs_b):
    """Skew b less a of each selection, less the mean over the selections, in s."""
    skews = [b - a for a, b in zip(legs_a, legs_b)]
    mean = sum(skews) / len(skews)
    return [s - mean for s in skews]


def summarize(line, legs_a, legs_b, code0):
    """Bench figures in ps from the line delays of every code and the leg run, in s."""
    check_delays(line, CODES, "code", SLOT / 2)
    check_delays(legs_a, LEGS, "leg a", PERIOD / 2)
    check_delays(legs_b, LEGS, "leg b", PERIOD / 2)
    check_delays([code0], 1, "code-0", PERIOD / 2)
    steps = [after - before for before, after in zip(line, line[1:])]
    skews = leg_skews(legs_a, legs_b)
    return {
        "step_ps":           max(abs(s) for s in steps) * 1e12,
        "range_ps":          (line[-1] - line[0]) * 1e12,
        "code0_ps":          code0 * 1e12,
        "dcdl_monotonic":    1.0 if min(steps) >= 0 else 0.0,
        "mux_leg_spread_ps": (max(legs_a) - min(legs_a)) * 1e12,
        "mux_skew_worst_ps": max(abs(s) for s in skews) * 1e12,
    }


def sample_figures(legs_a, legs_b):
    """Leg figures of one mismatch sample in ps."""
    check_delays(legs_a, LEGS, "leg a", PERIOD / 2)
    check_delays(legs_b, LEGS, "leg b", PERIOD / 2)
    skews = leg_skews(legs_a, legs_b)
    return {
        "skew0_ps":      skews[0] * 1e12,
        "skew_rms_ps":   math.sqrt(sum(s * s for s in skews) / (LEGS - 1)) * 1e12,
        "skew_worst_ps": max(abs(s) for s in skews) * 1e12,
        "leg_spread_ps": (max(legs_a) - min(legs_a)) * 1e12,
    }


def bench(corner):
    legs = spicerun.run(corner, "dcdl_legs", leg_deck(corner.vdd), leg_names())
    codes = spicerun.run(corner, "dcdl_codes", code_deck(corner.vdd), code_names())
    spicerun.emit(summarize([codes[f"line{j}"] for j in range(CODES)],
                            [legs[f"leg_a{k}"] for k in range(LEGS)],
                            [legs[f"leg_b{k}"] for k in range(LEGS)],
                            legs["code0"]))


def sample_bench(corner):
    """Leg skews of one mismatch sample, from the leg run alone."""
    legs = spicerun.run(corner, "dcdl_legs", leg_deck(corner.vdd), leg_names())
    spicerun.emit(sample_figures([legs[f"leg_a{k}"] for k in range(LEGS)],
                                 [legs[f"leg_b{k}"] for k in range(LEGS)]))


if __name__ == "__main__":
    spicerun.main(sample_bench if sys.argv[1:] == ["legs"] else bench)
