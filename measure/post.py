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

    def __init__(self, path, waves=None):
        if waves is None:
            waves = load(path, COLUMNS)
        self.waves = waves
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

    def window(self, segment, count, offset=None):
        """Indices of `count` consecutive settled reads of the segment: the last ones, or those
        whose newest samples start `offset` samples into the segment."""
        chosen, start = self.settled(segment)
        if offset is not None:
            chosen = [index for index in chosen if self.newest[index] - start >= offset][:count]
        if len(chosen) < count:
            raise RecordError(f"segment {segment} has {len(chosen)} settled reads, {count} needed")
        chosen = chosen[-count:]
        if np.any(np.diff(self.newest[chosen]) != 1):
            raise RecordError(f"segment {segment}: the reads skip or repeat a sample")
        first = self.newest[chosen[0]]
        if first + count > self.inputs.size or np.any(self.segments[first:first + count] != segment):
            raise RecordError(f"segment {segment} has too few input samples")
        return chosen

    def record(self, segment, count, offset=None):
        """The reads of window() with their input samples and vref."""
        chosen = self.window(segment, count, offset)
        first = self.newest[chosen[0]]
        return self.inputs[first:first + count], self.outputs[chosen], self.vref[chosen]

    def span(self, segment):
        """Indices of the waveform points of the segment: the unbroken run of its marker around
        its sampling instants."""
        where = np.nonzero(self.segments == segment)[0]
        if where.size == 0:
            raise RecordError(f"segment {segment} is not in the record")
        time = self.waves["time"]
        outside = np.rint(self.waves["segment"]) != segment
        first = np.searchsorted(time, self.instants[where[0]])
        last = np.searchsorted(time, self.instants[where[-1]])
        before = np.nonzero(outside[:first])[0]
        after = np.nonzero(outside[last:])[0]
        start = before[-1] + 1 if before.size else 0
        stop = last + after[0] if after.size else time.size
        return np.arange(start, stop)


def check_amplitude(path, sampled, expected):
    """The stimulus must reach the samples at its nominal amplitude, within 2%."""
    if abs(sampled - expected) > 0.02 * expected:
        raise RecordError(f"{path}: sampled input amplitude {sampled:.4f} V, expected {expected} V")


def alias_bin(cycles, length):
    """The bin that a tone of `cycles` periods in `length` samples lands in."""
    folded = cycles % length
    return min(folded, length - folded)


def tone_label(cycles, length):
    """A tone's frequency as a multiple of fs: 14 cycles in 16 samples is 7fs8."""
    ratio = Fraction(cycles, length)
    return f"{ratio.numerator if ratio.numerator > 1 else ''}fs{ratio.denominator}"


def function(args):
    for path in args.waves:
        run = Run(path)
        inputs, outputs, vref = run.record(1, 16)
        gain = (outputs.mean() - vref.mean()) / (inputs.mean() - vref.mean())
        print(f"dc_gain_db = {spectrum.db(gain):.4f}")
        print(f"ripple_rejection_db = {spectrum.worst_rejection_db(gain, inputs, outputs, [2, 6]):.3f}")


# TONE RECORDS
# Segment 1 holds a DC level, and segments 3, 4 and 5 hold the tones at three phases (3 and 4 only
# for odd multiples of fs/8 alone). A second pair of tones may follow in segments 6, 7 and 8. The tone's bin reads L e^(j phi) + M e^(-j phi) + s, and the
# rejection is taken against |L| + |M| + |s|, the worst over tone phase and rotation frame.
FIRST_TONE_SEGMENT = 3
SEGMENT_STEP = 4          # samples between segments' reads, keeps M and s in the same frame phase
INPUT_RANGE = 1.0         # volts about vref
RANGE_MARGIN = 5e-3       # for vref's ripple at the pin
FIT_ERROR = 0.02          # of the tone amplitude, stimulus against its named tones
POINTS_PER_PERIOD = 6     # stimulus points a period of the fastest tone, at least
SEPARATION = 0.3          # least singular value of the phase solve, for a unit tone


class Tone:
    """A tone of `cycles` periods in a record of `reads` samples."""

    def __init__(self, cycles, reads):
        if reads % 12:
            raise RecordError(f"{reads} reads do not cover whole rotation frames of 12 samples")
        if not 0 < cycles < reads or (8 * cycles) % reads:
            raise RecordError(f"{cycles} cycles in {reads} reads is no multiple of fs/8 below fs")
        self.cycles = cycles
        self.multiple = 8 * cycles // reads
        self.even = self.multiple % 2 == 0
        self.nyquist = 2 * cycles == reads
        self.bin = alias_bin(cycles, reads)
        self.label = tone_label(cycles, reads)
        if not self.even and reads % 24:
            raise RecordError(f"an odd multiple of fs/8 needs a multiple of 24 reads, not {reads}")


def read_tones(cycles, reads):
    tones = [Tone(count, reads) for count in cycles]
    for parity in (False, True):
        same = [tone.label for tone in tones if tone.even == parity]
        if len(same) > 1:
            raise RecordError(f"tones {', '.join(same)} share a parity, so the rotation mixes them")
    return tones


def level_reads(run, segment):
    """Inputs and outputs of the DC level: the last whole frames of its settled reads, or every
    settled read when it has fewer than a frame."""
    chosen, _ = run.settled(segment)
    count = len(chosen) - len(chosen) % 12 if len(chosen) >= 12 else len(chosen)
    if count < 2:
        raise RecordError(f"segment {segment} has {len(chosen)} settled reads, 2 needed")
    inputs, outputs, _ = run.record(segment, count)
    return inputs.mean(), outputs.mean()


def stimulus_fit(run, segment, frequencies, reference):
    """Least-squares fit of the continuous stimulus over the segment to a level and tones of the
    given frequencies, with time taken from `reference`. Returns each tone's complex amplitude,
    the largest misfit and the largest excursion from vref."""
    points = run.span(segment)
    time = run.waves["time"][points] - reference
    stimulus = run.waves["stimulus"][points]
    vref = np.median(run.waves["vref"][points])
    duration = time[-1] - time[0]
    if points.size < POINTS_PER_PERIOD * duration * max(frequencies):
        raise RecordError(f"segment {segment}: {points.size} stimulus points are too few to "
                          "check its tones between the samples")
    columns = [np.ones_like(time)]
    for frequency in frequencies:
        angle = 2 * np.pi * frequency * time
        columns += [np.cos(angle), np.sin(angle)]
    matrix = np.stack(columns, axis=1)
    solution, *_ = np.linalg.lstsq(matrix, stimulus, rcond=None)
    misfit = np.abs(stimulus - matrix @ solution).max()
    amplitudes = [solution[1 + 2 * index] - 1j * solution[2 + 2 * index] for index in range(len(frequencies))]
    return amplitudes, misfit, np.abs(stimulus - vref).max()


def solve_tone(tone, inputs, outputs, quadratures):
    """The tone's amplitude, then |L| + |M| and |s| per unit of it.

    Off fs/2 each segment gives Y = l X + m conj(X) + s, with s for even multiples only. At fs/2
    the bins are real, so the input's quadrature Q is taken from the stimulus fit and
    Y = Re(c) X + Im(c) Q + s, where |c| is the worst tone residual."""
    size = np.mean([abs(complex(x, q)) if tone.nyquist else abs(x)
                    for x, q in zip(inputs, quadratures)])
    rows, values = [], []
    for x, y, q in zip(inputs, outputs, quadratures):
        x, y = complex(x) / size, complex(y) / size
        if tone.nyquist:
            rows.append([x.real, q / size, 1.0])
            values.append(y.real)
            continue
        pattern = ([1.0, 0.0], [0.0, 1.0]) if tone.even else ([], [])
        rows.append([x.real, -x.imag, x.real, x.imag] + pattern[0])
        rows.append([x.imag, x.real, -x.imag, x.real] + pattern[1])
        values += [y.real, y.imag]
    matrix = np.array(rows)
    if matrix.shape[0] < matrix.shape[1]:
        raise RecordError(f"{tone.label}: {len(inputs)} tone phases cannot separate its residual terms")
    separation = np.linalg.svd(matrix, compute_uv=False).min()
    if separation < SEPARATION:
        raise RecordError(f"{tone.label}: the tone phases do not separate its residual terms "
                          f"(singular value {separation:.3f})")
    solution, *_ = np.linalg.lstsq(matrix, np.array(values), rcond=None)
    if tone.nyquist:
        return size, abs(complex(solution[0], solution[1])), abs(solution[2])
    direct = abs(complex(solution[0], solution[1]))
    mirrored = abs(complex(solution[2], solution[3]))
    pattern = abs(complex(solution[4], solution[5])) if tone.even else 0.0
    return size, direct + mirrored, pattern


def record_figures(run, reads, cycles, amplitude, phases=3, plain=None, name="record",
                   first=FIRST_TONE_SEGMENT):
    """Figures of a tone record as (name, value) pairs, in the order they print."""
    tones = read_tones(cycles, reads)
    if plain is not None and plain not in cycles:
        raise RecordError(f"--plain {plain} is not one of the tones {cycles}")
    if phases < 2:
        raise RecordError(f"{phases} tone phases cannot separate a rotating residual")
    for tone in tones:
        if tone.even and phases < 3:
            raise RecordError(f"{tone.label} is an even multiple of fs/8 and needs three tone phases, not {phases}")
    segments = range(first, first + phases)

    # reads at one offset into every segment
    offset = min(run.last_offset(segment, reads) for segment in segments)
    windows = [run.window(segment, reads, offset) for segment in segments]
    firsts = np.array([run.newest[window[0]] for window in windows])
    if np.any(np.diff(firsts) % SEGMENT_STEP):
        raise RecordError(f"{name}: tone segments' reads start {np.diff(firsts).tolist()} samples apart, "
                          f"not multiples of {SEGMENT_STEP}")
    frequencies = [tone.cycles / (reads * np.median(np.diff(run.instants))) for tone in tones]

    # stimulus between the samples
    inputs, outputs, fits = [], [], []
    for segment, window, first in zip(segments, windows, firsts):
        inputs.append(run.inputs[first:first + reads])
        outputs.append(run.outputs[window])
        fitted, misfit, excursion = stimulus_fit(run, segment, frequencies, run.instants[first])
        if misfit > FIT_ERROR * amplitude:
            raise RecordError(f"{name}: segment {segment}'s stimulus is {1e3 * misfit:.1f} mV off the "
                              f"tones {', '.join(tone.label for tone in tones)}")
        if excursion > INPUT_RANGE + RANGE_MARGIN:
            raise RecordError(f"{name}: segment {segment}'s stimulus reaches {excursion:.3f} V from vref")
        fits.append(fitted)

    # DC gain against the level of segment 1
    level_in, level_out = level_reads(run, 1)
    tone_in = np.mean([values.mean() for values in inputs])
    tone_out = np.mean([values.mean() for values in outputs])
    gain = spectrum.dc_gain((level_in, tone_in), (level_out, tone_out))

    figures = [("gain_db", spectrum.db(gain))]
    for index, tone in enumerate(tones):
        sampled = [spectrum.bin_value(values, tone.bin) for values in inputs]
        read = [spectrum.bin_value(values, tone.bin) for values in outputs]
        for segment, value, fitted in zip(segments, sampled, fits):
            size = abs(fitted[index]) if tone.nyquist else abs(value)
            if tone.nyquist and abs(value - fitted[index].real) > FIT_ERROR * amplitude:
                raise RecordError(f"{name}: segment {segment}'s samples of {tone.label} miss its stimulus")
            check_amplitude(f"{name} segment {segment} {tone.label}", size, amplitude)
        quadratures = [fitted[index].imag for fitted in fits]
        size, residual, pattern = solve_tone(tone, sampled, read, quadratures)
        rejection = spectrum.rejection_db(gain, size, size * (residual + pattern))
        figures.append((f"input_amplitude_{tone.label}_v", size))
        figures.append((f"tone_residual_{tone.label}_uv", 1e6 * size * residual))
        if tone.even:
            figures.append((f"fixed_pattern_{tone.label}_uv", 1e6 * size * pattern))
        figures.append((f"rejection_{tone.label}_db", rejection))
        if tone.cycles == plain:
            figures.append(("rejection_db", rejection))
    return figures


FORMATS = {"gain_db": ".4f", "_v": ".5f", "_uv": ".2f", "_db": ".3f"}


def record(args):
    for path in args.waves:
        figures = record_figures(Run(path), args.reads, args.tones, args.amplitude, args.phases,
                                 args.plain, path, args.first)
        for name, value in figures:
            style = next(style for suffix, style in FORMATS.items() if name.endswith(suffix))
            print(f"{name} = {value:{style}}")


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
    for name, handler in [("function", function), ("record", record),
                          ("skew", skew), ("thd", thd), ("offset", offset),
                          ("stats", stats), ("instants", instants)]:
        command = commands.add_parser(name)
        command.add_argument("waves", nargs="*" if name == "stats" else "+",
                             help="wrdata records, relative to $SIGNOFF_DIR")
        command.set_defaults(handler=handler)
        if name == "record":
            command.add_argument("--reads", type=int, default=24, help="reads of each tone segment")
            command.add_argument("--tones", type=int, nargs="+", required=True,
                                 help="cycles of each tone in the reads")
            command.add_argument("--amplitude", type=float, required=True, help="peak of each tone, volts")
            command.add_argument("--phases", type=int, default=3, help="tone segments, from marker 3")
            command.add_argument("--first", type=int, default=FIRST_TONE_SEGMENT,
                                 help="marker of the first tone segment")
            command.add_argument("--plain", type=int, help="cycles of the tone also printed as rejection_db")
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
