"""Behavioural model tests."""

import dataclasses
import math
import random

import pytest

from flomant import model
from flomant.model import Parameters, Part, SweepPoint, convert

IDEAL = Parameters.ideal()
COUNT_FC = 50.0 * model.VR


def ideal_code(cx_farad):
    """First power of two at 128 counts or more, then removals until the charge is below zero."""
    for exponent in range(8):
        counts = 2 ** exponent * cx_farad / 50e-15
        if counts >= 128:
            return exponent, math.floor(counts) + 1
    raise AssertionError("below the range")


@pytest.mark.parametrize("cx_farad", [0.2611e-12, 0.7391e-12, 1.5037e-12, 2.9123e-12, 7.9013e-12])
def test_ideal_parameters_give_the_ideal_code_and_clocks(cx_farad):
    exponent, mantissa = ideal_code(cx_farad)
    result = convert(cx_farad, IDEAL)
    assert (result.exponent, result.mantissa, result.ovf, result.unf) == (exponent, mantissa, False, False)
    assert result.clocks == 2 + 2 ** exponent + mantissa + 1
    print(f"{cx_farad * 1e12:.4f} pF: n = {result.exponent}, m = {result.mantissa}, {result.clocks} clocks")


def test_gain_residual_known_answer():
    # 8 pF, 10 pF shunt, 1.2 pF of strays, 60 dB, C2 = 6.4 pF
    residual = model.gain_residual(8e-12 + model.SHUNT + 1.2e-12, 1000.0, 6.4e-12)
    assert residual == pytest.approx(0.0030, rel=1e-6)


def test_finite_gain_lowers_each_transfer():
    params = dataclasses.replace(IDEAL, gain_0v5_db=60.0, gain_1v2_db=60.0, stray_ff=1200.0)
    transfer = model.sample_transfer(8e-12, params, 0.0)
    assert transfer / (8e-12 * model.VR) == pytest.approx(1 - 0.0030, abs=2e-5)


def test_gain_is_interpolated_between_output_levels():
    params = dataclasses.replace(IDEAL, gain_0v5_db=60.0, gain_1v2_db=80.0)
    assert model.ota_gain(params, 0.5) == pytest.approx(1000.0)
    assert model.ota_gain(params, 0.85) == pytest.approx(10 ** 3.5)
    assert model.ota_gain(params, 1.5) == pytest.approx(10000.0)


def test_sample_ktc_at_the_range_bottom():
    # 0.25 pF at 70 C over 32 transfers
    assert model.sample_ktc_pct(0.25e-12, 70.0, 32) == pytest.approx(0.073, abs=0.001)


def test_noise_draws_match_their_estimate():
    params = dataclasses.replace(IDEAL, ota_sample_low_fc=1.5, ota_sample_high_fc=2.0, ota_convert_fc=0.3)
    cx = 0.2611e-12
    rng = random.Random(7)
    readings = []
    for _ in range(400):
        result = convert(cx, params, rng=rng)
        readings.append(result.mantissa / 2 ** result.exponent)
    mean = sum(readings) / len(readings)
    spread = math.sqrt(sum((value - mean) ** 2 for value in readings) / (len(readings) - 1))
    quantisation = 1 / math.sqrt(12)
    expected = math.hypot(model.noise_pct(cx, params) / 100 * mean, quantisation / 32)
    assert spread == pytest.approx(expected, rel=0.2)


def test_worst_point_in_both_orders():
    word = convert(1.0e-12, IDEAL)
    small = SweepPoint(1.0e-12, word, 200, 0.4, 0)
    large = SweepPoint(2.0e-12, word, 200, 1.7, 0)
    assert model.worst_point([small, large]) is large
    assert model.worst_point([large, small]) is large


def test_worst_point_keeps_its_part():
    word = convert(1.0e-12, IDEAL)
    small = SweepPoint(1.0e-12, word, 200, 0.9, 0, Part(3.0, 3.0))
    large = SweepPoint(1.0e-12, word, 190, 1.1, 0, Part(-3.0, 3.0))
    assert model.worst_point([small, large]).part == Part(-3.0, 3.0)
    assert model.worst_point([large, small]).part == Part(-3.0, 3.0)


def test_most_clocks_in_both_orders():
    word = convert(1.0e-12, IDEAL)
    short = SweepPoint(1.0e-12, word, 250, 1.7, 0, Part(3.0, -3.0))
    long = SweepPoint(2.0e-12, word, 251, 0.4, 0, Part(-3.0, -3.0))
    assert model.most_clocks([short, long]) is long
    assert model.most_clocks([long, short]) is long


def test_normalise_as_the_controller():
    assert model.normalise(3, 240) == (3, 240, False)
    assert model.normalise(3, 257) == (2, 128, False)
    assert model.normalise(0, 300) == (0, 255, True)
    assert model.normalise(5, 511) == (5, 255, True)


# Mismatch of a part

def test_mismatch_parts_are_the_nominal_one_and_four_corners():
    parts = model.mismatch_parts()
    assert parts[0] == model.NOMINAL == Part(0.0, 0.0)
    assert sorted((part.z_charge, part.z_dc) for part in parts[1:]) == [(-3, -3), (-3, 3), (3, -3), (3, 3)]


@pytest.mark.parametrize("z_charge", [1.0, -1.0])
def test_sample_clock_charge_moves_a_word(z_charge):
    # 0.25 pF integrates 160 counts over 32 transfers, and the charge adds 2.5 counts a sigma
    params = dataclasses.replace(IDEAL, qsample_sigma_fc=2.5 * COUNT_FC / 32)
    result = convert(0.25e-12, params, part=Part(z_charge=z_charge))
    assert (result.exponent, result.transfers) == (5, 32)
    assert result.mantissa == math.floor(160 + 2.5 * z_charge) + 1
    print(f"z_charge {z_charge:+g}: m = {result.mantissa}")


@pytest.mark.parametrize("z_charge", [1.0, -1.0])
def test_convert_clock_charge_moves_a_word(z_charge):
    # Each removal takes 10% less of C2 a sigma, which counts stretch by the same share
    params = dataclasses.replace(IDEAL, qconvert_sigma_fc=0.1 * COUNT_FC)
    result = convert(0.26171875e-12, params, part=Part(z_charge=z_charge))
    assert result.exponent == 5
    assert result.mantissa == math.floor(167.5 / (1 - 0.1 * z_charge)) + 1
    print(f"z_charge {z_charge:+g}: m = {result.mantissa}")


def test_clock_charge_reaches_the_standard():
    params = dataclasses.replace(IDEAL, qsample_sigma_fc=0.5 * COUNT_FC / 4)
    result = convert(2e-12, params, standard=True, part=Part(z_charge=-1.0))
    assert (result.exponent, result.transfers) == (2, 4)
    assert result.mantissa == math.floor(160 - 0.5) + 1


@pytest.mark.parametrize("z_dc", [3.0, -3.0])
def test_dc_mismatch_scales_the_mantissa(z_dc):
    params = dataclasses.replace(IDEAL, dc_sigma_pct=1.0)
    result = convert(0.26171875e-12, params, part=Part(z_dc=z_dc))
    assert result.exponent == 5
    assert result.mantissa == math.floor(167.5 / (1 + z_dc / 100)) + 1
    print(f"z_dc {z_dc:+g}: m = {result.mantissa}")


def test_nominal_part_leaves_the_words_alone():
    params = dataclasses.replace(IDEAL, qsample_sigma_fc=3.0, qconvert_sigma_fc=3.0, dc_sigma_pct=5.0)
    for cx in [0.2611e-12, 1.5037e-12, 7.9013e-12]:
        assert convert(cx, params) == convert(cx, IDEAL)


# Noise at three sigma

def test_noise_path_sums_to_its_total():
    params = dataclasses.replace(IDEAL, ota_sample_low_fc=1.5, ota_convert_fc=0.3)
    noiseless = convert(0.2611e-12, params)
    path = model.noise_path(random.Random(3), noiseless, 0.2611e-12, params, 4e-15)
    total = sum(path.sample[:noiseless.transfers]) + sum(path.convert[:noiseless.removals])
    assert total == pytest.approx(4e-15, rel=1e-9)
    assert len(path.sample) == model.SAMPLE_LIMIT and len(path.convert) == model.CONVERT_LIMIT


def test_noise_path_moves_a_word_by_its_sum():
    params = dataclasses.replace(IDEAL, ota_sample_low_fc=1.5, ota_convert_fc=0.3)
    cx = 0.26171875e-12
    noiseless = convert(cx, params)
    for counts in [2.0, -2.0]:
        path = model.noise_path(random.Random(5), noiseless, cx, params, counts * COUNT_FC * 1e-15)
        assert convert(cx, params, path=path).mantissa == noiseless.mantissa + counts


def test_noise_sums_move_the_ratio_by_three_sigma():
    params = dataclasses.replace(IDEAL, ota_sample_low_fc=1.5, ota_standard_fc=0.8, ota_convert_fc=0.3)
    cx, cs = 0.2611e-12, 2e-12
    sensor = convert(cx, params)
    standard = convert(cs, params, standard=True)
    sensor_sum, standard_sum = model.noise_sums(sensor, standard, cx, params)
    sensor_rms = model.conversion_noise(sensor, cx, params)
    standard_rms = model.conversion_noise(standard, cs, params, standard=True)

    # On the three-sigma ellipse, and moving the ratio by three sigma of its spread
    assert math.hypot(sensor_sum / sensor_rms, standard_sum / standard_rms) == pytest.approx(3.0)
    sensor_share = sensor_rms / (sensor.transfers * cx * model.VR)
    standard_share = standard_rms / (standard.transfers * cs * model.VR)
    shift = sensor_sum / (sensor.transfers * cx * model.VR) - standard_sum / (standard.transfers * cs * model.VR)
    assert shift == pytest.approx(3 * math.hypot(sensor_share, standard_share))
    assert sensor_sum > 0 > standard_sum


def test_sweep_is_repeatable():
    capacitances = [0.25e-12, 1.5e-12]
    part = Part(3.0, -3.0)
    params = dataclasses.replace(IDEAL, qsample_sigma_fc=0.1, qconvert_sigma_fc=0.05, dc_sigma_pct=0.4)
    first = model.sweep(params, capacitances, part=part, paths=2)
    assert first == model.sweep(params, capacitances, part=part, paths=2)
    assert all(point.part == part and point.flagged == 0 for point in first)


def test_offset_moves_the_end_of_convert():
    # A threshold one count above the start ends CONVERT one removal early
    shifted = dataclasses.replace(IDEAL, offset_mv=IDEAL.step_mv)
    assert convert(1.5037e-12, shifted).mantissa == convert(1.5037e-12, IDEAL).mantissa - 1


def test_small_sensor_underflows_and_shorted_sensor_overflows():
    small = convert(0.04e-12, IDEAL)
    assert (small.exponent, small.unf, small.transfers) == (7, True, 128)
    stuck = dataclasses.replace(IDEAL, qc2_pct=100.0)
    large = convert(1.5e-12, stuck)
    assert (large.mantissa, large.ovf, large.removals) == (255, True, 511)


TEXT = IDEAL.to_text()


def test_parameters_round_trip():
    assert Parameters.from_text(TEXT) == IDEAL


def test_missing_parameter_fails():
    text = "".join(line + "\n" for line in TEXT.splitlines() if not line.startswith("trip_counts"))
    with pytest.raises(ValueError, match="trip_counts"):
        Parameters.from_text(text)


@pytest.mark.parametrize("value", ["1.2.3", "nan", "-5"])
def test_garbled_parameter_fails(value):
    text = TEXT.replace("dc_ff = 50\n", f"dc_ff = {value}\n")
    assert text != TEXT
    with pytest.raises(ValueError):
        Parameters.from_text(text)


MISMATCH_NAMES = ["qsample_sigma_fc", "qconvert_sigma_fc", "dc_sigma_pct"]


@pytest.mark.parametrize("name", MISMATCH_NAMES)
def test_missing_mismatch_parameter_fails(name):
    text = "".join(line + "\n" for line in TEXT.splitlines() if not line.startswith(name))
    assert text != TEXT
    with pytest.raises(ValueError, match=name):
        Parameters.from_text(text)


@pytest.mark.parametrize("name", MISMATCH_NAMES)
@pytest.mark.parametrize("value", ["0.1.2", "nan", "inf", "-0.01", "fC"])
def test_garbled_mismatch_parameter_fails(name, value):
    text = TEXT.replace(f"{name} = 0\n", f"{name} = {value}\n")
    assert text != TEXT
    with pytest.raises(ValueError):
        Parameters.from_text(text)


def test_mismatch_parameters_are_read():
    text = TEXT.replace("qsample_sigma_fc = 0\n", "qsample_sigma_fc = 0.12\n")
    assert Parameters.from_text(text).qsample_sigma_fc == 0.12
