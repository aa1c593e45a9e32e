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


def tone(amplitude, cycles_in_16, phase=0.0, level=VREF):
    frequency = cycles_in_16 / (16 * TICKS * TICK)
    return lambda t: level + amplitude * math.sin(2 * math.pi * frequency * (t - 2 * TICK) + phase)


def level(value):
    return lambda t: value


def write_all(folder):
    folder = Path(folder)
    dc = [(1, 10, level(VREF - 1.0)), (2, 10, level(VREF + 1.0))]
    before_tone = [(1, 10, level(VREF - 0.5))]

    # fs/8 tone, 1.0 Vpp, with a residual 46 dB under the DC gain of 0.98
    depth = 46.0
    record(folder, "notch_fs8.txt", before_tone + [(3, 24, tone(0.5, 2))], gain=0.98,
           residual=lambda s, n: (s == 3) * 0.98 * 0.5 * 10 ** (-depth / 20) * math.cos(2 * math.pi * n / 8))

    # fs/2 at 30, 120 and 210 degrees: residual 43 dB in phase and 50 dB in quadrature, and a
    # fixed pattern 55 dB down that every run carries
    phases = {3: 30, 4: 120, 5: 210}
    def nyquist(s, n):
        if s < 3:
            return 0.0
        phase = math.radians(phases[s])
        return 0.5 * (-1) ** n * (10 ** (-43 / 20) * math.sin(phase) + 10 ** (-50 / 20) * math.cos(phase)
                                  + 10 ** (-55 / 20))
    record(folder, "nyquist_three_phase.txt", before_tone + [(s, 24, tone(0.5, 8, math.radians(phases[s])))
                                                             for s in (3, 4, 5)], residual=nyquist)
    record(folder, "nyquist_one_phase.txt", before_tone + [(3, 24, tone(0.5, 8, math.radians(30)))],
           residual=nyquist)

    # fs/4 at 30, 120 and 210 degrees: residual 47 dB down turning with the tone, and a fixed
    # pattern of the tap rotation 52 dB down
    def quarter(s, n):
        if s < 3:
            return 0.0
        phase = math.radians(phases[s])
        return 0.5 * (10 ** (-47 / 20) * math.sin(2 * math.pi * n / 4 + phase + 0.4)
                      + 10 ** (-52 / 20) * math.cos(2 * math.pi * n / 4 + 1.1))
    record(folder, "quarter_three_phase.txt", before_tone + [(s, 24, tone(0.5, 4, math.radians(phases[s])))
                                                             for s in (3, 4, 5)], residual=quarter)

    # a tone segment of exactly 16 + 7 samples after the DC level, with a step residual that halves
    # every sample, and the same segment one sample short; a level follows so the last sample is read
    def step(s, n):
        return (s == 3) * 0.02 * 0.5 ** (n - 10)
    for name, count in (("step_23.txt", 23), ("step_22.txt", 22)):
        record(folder, name, before_tone + [(3, count, tone(0.5, 2)), (6, 2, level(VREF))], residual=step)

    # a read missing in the middle of the tone
    record(folder, "skipped_read.txt", before_tone + [(3, 30, tone(0.5, 2))], gap=[33])

    # a ramp, to pair each read with its input samples
    record(folder, "ramp.txt", [(1, 20, lambda t: VREF + 2e4 * t)])

    # an fs/8 run that goes on past the start of a second phase, which only fs/2 and fs/4 read
    record(folder, "notch_fs8_second_phase.txt", before_tone + [(3, 24, tone(0.5, 2)), (4, 6, tone(0.5, 2, math.pi / 2))],
           gain=0.98, residual=lambda s, n: (s == 3) * 0.98 * 0.5 * 10 ** (-depth / 20) * math.cos(2 * math.pi * n / 8))

    # fs/2 sampled at its zero crossings: no input amplitude to measure against
    record(folder, "nyquist_zero_phase.txt", before_tone + [(s, 24, tone(0.5, 8, 0.0)) for s in (3, 4, 5)])

    # both modes in one record: the levels again as segments 3 and 4
    record(folder, "two_modes.txt", dc + [(3, 10, level(VREF - 1.0)), (4, 10, level(VREF + 1.0))], gain=0.98)
    text = (folder / "two_modes.txt").read_text().splitlines()
    cut = next(index for index, line in enumerate(text) if float(line.split()[-1]) == 3)
    (folder / "two_modes_cut.txt").write_text("\n".join(text[:cut]) + "\n")

    # a power-up and a mode change: valid waits eight samples, reads 9 to 19, drops for twelve
    # samples (3 us) and reads 32 to 44. A read shows the residual of the sample before it. The input
    # sits at vref - 0.5 V before the power-up, vref + 0.5 V after it and vref - 0.5 V again from
    # sample 22. The first event's eight checked reads err by +0.6 and -0.4 mV, the second's by -2.0
    # and +1.5 mV, and the ninth read of the second is 5 mV off but is not one of the eight.
    errors = {8: 0.6e-3, 15: -0.4e-3, 31: -2.0e-3, 38: 1.5e-3, 39: 5e-3}
    events = dict(gap=set(range(1, 9)) | set(range(20, 32)), residual=lambda s, n: errors.get(n, 0.0))
    stepped = [(1, 1, level(VREF - 0.5)), (1, 21, level(VREF + 0.5)), (1, 23, level(VREF - 0.5))]
    record(folder, "mode_change.txt", stepped, gain=0.98, **events)
    record(folder, "mode_change_short.txt", stepped[:2] + [(1, 20, level(VREF - 0.5))], **events)
    record(folder, "mode_change_flat.txt", [(1, 45, level(VREF + 0.5))], **events)
    skipped = dict(events, gap=events["gap"] | {36})
    record(folder, "mode_change_skip.txt", stepped, **skipped)

    # the same events with reads 5 to 8 of the power-up 1.5 mV high, and with the first two fast
    # reads still holding one sample of the old level (1 V above the new one) in place of a new one
    late = dict(events, residual=lambda s, n: 1.5e-3 * (12 <= n <= 15))
    record(folder, "mode_change_late_error.txt", stepped, **late)
    stale = dict(events, residual=lambda s, n: 1.0 / 8 * (31 <= n <= 32))
    record(folder, "mode_change_stale_tap.txt", stepped, **stale)

    # the same events with the second step left out, and with the input ramping through the
    # reads of the second event
    record(folder, "mode_change_one_step.txt", stepped[:2] + [(1, 23, level(VREF + 0.5))], **events)
    ramped = stepped[:2] + [(1, 23, lambda t: VREF - 0.5 + 2e3 * (t - 22 * TICKS * TICK))]
    record(folder, "mode_change_ramp.txt", ramped, **events)

    # a power-up alone: the input steps after sample 2 and reads 11 to 21 follow, the second 0.8 mV low
    record(folder, "power_up.txt", [(1, 3, level(VREF - 0.5)), (1, 19, level(VREF + 0.5))],
           gap=set(range(1, 11)), residual=lambda s, n: -0.8e-3 * (n == 11))

    # a level at vref with the output 1.5 mV high
    record(folder, "offset.txt", [(1, 12, level(VREF))], residual=lambda s, n: 1.5e-3, gain=0.98)

    # an inverting channel
    record(folder, "inverted.txt", dc + [(3, 10, level(VREF - 1.0)), (4, 10, level(VREF + 1.0))], gain=-1.0)

    # the tone sits at fs/4 where the bench asks for fs/8
    record(folder, "swapped_tone.txt", before_tone + [(3, 24, tone(0.5, 4))])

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

    # 7fs/8 and 3fs/8 in one record, with residuals 46 and 52 dB under the DC gain of 0.98 in
    # either order, and each tone in turn 10 % short
    def harmonics(seventh, third, sizes=(0.5, 0.5)):
        stimulus = lambda t: tone(sizes[0], 14)(t) + tone(sizes[1], 6, 1.0)(t) - VREF
        residual = lambda s, n: (s == 3) * 0.98 * 0.5 * (10 ** (-seventh / 20) * math.cos(2 * math.pi * 2 * n / 16)
                                                         + 10 ** (-third / 20) * math.sin(2 * math.pi * 6 * n / 16 + 0.3))
        return before_tone + [(3, 24, stimulus)], residual
    for name, seventh, third, sizes in (("harmonics_low_seventh.txt", 46.0, 52.0, (0.5, 0.5)),
                                        ("harmonics_low_third.txt", 52.0, 46.0, (0.5, 0.5)),
                                        ("harmonics_short_seventh.txt", 46.0, 52.0, (0.45, 0.5)),
                                        ("harmonics_short_third.txt", 46.0, 52.0, (0.5, 0.45))):
        segments, residual = harmonics(seventh, third, sizes)
        record(folder, name, segments, residual, gain=0.98)

    # the fs/8 tone with a residual 48 dB down, then the two harmonics 46 and 52 dB down as segment 4
    segments, residual = harmonics(46.0, 52.0)
    fs8 = 0.98 * 0.5 * 10 ** (-48.0 / 20)
    record(folder, "fs8_then_harmonics.txt", before_tone + [(3, 24, tone(0.5, 2)), (4, 24, segments[-1][2])],
           lambda s, n: (s == 3) * fs8 * math.cos(2 * math.pi * n / 8) + residual(3 * (s == 4), n), gain=0.98)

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

    # a record of one mode only, and records of both modes cut in the middle of a line, with a
    # garbled row and with a NaN
    record(folder, "two_levels.txt", dc, gain=0.98)
    text = (folder / "two_modes.txt").read_text()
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
