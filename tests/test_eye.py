# ------------------------------------------------------------------------------
# test_eye.py   statistical and PRBS7 eyes of the model
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import eye  # noqa: E402

PS    = 1e-12
VDRV  = 0.25
UI    = 500 * PS
EVEN  = np.full(8, UI)
CASES = Path(__file__).resolve().parent / "cases"


def ideal_pulse(width=UI, length=3000):
    """One window of vdrv on the 1 ps grid, no loss and no delay."""
    pulse = np.zeros(length)
    pulse[:int(round(width / PS))] = VDRV
    return pulse


def loaded_pulse(tau):
    """Far-end pulse of a one-pole path: vdrv (1 - exp(-t/tau)) up, then down."""
    t = np.arange(6000) * PS
    rise = VDRV * (1 - np.exp(-t / tau))
    fall = np.where(t >= UI, VDRV * (1 - np.exp(-(t - UI) / tau)), 0.0)
    return rise - fall


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_q_at_1e12():
    assert eye.q_of(1e-12) == pytest.approx(7.034, abs=1e-3)


def test_ideal_pulse_loses_only_jitter():
    # 1 - 2 Q sigma / UI = 1 - 2 * 7.034 * 4 / 500
    result = eye.statistical_eye(ideal_pulse(), VDRV, EVEN)
    assert result.width_ui == pytest.approx(1 - 2 * 7.0345 * 4 / 500, abs=0.004)
    assert result.spread == pytest.approx(0.0, abs=1e-15)


def test_twice_the_jitter():
    single = eye.statistical_eye(ideal_pulse(), VDRV, EVEN, rj_rms=4 * PS)
    double = eye.statistical_eye(ideal_pulse(), VDRV, EVEN, rj_rms=8 * PS)
    assert double.width_ui == pytest.approx(1 - 2 * 7.0345 * 8 / 500, abs=0.004)
    assert single.width_ui - double.width_ui == pytest.approx(2 * 7.0345 * 4 / 500, abs=0.002)


def test_spread_narrows_the_short_bit():
    # bit 2 is 20 ps short and bit 1 20 ps long: the short one sets the width
    spacings = EVEN.copy()
    spacings[1] += 20 * PS
    spacings[2] -= 20 * PS
    result = eye.statistical_eye(ideal_pulse(), VDRV, spacings, rj_rms=0.0)
    assert result.width_ui == pytest.approx(480 / 500, abs=0.004)
    assert result.worst == 2
    assert result.spread == pytest.approx(20 * PS, rel=1e-6)


def test_spread_worst_found_in_both_orders():
    first = EVEN.copy()
    first[5] -= 30 * PS
    first[6] += 30 * PS
    second = EVEN.copy()
    second[5] += 30 * PS
    second[6] -= 30 * PS
    a = eye.statistical_eye(ideal_pulse(), VDRV, first, rj_rms=0.0)
    b = eye.statistical_eye(ideal_pulse(), VDRV, second, rj_rms=0.0)
    assert (a.worst, b.worst) == (5, 6)
    assert a.width_ui == pytest.approx(470 / 500, abs=0.004)
    assert b.width_ui == pytest.approx(470 / 500, abs=0.004)


@pytest.mark.parametrize("tau_ps", [150.0, 300.0])
def test_isi_of_one_pole(tau_ps):
    # A one after a lone zero that follows ones starts from r = exp(-UI/tau)
    # and crosses vdrv/2 at tau ln(2 (1 - r)); from a settled zero it crosses
    # at tau ln 2. The falling side is the mirror image, so the width is
    # UI - tau ln 2 + tau ln(2 (1 - r)).
    tau = tau_ps * PS
    r = np.exp(-UI / tau)
    expected = (UI - tau * np.log(2) + tau * np.log(2 * (1 - r))) / UI
    result = eye.statistical_eye(loaded_pulse(tau), VDRV, EVEN, rj_rms=0.0)
    assert result.width_ui == pytest.approx(expected, abs=0.003)


def test_step_from_ideal_pulse_is_flat():
    step = eye.step_from_pulse(ideal_pulse(), UI)
    assert np.allclose(step, VDRV)


def test_assumptions_are_stated():
    result = eye.statistical_eye(ideal_pulse(), VDRV, EVEN)
    text = " ".join(result.assumptions)
    assert "4 ps rms" in text and "1e-12" in text and "spacings" in text


# ------------------------------------------------------------------------------
# PRBS7 eye with the bench receiver
# ------------------------------------------------------------------------------

def test_prbs_eye_of_ideal_pulse_is_open():
    result = eye.prbs_eye(ideal_pulse(), VDRV, EVEN)
    assert result.errors == 0
    assert result.width_ui > 0.98
    assert result.height_mv == pytest.approx(250.0, abs=0.5)


def test_prbs_eye_follows_a_short_bit():
    spacings = EVEN.copy()
    spacings[3] -= 50 * PS
    spacings[4] += 50 * PS
    result = eye.prbs_eye(ideal_pulse(), VDRV, spacings)
    assert result.width_ui == pytest.approx(450 / 500, abs=0.02)


def test_agreement():
    assert eye.agreement_pct(0.8, 1.0) == pytest.approx(20.0)
    assert eye.agreement_pct(1.2, 1.0) == pytest.approx(20.0)
    with pytest.raises(eye.EyeError):
        eye.agreement_pct(0.8, 0.0)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_empty_pulse_fails():
    with pytest.raises(eye.EyeError):
        eye.statistical_eye(np.array([]), VDRV, EVEN)


def test_flat_pulse_fails():
    with pytest.raises(eye.EyeError):
        eye.statistical_eye(np.zeros(3000), VDRV, EVEN)


def test_garbled_pulse_fails():
    pulse = ideal_pulse()
    pulse[700] = np.nan
    with pytest.raises(eye.EyeError):
        eye.statistical_eye(pulse, VDRV, EVEN)


def test_garbled_pulse_file_fails():
    text = (CASES / "eye_pulse_garbled.txt").read_text().split()
    with pytest.raises((ValueError, eye.EyeError)):
        eye.statistical_eye(np.array(text, dtype=float), VDRV, EVEN)


def test_wrong_spacing_count_fails():
    with pytest.raises(eye.EyeError):
        eye.statistical_eye(ideal_pulse(), VDRV, EVEN[:7])


def test_period_off_grid_is_taken():
    spacings = EVEN * 1.0000123
    result = eye.statistical_eye(ideal_pulse(), VDRV, spacings, rj_rms=0.0)
    assert result.width_ui == pytest.approx(1.0, abs=0.004)


def test_width_off_grid_fails():
    with pytest.raises(eye.EyeError):
        eye.step_from_pulse(ideal_pulse(), 500.5 * PS)
