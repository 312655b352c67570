#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# retimer.py   setup and hold margins of the retimer and slice inputs
# ------------------------------------------------------------------------------
import math
import os
import re
import select
import subprocess
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cosim  # noqa: E402
import measure  # noqa: E402
import numpy as np  # noqa: E402
import spicerun  # noqa: E402
from ringsim import PHASE_LOAD_FF  # noqa: E402
from spicerun import SpiceError  # noqa: E402
from stimulus import EDGE, GRID  # noqa: E402

PERIOD     = 4e-9
UI         = PERIOD / 8
START      = 1e-9
CYCLES     = 6
SETTLE     = 2
PUSHOUT    = 0.10
GLITCH     = 0.10
BISECTIONS = 8
TIMEOUT    = 1200
TOLERANCE  = 2e-12
TICK       = 1e-12

# The lane's step is finer because at 20 ps the fast corner's 30 ps edges
# scatter the launch delay by 1 ps from period to period, half of what the
# launch check allows.
STEP_TRIAL = 20e-12
STEP_LANE  = 15e-12

# Bit k sends PATTERN rotated by k. Within the CYCLES judged here, every hop
# sees rising and falling changes both before and after its edges, and at the
# first launch one bit rises and another falls.
PATTERN    = [1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 1, 1]

# ------------------------------------------------------------------------------
# Phase loads
# ------------------------------------------------------------------------------
# PHASE_LOAD_FF is what the lane hangs on each phase. The decks here hold part
# of it as real devices (18 fF of wire, slice k's window gates at 14 fF, slice
# k-1's window inverter at 2.5 fF, the retimer's flop clocks at 1.8 fF and, on
# ph0, the clock slice's data gates at 9 fF); the rest is a lumped capacitor.
# The DAC's code register is clocked by ph0 and lies outside PHASE_LOAD_FF, so
# its 22 flop clocks and its 27 fF of clock wiring are added to ph0.
WIRE_FF        = 18.0
WINDOW_GATE_FF = 14.0
WINDOW_INV_FF  = 2.5
FLOP_CLOCK_FF  = 1.8
CLOCK_SLICE_FF = 9.0
RETIMER_FLOPS  = (9, 1, 1, 1, 5, 1, 1, 1)
DAC_FLOPS      = 22
DAC_WIRE_FF    = 27.0


def dac_clock_ff():
    """Load (fF) of the DAC's code register on ph0."""
    return DAC_FLOPS * FLOP_CLOCK_FF + DAC_WIRE_FF


def lane_extra_ff(k):
    """Lumped load (fF) on ph(k) for the part of the lane outside the lane deck."""
    held = WIRE_FF + WINDOW_GATE_FF + WINDOW_INV_FF + RETIMER_FLOPS[k] * FLOP_CLOCK_FF
    if k == 0:
        held += CLOCK_SLICE_FF
    extra = PHASE_LOAD_FF[k] - held + (dac_clock_ff() if k == 0 else 0.0)
    if extra < 0:
        raise SpiceError(f"ph{k} holds {held:.1f} fF in the deck, more than the "
                         f"{PHASE_LOAD_FF[k]:.1f} fF the lane hangs on it")
    return extra


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
# Edges are linear ramps of EDGE centred on their times. Each point of a PWL is
# a breakpoint, and the sampled raised-cosine edges made over half the time
# points of the lane; behind two kit inverters the shape does not show. Points
# lie on a TICK grid, so that breakpoints of different sources are never a
# rounding error apart.

def ramp_points(initial, changes):
    """(time, level) points of a logic wave: INITIAL, then (time, level) CHANGES."""
    points = [(0.0, initial)]
    level = initial
    last = -math.inf
    for t, new in sorted(changes):
        if new not in (0, 1):
            raise SpiceError(f"level {new} is not 0 or 1")
        if new == level:
            continue
        if t - last < EDGE + GRID:
            raise SpiceError(f"edges at {last:.6e} and {t:.6e} s overlap")
        if t - EDGE / 2 <= 0:
            raise SpiceError(f"edge at {t:.6e} s starts before time zero")
        points += [(round((t - EDGE / 2) / TICK) * TICK, level),
                   (round((t + EDGE / 2) / TICK) * TICK, new)]
        level, last = new, t
    return points


def pwl(initial, changes):
    """PWL text of a logic wave for a deck, levels 0 and vdd."""
    return "PWL(" + " ".join(f"{t:.6e} {'{vdd}' if v else 0}"
                             for t, v in ramp_points(initial, changes)) + ")"


def alter_pwl(source, initial, changes):
    """Command that gives SOURCE a new logic wave; vsup is the deck's vdd."""
    return (f"alter @{source}[pwl] = [ "
            + " ".join(f"{t:.6e} {'$&vsup' if v else 0}"
                       for t, v in ramp_points(initial, changes)) + " ]")


def clock_changes(rises, width=PERIOD / 2):
    """Changes of a clock rising at each time in RISES, high for WIDTH."""
    changes = []
    for t in rises:
        changes += [(t, 1), (t + width, 0)]
    return changes


# ------------------------------------------------------------------------------
# ngspice session
# ------------------------------------------------------------------------------
# One ngspice process reads a deck once and then takes commands on its input,
# so every step of a search and every case of a run costs no second read-in.
# Its output is checked after each batch for the messages that void a run,
# including those of a command it did not take.

SESSION_FATAL = re.compile(r"(no such command|undefined parameter|not a valid .* line|"
                           r"too (few|many) parameters|interrupted due to error)",
                           re.IGNORECASE)

CONTROL = (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
           "set numdgt=17\n.endc\n")

class Session:
    """ngspice on deck TEXT, written to RUNDIR/NAME.sp; the log goes to NAME.log."""

    def __init__(self, rundir, name, text, timeout=TIMEOUT):
        rundir = Path(rundir)
        self.name = name
        self.log = rundir / f"{name}.log"
        self.deadline = clock.monotonic() + timeout
        self.output = []
        self.count = 0
        self.buffer = b""
        deck = rundir / f"{name}.sp"
        deck.write_text(text)
        try:
            self.proc = subprocess.Popen(
                ["stdbuf", "-oL", "ngspice", "-p", str(deck)], cwd=rundir,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise SpiceError("ngspice or stdbuf is not installed")
        self.send([])

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if self.proc.poll() is None:
            self.proc.kill()
            self.proc.wait()
        self.log.write_text("".join(self.output))
        return False

    def fail(self, message):
        if self.proc.poll() is None:
            self.proc.kill()
            self.proc.wait()
        self.log.write_text("".join(self.output))
        raise SpiceError(f"{self.name}: {message}, see {self.log}")

    def read_until(self, mark):
        text = []
        while True:
            while b"\n" in self.buffer:
                line, self.buffer = self.buffer.split(b"\n", 1)
                line = line.decode(errors="replace")
                if line.strip() == mark:
                    return "".join(text)
                text.append(line + "\n")
            left = self.deadline - clock.monotonic()
            if left <= 0:
                self.output += text
                self.fail("ngspice did not finish in time")
            ready, _, _ = select.select([self.proc.stdout], [], [], left)
            if not ready:
                continue
            chunk = os.read(self.proc.stdout.fileno(), 65536)
            if not chunk:
                self.output += text
                self.fail(f"ngspice stopped (exit {self.proc.wait()})")
            self.buffer += chunk

    def send(self, commands):
        """Run COMMANDS and return what ngspice printed; an error fails."""
        self.count += 1
        mark = f"@@{self.name}.{self.count}"
        try:
            self.proc.stdin.write(("\n".join(list(commands) + [f"echo {mark}"]) + "\n").encode())
            self.proc.stdin.flush()
        except BrokenPipeError:
            self.fail(f"ngspice stopped (exit {self.proc.wait()})")
        text = self.read_until(mark)
        self.output.append(text)
        bad = spicerun.FATAL.search(text) or SESSION_FATAL.search(text)
        if bad:
            self.fail(f"'{bad.group(0).strip()}'")
        return text

    def tran(self, stop, step, record, nets, alters=(), until=None):
        """Transient to STOP with steps of at most STEP after ALTERS, halted
        past UNTIL if given.

        Returns the nets as read from RECORD.  A halted run takes the same
        time points as the whole one up to where it halts.
        """
        halt = [] if until is None else [f"stop when time > {until:.6e}"]
        self.send(list(alters) + halt
                  + [f"tran 1p {stop:.6e} 0 {step:.3e}",
                     f"wrdata {record} {' '.join(nets)}", "destroy all"]
                  + ([] if until is None else ["delete all"]))
        try:
            return measure.read_wrdata(record, ["time"] + list(nets))
        except measure.MeasureError as error:
            self.fail(str(error))

    def close(self):
        self.send(["rusage all"])
        self.proc.stdin.write(b"quit\n")
        self.proc.stdin.close()
        try:
            code = self.proc.wait(timeout=max(self.deadline - clock.monotonic(), 1))
        except subprocess.TimeoutExpired:
            self.fail("ngspice did not quit")
        rest = self.buffer + self.proc.stdout.read()
        self.output.append(rest.decode(errors="replace"))
        self.log.write_text("".join(self.output))
        if code != 0:
            raise SpiceError(f"{self.name}: ngspice exit {code}, see {self.log}")


def open_session(corner, name, body):
    """Session on deck NAME of the corner's models and cells, BODY and the settings."""
    text = f"{name}\n{corner.includes()}{body}\n{CONTROL}.end\n"
    return Session(corner.rundir, name, text)


# ------------------------------------------------------------------------------
# Common deck parts
# ------------------------------------------------------------------------------

DRIVERS = """
* supplies
Vdd    vdd  0    {vdd}
Vss    vss  0    0
Vdrv   vdrv 0    {vdrv}
Vmid   vmid 0    {vdrv/2}
.csparam vsup = {vdd}

* phase driver, kit inv_2 then inv_8 sizes
.subckt bench_clock in out vdd vss
XMN1   mid  in   vss  vss  sky130_fd_pr__nfet_01v8     W=1.3  L=0.15
+ ad=0.377  as=0.377  pd=3.18  ps=3.18
XMP1   mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8_hvt W=2.0  L=0.15
+ ad=0.58   as=0.58   pd=4.58  ps=4.58
XMN2   out  mid  vss  vss  sky130_fd_pr__nfet_01v8     W=5.2  L=0.15
+ ad=1.508  as=1.508  pd=10.98 ps=10.98
XMP2   out  mid  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt W=8.0  L=0.15
+ ad=2.32   as=2.32   pd=16.58 ps=16.58
.ends bench_clock

* logic output driver, kit inv_1 then inv_2 sizes
.subckt bench_data in out vdd vss
XMN1   mid  in   vss  vss  sky130_fd_pr__nfet_01v8     W=0.65 L=0.15
+ ad=0.1885 as=0.1885 pd=1.88  ps=1.88
XMP1   mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8_hvt W=1.0  L=0.15
+ ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN2   out  mid  vss  vss  sky130_fd_pr__nfet_01v8     W=1.3  L=0.15
+ ad=0.377  as=0.377  pd=3.18  ps=3.18
XMP2   out  mid  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt W=2.0  L=0.15
+ ad=0.58   as=0.58   pd=4.58  ps=4.58
.ends bench_data
"""


def pad_load(net):
    """Pad and line at NET.

    pad_esd stands at its 350 fF bound and the 50 ohm line returns to
    mid-rail, so that a slice's edge shows either way.
    """
    return (f"\n* pad and line at {net}\n"
            f"Cpad_{net}  {net} vss  350f\n"
            f"Cw_{net}    {net} vss  10f\n"
            f"Rline_{net} {net} vmid 50\n")


# ------------------------------------------------------------------------------
# Boundary search
# ------------------------------------------------------------------------------

def bisect_windows(decide, good, at_good, bad, count):
    """Boundaries between passing knobs GOOD and failing knobs BAD, one a window.

    DECIDE(knobs) returns (passed, measured) for every window at once, so that
    one transient takes a step of every search.  GOOD has passed with the
    measured values AT_GOOD.  Each bracket is halved COUNT times; the answer
    is the mean of the measured values at its two ends.
    """
    good, at_good, bad = list(good), list(at_good), list(bad)
    at_bad = [None] * len(good)
    for _ in range(count):
        middle = [(g + b) / 2 for g, b in zip(good, bad)]
        for i, (passed, value) in enumerate(decide(middle)):
            if passed:
                good[i], at_good[i] = middle[i], value
            else:
                bad[i], at_bad[i] = middle[i], value
    for i, value in enumerate(at_bad):
        if value is None:
            raise SpiceError(f"window {i} never failed: the unsafe setting "
                             f"{bad[i]:.6e} s is not beyond the boundary")
    return [(g + b) / 2 for g, b in zip(at_good, at_bad)]


def pushout_ok(delay, nominal):
    """Delay within PUSHOUT of the nominal one."""
    return delay <= (1 + PUSHOUT) * nominal


def first_crossing(time, wave, level, edge, after, before=math.inf):
    """First crossing of LEVEL in direction EDGE within (AFTER, BEFORE), or None."""
    times = measure.crossings(time, wave, level, edge)
    times = times[(times > after) & (times < before)]
    return float(times[0]) if times.size else None


def extreme(time, wave, kind, start, stop):
    """Least ('min') or greatest ('max') value of WAVE within [START, STOP]."""
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise SpiceError(f"no time point within {start:.6e} to {stop:.6e} s")
    return float(wave[inside].min() if kind == "min" else wave[inside].max())


def direction(level):
    return "rise" if level else "fall"


# ------------------------------------------------------------------------------
# Trial runs
# ------------------------------------------------------------------------------
# A trial run holds four judged windows one after another. Each window has its
# own knob, the time of the launch clock edge that sends its judged d change,
# so one transient takes a step of four searches.

@dataclass(frozen=True)
class Window:
    """One judged case of a trial run: KIND setup or hold, d moving OLD to NEW."""
    kind: str
    new: int
    at: float

    @property
    def old(self):
        return 1 - self.new

    @property
    def judged(self):
        """Direction of the judged d change: toward NEW for setup, away for hold."""
        return direction(self.new if self.kind == "setup" else self.old)


def change_edge(kind, new):
    return Window(kind, new, 0.0).judged


LAUNCH_PULSE = 0.3e-9
LAUNCH_INIT  = 0.1e-9

# safe launch and unsafe d change, against the judged edge (closing for hold)
SAFE_LAUNCH  = {"setup": -0.9e-9, "hold": 0.2e-9}
UNSAFE_D     = {"setup": 0.1e-9, "hold": -0.2e-9}


@dataclass(frozen=True)
class Launch:
    """Times of the launch flop's d against each window's edge."""
    lead: float
    early: float
    back: float


def launch_schedule(windows, knobs, launch):
    """Launch clock rises and launch d changes of a trial run, d starting at 0.

    Up to each window's edge d holds OLD for setup and NEW for hold, and the
    knob launches the other level, which the launch flop's d takes at LEAD.
    Where d does not hold the level already, an EARLY launch sends it first
    and the launch flop's d goes BACK to the knob's level after it.
    """
    rises = [LAUNCH_INIT]
    data = []
    level = 0
    for window, knob in zip(windows, knobs):
        held = window.old if window.kind == "setup" else window.new
        sent = 1 - held
        if level != held:
            data += [(window.at + launch.lead, held), (window.at + launch.back, sent)]
            rises.append(window.at + launch.early)
        else:
            data.append((window.at + launch.lead, sent))
        rises.append(knob)
        level = sent
    return rises, data


# ------------------------------------------------------------------------------
# Flop trials
# ------------------------------------------------------------------------------
# A launch flop on its own clock drives the flop under test, so d has a kit
# flop's edge. The capture clock carries ph0's load. Four windows run in one
# transient, each with a reset capture half a spacing before its judged edge,
# so that q starts every window at the old level whatever the last one did.

FLOP_SPACING = 4e-9
FLOP_FIRST   = 3e-9
FLOP_HIGH    = 1e-9
FLOP_WINDOWS = tuple(Window(kind, new, FLOP_FIRST + i * FLOP_SPACING)
                     for i, (kind, new) in enumerate([("setup", 1), ("hold", 0),
                                                      ("setup", 0), ("hold", 1)]))
FLOP_STOP    = FLOP_WINDOWS[-1].at + FLOP_SPACING / 2
FLOP_NETS    = ["v(clk)", "v(d)", "v(q)"]

# The hold window's early launch of NEW lands after its reset capture.
FLOP_LAUNCH  = Launch(lead=-2.3e-9, early=-1.7e-9, back=-1.2e-9)


def capture_load_ff():
    """Lumped load of the flop trial's capture clock: ph0's less its two real flops."""
    return PHASE_LOAD_FF[0] + dac_clock_ff() - 2 * FLOP_CLOCK_FF


FLOP = """
* capture clock, loaded as ph0
Vsc    sc   0    {pwl_clk}
XCK    sc   clk  vdd  vss  bench_clock
Cl_clk clk  vss  {load_clk}f

* launch flop
Vsl    sl   0    {pwl_launch_clk}
XLK    sl   lclk vdd  vss  bench_clock
Vsld   sld  0    {pwl_launch_d}
XLD    sld  ld   vdd  vss  bench_data
XLF    lclk ld   vss  vss  vdd  vdd  d    sky130_fd_sc_hd__dfxtp_1
Cw_d   d    vss  3f

* flop under test and its next stage
XDUT   clk  d    vss  vss  vdd  vdd  q    sky130_fd_sc_hd__dfxtp_1
Cw_q   q    vss  3f
XNEXT  clk  q    vss  vss  vdd  vdd  qn   sky130_fd_sc_hd__dfxtp_1
"""


def flop_deck(knobs):
    rises, data = launch_schedule(FLOP_WINDOWS, knobs, FLOP_LAUNCH)
    captures = []
    for window in FLOP_WINDOWS:
        captures += [window.at - FLOP_SPACING / 2, window.at]
    return DRIVERS + (FLOP
                      .replace("{pwl_clk}", pwl(0, clock_changes(captures, FLOP_HIGH)))
                      .replace("{load_clk}", f"{capture_load_ff():.1f}")
                      .replace("{pwl_launch_clk}", pwl(0, clock_changes(rises, LAUNCH_PULSE)))
                      .replace("{pwl_launch_d}", pwl(0, data)))


def flop_window(wave, window, vdd):
    """(timing, change, tcq, q level) of one flop window.

    Timing is the setup time (clock less d's change, at CHANGE) or the hold
    time (d's change less the clock); tcq is None without q's edge.  The q
    level is the extreme against NEW from a quarter spacing after the edge to
    the next reset capture.
    """
    time = wave["time"]
    level = vdd / 2
    tclk = first_crossing(time, wave["v(clk)"], level, "rise",
                          window.at - 0.5e-9, window.at + 0.5e-9)
    if tclk is None:
        raise SpiceError(f"no capture edge near {window.at:.4e} s")
    end = window.at + FLOP_SPACING / 2 - 0.1e-9
    change = first_crossing(time, wave["v(d)"], level, window.judged,
                            window.at - FLOP_SPACING / 2 + 0.1e-9, end)
    if change is None:
        raise SpiceError(f"d makes no judged change near {window.at:.4e} s")
    timing = tclk - change if window.kind == "setup" else change - tclk
    q_edge = first_crossing(time, wave["v(q)"], level, direction(window.new), tclk, end)
    tcq = None if q_edge is None else q_edge - tclk
    q_level = extreme(time, wave["v(q)"], "min" if window.new else "max",
                      window.at + FLOP_SPACING / 4, end)
    return timing, change, tcq, q_level


def flop_passed(window, tcq, q_level, nominal_tcq, vdd):
    """q took NEW with its clock-to-output within PUSHOUT and held it."""
    if tcq is None:
        return False
    held = q_level > (1 - GLITCH) * vdd if window.new else q_level < GLITCH * vdd
    return held and (nominal_tcq is None or pushout_ok(tcq, nominal_tcq))


# ------------------------------------------------------------------------------
# Slice trials
# ------------------------------------------------------------------------------
# The slice under test shares its pad with seven closed slices. Its window
# opens on pha (ph0) and closes on phb (ph1); d comes from a kit flop. Both
# are judged on the pad's edges, from pha and back from phb, and on its dip
# against the bit until 1.1 ns after phb, against the undisturbed run. Each
# window follows one that drove the pad to its old level, as in the lane after
# a change of bit, and a window with d low starts the chain. The charge left
# on the inner nodes of the NAND3 stacks by the last window moves the pad's
# edge by about 15 ps, so a window with no such history reads a setup time
# that much too short.

SLICE_SPACING = 3e-9
SLICE_FIRST   = 2e-9
SLICE_HIGH    = 1.5e-9
SLICE_AFTER   = 1.1e-9
SLICE_LAUNCH  = Launch(lead=-2.0e-9, early=-1.3e-9, back=-0.8e-9)
SLICE_WINDOWS = tuple(Window(kind, new, SLICE_FIRST + (i + 1) * SLICE_SPACING)
                      for i, (kind, new) in enumerate([("setup", 1), ("setup", 0),
                                                       ("hold", 1), ("hold", 0)]))
SLICE_STOP    = SLICE_WINDOWS[-1].at + UI + SLICE_AFTER + 0.1e-9
SLICE_NETS    = ["v(pha)", "v(phb)", "v(d)", "v(pad)"]
PAD_LEVEL     = {1: 0.6, 0: 0.4}

SLICE = """
* window phases, loaded as ph0 and ph1
Vspa   spa  0    {pwl_pha}
XPA    spa  pha  vdd  vss  bench_clock
Cl_pha pha  vss  {load_pha}f
Vspb   spb  0    {pwl_phb}
XPB    spb  phb  vdd  vss  bench_clock
Cl_phb phb  vss  {load_phb}f

* launch flop
Vsl    sl   0    {pwl_launch_clk}
XLK    sl   lclk vdd  vss  bench_clock
Vsld   sld  0    {pwl_launch_d}
XLD    sld  ld   vdd  vss  bench_data
XLF    lclk ld   vss  vss  vdd  vdd  d    sky130_fd_sc_hd__dfxtp_1
Cw_d   d    vss  7.5f

* slice under test and the closed slices of the same pad
XSUT   d    pha  phb  pad  vdrv vdd  vss  tx_slice
XSI1   vss  vss  vdd  pad  vdrv vdd  vss  tx_slice
XSI2   vss  vss  vdd  pad  vdrv vdd  vss  tx_slice
XSI3   vss  vss  vdd  pad  vdrv vdd  vss  tx_slice
XSI4   vss  vss  vdd  pad  vdrv vdd  vss  tx_slice
XSI5   vss  vss  vdd  pad  vdrv vdd  vss  tx_slice
XSI6   vss  vss  vdd  pad  vdrv vdd  vss  tx_slice
XSI7   vss  vss  vdd  pad  vdrv vdd  vss  tx_slice
"""


def slice_deck(knobs):
    rises, data = launch_schedule(SLICE_WINDOWS, knobs, SLICE_LAUNCH)
    opens = [SLICE_FIRST] + [window.at for window in SLICE_WINDOWS]
    load_pha = PHASE_LOAD_FF[0] + dac_clock_ff() - WINDOW_GATE_FF
    load_phb = PHASE_LOAD_FF[1] - WINDOW_INV_FF
    return DRIVERS + (SLICE
                      .replace("{pwl_pha}", pwl(0, clock_changes(opens, SLICE_HIGH)))
                      .replace("{pwl_phb}", pwl(0, clock_changes([t + UI for t in opens],
                                                                 SLICE_HIGH)))
                      .replace("{load_pha}", f"{load_pha:.1f}")
                      .replace("{load_phb}", f"{load_phb:.1f}")
                      .replace("{pwl_launch_clk}", pwl(0, clock_changes(rises, LAUNCH_PULSE)))
                      .replace("{pwl_launch_d}", pwl(0, data))) + pad_load("pad")


def pad_holds(new, peak, dip, nominal_dip, vdrv):
    """The pad went NEW's way, and its dip against that way is at most GLITCH
    of the excursion beyond the dip of the undisturbed (nominal) run."""
    excursion = peak - vdrv / 2 if new else vdrv / 2 - peak
    if excursion <= 0:
        return False
    return (dip >= nominal_dip - GLITCH * excursion if new
            else dip <= nominal_dip + GLITCH * excursion)


def slice_window(wave, window, vdd, vdrv):
    """(timing, change, delay, release, peak, dip) of one slice window.

    Delay runs from pha to the pad's edge toward NEW and release from phb to
    its first edge back; either is None when the pad makes no such edge.
    Timing is the setup time before pha or the hold time after phb of d's
    change at CHANGE.
    """
    time = wave["time"]
    level = vdd / 2
    topen = first_crossing(time, wave["v(pha)"], level, "rise",
                           window.at - 0.5e-9, window.at + 0.5e-9)
    tclose = first_crossing(time, wave["v(phb)"], level, "rise",
                            window.at + UI - 0.5e-9, window.at + UI + 0.5e-9)
    if topen is None or tclose is None:
        raise SpiceError(f"no window edges near {window.at:.4e} s")
    end = window.at + UI + SLICE_AFTER
    change = first_crossing(time, wave["v(d)"], level, window.judged,
                            window.at - SLICE_SPACING / 2, end)
    if change is None:
        raise SpiceError(f"d makes no judged change near {window.at:.4e} s")
    timing = topen - change if window.kind == "setup" else change - tclose
    pad = wave["v(pad)"]
    target = PAD_LEVEL[window.new] * vdrv
    edge = first_crossing(time, pad, target, direction(window.new), window.at - 0.5e-9, end)
    back = first_crossing(time, pad, target, direction(window.old), window.at - 0.5e-9, end)
    peak = extreme(time, pad, "max" if window.new else "min", window.at - 0.3e-9, end)
    dip = extreme(time, pad, "min" if window.new else "max", window.at - 0.3e-9, end)
    return (timing, change, None if edge is None else edge - topen,
            None if back is None else back - tclose, peak, dip)


def slice_passed(window, delay, release, peak, dip, nominal, vdrv):
    """The pad's edge came at most PUSHOUT later, its release at most PUSHOUT
    earlier and its dip no deeper than pad_holds() allows, against NOMINAL
    (delay, release, dip) of the undisturbed run."""
    if delay is None or release is None:
        return False
    nominal_delay, nominal_release, nominal_dip = nominal
    return (pushout_ok(delay, nominal_delay)
            and release >= (1 - PUSHOUT) * nominal_release
            and pad_holds(window.new, peak, dip, nominal_dip, vdrv))


# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------
# Each fixture takes one read-in. The first run places every window's launch
# far on the safe side; it gives the undisturbed figures and the delay from
# the launch clock to d, from which the unsafe end is placed. Every later
# transient then takes one bisection step of all four windows.

@dataclass(frozen=True)
class Fixture:
    """A trial circuit, its four windows and how each window is judged."""
    name: str
    windows: tuple
    closing: float
    launch: Launch
    nets: tuple
    stop: float
    deck: object
    judge: object
    passed: object


def judge_flop(wave, window, corner):
    timing, change, tcq, q_level = flop_window(wave, window, corner.vdd)
    return timing, change, (tcq, q_level)


def passed_flop(window, figures, nominal, corner):
    tcq, q_level = figures
    return flop_passed(window, tcq, q_level, None if nominal is None else nominal[0],
                       corner.vdd)


def judge_slice(wave, window, corner):
    timing, change, delay, release, peak, dip = slice_window(wave, window, corner.vdd,
                                                             corner.vdrv)
    return timing, change, (delay, release, peak, dip)


def passed_slice(window, figures, nominal, corner):
    delay, release, peak, dip = figures
    reference = figures if nominal is None else nominal
    return slice_passed(window, delay, release, peak, dip,
                        (reference[0], reference[1], reference[3]), corner.vdrv)


FLOP_FIXTURE = Fixture("retimer_flop", FLOP_WINDOWS, 0.0, FLOP_LAUNCH,
                       tuple(FLOP_NETS), FLOP_STOP, flop_deck, judge_flop, passed_flop)
SLICE_FIXTURE = Fixture("retimer_slice", SLICE_WINDOWS, UI, SLICE_LAUNCH,
                        tuple(SLICE_NETS), SLICE_STOP, slice_deck, judge_slice, passed_slice)


def safe_knob(fixture, window):
    """Launch clock time far on the safe side of WINDOW's edge."""
    closing = fixture.closing if window.kind == "hold" else 0.0
    return window.at + closing + SAFE_LAUNCH[window.kind]


def unsafe_knob(window, knob, timing, change):
    """Launch clock time that moves d's change to UNSAFE_D from the judged edge.

    KNOB gave a change at CHANGE with setup or hold TIMING, so the edge and
    the launch delay follow from them.
    """
    edge = change + timing if window.kind == "setup" else change - timing
    return knob + (edge + UNSAFE_D[window.kind] - change)


def search(corner, fixture):
    """Setup or hold boundary of every window of FIXTURE, in window order."""
    record = corner.rundir / f"{fixture.name}.txt"
    safe = [safe_knob(fixture, window) for window in fixture.windows]
    with open_session(corner, fixture.name, fixture.deck(safe)) as session:
        wave = session.tran(fixture.stop, STEP_TRIAL, record, fixture.nets)
        nominal, at_safe, unsafe = [], [], []
        for window, knob in zip(fixture.windows, safe):
            timing, change, figures = fixture.judge(wave, window, corner)
            if not fixture.passed(window, figures, None, corner):
                raise SpiceError(f"{fixture.name}: the {window.kind} window at "
                                 f"{window.at:.4e} s fails with d far from its edge")
            nominal.append(figures)
            at_safe.append(timing)
            unsafe.append(unsafe_knob(window, knob, timing, change))

        def decide(knobs):
            rises, _ = launch_schedule(fixture.windows, knobs, fixture.launch)
            wave = session.tran(fixture.stop, STEP_TRIAL, record, fixture.nets,
                                [alter_pwl("vsl", 0, clock_changes(rises, LAUNCH_PULSE))])
            results = []
            for window, reference in zip(fixture.windows, nominal):
                timing, _, figures = fixture.judge(wave, window, corner)
                results.append((fixture.passed(window, figures, reference, corner), timing))
            return results

        boundaries = bisect_windows(decide, safe, at_safe, unsafe, BISECTIONS)
        session.close()
    return boundaries


# ------------------------------------------------------------------------------
# Retimer at the stated timing
# ------------------------------------------------------------------------------
# Eight phases and eight logic outputs drive the retimer, whose outputs drive
# the eight data slices of one pad. The clock slice loads ph0 as in the lane.
# Runs halted after the first launch measure the logic drivers' delay from
# ph0 for each direction; the data sources are then moved so that every d
# change lands the stated clock-to-output after its ph0 edge. A moved edge is
# solved on other time points and can land a picosecond from where the move
# aims, so the halted run is repeated until it lands within CALIBRATED; the
# whole run then repeats it exactly up to the halt.

CALIBRATION  = 0.6e-9
CALIBRATIONS = 4
CALIBRATED   = 1e-12
DATA_NETS    = [f"v(d{k})" for k in range(8)]
LANE_NETS    = ([f"v(ph{k})" for k in range(8)] + DATA_NETS
                + [f"v(xret.a{k})" for k in range(8)] + [f"v(xret.c{k})" for k in range(4, 8)]
                + [f"v(q{k})" for k in range(8)])


def bit(k, n):
    """Bit that d(k) carries from the launch of period n."""
    return PATTERN[(n + k) % len(PATTERN)]


def data_changes(k, launch, shift, cycles):
    """Changes of d(k)'s source: each launch LAUNCH after ph0, moved by SHIFT[direction]."""
    changes = []
    for n in range(cycles):
        if bit(k, n) != bit(k, n - 1):
            changes.append((START + n * PERIOD + launch + shift[direction(bit(k, n))],
                            bit(k, n)))
    return changes


def lane_deck(launch, shift, cycles):
    """Retimer deck with d(k) sources launching LAUNCH after ph0, moved by SHIFT."""
    phases, data = [], []
    for k in range(8):
        rises = [START + n * PERIOD + k * UI for n in range(cycles)]
        phases += [f"Vsp{k}   sp{k} 0 {pwl(0, clock_changes(rises))}",
                   f"XP{k}    sp{k} ph{k} vdd vss bench_clock",
                   f"Cw_ph{k} ph{k} vss {WIRE_FF:g}f",
                   f"Cl_ph{k} ph{k} vss {lane_extra_ff(k):.1f}f"]
        data += [f"Vsd{k}   sd{k} 0 {pwl(bit(k, -1), data_changes(k, launch, shift, cycles))}",
                 f"XD{k}    sd{k} d{k} vdd vss bench_data",
                 f"Cw_d{k}  d{k} vss 15f"]
    return (DRIVERS
            + "\n* phases, with the lane's phase wiring and the rest of its load\n"
            + "\n".join(phases)
            + "\n\n* logic outputs, about 100 um from the logic\n" + "\n".join(data)
            + "\n\n* retimer\n"
            "XRET d0 d1 d2 d3 d4 d5 d6 d7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7\n"
            "+ q0 q1 q2 q3 q4 q5 q6 q7 vdd vss tx_retimer\n"
            "\n* data slices\n"
            + "\n".join(f"XS{k} q{k} ph{k} ph{(k + 1) % 8} dpad vdrv vdd vss tx_slice"
                        for k in range(8))
            + "\nXSC ph0 vdd vss cpad vdrv vdd vss tx_slice\n"
            + pad_load("dpad") + pad_load("cpad"))


def launch_delays(wave, vdd, cycles):
    """Delays from each of the first CYCLES ph0 rises to the d changes it launches."""
    time = wave["time"]
    level = vdd / 2
    edges = measure.crossings(time, wave["v(ph0)"], level, "rise")
    if len(edges) < cycles:
        raise SpiceError(f"ph0 rises {len(edges)} times, not {cycles}")
    delays = {"rise": [], "fall": []}
    for k in range(8):
        for n in range(cycles):
            if bit(k, n) == bit(k, n - 1):
                continue
            way = direction(bit(k, n))
            t = first_crossing(time, wave[f"v(d{k})"], level, way, edges[n], edges[n] + PERIOD)
            if t is None:
                raise SpiceError(f"d{k} makes no {way} after ph0 edge {n}")
            delays[way].append(t - edges[n])
    for way, values in delays.items():
        if not values:
            raise SpiceError(f"no d {way} to measure the launch by")
    return delays


def launch_shift(delays, launch, shift):
    """SHIFT corrected so that the mean delay of each direction becomes LAUNCH."""
    return {way: shift[way] + launch - float(np.mean(values)) for way, values in delays.items()}


def launch_settled(delays, launch):
    """Every d change lands within CALIBRATED of LAUNCH after its ph0 edge."""
    return all(abs(v - launch) <= CALIBRATED for values in delays.values() for v in values)


def check_launch(delays, launch):
    """Every d change lands within TOLERANCE of LAUNCH after its ph0 edge."""
    for way, values in delays.items():
        worst = max(values, key=lambda v: abs(v - launch))
        if abs(worst - launch) > TOLERANCE:
            raise SpiceError(f"a d {way} lands {worst * 1e9:.4f} ns after ph0, "
                             f"not {launch * 1e9:.4f} ns")


def hops():
    """(name, capture net, data net, closing net) of every hop; closing is for slices."""
    table = []
    for k in range(8):
        table.append((f"logic_a{k}", "v(ph0)", f"v(d{k})", None))
    for k in range(4):
        table.append((f"a{k}_q{k}", f"v(ph{k + 4})", f"v(xret.a{k})", None))
    for k in range(4, 8):
        table.append((f"a{k}_c{k}", "v(ph4)", f"v(xret.a{k})", None))
        table.append((f"c{k}_q{k}", f"v(ph{k - 4})", f"v(xret.c{k})", None))
    for k in range(8):
        table.append((f"q{k}_slice{k}", f"v(ph{k})", f"v(q{k})", f"v(ph{(k + 1) % 8})"))
    return table


def hop_timing(time, clock, data, closing, level, first, last):
    """Setup and hold samples of one hop over capture edges in [FIRST, LAST].

    Setup: capture edge less the last data change before it.  Hold: the first
    data change after the edge less the edge, or less the next closing edge for
    a slice window.  Each sample carries the direction of its data change.
    """
    edges = measure.crossings(time, clock, level, "rise")
    closes = measure.crossings(time, closing, level, "rise") if closing is not None else None
    changes = sorted([(t, "rise") for t in measure.crossings(time, data, level, "rise")]
                     + [(t, "fall") for t in measure.crossings(time, data, level, "fall")])
    setup, hold = [], []
    for edge in edges:
        if not first <= edge <= last:
            continue
        before = [c for c in changes if c[0] < edge]
        after = [c for c in changes if c[0] >= edge]
        if before:
            setup.append((edge - before[-1][0], before[-1][1]))
        if after:
            reference = edge
            if closes is not None:
                later = closes[closes > edge]
                if later.size == 0:
                    continue
                reference = later[0]
            hold.append((after[0][0] - reference, after[0][1]))
    return setup, hold


def margins(samples, boundary):
    """Worst of sample time less the boundary of its direction."""
    if not samples:
        raise SpiceError("a hop has no data change to judge")
    return min(t - boundary[direction] for t, direction in samples)


def window_bits(time, q, opens, level):
    """q sampled a quarter UI into each window, as 0 or 1."""
    return [int(v > level) for v in np.interp(np.asarray(opens) + UI / 4, time, q)]


def lane_check(wave, vdd, boundaries, cycles):
    """Worst setup and hold margins over every hop, and the bit check of q.

    BOUNDARIES maps 'flop' and 'slice' to {'setup': {dir: s}, 'hold': {dir: s}}.
    """
    missing = [name for name in ["time"] + LANE_NETS if name not in wave]
    if missing:
        raise SpiceError(f"no record of {', '.join(missing)}")
    time = wave["time"]
    level = vdd / 2
    first = START + SETTLE * PERIOD
    last = START + (cycles - 1) * PERIOD
    worst = {"setup": (math.inf, None), "hold": (math.inf, None)}
    for name, clock_net, data, closing in hops():
        kind = "slice" if closing is not None else "flop"
        setup, hold = hop_timing(time, wave[clock_net], wave[data],
                                 wave[closing] if closing else None, level, first, last)
        for side, samples in (("setup", setup), ("hold", hold)):
            margin = margins(samples, boundaries[kind][side])
            if margin < worst[side][0]:
                worst[side] = (margin, name)

    # q(k) in each window carries the bit launched two periods before
    checked = 0
    for k in range(8):
        opens = measure.crossings(time, wave[f"v(ph{k})"], level, "rise")
        opens = opens[(opens >= first) & (opens <= last)]
        got = window_bits(time, wave[f"v(q{k})"], opens, level)
        for t, value in zip(opens, got):
            n = round((t - START - k * UI) / PERIOD) - 2
            if value != bit(k, n):
                raise SpiceError(f"q{k} carries {value} in the window at {t:.4e} s, "
                                 f"not the bit launched in period {n}")
            checked += 1
    if checked < 8 * (cycles - SETTLE - 1):
        raise SpiceError(f"only {checked} windows checked")
    return worst, checked


def lane_run(corner, boundaries):
    launch = cosim.clock_to_output(corner.name)
    record = corner.rundir / "retimer_lane.txt"
    shift = {"rise": 0.0, "fall": 0.0}
    with open_session(corner, "retimer_lane", lane_deck(launch, shift, CYCLES)) as session:
        alters = []
        for _ in range(CALIBRATIONS):
            wave = session.tran(START + CYCLES * PERIOD, STEP_LANE, record,
                                ["v(ph0)"] + DATA_NETS, alters,
                                until=START + launch + CALIBRATION)
            delays = launch_delays(wave, corner.vdd, 1)
            if launch_settled(delays, launch):
                break
            shift = launch_shift(delays, launch, shift)
            alters = [alter_pwl(f"vsd{k}", bit(k, -1), data_changes(k, launch, shift, CYCLES))
                      for k in range(8)]
        wave = session.tran(START + CYCLES * PERIOD, STEP_LANE, record, LANE_NETS, alters)
        session.close()
    check_launch(launch_delays(wave, corner.vdd, CYCLES), launch)
    return lane_check(wave, corner.vdd, boundaries, CYCLES)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def boundaries_of(corner):
    table = {}
    for kind, fixture in (("flop", FLOP_FIXTURE), ("slice", SLICE_FIXTURE)):
        table[kind] = {"setup": {}, "hold": {}}
        for window, value in zip(fixture.windows, search(corner, fixture)):
            table[kind][window.kind][window.judged] = value
    return table


def bench(corner):
    if math.isnan(corner.vdrv):
        raise SpiceError("SIGNOFF_VDRV is not set")
    boundaries = boundaries_of(corner)
    worst, checked = lane_run(corner, boundaries)
    figures = {
        "setup_ps":            worst["setup"][0] * 1e12,
        "hold_ps":             worst["hold"][0] * 1e12,
        "flop_setup_rise_ps":  boundaries["flop"]["setup"]["rise"] * 1e12,
        "flop_setup_fall_ps":  boundaries["flop"]["setup"]["fall"] * 1e12,
        "flop_hold_rise_ps":   boundaries["flop"]["hold"]["rise"] * 1e12,
        "flop_hold_fall_ps":   boundaries["flop"]["hold"]["fall"] * 1e12,
        "slice_setup_rise_ps": boundaries["slice"]["setup"]["rise"] * 1e12,
        "slice_setup_fall_ps": boundaries["slice"]["setup"]["fall"] * 1e12,
        "slice_hold_rise_ps":  boundaries["slice"]["hold"]["rise"] * 1e12,
        "slice_hold_fall_ps":  boundaries["slice"]["hold"]["fall"] * 1e12,
        "windows_checked":     checked,
    }
    spicerun.emit(figures)
    print(f"worst setup hop: {worst['setup'][1]}, worst hold hop: {worst['hold'][1]}",
          file=sys.stderr)


if __name__ == "__main__":
    spicerun.main(bench)
