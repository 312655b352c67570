# ------------------------------------------------------------------------------
# test_blockparams.py   model parameters from block runs, and the ring check
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import blockparams as bp  # noqa: E402
import model  # noqa: E402
from spicerun import SpiceError  # noqa: E402

PS = 1e-12
NS = 1e-9
OFFSETS = np.array([3.0, -2.0, 1.0, 0.5, -1.5, 2.0, -1.0, -2.0]) * PS
WEIGHTS = np.outer(np.ones(8), 3.1 * 2.0 ** np.arange(6)) * PS


# ------------------------------------------------------------------------------
# Synthetic rings
# ------------------------------------------------------------------------------

def ring_edges(delays_at, stop, start=3 * NS):
    """Merged rising edges of ph0..ph7: each edge one node delay after the last.

    DELAYS_AT(t) gives the eight node delays in force at time t.
    """
    times, labels = [], []
    t, k = start, 0
    while t < stop:
        times.append(t)
        labels.append(k)
        k = (k + 1) % 8
        t += delays_at(t)[k]
    return np.array(times), np.array(labels)


# share of bank k's own step in the spacing into node k+d, unequal at every d
SHARE = np.array([1.0, -0.55, 0.08, 0.03, 0.35, -0.2, 0.05, -0.02])


def trim_change(trims, share=SHARE):
    """Node delay changes at TRIMS against 32: own weights spread by the shares."""
    own = np.array([WEIGHTS[k] @ np.array([((trims[k] >> b) & 1) - ((32 >> b) & 1)
                                           for b in range(6)]) for k in range(8)])
    return sum(share[d] * np.roll(own, d) for d in range(8))


def lock_delays(period=4 * NS, kp_share=0.002, share=SHARE):
    base = period / 8 + OFFSETS

    def delays(t):
        t_ns = t / NS
        if t_ns < bp.p_start():
            return base
        fast = base / (1 + kp_share)
        if t_ns < bp.pattern_start():
            return fast
        return fast + trim_change(bp.ringsim.TRIM_PATTERN, share)
    return delays


def even(period):
    return lambda t: np.full(8, period / 8)


# ------------------------------------------------------------------------------
# Node delays
# ------------------------------------------------------------------------------

def test_node_delays_known_answer():
    delays = 500 * PS + OFFSETS
    times, labels = ring_edges(lambda t: delays, 40 * NS)
    got = bp.node_delays(times, labels, 0, 40 * NS, 16)
    assert np.allclose(got, delays, atol=1e-16)


def test_node_delays_first_and_last():
    times, labels = ring_edges(lambda t: np.full(8, 500 * PS) if t < 20 * NS
                               else np.full(8, 400 * PS), 40 * NS)
    assert np.allclose(bp.node_delays(times, labels, 0, 40 * NS, 8), 400 * PS)
    assert np.allclose(bp.node_delays(times, labels, 0, 40 * NS, 8, last=False), 500 * PS)


def test_node_delays_out_of_order_fails():
    times, labels = ring_edges(even(4 * NS), 20 * NS)
    labels = labels.copy()
    labels[[-5, -4]] = labels[[-4, -5]]
    with pytest.raises(SpiceError):
        bp.node_delays(times, labels, 0, 20 * NS, 16)


def test_node_delays_too_few_edges_fail():
    times, labels = ring_edges(even(4 * NS), 6 * NS)
    with pytest.raises(SpiceError):
        bp.node_delays(times, labels, 0, 6 * NS, 16)


# ------------------------------------------------------------------------------
# Ring parameters
# ------------------------------------------------------------------------------

def synthetic_ring(low_period=6 * NS, high_period=3.4 * NS):
    high = ring_edges(even(high_period), bp.HIGH_STOP_NS * NS)
    low = ring_edges(even(low_period), bp.LOW_STOP_NS * NS)
    lock = ring_edges(lock_delays(), bp.lock_stop() * NS)
    return bp.ring_figures(high, low, lock)


def test_ring_figures_known_answer():
    ring = synthetic_ring()
    assert ring.dac_code == [bp.LOW_CODE, bp.LOCK_CODE, bp.HIGH_CODE]
    assert ring.dac_mhz == pytest.approx([1e3 / 6, 250.0, 1e3 / 3.4], rel=1e-9)
    assert ring.kp_mhz == pytest.approx(250.0 * 0.002, rel=1e-6)
    assert np.allclose(ring.offset_ps, OFFSETS / PS, atol=1e-6)
    assert np.allclose(ring.trim_bit_ps, WEIGHTS / PS, rtol=1e-6)
    assert np.allclose(ring.share, SHARE, atol=1e-6)


def test_shares_keep_their_direction():
    # the spacing after the trimmed node falls and the one before it does
    # not: a share read backwards would swap share[1] and share[7]
    ring = synthetic_ring()
    assert ring.share[1] == pytest.approx(-0.55, abs=1e-6)
    assert ring.share[7] == pytest.approx(-0.02, abs=1e-6)


def test_bit_weights_are_binary_from_the_own_response():
    response = np.array([3.0, -1.5, 0.2, 0.0, 0.9, -0.4, 0.1, 0.0])
    weights, share = bp.bit_weights(response)
    assert weights.shape == (8, 6)
    assert np.allclose(weights[5], 3.0 * 2.0 ** np.arange(6))
    assert np.allclose(share, response / 3.0) and share[0] == 1.0


def test_ring_not_rising_fails():
    with pytest.raises(SpiceError):
        synthetic_ring(high_period=4.5 * NS)


def test_ring_trim_that_speeds_up_fails():
    high = ring_edges(even(3.4 * NS), bp.HIGH_STOP_NS * NS)
    low = ring_edges(even(6 * NS), bp.LOW_STOP_NS * NS)
    lock = ring_edges(lock_delays(share=-SHARE), bp.lock_stop() * NS)
    with pytest.raises(SpiceError):
        bp.ring_figures(high, low, lock)


# ------------------------------------------------------------------------------
# Mux and line
# ------------------------------------------------------------------------------

def path_wave(mux_ps, line_ps, vdd=1.8):
    """Phases and outputs as 1 ps ramps; mux output x lags its input by mux_ps[x][k]."""
    stop = bp.path_stop()
    t = np.arange(0, stop, 5 * PS)
    wave = {"time": t}

    def ramp(edges):
        v = np.zeros_like(t)
        for e in edges:
            up = np.clip((t - e + 20 * PS) / (40 * PS), 0, 1)
            down = np.clip((t - e - 1 * NS + 20 * PS) / (40 * PS), 0, 1)
            v = np.maximum(v, vdd * (up - down))
        return v

    edges = {k: [1 * NS + k * bp.UI + n * bp.PERIOD for n in range(-1, 25)] for k in range(8)}
    for k in range(8):
        wave[f"v(ph{k})"] = ramp(edges[k])
    outputs = {"a": [], "b": [], "c": [], "out": []}
    for s in range(8):
        at = bp.select_edge(s)
        for name, step in (("a", 0), ("b", 1), ("c", 3)):
            k = (s + step) % 8
            outputs[name].append(at + step * bp.UI + mux_ps[name][k] * PS)
        if s == 0:
            outputs["out"].append(outputs["a"][-1] + line_ps[0] * PS)
    for j, _ in enumerate(bp.DCDL_CODES):
        a = bp.code_edge(j) + mux_ps["a"][0] * PS
        outputs["a"].append(a)
        outputs["out"].append(a + line_ps[j] * PS)
    for name, times in outputs.items():
        wave[f"v({name})"] = ramp(times)
    return wave


def test_path_figures_known_answer():
    mux = {name: 60 + 5 * i + np.arange(8) * 0.5 for i, name in enumerate("abc")}
    line = 150 + 4.2 * np.array(bp.DCDL_CODES)
    got_mux, got_line = bp.path_figures(path_wave(mux, line), 1.8)
    for name in "abc":
        assert np.allclose(got_mux[name], mux[name], atol=0.02)
    assert np.allclose(got_line, line, atol=0.02)


def test_path_line_not_rising_fails():
    mux = {name: np.full(8, 60.0) for name in "abc"}
    line = 150 + 4.2 * np.array(bp.DCDL_CODES)
    line[4], line[5] = line[5], line[4]
    with pytest.raises(SpiceError):
        bp.path_figures(path_wave(mux, line), 1.8)


# ------------------------------------------------------------------------------
# Ring check and correction
# ------------------------------------------------------------------------------

def params():
    return {"dac_code": [0, 768, 1023], "dac_mhz": [100.0, 250.0, 300.0],
            "dac_points": 3, "kp_mhz": 0.4,
            "trim_bit_ps": list((WEIGHTS / PS).ravel()), "trim_share": list(SHARE)}


def test_table_between_and_beyond():
    p = params()
    assert model.table_mhz(p, 384) == pytest.approx(175.0)
    assert model.table_mhz(p, 768) == pytest.approx(250.0)
    assert model.table_mhz(p, 1023) == pytest.approx(300.0)


def test_trim_delay_signs():
    p = params()
    assert model.trim_delay(p, [32] * 8) == 0.0
    reach = SHARE.sum()
    assert model.trim_delay(p, [33] + [32] * 7) == pytest.approx(WEIGHTS[0, 0] * reach)
    assert model.trim_delay(p, [32] * 7 + [0]) == pytest.approx(-WEIGHTS[7, 5] * reach)


def test_correction_moves_the_table_to_the_check():
    # the ring ran 1 % slow at code 700 with bank 3 at 40
    p = params()
    trims = [32, 32, 32, 40, 32, 32, 32, 32]
    f_model = 1e-6 / model.model_period(p, 700, 0, trims)
    f_check = 0.99 * f_model
    fixed = model.corrected(p, 700, trims, f_check, 0.07)
    assert 1e-6 / model.model_period(fixed, 700, 0, trims) == pytest.approx(f_check, rel=1e-9)
    assert model.table_mhz(fixed, 732) - model.table_mhz(fixed, 700) == pytest.approx(32 * 0.07)
    assert model.table_mhz(fixed, 700) - model.table_mhz(fixed, 668) == pytest.approx(32 * 0.07)
    assert fixed["dac_code"][0] == 0 and fixed["dac_code"][-1] == 1023
    assert fixed["dac_code"] == [0, 668, 700, 732, 768, 1023]


def test_correction_sets_p_to_its_units_of_the_slope():
    p = params()
    fixed = model.corrected(p, 700, [32] * 8, 245.0, 0.07)
    assert fixed["kp_mhz"] == pytest.approx(model.P_UNITS * 0.07)
    assert p["kp_mhz"] == 0.4
    f0 = 1e-6 / model.model_period(fixed, 700, 0, [32] * 8)
    f1 = 1e-6 / model.model_period(fixed, 700, 1, [32] * 8)
    assert f1 - f0 == pytest.approx(0.14)


def test_correction_moves_up_as_well_as_down():
    p = params()
    fast = model.corrected(p, 700, [32] * 8, 1.01 * model.table_mhz(p, 700), 0.2)
    slow = model.corrected(p, 700, [32] * 8, 0.99 * model.table_mhz(p, 700), 0.2)
    assert model.table_mhz(fast, 700) > model.table_mhz(p, 700) > model.table_mhz(slow, 700)


@pytest.mark.parametrize("scale", [0.99, 1.02])
def test_correction_scales_the_far_points_by_the_check(scale):
    # trims 32, so the check is f(code) itself; a check 1 % slow and one
    # 2 % fast scale the points at codes 0 and 1023 by the same ratio
    p = params()
    fixed = model.corrected(p, 700, [32] * 8, scale * model.table_mhz(p, 700), 0.07)
    assert fixed["dac_code"][0] == 0 and fixed["dac_code"][-1] == 1023
    assert fixed["dac_mhz"][0] == pytest.approx(scale * 100.0)
    assert fixed["dac_mhz"][-1] == pytest.approx(scale * 300.0)


def cold_table():
    # a table read before the ring settled, 3.5 % below a check at code 938
    p = params()
    p["dac_code"] = [0, 512, 1023]
    p["dac_mhz"] = [100.0, 200.0, 259.14]
    return p


def test_correction_near_the_top_keeps_the_table_rising():
    # the checks' line reaches 259.39 MHz at code 970, above the unscaled
    # table's 259.14 MHz at code 1023
    p = cold_table()
    f0 = 1.0353 * model.table_mhz(p, 938)
    fixed = model.corrected(p, 938, [32] * 8, f0, 0.04)
    assert fixed["dac_code"] == [0, 512, 906, 938, 970, 1023]
    assert fixed["dac_mhz"][4] == pytest.approx(f0 + 32 * 0.04)
    assert fixed["dac_mhz"][4] > 259.14
    assert fixed["dac_mhz"][5] == pytest.approx(1.0353 * 259.14)
    assert all(b > a for a, b in zip(fixed["dac_mhz"], fixed["dac_mhz"][1:]))


def test_correction_steeper_than_the_table_fails():
    # a slope of 1 MHz a code puts code 970 above the scaled code-1023 point
    p = cold_table()
    with pytest.raises(SpiceError, match="does not rise"):
        model.corrected(p, 938, [32] * 8, 1.0353 * model.table_mhz(p, 938), 1.0)


@pytest.mark.parametrize("slope", [0.0, -0.07, float("nan")])
def test_correction_without_slope_fails(slope):
    with pytest.raises(SpiceError):
        model.corrected(params(), 700, [32] * 8, 250.0, slope)


def test_nearest_setting_takes_p_when_closer():
    p = params()
    p["kp_mhz"] = 0.13
    # 250 MHz sits at code 768 exactly; from 767 the table steps 0.196 MHz a code
    code, step = model.nearest_setting(p, 767, [32] * 8)
    assert (code, step) == (768, 0)
    p["dac_mhz"] = [100.0, 249.87, 300.0]
    code, step = model.nearest_setting(p, 768, [32] * 8)
    assert (code, step) == (768, 1)


# ------------------------------------------------------------------------------
# Settled ring checks
# ------------------------------------------------------------------------------

def settling_edges(final, first_excess, ratio, count):
    """Rising edges whose periods fall to FINAL, each excess RATIO of the last."""
    periods = final + first_excess * ratio ** np.arange(count)
    return 2 * NS + np.concatenate([[0.0], np.cumsum(periods)])


def test_settled_period_known_answer():
    edges = settling_edges(4 * NS, 0.0, 0.5, 12)
    assert bp.settled_period(edges) / PS == pytest.approx(4000.0, abs=1e-6)
    # last three periods of 3990, 3980 and 3970 ps
    edges = np.concatenate([[0.0], np.cumsum([4010, 4000, 3990, 3990, 3980, 3970])]) * PS
    assert bp.settled_period(edges, settle_pct=1.0) / PS == pytest.approx(3980.0)


def test_settled_period_waits_for_the_ring():
    # 240 ps of excess halving each period, as the ring settles from en
    edges = settling_edges(3979 * PS, 240 * PS, 0.47, 6)
    assert bp.settled_period(edges) is None
    edges = settling_edges(3979 * PS, 240 * PS, 0.47, 14)
    assert bp.settled_period(edges) / PS == pytest.approx(3979.0, abs=0.05)
    # a ring still speeding up or slowing down alike
    for sign in (1, -1):
        edges = settling_edges(4 * NS, sign * 20 * PS, 0.9, 12)
        assert bp.settled_period(edges) is None


@pytest.mark.parametrize("edges", [np.arange(6) * 4 * NS,
                                   np.array([0, 4, 8, 7, 16, 20, 24]) * NS,
                                   np.array([0, 4, 8, np.nan, 16, 20, 24]) * NS])
def test_settled_period_needs_a_clean_run_of_edges(edges):
    with pytest.raises(SpiceError):
        bp.settled_period(edges)


def test_slope_codes_stay_in_range():
    assert bp.slope_codes(400) == [400, 400 + bp.SLOPE_CODES]
    assert bp.slope_codes(1020) == [1020, 1020 - bp.SLOPE_CODES]


def test_check_control_runs_each_code_from_its_own_operating_point():
    lines = bp.check_control("model_check", [400, 416], 48.0).split("\n")
    runs = [i for i, line in enumerate(lines) if line.startswith("tran ")]
    assert len(runs) == 2 and all(line.split()[2] == "48n" for line in
                                  (lines[i] for i in runs))
    between = lines[runs[0]:runs[1]]
    assert "reset" in between
    # 400 is 6 units and 16, 416 is 6 units and 32
    assert "alterparam lv_b4 = 0" in between and "alterparam lv_b5 = 1" in between
    assert "wrdata model_check_1.wave v(ph0)" in lines[runs[1]:]


def fake_checks(monkeypatch, periods_at):
    stops = []

    def check_periods(corner, codes, p, trims, name, stop_ns):
        stops.append(stop_ns)
        return [periods_at(stop_ns, code) for code in codes]
    monkeypatch.setattr(bp, "check_periods", check_periods)
    return stops


def test_ring_check_reads_settled_rings(monkeypatch):
    stops = fake_checks(monkeypatch, lambda stop, code: 4 * NS - code * 0.5 * PS)
    f = bp.ring_check(None, [400, 416], [32] * 8)
    assert f == pytest.approx([1e-6 / (3800 * PS), 1e-6 / (3792 * PS)])
    assert stops == [bp.CHECK_STOP_NS]


def test_ring_check_runs_longer_until_settled(monkeypatch):
    stops = fake_checks(monkeypatch, lambda stop, code:
                        None if stop < 2 * bp.CHECK_STOP_NS else 4 * NS)
    assert bp.ring_check(None, [400], [32] * 8) == pytest.approx([250.0])
    assert stops == [bp.CHECK_STOP_NS, 2 * bp.CHECK_STOP_NS]


def test_ring_check_that_never_settles_fails(monkeypatch):
    stops = fake_checks(monkeypatch, lambda stop, code: None if code == 416 else 4 * NS)
    with pytest.raises(SpiceError, match="still moving"):
        bp.ring_check(None, [400, 416], [32] * 8)
    assert len(stops) == bp.CHECK_RUNS


def test_step_file_is_a_step(tmp_path):
    pulse = np.zeros(3000)
    pulse[200:700] = 0.25
    line = bp.Line(np.arange(3000) * PS, pulse, 40.0, 40.0, 40.0, 700.0, 50.0, 100.0)
    bp.step_file(tmp_path / "step.txt", line, 0.25)
    rows = np.loadtxt(tmp_path / "step.txt")
    assert rows[0, 1] == 0.0 and rows[-1, 1] == pytest.approx(1.0)
    assert np.all(np.diff(rows[:, 0]) > 0)


def test_register_held_at_its_code():
    lines = bp.register_ic("qb3", "{vdd*lv_b3}")
    assert lines == [".ic v(xdac.qb3)={vdd*lv_b3}",
                     ".ic v(xdac.xfb3.a_891_413#)={vdd*lv_b3}",
                     ".ic v(xdac.xfb3.a_1059_315#)={vdd-vdd*lv_b3}"]
    high = bp.register_ic("qp", "{vdd}")
    assert high[2] == ".ic v(xdac.xfp.a_1059_315#)=0"
    low = bp.register_ic("qp", "0")
    assert low[2] == ".ic v(xdac.xfp.a_1059_315#)={vdd}"


def test_code_parameters_follow_the_code():
    levels = bp.code_params(768)
    assert [levels[f"lv_b{b}"] for b in range(6)] == [0] * 6
    assert [levels[f"lv_u{u}"] for u in range(15)] == [1] * 12 + [0] * 3


def test_register_lines_for_the_lane():
    lines = bp.register_lines(768, 1, dac="xlane.xdac")
    assert len(lines) == 3 * 22
    assert ".ic v(xlane.xdac.qp)={vdd}" in lines
    assert ".ic v(xlane.xdac.qb0)=0" in lines
    assert ".ic v(xlane.xdac.xfu11.a_891_413#)={vdd}" in lines
    assert ".ic v(xlane.xdac.xfu12.a_1059_315#)={vdd}" in lines


class FakeCorner:
    def __init__(self, rundir):
        self.rundir = rundir


def test_dropped_register_condition_fails(tmp_path):
    (tmp_path / "ring.log").write_text("Warning : IC on non-existent node - xdac.qb0, ignored\n")
    with pytest.raises(SpiceError):
        bp.check_register(FakeCorner(tmp_path), "ring")
    (tmp_path / "ring.log").write_text("ring_done = 1\n")
    bp.check_register(FakeCorner(tmp_path), "ring")


# ------------------------------------------------------------------------------
# Phase detectors
# ------------------------------------------------------------------------------

def detector_values(pll=0.31, dll=-0.42, res_p=634.0, res_d=549.0, width=None):
    step = 2 * bp.SEARCH_PS / 2 ** bp.BISECTIONS
    width = step if width is None else width
    return {"pll_flip": pll * PS, "dll_flip": dll * PS, "pll_width": width * PS,
            "dll_width": width * PS, "res_p": res_p * PS, "res_d": res_d * PS}


class DetectorCorner:
    vdd = 1.71

    def __init__(self, rundir):
        self.rundir = rundir


def fake_detector(monkeypatch, tmp_path, values, log=""):
    def run(corner, name, body, names):
        (tmp_path / f"{name}.log").write_text(log)
        return {n: values[n] for n in names}
    monkeypatch.setattr(bp.spicerun, "run", run)


@pytest.mark.parametrize("res", [(634.0, 549.0), (549.0, 634.0)])
def test_detector_run_known_answer(monkeypatch, tmp_path, res):
    fake_detector(monkeypatch, tmp_path, detector_values(res_p=res[0], res_d=res[1]))
    got = bp.detector_run(DetectorCorner(tmp_path))
    assert got["pll_offset_ps"] == pytest.approx(0.31)
    assert got["dll_offset_ps"] == pytest.approx(-0.42)
    assert got["bbpd_resolve_ps"] == pytest.approx(634.0)


@pytest.mark.parametrize("flag", ["preset_failed_p", "undecided_d", "end_not_early",
                                  "end_not_late"])
def test_detector_run_fails_on_a_flag(monkeypatch, tmp_path, flag):
    fake_detector(monkeypatch, tmp_path, detector_values(), log=f"{flag} = 1\n")
    with pytest.raises(SpiceError):
        bp.detector_run(DetectorCorner(tmp_path))


def test_detector_run_fails_when_open_or_not_a_delay(monkeypatch, tmp_path):
    fake_detector(monkeypatch, tmp_path, detector_values(width=0.08))
    with pytest.raises(SpiceError, match="did not close"):
        bp.detector_run(DetectorCorner(tmp_path))
    fake_detector(monkeypatch, tmp_path, detector_values(res_d=-3.0))
    with pytest.raises(SpiceError, match="not a delay"):
        bp.detector_run(DetectorCorner(tmp_path))


def test_detector_late_reading_only_for_an_undecided_step():
    lines = [line.strip() for line in bp.detector_control(1.71).split("\n")]
    late = [i for i, line in enumerate(lines) if line.startswith("tran ")
            and f"{bp.LATE_NS + 0.05:g}n" in line]
    assert len(late) == 1
    opened = lines.index("if dec_p = 0 or dec_d = 0")
    assert opened == late[0] - 1
    # the late run is read at LATE_NS and judges only the undecided detector
    block = lines[late[0]:late[0] + 20]
    assert f"meas tran e2_p find v(pll_early) at={bp.LATE_NS:g}n" in block
    assert f"meas tran l2_d find v(dll_late) at={bp.LATE_NS:g}n" in block
    assert "if dec_d = 0" in block
    # every bracket update follows the late run, early to lo and late to hi
    update = lines.index("if dec_p = 1")
    assert update > late[0]
    assert lines[update + 1] == "let lo_p = m_p"
    assert lines[lines.index("if dec_d = -1") + 1] == "let hi_d = m_d"


def test_detector_judged_pulses_stay_high_past_the_late_reading():
    deck = bp.detector_deck()
    assert bp.DECIDE_NS < bp.LATE_NS < bp.LATE_NS + 0.05 < bp.FALL_2_NS
    fall = f"{bp.FALL_2_NS * 1e-9:.6e} {{vdd}}"
    for name in ("ref", "ph0", "la", "lb"):
        source = next(line for line in deck.split("\n") if line.startswith(f"V{name} "))
        assert source.count(fall) == 1
