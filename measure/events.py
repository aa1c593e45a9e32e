"""Figures of the dc_gain bench: the first valid reads after a slow-mode power-up and after a
slow-to-fast change, and the DC gain of each mode.

The deck marks four input levels: 1 (slow, after the power-up), 2 (slow), 3 (fast, after the mode
change) and 4 (fast); 0 marks samples that are not read. Levels 1 and 3 open with an event."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import spectrum
from .post import TAPS, Run
from .waves import RecordError

EVENTS = {1: "powerup", 3: "change"}
MODES = {"slow": (1, 2), "fast": (3, 4)}
LEVEL_READS = 2
CHECKED = 8    # valid reads held to the settled output after an event
SETTLED = 3    # last reads of the level that give its settled output


def valid_reads(run, segment):
    """Indices of the valid reads whose newest sample lies in the segment, in order."""
    where = [index for index, newest in enumerate(run.newest)
             if 0 <= newest < run.segments.size and run.segments[newest] == segment]
    if not where:
        raise RecordError(f"level {segment} has no valid read")
    return where


def settled(run, reads, segment):
    """The reads whose eight taps all lie in the segment."""
    return [index for index in reads if run.newest[index] >= TAPS - 1
            and np.all(run.segments[run.newest[index] - TAPS + 1:run.newest[index] + 1] == segment)]


def event_error(run, segment):
    """Worst error of the first CHECKED reads after the event against the mean of the level's last
    SETTLED reads. The event's first valid read must already hold eight taps of the level, and no
    read may be skipped."""
    reads = valid_reads(run, segment)
    if settled(run, reads, segment) != reads:
        raise RecordError(f"level {segment}: a valid read holds a tap from before the event")
    if len(reads) < CHECKED + SETTLED:
        raise RecordError(f"level {segment}: {len(reads)} valid reads, {CHECKED + SETTLED} needed")
    if np.any(np.diff(run.newest[reads]) != 1):
        raise RecordError(f"level {segment}: the reads skip or repeat a sample")
    start = np.nonzero(run.segments == segment)[0][0]
    if start == 0 or np.abs(run.inputs[start - 1] - run.inputs[start]) < 0.1:
        raise RecordError(f"level {segment}: the input is not stepped before the event")
    inputs = run.inputs[start:run.newest[reads[-1]] + 1]
    if np.ptp(inputs) > 1e-3:
        raise RecordError(f"level {segment}: the input moves within the event's reads")

    checked, late = reads[:CHECKED], reads[-SETTLED:]
    level = (run.outputs[late] - run.vref[late]).mean()
    error = run.outputs[checked] - run.vref[checked] - level
    return np.abs(error).max(), run.reads[reads[0]]


def level(run, segment):
    """Mean input and output of the last LEVEL_READS settled reads of a level."""
    reads = settled(run, valid_reads(run, segment), segment)
    if len(reads) < LEVEL_READS:
        raise RecordError(f"level {segment}: {len(reads)} settled reads, {LEVEL_READS} needed")
    reads = reads[-LEVEL_READS:]
    inputs = np.concatenate([run.inputs[run.newest[index] - TAPS + 1:run.newest[index] + 1]
                             for index in reads])
    return inputs.mean(), run.outputs[reads].mean()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("waves", help="wrdata record, relative to $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / args.waves
    try:
        run = Run(path)
        figures = []
        for segment, name in EVENTS.items():
            error, first = event_error(run, segment)
            figures += [(f"{name}_first_valid_us", 1e6 * first, 3), (f"{name}_error_mv", 1e3 * error, 3)]
        for mode, (first, second) in MODES.items():
            (x1, y1), (x2, y2) = level(run, first), level(run, second)
            gain = spectrum.dc_gain((x1, x2), (y1, y2))
            figures += [(f"gain_{mode}_db", spectrum.db(gain), 4), ("gain_db", spectrum.db(gain), 4)]
    except RecordError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value, digits in figures:
        print(f"{name} = {value:.{digits}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
