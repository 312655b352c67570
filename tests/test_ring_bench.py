# ------------------------------------------------------------------------------
# test_ring_bench.py   node spacing and node capacitance of the ring bench
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import measure
import ring
import spicerun
from measure import MeasureError

PS    = 1e-12
FF    = 1e-15
VDD   = 1.8
T     = 4000 * PS
FIRST = 3e-9        # first n0 rise, after en at 2 ns
RAMP  = 100 * PS
CASES = Path(__file__).resolve().parent / "cases"

# spacing errors from T/8 in ps, rising and falling, each summing to zero
RISE_ERROR = (3.0, -1.0, 0.0, 6.0, -2.0, -4.0, 0.0, -2.0)
FALL_ERROR = (-2.5, 1.0, 0.0, 0.0, 2.0, -1.0, 0.5, 0.0)
# a start-up disturbance of every node in the first periods after en
STARTUP_PS = (0.0, 40.0, -30.0, 20.0, 0.0, -20.0, 10.0, 5.0)


# ------------------------------------------------------------------------------
# Synthetic ring
# ------------------------------------------------------------------------------

def ring_wave(rise_error=RISE_ERROR, fall_error=FALL_ERROR, periods=16,
              startup_periods=3, step=1 * PS):
    """Eight node waveforms with the given spacing errors, on a common grid.

    Node k rises at FIRST + p T + the sum of the rising spacings before k and
    falls half a period later with the falling spacings. The first
    STARTUP_PERIODS periods carry STARTUP_PS on every edge.
    """
    rise_at = np.cumsum([0.0] + [T / 8 + e * PS for e in rise_error[:-1]])
    fall_at = T / 2 + np.cumsum([0.0] + [T / 8 + e * PS for e in fall_error[:-1]])
    time = np.arange(0.0, FIRST + (periods + 1) * T, step)
    wave = {"time": time}
    for k in range(8):
        knots_t, knots_v = [0.0], [0.0]
        for p in range(periods):
            shift = FIRST + p * T + (STARTUP_PS[k] * PS if p < startup_periods else 0.0)
            for at, before, after in ((rise_at[k], 0.0, VDD), (fall_at[k], VDD, 0.0)):
                knots_t += [shift + at - RAMP / 2, shift + at + RAMP / 2]
                knots_v += [before, after]
        wave[f"v(n{k})"] = np.interp(time, knots_t, knots_v)
    return wave


# ------------------------------------------------------------------------------
# Node spacing
# ------------------------------------------------------------------------------

def test_rising_spacing_known_answer():
    result, window = ring.node_spacing(ring_wave(), VDD, "rise")
    assert result.dphi / PS == pytest.approx([500 + e for e in RISE_ERROR], abs=1e-3)
    assert result.period / PS == pytest.approx(4000, abs=1e-3)
    assert result.spread / PS == pytest.approx(6, abs=1e-3)
    assert result.worst == 3
    assert result.chains == ring.PERIODS
    # the window starts SETTLE_PERIODS periods after the first rise
    start = FIRST + ring.SETTLE_PERIODS * T
    assert np.array(window) / PS == pytest.approx(
        [start / PS, (start + ring.PERIODS * T) / PS], abs=1e-3)


def test_falling_spacing_is_read_from_falling_edges():
    result, _ = ring.node_spacing(ring_wave(), VDD, "fall")
    assert result.dphi / PS == pytest.approx([500 + e for e in FALL_ERROR], abs=1e-3)
    assert result.spread / PS == pytest.approx(2.5, abs=1e-3)
    assert result.worst == 0


@pytest.mark.parametrize("errors, worst, spread", [
    (RISE_ERROR, 3, 6.0),
    (RISE_ERROR[::-1], 4, 6.0),
    ((-7.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0), 0, 7.0),
    ((1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, -7.0), 7, 7.0),
])
def test_spread_picks_the_largest_error_in_either_order(errors, worst, spread):
    result, _ = ring.node_spacing(ring_wave(rise_error=errors), VDD, "rise")
    assert result.worst == worst
    assert result.spread / PS == pytest.approx(spread, abs=1e-3)


def test_start_up_is_left_out():
    wave = ring_wave(startup_periods=ring.SETTLE_PERIODS)
    settled, _ = ring.node_spacing(wave, VDD, "rise")
    assert settled.spread / PS == pytest.approx(6, abs=1e-3)
    # measured from the first edge the disturbance shows
    early, _ = ring.node_spacing(wave, VDD, "rise", settle=0)
    assert early.spread > 10 * PS


def test_too_few_periods_fail():
    with pytest.raises(MeasureError, match="crossings after en"):
        ring.node_spacing(ring_wave(periods=ring.SETTLE_PERIODS + ring.PERIODS), VDD)


def test_missing_node_fails():
    wave = ring_wave()
    del wave["v(n6)"]
    with pytest.raises(MeasureError, match="n6"):
        ring.node_spacing(wave, VDD)


def test_stuck_node_fails():
    wave = ring_wave()
    wave["v(n5)"] = np.full_like(wave["time"], VDD)
    with pytest.raises(MeasureError):
        ring.node_spacing(wave, VDD)


def test_swapped_nodes_fail():
    wave = ring_wave()
    wave["v(n2)"], wave["v(n3)"] = wave["v(n3)"], wave["v(n2)"]
    with pytest.raises(MeasureError, match="out of order"):
        ring.node_spacing(wave, VDD)


def test_nan_sample_fails():
    wave = ring_wave()
    wave["v(n1)"][5000] = np.nan
    with pytest.raises(MeasureError):
        ring.node_spacing(wave, VDD)


def test_garbled_wave_file_fails():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "ring_bench_wave_garbled.txt", ["time"] + ring.saved())


def test_mean_over_the_window():
    wave = {"time": np.array([0.0, 1.0, 2.0, 3.0]), "x": np.array([0.0, 2.0, 2.0, 8.0])}
    assert ring.mean_over(wave, "x", (1.0, 2.0)) == pytest.approx(2.0)
    assert ring.mean_over(wave, "x", (0.0, 3.0)) == pytest.approx(8.0 / 3.0)
    with pytest.raises(MeasureError):
        ring.mean_over(wave, "x", (1.2, 1.8))


# ------------------------------------------------------------------------------
# Node capacitance
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("9f", 9 * FF), ("4.5e-15", 4.5 * FF), ("1fF", 1 * FF), ("5.5F", 5.5 * FF),
    ("0.00825p", 8.25 * FF), (".5pf", 0.5e-12), ("2meg", 2e6), ("3m", 3e-3), ("7", 7.0),
])
def test_spice_number_known_answers(text, value):
    assert ring.spice_number(text) / value == pytest.approx(1, abs=1e-12)


@pytest.mark.parametrize("text", ["5.5x", "f", "", "1e-15e", "9fff", "vss"])
def test_spice_number_rejects(text):
    with pytest.raises(MeasureError):
        ring.spice_number(text)


def test_node_capacitance_known_answer():
    got = ring.node_capacitance(CASES / "ring_bench_cells.spice")
    # n0 and n4 share a 0.5 fF coupling; n1 and n3 have pieces; n3 has m=2
    want = {"n0": 5.0, "n1": 7.1, "n2": 7.2, "n3": 6.0,
            "n4": 4.0, "n5": 5.5, "n6": 8.25, "n7": 9.75}
    assert list(got) == list(want)
    for node, value in want.items():
        assert got[node] / FF == pytest.approx(value, abs=1e-9), node


def test_wire_figures_of_the_case():
    figures = ring.wire_figures(ring.node_capacitance(CASES / "ring_bench_cells.spice"))
    assert figures["node_wire_ff_n7"] == pytest.approx(9.75)
    assert figures["node_wire_ff_n4"] == pytest.approx(4.0)
    assert figures["node_wire_spread_ff"] == pytest.approx(5.75)


@pytest.mark.parametrize("values", [(1, 2, 2, 2, 2, 2, 2, 3.5), (3.5, 2, 2, 2, 2, 2, 2, 1)])
def test_wire_spread_in_either_order(values):
    figures = ring.wire_figures({f"n{k}": v * FF for k, v in enumerate(values)})
    assert figures["node_wire_spread_ff"] == pytest.approx(2.5)
    assert figures["node_wire_ff_n0"] == pytest.approx(values[0])
    assert figures["node_wire_ff_n7"] == pytest.approx(values[7])


@pytest.mark.parametrize("case, says", [
    ("ring_bench_cells_garbled.spice", "5.5x"),
    ("ring_bench_cells_open.spice", "no capacitor on n5"),
    ("ring_bench_cells_unclosed.spice", "no .ends"),
    ("ring_bench_missing.spice", "no such netlist"),
])
def test_node_capacitance_bad_netlists_fail(case, says):
    with pytest.raises(MeasureError, match=says):
        ring.node_capacitance(CASES / case)


def test_node_capacitance_needs_the_cell_and_its_ports():
    with pytest.raises(MeasureError, match="0 definitions"):
        ring.node_capacitance(CASES / "ring_bench_cells.spice", cell="ring_dac")
    with pytest.raises(MeasureError, match="no port n8"):
        ring.node_capacitance(CASES / "ring_bench_cells.spice",
                              nodes=ring.NODES + ("n8",))


# ------------------------------------------------------------------------------
# Run time
# ------------------------------------------------------------------------------

def test_analysis_seconds_from_rusage():
    text = (CASES / "ring_bench_rusage.txt").read_text()
    assert ring.analysis_seconds(text) == pytest.approx(38.411)


@pytest.mark.parametrize("text", ["", "Total elapsed time (seconds) = 40.2\n",
                                  "Total analysis time (seconds) = 1.0\n" * 2,
                                  "Total analysis time (seconds) = 1.0.3\n"])
def test_analysis_seconds_missing_or_garbled(text):
    with pytest.raises(MeasureError):
        ring.analysis_seconds(text)


# ------------------------------------------------------------------------------
# Deck and bench
# ------------------------------------------------------------------------------

def elements(text):
    return [line.split() for line in text.splitlines()
            if line[:1].isalpha() and not line.startswith("+")]


def test_no_ideal_source_drives_the_ring():
    text = ring.netlist("/kit")
    ring_nets = ({"ictl", "en"} | set(ring.NODES)
                 | {f"t{k}_{b}" for k in range(8) for b in range(6)})
    for fields in elements(text):
        if fields[0][0] in "IiVv":
            assert not ring_nets & {fields[1].lower(), fields[2].lower()}, fields


def test_trim_lines_at_mid_code():
    drivers = {f[6]: f[1] for f in elements(ring.netlist("/kit")) if f[0].startswith("Xd_t")}
    assert len(drivers) == 48
    for k in range(8):
        # bit 5 set: its inverter's input is low
        assert [drivers[f"t{k}_{b}"] for b in range(6)] == ["vdd"] * 5 + ["vss"]


def test_run_leaves_room_for_the_measured_periods():
    needed = ring.EN_NS + (ring.SETTLE_PERIODS + ring.PERIODS + 1) * ring.PERIOD_MAX_NS
    assert ring.stop_ns() > needed


class FakeCorner:
    name = "tt_25C_1v80"
    vdd = VDD

    def __init__(self, netlist, rundir):
        self.netlist = str(netlist)
        self.rundir = rundir


def test_bench_refuses_a_garbled_netlist_before_simulating(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    corner = FakeCorner(CASES / "ring_bench_cells_garbled.spice", tmp_path)
    with pytest.raises(spicerun.SpiceError, match="5.5x"):
        ring.bench(corner)
    assert not list(tmp_path.iterdir())
