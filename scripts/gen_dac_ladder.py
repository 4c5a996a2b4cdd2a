#!/usr/bin/env python3
"""Write netlist/dac_ladder.spice, the reference-capacitor ladder of the series-capacitor DAC."""

from pathlib import Path

OUTPUT = Path(__file__).resolve().parent.parent / "netlist" / "dac_ladder.spice"

STEPS = 8
POLARITIES = ("A", "B")

# switch sizes (um), L = 0.5 um on every node that can sit near VCM
SHARE = dict(wn=6, wp=11, l=0.5)
RESET = dict(wn=6, wp=11, l=0.5)
CHARGE_LOWER = dict(wn=12, wp=22, l=0.5)
CHARGE_REFP = dict(wp=8, l=0.13)
CHARGE_REFN = dict(wn=6, l=0.13)
GAIN = dict(wn=2, wp=4, l=0.5)
CROSS = dict(wn=3, wp=6, l=0.5)

# gate capacitance of an on device, with overlaps (fF/um2 of W*L)
GATE_FF_PER_UM2 = 10.5
# driver: one 1/2 um inverter per 150 fF keeps each stage near 0.4 ns at slow_cold
DRIVER_FF_PER_UM = 150.0
WIRE_FF_PER_SWITCH = 3.0


def fmt(value):
    return f"{value:g}u"


class Netlist:
    def __init__(self):
        self.lines = []
        self.loads = {}

    def add(self, text=""):
        self.lines.append(text)

    def nmos(self, name, drain, gate, source, w, l):
        self.add(f"XM{name} {drain} {gate} {source} VSS sg13_lv_nmos w={fmt(w)} l={fmt(l)} ng=2")
        self.loads.setdefault(gate, [0.0, 0])
        self.loads[gate][0] += w * l * GATE_FF_PER_UM2
        self.loads[gate][1] += 1

    def pmos(self, name, drain, gate, source, w, l):
        self.add(f"XM{name} {drain} {gate} {source} VDD sg13_lv_pmos w={fmt(w)} l={fmt(l)} ng=2")
        self.loads.setdefault(gate, [0.0, 0])
        self.loads[gate][0] += w * l * GATE_FF_PER_UM2
        self.loads[gate][1] += 1

    def transmission_gate(self, name, plate, other, control, size):
        # The plate goes on the drain, the inner diffusion of the two fingers, to keep its junction small.
        self.nmos(f"{name}N", plate, f"{control}_H", other, size["wn"], size["l"])
        self.pmos(f"{name}P", plate, f"{control}_L", other, size["wp"], size["l"])


def driver(net, control):
    """Two inverters per control: CTRL_L drives the PMOS gates, CTRL_H the NMOS gates.

    The devices that open the switches are twice as wide as those that close them, so every
    switch opens faster than the next one closes and the break-before-make gap is kept.
    """
    low, high = f"{control}_L", f"{control}_H"
    load_high = net.loads.get(high, [0.0, 0])
    load_low = net.loads.get(low, [0.0, 0])
    wire_high = WIRE_FF_PER_SWITCH * load_high[1]
    wire_low = WIRE_FF_PER_SWITCH * load_low[1]
    wn2 = max(0.5, round((load_high[0] + wire_high) / DRIVER_FF_PER_UM * 2) / 2)
    input2 = wn2 * 2 * 0.13 * GATE_FF_PER_UM2
    wn1 = max(0.5, round((load_low[0] + wire_low + input2) / DRIVER_FF_PER_UM * 2) / 2)
    lines = [
        f"* {control} driver, about {load_low[0] + wire_low + input2:.0f} fF on {low} "
        f"and {load_high[0] + wire_high:.0f} fF on {high}",
        f"XM{control}_DN1 {low} {control} VSS VSS sg13_lv_nmos w={fmt(max(0.5, wn1 / 2))} l=0.13u ng=1",
        f"XM{control}_DP1 {low} {control} VDD VDD sg13_lv_pmos w={fmt(2 * wn1)} l=0.13u ng=1",
        f"XM{control}_DN2 {high} {low} VSS VSS sg13_lv_nmos w={fmt(wn2)} l=0.13u ng=1",
        f"XM{control}_DP2 {high} {low} VDD VDD sg13_lv_pmos w={fmt(wn2)} l=0.13u ng=1",
    ]
    if load_low[1]:
        lines.append(f"Cw_{low} {low} VSS {wire_low:g}f")
        lines.append(f"Cw_{high} {high} VSS {wire_high:g}f")
    return lines


def upper(polarity, k):
    return f"U{polarity}{k}"


def lower(polarity, k):
    return f"L{polarity}{k}"


def build():
    net = Netlist()
    other = {"A": "B", "B": "A"}

    net.add("* reference capacitors, four unit cap_cmim each")
    for polarity in POLARITIES:
        for k in range(1, STEPS + 1):
            for unit in range(1, 5):
                net.add(f"XC{polarity}{k}_{unit} {upper(polarity, k)} {lower(polarity, k)} cap_cmim w=26u l=26u")
    net.add()

    net.add("* gain-setting capacitors")
    net.add("XCGA UGA LGA cap_cmim w={cg_w} l={cg_w}")
    net.add("XCGB UGB LGB cap_cmim w={cg_w} l={cg_w}")
    net.add()

    net.add("* estimated plate loads, bottom plate 7 aF/um2 of MIM area, 2 fF of wire on the top plate.")
    net.add("* With the switches below and the sampler's bank, the switch_res bench gives 65 fF on a lower")
    net.add("* plate (1.5 % of C) and 51 fF on an upper plate (1.1 %) at slow_cold, 79 fF and 49 fF for")
    net.add("* capacitor 1, against 0.6 % and 0.2 %.")
    for polarity in POLARITIES:
        for k in range(1, STEPS + 1):
            net.add(f"Cp_{upper(polarity, k)} {upper(polarity, k)} VSS 2f")
            net.add(f"Cp_{lower(polarity, k)} {lower(polarity, k)} VSS 19f")
    net.add("Cp_UGA UGA VSS 1f")
    net.add("Cp_UGB UGB VSS 1f")
    net.add("Cp_LGA LGA VSS {7e-6*cg_w*cg_w}")
    net.add("Cp_LGB LGB VSS {7e-6*cg_w*cg_w}")
    net.add()

    net.add("* reference charge of capacitor 1, a single device at each reference. 1.6 kOhm in all at")
    net.add("* slow_cold, so 4.2 pF settles to 0.1 % well inside cycle 0.")
    net.pmos("CHG_UA1", "UA1", "CHG_L", "VREFP", CHARGE_REFP["wp"], CHARGE_REFP["l"])
    net.nmos("CHG_UB1", "UB1", "CHG_H", "VREFN", CHARGE_REFN["wn"], CHARGE_REFN["l"])
    net.transmission_gate("CHG_LA1", "LA1", "VCM", "CHG", CHARGE_LOWER)
    net.transmission_gate("CHG_LB1", "LB1", "VCM", "CHG", CHARGE_LOWER)
    net.add()

    net.add("* gain capacitor in parallel with capacitor 1, 8 kOhm worst is a few ns on C_G")
    for polarity in POLARITIES:
        net.transmission_gate(f"GPAR_U{polarity}", upper(polarity, 1), f"UG{polarity}", "GPAR", GAIN)
        net.transmission_gate(f"GPAR_L{polarity}", lower(polarity, 1), f"LG{polarity}", "GPAR", GAIN)
    net.add()

    net.add("* reset to VCM, 3 kOhm worst at slow_cold (24 ns on a capacitor over cycles 14 and 15)")
    for polarity in POLARITIES:
        for k in range(1, STEPS + 1):
            net.transmission_gate(f"RST_{upper(polarity, k)}", upper(polarity, k), "VCM", "RST", RESET)
            net.transmission_gate(f"RST_{lower(polarity, k)}", lower(polarity, k), "VCM", "RST", RESET)
    net.add()

    net.add("* charge sharing k to k+1, 3 kOhm worst at slow_cold for a 12 ns time constant")
    for k in range(1, STEPS):
        for polarity in POLARITIES:
            for plate in (upper, lower):
                net.transmission_gate(f"SH{k}_{plate(polarity, k)}", plate(polarity, k + 1), plate(polarity, k), f"SH{k}", SHARE)
    net.add()

    net.add("* lower-plate crossbars, up to seven of them in series with C_X, so 5.6 kOhm worst lets the")
    net.add("* comparator node settle in the 30 ns before the strobe at slow_cold")
    for k in range(1, STEPS):
        for polarity in POLARITIES:
            giver = ("SP" if polarity == "A" else "SN") if k == 1 else upper(polarity, k - 1)
            straight = lower(polarity, k)
            crossed = lower(other[polarity], k)
            net.transmission_gate(f"XS{k}_{polarity}", giver, straight, f"XS{k}", CROSS)
            net.transmission_gate(f"XX{k}_{polarity}", giver, crossed, f"XX{k}", CROSS)
    net.add()

    controls = ["RST", "CHG", "GPAR"] + [f"SH{k}" for k in range(1, STEPS)]
    controls += [f"XS{k}" for k in range(1, STEPS)] + [f"XX{k}" for k in range(1, STEPS)]
    drivers = [
        "* drivers, with 3 fF of estimated wire per switch on each gate line. The devices that open the",
        "* switches are twice as wide as those that close them, which keeps the break-before-make gap.",
        "",
    ]
    for control in controls:
        drivers += driver(net, control) + [""]

    upper_ports = " ".join(upper(p, k) for p in POLARITIES for k in range(1, STEPS))
    control_ports = " ".join(controls)
    head = [
        "* Generated by scripts/gen_dac_ladder.py, edit the script and run it again",
        "* Series-capacitor DAC reference ladder",
        f".subckt dac_ladder VDD VSS VCM VREFP VREFN SP SN {upper_ports}",
        f"+ {control_ports}",
        "* 16.4 um (400 fF) for full scale, chosen with C_X by whole-converter runs at tt (see the design notes)",
        ".param cg_w=16.4u",
        "",
    ]
    return head + net.lines + drivers + [".ends dac_ladder"]


if __name__ == "__main__":
    OUTPUT.write_text("\n".join(build()) + "\n")
