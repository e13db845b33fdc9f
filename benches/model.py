#!/usr/bin/env python3
"""Behavioural model bench."""

import csv
import math
import os
import re
import statistics
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from simulation import ROOT, BenchError, Simulation, environment  # noqa: E402
from flomant.calibrate import ConversionError  # noqa: E402
from flomant import model  # noqa: E402

SEED = 1
POINTS = 64
CDS_DELAY = 0.5e-6
MISMATCH_SEEDS = range(1, 11)
DC_UNITS = {"c1": "xc1_", "c1_dc": "xc1d_"}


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


# Mismatch

def mismatch_header(header: str, seed: int) -> str:
    """The corner's header with the kit's mismatch switched on under the given seed."""
    text, switches = re.subn(r"^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1", header, flags=re.M)
    text, seeds = re.subn(r"^(\.option\b.*\bseed=)\d+\b", rf"\g<1>{seed}", text, flags=re.M)
    if (switches, seeds) != (1, 1):
        raise BenchError(f"header: {switches} '.param MC_MM_SWITCH=0' and {seeds} '.option seed=' lines, "
                         "not one of each")
    return text


class MismatchSimulation(Simulation):
    """A deck run on the corner's header with mismatch on, under one seed."""

    def __init__(self, name: str, body: str, figures, seed: int):
        super().__init__(name, body, figures)
        self.seed = seed

    def start(self) -> "MismatchSimulation":
        # Simulation writes the deck from $SIGNOFF_HEADER, so point it at this
        # run's own header while the deck is written, and restore it at once.
        self.folder.mkdir(parents=True, exist_ok=True)
        header = self.folder / "header_mismatch.spice"
        header.write_text(mismatch_header(Path(environment("SIGNOFF_HEADER")).read_text(), self.seed))
        nominal = os.environ["SIGNOFF_HEADER"]
        os.environ["SIGNOFF_HEADER"] = str(header)
        try:
            return super().start()
        finally:
            os.environ["SIGNOFF_HEADER"] = nominal


def clock_charge_runs() -> dict:
    body = (ROOT / "benches/clock_charge.sp").read_text()
    return {seed: MismatchSimulation(f"clock_charge_seed{seed}", body, ["qsample_fc", "qconvert_fc"], seed)
            for seed in MISMATCH_SEEDS}


def charge_sigmas(results: dict) -> dict:
    """Sample sigma of each clock's charge over the seeds, with each seed's figures."""
    figures = {}
    for seed, result in results.items():
        figures[f"qsample_seed{seed}_fc"] = result["qsample_fc"]
        figures[f"qconvert_seed{seed}_fc"] = result["qconvert_fc"]
    for key in ["qsample", "qconvert"]:
        values = [result[f"{key}_fc"] for result in results.values()]
        figures[f"{key}_mean_fc"] = statistics.mean(values)
        figures[f"{key}_sigma_fc"] = statistics.stdev(values)
    return figures


def kit_value(text: str, name: str, where: str) -> float:
    match = re.search(rf"\b{name}\s*=\s*(\S+)", text)
    if not match:
        raise BenchError(f"{where}: no {name}")
    return float(match.group(1))


def kit_file(header: str, pattern: str) -> Path:
    """The one model file that the header includes under a name that matches pattern."""
    paths = re.findall(rf"^\.include\s+(\S*/{pattern})\s*$", header, re.M)
    if len(paths) != 1:
        raise BenchError(f"header: {len(paths)} includes of {pattern}, not one")
    return Path(paths[0])


def dc_sigma() -> dict:
    """Sigma of dC from the kit's MIM mismatch on the C1 and C1+dC units, in % of dC.

    The kit gives each instance a relative sigma of sw_mm_cmim/sqrt(wc·lc), wc and lc
    being its sides in um after the kit's width bias. Every unit of C1 and C1+dC draws
    on its own, so dC's variance is the sum of all of theirs.
    """
    header = Path(environment("SIGNOFF_HEADER")).read_text()

    # Check how the kit applies its coefficient
    capacitors = kit_file(header, "models_capacitors.spice")
    subckt = re.search(r"^\.subckt\s+sky130_fd_pr__cap_mim_m3_1\b(.*?)^\.ends", capacitors.read_text(),
                       re.M | re.S)
    if not subckt:
        raise BenchError(f"{capacitors}: no sky130_fd_pr__cap_mim_m3_1")
    body = re.sub(r"\s+", "", subckt.group(1))
    for term in ["wc={w+sw_cap_mim_dw*1e6}", "lc={l+sw_cap_mim_dw*1e6}",
                 "AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult)"]:
        if term not in body:
            raise BenchError(f"{capacitors}: sky130_fd_pr__cap_mim_m3_1 no longer holds {term}")

    # Read the coefficient and the width bias of the corner's capacitor file
    coefficient = kit_value(kit_file(header, "models_global.spice").read_text(), "sw_mm_cmim", "models_global.spice")
    parameters = kit_file(header, r"parameters_cap_\w+\.spice")
    terms = re.search(r"\bsw_cap_mim_dw\s*=\s*\{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}",
                      parameters.read_text())
    if not terms:
        raise BenchError(f"{parameters}: no sw_cap_mim_dw of the form {{A+corner_factor*B}}")
    factor = kit_value(header, "corner_factor", "header")
    bias_um = 1e6 * (float(terms.group(1)) + factor * float(terms.group(2)))

    # Sum the units' areas from the array's netlist
    array = (ROOT / "spice/caparray.spice").read_text()
    areas = {}
    for key, prefix in DC_UNITS.items():
        units = re.findall(rf"^{prefix}\d+\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)\s*$",
                           array, re.M)
        if not units:
            raise BenchError(f"spice/caparray.spice: no {prefix} units")
        areas[key] = [(float(width) + bias_um) * (float(length) + bias_um) for width, length in units]
    difference = sum(areas["c1_dc"]) - sum(areas["c1"])
    if not difference > 0:
        raise BenchError("spice/caparray.spice: C1+dC is not larger than C1")
    sigma = coefficient * math.sqrt(sum(areas["c1"]) + sum(areas["c1_dc"])) / difference
    return {"sw_mm_cmim": coefficient, "mim_bias_um": bias_um, "c1_units": len(areas["c1"]),
            "c1_dc_units": len(areas["c1_dc"]), "dc_sigma_pct": 100 * sigma}


def block_parameters(at_once: bool = True) -> dict:
    """Simulate the blocks at this corner, at once but the noise deck, or one after another."""
    figures = {"temp_c": float(environment("SIGNOFF_TEMP"))}
    figures.update(dc_sigma())

    # Start the decks that need nothing from the others, the three long ones first
    # The extracted core holds the OTA flattened, so its gain and noise come from
    # the schematic, spice/ota.spice, which ota_loop and ota_noise include.
    runs = {
        "trip": Simulation("trip", (ROOT / "benches/trip.sp").read_text(), ["trip_counts"], cosim=True,
                           priority=1),
        "core_charge": Simulation("core_charge", (ROOT / "benches/core_charge.sp").read_text(),
                                  ["unit_ff", "cm_ff", "vcm_v", "qc2_pct", "step_mv", "step_pct"], priority=1),
        "sample_charge": Simulation("sample_charge", (ROOT / "benches/sample_charge.sp").read_text(),
                                    ["qsample_fc", "qstandard_fc", "qsample_pct", "qstandard_pct"], priority=1),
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

        # Queue the mismatch seeds of the per-clock charge behind the noise deck
        charges = clock_charge_runs()
        runs.update({run.name: run for run in charges.values()})
        if at_once:
            for run in charges.values():
                run.start()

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
        figures.update(charge_sigmas({seed: run.finish() if at_once else run.start().finish()
                                      for seed, run in charges.items()}))
    finally:
        for run in runs.values():
            run.stop()
    return figures


def corner_parameters(run_dir: Path, at_once: bool = True) -> tuple:
    """Simulate the blocks, write model_parameters.txt and load it through the model's loader.

    Returns the parameters and the block figures that the model does not take."""
    figures = block_parameters(at_once)
    extras = {key: figures.pop(key) for key in list(figures) if key not in model.Parameters.names()}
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
    for name in ["qsample_pct", "qstandard_pct"]:
        print(f"{name} = {extras.pop(name):.6g}")

    # Print the mismatch figures behind the part's sigmas
    print(f"Per-clock charge sigmas from clock_charge under mismatch, seeds {MISMATCH_SEEDS.start} "
          f"to {MISMATCH_SEEDS.stop - 1}")
    print(f"dC sigma from the kit's sw_mm_cmim on {extras['c1_dc_units']:.0f} against "
          f"{extras['c1_units']:.0f} units, {extras['mim_bias_um']:.3g} um of width bias")
    for name, value in extras.items():
        print(f"{name} = {value:.6g}")
    print(f"dc_3sigma_pct = {model.MISMATCH_SIGMAS * params.dc_sigma_pct:.4g}")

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

    # Sweep the range on the nominal part and at three sigma of both mismatch terms
    sweep_started = time.monotonic()
    parts = model.mismatch_parts()
    capacitances = model.sweep_capacitances(params, count=POINTS, parts=parts)
    print(f"Sweeping {len(capacitances)} capacitances on {len(parts)} parts, the nominal one and "
          f"z_charge and z_dc at plus and minus {model.MISMATCH_SIGMAS:g}", flush=True)
    print(f"Noise: {model.NOISE_PATHS} paths of each sign at every capacitance, each a random walk with a "
          f"fixed seed conditioned so that the sensor's and the CAL conversion's noise sums move their "
          f"ratio by {model.NOISE_SIGMAS:g} sigma, so the worst error is a {model.NOISE_SIGMAS:g}-sigma figure",
          flush=True)
    sweeps = {}
    for part in parts:
        points = model.sweep(params, capacitances, part=part, seed=SEED)
        sweeps[part] = points
        worst = model.worst_point(points)
        print(f"  {part_label(part)}: worst error {worst.error_pct:.3f} % at {worst.cx_farad * 1e12:.4g} pF, "
              f"{model.most_clocks(points).clocks_max} clocks, "
              f"{sum(point.flagged for point in points)} flagged words", flush=True)
    everything = [point for points in sweeps.values() for point in points]
    sweep_seconds = time.monotonic() - sweep_started

    # Write the nominal words with the worst error and clocks over the parts
    with open(run_dir / "model_sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cx_pf", "exponent", "mantissa", "ovf", "unf", "clocks", "error_pct"])
        for row in zip(*sweeps.values()):
            word = row[0].word
            writer.writerow([f"{row[0].cx_farad * 1e12:.5f}", word.exponent, word.mantissa,
                             int(word.ovf), int(word.unf), model.most_clocks(row).clocks_max,
                             f"{model.worst_point(row).error_pct:.4f}"])

    flagged = sum(point.flagged for point in everything)
    longest = model.most_clocks(everything)
    print(f"sweep_points = {len(capacitances)}")
    print(f"flagged_words = {flagged}")
    print(f"clocks_nominal = {model.most_clocks(sweeps[model.NOMINAL]).clocks_max}")
    print(f"clocks_worst_z_charge = {longest.part.z_charge:g}")
    print(f"clocks_worst_z_dc = {longest.part.z_dc:g}")
    print(f"clocks_max = {longest.clocks_max}")

    # Withhold the error when a word in the range carries no reading
    if flagged:
        print(f"{flagged} conversions in the range gave OVF or UNF, so the error has no value")
    else:
        standard = model.convert(params.cs_ff * 1e-15, params, standard=True)
        systematic = max(model.calibrated_error_pct(model.convert(cx, params), standard, cx, params)
                         for cx in capacitances)
        worst = model.worst_point(everything)
        print(f"Worst calibrated error at {worst.cx_farad * 1e12:.4g} pF on {part_label(worst.part)}")
        print(f"error_systematic_pct = {systematic:.4g}")
        print(f"error_nominal_pct = {model.worst_point(sweeps[model.NOMINAL]).error_pct:.4g}")
        print(f"error_worst_z_charge = {worst.part.z_charge:g}")
        print(f"error_worst_z_dc = {worst.part.z_dc:g}")
        print(f"error_worst_cx_pf = {worst.cx_farad * 1e12:.4g}")
        print(f"error_pct = {worst.error_pct:.4g}")
    print(f"Python sweep took {sweep_seconds:.0f} s")
    print(f"Model bench took {time.monotonic() - started:.0f} s")
    return 1 if flagged else 0


def part_label(part: model.Part) -> str:
    if part == model.NOMINAL:
        return "nominal part"
    return f"part at z_charge {part.z_charge:+g}, z_dc {part.z_dc:+g}"

if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ConversionError, ValueError, OSError) as error:
        print(f"Model bench failed: {error}")
        sys.exit(1)
