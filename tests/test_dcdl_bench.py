# ------------------------------------------------------------------------------
# test_dcdl_bench.py   known answers for the delay-line bench
# ------------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dcdl  # noqa: E402
from spicerun import SpiceError  # noqa: E402

PS = 1e-12


def line(code0, lsb, jumps=None):
    """Code delays rising by LSB per code, with extra steps at given codes."""
    jumps = jumps or {}
    delays, t = [], code0
    for code in range(dcdl.CODES):
        if code:
            t += jumps.get(code, lsb)
        delays.append(t)
    return delays


def flat_legs(value=90 * PS):
    return [value] * dcdl.LEGS


def pulse_level(text, t):
    """Level (0 or 1) at time T of a 'pulse(0 {vdd} td tr tf pw per)' source."""
    fields = re.search(r"pulse\(0 \{vdd\} (\S+) (\S+) (\S+) (\S+) (\S+)\)", text).groups()
    td, tr, tf, pw, per = (float(f) for f in fields)
    if t < td:
        return 0
    phase = (t - td) % per
    return 1 if tr <= phase <= tr + pw else 0


def pwl_level(text, t):
    """Level in units of vdd at time T of a 'pwl(t {level*vdd} ...)' source."""
    tokens = re.search(r"pwl\((.*)\)", text).group(1).split()
    assert len(tokens) % 2 == 0
    level = None
    for when, value in zip(tokens[::2], tokens[1::2]):
        if float(when) <= t:
            level = int(re.fullmatch(r"\{?(\d)(\*vdd\})?", value).group(1))
    return level


def selection_at(t):
    return sum(pwl_level(dcdl.select_source(b), t) << b for b in range(3))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_of_a_known_line():
    codes = line(180 * PS, 3 * PS, {128: 8 * PS})
    legs_a = [100 * PS, 101.5 * PS, 100.5 * PS, 100 * PS, 100 * PS, 100.2 * PS, 100 * PS, 100.9 * PS]
    figures = dcdl.summarize(codes, legs_a, flat_legs(80 * PS), 262 * PS)
    assert figures["step_ps"] == pytest.approx(8.0, abs=1e-9)
    assert figures["range_ps"] == pytest.approx(254 * 3 + 8, abs=1e-9)
    assert figures["code0_ps"] == pytest.approx(262.0, abs=1e-9)
    assert figures["dcdl_monotonic"] == 1.0
    assert figures["mux_leg_spread_ps"] == pytest.approx(1.5, abs=1e-9)


@pytest.mark.parametrize("where", [1, 254])
def test_largest_step_is_found_at_either_end(where):
    codes = line(200 * PS, 2 * PS, {where: 11 * PS})
    figures = dcdl.summarize(codes, flat_legs(), flat_legs(), 250 * PS)
    assert figures["step_ps"] == pytest.approx(11.0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_leg_spread_in_both_orders(order):
    legs = [(90 + k) * PS for k in range(dcdl.LEGS)][::order]
    spread = dcdl.summarize(line(200 * PS, 2 * PS), legs, flat_legs(), 250 * PS)["mux_leg_spread_ps"]
    assert spread == pytest.approx(7.0, abs=1e-9)


def test_a_falling_step_breaks_monotony_and_counts_by_size():
    codes = line(200 * PS, 2 * PS, {60: -9 * PS})
    figures = dcdl.summarize(codes, flat_legs(), flat_legs(), 250 * PS)
    assert figures["dcdl_monotonic"] == 0.0
    assert figures["step_ps"] == pytest.approx(9.0, abs=1e-9)


def test_a_flat_step_is_still_monotonic():
    codes = line(200 * PS, 2 * PS, {77: 0.0})
    assert dcdl.summarize(codes, flat_legs(), flat_legs(), 250 * PS)["dcdl_monotonic"] == 1.0


GOOD = line(200 * PS, 2 * PS)


@pytest.mark.parametrize("codes, legs_a, legs_b, code0", [
    (GOOD[:-1], flat_legs(), flat_legs(), 250 * PS),
    (GOOD, flat_legs()[:7], flat_legs(), 250 * PS),
    (GOOD, flat_legs(), flat_legs()[:7], 250 * PS),
    (GOOD[:100] + [math.nan] + GOOD[101:], flat_legs(), flat_legs(), 250 * PS),
    (GOOD, flat_legs()[:7] + ["90e-12"], flat_legs(), 250 * PS),
    (GOOD, flat_legs(), flat_legs()[:7] + [-5 * PS], 250 * PS),
    (GOOD[:255] + [dcdl.SLOT], flat_legs(), flat_legs(), 250 * PS),
    (GOOD, flat_legs(), flat_legs(), math.inf),
    (GOOD, flat_legs(), flat_legs(), None),
])
def test_missing_or_garbled_delays_fail(codes, legs_a, legs_b, code0):
    with pytest.raises(SpiceError):
        dcdl.summarize(codes, legs_a, legs_b, code0)


# ------------------------------------------------------------------------------
# Leg skews of a mismatch sample
# ------------------------------------------------------------------------------

def test_skew_is_b_less_a_about_the_mean():
    legs_a = flat_legs(85 * PS)
    legs_b = flat_legs(70 * PS)
    legs_b[0] = 72 * PS
    skews = dcdl.leg_skews(legs_a, legs_b)
    assert skews[0] == pytest.approx(2 * PS * 7 / 8, abs=1e-18)
    assert skews[1] == pytest.approx(-2 * PS / 8, abs=1e-18)
    assert sum(skews) == pytest.approx(0.0, abs=1e-18)


def test_a_late_a_leg_gives_a_negative_skew():
    legs_a = flat_legs(85 * PS)
    legs_a[0] = 89 * PS
    figures = dcdl.sample_figures(legs_a, flat_legs(70 * PS))
    assert figures["skew0_ps"] == pytest.approx(-3.5, abs=1e-9)
    assert figures["skew_worst_ps"] == pytest.approx(3.5, abs=1e-9)
    assert figures["leg_spread_ps"] == pytest.approx(4.0, abs=1e-9)
    rms = math.sqrt((3.5 ** 2 + 7 * 0.5 ** 2) / 7)
    assert figures["skew_rms_ps"] == pytest.approx(rms, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_skew_in_both_orders(order):
    legs_b = [(70 + d) * PS for d in (0, 0, 0, 0, 0, 0, 4, -2)][::order]
    figures = dcdl.sample_figures(flat_legs(85 * PS), legs_b)
    assert figures["skew_worst_ps"] == pytest.approx(3.75, abs=1e-9)


@pytest.mark.parametrize("legs_a, legs_b", [
    (flat_legs()[:7], flat_legs()),
    (flat_legs(), flat_legs()[:7] + [math.nan]),
    (flat_legs()[:7] + [0.0], flat_legs()),
])
def test_sample_figures_refuse_garbled_legs(legs_a, legs_b):
    with pytest.raises(SpiceError):
        dcdl.sample_figures(legs_a, legs_b)


# ------------------------------------------------------------------------------
# Schedules and decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code", [0, 1, 2, 85, 127, 128, 170, 254, 255])
def test_code_lines_hold_each_code_at_its_edge(code):
    t = dcdl.code_edge(code)
    read = sum(pulse_level(dcdl.code_source(b), t) << b for b in range(dcdl.BITS))
    assert read == code
    start = code * dcdl.SLOT
    assert start + dcdl.PERIOD <= t <= start + dcdl.SLOT - dcdl.SETTLE


def test_code_edges_are_rising_edges_of_ph0():
    for code in (0, 1, 255):
        cycles = (dcdl.code_edge(code) - dcdl.START) / dcdl.PERIOD
        assert cycles == pytest.approx(round(cycles), abs=1e-9)


def test_tour_visits_every_selection_once():
    assert sorted(dcdl.tour()) == list(range(dcdl.LEGS))
    assert dcdl.tour()[0] == 0


@pytest.mark.parametrize("k", range(8))
def test_select_lines_hold_each_leg_at_its_edge(k):
    edge = dcdl.leg_edge(k)
    assert selection_at(edge - 0.2e-9) == k
    assert selection_at(edge + dcdl.UI + 0.2e-9) == k
    before = dcdl.select_change(k) - 0.2e-9
    assert selection_at(before) == (k - dcdl.LEG_STRIDE) % dcdl.LEGS


def phase_high(k, t):
    phase = (t - dcdl.START - k * dcdl.UI) % dcdl.PERIOD
    return phase < dcdl.PERIOD / 2


@pytest.mark.parametrize("k", range(8))
def test_leg_edges_are_rising_edges_with_a_low_new_phase_at_the_change(k):
    edge = dcdl.leg_edge(k)
    cycles = (edge - dcdl.START - k * dcdl.UI) / dcdl.PERIOD
    assert cycles == pytest.approx(round(cycles), abs=1e-9)
    change = dcdl.select_change(k)
    old = (k - dcdl.LEG_STRIDE) % dcdl.LEGS
    assert not phase_high(k, change) and phase_high(old, change)
    assert not phase_high((k + 1) % dcdl.LEGS, edge + dcdl.UI - 0.3e-9)
    assert edge + dcdl.UI < dcdl.leg_stop()


def test_phase_sources_are_one_ui_apart_with_half_supply_on_edge_middles():
    for k in range(8):
        text = dcdl.phase_source(k)
        td, tr = (float(f) for f in re.search(r"pulse\(0 \{vdd\} (\S+) (\S+)", text).groups())
        assert td + tr / 2 == pytest.approx(dcdl.START + k * dcdl.UI, abs=1e-15)
        assert f"Rph{k} sph{k} ph{k} {dcdl.PHASE_OHMS}" in text


def test_leg_deck_measures_every_leg_once_and_runs_mux_unparked():
    text = dcdl.leg_deck(1.8)
    names = re.findall(r"^\.meas tran (\S+) ", text, re.M)
    assert sorted(names) == sorted(dcdl.leg_names())
    assert "val=0.9 " in text
    assert re.search(r"^XMUX .* s2 0 a b c vdd 0 phase_mux$", text, re.M)
    assert "set num_threads=1" in text and "rusage all" in text
    stop = float(re.search(r"^tran \S+ (\S+)", text, re.M).group(1))
    assert stop == pytest.approx(dcdl.leg_stop())


def test_code_deck_measures_every_code_once():
    text = dcdl.code_deck(1.8)
    names = re.findall(r"^\.meas tran (\S+) ", text, re.M)
    assert names == dcdl.code_names()
    assert len(names) == dcdl.CODES
    assert "set num_threads=1" in text and "rusage all" in text
    stop = float(re.search(r"^tran \S+ (\S+)", text, re.M).group(1))
    assert stop == pytest.approx(dcdl.CODES * dcdl.SLOT)
