"""Flow script readings tests"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("logic_flow", ROOT / "flow" / "logic_flow.py")
logic_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_flow)

DRC_ENTRY = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"


def write(path: Path, text: str) -> Path:
    path.write_text(text)
    return path


def test_route_violations_counted(tmp_path):
    report = write(tmp_path / "drc.rpt", DRC_ENTRY * 3)
    log = write(tmp_path / "route.log", "[INFO DRT-0199]   Number of violations = 40.\n"
                                        "[INFO DRT-0199]   Number of violations = 3.\n")
    assert logic_flow.route_violations(report, log) == 3
    clean = write(tmp_path / "clean.rpt", "")
    write(log, "[INFO DRT-0199]   Number of violations = 7.\n[INFO DRT-0199]   Number of violations = 0.\n")
    assert logic_flow.route_violations(clean, log) == 0


def test_route_violations_unreadable(tmp_path):
    report = write(tmp_path / "drc.rpt", DRC_ENTRY)
    log = write(tmp_path / "route.log", "detailed routing ended\n")
    with pytest.raises(SystemExit):
        logic_flow.route_violations(report, log)
    write(log, "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(SystemExit):
        logic_flow.route_violations(report, log)


def test_worst_slack_either_order():
    assert logic_flow.corner_slack("flow_setup_slack = 4.5\nflow_hold_slack = 0.25\n") == (4.5, 0.25, 0.25)
    assert logic_flow.corner_slack("flow_setup_slack = -0.5\nflow_hold_slack = 0.25\n") == (-0.5, 0.25, -0.5)


def test_slack_missing_or_untimed():
    with pytest.raises(SystemExit):
        logic_flow.corner_slack("flow_setup_slack = 4.5\n")
    with pytest.raises(SystemExit):
        logic_flow.corner_slack("flow_setup_slack = 4.5\nflow_hold_slack = 1e+30\n")
    with pytest.raises(SystemExit):
        logic_flow.corner_slack("flow_setup_slack = 4.5\nflow_hold_slack = garbled\n")
