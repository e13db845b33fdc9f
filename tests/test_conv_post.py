"""Conversion post-script tests on hand-written run folders."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from printed import printed

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "conv_post"


def run_post(case: str) -> subprocess.CompletedProcess:
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / case))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "conv_post.py")],
                          env=environment, capture_output=True, text=True, check=False)


def test_sensor_known_answer():
    # 1.5 pF is 240 counts of 50 fF at n = 3, and Cs is 160 counts at n = 2
    result = run_post("sensor")
    assert result.returncode == 0, result.stdout + result.stderr
    values = printed(result.stdout)
    assert values["code_error_signed_lsb"] == pytest.approx(3.0)
    assert values["cal_code_error_lsb"] == pytest.approx(0.0)
    assert values["error_pct"] == pytest.approx(1.25)
    assert values["cx_measured_pf"] == pytest.approx(1.51875, abs=1e-4)


def test_shorted_sensor_reports_overflow_only():
    result = run_post("short")
    assert result.returncode == 0, result.stdout + result.stderr
    values = printed(result.stdout)
    assert values["sensor_ovf"] == 1
    assert values["cal_code_error_lsb"] == pytest.approx(2.0)
    assert "error_pct" not in values


def test_garbled_log_fails():
    result = run_post("garbled")
    assert result.returncode != 0


def test_calibration_alone():
    # Cs of 40 units is 160 counts at n = 2, so m = 161 is one count off
    result = run_post("cal_only")
    assert result.returncode == 0, result.stdout + result.stderr
    values = printed(result.stdout)
    assert values["cal_code_error_lsb"] == pytest.approx(1.0)
    assert "code_error_lsb" not in values
