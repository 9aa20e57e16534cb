#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys

import numpy as np

UNITS = re.compile(r"^X(M8[A-Z]|RS8[A-Z]|MSX\d+|RSX\d+|MSY\d+|RSY\d+)\s", re.IGNORECASE)
CORNERS = {
    "tt": ("tt", "nom", "nom", "typical", "typical", 27, 1.8),
    "ss_cold": ("ss", "high", "high", "high", "high", -40, 1.62),
    "ff_hot": ("ff", "low", "low", "low", "low", 125, 1.98),
}
IREF = 1.28e-6


class MonteCarloError(Exception):
    pass


def mirror_lines(netlist):
    """Instance lines of M8's units, the charge-source units and their source resistors, with continuations."""
    picked, keep = [], False
    with open(netlist) as handle:
        for line in handle:
            if line.startswith("+"):
                if keep:
                    picked.append(line.rstrip("\n"))
                continue
            keep = bool(UNITS.match(line))
            if keep:
                picked.append(line.rstrip("\n"))
    names = [line.split()[0].upper() for line in picked if not line.startswith("+")]
    if not any(name.startswith("XM8") for name in names) or not any(name.startswith("XMSX") for name in names):
        raise MonteCarloError(f"{netlist}: no units of M8 or of the x charge source")
    return picked


def kit_header(corner):
    process, res, cap, rname, cname, temp, vdd = CORNERS[corner]
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{name}.spice" for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"rescap/res_{rname}__cap_{cname}.spice", f"rescap/res_{rname}__cap_{cname}__lin.spice"]
    text = ".param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1\n"
    text += "".join(f".include {os.path.join(kit, name)}\n" for name in files)
    return text + f".option seed=1\n.temp {temp}\n.param vdd={vdd}\n"


def deck(lines, header, samples, drop):
    text = ["mirror ratio monte carlo", header, ".param MC_MM_SWITCH=1", ".option klu"]
    text += [".subckt mirror VDDC VSS IREF GL PG CX CY"] + lines + [".ends mirror", "vdd vddc 0 {vdd}"]
    # every sample is its own instance, so each unit draws its own mismatch
    for k in range(samples):
        text += [f"xs{k} vddc 0 ir{k} ir{k} ir{k} x{k} y{k} mirror", f"iin{k} ir{k} 0 {IREF}",
                 f"vx{k} x{k} 0 {{vdd-{drop}}}", f"vy{k} y{k} 0 {{vdd-{drop}}}"]
    text += [".control", "op"]
    text += [f"print i(vx{k}) i(vy{k})" for k in range(samples)]
    text += [".endc", ".end"]
    return "\n".join(text) + "\n"


def ratios(log, samples):
    found = dict((name, float(value)) for name, value in re.findall(r"^i\((v[xy]\d+)\)\s*=\s*(\S+)", log, re.MULTILINE))
    try:
        x = np.abs([found[f"vx{k}"] for k in range(samples)]) / IREF
        y = np.abs([found[f"vy{k}"] for k in range(samples)]) / IREF
    except KeyError as error:
        raise MonteCarloError(f"no current for {error.args[0]} in the simulation log") from None
    return x, y


def sigma_pct(values):
    values = np.asarray(values, dtype=float)
    if values.size < 10 or np.any(values <= 0):
        raise MonteCarloError("fewer than 10 samples, or a ratio that is not positive")
    return 100.0 * values.std(ddof=1) / values.mean()


def worst_sigma(*sides):
    return max(sigma_pct(values) for values in sides)


def run(corner, netlist, folder, samples, drop, batch=25):
    """Ratios of every sample. Instances multiply the time to expand the kit's models, so the samples run in batches, each with its own fixed seed."""
    header = open(os.environ["SIGNOFF_HEADER"]).read() if os.environ.get("SIGNOFF_HEADER") else kit_header(corner)
    lines = mirror_lines(netlist)
    os.makedirs(folder, exist_ok=True)
    xs, ys = [], []
    for number, first in enumerate(range(0, samples, batch)):
        count = min(batch, samples - first)
        seeded = re.sub(r"seed=\d+", f"seed={number + 1}", header)
        path = os.path.abspath(os.path.join(folder, f"mirror_mc_{corner}_{number}.sp"))
        with open(path, "w") as handle:
            handle.write(deck(lines, seeded, count, drop))
        done = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
        log = done.stdout + done.stderr
        with open(path[:-3] + ".log", "w") as handle:
            handle.write(log)
        if done.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted", log, re.MULTILINE):
            raise MonteCarloError(f"ngspice failed at {corner}, see {path[:-3]}.log")
        x, y = ratios(log, count)
        xs.append(x)
        ys.append(y)
    return np.concatenate(xs), np.concatenate(ys)


def main(argv=None):
    parser = argparse.ArgumentParser(description="dc monte carlo of the charge mirror")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", "build/cells/ramp_core.spice"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/mirror_mc"))
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--drop", type=float, default=0.5, help="VDD minus the drain level, V")
    args = parser.parse_args(argv)
    corners = args.corner or ([os.environ["SIGNOFF_CORNER"]] if os.environ.get("SIGNOFF_CORNER") else ["tt", "ss_cold"])
    try:
        worst = 0.0
        for corner in corners:
            x, y = run(corner, args.netlist, args.folder, args.samples, args.drop)
            for side, values in (("x", x), ("y", y)):
                print(f"ratio_{side}_{corner} = {values.mean():.6g}")
                print(f"sigma_{side}_{corner}_pct = {sigma_pct(values):.6g}")
            worst = max(worst, worst_sigma(x, y))
        print(f"sigma_pct = {worst:.6g}")
    except (MonteCarloError, OSError) as error:
        print(f"mirror_mc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
