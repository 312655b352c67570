# ------------------------------------------------------------------------------
# test_measure.py   known-answer tests of the bench measurements
# ------------------------------------------------------------------------------
import subprocess
from pathlib import Path

import numpy as np
import pytest

import measure
from measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"

UI   = 500e-12
T    = 8 * UI
VDRV = 0.25
RAMP = 60e-12
T0   = 5e-9


# ------------------------------------------------------------------------------
# Synthetic lane waveforms
# ------------------------------------------------------------------------------

def nrz(periods=40, rise=0.0, fall=0.0, late=None, high=None, low=None, delay=0.0):
    """PRBS7 data and its forwarded clock as piecewise-linear waveforms.

    Bit i of the sequence starts at T0 + delay + i UI, and the data runs one
    clock period beyond the clocked span on both sides.  Rising transitions
    are RISE late, falling ones FALL early, rising transitions into UI
    position k are late[k] later still, and ones (zeros) at position k settle
    at high[k] (low[k]).  The clock rises through vdrv/2 at T0 + n T.
    """
    late, high, low = late or {}, high or {}, low or {}
    pattern = measure.prbs7(measure.PRBS7_PERIOD, measure.PRBS7_SEED)
    index = np.arange(-8, 8 * periods + 8)
    bits = pattern[index % measure.PRBS7_PERIOD]
    levels = np.where(bits, [high.get(i % 8, VDRV) for i in index],
                      [low.get(i % 8, 0.0) for i in index])

    knots_t = [T0 + delay + index[0] * UI - UI]
    knots_v = [levels[0]]
    for j in range(1, index.size):
        if levels[j] == levels[j - 1]:
            continue
        start = T0 + delay + index[j] * UI
        if bits[j] > bits[j - 1]:
            shift = rise + late.get(index[j] % 8, 0.0)
        elif bits[j] < bits[j - 1]:
            shift = -fall
        else:
            shift = 0.0
        knots_t += [start + shift - RAMP / 2, start + shift + RAMP / 2]
        knots_v += [levels[j - 1], levels[j]]
    end = T0 + delay + index[-1] * UI + 2 * UI
    knots_t.append(end)
    knots_v.append(levels[-1])

    clock_t, clock_v = [0.0], [0.0]
    for n in range(periods):
        edge = T0 + n * T
        clock_t += [edge - RAMP / 2, edge + RAMP / 2, edge + T / 2 - RAMP / 2,
                    edge + T / 2 + RAMP / 2]
        clock_v += [0.0, VDRV, VDRV, 0.0]

    t = np.union1d(np.arange(knots_t[0], end, 5e-12), np.array(knots_t))
    return t, np.interp(t, clock_t, clock_v), np.interp(t, knots_t, knots_v)


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def test_wrdata_reads_ngspice_ramp():
    wave = measure.read_wrdata(CASES / "measure_wrdata_single.txt", ["V(A)", "i(v1)"])
    assert set(wave) == {"time", "V(A)", "i(v1)"}
    assert wave["time"].size == 59
    assert wave["time"][-1] == pytest.approx(1e-9)
    assert np.allclose(wave["V(A)"], wave["time"] * 1e9, atol=1e-9)
    assert np.allclose(wave["i(v1)"], -wave["V(A)"] / 1e3, atol=1e-12)


@pytest.mark.parametrize("case, cause", [("measure_wrdata_double.txt", "wr_singlescale"),
                                         ("measure_wrdata_plain.txt", "wr_vecnames"),
                                         ("measure_wrdata_short.txt", "numdgt")])
def test_wrdata_rejects_other_layouts(case, cause):
    with pytest.raises(MeasureError, match=cause):
        measure.read_wrdata(CASES / case, ["v(a)"])


def test_wrdata_missing_file_and_column(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(a)"])
    with pytest.raises(MeasureError, match="no column"):
        measure.read_wrdata(CASES / "measure_wrdata_single.txt", ["v(b)"])


def garble_fields(lines):
    lines[5] = " ".join(lines[5].split()[:-1])


def garble_text(lines):
    lines[5] = lines[5].replace("e-04", "e-O4", 1)
    assert "e-O4" in lines[5]


def garble_nan(lines):
    fields = lines[5].split()
    lines[5] = " ".join(fields[:1] + ["nan"] + fields[2:])


def garble_underscore(lines):
    fields = lines[5].split()
    lines[5] = " ".join(fields[:1] + ["1_0"] + fields[2:])


def garble_time(lines):
    lines[5], lines[6] = lines[6], lines[5]


def garble_blank(lines):
    lines.insert(7, "")


def garble_twice(lines):
    lines[0] = " time v(a) v(a)"


def garble_rows(lines):
    del lines[2:]


@pytest.mark.parametrize("garble", [garble_fields, garble_text, garble_nan,
                                    garble_underscore, garble_time, garble_blank,
                                    garble_twice, garble_rows])
def test_wrdata_rejects_garbled(tmp_path, garble):
    lines = (CASES / "measure_wrdata_single.txt").read_text().splitlines()
    garble(lines)
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["v(a)"])


def test_wrdata_rejects_empty(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["v(a)"])


# ------------------------------------------------------------------------------
# Edges and PRBS7
# ------------------------------------------------------------------------------

def test_crossings_rise_and_fall():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25e-9])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([2.75e-9])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([0.5e-9])


def test_crossings_sample_at_level_counts_below():
    t = np.arange(5) * 1e-9
    v = np.array([1.0, 0.5, 1.0, 0.5, 0.0])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([1e-9, 3e-9])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([1e-9])


def test_crossings_bad_input():
    t = np.arange(4) * 1e-9
    with pytest.raises(MeasureError):
        measure.crossings(t, [0, 1, 0, 1], 0.5, "up")
    with pytest.raises(MeasureError):
        measure.crossings(t, [0, 1, np.nan, 1], 0.5, "rise")
    with pytest.raises(MeasureError):
        measure.crossings(t[::-1], [0, 1, 0, 1], 0.5, "rise")
    with pytest.raises(MeasureError):
        measure.crossings(t, [0, 1, 0], 0.5, "rise")


def test_prbs7_sequence():
    bits = measure.prbs7(254, 0x7F)
    assert bits[:14].tolist() == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    n = np.arange(7, 254)
    assert np.array_equal(bits[n], bits[n - 6] ^ bits[n - 7])
    with pytest.raises(MeasureError):
        measure.prbs7(10, 0)


# ------------------------------------------------------------------------------
# Receiver, alignment and training
# ------------------------------------------------------------------------------

def test_receiver_returns_bits_in_order():
    t, clk, data = nrz(rise=40e-12, fall=20e-12)
    bits = measure.prbs7(8 * 40, measure.PRBS7_SEED)
    found = measure.receiver(t, clk, data, VDRV, UI / 2)
    assert np.array_equal(found, bits)
    given = measure.receiver(t, clk, data, VDRV, UI / 2, T=T)
    assert np.array_equal(given, bits)


def test_receiver_needs_a_clock():
    t, clk, data = nrz()
    with pytest.raises(MeasureError):
        measure.receiver(t, np.zeros_like(t), data, VDRV, UI / 2)


def glitch(t, clk, at):
    """The clock with a 40 ps spike through vdrv/2 at time AT."""
    return np.where(np.abs(t - at) < 20e-12, np.where(clk > VDRV / 2, 0.0, VDRV), clk)


@pytest.mark.parametrize("at", [T0 + 12 * T + T / 4, T0 + 12 * T + 3 * T / 4])
def test_receiver_rejects_extra_clock_edge(at):
    t, clk, data = nrz()
    with pytest.raises(MeasureError, match="after the one before"):
        measure.receiver(t, glitch(t, clk, at), data, VDRV, UI / 2)
    with pytest.raises(MeasureError, match="after the one before"):
        measure.receiver(t, glitch(t, clk, at), data, VDRV, UI / 2, T=T)


def test_receiver_rejects_missing_clock_edge():
    t, clk, data = nrz()
    gap = (t > T0 + 12 * T - T / 4) & (t < T0 + 12 * T + T / 4)
    with pytest.raises(MeasureError, match="after the one before"):
        measure.receiver(t, np.where(gap, 0.0, clk), data, VDRV, UI / 2, T=T)


def test_prbs_start_quarter_ui_before_first_rise():
    t = np.array([0.0, 10e-9, 10.06e-9, 20e-9])
    v = np.array([0.0, 0.0, VDRV, VDRV])
    start = measure.prbs_start(t, v, VDRV, T)
    assert start == pytest.approx(10.03e-9 - T / 32, abs=1e-15)


def test_prbs_start_takes_the_first_of_two_rises():
    t = np.array([0.0, 4e-9, 4.1e-9, 6e-9, 6.1e-9, 9e-9, 9.1e-9])
    v = np.array([0.0, 0.0, VDRV, VDRV, 0.0, 0.0, VDRV])
    assert measure.prbs_start(t, v, VDRV, T) == pytest.approx(4.05e-9 - T / 32, abs=1e-15)


def test_prbs_start_skips_rises_before_after():
    t = np.array([0.0, 4e-9, 4.1e-9, 6e-9, 6.1e-9, 9e-9, 9.1e-9])
    v = np.array([0.0, 0.0, VDRV, VDRV, 0.0, 0.0, VDRV])
    assert measure.prbs_start(t, v, VDRV, T, after=5e-9) == pytest.approx(9.05e-9 - T / 32,
                                                                          abs=1e-15)
    with pytest.raises(MeasureError):
        measure.prbs_start(t, v, VDRV, T, after=9.2e-9)


def test_prbs_start_needs_a_rise_and_a_period():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        measure.prbs_start(t, np.zeros(11), VDRV, T)
    with pytest.raises(MeasureError):
        measure.prbs_start(t, np.linspace(0, VDRV, 11), VDRV, 0.0)


def test_align_shift_and_errors():
    stream = measure.prbs7(300, measure.PRBS7_SEED)[17:].copy()
    assert measure.align(stream) == (283, 0, 17, False)
    stream[[5, 90, 200]] ^= 1
    assert measure.align(stream) == (283, 3, 17, False)


def test_align_inverted_counts_all():
    stream = 1 - measure.prbs7(300, measure.PRBS7_SEED)[40:]
    stream[[3, 8]] ^= 1
    result = measure.align(stream)
    assert result.inverted
    assert result.errors == result.compared == 260


def test_align_needs_enough_bits():
    with pytest.raises(MeasureError):
        measure.align(measure.prbs7(126, measure.PRBS7_SEED))
    with pytest.raises(MeasureError):
        measure.align(np.full(200, 2))


@pytest.mark.parametrize("rise, fall", [(40e-12, 20e-12), (20e-12, 40e-12)])
def test_train_offset_centres_eye(rise, fall):
    t, clk, data = nrz(rise=rise, fall=fall)
    training = measure.train_offset(t, clk, data, VDRV)
    assert training.errors == 0
    assert training.offset == pytest.approx((UI + rise - fall) / 2, abs=2e-12)
    assert training.span == pytest.approx(UI - rise - fall, abs=2e-12)


def test_train_offset_wraps_around():
    t, clk, data = nrz(rise=30e-12, fall=10e-12, delay=UI / 2 - 15e-12)
    training = measure.train_offset(t, clk, data, VDRV)
    centre = (UI / 2 - 15e-12 + (UI + 20e-12) / 2) % UI
    distance = abs((training.offset - centre + UI / 2) % UI - UI / 2)
    assert distance < 2e-12
    assert training.span == pytest.approx(UI - 40e-12, abs=2e-12)


def test_train_offset_closed_eye_reports_errors():
    t, clk, data = nrz()
    stuck = np.where(t > T0 + 100 * UI, 0.0, data)
    training = measure.train_offset(t, clk, stuck, VDRV)
    assert training.errors > 0


# ------------------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------------------

def fold(**shape):
    t, clk, data = nrz(**shape)
    edges = measure.crossings(t, clk, VDRV / 2, "rise")
    offset = (UI + shape.get("rise", 0.0) - shape.get("fall", 0.0)) / 2
    return measure.eye(t, data, edges, T, VDRV, offset)


def test_eye_clean():
    result = fold(rise=40e-12, fall=20e-12)
    assert result.width_ui == pytest.approx(0.88, abs=0.005)
    assert result.height_mv == pytest.approx(250.0, abs=0.5)
    assert result.periods == 40


@pytest.mark.parametrize("late, worst, width", [
    ({2: 30e-12, 5: 60e-12}, 5, 0.76),
    ({2: 60e-12, 5: 30e-12}, 2, 0.76),
])
def test_eye_width_worst_position(late, worst, width):
    result = fold(rise=40e-12, fall=20e-12, late=late)
    assert result.worst_width == worst
    assert result.width_ui == pytest.approx(width, abs=0.005)
    other = 7 - worst
    assert result.widths_ui[other] == pytest.approx(0.82, abs=0.005)
    assert result.widths_ui[0] == pytest.approx(0.88, abs=0.005)


@pytest.mark.parametrize("high, low, worst, height", [
    ({3: VDRV - 0.020}, {6: 0.035}, 6, 215.0),
    ({3: VDRV - 0.035}, {6: 0.020}, 3, 215.0),
])
def test_eye_height_worst_position(high, low, worst, height):
    result = fold(high=high, low=low)
    assert result.worst_height == worst
    assert result.height_mv == pytest.approx(height, abs=0.5)
    assert result.heights_mv[9 - worst] == pytest.approx(230.0, abs=0.5)
    assert result.heights_mv[0] == pytest.approx(250.0, abs=0.5)


def test_eye_needs_both_values():
    t, clk, data = nrz()
    edges = measure.crossings(t, clk, VDRV / 2, "rise")
    with pytest.raises(MeasureError):
        measure.eye(t, np.full_like(t, VDRV), edges, T, VDRV, UI / 2)
    with pytest.raises(MeasureError):
        measure.eye(t, data, edges[:0], T, VDRV, UI / 2)
    with pytest.raises(MeasureError, match="after the one before"):
        measure.eye(t, data, np.sort(np.append(edges, edges[5] + T / 2)), T, VDRV, UI / 2)
    with pytest.raises(MeasureError, match="after the one before"):
        measure.eye(t, data, np.delete(edges, 5), T, VDRV, UI / 2)


RC_DECK = """measure eye through a first-order far end
Vdata dsrc 0 PWL({data})
Vclk csrc 0 PWL({clock})
Rdata dsrc dfar 125
Cdata dfar 0 2p
Rclk csrc cfar 125
Cclk cfar 0 2p
.control
set num_threads=1
tran 1p {stop} 0 4p
set wr_singlescale
set wr_vecnames
set numdgt=17
wrdata far.txt v(dfar) v(cfar)
.endc
.end
"""


def rc_response(t, knots_t, knots_v, tau):
    """First-order response of a piecewise-linear source, summed ramp by ramp."""
    out = np.full_like(t, knots_v[0])
    for j in range(1, len(knots_t)):
        slope = (knots_v[j] - knots_v[j - 1]) / (knots_t[j] - knots_t[j - 1])
        for start, sign in ((knots_t[j - 1], 1.0), (knots_t[j], -1.0)):
            age = np.clip(t - start, 0.0, None)
            out += sign * slope * (age - tau * (1 - np.exp(-age / tau)))
    return out


def test_eye_of_ngspice_rc_far_end(tmp_path):
    periods = 24
    bits = measure.prbs7(8 * (periods + 2), measure.PRBS7_SEED)
    data_t, data_v = [0.0], [0.0]
    for i in range(1, bits.size):
        if bits[i] != bits[i - 1]:
            data_t += [T0 + i * UI - 25e-12, T0 + i * UI + 25e-12]
            data_v += [bits[i - 1] * VDRV, bits[i] * VDRV]
    clock_t, clock_v = [0.0], [0.0]
    for n in range(periods + 2):
        edge = T0 + n * T
        clock_t += [edge - 25e-12, edge + 25e-12, edge + T / 2 - 25e-12, edge + T / 2 + 25e-12]
        clock_v += [0.0, VDRV, VDRV, 0.0]
    stop = T0 + (periods + 2) * T

    def pwl(knots_t, knots_v):
        return "\n+ ".join(f"{a:.6e} {b:.6e}" for a, b in zip(knots_t, knots_v))

    (tmp_path / "rc.sp").write_text(RC_DECK.format(
        data=pwl(data_t, data_v), clock=pwl(clock_t, clock_v), stop=f"{stop:.6e}"))
    run = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    wave = measure.read_wrdata(tmp_path / "far.txt", ["v(dfar)", "v(cfar)"])

    # simulated far end against the closed form
    t, dfar, cfar = wave["time"], wave["v(dfar)"], wave["v(cfar)"]
    tau = 125 * 2e-12
    assert np.max(np.abs(dfar - rc_response(t, data_t, data_v, tau))) < 2e-3

    keep = t > T0 + T
    training = measure.train_offset(t[keep], cfar[keep], dfar[keep], VDRV)
    found = measure.receiver(t[keep], cfar[keep], dfar[keep], VDRV, training.offset)
    result = measure.align(found)
    assert (result.compared, result.errors, result.inverted) == (8 * (periods + 1), 0, False)
    edges = measure.crossings(t[keep], cfar[keep], VDRV / 2, "rise")
    simulated = measure.eye(t[keep], dfar[keep], edges, T, VDRV, training.offset)

    fine = np.arange(T0 + T, stop, 1e-12)
    exact = measure.eye(fine, rc_response(fine, data_t, data_v, tau), edges, T, VDRV,
                        training.offset)
    assert 0.6 < exact.width_ui < 0.95
    assert simulated.width_ui == pytest.approx(exact.width_ui, abs=0.01)
    assert simulated.height_mv == pytest.approx(exact.height_mv, abs=2.0)


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

def test_energy_known_power():
    t = np.linspace(0.0, 8e-9, 8001)
    currents = {"vdd": -1e-3 * (1 + np.sin(2 * np.pi * t / T)), "vdrv": np.full_like(t, -2e-3)}
    voltages = {"vdd": 1.8, "vdrv": np.full_like(t, 0.25)}
    result = measure.energy(t, currents, voltages, 2e-9, 6e-9, 2e9, period=T)
    assert result.power_mw["vdd"] == pytest.approx(1.8, rel=1e-4)
    assert result.power_mw["vdrv"] == pytest.approx(0.5, rel=1e-4)
    assert result.pj_per_bit == pytest.approx(2.3e-3 / 2e9 * 1e12, rel=1e-4)


def test_energy_absorbed_power_is_negative():
    t = np.linspace(0.0, 4e-9, 401)
    result = measure.energy(t, {"vdrv": np.full_like(t, 1e-3)}, {"vdrv": 0.25},
                            0.0, 4e-9, 2e9)
    assert result.power_mw["vdrv"] == pytest.approx(-0.25)
    assert result.pj_per_bit == pytest.approx(-0.125)


def test_energy_bad_window():
    t = np.linspace(0.0, 8e-9, 801)
    current = {"vdd": np.full_like(t, -1e-3)}
    with pytest.raises(MeasureError):
        measure.energy(t, current, {"vdd": 1.8}, 1e-9, 6e-9, 2e9, period=T)
    with pytest.raises(MeasureError):
        measure.energy(t, current, {"vdd": 1.8}, 1e-9, 9e-9, 2e9)
    with pytest.raises(MeasureError):
        measure.energy(t, current, {"vdrv": 0.25}, 0.0, 4e-9, 2e9)
    with pytest.raises(MeasureError):
        measure.energy(t, {"vdd": np.full(10, -1e-3)}, {"vdd": 1.8}, 0.0, 4e-9, 2e9)


NGSPICE_DECK = """measure energy from ngspice source currents
V1 vdd 0 1.8
R1 vdd 0 1.8k
V2 vdrv 0 PULSE(0 0.25 0 100p 100p 1.9n 4n)
R2 vdrv 0 250
.control
set num_threads=1
tran 10p 12n 0 10p
set wr_singlescale
set wr_vecnames
set numdgt=17
wrdata supplies.txt v(vdd) i(V1) v(vdrv) i(V2)
.endc
.end
"""


def test_energy_from_ngspice_run(tmp_path):
    (tmp_path / "supplies.sp").write_text(NGSPICE_DECK)
    run = subprocess.run(["ngspice", "-b", "supplies.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    names = ["v(vdd)", "i(V1)", "v(vdrv)", "i(V2)"]
    wave = measure.read_wrdata(tmp_path / "supplies.txt", names)
    assert wave["i(V1)"][-1] == pytest.approx(-1e-3, rel=1e-6)
    result = measure.energy(wave["time"], {"vdd": wave["i(V1)"], "vdrv": wave["i(V2)"]},
                            {"vdd": wave["v(vdd)"], "vdrv": wave["v(vdrv)"]},
                            4e-9, 12e-9, 2e9, period=T)
    pulse = 0.25 ** 2 / 250 * (1.9e-9 + 2 * 100e-12 / 3) / 4e-9
    assert result.power_mw["vdd"] == pytest.approx(1.8, rel=1e-6)
    assert result.power_mw["vdrv"] == pytest.approx(pulse * 1e3, rel=2e-3)
    assert result.pj_per_bit == pytest.approx((1.8e-3 + pulse) / 2e9 * 1e12, rel=1e-3)


# ------------------------------------------------------------------------------
# Phase spacing
# ------------------------------------------------------------------------------

def phase_edges(shift, period=4.2e-9, periods=6):
    n = np.arange(periods)
    return [1e-9 + n * period + k * period / 8 + shift.get(k, 0.0) for k in range(8)]


@pytest.mark.parametrize("shift, worst, error", [
    ({3: 20e-12, 4: 50e-12}, 4, -50e-12),
    ({3: 50e-12, 4: 20e-12}, 2, 50e-12),
])
def test_spacing_worst_index(shift, worst, error):
    result = measure.spacing(phase_edges(shift))
    assert result.period == pytest.approx(4.2e-9, rel=1e-9)
    assert result.worst == worst
    assert result.error[worst] == pytest.approx(error, abs=1e-15)
    assert result.spread == pytest.approx(50e-12, abs=1e-15)
    assert result.error[2] == pytest.approx(shift[3], abs=1e-15)
    assert result.error[0] == pytest.approx(0.0, abs=1e-15)
    assert result.error.sum() == pytest.approx(0.0, abs=1e-15)
    assert result.chains == 5


def test_spacing_wraps_to_next_ph0():
    result = measure.spacing(phase_edges({7: 30e-12}))
    assert result.error[6] == pytest.approx(30e-12, abs=1e-15)
    assert result.error[7] == pytest.approx(-30e-12, abs=1e-15)


def test_spacing_ignores_early_edges():
    edges = phase_edges({})
    edges[5] = np.concatenate(([0.2e-9], edges[5]))
    result = measure.spacing(edges)
    assert result.spread == pytest.approx(0.0, abs=1e-15)


def test_spacing_bad_input():
    edges = phase_edges({})
    with pytest.raises(MeasureError):
        measure.spacing(edges[:7])
    with pytest.raises(MeasureError):
        measure.spacing(phase_edges({}, periods=2))
    with pytest.raises(MeasureError):
        measure.spacing(phase_edges({4: 4.5e-9}))
    garbled = list(edges)
    garbled[2] = np.where(np.arange(6) == 3, np.nan, edges[2])
    with pytest.raises(MeasureError):
        measure.spacing(garbled)
