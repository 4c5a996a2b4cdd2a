import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import oxide_devices  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
DECK = (CASES / "oxide_deck.sp").read_text()
CELLS = (CASES / "oxide_cells.spice").read_text()


def script_lists(text):
    """The lists that the generated ngspice script builds up, by variable."""
    lists = {}
    for line in text.splitlines():
        match = re.match(r"set (\w+) = \( (.*)\)$", line)
        if match:
            name, items = match.groups()
            words = items.split()
            if words and words[0] == f"${name}":
                lists[name] += words[1:]
            else:
                lists[name] = words
    return lists


SUPPLIES = ["vdd", "vss"]


def listing(instances, boost_blocks=()):
    return oxide_devices.devices_under(DECK, CELLS, instances, "vb", SUPPLIES, boost_blocks)


def test_flattened_terminals_in_drain_gate_source_order():
    devices = [device.terminals() for device in listing(["xfirst", "xsecond"])]
    assert devices == [
        ("xfirst.xmup", "xfirst.out", "ctl", "vb"),
        ("xfirst.xmdn", "xfirst.out", "ctl", "vss"),
        ("xfirst.xmsw", "plate1", "xfirst.out", "xfirst.vcmx"),
        ("xfirst.xmk", "xfirst.kick", "ctl", "vss"),
        ("xsecond.xinner.xmup", "xsecond.xinner.out", "ctl2", "vb"),
        ("xsecond.xinner.xmdn", "xsecond.xinner.out", "ctl2", "0"),
        ("xsecond.xinner.xmsw", "plate2", "xsecond.xinner.out", "xsecond.xinner.vcmx"),
        ("xsecond.xinner.xmk", "xsecond.xinner.kick", "ctl2", "0"),
        ("xsecond.xmtop", "plate2", "ctl2", "vdd"),
    ]


def test_instance_order_is_kept():
    first = listing(["xsecond", "xfirst"])
    assert first[0].name == "xsecond.xinner.xmup"
    assert first[-1].name == "xfirst.xmk"


def test_boost_domain_grows_through_the_pull_up_and_the_mim():
    flagged = {device.name for device in listing(["xfirst", "xsecond"]) if device.boost}
    # OUT hangs on VB through the PMOS, KICK on OUT through the MIM; the MIM to VSS stops there
    assert flagged == {"xfirst.xmup", "xfirst.xmdn", "xfirst.xmsw", "xfirst.xmk",
                       "xsecond.xinner.xmup", "xsecond.xinner.xmdn", "xsecond.xinner.xmsw",
                       "xsecond.xinner.xmk"}


def test_a_floating_well_marks_a_bootstrapped_node():
    flagged = {device.name for device in listing(["xfirst", "xboot"]) if device.boost}
    # P is the well of T, G hangs on P through T and N on P through the MIM; Z is only a gate
    assert {name for name in flagged if name.startswith("xboot.")} == {"xboot.xms", "xboot.xmt", "xboot.xmf"}


def test_a_boost_block_is_flagged_whole():
    flagged = {device.name for device in listing(["xfirst", "xsecond"], ["xsecond"]) if device.boost}
    assert "xsecond.xmtop" in flagged
    with pytest.raises(oxide_devices.NetlistError):
        listing(["xfirst"], ["xsecond"])


def test_a_rail_that_drives_nothing_fails():
    with pytest.raises(oxide_devices.NetlistError):
        oxide_devices.devices_under(DECK, CELLS, ["xfirst"], "vbx", SUPPLIES)


def test_script_lists_every_device_and_each_node_once():
    devices = listing(["xfirst", "xsecond"]) * 5
    devices[-1].boost = False
    text = oxide_devices.ngspice_script(devices, "vss")
    lists = script_lists(text)
    assert len(lists["oxide_names"]) == 45
    assert lists["oxide_drains"][2] == "plate1"
    assert lists["oxide_gates"][2] == "xfirst.out"
    assert lists["oxide_sources"][14] == "vss"
    assert lists["oxide_boost"][:9] == ["1"] * 8 + ["0"]
    assert lists["oxide_bulks"][:4] == ["vb", "vss", "vss", "vss"]
    assert lists["oxide_pmos"][:9] == ["1", "0", "0", "0", "1", "0", "0", "0", "1"]
    assert "0" not in lists["oxide_nodes"]
    assert len(lists["oxide_nodes"]) == len(set(lists["oxide_nodes"])) == 13
    assert "set oxide_count = 45" in text.splitlines()
    assert "set oxide_boost_count = 40" in text.splitlines()
    assert text.startswith("*ng_script\n")


def test_a_well_off_every_terminal_is_saved():
    lists = script_lists(oxide_devices.ngspice_script(listing(["xfirst", "xboot"])[4:], "vss"))
    assert lists["oxide_bulks"] == ["vss", "xboot.p", "vss", "vdd"]
    assert lists["oxide_pmos"] == ["0", "1", "0", "1"]
    assert "xboot.p" in lists["oxide_nodes"]


def test_unknown_instance_fails():
    with pytest.raises(oxide_devices.NetlistError):
        listing(["xthird"])


def test_instance_without_a_device_fails():
    with pytest.raises(oxide_devices.NetlistError):
        listing(["xlogic"])


def test_wrong_node_count_fails():
    deck = DECK.replace("Xfirst vdd vss vb ctl plate1 boosted_pair", "Xfirst vdd vss vb ctl boosted_pair")
    with pytest.raises(oxide_devices.NetlistError):
        oxide_devices.devices_under(deck, CELLS, ["xfirst"], "vb", SUPPLIES)


def test_garbled_cells_fail():
    garbled = (CASES / "oxide_garbled.spice").read_text()
    with pytest.raises(oxide_devices.NetlistError):
        oxide_devices.devices_under(DECK, garbled, ["xfirst"], "vb", SUPPLIES)


def command(tmp_path, cells, *instances):
    output = tmp_path / "devices.ngs"
    status = oxide_devices.main(["oxide_devices.py", str(CASES / "oxide_deck.sp"), str(cells), str(output),
                                 "vb", "vdd:vss", "xfirst", *instances])
    return status, output


def test_missing_file_fails_and_writes_nothing(tmp_path):
    status, output = command(tmp_path, tmp_path / "missing.spice", "xfirst")
    assert status == 1
    assert not output.exists()


def test_command_line_writes_the_script(tmp_path):
    status, output = command(tmp_path, CASES / "oxide_cells.spice", "xfirst")
    assert status == 0
    lists = script_lists(output.read_text())
    assert lists["oxide_names"] == ["xfirst.xmup", "xfirst.xmdn", "xfirst.xmsw", "xfirst.xmk"]
    assert lists["oxide_boost"] == ["1", "1", "1", "1"]


def test_command_line_without_instances_fails(tmp_path):
    status, output = command(tmp_path, CASES / "oxide_cells.spice")
    assert status == 2
    assert not output.exists()


def test_thick_oxide_devices_grow_the_domain_but_are_not_listed():
    devices = listing(["xthick"])
    assert [device.name for device in devices] == ["xthick.xmtg"]
    # the gate that the thick-oxide PMOS lifts to VB puts the switch in the boost domain
    assert devices[0].boost
    assert devices[0].gate == "xthick.gate"
