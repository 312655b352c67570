# ------------------------------------------------------------------------------
# ring.py   node spacing of the ring VCO alone
# ------------------------------------------------------------------------------
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ringsim  # noqa: E402
import spicerun  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicerun import SpiceError  # noqa: E402

PHASES    = ringsim.PHASES
TRIM_BITS = ringsim.TRIM_BITS
TRIM_MID  = ringsim.TRIM_MID
CELL      = "ring_vco"
NODES     = tuple(f"n{k}" for k in range(PHASES))

KIT_CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
PHASE_BUF = spicerun.ROOT / "blocks" / "phase_buf.sp"

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------
# One reference current at every corner, mirrored 1:1 into ictl, so that the
# corners differ by their devices alone. On the extracted ring with the
# phase buffers' matched inputs 74 uA gives about 250 MHz at tt; the
# schematic needed 57 uA, its node wiring estimated at 9 fF against about
# 55 fF drawn.

IREF_UA = 74.0

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
# Six periods after en every spacing at tt is within 0.1 ps of where it is
# eight periods later, so those six are not measured.

EN_NS          = ringsim.EN_NS   # en rises here
EN_EDGE_PS     = ringsim.EN_EDGE_PS
SETTLE_PERIODS = 6        # n0 crossings after en that are not measured
PERIODS        = 8        # periods measured
PERIOD_MAX_NS  = 5.0      # longest period the run leaves room for
STEP_PS        = ringsim.STEP_PS

DECK = "ring"            # ngspice writes DECK.log
WAVE = "ring_wave.txt"


def stop_ns():
    return EN_NS + (SETTLE_PERIODS + PERIODS + 2) * PERIOD_MAX_NS


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def netlist(kit_root, iref_ua=IREF_UA, loads=ringsim.PHASE_LOAD_FF):
    """The ring, its phase buffers and the bench around them."""
    lines = []
    add = lines.append

    # Sign-off hands the bench the ring alone, so the kit inverters and the
    # phase buffers are read from their own files.
    add(f".include {Path(kit_root) / KIT_CELLS}")
    add(f".include {PHASE_BUF}")
    add("")

    add("* supplies")
    add("Vss     vss    0      0")
    add("Vvdd    vdd    vss    {vdd}")
    add("Vring   vring  vss    {vdd}")
    add("Vbuf    vbuf   vss    {vdd}")
    add("")

    # reference current, through a kit mirror into ictl
    lines += ringsim.mirror_lines(iref_ua * 1e-6)
    add("")
    lines += ringsim.enable_lines()

    # Each line has its own inverter, as it has its own register flop, so no
    # driver couples one bank's switch gate into another's.
    add("* trim lines at mid code, a kit inverter each")
    for k in range(PHASES):
        for b, bit in enumerate(ringsim.trim_levels(TRIM_MID)):
            line = f"t{k}_{b}"
            add(f"Xd_{line:<5} {'vss' if bit else 'vdd':<6} vss    vss    vdd    vdd"
                f"    {line:<6} sky130_fd_sc_hd__inv_1")
    add("")

    add("* bench wiring, about 25 um a net")
    for net in ["nset", "en"] + [f"t{k}_{b}" for k in range(PHASES) for b in range(TRIM_BITS)]:
        add(f"Cw_{net:<5} {net:<6} vss    4f")
    add("")

    lines += ringsim.ring_lines()

    # The lane's wire, slices, retimer, mux and detector on each phase,
    # lumped as the other ring benches take them.
    lines += ringsim.buffer_lines(loads)

    add(".save " + " ".join(saved()))
    return "\n".join(lines)


def saved():
    return [f"v({node})" for node in NODES] + ["v(ictl)", "i(vring)"]


def control():
    return "\n".join([
        ".control",
        "set num_threads=1",
        "option klu",
        f"tran 5p {stop_ns():.4g}n 0 {STEP_PS:g}p",
        "set wr_singlescale", "set wr_vecnames", "set numdgt=17",
        f"wrdata {WAVE} " + " ".join(saved()),
        "rusage all",
        ".endc"])


# ------------------------------------------------------------------------------
# Node spacing
# ------------------------------------------------------------------------------

def node_spacing(wave, vdd, edge="rise", after=EN_NS * 1e-9,
                 settle=SETTLE_PERIODS, periods=PERIODS):
    """Spacing of the eight nodes' EDGE crossings of vdd/2 once settled.

    The first SETTLE crossings of n0 after AFTER are skipped and the next
    PERIODS + 1 bound the window. The crossings of every node inside it are
    chained from n0 by measure.spacing. Returns its Spacing and the window
    (first and last n0 crossing, in s).
    """
    missing = [node for node in NODES if f"v({node})" not in wave]
    if "time" not in wave or missing:
        raise MeasureError(f"no waveform of {', '.join(missing) or 'time'}")
    crossings = [measure.crossings(wave["time"], wave[f"v({node})"], vdd / 2, edge)
                 for node in NODES]
    first = crossings[0][crossings[0] > after]
    if first.size < settle + periods + 1:
        raise MeasureError(f"n0 has {first.size} {edge} crossings after en, "
                           f"{settle + periods + 1} needed")
    window = first[settle:settle + periods + 1]
    start, stop = window[0], window[-1]
    edges = [window] + [c[(c > start) & (c < stop)] for c in crossings[1:]]
    result = measure.spacing(edges)
    if result.chains != periods:
        raise MeasureError(f"{result.chains} whole periods in the window, "
                           f"{periods} expected")
    return result, (start, stop)


def mean_over(wave, name, window):
    """Time average of column NAME over WINDOW (s)."""
    t = wave["time"]
    start, stop = window
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2 or not stop > start:
        raise MeasureError(f"no time points of {name} in the window")
    return float(np.trapezoid(wave[name][inside], t[inside]) / (t[inside][-1] - t[inside][0]))


# ------------------------------------------------------------------------------
# Node capacitance
# ------------------------------------------------------------------------------
# Every capacitor element in the cell's own subcircuit counts on each node it
# touches, whatever the other end; device capacitance (the trim MIMs and the
# junctions) is left out. With resistance extracted a node's other pieces are
# named NODE__*, and count as the node.

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?")


def spice_number(text):
    """A SPICE value with its scale factor and an optional farad unit."""
    match = VALUE.fullmatch(text.lower())
    if not match:
        raise MeasureError(f"'{text}' is not a capacitance")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    """Netlist lines in lower case, continuations joined, comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def node_capacitance(path, cell=CELL, nodes=NODES):
    """Capacitance in F on each of NODES in subcircuit CELL of netlist PATH."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    lines = logical_lines(path.read_text())
    heads = [j for j, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(heads) != 1:
        raise MeasureError(f"{path}: {len(heads)} definitions of {cell}")
    ports = lines[heads[0]].split()[2:]
    missing = [node for node in nodes if node not in ports]
    if missing:
        raise MeasureError(f"{path}: {cell} has no port {', '.join(missing)}")

    def owner(net):
        base = net.split("__")[0]
        return base if base in nodes else None

    total = dict.fromkeys(nodes, 0.0)
    count = dict.fromkeys(nodes, 0)
    for line in lines[heads[0] + 1:]:
        fields = line.split()
        if fields[0] == ".ends":
            break
        if fields[0] == ".subckt":
            raise MeasureError(f"{path}: {cell} has no .ends before '{line}'")
        if not fields[0].startswith("c"):
            continue
        if len(fields) < 4:
            raise MeasureError(f"{path}: '{line}' has no value")
        value = spice_number(fields[3])
        for field in fields[4:]:
            key, _, number = field.partition("=")
            if key != "m" or not number:
                raise MeasureError(f"{path}: '{field}' in '{line}' is not read")
            value *= float(number)
        if not value >= 0:
            raise MeasureError(f"{path}: '{line}' is negative")
        a, b = owner(fields[1]), owner(fields[2])
        if a == b:
            continue
        for node in {a, b} - {None}:
            total[node] += value
            count[node] += 1
    else:
        raise MeasureError(f"{path}: {cell} has no .ends")
    bare = [node for node in nodes if not count[node]]
    if bare:
        raise MeasureError(f"{path}: no capacitor on {', '.join(bare)}")
    return total


def wire_figures(capacitance):
    """node_wire_ff_NODE of every node and their spread (max - min), in fF."""
    figures = {f"node_wire_ff_{node}": value * 1e15 for node, value in capacitance.items()}
    values = list(capacitance.values())
    figures["node_wire_spread_ff"] = (max(values) - min(values)) * 1e15
    return figures


# ------------------------------------------------------------------------------
# Run time
# ------------------------------------------------------------------------------

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.MULTILINE)


def analysis_seconds(log_text):
    """The analysis time that ngspice's rusage reports, in s."""
    found = ANALYSIS.findall(log_text)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} analysis times in the log, 1 expected")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"analysis time '{found[0]}' is not a number")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def bench(corner):
    kit_root = os.environ.get("PDK_ROOT")
    if not kit_root:
        raise SpiceError("PDK_ROOT is not set, so the kit's cells are not found")
    try:
        capacitance = node_capacitance(corner.netlist)
    except MeasureError as error:
        raise SpiceError(str(error))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spicerun.run(corner, DECK, netlist(kit_root) + "\n" + control(), [])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime

    try:
        wave = measure.read_wrdata(corner.rundir / WAVE, ["time"] + saved())
        rise, window = node_spacing(wave, corner.vdd, "rise")
        fall, _ = node_spacing(wave, corner.vdd, "fall")
        ictl = mean_over(wave, "v(ictl)", window)
        ring_current = -mean_over(wave, "i(vring)", window)
        analysis = analysis_seconds((corner.rundir / f"{DECK}.log").read_text())
    except MeasureError as error:
        raise SpiceError(str(error))

    figures = {"spread_ps": rise.spread * 1e12,
               "worst_spacing": rise.worst,
               "freq_mhz": 1e-6 / rise.period,
               "periods": rise.chains}
    for k, value in enumerate(rise.dphi):
        figures[f"spacing_ps_{k}"] = value * 1e12
    figures["spread_fall_ps"] = fall.spread * 1e12
    figures.update(wire_figures(capacitance))
    figures.update({"iref_ua": IREF_UA, "ictl_v": ictl,
                    "ring_power_mw": ring_current * corner.vdd * 1e3,
                    "cpu_s": cpu, "analysis_s": analysis})
    spicerun.emit(figures)


if __name__ == "__main__":
    spicerun.main(bench)
