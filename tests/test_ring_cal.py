# ------------------------------------------------------------------------------
# test_ring_cal.py   measurement steps of the ring_cal bench
# ------------------------------------------------------------------------------
import json
from pathlib import Path

import numpy as np
import pytest

import ring_cal

PS = 1e-12
UI = 500 * PS
T = 8 * UI
CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def ring_edges(delays_ps, periods=4, start=10e-9):
    """Rise times of ph0..ph7 for node delays d_k (ph(k-1) to ph(k))."""
    delays = np.asarray(delays_ps) * PS
    period = delays.sum()
    edges = [[] for _ in range(8)]
    t = start
    for _ in range(periods):
        for k in range(8):
            edges[k].append(t)
            t += delays[(k + 1) % 8]
    return [np.array(e) for e in edges], period


def pulse(t, rises, width, vdd=1.8, edge=20 * PS):
    """Trapezoid pulses of WIDTH (at half swing) from each rise."""
    v = np.zeros_like(t)
    for r in rises:
        up = np.clip((t - (r - edge / 2)) / edge, 0, 1)
        down = np.clip((t - (r + width - edge / 2)) / edge, 0, 1)
        v += vdd * (up - down)
    return v


# ------------------------------------------------------------------------------
# Spacings and node delays
# ------------------------------------------------------------------------------

def test_node_offsets_from_known_delays():
    delays = [500, 520, 480, 500, 510, 490, 505, 495]
    edges, period = ring_edges(delays)
    base = ring_cal.spacings_between(edges, 0, 1)
    offsets = (np.roll(base.dphi, 1) - base.period / 8) / PS
    assert base.period == pytest.approx(period, rel=1e-9)
    assert offsets == pytest.approx(np.array(delays) - 500, abs=1e-6)


def test_node_delays_after_a_time():
    delays = [500, 530, 470, 500, 500, 500, 500, 500]
    edges, _ = ring_edges(delays)
    moved = ring_cal.node_delays(edges, 10e-9 + 3 * UI)
    assert moved / PS == pytest.approx(delays, abs=1e-6)


def test_node_delays_need_a_whole_period():
    edges, _ = ring_edges([500] * 8, periods=1)
    with pytest.raises(ring_cal.StepError):
        ring_cal.node_delays(edges, 10e-9 + 2 * UI)


def test_node_delays_refuse_phases_out_of_order():
    edges, _ = ring_edges([500] * 8)
    edges[3], edges[4] = edges[4], edges[3]
    with pytest.raises(ring_cal.StepError):
        ring_cal.node_delays(edges, 10e-9)


# ------------------------------------------------------------------------------
# Trim response
# ------------------------------------------------------------------------------

# ps a code into the bank's own node, then the nodes after it; unequal at
# every distance
RESPONSE = np.array([3.0, -1.6, 0.25, 0.1, 1.1, -0.6, 0.15, -0.05])


def spread(response, pattern=ring_cal.TRIM_PATTERN):
    """Each spacing's change under PATTERN, summed bank by bank."""
    c = np.array(pattern) - 32
    change = np.zeros(8)
    for k in range(8):
        for d in range(8):
            change[(k + d) % 8] += response[d] * c[k]
    return change


def test_trim_response_known_answer():
    base = np.full(8, 500.0) + np.arange(8)
    moved = base + spread(RESPONSE)
    assert ring_cal.trim_response(base, moved) == pytest.approx(RESPONSE, abs=1e-9)


def test_trim_response_keeps_its_direction():
    # a response read backwards would swap r[1] and r[7]
    base = np.full(8, 500.0)
    got = ring_cal.trim_response(base, base + spread(RESPONSE))
    assert got[1] == pytest.approx(-1.6, abs=1e-9)
    assert got[7] == pytest.approx(-0.05, abs=1e-9)


def test_trim_response_noise_of_one_node_stays_small():
    # 2 ps on one spacing moves no part of the response by over 0.1 ps a code
    base = np.full(8, 500.0)
    moved = base + spread(RESPONSE)
    moved[0] += 2.0
    assert np.max(np.abs(ring_cal.trim_response(base, moved) - RESPONSE)) < 0.1


def test_trim_response_refuses_a_swapped_sign():
    base = np.full(8, 500.0)
    moved = base + spread(RESPONSE)
    with pytest.raises(ring_cal.StepError):
        ring_cal.trim_response(moved, base)


def test_trim_pattern_has_no_weak_bin():
    c = np.array(ring_cal.TRIM_PATTERN) - 32
    assert np.min(np.abs(np.fft.fft(c))) >= 32 - 1e-9
    assert all(0 <= code <= 63 for code in ring_cal.TRIM_PATTERN)


def test_model_params_carry_the_response():
    params = ring_cal.model_params(([0, 800, 1023], [100.0, 250.0, 300.0]), 0.2,
                                   [0.0] * 8, RESPONSE, {"a": [1] * 8, "b": [1] * 8,
                                                         "c": [1] * 8},
                                   {0: 200.0, 255: 1300.0},
                                   {"pll_offset_ps": 0, "dll_offset_ps": 0,
                                    "bbpd_resolve_ps": 450})
    assert params["trim_bit_ps"][:6] == pytest.approx(3.0 * 2.0 ** np.arange(6))
    assert params["trim_share"] == pytest.approx(RESPONSE / 3.0)
    assert params["trim_share"][0] == 1.0


# ------------------------------------------------------------------------------
# DAC table and the period ahead
# ------------------------------------------------------------------------------

def test_dac_table_follows_the_dac_law():
    codes, mhz = ring_cal.dac_table(703, 210.0, 0.5)
    assert codes == [0, 575, 607, 639, 671, 703, 735, 767, 799, 831, 1023]
    want = [210.0 * ((690 + c) / 1393) ** 0.5 for c in codes]
    assert mhz == pytest.approx(want)
    assert mhz[0] == pytest.approx(210.0 * (690 / 1393) ** 0.5)
    assert ring_cal.dac_slope(703, 210.0, 0.5) == pytest.approx(0.5 * 210.0 / 1393)


def test_dac_table_near_an_end_keeps_its_points_inside():
    codes, _ = ring_cal.dac_table(40, 300.0, 0.7)
    assert codes == [0, 8, 40, 72, 104, 136, 168, 1023]


@pytest.mark.parametrize("code, mhz", [(703, 0.0), (703, -5.0), (0, 210.0), (1023, 210.0)])
def test_dac_table_refuses_a_dead_ring_or_an_end_code(code, mhz):
    with pytest.raises(ring_cal.StepError):
        ring_cal.dac_table(code, mhz, 0.7)


def test_latest_period_follows_the_latest_spacings():
    edges, _ = ring_edges([600] * 8, periods=2)
    later, _ = ring_edges([500] * 8, periods=1, start=edges[0][-1] + 8 * 600 * PS)
    edges = [np.concatenate([a, b]) for a, b in zip(edges, later)]
    assert ring_cal.latest_period(edges, 1) == pytest.approx(8 * 500 * PS)


def test_latest_period_ignores_rises_after_the_pause():
    edges, period = ring_edges([500] * 8, periods=3)
    cut = edges[0][2] + 0.5 * UI
    edges[3] = np.append(edges[3], cut + 10 * PS)
    assert ring_cal.latest_period(edges, cut) == pytest.approx(period)


def test_latest_period_needs_half_a_period():
    edges, _ = ring_edges([500] * 8, periods=1)
    with pytest.raises(ring_cal.StepError):
        ring_cal.latest_period(edges, 10e-9 + 2.5 * UI)


# ------------------------------------------------------------------------------
# Mux legs, delay line and detector
# ------------------------------------------------------------------------------

def planned_windows(edges, period, pause):
    """The eight windows as the pauses plan them, each pause after an a edge."""
    windows, start = [], 0.0
    for count in range(8):
        window = ring_cal.next_window(edges, pause, count, period, start)
        windows.append(window)
        start = window["stop"]
        pause = window["a_edge"] + (ring_cal.WINDOW_UI + ring_cal.PAUSE_UI) * period / 8
    return windows


def path_case(legs_ps, dcdl_ps=(250.0, 1100.0)):
    """Phase edges and mux and line rises of a planned sequence."""
    edges, period = ring_edges([500] * 8, periods=10, start=10e-9)
    plan = {"windows": planned_windows(edges, period, 10e-9 + 2 * UI)}
    path = {name: [] for name in ring_cal.PATH_WAVES}
    for i, window in enumerate(plan["windows"]):
        s = window["s"]
        for out, offset in (("a", 0), ("b", 1), ("c", 3)):
            k = (s + offset) % 8
            ph = window["a_edge"] + offset * UI
            path[f"v(mux_{out})"].append(ph + legs_ps[out][k] * PS)
        line = dcdl_ps[0] if i < 4 else dcdl_ps[1]
        path["v(dl_out)"].append(path["v(mux_a)"][-1] + line * PS)
    return edges, {k: np.array(v) for k, v in path.items()}, plan


LEGS = {"a": [100 + k for k in range(8)], "b": [110 - k for k in range(8)],
        "c": [105 + 2 * k for k in range(8)]}


def test_mux_legs_known_answer():
    edges, path, plan = path_case(LEGS)
    legs = ring_cal.mux_legs(path, edges, plan["windows"])
    for out in "abc":
        assert legs[out] == pytest.approx(LEGS[out], abs=1e-6)


def test_plan_visits_every_selection_once():
    edges, path, plan = path_case(LEGS)
    assert [w["s"] for w in plan["windows"]] == [0, 7, 6, 5, 4, 3, 2, 1]
    steps = np.diff([w["a_edge"] for w in plan["windows"]])
    assert steps == pytest.approx(7 * UI)


def test_window_refuses_an_edge_just_after_its_switch():
    edges, period = ring_edges([500] * 8, periods=4, start=10e-9)
    with pytest.raises(ring_cal.StepError):
        ring_cal.next_window(edges, 10e-9 + 7.5 * UI, 1, period, 10e-9 + 6.8 * UI)


def test_mux_legs_refuse_a_missing_edge():
    edges, path, plan = path_case(LEGS)
    path["v(mux_c)"] = path["v(mux_c)"][:-1]
    with pytest.raises(ring_cal.StepError):
        ring_cal.mux_legs(path, edges, plan["windows"])


def test_delay_line_points():
    edges, path, plan = path_case(LEGS, dcdl_ps=(240.0, 1050.0))
    points = ring_cal.dcdl_points(path, plan["windows"], 4)
    assert points == pytest.approx({0: 240.0, ring_cal.DCDL_HIGH: 1050.0})


def test_delay_line_swapped_codes_fail():
    edges, path, plan = path_case(LEGS, dcdl_ps=(1050.0, 240.0))
    with pytest.raises(ring_cal.StepError):
        ring_cal.dcdl_points(path, plan["windows"], 4)


# ------------------------------------------------------------------------------
# Slice windows
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("extra_ps", [(8.0, -3.0), (-3.0, 8.0)])
def test_slice_windows_against_t8(extra_ps):
    t = np.arange(0, 12e-9, 2 * PS)
    gates = []
    for k in range(8):
        width = UI + (extra_ps[0] if k == 2 else extra_ps[1] if k == 5 else 0) * PS
        rises = [1e-9 + n * T + k * UI for n in range(3)]
        gates.append((t, pulse(t, rises, width)))
    errors = ring_cal.windows_against(gates, 0.5e-9, 11e-9, T, 1.8)
    assert errors[2] == pytest.approx(extra_ps[0], abs=0.05)
    assert errors[5] == pytest.approx(extra_ps[1], abs=0.05)
    assert max(abs(e) for e in errors) == pytest.approx(8.0, abs=0.05)


def test_slice_without_a_window_fails():
    t = np.arange(0, 12e-9, 2 * PS)
    gates = [(t, np.zeros_like(t))] * 8
    with pytest.raises(ring_cal.StepError):
        ring_cal.windows_against(gates, 0.5e-9, 11e-9, T, 1.8)


# ------------------------------------------------------------------------------
# Alter lines and the calibration's verdict
# ------------------------------------------------------------------------------

def test_alter_line_of_a_rising_line():
    lines = ring_cal.alter_lines({"Vb0": 0, "Vb1": 1},
                                 [(20.0, {"Vb0": 1, "Vb1": 1})])
    assert lines == ["alter @Vb0[pwl] = [ 0 0 20.0000n 0 20.0800n $high ]"]


def test_line_levels_of_selection_and_park():
    levels = ring_cal.line_levels(768, (32,) * 8, s=5, dcdl=0x81, park=1)
    assert [levels[f"Vs{b}x"] for b in range(3)] == [1, 0, 1]
    assert levels["Vc0"] == 1 and levels["Vc7"] == 1 and levels["Vc3"] == 0
    assert levels["Vparkx"] == 1
    assert levels["Vu11"] == 1 and levels["Vu12"] == 0


@pytest.mark.parametrize("flag, value", [("locked", 0), ("cal_ok", 0),
                                         ("trim_sat", 1), ("timeout", 1)])
def test_unclean_calibration_is_refused(flag, value):
    figures = {"locked": 1, "cal_ok": 1, "trim_sat": 0, "timeout": 0}
    assert ring_cal.calibration_clean(figures)
    figures[flag] = value
    assert not ring_cal.calibration_clean(figures)


def test_step_with_missing_wave_quits_the_session(tmp_path):
    ring_cal.step("plan", tmp_path, 1.8)
    paths = ring_cal.files(tmp_path)
    assert paths["plan_cir"].read_text() == "*ng_script\nquit\n"
    assert "no such file" in paths["error"].read_text()


def test_step_with_garbled_plan_quits_the_session(tmp_path):
    paths = ring_cal.files(tmp_path)
    paths["plan_json"].write_text((CASES / "ring_cal_plan_garbled.json").read_text())
    ring_cal.step("calibrate", tmp_path, 1.8)
    assert paths["cal_cir"].read_text() == "*ng_script\nquit\n"
    assert paths["error"].exists()


def test_first_window_takes_the_next_ph0_when_the_last_is_old():
    edges, period = ring_edges([500] * 8, periods=4, start=10e-9)
    pause = 10e-9 + 6.5 * UI
    window = ring_cal.next_window(edges, pause, 0, period, 0.0)
    assert window["a_edge"] == pytest.approx(10e-9 + T)
    assert window["start"] == pytest.approx(10e-9 + T - ring_cal.LEAD_UI * UI)


# ------------------------------------------------------------------------------
# Model corrected by the first codes
# ------------------------------------------------------------------------------

def model_spacings(values):
    return {f"spacing{k}_ps": v for k, v in enumerate(values)}


def test_corrected_offsets_known_answer():
    # ph2 to ph3 left 10 ps long and ph5 to ph6 10 ps short on transistors,
    # the model left none: nodes 3 and 6 move by +10 and -10 ps
    measured = np.full(8, 500.0)
    measured[2], measured[5] = 510.0, 490.0
    got = ring_cal.corrected_offsets(np.arange(8.0), model_spacings([500.0] * 8),
                                     measured * PS, 4000 * PS)
    want = np.arange(8.0)
    want[3] += 10.0
    want[6] -= 10.0
    assert got == pytest.approx(want, abs=1e-9)


def test_corrected_offsets_take_away_the_models_own_residual():
    # what the model already left is not counted twice, in either order
    model = [500.0] * 8
    model[4], model[1] = 506.0, 494.0
    measured = np.array(model)
    got = ring_cal.corrected_offsets(np.zeros(8), model_spacings(model), measured * PS,
                                     4000 * PS)
    assert got == pytest.approx(np.zeros(8), abs=1e-9)
    swapped = [500.0] * 8
    swapped[1], swapped[4] = 506.0, 494.0
    got = ring_cal.corrected_offsets(np.zeros(8), model_spacings(model),
                                     np.array(swapped) * PS, 4000 * PS)
    assert got[2] == pytest.approx(12.0) and got[5] == pytest.approx(-12.0)


def test_corrected_offsets_refuse_a_missing_spacing():
    measured = np.full(8, 500.0) * PS
    measured[3] = np.nan
    with pytest.raises(ring_cal.StepError):
        ring_cal.corrected_offsets(np.zeros(8), model_spacings([500.0] * 8), measured,
                                   4000 * PS)


# ------------------------------------------------------------------------------
# The seed's own code
# ------------------------------------------------------------------------------

def settling_edges(final_ps, first_ps, ratio, spacings=40, start=5e-9):
    """Rises of a ring whose spacing approaches FINAL_PS geometrically.

    Spacing n is final + (first - final) ratio^(n/4), so a whole period
    ending half a period later is that much closer.
    """
    edges = [[] for _ in range(8)]
    t = start
    for n in range(spacings):
        edges[n % 8].append(t)
        t += (final_ps + (first_ps - final_ps) * ratio ** (n / 4)) * PS
    return [np.array(e) for e in edges]


def test_settled_period_extrapolates_a_geometric_approach():
    edges = settling_edges(500.0, 600.0, 0.5)
    times = np.sort(np.concatenate(edges))
    assert times[-1] - times[-9] > 4000.5 * PS
    assert ring_cal.settled_period(edges, 1.0) == pytest.approx(4000 * PS, abs=0.05 * PS)
    # slowing down towards the final period reads the same way
    got = ring_cal.settled_period(settling_edges(500.0, 420.0, 0.5), 1.0)
    assert got == pytest.approx(4000 * PS, abs=0.05 * PS)


def test_settled_period_of_a_settled_ring_is_its_last_period():
    edges, period = ring_edges([500, 520, 480, 500, 510, 490, 505, 495], periods=4)
    assert ring_cal.settled_period(edges, 1.0) == pytest.approx(period, rel=1e-12)


def test_settled_period_needs_two_periods():
    edges, _ = ring_edges([500] * 8, periods=2)
    with pytest.raises(ring_cal.StepError):
        ring_cal.settled_period(edges, edges[0][-1] + 0.1 * UI)


@pytest.mark.parametrize("code, mhz, exponent, want", [
    (445, 236.918, 1.0, 508), (445, 266.05, 1.0, 377), (402, 250.0, 0.63, 402),
    (445, 236.918, 0.5, round(1135 * (250 / 236.918) ** 2 - 690)),
    (445, 266.05, 0.5, round(1135 * (250 / 266.05) ** 2 - 690))])
def test_lock_code_follows_the_dac_law(code, mhz, exponent, want):
    assert ring_cal.lock_code(code, 1e-6 / mhz, exponent) == want


@pytest.mark.parametrize("mhz", [120.0, 600.0])
def test_lock_code_outside_the_dac_fails(mhz):
    with pytest.raises(ring_cal.StepError):
        ring_cal.lock_code(445, 1e-6 / mhz, 0.7)


@pytest.mark.parametrize("phase_ui, want_ui", [(0.3, 1.0), (2.5, 2.5), (6.5, 6.5), (7.5, 9.0)])
def test_code_change_keeps_away_from_ph0(phase_ui, want_ui):
    ph0 = np.array([10e-9, 10e-9 + T])
    after = ph0[1] + phase_ui * UI
    got = ring_cal.code_change_time(ph0, after, T)
    assert got == pytest.approx(ph0[1] + want_ui * UI)
    assert ring_cal.capture_edge(ph0, got, T) == pytest.approx(
        ph0[1] + T * (1 if want_ui < 8 else 2))


def test_dac_lines_leave_the_trims_alone():
    lines = ring_cal.dac_lines(700, 1)
    assert lines["Vp"] == 1 and lines["Vu9"] == 1 and lines["Vu10"] == 0
    assert not any(name.startswith("Vt") for name in lines)


def test_applied_setting_takes_code_p_and_trims():
    figures = {"code": 507.0, "p": 1.0, **{f"trim{k}": 30.0 + k for k in range(8)}}
    assert ring_cal.applied_setting(figures) == (507, 1, tuple(range(30, 38)))


# ------------------------------------------------------------------------------
# Figures of a seed
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("phase", [0.0, 1.1, -2.0])
def test_first_harmonic_known_answer(phase):
    k = np.arange(8)
    once = 12.0 * np.cos(2 * np.pi * k / 8 + phase)
    assert ring_cal.first_harmonic(once) == pytest.approx(12.0, abs=1e-9)
    thrice = 12.0 * np.cos(3 * 2 * np.pi * k / 8 + phase)
    assert ring_cal.first_harmonic(thrice) == pytest.approx(0.0, abs=1e-9)
    assert ring_cal.first_harmonic(once + thrice) == pytest.approx(12.0, abs=1e-9)


def test_rms_error_known_answer():
    assert ring_cal.rms_error([10, -10, 10, -10, 10, -10, 10, -10]) == pytest.approx(10.0)
    assert ring_cal.rms_error([8, 0, 0, 0, 0, 0, 0, -8]) == pytest.approx(4.0)


@pytest.mark.parametrize("low, high", [(5, 60), (60, 5)])
def test_trim_headroom_in_both_orders(low, high):
    trims = [32] * 8
    trims[2], trims[6] = low, high
    assert ring_cal.trim_headroom(trims) == 3
    trims[2], trims[6] = low, 32
    assert ring_cal.trim_headroom(trims) == min(low, 63 - low)


@pytest.mark.parametrize("trims", [[32] * 7, [32] * 7 + [64], [32] * 7 + [-1],
                                   [32] * 7 + [31.5], [32] * 7 + [float("nan")]])
def test_trim_headroom_refuses_bad_trims(trims):
    with pytest.raises(ring_cal.StepError):
        ring_cal.trim_headroom(trims)


@pytest.mark.parametrize("errors", [[1.0] * 7, [1.0] * 7 + [float("nan")], []])
def test_spacing_figures_refuse_bad_errors(errors):
    with pytest.raises(ring_cal.StepError):
        ring_cal.first_harmonic(errors)
    with pytest.raises(ring_cal.StepError):
        ring_cal.rms_error(errors)


@pytest.mark.parametrize("mhz, want", [(252.5, 1.0), (247.5, 1.0), (250.0, 0.0), (275.0, 10.0)])
def test_freq_err_pct_known_answer(mhz, want):
    assert ring_cal.freq_err_pct(mhz) == pytest.approx(want)


@pytest.mark.parametrize("mhz", [0.0, -250.0, float("nan")])
def test_freq_err_pct_refuses_no_frequency(mhz):
    with pytest.raises(ring_cal.StepError):
        ring_cal.freq_err_pct(mhz)


@pytest.mark.parametrize("offset_ui", [0.5, 3.5, 6.5])
def test_spacings_from_any_phase_match_those_from_ph0(offset_ui):
    delays = [500, 523, 481, 500, 510, 490, 505, 495]
    edges, period = ring_edges(delays, periods=5)
    want = ring_cal.spacings_between(edges, 0, 1)
    got = ring_cal.spacings_from(edges, 10e-9 + offset_ui * UI, 1)
    assert got.period == pytest.approx(period, rel=1e-12)
    assert got.dphi == pytest.approx(want.dphi, abs=1e-18)
    assert got.worst == want.worst == 0
    assert got.spread == pytest.approx(22.5 * PS)


# ------------------------------------------------------------------------------
# An unclean calibration
# ------------------------------------------------------------------------------

def test_unclean_calibration_prints_what_it_can(tmp_path, monkeypatch, capsys):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    corner = ring_cal.spicerun.Corner({
        "SIGNOFF_CORNER": "tt_25C_1v80", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25", "SIGNOFF_PROCESS": "tt"})
    model = {"locked": 1, "cal_ok": 0, "trim_sat": 1, "timeout": 0, "code": 507, "p": 1,
             **{f"trim{k}": 32 for k in range(8)}}
    model["trim3"] = 63
    cal = {"spread_before_ps": 83.7, "harmonic1_before_ps": 40.0, "rms_before_ps": 35.0,
           "start_code": 445, "start_mhz": 236.9, "lock_code": 523, "f_code_mhz": 249.8,
           "mux_legs": {"a": [80.0] * 8, "b": [81.0] * 8, "c": [79.0] * 8},
           "response": RESPONSE.tolist(), "model": model, "clean": False}

    def run(*_):
        ring_cal.files(tmp_path)["cal_json"].write_text(json.dumps(cal))
        raise ring_cal.spicerun.SpiceError("the session quit")

    monkeypatch.setattr(ring_cal.spicerun, "run", run)
    ring_cal.bench(corner)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["cal_ok"] == "0" and printed["trim_headroom"] == "0"
    assert printed["spread_before_ps"] == "83.7" and printed["rms_before_ps"] == "35"
    assert "spacing_err_ps" not in printed and "freq_err_pct" not in printed
