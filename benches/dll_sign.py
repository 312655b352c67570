#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dll_sign.py   sampled dll detector sign at every selection
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
from spicerun import SpiceError  # noqa: E402

PERIOD      = 4e-9
UI          = PERIOD / 8
START       = 0.2e-9
CYCLES      = 3
PARK_CYCLES = 2
LEGS        = 8
BITS        = 8
EDGE        = 100e-12
TSTEP       = 100e-12
LINE_OHMS   = 1000

# delay-line codes of the two signs
# At the three corners code 16 leaves dl_out at least 200 ps ahead of b and
# code 200 at least 150 ps behind it, so every case has a clear sign.  A case
# within CLEAR of zero skew fails the bench.
SHORT_CODE  = 16
LONG_CODE   = 200
CLEAR       = 100e-12

# judged sample of the clk250 flop, just before the last rising edge of ph0
# At selections 0 to 3 it holds the decision of cycle 1, because the line's
# first edge after the start is late while the bottom plates of its off units
# settle.  At 4 to 7 it may hold that of cycle 0, which is clean there: ph(s)
# starts high, so the line sees a falling edge first and the plates settle
# before the timed edge.
SAMPLE_LEAD = 100e-12
LOW_LEVEL   = 0.2
HIGH_LEVEL  = 0.8

# next-stage loads
PHASE_FF    = 18
ROUTE_FF    = 5
FLOP_OUT_FF = 3

SIGNS = ("short", "long")


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def cases():
    """(name, selection, code) of every case, both signs at each selection."""
    found = []
    for s in range(LEGS):
        for sign, code in zip(SIGNS, (SHORT_CODE, LONG_CODE)):
            found.append((f"s{s}_{sign}", s, code))
    return found


def phase_rise(k, cycle):
    """Nominal rising time of ph(k) in cycle 0, 1, ... at the drivers' inputs."""
    return START + k * UI + cycle * PERIOD


def sample_times():
    """Times at which q2 is read, before the rising edge of ph0 that ends the run."""
    return [phase_rise(0, CYCLES) - SAMPLE_LEAD]


def stop_time(cycles=CYCLES):
    return phase_rise(0, cycles)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def phase_driver(k):
    """ph(k) from a pulse behind a kit buffer.

    ph4 to ph7 start high, as the complements of ph0 to ph3, so that every
    phase is in its running pattern from the start.
    """
    width = PERIOD / 2 - EDGE
    delay = phase_rise(k, 0) - EDGE / 2
    if k >= LEGS // 2:
        delay -= PERIOD / 2
        wave = f"pulse({{vdd}} 0 {delay:.6e} {EDGE:.3e} {EDGE:.3e} {width:.6e} {PERIOD:.6e})"
    else:
        wave = f"pulse(0 {{vdd}} {delay:.6e} {EDGE:.3e} {EDGE:.3e} {width:.6e} {PERIOD:.6e})"
    return (f"Vph{k}  sph{k} 0 {wave}\n"
            f"XPB{k}  sph{k} 0 0 vdd vdd ph{k} sky130_fd_sc_hd__buf_2\n"
            f"Cw_ph{k} ph{k} 0 {PHASE_FF}f\n")


def static_line(name):
    """A control line held by a parameter through its driver's resistance."""
    return (f".param {name}=0\n"
            f"V{name} l{name} 0 {{{name}*vdd}}\n"
            f"R{name} l{name} {name} {LINE_OHMS}\n")


CIRCUIT = f"""
* operating point
* Each case starts from an operating point found by source stepping.  Gmin
* stepping took about 900 iterations a case, a third of the run, on the floating
* bottom plates of the line's off units.
.option noopiter gminsteps=0

* supplies
* The calibration path has its own supply, so its draw can be read.
Vdd  vdd  0 {{vdd}}
Vcal vcal 0 {{vdd}}

* mux, line and dll detector
XMUX ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 s0 s1 s2 park a b c vcal 0 phase_mux
XDL  a dl_out c0 c1 c2 c3 c4 c5 c6 c7 vcal 0 dcdl
XDLL dl_out b early late vcal 0 bbpd
Cw_c c 0 {ROUTE_FF}f

* sampler on c, then into the clk250 domain on ph0
* The late output drives an equal flop so that both detector outputs carry one
* load.
XQ1  c   early 0 0 vdd vdd q1  sky130_fd_sc_hd__dfxtp_1
XQL  c   late  0 0 vdd vdd q1l sky130_fd_sc_hd__dfxtp_1
XQ2  ph0 q1    0 0 vdd vdd q2  sky130_fd_sc_hd__dfxtp_1
Cw_q1  q1  0 {FLOP_OUT_FF}f
Cw_q1l q1l 0 {FLOP_OUT_FF}f
Cw_q2  q2  0 {FLOP_OUT_FF}f
"""


def case_control(name, s, code, vdd):
    """alterparam lines, the run and the measures of one case."""
    half = vdd / 2
    lines = [f"alterparam s{b}={(s >> b) & 1}" for b in range(3)]
    lines += [f"alterparam c{b}={(code >> b) & 1}" for b in range(BITS)]
    lines += ["alterparam park=0", "reset", f"tran {TSTEP:.3e} {stop_time():.6e}"]

    # skew at the detector pins in cycle 1, b less dl_out
    td = phase_rise(s, 1) - UI / 2
    lines.append(f"meas tran skew_{name} trig v(dl_out) val={half:.6g} rise=1 td={td:.6e} "
                 f"targ v(b) val={half:.6g} rise=1 td={td:.6e}")

    # clk250 samples
    for n, t in enumerate(sample_times()):
        lines.append(f"meas tran q2_{n}_{name} find v(q2) at={t:.6e}")

    # calibration supply over the last cycle
    t1 = phase_rise(0, CYCLES - 1)
    lines.append(f"meas tran ical_{name} avg i(vcal) from={t1:.6e} to={t1 + PERIOD:.6e}")
    return lines


def park_control(vdd):
    """The parked run: code and selection of the first case, park high from the start."""
    lines = [f"alterparam s{b}=0" for b in range(3)]
    lines += [f"alterparam c{b}={(SHORT_CODE >> b) & 1}" for b in range(BITS)]
    lines += ["alterparam park=1", "reset", f"tran {TSTEP:.3e} {stop_time(PARK_CYCLES):.6e}"]
    t1 = phase_rise(0, PARK_CYCLES - 1)
    window = f"from={t1:.6e} to={t1 + PERIOD:.6e}"
    lines.append(f"meas tran ical_parked avg i(vcal) {window}")
    for net in ("a", "b", "c", "dl_out"):
        lines.append(f"meas tran top_{net} max v({net}) {window}")
    return lines


def deck(vdd):
    sources = "".join(phase_driver(k) for k in range(LEGS))
    sources += "".join(static_line(f"s{b}") for b in range(3))
    sources += "".join(static_line(f"c{b}") for b in range(BITS))
    sources += static_line("park")
    control = [".control", "set num_threads=1"]
    for name, s, code in cases():
        control += case_control(name, s, code, vdd)
    control += park_control(vdd)
    control += ["rusage all", ".endc"]
    return (CIRCUIT + "\n* phases, selection, code and park\n" + sources + "\n"
            + "\n".join(control) + "\n")


def figure_names():
    names = []
    for name, _, _ in cases():
        names += [f"skew_{name}", f"ical_{name}"]
        names += [f"q2_{n}_{name}" for n in range(len(sample_times()))]
    names += ["ical_parked"] + [f"top_{net}" for net in ("a", "b", "c", "dl_out")]
    return names


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

def number(value, what):
    if not (isinstance(value, (int, float)) and math.isfinite(value)):
        raise SpiceError(f"{what} {value!r} is not a number")
    return float(value)


def expected_early(skew):
    """True when dl_out leads b by more than CLEAR, False when it lags by more."""
    skew = number(skew, "skew")
    if skew > CLEAR:
        return True
    if skew < -CLEAR:
        return False
    raise SpiceError(f"skew {skew * 1e12:.3g} ps is within {CLEAR * 1e12:.3g} ps of zero")


def read_bit(level, vdd):
    """1 or 0 for a clear logic level, None for a level between the two."""
    level = number(level, "flop output")
    if level > HIGH_LEVEL * vdd:
        return 1
    if level < LOW_LEVEL * vdd:
        return 0
    return None


def wrong_sign(skew, samples, vdd):
    """True unless every sample reads early = 1 where dl_out led and 0 where it lagged."""
    if not samples:
        raise SpiceError("no samples to judge")
    want = 1 if expected_early(skew) else 0
    return any(read_bit(level, vdd) != want for level in samples)


def value(values, name):
    if name not in values:
        raise SpiceError(f"no value for {name}")
    return values[name]


def summarize(values, vdd):
    """Figures of the bench from the measured values of every case and the parked run."""
    wrong = 0
    power = {sign: [] for sign in SIGNS}
    count = len(sample_times())
    for name, _, _ in cases():
        samples = [value(values, f"q2_{n}_{name}") for n in range(count)]
        wrong += wrong_sign(value(values, f"skew_{name}"), samples, vdd)
        current = -number(value(values, f"ical_{name}"), "supply current")
        power[name.split("_")[1]].append(current * vdd * 1e6)
    parked = -number(value(values, "ical_parked"), "supply current") * vdd * 1e6
    tops = [number(value(values, f"top_{net}"), "parked level")
            for net in ("a", "b", "c", "dl_out")]
    return {
        "cases":         len(cases()),
        "wrong_signs":   wrong,
        "cal_short_uw":  sum(power["short"]) / len(power["short"]),
        "cal_long_uw":   sum(power["long"]) / len(power["long"]),
        "cal_parked_uw": parked,
        "parked_static": 1 if max(tops) < LOW_LEVEL * vdd else 0,
    }


def bench(corner):
    values = spicerun.run(corner, "dll_sign", deck(corner.vdd), figure_names())
    spicerun.emit(summarize(values, corner.vdd))


if __name__ == "__main__":
    spicerun.main(bench)
