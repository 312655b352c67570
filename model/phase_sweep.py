#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# phase_sweep.py   the logic's calibration from every reference start phase
# ------------------------------------------------------------------------------
"""Calibrate seed models with the reference starting at PHASES phases spread
evenly over one reference period, and list every calibration that did not end
clean (locked, cal_ok, no time-out, no saturated trim, relock done).

    python3 model/phase_sweep.py [--seeds DIR] [--phases 32] [--shift-to 581]

A model can also be moved so that its 250 MHz code falls at a chosen code
(--shift-to): the DAC table's inner points move by the same number of codes,
and its end points stay.
"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import calibrate  # noqa: E402

ROOT    = Path(__file__).resolve().parent.parent
SEEDS   = ROOT / "tests" / "cases" / "ringcal_439b9b1"
PHASES  = 32
WORKERS = 3

# the slow-corner seed model moved for --shift-to, and the code it is moved to
SHIFT_BASE = "ss_125C_1v71_sample_10_corrected"
SHIFT_CODE = 581.0


class SweepError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Models
# ------------------------------------------------------------------------------

def dac_table(params):
    """The DAC table's codes and frequencies, checked."""
    try:
        points = int(params["dac_points"])
        codes = [params[f"dac_code[{i}]"] for i in range(points)]
        mhz = [params[f"dac_mhz[{i}]"] for i in range(points)]
    except KeyError as missing:
        raise SweepError(f"no {missing.args[0]} in the model")
    if points < 3:
        raise SweepError(f"a DAC table of {points} points has no inner point to move")
    if any(b <= a for a, b in zip(codes, codes[1:])) or any(b <= a for a, b in zip(mhz, mhz[1:])):
        raise SweepError("the DAC table does not rise with code")
    return codes, mhz


def lock_code(params):
    """The code, linear between table points, at which the ring runs at ref_mhz."""
    codes, mhz = dac_table(params)
    target = params.get("ref_mhz")
    if target is None:
        raise SweepError("no ref_mhz in the model")
    for i in range(len(codes) - 1):
        if mhz[i] <= target <= mhz[i + 1]:
            return codes[i] + (codes[i + 1] - codes[i]) * (target - mhz[i]) / (mhz[i + 1] - mhz[i])
    raise SweepError(f"{target:g} MHz lies outside the DAC table")


def shifted(params, code):
    """A copy of PARAMS whose 250 MHz code is CODE: the inner table points move
    by the difference, the end points (code 0 and 1023) stay."""
    codes, _ = dac_table(params)
    move = code - lock_code(params)
    moved = dict(params)
    for i in range(1, len(codes) - 1):
        moved[f"dac_code[{i}]"] = codes[i] + move
    new_codes, _ = dac_table(moved)
    if abs(lock_code(moved) - code) > 1e-6:
        raise SweepError(f"a move of {move:.2f} codes does not put lock at code {code:g}; "
                         "lock lies outside the moved points")
    return moved


def phases_ps(params, count):
    """COUNT start phases spread evenly over one reference period."""
    if count < 1:
        raise SweepError(f"{count} phases")
    period = 1.0e6 / params["ref_mhz"]
    return [period * k / count for k in range(count)]


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def clean(figures):
    """A calibration ends clean when the harness reads it locked: cal_ok, the
    done step, no time-out and no saturated trim."""
    return figures["locked"] == 1


def sweep(models, count, rundir, workers=WORKERS):
    """Calibrate every model at COUNT phases; return (model, phase, figures) in order."""
    if not models:
        raise SweepError("no model to sweep")
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    calibrate.compile_harness(rundir)
    jobs = [(name, phase) for name, params in models.items()
            for phase in phases_ps(params, count)]

    def one(job):
        name, phase = job
        run = f"{name}_at_{phase:.0f}ps"
        return name, phase, calibrate.calibrate(models[name], rundir, run, ref_phase_ps=phase)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, jobs))


def report(results):
    """Lines for each calibration that did not end clean, then the counts."""
    lines = []
    for name, phase, figures in results:
        if not clean(figures):
            lines.append(f"phase_fail {name} {phase:.0f} ps: step {figures['step_reached']:g}, "
                         f"time-out {figures['timeout']:g}, code {figures['code']:g}")
    failures = sum(1 for _, _, figures in results if not clean(figures))
    lines.append(f"models = {len({name for name, _, _ in results})}")
    lines.append(f"calibrations = {len(results)}")
    lines.append(f"failures = {failures}")
    return lines


def load_models(folder, names=None):
    paths = sorted(Path(folder).glob("*.params"))
    if names is not None:
        paths = [p for p in paths if p.stem in names]
        missing = set(names) - {p.stem for p in paths}
        if missing:
            raise SweepError(f"no seed model {', '.join(sorted(missing))} in {folder}")
    if not paths:
        raise SweepError(f"no seed models in {folder}")
    return {p.stem: calibrate.read_params(p) for p in paths}


def main():
    parser = argparse.ArgumentParser(description="calibrate seed models from every reference phase")
    parser.add_argument("--seeds", default=str(SEEDS))
    parser.add_argument("--phases", type=int, default=PHASES)
    parser.add_argument("--shift-to", type=float, default=None,
                        help=f"also sweep {SHIFT_BASE} moved so that it locks at this code")
    parser.add_argument("--only-shifted", action="store_true")
    parser.add_argument("--rundir", default="build/phase_sweep")
    parser.add_argument("--workers", type=int, default=WORKERS)
    options = parser.parse_args()
    try:
        models = {} if options.only_shifted else load_models(options.seeds)
        if options.shift_to is not None:
            base = load_models(options.seeds, [SHIFT_BASE])[SHIFT_BASE]
            models[f"{SHIFT_BASE}_at_{options.shift_to:.0f}"] = shifted(base, options.shift_to)
        lines = report(sweep(models, options.phases, options.rundir, options.workers))
    except (SweepError, calibrate.CalibrationError) as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
    print("\n".join(lines))


if __name__ == "__main__":
    main()
