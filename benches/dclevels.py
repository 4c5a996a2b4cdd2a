#!/usr/bin/env python3
"""DC levels, comparator settling, the test-mode code and a reset in mid-conversion, in seven runs side by side.

Each run is the whole converter with the co-simulated sequencer. The eight levels across full
scale sit at the centres of codes 8, 40, 72, 104, 150, 184, 216 and 248. Two more, at the centres
of codes 109 and 146, are converted first after power-up, because 109 leaves a small residue right
after the two largest steps, where an unsettled comparator node shows first. A second power-up run
converts 109 with the high phase of every decision cycle stretched, and the comparator input at
the time of a 16 MHz strobe is compared with its value at the stretched strobe. One run takes the
last level and then a test-mode conversion, and one a full-scale conversion cut by a reset in
cycle 7, the test-mode conversion after that reset and the level of code 8. Test mode ignores the
input, which stays at full scale there.
"""

import sys

import midstep
import subruns

LSB = 6.25e-3
PERIOD = 62.5
HIGH = 31.05
EDGE = 0.2
READ_AFTER = 915.0
DECISIONS = range(6, 14)
# extra high time of each decision cycle in the stretched conversion (ns), which doubles the time
# from PH1 to the strobe
STRETCH = 31.25
FULL_SCALE = 248
# the converter's cycle 7, where the reset lands, and the edge after its release enters cycle 14
RESET_AT = 442.5
RESET_LENGTH = 50.0
AFTER_RESET = 500.0 + 2 * PERIOD

# RST_N must stay low for eight cycles after power-up while the boost rail charges. The first run
# does exactly that from a discharged circuit: RST_N rises at 540 ns, the edge at 572.5 ns enters
# cycle 14 and conversion 0 starts at 697.5 ns. The other runs start with the rail and both pump
# capacitors charged, as they stand after such a reset, and release RST_N at 40 ns, so conversion
# 0 starts at 197.5 ns.
POWER_UP = {"release": 540.0, "first": 697.5, "rail": False}
SHORT = {"release": 40.0, "first": 197.5, "rail": True}

# run: start, and conversions as (code of the level, or None to keep the one before, and how each
# is made)
RUNS = {
    "levels1": (POWER_UP, [(109, "level"), (146, "level")]),
    "settle": (POWER_UP, [(109, "stretched")]),
    "levels2": (SHORT, [(40, "level"), (72, "level")]),
    "levels3": (SHORT, [(104, "level"), (150, "level")]),
    "levels4": (SHORT, [(184, "level"), (216, "level")]),
    "test": (SHORT, [(FULL_SCALE, "level"), (FULL_SCALE, "test")]),
    "reset": (SHORT, [(FULL_SCALE, "cut"), (None, "test after reset"), (8, "level")]),
}
# the stretched conversion: (run, conversion)
SETTLED = ("settle", 0)

DECK = """* dclevels, {name} run: whole converter at 16 MHz from power-up
.include netlist/sar_adc.spice
.include netlist/dac.spice
.include netlist/sar_logic_cosim.spice

* With XSPICE devices in the circuit ngspice tightens trtol from 7 to 1; 2 saves a quarter of
* the CPU time and moved the figures of the events bench by under 1 %.
.option xtrtol=2

* reltol 1e-3 takes a run 1.5 to 1.8 times less CPU. On its own it let the step grow to 0.4 ns
* between clock edges, and the next edge in the phase generator then failed to converge
* ("timestep too small"), so the step is capped at 0.2 ns.
.option reltol=1e-3

* supplies and bench references
* Reset leaves every DAC plate floating, where no operating point exists, so the run starts from
* zero with the supply ramping up.
Vdd vdd 0 pwl(0 0 10n {{vdd}})
Vvcm vcm_src 0 {{vcm}}
Rvcm vcm_src vcm 5
Vrefp refp_src 0 {{vrefp}}
Rrefp refp_src vrefp 5
Vrefn refn_src 0 {{vrefn}}
Rrefn refn_src vrefn 5

* clock, reset and test
Vclk clk_src 0 pwl({clock})
Rclk clk_src clk 50
Vrst rst_src 0 pwl({reset})
Rrst rst_src rst_n 50
Vtest test_src 0 pwl({test})
Rtest test_src test 50

* input levels, each applied 400 ns before its conversion starts
Vip vip_src 0 pwl({vip})
Vin vin_src 0 pwl({vin})
Rip vip_src vip 1k
Rin vin_src vin 1k

Xdut vdd 0 vip vin vcm vrefp vrefn clk rst_n test d0 d1 d2 d3 d4 d5 d6 d7 eoc sar_adc
{rail}
* code outputs load an estimated 10 fF of wiring each
Cd0 d0 0 10f
Cd1 d1 0 10f
Cd2 d2 0 10f
Cd3 d3 0 10f
Cd4 d4 0 10f
Cd5 d5 0 10f
Cd6 d6 0 10f
Cd7 d7 0 10f
Ceoc eoc 0 10f

.control
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(eoc) v(vdd) v(xdut.xp) v(xdut.xn) v(xdut.ph2)
tran 0.2n {stop}n 0 0.2n uic

meas tran vsupply find v(vdd) at=150n
let vth = vsupply / 2
let vstrobe = vsupply / 10
* trailing zeros keep each list a vector when a run holds one conversion
compose reads values {reads} 0
compose cycles values {cycles} 0
compose leads values {leads} 0
let n = 0
repeat {count}
  let tread = reads[n]
  let code = 0
  let weight = 1
  foreach bit d0 d1 d2 d3 d4 d5 d6 d7
    meas tran bitv find v($bit) at=$&tread
    let code = code + weight * (bitv gt vth)
    let weight = 2 * weight
  end
  meas tran eocv find v(eoc) at=$&tread
  echo "code_{{$&n}} = $&code"
  echo "eoc_{{$&n}} = $&eocv"

  * comparator input as PH2 passes a tenth of the supply in cycles 6 to 13, before the latch
  * draws current
  let cycle = 6
  while cycle le 13
    let tcycle = cycles[8 * n + cycle - 6]
    let tstrobe = -1
    meas tran tstrobe when v(xdut.ph2)=vstrobe rise=1 td=$&tcycle
    if tstrobe le tcycle
      echo "dclevels: no PH2 strobe after $&tcycle"
      quit 1
    end
    meas tran xp_level find v(xdut.xp) at=$&tstrobe
    meas tran xn_level find v(xdut.xn) at=$&tstrobe
    let x_input = xn_level - xp_level
    echo "strobe_{{$&n}}_{{$&cycle}} = $&x_input"
    * a stretched cycle also gives the input at the time of a 16 MHz strobe
    if leads[n] gt 0
      let tearly = tstrobe - leads[n]
      meas tran xp_level find v(xdut.xp) at=$&tearly
      meas tran xn_level find v(xdut.xn) at=$&tearly
      let x_input = xn_level - xp_level
      echo "early_{{$&n}}_{{$&cycle}} = $&x_input"
    end
    let cycle = cycle + 1
  end
  let n = n + 1
end
echo "vsupply = $&vsupply"
rusage time
.endc
.end
"""


def level(code):
    """Differential input at the centre of a code."""
    return (code - 127.5) * LSB


def schedule(start, conversions):
    """Start of each conversion, the cycle-7 reset if there is one, and every clock cycle (ns).

    Cycles are (rising edge, high time). The clock runs from 10 ns until two cycles after the last
    conversion's code is read.
    """
    starts, reset = [], None
    time = start["first"]
    extra = {}
    for _, kind in conversions:
        if kind == "test after reset":
            time = reset_start + AFTER_RESET
        starts.append(time)
        length = 16 * PERIOD
        if kind == "stretched":
            for cycle in DECISIONS:
                extra[round(time + cycle * PERIOD + (cycle - 6) * STRETCH, 6)] = STRETCH
            length += len(DECISIONS) * STRETCH
        if kind == "cut":
            reset_start = time
            reset = time + RESET_AT
        time += length
    stop = stop_time(starts, conversions)
    cycles, edge = [], 10.0
    while edge < stop + 2 * PERIOD:
        high = HIGH + extra.get(round(edge, 6), 0.0)
        cycles.append((edge, high))
        edge += PERIOD + (high - HIGH)
    return starts, reset, cycles


def stop_time(starts, conversions):
    """End of the transient, just after the last code is read."""
    return starts[-1] + read_after(conversions[-1][1]) + 10


def read_after(kind):
    """Time from a conversion's start to the middle of its EOC cycle."""
    return READ_AFTER + (len(DECISIONS) * STRETCH if kind == "stretched" else 0.0)


def decision_cycles(start, cycles):
    """Rising edges of cycles 6 to 13 of the conversion that starts at START."""
    edges = [edge for edge, _ in cycles]
    first = min(range(len(edges)), key=lambda n: abs(edges[n] - start))
    if abs(edges[first] - start) > 1e-6:
        raise ValueError(f"no clock edge at {start} ns")
    return [edges[first + cycle] for cycle in DECISIONS]


def pwl(points):
    return " ".join(f"{time:g}n {value}" for time, value in points)


def clock_points(cycles):
    points = [(0, 0)]
    for edge, high in cycles:
        points += [(edge, 0), (edge + EDGE, "{vdd}"), (edge + EDGE + high, "{vdd}"),
                   (edge + 2 * EDGE + high, 0)]
    return points


def deck(name, start, conversions):
    starts, reset, cycles = schedule(start, conversions)
    release = start["release"]
    reset_points = [(0, 0), (release, 0), (release + 0.2, "{vdd}")]
    if reset is not None:
        reset_points += [(reset, "{vdd}"), (reset + 0.2, 0),
                         (reset + RESET_LENGTH, 0), (reset + RESET_LENGTH + 0.2, "{vdd}")]

    # TEST is registered at cycle 0: high from 200 ns before the start to 500 ns after it, and
    # after a reset from its release on
    test_points = [(0, 0)]
    for (code, kind), begin in zip(conversions, starts):
        if kind == "test":
            rise = max(begin - 200, 20.0)
            test_points += [(rise, 0), (rise + 0.2, "{vdd}"), (begin + 500, "{vdd}"),
                            (begin + 500.2, 0)]
        if kind == "test after reset":
            test_points += [(reset + RESET_LENGTH, 0), (reset + RESET_LENGTH + 0.2, "{vdd}"),
                            (begin + 500, "{vdd}"), (begin + 500.2, 0)]

    # Test mode ignores the input, so the level stays as it was.
    plus, minus = [], []
    previous = None
    for index, ((code, kind), begin) in enumerate(zip(conversions, starts)):
        value = previous if code is None else level(code)
        if index == 0:
            plus.append((0, f"{{vcm+{value / 2:g}}}"))
            minus.append((0, f"{{vcm-{value / 2:g}}}"))
        elif value != previous:
            edge = begin - 400
            plus += [(edge - 2, f"{{vcm+{previous / 2:g}}}"), (edge, f"{{vcm+{value / 2:g}}}")]
            minus += [(edge - 2, f"{{vcm-{previous / 2:g}}}"), (edge, f"{{vcm-{value / 2:g}}}")]
        previous = value

    reads = [begin + read_after(kind) for (_, kind), begin in zip(conversions, starts)]
    decision = [edge for begin in starts for edge in decision_cycles(begin, cycles)]
    stop = stop_time(starts, conversions)
    rail = ""
    if start["rail"]:
        rail = ".include benches/rail_start.spice\n"
    return DECK.format(name=name, rail=rail, clock=pwl(clock_points(cycles)), reset=pwl(reset_points),
                       test=pwl(test_points), vip=pwl(plus), vin=pwl(minus), stop=f"{stop:g}",
                       reads=" ".join(f"{t:g}e-9" for t in reads),
                       cycles=" ".join(f"{t:g}e-9" for t in decision),
                       leads=" ".join(f"{STRETCH if kind == 'stretched' else 0:g}e-9" for _, kind in conversions),
                       count=len(starts))


def strobe_settling(early, late):
    """Largest change of the comparator input over the stretch of a cycle, in LSB at the comparator.

    EARLY holds XN - XP at the time of each 16 MHz strobe of cycles 6 to 13, LATE at the strobe of
    the stretched cycle, whose steps set the LSB as for the mid-scale step.
    """
    if len(early) != len(late):
        raise ValueError("the two lists have different numbers of strobes")
    return max(abs(a - b) for a, b in zip(early, late)) / midstep.comparator_lsb(late)


def figures(texts):
    """Codes against their levels, test-mode codes, the mid-scale step and the settling at the strobes."""
    worst, missing, result = 0, 0, {}
    for name, (_, conversions) in RUNS.items():
        names = [f"code_{n}" for n in range(len(conversions))] + [f"eoc_{n}" for n in range(len(conversions))]
        found = subruns.figures(texts[name], names + ["vsupply"])
        threshold = found["vsupply"] / 2
        for n, (code, kind) in enumerate(conversions):
            read = int(found[f"code_{n}"])
            valid = found[f"eoc_{n}"] > threshold
            # the cut conversion ends in the reset and flags no code by design
            missing += not valid and kind != "cut"
            if kind == "level":
                error = abs(read - code) if valid else 255
                worst = max(worst, error)
                result[f"code_{code}"] = read
                result[f"error_{code}"] = read - code if valid else 255
            if kind == "test":
                result["testmode_code"] = read if valid else -1
                result["mid_step_error_lsb"] = midstep.mid_step_error(midstep.read_strobes(texts[name], n))
            if kind == "test after reset":
                # without EOC the code is stale, and -1 stands for it, outside every code row
                result["reset_code"] = read if valid else -1
            if kind == "stretched":
                result["stretched_code"] = read if valid else -1
    result["reset_shift"] = 255
    if result["reset_code"] >= 0 and result["testmode_code"] >= 0:
        result["reset_shift"] = result["reset_code"] - result["testmode_code"]
    run, conversion = SETTLED
    result["strobe_settle_lsb"] = strobe_settling(midstep.read_strobes(texts[run], conversion, "early"),
                                                  midstep.read_strobes(texts[run], conversion))
    result["eoc_missing"] = missing
    result["max_error_lsb"] = worst
    return result


def main():
    texts, problems = subruns.run_all({name: deck(name, start, conversions)
                                       for name, (start, conversions) in RUNS.items()})
    try:
        result = figures(texts) if not problems else None
    except ValueError as problem:
        problems.append(str(problem))
    if problems:
        for problem in problems:
            print(f"dclevels: {problem}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
