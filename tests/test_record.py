import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import post, rotation
from measure.waves import RecordError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))
import make_records  # noqa: E402
from make_records import RECORDS  # noqa: E402

# A record's figure against the model's worst over tone phase and frame. The record reads |L|
# and |M| exactly, and what is left comes from its DC gain, which two phases of an even tone and
# the three or two phase segments weigh slightly unevenly.
TOLERANCE_DB = 0.05
STEP = 0.10     # each cap's gain error in the scan


def weights(**errors):
    """Ideal weights with entries changed, given as name=((index, value), ...)."""
    result = rotation.Weights.ideal()
    for name, changes in errors.items():
        for index, value in changes:
            getattr(result, name)[index] = value
    return result


def columns(model, record, frame=0, **options):
    reads, cycles, phases = RECORDS[record]
    options.setdefault("phases", phases)
    segments = make_records.tone_segments(reads, cycles, **options)
    return make_records.waves(segments, make_records.rotation_channel(model, frame))


def measure(waves, record, **options):
    reads, cycles, phases = RECORDS[record]
    arguments = dict(reads=reads, cycles=list(cycles), amplitude=0.5, phases=phases)
    arguments.update(options)
    return dict(post.record_figures(post.Run(record, waves), **arguments))


def labels(record):
    reads, cycles, _ = RECORDS[record]
    return [post.tone_label(count, reads) for count in cycles]


# MODEL

def test_model_follows_the_rtl_and_the_summer():
    rtl = (ROOT / "rtl" / "wt_phasegen.sv").read_text()
    summer = (ROOT / "cells" / "wt_summer.sp").read_text()
    pattern = (r"next_lines\[CC \+ (?:3 \* \((\d+) \+ k\)|3 \* (\d+)|(\d+)) \+: 3\] = "
               r"cap_lines\(1'b([01]), sample, (k|\d+), (\d+), (\d+)\)")
    decoded = {}
    for loop, single, zero, phase_b, slot, delay, size in re.findall(pattern, rtl):
        first = int(loop or single or zero)
        slots = range(int(size)) if slot == "k" else [int(slot)]
        for offset in slots:
            cap = first + offset if slot == "k" else first
            decoded[cap] = (int(phase_b), offset, int(delay), int(size))
    assert sorted(decoded) == list(range(rotation.CAPS))

    nodes = dict(re.findall(r"^xlate(\d+)n b\d+ cl\d+ (\w+) ", summer, re.MULTILINE))
    sources = {"vin": "vin", "e": "even", "o": "odd"}
    for cap, (source, tap, size, slot) in enumerate(rotation.CAP_TABLE):
        phase_b, rtl_slot, delay, rtl_size = decoded[cap]
        assert (rtl_slot, delay, rtl_size) == (slot, size - 1, size), cap
        assert sources[nodes[str(cap)]] == source, cap
        assert phase_b == (source == "even"), cap
        assert tap == delay + (3 if source == "even" else 7 if source == "odd" else 0), cap

    assert "back(sample, 3, 4) == 2'(k)" in rtl   # E reads the slot written three samples before


def test_simulation_agrees_with_the_tap_table():
    generator = np.random.default_rng(7)
    model = rotation.Weights(
        cc_gain=1 + 0.02 * generator.standard_normal(20), cc_offset=1e-3 * generator.standard_normal(20),
        e_gain=1 + 0.02 * generator.standard_normal(4), e_offset=1e-3 * generator.standard_normal(4),
        o_gain=1 + 0.02 * generator.standard_normal(4), o_offset=1e-3 * generator.standard_normal(4),
        cf_gain=1 + 0.02 * generator.standard_normal(2))
    h, p = rotation.frame_taps(model)
    x = generator.standard_normal(60)
    for frame in range(12):
        m = np.arange(7, 60)
        counter = (m + frame) % 12
        expected = np.array([h[c] @ x[index - np.arange(8)] + p[c] for index, c in zip(m, counter)])
        assert np.allclose(rotation.output(model, x, frame), expected, rtol=0, atol=1e-14)


def test_ideal_channel_is_an_eight_tap_average():
    x = np.random.default_rng(3).standard_normal(40)
    y = rotation.output(rotation.Weights.ideal(), x, frame=5)
    assert np.allclose(y, np.convolve(x, np.ones(8) / 8, "valid"), atol=1e-15)
    figures = rotation.figures(rotation.Weights.ideal())
    assert figures["gain_db"] == pytest.approx(0.0, abs=1e-12)
    assert all(figures[f"rejection_{rotation.label(k)}_db"] > 250 for k in range(1, 8))


def test_one_cap_by_hand():
    # CC0 1 % large weighs x(n) 1.01/8 in every sample, so the channel stays time-invariant: at
    # every multiple of fs/8 the average nulls and only 0.01/8 is left, against a DC gain of
    # 1 + 0.01/8, which gives 20 log10(801) = 58.073 dB.
    figures = rotation.figures(weights(cc_gain=[(0, 1.01)]))
    for k in range(1, 8):
        assert figures[f"rejection_{rotation.label(k)}_db"] == pytest.approx(20 * math.log10(801), abs=1e-6)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(1.00125), abs=1e-9)

    # CC6 1 % large adds d = 0.01/8 to the x(n-3) weight in the samples whose counter is 3 mod 4.
    # At fs/8 (w = pi/4) L is the mean of d e^(-3jw) over the frame, 0.01/32, and M the mean of
    # d e^(3jw) e^(-2jwc), whose three terms e^(-j pi c/2) for c = 3, 7, 11 are all j, so
    # |M| = 0.01/32 too. The worst phase adds them: 20 log10((1 + 0.01/32) / (0.01/16)) = 64.085
    # dB. One tone phase alone reads anywhere from there up to no residual at all.
    figures = rotation.figures(weights(cc_gain=[(6, 1.01)]))
    assert figures["rejection_fs8_db"] == pytest.approx(20 * math.log10(1600.5), abs=1e-6)
    assert figures["rejection_fs8_db"] == pytest.approx(64.085, abs=1e-3)
    direct, mirrored, _ = rotation.tone_terms(weights(cc_gain=[(6, 1.01)]), 1)
    assert abs(direct) == pytest.approx(0.01 / 32) and abs(mirrored) == pytest.approx(0.01 / 32)


def test_exact_figures_agree_with_the_brute_force():
    generator = np.random.default_rng(11)
    cases = [weights(cc_gain=[(cap, 1 + STEP)]) for cap in (1, 4, 8, 13, 17, 19)]
    cases.append(rotation.Weights(
        cc_gain=1 + 0.01 * generator.standard_normal(20), cc_offset=2e-3 * generator.standard_normal(20),
        e_gain=1 + 0.01 * generator.standard_normal(4), e_offset=2e-3 * generator.standard_normal(4),
        o_gain=1 + 0.01 * generator.standard_normal(4), o_offset=2e-3 * generator.standard_normal(4),
        cf_gain=1 + 0.01 * generator.standard_normal(2)))
    cases.append(weights(cc_offset=[(2, 1e-3), (16, -2e-3)], cc_gain=[(9, 1.03)]))
    for model in cases:
        exact, sampled = rotation.figures(model), rotation.brute_force(model)
        for name, value in exact.items():
            # the grid of phases can only miss the worst phase, never pass it
            assert sampled[name] == pytest.approx(value, abs=0.005), name
            if name.startswith("rejection"):
                assert sampled[name] >= value - 1e-9, name


# CAP SCAN

@pytest.fixture(scope="module")
def scan():
    """Each cap at +10 % and -10 % with the model's worst figures, by simulation."""
    models = []
    for cap in range(rotation.CAPS):
        for sign in (1, -1):
            model = weights(cc_gain=[(cap, 1 + sign * STEP)])
            models.append((cap, sign, model, rotation.brute_force(model, phases=360)))
    return models


@pytest.mark.parametrize("record", list(RECORDS))
def test_cap_scan_reads_the_worst_phase_and_frame(scan, record):
    misses = []
    for cap, sign, model, worst in scan:
        for frame in range(12):
            result = measure(columns(model, record, frame), record)
            for label in labels(record):
                name = f"rejection_{label}_db"
                misses.append((abs(result[name] - worst[name]), cap, sign, frame, label,
                               result[name], worst[name]))
    miss = max(misses)
    assert miss[0] <= TOLERANCE_DB, f"cap {miss[1]} {miss[2]:+d}0 %, frame {miss[3]}, {miss[4]}: " \
                                     f"record {miss[5]:.3f} dB, model {miss[6]:.3f} dB"


# TONE TERMS

def test_notch_of_known_depth():
    # a time-invariant channel of gain 0.98 that passes 10^(-46/20) of its input besides the
    # average: every tone is left at that depth against a DC gain of 0.98 (1 + 10^(-46/20))
    depth = 10 ** (-46 / 20)
    channel = lambda x: 0.98 * (make_records.moving_average(x) + depth * x)  # noqa: E731
    reads, cycles, phases = RECORDS["fs8_fs4"]
    waves = make_records.waves(make_records.tone_segments(reads, cycles, phases), channel)
    result = measure(waves, "fs8_fs4")
    for label in ("fs8", "fs4"):
        assert result[f"rejection_{label}_db"] == pytest.approx(20 * math.log10((1 + depth) / depth), abs=1e-6)
        assert result[f"tone_residual_{label}_uv"] == pytest.approx(0.98 * depth * 0.5e6, rel=1e-6)
        assert result[f"input_amplitude_{label}_v"] == pytest.approx(0.5, rel=1e-6)
    assert result["gain_db"] == pytest.approx(20 * math.log10(0.98 * (1 + depth)), abs=1e-9)


@pytest.mark.parametrize("zero_cap, direct, mirrored, expected_db", [
    # CC0 weighs x(n) 1 + e0 always, so it adds e0/8 to L alone. CC15 (x(n-6), counter 3 mod 4)
    # at +10 % gives L = -0.1/32 and M = +0.1/32 at fs/4. With e0 = +2 %: L = 0.0025 - 0.003125,
    # M = 0.003125, against a gain of 1.005625, so 20 log10(1.005625 / 0.00375) = 48.568 dB.
    (1.02, -0.000625, 0.003125, 20 * math.log10(1.005625 / 0.00375)),
    # with e0 = -2 %: L = -0.005625 and M = 0.003125 against 1.000625, 41.160 dB
    (0.98, -0.005625, 0.003125, 20 * math.log10(1.000625 / 0.00875)),
])
def test_unequal_terms_at_fs4_in_both_orders(zero_cap, direct, mirrored, expected_db):
    model = weights(cc_gain=[(0, zero_cap), (15, 1 + STEP)])
    terms = rotation.tone_terms(model, 2)
    assert terms[0] == pytest.approx(direct, abs=1e-12) and terms[1] == pytest.approx(mirrored, abs=1e-12)
    assert rotation.figures(model)["rejection_fs4_db"] == pytest.approx(expected_db, abs=1e-6)
    for frame in (0, 1, 6):
        result = measure(columns(model, "fs8_fs4", frame), "fs8_fs4")
        assert result["tone_residual_fs4_uv"] == pytest.approx(0.5e6 * (abs(direct) + abs(mirrored)), rel=1e-6)
        assert result["fixed_pattern_fs4_uv"] == pytest.approx(0.0, abs=1e-3)
        assert result["rejection_fs4_db"] == pytest.approx(expected_db, abs=TOLERANCE_DB)


@pytest.mark.parametrize("record", ["fs2", "fs2_7fs8"])
def test_pattern_at_fs2_against_a_residual_of_the_other_sign(record):
    # CC1 (x(n-1), odd counters) 4 % large gives an in-phase gain of -0.04/16 at fs/2, so a
    # 0.5 V tone leaves -1.25 mV at the first segment's phase; its offset of -1 mV in every odd
    # sample is a pattern of +0.5 mV at fs/2 with the record's first read on counter 0. One phase
    # would read 0.75 mV; the worst phase is 1.75 mV against 0.5 V times 1.0025: 49.138 dB.
    model = weights(cc_gain=[(1, 1.04)], cc_offset=[(1, -1e-3)])
    expected = 20 * math.log10(1.0025 * 0.5 / 1.75e-3)
    assert rotation.figures(model)["rejection_fs2_db"] == pytest.approx(expected, abs=1e-6)
    for frame in range(12):
        result = measure(columns(model, record, frame), record, plain=RECORDS[record][1][0])
        assert result["tone_residual_fs2_uv"] == pytest.approx(1250.0, rel=1e-6)
        assert result["fixed_pattern_fs2_uv"] == pytest.approx(500.0, rel=1e-6)
        assert result["rejection_fs2_db"] == pytest.approx(expected, abs=TOLERANCE_DB)
        assert result["rejection_db"] == result["rejection_fs2_db"]


def test_phase_is_measured_not_taken_as_nominal():
    # CC8's offset in one sample of four is a pattern at fs/4
    model = weights(cc_gain=[(7, 0.9)], cc_offset=[(8, 1e-3)])
    nominal = measure(columns(model, "fs8_fs4", 4), "fs8_fs4")
    turned = measure(columns(model, "fs8_fs4", 4, angles=(47.0, 101.0, 233.0)), "fs8_fs4")
    assert nominal["fixed_pattern_fs4_uv"] > 100
    for name in ("tone_residual_fs8_uv", "tone_residual_fs4_uv", "fixed_pattern_fs4_uv"):
        assert turned[name] == pytest.approx(nominal[name], rel=1e-6)


# RECORDS THAT MUST FAIL

def fails(waves, record, **options):
    with pytest.raises(RecordError):
        measure(waves, record, **options)


def test_swapped_harmonic_fails():
    # 7fs/8 drawn at fs/8 gives the same samples, so only the stimulus between them shows it
    model = weights(cc_gain=[(7, 1.1)])
    fails(columns(model, "fs2_7fs8", drawn=(12, 3)), "fs2_7fs8")
    fails(columns(model, "fs8_fs4", drawn=(21, 6)), "fs8_fs4")


@pytest.mark.parametrize("sizes", [(0.5, 0.45), (0.45, 0.5), (0.5, 0.515)])
def test_wrong_amplitude_on_one_tone_fails(sizes):
    fails(columns(rotation.Weights.ideal(), "3fs8_3fs4", sizes=sizes), "3fs8_3fs4")


@pytest.mark.parametrize("record", ["fs8_fs4", "5fs8", "fs2"])
def test_record_cut_before_its_last_segment_fails(record):
    waves = columns(weights(cc_gain=[(3, 1.1)]), record)
    reads, _, phases = RECORDS[record]
    start = waves["time"][np.argmax(waves["segment"] == phases + 2)]
    fails(make_records.cut(waves, start), record)
    fails(make_records.cut(waves, start + (reads + 3) * 8 * make_records.TICK), record)
    assert measure(waves, record)


def test_two_odd_tones_fail():
    waves = columns(rotation.Weights.ideal(), "fs8_fs4", drawn=(3, 9))
    fails(waves, "fs8_fs4", cycles=[3, 9])


def test_two_even_tones_fail():
    waves = columns(rotation.Weights.ideal(), "fs8_fs4", drawn=(6, 12))
    fails(waves, "fs8_fs4", cycles=[6, 12])


def test_even_tone_with_two_phases_fails():
    model = weights(cc_gain=[(5, 1.1)])
    fails(columns(model, "fs8_fs4", phases=2), "fs8_fs4", phases=2)
    fails(columns(model, "fs2", phases=2), "fs2", phases=2)
    fails(columns(model, "fs8_fs4"), "fs8_fs4", phases=2)


def test_odd_tone_with_one_phase_fails():
    fails(columns(rotation.Weights.ideal(), "5fs8", phases=1), "5fs8", phases=1)


def test_fs2_at_its_zero_crossings_fails():
    # a sample falls a quarter sample into the segment, so -45 degrees samples every zero crossing
    fails(columns(rotation.Weights.ideal(), "fs2", angles=(-45.0, 135.0, -45.0)), "fs2")


def test_skipped_read_fails():
    reads = RECORDS["fs8_fs4"][0]
    segments = make_records.tone_segments(reads, RECORDS["fs8_fs4"][1], 3)
    skipped = make_records.LEVEL_SAMPLES + reads + 8 + 20
    model = make_records.rotation_channel(rotation.Weights.ideal())
    fails(make_records.waves(segments, model, gap=[skipped]), "fs8_fs4")


def test_stimulus_outside_the_input_range_fails():
    fails(columns(rotation.Weights.ideal(), "fs8_fs4", level=make_records.VREF + 0.1), "fs8_fs4")


def test_segments_out_of_frame_step_fail():
    fails(columns(rotation.Weights.ideal(), "fs8_fs4", guard=2), "fs8_fs4")


def test_tones_off_the_fs8_grid_fail():
    waves = columns(rotation.Weights.ideal(), "fs8_fs4")
    fails(waves, "fs8_fs4", cycles=[4, 6])
    fails(waves, "fs8_fs4", cycles=[3, 6], plain=9)


# COMMAND LINE

def test_record_command_prints_each_figure(tmp_path, capsys):
    model = weights(cc_gain=[(1, 1.04)], cc_offset=[(1, -1e-3)])
    make_records.write_waves(tmp_path, "waves.txt", columns(model, "fs2_7fs8"))
    argv = ["record", str(tmp_path / "waves.txt"), "--reads", "24", "--tones", "12", "21",
            "--amplitude", "0.5", "--plain", "12"]
    assert post.main(argv) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["gain_db", "input_amplitude_fs2_v", "tone_residual_fs2_uv", "fixed_pattern_fs2_uv",
                             "rejection_fs2_db", "rejection_db", "input_amplitude_7fs8_v",
                             "tone_residual_7fs8_uv", "rejection_7fs8_db"]
    assert float(printed["rejection_db"]) == pytest.approx(20 * math.log10(1.0025 * 0.5 / 1.75e-3), abs=0.01)
    assert post.main(argv[:-2] + ["--phases", "2"]) == 1
    assert post.main(["record", str(tmp_path / "absent.txt"), "--tones", "3", "--amplitude", "0.5"]) == 1

    lines = (tmp_path / "waves.txt").read_text().splitlines()
    lines[900] = lines[900].replace("e", "x", 2)
    (tmp_path / "garbled.txt").write_text("\n".join(lines) + "\n")
    assert post.main(["record", str(tmp_path / "garbled.txt")] + argv[2:]) == 1


def test_second_pair_of_tones_in_one_run():
    # fs/2 with 7fs/8, then 3fs/8 with 3fs/4 in segments 6 to 8, as rej_fs2_fast draws them: the
    # second pair reads as it does in a record of its own, 96 samples (eight frames) later
    model = weights(cc_gain=[(4, 1.10)])
    first = make_records.tone_segments(24, (12, 21), 3)
    second = [(marker + 3 if marker else 0, count, stimulus)
              for marker, count, stimulus in make_records.tone_segments(24, (9, 18), 3)[1:]]
    waves = make_records.waves(first + second, make_records.rotation_channel(model, 0))
    both = dict(post.record_figures(post.Run("two pairs", waves), 24, [9, 18], 0.5, first=6))
    alone = measure(columns(model, "3fs8_3fs4"), "3fs8_3fs4")
    for label in labels("3fs8_3fs4"):
        assert both[f"rejection_{label}_db"] == pytest.approx(alone[f"rejection_{label}_db"], abs=TOLERANCE_DB)
    assert dict(post.record_figures(post.Run("two pairs", waves), 24, [12, 21], 0.5, plain=12))["rejection_db"] > 0
