import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import chain  # noqa: E402

LSB = 6.25e-3


def ideal_stack():
    return chain.Stack(c_x=0.0, lower=0.0, upper=0.0, sampler_bottom=0.0, sampler_top=0.0)


@pytest.mark.parametrize("code", [0, 1, 64, 127, 128, 129, 200, 254, 255])
def test_ideal_stack_reads_code_centres(code):
    vin = (code - 127.5) * LSB
    assert chain.convert(ideal_stack(), vin)[0] == code


def test_test_mode_ignores_the_input():
    assert chain.convert(ideal_stack(), 0.7, test=True)[0] in (127, 128)


def test_comparator_offset_moves_the_code_the_right_way():
    # a positive offset adds to XN - XP, so a small negative input reads high
    assert chain.convert(ideal_stack(), -2 * LSB, offset=3 * LSB * 0.999)[0] == 128


def test_linearity_of_a_known_ramp():
    ideal = (np.arange(1, 256) - 128) * LSB
    edges = ideal.copy()
    edges[127] += 0.5 * LSB
    dnl, inl = chain.linearity(edges)
    assert dnl[126] == pytest.approx(0.5)
    assert dnl[127] == pytest.approx(-0.5)
    assert np.delete(dnl, [126, 127]) == pytest.approx(0.0, abs=1e-9)
    assert inl[127] == pytest.approx(0.5)
    assert np.abs(np.delete(inl, 127)).max() == pytest.approx(0.0, abs=1e-9)


def test_linearity_of_a_ramp_with_a_missing_code():
    edges = (np.arange(1, 256) - 128) * LSB
    edges[100] = edges[101]
    dnl, _ = chain.linearity(edges)
    assert dnl.min() == pytest.approx(-1.0)


@pytest.mark.parametrize("edges", [np.zeros(254), np.full(255, np.nan), []])
def test_linearity_refuses_a_garbled_ramp(edges):
    with pytest.raises(ValueError):
        chain.linearity(edges)


def test_stack_attenuation_shortens_the_full_scale():
    edges = chain.transitions(chain.Stack(c_x=110e-15, lower=0.0, upper=0.0, sampler_bottom=0.0, sampler_top=0.0))
    assert edges[-1] < 255 * 0.5 * LSB * 2 - 128 * LSB
