#!/usr/bin/env python3
"""Type out the series-capacitor DAC as three leaf cells under one dac level in netlist/."""

import re
import sys
from pathlib import Path

NETLIST = Path(__file__).resolve().parent.parent / "netlist"

# The trim centres the transistor mid-scale step at every corner, 0.1 um below the choice of
# scripts/size_dac.py. The gain capacitor stays at 15.3 um, where the levels of codes 8 and 248 sit
# within 0.1 and 0.45 LSB of their code centres in transistors at every corner (doc/sizing.rst).
CXTRIM_W = 11.4
CG_W = 15.3

STEPS = 8
POLARITIES = ("A", "B")
UNIT_W = 36.5
UNITS = 4

# estimated wiring per plate until the array is drawn (fF)
WIRE_UPPER = 2.0
WIRE_LOWER = 2.0
WIRE_PER_GATE = 2.0

# switch sizes (um)
RESET = dict(w=4.0, l=0.5)
HOLD = dict(w=4.0, l=0.5)
# The two switches whose plate can sit at VREFN open to VSS (OFF_VSS), because with the gate on the
# plate a 0.5 um device leaks 13 nA per um at fast_hot. The top-plate reset also has a short
# channel, widened to keep its pull at slow_cold from a top plate that a full-scale input step has
# lifted far above VCM. HL1 keeps 0.5 um: at 0.13 um its higher threshold left capacitor 1 7 % short
# of charge in the first conversion after power-up at slow_cold, while the boost rail still rises.
HOLD_CHARGE = dict(w=6.0, l=0.5)
TOP_PLATE = dict(w=8.0, l=0.13)
# Controls whose gates open to VSS rather than VREFN, because their plate can sit at VREFN
OFF_VSS = ("TOP", "HL1")
SHARE = dict(w=2.0, l=0.5)
GAIN = dict(w=1.0, l=0.5)
CHARGE_REFP = dict(w=8.0, l=0.13)
CHARGE_REFN = dict(w=6.0, l=0.13)
CROSS = dict(wn=1.3, wp=2.6, l=0.35)
CNODE = dict(wn=1.0, wp=2.0, l=0.35)
CE0 = dict(wn=1.0, wp=2.0, l=0.35)
NODE_RESET = dict(wn=0.5, wp=1.0, l=0.5)
TRACK = dict(wn=8.0, wp=16.0, l=0.5)
FLIP = dict(wn=8.0, wp=16.0, l=0.5)
BOOST_CAP_W = 10.0
# Delay stages take their delay from a 4 um MIM on the output, not from a long channel. With 1 um
# channels a 100 ps control edge dumped the channel charge onto the light output and kicked it
# 0.4 V past the rail at fast_hot, which put the next gate 1.7 V from its drain.
DELAY = dict(wn=0.3, wp=0.6, l=0.3)
DELAY_LOAD_W = 4.0
# shortest channel of the thick-oxide devices
HV_L = 0.45

# gate capacitance of an on device, overlaps included (fF per um2 of W*L)
GATE_FF_PER_UM2 = 10.5
# one 1/2 um inverter per 150 fF keeps each stage near 0.4 ns at slow_cold
DRIVER_FF_PER_UM = 150.0


def fmt(value):
    return f"{value:g}u"


def mim_bottom_expr(w):
    """Metal5 bottom-plate estimate of one cap_cmim of width w (um), scaled with the kit's cap corner."""
    return f"{{(7.136e-18*{w}*{w} + 27.53e-18*4*{w})*cap_cpara}}"


class Netlist:
    def __init__(self):
        self.lines = []
        self.loads = {}
        self.devices = 0

    def add(self, text=""):
        self.lines.append(text)

    def comment(self, text):
        self.lines.append(f"* {text}")

    def _gate(self, gate, w, l):
        entry = self.loads.setdefault(gate, [0.0, 0])
        entry[0] += w * l * GATE_FF_PER_UM2
        entry[1] += 1

    def nmos(self, name, drain, gate, source, w, l, ng=1, oxide="lv"):
        self.add(f"XM{name} {drain} {gate} {source} VSS sg13_{oxide}_nmos w={fmt(w)} l={fmt(l)} ng={ng}")
        self._gate(gate, w, l)
        self.devices += 1

    def pmos(self, name, drain, gate, source, w, l, bulk="VDD", ng=1, oxide="lv"):
        self.add(f"XM{name} {drain} {gate} {source} {bulk} sg13_{oxide}_pmos w={fmt(w)} l={fmt(l)} ng={ng}")
        self._gate(gate, w, l)
        self.devices += 1

    def transmission_gate(self, name, plate, other, control, size):
        # plate on the drain, the shared inner diffusion of two fingers
        self.nmos(f"{name}N", plate, f"{control}_H", other, size["wn"], size["l"], ng=2)
        self.pmos(f"{name}P", plate, f"{control}_L", other, size["wp"], size["l"], ng=2)

    def capacitor(self, name, plus, minus, w):
        self.add(f"XC{name} {plus} {minus} cap_cmim w={fmt(w)} l={fmt(w)}")

    def inverter(self, name, out, inp, wn, wp, l=0.13, high="VDD", low="VSS", bulk_p=None, oxide="lv"):
        self.nmos(f"{name}N", out, inp, low, wn, l, oxide=oxide)
        self.pmos(f"{name}P", out, inp, high, wp, l, bulk=bulk_p or high, oxide=oxide)

    def delay_stage(self, name, out, inp, size=DELAY):
        self.inverter(name, out, inp, size["wn"], size["wp"], l=size["l"])
        self.capacitor(f"{name}L", out, "VSS", DELAY_LOAD_W)


def logic_driver(net, control, source=None, boost=False):
    """Two inverters: CTRL_L on the PMOS gates, CTRL_H on the NMOS gates.

    The devices that open the switches are twice as wide as those that close them, which keeps
    the break-before-make gap. With BOOST, CTRL_H swings from VSS to VB (see boosted_nmos_gate).
    """
    low, high = f"{control}_L", f"{control}_H"
    load_high = net.loads.get(high, [0.0, 0])
    load_low = net.loads.get(low, [0.0, 0])
    wire_high = WIRE_PER_GATE * load_high[1]
    wire_low = WIRE_PER_GATE * load_low[1]
    wn2 = max(0.5, round((load_high[0] + wire_high) / DRIVER_FF_PER_UM * 2) / 2)
    input2 = wn2 * 2 * 0.13 * GATE_FF_PER_UM2
    wn1 = max(0.5, round((load_low[0] + wire_low + input2) / DRIVER_FF_PER_UM * 2) / 2)
    net.comment(f"{control} driver, {load_low[0] + wire_low + input2:.0f} fF on {low} and "
                f"{load_high[0] + wire_high:.0f} fF on {high}")
    net.inverter(f"{control}_D1", low, source or control, max(0.5, wn1 / 2), 2 * wn1)
    if boost:
        boosted_nmos_gate(net, control, high, low, wn2)
    else:
        net.inverter(f"{control}_D2", high, low, wn2, wn2)
    if load_low[1]:
        net.add(f"Cw_{low} {low} VSS {wire_low:g}f")
    if load_high[1]:
        net.add(f"Cw_{high} {high} VSS {wire_high:g}f")
    net.add()


def boosted_nmos_gate(net, control, high, low, wn):
    """CTRL_H from VSS to VB, by a thick-oxide inverter on VB driven from CTRL_L.

    The comparator-node bank and the crossbars carry C_X through up to eight transmission gates in
    series while the stack settles. Near mid-rail at slow_cold both devices of a gate driven from
    VDD sit near threshold, and a 1/2 um gate at L = 0.5 um reaches 17 kOhm at 0.6 V. With the
    NMOS gate at VB the same gate peaks at 6.3 kOhm near 0.75 V, for no more junction on the
    plates. The 0.2 V that VB stands above VDD keeps the thick-oxide PMOS off while CTRL_L is at
    VDD, so no level shifter is needed, and a thin-oxide pair here would see VB across its oxide.
    On the plates the NMOS gate stays within VDD of a channel between VREFN and VREFP.
    """
    net.inverter(f"{control}_D2", high, low, 2 * wn, 2 * wn, l=HV_L, high="VB", oxide="hv")


def slow_nand(net, name, out, first, second):
    """NAND of FIRST and SECOND whose output falls slowly, through a 0.3/0.5 um device on SECOND.

    The slow fall lets the input NMOS it drives turn off gently, so its channel charge leaves
    through the side that is already being pulled the other way.
    """
    net.pmos(f"{name}A", out, first, "VDD", 1.0, 0.13)
    net.pmos(f"{name}B", out, second, "VDD", 1.0, 0.13)
    net.nmos(f"{name}S", out, second, f"{name}_M", 0.3, 0.5)
    net.nmos(f"{name}F", f"{name}_M", first, "VSS", 0.5, 0.13)
    net.add(f"Cw_{name}_M {name}_M VSS 0.5f")


def level_shifter_inputs(net, n):
    """Inputs P and N of the level shifter, each rising at once and falling only after the other has risen.

    So one input NMOS always holds its side while the other side moves. With two plain inverters
    both sides were briefly released, and the turn-off charge of the input NMOS and the gate charge
    of the cross-coupled PMOS pulled OA or OB as far as 0.2 V below VREFN at fast_hot, which put the
    cross-coupled PMOS and the first output inverter near 1.5 V.
    """
    net.inverter(f"{n}_I0", f"{n}_B", n, 0.5, 1.0)
    slow_nand(net, f"{n}_GP", f"{n}_P", f"{n}_B", f"{n}_N")
    slow_nand(net, f"{n}_GN", f"{n}_N", n, f"{n}_P")


def boosted_driver(net, control, load_ff, count, off_vss=False):
    """Gate line CTRL_V between VREFN (open) and VB (closed) for switches with one side on VCM.

    A cascoded cross-coupled level shifter takes the 0..VDD control into the VREFN..VB domain, so
    no device sees more than VDD. Its output OB falls through the input NMOS (fast) and rises
    through the cross-coupled PMOS (slow), so every switch opens sooner than it closes. With
    OFF_VSS the open level is VSS instead of VREFN (see vss_output).
    """
    n = control
    wire = WIRE_PER_GATE * count
    total = load_ff + wire
    w_open = max(0.5, round(total / DRIVER_FF_PER_UM * 4) / 2)
    w_close = max(0.5, w_open / 2)
    w_pull_up = w_close * 2 if w_close * 2 < w_open else w_close
    net.comment(f"{n} boosted driver, {total:.0f} fF on {n}_V")
    level_shifter_inputs(net, n)
    level_shifter(net, n)
    net.inverter(f"{n}_O1", f"{n}_X", f"{n}_OB", 0.5, max(1.0, w_open), low="VREFN", high="VB")
    if off_vss:
        vss_output(net, n, w_open, w_pull_up)
    else:
        net.inverter(f"{n}_O2", f"{n}_V", f"{n}_X", w_open, w_pull_up, low="VREFN", high="VB")
    net.add(f"Cw_{n}_V {n}_V VSS {wire:g}f")
    net.add()


def vss_output(net, n, w_open, w_pull_up):
    """Output stage from VB to VSS for switches whose plate can sit at VREFN.

    With the gate at VREFN such a switch has no gate-source voltage and leaks from VCM into the
    plate at fast_hot, about 13 nA per um at 0.5 um and 2 nA per um at 0.13 um. Pulling the gate to
    VSS leaves it 0.2 V below the plate, about 60 times less. VB - VSS is more than VDD, so both sides are cascoded: the PMOS by one
    with its gate on VREFN, the NMOS by one with its gate on VDD.

    The pull-down takes its gate D from the 0..VDD control. D rises as soon as the control falls,
    a little before X turns the pull-up off, and wins that short overlap. D falls only a delay
    after the control rises, once X has turned the pull-up on, so the gate line is never left
    floating. With D falling at once, the line of HL1 floated for a moment as HL1 closed at
    fast_hot and went 0.13 V below VSS, which put 1.45 V across the NMOS cascode.
    """
    net.delay_stage(f"{n}_DI1", f"{n}_DE", n)
    net.delay_stage(f"{n}_DI2", f"{n}_DF", f"{n}_DE")
    net.pmos(f"{n}_DA", f"{n}_D", n, "VDD", 1.0, 0.13)
    net.pmos(f"{n}_DB", f"{n}_D", f"{n}_DF", "VDD", 1.0, 0.13)
    net.nmos(f"{n}_DS", f"{n}_D", n, f"{n}_DM", 1.0, 0.13)
    net.nmos(f"{n}_DT", f"{n}_DM", f"{n}_DF", "VSS", 1.0, 0.13)
    net.pmos(f"{n}_O2P", f"{n}_PM", f"{n}_X", "VB", 2 * w_pull_up, 0.13, bulk="VB")
    net.pmos(f"{n}_O2Q", f"{n}_V", "VREFN", f"{n}_PM", 2 * w_pull_up, 0.13, bulk="VB")
    net.nmos(f"{n}_O2K", f"{n}_V", "VDD", f"{n}_NQ", 2 * w_open, 0.13)
    net.nmos(f"{n}_O2N", f"{n}_NQ", f"{n}_D", "VSS", 2 * w_open, 0.13)
    # shared diffusions of the stacks, estimate
    for node in ("DM", "PM", "NQ"):
        net.add(f"Cw_{n}_{node} {n}_{node} VSS 0.5f")


def level_shifter(net, n):
    """OB follows the control in the VREFN..VB domain, OA is its complement."""
    # input pair from VREFN, cascodes at VDD keep the input drains below VDD
    net.nmos(f"{n}_LIA", f"{n}_SA", f"{n}_P", "VREFN", 1.0, 0.13)
    net.nmos(f"{n}_LIB", f"{n}_SB", f"{n}_N", "VREFN", 1.0, 0.13)
    net.nmos(f"{n}_LCA", f"{n}_OA", "VDD", f"{n}_SA", 1.0, 0.13)
    net.nmos(f"{n}_LCB", f"{n}_OB", "VDD", f"{n}_SB", 1.0, 0.13)
    # weak cross-coupled pair, the input NMOS must win
    net.pmos(f"{n}_LPA", f"{n}_OA", f"{n}_OB", "VB", 0.3, 0.5, bulk="VB")
    net.pmos(f"{n}_LPB", f"{n}_OB", f"{n}_OA", "VB", 0.3, 0.5, bulk="VB")
    # wiring of the inner nodes, estimate
    for node in ("SA", "SB"):
        net.add(f"Cw_{n}_{node} {n}_{node} VSS 0.5f")
    for node in ("OA", "OB"):
        net.add(f"Cw_{n}_{node} {n}_{node} VSS 1f")


def vcm_switch(net, name, plate, gate, size):
    net.nmos(name, plate, gate, "VCM", size["w"], size["l"], ng=2)


def share_driver(net, control, count):
    """CTRL_N opens the switches, CTRL_R resets the boost capacitors' light terminals.

    CTRL_R = NOR(CTRL, CTRL delayed) falls as soon as the control rises and rises only a delay
    after it falls, when every boosted gate of the control is already down. So the light terminal
    is never grounded while its switch still joins it to a plate.
    """
    n = control
    net.comment(f"{n} share driver")
    net.inverter(f"{n}_I1", f"{n}_N", n, 1.0, 2.0)
    # delay of about 1 ns at slow_cold
    net.delay_stage(f"{n}_E1", f"{n}_E", n)
    net.delay_stage(f"{n}_E2", f"{n}_F", f"{n}_E")
    net.nmos(f"{n}_RA", f"{n}_R", n, "VSS", 0.5, 0.13)
    net.nmos(f"{n}_RB", f"{n}_R", f"{n}_F", "VSS", 0.5, 0.13)
    net.pmos(f"{n}_RC", f"{n}_RM", n, "VDD", 1.0, 0.13)
    net.pmos(f"{n}_RD", f"{n}_R", f"{n}_F", f"{n}_RM", 1.0, 0.13)
    net.add(f"Cw_{n}_N {n}_N VSS {WIRE_PER_GATE * 2 * count:g}f")
    net.add(f"Cw_{n}_R {n}_R VSS {WIRE_PER_GATE * 2 * count:g}f")
    net.add(f"Cw_{n}_RM {n}_RM VSS 0.5f")
    net.add()


def share_switch(net, name, ride, other, control, size):
    """Bootstrapped NMOS between RIDE and OTHER whose boost of VDD rides on RIDE.

    RIDE is the terminal that is never above the other one while the switch is on, so a gate at
    RIDE + VDD stays within VDD of both. On the A side (at or above VCM) that is the plate that
    starts at VCM, on the B side (at or below VCM) the plate that gives its charge. While off, the
    boost capacitor holds VDD with its light terminal N on VSS; while on, N sits on RIDE and the
    heavy terminal P drives the gate.
    """
    n = name
    c = control
    g, p, z, q, bn = f"{n}_G", f"{n}_P", f"{n}_Z", f"{n}_Q", f"{n}_N"
    net.nmos(f"{n}", ride, g, other, size["w"], size["l"], ng=2)
    # N follows the plate through two short devices in series, which carry only the boost
    # capacitor's charge. While the switch is off, their gate and N both sit on VSS, and a single
    # 0.5/0.5 um device leaked 13 to 23 nA out of the plate at fast_hot. The short channel's higher
    # threshold and the stack bring that under 1 nA. The pair is drawn as one two-gate device, so M
    # is a shared diffusion with no wire of its own.
    net.nmos(f"{n}_F", f"{n}_M", g, ride, 0.5, 0.13)
    net.nmos(f"{n}_E", bn, g, f"{n}_M", 0.5, 0.13)
    net.capacitor(f"{n}_B", bn, p, BOOST_CAP_W)
    net.add(f"Cm_{n}_P {p} VSS {mim_bottom_expr(BOOST_CAP_W)}")
    # recharge while off, 150 fF within a cycle
    net.pmos(f"{n}_C", p, g, "VDD", 0.5, 0.13, bulk=p)
    net.nmos(f"{n}_R", bn, f"{c}_R", "VSS", 0.5, 0.13)
    # gate pull-down, cascoded because the gate rises to VDD above the plate
    net.nmos(f"{n}_K", g, "VDD", q, 1.0, 0.13)
    net.nmos(f"{n}_D", q, f"{c}_N", "VSS", 1.0, 0.13)
    # pass device and its gate, started by S and then held on N by H; the gate of T is the only
    # load of U, S and H, so they are minimum devices. T is weak (0.3/0.3 um) so that C still
    # holds P near VDD while the gate rises and F can bring N along; a 0.5/0.13 um T drew the
    # gate charge from the floating boost capacitor and pulled N and Z 0.24 V below VSS.
    net.pmos(f"{n}_T", g, z, p, 0.3, 0.3, bulk=p)
    net.pmos(f"{n}_U", z, c, "VDD", 0.3, 0.13)
    net.nmos(f"{n}_S", z, c, bn, 0.3, 0.13)
    net.nmos(f"{n}_H", z, g, bn, 0.3, 0.13)
    # floating well of the two PMOS on P, and wiring of the small inner nodes, estimates
    net.add(f"Cw_{n}_P {p} VSS 3f")
    net.add(f"Cw_{n}_Z {z} VSS 1f")
    net.add(f"Cw_{n}_Q {q} VSS 1f")


def upper(polarity, k):
    return f"U{polarity}{k}"


def lower(polarity, k):
    return f"L{polarity}{k}"


def header(cell, ports, extra):
    lines = [
        f"* Generated by scripts/gen_dac.py, edit the script and run it again",
        f"* {cell}",
    ]
    line = f".subckt {cell}"
    for port in ports:
        if len(line) + len(port) + 1 > 100:
            lines.append(line)
            line = "+"
        line += f" {port}"
    lines.append(line)
    return lines + extra


def parasitics(net, plate_upper, plate_lower, comment=True):
    net.add(f"Cm_{plate_lower} {plate_lower} VSS {{mim_bottom}}")
    net.add(f"Cw_{plate_lower} {plate_lower} VSS {WIRE_LOWER:g}f")
    net.add(f"Cw_{plate_upper} {plate_upper} VSS {WIRE_UPPER:g}f")


MIM_NOTE = [
    "* Metal5 bottom plate of four units, 7.136 aF/um2 and 27.53 aF/um, scaled with the cap corner",
    "* like the MIM itself. An estimate until the array is drawn.",
    f".param mim_bottom={{{UNITS}*(7.136e-18*{UNIT_W}*{UNIT_W} + 27.53e-18*4*{UNIT_W})*cap_cpara}}",
]


def build_ladder():
    net = Netlist()
    other = {"A": "B", "B": "A"}

    net.comment("reference capacitors, four 2 pF units each, upper plate on TopMetal1")
    for polarity in POLARITIES:
        for k in range(1, STEPS + 1):
            for unit in range(1, UNITS + 1):
                net.capacitor(f"{polarity}{k}_{unit}", upper(polarity, k), lower(polarity, k), UNIT_W)
    net.add()

    net.comment("gain-setting capacitors, bottom plate on VCM")
    net.add("XCGA UGA VCM cap_cmim w={cg_w} l={cg_w}")
    net.add("XCGB UGB VCM cap_cmim w={cg_w} l={cg_w}")
    net.add()

    net.comment("plate loads, MIM bottom plate and estimated wiring")
    for polarity in POLARITIES:
        for k in range(1, STEPS + 1):
            parasitics(net, upper(polarity, k), lower(polarity, k))
    net.add(f"Cw_UGA UGA VSS {WIRE_UPPER:g}f")
    net.add(f"Cw_UGB UGB VSS {WIRE_UPPER:g}f")
    net.add()

    net.comment("reference charge of capacitor 1, upper plates only, while HL1 holds the lower plates. 8/6 um")
    net.comment("at L = 0.13 um with a full gate drive from the reference side, a few hundred Ohm in series")
    net.comment("with HL1 for 8.6 pF over cycles 14, 15 and 0")
    net.pmos("CHG_UA1", "UA1", "CHG_L", "VREFP", CHARGE_REFP["w"], CHARGE_REFP["l"], ng=2)
    net.nmos("CHG_UB1", "UB1", "CHG_H", "VREFN", CHARGE_REFN["w"], CHARGE_REFN["l"], ng=2)
    net.add()

    net.comment("upper-plate reset to VCM of capacitors 2 to 8 in cycles 14, 15 and 0. Capacitor 1 and the")
    net.comment("gain capacitors need none, because they charge from the references over the same cycles.")
    net.comment("4 um keeps the reset residue under 0.25 LSB at slow_cold")
    for polarity in POLARITIES:
        for k in range(2, STEPS + 1):
            vcm_switch(net, f"RST_{upper(polarity, k)}", upper(polarity, k), "RST_V", RESET)
    net.add()

    net.comment("lower-plate hold on VCM from the reset until the capacitor is inserted, 4 um like the reset.")
    net.comment("HL1 is 6 um because it also carries the reference charge of capacitor 1.")
    for k in range(1, STEPS + 1):
        size = HOLD_CHARGE if k == 1 else HOLD
        for polarity in POLARITIES:
            vcm_switch(net, f"HL{k}_{polarity}", lower(polarity, k), f"HL{k}_V", size)
    net.add()

    net.comment("gain capacitor in parallel with capacitor 1 from cycle 14 to cycle 2. The boost rides on the")
    net.comment("lower side: the gain capacitor on A, which follows capacitor 1 up, and capacitor 1 on B,")
    net.comment("which the reference pulls down. 1 um, C_G is under 1 pF")
    share_switch(net, "GPAR_A", "UGA", upper("A", 1), "GPAR", GAIN)
    share_switch(net, "GPAR_B", upper("B", 1), "UGB", "GPAR", GAIN)
    net.add()

    net.comment("sharing k to k+1. The boost rides on the lower side: plate k+1 on A, which starts each")
    net.comment("share at VCM, and plate k on B. 2 um for a 12 ns time constant on two 8 pF capacitors")
    net.comment("at slow_cold")
    for k in range(1, STEPS):
        share_switch(net, f"SH{k}_A", upper("A", k + 1), upper("A", k), f"SH{k}", SHARE)
        share_switch(net, f"SH{k}_B", upper("B", k), upper("B", k + 1), f"SH{k}", SHARE)
    net.add()

    net.comment("lower-plate crossbars, 1.3/2.6 um at L = 0.35 um with the NMOS gate at VB: step k settles")
    net.comment("C_X through k of them, and two of them load each lower plate, which leaves 0.15 % of C")
    net.comment("at fast_hot as the limit on their width")
    for k in range(1, STEPS):
        for polarity in POLARITIES:
            giver = ("SP" if polarity == "A" else "SN") if k == 1 else upper(polarity, k - 1)
            net.transmission_gate(f"XS{k}_{polarity}", lower(polarity, k), giver, f"XS{k}", CROSS)
            net.transmission_gate(f"XX{k}_{polarity}", lower(other[polarity], k), giver, f"XX{k}", CROSS)
    net.add()

    net.comment("drivers")
    net.add()
    logic_driver(net, "CHG")
    for control in [f"XS{k}" for k in range(1, STEPS)] + [f"XX{k}" for k in range(1, STEPS)]:
        logic_driver(net, control, boost=True)
    for control in ["RST"] + [f"HL{k}" for k in range(1, STEPS + 1)]:
        load = net.loads.get(f"{control}_V", [0.0, 0])
        boosted_driver(net, control, load[0], load[1], off_vss=control in OFF_VSS)
    share_driver(net, "GPAR", 2)
    for k in range(1, STEPS):
        share_driver(net, f"SH{k}", 2)

    ports = ["VDD", "VSS", "VB", "VCM", "VREFP", "VREFN", "SP", "SN"]
    ports += [upper(p, k) for p in POLARITIES for k in range(1, STEPS)]
    ports += ["RST"] + [f"HL{k}" for k in range(1, STEPS + 1)] + ["CHG", "GPAR"]
    ports += [f"SH{k}" for k in range(1, STEPS)]
    ports += [f"XS{k}" for k in range(1, STEPS)] + [f"XX{k}" for k in range(1, STEPS)]
    extra = [
        f".param cg_w={CG_W:g}u",
    ] + MIM_NOTE + [""]
    return header("dac_ladder", ports, extra) + net.lines + [".ends dac_ladder"], net.devices


def build_sampler():
    net = Netlist()

    net.comment("sampling capacitors, four 2 pF units each, top plate SP/SN on TopMetal1")
    for side, top, bottom in (("P", "SP", "BP"), ("N", "SN", "BN")):
        for unit in range(1, UNITS + 1):
            net.capacitor(f"S{side}{unit}", top, bottom, UNIT_W)
    net.add()

    net.comment("plate loads, MIM bottom plate and estimated wiring")
    parasitics(net, "SP", "BP")
    parasitics(net, "SN", "BN")
    net.add()

    net.comment("C_X trim, MIM so that C_X follows the array over the cap corners")
    net.add("XCXP XP VSS cap_cmim w={cxtrim_w} l={cxtrim_w}")
    net.add("XCXN XN VSS cap_cmim w={cxtrim_w} l={cxtrim_w}")
    net.add()

    net.comment("track, 8/16 um so that 1 kOhm of source and the two switches settle 8 pF to 0.1 % in")
    net.comment("the track cycles at slow_cold. The bottom plates are driven whenever the top plates")
    net.comment("float, so their junctions never enter a conversion.")
    net.transmission_gate("TRK_P", "BP", "VIP", "TRK", TRACK)
    net.transmission_gate("TRK_N", "BN", "VIN", "TRK", TRACK)
    net.add()
    net.comment("bottom-plate flip, also the track path in test mode")
    net.transmission_gate("FLP_P", "BP", "VCM", "FLP", FLIP)
    net.transmission_gate("FLP_N", "BN", "VCM", "FLP", FLIP)
    net.add()

    net.comment("top-plate reset, bootstrapped, 8 um in series with the track switch; it opens first and")
    net.comment("sets the sampling instant")
    vcm_switch(net, "TOP_P", "SP", "TOP_V", TOP_PLATE)
    vcm_switch(net, "TOP_N", "SN", "TOP_V", TOP_PLATE)
    net.comment("comparator-node reset, only C_X to settle")
    net.transmission_gate("TOP_XP", "XP", "VCM", "TOP", NODE_RESET)
    net.transmission_gate("TOP_XN", "XN", "VCM", "TOP", NODE_RESET)
    net.add()

    net.comment("sampled input onto the comparator nodes in cycle 6, sized like the bank")
    net.transmission_gate("CE0_P", "SP", "XP", "CE0", CE0)
    net.transmission_gate("CE0_N", "SN", "XN", "CE0", CE0)
    net.add()

    net.comment("comparator-node bank, two switches per upper plate, 1/2 um at L = 0.35 um with the NMOS")
    net.comment("gate at VB; small because fourteen of them load each comparator node")
    for k in range(1, STEPS):
        net.transmission_gate(f"CS{k}_A", upper("A", k), "XP", f"CS{k}", CNODE)
        net.transmission_gate(f"CS{k}_B", upper("B", k), "XN", f"CS{k}", CNODE)
        net.transmission_gate(f"CX{k}_A", upper("A", k), "XN", f"CX{k}", CNODE)
        net.transmission_gate(f"CX{k}_B", upper("B", k), "XP", f"CX{k}", CNODE)
    net.add()

    net.comment("drivers")
    net.add()
    load = net.loads.get("TOP_V", [0.0, 0])
    boosted_driver(net, "TOP", load[0], load[1], off_vss="TOP" in OFF_VSS)
    logic_driver(net, "TOP")
    net.comment("TRK driver, four delay stages first so that the input opens after the top plate")
    for stage in range(1, 5):
        net.delay_stage(f"TRK_S{stage}", f"TRK_{stage}", f"TRK_{stage - 1}" if stage > 1 else "TRK")
    logic_driver(net, "TRK", source="TRK_4")
    logic_driver(net, "FLP")
    for control in ["CE0"] + [f"CS{k}" for k in range(1, STEPS)] + [f"CX{k}" for k in range(1, STEPS)]:
        logic_driver(net, control, boost=True)

    ports = ["VDD", "VSS", "VB", "VREFN", "VIP", "VIN", "VCM", "XP", "XN", "SP", "SN"]
    ports += [upper(p, k) for p in POLARITIES for k in range(1, STEPS)]
    ports += ["TRK", "FLP", "TOP", "CE0"] + [f"CS{k}" for k in range(1, STEPS)] + [f"CX{k}" for k in range(1, STEPS)]
    extra = [f".param cxtrim_w={CXTRIM_W:g}u"] + MIM_NOTE + [""]
    return header("dac_sampler", ports, extra) + net.lines + [".ends dac_sampler"], net.devices


# Leaves of the drawn core

ARRAY = "dac_array"
SWITCHES = "dac_switches"
DRIVERS = "dac_drivers"
LEAVES = (ARRAY, SWITCHES, DRIVERS)
INSTANCES = {ARRAY: "Xarray", SWITCHES: "Xswitches", DRIVERS: "Xdrivers"}

RAILS = ("VDD", "VSS", "VB", "VCM", "VREFP", "VREFN")
COMPARATOR_NODES = ("XP", "XN")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# One ring of units around the 72 units, drawn as 9 x 8, is 38 dummies. Both plates sit on VSS,
# so they carry no charge and load nothing.
DUMMY_ROWS = 9
DUMMY_COLUMNS = 8
DUMMY_UNITS = 2 * (DUMMY_ROWS + DUMMY_COLUMNS) + 4


def tokens(line):
    """Words of an element line; a brace expression is one word even with spaces in it."""
    words, depth, word = [], 0, ""
    for char in line:
        if char.isspace() and depth == 0:
            if word:
                words.append(word)
            word = ""
            continue
        depth += (char == "{") - (char == "}")
        word += char
    if word:
        words.append(word)
    return words


class Element:
    def __init__(self, line):
        words = tokens(line)
        self.line = line
        self.name = words[0]
        self.params = [word for word in words[1:] if "=" in word]
        rest = [word for word in words[1:] if "=" not in word]
        kind = self.name[0].upper()
        if kind == "X":
            self.model, self.nodes = rest[-1], rest[:-1]
        elif kind in "CR":
            self.model, self.nodes = kind, rest[:2]
            self.params = rest[2:] + self.params
        else:
            raise ValueError(f"unexpected element {self.name}")

    def is_mos(self):
        return self.model in MOS_MODELS

    def is_mim(self):
        return self.model == "cap_cmim"

    def is_unit(self):
        return self.is_mim() and sorted(self.params) == [f"l={fmt(UNIT_W)}", f"w={fmt(UNIT_W)}"]


class Cell:
    """A typed subcircuit read back from its lines: ports, the header's parameter lines, the body."""

    def __init__(self, lines):
        self.ports, self.params, self.body = [], [], []
        self.name = None
        part = None
        for line in lines:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                self.name, self.ports, part = words[1], words[2:], "ports"
            elif part == "ports" and words and words[0] == "+":
                self.ports += words[1:]
            elif words and words[0].lower() == ".ends":
                break
            elif part in ("ports", "params"):
                part = "params" if words else "body"
                if words:
                    self.params.append(line)
            elif part == "body":
                self.body.append(line)

    def elements(self):
        return [Element(line) for line in self.body if line.strip() and line.lstrip()[0] not in "*+."]


def merge(cells):
    """One body and port list from cells that share their port nets, so that ports meet by name."""
    ports, params, body = [], [], []
    inner, names = {}, {}
    for cell in cells:
        ports += [port for port in cell.ports if port not in ports]
    for cell in cells:
        params += [line for line in cell.params if line not in params]
        for element in cell.elements():
            if element.name in names:
                raise ValueError(f"{element.name} is in {names[element.name]} and {cell.name}")
            names[element.name] = cell.name
            for node in element.nodes:
                if node in cell.ports:
                    continue
                if node in ports or inner.setdefault(node, cell.name) != cell.name:
                    raise ValueError(f"inner net {node} of {cell.name} is also used elsewhere")
        body += cell.body + [""]
    return ports, params, body


def classify(elements):
    """{element name: leaf} and the plate nets.

    A plate is a terminal of a capacitor unit or a comparator node. The array takes the units, every
    MIM on a plate, the trim and gain capacitors and the plate loads, the switches take
    every MOS with a terminal on a plate, and the drivers take the rest, boost capacitors included.
    """
    plates = set(COMPARATOR_NODES)
    array = set()
    for element in elements:
        if element.is_unit():
            array.add(element.name)
            plates.update(node for node in element.nodes if node not in RAILS)
    grown = True
    while grown:
        grown = False
        for element in elements:
            if element.is_mim() and element.name not in array:
                # the trim and gain capacitors are sized by parameter; a driver's MIM load on a
                # rail is not an array capacitor
                sized = any("{" in param for param in element.params)
                if any(node in plates or (sized and node in RAILS) for node in element.nodes):
                    array.add(element.name)
                    plates.update(node for node in element.nodes if node not in RAILS)
                    grown = True

    leaves = {}
    for element in elements:
        on_plate = any(node in plates for node in element.nodes)
        if element.name in array or (element.model == "C" and on_plate):
            leaves[element.name] = ARRAY
        elif element.is_mos() and on_plate:
            leaves[element.name] = SWITCHES
        else:
            leaves[element.name] = DRIVERS
    return leaves, plates


def dummy_lines():
    lines = [f"* dummy ring, {DUMMY_UNITS} units with both plates on VSS"]
    for unit in range(1, DUMMY_UNITS + 1):
        lines.append(f"XCD{unit} VSS VSS cap_cmim w={fmt(UNIT_W)} l={fmt(UNIT_W)}")
    return lines


def split(cells):
    """Lines of the three leaves and of the dac level above them."""
    ports, params, body = merge(cells)
    elements = {}
    for line in body:
        if line.strip() and line.lstrip()[0] not in "*+.":
            element = Element(line)
            elements[element.name] = element
    leaves, _ = classify(list(elements.values()))

    # group comments go with the first element of the group in each leaf
    bodies = {leaf: [] for leaf in LEAVES}
    comments, told = [], set()
    for line in body:
        if not line.strip():
            for leaf in LEAVES:
                if bodies[leaf] and bodies[leaf][-1]:
                    bodies[leaf].append("")
            comments, told = [], set()
        elif line.lstrip().startswith("*"):
            if told:
                comments, told = [], set()
            comments.append(line)
        else:
            leaf = leaves[Element(line).name]
            if leaf not in told:
                bodies[leaf] += comments
                told.add(leaf)
            bodies[leaf].append(line)
    bodies[ARRAY] += dummy_lines() + [""]

    # leaf ports: the dac's own, then shared inner nets in order of appearance
    used = {leaf: [] for leaf in LEAVES}
    for element in elements.values():
        for node in element.nodes:
            if node not in used[leaves[element.name]]:
                used[leaves[element.name]].append(node)
    shared = []
    for leaf in LEAVES:
        for node in used[leaf]:
            if node in ports or node in shared:
                continue
            if any(node in used[other] for other in LEAVES if other != leaf):
                shared.append(node)
    leaf_ports = {leaf: [net for net in ports + shared if net in used[leaf]] for leaf in LEAVES}

    texts = {}
    for leaf in LEAVES:
        used = "\n".join(bodies[leaf])
        texts[leaf] = header(leaf, leaf_ports[leaf], leaf_params(params, used) + [""]) \
            + bodies[leaf] + [f".ends {leaf}"]

    dac = header("dac", ports, [""])
    for leaf in LEAVES:
        dac += wrap(f"{INSTANCES[leaf]} " + " ".join(leaf_ports[leaf]) + f" {leaf}")
    texts["dac"] = dac + [".ends dac"]
    return texts, leaves


def leaf_params(params, text):
    """The parameter lines that a leaf's text uses, each with the comment lines above it."""
    kept, comments = [], []
    for line in params:
        if not line.startswith(".param"):
            comments.append(line)
            continue
        name = line.split()[1].split("=")[0]
        if re.search(r"\b" + re.escape(name) + r"\b", text):
            kept += comments + [line]
        comments = []
    return kept


def wrap(text):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + len(word) + 1 > 100:
            lines.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    return lines + [line]


def write():
    cells = []
    for build in (build_sampler, build_ladder):
        lines, _ = build()
        cells.append(Cell(lines))
    texts, leaves = split(cells)
    for name, lines in texts.items():
        (NETLIST / f"{name}.spice").write_text("\n".join(lines) + "\n")
    for leaf in LEAVES:
        count = sum(1 for element in leaves.values() if element == leaf)
        print(f"{leaf}: {count} elements")


if __name__ == "__main__":
    sys.exit(write())
