#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# calibrate.py   one calibration by the logic on the real-number model
# ------------------------------------------------------------------------------
import argparse
import hashlib
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
LOGIC = ROOT / "logic"
TOP   = "cal_harness"

LIMIT_US = 200.0                    # simulated time before the harness gives up
TIMEOUT  = 600                      # seconds, crash guard of one vvp run

FIGURES = (["locked", "cal_ok", "trim_sat", "timeout", "step_reached", "code", "p"]
           + [f"trim{k}" for k in range(8)]
           + ["dcdl_avg"]
           + [f"k{k}" for k in range(8)]
           + ["period_ps"]
           + [f"spacing{k}_ps" for k in range(8)]
           + ["spread_after_ps", "cal_us", "window_hits", "unknown_lines"])

LINE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")
NAME = re.compile(r"^[a-z_][a-z0-9_]*(\[[0-9]+\])?$")


class CalibrationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def params_text(params):
    """Parameter file text: 'name value' a line, a list as name[i] lines."""
    lines = []
    for name, value in params.items():
        if name == "channel_file":
            lines.append(f"channel_file {value}")
            continue
        values = value if isinstance(value, (list, tuple)) else [value]
        for index, item in enumerate(values):
            key = f"{name}[{index}]" if isinstance(value, (list, tuple)) else name
            if not NAME.match(key):
                raise CalibrationError(f"parameter name '{key}' is not readable")
            try:
                number = float(item)
            except (TypeError, ValueError):
                raise CalibrationError(f"parameter {key} = {item!r} is not a number")
            if not math.isfinite(number):
                raise CalibrationError(f"parameter {key} = {item!r} is not finite")
            lines.append(f"{key} {number:.9g}")
    return "\n".join(lines) + "\n"


def read_params(path):
    """A parameter file as a dict of name (with any index) to value."""
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise CalibrationError(f"{path}:{number}: expected 'name value'")
        if words[0] == "channel_file":
            params["channel_file"] = words[1]
            continue
        try:
            params[words[0]] = float(words[1])
        except ValueError:
            raise CalibrationError(f"{path}:{number}: '{words[1]}' is not a number")
    return params


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def sources():
    model = [MODEL / "model_params.sv"] + sorted(MODEL.glob("rnm_*.sv"))
    model += [MODEL / "lane_model.sv", MODEL / "cal_harness.sv"]
    logic = sorted(LOGIC.glob("*.sv"))
    files = model + logic
    missing = [str(f) for f in files if not f.is_file()]
    if missing or not logic:
        raise CalibrationError(f"missing sources: {', '.join(missing) or 'logic/*.sv'}")
    return files


def compile_harness(rundir):
    """Compile the harness once per run folder and source state."""
    files = sources()
    digest = hashlib.sha256()
    for path in files:
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    target = Path(rundir) / f"{TOP}-{digest.hexdigest()[:12]}.vvp"
    if target.is_file():
        return target

    # written aside and renamed, so that parallel runs in one folder never
    # read a half-written image
    handle, partial = tempfile.mkstemp(suffix=".vvp", dir=rundir)
    os.close(handle)
    try:
        build = subprocess.run(
            ["iverilog", "-g2012", "-s", TOP, "-o", partial, *map(str, files)],
            capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        os.unlink(partial)
        raise CalibrationError("iverilog is not installed")
    if build.returncode != 0:
        os.unlink(partial)
        raise CalibrationError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    os.replace(partial, target)
    return target


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def parse_figures(text):
    """The harness's 'name = value' lines as floats; every figure must be there."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        name, word = match.groups()
        if name in values:
            raise CalibrationError(f"{name} printed twice")
        if re.search(r"[xXzZ]", word):
            raise CalibrationError(f"{name} is unknown ({word})")
        try:
            values[name] = float(word)
        except ValueError:
            raise CalibrationError(f"{name} = {word} is not a number")
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise CalibrationError(f"no value for {', '.join(missing)}")
    if values["unknown_lines"] != 0:
        raise CalibrationError(f"{values['unknown_lines']:g} unknown DAC or trim lines "
                               "reached the model after reset")
    if values["window_hits"] != 0:
        raise CalibrationError(f"{values['window_hits']:g} detector samples fell inside "
                               "the detector's unsettled window")
    return values


def calibrate(params, rundir, name, trace=False, ref_phase_ps=None):
    """Run one calibration with PARAMS, the reference starting at REF_PHASE_PS
    (the model's own phase if None); return the harness's figures."""
    if ref_phase_ps is not None and not (math.isfinite(ref_phase_ps) and ref_phase_ps >= 0):
        raise CalibrationError(f"reference phase {ref_phase_ps!r} ps is not a start time")
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    params_path = rundir / f"{name}.params"
    params_path.write_text(params_text(params))
    image = compile_harness(rundir)

    command = ["vvp", "-n", str(image), f"+params={params_path}", f"+limit_us={LIMIT_US}"]
    if trace:
        command.append(f"+trace={rundir / f'{name}.trace.csv'}")
    if ref_phase_ps is not None:
        command.append(f"+ref_phase_ps={ref_phase_ps:.3f}")
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT,
                             cwd=rundir)
    except FileNotFoundError:
        raise CalibrationError("vvp is not installed")
    except subprocess.TimeoutExpired:
        raise CalibrationError(f"{name}: vvp did not finish in {TIMEOUT} s")
    (rundir / f"{name}.log").write_text(run.stdout + run.stderr)
    if "cycle_limit" in run.stdout:
        raise CalibrationError(f"{name}: no result within {LIMIT_US} us of simulated time")
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise CalibrationError(f"{name}: vvp exit {run.returncode}, see {name}.log")
    return parse_figures(run.stdout)


def main():
    parser = argparse.ArgumentParser(description="calibrate the model once")
    parser.add_argument("params", help="parameter file")
    parser.add_argument("--rundir", default="build/calibrate")
    parser.add_argument("--trace", action="store_true")
    options = parser.parse_args()
    try:
        figures = calibrate(read_params(options.params), options.rundir,
                            Path(options.params).stem, options.trace)
    except CalibrationError as error:
        print(f"calibration failed: {error}", file=sys.stderr)
        sys.exit(1)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
