import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"


def control_section(deck):
    text = (ROOT / "benches" / deck).read_text()
    found = re.search(r"(?ms)^\.control$.*?^\.endc$", text)
    assert found, f"{deck} has no control section"
    return found.group(0)


def run_offset(tmp_path, trip=3e-3, mode=0):
    """The offset bench's control section on the stand-in comparator, as ngspice runs it in batch."""
    standin = (CASES / "offset_standin.sp").read_text()
    standin = standin.replace("trip=3m mode=0", f"trip={trip:g} mode={mode}")
    deck = tmp_path / "offset.sp"
    deck.write_text(standin + "\n" + control_section("offset.sp") + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return done.returncode, figures


def test_known_threshold(tmp_path):
    code, figures = run_offset(tmp_path, trip=3e-3)
    assert code == 0
    assert float(figures["offset_mv"]) == pytest.approx(3.0, abs=0.1)


def test_negative_threshold_keeps_its_sign(tmp_path):
    code, figures = run_offset(tmp_path, trip=-5e-3)
    assert code == 0
    assert float(figures["offset_mv"]) == pytest.approx(-5.0, abs=0.1)


def test_comparator_that_never_decides_fails_the_run(tmp_path):
    code, figures = run_offset(tmp_path, mode=1)
    assert code != 0
    assert "offset_mv" not in figures


def test_latch_left_in_reset_fails_the_run(tmp_path):
    code, figures = run_offset(tmp_path, mode=2)
    assert code != 0
    assert "offset_mv" not in figures


@pytest.mark.parametrize("trip", [30e-3, -30e-3])
def test_threshold_outside_the_range_fails_the_run(tmp_path, trip):
    code, figures = run_offset(tmp_path, trip=trip)
    assert code != 0
    assert "offset_mv" not in figures


# settle bench figures on a ladder held at fixed voltages

# Fixed voltages can only be right for one share at a time, so capacitor k+1 holds half of
# capacitor k throughout, capacitor 2 the same as capacitor 1.
LSB = 6.25e-3
IDEAL = {k: 0.4 / 2 ** max(0, k - 2) for k in range(1, 9)}


def run_settle(tmp_path, change=None, drop=None):
    volts = {f"{side}{k}": sign * value for k, value in IDEAL.items() for side, sign in (("a", 1), ("b", -1))}
    volts.update(change or {})
    standin = (CASES / "settle_standin.sp").read_text()
    if drop:
        standin = "\n".join(line for line in standin.splitlines() if not line.startswith(drop))
    values = " ".join(f"{name}={value:.9g}" for name, value in volts.items())
    deck = tmp_path / "settle.sp"
    deck.write_text(standin + f"\n.param {values}\n" + control_section("settle.sp") + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    errors = re.findall(r"(?mi)^\s*error", done.stdout + done.stderr)
    return done.returncode, figures, errors


def test_settle_ideal_ladder(tmp_path):
    code, figures, errors = run_settle(tmp_path)
    assert code == 0 and not errors
    assert figures["share_error_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["stack_cm_mv"] == pytest.approx(0, abs=1e-6)


def test_common_mode_loss_is_no_share_error(tmp_path):
    # both sides 2 mV low against VCM on every capacitor: 16 mV on the full stack
    change = {f"{side}{k}": sign * value - 2e-3 for k, value in IDEAL.items() for side, sign in (("a", 1), ("b", -1))}
    code, figures, errors = run_settle(tmp_path, change)
    assert code == 0 and not errors
    assert figures["share_error_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["stack_cm_mv"] == pytest.approx(16.0, rel=1e-4)


@pytest.mark.parametrize("error_lsb", [0.3, -0.3])
def test_differential_share_error_in_converter_lsb(tmp_path, error_lsb):
    # capacitor 4 off by error_lsb after its share; the next share then carries half of it
    shift = error_lsb * LSB / 2
    code, figures, errors = run_settle(tmp_path, {"a4": IDEAL[4] + shift, "b4": -IDEAL[4] - shift})
    assert code == 0 and not errors
    assert figures["share_error_lsb"] == pytest.approx(0.3, rel=1e-4)
    assert figures["stack_cm_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("first, later, worst", [(3e-3, -3e-3, 12.0), (-1e-3, 5e-3, 16.0)])
def test_stack_common_mode_keeps_the_worst_partial_sum(tmp_path, first, later, worst):
    # capacitors 1 to 4 at one common mode and 5 to 8 at another
    change = {}
    for k, value in IDEAL.items():
        shift = first if k <= 4 else later
        change[f"a{k}"] = value + shift
        change[f"b{k}"] = -value + shift
    code, figures, errors = run_settle(tmp_path, change)
    assert code == 0 and not errors
    assert figures["stack_cm_mv"] == pytest.approx(worst, rel=1e-4)


def test_settle_missing_plate_fails(tmp_path):
    code, figures, errors = run_settle(tmp_path, drop="Vla8 ")
    assert code != 0 or errors
