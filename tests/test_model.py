"""Behavioural model tests."""

import dataclasses
import math
import random

import pytest

from flomant import model
from flomant.model import Parameters, SweepPoint, convert

IDEAL = Parameters.ideal()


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


def test_normalise_as_the_controller():
    assert model.normalise(3, 240) == (3, 240, False)
    assert model.normalise(3, 257) == (2, 128, False)
    assert model.normalise(0, 300) == (0, 255, True)
    assert model.normalise(5, 511) == (5, 255, True)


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
