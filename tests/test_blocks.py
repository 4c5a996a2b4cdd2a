import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import blocks  # noqa: E402

CELL = """* a cell
.subckt dac_ladder VDD VSS VB
+ UA1 UA2
.param cg_w=20u
XCA1_1 UA1 LA1 cap_cmim w=36.5u l=36.5u
XM1 LA1 G VCM VSS sg13_lv_nmos w=1u l=0.5u ng=1
.ends dac_ladder
"""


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
    netlist.write_text(CELL)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    used, text = blocks.sources("tt", blocks.corners()["tt"], tmp_path)
    assert used == header
    assert text == CELL


def test_ports_follow_continuation_lines():
    body = blocks.subcircuit(CELL, "dac_ladder")
    assert blocks.ports(body) == ["VDD", "VSS", "VB", "UA1", "UA2"]
    assert blocks.parameter(body, "cg_w") == 20.0


def test_probe_brings_inner_nodes_out():
    body = blocks.subcircuit(CELL, "dac_ladder")
    probed = blocks.probe(body, "dac_ladder", ["LA1"])
    assert probed.startswith(".subckt dac_ladder_probe VDD VSS VB UA1 UA2 LA1\n")
    assert probed.rstrip().endswith(".ends dac_ladder_probe")
    assert "XCA1_1 UA1 LA1" in probed


def test_probe_refuses_a_node_the_cell_lacks():
    body = blocks.subcircuit(CELL, "dac_ladder")
    with pytest.raises(blocks.Failed):
        blocks.probe(body, "dac_ladder", ["LA9"])


def test_changed_port_list_is_refused():
    body = blocks.subcircuit(CELL, "dac_ladder")
    with pytest.raises(blocks.Failed):
        blocks.check_ports(body, "dac_ladder", blocks.LADDER_PORTS)


def test_missing_cell_is_refused():
    with pytest.raises(blocks.Failed):
        blocks.subcircuit(CELL, "dac_sampler")
