import copy
import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import chain  # noqa: E402

LSB = 6.25e-3
CASES = Path(__file__).resolve().parent / "cases"
IDEAL_EDGES = (np.arange(1, 256) - 128) * LSB


def ideal_stack():
    return chain.Stack(c_x=0.0, lower=0.0, upper=0.0, sampler_bottom=0.0, sampler_top=0.0)


def figures():
    return json.loads((CASES / "chain_figures.json").read_text())


# Switch table

def test_switch_table_follows_the_sequencer():
    decisions = [1, 0, 0, 1, 1, 1, 0, 1]
    table = {cycle: chain.targets(cycle, decisions) for cycle in range(16)}
    assert {c for c in table if "chg" in table[c]} == {0, 14, 15}
    assert {c for c in table if "gpar" in table[c]} == {0, 1, 2, 14, 15}
    assert {c for c in table if "rst" in table[c]} == {0, 14, 15}
    assert {c for c in table if "hl1" in table[c]} == {*range(0, 7), 14, 15}
    assert {c for c in table if "hl7" in table[c]} == {*range(0, 13), 14, 15}
    assert {c for c in table if "hl8" in table[c]} == {*range(0, 13), 14, 15}
    assert {c for c in table if "sh6" in table[c]} == {11}
    assert {c for c in table if "sh7" in table[c]} == {12}
    assert {c for c in table if "ce0" in table[c]} == {6}
    # d1 = 1: the first crossbar is straight; d1 != d2: the second is crossed
    assert {c for c in table if "xs1" in table[c]} == set(range(7, 14))
    assert {c for c in table if "xx2" in table[c]} == set(range(8, 14))
    assert {c for c in table if "cs1" in table[c]} == {7}
    assert {c for c in table if "cx2" in table[c]} == {8}


def test_switch_table_matches_the_sequencer_schedule():
    # the logic bench holds the sequencer to this schedule, so the model must read the same
    lines = (CASES / "sequencer_schedule.txt").read_text().splitlines()
    names = [n for n in lines[1].lstrip("/ ").split() if n != "_"]
    rows = [[int(v) for v in line.split("_") if v] for line in lines if line and not line.startswith("//")]
    assert len(rows) == 16
    for cycle, row in enumerate(rows):
        on = chain.targets(cycle, [0] * 8)
        assert {name for name, value in zip(names, row) if value} == on & set(names), f"cycle {cycle}"


def test_reset_and_charge_touch_only_the_upper_plates():
    # capacitor 1 charges while the others reset, so reset leaves it out
    assert sorted({a for a, _ in chain.connections("rst")}) == sorted(f"U{p}{k}" for p in "AB" for k in range(2, 9))
    assert chain.connections("chg") == [("UA1", "VREFP"), ("UB1", "VREFN")]
    assert chain.connections("hl3") == [("LA3", "VCM"), ("LB3", "VCM")]
    assert chain.connections("sh2") == [("UA2", "UA3"), ("UB2", "UB3")]


# Conversions

@pytest.mark.parametrize("code", [0, 1, 64, 127, 128, 129, 200, 254, 255])
def test_ideal_stack_reads_code_centres(code):
    vin = (code - 127.5) * LSB
    assert chain.convert(ideal_stack(), vin)[0] == code


def test_test_mode_ignores_the_input():
    assert chain.convert(ideal_stack(), 0.7, test=True)[0] in (127, 128)


def test_comparator_offset_moves_the_code_the_right_way():
    # a positive offset adds to XN - XP, so a small negative input reads high
    assert chain.convert(ideal_stack(), -2 * LSB, offset=3 * LSB * 0.999)[0] == 128


def test_ideal_stack_has_ideal_transitions():
    edges = chain.transitions(ideal_stack())
    assert np.abs(edges - IDEAL_EDGES).max() < 1e-3 * LSB


def test_stack_attenuation_shortens_the_full_scale():
    edges = chain.transitions(chain.Stack(c_x=110e-15))
    assert edges[-1] < IDEAL_EDGES[-1]
    assert edges[0] > IDEAL_EDGES[0]


def test_fast_transitions_agree_with_bisection():
    stack = chain.Stack.from_figures(figures())
    codes = [1, 2, 64, 127, 128, 129, 192, 255]
    fast = chain.transitions(stack)[np.array(codes) - 1]
    slow = chain.transitions_by_bisection(stack, codes)
    assert np.abs(fast - slow).max() < 0.01 * LSB


def test_missing_codes_are_found_by_both_searches():
    # heavy lower plates and no comparator node make the later steps too large, so codes go missing
    stack = chain.Stack(c_x=0.0, lower=200e-15, upper=15e-15)
    edges = chain.transitions(stack)
    assert chain.summary(edges)["missing"] > 0
    codes = [int(np.argmin(np.diff(edges))) + 1, int(np.argmin(np.diff(edges))) + 2, 128]
    slow = chain.transitions_by_bisection(stack, codes)
    assert np.abs(edges[np.array(codes) - 1] - slow).max() < 0.01 * LSB


def test_trim_moves_the_dnl_through_a_minimum():
    worst = [chain.summary(chain.transitions(chain.Stack.from_figures(figures(), w, 20.0)))["dnl"]
             for w in (5.0, 8.0, 12.0)]
    assert worst[1] < worst[0] and worst[1] < worst[2]


def test_gain_capacitor_raises_the_full_scale():
    top = [chain.transitions(chain.Stack.from_figures(figures(), 8.0, w))[-1] for w in (16.0, 24.0)]
    assert top[1] > top[0]


def test_injection_enters_the_conversion():
    quiet = figures()
    for row in quiet["injection"].values():
        for key in ("a", "b", "close"):
            if key in row:
                row[key] = [0.0] * len(row["volts"])
    loud = chain.transitions(chain.Stack.from_figures(figures()))
    silent = chain.transitions(chain.Stack.from_figures(quiet))
    assert np.abs(loud - silent).max() > 0.01 * LSB


# Block figures that must be refused

@pytest.mark.parametrize("path", [("loads", "UA4"), ("capacitors", "B8"), ("injection", "sh"), ("comparator",),
                                  ("mim",), ("trim",)])
def test_missing_block_figure_is_refused(path):
    broken = figures()
    node = broken
    for key in path[:-1]:
        node = node[key]
    del node[path[-1]]
    with pytest.raises(ValueError):
        chain.Stack.from_figures(broken)


def test_garbled_comparator_table_is_refused():
    broken = figures()
    broken["comparator"]["charge"][3][2] = None
    with pytest.raises(ValueError):
        chain.Stack.from_figures(broken)
    broken = figures()
    broken["comparator"]["charge"] = broken["comparator"]["charge"][:-1]
    with pytest.raises(ValueError):
        chain.Stack.from_figures(broken)


def test_short_injection_table_is_refused():
    broken = figures()
    broken["injection"]["sh"]["a"] = broken["injection"]["sh"]["a"][:-1]
    with pytest.raises(ValueError):
        chain.Stack.from_figures(broken)


def test_figures_file_without_a_corner_is_refused(tmp_path):
    broken = figures()
    del broken["corner"]
    path = tmp_path / "figures.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(ValueError):
        chain.load_figures(path)


# DNL and INL against ramps with known answers

def test_linearity_of_an_ideal_ramp():
    dnl, inl = chain.linearity(IDEAL_EDGES)
    assert np.abs(dnl).max() == pytest.approx(0.0, abs=1e-9)
    assert np.abs(inl).max() == pytest.approx(0.0, abs=1e-9)
    assert chain.summary(IDEAL_EDGES) == pytest.approx(
        {"dnl": 0.0, "inl": 0.0, "missing": 0, "gain_top": 0.0, "gain_bottom": 0.0}, abs=1e-9)


def test_linearity_of_a_ramp_with_one_code_twice_as_wide():
    # code 100 gets two steps: every later edge moves up by one LSB
    edges = IDEAL_EDGES.copy()
    edges[100:] += LSB
    dnl, inl = chain.linearity(edges)
    assert dnl[99] == pytest.approx(1.0)
    assert np.delete(dnl, 99) == pytest.approx(0.0, abs=1e-9)
    assert inl[100:] == pytest.approx(1.0)
    result = chain.summary(edges)
    assert result["dnl"] == pytest.approx(1.0)
    assert result["missing"] == 0
    assert result["gain_top"] == pytest.approx(1.0)
    assert result["gain_bottom"] == pytest.approx(0.0, abs=1e-9)


def test_linearity_of_a_moved_edge():
    edges = IDEAL_EDGES.copy()
    edges[127] += 0.5 * LSB
    dnl, inl = chain.linearity(edges)
    assert dnl[126] == pytest.approx(0.5)
    assert dnl[127] == pytest.approx(-0.5)
    assert np.delete(dnl, [126, 127]) == pytest.approx(0.0, abs=1e-9)
    assert inl[127] == pytest.approx(0.5)
    assert np.abs(np.delete(inl, 127)).max() == pytest.approx(0.0, abs=1e-9)


def test_linearity_of_a_ramp_with_a_missing_code():
    edges = IDEAL_EDGES.copy()
    edges[100] = edges[101]
    dnl, _ = chain.linearity(edges)
    assert dnl[100] == pytest.approx(-1.0)
    assert dnl[99] == pytest.approx(1.0)
    result = chain.summary(edges)
    assert result["missing"] == 1
    assert result["dnl"] == pytest.approx(1.0)


def test_linearity_of_a_ramp_with_a_swapped_edge():
    # edges 100 and 101 change places: 2, -1 and 2 LSB wide codes
    edges = IDEAL_EDGES.copy()
    edges[[100, 101]] = edges[[101, 100]]
    dnl, _ = chain.linearity(edges)
    assert dnl[99:102] == pytest.approx([1.0, -2.0, 1.0])
    result = chain.summary(edges)
    assert result["dnl"] == pytest.approx(2.0)
    assert result["missing"] == 1


@pytest.mark.parametrize("wide, narrow, expected", [(0.3, 0.6, 0.6), (0.6, 0.3, 0.6)])
def test_worst_dnl_takes_the_larger_side_in_either_order(wide, narrow, expected):
    # one code wider by `wide` and a later one narrower by `narrow`, then the mirror case
    edges = IDEAL_EDGES.copy()
    edges[50:] += wide * LSB
    edges[150:] -= narrow * LSB
    assert chain.summary(edges)["dnl"] == pytest.approx(expected)
    mirrored = -edges[::-1]
    assert chain.summary(mirrored)["dnl"] == pytest.approx(expected)


@pytest.mark.parametrize("edges", [np.zeros(254), np.full(255, np.nan), [], np.zeros(256),
                                   np.where(np.arange(255) == 7, np.inf, IDEAL_EDGES)])
def test_linearity_refuses_a_garbled_ramp(edges):
    with pytest.raises(ValueError):
        chain.linearity(edges)
    with pytest.raises(ValueError):
        chain.summary(edges)


def test_figures_case_file_is_complete():
    # every key the model reads is present, so the refusal tests above start from a good file
    chain.stack_arguments(copy.deepcopy(figures()))


# Mid-scale step

def test_mid_scale_step_of_an_ideal_ramp():
    assert chain.mid_scale_step(IDEAL_EDGES) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("spread", [0.2, -0.15])
def test_mid_scale_step_follows_the_first_step(spread):
    # both halves moved apart by spread/2 LSB each way: codes 127 and 128 gain spread/2 each
    edges = IDEAL_EDGES.copy()
    edges[127:] += spread / 2 * LSB
    edges[:127] -= spread / 2 * LSB
    expected = (1 + spread / 2) / (1 + spread / 254) - 1
    assert chain.mid_scale_step(edges) == pytest.approx(expected, rel=1e-9)


def test_mid_scale_step_ignores_the_gain():
    assert chain.mid_scale_step(IDEAL_EDGES * 1.03 + 0.002) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("edges", [IDEAL_EDGES[:200], np.where(IDEAL_EDGES > 0, np.nan, IDEAL_EDGES), -IDEAL_EDGES])
def test_mid_scale_step_refuses_a_garbled_ramp(edges):
    with pytest.raises(ValueError):
        chain.mid_scale_step(edges)
