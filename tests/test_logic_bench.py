# ------------------------------------------------------------------------------
# test_logic_bench.py   case counting of the logic bench
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

import logic
from logic import BenchError

CASES = Path(__file__).resolve().parent / "cases"


def text(name):
    path = CASES / name
    return path.read_text() if path.is_file() else ""


def test_run_counts():
    cases, unknown = logic.parse_run("typical", text("logic_bench_typical.txt"))
    assert len(cases) == 14 and unknown == 0
    assert cases[3] == ("dll_sign", True, "0 wrong samples of 128, 0 inside the window")
    assert all(passed for _, passed, _ in cases)


def test_failing_case_is_counted():
    cases, _ = logic.parse_run("typical", text("logic_bench_failing.txt"))
    failed = [name for name, passed, _ in cases if not passed]
    assert failed == ["dll_sign"]


@pytest.mark.parametrize("name", [
    "logic_bench_miscounted.txt",
    "logic_bench_unfinished.txt",
    "logic_bench_garbled.txt",
    "logic_bench_missing.txt",
])
def test_bad_run_fails(name):
    with pytest.raises(BenchError):
        logic.parse_run("typical", text(name))


def test_summary_adds_runs():
    good = text("logic_bench_typical.txt")
    other = ("case ring_8pct_fast pass code 608\nreset_unknown_outputs = 2\n"
             "cases = 1\nfailures = 0\n")
    texts = {name: other.replace("ring_8pct_fast", f"only_{name}") for name, _ in logic.RUNS}
    texts["typical"] = good
    cases, unknown = logic.summarise(texts)
    assert len(cases) == 14 + len(logic.RUNS) - 1
    assert unknown == 2 * (len(logic.RUNS) - 1)

    # the same case name in two runs, or a run without a log, fails
    texts["fast"] = good
    with pytest.raises(BenchError):
        logic.summarise(texts)
    del texts["fast"]
    with pytest.raises(BenchError):
        logic.summarise(texts)


def test_parameters_cover_the_cases():
    runs = dict(logic.RUNS)
    assert runs["fast"]["dac_mhz"][2] == pytest.approx(1.08 * runs["typical"]["dac_mhz"][2])
    assert runs["slow"]["dac_mhz"][2] == pytest.approx(0.92 * runs["typical"]["dac_mhz"][2])
    assert runs["absent"]["ref_present"] == 0
    # a bank reaches 32 steps below mid code and 31 above
    reach = 32 * logic.TRIM_WEIGHTS_PS[0]
    assert max(runs["saturating"]["node_offset_ps"]) > reach
    assert min(runs["saturating"]["node_offset_ps"]) < -reach
