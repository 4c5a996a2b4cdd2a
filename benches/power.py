#!/usr/bin/env python3
"""Supply power at 1 MS/s as the sum of two transistor runs made side by side."""

import sys

import subruns

EXPECTED_CODE = 100

# deck, figures it must print
RUNS = {
    "analog": ("benches/power_analog.sp", ("analog_uw", "power_code", "code_error_lsb")),
    "logic": ("benches/power_logic.sp", ("logic_uw", "logic_code")),
}


def combine(analog, logic):
    """Total supply power and the code check of both runs."""
    code_error = analog["code_error_lsb"]
    if logic["logic_code"] != EXPECTED_CODE:
        code_error = 255
    return {
        "supply_uw": analog["analog_uw"] + logic["logic_uw"],
        "analog_uw": analog["analog_uw"],
        "logic_uw": logic["logic_uw"],
        "power_code": analog["power_code"],
        "logic_code": logic["logic_code"],
        "code_error_lsb": code_error,
    }


def main():
    texts, problems = subruns.run_all({name: subruns.read_deck(deck) for name, (deck, _) in RUNS.items()})
    results = {}
    for name, (_, names) in RUNS.items():
        try:
            results[name] = subruns.figures(texts[name], names)
        except ValueError as problem:
            problems.append(f"{name} run: {problem}")
    if problems:
        for problem in problems:
            print(f"power: {problem}", file=sys.stderr)
        return 1

    for name, value in combine(results["analog"], results["logic"]).items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
