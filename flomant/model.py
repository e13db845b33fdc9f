"""Behavioural model of a Flomant conversion."""

import bisect
import functools
import math
import random
from dataclasses import dataclass, fields

from flomant.calibrate import ConversionError, Word, error_pct
from flomant.figures import parse

BOLTZMANN = 1.380649e-23
VR = 0.3
SHUNT = 10e-12
C1_UNITS = 10
STANDARD_UNITS = 40
TRIP_SENSOR = 0.25e-12
RESET_CLOCKS = 2
SAMPLE_LIMIT = 128
CONVERT_LIMIT = 511
GAIN_LOW_V = 0.5
GAIN_HIGH_V = 1.2
RANGE = (0.25e-12, 8e-12)
MISMATCH_SIGMAS = 3.0
NOISE_SIGMAS = 3.0
NOISE_PATHS = 4

NOISE_NOTE = ("The noise figures are an estimate from .noise, because ngspice has no "
              "periodic noise analysis and its devices are silent in transient.")


@dataclass(frozen=True)
class Parameters:
    """Figures of the block simulations at one corner."""

    temp_c: float
    unit_ff: float              # array unit (core_charge)
    cm_ff: float                # glitch capacitor CM (core_charge)
    vcm_v: float                # held VCM level (core_charge)
    qc2_pct: float              # charge on C2 each CONVERT clock, % of dC·Vr (core_charge)
    step_mv: float              # output step of a CONVERT clock (core_charge)
    c2_ff: float                # C2 with its wiring, extracted (core_caps)
    dc_ff: float                # C1+dC less C1 with their wiring, extracted (core_caps)
    cs_ff: float                # Cs with its trim plate and wiring, extracted (core_caps)
    stray_ff: float             # summing node besides C2 and CM, extracted (core_caps)
    c1_pair_ff: float           # C1 and C1+dC together, extracted (core_caps)
    qsample_fc: float           # sense plate's charge on C2 each SAMPLE clock (sample_charge)
    qstandard_fc: float         # the same for Cs's plate (sample_charge)
    trip_counts: float          # sample trip in counts of dC·Vr (trip)
    offset_mv: float            # comparator offset after auto-zero (comp_offset)
    gain_0v5_db: float          # OTA gain at 0.5 V output (ota_loop)
    gain_1v2_db: float          # OTA gain at 1.2 V output (ota_loop)
    ota_sample_low_fc: float    # OTA noise on C2 a transfer, 0.25 pF sensor (ota_noise)
    ota_sample_high_fc: float   # the same, 8 pF sensor (ota_noise)
    ota_standard_fc: float      # the same, Cs (ota_noise)
    ota_convert_fc: float       # the same, a CONVERT clock (ota_noise)
    qsample_sigma_fc: float     # part-to-part sigma of the SAMPLE clock's charge (clock_charge, mismatch)
    qconvert_sigma_fc: float    # the same for a CONVERT clock (clock_charge, mismatch)
    dc_sigma_pct: float         # part-to-part sigma of dC, % of dC (kit's MIM mismatch)

    @classmethod
    def names(cls):
        return [field.name for field in fields(cls)]

    @classmethod
    def from_text(cls, text: str) -> "Parameters":
        """Read 'name = value' lines; fail on a missing, garbled or unphysical value."""
        figures = parse(text, cls.names())
        bad = [name for name, value in figures.items() if not math.isfinite(value)]
        if bad:
            raise ValueError(f"non-finite parameters: {', '.join(bad)}")
        positive = ["unit_ff", "vcm_v", "step_mv", "c2_ff", "dc_ff", "cs_ff",
                    "c1_pair_ff", "trip_counts", "gain_0v5_db", "gain_1v2_db"]
        bad = [name for name in positive if not figures[name] > 0]
        bad += [name for name in ["cm_ff", "stray_ff", "ota_sample_low_fc", "ota_sample_high_fc",
                                  "ota_standard_fc", "ota_convert_fc", "qsample_sigma_fc",
                                  "qconvert_sigma_fc", "dc_sigma_pct"] if figures[name] < 0]
        if figures["temp_c"] < -273.15:
            bad.append("temp_c")
        if bad:
            raise ValueError(f"unphysical parameters: {', '.join(bad)}")
        return cls(**figures)

    def to_text(self) -> str:
        return "".join(f"{name} = {getattr(self, name):.9g}\n" for name in self.names())

    @classmethod
    def ideal(cls, temp_c: float = 27.0) -> "Parameters":
        """Exact capacitors, a 128-count trip, 400 dB of gain, no switch charge, noise or mismatch."""
        return cls(temp_c=temp_c, unit_ff=50.0, cm_ff=0.0, vcm_v=0.5, qc2_pct=0.0,
                   step_mv=50.0 * VR / 6400.0 * 1e3, c2_ff=6400.0, dc_ff=50.0,
                   cs_ff=2000.0, stray_ff=0.0, c1_pair_ff=1050.0, qsample_fc=0.0,
                   qstandard_fc=0.0, trip_counts=128.0, offset_mv=0.0,
                   gain_0v5_db=400.0, gain_1v2_db=400.0, ota_sample_low_fc=0.0,
                   ota_sample_high_fc=0.0, ota_standard_fc=0.0, ota_convert_fc=0.0,
                   qsample_sigma_fc=0.0, qconvert_sigma_fc=0.0, dc_sigma_pct=0.0)

    @property
    def feedback(self) -> float:
        return (self.c2_ff + self.cm_ff) * 1e-15

    @property
    def standard_reference(self) -> float:
        """Cs as the calibration knows it, 40 units."""
        return STANDARD_UNITS * self.unit_ff * 1e-15


@dataclass(frozen=True)
class Part:
    """One chip's mismatch, in standard deviations of each term.

    One draw scales the per-clock charge of both states. The same mechanism sets
    it in SAMPLE and in CONVERT, so the two are taken as fully correlated.
    """

    z_charge: float = 0.0
    z_dc: float = 0.0


NOMINAL = Part()


def mismatch_parts(sigmas: float = MISMATCH_SIGMAS) -> list[Part]:
    """The nominal part and the four sign combinations of both terms at the given sigmas."""
    return [NOMINAL] + [Part(charge, dc) for charge in (sigmas, -sigmas) for dc in (sigmas, -sigmas)]


@dataclass(frozen=True)
class NoisePath:
    """Noise charge on C2 of each SAMPLE transfer and each CONVERT clock, in coulombs."""

    sample: tuple[float, ...]
    convert: tuple[float, ...]


@dataclass(frozen=True)
class Conversion:
    exponent: int
    mantissa: int
    ovf: bool
    unf: bool
    clocks: int
    transfers: int
    removals: int

    @property
    def word(self) -> Word:
        return Word(self.exponent, self.mantissa, self.ovf, self.unf)


# Finite gain

def ota_gain(params: Parameters, output_v: float) -> float:
    """Open-loop gain, interpolated in dB between the two simulated output levels."""
    share = (output_v - GAIN_LOW_V) / (GAIN_HIGH_V - GAIN_LOW_V)
    share = min(max(share, 0.0), 1.0)
    gain_db = params.gain_0v5_db + share * (params.gain_1v2_db - params.gain_0v5_db)
    return 10 ** (gain_db / 20)


def gain_residual(summing_farad: float, gain: float, feedback_farad: float) -> float:
    """Share of a step's charge that C3 and C4 leave behind, (C at s)/(A·Cf)."""
    return summing_farad / (gain * feedback_farad)


def output_level(params: Parameters, charge: float) -> float:
    return params.vcm_v + charge / params.feedback


# Mismatch

def clock_charge(params: Parameters, part: Part, sample: bool) -> float:
    """The part's own charge on C2 each clock, beside the nominal switch charge."""
    sigma_fc = params.qsample_sigma_fc if sample else params.qconvert_sigma_fc
    return part.z_charge * sigma_fc * 1e-15


def quantum(params: Parameters, part: Part) -> float:
    """dC of the part."""
    return params.dc_ff * 1e-15 * (1 + part.z_dc * params.dc_sigma_pct / 100)


# SAMPLE

def sample_transfer(cx_farad: float, params: Parameters, charge: float, standard=False,
                    part: Part = NOMINAL) -> float:
    """Charge that one SAMPLE clock adds to C2: Cx·Vr less the gain residual, plus the switches'.

    The standard's transfers take the part's per-clock charge as the sensor's do,
    which assumes that it comes from the core's switches that both share.
    """
    if standard:
        summing = cx_farad + params.stray_ff * 1e-15
        switches = params.qstandard_fc * 1e-15
    else:
        summing = cx_farad + SHUNT + params.stray_ff * 1e-15
        switches = params.qsample_fc * 1e-15
    step = cx_farad * VR
    level = output_level(params, charge + step / 2)
    residual = gain_residual(summing, ota_gain(params, level), params.feedback)
    return step * (1 - residual) + switches + clock_charge(params, part, sample=True)


@functools.lru_cache(maxsize=16)
def trip_charge(params: Parameters) -> float:
    """Charge on C2 at the sample trip, rebuilt from the trip bench's transfers of 0.25 pF.

    VCM follows the integrated charge on CVCM, and that is inside the measured trip. The
    model carries no unreturned VCM charge, because no block bench isolates it. The trip
    is a level of the output, so a part's mismatch does not move it.
    """
    transfers = params.trip_counts * params.unit_ff * 1e-15 / TRIP_SENSOR
    charge = 0.0
    whole = int(transfers)
    for _ in range(whole):
        charge += sample_transfer(TRIP_SENSOR, params, charge)
    return charge + (transfers - whole) * sample_transfer(TRIP_SENSOR, params, charge)


# CONVERT

def convert_removal(params: Parameters, charge: float, part: Part = NOMINAL) -> float:
    """Charge that one CONVERT clock takes from C2: dC·Vr less the gain residual, less the switches'."""
    step = quantum(params, part) * VR
    level = output_level(params, charge - step / 2)
    summing = (params.c1_pair_ff + params.stray_ff) * 1e-15
    residual = gain_residual(summing, ota_gain(params, level), params.feedback)
    switches = params.qc2_pct / 100 * params.unit_ff * 1e-15 * VR
    return step * (1 - residual) - switches - clock_charge(params, part, sample=False)


def convert_threshold(params: Parameters) -> float:
    """Comparator offset as charge on C2, through the CONVERT step that core_charge measured."""
    return params.offset_mv / params.step_mv * convert_removal(params, 0.0)


# Noise

def sample_ktc(cx_farad: float, temp_c: float, standard=False) -> float:
    """rms charge of one transfer's two samplings of the sense plate, sqrt(2kT(Cx + 10 pF))."""
    plate = cx_farad if standard else cx_farad + SHUNT
    return math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) * plate)


def convert_ktc(params: Parameters) -> float:
    """rms charge of one CONVERT clock, sqrt(2kT(2·C1 + dC))."""
    pair = (2 * C1_UNITS * params.unit_ff + params.dc_ff) * 1e-15
    return math.sqrt(2 * BOLTZMANN * (params.temp_c + 273.15) * pair)


def sample_ota_noise(cx_farad: float, params: Parameters, standard=False) -> float:
    """rms OTA charge of one transfer, interpolated in Cx between the range ends.

    The figures come from .noise of the P1 loop with C4's storage applied, not from a
    periodic noise analysis, which ngspice does not have.
    """
    if standard:
        return params.ota_standard_fc * 1e-15
    low, high = RANGE
    share = min(max((cx_farad - low) / (high - low), 0.0), 1.0)
    return (params.ota_sample_low_fc + share * (params.ota_sample_high_fc - params.ota_sample_low_fc)) * 1e-15


def sample_noise(cx_farad: float, params: Parameters, standard=False) -> float:
    return math.hypot(sample_ktc(cx_farad, params.temp_c, standard),
                      sample_ota_noise(cx_farad, params, standard))


def convert_noise(params: Parameters) -> float:
    return math.hypot(convert_ktc(params), params.ota_convert_fc * 1e-15)


def sample_ktc_pct(cx_farad: float, temp_c: float, transfers: int) -> float:
    """rms sample kT/C over a conversion's transfers, in % of the integrated Cx·Vr."""
    return 100 * math.sqrt(transfers) * sample_ktc(cx_farad, temp_c) / (transfers * cx_farad * VR)


def conversion_noise(result: Conversion, cx_farad: float, params: Parameters, standard=False) -> float:
    """rms of the noise charge that a conversion gathers over its clocks."""
    variance = (result.transfers * sample_noise(cx_farad, params, standard) ** 2
                + result.removals * convert_noise(params) ** 2)
    return math.sqrt(variance)


def noise_pct(cx_farad: float, params: Parameters) -> float:
    """rms noise of one noiseless-path conversion, sample and convert, in % of its charge."""
    result = convert(cx_farad, params)
    return 100 * conversion_noise(result, cx_farad, params) / (result.transfers * cx_farad * VR)


def noise_sums(sensor: Conversion, standard: Conversion, cx_farad: float,
               params: Parameters) -> tuple[float, float]:
    """Noise sums of the sensor and the standard that raise their ratio by NOISE_SIGMAS sigma.

    The ratio moves by the sensor's sum less the standard's, each over its integrated
    charge, so the sums are placed where their three-sigma ellipse moves it most.
    """
    cs = params.cs_ff * 1e-15
    sensor_rms = conversion_noise(sensor, cx_farad, params)
    standard_rms = conversion_noise(standard, cs, params, standard=True)
    sensor_share = sensor_rms / (sensor.transfers * cx_farad * VR)
    standard_share = standard_rms / (standard.transfers * cs * VR)
    ratio_share = math.hypot(sensor_share, standard_share)
    if ratio_share == 0:
        return 0.0, 0.0
    return (NOISE_SIGMAS * sensor_rms * sensor_share / ratio_share,
            -NOISE_SIGMAS * standard_rms * standard_share / ratio_share)


def noise_path(rng: random.Random, noiseless: Conversion, cx_farad: float, params: Parameters,
               total: float, standard=False) -> NoisePath:
    """A random walk of a conversion's noise whose sum over the noiseless clocks is total.

    Each clock's draw takes a share of the missing sum in proportion to its variance,
    which is the walk conditioned on that sum. Clocks past the noiseless ones keep
    their free draws.
    """
    sigma_sample = sample_noise(cx_farad, params, standard)
    sigma_convert = convert_noise(params)
    sample = [rng.gauss(0.0, sigma_sample) for _ in range(SAMPLE_LIMIT)]
    removal = [rng.gauss(0.0, sigma_convert) for _ in range(CONVERT_LIMIT)]

    # Condition the walk on its sum
    transfers, removals = noiseless.transfers, noiseless.removals
    variance = transfers * sigma_sample ** 2 + removals * sigma_convert ** 2
    if variance > 0:
        shift = (total - sum(sample[:transfers]) - sum(removal[:removals])) / variance
        for index in range(transfers):
            sample[index] += shift * sigma_sample ** 2
        for index in range(removals):
            removal[index] += shift * sigma_convert ** 2
    elif total != 0:
        raise ValueError("a noiseless conversion cannot carry a noise sum")
    return NoisePath(tuple(sample), tuple(removal))


# Controller

def normalise(exponent: int, count: int) -> tuple[int, int, bool]:
    """Exponent, mantissa and OVF from the raw counts, as the controller registers them."""
    if count >= CONVERT_LIMIT:
        return exponent, 255, True
    if count >= 256 and exponent > 0:
        return exponent - 1, count >> 1, False
    if count >= 256:
        return exponent, 255, True
    return exponent, count, False


def convert(cx_farad: float, params: Parameters, standard=False, rng=None, part: Part = NOMINAL,
            path: NoisePath | None = None) -> Conversion:
    """One conversion of Cx, or of Cs with standard=True, on a part.

    rng (random.Random) adds white noise, and path adds a given noise path instead.
    """
    if not cx_farad > 0:
        raise ValueError(f"capacitance must be positive, got {cx_farad}")
    if rng is not None and path is not None:
        raise ValueError("give rng or path, not both")

    # Sample until a power-of-two decision trips
    trip = trip_charge(params)
    sigma_sample = sample_noise(cx_farad, params, standard) if rng is not None else 0.0
    charge = 0.0
    exponent, underflow = SAMPLE_LIMIT.bit_length() - 1, True
    transfers = 0
    for transfers in range(1, SAMPLE_LIMIT + 1):
        charge += sample_transfer(cx_farad, params, charge, standard, part)
        if rng is not None:
            charge += rng.gauss(0.0, sigma_sample)
        elif path is not None:
            charge += path.sample[transfers - 1]
        if transfers & (transfers - 1) == 0 and charge >= trip:
            exponent, underflow = transfers.bit_length() - 1, False
            break

    # Remove dC·Vr a clock until the output is back at its start
    threshold = convert_threshold(params)
    sigma_convert = convert_noise(params) if rng is not None else 0.0
    removals = 0
    for removals in range(1, CONVERT_LIMIT + 1):
        charge -= convert_removal(params, charge, part)
        if rng is not None:
            charge += rng.gauss(0.0, sigma_convert)
        elif path is not None:
            charge += path.convert[removals - 1]
        if charge < threshold:
            break

    final_exponent, mantissa, ovf = normalise(exponent, removals)
    clocks = RESET_CLOCKS + transfers + removals + 1
    return Conversion(final_exponent, mantissa, ovf, underflow, clocks, transfers, removals)


# Calibration over the range

@dataclass(frozen=True)
class SweepPoint:
    cx_farad: float
    word: Conversion
    clocks_max: int
    error_pct: float
    flagged: int
    part: Part = NOMINAL


def calibrated_error_pct(sensor: Conversion, standard: Conversion, cx_farad: float,
                         params: Parameters) -> float:
    return error_pct(sensor.word, standard.word, cx_farad, params.standard_reference)


def exponent_edges(params: Parameters, part: Part = NOMINAL, low=RANGE[0], high=RANGE[1],
                   steps=40) -> list[float]:
    """Capacitances where the part's noiseless exponent changes, found by bisection."""
    def exponent(cx_farad):
        return convert(cx_farad, params, part=part).exponent

    grid = log_grid(low, high, steps)
    edges = []
    for left, right in zip(grid, grid[1:]):
        if exponent(left) == exponent(right):
            continue
        for _ in range(50):
            middle = math.sqrt(left * right)
            if exponent(middle) == exponent(left):
                left = middle
            else:
                right = middle
        edges.append(math.sqrt(left * right))
    return edges


def log_grid(low: float, high: float, count: int) -> list[float]:
    ratio = (high / low) ** (1 / (count - 1))
    return [low * ratio ** index for index in range(count)]


def sweep_capacitances(params: Parameters, count=64, margin=1e-3, parts=(NOMINAL,)) -> list[float]:
    """Log-spaced over the range, plus both sides of every part's exponent edges."""
    points = log_grid(*RANGE, count)
    for part in parts:
        for edge in exponent_edges(params, part):
            for side in (1 - margin, 1 + margin):
                if RANGE[0] <= edge * side <= RANGE[1]:
                    bisect.insort(points, edge * side)
    return points


def sweep(params: Parameters, capacitances, part: Part = NOMINAL, paths=NOISE_PATHS,
          seed=1) -> list[SweepPoint]:
    """Worst calibrated error of a part at each Cx, the ratio's noise at plus and minus three sigma.

    Each noise path pairs a sensor and a CAL conversion of the same part, both drawn
    with a fixed seed and conditioned on the sums that noise_sums gives.
    """
    cs = params.cs_ff * 1e-15
    standard = convert(cs, params, standard=True, part=part)
    points = []
    for index, cx in enumerate(capacitances):
        nominal = convert(cx, params, part=part)
        sensor_sum, standard_sum = noise_sums(nominal, standard, cx, params)
        worst, clocks, flagged = 0.0, max(nominal.clocks, standard.clocks), 0
        for sign in (1, -1):
            for number in range(paths):
                rng = random.Random(f"{seed}:{index}:{sign}:{number}")
                sensor_path = noise_path(rng, nominal, cx, params, sign * sensor_sum)
                standard_path = noise_path(rng, standard, cs, params, sign * standard_sum, standard=True)
                noisy_standard = convert(cs, params, standard=True, part=part, path=standard_path)
                sensor = convert(cx, params, part=part, path=sensor_path)
                clocks = max(clocks, sensor.clocks, noisy_standard.clocks)
                try:
                    error = calibrated_error_pct(sensor, noisy_standard, cx, params)
                except ConversionError:
                    flagged += 1
                    continue
                worst = max(worst, error)
        points.append(SweepPoint(cx, nominal, clocks, worst, flagged, part))
    return points


def worst_point(points) -> SweepPoint:
    """The point with the largest calibrated error, the first of equals."""
    points = list(points)
    if not points:
        raise ValueError("no sweep points")
    return max(points, key=lambda point: point.error_pct)


def most_clocks(points) -> SweepPoint:
    """The point with the longest conversion, the first of equals."""
    points = list(points)
    if not points:
        raise ValueError("no sweep points")
    return max(points, key=lambda point: point.clocks_max)
