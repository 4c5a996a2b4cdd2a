"""Charge-conservation model of both capacitor stacks, stepped through the sequencer's switch table."""

import numpy as np

SOURCES = ("VCM", "VREFP", "VREFN", "VIP", "VIN")
STEPS = range(1, 8)
SHARE_CYCLES = {1: (1, 2), 2: (3, 4), 3: (5, 6), 4: (7, 8), 5: (9, 10), 6: (11,), 7: (12,)}


def targets(cycle, decisions, test=False):
    """Switches on during one cycle, as in the sequencer's table. decisions holds d1.. known so far."""
    on = set()
    if cycle <= 5:
        on |= {"top"} | ({"flp"} if test else {"trk"})
    else:
        on.add("flp")
    if cycle == 0:
        on.add("chg")
    if cycle <= 2:
        on.add("gpar")
    if cycle == 6:
        on.add("ce0")
    for k, cycles in SHARE_CYCLES.items():
        if cycle in cycles:
            on.add(f"sh{k}")
    for k in STEPS:
        if 6 + k <= cycle <= 13:
            d_k = decisions[k - 1]
            same = d_k if k == 1 else decisions[k - 2] == d_k
            on.add(f"xs{k}" if same else f"xx{k}")
            if cycle == 6 + k or (k == 7 and cycle == 13):
                on.add(f"cs{k}" if d_k else f"cx{k}")
    if cycle >= 14:
        on.add("rst")
    if 4 <= cycle <= 13:
        on.add("pen")
    return on


def connections(switch):
    """The plate pairs that one control joins."""
    if switch == "trk":
        return [("BP", "VIP"), ("BN", "VIN")]
    if switch == "flp":
        return [("BP", "VCM"), ("BN", "VCM")]
    if switch == "top":
        return [("SP", "VCM"), ("SN", "VCM"), ("XP", "VCM"), ("XN", "VCM")]
    if switch == "ce0":
        return [("SP", "XP"), ("SN", "XN")]
    if switch == "chg":
        return [("UA1", "VREFP"), ("UB1", "VREFN"), ("LA1", "VCM"), ("LB1", "VCM")]
    if switch == "gpar":
        return [("UGA", "UA1"), ("LGA", "LA1"), ("UGB", "UB1"), ("LGB", "LB1")]
    if switch == "rst":
        return [(f"{plate}{side}{k}", "VCM") for plate in "UL" for side in "AB" for k in range(1, 9)]
    if switch == "pen":
        return []
    kind, k = switch[:2], int(switch[2:])
    if kind == "sh":
        return [(f"{p}{s}{k}", f"{p}{s}{k + 1}") for p in "UL" for s in "AB"]
    if kind == "cs":
        return [(f"UA{k}", "XP"), (f"UB{k}", "XN")]
    if kind == "cx":
        return [(f"UA{k}", "XN"), (f"UB{k}", "XP")]
    below_a, below_b = ("SP", "SN") if k == 1 else (f"UA{k - 1}", f"UB{k - 1}")
    if kind == "xs":
        return [(below_a, f"LA{k}"), (below_b, f"LB{k}")]
    if kind == "xx":
        return [(below_a, f"LB{k}"), (below_b, f"LA{k}")]
    return []


class Stack:
    """Plates, capacitors between them, and each plate's capacitance to ground."""

    def __init__(self, c=4.06e-12, c_x=110e-15, c_gain=0.0, lower=19e-15, upper=2e-15, sampler_bottom=19e-15,
                 sampler_top=2e-15, units=None, first=None):
        units = units if units is not None else {}
        # capacitor 1 carries the charge and gain switches too, so its plates may be given apart
        first = first or (lower, upper)
        self.plates, self.caps, self.ground = [], [], {}
        for side in "PN":
            self._cap(f"S{side}", f"B{side}", c * units.get(f"S{side}", 1.0), sampler_top, sampler_bottom)
            self.ground[f"X{side}"] = c_x
        for side in "AB":
            for k in range(1, 9):
                plates = (first[1], first[0]) if k == 1 else (upper, lower)
                self._cap(f"U{side}{k}", f"L{side}{k}", c * units.get(f"{side}{k}", 1.0), *plates)
            self._cap(f"UG{side}", f"LG{side}", max(c_gain, 1e-21), upper * c_gain / c, lower * c_gain / c)
        self.plates = list(self.ground)
        self.index = {name: i for i, name in enumerate(self.plates)}

    def _cap(self, plus, minus, value, plus_ground, minus_ground):
        self.caps.append((plus, minus, value))
        self.ground[plus] = plus_ground
        self.ground[minus] = minus_ground

    def matrix(self):
        size = len(self.plates)
        # a floor keeps a plate with no estimate from leaving the system singular
        m = np.diag([max(self.ground[p], 1e-18) for p in self.plates])
        for plus, minus, value in self.caps:
            i, j = self.index[plus], self.index[minus]
            m[i, i] += value
            m[j, j] += value
            m[i, j] -= value
            m[j, i] -= value
        return m


def groups(stack, switches):
    """Union of plates and sources that the switches join; returns plate -> group root."""
    parent = {name: name for name in [*stack.plates, *SOURCES]}

    def root(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    for switch in switches:
        for a, b in connections(switch):
            ra, rb = root(a), root(b)
            if ra != rb:
                if ra in SOURCES:
                    ra, rb = rb, ra
                parent[ra] = rb
    return {name: root(name) for name in parent}


def settle(stack, m, volts, switches, levels):
    """Node voltages after the switches close, with the charge of every floating group conserved."""
    owner = groups(stack, switches)
    charge = m @ volts
    floating = sorted({owner[p] for p in stack.plates if owner[p] not in SOURCES})
    column = {g: i for i, g in enumerate(floating)}
    size = len(floating)
    a, b = np.zeros((size, size)), np.zeros(size)
    fixed = np.array([levels[owner[p]] if owner[p] in SOURCES else 0.0 for p in stack.plates])
    member = np.zeros((len(stack.plates), size))
    for i, p in enumerate(stack.plates):
        if owner[p] not in SOURCES:
            member[i, column[owner[p]]] = 1.0
    a = member.T @ m @ member
    b = member.T @ (charge - m @ fixed)
    solved = np.linalg.solve(a, b)
    return fixed + member @ solved


def convert(stack, vin, levels=None, offset=0.0, test=False, start=None, cycles_before=16):
    """One conversion of a differential input; returns the code and the plate voltages at its end."""
    levels = dict(levels or {"VCM": 0.6, "VREFP": 1.0, "VREFN": 0.2})
    levels["VIP"], levels["VIN"] = levels["VCM"] + vin / 2, levels["VCM"] - vin / 2
    m = stack.matrix()
    volts = np.full(len(stack.plates), levels["VCM"]) if start is None else start
    decisions, previous = [], {"rst", "flp"}
    for cycle in range(16):
        wanted = targets(cycle, decisions, test)
        volts = settle(stack, m, volts, previous & wanted, levels)
        volts = settle(stack, m, volts, wanted, levels)
        previous = wanted
        if 6 <= cycle <= 13:
            x = volts[stack.index["XN"]] - volts[stack.index["XP"]]
            decisions.append(int(x + offset > 0))
    code = int("".join(map(str, decisions)), 2)
    return code, volts


def transitions(stack, **keywords):
    """Input voltages of the 255 code transitions, found by bisection after one settling conversion."""
    _, start = convert(stack, 0.0, **keywords)
    found = []
    for code in range(1, 256):
        low, high = -0.9, 0.9
        for _ in range(22):
            middle = (low + high) / 2
            if convert(stack, middle, start=start, **keywords)[0] >= code:
                high = middle
            else:
                low = middle
        found.append((low + high) / 2)
    return np.array(found)


def linearity(edges, lsb=6.25e-3):
    """DNL and INL in LSB from the transition voltages (end-point free: ideal step and ideal position)."""
    edges = np.asarray(edges, dtype=float)
    if edges.shape != (255,) or not np.all(np.isfinite(edges)):
        raise ValueError("linearity needs the 255 transition voltages of an 8-bit code")
    widths = np.diff(edges) / lsb
    dnl = widths - 1.0
    ideal = (np.arange(1, 256) - 128) * lsb
    inl = (edges - ideal) / lsb
    return dnl, inl
