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


def test_each_read_pairs_with_the_sample_before_it(records):
    run = post.Run(records / "ramp.txt")
    assert list(run.newest[:4]) == [0, 1, 2, 3]
    for read, newest in enumerate(run.newest):
        if newest >= 7:
            assert run.outputs[read] == pytest.approx(run.inputs[newest - 7:newest + 1].mean(), abs=1e-6)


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


def test_function_gain_other_than_one(records, capsys):
    result = figures(capsys, ["function", str(records / "ripple_gain.txt")])
    assert result["dc_gain_db"] == pytest.approx(20 * math.log10(0.98), abs=1e-3)
    assert result["ripple_rejection_db"] == pytest.approx(41.0 + 20 * math.log10(0.98), abs=0.01)


def test_offset(records, capsys):
    assert figures(capsys, ["offset", str(records / "offset.txt")])["offset_mv"] == pytest.approx(1.5, abs=1e-3)


@pytest.mark.parametrize("name", ["truncated.txt", "garbled.txt", "nan_row.txt", "absent.txt"])
def test_broken_record_fails(records, name):
    assert post.main(["function", str(records / name)]) == 1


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
