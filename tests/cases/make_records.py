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

    # fs/2 at 30 and 120 degrees, residual 43 dB in phase and 50 dB in quadrature
    def nyquist(s, n):
        phase = math.radians(30 if s == 3 else 120)
        return (s >= 3) * 0.5 * (-1) ** n * (10 ** (-43 / 20) * math.sin(phase) + 10 ** (-50 / 20) * math.cos(phase))
    record(folder, "nyquist_two_phase.txt", before_tone + [(3, 24, tone(0.5, 8, math.radians(30))),
                                          (4, 24, tone(0.5, 8, math.radians(120)))], residual=nyquist)

    # an fs/8 run that goes on past the start of a second phase, which only fs/2 reads
    record(folder, "notch_fs8_second_phase.txt", before_tone + [(3, 24, tone(0.5, 2)), (4, 6, tone(0.5, 2, math.pi / 2))],
           gain=0.98, residual=lambda s, n: (s == 3) * 0.98 * 0.5 * 10 ** (-depth / 20) * math.cos(2 * math.pi * n / 8))

    # fs/2 sampled at its zero crossings: no input amplitude to measure against
    record(folder, "nyquist_zero_phase.txt", before_tone + [(3, 24, tone(0.5, 8, 0.0)), (4, 24, tone(0.5, 8, 0.0))])

    # both modes in one record: the levels again as segments 3 and 4
    record(folder, "two_modes.txt", dc + [(3, 10, level(VREF - 1.0)), (4, 10, level(VREF + 1.0))], gain=0.98)

    # valid drops for six samples; the first output after it is 3 mV high
    record(folder, "valid_gap.txt", [(1, 30, level(VREF + 0.5))], gap=range(10, 16),
           residual=lambda s, n: 0.003 if n == 15 else 0.0)

    # an inverting channel
    record(folder, "inverted.txt", dc, gain=-1.0)

    # the tone sits at fs/4 where the bench asks for fs/8
    record(folder, "swapped_tone.txt", before_tone + [(3, 24, tone(0.5, 4))])

    # ripple at fs/8 and 3fs/8 with unequal residuals, in both orders
    def ripple(first, second):
        stimulus = lambda t: (VREF + 0.4 + 0.05 * math.sin(2 * math.pi * 4e6 / 8 * (t - 2 * TICK))
                              + 0.05 * math.sin(2 * math.pi * 3 * 4e6 / 8 * (t - 2 * TICK)))
        residual = lambda s, n: 0.05 * (10 ** (-first / 20) * math.sin(2 * math.pi * n / 8)
                                        + 10 ** (-second / 20) * math.sin(2 * math.pi * 3 * n / 8))
        return [(1, 40, stimulus)], residual
    segments, residual = ripple(41.0, 55.0)
    record(folder, "ripple_low_first.txt", segments, residual)
    segments, residual = ripple(55.0, 41.0)
    record(folder, "ripple_low_second.txt", segments, residual)

    # a 2.0 Vpp sine at fs/64 with a second harmonic 62 dB and a third 66 dB down
    frequency = 4e6 / 64
    sine = lambda t: VREF + 1.0 * math.sin(2 * math.pi * frequency * (t - 2 * TICK))
    def distortion(s, n):
        theta = 2 * math.pi * (n - 3.5) / 64
        return 10 ** (-62 / 20) * math.sin(2 * theta) + 10 ** (-66 / 20) * math.sin(3 * theta)
    record(folder, "thd_sine.txt", [(1, 80, sine)], residual=lambda s, n: 0.0)
    record(folder, "thd_distorted.txt", [(1, 80, sine)], residual=distortion)

    # a record cut in the middle of a line, and one with a garbled row
    record(folder, "two_levels.txt", dc, gain=0.98)
    text = (folder / "two_levels.txt").read_text()
    (folder / "truncated.txt").write_text(text[: len(text) // 2 + 17])
    lines = text.splitlines()
    lines[300] = lines[300].replace("e", "x", 2)
    (folder / "garbled.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    write_all(sys.argv[1])
