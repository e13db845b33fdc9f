#!/usr/bin/env python3
"""Behavioural model bench."""

import csv
import math
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from simulation import ROOT, BenchError, Simulation, environment  # noqa: E402
from flomant.calibrate import ConversionError  # noqa: E402
from flomant import model  # noqa: E402

DRAWS = 16
SEED = 1
POINTS = 64
CDS_DELAY = 0.5e-6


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


def block_parameters(at_once: bool = True) -> dict:
    """Simulate the blocks at this corner, at once but the noise deck, or one after another."""
    figures = {"temp_c": float(environment("SIGNOFF_TEMP"))}

    # Start the decks that need nothing from the others
    # The extracted core holds the OTA flattened, so its gain and noise come from
    # the schematic, spice/ota.spice, which ota_loop and ota_noise include.
    runs = {
        "trip": Simulation("trip", (ROOT / "benches/trip.sp").read_text(), ["trip_counts"], cosim=True),
        "core_charge": Simulation("core_charge", (ROOT / "benches/core_charge.sp").read_text(),
                                  ["unit_ff", "cm_ff", "vcm_v", "qc2_pct", "step_mv", "step_pct"]),
        "sample_charge": Simulation("sample_charge", (ROOT / "benches/sample_charge.sp").read_text(),
                                    ["qsample_fc", "qstandard_fc", "qsample_pct", "qstandard_pct"]),
        "comp_offset": Simulation("comp_offset", (ROOT / "benches/comp_offset.sp").read_text(), ["offset_mv"]),
        "core_caps": Simulation("core_caps", (ROOT / "benches/core_caps.sp").read_text(),
                                ["cs_ff", "c2_ff", "dc_ff", "stray_ff", "c1_ff", "c1dc_ff"]),
        "ota_loop": Simulation("ota_loop", (ROOT / "benches/ota_loop.sp").read_text(),
                               ["ota_gain_0v5_db", "ota_gain_1v2_db"], params={"cx": "0.25p"}),
    }
    try:
        if at_once:
            for run in runs.values():
                run.start()

        capacitors = runs["core_caps"].finish() if at_once else runs["core_caps"].start().finish()
        figures.update({key: capacitors[key] for key in ["cs_ff", "c2_ff", "dc_ff", "stray_ff"]})
        figures["c1_pair_ff"] = capacitors["c1_ff"] + capacitors["c1dc_ff"]

        gains = runs["ota_loop"].finish() if at_once else runs["ota_loop"].start().finish()
        figures["gain_0v5_db"] = gains["ota_gain_0v5_db"]
        figures["gain_1v2_db"] = gains["ota_gain_1v2_db"]

        # Run the noise deck on this corner's capacitors, which core_charge's CM completes
        core = runs["core_charge"].finish() if at_once else runs["core_charge"].start().finish()
        figures.update({key: core[key] for key in ["unit_ff", "cm_ff", "vcm_v", "qc2_pct", "step_mv"]})
        figures["step_pct"] = core["step_pct"]
        noise_params = {"c2": f"{figures['c2_ff']:.6g}f", "cm": f"{figures['cm_ff']:.6g}f",
                        "stray": f"{figures['stray_ff']:.6g}f", "cs": f"{figures['cs_ff']:.6g}f",
                        "c1pair": f"{figures['c1_pair_ff']:.6g}f"}
        runs["ota_noise"] = Simulation("ota_noise", (ROOT / "benches/ota_noise.sp").read_text(), [],
                                       params=noise_params).start()
        runs["ota_noise"].finish()
        folder = Path(environment("SIGNOFF_DIR")) / "ota_noise"
        c2 = figures["c2_ff"]
        for key, file in [("ota_sample_low_fc", "noise_sample_low.txt"),
                          ("ota_sample_high_fc", "noise_sample_high.txt"),
                          ("ota_standard_fc", "noise_standard.txt"),
                          ("ota_convert_fc", "noise_convert.txt")]:
            figures[key] = c2 * cds_rms(read_spectrum(folder / file))

        for name in ["sample_charge", "comp_offset", "trip"]:
            figures.update(runs[name].finish() if at_once else runs[name].start().finish())
    finally:
        for run in runs.values():
            run.stop()
    return figures


def corner_parameters(run_dir: Path, at_once: bool = True) -> tuple:
    """Simulate the blocks, write model_parameters.txt and load it through the model's loader.

    Returns the parameters and the block figures that the model does not take."""
    figures = block_parameters(at_once)
    extras = {key: figures.pop(key) for key in ["step_pct", "qsample_pct", "qstandard_pct"]}
    text = "".join(f"{name} = {value:.9g}\n" for name, value in figures.items())
    (run_dir / "model_parameters.txt").write_text(text)
    return model.Parameters.from_text(text), extras


def main() -> int:
    started = time.monotonic()
    run_dir = Path(environment("SIGNOFF_DIR"))
    print(f"Model bench at {environment('SIGNOFF_CORNER')}, {environment('SIGNOFF_VDD')} V, "
          f"{environment('SIGNOFF_TEMP')} C", flush=True)

    # Simulate the blocks and load their figures through the model's loader
    params, extras = corner_parameters(run_dir)
    step_pct = extras.pop("step_pct")
    for name in model.Parameters.names():
        print(f"{name} = {getattr(params, name):.6g}")

    # The per-clock charge rows read these from the block simulations above
    for name, value in extras.items():
        print(f"{name} = {value:.6g}")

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
    return 1 if flagged else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ConversionError, ValueError, OSError) as error:
        print(f"Model bench failed: {error}")
        sys.exit(1)
