# ------------------------------------------------------------------------------
# test_ring_trim.py   segment edges, bank figures and checks of ring_trim
# ------------------------------------------------------------------------------
import shutil
from pathlib import Path

import numpy as np
import pytest

import ring_trim
import ringsim
import spicerun

PS = 1e-12
VDD = 1.8
CASES = Path(__file__).resolve().parent / "cases"

# delay into node k at mid code, and each bank's ideal LSB
BASE_PS = (483.0, 500.0, 500.0, 499.0, 501.0, 482.0, 519.0, 516.0)
LSB_PS = (3.0, 3.1, 3.2, 3.3, 3.4, 3.5, 3.6, 3.7)


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def delays(code, lsb=LSB_PS, errors=None):
    """Delay into each node at CODE, with ERRORS[k][b] in LSB on bit b."""
    result = []
    for k in range(8):
        steps = [2 ** b + (errors[k][b] if errors else 0.0) for b in range(6)]
        added = sum(s for b, s in enumerate(steps) if code >> b & 1)
        result.append((BASE_PS[k] + (added - 32) * lsb[k]) * PS)
    return result


def table_of(**kwargs):
    """Segment table: spacing k of a code is the delay into node k+1."""
    table = {}
    for _, code, *_ in ring_trim.SEGMENTS:
        d = delays(code, **kwargs)
        table[code] = [d[(k + 1) % 8] for k in range(8)]
    return table


def rise_trains(spacing, start, periods):
    """Rise times of the eight phases for the given spacings from START."""
    period = sum(spacing)
    edges = np.cumsum([0.0] + list(spacing[:-1]))
    return [start + edges[k] + period * np.arange(periods) for k in range(8)]


class FakeCorner:
    name = "tt_25C_1v80"
    vdd = VDD

    def __init__(self, rundir=None):
        self.rundir = rundir


# ------------------------------------------------------------------------------
# Spacings
# ------------------------------------------------------------------------------

def test_spacings_known_answer_from_any_phase():
    spacing = [d for d in delays(32)[1:]] + [delays(32)[0]]
    rises = rise_trains(spacing, 10e-9, 4)
    # the window opens just after ph3, so ph4 is first and ph3 closes the period
    start = rises[3][0] + 1 * PS
    got = ring_trim.spacings(rises, start, start + 5e-9)
    assert got == pytest.approx(spacing, abs=1e-18)
    assert sum(got) == pytest.approx(sum(spacing), abs=1e-18)


def test_spacings_follow_swapped_phases():
    spacing = [500 * PS] * 8
    rises = rise_trains(spacing, 10e-9, 4)
    rises[2], rises[3] = rises[3], rises[2]
    got = ring_trim.spacings(rises, 10e-9, 16e-9)
    # ph2 and ph3 exchanged: the spacing into ph3 reads a whole period less one
    assert got[2] == pytest.approx(3500 * PS)
    assert got[1] == pytest.approx(1000 * PS)


def test_spacings_average_every_period_in_the_window():
    rises = rise_trains([500 * PS] * 8, 10e-9, 4)
    # ph1 rises 10 ps late in the first period and 30 ps late in the second
    rises[1] = rises[1] + np.array([10, 30, 0, 0]) * PS
    one = ring_trim.spacings(rises, 10e-9, 14.5e-9)
    two = ring_trim.spacings(rises, 10e-9, 18.45e-9)
    assert one[0] == pytest.approx(510 * PS) and one[1] == pytest.approx(490 * PS)
    assert two[0] == pytest.approx(520 * PS) and two[1] == pytest.approx(480 * PS)
    assert two[4] == pytest.approx(500 * PS)


def test_spacings_fail_without_closing_rise():
    spacing = [500 * PS] * 8
    rises = rise_trains(spacing, 10e-9, 1)
    with pytest.raises(spicerun.SpiceError):
        ring_trim.spacings(rises, 10e-9, 20e-9)
    rises = rise_trains(spacing, 10e-9, 3)
    with pytest.raises(spicerun.SpiceError):
        ring_trim.spacings(rises, 10e-9, 13e-9)
    with pytest.raises(spicerun.SpiceError):
        ring_trim.spacings(rises[:7], 10e-9, 20e-9)


def segment_wave(scale=1.0, period_ns=ring_trim.PERIOD_NS):
    """Eight ramp trains whose spacings change at every segment of a run
    laid out for PERIOD_NS, each spacing SCALE times the table's."""
    t = np.arange(0, ring_trim.segment_starts(period_ns)[1] * 1e-9, 7 * PS)
    table = {c: [s * scale for s in spacing] for c, spacing in table_of().items()}
    starts = [s * 1e-9 for s in ring_trim.segment_starts(period_ns)[0]]
    corners = [[] for _ in range(8)]
    now, k = 5e-9, 0
    while now < t[-1] - 0.4e-9:
        corners[k] += [now - 60 * PS, now + 60 * PS, now + 200 * PS, now + 320 * PS]
        j = sum(1 for start in starts if start <= now) - 1
        code = ring_trim.SEGMENTS[max(j, 0)][1]
        now += table[code][k]
        k = (k + 1) % 8
    wave = {"time": t}
    for k in range(8):
        levels = [0.0, VDD, VDD, 0.0] * (len(corners[k]) // 4)
        wave[f"v(ph{k})"] = np.interp(t, corners[k], levels)
    return wave, table


def test_segment_spacings_from_wave():
    wave, table = segment_wave()
    got = ring_trim.segment_spacings(wave, VDD)
    for code, spacing in table.items():
        assert got[code] == pytest.approx(spacing, abs=0.01 * PS)


def test_base_segment_of_a_slow_ring_alone():
    # 25 % slow on a run laid out for the target: the base still reads
    wave, table = segment_wave(scale=1.25)
    got = ring_trim.segment_spacings(wave, VDD, names=("base",))
    assert list(got) == [32]
    assert got[32] == pytest.approx(table[32], abs=0.01 * PS)
    with pytest.raises(spicerun.SpiceError):
        ring_trim.segment_spacings(wave, VDD)
    # laid out for its own period, every segment reads
    wave, table = segment_wave(scale=1.25, period_ns=5.0)
    got = ring_trim.segment_spacings(wave, VDD, period_ns=5.0)
    for code, spacing in table.items():
        assert got[code] == pytest.approx(spacing, abs=0.01 * PS)


def test_base_segment_without_edges_fails():
    wave, _ = segment_wave()
    window = ring_trim.segment_window(1)
    inside = (wave["time"] > window[0] - 1e-9)
    wave["v(ph3)"] = np.where(inside, 0.0, wave["v(ph3)"])
    with pytest.raises(spicerun.SpiceError):
        ring_trim.segment_spacings(wave, VDD, names=("base",))


# ------------------------------------------------------------------------------
# Banks
# ------------------------------------------------------------------------------

def test_bank_figures_ideal_bank():
    banks = ring_trim.bank_figures(table_of())
    for k, bank in enumerate(banks):
        assert bank["lsb"] == pytest.approx(LSB_PS[k] * PS)
        assert bank["up"] == pytest.approx(31 * LSB_PS[k] * PS)
        assert bank["down"] == pytest.approx(32 * LSB_PS[k] * PS)
        assert bank["dnl"] == pytest.approx([0.0] * 7, abs=1e-9)
        assert bank["step_min"] == pytest.approx(1.0)


def test_bank_figures_heavy_bit_three_of_bank_five():
    errors = [[0.0] * 6 for _ in range(8)]
    errors[5][3] = 3.0
    banks = ring_trim.bank_figures(table_of(errors=errors))
    lsb = (63 + 3) * LSB_PS[5] / 63
    assert banks[5]["lsb"] == pytest.approx(lsb * PS)
    assert banks[5]["dnl"][3] == pytest.approx(11 * LSB_PS[5] / lsb - 8)
    # bank 5 is spacing 4: its neighbours read no error
    assert max(abs(d) for d in banks[4]["dnl"]) == pytest.approx(0, abs=1e-9)
    assert max(abs(d) for d in banks[6]["dnl"]) == pytest.approx(0, abs=1e-9)
    # carry 15 to 16 loses the three extra LSB of bit 3
    assert banks[5]["step_min"] == pytest.approx((16 - 15 - 3) * LSB_PS[5] / lsb)


def test_bank_figures_light_bit_five_moves_carry():
    errors = [[0.0] * 6 for _ in range(8)]
    errors[2][5] = -1.5
    banks = ring_trim.bank_figures(table_of(errors=errors))
    lsb = (63 - 1.5) * LSB_PS[2] / 63
    assert banks[2]["dnl"][6] == pytest.approx(-0.5 * LSB_PS[2] / lsb - 1)
    assert banks[2]["down"] == pytest.approx(30.5 * LSB_PS[2] * PS)
    assert banks[2]["up"] == pytest.approx(31 * LSB_PS[2] * PS)


def test_bank_figures_reject_inverted_bank():
    table = table_of()
    table[63][3], table[0][3] = table[0][3], table[63][3]
    with pytest.raises(spicerun.SpiceError):
        ring_trim.bank_figures(table)


def test_bank_figures_reject_missing_segment():
    table = table_of()
    del table[39]
    with pytest.raises(KeyError):
        ring_trim.bank_figures(table)


def test_step_min_known_answer():
    weights = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0]
    assert ring_trim.step_min(weights, 1.0) == pytest.approx(1.0)
    weights[4] = 14.5
    assert ring_trim.step_min(weights, 1.0) == pytest.approx(-0.5)
    assert ring_trim.step_min([1.0, 2.0, 4.0, 8.0, 16.0, 32.0], -0.25) == -0.25


@pytest.mark.parametrize("flip", [False, True])
def test_summary_picks_worst_in_either_order(flip):
    lsb = [3.1, 2.6, 3.9, 3.0, 3.2, 3.3, 3.4, 3.5]
    up = [90, 95, 77, 99, 88, 91, 92, 93]
    down = [96, 94, 98, 76.5, 97, 99, 95, 94]
    dnl = [[0.1] * 7 for _ in range(8)]
    dnl[6][3] = -0.8
    dnl[1][6] = 0.7
    order = range(7, -1, -1) if flip else range(8)
    banks = [{"lsb": lsb[k] * PS, "up": up[k] * PS, "down": down[k] * PS,
              "dnl": dnl[k], "step_min": 1 - k / 10} for k in order]
    worst = ring_trim.summary(banks)
    assert worst["lsb_min_ps"] == pytest.approx(2.6)
    assert worst["lsb_max_ps"] == pytest.approx(3.9)
    assert worst["range_min_ps"] == pytest.approx(76.5)
    assert worst["range_up_min_ps"] == pytest.approx(77)
    assert worst["range_down_min_ps"] == pytest.approx(76.5)
    assert worst["dnl_max_lsb"] == pytest.approx(0.8)
    assert worst["step_min_lsb"] == pytest.approx(0.3)


def test_summary_rejects_missing_bank():
    bank = {"lsb": 3 * PS, "up": 90 * PS, "down": 90 * PS, "dnl": [0.0] * 7,
            "step_min": 1.0}
    with pytest.raises(spicerun.SpiceError):
        ring_trim.summary([bank] * 7)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def start_wave(hold_n0=0.0, hold_n4=VDD, swing=VDD, dead=None):
    t = np.linspace(0, ring_trim.segment_starts()[1] * 1e-9, 20001)
    wave = {"time": t}
    en = ringsim.EN_NS * 1e-9
    for k in range(8):
        run = (VDD - swing) + swing * (np.sin(2 * np.pi * 250e6 * t + k) > 0)
        held = hold_n4 if k == 4 else hold_n0 if k == 0 else 0.0
        node = np.where(t < en, held, run)
        if k == dead:
            node = np.where(t < en, held, VDD / 2 + 0.1 * (run > VDD / 2))
        wave[f"v(n{k})"] = node
    return wave


def test_starts_when_held_and_swinging():
    assert ring_trim.starts(start_wave(), VDD) == 1


@pytest.mark.parametrize("case", [
    {"hold_n0": 0.9},             # n0 not held low
    {"hold_n4": 0.9},             # n4 not held high
    {"swing": 0.5},               # every node stuck
    {"dead": 6},                  # one node stuck
])
def test_starts_fails(case):
    assert ring_trim.starts(start_wave(**case), VDD) == 0


def test_starts_rejects_missing_node():
    wave = start_wave()
    del wave["v(n3)"]
    with pytest.raises(KeyError):
        ring_trim.starts(wave, VDD)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_netlist_drives_every_line_from_an_inverter():
    deck = ring_trim.netlist(826)
    assert "Vt" not in "".join(line[:2] for line in deck.split("\n"))
    for k in range(8):
        for b in range(6):
            assert f"Xd_t{k}_{b} dx_tb{b} vss vss vdd vdd t{k}_{b} " in deck
    # code 826: u0..u11 set, b1 b3 b4 set, and each flop's slave starts there
    assert ".ic v(xdac.xfu11.a_891_413#)={vdd}\n" in deck
    assert ".ic v(xdac.xfu12.a_891_413#)=0\n" in deck
    assert ".ic v(xdac.xfb3.a_891_413#)={vdd}\n" in deck
    assert ".ic v(xdac.xfb2.a_891_413#)=0\n" in deck
    assert ".ic v(xdac.xfp.a_891_413#)=0\n" in deck
    assert deck.count(".ic ") == 1 + ringsim.DAC_BITS + ringsim.DAC_UNARY


def test_level_sources_hold_mid_code_and_step_the_segments():
    starts, _ = ring_trim.segment_starts()
    codes = [code for _, code, *_ in ring_trim.SEGMENTS]
    # bit 5 is set at mid code (inverter input low), cleared at code 0
    five = ring_trim.level_source(5)
    assert five.startswith("Vd_tb5  dx_tb5  vss    dc 0 pwl(0 {vdd} ")
    # it is set where 32 follows 0 and cleared where 31 follows 63
    set_at = f"{starts[codes.index(32)]:.4f}n {{vdd}}"
    clear_at = f"{starts[codes.index(31)]:.4f}n 0"
    assert set_at in five and clear_at in five
    assert five.index(set_at) < five.index(clear_at)
    zero = ring_trim.level_source(0)
    assert zero.startswith("Vd_tb0  dx_tb0  vss    dc {vdd} pwl(0 {vdd} ")
    assert zero.count("n ") == 2
    assert f"{starts[codes.index(33)]:.4f}n {{vdd}}" in zero


def test_netlist_fails_on_changed_ring_deck(monkeypatch):
    plain = ringsim.netlist
    monkeypatch.setattr(ringsim, "netlist",
                        lambda **kw: plain(**kw).replace("Vt3_4", "Vx3_4"))
    with pytest.raises(spicerun.SpiceError):
        ring_trim.netlist(826)


def test_control_runs_one_transient_to_the_last_segment():
    text = ring_trim.control()
    _, stop = ring_trim.segment_starts()
    assert text.count("tran ") == 1 and f"tran 5p {stop:.4g}n" in text
    assert text.count("ac lin") == 2
    assert text.strip().endswith("rusage all\n.endc")
    starts, _ = ring_trim.segment_starts()
    assert len(starts) == len(ring_trim.SEGMENTS)
    assert all(b > a for a, b in zip(starts, starts[1:]))


def test_next_code_from_the_law_after_one_run():
    units = ring_trim.CURVE_UNITS
    assert ring_trim.next_code([(800, 250e6)]) == (800, pytest.approx(250e6))
    code, expected = ring_trim.next_code([(800, 240e6)])
    assert code == round((800 + units) * 250 / 240 - units)
    assert expected == pytest.approx(240e6 * (code + units) / (800 + units))
    assert ring_trim.next_code([(1000, 200e6)])[0] == ringsim.CODE_MAX
    assert ring_trim.next_code([(10, 400e6)])[0] == 0


@pytest.mark.parametrize("order", [0, 1])
def test_next_code_secant_after_two_runs(order):
    # 0.2 MHz a code through (800, 246 MHz), either run the later one
    runs = [(800, 246e6), (830, 252e6)]
    if order:
        runs.reverse()
    code, expected = ring_trim.next_code(runs)
    assert code == 820
    assert expected == pytest.approx(250e6)


def test_next_code_secant_not_rising_falls_back_to_the_law():
    units = ring_trim.CURVE_UNITS
    law = round((830 + units) * 250 / 252 - units)
    assert ring_trim.next_code([(800, 253e6), (830, 252e6)])[0] == law
    assert ring_trim.next_code([(830, 240e6), (830, 252e6)])[0] == law


def test_schedule_period_never_under_the_target():
    assert ring_trim.schedule_period(220e6) == pytest.approx(1e9 / 220e6)
    assert ring_trim.schedule_period(260e6) == ring_trim.PERIOD_NS
    assert ring_trim.schedule_period(-5e6) == ring_trim.PERIOD_NS
    assert ring_trim.schedule_period(float("nan")) == ring_trim.PERIOD_NS


def test_segments_follow_the_period():
    starts, stop = ring_trim.segment_starts()
    slow, slow_stop = ring_trim.segment_starts(4.4)
    assert starts[0] == slow[0] == ring_trim.FIRST_NS
    # every segment stretches with the period except its fixed settling
    for j in range(1, len(starts)):
        settle = j * ring_trim.SETTLE_NS
        assert slow[j] - ring_trim.FIRST_NS - settle == pytest.approx(
            1.1 * (starts[j] - ring_trim.FIRST_NS - settle))
    assert f"tran 5p {slow_stop:.4g}n" in ring_trim.control(4.4)
    base = [code for _, code, *_ in ring_trim.SEGMENTS].index(32)
    assert ring_trim.segment_window(base, 4.4)[0] == pytest.approx(
        (slow[base] + ring_trim.SETTLE_NS + 4.4) * 1e-9)
    assert f"{slow[base]:.4f}n" in ring_trim.level_source(5, 4.4)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def linear_ring(slope=0.2e6, at_800=246e6):
    """Frequency of a ring that rises SLOPE a code, off the current law."""
    return lambda code: at_800 + slope * (code - 800)


def fake_run(frequency_of):
    """run() stand-in: an ideal bank whose period follows FREQUENCY_OF(code).

    The wave it returns is the segment table with the frequency, and a slow
    ring's segments other than the base hold no spacing at the target's pace.
    """
    calls = []

    def run(corner, code, name="ring_trim", period_ns=ring_trim.PERIOD_NS):
        calls.append((code, period_ns))
        scale = 250e6 / frequency_of(code)
        table = {c: [s * scale for s in spacing] for c, spacing in table_of().items()}
        return {"load_n0": 155e-15, "load_n4": 157e-15}, (table, scale, period_ns)
    return run, calls


def fake_spacings(wave, vdd, period_ns=ring_trim.PERIOD_NS, names=None):
    table, scale, scheduled = wave
    if names is None and scale * ring_trim.PERIOD_NS > 1.02 * scheduled:
        raise spicerun.SpiceError("no spacing ph0 to ph1")
    return {ring_trim.SEGMENTS[j][1]: table[ring_trim.SEGMENTS[j][1]]
            for j in range(len(ring_trim.SEGMENTS))
            if names is None or ring_trim.SEGMENTS[j][0] in names}


@pytest.fixture
def bench_parts(monkeypatch):
    monkeypatch.setattr(ring_trim, "segment_spacings", fake_spacings)
    monkeypatch.setattr(ring_trim, "starts", lambda wave, vdd, period_ns: 1)

    def use(frequency_of):
        run, calls = fake_run(frequency_of)
        monkeypatch.setattr(ring_trim, "run", run)
        return calls
    return use


def test_bench_reruns_once_off_target(bench_parts, capsys):
    units = ring_trim.CURVE_UNITS
    start = ring_trim.START_CODES["tt_25C_1v80"]
    # on the current law, 240 MHz at the start code
    calls = bench_parts(lambda code: 240e6 * (code + units) / (start + units))
    ring_trim.bench(FakeCorner())
    code, expected = ring_trim.next_code([(start, 240e6)])
    assert calls[0] == (start, ring_trim.PERIOD_NS)
    assert calls[1] == (code, pytest.approx(ring_trim.schedule_period(expected)))
    assert calls[1][1] == pytest.approx(ring_trim.PERIOD_NS, abs=0.01)
    out = capsys.readouterr().out
    assert "runs = 2" in out
    assert "node_load_ff = 156" in out


def test_bench_converges_off_the_law(bench_parts, capsys):
    # a slow ring whose frequency the law overcorrects: 3 runs to the target
    calls = bench_parts(linear_ring(slope=0.25e6, at_800=230e6))
    ring_trim.bench(FakeCorner())
    codes = [code for code, _ in calls]
    assert len(codes) == 3
    assert abs(linear_ring(0.25e6, 230e6)(codes[-1]) / 250e6 - 1) <= ring_trim.FREQ_TOL
    assert "runs = 3" in capsys.readouterr().out


def test_bench_fails_when_the_code_cannot_reach(bench_parts):
    calls = bench_parts(lambda code: 200e6 + 0.01e6 * code)
    with pytest.raises(spicerun.SpiceError, match="no code within"):
        ring_trim.bench(FakeCorner())
    assert calls[-1][0] == ringsim.CODE_MAX
    assert len(calls) <= ring_trim.RUNS


def test_bench_fails_when_off_target_every_run(bench_parts):
    # a ring that jumps between 240 and 260 MHz never settles on the target
    calls = bench_parts(lambda code: 240e6 if code % 2 else 260e6)
    with pytest.raises(spicerun.SpiceError):
        ring_trim.bench(FakeCorner())
    assert len(calls) <= ring_trim.RUNS


def test_run_fails_on_garbled_wave(monkeypatch, tmp_path):
    shutil.copy(CASES / "ring_trim_wave_digits.txt", tmp_path / ring_trim.WAVE)
    monkeypatch.setattr(spicerun, "run",
                        lambda *a: {"load_n0": 1.5e-13, "load_n4": 1.5e-13})
    with pytest.raises(spicerun.SpiceError):
        ring_trim.run(FakeCorner(tmp_path), 826)


def test_run_fails_without_wave(monkeypatch, tmp_path):
    monkeypatch.setattr(spicerun, "run",
                        lambda *a: {"load_n0": 1.5e-13, "load_n4": 1.5e-13})
    with pytest.raises(spicerun.SpiceError):
        ring_trim.run(FakeCorner(tmp_path), 826)
