#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge_fingers.py   one device a transistor in a Magic extraction
# ------------------------------------------------------------------------------
"""Merge the fingers of each drawn transistor in a flat Magic netlist.

Magic extracts every finger as a device of its own. Fingers that share gate,
bulk, model and length and join the same two nets are written back as one
device with their total width, nf set to their count and the junction areas
and perimeters of each net summed, which BSIM4 bins by the width of one
finger, as drawn.

The capacitors between each pair of nets are summed into one. A coupling
under COUPLING_MIN becomes a capacitor to GROUND on each of its nets, so
every net keeps its total; thousands of attofarad couplings otherwise
double a ring deck's run time. Other lines are kept as they are.

    merge_fingers.py IN.spice OUT.spice CELL
"""
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
GROUND = "vss"
QUIET = ("vss", "vdd")
COUPLING_MIN = 0.1e-15    # F
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnumFPNUM]?)", text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


def joined(lines):
    """Lines with their continuations joined."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def params(fields):
    out = {}
    for field in fields:
        if "=" not in field:
            raise NetlistError(f"parameter without a value: {field!r}")
        key, value = field.split("=", 1)
        out[key.lower()] = number(value)
    return out


def merge(lines, cell):
    devices = OrderedDict()
    caps = OrderedDict()
    body = []
    header = None
    for line in joined(lines):
        # Magic marks some capacitors with a trailing "$ **FLOATING" comment
        fields = line.split("$", 1)[0].split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            if header is not None:
                raise NetlistError("more than one subcircuit")
            header = [".subckt", cell] + fields[2:]
            continue
        if fields[0].lower() == ".ends":
            continue
        if fields[0][0] in "Xx" and len(fields) > 6 and MOS.match(fields[5]):
            d, g, s, b, model = fields[1:6]
            p = params(fields[6:])
            for key in ("w", "l"):
                if key not in p:
                    raise NetlistError(f"{fields[0]} has no {key}")
            key = (model, g, b, tuple(sorted((d, s))), round(p["l"] * 1000.0, 3))
            dev = devices.setdefault(key, {"w": 0.0, "nf": 0, "area": {}, "perim": {}})
            dev["w"] += p["w"]
            dev["nf"] += int(p.get("nf", 1))
            for net, a, pr in ((d, "ad", "pd"), (s, "as", "ps")):
                dev["area"][net] = dev["area"].get(net, 0.0) + p.get(a, 0.0)
                dev["perim"][net] = dev["perim"].get(net, 0.0) + p.get(pr, 0.0)
            continue
        if fields[0][0] in "Cc":
            if len(fields) != 4:
                raise NetlistError(f"capacitor line not understood: {line!r}")
            a, b = fields[1], fields[2]
            c = number(fields[3])
            if a == b:
                continue
            caps[tuple(sorted((a, b)))] = caps.get(tuple(sorted((a, b))), 0.0) + c
            continue
        body.append(line)
    if header is None:
        raise NetlistError("no subcircuit")
    folded = OrderedDict()
    for (a, b), c in caps.items():
        if c < COUPLING_MIN and a not in QUIET and b not in QUIET:
            for net in (a, b):
                key = tuple(sorted((net, GROUND)))
                folded[key] = folded.get(key, 0.0) + c
        else:
            folded[(a, b)] = folded.get((a, b), 0.0) + c
    out = [" ".join(header)]
    # sorted, so that one layout always gives one netlist
    for i, ((model, g, b, (d, s), l_nm), dev) in enumerate(sorted(devices.items())):
        out.append(
            f"XM{i} {d} {g} {s} {b} {model} w={dev['w']:.6g} l={l_nm / 1000:.6g} nf={dev['nf']}"
            f" ad={dev['area'][d]:.6g} as={dev['area'][s]:.6g}"
            f" pd={dev['perim'][d]:.6g} ps={dev['perim'][s]:.6g}")
    out += [line for line in body if not line.startswith("*")]
    for i, ((a, b), c) in enumerate(sorted(folded.items())):
        out.append(f"C{i} {a} {b} {c:.6g}")
    out.append(".ends")
    return out


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: merge_fingers.py IN.spice OUT.spice CELL")
    with open(argv[1]) as handle:
        lines = handle.readlines()
    try:
        out = merge(lines, argv[3])
    except NetlistError as err:
        raise SystemExit(f"merge_fingers: {argv[1]}: {err}")
    with open(argv[2], "w") as handle:
        handle.write(f"* {argv[3]}, extracted by Magic, fingers merged by layout/merge_fingers.py\n")
        handle.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main(sys.argv)
