# ------------------------------------------------------------------------------
# test_model.py   channel and receiver of the real-number model
# ------------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest

import cosim

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "model"

PARAMS = CASES / "model_params_offsets.txt"


def simulate(tmp_path, bench, top, arguments, logic=False):
    files = [MODEL / "model_params.sv", *sorted(MODEL.glob("rnm_*.sv"))]
    if logic:
        files += [MODEL / "lane_model.sv", *sorted((ROOT / "logic").glob("*.sv"))]
    image = tmp_path / f"{top}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image),
                            *map(str, files), str(CASES / bench)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(image), *arguments],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = ([-+0-9.eE]+)$", run.stdout, re.MULTILINE)}


def test_channel_step_levels(tmp_path):
    values = simulate(tmp_path, "model_channel_tb.sv", "model_channel_tb",
                      [f"+params={PARAMS}"])
    vdrv = values["vdrv"]
    assert values["early"] == pytest.approx(0.0, abs=1e-6)
    assert values["before"] == pytest.approx(0.0, abs=1e-6)
    # the first arrival doubles the launched wave at the open end
    assert values["launch"] == pytest.approx(100 / 88)
    assert values["first"] == pytest.approx(values["launch"] * vdrv, rel=0.01)
    assert values["settled"] == pytest.approx(vdrv, rel=1e-4)


def received(flip=None, zeros=3, count=120):
    bits = cosim.expected_sequence(count)
    if flip is not None:
        bits[flip] ^= 1
    return "0" * zeros + "".join(map(str, bits))


@pytest.mark.parametrize("flip, errors", [(None, 0), (50, 1), (119, 1)])
def test_prbs_compare_counts_errors(tmp_path, flip, errors):
    values = simulate(tmp_path, "model_compare_tb.sv", "model_compare_tb",
                      [f"+params={PARAMS}", f"+bits={received(flip)}"], logic=True)
    assert values["compared"] == 120 - 7
    assert values["errors"] == errors


def test_prbs_compare_sees_a_wrong_sequence(tmp_path):
    # a sequence shifted by one bit inside the run is not PRBS7 there
    bits = received()
    wrong = bits[:60] + bits[61:] + "0"
    values = simulate(tmp_path, "model_compare_tb.sv", "model_compare_tb",
                      [f"+params={PARAMS}", f"+bits={wrong}"], logic=True)
    assert values["errors"] > 10


def test_reader_needs_params(tmp_path):
    files = [MODEL / "model_params.sv", *sorted(MODEL.glob("rnm_*.sv")),
             CASES / "model_channel_tb.sv"]
    image = tmp_path / "channel.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_channel_tb", "-o", str(image),
                    *map(str, files)], check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", str(image), f"+params={tmp_path / 'none.txt'}"],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "cannot be opened" in run.stdout + run.stderr


def test_channel_file_replaces_default(tmp_path):
    params = tmp_path / "ramp.params"
    params.write_text(PARAMS.read_text()
                      + f"channel_file {CASES / 'model_channel_ramp.txt'}\n")
    values = simulate(tmp_path, "model_channel_tb.sv", "model_channel_tb",
                      [f"+params={params}"])

    # three quarters up the ramp 150 ps after the step, then settled
    assert values["early"] == pytest.approx(0.75 * values["vdrv"])
    assert values["first"] == pytest.approx(values["vdrv"])
    assert values["settled"] == pytest.approx(values["vdrv"])


@pytest.mark.parametrize("mhz", [250.0, 200.0])
def test_ring_spacings(tmp_path, mhz):
    values = simulate(tmp_path, "model_ring_tb.sv", "model_ring_tb",
                      [f"+params={PARAMS}", f"+freq_mhz={mhz}"])
    offsets = [20.0, -15.0, 9.0, -30.0, 25.0, -3.0, 0.0, -6.0]

    # d_k = T0/8 + s * offset_k, s = 250 MHz / f; node 2 carries 8 more trim
    # steps of 3.15 ps, and spacing k ends on node k+1
    scale = 250.0 / mhz
    for k in range(8):
        node = (k + 1) % 8
        expected = 1e6 / mhz / 8 + scale * (offsets[node] + (25.2 if node == 2 else 0.0))
        assert values[f"spacing{k}"] == pytest.approx(expected, abs=1e-3), k
