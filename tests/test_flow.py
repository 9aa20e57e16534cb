import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "flow", "run.sh")


def call(function, *args):
    quoted = " ".join(f"'{arg}'" for arg in args)
    return subprocess.run(["bash", "-c", f"source '{SCRIPT}'; {function} {quoted}"], capture_output=True, text=True)


def route_files(tmp_path, log_text, rpt_lines):
    log = tmp_path / "5_2_route.log"
    log.write_text(log_text)
    rpt = tmp_path / "5_route_drc.rpt"
    rpt.write_text("".join(f"violation type: Short\n  srcs: net{i}\n" for i in range(rpt_lines)))
    return str(log), str(rpt)


def test_route_violations_reads_the_last_count(tmp_path):
    log, rpt = route_files(tmp_path, "Number of violations = 12.\n...\nNumber of violations = 2.\n", 2)
    result = call("route_violations", log, rpt)
    assert result.returncode == 0 and result.stdout.strip() == "2"


@pytest.mark.parametrize("log_text, listed", [
    ("Number of violations = 2.\n", 3),
    ("no count here\n", 0),
    ("", 0),
])
def test_route_violations_refuses(tmp_path, log_text, listed):
    log, rpt = route_files(tmp_path, log_text, listed)
    assert call("route_violations", log, rpt).returncode != 0


def test_route_violations_without_report(tmp_path):
    log, _ = route_files(tmp_path, "Number of violations = 0.\n", 0)
    assert call("route_violations", log, str(tmp_path / "none.rpt")).returncode != 0


def test_corner_slack(tmp_path):
    log = tmp_path / "sta.log"
    log.write_text("corner_setup_ns = 7.1153\ncorner_hold_ns = -0.0893\n")
    assert call("corner_slack", "setup", str(log)).stdout.strip() == "7.1153"
    assert call("corner_slack", "hold", str(log)).stdout.strip() == "-0.0893"


@pytest.mark.parametrize("text", ["corner_setup_ns = abc\n", "corner_setup_ns = 1.0\ncorner_setup_ns = 2.0\n", ""])
def test_corner_slack_refuses(tmp_path, text):
    log = tmp_path / "sta.log"
    log.write_text(text)
    assert call("corner_slack", "setup", str(log)).returncode != 0


def test_corner_slack_missing_log(tmp_path):
    assert call("corner_slack", "setup", str(tmp_path / "none.log")).returncode != 0


@pytest.mark.parametrize("first, second, worst", [("0.5", "-0.2", "-0.2"), ("-0.2", "0.5", "-0.2"), ("", "1.5", "1.5"),
                                                   ("7.1153", "14.6072", "7.1153"), ("14.6072", "7.1153", "7.1153")])
def test_lesser_in_both_orders(first, second, worst):
    assert call("lesser", first, second).stdout.strip() == worst
