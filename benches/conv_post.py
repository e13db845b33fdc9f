#!/usr/bin/env python3
"""Code error and calibrated error of a conversion bench run."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from flomant.calibrate import ConversionError, Word, capacitance, code_error_lsb, error_pct  # noqa: E402
from flomant.figures import parse  # noqa: E402

QUANTUM_UNITS = 1     # C1+dC is 11 units beside C1 of 10
STANDARD_UNITS = 40   # Cs


def deck_param(deck: str, name: str) -> float:
    match = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)([pf]?)\s*$", deck, re.MULTILINE)
    if not match:
        raise ValueError(f"no .param {name} in the deck")
    scale = {"p": 1e-12, "f": 1e-15, "": 1.0}[match.group(2)]
    return float(match.group(1)) * scale


def deck_params(deck: str) -> set[str]:
    return set(re.findall(r"^\.param\s+(\w+)\s*=", deck, re.MULTILINE))


def word_code_error(word: Word, cx: float, quantum: float, label: str):
    """Code error of a word, or None with the reason printed."""
    try:
        return code_error_lsb(word, cx, quantum)
    except ConversionError as error:
        print(f"{label} word carries no code: {error}")
        return None


def report(cx: float, unit_ff: float, standard, sensor, shorted=False) -> int:
    """Print the code errors and the calibrated error of a standard word, a sensor word or both."""
    unit = unit_ff * 1e-15
    cs = STANDARD_UNITS * unit

    if standard is not None:
        print(f"Standard word n = {standard.exponent}, m = {standard.mantissa}")
        cal_error = word_code_error(standard, cs, QUANTUM_UNITS * unit, "Standard")
        if cal_error is None:
            return 1
        print(f"cal_code_error_lsb = {abs(cal_error):.3f}")
        if sensor is None:
            return 0

    print(f"Sensor word n = {sensor.exponent}, m = {sensor.mantissa} for {cx * 1e12:g} pF")

    # A shorted electrode must give an overflow word and nothing else
    if shorted:
        print(f"sensor_ovf = {int(sensor.ovf)}")
        return 0

    code_error = word_code_error(sensor, cx, QUANTUM_UNITS * unit, "Sensor")
    if code_error is None:
        return 1
    print(f"code_error_signed_lsb = {code_error:.3f}")
    print(f"code_error_lsb = {abs(code_error):.3f}")

    if standard is not None:
        try:
            print(f"cx_measured_pf = {capacitance(sensor, standard, cs) * 1e12:.4f}")
            print(f"error_pct = {error_pct(sensor, standard, cx, cs):.3f}")
        except ConversionError as error:
            print(f"Calibration failed: {error}")
            return 1
    return 0


def main() -> int:
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = (run_dir / "run.log").read_text()
    deck = (run_dir / "run.sp").read_text()
    cx = deck_param(deck, "cx")
    with_cal = deck_param(deck, "with_cal") > 0
    with_sensor = deck_param(deck, "with_sensor") > 0
    if not (with_cal or with_sensor):
        raise ValueError("the deck converts nothing")

    names = ["unit_ff"]
    if with_sensor:
        names += ["n", "m", "ovf", "unf"]
    if with_cal:
        names += ["n_cal", "m_cal", "ovf_cal", "unf_cal"]
    figures = parse(log, names)

    standard = sensor = None
    if with_cal:
        standard = Word(int(figures["n_cal"]), int(figures["m_cal"]),
                        bool(figures["ovf_cal"]), bool(figures["unf_cal"]))
    if with_sensor:
        sensor = Word(int(figures["n"]), int(figures["m"]), bool(figures["ovf"]), bool(figures["unf"]))
    return report(cx, figures["unit_ff"], standard, sensor, "rshort" in deck_params(deck))


if __name__ == "__main__":
    sys.exit(main())
