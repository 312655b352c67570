#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py   block runs, the logic's calibration and eyes on the model
# ------------------------------------------------------------------------------
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import blockparams  # noqa: E402
import calibrate  # noqa: E402
import eye  # noqa: E402
import spicerun  # noqa: E402
from spicerun import SpiceError  # noqa: E402

PHASES      = 8
TRIM_BITS   = 6
TRIM_MID    = 32
TARGET_MHZ  = 250.0
CODE_MAX    = 1023
P_UNITS     = 2          # the proportional cell is two integral units
NEAR_CODES  = 32         # spacing of the corrected points around the code
SEARCH      = 3          # codes tried each side when p is chosen


class ModelRun(NamedTuple):
    blocks:      blockparams.Blocks
    calibration: dict
    stat:        eye.StatEye


class LaneStart(NamedTuple):
    code:          int
    p:             int
    trims:         list
    model_mhz:     float     # corrected model at code, p and trims
    predicted_mhz: float     # first corrected model at the setting checked last
    check_mhz:     float     # transistor ring at the first code, p = 0
    final_mhz:     float     # transistor ring at the chosen setting before its last step
    final_step:    int       # integral codes moved after the final check
    slope_mhz:     float     # checked frequency step a code near the first code
    first_code:    int
    params:        dict
    calibration:   dict


# ------------------------------------------------------------------------------
# Calibration on the model
# ------------------------------------------------------------------------------

def clean(figures):
    """1 when the logic locked and finished every step, no time-out, no saturation."""
    ok = (figures["locked"] == 1 and figures["cal_ok"] == 1
          and figures["trim_sat"] == 0 and figures["timeout"] == 0)
    return 1 if ok else 0


def run_calibration(params, rundir, name):
    try:
        return calibrate.calibrate(params, rundir, name)
    except calibrate.CalibrationError as error:
        raise SpiceError(f"calibration on the model: {error}")


def spacings_of(figures):
    return np.array([figures[f"spacing{k}_ps"] for k in range(PHASES)]) * 1e-12


def trims_of(figures):
    return [int(round(figures[f"trim{k}"])) for k in range(PHASES)]


# ------------------------------------------------------------------------------
# Ring model
# ------------------------------------------------------------------------------

def table_mhz(params, code):
    """f(code) at p = 0, trims 32: linear between table points and beyond."""
    codes = np.asarray(params["dac_code"], dtype=float)
    mhz = np.asarray(params["dac_mhz"], dtype=float)
    i = int(np.clip(np.searchsorted(codes, code) - 1, 0, codes.size - 2))
    return mhz[i] + (mhz[i + 1] - mhz[i]) * (code - codes[i]) / (codes[i + 1] - codes[i])


def trim_delay(params, trims):
    """Period change (s) of TRIMS against all 32.

    Each bank's own step reaches the period through every node it moves, so
    it counts the sum of the shares.
    """
    weights = np.asarray(params["trim_bit_ps"], dtype=float).reshape(PHASES, TRIM_BITS)
    reach = float(np.sum(params["trim_share"]))
    total = 0.0
    for k, trim in enumerate(trims):
        for b in range(TRIM_BITS):
            total += (((trim >> b) & 1) - ((TRIM_MID >> b) & 1)) * weights[k, b]
    return total * reach * 1e-12


def model_period(params, code, p, trims):
    """Period (s) of the model ring at CODE, P and TRIMS, current scale s = 1."""
    f0 = table_mhz(params, code) + p * params["kp_mhz"]
    return 1e-6 / f0 + trim_delay(params, trims)


def corrected(params, code, trims, f_check, slope):
    """PARAMS with the table's offset and slope set from ring checks at CODE.

    The check's frequency less the model's trim change gives f(code) at trims
    32, SLOPE (MHz a code) is the checks' own, and the p cell is P_UNITS
    integral units of it. Three points NEAR_CODES apart replace the table's
    points near the code, and the table's points further away are scaled by
    the check's ratio to the table at the code, so that a table read before
    the ring settled keeps its shape but not its offset.
    """
    if not slope > 0:
        raise SpiceError(f"a slope of {slope:.4g} MHz a code near code {code} does not rise")
    f0 = 1e-6 / (1e-6 / f_check - trim_delay(params, trims))
    ratio = f0 / table_mhz(params, code)
    near = [c for c in (code - NEAR_CODES, code, code + NEAR_CODES) if 0 <= c <= CODE_MAX]
    points = {c: f0 + slope * (c - code) for c in near}
    for c, f in zip(params["dac_code"], params["dac_mhz"]):
        if abs(c - code) > 1.5 * NEAR_CODES:
            points[c] = ratio * f
    codes = sorted(points)
    mhz = [points[c] for c in codes]
    if any(b <= a for a, b in zip(mhz, mhz[1:])):
        raise SpiceError(f"corrected ring table does not rise: {list(zip(codes, mhz))}")
    fixed = dict(params)
    fixed.update({"dac_points": len(codes), "dac_code": codes, "dac_mhz": mhz,
                  "kp_mhz": P_UNITS * slope})
    return fixed


def nearest_setting(params, code, trims, target_mhz=TARGET_MHZ):
    """(code, p) near CODE whose model frequency at TRIMS is nearest the target."""
    best = None
    for n in range(max(0, code - SEARCH), min(CODE_MAX, code + SEARCH) + 1):
        for p in (0, 1):
            error = abs(1e-6 / model_period(params, n, p, trims) - target_mhz)
            if best is None or error < best[0]:
                best = (error, n, p)
    return best[1], best[2]


# ------------------------------------------------------------------------------
# Model run and lane start
# ------------------------------------------------------------------------------

def calibrated(corner, blocks):
    """The logic's calibration on the model of BLOCKS, and its statistical eye."""
    figures = run_calibration(blocks.params, corner.rundir, "model_cal")
    stat = None
    if clean(figures):
        try:
            stat = eye.statistical_eye(blocks.line.pulse, corner.vdrv, spacings_of(figures))
        except eye.EyeError as error:
            raise SpiceError(f"statistical eye: {error}")
    return ModelRun(blocks, figures, stat)


def run_model(corner):
    return calibrated(corner, blockparams.measure_blocks(corner))


def lane_start(corner, run):
    """Codes with which the lane starts, after the ring checks at the logic's code.

    The lane holds p static, so the integral code and p whose corrected
    model frequency at the final trims is nearest 250 MHz are taken.
    """
    if not clean(run.calibration):
        raise SpiceError("the logic's calibration on the model is not clean")
    first = int(round(run.calibration["code"]))
    trims = trims_of(run.calibration)

    # The block runs read the ring before it has settled from its start, so
    # their kp was three times the p cell's two units at ss_125C_1v71. The
    # slope near the code comes from a second settled check SLOPE_CODES away.
    codes = blockparams.slope_codes(first)
    f_check, f_other = blockparams.ring_check(corner, codes, trims)
    slope = (f_other - f_check) / (codes[1] - codes[0])
    params = corrected(run.blocks.params, first, trims, f_check, slope)
    again = run_calibration(params, corner.rundir, "model_cal_corrected")
    if not clean(again):
        raise SpiceError("the calibration on the corrected model is not clean")
    trims = trims_of(again)
    code, p = nearest_setting(params, int(round(again["code"])), trims)

    # The chosen setting is checked once more on transistors, and the code
    # moves by the integral steps that the check is away from the target, p
    # held.
    predicted = 1e-6 / model_period(params, code, p, trims)
    f_final, = blockparams.ring_check(corner, [code], trims, "model_check_final", p)
    step = int(round((TARGET_MHZ - f_final) / slope))
    code = int(np.clip(code + step, 0, CODE_MAX))
    params = corrected(params, code, trims, f_final + step * slope - p * params["kp_mhz"],
                       slope)
    model_mhz = 1e-6 / model_period(params, code, p, trims)
    return LaneStart(code, p, trims, model_mhz, predicted, f_check, f_final, step,
                     slope, first, params, again)


def lane_agreement(run, start, vdrv, width_ui, height_mv):
    """Model's PRBS7 far-end eye against the lane's, in % of the lane's figures."""
    try:
        model = eye.prbs_eye(run.blocks.line.pulse, vdrv, spacings_of(start.calibration))
        return {"model_eye_width_ui": model.width_ui,
                "model_eye_height_mv": model.height_mv,
                "eye_width_err_pct": eye.agreement_pct(model.width_ui, width_ui),
                "eye_height_err_pct": eye.agreement_pct(model.height_mv, height_mv)}
    except eye.EyeError as error:
        raise SpiceError(str(error))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def bench(corner):
    blocks = blockparams.measure_blocks(corner)
    spicerun.emit({f"block_{name}": value for name, value in blocks.figures.items()})
    run = calibrated(corner, blocks)
    cal = run.calibration
    figures = {
        "locked":          clean(cal),
        "step_reached":    cal["step_reached"],
        "code":            cal["code"],
    }
    figures.update({f"trim{k}": cal[f"trim{k}"] for k in range(PHASES)})
    figures.update({
        "spread_after_ps": cal["spread_after_ps"],
        "cal_us":          cal["cal_us"],
    })
    if run.stat is None:
        # An unclean calibration is a result: model.locked reads 0, and the
        # eye, which needs calibrated spacings, is left unprinted so that its
        # row fails as unmeasured.
        spicerun.emit(figures)
        print("no statistical eye: the calibration on the model is not clean",
              file=sys.stderr)
        return
    figures.update({
        "ber_eye_width_ui": run.stat.width_ui,
        "ber_worst_position": run.stat.worst,
        "eye_ber":          eye.BER,
        "eye_q":            run.stat.q,
        "eye_rj_ps":        run.stat.rj_rms * 1e12,
        "eye_spread_ps":    run.stat.spread * 1e12,
    })
    spicerun.emit(figures)
    for line in run.stat.assumptions:
        print(f"assumed: {line}", file=sys.stderr)
    (corner.rundir / "model_eye.txt").write_text(
        "Statistical eye of the model, written by benches/model.py\n"
        + "".join(f"assumed: {line}\n" for line in run.stat.assumptions)
        + f"width at BER {eye.BER:g}: {run.stat.width_ui:.4f} UI\n")


if __name__ == "__main__":
    spicerun.main(bench)
