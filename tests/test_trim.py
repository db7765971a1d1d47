"""Trim procedure checks"""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from maytap import design, model, trim


@pytest.fixture(scope="module")
def table():
    return design.build()["trim_table"]


def shifted(gb_error, code_scale=1.0):
    return [trim.frequency_of_gb((2 - 2 * math.cos(angle)) * (1 + gb_error) * code_scale) for angle in design.ANGLES]


def test_no_error_keeps_the_nominal_code(table):
    result = trim.choose_code(shifted(0.0), table=table)
    assert result.code == 16
    assert result.in_range
    assert max(abs(e) for e in result.predicted_errors) < 1e-9


def test_gb_error_maps_to_the_code_that_removes_it(table):
    # gB 2% high needs more feedback capacitance, so a higher code
    target = 1 / 1.02
    expected = min(range(32), key=lambda code: abs(table[code] - target))
    result = trim.choose_code(shifted(0.02), table=table)
    assert result.common_error == pytest.approx(0.02, rel=0.05)
    assert result.code == expected
    assert result.code > 16
    low = trim.choose_code(shifted(-0.02), table=table)
    assert low.code < 16
    assert max(abs(e) for e in result.predicted_errors) < 0.002


def test_correction_beyond_the_range_is_reported(table):
    result = trim.choose_code(shifted(0.09), table=table)
    assert not result.in_range
    assert result.code == 31
    assert "beyond the trim range" in result.note
    result = trim.choose_code(shifted(-0.09), table=table)
    assert not result.in_range
    assert result.code == 0


def test_sensitivity():
    assert trim.sensitivity(math.pi / 8) == pytest.approx(0.506, abs=1e-3)
    assert trim.sensitivity(math.pi / 3) == pytest.approx(0.551, abs=1e-3)


def test_missing_or_garbled_frequencies_fail(table):
    with pytest.raises(ValueError):
        trim.choose_code(shifted(0.0)[:3], table=table)
    with pytest.raises(ValueError):
        trim.choose_code([250e3, float("nan"), 500e3, 666e3], table=table)
    with pytest.raises(ValueError):
        trim.choose_code(shifted(0.0), table=None)


# captures of the model's loop

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))
import make_captures  # noqa: E402

SHIFTS = (-0.013, 0.007)
NOISE_BOUND = (5e-4, 5e-4, 5e-4, 2.5e-3)  # relative, by angle, looser at pi/3 where the loop's own tones limit it
SPEC_LIMIT = 5e-3


@pytest.fixture(scope="module")
def drawn():
    return design.build()


@pytest.fixture(scope="module")
def rings(drawn):
    return {(sel, shift): make_captures.ring_stream(drawn, sel, shift) for sel in range(4) for shift in SHIFTS}


@pytest.fixture(scope="module")
def noises(drawn):
    return {(sel, shift): make_captures.noise_stream(drawn, sel, shift) for sel in range(4) for shift in SHIFTS}


def report(name, errors, bounds):
    for (sel, shift), error in sorted(errors.items()):
        print(f"{name}: sel {sel}, gB {shift:+.1%}: error {error * 100:+.4f}%, bound {bounds[sel] * 100:.3f}%, "
              f"{SPEC_LIMIT / bounds[sel]:.0f} times inside the specification's {SPEC_LIMIT:.1%}")


def test_ring_frequency_of_shifted_loops(rings):
    errors, bounds = {}, {}
    for (sel, shift), (bits, notch) in rings.items():
        estimate = trim.ring_frequency(bits)
        errors[sel, shift] = estimate.frequency / notch - 1
        bounds[sel] = estimate.precision
        assert abs(errors[sel, shift]) <= estimate.precision
        assert estimate.precision == pytest.approx(1 / (make_captures.RING_SAMPLES - 1), rel=0.01)
        assert estimate.residual <= 1.0
        # the ring must sit on the shifted side of the nominal notch
        assert (estimate.frequency / design.notch_hz(design.ANGLES[sel]) - 1) * shift > 0
    report("ring", errors, bounds)


def test_ring_precision_is_one_sample_over_the_span(drawn):
    # near the nominal notch the crossings nearly repeat on the same samples, the hardest case
    worst = 0.0
    for sel in range(4):
        for samples in (1200, 2100, 3000):
            bits, notch = make_captures.ring_stream(drawn, sel, 0.0, samples)
            estimate = trim.ring_frequency(bits, precision=1.0)
            worst = max(worst, abs(estimate.frequency / notch - 1) / estimate.precision)
            assert abs(estimate.frequency / notch - 1) <= estimate.precision
    print(f"ring: worst error over 12 records at the nominal notch is {worst:.2f} of the stated precision")


def test_decaying_ring_with_comparator_offset(drawn):
    # a ring that loses 0.05% a sample, down to 1.7 times the comparator offset at the end of the record
    for sel, entry in enumerate(drawn["angles"]):
        angle = entry["angle"] * (1 - 0.004)
        n = np.arange(make_captures.RING_SAMPLES)
        ring = entry["kick_swing2_v"] * (1 - 5e-4) ** n * np.sin(angle * n + 0.3) + design.COMPARATOR_OFFSET_V
        estimate = trim.ring_frequency(np.where(ring >= 0, 1.0, -1.0))
        assert estimate.frequency / (angle * design.SAMPLE_RATE / (2 * math.pi)) - 1 == pytest.approx(0, abs=estimate.precision)
        assert estimate.residual < 1.0


def test_short_ring_is_refused(rings):
    bits, _ = rings[0, SHIFTS[0]]
    with pytest.raises(ValueError, match="needs 2000 samples of ring"):
        trim.ring_frequency(bits[:1500])
    estimate = trim.ring_frequency(bits[:1500], precision=1e-3)
    assert estimate.precision == pytest.approx(1 / 1499, rel=0.02)
    with pytest.raises(ValueError, match="crossings, and a ring needs 8"):
        trim.ring_frequency(bits[:40], precision=1.0)


@pytest.mark.parametrize("sel", range(4))
def test_ring_with_a_flipped_bit_is_no_clean_ring(rings, sel):
    bits, _ = rings[sel, SHIFTS[1]]
    times = trim.crossing_times(bits)
    middles = (times[:-1] + times[1:]) / 2
    for near in (40, len(bits) - 40):
        # flip the bit halfway along a run, near the start and near the end, where the fit leaves it alone
        place = int(middles[np.argmin(np.abs(middles - near))])
        glitched = bits.copy()
        glitched[place] = -glitched[place]
        with pytest.raises(ValueError, match="do not fit one frequency"):
            trim.ring_frequency(glitched)


def test_ring_of_two_frequencies_is_refused(drawn):
    # one half rings 0.5% from the other, in either order
    low, _ = make_captures.ring_stream(drawn, 1, -0.01)
    high, _ = make_captures.ring_stream(drawn, 1, 0.0)
    for first, second in ((low, high), (high, low)):
        joined = np.concatenate([first[:2048], second[:2048] * first[2047] * second[0]])
        with pytest.raises(ValueError, match="do not fit one frequency"):
            trim.ring_frequency(joined)


@pytest.mark.parametrize("capture, message", [
    ([], "empty"),
    ([0, 1, 2, 1], "other than 0/1 or -1/\\+1 \\(2 at sample 2\\)"),
    ([-1, 1, 0, 1], "other than 0/1 or -1/\\+1 \\(0 at sample 2\\)"),
    ([1, 0, float("nan"), 1], "not finite"),
    ([[0, 1], [1, 0]], "not a single series"),
    (["a", "b"], "not numbers"),
])
def test_garbled_captures_are_refused(capture, message):
    for estimator in (trim.ring_frequency, lambda values: trim.noise_notch(values, None, design.ANGLES[0])):
        with pytest.raises(ValueError, match=message):
            estimator(capture)


def test_both_codings_give_the_same_ring(rings):
    bits, _ = rings[2, SHIFTS[0]]
    assert trim.ring_frequency((bits + 1) / 2).frequency == trim.ring_frequency(bits).frequency


def test_noise_minimum_of_shifted_loops(drawn, noises):
    errors = {}
    for (sel, shift), (bits, notch) in noises.items():
        loop = model.realised_loop(drawn, sel, design.TRIM_NOMINAL)
        estimate = trim.noise_notch(bits, loop, design.ANGLES[sel], gain=trim.quantizer_gain(drawn, sel))
        errors[sel, shift] = estimate.frequency / notch - 1
        assert abs(errors[sel, shift]) <= NOISE_BOUND[sel]
        assert estimate.depth_db >= 18
        assert estimate.tone_db >= 45
    report("noise minimum", errors, NOISE_BOUND)


def linear_capture(angle, drawn, sel, samples=trim.NOISE_SAMPLES, seed=5):
    """White noise through the loop's NTF, zeros at this angle, with the trim tone: a spectrum without one-bit tones."""
    loop = model.realised_loop(drawn, sel, design.TRIM_NOMINAL)
    gain = trim.quantizer_gain(drawn, sel)
    p1 = 2 * math.cos(angle) - gain * (loop.g * loop.b1 + loop.b2)
    p2 = 1 - gain * loop.b2
    noise = np.random.default_rng(seed).standard_normal(samples + 512)
    numerator = (noise[2:] - 2 * math.cos(angle) * noise[1:-1] + noise[:-2]).tolist()
    shaped, last, before = [], 0.0, 0.0
    for value in numerator:
        last, before = value + p1 * last - p2 * before, last
        shaped.append(last)
    cycles = round(trim.tone_frequency(design.ANGLES[sel]) * samples / design.SAMPLE_RATE)
    tone = 10 * np.sin(2 * math.pi * cycles * np.arange(samples) / samples)
    return np.array(shaped[-samples:]) + tone, loop, gain


@pytest.mark.parametrize("sel", (0, 3))
def test_noise_fit_finds_the_zero_to_a_fraction_of_a_bin(drawn, sel):
    # without the one-bit loop's tones the fit scatters by about half a bin, so eight records average well
    # under one bin, and a frequency scale off by one bin fails
    angle = design.ANGLES[sel]
    true_angle = angle * (1 - 0.004)
    errors = []
    for seed in range(1, 9):
        record, loop, gain = linear_capture(true_angle, drawn, sel, seed=seed)
        estimate = trim.spectrum_notch(trim.spectrum(record), len(record), loop, angle, gain=gain)
        bin_hz = design.SAMPLE_RATE / len(record)
        errors.append((estimate.frequency - true_angle * design.SAMPLE_RATE / (2 * math.pi)) / bin_hz)
    print(f"noise fit, linear loop: sel {sel}: mean {np.mean(errors):+.3f} bins, spread {np.std(errors):.3f} bins")
    assert abs(np.mean(errors)) < 0.5
    assert max(abs(error) for error in errors) < 2


def test_noise_minimum_needs_both_flanks(drawn):
    # lowering either flank by 20 dB takes the clear minimum away, whichever side it is
    record, loop, gain = linear_capture(design.ANGLES[1], drawn, 1)
    power = trim.spectrum(record)
    notch_bin = design.notch_hz(design.ANGLES[1]) * len(record) / design.SAMPLE_RATE
    assert trim.spectrum_notch(power, len(record), loop, design.ANGLES[1], gain=gain).depth_db > 20
    for side in (-1, 1):
        lowered = power.copy()
        flank = side * (np.arange(len(power)) - notch_bin) > 0.02 * notch_bin
        lowered[flank] *= 0.01
        with pytest.raises(ValueError, match="no clear minimum"):
            trim.spectrum_notch(lowered, len(record), loop, design.ANGLES[1], gain=gain)


def test_noise_captures_without_tone_minimum_or_length_are_refused(drawn, noises):
    loop = model.realised_loop(drawn, 0, design.TRIM_NOMINAL)
    bits, _ = noises[0, SHIFTS[0]]
    with pytest.raises(ValueError, match="noise fit needs 65536"):
        trim.noise_notch(bits[:2 ** 15], loop, design.ANGLES[0])

    # tone expected elsewhere than the stimulus put it
    with pytest.raises(ValueError, match="no tone at"):
        trim.noise_notch(bits, loop, design.ANGLES[0], tone_hz=trim.tone_frequency(design.ANGLES[0]) * 0.9)

    # a quiet input leaves the loop in a limit cycle
    quiet, _, _ = model.run_loop(make_captures.shifted_loop(drawn, 0, 0.0), np.zeros(trim.NOISE_SAMPLES))
    with pytest.raises(ValueError, match="no tone at"):
        trim.noise_notch(quiet, loop, design.ANGLES[0])

    # a comparator that follows the tone and white noise, with no loop around it
    cycles = round(trim.tone_frequency(design.ANGLES[0]) * trim.NOISE_SAMPLES / design.SAMPLE_RATE)
    tone = 0.6 * np.sin(2 * math.pi * cycles * np.arange(trim.NOISE_SAMPLES) / trim.NOISE_SAMPLES)
    flat = np.sign(tone + np.random.default_rng(3).uniform(-1, 1, trim.NOISE_SAMPLES))
    with pytest.raises(ValueError, match="no clear minimum"):
        trim.noise_notch(flat, loop, design.ANGLES[0])


@pytest.mark.parametrize("shift", SHIFTS)
def test_both_estimators_give_the_trim_code(drawn, rings, noises, shift):
    table = drawn["trim_table"]
    exact = trim.choose_code([rings[sel, shift][1] for sel in range(4)], table=table)
    for method, streams in (("ring", rings), ("noise", noises)):
        _, result = trim.trim_from_captures([streams[sel, shift][0] for sel in range(4)], method, drawn)
        assert result.in_range
        assert result.common_error == pytest.approx(exact.common_error, abs=2e-4 if method == "ring" else 2e-3)
        assert abs(result.code - exact.code) <= (0 if method == "ring" else 1)
        # the code chosen from the estimates, applied to the true notches
        scale = [table[result.code] / table[design.TRIM_NOMINAL]] * 4
        true = [trim.frequency_of_gb(trim.gb_of_frequency(rings[sel, shift][1]) * scale[sel]) for sel in range(4)]
        worst = max(abs(f / design.notch_hz(angle) - 1) for f, angle in zip(true, design.ANGLES))
        print(f"{method}: gB {shift:+.1%}: code {result.code} (exact {exact.code}), trimmed notch within {worst * 100:.3f}%")
        assert worst < (0.1e-2 if method == "ring" else 0.2e-2)


def test_refusals_name_every_angle(drawn, rings):
    captures = [rings[sel, SHIFTS[0]][0] for sel in range(4)]
    captures[1] = captures[1][:1000]
    captures[3] = ValueError("unreadable")
    with pytest.raises(trim.CaptureRefused) as refused:
        trim.estimate_notches(captures, "ring", drawn)
    assert [text.split(":")[0] for text in refused.value.refusals] == ["sel 1", "sel 3"]


def test_out_of_range_captures_give_the_end_code(drawn):
    captures = [make_captures.ring_stream(drawn, sel, 0.09)[0] for sel in range(4)]
    _, result = trim.trim_from_captures(captures, "ring", drawn)
    assert not result.in_range and result.code == 31
    assert "beyond the trim range" in result.note


# command line on the committed captures

@pytest.fixture(scope="module")
def design_file(drawn, tmp_path_factory):
    path = tmp_path_factory.mktemp("design") / "maytap_design.json"
    path.write_text(json.dumps(drawn))
    return str(path)


def test_committed_captures_match_their_generator(drawn):
    for name, text in make_captures.captures(drawn).items():
        assert (CASES / name).read_text() == text, f"{name} differs from make_captures.py; rerun it"


@pytest.mark.parametrize("method, prefix", [("--ring", "ring_sel"), ("--noise", "noise_sel")])
def test_command_line_trims_from_capture_files(design_file, method, prefix, capsys):
    status = trim.main([method, *[str(CASES / f"{prefix}{sel}.txt") for sel in range(4)], "--design", design_file])
    output = capsys.readouterr().out
    assert status == 0
    assert output.count("trim: sel") == 4
    result = json.loads(output.splitlines()[-1])
    assert result["in_range"]
    assert result["code"] < 16 if prefix == "ring_sel" else result["code"] > 16


def test_command_line_skips_the_start_of_each_ring(design_file, capsys):
    files = [str(CASES / f"ring_sel{sel}.txt") for sel in range(4)]
    assert trim.main(["--ring", *files, "--design", design_file]) == 0
    whole = json.loads(capsys.readouterr().out.splitlines()[-1])
    assert trim.main(["--ring", *files, "--skip", "100", "--design", design_file]) == 0
    output = capsys.readouterr().out
    assert json.loads(output.splitlines()[-1])["code"] == whole["code"]
    assert "within 0.025%" in output


def test_command_line_names_refused_captures(design_file, capsys):
    files = [str(CASES / name) for name in ("ring_sel0.txt", "ring_garbled.txt", "noise_sel2.txt", "missing.txt")]
    status = trim.main(["--ring", *files, "--design", design_file])
    errors = capsys.readouterr().err
    assert status == 2
    assert "sel 1: " in errors and "'2' in" in errors
    assert "sel 2: the crossings do not fit one frequency" in errors
    assert "sel 3: " in errors and "missing.txt" in errors
    assert "sel 0" not in errors


def test_noise_minimum_over_tone_placements(drawn):
    # the one-bit loop's own tones near fs/6 can hold the noise minimum near the nominal notch at pi/3, so the
    # estimate there depends on where the tone sits; a refusal is a correct answer, a wrong notch is not
    bounds = (1.5e-3, 1.5e-3, 1.5e-3, 1e-2)
    for sel, angle in enumerate(design.ANGLES):
        loop = model.realised_loop(drawn, sel, design.TRIM_NOMINAL)
        errors, refused = [], 0
        for placement in (0.92, 0.96, 1.04):
            cycles = round(placement * design.notch_hz(angle) * trim.NOISE_SAMPLES / design.SAMPLE_RATE)
            tone_hz = cycles * design.SAMPLE_RATE / trim.NOISE_SAMPLES
            for shift in SHIFTS:
                bits, notch = make_captures.noise_stream(drawn, sel, shift, tone_hz=tone_hz)
                try:
                    estimate = trim.noise_notch(bits, loop, angle, tone_hz=tone_hz, gain=trim.quantizer_gain(drawn, sel))
                except ValueError:
                    refused += 1
                    continue
                errors.append(estimate.frequency / notch - 1)
        worst = max(abs(error) for error in errors)
        print(f"noise minimum over tone placements: sel {sel}: worst {worst * 100:.3f}% of {len(errors)}, {refused} refused")
        assert worst < bounds[sel]
