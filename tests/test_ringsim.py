# ------------------------------------------------------------------------------
# test_ringsim.py   code lines, edge reading and trim solving of ringsim
# ------------------------------------------------------------------------------
import pytest

import ringsim
import spicerun

PS = 1e-12
VDD = 1.8


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def rises(period, edges, start=40e-9, cycles=ringsim.CYCLES, lead=None, run=0):
    """Measured-figure dict for phases at EDGES (s after ph0) of PERIOD.

    LEAD moves the first measured rise of each phase before ph0's first rise,
    as when a phase's previous edge falls just after the settling time.
    """
    values = {"hold_n0": 0.0, "hold_n4": VDD, "iring": -1e-3, "ibuf": -0.5e-3,
              "victl": 0.7}
    for k, offset in enumerate(edges):
        first = start + offset
        if lead is not None and k in lead:
            first -= period
        for j in range(1, cycles + 3):
            values[f"r{k}_{j}"] = first + (j - 1) * period
    return {f"x{run}_{name}": v for name, v in values.items()}


EVEN = [k * 500 * PS for k in range(8)]


# ------------------------------------------------------------------------------
# Code lines
# ------------------------------------------------------------------------------

def test_dac_levels_split_binary_and_thermometer():
    binary, unary = ringsim.dac_levels(3 * 64 + 5)
    assert binary == [1, 0, 1, 0, 0, 0]
    assert unary == [1, 1, 1] + [0] * 12
    assert ringsim.dac_levels(1023) == ([1] * 6, [1] * 15)
    assert ringsim.dac_levels(0) == ([0] * 6, [0] * 15)


@pytest.mark.parametrize("code", [-1, 1024, 2.5])
def test_dac_levels_reject_bad_code(code):
    with pytest.raises(ValueError):
        ringsim.dac_levels(code)


def test_trim_levels_lsb_first():
    assert ringsim.trim_levels(32) == [0, 0, 0, 0, 0, 1]
    assert ringsim.trim_levels(1) == [1, 0, 0, 0, 0, 0]
    with pytest.raises(ValueError):
        ringsim.trim_levels(64)


def test_netlist_places_trims_by_node():
    trims = [0, 1, 2, 3, 4, 5, 6, 63]
    lines = ringsim.netlist(iout=50e-6, trims=trims).splitlines()
    assert "Vt1_0  t1_0   vss    {vdd}" in lines
    assert "Vt1_1  t1_1   vss    0" in lines
    assert "Vt3_1  t3_1   vss    {vdd}" in lines
    assert "Vt0_5  t0_5   vss    0" in lines
    assert sum(line.startswith("Vt7_") and line.endswith("{vdd}") for line in lines) == 6
    start = lines.index("XVCO   n0 n1 n2 n3 n4 n5 n6 n7 ictl en")
    assert lines[start + 3].split() == ["+", "t2_0", "t2_1", "t2_2", "t2_3", "t2_4", "t2_5"]
    assert not any(line.startswith("XDAC") for line in lines)


def test_netlist_dac_code_lines():
    lines = ringsim.netlist(code=3 * 64 + 5, p=1).splitlines()
    assert "Vp     p      vss    {vdd}" in lines
    assert "Vb0    b0     vss    {vdd}" in lines
    assert "Vb1    b1     vss    0" in lines
    assert "Vu2    u2     vss    {vdd}" in lines
    assert "Vu3    u3     vss    0" in lines
    assert any(line.startswith("XDAC   iref ph0 p b0") for line in lines)


def test_control_alters_only_changed_lines():
    first = ringsim.line_levels(code=100, trims=[32] * 8)
    second = ringsim.line_levels(code=101, trims=[32] * 7 + [31])
    text = ringsim.control(VDD, [first, second])
    alters = [line for line in text.splitlines() if line.startswith("alter")]
    assert sorted(alters) == sorted([
        "alter Vb0 dc = $high",
        "alter Vt7_0 dc = $high", "alter Vt7_1 dc = $high", "alter Vt7_2 dc = $high",
        "alter Vt7_3 dc = $high", "alter Vt7_4 dc = $high", "alter Vt7_5 dc = 0"])
    assert text.count("\ntran ") == 2
    assert "meas tran x1_r7_1 when v(ph7)=0.9" in text
    names = ringsim.figures(2)
    assert "x1_victl" in names and "x0_r0_1" in names and len(names) == len(set(names))


def test_netlist_needs_one_current_source():
    with pytest.raises(ValueError):
        ringsim.netlist()
    with pytest.raises(ValueError):
        ringsim.netlist(code=100, iout=50e-6)
    with pytest.raises(ValueError):
        ringsim.netlist(code=100, trims=[32] * 7)
    with pytest.raises(ValueError):
        ringsim.netlist(code=100, p=2)


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def test_edges_even_ring():
    run = ringsim.edges_from(rises(4000 * PS, EVEN), VDD)
    assert run.period == pytest.approx(4000 * PS)
    assert run.frequency == pytest.approx(250e6)
    assert run.spacing == pytest.approx([500 * PS] * 8)
    assert run.spread() == pytest.approx(0, abs=1e-15)
    assert run.power == pytest.approx(1.8e-3)


def test_edges_known_spread_and_sign():
    edges = list(EVEN)
    edges[3] += 30 * PS          # ph3 late: ph2->ph3 long, ph3->ph4 short
    run = ringsim.edges_from(rises(4000 * PS, edges), VDD)
    assert run.spacing[2] == pytest.approx(530 * PS)
    assert run.spacing[3] == pytest.approx(470 * PS)
    assert run.spread() == pytest.approx(30 * PS)
    error = run.phase_error()
    assert error[3] == pytest.approx(30 * PS - 30 * PS / 8)
    assert error[0] == pytest.approx(-30 * PS / 8)


def test_edges_last_spacing_wraps_to_period():
    edges = list(EVEN)
    edges[7] -= 40 * PS
    run = ringsim.edges_from(rises(4000 * PS, edges), VDD)
    assert run.spacing[7] == pytest.approx(540 * PS)
    assert run.spacing[6] == pytest.approx(460 * PS)


def test_edges_skip_rises_before_ph0():
    run = ringsim.edges_from(rises(4000 * PS, EVEN, lead={5, 6, 7}), VDD)
    assert run.spacing == pytest.approx([500 * PS] * 8)


def test_edges_reject_swapped_phases():
    edges = list(EVEN)
    edges[2], edges[3] = edges[3], edges[2]
    with pytest.raises(spicerun.SpiceError):
        ringsim.edges_from(rises(4000 * PS, edges), VDD)


def test_edges_read_their_own_run():
    values = rises(4000 * PS, EVEN, run=0)
    edges = list(EVEN)
    edges[3] += 30 * PS
    values.update(rises(5000 * PS, edges, run=1))
    assert ringsim.edges_from(values, VDD, 0).spread() == pytest.approx(0, abs=1e-15)
    late = ringsim.edges_from(values, VDD, 1)
    assert late.period == pytest.approx(5000 * PS)
    assert late.spacing[2] - late.spacing[3] == pytest.approx(60 * PS)


def test_edges_reject_missing_rise():
    values = rises(4000 * PS, EVEN)
    del values["x0_r4_2"]
    with pytest.raises(KeyError):
        ringsim.edges_from(values, VDD)


def test_edges_reject_garbled_order():
    values = rises(4000 * PS, EVEN)
    values["x0_r1_3"] = values["x0_r1_2"]
    with pytest.raises(spicerun.SpiceError):
        ringsim.edges_from(values, VDD)


# ------------------------------------------------------------------------------
# Node load and trims
# ------------------------------------------------------------------------------

def fake_ac(readings, decks):
    """spicerun.run stand-in answering the node-load probe at each node."""
    def run(corner, name, body, figures):
        decks.append(body)
        node = int(name.rsplit("_n", 1)[1])
        return {"cnode": readings[node]}
    return run


def test_node_load_mean_of_cut_off_nodes(monkeypatch):
    decks = []
    readings = {0: 150e-15, 4: 160e-15}
    monkeypatch.setattr(spicerun, "run", fake_ac(readings, decks))
    assert ringsim.node_load(None, iout=50e-6) * 1e15 == pytest.approx(155.0, abs=1e-6)
    assert len(decks) == 2
    assert "Iprobe vss    n0" in decks[0] and "v(n0)" in decks[0]
    assert "Iprobe vss    n4" in decks[1] and "v(n4)" in decks[1]


@pytest.mark.parametrize("bad", [15e-15, 2e-12, -150e-15])
def test_node_load_rejects_implausible_reading(monkeypatch, bad):
    monkeypatch.setattr(spicerun, "run", fake_ac({0: 150e-15, 4: bad}, []))
    with pytest.raises(spicerun.SpiceError):
        ringsim.node_load(None, iout=50e-6)


def test_solve_trims_cancels_known_error():
    # each bank moves its own edge 3 ps a code and the other seven back evenly
    steps = [[(3 * PS if j == k else -3 * PS / 7) for k in range(8)] for j in range(8)]
    error = [5 * steps[2][k] for k in range(8)]      # bank 2 five codes high
    solved = ringsim.solve_trims(error, steps, [32] * 8)
    assert [t - solved[0] for t in solved] == [0, 0, -5, 0, 0, 0, 0, 0]
    assert abs(sum(solved) / 8 - 32) < 1


def test_solve_trims_sign_follows_error():
    steps = [[(3 * PS if j == k else -3 * PS / 7) for k in range(8)] for j in range(8)]
    late = [-PS * 30 / 7] * 8
    late[5] = 30 * PS
    early = [-e for e in late]
    assert ringsim.solve_trims(late, steps, [32] * 8)[5] < 32
    assert ringsim.solve_trims(early, steps, [32] * 8)[5] > 32


def test_solve_trims_stay_in_range():
    steps = [[(3 * PS if j == k else 0.0) for k in range(8)] for j in range(8)]
    error = [0.0] * 8
    error[1] = 1e-9
    solved = ringsim.solve_trims(error, steps, [32] * 8)
    assert min(solved) >= 0 and max(solved) <= 63


# ------------------------------------------------------------------------------
# Code search
# ------------------------------------------------------------------------------

def fake_ring(monkeypatch, mhz_of_code, calls):
    """simulate_batch() stand-in whose frequency is MHZ_OF_CODE(code)."""
    def simulate_batch(corner, name, settings, **kwargs):
        runs = []
        for code, p, trims in settings:
            calls.append(code)
            period = 1 / (mhz_of_code(code) * 1e6)
            runs.append(ringsim.RingRun(edges=[k * period / 8 for k in range(8)],
                                        period=period, spacing=[period / 8] * 8,
                                        frequency=1 / period, power=1e-3))
        return runs
    monkeypatch.setattr(ringsim, "simulate_batch", simulate_batch)


@pytest.mark.parametrize("curve, want", [
    (lambda c: 100 + 0.3 * c, 500),                  # straight
    (lambda c: 120 + 1e-4 * (c + 300) ** 2, 840),    # bent upward
    (lambda c: 400 - 2e-4 * (1100 - c) ** 2, 234),   # bent downward
])
def test_find_code_nearest(monkeypatch, curve, want):
    calls = []
    fake_ring(monkeypatch, curve, calls)
    code, run = ringsim.find_code(None, 250.0)
    assert code == want
    assert run.frequency == pytest.approx(curve(want) * 1e6)
    assert len(calls) == len(set(calls)) and len(calls) <= 14


def test_find_code_target_out_of_range(monkeypatch):
    fake_ring(monkeypatch, lambda c: 100 + 0.1 * c, [])
    with pytest.raises(spicerun.SpiceError):
        ringsim.find_code(None, 250.0)


def test_find_code_run_limit(monkeypatch):
    fake_ring(monkeypatch, lambda c: 100 + 0.3 * c, [])
    with pytest.raises(spicerun.SpiceError):
        ringsim.find_code(None, 250.0, limit=3)


def test_load_netlist_holds_en_low_and_probes_one_node():
    body = ringsim.load_netlist(4, iout=50e-6)
    assert "Ven    enx    vss    0" in body.splitlines()
    assert "pwl" not in body
    assert body.count("Iprobe") == 1 and "Iprobe vss    n4   dc 0 ac 1" in body


def test_simulate_batch_rejects_mixed_settings():
    with pytest.raises(ValueError):
        ringsim.simulate_batch(None, "x", [])
    with pytest.raises(ValueError):
        ringsim.simulate_batch(None, "x", [(100, 0, (32,) * 8), (None, 0, (32,) * 8)])
