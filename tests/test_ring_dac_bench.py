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


def test_netlist_clocks_the_dac_on_ph0_or_the_bench():
    running = ring_dac.netlist(1.8, 511, toggle_p=True)
    assert "XDAC   iref ph0 p b0" in running
    assert "XTGL   ph0 pnext" in running
    held = ring_dac.netlist(1.8, 0, hold=True, clock=[1 * NS, 40 * NS])
    assert "Ven    enx    vss    0" in held
    assert "XDAC   iref ck p b0" in held
    assert "Vck    ckx    vss    pwl(0 0 1.0000n 0 1.0800n {vdd}" in held


def test_launcher_drives_its_lines_and_nothing_else():
    logic, starts = ring_dac.carry_logic()
    body = ring_dac.netlist(1.8, 511, logic=logic, starts=starts)
    # launched lines lose their own sources, the others keep them
    assert "Vb1 " not in body and "Vu7 " not in body
    assert "Vu6    u6x  vss    {vdd}" in body and "Vu8    u8x  vss    0" in body
    assert "Rb3    lb1q   b3  1000" in body
    assert "XLlu7   ph3 lu7s" in body and "XLlb0   ph2 lb0s" in body
    assert starts == [("lb0", 1), ("lb1", 1), ("lu7", 0)]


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
    assert {0, 1, 2, 31, 32, 63, 64, 510, 511, 512, 959, 960, 1023} <= set(codes)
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
    assert ring_dac.carry_hit(up, plain, -1.0) < 0.01 * PS
    assert ring_dac.carry_hit(down, plain, 1.0) < 0.01 * PS


@pytest.mark.parametrize("size", [3 * PS, -3 * PS])
def test_carry_hit_known_blip(size):
    blip = {1: size, 2: size * 0.5, 3: size * 0.25}
    edges = stepped_edges([10, 24, 38], [-2 * PS, 2 * PS, 2 * PS], blip=blip)
    up, _, plain = (ring_dac.response(edges, e, 8) for e in (10, 24, 38))
    assert ring_dac.carry_hit(up, plain, -1.0) == pytest.approx(abs(size), rel=0.02)


def test_carry_hit_wrong_scale_sign_shows():
    edges = stepped_edges([10, 24, 38], [-2 * PS, 2 * PS, 2 * PS])
    up, _, plain = (ring_dac.response(edges, e, 8) for e in (10, 24, 38))
    # a swapped sign doubles the trend instead of cancelling it
    assert ring_dac.carry_hit(up, plain, 1.0) == pytest.approx(
        2 * 2 * PS * lag(8), rel=0.02)


def test_carry_hit_rejects_bad_inputs():
    with pytest.raises(spicerun.SpiceError):
        ring_dac.carry_hit([1 * PS, 2 * PS], [1 * PS], -1.0)
    with pytest.raises(spicerun.SpiceError):
        ring_dac.carry_hit([1 * PS], [1 * PS], 10.0)


def test_step_scales_from_static_currents():
    currents = {510: 40.80e-6, 511: 40.85e-6, 512: 40.91e-6}
    up, down = ring_dac.step_scales(currents)
    assert up == pytest.approx(-1.2)
    assert down == pytest.approx(1.2)
    with pytest.raises(spicerun.SpiceError):
        ring_dac.step_scales({510: 40.9e-6, 511: 40.85e-6, 512: 40.91e-6})
    with pytest.raises(spicerun.SpiceError):
        ring_dac.step_scales({511: 40.85e-6, 512: 40.91e-6})


def test_event_edge_is_the_last_edge_before_the_change():
    assert ring_dac.event_edge(EDGES, EDGES[3] + 0.4 * NS) == 3
    with pytest.raises(spicerun.SpiceError):
        ring_dac.event_edge(EDGES, EDGES[0] - 1 * NS)


def test_lsb_centre_from_one_and_two_points():
    currents = {c: 16e-6 + c * LSB for c in ring_dac.static_codes()}
    # as the current to the 0.7: 200 MHz at 41.55 uA asks for 57.16 uA
    assert ring_dac.lsb_centre([(511, 200e6)], currents) == 823
    # a line through two points: 100 codes gave 30 MHz, 20 MHz more asks for 67 codes
    assert ring_dac.lsb_centre([(511, 200e6), (711, 230e6)], currents) == 844
    assert ring_dac.lsb_centre([(711, 230e6), (511, 200e6)], currents) == 844
    with pytest.raises(spicerun.SpiceError):
        ring_dac.lsb_centre([(511, 200e6), (711, 200e6)], currents)
    falling = {c: 60e-6 - c * LSB for c in ring_dac.static_codes()}
    with pytest.raises(spicerun.SpiceError):
        ring_dac.lsb_centre([(511, 200e6)], falling)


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
