"""Deck runner tests: shared runs and simulation slots, with a stand-in for ngspice."""

import fcntl
import os
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import simulation  # noqa: E402

DECK = "* test deck\nv1 a 0 1\n.end\n"


@pytest.fixture
def runner(tmp_path, monkeypatch):
    """A run folder, a header and netlist, and an ngspice that counts its runs in calls.txt."""
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setattr(simulation, "RUNS", tmp_path / "runs")
    (tmp_path / "header.spice").write_text(".temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cell a b\n.ends\n")
    for name, value in {"SIGNOFF_DIR": run, "SIGNOFF_HEADER": tmp_path / "header.spice",
                        "SIGNOFF_NETLIST": netlist}.items():
        monkeypatch.setenv(name, str(value))
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    calls = tmp_path / "calls.txt"
    script = bin_folder / "ngspice"
    script.write_text(f"""#!{sys.executable}
import sys
if "--version" in sys.argv:
    print("stand-in ngspice")
    sys.exit(0)
with open({str(calls)!r}, "a") as handle:
    handle.write("run\\n")
deck = open(sys.argv[-1]).read()
print("x = 2.5")
sys.exit(1 if "fail" in deck else 0)
""")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_folder}:{Path(sys.executable).parent}:/usr/bin:/bin")
    monkeypatch.setenv(simulation.SLOTS_VARIABLE, "2")
    # make check shares a slot folder with its simulations, which the tests must not take
    monkeypatch.delenv(simulation.SLOT_DIR_VARIABLE, raising=False)

    def count() -> int:
        return len(calls.read_text().splitlines()) if calls.exists() else 0

    return netlist, count


def test_a_deck_is_simulated_once_and_then_reused(runner):
    _, count = runner
    assert simulation.simulate("one", DECK, ["x"]) == {"x": 2.5}
    assert simulation.simulate("two", DECK, ["x"]) == {"x": 2.5}
    assert count() == 1
    # The slot freed when the run ended
    with open(simulation.RUNS / "slots" / "0.lock", "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    assert "same deck" in (Path(simulation.environment("SIGNOFF_DIR")) / "two" / "reused.txt").read_text()


def test_another_deck_param_or_netlist_is_simulated_again(runner):
    netlist, count = runner
    simulation.simulate("one", DECK, ["x"])
    simulation.simulate("two", DECK, ["x"], params={"cx": "1p"})
    simulation.simulate("three", DECK.replace("1\n", "2\n"), ["x"])
    netlist.write_text(".subckt cell a b\nr1 a b 1k\n.ends\n")
    simulation.simulate("four", DECK, ["x"])
    assert count() == 4


def test_a_netlist_comment_does_not_part_two_runs(runner):
    netlist, count = runner
    simulation.simulate("one", DECK, ["x"])
    netlist.write_text("* The cells of another bench\n" + netlist.read_text())
    simulation.simulate("two", DECK, ["x"])
    assert count() == 1


def test_a_comment_line_does_not_part_two_runs(runner):
    # signoff's header names the mismatch sample in its title line
    _, count = runner
    simulation.simulate("seed", "* tt\n" + DECK, ["x"])
    simulation.simulate("sample", "* tt sample 1\n" + DECK, ["x"])
    assert count() == 1


def test_the_deck_bench_prints_the_figures_that_it_names(runner, tmp_path, capsys):
    import deck
    path = tmp_path / "bench.sp"
    path.write_text(DECK)
    assert deck.main([str(path), "x"]) == 0
    assert "x = 2.5" in capsys.readouterr().out


def test_the_deck_bench_exits_non_zero_on_a_missing_figure(runner, tmp_path, capsys):
    import deck
    path = tmp_path / "bench.sp"
    path.write_text(DECK)
    assert deck.main([str(path), "x", "y"]) == 1
    assert "missing figures: y" in capsys.readouterr().err


def test_a_failed_run_is_not_kept(runner):
    _, count = runner
    failing = DECK.replace("test deck", "fail")
    for name in ("one", "two"):
        with pytest.raises(simulation.BenchError, match="status 1"):
            simulation.simulate(name, failing, ["x"])
    assert count() == 2


def test_a_second_bench_waits_for_the_first(runner):
    _, count = runner
    first = simulation.Simulation("first", DECK, ["x"]).start()
    second = simulation.Simulation("second", DECK, ["x"]).start()
    assert first.process is not None and second.process is None and not second.held
    assert first.finish() == {"x": 2.5}
    assert second.finish() == {"x": 2.5}
    assert count() == 1


def test_a_stopped_run_leaves_the_deck_to_the_next_bench(runner):
    first = simulation.Simulation("first", DECK, ["x"]).start()
    second = simulation.Simulation("second", DECK, ["x"]).start()
    first.stop()
    assert second.finish() == {"x": 2.5}
    # The second bench found no finished run and simulated the deck itself
    assert second.process is not None
    assert not (Path(simulation.environment("SIGNOFF_DIR")) / "second" / "reused.txt").exists()


def test_slot_count_from_the_environment(monkeypatch):
    monkeypatch.setenv(simulation.SLOTS_VARIABLE, "3")
    assert simulation.slot_count() == 3
    for bad in ("0", "two", "-1"):
        monkeypatch.setenv(simulation.SLOTS_VARIABLE, bad)
        with pytest.raises(simulation.BenchError, match=simulation.SLOTS_VARIABLE):
            simulation.slot_count()


def test_slots_in_a_shared_folder(runner, tmp_path, monkeypatch):
    shared = tmp_path / "shared"
    monkeypatch.setenv(simulation.SLOT_DIR_VARIABLE, str(shared))
    # Another run holds slot 0, so this one takes slot 1
    shared.mkdir()
    with open(shared / "0.lock", "w") as other:
        fcntl.flock(other, fcntl.LOCK_EX | fcntl.LOCK_NB)
        slot = simulation.take_slot()
        assert Path(slot.name).name == "1.lock"
        slot.close()


def test_slots_are_held_until_released(runner):
    held = [simulation.take_slot(), simulation.take_slot()]
    # Both of the two slots are taken, so a third may not be had at once
    for index in range(2):
        with open(simulation.RUNS / "slots" / f"{index}.lock", "w") as handle:
            with pytest.raises(BlockingIOError):
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    held[0].close()
    again = simulation.take_slot()
    again.close()
    held[1].close()


def test_a_waiting_run_of_higher_priority_goes_first(runner):
    queue = simulation.RUNS / "slots" / "queue"
    queue.mkdir(parents=True)
    # This test's own process stands for a live run of priority 2
    (queue / f"2.{os.getpid()}.1").touch()
    assert simulation.outranked(queue, 0)
    assert simulation.outranked(queue, 1)
    assert not simulation.outranked(queue, 2)
    assert not simulation.outranked(queue, 3)


def test_the_ticket_of_a_stopped_run_is_dropped(runner):
    queue = simulation.RUNS / "slots" / "queue"
    queue.mkdir(parents=True)
    # No process has this id, as pid_max lies far below it
    stale = queue / "2.999999999.1"
    stale.touch()
    assert not simulation.outranked(queue, 0)
    assert not stale.exists()


def test_a_slot_leaves_no_ticket(runner):
    slot = simulation.take_slot(priority=1)
    slot.close()
    assert list((simulation.RUNS / "slots" / "queue").iterdir()) == []
