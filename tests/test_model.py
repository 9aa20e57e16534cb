import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model  # noqa: E402
from measure import MeasureError  # noqa: E402

PARAMS = os.path.join(ROOT, "tests", "cases", "model_tt.params")


def core_at(scale, e_units, swing=0.3, v_base=1.0):
    return {"f32": scale / (32 + e_units), "f16": scale / (16 + e_units), "f64": scale / (64 + e_units),
            "swing": swing, "v_base": v_base}


def blocks(iref=1.6e-6, unit=2e-13):
    return {"iref": iref, "iref_first": iref, "v_iref": 0.9, "unit": unit}


def test_parameters_give_back_a_known_core():
    vi = blocks()
    core = core_at(60e6, 0.5)
    icharge = 10.0 * vi["iref"]
    params = model.parameters(vi, core, {"f32": core["f32"] * 1.02}, icharge, {"t_first": 9e-6}, 1.8, 1.98, 0.3, 0.3)
    assert params["e_units"] == pytest.approx(0.5, rel=1e-9)
    assert params["k_mirror"] == pytest.approx(10.0)
    assert params["g_vi"] == pytest.approx(1.6e-6 / (8 * 2e-13 * 0.3 * 3.2e6))
    assert params["r_swing"] == pytest.approx(1.0)
    # f = K I_REF / (4 (N + E) C_arr V_swing) at the core's scale
    assert params["c_arr"] == pytest.approx(10.0 * 1.6e-6 / (4 * 60e6 * 0.3))
    assert params["s_vdd"] == pytest.approx(0.02 / 0.18)
    assert params["t_first"] == 9e-6


def test_parameters_sign_of_the_supply_slope():
    core = core_at(60e6, 0.5)
    params = model.parameters(blocks(), core, {"f32": core["f32"] * 0.98}, 16e-6, {"t_first": 1e-6}, 1.98, 1.62, 0.3, 0.3)
    assert params["s_vdd"] == pytest.approx(0.02 / 0.36)


def test_parameters_reject_a_dead_block():
    with pytest.raises(MeasureError):
        model.parameters(blocks(iref=0.0), core_at(60e6, 0.5), {"f32": 1e6}, 16e-6, {"t_first": 1e-6}, 1.8, 1.98, 0.3, 0.3)


def test_other_supply():
    assert model.other_supply(1.62) == 1.98
    assert model.other_supply(1.8) == 1.98
    assert model.other_supply(1.98) == 1.62


def test_mean_level_over_whole_periods():
    time = np.linspace(0, 10e-6, 10001)
    value = 1.0 + 0.3 * np.sign(np.sin(2 * np.pi * 1e6 * time))
    assert model.mean_level(time, value, np.array([1e-6, 4e-6])) == pytest.approx(1.0, abs=1e-3)
    with pytest.raises(MeasureError):
        model.mean_level(time, value, np.array([1e-6, 1e-6]))


def test_replace_net_once():
    lines = ["xvi VDD VSS EN IREF PRE vi_conv", "xcore VDD IREF ramp_core"]
    assert model.replace_net(lines, "xvi", "IREF", "IREF_VI")[0] == "xvi VDD VSS EN IREF_VI PRE vi_conv"
    with pytest.raises(MeasureError):
        model.replace_net(lines, "xvi", "NONE", "X")
    with pytest.raises(MeasureError):
        model.replace_net(lines, "xgone", "IREF", "X")


def test_top_variants_keep_the_top_level():
    text = model.core_top(ROOT)
    assert text.startswith(".subckt cicada_ramp ")
    assert "IREF_VI" in text and "iref_core IREF VSS" in text
    assert text.endswith(".ends cicada_ramp")


def test_harness_sources():
    assert model.harness_sources(ROOT) == (0.25, 0.25)


def write_sweep(tmp_path, lines):
    path = tmp_path / "codes.txt"
    path.write_text("".join(line + "\n" for line in lines))
    return str(path)


def test_read_sweep(tmp_path):
    path = write_sweep(tmp_path, [f"code {n} {64e6 / n:.6e}" for n in range(16, 65)])
    codes, found = model.read_sweep(path, "code", 16, 64)
    assert codes[0] == 16 and found[-1] == pytest.approx(1e6)


@pytest.mark.parametrize("lines", [
    [f"code {n} {64e6 / n:.6e}" for n in range(16, 64)],
    [f"code {n} {64e6 / n:.6e}" for n in range(64, 15, -1)],
    [f"code {n} {64e6 / n:.6e}" for n in range(16, 65)] + ["garbage"],
    [f"code {n} abc" for n in range(16, 65)],
    [f"code {n} {-1.0 if n == 20 else 1e6}" for n in range(16, 65)],
])
def test_read_sweep_rejects(tmp_path, lines):
    with pytest.raises(MeasureError):
        model.read_sweep(write_sweep(tmp_path, lines), "code", 16, 64)


def test_read_sweep_missing(tmp_path):
    with pytest.raises(MeasureError):
        model.read_sweep(str(tmp_path / "none.txt"), "code", 16, 64)


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main([]) == 1


def read_params(path):
    values = {}
    for line in open(path):
        if line.strip() and not line.startswith("#"):
            name, value = line.split("=")
            values[name.strip()] = float(value)
    return values


def equation(p, code, vdd=None, vref=0.3, vsw=0.3, fref=3.2e6):
    n = max(code, 16)
    i = p["k_mirror"] * p["g_vi"] * 8 * p["c_u"] * vref * fref
    supply = 1 + p["s_vdd"] * ((p["vdd0"] if vdd is None else vdd) - p["vdd0"])
    return i / (4 * (n + p["e_units"]) * p["c_arr"] * p["r_swing"] * vsw) * supply


needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


def sweep(tmp_path, params, *args):
    binary = tmp_path / "sweep.vvp"
    sources = [os.path.join(ROOT, "model", name) for name in ("cicada_ramp.sv", "sweep_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources, check=True)
    out = tmp_path / "out.txt"
    ran = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", f"+out={out}"] + list(args),
                         capture_output=True, text=True, cwd=tmp_path)
    return ran, out


@needs_icarus
def test_model_follows_its_equation(tmp_path):
    ran, out = sweep(tmp_path, PARAMS, "+mode=codes", "+first=12", "+last=64")
    assert ran.returncode == 0, ran.stdout
    found = {int(line.split()[1]): float(line.split()[2]) for line in out.read_text().splitlines()}
    p = read_params(PARAMS)
    for code in (16, 17, 32, 64):
        assert found[code] == pytest.approx(equation(p, code), rel=1e-5)
    assert found[32] / found[64] == pytest.approx((64 + p["e_units"]) / (32 + p["e_units"]), rel=1e-5)
    assert found[12] == pytest.approx(found[16], rel=1e-6)


@needs_icarus
def test_model_supply_slope(tmp_path):
    ran, out = sweep(tmp_path, PARAMS, "+mode=supply")
    assert ran.returncode == 0, ran.stdout
    rows = [line.split() for line in out.read_text().splitlines()]
    p = read_params(PARAMS)
    low, high = float(rows[0][2]), float(rows[-1][2])
    assert low == pytest.approx(equation(p, 32, vdd=1.62), rel=1e-5)
    assert high == pytest.approx(equation(p, 32, vdd=1.98), rel=1e-5)


@pytest.mark.parametrize("text", ["k_mirror = 10 junk\n", "k_mirror = 10\nk_mirror = 10\n", "zz = 1\n", ""])
@needs_icarus
def test_model_rejects_garbled_parameters(tmp_path, text):
    lines = [line for line in open(PARAMS) if not line.startswith("k_mirror")]
    bad = tmp_path / "bad.params"
    bad.write_text("".join(lines) + text)
    ran, _ = sweep(tmp_path, bad, "+mode=codes", "+first=32", "+last=32")
    assert ran.returncode != 0 and "FATAL" in ran.stdout


@needs_icarus
def test_model_without_parameters_fails(tmp_path):
    ran, _ = sweep(tmp_path, tmp_path / "none.params", "+mode=codes")
    assert ran.returncode != 0 and "cannot open" in ran.stdout
