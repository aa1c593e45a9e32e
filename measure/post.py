"""Figures of the channel benches, from the records that their decks write.

Each record is an ngspice wrdata file of the vectors in COLUMNS: the bench's stimulus before its
1 kohm source resistor, the vref and vout pins, valid, the sampling line (the x(n) coefficient
cap's early line, whose falling edge is the sampling instant) and the bench's segment marker.
The harmonic bench also writes the switch gates of its sampling edges, as in EDGE_COLUMNS.
"""
import argparse
import os
import re
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np

from . import spectrum
from .waves import RecordError, at, crossings, load

COLUMNS = ["stimulus", "vref", "vout", "valid", "sample", "segment"]
TICK = 1 / 32e6
TAPS = 8
SLOW_SAMPLE = 32 * TICK
CHECKED = 8   # valid reads held to the settled output after an event
SETTLED = 3   # last reads of an event that give its settled output

# Switch gates whose opening samples vin in phase A, as the harmonic bench writes them: vdd, the
# nmos gate lines, then the pmos gate lines in the same order.
WRITE_GATES = ["e_i1", "e_i2", "e_i3", "e_i4"]
CAP_GATES = [f"c{index}_e" for index in range(10)]
CAPS_SAMPLING = 4  # x(n) to x(n-3) from vin, each in one cap of its rotation
EDGE_COLUMNS = ["vdd"] + WRITE_GATES + CAP_GATES + [name + "b" for name in WRITE_GATES + CAP_GATES]


def sampling_instants(path, waves):
    """Falling crossings of the sampling line at half its high level."""
    high = waves["sample"].max()
    if high < 0.5:
        raise RecordError(f"{path}: the sampling line never rises")
    return crossings(waves["time"], waves["sample"], high / 2, rising=False)


class Run:
    """The input samples and the output reads of one channel run."""

    def __init__(self, path):
        waves = load(path, COLUMNS)
        time = waves["time"]
        self.instants = sampling_instants(path, waves)
        self.inputs = at(time, waves["stimulus"], self.instants)
        self.segments = np.rint(at(time, waves["segment"], self.instants)).astype(int)
        ends = crossings(time, waves["valid"], waves["valid"].max() / 2, rising=False)
        if waves["valid"].max() < 0.5 or ends.size == 0:
            raise RecordError(f"{path}: valid never falls")
        self.reads = ends - TICK
        self.outputs = at(time, waves["vout"], self.reads)
        self.vref = at(time, waves["vref"], self.reads)
        # the newest tap of each read is the last sample taken half a tick or more before it
        self.newest = np.searchsorted(self.instants, self.reads - TICK / 2) - 1

    def settled(self, segment):
        """Reads whose eight taps all lie in the segment, and the segment's first sample."""
        where = np.nonzero(self.segments == segment)[0]
        if where.size == 0:
            raise RecordError(f"segment {segment} is not in the record")
        chosen = [index for index, newest in enumerate(self.newest)
                  if newest >= TAPS - 1 and np.all(self.segments[newest - TAPS + 1:newest + 1] == segment)]
        return chosen, where[0]

    def last_offset(self, segment, count):
        """Offset from the segment's first sample of the latest run of `count` settled reads."""
        chosen, start = self.settled(segment)
        if not chosen:
            raise RecordError(f"segment {segment} has no settled read")
        return self.newest[chosen[-1]] - start - count + 1

    def record(self, segment, count, offset=None):
        """`count` consecutive settled reads of the segment with their inputs: the last ones, or
        those whose newest samples start `offset` samples into the segment."""
        chosen, start = self.settled(segment)
        if offset is not None:
            chosen = [index for index in chosen if self.newest[index] - start >= offset][:count]
        if len(chosen) < count:
            raise RecordError(f"segment {segment} has {len(chosen)} settled reads, {count} needed")
        chosen = chosen[-count:]
        if np.any(np.diff(self.newest[chosen]) != 1):
            raise RecordError(f"segment {segment}: the reads skip or repeat a sample")
        first = self.newest[chosen[0]]
        inputs = self.inputs[first:first + count]
        if inputs.size < count or np.any(self.segments[first:first + count] != segment):
            raise RecordError(f"segment {segment} has too few input samples")
        return inputs, self.outputs[chosen], self.vref[chosen]


def check_amplitude(path, sampled, expected):
    """The stimulus must reach the samples at its nominal amplitude, within 2%."""
    if abs(sampled - expected) > 0.02 * expected:
        raise RecordError(f"{path}: sampled input amplitude {sampled:.4f} V, expected {expected} V")


def tone_gain(run, tones):
    """Gain between the DC level before the tone (segment 1) and the mean of the tone records."""
    x1, y1, _ = run.record(1, 2)
    tone_mean_in = np.mean([tone[0].mean() for tone in tones])
    tone_mean_out = np.mean([tone[1].mean() for tone in tones])
    return spectrum.dc_gain((x1.mean(), tone_mean_in), (y1.mean(), tone_mean_out))


def alias_bin(cycles, length):
    """The bin that a tone of `cycles` periods in `length` samples lands in."""
    folded = cycles % length
    return min(folded, length - folded)


def tone_label(cycles, length):
    """A tone's frequency as a multiple of fs: 14 cycles in 16 samples is 7fs8."""
    ratio = Fraction(cycles, length)
    return f"{ratio.numerator if ratio.numerator > 1 else ''}fs{ratio.denominator}"


def level_gain(run, first=1, second=2, count=2):
    x1, y1, _ = run.record(first, count)
    x2, y2, _ = run.record(second, count)
    return spectrum.dc_gain((x1.mean(), x2.mean()), (y1.mean(), y2.mean()))


def function(args):
    for path in args.waves:
        run = Run(path)
        inputs, outputs, vref = run.record(1, 16)
        gain = (outputs.mean() - vref.mean()) / (inputs.mean() - vref.mean())
        print(f"dc_gain_db = {spectrum.db(gain):.4f}")
        print(f"ripple_rejection_db = {spectrum.worst_rejection_db(gain, inputs, outputs, [2, 6]):.3f}")


def dc_gain(args):
    """Segments 1 and 2 hold the two levels in fast mode, 3 and 4 in slow mode. Both modes must be
    in the record, so that a run cut before the slow segments fails."""
    for path in args.waves:
        run = Run(path)
        gains = [level_gain(run, first, second) for first, second in ((1, 2), (3, 4))]
        for gain in gains:
            print(f"gain_db = {spectrum.db(gain):.4f}")


def rejection(args):
    for path in args.waves:
        run = Run(path)
        # Tones at fs/2 and fs/4 run at 0, 90 and 180 degrees (segments 3 to 5), so that a fixed
        # pattern of the switch sequence is told from the tone's residual; other tones run once.
        nyquist = 2 * args.cycles == args.length
        phased = nyquist or 4 * args.cycles == args.length
        phases = (3, 4, 5) if phased else (3,)
        # Every phase is read at the same offset into its segment, because at fs/2 a record that
        # starts one sample later turns the tone by 180 degrees.
        offset = min(run.last_offset(segment, args.length) for segment in phases) if phased else None
        tones = [run.record(segment, args.length, offset) for segment in phases]

        gain = tone_gain(run, tones)

        if phased:
            inputs = [spectrum.bin_value(tone[0], args.cycles) for tone in tones]
            outputs = [spectrum.bin_value(tone[1], args.cycles) for tone in tones]
            input_amplitude, _ = spectrum.tone_and_pattern(inputs, nyquist)
            residual, pattern = spectrum.tone_and_pattern(outputs, nyquist)
        else:
            input_amplitude = spectrum.amplitude(tones[0][0], args.cycles)
            residual, pattern = spectrum.amplitude(tones[0][1], args.cycles), 0.0
        check_amplitude(path, input_amplitude, args.amplitude)
        print(f"gain_db = {spectrum.db(gain):.4f}")
        print(f"input_amplitude_v = {input_amplitude:.5f}")
        if phased:
            print(f"tone_residual_uv = {1e6 * residual:.2f}")
            print(f"fixed_pattern_uv = {1e6 * pattern:.2f}")
        print(f"rejection_db = {spectrum.rejection_db(gain, input_amplitude, residual + pattern):.3f}")


def tones(args):
    """Several tones in one segment of a record, each in a bin of its own, against one DC gain."""
    bins = [alias_bin(cycles, args.length) for cycles in args.cycles]
    if len(set(bins)) < len(bins) or 0 in bins:
        raise RecordError(f"tones of {args.cycles} cycles in {args.length} samples share a bin")
    # one run cannot tell a tone at fs/2 or fs/4 from a fixed pattern; `rejection` runs three phases
    if any(4 * index == args.length or 2 * index == args.length for index in bins):
        raise RecordError(f"tones of {args.cycles} cycles in {args.length} samples need three phases")
    for path in args.waves:
        run = Run(path)
        record = run.record(args.segment, args.length)
        inputs, outputs, _ = record
        gain = tone_gain(run, [record])
        figures = []
        for cycles, index in zip(args.cycles, bins):
            sampled = spectrum.amplitude(inputs, index)
            check_amplitude(path, sampled, args.amplitude)
            residual = spectrum.amplitude(outputs, index)
            figures.append((tone_label(cycles, args.length), sampled, residual))
        print(f"gain_db = {spectrum.db(gain):.4f}")
        for label, sampled, residual in figures:
            print(f"input_amplitude_{label}_v = {sampled:.5f}")
            print(f"rejection_{label}_db = {spectrum.rejection_db(gain, sampled, residual):.3f}")


def sampling_skew(path):
    """Worst skew, in seconds, between E's write edge and the vin caps' sampling edges.

    Each opening of the x(n) cap's early gate marks a sampling instant. Within half a tick of it,
    exactly one E inner-plate gate and one early gate of each vin tap must open, and each of those
    edges is compared with E's. nmos gates are taken falling and pmos gates rising, at vdd/2."""
    waves = load(path, EDGE_COLUMNS)
    time = waves["time"]
    level = waves["vdd"][-1] / 2
    worst = 0.0
    seen = set()
    for suffix, rising in (("", False), ("b", True)):
        edges = {name: crossings(time, waves[name + suffix], level, rising)
                 for name in WRITE_GATES + CAP_GATES}
        instants = edges["c0_e"][edges["c0_e"] < time[-1] - TICK / 2]
        if instants.size < 12:
            raise RecordError(f"{path}: {instants.size} sampling edges, a frame of 12 needed")
        for instant in instants:
            near = {name: times[np.abs(times - instant) < TICK / 2] for name, times in edges.items()}
            writes = np.concatenate([near[name] for name in WRITE_GATES])
            caps = np.concatenate([near[name] for name in CAP_GATES])
            if writes.size != 1 or caps.size != CAPS_SAMPLING:
                raise RecordError(f"{path}: at {1e6 * instant:.4f} us {writes.size} write edges and "
                                  f"{caps.size} cap edges, expected 1 and {CAPS_SAMPLING}")
            worst = max(worst, np.max(np.abs(writes[0] - caps)))
            seen.update(name + suffix for name, times in near.items() if times.size)
    missing = [name for name in EDGE_COLUMNS[1:] if name not in seen]
    if missing:
        raise RecordError(f"{path}: no sampling edge on {', '.join(missing)}")
    return worst


def skew(args):
    for path in args.waves:
        print(f"skew_ns = {1e9 * sampling_skew(path):.3f}")


def offset(args):
    for path in args.waves:
        _, outputs, vref = Run(path).record(1, 4)
        print(f"offset_mv = {1000 * np.mean(outputs - vref):.3f}")


def mode_change(args):
    """Error of the first valid reads after each event (power-up, mode change) against the
    event's settled output, the mean of its last reads.

    The deck holds the input flat through each event's reads and steps it before them, so a
    sample left from before the step shows in the checked reads."""
    for path in args.waves:
        run = Run(path)
        breaks = np.nonzero(np.diff(run.reads) > 2 * SLOW_SAMPLE)[0] + 1
        groups = np.split(np.arange(run.reads.size), breaks)
        if len(groups) != args.events:
            raise RecordError(f"{path}: {len(groups)} runs of valid reads, {args.events} expected")
        if np.any(run.newest < TAPS - 1):
            raise RecordError(f"{path}: a valid read comes before the eighth sample")
        taps = np.array([run.inputs[newest - TAPS + 1:newest + 1].mean() for newest in run.newest])

        earlier = 0
        for group in groups:
            if group.size < CHECKED + SETTLED:
                raise RecordError(f"{path}: {group.size} valid reads after an event, "
                                  f"{CHECKED + SETTLED} needed")
            intervals = np.diff(run.reads[group])
            if np.any(np.abs(intervals - np.median(intervals)) > 0.1 * np.median(intervals)):
                raise RecordError(f"{path}: valid skips a sample within a run of reads")
            checked, late = group[:CHECKED], group[-SETTLED:]
            level = taps[late].mean()
            if np.abs(taps[group] - level).max() > 1e-3:
                raise RecordError(f"{path}: the input moves within the reads of an event")
            before = run.inputs[earlier:run.newest[group[0]] - TAPS + 1]
            if before.size == 0 or np.abs(before - level).max() < 0.1:
                raise RecordError(f"{path}: the input is not stepped before an event's reads")
            earlier = run.newest[group[-1]] + 1

            settled = (run.outputs[late] - run.vref[late]).mean()
            error = run.outputs[checked] - run.vref[checked] - settled
            print(f"first_valid_us = {1e6 * run.reads[group[0]]:.3f}")
            print(f"valid_error_mv = {1000 * np.abs(error).max():.3f}")
            print(f"settled_output_mv = {1000 * settled:.3f}")


def instants(args):
    """Spread of the sampling instants against the tick grid: the latest minus the earliest offset
    of an instant from its grid point, with the grid placed on the first instant."""
    for path in args.waves:
        times = sampling_instants(path, load(path, COLUMNS))
        if times.size < 2:
            raise RecordError(f"{path}: {times.size} sampling instants, two needed")
        offsets = times - times[0] - TICK * np.rint((times - times[0]) / TICK)
        print(f"sampling_spread_ps = {1e12 * (offsets.max() - offsets.min()):.2f}")


def rusage(text):
    """(CPU seconds, timepoints) of each transient run in an ngspice log, as rusage printed them."""
    times = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text)
    points = re.findall(r"Transient timepoints = ([0-9]+)", text)
    if not times or len(times) != len(points):
        raise RecordError("the log holds no rusage figures")
    return [(float(seconds), int(count)) for seconds, count in zip(times, points)]


def stats(args):
    """CPU time and timepoints of each transient run of the bench."""
    for seconds, count in rusage((Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log").read_text()):
        print(f"cpu_s = {seconds:.1f}")
        print(f"timepoints = {count}")


def thd(args):
    for path in args.waves:
        inputs, outputs, _ = Run(path).record(1, args.length)
        sampled = spectrum.amplitude(inputs, args.cycles)
        check_amplitude(path, sampled, args.amplitude)
        print(f"input_amplitude_v = {sampled:.5f}")
        print(f"thd_dbc = {spectrum.thd_dbc(outputs, args.cycles):.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    for name, handler in [("function", function), ("dc_gain", dc_gain), ("rejection", rejection),
                          ("tones", tones), ("skew", skew), ("thd", thd), ("offset", offset),
                          ("mode_change", mode_change), ("stats", stats), ("instants", instants)]:
        command = commands.add_parser(name)
        command.add_argument("waves", nargs="*" if name == "stats" else "+",
                             help="wrdata records, relative to $SIGNOFF_DIR")
        command.set_defaults(handler=handler)
        if name == "rejection":
            command.add_argument("--cycles", type=int, required=True, help="tone cycles in the record")
            command.add_argument("--length", type=int, default=16)
            command.add_argument("--amplitude", type=float, required=True, help="tone peak, volts")
        if name == "tones":
            command.add_argument("--cycles", type=int, nargs="+", required=True,
                                 help="cycles of each tone in the record")
            command.add_argument("--length", type=int, default=16)
            command.add_argument("--amplitude", type=float, required=True, help="peak of each tone, volts")
            command.add_argument("--segment", type=int, default=3, help="segment marker of the tones")
        if name == "mode_change":
            command.add_argument("--events", type=int, required=True, help="power-ups and mode changes")
        if name == "thd":
            command.add_argument("--cycles", type=int, default=1)
            command.add_argument("--length", type=int, default=64)
            command.add_argument("--amplitude", type=float, required=True, help="sine peak, volts")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    args.waves = [folder / path for path in args.waves]
    try:
        args.handler(args)
    except RecordError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
