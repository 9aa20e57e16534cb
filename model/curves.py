#!/usr/bin/env python3
"""The datasheet's curves from the model: every code, supply, temperature and ripple.

Each --run NAME=FOLDER names the output folder of one model bench run (signoff sim ... model),
whose model.params, printed figures and core.txt it reads.
"""
import argparse
import glob
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import DECOMPOSE_SEGMENTS, TRIANGLE, MeasureError, microseconds, read_wave, segment_frequencies  # noqa: E402
from model import compile_model, read_sweep, run_sweep  # noqa: E402

TEMPERATURES = {"tt_cold": -40.0, "tt": 27.0, "tt_hot": 125.0}
LINE_KIND = {"supply": "vdd", "ripple": "ripple"}


def run_folder(folder):
    found = glob.glob(os.path.join(folder, "spec", "model", "*", "model.params"))
    if len(found) != 1:
        raise MeasureError(f"{folder}: {len(found)} model.params files where one was expected")
    return os.path.dirname(found[0])


def printed(folder):
    """Figures that the model bench printed, from its command log."""
    path = os.path.join(folder, "command.log")
    values = {}
    with open(path) as handle:
        for line in handle:
            words = line.split("=")
            if len(words) == 2:
                try:
                    values[words[0].strip()] = float(words[1])
                except ValueError:
                    pass
    for name in ("circuit_f32_mhz", "model_f32_mhz", "fn_spread_pct", "freq_error_pct", "vdd0"):
        if name not in values:
            raise MeasureError(f"{path}: no {name}")
    return values


def sweep(binary, params, mode, out, *extra):
    """Rows (x, y) of one sweep of the model."""
    run_sweep(binary, params, mode, out, *extra)
    rows = []
    with open(out) as handle:
        for line in handle:
            words = line.split()
            if len(words) != 3 or words[0] != LINE_KIND[mode]:
                raise MeasureError(f"{out}: unparsed line {line.strip()!r}")
            try:
                rows.append((float(words[1]), float(words[2])))
            except ValueError:
                raise MeasureError(f"{out}: unparsed line {line.strip()!r}") from None
    if not rows:
        raise MeasureError(f"{out}: empty sweep")
    return np.array(rows)


def core_points(folder):
    time, waves = read_wave(os.path.join(folder, "core.txt"), TRIANGLE)
    f32, f16, f64 = segment_frequencies(time, waves, microseconds(DECOMPOSE_SEGMENTS))
    return {16: f16, 32: f32, 64: f64}


def main(argv=None):
    parser = argparse.ArgumentParser(description="model curves for the datasheet")
    parser.add_argument("--run", action="append", required=True, help="NAME=FOLDER of a model bench run")
    parser.add_argument("--out", required=True, help="folder for the PNG files and the table")
    args = parser.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        runs = {}
        for item in args.run:
            name, _, folder = item.partition("=")
            if not folder:
                raise MeasureError(f"--run {item}: expected NAME=FOLDER")
            runs[name] = run_folder(folder)
        work = os.path.join(ROOT, "build", "model_curves")
        os.makedirs(work, exist_ok=True)
        binary = os.path.join(work, "sweep.vvp")
        compile_model(ROOT, binary)

        table, codes, supply, ripple = {}, {}, {}, {}
        for name, folder in runs.items():
            params = os.path.join(folder, "model.params")
            figures = printed(folder)
            vdd = figures["vdd0"]
            out = os.path.join(work, f"{name}_codes.txt")
            run_sweep(binary, params, "codes", out, "+first=0", "+last=127", f"+vdd={vdd}")
            codes[name] = np.array(read_sweep(out, "code", 0, 127), dtype=float).T
            supply[name] = sweep(binary, params, "supply", os.path.join(work, f"{name}_supply.txt"))
            ripple[name] = sweep(binary, params, "ripple", os.path.join(work, f"{name}_ripple.txt"), f"+vdd={vdd}")
            table[name] = (figures, core_points(folder))

        fig, axis = plt.subplots(figsize=(6.5, 4))
        for name, data in codes.items():
            line, = axis.plot(data[:, 0], data[:, 1] / 1e6, label=f"model, {name}")
            figures, core = table[name]
            axis.plot(list(core), [value / 1e6 for value in core.values()], "o", color=line.get_color(), mfc="none")
            axis.plot([32], [figures["circuit_f32_mhz"]], "x", color=line.get_color())
        axis.set_xlabel("CODE")
        axis.set_ylabel("f (MHz)")
        axis.set_xlim(0, 127)
        axis.set_title("frequency against code: model lines, core (o) and whole circuit (x)", fontsize=9)
        axis.legend(fontsize=8)
        axis.grid(alpha=0.3)
        fig.tight_layout()
        fig.savefig(os.path.join(args.out, "model_codes.png"), dpi=80)

        fig, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.4))
        for name, data in supply.items():
            left.plot(data[:, 0], data[:, 1] / 1e6, label=name)
        left.set_xlabel("VDD (V)")
        left.set_ylabel("f at code 32 (MHz)")
        left.legend(fontsize=8)
        left.grid(alpha=0.3)
        temps = [(TEMPERATURES[name], codes[name][codes[name][:, 0] == 32][0, 1]) for name in codes if name in TEMPERATURES]
        if len(temps) >= 2:
            temps.sort()
            right.plot([t for t, _ in temps], [f / 1e6 for _, f in temps], "o-")
        right.set_xlabel("temperature (C), tt")
        right.set_ylabel("f at code 32 (MHz)")
        right.grid(alpha=0.3)
        fig.tight_layout()
        fig.savefig(os.path.join(args.out, "model_supply_temp.png"), dpi=80)

        fig, axis = plt.subplots(figsize=(6.5, 3.4))
        for name, data in ripple.items():
            axis.semilogx(data[:, 0], data[:, 1], "o-", label=name)
        axis.set_xlabel("ripple frequency (Hz), 100 mVpp sine on VDD")
        axis.set_ylabel("largest period deviation (%)")
        axis.legend(fontsize=8)
        axis.grid(alpha=0.3)
        fig.tight_layout()
        fig.savefig(os.path.join(args.out, "model_ripple.png"), dpi=80)

        for name, (figures, core) in table.items():
            n = codes[name]
            inside = (n[:, 0] >= 16) & (n[:, 0] <= 64)
            product = n[inside, 0] * n[inside, 1]
            print(f"{name}: f32 model {figures['model_f32_mhz']:.4g} MHz, circuit {figures['circuit_f32_mhz']:.4g} MHz, "
                  f"error {figures['freq_error_pct']:.3g}%, spread 16-64 {100 * np.ptp(product) / product.mean():.3g}%, "
                  f"f16 {n[n[:, 0] == 16][0, 1] / 1e6:.4g} MHz, f127 {n[-1, 1] / 1e6:.4g} MHz, "
                  f"supply 1.62-1.98 V {100 * (supply[name][-1, 1] / supply[name][0, 1] - 1):.3g}%, "
                  f"ripple worst {ripple[name][:, 1].max():.3g}% at {ripple[name][np.argmax(ripple[name][:, 1]), 0]:.3g} Hz")
    except (MeasureError, OSError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
