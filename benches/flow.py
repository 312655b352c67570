#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow.py   stock OpenROAD flow of the port logic and its routed figures
# ------------------------------------------------------------------------------
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cosim  # noqa: E402

ROOT   = Path(__file__).resolve().parent.parent
FLOW   = ROOT / "flow"
DESIGN = "cicada8_port"

FLOW_TIMEOUT   = 3600               # seconds, crash guard of the whole flow
REPORT_TIMEOUT = 600                # seconds, crash guard of one timing session

# Threads of every flow step, fixed rather than the machine's count, because
# the routed result can depend on it.
NUM_CORES = 2

# Liberty of each corner, and the sign-off corner whose clock-to-output it
# gives the lane and retimer benches
LIBERTY = {
    "slow":    "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast":    "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}
STANDS_FOR = {"slow": "ss_125C_1v71", "typical": "tt_25C_1v80", "fast": "ff_n40C_1v89"}

# slack is judged at the corners the flow repairs
JUDGED = ("slow", "fast")

GROUPS = ("d", "p", "b", "u")
FIGURES = (["setup_slack_ns", "hold_slack_ns"]
           + [f"tco_{group}_{bound}_ns" for group in GROUPS for bound in ("max", "min")])


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------
FIGURE   = re.compile(r"^figure (\w+) (-?\d+(?:\.\d+)?)$")
DRC_ITEM = re.compile(r"^\s*violation type:\s*\S")
ANTENNA  = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
CELL     = re.compile(r"^\s*sky130_fd_sc_hd__\w+\s+\S+\s*\(")


def parse_timing(text):
    """Figures of one report.tcl session; every figure once, nothing garbled."""
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("figure"):
            continue
        match = FIGURE.match(line)
        if not match:
            raise FlowError(f"unreadable report line '{line}'")
        name, value = match.group(1), float(match.group(2))
        if name not in FIGURES:
            raise FlowError(f"unknown figure '{name}'")
        if name in figures:
            raise FlowError(f"figure '{name}' printed twice")
        figures[name] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise FlowError(f"no {', '.join(missing)} in the report")
    return figures


def count_drc(text):
    """Violations listed in the detailed router's DRC report."""
    return sum(1 for line in text.splitlines() if DRC_ITEM.match(line))


def count_antennas(text):
    """Net violations of the last check_antennas in a log; none found fails."""
    found = ANTENNA.findall(text)
    if not found:
        raise FlowError("no antenna check in the log")
    return int(found[-1])


def count_cells(text):
    """Standard cells of the routed netlist, fill and tap cells left out."""
    count = sum(1 for line in text.splitlines() if CELL.match(line))
    if count == 0:
        raise FlowError("no cell in the routed netlist")
    return count


def worst(figures, name, corners=JUDGED):
    """Least of NAME over CORNERS, and the corner that gives it."""
    corner = min(corners, key=lambda c: figures[c][name])
    return figures[corner][name], corner


def tco_shift_ps(figures, stated):
    """Largest change (ps) of d's latest clock-to-output from STATED, a dict of
    seconds by sign-off corner."""
    shifts = []
    for corner, signoff in STANDS_FOR.items():
        if signoff not in stated:
            raise FlowError(f"no stated clock-to-output for {signoff}")
        shifts.append(abs(figures[corner]["tco_d_max_ns"] * 1e-9 - stated[signoff]) * 1e12)
    return max(shifts)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the stock flow's Makefile")
    return Path(home)


def run_logged(command, log, timeout, env=None):
    """Run COMMAND from the project's root, its output in LOG; fail on exit."""
    try:
        with open(log, "w") as out:
            done = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=timeout, env=env)
    except FileNotFoundError:
        raise FlowError(f"{command[0]} is not installed")
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} did not finish in {timeout} s, see {log}")
    if done.returncode != 0:
        raise FlowError(f"{command[0]} exit {done.returncode}, see {log}")
    return log.read_text()


def run_flow(work):
    """The stock flow from synthesis to the routed GDS, in WORK."""
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)
    command = ["make", "-f", str(flow_home() / "Makefile"), "DESIGN_CONFIG=flow/config.mk",
               f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}"]
    run_logged(command, work / "flow.log", FLOW_TIMEOUT)
    return work / "results" / "sky130hd" / DESIGN / "base"


def run_report(work, results, corner):
    env = dict(os.environ,
               CICADA8_RESULTS=str(results),
               CICADA8_SDC=str(FLOW / f"{DESIGN}.sdc"),
               CICADA8_CORNER=corner,
               CICADA8_LIBERTY=str(Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref"
                                   / "sky130_fd_sc_hd" / "lib" / LIBERTY[corner]))
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "report.tcl")]
    return parse_timing(run_logged(command, work / f"report_{corner}.log", REPORT_TIMEOUT, env))


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    try:
        results = run_flow(work)
        logs = work / "logs" / "sky130hd" / DESIGN / "base"
        reports = work / "reports" / "sky130hd" / DESIGN / "base"
        figures = {corner: run_report(work, results, corner) for corner in LIBERTY}
        drc = count_drc(read(reports / "5_route_drc.rpt"))
        antennas = count_antennas(read(logs / "5_2_route.log"))
        cells = count_cells(read(results / "6_final.v"))
        shift = tco_shift_ps(figures, cosim.CLOCK_TO_OUTPUT)
    except (FlowError, KeyError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)

    setup, setup_corner = worst(figures, "setup_slack_ns")
    hold, hold_corner = worst(figures, "hold_slack_ns")
    print(f"worst setup slack at the {setup_corner} corner, worst hold slack at the {hold_corner}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner in LIBERTY:
        for name in ("setup_slack_ns", "hold_slack_ns"):
            print(f"{name[:-3]}_{corner}_ns = {figures[corner][name]:.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antennas}")
    print(f"cells = {cells}")
    for group in GROUPS:
        for corner in LIBERTY:
            for bound in ("max", "min"):
                print(f"tco_{group}_{corner}_{bound}_ns = "
                      f"{figures[corner][f'tco_{group}_{bound}_ns']:.4f}")
    print(f"tco_shift_ps = {shift:.1f}")
    print(f"flow_cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    print(f"flow_wall_min = {(time.monotonic() - started) / 60:.2f}")


if __name__ == "__main__":
    main()
