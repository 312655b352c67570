# ------------------------------------------------------------------------------
# ringsim.py   ring, DAC and phase buffer runs for the benches
# ------------------------------------------------------------------------------
"""Simulate ring_vco with ring_dac and phase_buf and read the eight phases.

The deck holds the ring, the DAC with its code lines and the trims as DC
levels, the DAC clocked from ph0, and the phase buffers.  Each phase output
carries a lumped estimate of what the lane hangs on it (PHASE_LOAD_FF).
Every code line and trim bit is its own source, so one ngspice run can step
through several settings with alter; ring_dac alone takes about 30 s to
read in, so the searches batch their settings.
"""
from dataclasses import dataclass, field

import spicerun

PHASES = 8
TRIM_BITS = 6
TRIM_MID = 32
TRIM_MAX = 63
CODE_MAX = 1023
DAC_BITS = 6
DAC_UNARY = 15

# ------------------------------------------------------------------------------
# Lane load on each phase
# ------------------------------------------------------------------------------
# Lumped capacitance in fF on ph(k) standing in for what blocks/lane.sp hangs
# on it outside phase_buf: 18 fF of wire, slice k's window pass gate and the
# two NAND3 inputs behind it (14 fF), slice k-1's window inverter (2.5 fF),
# one input in each of the three mux trees (7 fF) and the retimer flop clocks
# at 1.8 fF each (one, four on ph4, nine on ph0).  ph0 also drives the clock
# slice's data gates (9 fF) and the detector buffer (2.6 fF).  ph0 also clocks
# the DAC, which is in the deck itself, so it is not counted here.
PHASE_LOAD_FF = (69.0, 43.0, 43.0, 43.0, 49.0, 43.0, 43.0, 43.0)

# ------------------------------------------------------------------------------
# Supplies of a ring deck
# ------------------------------------------------------------------------------
# The ring, DAC and buffers each have their own source so that their power can
# be read apart.
SUPPLY_LINES = [
    "* supplies",
    "Vss    vss    0      0",
    "Vvdd   vdd    vss    {vdd}",
    "Vring  vring  vss    {vdd}",
    "Vdac   vdac   vss    {vdd}",
    "Vbuf   vbuf   vss    {vdd}",
    "",
]

# ------------------------------------------------------------------------------
# Run timing
# ------------------------------------------------------------------------------
EN_NS = 2.0          # en rises here
EN_EDGE_PS = 80.0
# The DAC comes out of its operating point at full code and loads the set
# code on the first ph0 edge; ictl reaches the 250 MHz code's level within
# 10 ns of en, so edges are read from 18 ns on.
SETTLE_NS = 18.0     # edges before this are not measured
CYCLES = 2           # periods measured after settling
PERIOD_MAX_NS = 7.0  # longest period the run leaves room for
PERIOD_LOW_NS = 12.0 # the same at DAC code 0
SEARCH_LOW = 256     # lower end of the first code bracket, under 200 MHz
STEP_PS = 20.0       # largest time step; halving it moves no edge by 1 ps


@dataclass
class RingRun:
    """Measured figures of one run (times in s, power in W)."""

    edges: list                  # mean rising-edge time of ph(k) from ph0
    period: float
    spacing: list                # ph(k) to ph(k+1), k = 0..7
    frequency: float
    power: float
    levels: dict = field(default_factory=dict)   # hold, ictl, buffer power

    def spread(self):
        """Largest |spacing - T/8| in s."""
        return max(abs(d - self.period / PHASES) for d in self.spacing)

    def phase_error(self):
        """Edge k less its ideal place k*T/8, with the mean removed."""
        raw = [t - k * self.period / PHASES for k, t in enumerate(self.edges)]
        mean = sum(raw) / PHASES
        return [e - mean for e in raw]


# ------------------------------------------------------------------------------
# Trim response
# ------------------------------------------------------------------------------
# A bank loads its own node, which delays the edge into it and, through that
# edge and its stage pair, the edges after it: the spacing into node k+d
# moves by r[d] for each code of bank k. With every bank moved by c[k] codes
# at once the spacings move by the circular convolution of r and c, which is
# solved for r. The pattern is chosen so that no bin of the discrete Fourier
# transform of c is small (32 codes at the lowest, the sum, which moves the
# period by about 2.5 %), so no part of r takes more than its share of the
# reading noise. Binary bit weights are assumed, as every bank's DNL is
# under one LSB.
TRIM_PATTERN = (52, 20, 44, 43, 52, 48, 17, 12)


def pattern_matrix(pattern=TRIM_PATTERN):
    """A[j, d] = c[j - d]: spacing j's change per ps a code of response r[d]."""
    c = [code - TRIM_MID for code in pattern]
    return [[float(c[(j - d) % PHASES]) for d in range(PHASES)] for j in range(PHASES)]


def trim_response(base_ps, moved_ps, pattern=TRIM_PATTERN):
    """Response r[d] (ps a code) of the spacing into node k+d to bank k's code.

    BASE_PS and MOVED_PS are the eight delays into nodes 0 to 7 before and
    under PATTERN. Raises ValueError when a code does not delay its own node
    or moves another node more than its own.
    """
    import numpy as np

    change = np.asarray(moved_ps, dtype=float) - np.asarray(base_ps, dtype=float)
    if change.shape != (PHASES,) or not np.all(np.isfinite(change)):
        raise ValueError(f"need eight finite node delay changes, got {change.tolist()}")
    response = np.linalg.solve(np.array(pattern_matrix(pattern)), change)
    if not response[0] > 0:
        raise ValueError(f"a trim code does not delay its own node ({response[0]:.3g} ps)")
    if np.any(np.abs(response[1:]) >= response[0]):
        raise ValueError("a trim moves another node more than its own: "
                         f"{np.round(response, 3).tolist()} ps a code")
    return response


# ------------------------------------------------------------------------------
# Code lines
# ------------------------------------------------------------------------------

def dac_levels(code):
    """Binary bits b0..b5 and thermometer u0..u14 of a DAC code."""
    if not 0 <= code <= CODE_MAX or int(code) != code:
        raise ValueError(f"DAC code {code} is outside 0..{CODE_MAX}")
    code = int(code)
    binary = [(code >> b) & 1 for b in range(DAC_BITS)]
    units = code >> DAC_BITS
    unary = [1 if u < units else 0 for u in range(DAC_UNARY)]
    return binary, unary


def trim_levels(trim):
    """Bits t0..t5 of one node's trim code."""
    if not 0 <= trim <= TRIM_MAX or int(trim) != trim:
        raise ValueError(f"trim code {trim} is outside 0..{TRIM_MAX}")
    return [(int(trim) >> b) & 1 for b in range(TRIM_BITS)]


def level(bit):
    return "vdd" if bit else "vss"


def line_levels(code=None, p=0, trims=(TRIM_MID,) * PHASES):
    """Level (0 or 1) of every code line and trim bit, by source name."""
    if len(trims) != PHASES:
        raise ValueError(f"{len(trims)} trim codes given, {PHASES} needed")
    if p not in (0, 1):
        raise ValueError(f"p must be 0 or 1, not {p}")
    levels = {}
    for k, trim in enumerate(trims):
        for b, bit in enumerate(trim_levels(trim)):
            levels[f"Vt{k}_{b}"] = bit
    if code is not None:
        binary, unary = dac_levels(code)
        levels["Vp"] = p
        levels.update({f"Vb{b}": bit for b, bit in enumerate(binary)})
        levels.update({f"Vu{u}": bit for u, bit in enumerate(unary)})
    return levels


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def enable_lines(hold=False):
    """en from a bench edge (or held low) through a kit inverter pair."""
    if hold:
        lines = ["* enable held low, through the same kit inverter pair",
                 "Ven    enx    vss    0"]
    else:
        lines = ["* enable, 80 ps edge behind a kit inverter pair",
                 f"Ven    enx    vss    pwl(0 0 {EN_NS}n 0 {EN_NS + EN_EDGE_PS / 1000}n {{vdd}})"]
    return lines + ["XENA   enx    vss    vss    vdd    vdd    enm    sky130_fd_sc_hd__inv_1",
                    "XENB   enm    vss    vss    vdd    vdd    en     sky130_fd_sc_hd__inv_1",
                    ""]


def ring_lines():
    """ring_vco on nodes n0..n7, its trim lines t{k}_{b}, supply vring."""
    lines = ["* ring", "XVCO   n0 n1 n2 n3 n4 n5 n6 n7 ictl en"]
    for k in range(PHASES):
        lines.append("+      " + " ".join(f"t{k}_{b}" for b in range(TRIM_BITS)))
    return lines + ["+      vring vss ring_vco", ""]


def mirror_lines(iout):
    """A bench NMOS mirror sinking IOUT (A) from ictl."""
    return ["* bench mirror sinking iout from ictl",
            f"Iset   vdd    nset   {iout:.6g}",
            "XMBS   nset   nset   vss    vss    sky130_fd_pr__nfet_01v8 W=8 L=1"
            " ad=2.32 as=2.32 pd=16.58 ps=16.58",
            "XMBM   ictl   nset   vss    vss    sky130_fd_pr__nfet_01v8 W=8 L=1"
            " ad=2.32 as=2.32 pd=16.58 ps=16.58"]


def buffer_lines(loads=PHASE_LOAD_FF):
    """phase_buf on the nodes, each phase lumped with the lane's load (fF)."""
    lines = ["* phase buffers",
             "XBUF   n0 n1 n2 n3 n4 n5 n6 n7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7",
             "+      vbuf vss phase_buf", "", "* lane load"]
    lines += [f"Cload{k} ph{k}   vss    {loads[k]:.4g}f" for k in range(PHASES)]
    return lines + [""]


def netlist(code=None, p=0, trims=(TRIM_MID,) * PHASES, iout=None,
            loads=PHASE_LOAD_FF, hold=False):
    """Circuit part of the deck.

    With IOUT (A) set, a bench NMOS mirror sinks that current from ictl in
    place of ring_dac; otherwise the DAC runs at CODE and P.  HOLD keeps en
    low throughout.
    """
    if (code is None) == (iout is None):
        raise ValueError("give either a DAC code or a bench current")
    lines = []
    add = lines.append

    lines += SUPPLY_LINES

    lines += enable_lines(hold)

    add("* code lines and trims")
    for source, bit in line_levels(code, p, trims).items():
        net = source[1:].lower()
        add(f"{source:<6} {net:<6} vss    {'{vdd}' if bit else '0'}")
    add("")

    lines += ring_lines()

    if iout is None:
        add("* dac, 10 uA reference, clocked by ph0")
        add("Iref   vdd    iref   10u")
        add("XDAC   iref ph0 p " + " ".join(f"b{b}" for b in range(DAC_BITS)))
        add("+      " + " ".join(f"u{u}" for u in range(DAC_UNARY)))
        add("+      ictl vdac vss ring_dac")
    else:
        lines += mirror_lines(iout)
    add("")

    lines += buffer_lines(loads)
    return "\n".join(lines)


def measures(run, vdd, cycles=CYCLES, settle_ns=SETTLE_NS):
    """Measure lines of run RUN; every name carries the prefix x<RUN>_."""
    x = f"x{run}_"
    mid = vdd / 2
    hold_at = EN_NS - 0.1
    lines = [f"meas tran {x}hold_n0 find v(n0) at={hold_at:g}n",
             f"meas tran {x}hold_n4 find v(n4) at={hold_at:g}n"]
    for k in range(PHASES):
        for j in range(1, cycles + 3):
            lines.append(f"meas tran {x}r{k}_{j} when v(ph{k})={mid:.6g}"
                         f" rise={j} td={settle_ns:g}n")
    span = f"from=$&{x}r0_1 to=$&{x}r0_{cycles + 1}"
    lines.append(f"meas tran {x}iring avg i(vring) {span}")
    lines.append(f"meas tran {x}ibuf avg i(vbuf) {span}")
    lines.append(f"meas tran {x}victl avg v(ictl) {span}")
    return lines


def control(vdd, settings, period_ns=PERIOD_MAX_NS, cycles=CYCLES,
            settle_ns=SETTLE_NS, measure=measures):
    """Control part: one transient for each setting, the first as netlisted.

    Later settings alter only the sources that change; a high level is the
    deck's own vdd, read after the first run.  MEASURE(run, vdd, cycles,
    settle_ns) gives each run's measure lines.
    """
    stop_ns = settle_ns + (cycles + 2.5) * period_ns
    tran = f"tran 5p {stop_ns:.4g}n 0 {STEP_PS:g}p"
    lines = [".control", "set num_threads=1", tran]
    lines += measure(0, vdd, cycles, settle_ns)
    if len(settings) > 1:
        lines += ["let high = v(vdd)[0]", 'set high = "$&high"']
    for run in range(1, len(settings)):
        before, after = settings[run - 1], settings[run]
        for source, bit in after.items():
            if before[source] != bit:
                lines.append(f"alter {source} dc = {'$high' if bit else '0'}")
        lines.append(tran)
        lines += measure(run, vdd, cycles, settle_ns)
    lines.append(".endc")
    return "\n".join(lines)


def figures(runs=1, cycles=CYCLES):
    names = []
    for run in range(runs):
        x = f"x{run}_"
        names += [x + n for n in ("hold_n0", "hold_n4", "iring", "ibuf", "victl")]
        names += [f"{x}r{k}_{j}" for k in range(PHASES) for j in range(1, cycles + 3)]
    return names


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def edges_from(values, vdd, run=0, cycles=CYCLES):
    """Turn the measured rise times of run RUN into a RingRun.

    ph0's rises r0_1..r0_(cycles+1) bound the measured periods; for each
    other phase the first rise after r0_1 starts its own run of CYCLES rises.
    """
    x = f"x{run}_"
    values = {name[len(x):]: v for name, v in values.items() if name.startswith(x)}
    rise = {k: [values[f"r{k}_{j}"] for j in range(1, cycles + 3)]
            for k in range(PHASES)}
    for k, times in rise.items():
        if any(b <= a for a, b in zip(times, times[1:])):
            raise spicerun.SpiceError(f"ph{k} rises out of order: {times}")
    start = rise[0][0]
    period = (rise[0][cycles] - start) / cycles
    if not period > 0:
        raise spicerun.SpiceError(f"no period: ph0 rises {rise[0]}")
    edges = [0.0]
    for k in range(1, PHASES):
        after = [t for t in rise[k] if t > start]
        if len(after) < cycles:
            raise spicerun.SpiceError(f"ph{k} has {len(after)} rises after ph0")
        offsets = [after[j] - rise[0][j] for j in range(cycles)]
        edges.append(sum(offsets) / cycles)
    if any(b <= a for a, b in zip(edges, edges[1:])) or edges[-1] >= period:
        raise spicerun.SpiceError(f"phases out of order: {edges} in {period}")
    spacing = [edges[k + 1] - edges[k] for k in range(PHASES - 1)]
    spacing.append(period - edges[-1])
    power = -(values["iring"]) * vdd
    return RingRun(edges=edges, period=period, spacing=spacing,
                   frequency=1 / period, power=power,
                   levels={"n0": values["hold_n0"], "n4": values["hold_n4"],
                         "buf_w": -values["ibuf"] * vdd,
                         "ictl_v": values["victl"]})


def simulate_batch(corner, name, settings, iout=None, loads=PHASE_LOAD_FF,
                   period_ns=PERIOD_MAX_NS):
    """Run every setting, a (code, p, trims) triple, in one ngspice run.

    With IOUT set, the code of every setting must be None.  Returns one
    RingRun for each setting.
    """
    if not settings:
        raise ValueError("no setting to run")
    levels = [line_levels(code, p, trims) for code, p, trims in settings]
    if any(lv.keys() != levels[0].keys() for lv in levels):
        raise ValueError("settings mix DAC codes with a bench current")
    code, p, trims = settings[0]
    body = netlist(code=code, p=p, trims=trims, iout=iout, loads=loads)
    body += "\n" + control(corner.vdd, levels, period_ns=period_ns)
    values = spicerun.run(corner, name, body, figures(len(settings)))
    return [edges_from(values, corner.vdd, run) for run in range(len(settings))]


def simulate(corner, name, code=None, p=0, trims=(TRIM_MID,) * PHASES,
             iout=None, loads=PHASE_LOAD_FF, period_ns=PERIOD_MAX_NS):
    """One setting in one run; returns a RingRun."""
    return simulate_batch(corner, name, [(code, p, tuple(trims))], iout=iout,
                          loads=loads, period_ns=period_ns)[0]


# ------------------------------------------------------------------------------
# Node load
# ------------------------------------------------------------------------------
# The ring is held by en low and a 1 A AC current is driven into one node; the
# node's capacitance is Im(I/V)/w.  Only n0 (held low) and n4 (held high) have
# their driver's rail switches open, so only there is the reading free of paths
# through on devices to a rail.  The node load is the mean of those two.

LOAD_FREQ = 100e6
LOAD_NODES = (0, 4)


def load_netlist(node, code=None, iout=None, trims=(TRIM_MID,) * PHASES,
                 loads=PHASE_LOAD_FF):
    body = netlist(code=code, iout=iout, trims=trims, loads=loads, hold=True)
    return body + f"\nIprobe vss    n{node}   dc 0 ac 1\n"


def node_load(corner, name="ring_load", code=None, iout=None,
              trims=(TRIM_MID,) * PHASES):
    """Node load in F, the mean of the readings at LOAD_NODES."""
    readings = []
    for k in LOAD_NODES:
        body = load_netlist(k, code=code, iout=iout, trims=trims)
        body += "\n".join(["", ".control", "set num_threads=1",
                           f"ac lin 1 {LOAD_FREQ:g} {LOAD_FREQ:g}",
                           f"let cnode = imag(1/v(n{k}))/(2*pi*{LOAD_FREQ:g})",
                           "print cnode", ".endc"])
        value = spicerun.run(corner, f"{name}_n{k}", body, ["cnode"])["cnode"]
        if not 50e-15 < value < 500e-15:
            raise spicerun.SpiceError(f"n{k} load {value} F is not a node load")
        readings.append(value)
    return sum(readings) / len(readings)


# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------

def find_code(corner, target_mhz=250.0, p=0, name="ring_code", limit=24):
    """Search the DAC code for TARGET_MHZ with every trim at mid code.

    Frequency rises with code and is close to straight in it, so the search
    interpolates inside a bracket that it keeps (regula falsi, Illinois
    variant) and ends when the bracket is one code wide.  Returns (code,
    RingRun) of the code whose frequency is nearest the target.
    """
    mid = (TRIM_MID,) * PHASES
    runs = dict(zip((SEARCH_LOW, CODE_MAX), simulate_batch(
        corner, f"{name}_ends", [(SEARCH_LOW, p, mid), (CODE_MAX, p, mid)])))

    def at(code):
        if code not in runs:
            if len(runs) >= limit:
                raise spicerun.SpiceError(f"no code for {target_mhz} MHz in {limit} runs")
            runs[code] = simulate(corner, f"{name}_{code}", code=code, p=p)
        return runs[code].frequency / 1e6 - target_mhz

    low, high = SEARCH_LOW, CODE_MAX
    if at(low) > 0:
        low = 0
        runs[low] = simulate(corner, f"{name}_0", code=0, p=p,
                             period_ns=PERIOD_LOW_NS)
    f_low, f_high = at(low), at(high)
    if f_low > 0 or f_high < 0:
        raise spicerun.SpiceError(
            f"{target_mhz} MHz is outside {f_low + target_mhz:.1f}.."
            f"{f_high + target_mhz:.1f} MHz")
    side = 0
    while high - low > 1:
        guess = low + (high - low) * (-f_low) / (f_high - f_low)
        code = min(high - 1, max(low + 1, round(guess)))
        error = at(code)
        if error < 0:
            low, f_low = code, error
            if side < 0:
                f_high /= 2
            side = -1
        else:
            high, f_high = code, error
            if side > 0:
                f_low /= 2
            side = 1
    best = min((low, high), key=lambda c: abs(at(c)))
    return best, runs[best]


def bank_steps(corner, code, base, p=0, name="ring_bank", step=8,
               trims=(TRIM_MID,) * PHASES):
    """Phase error change of every edge for STEP codes on each bank.

    Returns a PHASES x PHASES list: steps[j][k] is the change (s per code)
    of edge k's phase error when bank j moves up by one code.
    """
    ref = base.phase_error()
    settings, deltas = [], []
    for j in range(PHASES):
        moved = list(trims)
        moved[j] = trims[j] + step if trims[j] + step <= TRIM_MAX else trims[j] - step
        deltas.append(moved[j] - trims[j])
        settings.append((code, p, tuple(moved)))
    runs = simulate_batch(corner, name, settings,
                          period_ns=1.3 * base.period * 1e9)
    return [[(run.phase_error()[k] - ref[k]) / delta for k in range(PHASES)]
            for run, delta in zip(runs, deltas)]


def solve_trims(error, steps, trims):
    """Integer trims that cancel the phase ERROR with the bank STEPS."""
    import numpy as np

    matrix = np.array(steps).T          # error change per code, edge x bank
    want = -np.array(error)
    change, *_ = np.linalg.lstsq(matrix, want, rcond=None)
    # The common part of the trims moves no edge, so centre it on mid code.
    target = np.array(trims, dtype=float) + change
    target += TRIM_MID - target.mean()
    return [int(min(TRIM_MAX, max(0, round(t)))) for t in target]


def trim_equalise(corner, code, p=0, name="ring_eq", passes=2):
    """Set the eight trims so the spacings are equal.

    Each bank's step is measured around mid code, then the trims are solved
    by least squares and refined with the measured error.  Returns
    (trims, spread_before, spread_after, run_after), spreads in s.
    """
    trims = [TRIM_MID] * PHASES
    base = simulate(corner, f"{name}_mid", code=code, p=p, trims=trims)
    before = base.spread()
    steps = bank_steps(corner, code, base, p=p, name=f"{name}_bank")
    run = base
    best = (before, trims, base)
    for n in range(passes):
        trims = solve_trims(run.phase_error(), steps, trims)
        run = simulate(corner, f"{name}_pass{n}", code=code, p=p, trims=trims)
        if run.spread() < best[0]:
            best = (run.spread(), trims, run)
    return best[1], before, best[0], best[2]


# ------------------------------------------------------------------------------
# Hand runs
# ------------------------------------------------------------------------------

class HandCorner(spicerun.Corner):
    """A corner for runs outside sign-off, from a header and a cell list."""

    def __init__(self, name, header, netlist, rundir, vdd, temp, process, vdrv):
        env = {"SIGNOFF_CORNER": name, "SIGNOFF_HEADER": str(header),
               "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(rundir),
               "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp),
               "SIGNOFF_PROCESS": process, "SIGNOFF_VDRV": str(vdrv)}
        super().__init__(env)
