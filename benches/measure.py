#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

SETTLE = 16e-6
WINDOW = 12e-6
SWING = 0.25
ENABLE = 0.2e-6
TRIANGLE = ["tri_p", "tri_n", "sq"]
SETTLED = TRIANGLE + ["i_vdd", "a", "b"]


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


def differential(waves):
    return waves["tri_p"] - waves["tri_n"]


def period_edges(time, waves, start, stop=np.inf):
    """Rising zero crossings of TRI_P - TRI_N from start to stop."""
    edges = crossings(time, differential(waves))
    return edges[(edges >= start) & (edges <= stop)]


def good_cycles(time, waves, start, window, swing, vdd):
    """Full cycles in the window that opens at the first rising crossing after start."""
    diff = differential(waves)
    sq_rise = crossings(time, waves["sq"], vdd / 2)
    sq_fall = crossings(time, waves["sq"], vdd / 2, rising=False)
    edges = period_edges(time, waves, start)
    if edges.size == 0:
        return 0
    count = 0
    for begin, end in zip(edges[:-1], edges[1:]):
        if end > edges[0] + window:
            break
        inside = (time >= begin) & (time <= end)
        peak = np.ptp(diff[inside]) if inside.any() else 0.0
        square = np.any((sq_rise > begin) & (sq_rise < end)) and np.any((sq_fall > begin) & (sq_fall < end))
        count += bool(square and peak >= 0.8 * 2 * swing)
    return count


def periods(time, waves, start, count, stop=np.inf):
    edges = period_edges(time, waves, start, stop)
    if edges.size < count + 1:
        raise MeasureError(f"only {max(edges.size - 1, 0)} full periods from {start * 1e6:.2f} us, {count} needed")
    return np.diff(edges[: count + 1])


def frequency(time, waves, start, count=10):
    return 1.0 / periods(time, waves, start, count).mean()


def worst_deviation(test, reference):
    """Largest |period - mean of the reference periods| over that mean, in percent."""
    test = np.asarray(test, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if test.size == 0 or reference.size == 0:
        raise MeasureError("no periods to compare")
    mean = reference.mean()
    return 100.0 * np.max(np.abs(test - mean)) / mean


def ramps(time, waves, start, vdd):
    """Half periods between successive SQ edges from start on."""
    edges = np.sort(np.concatenate([crossings(time, waves["sq"], vdd / 2), crossings(time, waves["sq"], vdd / 2, rising=False)]))
    edges = edges[edges >= start]
    return list(zip(edges[:-1], edges[1:]))


def turning_points(time, diff, waves, begin, end, vdd, guard):
    """Times at which the ramp between two SQ edges starts and turns, and whether TRI_P - TRI_N rises on it."""
    middle = begin + (end - begin) / 2
    first = (time >= begin - guard) & (time <= middle)
    second = (time >= middle) & (time <= end + guard)
    if first.sum() < 4 or second.sum() < 4:
        return None
    rising = waves["sq"][(time >= begin) & (time <= end)].mean() > vdd / 2
    pick = np.argmin if rising else np.argmax
    other = np.argmax if rising else np.argmin
    return time[first][pick(diff[first])], time[second][other(diff[second])], rising


def slope_nonlinearity(time, waves, start, count, vdd, guard=20e-9):
    """Largest deviation of a ramp from its own line over the central 90% of its time, in percent of its swing.

    A ramp runs from the turning point near one SQ edge to the turning point near the next, so
    the comparator's delay neither cuts a ramp short nor adds the turn to it.
    """
    diff = differential(waves)
    worst, done = 0.0, 0
    for begin, end in ramps(time, waves, start, vdd):
        span = turning_points(time, diff, waves, begin, end, vdd, guard)
        if span is None:
            continue
        low_time, high_time, rising = span
        inside = (time >= low_time) & (time <= high_time)
        if inside.sum() < 8:
            continue
        low, high = np.min(diff[inside]), np.max(diff[inside])
        margin = 0.05 * (high_time - low_time)
        central = (time >= low_time + margin) & (time <= high_time - margin)
        if central.sum() < 6:
            continue
        fit = np.polyfit(time[central], diff[central], 1)
        if (fit[0] > 0) != rising:
            raise MeasureError(f"the ramp from {begin * 1e6:.3f} us runs against SQ")
        residual = diff[central] - np.polyval(fit, time[central])
        worst = max(worst, 100.0 * np.max(np.abs(residual)) / (high - low))
        done += 1
        if done == count:
            return worst
    raise MeasureError(f"only {done} whole ramps from {start * 1e6:.2f} us, {count} needed")


def ramp_top(time, waves, start, vdd, count, guard=20e-9):
    """Slope change of TRI_P - TRI_N over the last tenth of each ramp against mid-ramp, in percent, and the least
    V_SD of the ramping node's cascode and of its charge source with the degeneration, at the ramp top.

    The last tenth stops 2% short of the turning point, where the off device starts to conduct. Returns the
    change of largest size with its sign, the mean change, and the two voltages."""
    diff = differential(waves)
    changes, cascode, source = [], [], []
    for begin, end in ramps(time, waves, start, vdd):
        span = turning_points(time, diff, waves, begin, end, vdd, guard)
        if span is None:
            continue
        low_time, high_time, rising = span
        length = high_time - low_time
        slopes = []
        for first, last in ((0.45, 0.55), (0.88, 0.98)):
            inside = (time >= low_time + first * length) & (time <= low_time + last * length)
            if inside.sum() < 4:
                raise MeasureError(f"too few points on the ramp from {begin * 1e6:.3f} us")
            slopes.append(np.polyfit(time[inside], diff[inside], 1)[0])
        if (slopes[0] > 0) != rising:
            raise MeasureError(f"the ramp from {begin * 1e6:.3f} us runs against SQ")
        changes.append(100.0 * (slopes[1] / slopes[0] - 1.0))
        node, drain = ("tri_p", "cx") if rising else ("tri_n", "cy")
        inside = (time >= low_time) & (time <= high_time)
        peak = np.argmax(waves[node][inside])
        cascode.append(waves[drain][inside][peak] - waves[node][inside][peak])
        source.append(waves["vddc"][inside][peak] - waves[drain][inside][peak])
        if len(changes) == count:
            changes = np.array(changes)
            return changes[np.argmax(np.abs(changes))], changes.mean(), min(cascode), min(source)
    raise MeasureError(f"only {len(changes)} whole ramps from {start * 1e6:.2f} us, {count} needed")


def turn_steps(time, waves, start, vdd, count, span=10e-9):
    """Step back of the capacitor voltage at each turn, in volts: the largest excess over the next ramp's own slope within span after the turning point."""
    diff = differential(waves)
    halves = ramps(time, waves, start, vdd)
    steps = []
    for (begin, end), (_, after) in zip(halves[:-1], halves[1:]):
        rising = waves["sq"][(time >= end) & (time <= after)].mean() > vdd / 2
        sign = 1.0 if rising else -1.0
        near = (time >= end - 0.1 * (end - begin)) & (time <= end + 0.1 * (after - end))
        if near.sum() < 3:
            raise MeasureError(f"too few points at the turn near {end * 1e6:.3f} us")
        turn = time[near][np.argmin(sign * diff[near])]
        inside = (time >= turn + 0.3 * (after - end)) & (time <= turn + 0.7 * (after - end))
        if inside.sum() < 4:
            raise MeasureError(f"too few points on the ramp after {end * 1e6:.3f} us")
        slope = sign * np.polyfit(time[inside], diff[inside], 1)[0]
        if slope <= 0:
            raise MeasureError(f"the ramp after {end * 1e6:.3f} us runs against SQ")
        window = (time >= turn) & (time <= turn + span)
        base = diff[time == turn][0]
        steps.append(np.max(sign * (diff[window] - base) - slope * (time[window] - turn)))
        if len(steps) == count:
            return np.array(steps)
    raise MeasureError(f"only {len(steps)} turns from {start * 1e6:.2f} us, {count} needed")


def drain_levels(time, waves, start, vdd):
    """Peak of A and B, and the median level of the high drain during the middle of each ramp."""
    settled = time >= start
    highs = []
    for begin, end in ramps(time, waves, start, vdd):
        middle = (time >= begin + 0.3 * (end - begin)) & (time <= end - 0.3 * (end - begin))
        if middle.sum() < 2:
            continue
        highs.append(np.median(np.maximum(waves["a"][middle], waves["b"][middle])))
    if len(highs) < 4:
        raise MeasureError("fewer than 4 ramps for the drain levels")
    return max(waves["a"][settled].max(), waves["b"][settled].max()), float(np.median(highs))


def code_spread(codes, frequencies):
    if len(codes) != len(frequencies) or len(codes) < 2:
        raise MeasureError("codes and frequencies do not pair up")
    product = np.asarray(codes, dtype=float) * np.asarray(frequencies, dtype=float)
    return 100.0 * (product.max() - product.min()) / product.mean()


def e_from_codes(low_code, low_freq, high_code, high_freq):
    """E in f = F / (N + E), from the frequencies at two codes."""
    if low_freq <= high_freq:
        raise MeasureError("the lower code must run faster")
    return (high_code * high_freq - low_code * low_freq) / (low_freq - high_freq)


def first_settled_cycle(time, waves, enable, tolerance=0.05, settled=5):
    """Time from enable to the end of the first cycle from which every period and amplitude stays within tolerance of the last cycles."""
    diff = differential(waves)
    edges = period_edges(time, waves, enable)
    if edges.size < settled + 2:
        raise MeasureError("too few cycles after enable to judge start-up")
    spans = np.diff(edges)
    amplitudes = np.array([np.ptp(diff[(time >= a) & (time <= b)]) for a, b in zip(edges[:-1], edges[1:])])
    good = (np.abs(spans / spans[-settled:].mean() - 1) <= tolerance) & (np.abs(amplitudes / amplitudes[-settled:].mean() - 1) <= tolerance)
    end = first_lasting(edges, good)
    if end is None:
        raise MeasureError("no cycle settles")
    return end - enable


def first_lasting(edges, good):
    """End of the first period from which every period is good, or None."""
    for index in range(len(good)):
        if good[index:].all():
            return edges[index + 1]
    return None


def mean_power(time, current, vdd, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("no samples in the power window")
    return vdd * abs(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def segment_frequencies(time, waves, segments, skip=2, count=4):
    """Mean frequency in each (begin, end) segment, after skipping the first periods of the segment.

    A segment may carry its own skip and count as (begin, end, skip, count).
    """
    result = []
    for segment in segments:
        begin, end = segment[:2]
        first, many = segment[2:] if len(segment) == 4 else (skip, count)
        edges = period_edges(time, waves, begin, end)
        if edges.size < first + many + 1:
            raise MeasureError(f"only {max(edges.size - 1, 0)} periods between {begin * 1e6:.2f} and {end * 1e6:.2f} us")
        result.append(1.0 / np.diff(edges[first: first + many + 1]).mean())
    return result


def figure(name, value):
    if value is None or not np.isfinite(value):
        raise MeasureError(f"{name} has no finite value")
    print(f"{name} = {value:.6g}")


def wave(folder, name="wave.txt", names=TRIANGLE):
    return read_wave(os.path.join(folder, name), names)


def bench_function(folder, vdd):
    time, waves = wave(folder)
    figure("good_cycles", good_cycles(time, waves, SETTLE, WINDOW, SWING, vdd))
    figure("f_mhz", frequency(time, waves, SETTLE) / 1e6)
    return time, waves


def bench_freq(folder, vdd):
    time, waves = wave(folder, names=SETTLED)
    figure("f_mhz", frequency(time, waves, SETTLE) / 1e6)


def bench_linearity(folder, vdd):
    time, waves = wave(folder, names=SETTLED)
    figure("nonlin_pct", slope_nonlinearity(time, waves, SETTLE, 10, vdd))
    figure("turn_step_mv", 1e3 * turn_steps(time, waves, SETTLE, vdd, 10).max())
    peak, high = drain_levels(time, waves, SETTLE, vdd)
    figure("drain_peak_v", peak)
    figure("drain_high_v", high)


def bench_power(folder, vdd):
    time, waves = wave(folder, names=SETTLED)
    edges = period_edges(time, waves, SETTLE)
    if edges.size < 6:
        raise MeasureError("fewer than 5 periods for the power window")
    figure("total_mw", 1e3 * mean_power(time, waves["i_vdd"], vdd, edges[0], edges[5]))


def frequency_change(folder, first, second, change):
    """Frequencies of two runs of one deck, and their difference over the first, in percent."""
    found = [frequency(*wave(folder, f"wave_{name}.txt"), SETTLE) for name in (first, second)]
    for name, value in zip((first, second), found):
        figure(f"f_{name}_mhz", value / 1e6)
    figure(change, 100.0 * abs(found[1] - found[0]) / found[0])


def bench_supply(folder, vdd):
    frequency_change(folder, "low", "high", "df_pct")


def bench_startup(folder, vdd):
    time, waves = wave(folder)
    figure("first_cycle_us", 1e6 * first_settled_cycle(time, waves, ENABLE))


RIPPLE_NAMES = TRIANGLE + ["a", "b", "supply"]
RIPPLE_ON = 26e-6
KICK_STEP = 0.1
# an edge is single when the supply has been still this long, by which time an earlier kick has fallen to a few percent
KICK_GAP = 90e-9
# two clean half periods aligned at one level differ by several mV in the last few ns before a turn, where the off device turns on
KICK_GUARD = 10e-9
KICK_SHORTEST = 2e-9
KICK_MID = (0.4, 0.6)
KICK_LATE = (5e-9, 40e-9)
KICK_CLASSES = ["rise_mid", "rise_late", "fall_mid", "fall_late"]


def supply_moves(time, supply, stop, tolerance=1e-5):
    """(begin, end, step) of each change of the supply before stop."""
    inside = time < stop
    time, supply = time[inside], supply[inside]
    moving = np.abs(np.diff(supply)) > tolerance
    if not moving.any():
        return []
    starts = np.nonzero(moving & ~np.concatenate([[False], moving[:-1]]))[0]
    ends = np.nonzero(moving & ~np.concatenate([moving[1:], [False]]))[0] + 1
    return [(time[first], time[last], supply[last] - supply[first]) for first, last in zip(starts, ends)]


def half_periods(time, waves, start):
    """(begin, end, drain, node) for each half period between turns of A - B from start: the high drain and the rising timing node."""
    turn = waves["a"] - waves["b"]
    turns = np.sort(np.concatenate([crossings(time, turn), crossings(time, turn, rising=False)]))
    turns = turns[turns >= start]
    halves = []
    for begin, end in zip(turns[:-1], turns[1:]):
        middle = begin + (end - begin) / 2
        drain = "a" if np.interp(middle, time, waves["a"]) > np.interp(middle, time, waves["b"]) else "b"
        early, late = begin + 0.3 * (end - begin), begin + 0.9 * (end - begin)
        rise = {node: np.interp(late, time, waves[node]) - np.interp(early, time, waves[node]) for node in ("tri_p", "tri_n")}
        halves.append((begin, end, drain, max(rise, key=rise.get)))
    return halves


def level_time(time, signal, reference, level, near):
    """Time nearest to near at which signal falls through level on the ramp of the reference half period.

    None for a level below the whole ramp, which the clean half period reaches only past its turn.
    """
    begin, end = reference[:2]
    inside = (time >= begin + 0.2 * (end - begin)) & (time <= end)
    found = crossings(time[inside], signal[inside], level, rising=False)
    if found.size:
        return found[np.argmin(np.abs(found - near))]
    if level < np.min(signal[inside]):
        return None
    raise MeasureError(f"level {level:.4f} V is above the ramp of the clean half period from {begin * 1e6:.4f} us")


def kick_between(time, signal, edge, span, reference, matched):
    """Largest move of signal from edge over span against reference from matched, each taken from its value there."""
    after = time[(time > edge) & (time < edge + span)]
    sample = np.concatenate([[edge], after, [edge + span]])
    moved = np.interp(sample, time, signal) - np.interp(edge, time, signal)
    clean = np.interp(matched + sample - edge, time, reference) - np.interp(matched, time, reference)
    return np.max(np.abs(moved - clean))


def supply_kicks(time, waves, start, stop):
    """Largest move of (on-side drain minus ramping node) after single supply edges, by sign and place, and the floor of the method.

    Each edge is compared with the last clean half period of the same direction, aligned where that
    one passed the level at which the edge found the ramp, up to the next supply move, KICK_GUARD
    before the clean turn, or the cell's own turn if the edge brings it earlier. Its place is read
    against the clean turn. The floor is the same comparison between the reference and the clean
    half period before it.
    """
    moves = supply_moves(time, waves["supply"], stop)
    if not moves:
        raise MeasureError("no supply edges before the ripple")
    halves = half_periods(time, waves, start)
    clean = [half for half in halves if half[1] <= moves[0][0]]
    signals, references = {}, {}
    for direction in {half[2:] for half in halves}:
        same = [half for half in clean if half[2:] == direction]
        if len(same) < 2:
            raise MeasureError(f"fewer than 2 clean half periods with {direction[0].upper()} high before the first supply edge")
        references[direction] = same[-1], same[-2]
        signals[direction] = waves[direction[0]] - waves[direction[1]]
    starts = np.array([move[0] for move in moves])
    kicks = {name: [] for name in KICK_CLASSES}
    floor = 0.0
    for edge, end, step in moves:
        if abs(abs(step) - KICK_STEP) > 0.1 * KICK_STEP or end - edge > 2e-9:
            continue
        earlier = starts[starts < edge]
        if earlier.size and edge - earlier[-1] < KICK_GAP:
            continue
        later = starts[starts > edge]
        following = later[0] if later.size else stop
        half = next((half for half in halves if half[0] <= edge < half[1]), None)
        if half is None:
            continue
        reference, partner = references[half[2:]]
        if edge - half[0] < 0.3 * (reference[1] - reference[0]):
            continue
        signal = signals[half[2:]]
        matched = level_time(time, signal, reference, np.interp(edge, time, signal), reference[0] + edge - half[0])
        if matched is None:
            continue
        clean_turn = edge + reference[1] - matched
        if KICK_MID[0] <= (edge - half[0]) / (clean_turn - half[0]) <= KICK_MID[1]:
            place = "mid"
        elif KICK_LATE[0] <= clean_turn - edge <= KICK_LATE[1]:
            place = "late"
        else:
            continue
        span = min(following - edge, half[1] - edge, reference[1] - KICK_GUARD - matched)
        if span < KICK_SHORTEST:
            continue
        kicks[("rise" if step > 0 else "fall") + "_" + place].append(kick_between(time, signal, edge, span, signal, matched))
        pseudo = partner[0] + edge - half[0]
        again = level_time(time, signal, reference, np.interp(pseudo, time, signal), reference[0] + edge - half[0])
        if again is None:
            continue
        span = min(span, partner[1] - pseudo, reference[1] - KICK_GUARD - again)
        if span >= KICK_SHORTEST:
            floor = max(floor, kick_between(time, signal, pseudo, span, signal, again))
    empty = [name for name, found in kicks.items() if not found]
    if empty:
        counts = ", ".join(f"{name} {len(found)}" for name, found in kicks.items())
        raise MeasureError(f"no single supply edge in class {' and '.join(empty)} (edges per class: {counts}); move or space the edges")
    return {name: max(found) for name, found in kicks.items()}, floor, sum(len(found) for found in kicks.values())


def bench_ripple(folder, vdd):
    """The supply kick is printed when it can be measured; one that cannot is reported and leaves the ripple figures standing."""
    time, waves = wave(folder, names=RIPPLE_NAMES)
    edges = period_edges(time, waves, SETTLE, RIPPLE_ON)
    clean = periods(time, waves, SETTLE, 10, RIPPLE_ON)
    moves = supply_moves(time, waves["supply"], RIPPLE_ON)
    if moves and moves[0][0] <= edges[10]:
        raise MeasureError(f"the supply moves at {moves[0][0] * 1e6:.3f} us, inside the clean periods that end at {edges[10] * 1e6:.3f} us")
    settled = waves["supply"][(time >= SETTLE) & (time < RIPPLE_ON)]
    if abs(settled[-1] - settled[0]) > 1e-4:
        raise MeasureError(f"the supply is {1e3 * (settled[-1] - settled[0]):.1f} mV off its clean level when the ripple starts")
    rippled = []
    for phase in range(4):
        edges = period_edges(time, waves, RIPPLE_ON + 5e-6 * phase, RIPPLE_ON + 5e-6 * (phase + 1))
        if edges.size < 5:
            raise MeasureError(f"only {max(edges.size - 1, 0)} periods at ripple phase {phase}")
        rippled.extend(np.diff(edges))
    figure("clean_period_ns", 1e9 * clean.mean())
    figure("period_dev_pct", worst_deviation(rippled, clean))
    try:
        kicks, floor, count = supply_kicks(time, waves, SETTLE, RIPPLE_ON)
    except MeasureError as error:
        print(f"measure: supply kick: {error}", file=sys.stderr)
        return
    for name, value in kicks.items():
        figure(f"kick_{name}_mv", 1e3 * value)
    figure("kick_mv", 1e3 * max(kicks.values()))
    figure("kick_floor_mv", 1e3 * floor)
    figure("kick_edges", count)


STANDBY_START = 1e-6


def standby_current(time, current, clock, vdd, start, least=8):
    """Mean current drawn from the supply over whole clock periods from start, and the change of that mean from the first half of the periods to the second."""
    edges = crossings(time, clock, vdd / 2)
    edges = edges[edges >= start]
    if edges.size < least + 1:
        raise MeasureError(f"only {max(edges.size - 1, 0)} whole clock periods from {start * 1e6:.2f} us, {least} needed")
    middle = edges[(edges.size - 1) // 2]
    drawn = [-window_mean(time, current, first, last) for first, last in ((edges[0], edges[-1]), (edges[0], middle), (middle, edges[-1]))]
    return drawn[0], drawn[2] - drawn[1]


def bench_standby(folder, vdd):
    time, waves = wave(folder, "standby.txt", ["i_vdd", "clk"])
    drawn, drift = standby_current(time, waves["i_vdd"], waves["clk"], vdd, STANDBY_START)
    if abs(drift) > max(0.01 * abs(drawn), 20e-9):
        raise MeasureError(f"the supply current still moves by {drift * 1e6:.3f} uA between the halves of the window")
    figure("standby_ua", 1e6 * drawn)


CODES = [16, 17, 18, 20, 24, 31, 32, 33, 48, 63, 64]
CODE_SEGMENTS = [(16.0, 18.25), (18.25, 20.5), (20.5, 22.75), (22.75, 25.25), (25.25, 28.25), (28.25, 32.125),
                 (32.125, 36.125), (36.125, 40.25), (40.25, 46.25), (46.25, 54.125), (54.125, 62.125)]
ODD_CODES = [16, 0, 1, 15, 65, 127]
ODD_SEGMENTS = [(16.0, 20.0, 2, 8), (20.0, 24.0, 2, 8), (24.0, 28.0, 2, 8), (28.0, 32.0, 2, 8), (32.0, 40.0, 1, 5), (40.0, 56.0, 1, 4)]


def microseconds(segments):
    return [(1e-6 * segment[0], 1e-6 * segment[1], *segment[2:]) for segment in segments]


def bench_codes(folder, vdd):
    time, waves = wave(folder)
    found = segment_frequencies(time, waves, microseconds(CODE_SEGMENTS))
    for code, value in zip(CODES, found):
        figure(f"f_code{code}_mhz", value / 1e6)
    figure("fn_spread_pct", code_spread(CODES, found))


def bench_e_factor(folder, vdd):
    time, waves = wave(folder)
    low, high = segment_frequencies(time, waves, microseconds([(16.0, 19.0), (19.0, 29.0)]))
    figure("f_code16_mhz", low / 1e6)
    figure("f_code64_mhz", high / 1e6)
    figure("e_units", e_from_codes(16, low, 64, high))


def bench_odd_codes(folder, vdd):
    time, waves = wave(folder)
    found = dict(zip(ODD_CODES, segment_frequencies(time, waves, microseconds(ODD_SEGMENTS))))
    for code, value in found.items():
        figure(f"f_code{code}_mhz", value / 1e6)
    figure("clamp_error_pct", max(100.0 * abs(found[code] / found[16] - 1) for code in (0, 1, 15)))


def bench_duty(folder, vdd):
    frequency_change(folder, "duty40", "duty60", "duty_shift_pct")


WINDOW_NAMES = TRIANGLE + ["a", "b", "vg", "sb", "sc", "fold_left", "fold_right", "cascode_source", "tail",
                             "vdsat_input", "vdsat_tail", "vdsat_cascode_p", "vdsat_cascode_n", "cx", "cy", "vddc"]
WINDOW_SUPPLIES = {"low": 1.62, "high": 1.98}


def half_swing(diff):
    """Half the peak-to-peak of TRI_P - TRI_N, with the outer 0.5% of samples at each end left out."""
    return (np.percentile(diff, 99.5) - np.percentile(diff, 0.5)) / 2


def node_window(time, waves, supply):
    """Ramp top, V_SD of the on device, ramp bottom and half the swing across the capacitor after settling."""
    settled = time >= SETTLE
    top = max(np.percentile(waves["tri_p"][settled], 99.5), np.percentile(waves["tri_n"][settled], 99.5))
    bottom = min(np.percentile(waves["tri_p"][settled], 0.5), np.percentile(waves["tri_n"][settled], 0.5))
    on_drop = []
    for begin, end in ramps(time, waves, SETTLE, supply):
        middle = (time >= begin + 0.2 * (end - begin)) & (time <= end - 0.2 * (end - begin))
        if not middle.any():
            continue
        side = "tri_p" if waves["sq"][middle].mean() < supply / 2 else "tri_n"
        drain = "a" if side == "tri_p" else "b"
        on_drop.append(np.median(waves[side][middle] - waves[drain][middle]))
    if len(on_drop) < 4:
        raise MeasureError("fewer than 4 ramps for the node window")
    return top, min(on_drop), bottom, half_swing(differential(waves)[settled])


def loop_point(time, waves):
    """Mean operating point of the swing loop after settling, and the range of its amplifier there.

    The output reaches from the n cascode's source plus its saturation voltage to the p cascode's
    source less its own. The input common mode may rise until the input pair's V_DS falls to its
    saturation voltage, and fall until the tail's does."""
    settled = time >= SETTLE
    mean = {name: float(np.mean(waves[name][settled])) for name in WINDOW_NAMES[3:]}
    common = (mean["sb"] + mean["sc"]) / 2
    fold = min(mean["fold_left"], mean["fold_right"])
    return {
        "vg": mean["vg"], "sb": mean["sb"], "sc": mean["sc"], "in_cm": common,
        "in_min": common - mean["tail"] + abs(mean["vdsat_tail"]),
        "in_max": common + fold - mean["tail"] - abs(mean["vdsat_input"]),
        "out_min": mean["cascode_source"] + abs(mean["vdsat_cascode_n"]),
        "out_max": mean["fold_right"] - abs(mean["vdsat_cascode_p"]),
    }


def bench_window(folder, vdd):
    runs = {tag: wave(folder, f"wave_{tag}.txt", WINDOW_NAMES) for tag in WINDOW_SUPPLIES}
    time, waves = runs["low"]
    top, vsd_on, bottom, swing = node_window(time, waves, WINDOW_SUPPLIES["low"])
    figure("top_margin_v", WINDOW_SUPPLIES["low"] - top)
    figure("vsd_on_v", vsd_on)
    figure("bottom_v", bottom)
    figure("swing_v", swing)
    figure("swing_high_v", node_window(*runs["high"], WINDOW_SUPPLIES["high"])[3])
    worst, mean, cascode, source = ramp_top(time, waves, SETTLE, WINDOW_SUPPLIES["low"], 8)
    figure("top_slope_pct", worst)
    figure("top_slope_mean_pct", mean)
    figure("cascode_vsd_top_v", cascode)
    figure("source_vsd_top_v", source)

    output_room, input_room = [], []
    for tag in WINDOW_SUPPLIES:
        point = loop_point(*runs[tag])
        for name, value in point.items():
            figure(f"{name}_{tag}_v", value)
        output_room += [point["vg"] - point["out_min"], point["out_max"] - point["vg"]]
        input_room += [point["in_cm"] - point["in_min"], point["in_max"] - point["in_cm"]]
    figure("vg_room_v", min(output_room))
    figure("input_room_v", min(input_room))


MODE_EVENTS = {"code_step_us": (16e-6, 22e-6), "code_back_us": (22e-6, 26e-6), "clk_restart_us": (31e-6, 52e-6), "en_toggle_us": (53e-6, 74e-6)}


def recovery(time, waves, event, stop, tolerance=0.05, settled=3):
    """Time from the event to the end of the first cycle from which every period stays within tolerance of the last periods before stop."""
    edges = period_edges(time, waves, event, stop)
    if edges.size < settled + 2:
        raise MeasureError(f"the ramp did not resume after the event at {event * 1e6:.2f} us")
    spans = np.diff(edges)
    end = first_lasting(edges, np.abs(spans / spans[-settled:].mean() - 1) <= tolerance)
    if end is None:
        raise MeasureError(f"no period settles after the event at {event * 1e6:.2f} us")
    return end - event


def bench_modes(folder, vdd):
    """Each event's figure is printed when it can be measured; one that cannot fails the run after the others are printed."""
    time, waves = wave(folder)
    failed = []
    for name, (event, stop) in MODE_EVENTS.items():
        try:
            figure(name, 1e6 * recovery(time, waves, event, stop))
        except MeasureError as error:
            failed.append(f"{name}: {error}")
    if failed:
        raise MeasureError("; ".join(failed))


def bench_tempco(folder, vdd):
    found = [frequency(*wave(folder, f"wave_{name}.txt"), SETTLE) for name in ("cold", "room", "hot")]
    for name, value in zip(("cold", "room", "hot"), found):
        figure(f"f_{name}_mhz", value / 1e6)
    figure("tc_ppm", 1e6 * (max(found) - min(found)) / found[1] / 165.0)


K_MIRROR = 11
M_REF = 8
F_REF = 3.2e6
DECOMPOSE_SEGMENTS = [(16.0, 19.5, 0, 5), (19.5, 22.5, 2, 8), (22.5, 30.0, 2, 4)]


def read_printed(path, names):
    """Values that a deck printed as "name = value" lines; every name must be there once."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such values file")
    found = {}
    with open(path) as handle:
        for line in handle:
            parts = line.split("=")
            if len(parts) != 2:
                raise MeasureError(f"{path}: unparsed line {line.strip()!r}")
            name = parts[0].strip()
            try:
                value = float(parts[1])
            except ValueError:
                raise MeasureError(f"{path}: {name} is not a number") from None
            if name in found or not np.isfinite(value):
                raise MeasureError(f"{path}: {name} repeated or not finite")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no value for {' '.join(missing)}")
    return [found[name] for name in names]


def decomposition(f32, f16, f64, swing, iref, icharge, cu, vref, vsw, code=32):
    """The four ratios whose product is f / f_ideal at the code, and what the product leaves."""
    if min(iref, icharge, cu, vref, vsw, swing) <= 0:
        raise MeasureError("a current, capacitance or voltage of the decomposition is not positive")
    ideal = K_MIRROR * M_REF * vref * F_REF / (4 * vsw * code)
    terms = {
        "mirror": icharge / (K_MIRROR * iref),
        "vi": iref / (M_REF * cu * vref * F_REF),
        "swing": vsw / swing,
        "fixed": code / (code + e_from_codes(16, f16, 64, f64)),
    }
    terms["other"] = f32 / ideal / np.prod(list(terms.values()))
    return ideal, terms


def bench_decompose(folder, vdd):
    time, waves = wave(folder)
    iref, cu, vref, vsw, xmid, icharge = read_printed(os.path.join(folder, "values.txt"), ["iref", "unit", "vref", "vsw", "mid_ramp", "icharge"])
    f32, f16, f64 = segment_frequencies(time, waves, microseconds(DECOMPOSE_SEGMENTS))
    swing = half_swing(differential(waves)[(time >= 16e-6) & (time <= 19.5e-6)])
    ideal, terms = decomposition(f32, f16, f64, swing, iref, icharge, cu, vref, vsw)
    figure("f_code32_mhz", f32 / 1e6)
    figure("f_ideal_mhz", ideal / 1e6)
    figure("iref_ua", iref * 1e6)
    figure("unit_ff", cu * 1e15)
    figure("mid_ramp_v", xmid)
    for name, value in terms.items():
        figure(f"{name}_ratio", value)
    figure("e_units", e_from_codes(16, f16, 64, f64))


def phase_margin(frequency, gain_db, phase_deg):
    """Unity-gain frequency and phase margin of a loop gain, at its first falling 0 dB crossing."""
    frequency, gain_db, phase_deg = (np.asarray(value, dtype=float) for value in (frequency, gain_db, phase_deg))
    if gain_db[0] <= 0:
        raise MeasureError("the loop gain is below 0 dB at the lowest frequency")
    falls = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if falls.size == 0:
        raise MeasureError("the loop gain never falls through 0 dB")
    index = falls[0]
    share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    unity = np.exp(np.log(frequency[index]) + share * (np.log(frequency[index + 1]) - np.log(frequency[index])))
    phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
    return unity, 180.0 + phase


def bench_stability(folder, vdd):
    frequency, loops = read_wave(os.path.join(folder, "loops.txt"), ["vi_db", "vi_ph", "replica_db", "replica_ph"])
    failed = []
    for name in ("vi", "replica"):
        try:
            unity, margin = phase_margin(frequency, loops[f"{name}_db"], loops[f"{name}_ph"])
        except MeasureError as error:
            failed.append(f"{name} loop: {error}")
            continue
        figure(f"{name}_ugf_khz", unity / 1e3)
        figure(f"{name}_pm_deg", margin)
    if len(failed) == 2:
        raise MeasureError("; ".join(failed))
    for message in failed:
        print(f"measure: {message}", file=sys.stderr)


def read_named(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name without v()."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such waveform file")
    with open(path) as handle:
        header = handle.readline().split()
    if len(header) < 2 or header[0] != "time":
        raise MeasureError(f"{path}: no vector names on the first line")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable waveform ({error})") from None
    if data.shape[0] < 4 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1]} columns under {len(header)} names, or fewer than 4 points")
    if np.any(np.diff(data[:, 0]) < 0) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: time runs backwards or a value is not finite")
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in header]
    return data[:, 0], {name: data[:, index] for index, name in enumerate(names) if index}


def folded_ripple(time, value, start, stop, period=50e-9, bins=200):
    """Peak to peak of the part of value that repeats with the ripple period, averaged over whole periods from start."""
    count = int((stop - start) / period)
    if count < 4:
        raise MeasureError("fewer than 4 ripple periods to fold")
    grid = start + np.arange(count * bins) * (period / bins)
    folded = np.interp(grid, time, value).reshape(count, bins).mean(axis=0)
    return np.ptp(folded)


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"no samples from {start * 1e6:.2f} to {stop * 1e6:.2f} us")
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def edge_kick(time, value, edges, turns, before=6e-9, after=6e-9, guard=30e-9):
    """Largest departure of value from its own line before each edge, within after of the edge.

    Edges within guard of a turn of the cell are skipped, because the turn itself moves the node.
    """
    worst, used = 0.0, 0
    for edge in edges:
        if turns.size and np.min(np.abs(turns - edge)) < guard:
            continue
        early = (time >= edge - before) & (time <= edge - 0.5e-9)
        late = (time >= edge) & (time <= edge + after)
        if early.sum() < 3 or late.sum() < 3:
            continue
        fit = np.polyfit(time[early], value[early], 1)
        worst = max(worst, np.max(np.abs(value[late] - np.polyval(fit, time[late]))))
        used += 1
    if used < 4:
        raise MeasureError(f"only {used} supply edges clear of a turn")
    return worst


RIPPLE_NODES = {"v_ref": "v_ref", "v_sw": "v_sw", "v_cm": "v_cm", "n": "xdut.xvi.n", "m7_gate": "xdut.xvi.gate",
                "iref": "xdut.iref", "gl": "xdut.xcore.gl", "pf": "xdut.xcore.pf", "pg": "xdut.pg", "vg": "xdut.vg", "sb": "xdut.sb",
                "sc": "xdut.sc", "vddc": "xdut.xcore.vddc"}
RIPPLE_START = 23e-6
CLEAN_START = 17e-6


def bench_ripple_paths(folder, vdd):
    time, waves = read_named(os.path.join(folder, "paths.txt"))
    stop = time[-1]
    span = stop - (RIPPLE_START + 1e-6)
    clean = (RIPPLE_START - 0.2e-6 - span, RIPPLE_START - 0.2e-6)
    for label, node in RIPPLE_NODES.items():
        if node not in waves:
            continue
        figure(f"{label}_ripple_mv", 1e3 * folded_ripple(time, waves[node], RIPPLE_START + 1e-6, stop))
        figure(f"{label}_shift_mv", 1e3 * (window_mean(time, waves[node], RIPPLE_START + 1e-6, stop)
                                          - window_mean(time, waves[node], *clean)))
    if "xdut.xcore.vddc" in waves:
        drive = waves["xdut.xcore.vddc"] - waves["xdut.pg"]
        figure("drive_ripple_mv", 1e3 * folded_ripple(time, drive, RIPPLE_START + 1e-6, stop))
        figure("drive_shift_mv", 1e3 * (window_mean(time, drive, RIPPLE_START + 1e-6, stop) - window_mean(time, drive, *clean)))
    turns = crossings(time, waves["xdut.a"] - waves["xdut.b"])
    turns = np.concatenate([turns, crossings(time, waves["xdut.a"] - waves["xdut.b"], rising=False)])
    rises = np.arange(RIPPLE_START, stop - 50e-9, 50e-9)
    edges = np.concatenate([rises, rises + 25e-9])
    figure("kick_x_mv", 1e3 * edge_kick(time, waves["tri_p"], edges, turns))
    figure("kick_y_mv", 1e3 * edge_kick(time, waves["tri_n"], edges, turns))
    drain = np.maximum(waves["xdut.a"], waves["xdut.b"])
    figure("kick_drain_mv", 1e3 * edge_kick(time, drain, edges, turns))
    spans = np.diff(period_edges(time, waves, CLEAN_START, RIPPLE_START))
    if spans.size < 6:
        raise MeasureError(f"only {spans.size} clean periods")
    figure("clean_spread_pct", 100.0 * np.ptp(spans) / spans.mean())


def settled_from(time, waves, enable, tolerance=1e-3, span=5, final=8):
    """Time from enable to the end of the first run of span periods from which every such run's mean stays within tolerance of the last final periods."""
    edges = period_edges(time, waves, enable)
    if edges.size < span + final + 2:
        raise MeasureError("too few periods after enable to judge settling")
    spans = np.diff(edges)
    reference = spans[-final:].mean()
    means = np.convolve(spans, np.ones(span) / span, mode="valid")
    end = first_lasting(edges[span - 1:], np.abs(means / reference - 1) <= tolerance)
    if end is None:
        raise MeasureError("the frequency never stays within tolerance")
    return end - enable


def bench_precharge(folder, vdd):
    time, waves = read_named(os.path.join(folder, "precharge.txt"))
    falls = crossings(time, waves["xdut.pre"], vdd / 2, rising=False)
    rises = crossings(time, waves["xdut.pre"], vdd / 2)
    if rises.size == 0 or falls.size == 0 or falls[0] <= rises[0]:
        raise MeasureError("no one-shot on PRE")
    end = falls[0]
    figure("one_shot_us", 1e6 * (end - rises[0]))
    for label, node in (("pg", "xdut.pg"), ("pf", "xdut.xcore.pf"), ("gl", "xdut.xcore.gl"), ("m7_gate", "xdut.xvi.gate")):
        if node not in waves:
            continue
        settled = window_mean(time, waves[node], time[-1] - 4e-6, time[-1])
        figure(f"{label}_error_mv", 1e3 * (np.interp(end, time, waves[node]) - settled))
    figure("settle_01_us", 1e6 * settled_from(time, waves, ENABLE))


BENCHES = {
    "function": bench_function,
    "freq": bench_freq,
    "linearity": bench_linearity,
    "power": bench_power,
    "supply": bench_supply,
    "startup": bench_startup,
    "ripple": bench_ripple,
    "standby": bench_standby,
    "ripple_paths": bench_ripple_paths,
    "precharge": bench_precharge,
    "codes": bench_codes,
    "e_factor": bench_e_factor,
    "odd_codes": bench_odd_codes,
    "duty": bench_duty,
    "window": bench_window,
    "modes": bench_modes,
    "tempco": bench_tempco,
    "stability": bench_stability,
    "decompose": bench_decompose,
}


def plot(time, waves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    shown = time >= time[-1] - 3e-6
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    top.plot(time[shown] * 1e6, waves["tri_p"][shown], label="TRI_P")
    top.plot(time[shown] * 1e6, waves["tri_n"][shown], label="TRI_N")
    top.plot(time[shown] * 1e6, differential(waves)[shown], label="TRI_P - TRI_N")
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=8)
    bottom.plot(time[shown] * 1e6, waves["sq"][shown], color="k", label="SQ")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right", fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the cicada-ramp benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--plot")
    args = parser.parse_args(argv)
    try:
        result = BENCHES[args.bench](args.folder, args.vdd)
        if args.plot:
            if args.bench != "function":
                raise MeasureError("only the function bench is plotted")
            plot(*result, args.plot)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
