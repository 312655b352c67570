#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# budget.py   timing, eye height and energy budget of the lane
# ------------------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

UI_PS       = 500.0
BIT_RATE    = 2e9
WIDTH_MIN   = 0.70          # UI, far-end eye at the slow corner
HEIGHT_MIN  = 120.0         # mV, same run
ENERGY_MAX  = 4.0           # pJ/bit at the typical corner

# ------------------------------------------------------------------------------
# Budgets
# ------------------------------------------------------------------------------

# eye-width losses at the slow corner, ps
WIDTH_LOSSES = [
    ("isi",        "ISI and reflections (4 dB at 1 GHz, 200 fF, Rs at most 52 ohm)", 70.0),
    ("boundary",   "boundary error after calibration, over eight bits",              25.0),
    ("gate_skew",  "inverter against gate skew in the slices",                       10.0),
    ("edges",      "up against down edges, slice-to-slice gate mismatch",            15.0),
    ("crosstalk",  "crosstalk from the clock line",                                  10.0),
    ("dither",     "PLL dither and ring jitter in simulation",                       10.0),
    ("reserve",    "reserve",                                                        10.0),
]

# power allocation at 2 Gb/s, mW, and the lane supplies that carry each line
ENERGY_LINES = [
    ("ring",      "ring_vco nodes, contention and mirror bias", 1.5, ("vdd_ring",)),
    ("dac",       "ring_dac",                                   0.3, ("vdd_dac",)),
    ("buffers",   "phase_buf",                                  1.0, ("vdd_buf",)),
    ("slices",    "tx_retimer and nine slices' gates",          1.5,
     ("vdd_ret", "vdd_slice", "vdd_clk")),
    ("rails",     "vdrv, data and clock",                       0.6, ("vdrv_data", "vdrv_clk")),
    ("cal",       "bbpd, mux and dcdl",                         0.2, ("vdd_cal",)),
]

# height arithmetic defaults
Z0_OHM      = 50.0
PULSE_G     = 0.80          # the channel's one-UI pulse factor at 4 dB
KB          = 0.02          # backward coupling, at most


class BudgetError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------

def main_cursor(rs, z0=Z0_OHM, g=PULSE_G):
    """h0 = 2 Z0 / (Rs + Z0) g."""
    if not (rs > 0 and z0 > 0 and g > 0):
        raise BudgetError(f"Rs {rs}, Z0 {z0} and g {g} must be positive")
    return 2 * z0 / (rs + z0) * g


def height_mv(rs, vdrv, z0=Z0_OHM, g=PULSE_G, kb=KB):
    """Eye height (2 h0 - 1) vdrv - 2 Kb vdrv, in mV, with the far end open."""
    if not vdrv > 0:
        raise BudgetError(f"vdrv {vdrv} is not positive")
    return ((2 * main_cursor(rs, z0, g) - 1) * vdrv - 2 * kb * vdrv) * 1e3


def width_budget():
    """Total of the width losses (ps) and the eye left, in UI."""
    total = sum(loss for _, _, loss in WIDTH_LOSSES)
    return total, (UI_PS - total) / UI_PS


def energy_budget():
    """Total allocation in mW and pJ/bit."""
    total = sum(mw for _, _, mw, _ in ENERGY_LINES)
    return total, total * 1e-3 / BIT_RATE * 1e12


# ------------------------------------------------------------------------------
# Measured figures
# ------------------------------------------------------------------------------

def read_values(path):
    """'name value' lines, '#' starts a comment; every value must be a number."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].replace("=", " ").split()
        if not words:
            continue
        if len(words) != 2:
            raise BudgetError(f"{path}:{number}: expected 'name value'")
        try:
            value = float(words[1])
        except ValueError:
            raise BudgetError(f"{path}:{number}: '{words[1]}' is not a number")
        if not math.isfinite(value):
            raise BudgetError(f"{path}:{number}: {words[0]} is not finite")
        if words[0] in values:
            raise BudgetError(f"{path}:{number}: {words[0]} is given twice")
        values[words[0]] = value
    return values


def need(values, name):
    if name not in values:
        raise BudgetError(f"no measured value for {name}")
    return values[name]


def report(values):
    """Budget lines against VALUES, as a list of text lines.

    Width takes eye_width_ui; height takes rs_ohm and vdrv (z0_ohm, pulse_g,
    kb optional) and eye_height_mv; energy takes power_<supply>_mw of every
    lane supply. A budget whose figures are absent is printed alone.
    """
    lines = []
    total, left = width_budget()
    lines.append("1 Eye width at the slow corner (ps)")
    for _, text, loss in WIDTH_LOSSES:
        lines.append(f"  {text:<66} {loss:6.1f}")
    lines.append(f"  {'total':<66} {total:6.1f}")
    lines.append(f"  {'eye left, UI (at least {:.2f})'.format(WIDTH_MIN):<66} {left:6.3f}")
    if "eye_width_ui" in values:
        width = values["eye_width_ui"]
        lines.append(f"  {'measured eye, UI':<66} {width:6.3f}")
        lines.append(f"  {'measured loss, ps':<66} {(1 - width) * UI_PS:6.1f}")

    lines.append("2 Eye height (mV)")
    if "rs_ohm" in values:
        rs = values["rs_ohm"]
        vdrv = need(values, "vdrv")
        z0 = values.get("z0_ohm", Z0_OHM)
        g = values.get("pulse_g", PULSE_G)
        kb = values.get("kb", KB)
        h0 = main_cursor(rs, z0, g)
        height = height_mv(rs, vdrv, z0, g, kb)
        lines.append(f"  h0 = 2 Z0/(Rs + Z0) g with Rs {rs:.1f}, Z0 {z0:.1f} ohm, "
                     f"g {g:.2f}: {h0:.3f}")
        lines.append(f"  (2 h0 - 1) vdrv - 2 Kb vdrv at vdrv {vdrv * 1e3:.1f} mV, "
                     f"Kb {kb:.3f}: {height:.1f} (at least {HEIGHT_MIN:.0f})")
    else:
        lines.append(f"  at Rs 50 ohm and vdrv 237.5 mV: {height_mv(50.0, 0.2375):.1f} "
                     f"(at least {HEIGHT_MIN:.0f})")
    if "eye_height_mv" in values:
        lines.append(f"  measured, worst bit position at its own best phase: "
                     f"{values['eye_height_mv']:.1f}")

    lines.append("3 Energy at 2 Gb/s (mW)")
    total_mw, pj = energy_budget()
    measured = 0.0
    complete = True
    for _, text, mw, supplies in ENERGY_LINES:
        names = [f"power_{s}_mw" for s in supplies]
        if all(n in values for n in names):
            used = sum(values[n] for n in names)
            measured += used
            lines.append(f"  {text:<46} {mw:5.2f}  measured {used:5.2f}")
        else:
            complete = False
            lines.append(f"  {text:<46} {mw:5.2f}")
    lines.append(f"  {'total':<46} {total_mw:5.2f}  ({pj:.2f} pJ/bit, at most {ENERGY_MAX:g})")
    if complete:
        lines.append(f"  {'measured total':<46} {measured:5.2f}  "
                     f"({measured * 1e-3 / BIT_RATE * 1e12:.2f} pJ/bit)")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the lane's budgets")
    parser.add_argument("--values", help="file of measured 'name value' lines")
    parser.add_argument("pairs", nargs="*", help="measured name=value pairs")
    options = parser.parse_args(argv)
    try:
        values = read_values(options.values) if options.values else {}
        for pair in options.pairs:
            name, _, text = pair.partition("=")
            try:
                values[name] = float(text)
            except ValueError:
                raise BudgetError(f"'{pair}' is not name=number")
        print("\n".join(report(values)))
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
