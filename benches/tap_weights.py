#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

from command_deck import BenchError, cpu_seconds, run_ngspice

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from measure.post import RecordError, rusage  # noqa: E402
from measure.rotation import Weights, figures  # noqa: E402

LEVEL = 0.5                 # input levels at vref -/+ LEVEL
PHASE_NS = 125.0            # fast mode
EDGE_PS = 1000
MAX_STEP_NS = 5
LINE_RESISTANCE = 500       # shifter output, as on the summer_charge bench
IBIAS_DEAD = 0.5e-6
SLOTS = 4
BRIDGES = [0, 19]           # measured into both Cf banks at both levels
SPARE = 0                   # dumped where no measurement fits

# Coefficient caps as the LINE DECODE of wt_phasegen rotates them: source, sampled in B, slot,
# delay in samples, rotation size
CAPS = ([("vin", False, 0, 0, 1)]
        + [("vin", False, slot, 1, 2) for slot in range(2)]
        + [("vin", False, slot, 2, 3) for slot in range(3)]
        + [("vin", False, slot, 3, 4) for slot in range(4)]
        + [("even", True, slot, 1, 2) for slot in range(2)]
        + [("even", True, slot, 2, 3) for slot in range(3)]
        + [("even", True, slot, 3, 4) for slot in range(4)]
        + [("odd", False, 0, 0, 1)])
TAPS = len(CAPS)

# Samples between an input level at vin and the sample whose dump carries it through each source
LAG = {"vin": 0, "even": 4, "odd": 7}


def real_banks(cap):
    """Cf banks that the cap dumps into over one frame. Bank a sums in the B phase of even samples."""
    _, _, slot, delay, size = CAPS[cap]
    return sorted({"ab"[sample % 2] for sample in range(12) if (sample - delay) % size == slot})


def assigned_banks():
    """Banks of each cap's measurements: its own bank where the rotation keeps it on one, else a
    and b in turn, and both for the bridges."""
    banks, spare = {}, "a"
    for cap in range(TAPS):
        own = real_banks(cap)
        if cap in BRIDGES:
            banks[cap] = ["a", "b"]
        elif len(own) == 1:
            banks[cap] = own
        else:
            banks[cap] = [spare]
            spare = "b" if spare == "a" else "a"
    return banks


def plan():
    """Cap dumped in each sample (None for a blank dump), whether its output is used, and the sign
    of vin - vref in each sample.

    Each sample dumps one cap, so that every output reads one weight. A cap from E sees the level
    that vin had four samples before and the cap from O the level of seven samples before, so
    these are placed first where their level falls, and vin then takes the level that the next
    cap needs. Each output keeps a little of the one before (see summer_weights), so a used output
    must follow an output at one of the two levels. The first sample and the sample after a
    blank therefore dump a cap that is not used."""
    needs = [(cap, bank, sign) for cap, banks in assigned_banks().items() for bank in banks
             for sign in (-1, 1)]
    needs += [(None, bank, sign) for bank in "ab" for sign in (-1, 1)]
    priority = {"odd": 0, "even": 1, "vin": 3}
    needs.sort(key=lambda need: 2 if need[0] is None else priority[CAPS[need[0]][0]])
    dumps, used, levels, outputs = [], [], [], []
    while needs:
        sample, bank = len(dumps), "ab"[len(dumps) % 2]
        ready = sample > 0 and dumps[-1] is not None

        def fits(need):
            cap, need_bank, sign = need
            if need_bank != bank:
                return False
            if cap is None:
                return outputs[-1] == sign
            lag = LAG[CAPS[cap][0]]
            return lag > 0 and sample >= lag and levels[sample - lag] == sign

        chosen = next((need for need in needs if fits(need)), None) if ready else None
        if chosen is None and ready:
            chosen = next((need for need in needs if need[1] == bank and need[0] is not None
                           and CAPS[need[0]][0] == "vin"), None)
        if chosen is not None and chosen[0] is not None and CAPS[chosen[0]][0] == "vin":
            sign = chosen[2]
        else:
            # the level that the caps from E in this bank and the cap from O in the other still lack
            demand = {sign: sum(1 for cap, need_bank, need_sign in needs if cap is not None and need_sign == sign
                                and ((CAPS[cap][0] == "even" and need_bank == bank)
                                     or (CAPS[cap][0] == "odd" and need_bank != bank)))
                      for sign in (-1, 1)}
            if demand[-1] != demand[1]:
                sign = max(demand, key=demand.get)
            else:
                sign = -levels[sample - 4] if sample >= 4 else -1
        levels.append(sign)
        if chosen is not None:
            needs.remove(chosen)
        dumps.append(chosen[0] if chosen else SPARE)
        used.append(chosen is not None)
        if chosen is not None and chosen[0] is None:
            outputs.append(0)
        elif chosen is not None:
            outputs.append(chosen[2])
        else:
            outputs.append(sign)
    return dumps, used, levels


# DECK
class Lines:
    """Closed intervals of every switch line, in ps."""

    def __init__(self):
        self.closed = {}

    def close(self, net, start, end):
        self.closed.setdefault(net, []).append((start, end))

    def pwl(self, net, inverted=False):
        intervals = sorted(self.closed.get(net, []))
        merged = []
        for start, end in intervals:
            if merged and start <= merged[-1][1]:
                merged[-1] = (merged[-1][0], max(end, merged[-1][1]))
            else:
                merged.append((start, end))
        high, low = ("0", "{vdd}") if inverted else ("{vdd}", "0")
        state = bool(merged) and merged[0][0] == 0
        points = [(0, high if state else low)]
        for start, end in merged:
            for time, closing in ((start, True), (end, False)):
                if time == 0:
                    continue
                points += [(time, low if closing else high), (time + EDGE_PS, high if closing else low)]
        return " ".join(f"{time}p {value}" for time, value in points)


def summer_ports():
    ports = []
    for cap in range(TAPS):
        for line in ("e", "l", "d"):
            ports += [f"c{cap}_{line}", f"c{cap}_{line}b"]
    return ports + ["ua", "uab", "ra", "rab", "ub", "ubb", "rb", "rbb", "sr", "srb"]


def bank_ports(name, write, read):
    ports = []
    for slot in range(1, SLOTS + 1):
        ports += [f"{name}_i{slot}", f"{name}_i{slot}b"]
    for net in write + read:
        ports += [net, f"{net}b"]
    return ports + [f"{name}_fb", f"{name}_fbb"]


class Bench:
    def __init__(self, phase_ns, plan):
        self.phase = round(phase_ns * 1000)
        if self.phase % 4:
            raise BenchError(f"a phase of {phase_ns} ns is no whole number of 4 ps ticks")
        self.tick = self.phase // 4
        self.start = 2 * self.phase
        self.dumps, self.used, self.levels = plan
        self.samples = len(self.dumps)
        self.lines = Lines()
        self.schedule()

    def a(self, sample):
        return self.start + 2 * sample * self.phase

    def b(self, sample):
        return self.a(sample) + self.phase

    def early(self, net, phase_start):
        self.lines.close(net, phase_start, phase_start + 2 * self.tick)

    def late(self, net, phase_start):
        self.lines.close(net, phase_start, phase_start + 3 * self.tick)

    def schedule(self):
        """Lines of every sample as wt_phasegen drives them, with one cap sampled and dumped a
        sample, and one more sample's A phase to read the last output."""
        # Before sample 0 every slot and cap is written with vref, so that no amplifier reads an
        # unwritten plate.
        slots = range(1, SLOTS + 1)
        for net in ([f"e_i{slot}" for slot in slots] + [f"e_w{slot}" for slot in slots]
                    + [f"o_i{slot}" for slot in slots] + ["e_fb", "o_fb", "ra", "rb", "sr"]
                    + [f"c{cap}_{line}" for cap in range(TAPS) for line in ("e", "l")]):
            self.lines.close(net, 0, self.start)
        self.lines.close("ub", self.start, self.start + 3 * self.tick)
        self.lines.close("ra", self.start, self.start + 3 * self.tick)

        for sample in range(self.samples + 1):
            a, b = self.a(sample), self.b(sample)

            # even element: writes vin in A, reads the slot written three samples before in B
            write, read = sample % SLOTS + 1, (sample + 1) % SLOTS + 1
            self.early(f"e_i{write}", a)
            self.late(f"e_w{write}", a)
            self.late("e_fb", a)
            self.late(f"e_i{read}", b)
            self.late(f"e_r{read}", b)

            # odd element: its write and read gates hang on E's read and write lines
            self.late(f"o_i{write}", a)
            self.early(f"o_i{write}", b)
            self.late("o_fb", b)

            if sample == self.samples:
                break

            # feedback caps: the bank of this B sums and holds through the next A, the other resets
            use, reset = ("ua", "rb") if sample % 2 == 0 else ("ub", "ra")
            for net in (use, reset):
                self.lines.close(net, b, self.a(sample + 1) + 3 * self.tick)

            cap = self.dumps[sample]
            if cap is not None:
                charge = self.b(sample - 1) if CAPS[cap][1] else a
                self.early(f"c{cap}_e", charge)
                self.late(f"c{cap}_l", charge)
                self.late(f"c{cap}_d", b)

    def vin(self):
        """vin steps to each sample's level at the start of the B phase before it, when no gate
        on vin is closed."""
        points, before = ["0 {vdd/2}"], 0
        for sample, sign in enumerate(self.levels):
            step = self.b(sample - 1)
            if sign != before:
                points += [f"{step}p {{vdd/2{before * LEVEL:+g}}}",
                           f"{step + EDGE_PS}p {{vdd/2{sign * LEVEL:+g}}}"]
            before = sign
        return " ".join(points)

    def stop(self):
        return self.a(self.samples) + 3 * self.tick

    def deck(self):
        summer = summer_ports()
        even = bank_ports("e", [f"e_w{slot}" for slot in range(1, SLOTS + 1)],
                          [f"e_r{slot}" for slot in range(1, SLOTS + 1)])
        # O writes slot k while E reads slot k + 1, and reads slot k while E writes it
        odd = bank_ports("o", [f"e_r{slot % SLOTS + 1}" for slot in range(1, SLOTS + 1)],
                         [f"e_w{slot}" for slot in range(1, SLOTS + 1)])
        nets = sorted({port for port in summer + even + odd if f"{port}b" in summer + even + odd})

        body = [
            "* SUPPLY, BIAS AND REFERENCE",
            "vdd vdd 0 {vdd}",
            "vfast fast 0 {vdd}",
            "xbias fast bias_even bias_odd bias_sum vdd 0 wt_bias",
            "vsense_even bias_even ib_even 0",
            "vsense_odd bias_odd ib_odd 0",
            "vsense_sum bias_sum ib_sum 0",
            "vref vref 0 {vdd/2}",
            "",
            "* INPUT THROUGH 1 KOHM",
            f"vin_source vin_source 0 pwl({self.vin()})",
            "rin vin_source vin 1k",
            "",
            "* CHANNEL",
            "xeven vin even vg_even " + " ".join(even) + " vdd 0 wt_delay_bank",
            "xamp_even vref vg_even even ib_even vdd 0 wt_amp",
            "xodd even odd vg_odd " + " ".join(odd) + " vdd 0 wt_delay_bank",
            "xamp_odd vref vg_odd odd ib_odd vdd 0 wt_amp",
            "xsum vin even odd vref vout ib_sum vdd 0 " + " ".join(summer) + " wt_summer",
            "xwire_vin vin 0 cparasitic c=120f",
            "xwire_even even 0 cparasitic c=100f",
            "xwire_odd odd 0 cparasitic c=60f",
            "xwire_vref vref 0 cparasitic c=150f",
            "cload vout 0 2p",
            "",
            "* SWITCH LINES",
            "* Each line is a source at vdd or 0 with 1 ns edges through 500 ohm, in place of its shifter.",
        ]
        for net in nets:
            for name, inverted in ((net, False), (f"{net}b", True)):
                body += [f"vline_{name} drive_{name} 0 pwl({self.lines.pwl(net, inverted)})",
                         f"rline_{name} drive_{name} {name} {LINE_RESISTANCE}"]
        body += [
            "",
            "* The shunt conductance gives the plates between open switches a DC path. At the default",
            "* trtol of 7 the cap gains scattered by up to 30 ppm against a run at reltol 1e-5; at 2 they",
            "* stay within 8 ppm for 1.4 times the timepoints.",
            ".options method=gear reltol=1e-4 trtol=2 rshunt=1e12",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=12",
            "save " + " ".join(RECORDED.values()),
            f"tran 1n {self.stop()}p 0 {MAX_STEP_NS}n",
            "rusage time tranpoints traniter",
            "wrdata tap_weights.txt " + " ".join(RECORDED.values()),
            ".endc",
        ]
        return "\n".join(body) + "\n"


# WEIGHTS
RECORDED = {"vin": "v(vin)", "even": "v(even)", "odd": "v(odd)", "vout": "v(vout)", "vref": "v(vref)",
            "ib_even": "i(vsense_even)", "ib_odd": "i(vsense_odd)", "ib_sum": "i(vsense_sum)"}


class Record:
    def __init__(self, path, bench):
        data = np.loadtxt(path, skiprows=1)
        if data.ndim != 2 or data.shape[1] != len(RECORDED) + 1 or data[-1, 0] < bench.stop() * 1e-12 * (1 - 1e-9):
            raise BenchError(f"{path.name}: short or malformed record")
        self.time = data[:, 0]
        self.columns = dict(zip(RECORDED, data[:, 1:].T))
        self.bench = bench

    def at(self, column, time_ps):
        """Value just before the line edges of that instant, which are breakpoints of the run."""
        return float(np.interp((time_ps - 1) * 1e-12, self.time, self.columns[column]))

    def relative(self, column, time_ps):
        return self.at(column, time_ps) - self.at("vref", time_ps)


def fit(inputs, outputs):
    """Gain and offset of outputs = gain * inputs + offset, and the largest residual."""
    inputs, outputs = np.asarray(inputs), np.asarray(outputs)
    if inputs.size < 2 or np.ptp(inputs) < LEVEL:
        raise BenchError("a slot was not written at both levels")
    gain, offset = np.polyfit(inputs, outputs, 1)
    return gain, offset, float(np.max(np.abs(outputs - gain * inputs - offset)))


def summer_weights(record):
    """Gain and offset of each cap in the units of the bank it was measured in, the offset of each
    bank's blank dump, and the share of the previous output that each bank's output keeps.

    The charge left on x when the other bank opens its use gates depends on the output that bank
    held (x sat 1.5 mV and 3.3 mV above vref after outputs of -63 mV and +61 mV at tt), so each
    output keeps about -0.34 % of the one before. One least-squares fit over every sample that
    follows an output at one of the two levels gives the gains, the offsets and that share."""
    bench, tick = record.bench, record.bench.tick
    outputs = [record.relative("vout", bench.a(sample + 1) + 2 * tick) for sample in range(bench.samples)]
    groups = sorted({(cap, "ab"[sample % 2]) for sample, cap in enumerate(bench.dumps)
                     if bench.used[sample] and cap is not None})
    columns = {}
    for group in groups:
        columns[group, "gain"] = len(columns)
        columns[group, "offset"] = len(columns)
    for bank in "ab":
        columns[bank, "blank"] = len(columns)
        columns[bank, "memory"] = len(columns)

    rows, values = [], []
    for sample, cap in enumerate(bench.dumps):
        if not bench.used[sample]:
            continue
        bank = "ab"[sample % 2]
        row = np.zeros(len(columns))
        row[columns[bank, "memory"]] = outputs[sample - 1]
        if cap is None:
            row[columns[bank, "blank"]] = 1
        else:
            source, in_b = CAPS[cap][0], CAPS[cap][1]
            charged = (bench.b(sample - 1) if in_b else bench.a(sample)) + 2 * tick
            row[columns[(cap, bank), "gain"]] = record.relative(source, charged)
            row[columns[(cap, bank), "offset"]] = 1
        rows.append(row)
        values.append(outputs[sample])
    matrix, values = np.array(rows), np.array(values)
    if np.linalg.matrix_rank(matrix) < len(columns):
        raise BenchError("the plan leaves a weight undetermined")
    solution = np.linalg.lstsq(matrix, values, rcond=None)[0]
    residual = float(np.max(np.abs(matrix @ solution - values)))

    blank = {bank: solution[columns[bank, "blank"]] for bank in "ab"}
    memory = {bank: solution[columns[bank, "memory"]] for bank in "ab"}
    caps = {group: (8 * solution[columns[group, "gain"]], solution[columns[group, "offset"]] - blank[group[1]])
            for group in groups}
    return caps, blank, memory, residual


def slot_weights(record):
    """Gain and offset of every slot of E and O from each read whose write lies inside the run."""
    bench, tick = record.bench, record.bench.tick
    slots, residual = {}, 0.0
    for element in ("e", "o"):
        for slot in range(SLOTS):
            written, read = [], []
            for sample in range(bench.samples + 1):
                if element == "e" and 3 <= sample < bench.samples and (sample + 1) % SLOTS == slot:
                    written.append(record.relative("vin", bench.a(sample - 3) + 2 * tick))
                    read.append(record.relative("even", bench.b(sample) + 2 * tick))
                if element == "o" and sample >= 7 and sample % SLOTS == slot:
                    written.append(record.relative("even", bench.b(sample - 4) + 2 * tick))
                    read.append(record.relative("odd", bench.a(sample) + 2 * tick))
            gain, offset, worst = fit(written, read)
            slots[element, slot] = (gain, offset)
            residual = max(residual, worst)
    return slots, residual


def weights(record):
    """The weights as measure.rotation takes them, with Cf a and Cf b scaled to a mean gain of one,
    and the bench's own checks.

    Cf b against Cf a comes from the bridges, each measured into both banks. Each bank's blank
    offset rides on the cap that always dumps into that bank alone: cap 2 into a, cap 1 into b."""
    caps, blank, memory, summer_residual = summer_weights(record)
    ratios = [caps[cap, "b"][0] / caps[cap, "a"][0] for cap in BRIDGES]
    ratio = float(np.exp(np.mean(np.log(ratios))))
    cf_gain = np.array([2 / (1 + ratio), 2 * ratio / (1 + ratio)])
    cc_gain, cc_offset = np.zeros(TAPS), np.zeros(TAPS)
    for cap in range(TAPS):
        found = [(gain / cf_gain["ab".index(bank)], offset / cf_gain["ab".index(bank)])
                 for (number, bank), (gain, offset) in caps.items() if number == cap]
        cc_gain[cap] = np.mean([gain for gain, _ in found])
        cc_offset[cap] = np.mean([offset for _, offset in found])
    for cap, bank in ((2, 0), (1, 1)):
        if real_banks(cap) != ["ab"[bank]]:
            raise BenchError(f"cap {cap} does not dump into bank {'ab'[bank]} alone")
        cc_offset[cap] += blank["ab"[bank]] / cf_gain[bank]

    slots, slot_residual = slot_weights(record)
    values = Weights(
        cc_gain=cc_gain, cc_offset=cc_offset,
        e_gain=[slots["e", slot][0] for slot in range(SLOTS)],
        e_offset=[slots["e", slot][1] for slot in range(SLOTS)],
        o_gain=[slots["o", slot][0] for slot in range(SLOTS)],
        o_offset=[slots["o", slot][1] for slot in range(SLOTS)],
        cf_gain=cf_gain)
    checks = {
        "bridge_spread_ppm": 1e6 * (max(ratios) / min(ratios) - 1),
        "summer_fit_residual_uv": 1e6 * summer_residual,
        "slot_fit_residual_uv": 1e6 * slot_residual,
        "blank_a_mv": 1e3 * blank["a"],
        "blank_b_mv": 1e3 * blank["b"],
        "memory_a_pct": 100 * memory["a"],
        "memory_b_pct": 100 * memory["b"],
    }
    return values, checks


def check_bias(record):
    for amplifier in ("even", "odd", "sum"):
        current = record.columns[f"ib_{amplifier}"]
        print(f"ibias_{amplifier}_ua = {1e6 * np.mean(np.abs(current)):.3f}")
        if np.min(np.abs(current)) < IBIAS_DEAD:
            raise BenchError(f"wt_bias feeds the {amplifier} amplifier {np.min(np.abs(current)):.3g} A at times")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--phase", type=float, default=PHASE_NS, help="phase length in ns")
    args = parser.parse_args()
    try:
        bench = Bench(args.phase, plan())
        folder, log = run_ngspice("tap weight bench", "tap_weights", bench.deck(),
                                  includes=[ROOT / "cells" / "wt_summer.sp"])
        for seconds, points in rusage(log):
            print(f"cpu_s = {seconds:.1f}")
            print(f"timepoints = {points}")
        record = Record(folder / "tap_weights.txt", bench)
        check_bias(record)
        values, checks = weights(record)
        for name, value in figures(values).items():
            print(f"{name} = {value:.3f}")
        gains = np.concatenate([values.cc_gain, values.e_gain, values.o_gain, values.cf_gain])
        print(f"weight_error_pct = {100 * np.max(np.abs(gains - 1)):.5f}")
        print(f"samples = {bench.samples}")
        for name, value in checks.items():
            print(f"{name} = {value:.4f}")
        for name in ("cc_gain", "cc_offset", "e_gain", "e_offset", "o_gain", "o_offset", "cf_gain"):
            for index, value in enumerate(getattr(values, name)):
                if name.endswith("offset"):
                    print(f"{name}_{index}_mv = {1e3 * value:.5f}")
                else:
                    print(f"{name}_{index} = {value:.7f}")
    except (BenchError, RecordError, OSError, ValueError) as error:
        print(f"tap_weights bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"bench_cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
