"""Datasheet plot tests on run folders made here."""

import math
import struct

import pytest

from flomant import plots

CORNERS = ("tt", "ss_cold", "ff_hot")
HEADER = "cx_pf,exponent,mantissa,ovf,unf,clocks,error_pct\n"
WAVE_NAMES = ("time", "v(xdut.out)", "v(pd)", "v(vcm_chg)", "v(xdut.az)", "v(conv)", "v(done)", "v(cmp)")


def write_raw(path, names, columns, flags="real"):
    points = len(columns[0])
    lines = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = b"".join(struct.pack("<" + "d" * len(names), *row) for row in zip(*columns))
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body)


def logic(time, rises, falls, start=0.0, supply=1.8):
    """A logic signal that starts at start (0 or 1) and moves halfway between two grid points"""
    changes = sorted([(moment, 1.0) for moment in rises] + [(moment, 0.0) for moment in falls])
    values = []
    for moment in time:
        level = start
        for change, new in changes:
            if moment >= change:
                level = new
        values.append(level * supply)
    return values


def conversion_wave():
    """One conversion on a 0.1 us grid, with the output a ramp of 10 mV/us from 0.5 V. The
    comparator rises twice in SAMPLE and falls twice in CONVERT, the second time at the trip."""
    time = [index * 1e-7 for index in range(500)]
    out = [0.5 + 0.01 * moment * 1e6 for moment in time]
    wave = [
        time, out,
        logic(time, [], [10.05e-6], start=1),
        logic(time, [], [13.05e-6], start=1),
        logic(time, [], [14.55e-6], start=1),
        logic(time, [23.05e-6], [40.05e-6]),
        logic(time, [40.05e-6], [41.05e-6]),
        logic(time, [14.65e-6, 22.65e-6, 31.05e-6], [15.65e-6, 30.65e-6, 39.65e-6]),
    ]
    return wave


def write_log(folder, text):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)
    (folder / "cells.spice").write_text("* The cells of bench\n* integrator, extracted by Magic\n")


def write_command_log(folder, text, sensor_deck):
    """A command bench's run, with its sensor deck in a folder of its own"""
    (folder / "sensor").mkdir(parents=True)
    (folder / "command.log").write_text(text)
    (folder / "cells.spice").write_text("* The cells of bench\n* integrator, extracted by Magic\n")
    (folder / "sensor" / "run.sp").write_text(sensor_deck)


def make_root(tmp_path):
    """A run folder with every bench that the plots read."""
    root = tmp_path / "run"
    spec = root / "spec"
    for corner in CORNERS:
        folder = spec / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model_sweep.csv").write_text(HEADER + "0.25,5,160,0,0,200,1.0\n1,3,160,0,0,190,0.5\n8,0,160,0,0,170,0.8\n")
    for bench, cx, corners in (("conv_1p5", "1.5p", CORNERS), ("conv_0p3", "0.3p", ("tt",)), ("conv_6p0", "6p", ("tt",)),
                              ("conv_8p0", "8p", ("tt",))):
        for corner in corners:
            write_command_log(spec / bench / corner, "m = 239\nerror_pct = 0.42\n", f"* deck\n.param cx={cx}\n")
    write_raw(spec / "conv_1p5" / "tt" / "sensor" / "conv_wave.raw", WAVE_NAMES, conversion_wave())
    loop = "pm_deg = {pm}\n" + "".join(f"pm_{name}_deg = {{pm}}\nugf_{name}_mhz = 10\n" for name in plots.LOOP_CONFIGURATIONS)
    gain = "".join(f"{10 ** (index / 4):e} {60 - 10 * index / 4} {10 ** (index / 4):e} -90 " * 4 + "\n"
                   for index in range(30))
    for run, pm in (("tt_cx_0.25p", 78.7), ("tt_cx_8p", 82.9)):
        write_log(spec / "ota_loop" / run, loop.format(pm=pm))
        (spec / "ota_loop" / run / "ota_loop_gain.txt").write_text(gain)
    for corner in CORNERS:
        for index in range(1, plots.OFFSET_SAMPLES + 1):
            write_log(spec / "comp_offset" / f"{corner}_sample_{index}", f"offset_mv = {0.05 * (index - 15):.3f}\n")
    doc = tmp_path / "doc"
    doc.mkdir()
    (doc / "integrator.png").write_bytes(b"png")
    return root, doc


# Offset spread

def test_offset_spread_known_answer():
    # Mean 0.5 mV, sample sigma sqrt(0.2/3) = 0.2582 mV
    mean, sigma, low, high = plots.offset_spread([0.2, 0.4, 0.6, 0.8])
    assert mean == pytest.approx(0.5)
    assert sigma == pytest.approx(math.sqrt(0.2 / 3))
    assert low == pytest.approx(0.5 - 3 * math.sqrt(0.2 / 3))
    assert high == pytest.approx(0.5 + 3 * math.sqrt(0.2 / 3))


def test_offset_spread_follows_the_sign():
    _, _, low, high = plots.offset_spread([-0.2, -0.4, -0.6, -0.8])
    assert high == pytest.approx(-0.5 + 3 * math.sqrt(0.2 / 3))
    assert low == pytest.approx(-0.5 - 3 * math.sqrt(0.2 / 3))


def test_offset_spread_needs_samples():
    with pytest.raises(plots.PlotError):
        plots.offset_spread([0.3])
    with pytest.raises(plots.PlotError):
        plots.offset_spread([0.3, float("nan")])


# Worst loop

def test_worst_run_in_both_orders():
    assert plots.worst_run({"tt_cx_0.25p": 78.7, "tt_cx_8p": 82.9}) == "tt_cx_0.25p"
    assert plots.worst_run({"tt_cx_0.25p": 82.9, "tt_cx_8p": 78.7}) == "tt_cx_8p"
    assert plots.worst_run({"tt_cx_8p": 78.7, "tt_cx_0.25p": 82.9}) == "tt_cx_8p"
    with pytest.raises(plots.PlotError):
        plots.worst_run({})


# Waveform edges and states

def test_edges_of_a_ramp():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 0.0, 0.4, 0.8]
    assert plots.edges(time, values, 0.6, rising=True) == pytest.approx([0.6, 3.5])
    assert plots.edges(time, values, 0.6, rising=False) == pytest.approx([1.4])


def test_value_at_interpolates():
    assert plots.value_at([0.0, 1.0, 3.0], [0.0, 2.0, 0.0], 2.0) == pytest.approx(1.0)
    with pytest.raises(plots.PlotError):
        plots.value_at([0.0, 1.0], [0.0, 2.0], 1.5)


def test_raw_round_trip(tmp_path):
    path = tmp_path / "wave.raw"
    write_raw(path, ("time", "v(xdut.out)"), [[0.0, 1e-6, 2e-6], [0.5, 0.75, -1.0]])
    wave = plots.read_raw(path)
    assert wave["time"] == [0.0, 1e-6, 2e-6]
    assert wave["xdut.out"] == [0.5, 0.75, -1.0]


def test_raw_truncated_or_complex_fails(tmp_path):
    path = tmp_path / "wave.raw"
    write_raw(path, ("time", "v(a)"), [[0.0, 1.0, 2.0], [0.0, 1.0, 2.0]])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(plots.PlotError):
        plots.read_raw(path)
    write_raw(path, ("frequency", "v(a)"), [[1.0, 2.0], [0.0, 0.0]], flags="complex")
    with pytest.raises(plots.PlotError):
        plots.read_raw(path)
    with pytest.raises(plots.PlotError):
        plots.read_raw(tmp_path / "absent.raw")


def test_last_conversion_states(tmp_path):
    path = tmp_path / "wave.raw"
    write_raw(path, WAVE_NAMES, conversion_wave())
    states = plots.last_conversion(plots.read_raw(path))
    assert states["wake"] == pytest.approx(10.05e-6, abs=1e-12)
    assert states["reset"] == pytest.approx(13.05e-6, abs=1e-12)
    assert states["sample"] == pytest.approx(14.55e-6, abs=1e-12)
    assert states["convert"] == pytest.approx(23.05e-6, abs=1e-12)
    assert states["done"] == pytest.approx(40.05e-6, abs=1e-12)
    assert states["idle"] == pytest.approx(41.05e-6, abs=1e-12)

    # Take the reset level from the output as the auto-zero opens, and the trip Var above it
    assert states["reset_level"] == pytest.approx(0.6455, abs=1e-9)
    assert states["trip_level"] == pytest.approx(0.9455, abs=1e-9)
    assert states["sample_trip"] == pytest.approx((22.65e-6, 0.7265), abs=1e-9)

    # Take the last fall before DONE as the trip, not the earlier flip
    assert states["convert_trip"] == pytest.approx((39.65e-6, 0.8965), abs=1e-9)


def test_conversion_without_done_fails(tmp_path):
    wave = conversion_wave()
    wave[6] = [0.0] * len(wave[0])
    path = tmp_path / "wave.raw"
    write_raw(path, WAVE_NAMES, wave)
    with pytest.raises(plots.PlotError, match="DONE"):
        plots.last_conversion(plots.read_raw(path))
    write_raw(path, WAVE_NAMES[:-1], conversion_wave()[:-1])
    with pytest.raises(plots.PlotError, match="cmp"):
        plots.last_conversion(plots.read_raw(path))


# Model sweep and loop gain files

def test_model_sweep_reads_in_order(tmp_path):
    path = tmp_path / "model_sweep.csv"
    path.write_text(HEADER + "8,0,160,0,0,170,0.8\n0.25,5,160,0,0,200,1.9\n")
    sweep = plots.read_model_sweep(path)
    assert [row["cx_pf"] for row in sweep] == [0.25, 8.0]
    assert [row["error_pct"] for row in sweep] == [1.9, 0.8]


@pytest.mark.parametrize("text", [
    HEADER + "0.25,5,160,0,0,200,1.0\n8,0,160,0,0,170,abc\n",
    HEADER + "0.25,5,160,0,0,200,1.0\n8,0,160,0,0,170\n",
    HEADER + "0.25,5,160,0,0,200,1.0\n8,0,160,0,0,170,nan\n",
    HEADER + "0.5,4,160,0,0,200,1.0\n8,0,160,0,0,170,0.8\n",
    "cx_pf,error_pct\n0.25,1.0\n8,0.8\n",
    HEADER,
])
def test_model_sweep_garbled_fails(tmp_path, text):
    path = tmp_path / "model_sweep.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_model_sweep(path)


def test_loop_gain_columns(tmp_path):
    path = tmp_path / "ota_loop_gain.txt"
    row = "10 " + " 10 ".join(["60", "-1", "61", "-2", "62", "-3", "63"]) + " 10 -4\n"
    path.write_text(row + row.replace("10 ", "20 "))
    loop = plots.read_loop_gain(path)
    assert loop["frequency"] == [10.0, 20.0]
    assert loop["curves"]["reset"] == ([60.0, 60.0], [-1.0, -1.0])
    assert loop["curves"]["hold"] == ([63.0, 63.0], [-4.0, -4.0])
    path.write_text(row.replace("10 -4", "11 -4"))
    with pytest.raises(plots.PlotError, match="frequency"):
        plots.read_loop_gain(path)


# Whole script

def test_all_plots_from_a_run(tmp_path, capsys):
    root, doc = make_root(tmp_path)
    assert plots.main([str(root), "--doc", str(doc)]) == 0
    output = capsys.readouterr().out
    for name in ("calibrated_error", "conversion", "ota_loop_gain", "comparator_offset"):
        assert (doc / f"{name}.png").stat().st_size > 1000
    assert str(root / "spec" / "conv_1p5" / "tt") in output
    assert str(root / "spec" / "ota_loop" / "tt_cx_0.25p") in output


@pytest.mark.parametrize("figure, damage", [
    ("error", lambda spec: (spec / "model" / "ss_cold" / "model_sweep.csv").unlink()),
    ("error", lambda spec: (spec / "conv_6p0" / "tt" / "command.log").write_text("error_pct = garbled\n")),
    ("error", lambda spec: (spec / "conv_0p3" / "tt" / "command.log").unlink()),
    ("error", lambda spec: (spec / "conv_1p5" / "ss_cold" / "sensor" / "run.sp").write_text("* deck\n")),
    ("conversion", lambda spec: (spec / "conv_1p5" / "tt" / "sensor" / "conv_wave.raw").unlink()),
    ("loop", lambda spec: (spec / "ota_loop" / "tt_cx_8p" / "run.log").write_text("pm_deg = 80\n")),
    ("offset", lambda spec: (spec / "comp_offset" / "ff_hot_sample_17" / "run.log").unlink()),
    ("offset", lambda spec: (spec / "comp_offset" / "tt_sample_3" / "run.log").write_text("offset_mv = \n")),
])
def test_missing_or_garbled_run_fails(tmp_path, capsys, figure, damage):
    root, doc = make_root(tmp_path)
    damage(root / "spec")
    assert plots.main([str(root), "--doc", str(doc), "--only", figure]) == 1
    assert "plots:" in capsys.readouterr().err
    assert [path.name for path in doc.glob("*.png")] == ["integrator.png"]
