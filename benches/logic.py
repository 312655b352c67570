#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py   self-checking logic bench on the real-number model
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
LOGIC = ROOT / "logic"
TOP   = "logic_bench"

sys.path.insert(0, str(MODEL))
import calibrate    # noqa: E402
import phase_sweep  # noqa: E402

TIMEOUT  = 900                      # seconds, crash guard of one vvp run
PARALLEL = 2                        # vvp runs at once

# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------
# Typical values at tt_25C_1v80. The trim weights, delay-line table, detector
# offset and resolution and driver resistance follow the first-cut block
# benches (trim step 3.15 ps on average, line 200 ps at code 0 and 1097 ps of
# range, 0.04 ps offset, 393 ps to resolve 1 ps, 38 ohm). The DAC table is a
# round-number table of the intended range, with 250 MHz near code 690, and
# not a measured one. The channel is one pole that gives 4 dB at 1 GHz. The
# trim shares (the spacing into node k+d per ps of bank k's own step) are the
# model bench's at tt_25C_1v80, rounded.

TRIM_WEIGHTS_PS = [3.15, 6.3, 12.6, 25.2, 50.4, 100.8]
TRIM_SHARE      = [1.0, -0.53, 0.17, -0.15, 0.40, 0.28, -0.19, 0.05]

TYPICAL = {
    "ref_mhz":         250.0,
    "ref_present":     1,
    "dac_points":      5,
    "dac_code":        [0, 256, 512, 768, 1023],
    "dac_mhz":         [100.0, 160.0, 215.0, 265.0, 310.0],
    "kp_mhz":          0.25,
    "node_offset_ps":  [0.0] * 8,
    "trim_bit_ps":     TRIM_WEIGHTS_PS * 8,
    "trim_share":      TRIM_SHARE,
    "mux_a_ps":        [45.0] * 8,
    "mux_b_ps":        [45.0] * 8,
    "mux_c_ps":        [45.0] * 8,
    "dcdl_points":     5,
    "dcdl_code":       [0, 64, 128, 192, 255],
    "dcdl_ps":         [200.0, 430.0, 700.0, 990.0, 1297.0],
    "pll_offset_ps":   0.04,
    "dll_offset_ps":   0.04,
    "bbpd_resolve_ps": 393.0,
    "vdrv":            0.25,
    "drv_ohm":         38.0,
    "drv_edge_ps":     60.0,
    "z0_ohm":          50.0,
    "line_delay_ps":   850.0,
    "line_tau_ps":     195.0,
}

# Node offsets that need 41 steps on node 1 and 41 the other way on node 5,
# past the 32 and 31 steps each way that a 6-bit bank gives.
SATURATING_OFFSETS_PS = [0.0, 130.0, 0.0, 0.0, 0.0, -130.0, 0.0, 0.0]

# A ring with strong trim shares: mismatch seed 4 at ff_n40C_1v89 on the drawn
# ring (ring_cal bench at commit c2e8d61, its corrected model), whose first
# harmonic the pairwise searches alone drive away from equal. Its node
# offsets, trim step and shares, and the delay line of that corner (114 ps at
# code 0, 2.62 ps a code).
STRONG = {
    "node_offset_ps": [-9.72, 20.45, 4.05, -43.82, 42.21, 5.62, -3.49, -15.30],
    "trim_bit_ps":    [1.898 * 2 ** b for b in range(6)] * 8,
    "trim_share":     [1.0, -0.588, 0.234, -0.216, 0.420, 0.685, -0.473, 0.232],
    "dcdl_points":    2,
    "dcdl_code":      [0, 160],
    "dcdl_ps":        [114.0, 534.0],
}


def variant(**changes):
    params = dict(TYPICAL)
    params.update(changes)
    return params


# run name, parameters
RUNS = [
    ("typical",    TYPICAL),
    ("fast",       variant(dac_mhz=[f * 1.08 for f in TYPICAL["dac_mhz"]])),
    ("slow",       variant(dac_mhz=[f * 0.92 for f in TYPICAL["dac_mhz"]])),
    ("saturating", variant(node_offset_ps=SATURATING_OFFSETS_PS)),
    ("strong",     variant(**STRONG)),
    ("absent",     variant(ref_present=0)),
]


class BenchError(RuntimeError):
    pass


def params_text(params):
    lines = []
    for name, value in params.items():
        if isinstance(value, list):
            lines += [f"{name}[{index}] {item:.9g}" for index, item in enumerate(value)]
        else:
            lines.append(f"{name} {value:.9g}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

def sources():
    files = [MODEL / "model_params.sv", *sorted(MODEL.glob("rnm_*.sv")),
             MODEL / "lane_model.sv", MODEL / "logic_bench.sv", *sorted(LOGIC.glob("*.sv"))]
    missing = [str(f) for f in files if not f.is_file()]
    if missing:
        raise BenchError(f"missing sources: {', '.join(missing)}")
    return files


def compile_bench(rundir):
    target = rundir / f"{TOP}.vvp"
    try:
        build = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(target),
                                *map(str, sources())],
                               capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed")
    (rundir / "compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed, see {rundir / 'compile.log'}")
    return target


def run_one(rundir, image, name, params):
    """Run one case group; return its log text."""
    path = rundir / f"{name}.params"
    log = rundir / f"{name}.log"
    path.write_text(params_text(params))
    try:
        run = subprocess.run(["vvp", "-n", str(image), f"+params={path}", f"+run={name}"],
                             capture_output=True, text=True, timeout=TIMEOUT, cwd=rundir)
    except FileNotFoundError:
        raise BenchError("vvp is not installed")
    except subprocess.TimeoutExpired:
        raise BenchError(f"run {name} did not finish in {TIMEOUT} s")
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"run {name}: vvp exit {run.returncode}, see {log}")
    return run.stdout


def run_all(rundir, image):
    """Run every case group, PARALLEL at once; return each one's output by name."""
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        jobs = {name: pool.submit(run_one, rundir, image, name, params)
                for name, params in RUNS}
        return {name: job.result() for name, job in jobs.items()}


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

CASE  = re.compile(r"^case (\w+) (pass|fail)(?: (.*))?$")
COUNT = re.compile(r"^(cases|failures|reset_unknown_outputs) = (\d+)$")


def parse_run(name, text):
    """Case lines and counts of one run; a run that did not end cleanly fails."""
    cases, counts = [], {}
    for line in text.splitlines():
        line = line.rstrip()
        match = CASE.match(line)
        if match:
            cases.append((match.group(1), match.group(2) == "pass", match.group(3) or ""))
            continue
        match = COUNT.match(line)
        if match:
            if match.group(1) in counts:
                raise BenchError(f"run {name}: {match.group(1)} printed twice")
            counts[match.group(1)] = int(match.group(2))
        elif line.startswith(("case ", "cases", "failures", "reset_unknown")):
            raise BenchError(f"run {name}: unreadable line '{line}'")
    for key in ("cases", "failures", "reset_unknown_outputs"):
        if key not in counts:
            raise BenchError(f"run {name}: no '{key}' line, the run did not finish")
    if not cases:
        raise BenchError(f"run {name}: no case ran")
    if counts["cases"] != len(cases):
        raise BenchError(f"run {name}: {counts['cases']} cases counted, {len(cases)} printed")
    if counts["failures"] != sum(1 for _, passed, _ in cases if not passed):
        raise BenchError(f"run {name}: failure count does not match the case lines")
    return cases, counts["reset_unknown_outputs"]


def summarise(texts):
    """All cases in run order, and the unknown outputs summed over the runs."""
    cases, unknown, seen = [], 0, set()
    for name, _ in RUNS:
        if name not in texts:
            raise BenchError(f"run {name} has no log")
        run_cases, run_unknown = parse_run(name, texts[name])
        for case in run_cases:
            if case[0] in seen:
                raise BenchError(f"case {case[0]} ran twice")
            seen.add(case[0])
        cases += run_cases
        unknown += run_unknown
    return cases, unknown


# ------------------------------------------------------------------------------
# Reference phases
# ------------------------------------------------------------------------------
# The frequency search decides on counts of whole clk250 cycles, which read
# one more or one less as the reference's phase to the ring moves, so every
# calibration is repeated from PHASES start phases spread over one reference
# period. The seed models here are those of the regression set on which the
# search from the model's own phase once ended up to 15 codes fast from some
# phases (`make phase-sweep` runs every seed model), and the slow-corner seed
# model moved so that it locks at code 581, 27 codes below a multiple of 32.

PHASES = 32
PHASE_WORKERS = 3
PHASE_SEEDS = ["tt_25C_1v80_sample_4_corrected", "ss_125C_1v71_sample_7_first"]


def phase_models():
    models = phase_sweep.load_models(phase_sweep.SEEDS, PHASE_SEEDS)
    base = phase_sweep.load_models(phase_sweep.SEEDS, [phase_sweep.SHIFT_BASE])
    name = f"{phase_sweep.SHIFT_BASE}_at_{phase_sweep.SHIFT_CODE:.0f}"
    models[name] = phase_sweep.shifted(base[phase_sweep.SHIFT_BASE], phase_sweep.SHIFT_CODE)
    return models


def main_phases():
    rundir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_phases"))
    try:
        lines = phase_sweep.report(phase_sweep.sweep(phase_models(), PHASES, rundir,
                                                     PHASE_WORKERS))
    except (phase_sweep.SweepError, calibrate.CalibrationError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    print("\n".join(lines))


def main():
    if sys.argv[1:] == ["phases"]:
        main_phases()
        return
    if sys.argv[1:]:
        print(f"bench failed: unknown arguments {' '.join(sys.argv[1:])}", file=sys.stderr)
        sys.exit(1)
    rundir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    rundir.mkdir(parents=True, exist_ok=True)
    try:
        image = compile_bench(rundir)
        cases, unknown = summarise(run_all(rundir, image))
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, passed, reason in cases:
        print(f"case {name} {'pass' if passed else 'fail'} {reason}".rstrip())
    print(f"cases = {len(cases)}")
    print(f"failures = {sum(1 for _, passed, _ in cases if not passed)}")
    print(f"reset_unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
