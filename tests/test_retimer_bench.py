# ------------------------------------------------------------------------------
# test_retimer_bench.py   known answers for the retimer bench
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import retimer  # noqa: E402
from spicerun import SpiceError  # noqa: E402

VDD    = 1.8
T      = retimer.PERIOD
UI     = retimer.UI
START  = retimer.START
LAUNCH = 1.5e-9
TCQ    = 0.3e-9
STEP   = 1e-12
RAMP   = 50e-12
CASES  = Path(__file__).resolve().parent / "cases"


def pwl_wave(text):
    numbers = re.findall(r"([-+0-9.e]+) \{?([-+0-9.e]+)", text[4:-1])
    return (np.array([float(a) for a, _ in numbers]),
            np.array([float(b) for _, b in numbers]))


def logic(time, initial, changes):
    """Ideal logic wave with linear RAMP edges centred on each change."""
    v = np.full(time.shape, float(initial))
    level = initial
    for t, new in sorted(changes):
        if new != level:
            ramp = np.clip((time - t) / RAMP + 0.5, 0.0, 1.0)
            v += (new - level) * ramp
            level = new
    return v * VDD


def synthetic_lane(cycles=retimer.CYCLES, broken=None):
    """Nets of an ideal retimer: each flop moves TCQ after its clock."""
    time = np.arange(0.0, START + cycles * T, STEP)
    wave = {"time": time}
    for k in range(8):
        rises = [START + n * T + k * UI for n in range(cycles)]
        wave[f"v(ph{k})"] = logic(time, 0, retimer.clock_changes(rises))
    for k in range(8):
        b = [retimer.bit(k, n) for n in range(-1, cycles)]
        wave[f"v(d{k})"] = logic(time, b[0], [(START + n * T + LAUNCH, b[n + 1])
                                              for n in range(cycles)])
        wave[f"v(xret.a{k})"] = logic(time, b[0], [(START + (n + 1) * T + TCQ, b[n + 1])
                                                   for n in range(cycles)])
        if k < 4:
            q = [(START + (n + 1) * T + (k + 4) * UI + TCQ, b[n + 1]) for n in range(cycles)]
        else:
            wave[f"v(xret.c{k})"] = logic(time, b[0], [(START + (n + 1) * T + 4 * UI + TCQ,
                                                        b[n + 1]) for n in range(cycles)])
            q = [(START + (n + 2) * T + (k - 4) * UI + TCQ, b[n + 1]) for n in range(cycles)]
        if k == broken:
            q = [(t, 1 - v) if n == 2 else (t, v) for n, (t, v) in enumerate(q)]
        wave[f"v(q{k})"] = logic(time, b[0], q)
    return wave


def flat(setup_rise, setup_fall, hold_rise, hold_fall):
    side = {"setup": {"rise": setup_rise, "fall": setup_fall},
            "hold": {"rise": hold_rise, "fall": hold_fall}}
    return {"flop": side, "slice": side}


# stimulus

def test_ramp_points_centred_on_their_changes():
    points = retimer.ramp_points(0, [(2e-9, 1), (3e-9, 0), (4e-9, 0)])
    half = retimer.EDGE / 2
    assert points == [(0.0, 0), (pytest.approx(2e-9 - half), 0), (pytest.approx(2e-9 + half), 1),
                      (pytest.approx(3e-9 - half), 1), (pytest.approx(3e-9 + half), 0)]
    t, v = pwl_wave(retimer.pwl(0, [(2e-9, 1), (3e-9, 0)]).replace("{vdd}", "1"))
    assert np.interp(2e-9, t, v) == pytest.approx(0.5)
    assert np.interp(3e-9, t, v) == pytest.approx(0.5)
    assert np.interp(2.5e-9, t, v) == pytest.approx(1.0)
    command = retimer.alter_pwl("vsl", 1, [(2e-9, 0)])
    assert command.startswith("alter @vsl[pwl] = [ 0.000000e+00 $&vsup ")
    assert command.endswith(f"{2e-9 + half:.6e} 0 ]")


def test_ramp_points_refuse_overlapping_edges_and_bad_levels():
    with pytest.raises(SpiceError):
        retimer.ramp_points(0, [(2e-9, 1), (2.05e-9, 0)])
    with pytest.raises(SpiceError):
        retimer.ramp_points(0, [(2e-9, 2)])
    with pytest.raises(SpiceError):
        retimer.ramp_points(0, [(0.02e-9, 1)])


def test_launch_schedule_levels():
    launch = retimer.Launch(lead=-2e-9, early=-1.7e-9, back=-1.2e-9)
    hold, setup = retimer.Window("hold", 1, 7e-9), retimer.Window("setup", 1, 11e-9)
    # d starts at 0, so the hold window launches its 1 early and the knob sends 0
    rises, data = retimer.launch_schedule([hold, setup], [7.3e-9, 10.2e-9], launch)
    assert rises == [retimer.LAUNCH_INIT, pytest.approx(5.3e-9), 7.3e-9, 10.2e-9]
    assert data == [(pytest.approx(5e-9), 1), (pytest.approx(5.8e-9), 0),
                    (pytest.approx(9e-9), 1)]
    # a hold window whose level d already holds needs no early launch
    rises, data = retimer.launch_schedule([retimer.Window("hold", 0, 7e-9)], [7.3e-9], launch)
    assert rises == [retimer.LAUNCH_INIT, 7.3e-9]
    assert data == [(pytest.approx(5e-9), 1)]


def test_slice_windows_follow_their_old_level():
    shown = 0
    for window in retimer.SLICE_WINDOWS:
        assert window.old == shown, window
        shown = window.new
    kinds = {(w.kind, w.judged) for w in retimer.SLICE_WINDOWS}
    assert kinds == {(k, d) for k in ("setup", "hold") for d in ("rise", "fall")}


def test_lane_extra_load(monkeypatch):
    assert retimer.lane_extra_ff(1) == pytest.approx(43.0 - 18.0 - 14.0 - 2.5 - 1.8)
    assert retimer.lane_extra_ff(0) == pytest.approx(69.0 - 18.0 - 14.0 - 2.5 - 9 * 1.8 - 9.0
                                                     + 22 * 1.8 + 27.0)
    monkeypatch.setattr(retimer, "PHASE_LOAD_FF", (30.0,) * 8)
    with pytest.raises(SpiceError):
        retimer.lane_extra_ff(3)


# search

@pytest.mark.parametrize("first, second", [((0.0, 10.0, 6.3), (10.0, 0.0, 3.7)),
                                           ((10.0, 0.0, 3.7), (0.0, 10.0, 6.3))])
def test_bisect_windows_both_orders(first, second):
    windows = [first, second]

    def decide(knobs):
        return [(knob < edge if good < bad else knob > edge, 2 * knob)
                for knob, (good, bad, edge) in zip(knobs, windows)]

    found = retimer.bisect_windows(decide, [w[0] for w in windows], [2 * w[0] for w in windows],
                                   [w[1] for w in windows], 16)
    assert found == [pytest.approx(2 * w[2], abs=1e-3) for w in windows]


def test_bisect_windows_fails_when_a_window_never_fails():
    with pytest.raises(SpiceError):
        retimer.bisect_windows(lambda knobs: [(True, k) for k in knobs], [0.0], [0.0], [1.0], 4)


def test_pushout_and_pad_criteria():
    assert retimer.pushout_ok(1.09, 1.0)
    assert not retimer.pushout_ok(1.2, 1.0)
    vdrv = 0.25
    # rising bit: peak 0.19 V over mid 0.125 V, so 6.5 mV of extra dip is allowed
    assert retimer.pad_holds(1, 0.19, 0.120, 0.124, vdrv)
    assert not retimer.pad_holds(1, 0.19, 0.115, 0.124, vdrv)
    assert not retimer.pad_holds(1, 0.12, 0.124, 0.124, vdrv)
    # falling bit, mirrored
    assert retimer.pad_holds(0, 0.06, 0.130, 0.126, vdrv)
    assert not retimer.pad_holds(0, 0.06, 0.135, 0.126, vdrv)
    assert not retimer.pad_holds(0, 0.13, 0.126, 0.126, vdrv)


def test_change_edge_names_the_judged_direction():
    assert retimer.change_edge("setup", 1) == "rise"
    assert retimer.change_edge("setup", 0) == "fall"
    assert retimer.change_edge("hold", 1) == "fall"
    assert retimer.change_edge("hold", 0) == "rise"


def test_unsafe_knob_known_answer():
    setup, hold = retimer.Window("setup", 1, 3e-9), retimer.Window("hold", 0, 7e-9)
    # launch delay 0.4 ns; the edge is at 3.0 ns and 7.0 ns
    assert retimer.unsafe_knob(setup, 2.0e-9, 0.6e-9, 2.4e-9) == pytest.approx(2.7e-9)
    assert retimer.unsafe_knob(hold, 7.2e-9, 0.6e-9, 7.6e-9) == pytest.approx(6.4e-9)


# trial windows

def flop_wave(window, change, q_change, q_level):
    time = np.arange(0.0, retimer.FLOP_STOP, STEP)
    captures = [window.at - retimer.FLOP_SPACING / 2, window.at]
    wave = {"time": time,
            "v(clk)": logic(time, 0, retimer.clock_changes(captures, retimer.FLOP_HIGH))}
    if window.kind == "setup":
        d = [(change, window.new)]
    else:
        d = [(window.at - 1.4e-9, window.new), (change, window.old)]
    wave["v(d)"] = logic(time, window.old, d)
    wave["v(q)"] = logic(time, window.old, [(q_change, q_level)])
    return wave


def test_flop_window_known_answer():
    setup = retimer.Window("setup", 1, 3e-9)
    timing, change, tcq, q_level = retimer.flop_window(
        flop_wave(setup, 2.95e-9, 3.3e-9, 1), setup, VDD)
    assert timing == pytest.approx(50e-12, abs=2e-12)
    assert change == pytest.approx(2.95e-9, abs=2e-12)
    assert tcq == pytest.approx(0.3e-9, abs=2e-12)
    assert retimer.flop_passed(setup, tcq, q_level, 0.28e-9, VDD)
    assert not retimer.flop_passed(setup, tcq, q_level, 0.25e-9, VDD)

    hold = retimer.Window("hold", 0, 7e-9)
    timing, change, tcq, q_level = retimer.flop_window(
        flop_wave(hold, 7.08e-9, 7.3e-9, 0), hold, VDD)
    assert timing == pytest.approx(80e-12, abs=2e-12)
    assert tcq == pytest.approx(0.3e-9, abs=2e-12)
    assert retimer.flop_passed(hold, tcq, q_level, None, VDD)


def test_flop_window_fails_on_a_wrong_q():
    setup = retimer.Window("setup", 1, 3e-9)
    # q never leaves the old level: no clock-to-output, no pass
    _, _, tcq, q_level = retimer.flop_window(flop_wave(setup, 2.95e-9, 3.3e-9, 0), setup, VDD)
    assert tcq is None
    assert not retimer.flop_passed(setup, tcq, q_level, None, VDD)
    # q takes the new level and drops back before the next reset capture
    wave = flop_wave(setup, 2.95e-9, 3.3e-9, 1)
    wave["v(q)"] = logic(wave["time"], 0, [(3.3e-9, 1), (4.5e-9, 0)])
    _, _, tcq, q_level = retimer.flop_window(wave, setup, VDD)
    assert not retimer.flop_passed(setup, tcq, q_level, None, VDD)
    wave = flop_wave(setup, 2.95e-9, 3.3e-9, 1)
    wave["v(clk)"] = np.zeros_like(wave["time"])
    with pytest.raises(SpiceError):
        retimer.flop_window(wave, setup, VDD)


def test_slice_window_known_answer():
    vdrv = 0.25
    window = retimer.Window("setup", 1, 2e-9)
    time = np.arange(0.0, retimer.SLICE_STOP, STEP)
    swing = np.clip((time - (window.at + 0.2e-9)) / RAMP + 0.5, 0, 1)
    back = np.clip((time - (window.at + UI + 0.2e-9)) / RAMP + 0.5, 0, 1)
    wave = {"time": time,
            "v(pha)": logic(time, 0, retimer.clock_changes([window.at], retimer.SLICE_HIGH)),
            "v(phb)": logic(time, 0, retimer.clock_changes([window.at + UI], retimer.SLICE_HIGH)),
            "v(d)": logic(time, 0, [(window.at - 0.1e-9, 1)]),
            "v(pad)": vdrv / 2 + 0.075 * (swing - back)}
    timing, change, delay, release, peak, dip = retimer.slice_window(wave, window, VDD, vdrv)
    assert timing == pytest.approx(0.1e-9, abs=2e-12)
    assert change == pytest.approx(1.9e-9, abs=2e-12)
    assert delay == pytest.approx(0.2e-9 - RAMP / 6, abs=1e-12)
    assert release == pytest.approx(0.2e-9 + RAMP / 6, abs=1e-12)
    assert peak == pytest.approx(0.2)
    assert retimer.slice_passed(window, delay, release, peak, dip, (delay, release, dip), vdrv)
    assert not retimer.slice_passed(window, delay, release, peak, dip,
                                    (delay, 1.2 * release, dip), vdrv)
    # a pad that goes the wrong way has no edge toward the bit
    wave["v(pad)"] = vdrv - wave["v(pad)"]
    _, _, delay, release, peak, dip = retimer.slice_window(wave, window, VDD, vdrv)
    assert delay is None
    assert not retimer.slice_passed(window, delay, release, peak, dip, (0.2e-9, 0.2e-9, 0.12),
                                    vdrv)


# ngspice session


def test_session_alters_a_source_and_reads_the_wave(tmp_path):
    text = (CASES / "retimer_session.sp").read_text()
    with retimer.Session(tmp_path, "session", text) as session:
        wave = session.tran(3e-9, 20e-12, tmp_path / "wave.txt", ["v(b)"],
                            [retimer.alter_pwl("vsl", 0, [(0.5e-9, 1)])])
        halted = session.tran(3e-9, 20e-12, tmp_path / "wave.txt", ["v(b)"], until=1e-9)
        whole = session.tran(3e-9, 20e-12, tmp_path / "wave.txt", ["v(b)"])
        session.close()
    assert 1e-9 < halted["time"][-1] < 1.05e-9
    assert whole["time"][-1] == pytest.approx(3e-9)
    before = np.searchsorted(halted["time"], 0.99e-9)
    assert np.array_equal(whole["time"][:before], halted["time"][:before])
    assert np.array_equal(whole["v(b)"][:before], halted["v(b)"][:before])
    rise = retimer.first_crossing(wave["time"], wave["v(b)"], VDD / 2, "rise", 0.0)
    # 10 ps of RC behind a 100 ps ramp centred on 0.5 ns
    assert rise == pytest.approx(0.5e-9 + 10e-12, abs=3e-12)
    assert "Total analysis time" in (tmp_path / "session.log").read_text()


def test_session_fails_on_a_bad_deck_a_missing_ngspice_and_a_time_out(tmp_path, monkeypatch):
    with pytest.raises(SpiceError):
        with retimer.Session(tmp_path, "bad",
                             (CASES / "retimer_session_bad.sp").read_text()) as session:
            session.tran(3e-9, 20e-12, tmp_path / "wave.txt", ["v(b)"])
    with pytest.raises(SpiceError):
        retimer.Session(tmp_path, "late", (CASES / "retimer_session.sp").read_text(), timeout=0)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError):
        retimer.Session(tmp_path, "none", (CASES / "retimer_session.sp").read_text())


# hops

def test_hop_timing_known_answer():
    time = np.arange(0.0, 12e-9, STEP)
    clock = logic(time, 0, retimer.clock_changes([1e-9, 5e-9, 9e-9]))
    data = logic(time, 0, [(4.2e-9, 1), (5.7e-9, 0)])
    setup, hold = retimer.hop_timing(time, clock, data, None, VDD / 2, 4e-9, 6e-9)
    assert setup == [(pytest.approx(0.8e-9, abs=2e-12), "rise")]
    assert hold == [(pytest.approx(0.7e-9, abs=2e-12), "fall")]

    closing = logic(time, 0, retimer.clock_changes([1.5e-9, 5.5e-9, 9.5e-9]))
    setup, hold = retimer.hop_timing(time, clock, data, closing, VDD / 2, 4e-9, 6e-9)
    assert hold == [(pytest.approx(0.2e-9, abs=2e-12), "fall")]


def test_margins_use_the_boundary_of_each_direction():
    samples = [(1.0, "rise"), (1.1, "fall")]
    assert retimer.margins(samples, {"rise": 0.2, "fall": 0.5}) == pytest.approx(0.6)
    assert retimer.margins(samples, {"rise": 0.5, "fall": 0.2}) == pytest.approx(0.5)
    with pytest.raises(SpiceError):
        retimer.margins([], {"rise": 0.0, "fall": 0.0})


def test_lane_check_known_answer():
    worst, checked = retimer.lane_check(synthetic_lane(), VDD, flat(0, 0, 0, 0), retimer.CYCLES)
    assert worst["setup"][0] == pytest.approx(4 * UI - TCQ, abs=2e-12)
    assert worst["hold"][0] == pytest.approx(UI + TCQ, abs=2e-12)
    assert worst["hold"][1] in ("a3_q3", "c7_q7")
    assert checked >= 8 * (retimer.CYCLES - retimer.SETTLE - 2)


@pytest.mark.parametrize("rise, fall", [(0.2e-9, 0.1e-9), (0.1e-9, 0.2e-9)])
def test_lane_check_takes_the_worst_boundary(rise, fall):
    worst, _ = retimer.lane_check(synthetic_lane(), VDD, flat(rise, fall, rise, fall),
                                  retimer.CYCLES)
    assert worst["setup"][0] == pytest.approx(4 * UI - TCQ - 0.2e-9, abs=2e-12)
    assert worst["hold"][0] == pytest.approx(UI + TCQ - 0.2e-9, abs=2e-12)


def test_lane_check_fails_on_a_wrong_bit_or_missing_net():
    with pytest.raises(SpiceError):
        retimer.lane_check(synthetic_lane(broken=5), VDD, flat(0, 0, 0, 0), retimer.CYCLES)
    wave = synthetic_lane()
    del wave["v(xret.c6)"]
    with pytest.raises(SpiceError):
        retimer.lane_check(wave, VDD, flat(0, 0, 0, 0), retimer.CYCLES)


def test_every_hop_sees_both_directions():
    wave = synthetic_lane()
    first = START + retimer.SETTLE * T
    last = START + (retimer.CYCLES - 1) * T
    for name, clock, data, closing in retimer.hops():
        setup, hold = retimer.hop_timing(wave["time"], wave[clock], wave[data],
                                         wave[closing] if closing else None, VDD / 2,
                                         first, last)
        assert {d for _, d in setup} == {"rise", "fall"}, name
        assert {d for _, d in hold} == {"rise", "fall"}, name


# launch

def test_launch_delays_and_their_check():
    wave = synthetic_lane()
    delays = retimer.launch_delays(wave, VDD, retimer.CYCLES)
    assert delays["rise"] and delays["fall"]
    for values in delays.values():
        assert values == [pytest.approx(LAUNCH, abs=2e-12)] * len(values)
    retimer.check_launch(delays, LAUNCH)
    assert retimer.launch_settled(delays, LAUNCH)
    assert not retimer.launch_settled(delays, LAUNCH - 1.5e-12)
    with pytest.raises(SpiceError):
        retimer.check_launch(delays, LAUNCH + 3e-12)
    late = dict(delays, fall=delays["fall"] + [LAUNCH + 5e-12])
    with pytest.raises(SpiceError):
        retimer.check_launch(late, LAUNCH)
    early = dict(delays, rise=[LAUNCH - 5e-12] + delays["rise"])
    with pytest.raises(SpiceError):
        retimer.check_launch(early, LAUNCH)
    del wave["v(d3)"]
    with pytest.raises(KeyError):
        retimer.launch_delays(wave, VDD, retimer.CYCLES)


def test_launch_shift_moves_each_direction_apart():
    shift = retimer.launch_shift({"rise": [1.49e-9, 1.49e-9], "fall": [1.52e-9]}, 1.5e-9,
                                 {"rise": 0.0, "fall": 1e-12})
    assert shift["rise"] * 1e12 == pytest.approx(10.0, abs=1e-6)
    assert shift["fall"] * 1e12 == pytest.approx(-19.0, abs=1e-6)
    changes = retimer.data_changes(2, 1.5e-9, shift, 3)
    for t, level in changes:
        n = round((t - START - 1.5e-9) / T)
        assert t == pytest.approx(START + n * T + 1.5e-9 + shift["rise" if level else "fall"])
        assert level == retimer.bit(2, n) != retimer.bit(2, n - 1)
