#!/usr/bin/env python3
"""Writes the synthesized sequencer (Yosys JSON) as a SPICE subcircuit of SG13G2 standard cells."""

import json
import re
import sys
from pathlib import Path

PORTS = (
    "VDD VSS CLK PH1 RST_N TEST DEC TRK FLP TOP CE0 CS1 CS2 CS3 CS4 CS5 CS6 CS7 "
    "CX1 CX2 CX3 CX4 CX5 CX6 CX7 RST HL1 HL2 HL3 HL4 HL5 HL6 HL7 HL8 CHG GPAR SH1 SH2 SH3 SH4 SH5 SH6 SH7 "
    "XS1 XS2 XS3 XS4 XS5 XS6 XS7 XX1 XX2 XX3 XX4 XX5 XX6 XX7 PEN "
    "D0 D1 D2 D3 D4 D5 D6 D7 EOC"
).split()
POWER = {"VDD": "VDD", "VSS": "VSS"}
BUFFER = ("sg13g2_buf_1", "A", "X")


def read_subckt_pins(path):
    """Pin order of every .subckt in the kit's SPICE library, continuation lines included."""
    pins = {}
    lines = Path(path).read_text().splitlines()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        index += 1
        if not words or words[0].lower() != ".subckt":
            continue
        while index < len(lines) and lines[index].startswith("+"):
            words += lines[index][1:].split()
            index += 1
        pins[words[1]] = [word for word in words[2:] if "=" not in word]
    return pins


def port_bit_names(ports):
    """SPICE name of every port bit, keyed by Yosys bit number (vectors get their index appended)."""
    names = {}
    for name, port in ports.items():
        bits = port["bits"]
        offset = port.get("offset", 0)
        for position, bit in enumerate(bits):
            if len(bits) == 1 and offset == 0:
                spice = name.upper()
            else:
                index = offset + (len(bits) - 1 - position if port.get("upto") else position)
                spice = f"{name.upper()}{index}"
            names.setdefault(bit, []).append((spice, port["direction"]))
    return names


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: cells_to_spice.py SYNTH_JSON KIT_STDCELL_SPICE OUTPUT")
    netlist_path, library_path, output_path = sys.argv[1:]
    module = json.loads(Path(netlist_path).read_text())["modules"]["sar_logic"]
    library = read_subckt_pins(library_path)

    # Net names: ports first, then public wires, then numbers
    net = {}
    extra_buffers = []
    for bit, entries in port_bit_names(module["ports"]).items():
        entries.sort(key=lambda entry: entry[1] != "input")
        net[bit] = entries[0][0]
        # A bit that reaches two ports gets a buffer per extra output, since a port is one node.
        for spice, direction in entries[1:]:
            if direction != "output":
                sys.exit(f"port {spice} shares a net with {entries[0][0]}")
            extra_buffers.append((entries[0][0], spice))
    missing = set(PORTS) - set(net.values()) - set(POWER) - {spice for _, spice in extra_buffers}
    if missing:
        sys.exit(f"ports missing from the netlist: {sorted(missing)}")

    taken = set(net.values())
    for name, wire in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        if wire.get("hide_name"):
            continue
        for position, bit in enumerate(wire["bits"]):
            if not isinstance(bit, int) or bit in net:
                continue
            label = re.sub(r"[^A-Za-z0-9_]", "_", name if len(wire["bits"]) == 1 else f"{name}_{position}")
            label = re.sub(r"_+", "_", label).strip("_").lower()
            while label in taken or label.upper() in PORTS:
                label += "_"
            net[bit] = label
            taken.add(label)

    def node(bit):
        if not isinstance(bit, int):
            sys.exit(f"constant {bit!r} left in the netlist; tie cells should have replaced it")
        return net.setdefault(bit, f"n{bit}")

    # Instances, pins in the kit's order
    lines = []
    unconnected = 0
    for number, (name, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        if kind not in library:
            sys.exit(f"cell {kind} is not in {library_path}")
        connections = cell["connections"]
        unknown_pins = set(connections) - set(library[kind])
        if unknown_pins:
            sys.exit(f"{kind} has no pins {sorted(unknown_pins)} in the kit netlist")
        nodes = []
        for pin in library[kind]:
            if pin in POWER:
                nodes.append(POWER[pin])
            elif pin in connections:
                (bit,) = connections[pin]
                nodes.append(node(bit))
            elif cell["port_directions"].get(pin, "output") == "output":
                unconnected += 1
                nodes.append(f"open{unconnected}")
            else:
                sys.exit(f"input {pin} of {name} ({kind}) is not connected")
        lines.append(f"X{number} {' '.join(nodes)} {kind}")

    cell, input_pin, output_pin = BUFFER
    for number, (source, port) in enumerate(extra_buffers, start=len(lines) + 1):
        order = {input_pin: source, output_pin: port, **POWER}
        lines.append(f"X{number} {' '.join(order[pin] for pin in library[cell])} {cell}")

    header = [
        f"* Generated by scripts/cells_to_spice.py from {netlist_path}, do not edit",
        "* Kit cells in the pin order of sg13g2_stdcell.spice, which the deck includes",
        "",
    ]
    ports = [" ".join(PORTS[i:i + 16]) for i in range(0, len(PORTS), 16)]
    body = [f".subckt sar_logic {ports[0]}"] + [f"+ {line}" for line in ports[1:]]
    body += lines + [".ends sar_logic", ""]
    Path(output_path).write_text("\n".join(header + body))


if __name__ == "__main__":
    main()
