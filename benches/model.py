#!/usr/bin/env python3
"""Behavioural model bench."""

import csv
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flomant.calibrate import ConversionError, Word  # noqa: E402
from flomant.figures import parse  # noqa: E402
from flomant import model  # noqa: E402

SENSOR = 1.5e-12
DRAWS = 16
SEED = 1
POINTS = 64
CDS_DELAY = 0.5e-6

INIT = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"]
COSIM_INIT = ["set xtrtol=7"]
ERROR_LINE = re.compile(r"\berror\b|\bfailed\b", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*[A-Za-z_][A-Za-z0-9_]*\s*=\s*\S+\s*$")

CONVERSION = f"""* One sensor conversion of {SENSOR * 1e12:g} pF
.param cx={SENSOR * 1e12:g}p
.param with_cal=0
.param with_sensor=1
.param tsensor=5u
.param tstop=300u

* Array unit on a 1 V/us ramp, for dC in this deck
vunit unit 0 pwl(0 0 1u 1 1.01u 0)
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

.include benches/conv.inc
.end
"""


class BenchError(RuntimeError):
    """A simulation that failed or left a figure out."""


def environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def netlist_cells(netlist: Path) -> set[str]:
    return set(re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.MULTILINE | re.IGNORECASE))


def expand(text: str, cells: set[str]) -> str:
    """Inline the deck's includes, dropping the cells that the netlist already holds."""
    lines = []
    for line in text.replace("$ROOT", str(ROOT)).splitlines():
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        path = Path(match.group(1).strip("\"'"))
        cell = re.fullmatch(r"spice/(\w+)\.spice", match.group(1))
        if cell and cell.group(1) in cells:
            continue
        included = (path if path.is_absolute() else ROOT / path).read_text()
        body = expand(included, cells)
        lines += [part for part in body.splitlines() if not re.match(r"^\.end\s*$", part, re.IGNORECASE)]
    return "\n".join(lines) + "\n"


def simulate(name: str, body: str, figures, cosim=False, params=None) -> dict:
    """Run one deck in its own folder and return its figures."""
    folder = Path(environment("SIGNOFF_DIR")) / name
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = Path(environment("SIGNOFF_NETLIST"))

    # ngspice reads .spiceinit from the folder that it starts in
    init = INIT + (COSIM_INIT if cosim else [])
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    deck = header.rstrip("\n") + "\n"
    deck += f".include {netlist}\n"
    for key, value in (params or {}).items():
        deck += f".param {key}={value}\n"
    deck += expand(body, netlist_cells(netlist))
    (folder / "run.sp").write_text(deck)

    print(f"Simulating {name}", flush=True)
    start = time.monotonic()
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, check=False)
    text = (folder / "run.log").read_text()
    print(f"  {name} took {time.monotonic() - start:.0f} s", flush=True)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice ended with status {result.returncode}")
    errors = [line for line in text.splitlines() if ERROR_LINE.search(line) and not FIGURE_LINE.match(line)]
    if errors:
        raise BenchError(f"{name}: {errors[0].strip()}")
    values = parse(text, list(figures) + (["failed_measures"] if "failed_measures" in text else []))
    if values.pop("failed_measures", 0) != 0:
        raise BenchError(f"{name}: measures failed")
    bad = [key for key, value in values.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"{name}: non-finite {', '.join(bad)}")
    return values


def read_spectrum(path: Path) -> list[tuple[float, float]]:
    rows = []
    for line in path.read_text().splitlines():
        if line.strip():
            frequency, density = (float(value) for value in line.split()[:2])
            rows.append((frequency, density))
    if len(rows) < 10:
        raise BenchError(f"{path.name}: too few noise points")
    return rows


def cds_rms(spectrum) -> float:
    """rms of a density after C4's storage, which subtracts the level of half a clock before."""
    total = 0.0
    for (f0, d0), (f1, d1) in zip(spectrum, spectrum[1:]):
        weight0 = 4 * math.sin(math.pi * f0 * CDS_DELAY) ** 2
        weight1 = 4 * math.sin(math.pi * f1 * CDS_DELAY) ** 2
        total += 0.5 * (f1 - f0) * (d0 ** 2 * weight0 + d1 ** 2 * weight1)
    return math.sqrt(total)


def block_parameters() -> dict:
    """Simulate the blocks at this corner, one after another."""
    figures = {"temp_c": float(environment("SIGNOFF_TEMP"))}

    capacitors = simulate("core_caps", (ROOT / "benches/core_caps.sp").read_text(),
                          ["cs_ff", "c2_ff", "dc_ff", "stray_ff", "c1_ff", "c1dc_ff"])
    figures.update({key: capacitors[key] for key in ["cs_ff", "c2_ff", "dc_ff", "stray_ff"]})
    figures["c1_pair_ff"] = capacitors["c1_ff"] + capacitors["c1dc_ff"]

    # The extracted core holds the OTA flattened, so its gain and noise come from
    # the schematic, spice/ota.spice, which ota_loop and ota_noise include.
    gains = simulate("ota_loop", (ROOT / "benches/ota_loop.sp").read_text(),
                     ["ota_gain_0v5_db", "ota_gain_1v2_db"], params={"cx": "0.25p"})
    figures["gain_0v5_db"] = gains["ota_gain_0v5_db"]
    figures["gain_1v2_db"] = gains["ota_gain_1v2_db"]

    core = simulate("core_charge", (ROOT / "benches/core_charge.sp").read_text(),
                    ["unit_ff", "cm_ff", "vcm_v", "qc2_pct", "step_mv", "step_pct"])
    figures.update({key: core[key] for key in ["unit_ff", "cm_ff", "vcm_v", "qc2_pct", "step_mv"]})
    figures["step_pct"] = core["step_pct"]

    # The noise deck uses this corner's capacitors
    noise_params = {"c2": f"{figures['c2_ff']:.6g}f", "cm": f"{figures['cm_ff']:.6g}f",
                    "stray": f"{figures['stray_ff']:.6g}f", "cs": f"{figures['cs_ff']:.6g}f",
                    "c1pair": f"{figures['c1_pair_ff']:.6g}f"}
    simulate("ota_noise", (ROOT / "benches/ota_noise.sp").read_text(), [], params=noise_params)
    folder = Path(environment("SIGNOFF_DIR")) / "ota_noise"
    c2 = figures["c2_ff"]
    for key, file in [("ota_sample_low_fc", "noise_sample_low.txt"),
                      ("ota_sample_high_fc", "noise_sample_high.txt"),
                      ("ota_standard_fc", "noise_standard.txt"),
                      ("ota_convert_fc", "noise_convert.txt")]:
        figures[key] = c2 * cds_rms(read_spectrum(folder / file))

    samples = simulate("sample_charge", (ROOT / "benches/sample_charge.sp").read_text(),
                       ["qsample_fc", "qstandard_fc", "qsample_pct", "qstandard_pct"])
    figures.update(samples)

    offset = simulate("comp_offset", (ROOT / "benches/comp_offset.sp").read_text(), ["offset_mv"])
    figures.update(offset)

    trip = simulate("trip", (ROOT / "benches/trip.sp").read_text(), ["trip_counts"], cosim=True)
    figures.update(trip)
    return figures


def transistor_word() -> tuple[Word, dict]:
    values = simulate("conversion", CONVERSION, ["n", "m", "ovf", "unf", "clocks", "vcm_return_mv"],
                      cosim=True)
    word = Word(int(values["n"]), int(values["m"]), bool(values["ovf"]), bool(values["unf"]))
    return word, values


def compared_mantissa(model_word: Word, transistor: Word) -> float:
    """Model mantissa at the transistors' exponent."""
    return model_word.mantissa * 2.0 ** (transistor.exponent - model_word.exponent)


def main() -> int:
    started = time.monotonic()
    run_dir = Path(environment("SIGNOFF_DIR"))
    print(f"Model bench at {environment('SIGNOFF_CORNER')}, {environment('SIGNOFF_VDD')} V, "
          f"{environment('SIGNOFF_TEMP')} C", flush=True)

    # Simulate the blocks and load their figures through the model's loader
    figures = block_parameters()
    step_pct = figures.pop("step_pct")
    sample_pct = {key: figures.pop(key) for key in ["qsample_pct", "qstandard_pct"]}
    text = "".join(f"{name} = {value:.9g}\n" for name, value in figures.items())
    (run_dir / "model_parameters.txt").write_text(text)
    params = model.Parameters.from_text(text)
    for name in model.Parameters.names():
        print(f"{name} = {getattr(params, name):.6g}")

    # The per-clock charge rows read these from the block simulations above
    for name, value in sample_pct.items():
        print(f"{name} = {value:.6g}")

    # Convert 1.5 pF on transistors
    transistor, conversion = transistor_word()

    # Convert the same sensor on the model without noise
    nominal = model.convert(SENSOR, params)
    print(f"Model word n = {nominal.exponent}, m = {nominal.mantissa}; "
          f"transistor word n = {transistor.exponent}, m = {transistor.mantissa}", flush=True)
    print(f"model_n_1p5 = {nominal.exponent}")
    print(f"model_m_1p5 = {nominal.mantissa}")
    print(f"model_clocks_1p5 = {nominal.clocks}")
    print(f"transistor_n_1p5 = {transistor.exponent}")
    print(f"transistor_m_1p5 = {transistor.mantissa}")
    print(f"transistor_clocks_1p5 = {conversion['clocks']:g}")
    print(f"transistor_vcm_return_mv = {conversion['vcm_return_mv']:.4g}")
    flagged_1p5 = nominal.ovf or nominal.unf or transistor.ovf or transistor.unf
    if flagged_1p5:
        print("A 1.5 pF word is flagged, so there is no mantissa to compare")

    # Print what explains the words
    step_model_pct = 100 * model.convert_removal(params, 0.0) / (params.unit_ff * 1e-15 * model.VR) \
        * (params.unit_ff * 128 + params.cm_ff) / (params.c2_ff + params.cm_ff)
    print(f"step_pct = {step_pct:.4g}")
    print(f"step_model_pct = {step_model_pct:.4g}")
    print(f"trip_charge_counts = {model.trip_charge(params) / (params.unit_ff * 1e-15 * model.VR):.4g}")
    summing = 8e-12 + model.SHUNT + params.stray_ff * 1e-15
    residual = model.gain_residual(summing, model.ota_gain(params, 0.8), params.feedback)
    print(f"gain_residual_8p0_pct = {100 * residual:.4g}")

    # Estimate the noise at the bottom of the range
    print(model.NOISE_NOTE)
    low = model.RANGE[0]
    transfers = model.convert(low, params).transfers
    print(f"noise_ktc_sample_0p25_pct = {model.sample_ktc_pct(low, params.temp_c, transfers):.4g}")
    print(f"noise_0p25_pct = {model.noise_pct(low, params):.4g}")

    # Sweep the range with noise, each draw with its own CAL conversion
    capacitances = model.sweep_capacitances(params, count=POINTS)
    print(f"Sweeping {len(capacitances)} capacitances, {DRAWS} draws each", flush=True)
    points = model.sweep(params, capacitances, draws=DRAWS, seed=SEED)
    flagged = sum(point.flagged for point in points)

    with open(run_dir / "model_sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cx_pf", "exponent", "mantissa", "ovf", "unf", "clocks", "error_pct"])
        for point in points:
            writer.writerow([f"{point.cx_farad * 1e12:.5f}", point.word.exponent, point.word.mantissa,
                             int(point.word.ovf), int(point.word.unf), point.clocks_max,
                             f"{point.error_pct:.4f}"])

    print(f"sweep_points = {len(points)}")
    print(f"flagged_words = {flagged}")
    print(f"clocks_max = {max(point.clocks_max for point in points)}")
    if not flagged_1p5:
        m_delta = abs(compared_mantissa(nominal.word, transistor) - transistor.mantissa)
        print(f"m_delta = {m_delta:g}")

    # Withhold the error when a word in the range carries no reading
    if flagged:
        print(f"{flagged} conversions in the range gave OVF or UNF, so the error has no value")
    else:
        standard = model.convert(params.cs_ff * 1e-15, params, standard=True)
        systematic = max(model.calibrated_error_pct(model.convert(point.cx_farad, params), standard,
                                                    point.cx_farad, params) for point in points)
        worst = model.worst_point(points)
        print(f"Worst calibrated error at {worst.cx_farad * 1e12:.4g} pF")
        print(f"error_systematic_pct = {systematic:.4g}")
        print(f"error_worst_cx_pf = {worst.cx_farad * 1e12:.4g}")
        print(f"error_pct = {worst.error_pct:.4g}")
    print(f"Model bench took {time.monotonic() - started:.0f} s")
    return 1 if flagged or flagged_1p5 else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ConversionError, ValueError, OSError) as error:
        print(f"Model bench failed: {error}")
        sys.exit(1)
