#!/usr/bin/env python3
import re
import sys

import numpy as np

from channel_phases import IBIAS_DEAD, LOOPS, OUTPUT, instance, library
from command_deck import BenchError, cpu_seconds, run_ngspice as run_deck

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


def copy(case, injection, level):
    """One channel held in the case's state, its loop broken at the amplifier's output.

    Copy v puts 1 V in series with the output pin and copy i drives 1 A into it; both share one
    operating point, so one AC run gives both halves of Tian's formula. The other loops stay closed.
    """
    name, state, amplifier, _ = case
    tag = f"{name}_{injection}"
    load = f"{tag}_{OUTPUT[amplifier]}"
    nets = {"vin": f"{tag}_vin", "vout": f"{tag}_vout", "even": f"{tag}_even", "odd": f"{tag}_odd",
            "vss": "0"}
    for other in OUTPUT:
        nets[f"plus_{other}"] = "vref"
        nets[f"out_{other}"] = f"{tag}_{OUTPUT[other]}"
    nets[f"out_{amplifier}"] = f"{tag}_amp"
    lines = [instance(tag, state, nets),
             f"rvin_{tag} {tag}_vin vref 1k",
             f"cload_{tag} {tag}_vout 0 2p"]
    if injection == "v":
        lines.append(f"vinj_{tag} {load} {tag}_amp dc 0 ac 1")
    else:
        lines += [f"vinj_{tag} {load} {tag}_amp dc 0", f"iinj_{tag} 0 {tag}_amp dc 0 ac 1"]

    # The level resistor holds the charge node of a capacitive loop at vout - level. At 10 Mohm it
    # is open at crossover and moves the level by the open gates' leakage, about 20 mV at most.
    for other, node in LOOPS[state].items():
        if node:
            lines += [f"vlevel_{tag}_{other} {tag}_{OUTPUT[other]} {tag}_level_{other} dc {level}",
                      f"rlevel_{tag}_{other} {tag}_level_{other} x{tag}.{node} {LEVEL_RESISTANCE} noisy=0"]
    return lines


def deck(bias, level, cases):
    lines = [library(), ".options keepopinfo rshunt=1e12 klu", "vdd vdd 0 {vdd}", "vref vref 0 {vdd/2}",
             f"vmode mode 0 {BIASES[bias]}"]
    for case in cases:
        for injection in "vi":
            lines += copy(case, injection, level)

    control = [".control", "set num_threads=1", "set wr_singlescale", f"ac {SWEEP}"]

    # operating point kept by the AC run
    control.append("setplot op1")
    for name, state, amplifier, _ in cases:
        tag = f"{name}_v"
        for other in OUTPUT:
            control += [f"let ib = i(v.x{tag}.vsense_ib_{other})", f'echo "ibias {name} {other} = $&ib"']
        control += [f"let level = v({tag}_{OUTPUT[amplifier]}) - v(vref)", f'echo "level {name} = $&level"']
    control.append("setplot ac1")

    for name, _, amplifier, _ in cases:
        control += [f"let tv = -v({name}_v_amp)/v({name}_v_{OUTPUT[amplifier]})",
                    f"let iy = -i(vinj_{name}_i)",
                    "let ti = (1 - iy)/iy",
                    "let loopgain = (tv*ti - 1)/(tv + ti + 2)",
                    "let gain_db = db(loopgain)",
                    "let phase_deg = 180/pi*cph(loopgain)",
                    f"wrdata pm_{bias}_{level}_{name}.txt gain_db phase_deg"]
    control.append(".endc")
    return "\n".join(lines + control) + "\n"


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


def run(bias, level):
    cases = [case for case in CASES if level == 0 or case[3]]
    name = f"pm_{bias}_{'vref' if level == 0 else ('plus' if level > 0 else 'minus')}"
    folder, log = run_deck("pm bench", name, deck(bias, level, cases), timeout=None)

    currents = re.findall(r"^ibias (\S+) (\S+) = (\S+)", log, re.M)
    if len(currents) != 3 * len(cases):
        raise BenchError(f"{name}: {len(currents)} bias currents printed, {3 * len(cases)} expected")
    levels = dict(re.findall(r"^level (\S+) = (\S+)", log, re.M))
    for case, state, amplifier, _ in cases:
        currents_ua = [1e6 * float(value) for which, _, value in currents if which == case]
        if min(currents_ua) < 1e6 * IBIAS_DEAD:
            raise BenchError(f"{name}: wt_bias of case {case} has not started ({currents_ua} uA)")
        reached = float(levels[case])
        if LOOPS[state][amplifier] and abs(reached - level) > 0.05:
            raise BenchError(f"{name}: {case} sits at vref {reached:+.3f} V, not {level:+d} V")
        margin, crossover, gain_margin = margins(folder / f"pm_{bias}_{level}_{case}.txt")
        print(f"* {case}, {bias} bias, vout = vref {level:+d} V, bias currents E, O, summer "
              + ", ".join(f"{value:.2f}" for value in currents_ua) + " uA")
        print(f"vout_level_v = {reached:.4f}")
        print(f"pm_{bias}_deg = {margin:.3f}")
        print(f"fc_{bias}_mhz = {crossover / 1e6:.3f}")
        if gain_margin is not None:
            print(f"gm_{bias}_db = {gain_margin:.2f}")
    if level == 0:
        for amplifier in OUTPUT:
            value = min(float(v) for _, which, v in currents if which == amplifier)
            print(f"ibias_{bias}_{amplifier}_ua = {1e6 * value:.3f}")


def main():
    try:
        for bias in BIASES:
            for level in LEVELS:
                run(bias, level)
    except (BenchError, OSError, ValueError, KeyError) as error:
        print(f"pm bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
