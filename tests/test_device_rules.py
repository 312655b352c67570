# ------------------------------------------------------------------------------
# test_device_rules.py   where the netlists may use low-threshold NMOS
# ------------------------------------------------------------------------------
"""The specification allows low-threshold NMOS only in the pulse gates, the
driver and the delay line: the subcircuits tx_slice and dcdl and their own
parts (tx_slice_*, dcdl_*).  Every block netlist and the drawn ring's layout
script are read here; a low-threshold or native NMOS anywhere else fails."""
import re
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# low-threshold and native NMOS of the kit
LOW_VT = re.compile(r"\bsky130_fd_pr__nfet_\w*_(lvt|nvt)\b", re.IGNORECASE)
ALLOWED = re.compile(r"^(tx_slice|dcdl)(_\w+)?$", re.IGNORECASE)


def low_vt_devices(path):
    """(subcircuit, device) for every low-threshold NMOS in netlist PATH.

    A device outside any subcircuit is reported under the name '(top)'.
    An unclosed or unopened subcircuit raises ValueError."""
    found, inside = [], None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if inside is not None or len(words) < 2:
                raise ValueError(f"{path.name}:{number}: .subckt inside {inside}")
            inside = words[1]
        elif head == ".ends":
            if inside is None:
                raise ValueError(f"{path.name}:{number}: .ends with no .subckt")
            inside = None
        elif head[0] == "x" and LOW_VT.search(line):
            found.append((inside or "(top)", words[0]))
    if inside is not None:
        raise ValueError(f"{path.name}: .subckt {inside} is not closed")
    return found


def misplaced(paths):
    return [(path.name, cell, device)
            for path in paths
            for cell, device in low_vt_devices(path)
            if not ALLOWED.match(cell)]


def block_netlists():
    paths = sorted((ROOT / "blocks").glob("*.sp"))
    if not paths:
        raise FileNotFoundError("no block netlists under blocks/")
    return paths


def test_low_threshold_nmos_only_in_pulse_gates_driver_and_delay_line():
    assert misplaced(block_netlists()) == []


def test_the_allowed_blocks_are_read():
    # the pulse gates, the driver and the delay line do hold low-threshold
    # devices, so a reader that finds none at all is broken
    cells = {cell for path in block_netlists() for cell, _ in low_vt_devices(path)}
    assert "tx_slice" in cells and "dcdl_stage" in cells


def test_drawn_ring_names_no_low_threshold_nmos():
    script = ROOT / "layout" / "ring_vco.tcl"
    assert not LOW_VT.search(script.read_text())


# ------------------------------------------------------------------------------
# The reader on planted netlists
# ------------------------------------------------------------------------------

def test_a_misplaced_device_is_named():
    case = CASES / "device_rules_misplaced.sp"
    assert misplaced([case]) == [
        (case.name, "bias_amp", "XMA"),
        (case.name, "(top)", "XMT"),
    ]


def test_an_allowed_device_passes():
    case = CASES / "device_rules_allowed.sp"
    assert misplaced([case]) == []
    assert len(low_vt_devices(case)) == 2


def test_an_unclosed_subcircuit_fails(tmp_path):
    deck = tmp_path / "open.sp"
    deck.write_text(".subckt half a b\nXM a b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1\n")
    with pytest.raises(ValueError):
        low_vt_devices(deck)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        low_vt_devices(tmp_path / "none.sp")
