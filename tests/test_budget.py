# ------------------------------------------------------------------------------
# test_budget.py   timing, height and energy arithmetic of the budget
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import budget  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_height_at_50_and_70_ohm():
    # h0 = 0.8 at 50 ohm: 0.6 vdrv; h0 = 0.667 at 70 ohm: 0.333 vdrv
    assert budget.height_mv(50, 0.2375, kb=0) == pytest.approx(142.5, abs=0.05)
    assert budget.height_mv(70, 0.2375, kb=0) == pytest.approx(79.17, abs=0.05)
    assert budget.height_mv(50, 0.2375) == pytest.approx(142.5 - 9.5, abs=0.05)


def test_height_falls_with_resistance():
    assert budget.height_mv(40, 0.25) > budget.height_mv(60, 0.25)


def test_main_cursor():
    assert budget.main_cursor(50, 50, 0.8) == pytest.approx(0.8)
    assert budget.main_cursor(30, 50, 1.0) == pytest.approx(1.25)


def test_width_and_energy_totals():
    total, left = budget.width_budget()
    assert total == pytest.approx(150.0)
    assert left == pytest.approx(0.70)
    mw, pj = budget.energy_budget()
    assert mw == pytest.approx(5.1)
    assert pj == pytest.approx(2.55)


def test_report_against_measured_values():
    values = budget.read_values(CASES / "budget_values_good.txt")
    text = "\n".join(budget.report(values))
    assert "measured loss, ps" in text and " 45.0" in text
    assert "measured total" in text and "2.64 pJ/bit" in text


def test_garbled_values_fail():
    with pytest.raises(budget.BudgetError):
        budget.read_values(CASES / "budget_values_garbled.txt")


def test_missing_values_fail():
    with pytest.raises(budget.BudgetError):
        budget.read_values(CASES / "budget_values_absent.txt")
    with pytest.raises(budget.BudgetError):
        budget.report({"rs_ohm": 49.0})


def test_bad_resistance_fails():
    with pytest.raises(budget.BudgetError):
        budget.height_mv(0, 0.25)


def test_command_line(capsys):
    assert budget.main(["rs_ohm=49", "vdrv=0.2375"]) == 0
    assert "h0" in capsys.readouterr().out
    assert budget.main(["rs_ohm=forty"]) == 1
