#!/usr/bin/env python3
"""Controller testbenches in Icarus Verilog"""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flomant import model  # noqa: E402

RTL = [ROOT / "rtl/flomant_clkgate.sv", ROOT / "rtl/flomant_ctrl.sv"]
RESET_CLOCKS = 2
DELTA_C = 50e-15


@dataclass(frozen=True)
class BenchParams:
    dc_farad: float = DELTA_C
    cs_farad: float = 2e-12
    trip_counts: float = 124.0
    charge_per_clock: float = 0.0


# Expected words from the behavioural model, with ideal capacitors and gain and
# the bench's trip and per-clock charge
def model_params(params: BenchParams) -> model.Parameters:
    return replace(model.Parameters.ideal(), unit_ff=params.dc_farad * 1e15,
                   dc_ff=params.dc_farad * 1e15, cs_ff=params.cs_farad * 1e15,
                   trip_counts=params.trip_counts, qc2_pct=100 * params.charge_per_clock)


def convert(cx_farad: float, params: BenchParams, standard: bool = False):
    capacitance = params.cs_farad if standard else cx_farad
    result = model.convert(capacitance, model_params(params), standard=standard)
    return result.exponent, result.mantissa, result.ovf, result.unf, result.clocks


def bench_params(trip_counts: float = 124.0, charge_per_clock: float = 0.0,
                 cs_farad: float = 2e-12) -> BenchParams:
    return BenchParams(DELTA_C, cs_farad, trip_counts, charge_per_clock)


def raw_counts(exponent: int, mantissa: int, overflow: bool, clocks: int):
    """Exponent and count before normalisation, from a word and its clock count."""
    count = clocks - RESET_CLOCKS - 1 - (1 << exponent)
    if overflow or (count == mantissa and count < 256):
        return exponent, count
    count = clocks - RESET_CLOCKS - 1 - (1 << (exponent + 1))
    if exponent < 7 and count >= 256 and count >> 1 == mantissa:
        return exponent + 1, count
    raise ValueError(f"word n = {exponent}, m = {mantissa} does not fit {clocks} clocks")


@dataclass(frozen=True)
class Case:
    name: str
    cx_farad: float
    params: BenchParams
    standard: bool = False
    start_again: int = -1
    reset_at: int = -1


def units(count: float) -> float:
    return count * DELTA_C


def cases() -> list:
    nominal = bench_params()
    high_trip = bench_params(trip_counts=140.0)
    shorted = units(1e5)
    found = []

    # Every exponent, mid-band
    for exponent in range(8):
        found.append(Case(f"sensor_n{exponent}", units(186.37 / 2**exponent), nominal))
        found.append(Case(f"cal_n{exponent}", shorted,
                          bench_params(cs_farad=units(170.61 / 2**exponent)), standard=True))

    # Both sides of each exponent boundary, the last one against UNF
    for exponent in range(8):
        edge = nominal.trip_counts / 2**exponent
        for side, scale in (("above", 1.001), ("below", 0.999)):
            found.append(Case(f"sensor_edge{exponent}_{side}", units(edge * scale), nominal))
            found.append(Case(f"cal_edge{exponent}_{side}", shorted,
                              bench_params(cs_farad=units(edge * scale)), standard=True))

    # Both sides of the normalisation boundary, and of OVF at n = 0
    for exponent in (0, 1, 3, 7):
        for side, count in (("above", 255.1), ("below", 254.9)):
            found.append(Case(f"sensor_norm{exponent}_{side}", units(count / 2**exponent), high_trip))
    found.append(Case("cal_norm2_above", shorted, bench_params(140.0, cs_farad=units(255.1 / 4)),
                      standard=True))

    # Per-clock charge in CONVERT, normalised and overflowing
    leaky = bench_params(charge_per_clock=0.05)
    found.append(Case("leak_n3", units(186.37 / 8), leaky))
    found.append(Case("leak_norm2", units(247.0 / 4), leaky))
    found.append(Case("ovf_n0_leak", units(245.0), bench_params(charge_per_clock=0.1)))

    # The 511 stop
    found.append(Case("shorted_sensor", shorted, nominal))
    found.append(Case("stop_n2", units(50.0), bench_params(charge_per_clock=0.7)))
    found.append(Case("stop_n0_below", units(509.5), high_trip))
    found.append(Case("stop_n0_at", units(510.5), high_trip))

    # No trip within 128 transfers
    found.append(Case("unf_small", units(0.5), nominal))
    found.append(Case("unf_open", units(0.001), nominal))

    # START and CAL moved during SAMPLE and CONVERT are ignored
    found.append(Case("start_in_sample", units(186.37 / 8), nominal, start_again=8))
    found.append(Case("start_in_convert", units(186.37 / 8), nominal, start_again=113))
    found.append(Case("cal_start_in_convert", shorted, bench_params(cs_farad=units(170.61 / 4)),
                      standard=True, start_again=60))

    # Reset in CONVERT and in WAKE, each followed by a whole conversion
    found.append(Case("reset_in_convert", units(186.37 / 8), nominal, reset_at=73))
    found.append(Case("after_reset", units(186.37 / 8), nominal))
    found.append(Case("reset_in_wake", units(186.37 / 8), nominal, reset_at=1))
    found.append(Case("cal_after_reset", shorted, nominal, standard=True))
    return found


def real(value: float) -> str:
    text = repr(float(value))
    return text if re.fullmatch(r"-?\d+(\.\d+)?(e[-+]?\d+)?", text) else f"{value:.17e}"


def case_line(case: Case) -> str:
    exponent, mantissa, overflow, underflow, clocks = convert(case.cx_farad, case.params,
                                                              standard=case.standard)
    raw_exponent, raw_mantissa = raw_counts(exponent, mantissa, overflow, clocks)
    sensor = case.cx_farad / case.params.dc_farad
    standard = case.params.cs_farad / case.params.dc_farad
    fields = [f'"{case.name}"', str(int(case.standard)), real(sensor), real(standard),
              real(case.params.trip_counts), real(case.params.charge_per_clock),
              str(raw_exponent), str(raw_mantissa), str(exponent), str(mantissa),
              str(int(overflow)), str(int(underflow)), str(clocks), str(case.start_again),
              str(case.reset_at)]
    return f"    run_case({', '.join(fields)});\n"


def simulate(top: str, source: Path, work: Path, figure: str) -> int:
    binary = work / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-Wno-sensitivity-entire-array",
               "-I", str(work), "-I", str(ROOT / "benches"), "-s", top, "-o", str(binary), str(source), *map(str, RTL)]
    print(f"compiling {source.name}", flush=True)
    built = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(built.stdout + built.stderr)
    if built.returncode != 0 or not binary.is_file():
        print(f"{top}: iverilog failed", flush=True)
        return 1

    # Hold the figure back until the simulation has ended cleanly
    held = []
    process = subprocess.Popen(["vvp", "-n", str(binary)], stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, cwd=work)
    for line in process.stdout:
        if line.startswith(f"{figure} = "):
            held.append(line.rstrip("\n"))
        else:
            print(line, end="", flush=True)
    status = process.wait()
    if status != 0 or len(held) != 1 or not re.fullmatch(rf"{figure} = \d+", held[0]):
        print(f"{top}: the simulation ended with status {status} and {len(held)} figure lines",
              flush=True)
        return 1
    print(held[0], flush=True)
    return 0


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reset", action="store_true", help="run the reset test instead")
    options = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR", "build/logic/bench")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    if options.reset:
        return simulate("logic_reset", ROOT / "benches/logic_reset.sv", work, "unknown_outputs")

    case_list = cases()
    with open(work / "logic_cases.svh", "w") as stream:
        for case in case_list:
            stream.write(case_line(case))
    print(f"{len(case_list)} cases written to {work / 'logic_cases.svh'}", flush=True)
    return simulate("logic_bench", ROOT / "benches/logic_bench.sv", work, "failures")


if __name__ == "__main__":
    sys.exit(main())
