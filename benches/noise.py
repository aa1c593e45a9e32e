#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

from command_deck import BenchError, run_ngspice as run_deck

ROOT = Path.cwd()
BOLTZMANN = 1.380649e-23
IBIAS_FULL = 10e-6
FREQ_START = 1e3
FREQ_REFERENCE = 1e6    # mid-band point for the closed-loop gain
SWEEP_STOP = 10e9
BAND = f"{FREQ_START / 1e3:g} kHz to {SWEEP_STOP / 1e9:g} GHz"
TAPS_FROM_E = 3

# Subcircuit, level pin, and the voltage whose noise stays after the phase where it is not vout.
# When the dump gates open at the end of B, x returns to virtual ground and only the charge across
# Cf remains, so the B term is the noise of vout - x rather than of vout.
PHASES = {
    "write": ("amp_write", False, None),
    "read_e": ("amp_read_e", True, None),
    "read_o": ("amp_read_o", True, None),
    "sum_b": ("amp_sum_b", True, "v(loop,xphase.x)"),
    "sum_hold": ("amp_sum_hold", True, None),
}
SWITCHES = ["tg_vref4", "tg_signal4", "tg_vref2", "tg_signal2", "tg_vref11", "tg_signal11"]


def cmim_sizes(cell):
    sizes = {}
    for line in (ROOT / "cells" / f"{cell}.sp").read_text().splitlines():
        fields = line.split("$")[0].split()
        if len(fields) >= 4 and fields[3] == "cap_cmim":
            params = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
            sizes[fields[0]] = (params["w"], params["l"])
    return sizes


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
    return run_deck("noise bench", name, body, includes=[ROOT / "benches" / "amp_phases.inc"], timeout=900)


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


def phase_noise(name):
    subckt, has_level, frozen = PHASES[name]
    outputs = {"density": "v(loop)"}
    if frozen:
        outputs["frozen"] = frozen
    level_pin = " level" if has_level else ""
    level_source = "vlevel loop level dc 0\n" if has_level else ""
    analyses = "".join(f"""destroy all
noise {output} vplus dec 50 {FREQ_START} {SWEEP_STOP}
setplot noise1
wrdata {name}_{kind}.txt onoise_spectrum
""" for kind, output in outputs.items())
    body = f"""
vdd vdd 0 {{vdd}}
vref vref 0 {{vdd/2}}
vplus plus vref dc 0 ac 1
ibias vdd bias dc {IBIAS_FULL}
xphase loop loop{level_pin} plus vref bias vdd 0 {subckt}
{level_source}
.control
set num_threads=1
set wr_singlescale
ac dec 50 10k {SWEEP_STOP}
wrdata {name}_gain.txt mag(v(loop))
{analyses}.endc
"""
    folder, _ = run_ngspice(name, body)
    closed_loop = bandwidth(read_columns(folder / f"{name}_gain.txt"))
    stop = 10 * closed_loop
    if stop > SWEEP_STOP:
        raise BenchError(f"{name}: ten times the bandwidth is beyond the sweep")
    power, share = {}, {}
    for kind in outputs:
        density = read_columns(folder / f"{name}_{kind}.txt")
        if any(not math.isfinite(value) or value <= 0 for _, value in density):
            raise BenchError(f"{name}: noise density not finite and positive")
        power[kind] = integrate(density, SWEEP_STOP)
        share[kind] = 1 - integrate(density, stop) / power[kind]
    return closed_loop, power, share


def switch_check(kt):
    lines = ["vdd vdd 0 {vdd}", "vref vref 0 dc {vdd/2} ac 1"]
    for index, switch in enumerate(SWITCHES):
        lines.append(f"x{index} vref n{index} vdd 0 vdd 0 {switch}")
        lines.append(f"c{index} n{index} 0 1p")
    lines += [".control", "set num_threads=1"]
    for index in range(len(SWITCHES)):
        lines += [f"noise v(n{index}) vref dec 20 1k 1e12", "setplot noise2",
                  f"let ratio = onoise_total^2/{kt / 1e-12}",
                  f'echo "switch_{index}_ratio = $&ratio"', "destroy all"]
    lines.append(".endc")
    _, log = run_ngspice("switches", "\n".join(lines) + "\n")
    ratios = [float(value) for value in re.findall(r"^switch_\d+_ratio = (\S+)", log, re.M)]
    if len(ratios) != len(SWITCHES):
        raise BenchError("switch check did not print every ratio")
    return ratios


def main():
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    kt = BOLTZMANN * temperature
    storage, unit, feedback = capacitors()
    tap = (unit / feedback) ** 2

    # closed switches onto 1 pF
    for switch, ratio in zip(SWITCHES, switch_check(kt)):
        print(f"* {switch} closed onto 1 pF: noise over kT/C")
        print(f"switch_ktc_ratio = {ratio:.4f}")
        if not 0.9 < ratio < 1.1:
            raise BenchError(f"{switch} does not give kT/C ({ratio:.3f})")

    # each phase at full bias
    power = {}
    for name in PHASES:
        closed_loop, results, share = phase_noise(name)
        kind = "frozen" if "frozen" in results else "density"
        power[name] = results[kind]
        print(f"* phase {name}: closed-loop bandwidth, output noise from {BAND}, and the share of its "
              f"power above ten times the bandwidth")
        print(f"bw_{name}_mhz = {closed_loop / 1e6:.3f}")
        print(f"out_{name}_uvrms = {math.sqrt(results['density']) * 1e6:.2f}")
        print(f"above_10bw_{name}_pct = {100 * share[kind]:.2f}")

    # terms referred to vout
    write = kt / storage + power["write"]
    even_tap = write + power["read_e"]
    odd_tap = even_tap + write + power["read_o"]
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
    except (BenchError, OSError, KeyError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
