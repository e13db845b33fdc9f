#!/usr/bin/env python3
"""Controller place and route, and its sign-off timing"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIB_DIR = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": LIB_DIR / "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": LIB_DIR / "sky130_fd_sc_hd__ff_100C_1v95.lib",
}
DESIGN = "flomant_ctrl"

STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design {design}
read_spef {spef}
set ::clock_tree_built 1
read_sdc {sdc}
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -violators
puts "flow_setup_slack = [worst_slack -max]"
puts "flow_hold_slack = [worst_slack -min]"
exit
"""


def fail(message: str) -> None:
    print(f"logic_flow: {message}", flush=True)
    sys.exit(1)


def run(command: list, log: Path, **options) -> None:
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail))
        fail(f"{' '.join(map(str, command[:3]))} ended with status {result.returncode}, see {log}")


def route_violations(report: Path, log: Path) -> int:
    """Violations in the final DRC report of detailed routing, checked against its log."""
    entries = len(re.findall(r"^\s*violation type:", report.read_text(errors="replace"),
                             re.MULTILINE))
    # The last count in the log is that of the final iteration
    counts = re.findall(r"Number of violations = (\d+)", log.read_text(errors="replace"))
    if not counts:
        fail(f"no violation count in {log}")
    if int(counts[-1]) != entries:
        fail(f"{report} lists {entries} violations and {log} counts {counts[-1]}")
    return entries


def slack(output: str, name: str) -> float:
    found = re.findall(rf"^{name} = (\S+)$", output, re.MULTILINE)
    if len(found) != 1:
        fail(f"{name} missing from the OpenSTA output")
    try:
        value = float(found[0])
    except ValueError:
        fail(f"{name} is not a number: {found[0]}")
    # OpenSTA gives a huge slack when no path is constrained
    if not math.isfinite(value) or abs(value) > 1e6:
        fail(f"{name} is {found[0]}, so no path was timed")
    return value


def corner_slack(output: str) -> tuple:
    """Setup slack, hold slack and the worse of the two."""
    setup = slack(output, "flow_setup_slack")
    hold = slack(output, "flow_hold_slack")
    return setup, hold, min(setup, hold)


def main() -> None:
    work = Path(os.environ.get("SIGNOFF_DIR", "")).resolve()
    if not os.environ.get("SIGNOFF_DIR") or not work.is_dir():
        fail("SIGNOFF_DIR is not a folder")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        fail("FLOW_HOME is not set")
    for liberty in CORNERS.values():
        if not liberty.is_file():
            fail(f"missing Liberty {liberty}")

    # Run the stock flow to the final netlist and parasitics
    print("running the OpenROAD flow", flush=True)
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
            f"FLOMANT_ROOT={ROOT}", f"WORK_HOME={work}", "finish"]
    run(make, work / "flow.log")
    results = work / "results/sky130hd" / DESIGN / "base"
    logs = work / "logs/sky130hd" / DESIGN / "base"
    reports = work / "reports/sky130hd" / DESIGN / "base"
    netlist = results / "6_final.v"
    spef = results / "6_final.spef"
    for needed in (netlist, spef, results / "6_final.odb", logs / "5_2_route.log",
                   reports / "5_route_drc.rpt"):
        if not needed.is_file():
            fail(f"the flow left no {needed}")

    violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    print(f"route_violations = {violations}", flush=True)

    # Write the routed netlist with decap, tap and fill cells for the transistor netlist
    cells = work / f"{DESIGN}_cells.v"
    script = work / "write_cells.tcl"
    script.write_text(f"read_db {results / '6_final.odb'}\nwrite_verilog {cells}\nexit\n")
    run(["openroad", "-no_splash", "-exit", str(script)], work / "write_cells.log")
    if not cells.is_file():
        fail(f"openroad wrote no {cells}")

    # Judge each corner in its own OpenSTA session
    for corner, liberty in CORNERS.items():
        print(f"timing the {corner} corner with {liberty.name}", flush=True)
        script = work / f"sta_{corner}.tcl"
        script.write_text(STA_SCRIPT.format(liberty=liberty, netlist=netlist, design=DESIGN,
                                            spef=spef, sdc=ROOT / "flow/flomant_ctrl.sdc"))
        log = work / f"sta_{corner}.log"
        run(["sta", "-no_splash", "-exit", str(script)], log)
        output = log.read_text(errors="replace")
        if re.search(r"^Error", output, re.MULTILINE):
            fail(f"OpenSTA reported an error, see {log}")
        setup, hold, worst = corner_slack(output)
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
        print(f"slack_{corner}_ns = {worst:.4f}", flush=True)


if __name__ == "__main__":
    main()
