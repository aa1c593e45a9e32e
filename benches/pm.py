#!/usr/bin/env python3
import re
import sys

import numpy as np

from channel_phases import IBIAS_DEAD, LOOPS, OUTPUT, STATES, instance, library
from command_deck import BenchError, check_operating_point, cpu_seconds, operating_point, run_ngspice as run_deck

BIASES = {"full": "{vdd}", "quarter": "0"}   # mode line at the shifter's output level
LEVELS = [0, 1, -1]
LEVEL_RESISTANCE = "10meg"
SWEEP = "dec 20 10k 3g"

# Case, state and amplifier whose loop is broken. Every case runs at vref; those whose loop or
# neighbour depends on the output level run at vref +/- 1 V as well. O's write sees E's read level
# through its write gate, so it runs at every level although its own output stays at vref.
CASES = [
    ("write", "a", "even", False),
    ("read_o", "a", "odd", True),
    ("sum_hold", "a", "sum", True),
    ("read_e", "b", "even", True),
    ("write_o", "b", "odd", True),
    ("sum_b", "b", "sum", True),
    ("reset_e", "reset", "even", False),
    ("reset_o", "reset", "odd", False),
    ("sum_reset", "reset", "sum", False),
]


def copy(state, level):
    """One channel held in STATE, with a Tian injection pair in series with every amplifier's output.

    The voltage source carries 1 V of AC in the voltage run and the current source 1 A in the
    current run of the amplifier whose loop is measured; idle, they are a short and an open. Every
    case of the state therefore runs on this one copy, and the other loops stay closed.
    """
    nets = {"vin": f"{state}_vin", "vout": f"{state}_vout", "even": f"{state}_even", "odd": f"{state}_odd",
            "vss": "0"}
    for amplifier in OUTPUT:
        nets[f"plus_{amplifier}"] = "vref"
        nets[f"out_{amplifier}"] = f"{state}_amp_{amplifier}"
    lines = [instance(state, state, nets),
             f"rvin_{state} {state}_vin vref 1k",
             f"cload_{state} {state}_vout 0 2p"]
    for amplifier, net in OUTPUT.items():
        lines += [f"vinj_{state}_{amplifier} {state}_{net} {state}_amp_{amplifier} dc 0 ac 0",
                  f"iinj_{state}_{amplifier} 0 {state}_amp_{amplifier} dc 0 ac 0"]

    # The level resistor holds the charge node of a capacitive loop at vout - level. At 10 Mohm it
    # is open at crossover and moves the level by the open gates' leakage, about 20 mV at most.
    for other, node in LOOPS[state].items():
        if node:
            lines += [f"vlevel_{state}_{other} {state}_{OUTPUT[other]} {state}_level_{other} dc {level}",
                      f"rlevel_{state}_{other} {state}_level_{other} x{state}.{node} {LEVEL_RESISTANCE} noisy=0"]
    return lines


def header(bias, state, level):
    return [library([state]), ".options keepopinfo rshunt=1e12 klu", "vdd vdd 0 {vdd}", "vref vref 0 {vdd/2}",
            f"vmode mode 0 {BIASES[bias]}"] + copy(state, level)


def seed(bias, state, name, start):
    """Operating point of the state's channel at vref, which the decks then start from.

    Without nodesets in START it takes gmin stepping."""
    return operating_point("pm bench", name, "\n".join(header(bias, state, 0) + start) + "\n")


def moved(start, source, state):
    """Nodesets of SOURCE's copy renamed for STATE's copy, which holds the same nodes but for the
    level nodes of its own loops."""
    levels = {f"{state}_level_{other}" for other, node in LOOPS[state].items() if node}
    lines = []
    for line in start:
        node, value = line[len(".nodeset v("):].split(")=")
        if node.startswith(f"x{source}."):
            node = f"x{state}." + node[len(source) + 2:]
        elif node.startswith(f"{source}_"):
            node = f"{state}_" + node[len(source) + 1:]
        if "_level_" not in node or node in levels:
            lines.append(f".nodeset v({node})={value}")
    return lines


def deck(bias, state, level, cases, start, name):
    """Voltage and current runs of every case of one state, each AC run starting from the nodesets
    in START.

    Every AC run solves the operating point again. From the nodesets it takes a few Newton steps,
    where gmin stepping from scratch takes thousands."""
    control = [".control", "set num_threads=1", "set wr_singlescale"]
    for index, (case, _, amplifier, _) in enumerate(cases):
        control += [f"alter @vinj_{state}_{amplifier}[acmag] = 1", f"ac {SWEEP}", "set vplot = $curplot",
                    f"let tv = -v({state}_amp_{amplifier})/v({state}_{OUTPUT[amplifier]})",
                    f"alter @vinj_{state}_{amplifier}[acmag] = 0"]

        # operating point kept by the first AC run
        if index == 0:
            control.append("setplot op1")
            for other in OUTPUT:
                control += [f"let ib = i(v.x{state}.vsense_ib_{other})", f'echo "ibias {other} = $&ib"']
            for other, _, measured, _ in cases:
                control += [f"let level = v({state}_{OUTPUT[measured]}) - v(vref)",
                            f'echo "level {other} = $&level"']

        control += [f"alter @iinj_{state}_{amplifier}[acmag] = 1", f"ac {SWEEP}",
                    f"let iy = -i(vinj_{state}_{amplifier})",
                    "let ti = (1 - iy)/iy",
                    "let tv = {$vplot}.tv",
                    "let loopgain = (tv*ti - 1)/(tv + ti + 2)",
                    "let gain_db = db(loopgain)",
                    "let phase_deg = 180/pi*cph(loopgain)",
                    f"wrdata {name}_{case}.txt gain_db phase_deg",
                    f"alter @iinj_{state}_{amplifier}[acmag] = 0"]
    control.append(".endc")

    # Newton stops as soon as its step is within reltol, so a run started 1 V away from the level's
    # solution stopped short of it at the default 1e-3 and moved the margins at ss_cold by up to
    # 0.03 degrees. At 1e-4 every AC run lands on the gmin-stepped solution within 0.01 degrees.
    precision = [".options reltol=1e-4"]
    folder, log = run_deck("pm bench", name,
                           "\n".join(header(bias, state, level) + precision + start + control) + "\n",
                           timeout=None)
    check_operating_point(name, log)
    return folder, log


def margins(path):
    data = np.loadtxt(path)
    freq, gain, phase = data[:, 0], data[:, 1], data[:, 2]
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: loop gain is not finite")
    if gain[0] < 20:
        raise BenchError(f"{path.name}: loop gain {gain[0]:.1f} dB at the sweep's start")
    falls = np.nonzero((gain[:-1] >= 0) & (gain[1:] < 0))[0]
    if falls.size == 0:
        raise BenchError(f"{path.name}: loop gain never falls through 0 dB")
    k = falls[0]
    ratio = gain[k] / (gain[k] - gain[k + 1])
    crossover = freq[k] * (freq[k + 1] / freq[k]) ** ratio
    margin = 180 + phase[k] + (phase[k + 1] - phase[k]) * ratio
    below = np.nonzero((phase[:-1] > -180) & (phase[1:] <= -180))[0]
    gain_margin = None
    if below.size:
        j = below[0]
        ratio = (phase[j] + 180) / (phase[j] - phase[j + 1])
        gain_margin = -(gain[j] + (gain[j + 1] - gain[j]) * ratio)
    return margin, crossover, gain_margin


def run(bias, level, start):
    """One bias and output level, one deck a state, each deck starting from the state's nodesets
    in START."""
    cases = [case for case in CASES if level == 0 or case[3]]
    name = f"pm_{bias}_{'vref' if level == 0 else ('plus' if level > 0 else 'minus')}"
    currents = {}
    for state in dict.fromkeys(case[1] for case in cases):
        own = [case for case in cases if case[1] == state]
        folder, log = deck(bias, state, level, own, start[state], f"{name}_{state}")
        values = dict(re.findall(r"^ibias (\S+) = (\S+)", log, re.M))
        if sorted(values) != sorted(OUTPUT):
            raise BenchError(f"{name}_{state}: bias currents of {sorted(values)} printed")
        currents[state] = [1e6 * float(values[amplifier]) for amplifier in OUTPUT]
        levels = dict(re.findall(r"^level (\S+) = (\S+)", log, re.M))

        for case, _, amplifier, _ in own:
            if min(currents[state]) < 1e6 * IBIAS_DEAD:
                raise BenchError(f"{name}: wt_bias of case {case} has not started ({currents[state]} uA)")
            reached = float(levels[case])
            if LOOPS[state][amplifier] and abs(reached - level) > 0.05:
                raise BenchError(f"{name}: {case} sits at vref {reached:+.3f} V, not {level:+d} V")
            margin, crossover, gain_margin = margins(folder / f"{name}_{state}_{case}.txt")
            print(f"* {case}, {bias} bias, vout = vref {level:+d} V, bias currents E, O, summer "
                  + ", ".join(f"{value:.2f}" for value in currents[state]) + " uA")
            print(f"vout_level_v = {reached:.4f}")
            print(f"pm_{bias}_deg = {margin:.3f}")
            print(f"fc_{bias}_mhz = {crossover / 1e6:.3f}")
            if gain_margin is not None:
                print(f"gm_{bias}_db = {gain_margin:.2f}")
    if level == 0:
        for index, amplifier in enumerate(OUTPUT):
            value = min(values[index] for values in currents.values())
            print(f"ibias_{bias}_{amplifier}_ua = {value:.3f}")


def main():
    try:
        for bias in BIASES:
            # Nodesets from vref take the other levels and the other states in a few Newton steps,
            # but not the other bias, where every AC run fell back to gmin stepping.
            first, *others = STATES
            start = {first: seed(bias, first, f"pm_seed_{bias}_{first}", [])}
            for state in others:
                start[state] = seed(bias, state, f"pm_seed_{bias}_{state}", moved(start[first], first, state))
            for level in LEVELS:
                run(bias, level, start)
    except (BenchError, OSError, ValueError, KeyError) as error:
        print(f"pm bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
