import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import blocks  # noqa: E402

CELLS = (Path(__file__).parent / "cases/blocks_cells.spice").read_text()


def test_crossings_take_the_supply_and_temperature_of_their_mos_corner():
    table = blocks.corners()
    fast, slow = table["ff_cap_wcs"], table["ss_cap_bcs"]
    assert (fast["process"], fast["cap"], fast["vdd"], fast["temp"]) == ("ff", "wcs", 1.32, 125)
    assert (slow["process"], slow["cap"], slow["vdd"], slow["temp"]) == ("ss", "bcs", 1.08, -40)
    assert fast["res"] == table["fast_hot"]["res"]


def test_header_names_the_corner_libraries():
    header = blocks.header_text(blocks.corners()["ff_cap_wcs"])
    assert "cornerMOSlv.lib mos_ff" in header
    assert "cornerCAP.lib cap_wcs" in header
    assert ".temp 125" in header
    assert ".param vdd=1.32" in header
    assert ".param vcm=0.6" in header


def test_signoff_header_and_netlist_are_used_when_set(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(CELLS)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    used, text = blocks.sources("tt", blocks.corners()["tt"], tmp_path)
    assert used == header
    assert text == CELLS


def test_committed_dac_level_has_the_model_port_list():
    text = (Path(blocks.ROOT) / "netlist/dac.spice").read_text()
    assert blocks.ports(blocks.subcircuit(text, "dac")) == blocks.DAC_PORTS


def test_ports_follow_continuation_lines_and_stop_at_the_body():
    assert blocks.ports(blocks.subcircuit(CELLS, "dac")) == blocks.DAC_PORTS
    assert blocks.ports(blocks.subcircuit(CELLS, "dac_switches"))[-2:] == ["TRK_H", "TRK_L"]


def test_subcircuit_name_is_matched_whole():
    body = blocks.subcircuit(CELLS, "dac")
    assert body.rstrip().endswith(".ends dac")
    assert "XCA1_1" not in body


def test_trim_gain_and_unit_widths_come_from_the_array():
    cells = blocks.Cells(CELLS)
    assert (cells.cxtrim_w, cells.cg_w, cells.unit_w) == (10.7, 15.3, 36.5)


def test_probe_brings_inner_nets_of_the_dac_level_out():
    body = blocks.subcircuit(CELLS, "dac")
    probed = blocks.probe(body, "dac", ["BP", "LA1", "UGA"])
    head = probed.split("\n")[0].split()
    assert head[:2] == [".subckt", "dac_probe"]
    assert head[2:] == blocks.DAC_PORTS + ["BP", "LA1", "UGA"]
    assert probed.rstrip().endswith(".ends dac_probe")
    # continuation lines of the instances below the head are kept
    assert "+ TRK_H TRK_L dac_switches" in probed
    assert "Xdrivers VDD VSS VB" in probed


def test_deck_carries_the_leaves_and_the_probed_dac_level():
    cells = blocks.Cells(CELLS)
    text = cells.text(True)
    for cell in ("dac_array", "dac_switches", "dac_drivers", "dac_probe", "preamp", "strongarm"):
        assert f".subckt {cell} " in text
    assert ".subckt dac " not in text
    assert ".subckt dac " in cells.text(False)


def test_probe_refuses_a_net_the_dac_level_lacks():
    body = blocks.subcircuit(CELLS, "dac")
    with pytest.raises(blocks.Failed):
        blocks.probe(body, "dac", ["LA9"])


def test_changed_port_list_is_refused():
    dropped = CELLS.replace(" VREFP RST", " RST", 1)
    with pytest.raises(blocks.Failed, match="dac ports"):
        blocks.Cells(dropped)
    swapped = CELLS.replace(" VREFP RST", " RST VREFP", 1)
    with pytest.raises(blocks.Failed, match="dac ports"):
        blocks.Cells(swapped)


@pytest.mark.parametrize("cell", ["dac", "dac_array", "dac_switches", "dac_drivers", "preamp", "strongarm"])
def test_missing_cell_is_refused(cell):
    renamed = CELLS.replace(f".subckt {cell} ", f".subckt {cell}_old ")
    with pytest.raises(blocks.Failed, match=f"no subcircuit {cell}"):
        blocks.Cells(renamed)


def test_old_cells_are_refused():
    old = ".subckt dac_sampler VDD VSS\n.ends dac_sampler\n.subckt dac_ladder VDD VSS\n.ends dac_ladder\n"
    with pytest.raises(blocks.Failed):
        blocks.Cells(old)


def test_missing_trim_parameter_is_refused():
    with pytest.raises(blocks.Failed, match="cxtrim_w"):
        blocks.Cells(CELLS.replace(".param cxtrim_w=10.7u\n", ""))
