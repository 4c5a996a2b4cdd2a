import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dclevels  # noqa: E402

STROBES = (0.0, -0.4, -0.2, -0.1, -0.05, -0.025, -0.0125, -0.00625)


def log(codes, eoc=1.2, strobes=STROBES):
    lines = ["vsupply = 1.2"]
    for n, code in enumerate(codes):
        lines.append(f"code_{n} = {code}")
        lines.append(f"eoc_{n} = {eoc}")
        for cycle, value in zip(range(6, 14), strobes):
            lines.append(f"strobe_{n}_{cycle} = {value}")
    return "\n".join(lines) + "\n"


def right_codes():
    return {
        "levels1": log([8]),
        "levels2": log([40, 72]),
        "levels3": log([104, 150]),
        "levels4": log([184, 216]),
        "test": log([248, 127]),
        "reset": log([0, 128]),
    }


def test_right_codes_give_no_error():
    result = dclevels.figures(right_codes())
    assert result["max_error_lsb"] == 0
    assert result["error_8"] == 0 and result["error_248"] == 0
    assert result["testmode_code"] == 127
    assert result["reset_code"] == 128
    assert result["reset_shift"] == 1
    assert result["eoc_missing"] == 0
    assert result["mid_step_error_lsb"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("run, codes, worst", [
    ("levels1", [10], 2),
    ("levels4", [184, 213], 3),
    ("levels2", [41, 72], 1),
    ("test", [245, 127], 3),
])
def test_worst_code_error_in_any_run(run, codes, worst):
    texts = right_codes()
    texts[run] = log(codes)
    assert dclevels.figures(texts)["max_error_lsb"] == worst


def test_signed_error_of_each_level():
    texts = right_codes()
    texts["levels1"] = log([10])
    texts["levels4"] = log([184, 213])
    result = dclevels.figures(texts)
    assert result["error_8"] == 2 and result["error_216"] == -3 and result["error_184"] == 0


def test_worst_taken_over_runs_in_both_orders():
    texts = right_codes()
    texts["levels1"] = log([9])
    texts["levels3"] = log([104, 152])
    assert dclevels.figures(texts)["max_error_lsb"] == 2
    texts["levels1"] = log([6])
    texts["levels3"] = log([105, 150])
    assert dclevels.figures(texts)["max_error_lsb"] == 2


def test_the_cut_and_test_conversions_are_not_levels():
    texts = right_codes()
    texts["test"] = log([248, 120])
    texts["reset"] = log([3, 128])
    result = dclevels.figures(texts)
    assert result["max_error_lsb"] == 0
    assert result["testmode_code"] == 120


def test_missing_eoc_counts_as_full_scale_and_stale_reset_code():
    texts = right_codes()
    texts["levels3"] = log([104, 150], eoc=0.0)
    result = dclevels.figures(texts)
    assert result["max_error_lsb"] == 255
    assert result["eoc_missing"] == 2
    texts = right_codes()
    texts["reset"] = log([0, 128], eoc=0.0)
    result = dclevels.figures(texts)
    assert result["reset_code"] == -1
    assert result["reset_shift"] == 255


def test_a_missing_or_garbled_line_fails():
    texts = right_codes()
    texts["levels2"] = texts["levels2"].replace("code_1 = 72\n", "")
    with pytest.raises(ValueError):
        dclevels.figures(texts)
    texts = right_codes()
    texts["test"] = texts["test"].replace("strobe_1_9 = -0.1", "strobe_1_9 = x")
    with pytest.raises(ValueError):
        dclevels.figures(texts)


def test_schedule_of_the_reset_run():
    starts, reset = dclevels.schedule(*dclevels.RUNS["reset"])
    assert starts[0] == 197.5
    # reset in cycle 7 of the cut conversion, and the next conversion two cycles after the edge
    # that follows its release
    assert reset == pytest.approx(197.5 + 7 * 62.5 + 5)
    assert starts[1] == pytest.approx(197.5 + 500 + 125)
    first, _ = dclevels.schedule(*dclevels.RUNS["levels1"])
    assert first == [697.5]
    test, _ = dclevels.schedule(*dclevels.RUNS["test"])
    assert test == [197.5, 1197.5]
    # every start sits on a rising clock edge (10 ns + n periods)
    for start in starts + first:
        assert (start - 10) / 62.5 == pytest.approx(round((start - 10) / 62.5))
