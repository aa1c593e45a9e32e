import math
import sys
from pathlib import Path

import pytest

from measure import events

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))
import make_records  # noqa: E402

VREF = make_records.VREF
GAIN = 0.98

# A power-up, a second slow level, a guard sample, a mode change and a second fast level, as the
# dc_gain deck marks them. A read at sample n shows the output of sample n - 1. valid waits until
# the first read whose eight taps all hold the event's level: reads of samples 12 to 22 after the
# power-up and 43 to 55 after the change.
LEVELS = [(0, 5, VREF - 0.5), (1, 18, VREF + 0.5), (2, 12, VREF - 0.5), (0, 1, VREF - 0.5),
          (3, 20, VREF - 1.0), (4, 12, VREF + 0.5)]
WAIT = set(range(1, 13)) | set(range(34, 44))


def write(folder, name, levels=LEVELS, errors={}, gap=WAIT, moving=None, gain=GAIN):
    segments = [(segment, count, make_records.level(value)) for segment, count, value in levels]
    if moving is not None:
        segment, count, value = levels[moving]
        start = sum(count for _, count, _ in levels[:moving]) * make_records.TICKS * make_records.TICK
        segments[moving] = (segment, count, lambda t: value + 2e3 * (t - start))
    make_records.record(folder, name, segments, gain=gain, gap=gap,
                        residual=lambda s, n: errors.get(n, 0.0))
    return str(folder / name)


def figures(capsys, path):
    assert events.main([path]) == 0
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return found


def test_both_events_and_both_gains(tmp_path, capsys):
    # the eight checked reads err by +0.6 and -0.4 mV after the power-up and by -2.0 and +1.5 mV
    # after the change; the ninth read after the change is 5 mV off and is not checked
    path = write(tmp_path, "events.txt", errors={12: 0.6e-3, 19: -0.4e-3, 43: -2.0e-3, 50: 1.5e-3, 51: 5e-3})
    found = figures(capsys, path)
    assert found["powerup_error_mv"] == pytest.approx([0.6], abs=1e-3)
    assert found["change_error_mv"] == pytest.approx([2.0], abs=1e-3)
    assert found["gain_db"] == pytest.approx([20 * math.log10(GAIN)] * 2, abs=1e-4)


def test_error_on_reads_five_to_eight(tmp_path, capsys):
    path = write(tmp_path, "late.txt", errors={16: 1.5e-3, 17: 1.5e-3, 18: 1.5e-3, 19: 1.5e-3})
    assert figures(capsys, path)["powerup_error_mv"] == pytest.approx([1.5], abs=1e-3)


def test_stale_tap_after_the_change(tmp_path, capsys):
    # the first two reads after the change hold one sample of the old level, 0.5 V above the new one
    path = write(tmp_path, "stale.txt", errors={43: 0.5 / 8, 44: 0.5 / 8})
    assert figures(capsys, path)["change_error_mv"] == pytest.approx([62.5], abs=1e-2)


def test_record_cut_before_the_fast_levels_fails(tmp_path):
    assert events.main([write(tmp_path, "cut.txt", levels=LEVELS[:3])]) == 1


def test_skipped_read_fails(tmp_path):
    assert events.main([write(tmp_path, "skip.txt", gap=WAIT | {47})]) == 1


def test_early_valid_fails(tmp_path):
    # valid rises one read early after the change, with a tap of the slow level
    assert events.main([write(tmp_path, "early.txt", gap=WAIT - {43})]) == 1


def test_unstepped_event_fails(tmp_path):
    levels = [(0, 5, VREF + 0.5)] + LEVELS[1:]
    assert events.main([write(tmp_path, "flat.txt", levels=levels)]) == 1


def test_input_moving_through_the_reads_fails(tmp_path):
    assert events.main([write(tmp_path, "moving.txt", moving=4)]) == 1


def test_short_event_fails(tmp_path):
    levels = LEVELS[:4] + [(3, 17, VREF - 1.0), (4, 12, VREF + 0.5)]
    assert events.main([write(tmp_path, "short.txt", levels=levels)]) == 1


def test_inverting_channel_fails(tmp_path):
    assert events.main([write(tmp_path, "inverted.txt", gain=-1.0)]) == 1
