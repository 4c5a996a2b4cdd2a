import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dclevels  # noqa: E402

STROBES = (0.0, -0.4, -0.2, -0.1, -0.05, -0.025, -0.0125, -0.00625)


def log(codes, eoc=1.2, strobes=STROBES, early=None):
    lines = ["vsupply = 1.2"]
    for n, code in enumerate(codes):
        lines.append(f"code_{n} = {code}")
        lines.append(f"eoc_{n} = {eoc}")
        for cycle, value in zip(range(6, 14), strobes):
            lines.append(f"strobe_{n}_{cycle} = {value}")
            if early is not None and n == 0:
                lines.append(f"early_{n}_{cycle} = {early[cycle - 6]}")
    return "\n".join(lines) + "\n"


def right_codes():
    return {
        "levels1": log([109, 146]),
        "settle": log([109], early=STROBES),
        "levels2": log([40, 72]),
        "levels3": log([104, 150]),
        "levels4": log([184, 216]),
        "test": log([248, 127]),
        "reset": log([0, 128, 8]),
    }


def test_right_codes_give_no_error():
    result = dclevels.figures(right_codes())
    assert result["max_error_lsb"] == 0
    assert result["error_8"] == 0 and result["error_248"] == 0
    assert result["error_109"] == 0 and result["error_146"] == 0
    assert result["stretched_code"] == 109
    assert result["strobe_settle_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert result["testmode_code"] == 127
    assert result["reset_code"] == 128
    assert result["reset_shift"] == 1
    assert result["eoc_missing"] == 0
    assert result["mid_step_error_lsb"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("run, codes, worst", [
    ("levels2", [38, 72], 2),
    ("levels1", [112, 143], 3),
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
    texts["reset"] = log([0, 128, 10])
    texts["levels4"] = log([184, 213])
    texts["levels1"] = log([112, 143])
    result = dclevels.figures(texts)
    assert result["error_8"] == 2 and result["error_216"] == -3 and result["error_184"] == 0
    assert result["error_109"] == 3 and result["error_146"] == -3


def test_worst_taken_over_runs_in_both_orders():
    texts = right_codes()
    texts["reset"] = log([0, 128, 9])
    texts["levels3"] = log([104, 152])
    assert dclevels.figures(texts)["max_error_lsb"] == 2
    texts["reset"] = log([0, 128, 6])
    texts["levels3"] = log([105, 150])
    assert dclevels.figures(texts)["max_error_lsb"] == 2


def test_the_cut_and_test_conversions_are_not_levels():
    texts = right_codes()
    texts["test"] = log([248, 120])
    texts["reset"] = log([3, 128, 8])
    texts["settle"] = log([100], early=STROBES)
    result = dclevels.figures(texts)
    assert result["max_error_lsb"] == 0
    assert result["testmode_code"] == 120
    assert result["stretched_code"] == 100


def test_missing_eoc_counts_as_full_scale_and_stale_reset_code():
    texts = right_codes()
    texts["levels3"] = log([104, 150], eoc=0.0)
    result = dclevels.figures(texts)
    assert result["max_error_lsb"] == 255
    assert result["eoc_missing"] == 2
    texts = right_codes()
    texts["reset"] = log([0, 128, 8], eoc=0.0)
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
    starts, reset, cycles = dclevels.schedule(*dclevels.RUNS["reset"])
    assert starts[0] == 197.5
    # reset in cycle 7 of the cut conversion, and the next conversion two cycles after the edge
    # that follows its release
    assert reset == pytest.approx(197.5 + 7 * 62.5 + 5)
    assert starts[1] == pytest.approx(197.5 + 500 + 125)
    assert starts[2] == pytest.approx(starts[1] + 1000)
    first, _, _ = dclevels.schedule(*dclevels.RUNS["levels1"])
    assert first == [697.5, 1697.5]
    test, _, _ = dclevels.schedule(*dclevels.RUNS["test"])
    assert test == [197.5, 1197.5]
    # every start sits on a rising clock edge (10 ns + n periods)
    for start in starts + first:
        assert (start - 10) / 62.5 == pytest.approx(round((start - 10) / 62.5))
        assert start in [edge for edge, _ in cycles]


def test_clock_of_the_stretched_conversion():
    starts, _, cycles = dclevels.schedule(dclevels.POWER_UP, [(109, "stretched"), (8, "level")])
    # cycles 6 to 13 are high for 31.25 ns more, so the next conversion starts 250 ns later
    assert starts == [697.5, 697.5 + 1000 + 250]
    highs = dict(cycles)
    decisions = dclevels.decision_cycles(697.5, cycles)
    assert decisions[0] == 697.5 + 6 * 62.5
    assert decisions[1] == decisions[0] + 62.5 + 31.25
    assert all(highs[edge] == pytest.approx(31.05 + 31.25) for edge in decisions)
    assert highs[697.5 + 5 * 62.5] == pytest.approx(31.05)
    assert highs[decisions[-1] + 93.75] == pytest.approx(31.05)
    # the second conversion runs at 16 MHz
    second = dclevels.decision_cycles(starts[1], cycles)
    assert [b - a for a, b in zip(second, second[1:])] == [62.5] * 7
    # each edge follows the one before by a period plus its stretch
    for (edge, high), (after, _) in zip(cycles, cycles[1:]):
        assert after - edge == pytest.approx(62.5 + high - 31.05)


def test_deck_reads_each_strobe_at_ph2():
    text = dclevels.deck("settle", *dclevels.RUNS["settle"])
    assert "v(xdut.ph2)=vstrobe" in text
    assert "compose cycles values 1072.5e-9 1166.25e-9" in text
    assert "compose reads values 1862.5e-9 0" in text
    # only the stretched conversion reads the input a stretch before its strobe
    assert "compose leads values 31.25e-9 0" in text
    assert "compose leads values 0e-9 0e-9 0" in dclevels.deck("levels1", *dclevels.RUNS["levels1"])


def test_strobe_settling_in_lsb():
    late = list(STROBES)
    # steps 0.4 down to 0.00625, and 0.00625 again: 0.8 / 128 per LSB
    lsb = 0.8 / 128
    early = list(late)
    early[3] += 0.5 * lsb
    assert dclevels.strobe_settling(early, late) == pytest.approx(0.5)
    early[5] -= 2 * lsb
    assert dclevels.strobe_settling(early, late) == pytest.approx(2.0)
    # the LSB follows the steps at the stretched strobes
    wide = [2 * value for value in late]
    assert dclevels.strobe_settling([w + 0.5 * lsb for w in wide], wide) == pytest.approx(0.25)


def test_strobe_settling_from_the_logs():
    texts = right_codes()
    early = list(STROBES)
    early[2] -= 0.03
    texts["settle"] = log([109], early=early)
    assert dclevels.figures(texts)["strobe_settle_lsb"] == pytest.approx(0.03 / (0.8 / 128))
    # a 16 MHz conversion's strobes do not enter
    texts = right_codes()
    texts["levels1"] = log([109, 146], strobes=early)
    assert dclevels.figures(texts)["strobe_settle_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_strobe_settling_fails_without_an_early_value():
    texts = right_codes()
    texts["settle"] = texts["settle"].replace("early_0_13 = -0.00625\n", "")
    with pytest.raises(ValueError):
        dclevels.figures(texts)
    texts = right_codes()
    texts["settle"] = log([109])
    with pytest.raises(ValueError):
        dclevels.figures(texts)
    with pytest.raises(ValueError):
        dclevels.strobe_settling([0.1] * 8, [0.1] * 8)


def test_test_mode_ends_before_the_level_after_the_reset():
    text = dclevels.deck("reset", *dclevels.RUNS["reset"])
    line = next(line for line in text.splitlines() if line.startswith("Vtest"))
    # TEST rises at the release of the reset and falls after cycle 0 of the test conversion
    assert "690.2n {vdd} 1322.5n {vdd} 1322.7n 0" in line
