import math
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import post, spectrum
from measure.waves import RecordError, crossings

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))
import make_records  # noqa: E402


@pytest.fixture(scope="session")
def records(tmp_path_factory):
    folder = tmp_path_factory.mktemp("records")
    make_records.write_all(folder)
    return folder


def figures(capsys, argv):
    assert post.main(argv) == 0
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_sine_of_known_amplitude():
    samples = np.loadtxt(CASES / "sine_fs8_0v25.txt")
    assert spectrum.amplitude(samples, 2) == pytest.approx(0.25, abs=1e-9)
    assert spectrum.amplitude(samples, 3) == pytest.approx(0.0, abs=1e-9)


def test_nyquist_bin_is_not_halved():
    samples = 1.65 + 0.4 * (-1.0) ** np.arange(16)
    assert spectrum.amplitude(samples, 8) == pytest.approx(0.4, rel=1e-9)


def test_notch_of_known_depth(records, capsys):
    result = figures(capsys, ["rejection", str(records / "notch_fs8.txt"), "--cycles", "2", "--amplitude", "0.5"])
    assert result["rejection_db"] == pytest.approx(46.0, abs=0.01)
    assert result["gain_db"] == pytest.approx(20 * math.log10(0.98), abs=1e-3)
    assert result["input_amplitude_v"] == pytest.approx(0.5, rel=1e-4)


def test_second_phase_is_read_only_at_fs2_and_fs4(records, capsys):
    result = figures(capsys, ["rejection", str(records / "notch_fs8_second_phase.txt"), "--cycles", "2", "--amplitude", "0.5"])
    assert result["rejection_db"] == pytest.approx(46.0, abs=0.01)


def test_nyquist_takes_the_worst_phase_and_the_pattern(records, capsys):
    result = figures(capsys, ["rejection", str(records / "nyquist_three_phase.txt"), "--cycles", "8", "--amplitude", "0.5"])
    worst = -20 * math.log10(math.hypot(10 ** (-43 / 20), 10 ** (-50 / 20)) + 10 ** (-55 / 20))
    assert result["rejection_db"] == pytest.approx(worst, abs=0.01)
    assert result["fixed_pattern_uv"] == pytest.approx(0.5e6 * 10 ** (-55 / 20), rel=1e-3)
    assert result["input_amplitude_v"] == pytest.approx(0.5, rel=1e-4)


def test_quarter_rate_adds_the_pattern(records, capsys):
    result = figures(capsys, ["rejection", str(records / "quarter_three_phase.txt"), "--cycles", "4", "--amplitude", "0.5"])
    assert result["rejection_db"] == pytest.approx(-20 * math.log10(10 ** (-47 / 20) + 10 ** (-52 / 20)), abs=0.01)
    assert result["tone_residual_uv"] == pytest.approx(0.5e6 * 10 ** (-47 / 20), rel=1e-3)


def test_nyquist_at_zero_crossings_fails(records):
    assert post.main(["rejection", str(records / "nyquist_zero_phase.txt"), "--cycles", "8", "--amplitude", "0.5"]) == 1


def test_nyquist_of_one_phase_fails(records):
    assert post.main(["rejection", str(records / "nyquist_one_phase.txt"), "--cycles", "8", "--amplitude", "0.5"]) == 1


def test_nyquist_needs_three_phases(records):
    assert post.main(["rejection", str(records / "notch_fs8.txt"), "--cycles", "8", "--amplitude", "0.5"]) == 1


def test_shortest_tone_segment_reads_its_last_sixteen(records, capsys):
    # the step residual of samples 7 to 22 of the segment, 10 being its first sample
    n = np.arange(17, 33)
    residual = 0.02 * 0.5 ** (n - 10)
    expected = 20 * math.log10(0.5 / spectrum.amplitude(residual, 2))
    result = figures(capsys, ["rejection", str(records / "step_23.txt"), "--cycles", "2", "--amplitude", "0.5"])
    assert result["rejection_db"] == pytest.approx(expected, abs=0.01)


def test_tone_segment_one_sample_short_fails(records):
    assert post.main(["rejection", str(records / "step_22.txt"), "--cycles", "2", "--amplitude", "0.5"]) == 1


def test_skipped_read_fails(records):
    assert post.main(["rejection", str(records / "skipped_read.txt"), "--cycles", "2", "--amplitude", "0.5"]) == 1


def test_each_read_pairs_with_the_sample_before_it(records):
    run = post.Run(records / "ramp.txt")
    assert list(run.newest[:4]) == [0, 1, 2, 3]
    for read, newest in enumerate(run.newest):
        if newest >= 7:
            assert run.outputs[read] == pytest.approx(run.inputs[newest - 7:newest + 1].mean(), abs=1e-6)


def test_swapped_tone_fails(records):
    assert post.main(["rejection", str(records / "swapped_tone.txt"), "--cycles", "2", "--amplitude", "0.5"]) == 1


@pytest.mark.parametrize("name", ["ripple_low_first.txt", "ripple_low_second.txt"])
def test_worst_of_unequal_tones(records, capsys, name):
    result = figures(capsys, ["function", str(records / name)])
    assert result["ripple_rejection_db"] == pytest.approx(41.0, abs=0.01)
    assert result["dc_gain_db"] == pytest.approx(0.0, abs=1e-3)


def test_tone_under_the_floor_is_left_out(records, capsys):
    under = figures(capsys, ["function", str(records / "ripple_under_floor.txt")])
    assert under["ripple_rejection_db"] == pytest.approx(50.0, abs=0.01)
    over = figures(capsys, ["function", str(records / "ripple_over_floor.txt")])
    assert over["ripple_rejection_db"] == pytest.approx(60.0 + 20 * math.log10(0.012), abs=0.01)


def test_floor_in_both_orders():
    n = np.arange(16)
    inputs = np.sin(2 * np.pi * 2 * n / 16) + 0.008 * np.sin(2 * np.pi * 6 * n / 16)
    outputs = 1e-3 * np.sin(2 * np.pi * 2 * n / 16) + 1e-3 * np.sin(2 * np.pi * 6 * n / 16)
    for bins in ([2, 6], [6, 2]):
        assert spectrum.worst_rejection_db(1.0, inputs, outputs, bins) == pytest.approx(60.0, abs=1e-6)


def test_worst_rejection_in_both_orders():
    n = np.arange(16)
    inputs = np.sin(2 * np.pi * 2 * n / 16) + np.sin(2 * np.pi * 6 * n / 16)
    low, high = 10 ** (-40 / 20), 10 ** (-52 / 20)
    first = low * np.sin(2 * np.pi * 2 * n / 16) + high * np.sin(2 * np.pi * 6 * n / 16)
    second = high * np.sin(2 * np.pi * 2 * n / 16) + low * np.sin(2 * np.pi * 6 * n / 16)
    for outputs in (first, second):
        for bins in ([2, 6], [6, 2]):
            assert spectrum.worst_rejection_db(1.0, inputs, outputs, bins) == pytest.approx(40.0, abs=1e-6)


HARMONICS = ["--cycles", "14", "6", "--amplitude", "0.5"]


@pytest.mark.parametrize("name, seventh, third", [("harmonics_low_seventh.txt", 46.0, 52.0),
                                                  ("harmonics_low_third.txt", 52.0, 46.0)])
def test_each_harmonic_at_its_own_bin(records, capsys, name, seventh, third):
    result = figures(capsys, ["tones", str(records / name)] + HARMONICS)
    assert result["rejection_7fs8_db"] == pytest.approx(seventh, abs=0.01)
    assert result["rejection_3fs8_db"] == pytest.approx(third, abs=0.01)
    assert result["gain_db"] == pytest.approx(20 * math.log10(0.98), abs=1e-3)
    assert result["input_amplitude_7fs8_v"] == pytest.approx(0.5, rel=1e-4)
    assert result["input_amplitude_3fs8_v"] == pytest.approx(0.5, rel=1e-4)


def test_tones_of_each_segment(records, capsys):
    path = str(records / "fs8_then_harmonics.txt")
    fs8 = figures(capsys, ["tones", path, "--cycles", "2", "--amplitude", "0.5"])
    assert fs8["rejection_fs8_db"] == pytest.approx(48.0, abs=0.01)
    harmonics = figures(capsys, ["tones", path, "--segment", "4"] + HARMONICS)
    assert harmonics["rejection_7fs8_db"] == pytest.approx(46.0, abs=0.01)
    assert harmonics["rejection_3fs8_db"] == pytest.approx(52.0, abs=0.01)


def test_tones_of_a_missing_segment_fail(records):
    assert post.main(["tones", str(records / "harmonics_low_seventh.txt"), "--segment", "4"] + HARMONICS) == 1


@pytest.mark.parametrize("name", ["harmonics_short_seventh.txt", "harmonics_short_third.txt"])
def test_harmonic_of_the_wrong_amplitude_fails(records, name):
    assert post.main(["tones", str(records / name)] + HARMONICS) == 1


def test_harmonics_in_one_bin_fail(records):
    assert post.main(["tones", str(records / "harmonics_low_seventh.txt"), "--cycles", "14", "2",
                      "--amplitude", "0.5"]) == 1


@pytest.mark.parametrize("name, worst", [("edges_nmos.txt", 0.8), ("edges_pmos.txt", 0.9)])
def test_worst_sampling_skew(records, capsys, name, worst):
    assert figures(capsys, ["skew", str(records / name)])["skew_ns"] == pytest.approx(worst, abs=1e-3)


def test_missing_write_edge_fails(records):
    assert post.main(["skew", str(records / "edges_missing.txt")]) == 1


def test_thd(records, capsys):
    clean = figures(capsys, ["thd", str(records / "thd_sine.txt"), "--amplitude", "1.0"])
    assert clean["thd_dbc"] < -150
    assert clean["input_amplitude_v"] == pytest.approx(1.0, rel=1e-4)
    distorted = figures(capsys, ["thd", str(records / "thd_distorted.txt"), "--amplitude", "1.0"])
    fundamental = math.sin(8 * math.pi / 64) / (8 * math.sin(math.pi / 64))
    expected = 10 * math.log10(10 ** (-6.2) + 10 ** (-6.6)) - 20 * math.log10(fundamental)
    assert distorted["thd_dbc"] == pytest.approx(expected, abs=0.01)


def test_thd_counts_the_nyquist_bin(records, capsys):
    fundamental = math.sin(8 * math.pi / 64) / (8 * math.sin(math.pi / 64))
    result = figures(capsys, ["thd", str(records / "thd_nyquist.txt"), "--amplitude", "1.0"])
    assert result["thd_dbc"] == pytest.approx(20 * math.log10(1e-3 / fundamental), abs=0.01)


@pytest.mark.parametrize("name, amplitude", [("thd_small_sine.txt", "1.0"), ("thd_sine.txt", "0.5")])
def test_thd_of_the_wrong_amplitude_fails(records, name, amplitude):
    assert post.main(["thd", str(records / name), "--amplitude", amplitude]) == 1


def test_dc_gain_of_both_modes(records, capsys):
    assert post.main(["dc_gain", str(records / "two_modes.txt")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2
    assert all(float(line.split(" = ")[1]) == pytest.approx(20 * math.log10(0.98), abs=1e-4) for line in lines)


def test_mode_change_checks_the_first_eight_reads_of_each_event(records, capsys):
    assert post.main(["mode_change", str(records / "mode_change.txt"), "--events", "2"]) == 0
    lines = capsys.readouterr().out.splitlines()
    errors = [float(line.split(" = ")[1]) for line in lines if line.startswith("valid_error_mv")]
    starts = [float(line.split(" = ")[1]) for line in lines if line.startswith("first_valid_us")]
    assert errors == pytest.approx([0.6, 2.0], abs=1e-3)
    assert starts == pytest.approx([(9 * 8 + 2) * 1e6 / 32e6, (32 * 8 + 2) * 1e6 / 32e6], abs=1e-3)


def test_mode_change_finds_an_error_on_reads_five_to_eight(records, capsys):
    assert post.main(["mode_change", str(records / "mode_change_late_error.txt"), "--events", "2"]) == 0
    errors = [float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()
              if line.startswith("valid_error_mv")]
    assert errors == pytest.approx([1.5, 0.0], abs=1e-3)


def test_mode_change_finds_a_stale_tap(records, capsys):
    assert post.main(["mode_change", str(records / "mode_change_stale_tap.txt"), "--events", "2"]) == 0
    errors = [float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()
              if line.startswith("valid_error_mv")]
    assert errors == pytest.approx([0.0, 125.0], abs=1e-2)


def test_mode_change_checks_a_power_up_alone(records, capsys):
    assert post.main(["mode_change", str(records / "power_up.txt"), "--events", "1"]) == 0
    errors = [float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()
              if line.startswith("valid_error_mv")]
    assert errors == pytest.approx([0.8], abs=1e-3)


@pytest.mark.parametrize("name, events", [("mode_change.txt", 1), ("mode_change.txt", 3),
                                          ("mode_change_short.txt", 2), ("mode_change_skip.txt", 2),
                                          ("mode_change_flat.txt", 2), ("mode_change_one_step.txt", 2),
                                          ("mode_change_ramp.txt", 2)])
def test_mode_change_fails_on_a_wrong_count_short_run_skip_unstepped_or_moving_input(records, name, events):
    assert post.main(["mode_change", str(records / name), "--events", str(events)]) == 1


def test_inverting_channel_fails(records):
    assert post.main(["dc_gain", str(records / "inverted.txt")]) == 1


@pytest.mark.parametrize("name", ["two_levels.txt", "two_modes_cut.txt"])
def test_dc_gain_of_one_mode_fails(records, name):
    assert post.main(["dc_gain", str(records / name)]) == 1


def test_function_gain_other_than_one(records, capsys):
    result = figures(capsys, ["function", str(records / "ripple_gain.txt")])
    assert result["dc_gain_db"] == pytest.approx(20 * math.log10(0.98), abs=1e-3)
    assert result["ripple_rejection_db"] == pytest.approx(41.0 + 20 * math.log10(0.98), abs=0.01)


def test_offset(records, capsys):
    assert figures(capsys, ["offset", str(records / "offset.txt")])["offset_mv"] == pytest.approx(1.5, abs=1e-3)


@pytest.mark.parametrize("name", ["truncated.txt", "garbled.txt", "nan_row.txt", "absent.txt"])
def test_broken_record_fails(records, name):
    assert post.main(["dc_gain", str(records / name)]) == 1


def test_reads_sit_one_tick_before_valid_falls(records):
    run = post.Run(records / "notch_fs8.txt")
    assert np.all(np.abs(run.outputs - 1.95) > 1e-6)
    assert np.allclose(np.diff(run.reads), 8 / 32e6)


def test_falling_and_rising_edges_differ():
    time = np.arange(8.0)
    signal = np.array([0, 0, 1, 1, 1, 0, 0, 1.0])
    assert np.allclose(crossings(time, signal, 0.5, rising=False), [4.5])
    assert np.allclose(crossings(time, signal, 0.5, rising=True), [1.5, 6.5])


def test_empty_record_fails():
    with pytest.raises(RecordError):
        spectrum.amplitude([1.0, 2.0], 1)


@pytest.mark.parametrize("name, spread", [("instants_late_first.txt", 12.0), ("instants_early_first.txt", 12.0),
                                          ("instants_first_late.txt", 9.0)])
def test_sampling_spread(records, capsys, name, spread):
    assert figures(capsys, ["instants", str(records / name)])["sampling_spread_ps"] == pytest.approx(spread, abs=0.01)


@pytest.mark.parametrize("name", ["instants_one_edge.txt", "garbled.txt", "absent.txt"])
def test_sampling_spread_of_a_broken_record_fails(records, name):
    assert post.main(["instants", str(records / name)]) == 1
