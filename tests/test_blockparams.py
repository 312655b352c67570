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
WEIGHTS = np.outer(1 + 0.02 * np.arange(8), [3.1, 6.3, 12.4, 25.0, 50.2, 99.0]) * PS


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


RHO = 0.4


def trim_change(trims, rho=RHO):
    """Node delay changes at TRIMS against 32: own weight, and rho of the bank before."""
    own = np.array([WEIGHTS[k] @ np.array([((trims[k] >> b) & 1) - ((32 >> b) & 1)
                                           for b in range(6)]) for k in range(8)])
    return own + rho * np.roll(own, 1)


def lock_delays(period=4 * NS, kp_share=0.002, rho=RHO):
    base = period / 8 + OFFSETS

    def delays(t):
        t_ns = t / NS
        if t_ns < bp.p_start():
            return base
        fast = base / (1 + kp_share)
        for segment, trims in enumerate(bp.SEGMENT_TRIMS):
            if bp.segment_start(segment) <= t_ns < bp.segment_start(segment + 1):
                return fast + trim_change(trims, rho)
        return fast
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
    assert ring.dac_code == [256, 768, 1023]
    assert ring.dac_mhz == pytest.approx([1e3 / 6, 250.0, 1e3 / 3.4], rel=1e-9)
    assert ring.kp_mhz == pytest.approx(250.0 * 0.002, rel=1e-6)
    assert np.allclose(ring.offset_ps, OFFSETS / PS, atol=1e-6)
    assert np.allclose(ring.trim_bit_ps, WEIGHTS / PS, rtol=1e-6)
    assert ring.rho == pytest.approx(RHO, rel=1e-6)


def test_ring_weights_keep_their_banks():
    # a swapped bank or bit would move these two entries
    ring = synthetic_ring()
    assert ring.trim_bit_ps[7, 0] > ring.trim_bit_ps[0, 0]
    assert ring.trim_bit_ps[0, 5] > ring.trim_bit_ps[0, 4]


def test_bit_weights_without_coupling():
    steps = np.zeros((8, 7))
    steps[:, :5] = WEIGHTS[:, :5] / PS
    even = np.arange(8) % 2 == 0
    steps[:, 5] = np.where(even, -WEIGHTS[:, 5] / PS, 0.0)
    steps[:, 6] = np.where(even, 0.0, -WEIGHTS[:, 5] / PS)
    weights, rho = bp.bit_weights(steps)
    assert rho == 0.0
    assert np.allclose(weights, WEIGHTS / PS)


def test_ring_not_rising_fails():
    with pytest.raises(SpiceError):
        synthetic_ring(high_period=4.5 * NS)


def test_ring_bit_that_speeds_up_fails():
    high = ring_edges(even(3.4 * NS), bp.HIGH_STOP_NS * NS)
    low = ring_edges(even(6 * NS), bp.LOW_STOP_NS * NS)
    base = lock_delays()

    def broken(t):
        delays = base(t)
        if bp.segment_start(2) <= t / NS < bp.segment_start(3):
            delays = delays - 3 * WEIGHTS[:, 2]
        return delays
    lock = ring_edges(broken, bp.lock_stop() * NS)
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
            "trim_bit_ps": list((WEIGHTS / PS).ravel())}


def test_table_between_and_beyond():
    p = params()
    assert model.table_mhz(p, 384) == pytest.approx(175.0)
    assert model.table_mhz(p, 768) == pytest.approx(250.0)
    assert model.table_mhz(p, 1023) == pytest.approx(300.0)


def test_trim_delay_signs():
    p = params()
    assert model.trim_delay(p, [32] * 8) == 0.0
    assert model.trim_delay(p, [33] + [32] * 7) == pytest.approx(WEIGHTS[0, 0])
    assert model.trim_delay(p, [32] * 7 + [0]) == pytest.approx(-WEIGHTS[7, 5])


def test_correction_moves_the_table_to_the_check():
    # the ring ran 1 % slow at code 700 with bank 3 at 40
    p = params()
    trims = [32, 32, 32, 40, 32, 32, 32, 32]
    f_model = 1e-6 / model.model_period(p, 700, 0, trims)
    f_check = 0.99 * f_model
    fixed = model.corrected(p, 700, trims, f_check)
    assert 1e-6 / model.model_period(fixed, 700, 0, trims) == pytest.approx(f_check, rel=1e-9)
    slope = p["kp_mhz"] / model.P_UNITS
    assert model.table_mhz(fixed, 732) - model.table_mhz(fixed, 700) == pytest.approx(32 * slope)
    assert model.table_mhz(fixed, 700) - model.table_mhz(fixed, 668) == pytest.approx(32 * slope)
    assert fixed["dac_code"][0] == 0 and fixed["dac_code"][-1] == 1023
    assert fixed["dac_code"] == [0, 668, 700, 732, 768, 1023]


def test_correction_moves_up_as_well_as_down():
    p = params()
    fast = model.corrected(p, 700, [32] * 8, 1.01 * model.table_mhz(p, 700))
    slow = model.corrected(p, 700, [32] * 8, 0.99 * model.table_mhz(p, 700))
    assert model.table_mhz(fast, 700) > model.table_mhz(p, 700) > model.table_mhz(slow, 700)


def test_correction_without_slope_fails():
    p = params()
    p["kp_mhz"] = 0.0
    with pytest.raises(SpiceError):
        model.corrected(p, 700, [32] * 8, 250.0)


def test_nearest_setting_takes_p_when_closer():
    p = params()
    p["kp_mhz"] = 0.13
    # 250 MHz sits at code 768 exactly; from 767 the table steps 0.196 MHz a code
    code, step = model.nearest_setting(p, 767, [32] * 8)
    assert (code, step) == (768, 0)
    p["dac_mhz"] = [100.0, 249.87, 300.0]
    code, step = model.nearest_setting(p, 768, [32] * 8)
    assert (code, step) == (768, 1)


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
