"""Mid-scale step error of a conversion, from the comparator input at each strobe."""

import re

STEPS = 7
VALUE = re.compile(r"^([a-z]+)_(\d+)_(\d+) = (\S+)$")


def read_strobes(text, conversion, name="strobe"):
    """Comparator input XN - XP at the strobes of cycles 6 to 13 of one conversion."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match and match.group(1) == name and int(match.group(2)) == conversion:
            values[int(match.group(3))] = float(match.group(4))
    cycles = range(6, 6 + STEPS + 1)
    missing = [cycle for cycle in cycles if cycle not in values]
    if missing:
        raise ValueError(f"conversion {conversion} has no {name} value for cycles {missing}")
    return [values[cycle] for cycle in cycles]


def step_sizes(strobes):
    """Sizes S_1 ... S_7 of the steps between the strobes of cycles 6 to 13."""
    if len(strobes) != STEPS + 1:
        raise ValueError(f"need {STEPS + 1} strobe values, got {len(strobes)}")
    return [abs(after - before) for before, after in zip(strobes, strobes[1:])]


def comparator_lsb(strobes):
    """One LSB at the comparator, the full sum S_1 + S_2 + ... + S_7 + S_7 over 128."""
    steps = step_sizes(strobes)
    total = sum(steps) + steps[-1]
    if not total > 0:
        raise ValueError("the comparator input never moved")
    return total / 128


def mid_step_error(strobes):
    """Error of the first DAC step against the rest, in LSB.

    Step k moves the comparator input by S_k between strobes k - 1 and k. The codes next to
    mid-scale are exactly one LSB wide when S_1 = S_2 + ... + S_7 + S_7. The result is the DNL of
    code 127 (and of code 128), so it is positive when the first step is too large.
    """
    lsb = comparator_lsb(strobes)
    steps = step_sizes(strobes)
    rest = sum(steps[1:]) + steps[-1]
    return (steps[0] - rest) / lsb
