"""Split conversion bench tests, with a stand-in for ngspice."""

import importlib.util
import stat
import sys
from pathlib import Path

import pytest

from printed import printed

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

spec = importlib.util.spec_from_file_location("conv", ROOT / "benches" / "conv.py")
conv = importlib.util.module_from_spec(spec)
spec.loader.exec_module(conv)

import simulation  # noqa: E402
from flomant.calibrate import ConversionError, Word  # noqa: E402

CAL = {"n_cal": 2, "m_cal": 160, "ovf_cal": 0, "unf_cal": 0, "cmp_falls": 1, "unit_ff": 50.0,
       "vcm_wake_cal_v": 0.6, "vcm_snap_cal_v": 0.61}
SENSOR = {"n": 3, "m": 239, "ovf": 0, "unf": 0, "clocks": 250, "power_uw": 201.0, "vcm_return_mv": -0.29,
          "wake_to_reset_us": 2.0, "cmp_falls": 1, "unit_ff": 50.0, "vcm_wake_v": 0.6, "vcm_snap_v": 0.62}

DECK = """* Test conversion
.param cx=1.5p
.param tstop_sensor=270u
.include benches/conv.inc
.end
"""
CAL_DECK = """* Test CAL conversion
.param cx=1.5p
.param tstop_cal=210u
.include benches/conv.inc
.end
"""


def log_text(figures: dict) -> str:
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


# Figures of the two runs

def test_combine_takes_each_word_from_its_run():
    figures = conv.combine(CAL, SENSOR)
    assert (figures["n_cal"], figures["m_cal"]) == (2, 160)
    assert (figures["n"], figures["m"]) == (3, 239)
    assert figures["clocks"] == 250
    assert figures["power_uw"] == pytest.approx(201.0)
    assert figures["vcm_return_mv"] == pytest.approx(-0.29)


@pytest.mark.parametrize("cal_falls, sensor_falls", [(3, 1), (1, 3)])
def test_combine_keeps_the_worse_falls_in_both_orders(cal_falls, sensor_falls):
    figures = conv.combine(CAL | {"cmp_falls": cal_falls}, SENSOR | {"cmp_falls": sensor_falls})
    assert figures["cmp_falls"] == 3
    assert figures["cmp_falls_cal"] == cal_falls
    assert figures["cmp_falls_sensor"] == sensor_falls


def test_combine_refuses_units_that_disagree():
    with pytest.raises(simulation.BenchError, match="units"):
        conv.combine(CAL, SENSOR | {"unit_ff": 50.1})


def test_combine_refuses_a_missing_figure():
    cal = dict(CAL)
    del cal["m_cal"]
    with pytest.raises(KeyError):
        conv.combine(cal, SENSOR)


# Model against transistors

def test_m_delta_known_answers():
    # 120 at n = 2 is 240 at n = 3
    assert conv.m_delta(Word(2, 120), Word(3, 239)) == pytest.approx(1.0)
    assert conv.m_delta(Word(3, 237), Word(3, 239)) == pytest.approx(2.0)
    assert conv.m_delta(Word(3, 241), Word(3, 239)) == pytest.approx(2.0)
    assert conv.m_delta(Word(4, 239), Word(3, 239)) == pytest.approx(119.5)


def test_m_delta_refuses_flagged_words():
    with pytest.raises(ConversionError, match="model"):
        conv.m_delta(Word(7, 255, ovf=True), Word(3, 239))
    with pytest.raises(ConversionError, match="transistor"):
        conv.m_delta(Word(3, 239), Word(0, 10, unf=True))


# Decks and logs

def test_half_params_from_the_decks():
    halves = conv.half_params(CAL_DECK, DECK)
    assert halves["cal"] == {"with_cal": 1, "with_sensor": 0, "tsensor": 1, "tstop": "210u"}
    assert halves["sensor"] == {"with_cal": 0, "with_sensor": 1, "tsensor": "5u", "tstop": "270u"}


def test_half_params_needs_both_stops():
    with pytest.raises(ValueError, match="tstop_sensor"):
        conv.half_params(CAL_DECK, DECK.replace(".param tstop_sensor=270u\n", ""))
    with pytest.raises(ValueError, match="tstop_cal"):
        conv.half_params(DECK, DECK)


def test_every_bench_shares_the_cal_deck():
    cal = conv.deck_text(conv.CAL_DECK.read_text(), "cx")
    for name in ("conv_1p5", "conv_0p3", "conv_6p0"):
        deck = (ROOT / "benches" / f"{name}.sp").read_text()
        assert "tstop_cal" not in deck
        assert conv.deck_text(deck, "tstop_sensor")
    assert cal == "1.5p"


def test_check_log_known_answer_and_failures():
    assert simulation.check_log("run", "x = 1.5\ny = -2\n", ["x", "y"]) == {"x": 1.5, "y": -2.0}
    with pytest.raises(simulation.BenchError, match="missing"):
        simulation.check_log("run", "x = 1.5\n", ["x", "y"])
    with pytest.raises(simulation.BenchError, match="garbled"):
        simulation.check_log("run", "x = 1.5\ny = abc\n", ["x", "y"])
    with pytest.raises(simulation.BenchError, match="out of interval"):
        simulation.check_log("run", "x = 1.5\nError: measure y find(AT) : out of interval\n", ["x"])
    with pytest.raises(simulation.BenchError, match="non-finite"):
        simulation.check_log("run", "x = nan\n", ["x"])


# Whole bench on a stand-in simulator

def fake_ngspice(folder: Path, cal: dict, sensor: dict, sensor_status=0) -> Path:
    """An ngspice that prints the calibration or sensor figures, as its deck asks."""
    script = folder / "ngspice"
    script.write_text(f"""#!{sys.executable}
import sys
deck = open(sys.argv[-1]).read()
if ".param with_sensor=1" in deck:
    print({log_text(sensor)!r})
    sys.exit({sensor_status})
print({log_text(cal)!r})
""")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return folder


@pytest.fixture
def bench(tmp_path, monkeypatch):
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setattr(simulation, "RUNS", tmp_path / "runs")
    monkeypatch.delenv(simulation.SLOT_DIR_VARIABLE, raising=False)
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "cells.spice").write_text(".subckt integrator a b\n.ends\n")
    (tmp_path / "deck.sp").write_text(DECK)
    for name, value in {"SIGNOFF_DIR": run, "SIGNOFF_HEADER": tmp_path / "header.spice",
                        "SIGNOFF_NETLIST": tmp_path / "cells.spice", "SIGNOFF_CORNER": "tt",
                        "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(name, str(value))
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()

    def use(cal, sensor, sensor_status=0):
        fake_ngspice(bin_folder, cal, sensor, sensor_status)
        monkeypatch.setenv("PATH", f"{bin_folder}:{Path(sys.executable).parent}:/usr/bin:/bin")
        return str(tmp_path / "deck.sp")

    return use


def test_bench_known_answer(bench, capsys):
    # Cs is 40 units of 50 fF, 160 at n = 2, and 1.5 pF is 240 at n = 3
    deck = bench(CAL, SENSOR)
    assert conv.main([deck]) == 0
    values = printed(capsys.readouterr().out)
    assert values["code_error_lsb"] == pytest.approx(1.0)
    assert values["error_pct"] == pytest.approx(100 * (1 - (239 / 8) / (160 / 4) / 0.75), abs=1e-3)
    assert values["cmp_falls"] == 1
    assert values["n_cal"] == 2 and values["n"] == 3


def test_bench_fails_when_a_run_fails(bench, capsys):
    deck = bench(CAL, SENSOR, sensor_status=1)
    assert conv.main([deck]) == 1
    output = capsys.readouterr().out
    assert "sensor: ngspice ended with status 1" in output
    assert "error_pct" not in output


def test_bench_fails_on_a_missing_figure(bench, capsys):
    sensor = dict(SENSOR)
    del sensor["clocks"]
    deck = bench(CAL, sensor)
    assert conv.main([deck]) == 1
    assert "missing figures: clocks" in capsys.readouterr().out
