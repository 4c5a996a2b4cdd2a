import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import check_split  # noqa: E402
import gen_dac  # noqa: E402

CASES = ROOT / "tests" / "cases"


def elements(*lines):
    return [gen_dac.Element(line) for line in lines]


def test_devices_fall_into_their_leaves():
    found, plates = gen_dac.classify(elements(
        "XCA1 UA1 LA1 cap_cmim w=36.5u l=36.5u",
        "XCGA UGA VCM cap_cmim w={cg_w} l={cg_w}",
        "XCSH_B SH_N SH_P cap_cmim w=10u l=10u",
        "Cm_LA1 LA1 VSS {mim_bottom}",
        "Cm_SH_P SH_P VSS {(7.136e-18*10.0*10.0 + 27.53e-18*4*10.0)*cap_cpara}",
        "Cw_HL1_V HL1_V VSS 4f",
        "XMHL1_A LA1 HL1_V VCM VSS sg13_lv_nmos w=6u l=0.5u ng=2",
        "XMSH UGA SH_G UA1 VSS sg13_lv_nmos w=1u l=0.5u ng=2",
        "XMCS1_AN UA1 CS1_H XP VSS sg13_lv_nmos w=1u l=0.5u ng=2",
        "XMHL1_D1N HL1_V HL1 VSS VSS sg13_lv_nmos w=1u l=0.13u",
        "XCHL1_DI1L HL1_DE VSS cap_cmim w=4u l=4u",
        "XMHL1_DI1N HL1_DE HL1 VSS VSS sg13_lv_nmos w=0.3u l=0.3u",
    ))
    assert plates == {"UA1", "LA1", "UGA", "XP", "XN"}
    assert [name for name, leaf in found.items() if leaf == gen_dac.ARRAY] == ["XCA1", "XCGA", "Cm_LA1"]
    assert [name for name, leaf in found.items() if leaf == gen_dac.SWITCHES] == ["XMHL1_A", "XMSH", "XMCS1_AN"]
    assert found["XCSH_B"] == found["Cm_SH_P"] == found["Cw_HL1_V"] == found["XMHL1_D1N"] == gen_dac.DRIVERS
    assert found["XCHL1_DI1L"] == found["XMHL1_DI1N"] == gen_dac.DRIVERS


def test_brace_expression_is_one_word():
    element = gen_dac.Element("Cm_P P VSS {(1e-18*10 + 2e-18)*cap_cpara}")
    assert element.nodes == ["P", "VSS"] and element.params == ["{(1e-18*10 + 2e-18)*cap_cpara}"]


def test_split_keeps_every_device_on_its_nets(tmp_path):
    old, new = tmp_path / "old", tmp_path / "new"
    old.mkdir()
    new.mkdir()
    cells = [gen_dac.build_sampler()[0], gen_dac.build_ladder()[0]]
    ports = [gen_dac.Cell(lines).ports for lines in cells]
    nets = list(dict.fromkeys(ports[0] + ports[1]))
    (old / "cells.spice").write_text("\n".join(cells[0] + cells[1]) + "\n" + "\n".join([
        f".subckt top {' '.join(nets)}",
        f"Xsampler {' '.join(ports[0])} dac_sampler",
        f"Xladder {' '.join(ports[1])} dac_ladder",
        ".ends top"]) + "\n")
    texts, _ = gen_dac.split([gen_dac.Cell(lines) for lines in cells])
    (new / "cells.spice").write_text("\n".join(sum(texts.values(), [])) + "\n" + "\n".join([
        f".subckt top {' '.join(nets)}", f"Xdac {' '.join(nets)} dac", ".ends top"]) + "\n")
    problems, matched, dummies = check_split.compare(
        check_split.flatten(check_split.read_cells(old), "top"),
        check_split.flatten(check_split.read_cells(new), "top"))
    assert problems == []
    assert matched > 1000 and dummies == gen_dac.DUMMY_UNITS


def test_committed_netlists_are_rebuilt():
    cells = [gen_dac.Cell(build()[0]) for build in (gen_dac.build_sampler, gen_dac.build_ladder)]
    texts, _ = gen_dac.split(cells)
    for name, lines in texts.items():
        assert (ROOT / "netlist" / f"{name}.spice").read_text() == "\n".join(lines) + "\n"


def flattened(folder):
    return check_split.flatten(check_split.read_cells(folder), "top")


def test_check_passes_a_faithful_split():
    problems, matched, dummies = check_split.compare(flattened(CASES / "split_old"), flattened(CASES / "split_new"), 1)
    assert (problems, matched, dummies) == ([], 4, 1)


def test_check_finds_a_moved_net_and_a_changed_size(tmp_path):
    text = (CASES / "split_new" / "top.spice").read_text()
    for before, after, word in (("XM1 LA SW_H VCM", "XM1 LA SW_H VSS", "net"), ("w=0.5u l=0.13u", "w=1u l=0.13u", "became")):
        (tmp_path / "top.spice").write_text(text.replace(before, after))
        problems, _, _ = check_split.compare(flattened(CASES / "split_old"), flattened(tmp_path), 1)
        assert any(word in problem for problem in problems)


def test_check_finds_a_missing_device_and_a_missing_dummy(tmp_path):
    text = (CASES / "split_new" / "top.spice").read_text()
    (tmp_path / "top.spice").write_text(text.replace("Cw_UA UA VSS 2f\n", "").replace("XCD1 VSS VSS", "XCD1 VSS UA"))
    problems, _, dummies = check_split.compare(flattened(CASES / "split_old"), flattened(tmp_path), 1)
    assert "xsampler.cw_ua is missing" not in problems and any("cw_ua is missing" in p for p in problems)
    assert dummies == 0 and any("dummy" in p for p in problems)


def test_check_fails_without_netlists(tmp_path):
    with pytest.raises(KeyError):
        flattened(tmp_path)
