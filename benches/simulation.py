"""Deck runs for command benches"""

import fcntl
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flomant.figures import parse  # noqa: E402

# norefvalue keeps the transient's progress out of the log, as in signoff's own runs
INIT = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue"]
COSIM_INIT = ["set xtrtol=7"]
ERROR_LINE = re.compile(r"\berror\b|\bfailed\b", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*[A-Za-z_][A-Za-z0-9_]*\s*=\s*\S+\s*$")

# Finished runs by the content of their deck, so that a deck which two benches of
# one sign-off run share (a model block, the CAL conversion) is simulated once.
# ngspice gives the same result for the same input, so a reused run is the run.
RUNS = ROOT / "build" / "runs"
ABSOLUTE_PATH = re.compile(r"(/[^\s\"'()=]+)")

# The command benches' ngspice processes share one slot a core, so that the
# benches' own parallel decks do not crowd the cores. FLOMANT_SIM_SLOTS sets the
# count, and FLOMANT_SIM_SLOT_DIR a folder of slots that other runs share: make
# check gives every configuration and planted fault the same folder.
SLOTS_VARIABLE = "FLOMANT_SIM_SLOTS"
SLOT_DIR_VARIABLE = "FLOMANT_SIM_SLOT_DIR"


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


def check_log(name: str, text: str, figures) -> dict:
    """Figures of a finished run; any error line, failed measure or missing value raises."""
    errors = [line for line in text.splitlines() if ERROR_LINE.search(line) and not FIGURE_LINE.match(line)]
    if errors:
        raise BenchError(f"{name}: {errors[0].strip()}")
    try:
        values = parse(text, list(figures) + (["failed_measures"] if "failed_measures" in text else []))
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None
    if values.pop("failed_measures", 0) != 0:
        raise BenchError(f"{name}: measures failed")
    bad = [key for key, value in values.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"{name}: non-finite {', '.join(bad)}")
    return values


class Simulation:
    """One deck in its own folder under $SIGNOFF_DIR, started now and read later."""

    def __init__(self, name: str, body: str, figures, cosim=False, params=None, priority=0):
        self.name = name
        self.priority = priority
        self.body = body
        self.figures = list(figures)
        self.cosim = cosim
        self.params = params or {}
        self.folder = Path(environment("SIGNOFF_DIR")) / name
        self.process = None
        self.started = 0.0
        self.entry = None
        self.lock = None
        self.held = False

    def start(self) -> "Simulation":
        self.started = time.monotonic()
        header = Path(environment("SIGNOFF_HEADER")).read_text()
        netlist = Path(environment("SIGNOFF_NETLIST"))
        self.folder.mkdir(parents=True, exist_ok=True)

        # ngspice reads .spiceinit from the folder that it starts in
        init = INIT + (COSIM_INIT if self.cosim else [])
        (self.folder / ".spiceinit").write_text("\n".join(init) + "\n")

        deck = header.rstrip("\n") + "\n"
        deck += f".include {netlist}\n"
        for key, value in self.params.items():
            deck += f".param {key}={value}\n"
        deck += expand(self.body, netlist_cells(netlist))
        (self.folder / "run.sp").write_text(deck)

        # Take the deck's lock: a finished run is reused, one still going is waited for
        self.entry = RUNS / deck_key(deck, init, netlist)
        RUNS.mkdir(parents=True, exist_ok=True)
        self.lock = open(self.entry.with_suffix(".lock"), "w")
        try:
            fcntl.flock(self.lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            print(f"Waiting for {self.name}, which another bench is simulating", flush=True)
            return self
        self.held = True
        if not self.entry.is_dir():
            self.launch()
        return self

    def launch(self):
        # ngspice keeps the slot's lock, so the slot frees when the run ends
        slot = take_slot(self.priority)
        print(f"Simulating {self.name}", flush=True)
        self.started = time.monotonic()
        with open(self.folder / "run.log", "w") as log:
            self.process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=self.folder, stdout=log,
                                            stderr=subprocess.STDOUT, pass_fds=(slot.fileno(),))
        slot.close()

    def release(self):
        if self.lock is not None:
            self.lock.close()
            self.lock = None
        self.held = False

    def finish(self) -> dict:
        """Wait for the run, or for the bench that runs the same deck, and return its figures."""
        try:
            if not self.held:
                fcntl.flock(self.lock, fcntl.LOCK_EX)
                self.held = True
                # A bench that failed or was stopped leaves no finished run
                if not self.entry.is_dir():
                    self.launch()
            if self.process is None:
                self.reuse()
            else:
                self.wait()
        finally:
            self.release()
        return check_log(self.name, (self.folder / "run.log").read_text(), self.figures)

    def wait(self):
        # Reap the run here rather than through Popen, which keeps no CPU time
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        print(f"  {self.name} took {time.monotonic() - self.started:.0f} s, {cpu:.0f} s of CPU", flush=True)
        if self.process.returncode != 0:
            raise BenchError(f"{self.name}: ngspice ended with status {self.process.returncode}")

        # Keep the finished run for the other benches of this sign-off run
        staging = self.entry.with_suffix(".partial")
        shutil.rmtree(staging, ignore_errors=True)
        shutil.copytree(self.folder, staging)
        (staging / "source.txt").write_text(f"{self.folder}\n")
        staging.rename(self.entry)

    def reuse(self):
        source = (self.entry / "source.txt").read_text().strip()
        for path in self.entry.iterdir():
            if path.is_file() and path.name not in ("run.sp", ".spiceinit", "source.txt"):
                shutil.copy2(path, self.folder / path.name)
        (self.folder / "reused.txt").write_text(f"This run's log and outputs are those of the same deck in {source}\n")
        print(f"  {self.name} reused the run of the same deck in {source}, after "
              f"{time.monotonic() - self.started:.0f} s", flush=True)

    def stop(self):
        """End the run if it is still going."""
        if self.process is not None and self.process.returncode is None:
            self.process.kill()
            self.process.wait()
        self.release()


def slot_count() -> int:
    value = os.environ.get(SLOTS_VARIABLE)
    if value:
        if not value.isdigit() or int(value) < 1:
            raise BenchError(f"{SLOTS_VARIABLE} must be a whole number of at least 1, not {value!r}")
        return int(value)
    return len(os.sched_getaffinity(0))


def take_slot(priority: int = 0):
    """Wait for a free simulation slot and return its file, locked.

    A run waits while a run of higher priority waits too, so that the longest
    decks, which set the sign-off's wall time, take the slots first."""
    folder = Path(os.environ.get(SLOT_DIR_VARIABLE) or RUNS / "slots")
    queue = folder / "queue"
    queue.mkdir(parents=True, exist_ok=True)
    ticket = queue / f"{priority}.{os.getpid()}.{time.monotonic_ns()}"
    ticket.touch()
    try:
        while True:
            if not outranked(queue, priority):
                for index in range(slot_count()):
                    handle = open(folder / f"{index}.lock", "w")
                    try:
                        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                        return handle
                    except BlockingIOError:
                        handle.close()
            time.sleep(1)
    finally:
        ticket.unlink(missing_ok=True)


def outranked(queue: Path, priority: int) -> bool:
    """Whether a live run of higher priority is waiting for a slot."""
    for ticket in queue.iterdir():
        try:
            rank, pid, _ = ticket.name.split(".")
            rank, pid = int(rank), int(pid)
        except ValueError:
            continue
        if rank <= priority:
            continue

        # Drop the ticket of a run that was stopped while it waited
        try:
            os.kill(pid, 0)
        except ProcessLookupError:
            ticket.unlink(missing_ok=True)
            continue
        return True
    return False


def deck_key(deck: str, init: list[str], netlist: Path) -> str:
    """Content key of a deck: its text, with the files that it names by their content, and the simulator.

    Comment lines are left out, as in the netlist's digest: signoff's header names
    the mismatch sample in its title line, so the model's seed k and the sample k
    of a command bench are one run."""
    pdk = os.environ.get("PDK_ROOT", "/nonexistent")
    text = "\n".join(line for line in deck.splitlines() if not line.lstrip().startswith("*"))
    text = text.replace(str(netlist), f"netlist:{netlist_digest(netlist)}")
    for path in sorted(set(ABSOLUTE_PATH.findall(text)), key=len, reverse=True):
        if not path.startswith(pdk) and Path(path).is_file():
            text = text.replace(path, f"file:{file_digest(Path(path))}")
    digest = hashlib.sha256()
    for part in (text, "\n".join(init), simulator_version()):
        digest.update(part.encode() + b"\0")
    return digest.hexdigest()[:32]


def file_digest(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def netlist_digest(path: Path) -> str:
    """Digest of a netlist without its comment lines, which name the bench that it was written for."""
    lines = [line for line in path.read_text().splitlines() if not line.lstrip().startswith("*")]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


_VERSION = []


def simulator_version() -> str:
    if not _VERSION:
        result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
        _VERSION.append(result.stdout)
    return _VERSION[0]


def simulate(name: str, body: str, figures, cosim=False, params=None) -> dict:
    """Run one deck to its end and return its figures."""
    return Simulation(name, body, figures, cosim, params).start().finish()
