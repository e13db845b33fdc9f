"""Expected words of the controller testbench"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic_bench.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

DC = 50e-15


def test_known_words():
    nominal = logic_bench.bench_params()
    # 1.5 pF less 0.01 count: 119.96 under the trip at 4 transfers, 239.92 at 8
    assert logic_bench.convert(29.99 * DC, nominal) == (3, 240, False, False, 251)
    # Cs of 2 pF is 40 counts: 160 at 4 transfers
    assert logic_bench.convert(0.0, nominal, standard=True) == (2, 161, False, False, 168)
    # 0.49 counts never trips, so 63 removals after 128 transfers
    assert logic_bench.convert(0.49 * DC, nominal) == (7, 63, False, True, 194)


def test_normalisation_and_overflow():
    high_trip = logic_bench.bench_params(trip_counts=140.0)
    assert logic_bench.convert(255.1 / 8 * DC, high_trip) == (2, 128, False, False, 267)
    assert logic_bench.convert(254.9 / 8 * DC, high_trip) == (3, 255, False, False, 266)
    assert logic_bench.convert(299.5 * DC, high_trip) == (0, 255, True, False, 304)
    assert logic_bench.convert(1e5 * DC, high_trip) == (0, 255, True, False, 515)


def test_raw_counts_inverse():
    for count in (0.001, 0.5, 7.3, 30.0, 63.9, 255.1, 1e5):
        params = logic_bench.bench_params(trip_counts=140.0)
        exponent, mantissa, overflow, _, clocks = logic_bench.convert(count * DC, params)
        raw_exponent, raw_mantissa = logic_bench.raw_counts(exponent, mantissa, overflow, clocks)
        assert clocks == 2 + 2**raw_exponent + raw_mantissa + 1
        assert raw_exponent - exponent in (0, 1)
    with pytest.raises(ValueError):
        logic_bench.raw_counts(3, 240, False, 250)
