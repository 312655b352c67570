# ------------------------------------------------------------------------------
# test_dll_sign.py   known answers for the dll sign bench
# ------------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dll_sign  # noqa: E402
from spicerun import SpiceError  # noqa: E402

VDD = 1.8
PS = 1e-12


def measured(wrong=(), level=None, short_ua=300.0, long_ua=1100.0, parked_ua=1.0, top=1e-3):
    """Values of a run where every case reads its expected sign, except those in WRONG."""
    values = {}
    for name, _, _ in dll_sign.cases():
        early = name.endswith("short")
        values[f"skew_{name}"] = (200 if early else -300) * PS
        bit = (0 if early else 1) if name in wrong else (1 if early else 0)
        values[f"q2_0_{name}"] = bit * VDD if level is None else level
        values[f"ical_{name}"] = -(short_ua if early else long_ua) * 1e-6
    values["ical_parked"] = -parked_ua * 1e-6
    for net in ("a", "b", "c", "dl_out"):
        values[f"top_{net}"] = top
    return values


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

def test_expected_sign_follows_the_skew():
    assert dll_sign.expected_early(150 * PS) is True
    assert dll_sign.expected_early(-150 * PS) is False


@pytest.mark.parametrize("skew", [50 * PS, -99 * PS, 0.0, math.nan, None])
def test_an_unclear_or_garbled_skew_fails(skew):
    with pytest.raises(SpiceError):
        dll_sign.expected_early(skew)


def test_levels_read_as_bits():
    assert dll_sign.read_bit(1.75, VDD) == 1
    assert dll_sign.read_bit(0.02, VDD) == 0
    assert dll_sign.read_bit(0.9, VDD) is None
    with pytest.raises(SpiceError):
        dll_sign.read_bit(math.nan, VDD)


@pytest.mark.parametrize("skew, level, wrong", [
    (200 * PS, VDD, False),
    (-200 * PS, 0.0, False),
    (200 * PS, 0.0, True),
    (-200 * PS, VDD, True),
    (200 * PS, 0.9, True),
])
def test_a_swapped_or_undecided_sample_is_a_wrong_sign(skew, level, wrong):
    assert dll_sign.wrong_sign(skew, [level], VDD) is wrong


def test_one_bad_sample_of_two_is_a_wrong_sign():
    assert dll_sign.wrong_sign(200 * PS, [VDD, 0.0], VDD)
    assert dll_sign.wrong_sign(200 * PS, [0.0, VDD], VDD)
    with pytest.raises(SpiceError):
        dll_sign.wrong_sign(200 * PS, [], VDD)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_a_clean_run_has_no_wrong_sign_and_reads_its_power():
    figures = dll_sign.summarize(measured(), VDD)
    assert figures["cases"] == 16
    assert figures["wrong_signs"] == 0
    assert figures["cal_short_uw"] == pytest.approx(300 * VDD, rel=1e-9)
    assert figures["cal_long_uw"] == pytest.approx(1100 * VDD, rel=1e-9)
    assert figures["cal_parked_uw"] == pytest.approx(1.0 * VDD, rel=1e-9)
    assert figures["parked_static"] == 1


@pytest.mark.parametrize("wrong", [("s0_short",), ("s7_long",), ("s3_short", "s3_long")])
def test_each_swapped_case_counts_once(wrong):
    assert dll_sign.summarize(measured(wrong), VDD)["wrong_signs"] == len(wrong)


def test_a_mux_output_left_high_when_parked_is_caught():
    assert dll_sign.summarize(measured(top=1.2), VDD)["parked_static"] == 0


@pytest.mark.parametrize("name", ["skew_s4_long", "q2_0_s2_short", "ical_parked", "top_c"])
def test_a_garbled_value_fails(name):
    values = measured()
    values[name] = math.nan
    with pytest.raises(SpiceError):
        dll_sign.summarize(values, VDD)


def test_a_missing_value_fails():
    values = measured()
    del values["q2_0_s5_short"]
    with pytest.raises(SpiceError):
        dll_sign.summarize(values, VDD)


# ------------------------------------------------------------------------------
# Cases and deck
# ------------------------------------------------------------------------------

def test_every_selection_runs_both_signs():
    found = dll_sign.cases()
    assert len(found) == 16 and len({name for name, _, _ in found}) == 16
    for s in range(8):
        codes = sorted(code for _, sel, code in found if sel == s)
        assert codes == [dll_sign.SHORT_CODE, dll_sign.LONG_CODE]


@pytest.mark.parametrize("k", range(8))
def test_phases_rise_one_ui_apart_in_their_running_pattern(k):
    text = dll_sign.phase_driver(k)
    low, high, td, tr = re.search(r"pulse\((\S+) (\S+) (\S+) (\S+)", text).groups()
    mid = float(td) + float(tr) / 2
    if k < 4:
        assert (low, high) == ("0", "{vdd}")
        assert mid == pytest.approx(dll_sign.START + k * dll_sign.UI, abs=1e-15)
    else:
        assert (low, high) == ("{vdd}", "0")
        assert mid + dll_sign.PERIOD / 2 == pytest.approx(dll_sign.START + k * dll_sign.UI,
                                                          abs=1e-15)
    assert f"sph{k} 0 0 vdd vdd ph{k} sky130_fd_sc_hd__buf_2" in text


def test_each_case_sets_its_selection_and_code_bits():
    text = "\n".join(dll_sign.case_control("s6_long", 6, 200, VDD))
    assert "alterparam s0=0\nalterparam s1=1\nalterparam s2=1" in text
    bits = [int(b) for b in re.findall(r"alterparam c\d=(\d)", text)]
    assert sum(b << i for i, b in enumerate(bits)) == 200
    assert "alterparam park=0" in text


def test_deck_runs_every_case_and_the_parked_run_in_one_session():
    text = dll_sign.deck(VDD)
    assert text.count(".control") == 1
    assert text.count("\nreset\n") == len(dll_sign.cases()) + 1
    assert "alterparam park=1" in text
    assert "set num_threads=1" in text and text.rstrip().endswith("rusage all\n.endc")
    for name in dll_sign.figure_names():
        assert re.search(rf"meas tran {name} ", text)


def test_judged_sample_comes_before_the_last_edge_of_ph0():
    (t,) = dll_sign.sample_times()
    assert t < dll_sign.stop_time()
    assert dll_sign.stop_time() - t == pytest.approx(dll_sign.SAMPLE_LEAD)
