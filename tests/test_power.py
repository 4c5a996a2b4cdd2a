import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import power  # noqa: E402
import subruns  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_sum_of_both_runs():
    analog = subruns.figures((CASES / "power_analog.log").read_text(), power.RUNS["analog"][1])
    logic = subruns.figures((CASES / "power_logic.log").read_text(), power.RUNS["logic"][1])
    total = power.combine(analog, logic)
    assert total["supply_uw"] == pytest.approx(71.25 + 23.5)
    assert total["code_error_lsb"] == 1
    assert total["power_code"] == 101


def test_logic_run_on_other_decisions_counts_as_a_full_code_error():
    analog = {"analog_uw": 70.0, "power_code": 100, "code_error_lsb": 0}
    assert power.combine(analog, {"logic_uw": 20.0, "logic_code": 99})["code_error_lsb"] == 255
    assert power.combine(analog, {"logic_uw": 20.0, "logic_code": -1})["code_error_lsb"] == 255
    assert power.combine(analog, {"logic_uw": 20.0, "logic_code": 100})["code_error_lsb"] == 0


def test_a_missing_figure_fails():
    text = (CASES / "power_logic.log").read_text().replace("logic_uw", "logic_power")
    with pytest.raises(ValueError):
        subruns.figures(text, power.RUNS["logic"][1])


def test_a_garbled_value_fails():
    for garbled in ("nan%", "nan", "inf"):
        text = (CASES / "power_analog.log").read_text().replace("analog_uw = 71.25", f"analog_uw = {garbled}")
        with pytest.raises(ValueError):
            subruns.figures(text, power.RUNS["analog"][1])
