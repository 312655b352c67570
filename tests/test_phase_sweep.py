# ------------------------------------------------------------------------------
# test_phase_sweep.py   reference-phase sweep: models, phases and report
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import phase_sweep  # noqa: E402


def table(codes, mhz):
    params = {"ref_mhz": 250.0, "dac_points": len(codes)}
    for i, (code, f) in enumerate(zip(codes, mhz)):
        params[f"dac_code[{i}]"] = code
        params[f"dac_mhz[{i}]"] = f
    return params


# 240 MHz at 500 and 260 at 600: 250 MHz at code 550
TABLE = table([0, 500, 600, 1023], [150.0, 240.0, 260.0, 320.0])


def test_lock_code_known_answer():
    assert phase_sweep.lock_code(TABLE) == pytest.approx(550.0)


def test_shift_moves_inner_points_only():
    moved = phase_sweep.shifted(TABLE, 581.0)
    assert phase_sweep.lock_code(moved) == pytest.approx(581.0)
    assert moved["dac_code[1]"] == pytest.approx(531.0)
    assert moved["dac_code[2]"] == pytest.approx(631.0)
    assert moved["dac_code[0]"] == 0 and moved["dac_code[3]"] == 1023
    assert TABLE["dac_code[1]"] == 500          # the original is left alone

    # down as well as up
    assert phase_sweep.lock_code(phase_sweep.shifted(TABLE, 520.0)) == pytest.approx(520.0)


def test_shift_the_seed_model_to_581():
    base = phase_sweep.load_models(phase_sweep.SEEDS, [phase_sweep.SHIFT_BASE])
    moved = phase_sweep.shifted(base[phase_sweep.SHIFT_BASE], 581.0)
    assert phase_sweep.lock_code(moved) == pytest.approx(581.0)


@pytest.mark.parametrize("params", [
    table([0, 600, 500, 1023], [150.0, 240.0, 260.0, 320.0]),    # codes fall
    table([0, 500, 600, 1023], [150.0, 260.0, 240.0, 320.0]),    # frequency falls
    table([0, 1023], [150.0, 320.0]),                            # no inner point
    table([0, 500, 600, 1023], [260.0, 270.0, 280.0, 320.0]),    # 250 MHz below the table
    {"ref_mhz": 250.0, "dac_points": 3, "dac_code[0]": 0.0},     # points missing
])
def test_garbled_tables_fail(params):
    with pytest.raises(phase_sweep.SweepError):
        phase_sweep.shifted(params, 581.0)


def test_phases_spread_over_one_period():
    assert phase_sweep.phases_ps(TABLE, 4) == [0.0, 1000.0, 2000.0, 3000.0]
    assert len(phase_sweep.phases_ps(TABLE, 32)) == 32
    assert phase_sweep.phases_ps(TABLE, 32)[1] == pytest.approx(125.0)
    with pytest.raises(phase_sweep.SweepError):
        phase_sweep.phases_ps(TABLE, 0)


def figures(locked, step=6, timeout=0, code=550):
    return {"locked": locked, "step_reached": step, "timeout": timeout, "code": code}


def test_report_counts_and_lists_each_failure():
    results = [("a", 0.0, figures(1)), ("a", 125.0, figures(0, 1, 1, 566)),
               ("b", 0.0, figures(0, 5, 1, 552)), ("b", 125.0, figures(1))]
    lines = phase_sweep.report(results)
    assert lines[-3:] == ["models = 2", "calibrations = 4", "failures = 2"]
    assert "phase_fail a 125 ps: step 1, time-out 1, code 566" in lines
    assert "phase_fail b 0 ps: step 5, time-out 1, code 552" in lines
    assert phase_sweep.report(results[::-1])[-1] == "failures = 2"


def test_missing_seed_model_fails():
    with pytest.raises(phase_sweep.SweepError):
        phase_sweep.load_models(phase_sweep.SEEDS, ["nokit_sample_1_first"])


def test_bench_refuses_unknown_arguments():
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "phase"],
                         capture_output=True, text=True)
    assert run.returncode == 1 and "unknown arguments" in run.stderr


@pytest.mark.parametrize("phase", [-125.0, float("nan")])
def test_calibration_refuses_a_reference_phase_that_is_no_start_time(tmp_path, phase):
    import calibrate
    with pytest.raises(calibrate.CalibrationError):
        calibrate.calibrate(TABLE, tmp_path, "x", ref_phase_ps=phase)
