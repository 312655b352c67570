# ------------------------------------------------------------------------------
# test_bbpd_bench.py   known answers for the phase detector bench
# ------------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bbpd  # noqa: E402
import stimulus  # noqa: E402
from spicerun import SpiceError  # noqa: E402

VDD = 1.8


def pwl_wave(text):
    """Times and levels (in units of vdd) of a PWL text."""
    numbers = re.findall(r"([-+0-9.e]+) \{?([-+0-9.e]+)", text[4:-1])
    t = np.array([float(a) for a, _ in numbers])
    v = np.array([float(b) for _, b in numbers])
    return t, v


def half_crossing(t, v):
    i = np.flatnonzero((v[:-1] <= 0.5) & (v[1:] > 0.5))[0]
    return t[i] + (0.5 - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


# stimulus

@pytest.mark.parametrize("skew", [3e-12, -7e-12])
def test_skew_delays_b_for_positive_and_a_for_negative(skew):
    a, b = bbpd.cycle_edges([0.0, skew])
    ta = half_crossing(*pwl_wave(bbpd.pwl(a)))
    tb = half_crossing(*pwl_wave(bbpd.pwl(b)))
    assert ta == pytest.approx(bbpd.START, abs=1e-15)
    ta1, tb1 = a[1], b[1]
    assert tb1 - ta1 == pytest.approx(skew, abs=1e-15)
    assert min(ta1, tb1) == pytest.approx(bbpd.START + bbpd.PERIOD, abs=1e-15)
    assert tb == pytest.approx(bbpd.START, abs=1e-15)


def test_pwl_shares_one_grid_and_carries_skew_in_values():
    a, b = bbpd.cycle_edges([1e-12])
    ta, va = pwl_wave(bbpd.pwl(a))
    tb, vb = pwl_wave(bbpd.pwl(b))
    grid = bbpd.GRID
    assert np.allclose(np.round(ta[1:] / grid) * grid, ta[1:], atol=1e-18)
    assert np.allclose(np.round(tb[1:] / grid) * grid, tb[1:], atol=1e-18)
    assert (half_crossing(tb, vb) - half_crossing(ta, va)) * 1e12 == pytest.approx(1.0, rel=0.05, abs=0)


# judgement

def test_decided_early_reads_both_outputs():
    assert bbpd.decided_early(1.8, 0.0, VDD) is True
    assert bbpd.decided_early(0.0, 1.8, VDD) is False
    with pytest.raises(SpiceError):
        bbpd.decided_early(1.8, 1.7, VDD)
    with pytest.raises(SpiceError):
        bbpd.decided_early(0.1, 0.2, VDD)


# offset search in one session

def pwl_points(text, pre, skew, vdd=VDD):
    """Times and levels (in units of vdd) of a parameterised PWL at the given skews."""
    def rc(x):
        return stimulus.edge_fraction(x)

    points = re.findall(r"([-+0-9.e]+) (\{[^}]*\}|0)", text[4:-1])
    t, v = [], []
    for when, value in points:
        t.append(float(when))
        level = eval(value.strip("{}"), {"rc": rc, "max": max, "pre": pre, "skw": skew,
                                         "vdd": vdd})
        v.append(level / vdd)
    return np.array(t), np.array(v)


def crossings(t, v):
    up = np.flatnonzero((v[:-1] <= 0.5) & (v[1:] > 0.5))
    return [t[i] + (0.5 - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]) for i in up]


@pytest.mark.parametrize("pre, skew", [(-100e-12, 3e-12), (100e-12, -7e-12), (-100e-12, -0.02e-12)])
def test_parameterised_inputs_carry_both_skews(pre, skew):
    ta = crossings(*pwl_points(bbpd.skew_pwl("a"), pre, skew))
    tb = crossings(*pwl_points(bbpd.skew_pwl("b"), pre, skew))
    assert len(ta) == len(tb) == 2
    assert tb[0] - ta[0] == pytest.approx(pre, abs=1e-15)
    assert tb[1] - ta[1] == pytest.approx(skew, abs=2e-15)
    assert min(ta[1], tb[1]) == pytest.approx(bbpd.START + bbpd.PERIOD, abs=1e-15)


def test_parameterised_inputs_share_one_grid():
    for net in "ab":
        t, _ = pwl_points(bbpd.skew_pwl(net), 0.0, 0.0)
        assert np.allclose(np.round(t / bbpd.GRID) * bbpd.GRID, t, atol=1e-18)


def test_deck_edge_function_is_the_stimulus_edge():
    body = re.search(r"\.func rc\(x\) \{(.*)\}", bbpd.SKEW_PARAMS).group(1)
    for x in (-80e-12, -30e-12, 0.0, 12e-12, 49e-12, 70e-12):
        value = eval(body, {"cos": math.cos, "min": min, "max": max, "x": x})
        assert value == pytest.approx(stimulus.edge_fraction(x), abs=1e-9)


@pytest.mark.parametrize("preset, check", [(-100e-12, "(pe lt 0.9) * (pl gt 0.9)"),
                                           (100e-12, "(pe gt 0.9) * (pl lt 0.9)")])
def test_search_checks_its_preset_and_counts_its_runs(preset, check):
    lines = bbpd.search_control("x", preset, VDD)
    text = "\n".join(lines)
    assert check in text
    assert f"alterparam pre = {preset:.6e}" in text
    assert text.count("tran 0.1p") == 3
    assert f"while $n lt {bbpd.BISECTIONS}" in text
    short = "\n".join(bbpd.search_control("x", preset, VDD, 8, ends=False))
    assert short.count("tran 0.1p") == 1 and "while $n lt 8" in short


def test_bisection_moves_the_high_end_on_an_early_decision():
    text = "\n".join(bbpd.search_control("x", -100e-12, VDD))
    loop = text[text.index("while"):]
    assert re.search(r"if is_early\nset hi = \$mid\nset skhi = \"\$&sk\"\nelse\n"
                     r"set lo = \$mid\nset sklo = \"\$&sk\"\nend", loop)


def test_offset_deck_runs_both_searches_in_one_session():
    text = bbpd.offset_deck(VDD)
    assert text.count(".control") == 1
    assert "print flip_from_late fails_from_late" in text
    assert "print flip_from_early fails_from_early" in text
    assert "set num_threads=1" in text and "rusage all" in text


def test_judge_search_passes_a_clean_flip():
    assert bbpd.judge_search(0.04e-12, 0.0, "x") == 0.04e-12


@pytest.mark.parametrize("flip, fails", [
    (0.04e-12, 1.0),
    (0.04e-12, math.nan),
    (math.nan, 0.0),
    (None, 0.0),
    (20e-12, 0.0),
    (-19.999e-12, 0.0),
])
def test_judge_search_refuses_a_bad_search(flip, fails):
    with pytest.raises(SpiceError):
        bbpd.judge_search(flip, fails, "x")


def test_a_flip_at_the_end_of_a_short_search_fails():
    with pytest.raises(SpiceError):
        bbpd.judge_search(-20e-12 + 0.05e-12, 0.0, "x", 8)
    assert bbpd.judge_search(-19.8e-12, 0.0, "x", 8) == -19.8e-12


def test_offsets_takes_the_larger_magnitude(monkeypatch):
    class Corner:
        vdd = VDD

    def run(corner, name, body, figures):
        return {"flip_from_late": -0.7e-12, "fails_from_late": 0.0,
                "flip_from_early": 0.2e-12, "fails_from_early": 0.0}

    monkeypatch.setattr(bbpd.spicerun, "run", run)
    from_late, from_early = bbpd.offsets(Corner())
    figures = bbpd.offset_figures(from_late, from_early)
    assert figures["offset_ps"] == pytest.approx(0.7, abs=1e-9)
    assert figures["offset_from_late_ps"] == pytest.approx(-0.7, abs=1e-9)


def test_worst_magnitude_in_both_orders():
    assert bbpd.worst_magnitude([-3.0, 1.0]) == 3.0
    assert bbpd.worst_magnitude([1.0, -3.0]) == 3.0
    assert bbpd.worst_magnitude([3.0, -1.0]) == 3.0
    with pytest.raises(SpiceError):
        bbpd.worst_magnitude([])


def test_hold_needs_both_outputs_near_their_rails():
    assert bbpd.hold_holds(1.75, 0.05, VDD)
    assert not bbpd.hold_holds(0.9, 0.05, VDD)
    assert not bbpd.hold_holds(1.75, 0.9, VDD)


# a run that decides the wrong sign fails

def test_response_fails_on_a_wrong_decision(monkeypatch):
    class Corner:
        vdd = VDD

    def run(corner, name, body, figures):
        values = {f: 0.0 for f in figures}
        for n in range(5):
            values[f"early{n}"], values[f"late{n}"] = 0.0, VDD
        return values

    monkeypatch.setattr(bbpd.spicerun, "run", run)
    with pytest.raises(SpiceError):
        bbpd.response(Corner(), 0.0, 0.0)


def test_resolution_starts_at_the_first_input():
    assert "TRIG v(a) VAL='vdd/2' RISE=2" in bbpd.resolve_measure("r", 1, 0.5e-12, "early")
    assert "TRIG v(b) VAL='vdd/2' RISE=3" in bbpd.resolve_measure("r", 2, -0.5e-12, "late")
    assert "TARG v(late)" in bbpd.resolve_measure("r", 2, -0.5e-12, "late")
