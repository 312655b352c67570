# ------------------------------------------------------------------------------
# test_ring_dac_bench.py   code lines, analysis and stimulus of the DAC bench
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

import measure
import ring_dac
import spicerun

PS = 1e-12
NS = 1e-9
LSB = 50e-9
CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------
# Code lines and deck text
# ------------------------------------------------------------------------------

def test_levels_at_the_major_carry():
    below = ring_dac.levels(511)
    above = ring_dac.levels(512)
    assert [below[f"b{b}"] for b in range(6)] == [1] * 6
    assert [below[f"u{k}"] for k in range(15)] == [1] * 7 + [0] * 8
    assert [above[f"b{b}"] for b in range(6)] == [0] * 6
    assert [above[f"u{k}"] for k in range(15)] == [1] * 8 + [0] * 7
    assert below["p"] == 0 and ring_dac.levels(5, p=1)["p"] == 1


@pytest.mark.parametrize("code", [-1, 1024, 3.5])
def test_levels_reject_a_bad_code(code):
    with pytest.raises(ValueError):
        ring_dac.levels(code)


def test_pwl_steps_on_the_grid():
    text = ring_dac.pwl(0, [(10.0012 * NS, 1), (30 * NS, 0)])
    # each change starts on the 5 ps grid and takes one 80 ps edge
    assert text == "pwl(0 0 10.0000n 0 10.0800n {vdd} 30.0000n {vdd} 30.0800n 0)"


def test_sweep_changes_move_only_the_lines_that_change():
    changes = ring_dac.sweep_changes([511, 512, 510], 40 * NS)
    assert changes["b0"] == [(40 * NS, 0)]
    assert changes["b1"] == [(40 * NS, 0), (80 * NS, 1)]
    assert changes["u7"] == [(40 * NS, 1), (80 * NS, 0)]
    assert changes["u8"] == []


def test_flop_state_sets_both_latches():
    line = ring_dac.flop_state(ring_dac.dac_flops(512), 1.8)
    assert line.startswith(".ic ")
    assert "v(xdac.qu7)=1.8" in line and "v(xdac.qb5)=0 " in line
    assert "v(xdac.xfu7.a_891_413#)=1.8" in line
    assert "v(xdac.xfu7.a_1059_315#)=0" in line
    assert "v(xdac.xfb5.a_634_159#)=0" in line
    assert "v(xdac.xfb5.a_466_413#)=1.8" in line
    assert "v(xdac.xfp.a_891_413#)=0" in line


def test_cell_guess_follows_the_code():
    line = ring_dac.cell_guess(768, 1.8, p=1)
    assert line.startswith(".nodeset ")
    assert "v(xdac.gou11)=1.8" in line and "v(xdac.gsu11)=0" in line
    assert "v(xdac.gob5)=0" in line and "v(xdac.gsb5)=1.8" in line
    assert "v(xdac.gop)=1.8" in line and "v(xdac.gsp)=0" in line
    assert "v(xdac.xcu11.qx)=0" in line and "v(xdac.xcu11.qt)=1.8" in line
    assert "v(xdac.xcb5.qt)=0" in line and "v(xdac.xcb5.qc)=1.8" in line
    assert "v(xdac.xcp.c)=0.24" in line
    assert line.count("=") == 22 * 6


def test_netlist_clocks_the_dac_on_ph0_or_the_bench():
    running = ring_dac.netlist(1.8, 511, toggle_p=True)
    assert "XDAC   iref ph0 p b0" in running
    assert "XTGL   ph0 pnext" in running
    held = ring_dac.netlist(1.8, 0, hold=True, clock=[1 * NS, 40 * NS])
    assert "Ven    enx    vss    0" in held
    assert "XDAC   iref ck p b0" in held
    assert "Vck    ckx    vss    pwl(0 0 1.0000n 0 1.0800n {vdd} 2.0000n {vdd}" in held
    long = ring_dac.netlist(1.8, 0, hold=True, clock=[1 * NS, 121 * NS], high=119 * NS)
    assert "1.0800n {vdd} 120.0000n {vdd} 120.0800n 0 121.0000n 0" in long


def test_launcher_drives_its_lines_and_nothing_else():
    logic, starts = ring_dac.carry_logic(codes=(767, 768, 767, 751))
    body = ring_dac.netlist(1.8, 767, logic=logic, starts=starts)
    # launched lines lose their own sources, the others keep them
    assert "Vb1 " not in body and "Vb4 " not in body and "Vu11 " not in body
    assert "Vu10   u10x  vss    {vdd}" in body and "Vu12   u12x  vss    0" in body
    assert "Rb3    lb0q   b3  1000" in body and "Rb4    lb4q   b4  1000" in body
    assert "XLlu11   ph3 lu11s" in body and "XLlb4   ph2 lb4s" in body
    assert starts == [("lb0", 1), ("lb4", 1), ("lu11", 0)]


def test_carry_groups_split_the_plain_step_line():
    groups = ring_dac.carry_groups((767, 768, 767, 751))
    assert groups == [("lb0", ["b0", "b1", "b2", "b3", "b5"], (1, 0, 1, 1)),
                      ("lb4", ["b4"], (1, 0, 1, 0)),
                      ("lu11", ["u11"], (0, 1, 0, 0))]
    assert ring_dac.event_lines((767, 768, 767, 751)) == ["b0", "b0", "b4"]
    assert ring_dac.event_lines((512, 511)) == ["b0"]
    with pytest.raises(ValueError):
        ring_dac.event_lines((767, 767))


def test_carry_unit_of_a_boundary_and_a_plain_step():
    assert ring_dac.carry_unit() == "u7"
    assert ring_dac.carry_unit((767, 768)) == "u11"
    assert ring_dac.carry_unit((511, 512)) == "u7"
    assert ring_dac.carry_unit((63, 64)) == "u0"
    for codes in [(766, 767), (768, 767), (511, 576)]:
        with pytest.raises(ValueError):
            ring_dac.carry_unit(codes)


def test_fast_launch_inverts_p_after_the_buffer():
    logic = ring_dac.launcher("go", "ph5", [(0, 1), (24 * NS, 0)], ["b0", "p"],
                              sync="ph1", invert=("p",), buffered=True)
    text = "\n".join(t for _, t in logic)
    assert "XJgo   goq" in text and "XKgo   goj" in text
    assert "XIgo   gok" in text
    assert "Rb0    gok    b0  1000" in text
    assert "Rp     gon    p  1000" in text


# ------------------------------------------------------------------------------
# Frequency, capture and static sweep
# ------------------------------------------------------------------------------

def test_frequency_known_answer():
    edges = [10 * NS + n * 4 * NS for n in range(6)]
    assert ring_dac.frequency(edges) == pytest.approx(250e6)


@pytest.mark.parametrize("edges", [[1 * NS], [1 * NS, 5 * NS, 4 * NS]])
def test_frequency_rejects_garbled_edges(edges):
    with pytest.raises(spicerun.SpiceError):
        ring_dac.frequency(edges)


EDGES = [20 * NS + n * 2 * NS for n in range(8)]


def test_capture_on_the_next_edge():
    launch = EDGES[3] + 1.6 * NS
    lead, good, latest = ring_dac.capture_check(
        EDGES, launch, [EDGES[4] + 0.3 * NS, EDGES[4] + 0.5 * NS])
    assert lead == pytest.approx(1.6 * NS)
    assert good == 1
    assert latest == pytest.approx(0.5 * NS)


@pytest.mark.parametrize("late", [0, 1])
def test_capture_one_edge_late_fails(late):
    launch = EDGES[3] + 1.6 * NS
    captures = [EDGES[4] + 0.3 * NS, EDGES[5] + 0.3 * NS]
    if late:
        captures.reverse()
    _, good, latest = ring_dac.capture_check(EDGES, launch, captures)
    assert good == 0
    assert latest == pytest.approx(2.3 * NS)


def test_capture_needs_a_launch_inside_the_run():
    with pytest.raises(spicerun.SpiceError):
        ring_dac.capture_check(EDGES, EDGES[-1] + 1 * NS, [EDGES[-1] + 2 * NS])


def ideal_currents(unit=64.0, offset=20e-6):
    """Currents of a DAC whose thermometer units are UNIT LSB each."""
    return {code: offset + ((code & 63) + unit * (code >> 6)) * LSB
            for code in ring_dac.static_codes()}


def test_static_codes_hold_every_pair_and_the_plain_step():
    codes = ring_dac.static_codes()
    assert {0, 1, 2, 31, 32, 63, 64, 495, 511, 512, 959, 960, 1023} <= set(codes)
    assert len(ring_dac.static_pairs()) == 21


def test_monotonic_ideal_dac():
    flag, smallest = ring_dac.monotonic(ideal_currents(), LSB)
    assert flag == 1
    assert smallest == pytest.approx(1.0)


def test_monotonic_short_units_fail():
    flag, smallest = ring_dac.monotonic(ideal_currents(unit=62.0), LSB)
    assert flag == 0
    assert smallest == pytest.approx(-1.0)


@pytest.mark.parametrize("first, second", [(32, 448), (448, 32)])
def test_monotonic_picks_the_smallest_step_anywhere(first, second):
    currents = ideal_currents()
    currents[first] = currents[first - 1] + 0.25 * LSB
    currents[second] = currents[second - 1] + 0.5 * LSB
    flag, smallest = ring_dac.monotonic(currents, LSB)
    assert flag == 1
    assert smallest == pytest.approx(0.25)


def test_monotonic_rejects_a_missing_code():
    currents = ideal_currents()
    del currents[511]
    with pytest.raises(spicerun.SpiceError):
        ring_dac.monotonic(currents, LSB)


def test_settled_value_and_its_drift():
    t = np.linspace(0, 80 * NS, 801)
    wave = {"time": t, "i(vout)": 40e-6 + 3e-6 * np.exp(-t / (8 * NS))}
    value, drift = ring_dac.settled_value(wave, "i(vout)", 80 * NS)
    assert value == pytest.approx(40e-6 + 3e-6 * math.exp(-10), rel=1e-6)
    expected = 3e-6 * (math.exp(-10) - math.exp(-70 / 8))
    assert drift == pytest.approx(expected, rel=1e-3)
    assert drift < 0
    with pytest.raises(spicerun.SpiceError):
        ring_dac.settled_value(wave, "i(vout)", 90 * NS)


# ------------------------------------------------------------------------------
# Carry hit
# ------------------------------------------------------------------------------

PERIOD = 4 * NS


def lag(k, tau=1.5):
    """Accumulated phase of a one-period-per-period step k periods on."""
    return 0.0 if k <= 0 else k - tau * (1 - math.exp(-k / tau))


def stepped_edges(events, slopes, blip=None, count=52):
    """ph0 rises with period steps SLOPES captured at edges EVENTS.

    BLIP maps an edge offset after the first event to an extra shift (s).
    """
    edges = []
    for n in range(count):
        t = 20 * NS + n * PERIOD
        t += sum(s * lag(n - e) for e, s in zip(events, slopes))
        if blip:
            t += blip.get(n - events[0], 0.0)
        edges.append(t)
    return np.array(edges)


def test_response_of_a_clean_step_follows_its_lag():
    edges = stepped_edges([10], [-2 * PS])
    departure = ring_dac.response(edges, 10, 6)
    assert departure == pytest.approx([-2 * PS * lag(k) for k in range(1, 7)], abs=1e-16)


def test_response_needs_room_on_both_sides():
    edges = stepped_edges([10], [-2 * PS])
    with pytest.raises(spicerun.SpiceError):
        ring_dac.response(edges, 2, 6)
    with pytest.raises(spicerun.SpiceError):
        ring_dac.response(edges, 48, 6)


def test_carry_hit_clean_steps_give_nothing():
    edges = stepped_edges([10, 24, 38], [-2 * PS, 2 * PS, 2 * PS])
    up, down, plain = (ring_dac.response(edges, e, 8) for e in (10, 24, 38))
    # the tail of the step before leaves a few fs in a five-edge fit
    assert ring_dac.carry_hit(up, plain, -1.0, -1.0) < 0.05 * PS
    assert ring_dac.carry_hit(down, plain, 1.0, 1.0) < 0.05 * PS


@pytest.mark.parametrize("size", [3 * PS, -3 * PS])
def test_carry_hit_known_blip(size):
    blip = {1: size, 2: size * 0.5, 3: size * 0.25}
    edges = stepped_edges([10, 24, 38], [-2 * PS, 2 * PS, 2 * PS], blip=blip)
    up, _, plain = (ring_dac.response(edges, e, 8) for e in (10, 24, 38))
    assert ring_dac.carry_hit(up, plain, -1.0, -1.0) == pytest.approx(abs(size), rel=0.02)


def test_carry_hit_wrong_scale_sign_shows():
    edges = stepped_edges([10, 24, 38], [-2 * PS, 2 * PS, 2 * PS])
    up, _, plain = (ring_dac.response(edges, e, 8) for e in (10, 24, 38))
    # a swapped sign doubles the trend instead of cancelling it
    assert ring_dac.carry_hit(up, plain, 1.0, 1.0) == pytest.approx(
        2 * 2 * PS * lag(8), rel=0.02)


def test_carry_hit_rejects_bad_inputs():
    with pytest.raises(spicerun.SpiceError):
        ring_dac.carry_hit([1 * PS, 2 * PS], [1 * PS], -1.0, -1.0)
    with pytest.raises(spicerun.SpiceError):
        ring_dac.carry_hit([1 * PS], [1 * PS], 10.0, 1.0)
    # a scale of the wrong sign against its nominal ratio
    with pytest.raises(spicerun.SpiceError):
        ring_dac.carry_hit([1 * PS], [1 * PS], 0.0625, -0.0625)


def test_nominal_scales_of_the_carry_run():
    up, down = ring_dac.nominal_scales((767, 768, 767, 751))
    assert up == pytest.approx(-1 / 16) and down == pytest.approx(1 / 16)
    up, down = ring_dac.nominal_scales((511, 512, 511, 510))
    assert up == pytest.approx(-1.0) and down == pytest.approx(1.0)


def test_step_scales_from_static_currents():
    currents = {495: 56.75e-6, 511: 57.55e-6, 512: 57.61e-6}
    up, down = ring_dac.step_scales(currents)
    assert up == pytest.approx(-0.075)
    assert down == pytest.approx(0.075)
    with pytest.raises(spicerun.SpiceError):
        ring_dac.step_scales({495: 57.6e-6, 511: 57.55e-6, 512: 57.61e-6})
    with pytest.raises(spicerun.SpiceError):
        ring_dac.step_scales({511: 57.55e-6, 512: 57.61e-6})
    other = {751: 53.55e-6, 767: 54.35e-6, 768: 54.41e-6}
    assert ring_dac.step_scales(other, (767, 768, 767, 751))[0] == pytest.approx(-0.075)


def test_carry_codes_of_a_boundary():
    assert ring_dac.carry_codes(832) == (831, 832, 831, 815)
    assert ring_dac.carry_codes(64) == (63, 64, 63, 47)
    for bad in (830, 0, 1024):
        with pytest.raises(ValueError):
            ring_dac.carry_codes(bad)


def test_boundary_near_target_from_a_slow_and_a_fast_ring():
    currents = {c: 16e-6 + c * LSB for c in ring_dac.static_codes()}
    # 831 gives 57.55 uA; at 200 MHz the 0.7 power asks for 79.6 uA, off the
    # top of the range, so the last boundary is taken
    assert ring_dac.boundary_near_target(200e6, 831, currents) == 960
    # at 260 MHz it asks for 54.4 uA, code 768
    assert ring_dac.boundary_near_target(260e6, 831, currents) == 768
    # at 250 MHz it keeps the code's own boundary
    assert ring_dac.boundary_near_target(250e6, 831, currents) == 832
    falling = {c: 60e-6 - c * LSB for c in ring_dac.static_codes()}
    with pytest.raises(spicerun.SpiceError):
        ring_dac.boundary_near_target(200e6, 831, falling)
    with pytest.raises(spicerun.SpiceError):
        ring_dac.boundary_near_target(float("nan"), 831, currents)


def test_event_edge_is_the_last_edge_before_the_change():
    assert ring_dac.event_edge(EDGES, EDGES[3] + 0.4 * NS) == 3
    with pytest.raises(spicerun.SpiceError):
        ring_dac.event_edge(EDGES, EDGES[0] - 1 * NS)


def test_lsb_step_known_answer_and_sign():
    # 250.2 to 250.0 MHz is 0.08 % of the mean
    assert ring_dac.lsb_step(250.2e6, 250.0e6) == pytest.approx(0.2 / 250.1 * 100)
    assert ring_dac.lsb_step(250.0e6, 250.2e6) == pytest.approx(-0.2 / 250.1 * 100)
    assert ring_dac.lsb_step(250.8e6, 250.0e6, steps=4) == pytest.approx(0.2 / 250.4 * 100)
    with pytest.raises(spicerun.SpiceError):
        ring_dac.lsb_step(250e6, float("nan"))


def test_near_target_window():
    assert ring_dac.near_target(238e6) and ring_dac.near_target(262e6)
    assert not ring_dac.near_target(237e6) and not ring_dac.near_target(263e6)


# ------------------------------------------------------------------------------
# Windows counted in periods
# ------------------------------------------------------------------------------

def ring(period, count, first=2.7 * NS):
    return np.array([first + n * period for n in range(count)])


def test_edge_window_reads_after_the_skipped_edges():
    edges = ring(3 * NS, 10)
    read = ring_dac.edge_window(edges, 3, 5, 40 * NS, "here")
    assert read == pytest.approx(edges[3:8])


def test_edge_window_too_few_edges_reports_the_period():
    edges = ring(5 * NS, 6)
    with pytest.raises(ring_dac.TooSlow) as slow:
        ring_dac.edge_window(edges, 3, 5, 40 * NS, "here")
    assert slow.value.period == pytest.approx(5 * NS)
    # enough edges, but the last one after the limit; the period is read
    # from the edges before the limit, not from a slower ring after it
    edges = np.concatenate([ring(5 * NS, 5), 22.7 * NS + ring(9 * NS, 6, first=0)])
    with pytest.raises(ring_dac.TooSlow) as slow:
        ring_dac.edge_window(edges, 3, 5, 22 * NS, "here")
    assert slow.value.period == pytest.approx(5 * NS)


def test_shown_period_needs_two_edges():
    with pytest.raises(spicerun.SpiceError):
        ring_dac.shown_period([1 * NS])


def test_with_retry_reruns_once_at_the_period_shown():
    calls = []

    def run(corner, period):
        calls.append(period)
        if period < 4 * NS:
            raise ring_dac.TooSlow("short", 5 * NS)
        return period

    assert ring_dac.with_retry(run, None, 3 * NS) == pytest.approx(
        5 * NS * (1 + ring_dac.MARGIN / 4))
    assert len(calls) == 2

    def hopeless(corner, period):
        raise ring_dac.TooSlow("short", period * 2)

    with pytest.raises(ring_dac.TooSlow):
        ring_dac.with_retry(hopeless, None, 3 * NS)


def test_fast_times_follow_the_period():
    fall, go, stop = ring_dac.fast_times(3 * NS)
    # six mid-trim periods laid out a fifth long, then two to settle, five
    # edges at trims 0 and the launch
    assert fall == pytest.approx(ring_dac.EN_AT + 6 * 1.2 * 3 * NS)
    assert go == pytest.approx(fall + 7 * 3 * NS)
    assert stop == pytest.approx(go + ring_dac.FAST_AFTER * 3 * NS)
    assert ring_dac.fast_times(6 * NS)[1] - ring_dac.EN_AT == pytest.approx(
        2 * (go - ring_dac.EN_AT))


def test_fast_deck_drops_bit5_of_every_bank_from_mid_code():
    text = ring_dac.netlist(1.8, 1023, trim_fall=20 * NS)
    assert text.count("sky130_fd_sc_hd__inv_1") == 2 + 8
    for k in range(8):
        assert f"+      vss vss vss vss vss t{k}_5" in text
        assert f"XT{k}    trim5x vss    vss    vdd    vdd    t{k}_5" in text
    # the source starts low, so every bit 5 starts set, and rises at 20 ns
    assert "Vtrim5 trim5x vss    pwl(0 0 20.0000n 0 20.0800n {vdd})" in text
    plain = ring_dac.netlist(1.8, 1023, trims=0)
    assert "trim5x" not in plain and plain.count("+      vss vss vss vss vss vss") == 8


def test_carry_times_scale_with_the_period():
    events, stop = ring_dac.carry_times(4 * NS)
    assert len(events) == 3
    assert np.diff(events) == pytest.approx([24 * NS, 24 * NS])
    slow_events, slow_stop = ring_dac.carry_times(5 * NS)
    assert slow_stop - ring_dac.EN_AT == pytest.approx(1.25 * (stop - ring_dac.EN_AT))


def test_carry_events_known_answer():
    edges = ring(4 * NS, 30)
    captures = [edges[7] + 0.3 * NS, edges[13] + 0.3 * NS, edges[19] + 0.3 * NS]
    assert ring_dac.carry_events(edges, captures) == [7, 13, 19]


# capture edges, then the failure: out of order, the first too early, the
# second too close to the first, the last too close to the end
@pytest.mark.parametrize("picks, error", [
    ((13, 7, 19), spicerun.SpiceError),
    ((3, 13, 19), ring_dac.TooSlow),
    ((7, 10, 19), ring_dac.TooSlow),
    ((7, 13, 25), ring_dac.TooSlow),
])
def test_carry_events_out_of_order_or_crowded_fail(picks, error):
    edges = ring(4 * NS, 30)
    with pytest.raises(error):
        ring_dac.carry_events(edges, [edges[k] + 0.3 * NS for k in picks])


# ------------------------------------------------------------------------------
# Power and waveform input
# ------------------------------------------------------------------------------

def test_window_power_counts_supply_reference_and_output():
    t = np.linspace(0, 10 * NS, 11)
    wave = {"time": t, "i(vdac)": np.full(11, -60e-6), "i(vout)": np.full(11, 45e-6)}
    power = ring_dac.window_power(wave, 2 * NS, 8 * NS, 1.8)
    assert power == pytest.approx(1.8 * (60e-6 + 10e-6 + 45e-6))


def test_waveform_case_gives_edges_and_capture():
    wave = measure.read_wrdata(CASES / "ring_dac_wave_good.txt", ["v(ph0)", "v(xdac.qb0)"])
    edges = ring_dac.rises(wave, "v(ph0)", 0.9)
    assert edges == pytest.approx([1.0 * NS, 3.0 * NS, 5.0 * NS], abs=1e-15)
    assert ring_dac.first_cross(wave, "v(xdac.qb0)", 0.9, 3.1 * NS) == pytest.approx(
        3.4 * NS, abs=1e-15)
    with pytest.raises(spicerun.SpiceError):
        ring_dac.first_cross(wave, "v(xdac.qb0)", 0.9, 4 * NS)


def test_waveform_case_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "ring_dac_wave_garbled.txt", ["v(ph0)"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "ring_dac_wave_good.txt", ["v(ph1)"])


def test_rises_of_a_garbled_wave_fail():
    wave = {"time": np.array([0.0, 1 * NS, 2 * NS]), "v(ph0)": np.array([0.0, np.nan, 1.8])}
    with pytest.raises(spicerun.SpiceError):
        ring_dac.rises(wave, "v(ph0)", 0.9)


# ------------------------------------------------------------------------------
# Bench flow with stand-in runs
# ------------------------------------------------------------------------------

def stand_in_runs(monkeypatch, carry_hz, slow_first=None):
    """Replace the bench's ngspice runs; returns the list of calls made."""
    calls = []

    def run_carry(corner, period=ring_dac.CARRY_PERIOD, codes=ring_dac.CARRY_CODES):
        calls.append(("carry", codes))
        f = carry_hz if codes == ring_dac.CARRY_CODES else 251e6
        plain = np.linspace(1, 5, 5) * PS
        return [-plain / 16, plain / 16, plain], f, f * (1 - 16 * 0.0006), 2.5e-4, 3 * PS

    def run_static(corner, codes=None):
        calls.append(("static", codes))
        chosen = codes or ring_dac.static_codes()
        return ({c: 16e-6 + c * LSB for c in chosen}, {c: 0.0 for c in chosen})

    def run_slow(corner, period=ring_dac.SLOW_PERIOD):
        calls.append(("slow", period))
        if slow_first and len([c for c in calls if c[0] == "slow"]) == 1:
            raise ring_dac.TooSlow("short", slow_first)
        return 60e6

    def run_fast(corner, period=ring_dac.FAST_PERIOD):
        return 345e6, 310e6, 2.1 * NS, 1, 0.3 * NS, 2.7e-4

    emitted = {}
    monkeypatch.setattr(ring_dac, "run_carry", run_carry)
    monkeypatch.setattr(ring_dac, "run_static", run_static)
    monkeypatch.setattr(ring_dac, "run_slow", run_slow)
    monkeypatch.setattr(ring_dac, "run_fast", run_fast)
    monkeypatch.setattr(ring_dac.spicerun, "emit", emitted.update)
    return calls, emitted


def test_bench_near_target_runs_each_deck_once(monkeypatch):
    calls, emitted = stand_in_runs(monkeypatch, 248e6)
    ring_dac.bench(None)
    assert calls.count(("carry", (511, 512, 511, 495))) == 1
    assert len(calls) == 3
    assert emitted["phase_hit_ps"] == pytest.approx(0.0, abs=1e-9)
    assert emitted["lsb_pct"] == pytest.approx(0.06, rel=0.01)
    assert emitted["f_max_mhz"] == pytest.approx(345.0)
    assert emitted["f_lock_max_mhz"] == pytest.approx(310.0)


def test_bench_off_target_moves_the_carry_and_retries_a_slow_ring(monkeypatch):
    calls, emitted = stand_in_runs(monkeypatch, 200e6, slow_first=20 * NS)
    ring_dac.bench(None)
    assert ("carry", (831, 832, 831, 815)) in calls
    assert ("static", [815, 831, 832]) in calls
    assert [c[1] for c in calls if c[0] == "slow"] == pytest.approx(
        [ring_dac.SLOW_PERIOD, 20 * NS * (1 + ring_dac.MARGIN / 4)])
    assert emitted["f_carry_mhz"] == pytest.approx(251.0)
    assert emitted["f_min_mhz"] == pytest.approx(60.0)


def test_bench_fails_when_no_boundary_reaches_the_target(monkeypatch):
    calls, _ = stand_in_runs(monkeypatch, 200e6)

    def far(corner, period=ring_dac.CARRY_PERIOD, codes=ring_dac.CARRY_CODES):
        calls.append(("carry", codes))
        plain = np.linspace(1, 5, 5) * PS
        return [-plain / 16, plain / 16, plain], 200e6, 199e6, 2.5e-4, 3 * PS

    monkeypatch.setattr(ring_dac, "run_carry", far)
    with pytest.raises(spicerun.SpiceError):
        ring_dac.bench(None)
