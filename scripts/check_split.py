#!/usr/bin/env python3
"""Flatten two hierarchies of the converter and check that they hold the same devices on the same nets."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gen_dac import DUMMY_UNITS, tokens  # noqa: E402

# levels whose names drop out of a device's path, so that a device keeps its name across the split
DAC_LEVELS = ("xsampler", "xladder", "xdac", "xarray", "xswitches", "xdrivers")


def read_cells(folder):
    """{name: (ports, params, element lines)} of every subcircuit in the folder's netlists."""
    cells = {}
    for path in sorted(Path(folder).glob("*.spice")):
        lines = []
        for line in path.read_text().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        name = None
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                name = words[1]
                cells[name] = (words[2:], {}, [])
            elif keyword == ".ends":
                name = None
            elif keyword == ".param" and name:
                for word in tokens(line)[1:]:
                    key, value = word.split("=", 1)
                    cells[name][1][key] = value
            elif name and not keyword.startswith("."):
                cells[name][2].append(line)
    return cells


def substitute(value, params):
    """A parameter of the cell in place of its name, {w} to 1u, so equal sizes compare equal."""
    for _ in range(3):
        for key, known in params.items():
            value = re.sub(r"\b" + re.escape(key) + r"\b", known.strip("{}"), value)
    return re.sub(r"\{([\w.]+)\}", r"\1", value)


def flatten(cells, top, path="", nets=None):
    """[(path, model, nets, params)] of every element under the top cell that is not itself a cell here."""
    ports, params, lines = cells[top]
    nets = nets or {port: port for port in ports}
    found = []
    for line in lines:
        words = tokens(line)
        name = words[0]
        if name[0] in "Aa":
            continue
        sizes = [word for word in words[1:] if "=" in word]
        rest = [word for word in words[1:] if "=" not in word]
        if name[0] in "Xx":
            model, nodes = rest[-1], rest[:-1]
        else:
            model, nodes, sizes = name[0].upper(), rest[:2], rest[2:] + sizes
        here = [nets.get(node, f"{path}{node}".lower()) for node in nodes]
        if model in cells:
            inner = dict(zip(cells[model][0], here))
            found += flatten(cells, model, f"{path}{name}.".lower(), inner)
        else:
            sizes = tuple(sorted(substitute(size, params) for size in sizes))
            found.append((f"{path}{name}".lower(), model, tuple(here), sizes))
    return found


def key(path):
    return ".".join(part for part in path.split(".") if part not in DAC_LEVELS)


def compare(old, new, dummy_units=DUMMY_UNITS):
    """Problems found between two flattened netlists; the dummy units are the only devices allowed in new alone."""
    problems = []
    old_devices = {key(device[0]): device for device in old}
    new_devices = {key(device[0]): device for device in new}
    if len(old_devices) != len(old) or len(new_devices) != len(new):
        problems.append("two devices share a name once the DAC levels are dropped")
    mapping, taken = {}, {}
    for name, (path, model, nets, sizes) in sorted(old_devices.items()):
        if name not in new_devices:
            problems.append(f"{path} is missing")
            continue
        _, new_model, new_nets, new_sizes = new_devices[name]
        if (model, sizes) != (new_model, new_sizes):
            problems.append(f"{path}: {model} {' '.join(sizes)} became {new_model} {' '.join(new_sizes)}")
        if len(nets) != len(new_nets):
            problems.append(f"{path} has {len(new_nets)} terminals instead of {len(nets)}")
            continue
        for before, after in zip(nets, new_nets):
            if mapping.setdefault(before, after) != after or taken.setdefault(after, before) != before:
                problems.append(f"{path}: net {before} meets {after} here and {mapping[before]} elsewhere")
    extra = [new_devices[name] for name in new_devices if name not in old_devices]
    dummies = [device for device in extra if device[1] == "cap_cmim" and len(set(device[2])) == 1]
    for device in extra:
        if device not in dummies:
            problems.append(f"{device[0]} is new")
    if len(dummies) != dummy_units:
        problems.append(f"{len(dummies)} dummy units instead of {dummy_units}")
    return problems, len(old_devices), len(dummies)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("old", help="folder with the netlists before the split")
    parser.add_argument("new", help="folder with the netlists after it")
    parser.add_argument("--top", default="sar_adc")
    args = parser.parse_args()
    old = flatten(read_cells(args.old), args.top)
    new = flatten(read_cells(args.new), args.top)
    problems, matched, dummies = compare(old, new)
    for problem in problems:
        print(f"check_split: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"{matched} devices on the same nets with the same sizes, and {dummies} dummy units")
    return 0


if __name__ == "__main__":
    sys.exit(main())
