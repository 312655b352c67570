# ------------------------------------------------------------------------------
# test_merge_fingers.py   merging the fingers of an extracted transistor
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "merge_fingers_in.spice"


def devices(lines):
    out = {}
    for line in lines:
        f = line.split()
        if f and f[0].startswith("XM"):
            p = dict(kv.split("=") for kv in f[6:])
            out[(f[5], f[2], f[4], tuple(sorted((f[1], f[3]))), p["l"])] = (f[1], f[3], p)
    return out


@pytest.fixture
def merged():
    return merge_fingers.merge(CASE.read_text().splitlines(), "inv")


def test_fingers_of_one_device_become_one(merged):
    devs = devices(merged)
    assert len(devs) == 4
    d, s, p = devs[("sky130_fd_pr__pfet_01v8", "a", "vdd", ("vdd", "y"), "0.15")]
    assert float(p["w"]) == pytest.approx(6.0)
    assert p["nf"] == "3"


def test_junctions_follow_their_net_in_both_orders(merged):
    d, s, p = devices(merged)[("sky130_fd_pr__pfet_01v8", "a", "vdd", ("vdd", "y"), "0.15")]
    area = {d: float(p["ad"]), s: float(p["as"])}
    perim = {d: float(p["pd"]), s: float(p["ps"])}
    # y: 0.33 + 0.33 + 0.62 (X1 has y as its source); vdd: 0.62 + 0.33 + 0.33
    assert area["y"] == pytest.approx(1.28)
    assert area["vdd"] == pytest.approx(1.28)
    assert perim["y"] == pytest.approx(2.33 + 2.33 + 4.62)
    assert perim["vdd"] == pytest.approx(4.62 + 2.33 + 2.33)


def test_other_gate_or_length_stays_apart(merged):
    devs = devices(merged)
    assert ("sky130_fd_pr__nfet_01v8", "vdd", "vss", ("vss", "y"), "0.15") in devs
    d, s, p = devs[("sky130_fd_pr__nfet_01v8", "a", "vss", ("vss", "y"), "0.21")]
    assert float(p["w"]) == pytest.approx(1.0)
    assert p["nf"] == "1"


def caps(lines):
    out = {}
    for line in lines:
        f = line.split()
        if f and f[0].startswith("C"):
            out[tuple(sorted(f[1:3]))] = float(f[3]) * 1e15
    return out


def test_capacitors_summed_and_small_couplings_grounded(merged):
    c = caps(merged)
    # a-y: 0.2 + 0.1 fF stay a coupling; the 0.02 fF one from m goes to vss
    # on both its nets; a coupling to vdd is kept whatever its size
    assert c[("a", "y")] == pytest.approx(0.3)
    assert c[("vss", "y")] == pytest.approx(1.5 + 0.02)
    assert c[("m", "vss")] == pytest.approx(0.02)
    assert c[("a", "vdd")] == pytest.approx(0.03)
    assert len(c) == 4


def test_mim_kept_and_cell_renamed(merged):
    assert merged[0] == ".subckt inv a y vdd vss"
    assert "X6 y vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2" in merged
    assert merged[-1] == ".ends"


def test_garbled_inputs_fail():
    text = CASE.read_text().splitlines()
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([line.replace("w=2 l=0.15", "w=2x l=0.15", 1) for line in text], "inv")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([line for line in text if not line.startswith(".subckt")], "inv")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([line.replace(" l=0.15", "", 1) for line in text], "inv")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([line.replace("1.5e-15", "1.5e-15 2", 1) for line in text], "inv")
