import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
RTL = os.path.join(ROOT, "rtl", "ramp_counter.sv")

def run(mode, rtl, out):
    env = dict(os.environ, SIGNOFF_DIR=str(out))
    return subprocess.run(["bash", "tests/counter/run.sh", mode, str(rtl)], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def unknown_outputs(result):
    assert result.returncode == 0, result.stderr
    found = re.findall(r"^unknown_outputs = (\d+)$", result.stdout, re.M)
    assert len(found) == 1, result.stdout
    return int(found[0])


def test_reset_clean(tmp_path):
    assert unknown_outputs(run("reset", RTL, tmp_path)) == 0


# each edit takes one reset away from a register that reaches an output
@pytest.mark.parametrize("old, new", [
    ("DONE <= 1'b0;", ""),
    ("OVERFLOW <= 1'b0;", ""),
    ("COUNT <= '0;", ""),
    ("if (!sq_rst_n) gray_q <= '0;", "if (!sq_rst_n) gray_q <= gray_q;"),
    # a listed miss: Icarus takes the unknown busy flag's test as false, so the counter stays idle
    # and clean; the counter bench catches this one (no DONE in any case)
    pytest.param("      busy_q <= 1'b0;\n      win_q", "      win_q", marks=pytest.mark.xfail(
        strict=True, reason="the reset test misses a reset removed from the busy flag")),
])
def test_reset_catches_missing_reset(tmp_path, old, new):
    text = open(RTL).read()
    assert old in text
    broken = tmp_path / "ramp_counter.sv"
    broken.write_text(text.replace(old, new, 1))
    assert unknown_outputs(run("reset", broken, tmp_path / "out")) > 0


@pytest.mark.parametrize("mode", ["reset", "bench"])
def test_missing_rtl_fails(tmp_path, mode):
    result = run(mode, tmp_path / "missing.sv", tmp_path)
    assert result.returncode != 0
    assert "missing file" in result.stderr
    assert " = " not in result.stdout


def test_garbled_rtl_fails(tmp_path):
    broken = tmp_path / "ramp_counter.sv"
    broken.write_text(open(RTL).read().replace("endmodule", ""))
    result = run("reset", broken, tmp_path / "out")
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_unknown_mode_fails(tmp_path):
    result = run("other", RTL, tmp_path)
    assert result.returncode != 0


def test_yosys_reads_rtl():
    result = subprocess.run(["yosys", "-q", "-p", "read_slang rtl/ramp_counter.sv; synth -top ramp_counter; check -assert"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
