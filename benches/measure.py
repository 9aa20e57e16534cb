#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np


SETTLE = 12e-6


class MeasureError(Exception):
    pass


def read_wave(path, names):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such waveform file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable waveform ({error})") from None
    if data.size == 0 or data.shape[0] < 4:
        raise MeasureError(f"{path}: waveform has fewer than 4 points")
    if data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns where {2 * len(names)} were expected for {' '.join(names)}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: time runs backwards or a value is not finite")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, value, level=0.0, rising=True):
    above = value >= level
    edges = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[edges], time[edges + 1], value[edges], value[edges + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def cycles(time, diff, start):
    """Rising zero crossings of the differential triangle from start on, as (begin, end) pairs."""
    edges = crossings(time, diff)
    edges = edges[edges >= start]
    return list(zip(edges[:-1], edges[1:]))


def good_cycles(time, waves, start, window, swing, vdd):
    diff = waves["tri_p"] - waves["tri_n"]
    sq_rise = crossings(time, waves["sq"], vdd / 2)
    sq_fall = crossings(time, waves["sq"], vdd / 2, rising=False)
    edges = crossings(time, diff)
    edges = edges[edges >= start]
    if edges.size == 0:
        return 0
    stop = edges[0] + window
    count = 0
    for begin, end in zip(edges[:-1], edges[1:]):
        if end > stop:
            break
        inside = (time >= begin) & (time <= end)
        peak = np.ptp(diff[inside]) if inside.any() else 0.0
        square = np.any((sq_rise > begin) & (sq_rise < end)) and np.any((sq_fall > begin) & (sq_fall < end))
        count += bool(square and peak >= 0.8 * 2 * swing)
    return count


def periods(time, diff, start, count):
    edges = crossings(time, diff)
    edges = edges[edges >= start]
    if edges.size < count + 1:
        raise MeasureError(f"only {max(edges.size - 1, 0)} full periods after {start * 1e6:.2f} us, {count} needed")
    return np.diff(edges[: count + 1])


def frequency(time, diff, start, count=10):
    return 1.0 / periods(time, diff, start, count).mean()


def worst_deviation(test, reference):
    """Largest |period - reference mean| over the reference mean, in percent."""
    test = np.asarray(test, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if test.size == 0 or reference.size == 0:
        raise MeasureError("no periods to compare")
    mean = reference.mean()
    return 100.0 * np.max(np.abs(test - mean)) / mean


def slope_nonlinearity(time, diff, start, count, swing):
    """Largest deviation of each ramp from its own line fit over the central 90%, in percent of the swing."""
    worst = 0.0
    ramps = 0
    tops = crossings(time, np.gradient(diff, time), 0.0, rising=False)
    bottoms = crossings(time, np.gradient(diff, time), 0.0, rising=True)
    turns = np.sort(np.concatenate([tops, bottoms]))
    turns = turns[turns >= start]
    for begin, end in zip(turns[:-1], turns[1:]):
        inside = (time >= begin) & (time <= end)
        if inside.sum() < 8:
            continue
        low, high = diff[inside].min(), diff[inside].max()
        if high - low < 0.5 * swing:
            continue
        margin = 0.05 * (high - low)
        central = inside & (diff >= low + margin) & (diff <= high - margin)
        if central.sum() < 6:
            continue
        fit = np.polyfit(time[central], diff[central], 1)
        residual = diff[central] - np.polyval(fit, time[central])
        worst = max(worst, 100.0 * np.max(np.abs(residual)) / (high - low))
        ramps += 1
        if ramps == count:
            break
    if ramps < count:
        raise MeasureError(f"only {ramps} whole ramps after {start * 1e6:.2f} us, {count} needed")
    return worst


def code_spread(codes, frequencies):
    if len(codes) != len(frequencies) or len(codes) < 2:
        raise MeasureError("codes and frequencies do not pair up")
    product = np.asarray(codes, dtype=float) * np.asarray(frequencies, dtype=float)
    return 100.0 * (product.max() - product.min()) / product.mean()


def e_from_codes(low_code, low_freq, high_code, high_freq):
    """E in f = F / (N + E), from two codes."""
    return (high_code * high_freq - low_code * low_freq) / (low_freq - high_freq)


def first_settled_cycle(time, waves, enable, tolerance=0.05, settled=5):
    """End of the first cycle whose period and amplitude lie within tolerance of the last cycles' mean."""
    diff = waves["tri_p"] - waves["tri_n"]
    edges = crossings(time, diff)
    edges = edges[edges > enable]
    if edges.size < settled + 2:
        raise MeasureError("too few cycles after enable to judge start-up")
    spans = np.diff(edges)
    amplitudes = np.array([np.ptp(diff[(time >= a) & (time <= b)]) for a, b in zip(edges[:-1], edges[1:])])
    final_period = spans[-settled:].mean()
    final_amplitude = amplitudes[-settled:].mean()
    good = (np.abs(spans / final_period - 1) <= tolerance) & (np.abs(amplitudes / final_amplitude - 1) <= tolerance)
    for index in range(len(good)):
        if good[index:].all():
            return edges[index + 1] - enable
    raise MeasureError("no cycle settles")


def figure(name, value):
    if value is None or not np.isfinite(value):
        raise MeasureError(f"{name} has no finite value")
    print(f"{name} = {value:.6g}")


def run_dir(args):
    return args.folder or os.environ.get("SIGNOFF_DIR", ".")


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the cicada-ramp benches")
    parser.add_argument("bench")
    parser.add_argument("folder", nargs="?")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--plot")
    args = parser.parse_args(argv)
    folder = run_dir(args)
    wave_names = ["tri_p", "tri_n", "sq"]
    try:
        if args.bench in ("function", "main"):
            time, waves = read_wave(os.path.join(folder, "wave.txt"), wave_names)
            diff = waves["tri_p"] - waves["tri_n"]
            figure("good_cycles", good_cycles(time, waves, SETTLE, 12e-6, 0.3, args.vdd))
            figure("f_mhz", frequency(time, diff, SETTLE) / 1e6)
            if args.plot:
                plot(time, waves, args.plot)
        else:
            raise MeasureError(f"unknown bench {args.bench}")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


def plot(time, waves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    shown = (time >= time[-1] - 3e-6)
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    top.plot(time[shown] * 1e6, waves["tri_p"][shown], label="TRI_P")
    top.plot(time[shown] * 1e6, waves["tri_n"][shown], label="TRI_N")
    top.set_ylabel("V")
    top.legend(loc="upper right")
    bottom.plot(time[shown] * 1e6, waves["sq"][shown], color="k", label="SQ")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right")
    fig.tight_layout()
    fig.savefig(path, dpi=90)


if __name__ == "__main__":
    sys.exit(main())
