"""Deck runs for command benches"""

import math
import os
import re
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

    def __init__(self, name: str, body: str, figures, cosim=False, params=None):
        self.name = name
        self.body = body
        self.figures = list(figures)
        self.cosim = cosim
        self.params = params or {}
        self.folder = Path(environment("SIGNOFF_DIR")) / name
        self.process = None
        self.started = 0.0

    def start(self) -> "Simulation":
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

        print(f"Simulating {self.name}", flush=True)
        self.started = time.monotonic()
        with open(self.folder / "run.log", "w") as log:
            self.process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=self.folder, stdout=log,
                                            stderr=subprocess.STDOUT)
        return self

    def finish(self) -> dict:
        """Wait for the run and return its figures."""
        # Reap the run here rather than through Popen, which keeps no CPU time
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        print(f"  {self.name} took {time.monotonic() - self.started:.0f} s, {cpu:.0f} s of CPU", flush=True)
        if self.process.returncode != 0:
            raise BenchError(f"{self.name}: ngspice ended with status {self.process.returncode}")
        return check_log(self.name, (self.folder / "run.log").read_text(), self.figures)

    def stop(self):
        """End the run if it is still going."""
        if self.process is not None and self.process.returncode is None:
            self.process.kill()
            self.process.wait()


def simulate(name: str, body: str, figures, cosim=False, params=None) -> dict:
    """Run one deck to its end and return its figures."""
    return Simulation(name, body, figures, cosim, params).start().finish()
