#!/usr/bin/env python3
"""Split conversion bench"""

import argparse
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model as model_bench  # noqa: E402
from simulation import ROOT, BenchError, Simulation, environment  # noqa: E402
from conv_post import deck_param, report  # noqa: E402
from flomant.calibrate import ConversionError, Word  # noqa: E402
from flomant.model import convert  # noqa: E402

CAL_FIGURES = ["n_cal", "m_cal", "ovf_cal", "unf_cal", "cmp_falls", "unit_ff", "vcm_wake_cal_v", "vcm_snap_cal_v"]
SENSOR_FIGURES = ["n", "m", "ovf", "unf", "clocks", "power_uw", "vcm_return_mv", "wake_to_reset_us",
                  "cmp_falls", "unit_ff", "vcm_wake_v", "vcm_snap_v"]
WORD_FIGURES = ["n_cal", "m_cal", "ovf_cal", "unf_cal", "n", "m", "ovf", "unf", "clocks"]

# A sensor conversion alone starts from reset, as in the 8 pF deck
SENSOR_START = "5u"

# The CAL conversion, with the same electrode in every bench, so that the benches
# of a corner share its run
CAL_DECK = ROOT / "benches" / "conv_cal.sp"


def deck_text(deck: str, name: str) -> str:
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", deck, re.MULTILINE)
    if not match:
        raise ValueError(f"no .param {name} in the deck")
    return match.group(1)


def half_params(cal_deck: str, deck: str) -> dict:
    """Parameters of the calibration deck and of the sensor deck."""
    return {
        # A tsensor of 1 s keeps the second START and the fall of CAL out of the run
        "cal": {"with_cal": 1, "with_sensor": 0, "tsensor": 1, "tstop": deck_text(cal_deck, "tstop_cal")},
        "sensor": {"with_cal": 0, "with_sensor": 1, "tsensor": SENSOR_START,
                   "tstop": deck_text(deck, "tstop_sensor")},
    }


def combine(cal: dict, sensor: dict) -> dict:
    """The bench's figures from the calibration run's and the sensor run's."""
    if abs(cal["unit_ff"] - sensor["unit_ff"]) > 1e-6 * abs(sensor["unit_ff"]):
        raise BenchError(f"the two runs measured units of {cal['unit_ff']:.6g} and {sensor['unit_ff']:.6g} fF")
    figures = {name: cal[name] for name in ["n_cal", "m_cal", "ovf_cal", "unf_cal"]}
    figures |= {name: sensor[name] for name in ["n", "m", "ovf", "unf", "clocks", "power_uw", "vcm_return_mv",
                                                "wake_to_reset_us", "vcm_wake_v", "vcm_snap_v"]}
    figures |= {"vcm_wake_cal_v": cal["vcm_wake_cal_v"], "vcm_snap_cal_v": cal["vcm_snap_cal_v"],
                "unit_ff": sensor["unit_ff"]}

    # The row holds each CONVERT to its count, so the worse of the two is printed
    figures["cmp_falls_cal"] = cal["cmp_falls"]
    figures["cmp_falls_sensor"] = sensor["cmp_falls"]
    figures["cmp_falls"] = max(cal["cmp_falls"], sensor["cmp_falls"])
    return figures


def words(figures: dict) -> tuple:
    standard = Word(int(figures["n_cal"]), int(figures["m_cal"]), bool(figures["ovf_cal"]), bool(figures["unf_cal"]))
    sensor = Word(int(figures["n"]), int(figures["m"]), bool(figures["ovf"]), bool(figures["unf"]))
    return standard, sensor


def m_delta(model_word: Word, transistor: Word) -> float:
    """Model mantissa at the transistors' exponent against the transistors' mantissa."""
    for label, word in (("model", model_word), ("transistor", transistor)):
        if word.ovf or word.unf:
            raise ConversionError(f"the {label} word is flagged, so there is no mantissa to compare")
    return abs(model_word.mantissa * 2.0 ** (transistor.exponent - model_word.exponent) - transistor.mantissa)


def print_figures(figures: dict):
    for name, value in figures.items():
        text = f"{int(value)}" if name in WORD_FIGURES or name.startswith("cmp_falls") else f"{value:.6g}"
        print(f"{name} = {text}")


def model_conversion(run_dir: Path, cx: float):
    """The model's conversion of the sensor on this corner's block parameters."""
    # The model bench of this corner runs the same block decks, so they are
    # taken from its runs, or simulated one after another if it has not run them
    params, _ = model_bench.corner_parameters(run_dir, at_once=False)
    return convert(cx, params)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="sensor conversion deck with cx and tstop_sensor")
    parser.add_argument("--model", action="store_true", help="compare the model's word, from the block runs")
    args = parser.parse_args(argv)

    started = time.monotonic()
    run_dir = Path(environment("SIGNOFF_DIR"))
    deck = (ROOT / args.deck).read_text()
    cx = deck_param(deck, "cx")
    print(f"Conversions of {cx * 1e12:g} pF at {environment('SIGNOFF_CORNER')}, {environment('SIGNOFF_VDD')} V, "
          f"{environment('SIGNOFF_TEMP')} C", flush=True)

    # Start both conversions, the CAL one unless another bench of this corner runs it
    cal_deck = CAL_DECK.read_text()
    halves = half_params(cal_deck, deck)
    # The conversions are the longest runs of a sign-off, so they take the slots first
    runs = {"cal": Simulation("cal", cal_deck, CAL_FIGURES, cosim=True, params=halves["cal"], priority=2),
            "sensor": Simulation("sensor", deck, SENSOR_FIGURES, cosim=True, params=halves["sensor"],
                                 priority=2)}
    failures, results, nominal = [], {}, None
    try:
        for run in runs.values():
            run.start()
        for half, run in runs.items():
            try:
                results[half] = run.finish()
            except BenchError as error:
                failures.append(str(error))
    finally:
        for run in runs.values():
            run.stop()

    # The model's word, from the block runs that the model bench makes meanwhile
    if args.model:
        try:
            nominal = model_conversion(run_dir, cx)
        except (BenchError, ConversionError, ValueError, OSError) as error:
            failures.append(f"model: {error}")

    # Print the words and what explains them
    status = 0
    if len(results) == len(runs):
        figures = combine(results["cal"], results["sensor"])
        print_figures(figures)
        standard, sensor = words(figures)
        status = report(cx, figures["unit_ff"], standard, sensor)

        # Compare the model's word with the transistors'
        if nominal is not None:
            print(f"Model word n = {nominal.exponent}, m = {nominal.mantissa}; "
                  f"transistor word n = {sensor.exponent}, m = {sensor.mantissa}")
            print(f"model_n = {nominal.exponent}")
            print(f"model_m = {nominal.mantissa}")
            print(f"model_clocks = {nominal.clocks}")
            try:
                print(f"m_delta = {m_delta(nominal.word, sensor):g}")
            except ConversionError as error:
                failures.append(str(error))

    for failure in failures:
        print(f"Conversion bench failed: {failure}")
    print(f"Conversion bench took {time.monotonic() - started:.0f} s")
    return 1 if failures or status else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ConversionError, ValueError, OSError) as error:
        print(f"Conversion bench failed: {error}")
        sys.exit(1)
