#!/usr/bin/env python3
"""Model bench: block simulations give the model's parameters, Icarus runs the model.

Beside it all, the whole circuit at code 32. First the V-to-I converter with the timing cell held
still, and one MIM unit. Then the timing core with the V-to-I converter's current replaced by a
DC source of the value measured, at codes 32, 16 and 64, and at code 32 at the other end of the
supply range. Last the charge mirror alone at DC, its reference at that current and the timing
nodes at their mean level.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (DECOMPOSE_SEGMENTS, ENABLE, F_REF, M_REF, SETTLE, TRIANGLE, MeasureError,  # noqa: E402
                     code_spread, differential, e_from_codes, first_settled_cycle, frequency, half_swing,
                     microseconds, period_edges, read_printed, read_wave, segment_frequencies)

CELLS = ["bias_gen", "clock_gen", "code_logic", "ota_p", "ota_n", "sc_network", "ramp_core", "core_ctl",
         "comparator", "ref_hold"]
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
PARAMS = ["k_mirror", "g_vi", "c_u", "c_arr", "e_units", "r_swing", "s_vdd", "vdd0", "v_base", "t_first"]
FIRST_CODE, LAST_CODE = 16, 64

# the V-to-I current is averaged over whole clock periods after the core's one-shot has ended
IREF_FROM, IREF_PERIODS = 16.0e-6, 11
IREF_TO = IREF_FROM + IREF_PERIODS / F_REF
MIRROR_LEVEL_DEFAULT = 1.0

# maximum steps at which halving moves every frequency and parameter by under 0.1%, but t_first,
# a first settled cycle, which can move by one cycle; the V-to-I deck holds the timing cell
# still, so its step can be ten times the oscillator's
MAX_STEP = "0.5n"
VI_MAX_STEP = "5n"


def other_supply(vdd):
    """The end of the 1.62 to 1.98 V range farther from the corner's supply."""
    return 1.98 if vdd < 1.9 else 1.62


def harness_sources(root):
    """V_REF and V_SW of the harness, which the model is given too."""
    with open(os.path.join(root, "benches", "harness.sp")) as handle:
        for line in handle:
            if line.startswith(".param "):
                found = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", line))
                try:
                    return float(found["vref"]), float(found["vsw"])
                except KeyError:
                    break
    raise MeasureError("benches/harness.sp: no .param line with vref and vsw")


def top_lines(root):
    """The body of the cicada_ramp subcircuit, without its .subckt and .ends lines."""
    path = os.path.join(root, "spice", "cicada_ramp.spice")
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.startswith(".subckt cicada_ramp "))
        end = next(i for i, line in enumerate(lines) if i > start and line.startswith(".ends"))
    except StopIteration:
        raise MeasureError(f"{path}: no cicada_ramp subcircuit") from None
    return lines[start], lines[start + 1:end]


def replace_net(lines, instance, old, new):
    """The instance's line with one net renamed; the net must be on it once."""
    result, done = [], 0
    for line in lines:
        words = line.split()
        if words and words[0].lower() == instance:
            if words.count(old) != 1:
                raise MeasureError(f"{instance} does not carry {old} once")
            words[words.index(old)] = new
            line = " ".join(words)
            done += 1
        result.append(line)
    if done != 1:
        raise MeasureError(f"no instance {instance} in the top level")
    return result


def variant(root, extra, renames):
    header, body = top_lines(root)
    for instance, old, new in renames:
        body = replace_net(body, instance, old, new)
    return "\n".join([header] + body + extra + [".ends cicada_ramp"])


def vi_top(root):
    """The V-to-I converter with the timing nodes and drains held at one level, so the cell stands still."""
    return variant(root, [
        "vmeas IREF IREF_VI 0",
        "vxh TRI_P VSS {xmid}",
        "vyh TRI_N VSS {xmid}",
        "vah A VSS {xmid}",
        "vbh B VSS {xmid}",
    ], [("xvi", "IREF", "IREF_VI")])


def core_top(root):
    """The timing core fed from a DC reference; M7's drain is held where the V-to-I bench found it."""
    return variant(root, [
        "vdrain IREF_VI VSS {vdrain}",
        "iref_core IREF VSS pwl(0 0 {ten} 0 {ten+1n} {iref})",
    ], [("xvi", "IREF", "IREF_VI")])


def mirror_deck():
    return """xmir vdd 0 vdd 0 vdd vbn_mir v_sw_mir vg_mir sb_mir sc_mir 0 0 iref_mir 0 0 0 0 0 vdd 0 vdd vdd vdd vdd vdd 0 vdd x_mir y_mir a_mir b_mir pg_mir pd_mir vdd 0 ramp_core
vdd vdd 0 {vdd}
* VBN as the bias generator makes it, 1 uA into a W = 2 um, L = 2 um diode, for the cascodes' bias
ivbn_mir vdd vbn_mir 1u
xvbn_mir vbn_mir vbn_mir 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
vsw_mir v_sw_mir 0 0.25
vg_mir vg_mir 0 1.2
imir iref_mir 0 {iref}
vx_mir x_mir 0 {xmid}
vy_mir y_mir 0 {xmid}
va_mir a_mir 0 {xmid}
vb_mir b_mir 0 {xmid}
.control
op
let icharge = i(vx_mir)
print icharge > values.txt
.endc
"""


SOURCES = """vsupply vdd_src 0 {vdd}
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n {duty/fref-1n} {1/fref})
"""


def deck(root, title, body, params, vdd, top=None, harness=True):
    lines = [title,
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    if harness:
        lines += [f".include {os.path.join(root, 'spice', 'vi_conv.spice')}",
                  f".include {os.path.join(root, 'spice', 'replica.spice')}"]
        lines.append(top if top else f".include {os.path.join(root, 'spice', 'cicada_ramp.spice')}")
        lines.append(f".include {os.path.join(root, 'benches', 'harness.sp')}")
    lines.append(body)
    # the harness sets vdd=1.8, so the corner's supply comes last
    lines += [f".param {name}={value!r}" for name, value in params.items()]
    lines += [f".param vdd={vdd!r}", ".end", ""]
    return "\n".join(lines)


def whole_deck(root, vdd):
    return deck(root, "Cicada-Ramp model bench: whole circuit at code 32", SOURCES + f"""vcode codev 0 32
.control
save v(tri_p) v(tri_n) v(sq)
tran 5n 23.5u 0 {MAX_STEP}
wrdata whole.txt v(tri_p) v(tri_n) v(sq)
.endc
""", {}, vdd)


def vi_deck(root, vdd, name):
    return deck(root, "Cicada-Ramp model bench: V-to-I converter", SOURCES + f"""vcode codev 0 32
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
vunit unit 0 pwl(0 0 30u 3)
.control
save i(v.xdut.vmeas) v(xdut.iref) i(vunit)
tran 5n {IREF_TO * 1e6:.4f}u 0 {VI_MAX_STEP}
meas tran iref avg i(v.xdut.vmeas) from={IREF_FROM * 1e6:.4f}u to={IREF_TO * 1e6:.4f}u
meas tran iref_first avg i(v.xdut.vmeas) from={IREF_FROM * 1e6:.4f}u to={(IREF_FROM + 5 / F_REF) * 1e6:.4f}u
meas tran v_iref avg v(xdut.iref) from={IREF_FROM * 1e6:.4f}u to={IREF_TO * 1e6:.4f}u
meas tran iunit avg i(vunit) from=1u to={IREF_TO * 1e6 - 1:.4f}u
let unit = -iunit / 1e5
print iref iref_first v_iref unit > {name}
.endc
""", {"xmid": MIRROR_LEVEL_DEFAULT}, vdd, top=vi_top(root))


def core_deck(root, vdd, iref, vdrain, codes, stop, name):
    return deck(root, "Cicada-Ramp model bench: timing core from a DC reference", SOURCES + f"""vcode codev 0 {codes}
.control
save v(tri_p) v(tri_n) v(sq)
tran 5n {stop} 0 {MAX_STEP}
wrdata {name} v(tri_p) v(tri_n) v(sq)
.endc
""", {"iref": iref, "vdrain": vdrain, "xmid": MIRROR_LEVEL_DEFAULT}, vdd, top=core_top(root))


STARTED = []


def start(folder, decks):
    """Starts the decks side by side, one ngspice thread each."""
    running = []
    for name, text in decks.items():
        with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
            handle.write(text)
        log = open(os.path.join(folder, f"{name}.log"), "w")
        running.append((name, log, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                                    stderr=subprocess.STDOUT)))
    STARTED.extend(process for _, _, process in running)
    return running


def finish(folder, running):
    """Waits for the runs; any failed run is an error."""
    failed = []
    for name, log, process in running:
        code = process.wait()
        log.close()
        with open(os.path.join(folder, f"{name}.log")) as handle:
            text = handle.read()
        # a failed measure keeps no value, and a later print of it only warns
        trouble = [line for line in text.splitlines()
                   if re.search(r"\berror\b|measure.*failed|failed.*measure|timestep too small", line, re.I)]
        if code != 0 or trouble:
            failed.append(f"{name}: exit {code}" + (f", {trouble[0].strip()}" if trouble else ""))
    if failed:
        raise MeasureError("simulation failed: " + "; ".join(failed))


def run_all(folder, decks):
    finish(folder, start(folder, decks))


def mean_level(time, value, edges):
    """Mean of a node over the whole periods between the first and last edge."""
    inside = (time >= edges[0]) & (time <= edges[-1])
    if inside.sum() < 4:
        raise MeasureError("too few samples for the mean level")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def parameters(vi, core, core_alt, icharge, whole, vdd, vdd_alt, vref, vsw):
    """The model's parameters from the block figures; see model/cicada_ramp.sv for their equations."""
    iref, unit = vi["iref"], vi["unit"]
    if min(iref, unit, icharge, vref, vsw, core["swing"]) <= 0:
        raise MeasureError("a current, capacitance or voltage of the blocks is not positive")
    f32, f16, f64 = core["f32"], core["f16"], core["f64"]
    e_units = e_from_codes(FIRST_CODE, f16, LAST_CODE, f64)
    scale = (LAST_CODE - FIRST_CODE) / (1.0 / f64 - 1.0 / f16)
    k_mirror = icharge / iref
    return {
        "k_mirror": k_mirror,
        "g_vi": iref / (M_REF * unit * vref * F_REF),
        "c_u": unit,
        "c_arr": k_mirror * iref / (4.0 * scale * core["swing"]),
        "e_units": e_units,
        "r_swing": core["swing"] / vsw,
        "s_vdd": (core_alt["f32"] / f32 - 1.0) / (vdd_alt - vdd),
        "vdd0": vdd,
        "v_base": core["v_base"],
        "t_first": whole["t_first"],
    }


def write_params(path, params, sources):
    with open(path, "w") as handle:
        handle.write("# generated by benches/model.py\n")
        handle.writelines(f"# {line}\n" for line in sources.splitlines())
        for name in PARAMS:
            handle.write(f"{name} = {params[name]:.9e}\n")


def read_sweep(path, kind, first, last):
    """Lines "kind x f_hz" from the model's sweep; every code from first to last, once, in order."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: the model wrote no sweep")
    codes, found = [], []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) != 3 or words[0] != kind:
                raise MeasureError(f"{path}: unparsed line {line.strip()!r}")
            try:
                codes.append(int(words[1]))
                found.append(float(words[2]))
            except ValueError:
                raise MeasureError(f"{path}: unparsed line {line.strip()!r}") from None
    if codes != list(range(first, last + 1)):
        raise MeasureError(f"{path}: codes {codes[:3]}... are not every code from {first} to {last}")
    if not all(np.isfinite(value) and value > 0 for value in found):
        raise MeasureError(f"{path}: a frequency is not positive")
    return codes, found


def compile_model(root, binary):
    """The model and its sweep bench, compiled by Icarus into binary."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not installed")
    sources = [os.path.join(root, "model", name) for name in ("cicada_ramp.sv", "sweep_tb.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stderr.strip()}")


def run_sweep(binary, params_path, mode, out, *extra):
    """One sweep of the model into out; a stop of the model or the simulator is an error."""
    command = ["vvp", "-n", binary, f"+params={os.path.abspath(params_path)}", f"+mode={mode}",
               f"+out={os.path.abspath(out)}"] + list(extra)
    ran = subprocess.run(command, capture_output=True, text=True)
    if ran.returncode != 0 or "FATAL" in ran.stdout or "ERROR" in ran.stdout:
        raise MeasureError(f"the model failed: {(ran.stdout + ran.stderr).strip()}")


def run_model(root, folder, params_path, vdd):
    binary = os.path.join(folder, "sweep.vvp")
    compile_model(root, binary)
    out = os.path.join(folder, "codes.txt")
    run_sweep(binary, params_path, "codes", out, f"+first={FIRST_CODE}", f"+last={LAST_CODE}", f"+vdd={vdd}")
    return read_sweep(out, "code", FIRST_CODE, LAST_CODE)


def figures(folder, root, vdd):
    vdd_alt = other_supply(vdd)
    vref, vsw = harness_sources(root)
    names = ["iref", "iref_first", "v_iref", "unit"]

    whole_run = start(folder, {"whole": whole_deck(root, vdd)})
    run_all(folder, {"vi": vi_deck(root, vdd, "vi.txt")})
    vi = dict(zip(names, read_printed(os.path.join(folder, "vi.txt"), names)))
    if abs(vi["iref_first"] / vi["iref"] - 1) > 2e-3:
        raise MeasureError(f"the V-to-I current still moves by {100 * (vi['iref_first'] / vi['iref'] - 1):.2f}% in its window")

    # I_REF moves by 0.2% at most over the supply range, so the other supply keeps it; M7's drain follows VDD
    core_run = start(folder, {
        "core": core_deck(root, vdd, vi["iref"], vi["v_iref"],
                          "pwl(0 32 19.5u 32 19.501u 16 22.5u 16 22.501u 64)", "30u", "core.txt"),
        "core_alt": core_deck(root, vdd_alt, vi["iref"], vi["v_iref"] + vdd_alt - vdd, "32", "19.5u",
                              "core_alt.txt"),
    })
    finish(folder, whole_run)
    time, waves = read_wave(os.path.join(folder, "whole.txt"), TRIANGLE)
    whole = {"f32": frequency(time, waves, SETTLE), "t_first": first_settled_cycle(time, waves, ENABLE)}
    finish(folder, core_run)

    time, waves = read_wave(os.path.join(folder, "core.txt"), TRIANGLE)
    f32, f16, f64 = segment_frequencies(time, waves, microseconds(DECOMPOSE_SEGMENTS))
    window = (time >= DECOMPOSE_SEGMENTS[0][0] * 1e-6) & (time <= DECOMPOSE_SEGMENTS[0][1] * 1e-6)
    edges = period_edges(time, waves, DECOMPOSE_SEGMENTS[0][0] * 1e-6, DECOMPOSE_SEGMENTS[0][1] * 1e-6)
    core = {"f32": f32, "f16": f16, "f64": f64, "swing": half_swing(differential(waves)[window]),
            "v_base": mean_level(time, waves["tri_p"], edges)}
    time, waves = read_wave(os.path.join(folder, "core_alt.txt"), TRIANGLE)
    core_alt = {"f32": frequency(time, waves, SETTLE, count=5)}

    mirror = deck(root, "Cicada-Ramp model bench: charge mirror at DC", mirror_deck(),
                  {"iref": vi["iref"], "xmid": core["v_base"]}, vdd, harness=False)
    run_all(folder, {"mirror": mirror})
    (icharge,) = read_printed(os.path.join(folder, "values.txt"), ["icharge"])

    params = parameters(vi, core, core_alt, icharge, whole, vdd, vdd_alt, vref, vsw)
    params_path = os.path.join(folder, "model.params")
    write_params(params_path, params, (
        f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, vdd {vdd} V, temp {os.environ.get('SIGNOFF_TEMP', '?')} C\n"
        f"k_mirror: charge mirror at DC (mirror.sp), X and Y at v_base\n"
        f"g_vi, c_u: V-to-I converter with the timing cell held (vi.sp), one MIM unit on a ramp\n"
        f"c_arr, e_units, r_swing, v_base: timing core from a DC reference at codes 32, 16 and 64 (core.sp)\n"
        f"s_vdd: timing core at {vdd_alt} V from the same DC reference (core_alt.sp)\n"
        f"t_first: whole circuit at code 32 (whole.sp)\n"))
    codes, found = run_model(root, folder, params_path, vdd)
    f_model = found[codes.index(32)]

    for name in PARAMS:
        print(f"{name} = {params[name]:.6g}")
    print(f"iref_ua = {vi['iref'] * 1e6:.6g}")
    print(f"core_f32_mhz = {core['f32'] / 1e6:.6g}")
    print(f"circuit_f32_mhz = {whole['f32'] / 1e6:.6g}")
    print(f"model_f32_mhz = {f_model / 1e6:.6g}")
    print(f"fn_spread_pct = {code_spread(codes, found):.6g}")
    print(f"freq_error_pct = {100.0 * abs(f_model / whole['f32'] - 1.0):.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model bench of cicada-ramp")
    parser.parse_args(argv)
    root = os.getcwd()
    try:
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
            if not os.environ.get(name):
                raise MeasureError(f"{name} is not set; run this bench through signoff")
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.path.isfile(os.environ[name]):
                raise MeasureError(f"{name}: no such file {os.environ[name]}")
        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            netlist = handle.read()
        missing = [cell for cell in CELLS if not re.search(rf"^\.subckt {cell} ", netlist, re.M | re.I)]
        if missing:
            raise MeasureError(f"the netlist lacks {' '.join(missing)}")
        folder = os.environ["SIGNOFF_DIR"]
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("\n".join(SPICEINIT) + "\n")
        figures(folder, root, float(os.environ["SIGNOFF_VDD"]))
    except (MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    finally:
        for process in STARTED:
            if process.poll() is None:
                process.kill()
    return 0


if __name__ == "__main__":
    sys.exit(main())
