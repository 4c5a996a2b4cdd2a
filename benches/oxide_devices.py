#!/usr/bin/env python3
"""List the MOS devices under chosen instances of a deck, with their flattened terminal nodes.

The events bench calls this from its .control block before the transient and sources the output,
an ngspice script that sets the nodes to save and, per device, its name, drain, gate, source,
bulk and type, so that the oxide check covers every device of the listed blocks without naming
any by hand.
The script writes its output file itself, because ngspice's shell command keeps a redirection.

Each device is also flagged when it belongs to the boost domain. That domain starts at the boost
rail and at every PMOS well that sits on no supply (a bootstrapped node), grows through PMOS
devices whose source or well sits in it (their drain and source join it) and through MIM
capacitors (the other plate joins it), and never takes in a supply. A device with any terminal in
the domain is flagged, and so is every device of an instance given as a boost block.
Thick-oxide devices (sg13_hv, rated for 3.3 V) grow the domain like any other but are left out
of the list, because no node of the converter comes near their rating.

    python3 oxide_devices.py DECK CELLS_FILE OUTPUT RAIL SUPPLIES BOOST_BLOCKS INSTANCE...

RAIL is the boost rail's node in the deck, SUPPLIES and BOOST_BLOCKS are lists joined by colons,
because ngspice turns a comma in a shell command into a space.
"""

import re
import sys
from pathlib import Path

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_([np])mos$")
CAP_MODEL = re.compile(r"^cap_cmim$")
GROUND = {"0", "gnd"}
CHUNK = 16


class NetlistError(Exception):
    pass


class Device:
    def __init__(self, name, drain, gate, source, bulk, pmos, thick=False):
        self.name, self.drain, self.gate, self.source, self.bulk, self.pmos = name, drain, gate, source, bulk, pmos
        self.thick = thick
        self.boost = False

    def terminals(self):
        return (self.name, self.drain, self.gate, self.source)

    def nodes(self):
        return (self.drain, self.gate, self.source, self.bulk)


def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def split_instance(line):
    """Name, nodes and model of an X line; parameters (k=v, also spaced) are dropped."""
    line = re.sub(r"\s*=\s*", "=", line)
    tokens = [token for token in line.split() if "=" not in token]
    if len(tokens) < 2:
        raise NetlistError(f"instance without a model: {line!r}")
    return tokens[0], tokens[1:-1], tokens[-1]


def read_subckts(text):
    subckts = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {current[0]} has no .ends")
            if len(words) < 2:
                raise NetlistError(".subckt without a name")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and words[0].startswith("x"):
            current[2].append(split_instance(line))
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return subckts


def top_instances(text):
    """X lines of the deck outside any subcircuit and outside .control."""
    instances = {}
    depth = 0
    control = False
    for line in logical_lines(text):
        word = line.split()[0]
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif not control and depth == 0 and word.startswith("x"):
            name, nodes, model = split_instance(line)
            instances[name] = (nodes, model)
    return instances


def flatten(subckts, path, cell, mapping, devices, capacitors):
    if cell not in subckts:
        raise NetlistError(f"no subcircuit {cell}")
    ports, body = subckts[cell]

    def node(local):
        if local in GROUND:
            return "0"
        if local in mapping:
            return mapping[local]
        return f"{path}.{local}"

    for name, nodes, model in body:
        mos = MOS_MODEL.match(model)
        if mos:
            if len(nodes) != 4:
                raise NetlistError(f"{path}.{name}: a MOS device needs 4 nodes, not {len(nodes)}")
            drain, gate, source, bulk = (node(n) for n in nodes)
            devices.append(Device(f"{path}.{name}", drain, gate, source, bulk, mos.group(2) == "p",
                                  mos.group(1) == "hv"))
        elif CAP_MODEL.match(model):
            if len(nodes) != 2:
                raise NetlistError(f"{path}.{name}: a MIM capacitor needs 2 nodes, not {len(nodes)}")
            capacitors.append(tuple(node(n) for n in nodes))
        elif model in subckts:
            inner_ports = subckts[model][0]
            if len(inner_ports) != len(nodes):
                raise NetlistError(f"{path}.{name}: {len(nodes)} nodes for {len(inner_ports)} ports of {model}")
            inner = {port: node(n) for port, n in zip(inner_ports, nodes)}
            flatten(subckts, f"{path}.{name}", model, inner, devices, capacitors)


def boost_domain(devices, capacitors, rail, supplies):
    """Nodes that the boost rail or a bootstrap capacitor can lift above the supply."""
    # A PMOS in a well of its own, off every supply, marks a bootstrapped node.
    domain = {rail} | {device.bulk for device in devices
                       if device.pmos and device.bulk not in set(supplies) | {"0"}}
    grown = True
    while grown:
        grown = False
        joined = set()
        for device in devices:
            if device.pmos and (device.source in domain or device.bulk in domain):
                joined |= {device.drain, device.source}
        for first, second in capacitors:
            if first in domain or second in domain:
                joined |= {first, second}
        joined -= set(supplies) | {"0"}
        if not joined <= domain:
            domain |= joined
            grown = True
    return domain


def devices_under(deck_text, cells_text, instance_names, rail="vb", supplies=(), boost_blocks=()):
    # a level above the listed cells, such as the dac, comes with the deck's own text
    subckts = {**read_subckts(deck_text), **read_subckts(cells_text)}
    instances = top_instances(deck_text)
    devices, capacitors = [], []
    whole = set()
    for instance in instance_names:
        instance = instance.lower()
        if instance not in instances:
            raise NetlistError(f"the deck has no instance {instance}")
        nodes, cell = instances[instance]
        if cell not in subckts:
            raise NetlistError(f"{instance} is a {cell}, which the cells file does not define")
        ports = subckts[cell][0]
        if len(ports) != len(nodes):
            raise NetlistError(f"{instance}: {len(nodes)} nodes for {len(ports)} ports of {cell}")
        mapping = {port: ("0" if n in GROUND else n) for port, n in zip(ports, nodes)}
        found = len(devices)
        flatten(subckts, instance, cell, mapping, devices, capacitors)
        if len(devices) == found:
            raise NetlistError(f"{instance} ({cell}) holds no MOS device")
        if instance in [block.lower() for block in boost_blocks]:
            whole |= {device.name for device in devices[found:]}
    for block in boost_blocks:
        if block.lower() not in [name.lower() for name in instance_names]:
            raise NetlistError(f"boost block {block} is not among the instances")
    rail = rail.lower()
    if not any(rail in (device.drain, device.source, device.bulk) for device in devices):
        raise NetlistError(f"nothing hangs on the boost rail {rail}")
    domain = boost_domain(devices, capacitors, rail, [supply.lower() for supply in supplies])
    for device in devices:
        device.boost = device.name in whole or bool(
            {device.drain, device.gate, device.source, device.bulk} & domain)
    return [device for device in devices if not device.thick]


def ngspice_script(devices, ground):
    """Lists built up in short lines, since ngspice reads a long list in pieces just as well."""
    def name(node):
        return ground if node == "0" else node

    nodes = sorted({name(n) for device in devices for n in device.nodes()})
    columns = {
        "oxide_names": [device.name for device in devices],
        "oxide_drains": [name(device.drain) for device in devices],
        "oxide_gates": [name(device.gate) for device in devices],
        "oxide_sources": [name(device.source) for device in devices],
        "oxide_bulks": [name(device.bulk) for device in devices],
        "oxide_pmos": ["1" if device.pmos else "0" for device in devices],
        "oxide_boost": ["1" if device.boost else "0" for device in devices],
        "oxide_nodes": nodes,
    }
    lines = ["*ng_script", "* Generated by benches/oxide_devices.py"]
    for variable, values in columns.items():
        lines.append(f"set {variable} = ( )")
        for start in range(0, len(values), CHUNK):
            chunk = " ".join(values[start:start + CHUNK])
            lines.append(f"set {variable} = ( ${variable} {chunk} )")
    lines.append(f"set oxide_count = {len(devices)}")
    lines.append(f"set oxide_boost_count = {sum(device.boost for device in devices)}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 8:
        print("usage: oxide_devices.py DECK CELLS_FILE OUTPUT RAIL SUPPLIES BOOST_BLOCKS INSTANCE...",
              file=sys.stderr)
        return 2
    deck, cells, output, rail = Path(argv[1]), Path(argv[2]), Path(argv[3]), argv[4]
    supplies, boost_blocks, instances = argv[5].split(":"), argv[6].split(":"), argv[7:]
    try:
        devices = devices_under(deck.read_text(), cells.read_text(), instances, rail, supplies, boost_blocks)
        output.write_text(ngspice_script(devices, "vss"))
    except (OSError, NetlistError) as error:
        print(f"oxide_devices: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
