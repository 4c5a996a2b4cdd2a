import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import midstep  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def trajectory(first_step, gain=1e-3, offset=0.0, sign=1.0):
    """Strobes of a mid-scale conversion: step 1 down, every later step back up."""
    steps = [first_step] + [2.0 ** (7 - k) for k in range(2, 8)]
    x = [offset]
    x.append(x[-1] - sign * gain * steps[0])
    for step in steps[1:]:
        x.append(x[-1] + sign * gain * step)
    return x


def test_binary_steps_give_no_error():
    assert midstep.mid_step_error(trajectory(64.0)) == pytest.approx(0.0, abs=1e-12)


def test_known_step_error_in_lsb():
    # 2 LSB more on the first step: 66 - 64 = 2 over a sum of 130 scaled to 128
    assert midstep.mid_step_error(trajectory(66.0)) == pytest.approx(128 * 2 / 130)


def test_gain_and_offset_do_not_matter_but_the_ratio_does():
    assert midstep.mid_step_error(trajectory(65.0, gain=2e-3, offset=0.01)) == pytest.approx(
        midstep.mid_step_error(trajectory(65.0)))
    # half an LSB must read half as much as one LSB, not the same or double
    half = midstep.mid_step_error(trajectory(64.5))
    one = midstep.mid_step_error(trajectory(65.0))
    assert half == pytest.approx(one / 2, rel=0.02)


def test_swapped_polarity_reads_the_same():
    assert midstep.mid_step_error(trajectory(63.0, sign=-1.0)) == pytest.approx(
        midstep.mid_step_error(trajectory(63.0)))
    assert midstep.mid_step_error(trajectory(63.0)) < 0


def test_reads_its_conversion_from_a_log():
    text = (CASES / "midstep_run.log").read_text()
    assert midstep.read_strobes(text, 8) == pytest.approx(trajectory(64.0))
    assert midstep.read_strobes(text, 3)[0] == pytest.approx(0.1)


def test_missing_strobe_fails():
    text = (CASES / "midstep_run.log").read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("strobe_8_11 "))
    with pytest.raises(ValueError):
        midstep.read_strobes(cut, 8)
    with pytest.raises(ValueError):
        midstep.read_strobes(text, 5)


def test_short_or_flat_trajectory_fails():
    with pytest.raises(ValueError):
        midstep.mid_step_error(trajectory(64.0)[:-1])
    with pytest.raises(ValueError):
        midstep.mid_step_error([0.3] * 8)
