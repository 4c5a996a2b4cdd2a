#!/usr/bin/env python3
"""Block simulations that feed the charge model: one set of ngspice runs per corner, figures as JSON."""

import argparse
import hashlib
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
PDK_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
WORK = ROOT / "build/work_model"
NETLISTS = ROOT / "netlist"
FIGURES = ROOT / "build/model"
DAC_LEAVES = ("dac_array", "dac_switches", "dac_drivers")
CELLS = ("dac", *DAC_LEAVES, "preamp", "strongarm")

# the two crossings of MIM and MOS corners take the supply and temperature of the MOS corner
CROSSINGS = {
    "ff_cap_wcs": ("fast_hot", {"cap": "wcs"}),
    "ss_cap_bcs": ("slow_cold", {"cap": "bcs"}),
}
CORNERS = ("tt", "slow_cold", "fast_hot", *CROSSINGS)

UNIT_COUNT = 4
FREQUENCY = 1e6
# bench ties of the floating plates: stiff enough for the leakage at 125 C, slow against a 30 ns read
TIE = "1meg"
LIGHT_TIE = "100meg"
LIGHT = ("XP", "XN", "UGA", "UGB")
EDGE = "200p"
CHANNEL_VOLTS = (0.2, 0.4, 0.6, 0.8, 1.0)
NODE_SPAN = 0.3
NODE_OTHER = (-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3)
NODE_RAMP = 200e-9

UPPER_PORTS = [f"U{p}{k}" for p in "AB" for k in range(1, 8)]
DAC_CONTROLS = (["TRK", "FLP", "TOP", "CE0"] + [f"CS{k}" for k in range(1, 8)] + [f"CX{k}" for k in range(1, 8)]
                + ["RST"] + [f"HL{k}" for k in range(1, 9)] + ["CHG", "GPAR"]
                + [f"SH{k}" for k in range(1, 8)] + [f"XS{k}" for k in range(1, 8)]
                + [f"XX{k}" for k in range(1, 8)])
# the dac level takes VREFP after the sampling controls
DAC_PORTS = (["VDD", "VSS", "VB", "VREFN", "VIP", "VIN", "VCM", "XP", "XN", "SP", "SN", *UPPER_PORTS]
             + DAC_CONTROLS[:18] + ["VREFP"] + DAC_CONTROLS[18:])
DAC_INNER = ["BP", "BN", *[f"L{p}{k}" for p in "AB" for k in range(1, 9)], "UA8", "UB8", "UGA", "UGB"]
PLATES = ["SP", "SN", "BP", "BN", *[f"{x}{p}{k}" for x in "UL" for p in "AB" for k in range(1, 9)], "UGA", "UGB"]
MIM_WIDTHS = (8.0, 12.0, 16.0, 24.0, 36.5)


class Failed(Exception):
    pass


# Corners and sources

def corners():
    limits = tomllib.loads((ROOT / "signoff/adc.limits.toml").read_text())
    table = {}
    for entry in limits["corner"]:
        table[entry["name"]] = dict(process=entry["process"], vdd=entry["vdd"], temp=entry["temp"],
                                    res=entry.get("res", "typ"), cap=entry.get("cap", "typ"),
                                    hbt=entry.get("hbt", "typ"), params=entry.get("params", {}))
    for name, (base, change) in CROSSINGS.items():
        table[name] = {**table[base], **change}
    return table


def header_text(corner):
    """Model-library header of one corner, written the way the sign-off decks write theirs."""
    models = PDK_MODELS / "models"
    lines = [
        f"* {corner['process']}, {corner['vdd']} V, {corner['temp']} C, res {corner['res']}, "
        f"cap {corner['cap']}, hbt {corner['hbt']}",
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{corner['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{corner['process']}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1 reltol=1e-4 method=gear",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def sources(name, corner, folder):
    """Header and cell netlist of one corner: the sign-off tool's when it runs this as a bench."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        return Path(header), Path(netlist).read_text()
    path = folder / "header.spice"
    path.write_text(header_text(corner))
    text = "\n".join((NETLISTS / f"{cell}.spice").read_text() for cell in CELLS)
    return path, text


def spiceinit(folder):
    osdi = PDK_MODELS / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


# Netlist handling

def subcircuit(text, cell):
    match = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends\b[^\n]*", text, re.S | re.M | re.I)
    if not match:
        raise Failed(f"no subcircuit {cell} in the netlist")
    return match.group(0)


def head_lines(body):
    lines = body.split("\n")
    count = 1
    while count < len(lines) and lines[count].startswith("+"):
        count += 1
    return count


def ports(body):
    lines = body.split("\n")[:head_lines(body)]
    return " ".join(line.lstrip("+") for line in lines).split()[2:]


def parameter(body, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)u", body, re.M)
    if not match:
        raise Failed(f"no .param {name} in the netlist")
    return float(match.group(1))


def probe(body, cell, inner):
    """The subcircuit with some of its inner nodes brought out as extra ports, renamed CELL_probe."""
    names = set(re.findall(r"[A-Za-z0-9_]+", body))
    missing = [node for node in inner if node not in names]
    if missing:
        raise Failed(f"{cell} has no node {', '.join(missing)}")
    lines = body.split("\n")
    head = f".subckt {cell}_probe " + " ".join(ports(body) + list(inner))
    rest = lines[head_lines(body):]
    rest[-1] = f".ends {cell}_probe"
    return "\n".join([head, *rest])


def check_ports(body, cell, expected):
    found = ports(body)
    if [p.upper() for p in found] != [p.upper() for p in expected]:
        raise Failed(f"{cell} ports are {' '.join(found)}, expected {' '.join(expected)}")


class Cells:
    """The cell netlists of one corner, checked against the port lists the model is built on."""

    def __init__(self, text):
        self.dac = subcircuit(text, "dac")
        self.leaves = [subcircuit(text, leaf) for leaf in DAC_LEAVES]
        self.preamp = subcircuit(text, "preamp")
        self.strongarm = subcircuit(text, "strongarm")
        check_ports(self.dac, "dac", DAC_PORTS)
        array = self.leaves[0]
        self.cxtrim_w = parameter(array, "cxtrim_w")
        self.cg_w = parameter(array, "cg_w")
        self.unit_w = unit_width(array)

    def bodies(self):
        return [self.dac, *self.leaves, self.preamp, self.strongarm]

    def text(self, probes):
        dac = probe(self.dac, "dac", DAC_INNER) if probes else self.dac
        return "\n\n".join([self.preamp, self.strongarm, *self.leaves, dac]) + "\n"


def unit_width(array):
    widths = re.findall(r"^XCA1_\S*\s+UA1\s+LA1\s+cap_cmim\s+w=([0-9.]+)u", array, re.M | re.I)
    if len(widths) != UNIT_COUNT or len(set(widths)) != 1:
        raise Failed("capacitor 1 is not four equal cap_cmim units")
    return float(widths[0])


def wire_on_comparator_nodes():
    """Estimated wire of the top level on XP, kept until the array is drawn."""
    text = (ROOT / "netlist/sar_adc.spice").read_text()
    values = re.findall(r"^C\S*\s+XP\s+VSS\s+([0-9.]+)f", text, re.M | re.I)
    return sum(float(v) for v in values) * 1e-15


# Running ngspice

def run(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|Timestep too small", text, re.M | re.I):
        raise Failed(f"{folder.name}/{name}: ngspice failed, see {folder / (name + '.log')}")
    return text


def deck(title, header, cells, body, probes):
    return "\n".join([
        f"* {title}",
        f".include {header}",
        cells.text(probes),
        body,
        ".end",
    ]) + "\n"


def instances(probes, controls):
    """DAC and comparator with the bench nets; control nets are named c_<CONTROL>."""
    nets = [f"c_{p.lower()}" if p in DAC_CONTROLS else p.lower() for p in DAC_PORTS]
    nets[DAC_PORTS.index("VSS")] = "0"
    suffix = "_probe" if probes else ""
    if probes:
        nets += [n.lower() for n in DAC_INNER]
    lines = [
        "Xdac " + " ".join(nets) + f" dac{suffix}",
        "Xpreamp vdd 0 xn xp prep pren pen preamp",
        "Xlatch vdd 0 prep pren latp latn clk strongarm",
        f"Cw_xp xp 0 {wire_on_comparator_nodes():g}",
        f"Cw_xn xn 0 {wire_on_comparator_nodes():g}",
        "Cw_prep prep 0 3f",
        "Cw_pren pren 0 3f",
        "VDD vdd 0 {vdd}",
        "VB vb 0 {vdd+vrefn}",
        "VCM vcm 0 {vcm}",
        "VREFP vrefp 0 {vrefp}",
        "VREFN vrefn 0 {vrefn}",
        "VIP vip 0 {vcm}",
        "VIN vin 0 {vcm}",
        "VPEN pen 0 {vdd}",
        "VCLK clk 0 0",
    ]
    for control in DAC_CONTROLS:
        lines.append(f"VC_{control} c_{control.lower()} 0 {controls.get(control, 0)}")
    return lines


# Unit values and plate loads

def ac_deck(header, cells, vdd):
    """AC at 1 MHz with every plate on a source at VCM; each run moves some plates together."""
    lines = instances(True, {})
    plates = [p.lower() for p in PLATES] + ["xp", "xn"]
    for plate in plates:
        lines.append(f"VP_{plate} {plate} 0 dc {{vcm}} ac 0")
    for width in sorted(set(MIM_WIDTHS + (cells.cxtrim_w, cells.cg_w))):
        tag = f"{width:g}".replace(".", "p")
        lines.append(f"XMIM_{tag} m_{tag} 0 cap_cmim w={width:g}u l={width:g}u")
        lines.append(f"VM_{tag} m_{tag} 0 dc 0 ac 1")

    runs = [
        ("mim", [], set()),
        ("xp", ["xp"], set()),
    ]
    for name in ("A1", "B1", "A4", "B4", "A8", "B8"):
        upper, lower = f"u{name.lower()}", f"l{name.lower()}"
        runs.append((f"both_{name}", [upper, lower], set()))
        runs.append((f"upper_{name}", [upper], set()))
    for side in "PN":
        runs.append((f"both_S{side}", [f"s{side.lower()}", f"b{side.lower()}"], set()))
        runs.append((f"upper_S{side}", [f"s{side.lower()}"], set()))
    runs.append(("gain", ["uga", "ugb"], set()))
    # switches that stay on while the plates move: crossbars, bank and CE0 (gates on the rails)
    runs.append(("cross_off", ["ua3", "la3", "ua4", "la4"], set()))
    runs.append(("cross_on", ["ua3", "la3", "ua4", "la4"], {"XS4"}))
    runs.append(("bank_off", ["ua4", "la4", "xp"], set()))
    runs.append(("bank_on", ["ua4", "la4", "xp"], {"CS4"}))
    runs.append(("ce0_off", ["sp", "bp", "xp"], set()))
    runs.append(("ce0_on", ["sp", "bp", "xp"], {"CE0"}))

    control = [".control", "set num_threads=1", "option noinit"]
    driven = set()
    for name, moved, switches in runs:
        for plate in driven - set(moved):
            control.append(f"alter @vp_{plate}[acmag]=0")
        for plate in set(moved) - driven:
            control.append(f"alter @vp_{plate}[acmag]=1")
        driven = set(moved)
        for switch in ("XS4", "CS4", "CE0"):
            control.append(f"alter @vc_{switch.lower()}[dc] = {vdd if switch in switches else 0}")
        control.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        probes = plates if name != "mim" else []
        for plate in probes:
            control.append(f"let c_{name}_{plate} = -imag(i(vp_{plate}))/{2 * np.pi * FREQUENCY:.10g}")
            control.append(f"print c_{name}_{plate}")
        if name == "mim":
            for width in sorted(set(MIM_WIDTHS + (cells.cxtrim_w, cells.cg_w))):
                tag = f"{width:g}".replace(".", "p")
                control.append(f"let mim_{tag} = -imag(i(vm_{tag}))/{2 * np.pi * FREQUENCY:.10g}")
                control.append(f"print mim_{tag}")
    control += ["quit", ".endc"]
    return deck("plate loads and unit values, AC at 1 MHz", header, cells, "\n".join(lines + control), True)


def read_ac(text):
    found = {}
    for key, number in re.findall(r"^(c_\S+|mim_\S+)\s*=\s*(\S+)", text, re.M):
        found[key.lower()] = float(number)
    return found


# Comparator node

def node_deck(header, cells, vcm):
    """XP swept against XN: XN first moves to each level with XP at VCM, then XP sweeps the span."""
    points, t = [(0.0, vcm, vcm), (50e-9, vcm, vcm)], 50e-9
    for other in NODE_OTHER:
        t += NODE_RAMP
        points.append((t, vcm, vcm + other))
        t += 20e-9
        points.append((t, vcm, vcm + other))
        for own in (vcm - NODE_SPAN, vcm + NODE_SPAN, vcm):
            t += NODE_RAMP * abs(own - points[-1][1]) / NODE_SPAN
            points.append((t, own, vcm + other))
            t += 20e-9
            points.append((t, own, vcm + other))
        t += NODE_RAMP
        points.append((t, vcm, vcm))
        t += 20e-9
        points.append((t, vcm, vcm))
    end = t
    xp = " ".join(f"{p[0]:.6g} {p[1]:.6g}" for p in points)
    xn = " ".join(f"{p[0]:.6g} {p[2]:.6g}" for p in points)
    lines = instances(False, {"FLP": "{vdd}"})
    lines += [f"VP_{plate.lower()} {plate.lower()} 0 {{vcm}}" for plate in ["SP", "SN", *UPPER_PORTS]]
    lines += [f"VXP xp 0 pwl({xp})", f"VXN xn 0 pwl({xn})"]
    control = [
        ".control", "set num_threads=1", "option noinit",
        "save v(xp) v(xn) i(vxp)",
        f"tran 1n {end:.6g} 0 2n",
        "set wr_singlescale", "set wr_vecnames",
        "wrdata node.txt v(xp) v(xn) i(vxp)",
        "quit", ".endc",
    ]
    text = deck("comparator-node charge against XP and XN", header, cells, "\n".join(lines + control), False)
    return text, points


def read_node(folder, points, vcm):
    data = np.loadtxt(folder / "node.txt", skiprows=1)
    if data[-1, 0] < points[-1][0] * 0.999:
        raise Failed(f"comparator-node sweep stopped at {data[-1, 0] * 1e9:.0f} ns")
    time_axis, xp, current = data[:, 0], data[:, 1], -data[:, 3]
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time_axis) * (current[1:] + current[:-1]) / 2)])
    own = vcm + np.linspace(-NODE_SPAN, NODE_SPAN, 61)
    table = []
    # after a hold at VCM, ten schedule points per column: XN out and settled, XP low, high and back,
    # XN back
    for column, other in enumerate(NODE_OTHER):
        index = 2 + 10 * column
        start = np.searchsorted(time_axis, points[index - 1][0])
        moved = np.searchsorted(time_axis, points[index + 1][0])
        sweep = (time_axis >= points[index + 3][0]) & (time_axis <= points[index + 4][0])
        if sweep.sum() < 20:
            raise Failed("comparator-node sweep has too few points")
        volts, q = xp[sweep], charge[sweep]
        # what XP took while XN moved, then what it takes along its own sweep
        cross = charge[moved] - charge[start]
        table.append(cross + np.interp(own, volts, q) - np.interp(vcm, volts, q))
    charge_table = np.array(table).T
    charge_table -= charge_table[30, NODE_OTHER.index(0.0)]
    rest = np.abs(current[(time_axis > 10e-9) & (time_axis < points[1][0])])
    return own, vcm + np.array(NODE_OTHER), charge_table, float(rest.max())


# Switch events

def event_deck(header, cells, volts, vcm, group):
    """Switch events on plates that float on high-ohmic ties, their partner plates on stiff sources.

    Group 'pairs' runs at one channel voltage: share 3, gain, bank switch 5 and, later, CE0 and
    crossbar 2. Group 'reset' runs at VCM: reset, hold, top-plate reset and reference charge.
    """
    lines = instances(True, {})
    lines = [line for line in lines if not line.startswith("VC_")]
    ties, stiff = {}, {}
    if group == "pairs":
        for plate in ["UA1", "UA3", "UA5", "UA6", "UA7", "UGA", "SP", "LA2", "XP"]:
            ties[plate] = volts
        # Share 3 starts with the plate that carries the boost at VCM, as after the reset, and gives
        # the charge drawn as it closes. Share 6 starts with both plates at one voltage and gives
        # what each side gets as it opens, free of any share that has not settled.
        ties["UA4"] = vcm
        for plate in ["LA1", "LA3", "LA4", "LA5", "LA6", "LA7", "BP"]:
            stiff[plate] = vcm
        stiff["UA2"] = volts
        schedule = {"SH3": [(10e-9, 110e-9)], "SH6": [(10e-9, 110e-9)], "GPAR": [(10e-9, 110e-9)],
                    "CS5": [(10e-9, 110e-9)], "CE0": [(160e-9, 260e-9)], "XS2": [(160e-9, 260e-9)]}
        end = 300e-9
    else:
        for plate in ["UA4", "LA3", "SP", "XP"]:
            ties[plate] = vcm
        ties["UA1"], ties["UB1"] = "{vrefp}", "{vrefn}"
        for plate in ["LA4", "UA3", "BP", "LA1", "LB1"]:
            stiff[plate] = vcm
        schedule = {"RST": [(-1, 10e-9)], "HL3": [(-1, 10e-9)], "TOP": [(-1, 10e-9)],
                    "CHG": [(50e-9, 100e-9)]}
        end = 140e-9
    for plate in PLATES + ["XP", "XN"]:
        name = plate.lower()
        tie = LIGHT_TIE if plate in LIGHT else TIE
        if plate in ties:
            lines.append(f"RT_{name} {name} t_{name} {tie}")
            lines.append(f"VT_{name} t_{name} 0 {ties[plate]}")
        elif plate in stiff:
            lines.append(f"VS_{name} {name} 0 {stiff[plate]}")
        else:
            lines.append(f"RT_{name} {name} t_{name} {tie}")
            lines.append(f"VT_{name} t_{name} 0 {{vcm}}")
    for control in DAC_CONTROLS:
        windows = schedule.get(control, [])
        if control == "FLP":
            windows = [(-1, 1.0)]
        if not windows:
            lines.append(f"VC_{control} c_{control.lower()} 0 0")
            continue
        (on, off), = windows
        if on < 0:
            wave = f"pwl(0 {{vdd}} {off:.4g} {{vdd}} {off + 2e-10:.4g} 0)"
        else:
            wave = f"pwl(0 0 {on:.4g} 0 {on + 2e-10:.4g} {{vdd}} {off:.4g} {{vdd}} {off + 2e-10:.4g} 0)"
        lines.append(f"VC_{control} c_{control.lower()} 0 {wave}")
    saved = sorted(set(ties))
    probes = [f"v({p.lower()})" for p in saved]
    control = [".control", "set num_threads=1", "option noinit",
               "save " + " ".join(probes),
               f"tran 50p {end:.4g} 0 200p",
               "set wr_singlescale", "set wr_vecnames",
               f"wrdata events.txt {' '.join(probes)}",
               "quit", ".endc"]
    text = deck(f"switch events, {group}", header, cells, "\n".join(lines + control), True)
    return text, saved, schedule, end


def read_events(folder, saved, end):
    data = np.loadtxt(folder / "events.txt", skiprows=1)
    if data[-1, 0] < end * 0.999:
        raise Failed(f"{folder.name}: the transient stopped at {data[-1, 0] * 1e9:.1f} ns")
    return data[:, 0], {plate: data[:, i + 1] for i, plate in enumerate(saved)}


def at(time_axis, wave, t):
    return float(np.interp(t, time_axis, wave))


# Figures of one corner

def simulate(name, corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    header, text = sources(name, corner, folder)
    cells = Cells(text)
    digest = hashlib.sha1("\n\n".join(cells.bodies()).encode())
    vcm = corner["params"].get("vcm", 0.6)
    vdd = corner["vdd"]
    figures = {"generated_by": "model/blocks.py", "corner": name, "cells_sha1": digest.hexdigest()[:12],
               "conditions": {k: v for k, v in corner.items() if k != "params"},
               "levels": corner["params"]}

    # unit values and plate loads
    ac = ac_deck(header, cells, vdd)
    found = read_ac(run(folder, "loads", ac))

    def get(key):
        key = key.lower()
        if key not in found or not np.isfinite(found[key]):
            raise Failed(f"{name}: AC figure {key} missing")
        return found[key]

    widths = np.array(MIM_WIDTHS)
    measured = np.array([get(f"mim_{w:g}".replace(".", "p")) for w in widths])
    design = np.stack([widths ** 2, 4 * widths], axis=1)
    (area, perimeter), *_ = np.linalg.lstsq(design, measured, rcond=None)
    figures["mim"] = {"area": float(area), "perimeter": float(perimeter), "widths_um": list(MIM_WIDTHS),
                      "measured": measured.tolist()}
    figures["unit"] = {"width_um": cells.unit_w, "c": get(f"mim_{cells.unit_w:g}".replace(".", "p"))}
    c_gain = get(f"mim_{cells.cg_w:g}".replace(".", "p"))
    c_trim = get(f"mim_{cells.cxtrim_w:g}".replace(".", "p"))
    figures["trim"] = {"cxtrim_w": cells.cxtrim_w, "cg_w": cells.cg_w, "c_trim": c_trim, "c_gain": c_gain}

    capacitors, loads = {}, {}
    for cap in ("A1", "B1", "A4", "B4", "A8", "B8", "SP", "SN"):
        upper = f"u{cap.lower()}" if cap[0] in "AB" else cap.lower()
        lower = f"l{cap.lower()}" if cap[0] in "AB" else f"b{cap[1].lower()}"
        key = cap if cap[0] in "AB" else f"S{cap[1]}"
        both = f"both_{key}"
        loads[upper.upper()] = get(f"c_{both}_{upper}")
        loads[lower.upper()] = get(f"c_{both}_{lower}")
        capacitors[cap] = get(f"c_upper_{key}_{upper}") - loads[upper.upper()]
    for side in "AB":
        loads[f"UG{side}"] = get(f"c_gain_ug{side.lower()}") - c_gain
    figures["capacitors"] = capacitors
    figures["loads"] = loads
    on = {}
    for switch, plates in (("cross", ["ua3", "la4"]), ("bank", ["ua4", "xp"]), ("ce0", ["sp", "xp"])):
        on[switch] = sum(get(f"c_{switch}_on_{p}") - get(f"c_{switch}_off_{p}") for p in plates)
    figures["on_loads"] = on
    figures["c_x_vcm"] = get("c_xp_xp")

    # comparator node
    text_node, points = node_deck(header, cells, vcm)
    run(folder, "node", text_node)
    own, other, table, rest_current = read_node(folder, points, vcm)
    figures["comparator"] = {"own": own.tolist(), "other": other.tolist(), "charge": table.tolist(),
                             "wire": wire_on_comparator_nodes(), "rest_current": rest_current}
    c_node = np.gradient(table[:, NODE_OTHER.index(0.0)], own)[30]

    # switch events
    def plate_c(plate, volts=vcm):
        if plate == "XP":
            column = table[:, NODE_OTHER.index(0.0)]
            return float(np.interp(volts, own, np.gradient(column, own)))
        if plate == "UGA":
            return c_gain + loads["UGA"]
        if plate == "SP":
            return capacitors["SP"] + loads["SP"]
        kind, polarity, k = plate[0], plate[1], int(plate[2])
        k = k if k in (1, 8) else 4
        return capacitors[f"{polarity}{k}"] + loads[f"{kind}{polarity}{k}"]

    injection = {key: {"volts": [], "a": [], "b": [], "close_volts": [], "close": []}
                 for key in ("sh", "gpar", "bank", "ce0", "cross")}
    measured = [("sh", "SH6", "UA6", "UA7", "open"), ("sh", "SH3", "UA3", "UA4", "close"),
                ("gpar", "GPAR", "UGA", "UA1", "both"), ("bank", "CS5", "UA5", "XP", "both"),
                ("ce0", "CE0", "SP", "XP", "both"), ("cross", "XS2", "UA1", "LA2", "both")]
    share_gap = []
    for volts in CHANNEL_VOLTS:
        run_folder = folder / f"events_{volts:g}"
        run_folder.mkdir(exist_ok=True)
        spiceinit(run_folder)
        text_events, saved, schedule, end = event_deck(header, cells, volts, vcm, "pairs")
        run(run_folder, "events", text_events)
        time_axis, waves = read_events(run_folder, saved, end)
        for key, switch, a, b, parts in measured:
            (close, open_), = schedule[switch]
            before_a, before_b = at(time_axis, waves[a], close - 2e-9), at(time_axis, waves[b], close - 2e-9)
            end_a, end_b = at(time_axis, waves[a], open_ - 2e-9), at(time_axis, waves[b], open_ - 2e-9)
            c_a, c_b = plate_c(a, end_a), plate_c(b, end_b)
            joined = (c_a * end_a + c_b * end_b) / (c_a + c_b)
            after_a, after_b = at(time_axis, waves[a], open_ + 30e-9), at(time_axis, waves[b], open_ + 30e-9)
            row = injection[key]
            if parts in ("close", "both"):
                # charge drawn by the closing switch, against where the two plates would have shared to
                shared = (c_a * before_a + c_b * before_b) / (c_a + c_b)
                row["close_volts"].append(joined)
                row["close"].append((c_a + c_b) * (joined - shared))
            if parts in ("open", "both"):
                if abs(end_a - end_b) > 1e-3:
                    raise Failed(f"{name}: {switch} plates still {abs(end_a - end_b) * 1e3:.1f} mV apart as it opens")
                row["volts"].append(joined)
                row["a"].append(c_a * (after_a - joined))
                row["b"].append(c_b * (after_b - joined))
            if switch == "SH3":
                share_gap.append((joined, abs(end_a - end_b)))
    # model tables run from low to high channel voltage
    for row in injection.values():
        for axis, columns in (("volts", ("volts", "a", "b")), ("close_volts", ("close_volts", "close"))):
            order = np.argsort(row[axis])
            for column in columns:
                row[column] = [float(row[column][i]) for i in order]
            if np.any(np.diff(row[axis]) <= 0):
                raise Failed(f"{name}: channel voltages of an event table do not rise")
    figures["share_gap"] = {"volts": [g[0] for g in share_gap], "gap": [g[1] for g in share_gap]}

    run_folder = folder / "events_reset"
    run_folder.mkdir(exist_ok=True)
    spiceinit(run_folder)
    text_events, saved, schedule, end = event_deck(header, cells, vcm, vcm, "reset")
    run(run_folder, "events", text_events)
    time_axis, waves = read_events(run_folder, saved, end)
    for key, switch, plate in (("rst", "RST", "UA4"), ("hl", "HL3", "LA3"), ("top_s", "TOP", "SP"),
                               ("top_x", "TOP", "XP")):
        (_, open_), = schedule[switch]
        held = at(time_axis, waves[plate], open_ - 1e-9)
        after = at(time_axis, waves[plate], open_ + 30e-9)
        q = plate_c(plate, held) * (after - held)
        injection[key] = {"volts": [vcm - 0.4, vcm + 0.4], "a": [q, q]}
    (_, open_), = schedule["CHG"]
    charge = {}
    for plate in ("UA1", "UB1"):
        held = at(time_axis, waves[plate], open_ - 1e-9)
        after = at(time_axis, waves[plate], open_ + 30e-9)
        charge[plate] = (held, plate_c(plate, held) * (after - held))
    injection["chg"] = {"volts": [charge["UB1"][0], charge["UA1"][0]],
                        "a": [charge["UB1"][1], charge["UA1"][1]]}
    figures["injection"] = injection
    figures["c_x_table_vcm"] = float(c_node)
    for key, row in injection.items():
        for column, numbers in row.items():
            if not numbers or not np.all(np.isfinite(numbers)):
                raise Failed(f"{name}: injection {key}/{column} missing")
    return figures


def main():
    global NETLISTS
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", help="corners to run (default: every locked corner and crossing)")
    parser.add_argument("--jobs", type=int, default=1, help="corners run at once (at most 2)")
    parser.add_argument("--out", type=Path, default=FIGURES)
    parser.add_argument("--netlists", type=Path, default=NETLISTS, help="folder of the cell netlists")
    arguments = parser.parse_args()
    NETLISTS = arguments.netlists.resolve()

    table = corners()
    signoff_corner = os.environ.get("SIGNOFF_CORNER")
    if signoff_corner and os.environ.get("SIGNOFF_HEADER"):
        names = [signoff_corner]
        work = Path(os.environ.get("SIGNOFF_DIR", "."))
    else:
        names = arguments.corners or list(CORNERS)
        work = WORK
    unknown = [n for n in names if n not in table]
    if unknown:
        sys.exit(f"unknown corner {', '.join(unknown)}")
    arguments.out.mkdir(parents=True, exist_ok=True)

    def one(name):
        started = time.time()
        figures = simulate(name, table[name], work / name)
        figures["wall_seconds"] = round(time.time() - started, 1)
        (arguments.out / f"{name}.json").write_text(json.dumps(figures, indent=1) + "\n")
        c = figures["capacitors"]["A4"]
        printed = {
            "unit_pf": figures["unit"]["c"] * 1e12,
            "c_pf": c * 1e12,
            "c_x_vcm_ff": figures["c_x_vcm"] * 1e15,
            "upper_load_pct": figures["loads"]["UA4"] / c * 100,
            "lower_load_pct": figures["loads"]["LA4"] / c * 100,
            "wall_s": figures["wall_seconds"],
        }
        # bare name = value lines when the sign-off tool runs one corner, labelled lines otherwise
        label = "" if signoff_corner else f"{name} "
        print("\n".join(f"{label}{key} = {value:.5g}" for key, value in printed.items()), flush=True)
        return figures

    failed = []
    with ThreadPoolExecutor(max_workers=max(1, min(arguments.jobs, 2))) as pool:
        futures = {name: pool.submit(one, name) for name in names}
        for name, future in futures.items():
            try:
                future.result()
            except Exception as error:  # noqa: BLE001
                # any failure of one corner is reported, and the run fails at the end
                failed.append(name)
                print(f"{name}: {error}", file=sys.stderr)
    if failed:
        sys.exit(f"block simulations failed at {', '.join(failed)}")


if __name__ == "__main__":
    main()
