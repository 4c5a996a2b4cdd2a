import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import size_dac  # noqa: E402


def results(table):
    """Same figures at every corner, except where a corner is named."""
    found = {}
    for pair, (dnl, gain, special) in table.items():
        for corner in size_dac.CORNERS:
            worst_dnl, worst_gain = special.get(corner, (dnl, gain))
            found[(corner, *pair)] = {"dnl": worst_dnl, "gain_top": worst_gain, "gain_bottom": -worst_gain,
                                      "missing": 0, "inl": 0.0}
    return found


def test_lowest_dnl_within_the_gain_limit_is_chosen():
    table = {(10.0, 15.0): (0.30, 0.8, {}), (10.2, 15.0): (0.35, 0.2, {}), (10.4, 15.0): (0.40, 0.1, {})}
    choice, met = size_dac.choose(results(table), list(table))
    assert (choice, met) == ((10.2, 15.0), True)


def test_one_bad_corner_decides():
    table = {(10.0, 15.0): (0.30, 0.2, {"fast_hot": (0.60, 0.2)}), (10.2, 15.0): (0.40, 0.2, {})}
    choice, _ = size_dac.choose(results(table), list(table))
    assert choice == (10.2, 15.0)


def test_near_ties_in_dnl_go_to_the_smaller_gain_error():
    table = {(10.0, 15.0): (0.400, 0.45, {}), (10.0, 15.5): (0.402, 0.10, {}), (10.0, 16.0): (0.420, 0.0, {})}
    choice, _ = size_dac.choose(results(table), list(table))
    assert choice == (10.0, 15.5)


def test_no_pair_within_the_gain_limit_is_reported():
    table = {(10.0, 15.0): (0.30, 0.9, {}), (10.2, 15.0): (0.35, 0.6, {})}
    choice, met = size_dac.choose(results(table), list(table))
    assert (choice, met) == ((10.2, 15.0), False)
