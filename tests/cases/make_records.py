#!/usr/bin/env python3
"""Writes the synthetic channel records that the measurement tests read, into a given folder.

A record mimics a fast-mode channel run as its deck writes it: 32 MHz ticks, eight ticks a
sample, the sampling line falling at the end of tick 1 of phase A, valid high for ticks 0 to 2
of phase A, and vout holding the eight-tap average of the stimulus, plus whatever residual tone
a case asks for. Outside the valid windows vout is parked 0.3 V off, so a read at the wrong edge
shows.
"""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measure import rotation  # noqa: E402

TICK = 1 / 32e6
TICKS = 8
VREF = 1.65
VDDD = 1.2


def record(folder, name, segments, residual=lambda segment, n: 0.0, gain=1.0, gap=()):
    """segments: list of (segment id, sample count, stimulus function of sample time)."""
    stimulus_of, segment_of = [], []
    for segment, count, function in segments:
        for _ in range(count):
            stimulus_of.append(function)
            segment_of.append(segment)
    samples = len(segment_of)
    instants = [(n * TICKS + 2) * TICK for n in range(samples)]
    inputs = [stimulus_of[n](instants[n]) for n in range(samples)]
    rows = []
    held = VREF
    for n in range(samples):
        taps = inputs[max(0, n - 7):n + 1]
        average = sum(taps) / 8 + VREF * (8 - len(taps)) / 8
        following = VREF + gain * (average - VREF) + residual(segment_of[n], n)
        for tick in range(TICKS):
            start = (n * TICKS + tick) * TICK
            phase_a = tick < 4
            sample_line = VDDD if phase_a and tick < 2 else 0.0
            valid = VDDD if phase_a and tick < 3 and n > 0 and n not in gap else 0.0
            vout = held if valid else VREF + 0.3
            if tick == 7:
                held = following
            for time in (start + 1e-12, start + TICK - 1e-12):
                rows.append((time, stimulus_of[n](time), VREF, vout, valid, sample_line, segment_of[n]))
    with open(folder / name, "w") as handle:
        for row in rows:
            time = row[0]
            handle.write(" ".join(f"{time:.9e} {value:.9e}" for value in row[1:]) + "\n")


def edges(folder, name, samples=26, write_delay=(0.0, 0.0), cap_delay={}, missing=None):
    """Switch gate lines of the harmonic bench, in the order of post.EDGE_COLUMNS.

    In phase A of sample n the x(n) cap's early gate falls at the sampling instant, E's inner
    gate of cap n mod 4 falls write_delay (nmos, pmos) later, and the early gates of the other
    vin caps that sample fall cap_delay[gate] later. Every gate rises a quarter tick into the
    phase, and E's inner gate of the cap that E reads also pulses in phase B. Sample `missing`
    has no write edge. pmos gates are drawn as complements."""
    vdd = 3.3
    ramp = 0.2e-9
    nmos, pmos = {}, {}
    for n in range(samples):
        start = n * TICKS * TICK
        instant = start + 2 * TICK
        caps = ["c0_e", f"c{1 + n % 2}_e", f"c{3 + n % 3}_e", f"c{6 + n % 4}_e"]
        falls = {cap: cap_delay.get(cap, (0.0, 0.0)) for cap in caps}
        if n != missing:
            falls[f"e_i{n % 4 + 1}"] = write_delay
        for line, delays in falls.items():
            for side, delay in zip((nmos, pmos), delays):
                side.setdefault(line, []).append((start + TICK / 4, instant + delay))
        read = f"e_i{(n - 3) % 4 + 1}"
        for side in (nmos, pmos):
            side.setdefault(read, []).append((start + 4.25 * TICK, start + 7 * TICK))

    points = {0.0, samples * TICKS * TICK}
    for side in (nmos, pmos):
        for pulses in side.values():
            for rise, fall in pulses:
                points.update((rise - ramp / 2, rise + ramp / 2, fall - ramp / 2, fall + ramp / 2))
    time = np.unique(np.round(np.array(sorted(points)), 16))

    def wave(pulses):
        level = np.zeros_like(time)
        for rise, fall in pulses:
            edge = np.minimum((time - rise) / ramp, (fall - time) / ramp) + 0.5
            level = np.maximum(level, vdd * np.clip(edge, 0, 1))
        return level

    gates = [f"e_i{k}" for k in range(1, 5)] + [f"c{k}_e" for k in range(10)]
    columns = [np.full_like(time, vdd)] + [wave(nmos.get(gate, [])) for gate in gates]
    columns += [vdd - wave(pmos.get(gate, [])) for gate in gates]
    with open(folder / name, "w") as handle:
        for row in range(time.size):
            handle.write(" ".join(f"{time[row]:.12e} {column[row]:.9e}" for column in columns) + "\n")


def sampling_edges(folder, name, falls, rises=None, samples=20):
    """The sampling line alone, in the column layout of a channel record. Its falling edge sits at
    the end of tick 1 of each sample and its rising edge a quarter tick into the sample, each moved
    by the seconds that falls or rises gives for that sample; the other columns hold still."""
    rises = rises or {}
    ramp = 0.2e-9
    points = [(0.0, 0.0)]
    for n in range(samples):
        start = n * TICKS * TICK
        for instant, level in ((start + TICK / 4 + rises.get(n, 0.0), VDDD), (start + 2 * TICK + falls.get(n, 0.0), 0.0)):
            points += [(instant - ramp / 2, VDDD - level), (instant + ramp / 2, level)]
    points.append((samples * TICKS * TICK, 0.0))
    with open(folder / name, "w") as handle:
        for time, line in points:
            row = (VREF, VREF, VREF, 0.0, line, 1.0)
            handle.write(" ".join(f"{time:.15e} {value:.9e}" for value in row) + "\n")


# TONE RECORDS IN MEMORY
# A tone record as its deck draws it: a DC level at vref - 0.5 V (segment 1), then each tone phase
# as a segment of seven filling samples and the reads, followed by one guard sample marked 0 that
# keeps the segment's stimulus. vout comes from a channel function of the input samples, which
# may be the rotation model, so that each cap's error sits on its own rotation slot.
RECORDS = {   # reads, tones in cycles per reads, tone phases
    "fs8_fs4": (24, (3, 6), 3),
    "fs2_7fs8": (24, (12, 21), 3),
    "fs2": (12, (6,), 3),
    "3fs8_3fs4": (24, (9, 18), 3),
    "5fs8": (24, (15,), 2),
}
PHASES = (30.0, 120.0, 210.0)   # degrees at the segment's start, sine reference, as the decks draw them
LEVEL_SAMPLES = 19              # seven to fill the taps and a frame of reads


def tone_segments(reads, cycles, phases, amplitude=0.5, sizes=None, drawn=None, angles=PHASES,
                  level=VREF, guard=1):
    """(marker, samples, stimulus) of a tone record. `sizes` gives each tone's amplitude in place
    of `amplitude`, `drawn` the cycles actually drawn in place of `cycles`, `angles` the tone
    phases in degrees, `level` the tones' centre and `guard` the samples after each segment."""
    sizes = sizes or [amplitude] * len(cycles)
    drawn = drawn or cycles
    segments = [(1, LEVEL_SAMPLES, lambda t: np.full_like(t, VREF - 0.5))]
    start = LEVEL_SAMPLES
    for index in range(phases):
        begin = start * TICKS * TICK
        angle = math.radians(angles[index])

        def stimulus(t, begin=begin, angle=angle):
            total = np.full_like(t, level)
            for count, size in zip(drawn, sizes):
                frequency = count / (reads * TICKS * TICK)
                total += size * np.sin(2 * np.pi * frequency * (t - begin) + angle)
            return total

        segments += [(3 + index, reads + 7, stimulus), (0, guard, stimulus)]
        start += reads + 7 + guard
    return segments


def moving_average(x):
    return np.convolve(x, np.ones(8) / 8)[:x.size]


def rotation_channel(weights, frame=0):
    """y - vref of every sample through the rotation model, with the record's first sample at
    counter value `frame` and vref before it."""
    return lambda x: rotation.output(weights, np.concatenate([np.zeros(7), x]), (frame - 7) % 12)


def waves(segments, channel=moving_average, residual=None, gap=()):
    """The columns of post.COLUMNS, with 'time', as arrays. `channel` maps the input samples less
    vref to the outputs less vref; `residual(markers, n)` adds to the outputs."""
    markers = np.concatenate([np.full(count, marker) for marker, count, _ in segments])
    samples = markers.size
    n = np.arange(samples)
    instants = (n * TICKS + 2) * TICK
    ticks = np.arange(samples * TICKS)
    time = np.stack([ticks * TICK + 1e-12, (ticks + 1) * TICK - 1e-12], axis=1).ravel()
    owner = np.repeat(n, 2 * TICKS)

    stimulus = np.empty_like(time)
    inputs = np.empty(samples)
    first = 0
    for marker, count, function in segments:
        rows = (owner >= first) & (owner < first + count)
        stimulus[rows] = function(time[rows])
        inputs[first:first + count] = function(instants[first:first + count])
        first += count

    following = VREF + channel(inputs - VREF)
    if residual is not None:
        following = following + residual(markers, n)
    tick = ticks % TICKS
    sample = ticks // TICKS
    valid = (tick < 3) & (sample > 0) & ~np.isin(sample, list(gap))
    vout = np.where(valid, following[np.maximum(sample - 1, 0)], VREF + 0.3)
    columns = {
        "time": time,
        "stimulus": stimulus,
        "vref": np.full_like(time, VREF),
        "vout": np.repeat(vout, 2),
        "valid": np.repeat(np.where(valid, VDDD, 0.0), 2),
        "sample": np.repeat(np.where(tick < 2, VDDD, 0.0), 2),
        "segment": np.repeat(markers[sample].astype(float), 2),
    }
    return columns


def cut(columns, seconds):
    """The record up to `seconds`, as a run stopped early leaves it."""
    keep = columns["time"] < seconds
    return {name: values[keep] for name, values in columns.items()}


def write_waves(folder, name, columns):
    names = ["stimulus", "vref", "vout", "valid", "sample", "segment"]
    with open(Path(folder) / name, "w") as handle:
        for row in range(columns["time"].size):
            time = columns["time"][row]
            handle.write(" ".join(f"{time:.9e} {columns[key][row]:.9e}" for key in names) + "\n")


def tone(amplitude, cycles_in_16, phase=0.0, level=VREF):
    frequency = cycles_in_16 / (16 * TICKS * TICK)
    return lambda t: level + amplitude * math.sin(2 * math.pi * frequency * (t - 2 * TICK) + phase)


def level(value):
    return lambda t: value


def write_all(folder):
    folder = Path(folder)
    before_tone = [(1, 10, level(VREF - 0.5))]

    # fs/8 tone, 1.0 Vpp, with a residual 46 dB under the DC gain of 0.98
    depth = 46.0
    record(folder, "notch_fs8.txt", before_tone + [(3, 24, tone(0.5, 2))], gain=0.98,
           residual=lambda s, n: (s == 3) * 0.98 * 0.5 * 10 ** (-depth / 20) * math.cos(2 * math.pi * n / 8))

    # a ramp, to pair each read with its input samples
    record(folder, "ramp.txt", [(1, 20, lambda t: VREF + 2e4 * t)])

    # a level at vref with the output 1.5 mV high
    record(folder, "offset.txt", [(1, 12, level(VREF))], residual=lambda s, n: 1.5e-3, gain=0.98)

    # ripple at fs/8 and 3fs/8 with unequal residuals, in both orders
    def ripple(first, second, small=1.0):
        stimulus = lambda t: (VREF + 0.4 + 0.05 * math.sin(2 * math.pi * 4e6 / 8 * (t - 2 * TICK))
                              + small * 0.05 * math.sin(2 * math.pi * 3 * 4e6 / 8 * (t - 2 * TICK)))
        residual = lambda s, n: 0.05 * (10 ** (-first / 20) * math.sin(2 * math.pi * n / 8)
                                        + 10 ** (-second / 20) * math.sin(2 * math.pi * 3 * n / 8))
        return [(1, 40, stimulus)], residual
    segments, residual = ripple(41.0, 55.0)
    record(folder, "ripple_low_first.txt", segments, residual)
    segments, residual = ripple(55.0, 41.0)
    record(folder, "ripple_low_second.txt", segments, residual)
    # as ripple_low_first, through a DC gain of 0.98
    segments, residual = ripple(41.0, 55.0)
    record(folder, "ripple_gain.txt", segments, residual, gain=0.98)

    # a 3fs/8 tone at 0.8 % and at 1.2 % of the fs/8 tone, with a 3fs/8 residual 60 dB under the
    # fs/8 tone: only the tone above the 1 % floor counts
    for name, small in (("ripple_under_floor.txt", 0.008), ("ripple_over_floor.txt", 0.012)):
        segments, residual = ripple(50.0, 60.0, small)
        record(folder, name, segments, residual)

    # sampling edges: E's write 0.3 ns late on its nmos gates and the x(n-2) cap of slot 1 0.5 ns
    # early on its nmos gate, so 0.8 ns; then the worst pair on the pmos gates; then a write edge missing
    edges(folder, "edges_nmos.txt", write_delay=(0.3e-9, 0.1e-9), cap_delay={"c4_e": (-0.5e-9, 0.0)})
    edges(folder, "edges_pmos.txt", write_delay=(0.1e-9, -0.4e-9), cap_delay={"c8_e": (0.2e-9, 0.5e-9)})
    edges(folder, "edges_missing.txt", missing=17)

    # a 2.0 Vpp sine at fs/64 with a second harmonic 62 dB and a third 66 dB down
    frequency = 4e6 / 64
    sine = lambda t: VREF + 1.0 * math.sin(2 * math.pi * frequency * (t - 2 * TICK))
    def distortion(s, n):
        theta = 2 * math.pi * (n - 3.5) / 64
        return 10 ** (-62 / 20) * math.sin(2 * theta) + 10 ** (-66 / 20) * math.sin(3 * theta)
    record(folder, "thd_sine.txt", [(1, 80, sine)], residual=lambda s, n: 0.0)
    record(folder, "thd_distorted.txt", [(1, 80, sine)], residual=distortion)
    record(folder, "thd_nyquist.txt", [(1, 80, sine)], residual=lambda s, n: 1e-3 * (-1) ** n)
    small = lambda t: VREF + 0.9 * math.sin(2 * math.pi * frequency * (t - 2 * TICK))
    record(folder, "thd_small_sine.txt", [(1, 80, small)])

    # sampling instants 7 ps late and 5 ps early, in both orders, then with the first instant
    # itself 6 ps late; a rising edge 40 ps late must not count. A line that falls once fails.
    late_rise = {5: 40e-12}
    sampling_edges(folder, "instants_late_first.txt", {3: 7e-12, 11: -5e-12}, late_rise)
    sampling_edges(folder, "instants_early_first.txt", {3: -5e-12, 11: 7e-12}, late_rise)
    sampling_edges(folder, "instants_first_late.txt", {0: 6e-12, 9: -3e-12}, late_rise)
    sampling_edges(folder, "instants_one_edge.txt", {}, samples=1)

    # the ripple record cut in the middle of a line, with a garbled row and with a NaN
    text = (folder / "ripple_gain.txt").read_text()
    lines = text.splitlines()
    (folder / "truncated.txt").write_text("\n".join(lines[:300] + [lines[300][: len(lines[300]) // 2]]))
    garbled = list(lines)
    garbled[300] = garbled[300].replace("e", "x", 2)
    (folder / "garbled.txt").write_text("\n".join(garbled) + "\n")
    fields = lines[300].split()
    fields[5] = "nan"
    (folder / "nan_row.txt").write_text("\n".join(lines[:300] + [" ".join(fields)] + lines[301:]) + "\n")


if __name__ == "__main__":
    write_all(sys.argv[1])
