"""Charge-conservation model of both capacitor stacks, stepped through the sequencer's switch table."""

import bisect
import json

import numpy as np

SOURCES = ("VCM", "VREFP", "VREFN", "VIP", "VIN")
STEPS = range(1, 8)
SHARE_CYCLES = {1: (1, 2), 2: (3, 4), 3: (5, 6), 4: (7, 8), 5: (9, 10), 6: (11,), 7: (12,)}
LSB = 6.25e-3
LEVELS = {"VCM": 0.6, "VREFP": 1.0, "VREFN": 0.2}

# gain capacitors' lower plates sit on VCM for good
ALWAYS = (("LGA", "VCM"), ("LGB", "VCM"))


def targets(cycle, decisions, test=False):
    """Switches on during one cycle, as in the sequencer's table. decisions holds d1.. known so far."""
    on = set()
    if cycle <= 5:
        on |= {"top"} | ({"flp"} if test else {"trk"})
    else:
        on.add("flp")
    # capacitor 1 and the gain capacitor charge from cycle 14 through cycle 0
    if cycle >= 14 or cycle == 0:
        on |= {"chg", "rst"}
    if cycle >= 14 or cycle <= 2:
        on.add("gpar")
    if cycle == 6:
        on.add("ce0")
    for k, cycles in SHARE_CYCLES.items():
        if cycle in cycles:
            on.add(f"sh{k}")
    # lower plates stay on VCM until their capacitor is inserted; HL8 follows HL7
    for k in range(1, 9):
        if cycle >= 14 or cycle <= 5 + min(k, 7):
            on.add(f"hl{k}")
    for k in STEPS:
        if 6 + k <= cycle <= 13:
            d_k = decisions[k - 1]
            same = d_k if k == 1 else decisions[k - 2] == d_k
            on.add(f"xs{k}" if same else f"xx{k}")
            if cycle == 6 + k:
                on.add(f"cs{k}" if d_k else f"cx{k}")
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
        return [("UA1", "VREFP"), ("UB1", "VREFN")]
    if switch == "gpar":
        return [("UGA", "UA1"), ("UGB", "UB1")]
    if switch == "rst":
        return [(f"U{side}{k}", "VCM") for side in "AB" for k in range(2, 9)]
    if switch == "pen":
        return []
    kind, k = switch[:2], int(switch[2:])
    if kind == "hl":
        return [(f"LA{k}", "VCM"), (f"LB{k}", "VCM")]
    if kind == "sh":
        return [(f"UA{k}", f"UA{k + 1}"), (f"UB{k}", f"UB{k + 1}")]
    if kind == "cs":
        return [(f"UA{k}", "XP"), (f"UB{k}", "XN")]
    if kind == "cx":
        return [(f"UA{k}", "XN"), (f"UB{k}", "XP")]
    below_a, below_b = ("SP", "SN") if k == 1 else (f"UA{k - 1}", f"UB{k - 1}")
    if kind == "xs":
        return [(below_a, f"LA{k}"), (below_b, f"LB{k}")]
    if kind == "xx":
        return [(below_a, f"LB{k}"), (below_b, f"LA{k}")]
    raise ValueError(f"unknown switch {switch}")


def event(switch, a):
    """Name of the injection table for one side of a switch, as the block figures list them."""
    kind = switch if switch == "ce0" else switch.rstrip("0123456789")
    if kind == "top":
        return "top_x" if a.startswith("X") else "top_s"
    if kind in ("xs", "xx"):
        return "cross"
    if kind in ("cs", "cx"):
        return "bank"
    return kind


class Table:
    """Charge of one node against its own voltage (rows) and another node's voltage (columns)."""

    def __init__(self, own, other, charge):
        own, other, charge = np.asarray(own, float), np.asarray(other, float), np.asarray(charge, float)
        if charge.shape != (len(own), len(other)) or len(own) < 2 or len(other) < 2 \
                or not np.all(np.isfinite(charge)):
            raise ValueError("comparator table has the wrong shape or holds a missing value")
        # plain lists, because the model calls this for single voltages many thousand times
        self.own, self.other = own.tolist(), other.tolist()
        self.charge = charge.tolist()
        self.slope_own = np.gradient(charge, own, axis=0).tolist()
        self.slope_other = np.gradient(charge, other, axis=1).tolist()

    @staticmethod
    def _locate(axis, value):
        i = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
        fraction = (value - axis[i]) / (axis[i + 1] - axis[i])
        return i, min(max(fraction, 0.0), 1.0)

    def __call__(self, own, other):
        """Charge and its two partial derivatives; the end slopes carry it on outside the table."""
        i, s = self._locate(self.own, own)
        j, t = self._locate(self.other, other)
        weights = ((i, j, (1 - s) * (1 - t)), (i + 1, j, s * (1 - t)), (i, j + 1, (1 - s) * t), (i + 1, j + 1, s * t))
        q = d_own = d_other = 0.0
        for a, b, w in weights:
            q += w * self.charge[a][b]
            d_own += w * self.slope_own[a][b]
            d_other += w * self.slope_other[a][b]
        own_edge = self.own[i] + s * (self.own[i + 1] - self.own[i])
        other_edge = self.other[j] + t * (self.other[j + 1] - self.other[j])
        q += d_own * (own - own_edge) + d_other * (other - other_edge)
        return q, d_own, d_other


class Injection:
    """Charge that one switch event leaves on each side, against the channel voltage.

    a and b are what each side gets as the switch opens, close what the joined plates lose as it
    closes; the closing row may have a channel-voltage axis of its own.
    """

    def __init__(self, volts, opened_a=None, opened_b=None, closed=None, close_volts=None):
        self.rows = {}
        axes = {"a": volts, "b": volts, "close": volts if close_volts is None else close_volts}
        for name, row in (("a", opened_a), ("b", opened_b), ("close", closed)):
            if row is None:
                continue
            axis, row = np.asarray(axes[name], float), np.asarray(row, float)
            if row.shape != axis.shape or not len(axis) or not np.all(np.isfinite(row)) \
                    or not np.all(np.isfinite(axis)):
                raise ValueError("injection table has the wrong length or holds a missing value")
            self.rows[name] = (axis, row)

    def __call__(self, row, volts):
        if row not in self.rows:
            return 0.0
        axis, values = self.rows[row]
        return float(np.interp(volts, axis, values))


class Stack:
    """Plates, capacitors between them, each plate's capacitance to ground, and the switch events."""

    def __init__(self, c=8e-12, c_x=0.0, c_gain=0.0, lower=0.0, upper=0.0, sampler_bottom=0.0,
                 sampler_top=0.0, units=None, loads=None, values=None, comparator=None, injection=None,
                 on_loads=None):
        units = units or {}
        loads = loads or {}
        values = values or {}
        self.caps, self.ground = [], {}
        for side in "PN":
            value = values.get(f"S{side}", c) * units.get(f"S{side}", 1.0)
            self._cap(f"S{side}", f"B{side}", value, sampler_top, sampler_bottom)
            self.ground[f"X{side}"] = c_x
        for side in "AB":
            for k in range(1, 9):
                value = values.get(f"{side}{k}", c) * units.get(f"{side}{k}", 1.0)
                self._cap(f"U{side}{k}", f"L{side}{k}", value, upper, lower)
            self._cap(f"UG{side}", f"LG{side}", max(c_gain, 1e-21), 0.0, 0.0)
        for plate, value in loads.items():
            if plate not in self.ground:
                raise ValueError(f"load given for an unknown plate {plate}")
            self.ground[plate] = value
        self.plates = list(self.ground)
        self.index = {name: i for i, name in enumerate(self.plates)}
        self.comparator = comparator
        self.injection = injection or {}
        self.on_loads = on_loads or {}
        self.vcm = LEVELS["VCM"]
        # the table's slope at VCM goes into the matrix, and Newton steps handle the rest
        self.c_node = comparator(self.vcm, self.vcm)[1] if comparator is not None else 0.0
        self.ground["XP"] += self.c_node
        self.ground["XN"] += self.c_node
        self.m = self.matrix()
        self.xp, self.xn = self.index["XP"], self.index["XN"]
        self.cache, self.event_cache = {}, {}

    @classmethod
    def from_figures(cls, figures, cxtrim_w=None, cg_w=None):
        """Stack of one corner from the block figures, with the C_X trim and gain capacitor at given widths."""
        return cls(**stack_arguments(figures, cxtrim_w, cg_w))

    def _cap(self, plus, minus, value, plus_ground, minus_ground):
        self.caps.append((plus, minus, value))
        self.ground[plus] = plus_ground
        self.ground[minus] = minus_ground

    def matrix(self):
        # a floor keeps a plate with no load from leaving the system singular
        m = np.diag([self.ground[p] if self.ground[p] else 1e-18 for p in self.plates])
        for plus, minus, value in self.caps:
            i, j = self.index[plus], self.index[minus]
            m[i, i] += value
            m[j, j] += value
            m[i, j] -= value
            m[j, i] -= value
        return m

    def remainder(self, xp, xn):
        """Comparator nodes' charge beyond the linear part in the matrix, and its 2 x 2 Jacobian."""
        qp, qp_own, qp_other = self.comparator(xp, xn)
        qn, qn_own, qn_other = self.comparator(xn, xp)
        charge = np.array([qp - self.c_node * (xp - self.vcm), qn - self.c_node * (xn - self.vcm)])
        jacobian = np.array([[qp_own - self.c_node, qp_other], [qn_other, qn_own - self.c_node]])
        return charge, jacobian

    def charge(self, volts):
        """Charge on every plate, the comparator nodes' table included."""
        q = self.m @ volts
        if self.comparator is not None:
            extra, _ = self.remainder(volts[self.xp], volts[self.xn])
            q[self.xp] += extra[0]
            q[self.xn] += extra[1]
        return q

    def events(self, switch):
        """The plate pairs of one switch with their injection table and on-load, where they have them."""
        if switch not in self.event_cache:
            found = []
            for a, b in connections(switch):
                name = event(switch, a)
                found.append((a, b, self.injection.get(name), self.on_loads.get(name, 0.0)))
            self.event_cache[switch] = found
        return self.event_cache[switch]

    def layout(self, switches, held=()):
        """Groups of plates joined by the switches, cached for each switch set and set of held on-loads."""
        key = (frozenset(switches), frozenset(held))
        if key not in self.cache:
            owner = groups(self, switches)
            floating = sorted({owner[p] for p in self.plates if owner[p] not in SOURCES})
            column = {g: i for i, g in enumerate(floating)}
            member = np.zeros((len(self.plates), len(floating)))
            source = np.zeros((len(self.plates), len(SOURCES)))
            for i, p in enumerate(self.plates):
                if owner[p] in SOURCES:
                    source[i, SOURCES.index(owner[p])] = 1.0
                else:
                    member[i, column[owner[p]]] = 1.0
            m = self.m.copy()
            for _, a, _, value in held:
                m[self.index[a], self.index[a]] += value
            self.cache[key] = (member, source, member.T @ m @ member, member.T @ m)
        return self.cache[key]


def groups(stack, switches):
    """Union of plates and sources that the switches join; returns plate -> group root."""
    parent = {name: name for name in [*stack.plates, *SOURCES]}

    def root(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    pairs = [pair for switch in switches for pair in connections(switch)]
    for a, b in [*ALWAYS, *pairs]:
        ra, rb = root(a), root(b)
        if ra != rb:
            if ra in SOURCES:
                ra, rb = rb, ra
            parent[ra] = rb
    return {name: root(name) for name in parent}


def on_charge(stack, volts, held):
    """Charge that the channels of switches held on have taken since they closed, on side a."""
    q = np.zeros(len(stack.plates))
    for (_, a, _, value), closed in held.items():
        q[stack.index[a]] += value * (volts[stack.index[a]] - closed)
    return q


def settle(stack, volts, switches, levels, injected=None, before=None, after=None, tangent=False):
    """Node voltages after the switches close, with the charge of every floating group conserved.

    injected adds charge to plates at this step. before and after map the switches held on, with an
    on-load, to the voltage they closed at. The comparator nodes' charge comes from their table, so
    the node equations are solved by Newton steps from the linear solution. With tangent, the group
    matrix and Jacobian at the solution come back too, for small charges added afterwards.
    """
    before, after = before or {}, after or {}
    member, source, reduced, project = stack.layout(switches, after)
    fixed = source @ np.array([levels[name] for name in SOURCES])
    charge = stack.charge(volts)
    if before:
        charge = charge + on_charge(stack, volts, before)
    for (_, a, _, value), closed in after.items():
        charge[stack.index[a]] += value * closed
    if injected is not None:
        charge = charge + injected
    jacobian = reduced
    if member.shape[1] == 0:
        return (fixed, member, jacobian) if tangent else fixed
    rhs = member.T @ charge - project @ fixed
    solved = np.linalg.solve(reduced, rhs)
    nodes = member[[stack.xp, stack.xn]]
    if stack.comparator is not None and nodes.any():
        base = fixed[[stack.xp, stack.xn]]
        for _ in range(8):
            xp, xn = base + nodes @ solved
            extra, local = stack.remainder(xp, xn)
            jacobian = reduced + nodes.T @ local @ nodes
            correction = np.linalg.solve(jacobian, reduced @ solved + nodes.T @ extra - rhs)
            solved = solved - correction
            if np.abs(correction).max() < 1e-7:
                break
        else:
            raise RuntimeError("comparator-node charge did not converge")
    new = fixed + member @ solved
    return (new, member, jacobian) if tangent else new


def injections(stack, volts, switches, levels, closing, held=None):
    """Charge left on each plate when the given switches open (or drawn from the group as they close).

    A switch held on with an on-load gives back, as it opens, what its channel took since it closed,
    half to each side.
    """
    added = np.zeros(len(stack.plates))
    for switch in switches:
        for a, b, table, on_load in stack.events(switch):
            channel = levels[b] if b in SOURCES else volts[stack.index[b]]
            if table is not None and closing:
                added[stack.index[a]] += table("close", channel)
            elif table is not None:
                added[stack.index[a]] += table("a", channel)
                if b not in SOURCES:
                    added[stack.index[b]] += table("b", channel)
            if held and (switch, a, b, on_load) in held and b not in SOURCES:
                taken = on_load * (volts[stack.index[a]] - held[(switch, a, b, on_load)])
                added[stack.index[a]] -= taken / 2
                added[stack.index[b]] += taken / 2
    return added


def step(stack, volts, previous, wanted, levels, held):
    """One cycle boundary: open what must open, settle, then close what must close, settle.

    held maps each switch pair that is on and has an on-load to the voltage it closed at; the
    updated map is returned with the voltages.
    """
    kept = previous & wanted
    opened = injections(stack, volts, previous - wanted, levels, closing=False, held=held)
    staying = {key: v for key, v in held.items() if key[0] in kept}
    volts = settle(stack, volts, kept, levels, opened, held, staying)
    closing = wanted - previous
    made, member, jacobian = settle(stack, volts, wanted, levels, None, staying, staying, tangent=True)
    if closing:
        # Closing draws the channel charge at the voltage the joined plates reach. The charge is a
        # few fC, so one step along the Jacobian at the solution takes it in.
        drawn = injections(stack, made, closing, levels, closing=True)
        if drawn.any() and member.shape[1]:
            made = made + member @ np.linalg.solve(jacobian, member.T @ drawn)
    held = dict(staying)
    for switch in closing:
        for a, b, _, on_load in stack.events(switch):
            if on_load:
                held[(switch, a, b, on_load)] = made[stack.index[a]]
    return made, held


def input_levels(vin, levels=None):
    levels = dict(levels or LEVELS)
    levels["VIP"], levels["VIN"] = levels["VCM"] + vin / 2, levels["VCM"] - vin / 2
    return levels


def comparator_input(stack, volts):
    return volts[stack.index["XN"]] - volts[stack.index["XP"]]


def convert(stack, vin, levels=None, offset=0.0, test=False, start=None, forced=None, last=13):
    """One conversion of a differential input; returns the code and the plate voltages at its end.

    The conversion starts from the reset cycles. forced fixes the first decisions, and last stops it
    after that cycle, so a caller can read the comparator input at one decision.
    """
    levels = input_levels(vin, levels)
    volts = np.full(len(stack.plates), levels["VCM"]) if start is None else start
    decisions, previous, held = [], targets(15, [], test), {}
    forced = forced or []
    for cycle in range(16):
        wanted = targets(cycle, decisions, test)
        volts, held = step(stack, volts, previous, wanted, levels, held)
        previous = wanted
        if 6 <= cycle <= 13:
            k = cycle - 6
            if k < len(forced):
                decisions.append(forced[k])
            else:
                decisions.append(int(comparator_input(stack, volts) + offset > 0))
        if cycle == last:
            break
    code = int("".join(map(str, decisions)).ljust(8, "0"), 2)
    return code, volts


class Sampled:
    """Plate voltages at the end of track, affine in the input because the top plates sit on VCM."""

    def __init__(self, stack, levels=None, test=False):
        self.stack, self.levels, self.test = stack, dict(levels or LEVELS), test
        self.base = self._run(0.0)
        self.slope = self._run(1.0) - self.base

    def _run(self, vin):
        return convert(self.stack, vin, self.levels, test=self.test, last=5)[1]

    def comparator(self, vin, prefix):
        """Comparator input at decision len(prefix) + 1 with the earlier decisions fixed."""
        levels = input_levels(vin, self.levels)
        volts = self.base + vin * self.slope
        # no switch with an on-load is closed at the end of track
        decisions, previous, held = list(prefix), targets(5, [], self.test), {}
        for cycle in range(6, 7 + len(prefix)):
            wanted = targets(cycle, decisions, self.test)
            volts, held = step(self.stack, volts, previous, wanted, levels, held)
            previous = wanted
        return comparator_input(self.stack, volts)


def thresholds(stack, levels=None, offset=0.0, tolerance=1e-6):
    """Input at which each decision flips, for every prefix of earlier decisions.

    Returns a dict prefix -> input voltage. The comparator input at one decision is nearly affine in
    the input, so a secant search from the ideal threshold, started with the slope found at the same
    decision for the last prefix, converges in two or three evaluations.
    """
    sampled = Sampled(stack, levels)
    found, slopes = {}, {}
    for depth in range(8):
        for value in range(2 ** depth):
            prefix = tuple(int(b) for b in format(value, f"0{depth}b")) if depth else ()
            code = (value * 2 + 1) << (7 - depth)
            x0 = (code - 128) * LSB
            f0 = sampled.comparator(x0, prefix) + offset
            if depth in slopes:
                x1 = x0 - f0 / slopes[depth]
            else:
                x1 = x0 + LSB
            f1 = sampled.comparator(x1, prefix) + offset
            for _ in range(12):
                if f1 == f0 or abs(x1 - x0) < tolerance or abs(f1 * (x1 - x0) / (f1 - f0)) < tolerance:
                    break
                x0, f0, x1 = x1, f1, x1 - f1 * (x1 - x0) / (f1 - f0)
                f1 = sampled.comparator(x1, prefix) + offset
            else:
                raise RuntimeError(f"threshold after prefix {prefix} did not converge")
            if f1 != f0:
                slopes[depth] = (f1 - f0) / (x1 - x0)
            found[prefix] = x1
    return found


def transitions(stack, levels=None, offset=0.0):
    """Input voltages of the 255 code transitions.

    The edge from c-1 to c is the threshold of the first bit where the two codes differ, kept inside
    the input range that the earlier decisions leave for that prefix. A threshold outside that range
    means missing codes, and the edge then sits on the range's end.
    """
    found = thresholds(stack, levels, offset)
    edges = []
    for code in range(1, 256):
        bits = [int(b) for b in format(code, "08b")]
        depth = next(i for i in range(8) if bits[i] != int(format(code - 1, "08b")[i]))
        low, high = -np.inf, np.inf
        for i in range(depth + 1):
            # each threshold is held inside the range its own prefix leaves, so the range never turns over
            edge = min(max(found[tuple(bits[:i])], low), high)
            if i == depth:
                edges.append(edge)
            elif bits[i]:
                low = edge
            else:
                high = edge
    return np.array(edges)


def transitions_by_bisection(stack, codes, levels=None, offset=0.0, span=0.9, rounds=30):
    """Reference: the same edges by bisection of whole conversions (slow, for a few codes)."""
    found = []
    for code in codes:
        low, high = -span, span
        for _ in range(rounds):
            middle = (low + high) / 2
            if convert(stack, middle, levels, offset)[0] >= code:
                high = middle
            else:
                low = middle
        found.append((low + high) / 2)
    return np.array(found)


def linearity(edges, lsb=LSB):
    """DNL and INL in LSB from the transition voltages (ideal step and ideal position, no end-point fit)."""
    edges = np.asarray(edges, dtype=float)
    if edges.shape != (255,) or not np.all(np.isfinite(edges)):
        raise ValueError("linearity needs the 255 transition voltages of an 8-bit code")
    widths = np.diff(edges) / lsb
    dnl = widths - 1.0
    ideal = (np.arange(1, 256) - 128) * lsb
    inl = (edges - ideal) / lsb
    return dnl, inl


def mid_scale_step(edges):
    """DNL of codes 127 and 128 on the end-point LSB, averaged, as the test-mode conversion reads it.

    A first step larger than the sum of the later ones widens both codes, so the figure is then
    positive. The end-point LSB leaves the gain error out, as the transistor figure does.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.shape != (255,) or not np.all(np.isfinite(edges)):
        raise ValueError("the mid-scale step needs the 255 transition voltages of an 8-bit code")
    lsb = (edges[-1] - edges[0]) / 254
    if not lsb > 0:
        raise ValueError("the transitions do not rise")
    widths = (edges[127] - edges[126], edges[128] - edges[127])
    return float(np.mean(widths) / lsb - 1.0)


def summary(edges, lsb=LSB):
    """Worst |DNL|, worst |INL|, missing codes and gain error at both ends, all in LSB."""
    dnl, inl = linearity(edges, lsb)
    return {
        "dnl": float(np.abs(dnl).max()),
        "inl": float(np.abs(inl).max()),
        "missing": int(np.count_nonzero(dnl <= -1.0 + 1e-9)),
        "gain_top": float(inl[-1]),
        "gain_bottom": float(inl[0]),
    }


# Block figures

def mim(fit, width_um):
    """MIM capacitance of a square of the given width from its area and perimeter coefficients."""
    return fit["area"] * width_um ** 2 + fit["perimeter"] * 4 * width_um


def need(figures, *path):
    node = figures
    for key in path:
        if not isinstance(node, dict) or key not in node:
            raise ValueError(f"block figures lack {'/'.join(path)}")
        node = node[key]
    if isinstance(node, (int, float)) and not np.isfinite(node):
        raise ValueError(f"block figure {'/'.join(path)} is not a number")
    return node


def stack_arguments(figures, cxtrim_w=None, cg_w=None):
    """Stack parameters of one corner from its block figures."""
    taken_trim, taken_gain = need(figures, "trim", "cxtrim_w"), need(figures, "trim", "cg_w")
    cxtrim_w = taken_trim if cxtrim_w is None else cxtrim_w
    cg_w = taken_gain if cg_w is None else cg_w

    values = {}
    for side, polarity in (("P", "A"), ("N", "B")):
        values[f"S{side}"] = need(figures, "capacitors", f"S{side}")
        for k in range(1, 9):
            measured = k if k in (1, 8) else 4
            values[f"{polarity}{k}"] = need(figures, "capacitors", f"{polarity}{measured}")

    loads = {}
    for side in "PN":
        loads[f"S{side}"] = need(figures, "loads", f"S{side}")
        loads[f"B{side}"] = need(figures, "loads", f"B{side}")
    for polarity in "AB":
        for k in range(1, 9):
            measured = k if k in (1, 8) else 4
            loads[f"U{polarity}{k}"] = need(figures, "loads", f"U{polarity}{measured}")
            loads[f"L{polarity}{k}"] = need(figures, "loads", f"L{polarity}{measured}")
        # the gain plate's load is its switch and wiring; the capacitor itself goes to VCM
        loads[f"UG{polarity}"] = need(figures, "loads", f"UG{polarity}")

    # the trim and the gain capacitor move from the widths the figures were taken at
    fit = need(figures, "mim")
    c_gain = need(figures, "trim", "c_gain") + mim(fit, cg_w) - mim(fit, taken_gain)
    # the table holds the node as simulated, trim and top-level wire included
    comparator = Table(need(figures, "comparator", "own"), need(figures, "comparator", "other"),
                       np.asarray(need(figures, "comparator", "charge"), dtype=float))
    loads["XP"] = loads["XN"] = mim(fit, cxtrim_w) - mim(fit, taken_trim)

    injection = {}
    for name, row in need(figures, "injection").items():
        injection[name] = Injection(row["volts"], row.get("a"), row.get("b"), row.get("close"),
                                    row.get("close_volts"))
    for name in ("sh", "hl", "rst", "chg", "gpar", "top_s", "top_x", "ce0", "bank", "cross"):
        if name not in injection:
            raise ValueError(f"block figures lack the injection of {name}")

    on_loads = {name: float(need(figures, "on_loads", name)) for name in ("cross", "bank", "ce0")}

    return dict(values=values, loads=loads, c_gain=c_gain, comparator=comparator, injection=injection,
                on_loads=on_loads)


def load_figures(path):
    with open(path) as handle:
        figures = json.load(handle)
    need(figures, "corner")
    return figures
