#!/usr/bin/env python3
import math
import os
import re
import sys

from channel_phases import IBIAS_DEAD, LOOPS, OUTPUT, ROOT, instance, library, statements
from command_deck import BenchError, cpu_seconds, run_ngspice as run_deck, seeded

BOLTZMANN = 1.380649e-23
FREQ_START = 1e3
FREQ_REFERENCE = 1e6    # mid-band point for the closed-loop gain
SWEEP_STOP = 10e9
BAND = f"{FREQ_START / 1e3:g} kHz to {SWEEP_STOP / 1e9:g} GHz"
TAPS_FROM_E = 3

# State, amplifier, and the voltage whose noise stays after the phase where it is not the
# amplifier's output. When the dump gates open at the end of B, x returns to virtual ground and only
# the charge across Cf remains, so the B term is the noise of vout - x rather than of vout.
PHASES = {
    "write": ("a", "even", None),
    "read_o": ("a", "odd", None),
    "sum_hold": ("a", "sum", None),
    "read_e": ("b", "even", None),
    "write_o": ("b", "odd", None),
    "sum_b": ("b", "sum", "v(vout,xchannel.xsum.x)"),
}

def cmim_sizes(cell):
    sizes = {}
    for line in (ROOT / "cells" / f"{cell}.sp").read_text().splitlines():
        fields = line.split("$")[0].split()
        if len(fields) >= 4 and fields[3] == "cap_cmim":
            params = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
            sizes[fields[0]] = (params["w"], params["l"])
    return sizes


def cell_ports(cell):
    header, _ = statements((ROOT / "cells" / f"{cell}.sp").read_text(), cell)
    return header.split()[2:]


def corner_capacitance(sizes):
    """Capacitance of each cap_cmim size at this corner, from an ac run of the corner's models."""
    distinct = sorted(set(sizes))
    lines = []
    for index, (width, length) in enumerate(distinct):
        lines += [f"vc{index} c{index} 0 dc 0 ac 1", f"xc{index} c{index} 0 cap_cmim w={width} l={length}"]
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for index in range(len(distinct)):
        lines += [f"let cap = mag(i(vc{index}))/(2*pi*1e6)", f'echo "cap_{index}_f = $&cap"']
    lines.append(".endc")
    _, log = run_ngspice("capacitors", "\n".join(lines) + "\n")
    values = {}
    for index, size in enumerate(distinct):
        found = re.findall(rf"^cap_{index}_f = (\S+)", log, re.M)
        if len(found) != 1:
            raise BenchError(f"no capacitance printed for cap_cmim {size}")
        values[size] = float(found[0])
    return values


def capacitors():
    bank, summer = cmim_sizes("wt_delay_bank"), cmim_sizes("wt_summer")
    value = corner_capacitance(list(bank.values()) + list(summer.values()))
    storage = [value[size] for name, size in bank.items() if name.startswith("xcs")]
    units = [value[size] for name, size in summer.items() if name.startswith("xcu")]
    feedback_a = sum(value[size] for name, size in summer.items() if name.startswith("xcfa"))
    feedback_b = sum(value[size] for name, size in summer.items() if name.startswith("xcfb"))
    if len(storage) != 4 or len(units) != 20 or not feedback_a or not feedback_b:
        raise BenchError("unexpected cap_cmim count in wt_delay_bank or wt_summer")
    return sum(storage) / 4, sum(units) / 20, min(feedback_a, feedback_b)


def run_ngspice(name, body):
    return run_deck("noise bench", name, body)


def read_columns(path):
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2:
            try:
                rows.append((float(fields[0]), float(fields[1])))
            except ValueError:
                continue
    if not rows:
        raise BenchError(f"no data in {path}")
    return rows


def log_interpolate(rows, freq):
    for (f0, y0), (f1, y1) in zip(rows, rows[1:]):
        if f0 <= freq <= f1:
            ratio = math.log(freq / f0) / math.log(f1 / f0)
            return y0 + (y1 - y0) * ratio
    raise BenchError(f"{freq:g} Hz is outside the sweep")


def bandwidth(gain):
    edge = log_interpolate(gain, FREQ_REFERENCE) / math.sqrt(2)
    above = [row for row in gain if row[0] >= FREQ_REFERENCE]
    for (f0, g0), (f1, g1) in zip(above, above[1:]):
        if g0 >= edge > g1:
            ratio = (g0 - edge) / (g0 - g1)
            return f0 * (f1 / f0) ** ratio
    raise BenchError("closed-loop gain never falls 3 dB below its mid-band value")


def integrate(density, stop):
    points = [(freq, value * value) for freq, value in density if FREQ_START <= freq < stop]
    points.append((stop, log_interpolate(density, stop) ** 2))
    total = 0.0
    for (f0, p0), (f1, p1) in zip(points, points[1:]):
        total += 0.5 * (p0 + p1) * (f1 - f0)
    return total


def state_noise(state):
    """Closed-loop gain and output noise of each phase of one static state of the channel.

    Each amplifier's plus input hangs on a source of its own, which carries the AC input of that
    phase's gain run. Every run repeats the operating point, so the bias currents come from an op
    of their own."""
    phases = {name: phase for name, phase in PHASES.items() if phase[0] == state}
    nets = {"vss": "0", "out_even": "even", "out_odd": "odd", "out_sum": "vout"}
    nets.update({f"plus_{amplifier}": f"plus_{amplifier}" for amplifier in OUTPUT})
    lines = [library([state]), ".options rshunt=1e12", "vdd vdd 0 {vdd}", "vref vref 0 {vdd/2}",
             "vmode mode 0 {vdd}", instance("channel", state, nets), "rvin vin vref 1k", "cload vout 0 2p"]
    lines += [f"vplus_{amplifier} plus_{amplifier} vref dc 0 ac 0" for amplifier in OUTPUT]

    # level resistors of the capacitive loops, noiseless because they only set DC
    for amplifier, node in LOOPS[state].items():
        if node:
            lines += [f"vlevel_{amplifier} {OUTPUT[amplifier]} level_{amplifier} dc 0",
                      f"rlevel_{amplifier} level_{amplifier} xchannel.{node} 10meg noisy=0"]

    control = [".control", "set num_threads=1", "set wr_singlescale", "op"]
    for amplifier in OUTPUT:
        control += [f"let ib = i(v.xchannel.vsense_ib_{amplifier})", f'echo "ibias {amplifier} = $&ib"']
    for name, (_, amplifier, frozen) in phases.items():
        outputs = {"density": f"v({OUTPUT[amplifier]})"}
        if frozen:
            outputs["frozen"] = frozen
        control += ["destroy all", f"alter @vplus_{amplifier}[acmag] = 1", f"ac dec 50 10k {SWEEP_STOP}",
                    f"wrdata {name}_gain.txt mag(v({OUTPUT[amplifier]}))"]
        for kind, output in outputs.items():
            control += ["destroy all", f"noise {output} vplus_{amplifier} dec 50 {FREQ_START} {SWEEP_STOP}",
                        "setplot noise1", f"wrdata {name}_{kind}.txt onoise_spectrum"]
        control.append(f"alter @vplus_{amplifier}[acmag] = 0")
    control.append(".endc")
    folder, log = seeded("noise bench", f"state_{state}", "\n".join(lines) + "\n", control)

    currents = dict(re.findall(r"^ibias (\S+) = (\S+)", log, re.M))
    if len(currents) != len(OUTPUT):
        raise BenchError(f"state {state}: {len(currents)} bias currents printed, {len(OUTPUT)} expected")
    for amplifier, value in currents.items():
        print(f"* state {state}: bias current of amplifier {amplifier}")
        print(f"ibias_ua = {1e6 * float(value):.3f}")
        if float(value) < IBIAS_DEAD:
            raise BenchError(f"state {state}: wt_bias has not started ({value} A into {amplifier})")

    results = {}
    for name, (_, amplifier, frozen) in phases.items():
        closed_loop = bandwidth(read_columns(folder / f"{name}_gain.txt"))
        stop = 10 * closed_loop
        if stop > SWEEP_STOP:
            raise BenchError(f"{name}: ten times the bandwidth is beyond the sweep")
        power, share = {}, {}
        for kind in ["density", "frozen"] if frozen else ["density"]:
            density = read_columns(folder / f"{name}_{kind}.txt")
            if any(not math.isfinite(value) or value <= 0 for _, value in density):
                raise BenchError(f"{name}: noise density not finite and positive")
            power[kind] = integrate(density, SWEEP_STOP)
            share[kind] = 1 - integrate(density, stop) / power[kind]
        results[name] = closed_loop, power, share
    return results


def switch_check(kt, storage, unit, feedback):
    """Noise across each kind of cap behind its closed gates, over kT/C.

    A storage cap of wt_delay_bank behind its inner and write gates and behind its inner and read
    gates, and in wt_summer a coefficient cap behind its early and late gates and behind its dump
    gates, Cf A behind its use gates and Cf B behind its reset gates."""
    bank_closed = {"i1", "w1", "i2", "r2"}
    summer_closed = {"ce0", "cl0", "cd1", "ua", "rb"}
    bank_ports = cell_ports("wt_delay_bank")
    summer_ports = cell_ports("wt_summer")

    def lines_of(ports, closed, fixed):
        nets = []
        for port in ports:
            if port in fixed:
                nets.append(fixed[port])
            elif port.endswith("b") and port[:-1] in ports:
                nets.append("0" if port[:-1] in closed else "line_on")
            else:
                nets.append("line_on" if port in closed else "0")
        return " ".join(nets)

    bank = {"in": "vref", "out": "vref", "vg": "vref", "vdd": "vdd", "vss": "0"}
    summer = {"vin": "vref", "e": "vref", "o": "vref", "vref": "vref", "vout": "vref", "ibias": "ibias",
              "vdd": "vdd", "vss": "0"}
    checks = [("storage, inner and write gates", "v(xbank.outer1,xbank.inner1)", storage),
              ("storage, inner and read gates", "v(xbank.outer2,xbank.inner2)", storage),
              ("unit, early and late gates", "v(xsum.t0,xsum.b0)", unit),
              ("unit, dump gates", "v(xsum.t1,xsum.b1)", unit),
              ("Cf A, use gates", "v(xsum.fa1,xsum.fa2)", feedback),
              ("Cf B, reset gates", "v(xsum.fb1,xsum.fb2)", feedback)]
    lines = [library([]), ".options rshunt=1e12", "vdd vdd 0 {vdd}", "vref vref 0 dc {vdd/2} ac 1", "vline_on line_on 0 {vdd}",
             "vmode mode 0 {vdd}", "xbias mode ibias 0 0 vdd 0 wt_bias",
             "vx xsum.x 0 {vdd/2}",
             f"xbank {lines_of(bank_ports, bank_closed, bank)} wt_delay_bank",
             f"xsum {lines_of(summer_ports, summer_closed, summer)} vref vref wt_summer_probe"]
    control = [".control", "set num_threads=1"]
    # The check stops at the sweep's end as the phases do: cap_cmim's 55 mohm series resistor is
    # white up to 1 THz and would add 22% to a 1 pF cap there.
    for index, (_, output, capacitance) in enumerate(checks):
        control += [f"noise {output} vref dec 20 {FREQ_START} {SWEEP_STOP}", "setplot noise2",
                    f"let ratio = onoise_total^2/{kt / capacitance}",
                    f'echo "switch_{index}_ratio = $&ratio"', "destroy all"]
    control.append(".endc")
    _, log = seeded("noise bench", "switches", "\n".join(lines) + "\n", control)
    ratios = [float(value) for value in re.findall(r"^switch_\d+_ratio = (\S+)", log, re.M)]
    if len(ratios) != len(checks):
        raise BenchError("switch check did not print every ratio")
    return [(label, ratio) for (label, _, _), ratio in zip(checks, ratios)]


def main():
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    kt = BOLTZMANN * temperature
    storage, unit, feedback = capacitors()
    tap = (unit / feedback) ** 2

    # closed gates onto the cells' own caps
    for label, ratio in switch_check(kt, storage, unit, feedback):
        print(f"* {label}: noise over kT/C")
        print(f"switch_ktc_ratio = {ratio:.4f}")
        if not 0.9 < ratio < 1.1:
            raise BenchError(f"{label} does not give kT/C ({ratio:.3f})")

    # each phase at full bias
    power = {}
    for state in ("a", "b"):
        for name, (closed_loop, results, share) in state_noise(state).items():
            kind = "frozen" if "frozen" in results else "density"
            power[name] = results[kind]
            print(f"* phase {name}: closed-loop bandwidth, output noise from {BAND}, and the share of "
                  f"its power above ten times the bandwidth")
            print(f"bw_{name}_mhz = {closed_loop / 1e6:.3f}")
            print(f"out_{name}_uvrms = {math.sqrt(results['density']) * 1e6:.2f}")
            print(f"above_10bw_{name}_pct = {100 * share[kind]:.2f}")

    # terms referred to vout
    write = kt / storage + power["write"]
    even_tap = write + power["read_e"]
    odd_tap = even_tap + kt / storage + power["write_o"] + power["read_o"]
    terms = {
        "cc_sampling": 8 * kt / unit * tap,
        "element": tap * (TAPS_FROM_E * even_tap + odd_tap),
        "summer_b": power["sum_b"],
        "cf_reset": kt / feedback,
        "summer_hold": power["sum_hold"],
    }
    for name, value in terms.items():
        print(f"{name}_uvrms = {math.sqrt(value) * 1e6:.2f}")
    total = math.sqrt(sum(terms.values())) * 1e6
    if not math.isfinite(total) or total <= 0:
        raise BenchError("total noise is not a positive number")
    print(f"* capacitances at this corner: storage {storage * 1e15:.1f} fF, unit {unit * 1e15:.1f} fF, "
          f"Cf {feedback * 1e15:.1f} fF")
    print(f"* ESTIMATE: .noise of each phase integrated from {BAND} (the lower edge is the band's here), "
          "plus kT/C, summed as power. ngspice has no periodic noise analysis.")
    print(f"noise_uvrms = {total:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print(f"cpu_s = {cpu_seconds():.1f}")
