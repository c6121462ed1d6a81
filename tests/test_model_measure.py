import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "model"))
import model_measure  # noqa: E402

VREF = 1.0
LSB = VREF / 512
COUNT = 4096
BIN = 2039


def coherent_sine(amplitude_lsb, noise_lsb=0.0, seed=1):
    phase = 2 * math.pi * BIN * numpy.arange(COUNT) / COUNT
    rng = numpy.random.default_rng(seed)
    return 511.5 + amplitude_lsb * numpy.sin(phase) + noise_lsb * rng.standard_normal(COUNT)


def quantise(values, step=1.0):
    return numpy.clip(numpy.floor(values / step + 0.5) * step, 0, 1023.5)


def test_ideal_ten_bit_sine():
    # 6.02 N + 1.76 dB less the back-off of 0.98 of full scale
    sndr = model_measure.sndr_db(quantise(coherent_sine(0.98 * 512)), BIN)
    assert sndr == pytest.approx(61.96 + 20 * math.log10(0.98), abs=0.3)


def test_half_step_output_gains_six_db():
    sndr = model_measure.sndr_db(quantise(coherent_sine(0.98 * 512), 0.5), BIN)
    assert sndr == pytest.approx(67.98 + 20 * math.log10(0.98), abs=0.3)


def test_known_noise_sets_sndr():
    # noise of 2 LSB rms dominates; a factor of 2 in power is 3 dB
    amplitude = 0.98 * 512
    sndr = model_measure.sndr_db(coherent_sine(amplitude, noise_lsb=2.0), BIN)
    expected = 10 * math.log10((amplitude ** 2 / 2) / 4.0)
    assert sndr == pytest.approx(expected, abs=0.3)


def test_harmonic_counts_as_distortion():
    phase = 2 * math.pi * BIN * numpy.arange(COUNT) / COUNT
    values = 500 * numpy.sin(phase) + 5 * numpy.sin(3 * phase)
    assert model_measure.sndr_db(values, BIN) == pytest.approx(40.0, abs=0.05)


def test_spectrum_needs_coherent_bin():
    with pytest.raises(model_measure.MeasureError):
        model_measure.sndr_db(coherent_sine(400), 2048)
    with pytest.raises(model_measure.MeasureError):
        model_measure.sndr_db(coherent_sine(400)[:32], 5)


def ramp(shift_code=None, shift_lsb=0.0, step_lsb=1 / 16):
    inputs = numpy.arange(-1.0 + LSB, 1.0 - LSB, step_lsb * LSB)
    levels = numpy.arange(1, 1024) * LSB - VREF
    if shift_code is not None:
        levels[shift_code - 1] += shift_lsb * LSB
    codes = numpy.searchsorted(levels, inputs, side="right")
    return inputs, codes


@pytest.mark.parametrize("shift", [0.4, -0.4])
def test_inl_finds_a_moved_transition_with_its_sign(shift):
    inputs, codes = ramp(600, shift)
    levels, inl = model_measure.inl_lsb(inputs, codes, LSB)
    at = int(numpy.nonzero(levels == 600)[0][0])
    assert inl[at] == pytest.approx(shift, abs=0.08)
    assert numpy.abs(inl).max() == pytest.approx(abs(shift), abs=0.08)


def test_ideal_quantiser_has_no_inl():
    inputs, codes = ramp()
    figures = model_measure.inl_figures(inputs, codes, codes.astype(float), LSB)
    assert figures["raw_peak"] < 0.07
    assert figures["raw_rms"] < 0.04


def test_inl_ignores_gain_and_offset():
    inputs, codes = ramp()
    _, inl = model_measure.inl_lsb(1.02 * inputs + 3 * LSB, codes, LSB)
    assert numpy.abs(inl).max() < 0.08


def test_worst_picks_either_order():
    assert model_measure.worst({"a": 57.1, "b": 55.2}, min) == ("b", 55.2)
    assert model_measure.worst({"a": 55.2, "b": 57.1}, min) == ("a", 55.2)
    assert model_measure.worst({"a": 0.2, "b": 0.9}, max) == ("b", 0.9)
    assert model_measure.worst({"a": 0.9, "b": 0.2}, max) == ("a", 0.9)
    with pytest.raises(model_measure.MeasureError):
        model_measure.worst({}, min)


def test_reader(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 0.1 563 563 1 0 0.5 564\n1 -0.2 409 408 1 1 -1.25 407\n")
    records = model_measure.read_conversions(good)
    assert [model_measure.output_lsb(r) for r in records] == [563.5, 408.5]
    assert [r["swapped_search"] for r in records] == [564, 407]
    assert model_measure.flag_rate(records) == 0.5
    for text in ["", "0 0.1 563 563 1 0 0.5\n", "0 0.1 563 563 1 0 x 563\n", "0 0.1 1563 563 1 0 0 563\n",
                 "0 0.1 563 563 2 0 0 563\n", "0 0.1 563.5 563 1 0 0 563\n", "0 0.1 563 563 1 0 0 563.5\n",
                 "0 0.1 563 563 1 0 0 1024\n", "0 0.1 563 563 1 0 0 nan\n", "0 0.1 563 563 1 0 0 563 1\n"]:
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(model_measure.MeasureError):
            model_measure.read_conversions(bad)
    with pytest.raises(model_measure.MeasureError):
        model_measure.read_conversions(tmp_path / "missing.txt")


def test_mean_of_mirrored_codes_has_no_inl():
    # one role's transition 0.3 LSB late, the other's 0.3 LSB early: the mean of both lies on the line
    inputs, late = ramp(600, 0.3)
    _, early = ramp(600, -0.3)
    figures = model_measure.inl_figures(inputs, late, (late + early) / 2, LSB)
    assert figures["raw_peak"] == pytest.approx(0.3, abs=0.08)
    assert figures["corrected_peak"] < 0.07


def test_mean_keeps_a_common_error():
    # both roles late by 0.3 LSB: the correction cannot remove it
    inputs, late = ramp(600, 0.3)
    figures = model_measure.inl_figures(inputs, late, late.astype(float), LSB)
    assert figures["corrected_peak"] == pytest.approx(0.3, abs=0.08)


def record(code, swapped, own, flag=0):
    """A conversion whose output is (C + C') / 2, or C when flagged."""
    total = 2 * code if flag else code + swapped
    return {"code": code, "dout": total // 2, "dhalf": total % 2, "flag": flag, "swapped_search": own}


def test_swapped_code_from_the_output():
    assert model_measure.swapped_code(record(600, 602, 603)) == 602
    assert model_measure.swapped_code(record(600, 598, 598)) == 598
    assert model_measure.swapped_code(record(600, 599, 599, flag=1)) is None


def test_counts_of_the_two_lsb_mode():
    records = [
        record(600, 600, 600),
        record(600, 601, 601),
        record(600, 602, 602),
        # saturated above and below, the swapped role's code three and four away
        record(600, 602, 603),
        record(600, 598, 596),
        # at the reach, but the swapped role's code lies on the other side
        record(600, 602, 597),
        # the swapped role's code three above, where the edges put the input inside the bin
        record(600, 600, 603),
        record(600, 600, 600, flag=1),
    ]
    counts = model_measure.correction_counts(records, 2)
    assert counts == {"conversions": 8, "corrected": 5, "at_reach": 4, "reach_two": 4, "saturated": 2,
                      "missed": 2, "beyond_two": 0, "flagged": 1}


def test_counts_of_the_one_lsb_mode():
    records = [record(600, 601, 601), record(600, 601, 602), record(600, 599, 597), record(600, 599, 599),
               record(600, 603, 603)]
    counts = model_measure.correction_counts(records, 1)
    assert counts["at_reach"] == 4 and counts["saturated"] == 2
    assert counts["reach_two"] == 0 and counts["beyond_two"] == 1 and counts["missed"] == 1


def test_counts_refuse_bad_input():
    with pytest.raises(model_measure.MeasureError):
        model_measure.correction_counts([record(600, 600, 600)], 3)
    with pytest.raises(model_measure.MeasureError):
        model_measure.correction_counts([], 2)


def test_medians_take_the_gain_seed_by_seed():
    # medians of the peaks give 0.3 - 0.2 = 0.1, the median of the gains 0.05
    seeds = [{"raw_peak": 0.3, "corrected_peak": 0.25, "raw_rms": 0.1, "corrected_rms": 0.05},
             {"raw_peak": 0.2, "corrected_peak": 0.3, "raw_rms": 0.2, "corrected_rms": 0.04},
             {"raw_peak": 0.5, "corrected_peak": 0.2, "raw_rms": 0.3, "corrected_rms": 0.06}]
    for order in (seeds, seeds[::-1]):
        medians = model_measure.median_figures(order)
        assert medians["gain"] == pytest.approx(0.05)
        assert medians["raw_peak"] == pytest.approx(0.3)
        assert medians["corrected_peak"] == pytest.approx(0.25)
        assert medians["raw_rms"] == pytest.approx(0.2)
        assert medians["corrected_rms"] == pytest.approx(0.05)
    with pytest.raises(model_measure.MeasureError):
        model_measure.median_figures([])


def transfer(offset_lsb=0.0, gain_lsb=0.0, step_lsb=1 / 32):
    inputs = numpy.arange(-1.0 + 2 * LSB, 1.0 - 2 * LSB, step_lsb * LSB)
    scale = 1 + gain_lsb / 1024
    levels = (numpy.arange(1, 1024) - 512) * LSB * scale + offset_lsb * LSB
    return inputs, numpy.searchsorted(levels, inputs, side="right"), levels


# transitions moved up by an offset, and spread by a gain, give an output that is low by both
@pytest.mark.parametrize("offset, gain", [(0.3, 2.0), (-0.3, -2.0), (1.5, 0.0)])
def test_static_figures_find_offset_and_gain_with_their_signs(offset, gain):
    inputs, codes, _ = transfer(offset, gain)
    figures = model_measure.static_figures(inputs, codes, LSB)
    assert figures["offset"] == pytest.approx(-offset, abs=0.03)
    assert figures["gain"] == pytest.approx(-gain, abs=0.1)
    assert figures["missing"] == 0
    assert figures["dnl_peak"] < 0.1


@pytest.mark.parametrize("wide", [300, 700])
def test_static_figures_find_a_wide_code_and_a_missing_one(wide):
    inputs = numpy.arange(-1.0 + 2 * LSB, 1.0 - 2 * LSB, LSB / 32)
    levels = (numpy.arange(1, 1024) - 512) * LSB
    levels[wide] += 0.5 * LSB
    codes = numpy.searchsorted(levels, inputs, side="right")
    assert model_measure.static_figures(inputs, codes, LSB)["dnl_peak"] == pytest.approx(0.5, abs=0.07)
    codes = numpy.where(codes == wide, wide + 1, codes)
    figures = model_measure.static_figures(inputs, codes, LSB)
    assert figures["missing"] == 1
    assert figures["dnl_peak"] == pytest.approx(1.0, abs=0.07)


def test_static_figures_refuse_a_flat_ramp():
    with pytest.raises(model_measure.MeasureError):
        model_measure.static_figures([0.0, 0.1, 0.2], [5, 5, 5], LSB)


@pytest.mark.parametrize("near, far", [(1e-3, 3e-4), (3e-4, 1e-3)])
def test_sfdr_takes_the_larger_spur(near, far):
    phase = 2 * math.pi * numpy.arange(COUNT) / COUNT
    values = 500 * numpy.sin(BIN * phase) + 500 * near * numpy.sin(3 * phase) + 500 * far * numpy.sin(1500 * phase)
    expected = -20 * math.log10(max(near, far))
    assert model_measure.sfdr_db(values, BIN) == pytest.approx(expected, abs=0.05)


def test_sfdr_refuses_short_or_empty_records():
    with pytest.raises(model_measure.MeasureError):
        model_measure.sfdr_db(numpy.ones(32), 5)
    with pytest.raises(model_measure.MeasureError):
        model_measure.sfdr_db(numpy.zeros(COUNT), BIN)


def test_enob_of_an_ideal_ten_bit_quantiser():
    assert model_measure.enob_bits(61.96) == pytest.approx(10.0, abs=0.01)
