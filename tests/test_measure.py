import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

VDD = 1.8


def triangle(freq, amplitude, stop, step=1e-9, phase=0.0, bow=0.0):
    """Differential triangle of the given peak amplitude, rising through zero at t = phase + k / freq, and its square."""
    time = np.arange(0.0, stop, step)
    cycle = ((time - phase) * freq) % 1.0
    shape = np.where(cycle < 0.25, 4 * cycle, np.where(cycle < 0.75, 2 - 4 * cycle, 4 * cycle - 4))
    shape = shape + bow * np.sin(2 * np.pi * 2 * cycle) ** 2 * np.sign(np.sin(2 * np.pi * cycle))
    diff = amplitude * shape
    rising = (cycle < 0.25) | (cycle >= 0.75)
    waves = {"tri_p": 1.0 + diff / 2, "tri_n": 1.0 - diff / 2, "sq": np.where(rising, VDD, 0.0)}
    return time, waves


def write_wave(path, time, columns):
    data = np.column_stack([item for column in columns for item in (time, column)])
    np.savetxt(path, data)


def test_crossings_rising_and_falling():
    time = np.linspace(0, 1e-6, 10001)
    value = np.sin(2 * np.pi * 2e6 * time)
    rising = measure.crossings(time, value)
    falling = measure.crossings(time, value, rising=False)
    assert np.allclose(rising, [0.5e-6], atol=1e-10)
    assert np.allclose(falling, [0.25e-6, 0.75e-6], atol=1e-10)


def test_frequency_of_known_triangle():
    time, waves = triangle(2.0e6, 0.3, 20e-6, phase=0.1e-6)
    assert measure.frequency(time, waves, 12e-6) == pytest.approx(2.0e6, rel=1e-4)
    time, waves = triangle(1.0e6, 0.3, 20e-6)
    assert measure.frequency(time, waves, 5e-6) == pytest.approx(1.0e6, rel=1e-4)


def test_period_edges_follow_tri_p_minus_tri_n():
    time, waves = triangle(2.0e6, 0.3, 4e-6, phase=0.1e-6)
    swapped = {"tri_p": waves["tri_n"], "tri_n": waves["tri_p"], "sq": waves["sq"]}
    assert measure.period_edges(time, waves, 0)[0] == pytest.approx(0.1e-6, abs=1e-9)
    assert measure.period_edges(time, swapped, 0)[0] == pytest.approx(0.35e-6, abs=1e-9)


def test_too_few_periods_fail():
    time, waves = triangle(2.0e6, 0.3, 14e-6)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, waves, 12e-6)


def test_good_cycles_counts_full_cycles():
    time, waves = triangle(2.0e6, 0.3, 26e-6, phase=0.05e-6)
    assert measure.good_cycles(time, waves, 12e-6, 12e-6, 0.3, VDD) == 24
    time, waves = triangle(1.0e6, 0.3, 26e-6, phase=0.05e-6)
    assert measure.good_cycles(time, waves, 12e-6, 12e-6, 0.3, VDD) == 12


def test_good_cycles_rejects_small_triangle_and_dead_square():
    time, waves = triangle(2.0e6, 0.2, 26e-6)
    assert measure.good_cycles(time, waves, 12e-6, 12e-6, 0.3, VDD) == 0
    time, waves = triangle(2.0e6, 0.3, 26e-6)
    waves["sq"] = np.full_like(time, VDD)
    assert measure.good_cycles(time, waves, 12e-6, 12e-6, 0.3, VDD) == 0


def test_worst_deviation_both_orders():
    reference = [500e-9, 500e-9, 500e-9]
    assert measure.worst_deviation([495e-9, 510e-9], reference) == pytest.approx(2.0)
    assert measure.worst_deviation([510e-9, 495e-9], reference) == pytest.approx(2.0)
    assert measure.worst_deviation([520e-9], [480e-9, 520e-9]) == pytest.approx(4.0)
    with pytest.raises(measure.MeasureError):
        measure.worst_deviation([], reference)


def test_slope_nonlinearity_straight_and_bowed():
    time, waves = triangle(2.0e6, 0.3, 20e-6, step=0.5e-9)
    assert measure.slope_nonlinearity(time, waves, 12e-6, 10, VDD) < 0.05
    time, waves = triangle(2.0e6, 0.3, 20e-6, step=0.5e-9, bow=0.02)
    bowed = measure.slope_nonlinearity(time, waves, 12e-6, 10, VDD)
    assert 0.3 < bowed < 1.5


def test_code_spread_both_orders():
    codes = [16, 32, 64]
    assert measure.code_spread(codes, [4.0e6, 2.0e6, 1.0e6]) == pytest.approx(0.0)
    spread = measure.code_spread(codes, [4.2e6, 2.0e6, 1.0e6])
    assert spread == pytest.approx(100 * 3.2 / (67.2 + 64 + 64) * 3, rel=1e-6)
    assert measure.code_spread(codes[::-1], [1.0e6, 2.0e6, 4.2e6]) == pytest.approx(spread)


def test_e_from_codes_known_answer_and_sign():
    for error in (0.5, -0.3):
        low, high = 64e6 / (16 + error), 64e6 / (64 + error)
        assert measure.e_from_codes(16, low, 64, high) == pytest.approx(error, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.e_from_codes(16, 1e6, 64, 4e6)


def test_first_settled_cycle():
    time, waves = triangle(2.0e6, 0.3, 20e-6, phase=0.0)
    grow = np.clip(time / 6e-6, 0.2, 1.0)
    waves = {name: (1.0 + (value - 1.0) * grow if name != "sq" else value) for name, value in waves.items()}
    settled = measure.first_settled_cycle(time, waves, 0.2e-6)
    assert 5.5e-6 < settled < 7e-6


def test_mean_power():
    time = np.linspace(0, 1e-6, 1001)
    current = -100e-6 * np.ones_like(time)
    assert measure.mean_power(time, current, 1.8, 0, 1e-6) == pytest.approx(180e-6)
    assert measure.mean_power(time, 2 * current, 1.8, 0, 1e-6) == pytest.approx(360e-6)


def test_segment_frequencies_and_recovery():
    time, fast = triangle(4.0e6, 0.3, 20e-6)
    slow = triangle(1.0e6, 0.3, 20e-6)[1]
    waves = {name: np.where(time < 5e-6, fast[name], slow[name]) for name in fast}
    found = measure.segment_frequencies(time, waves, [(0, 5e-6), (5e-6, 20e-6, 2, 10)], skip=1, count=3)
    assert found[0] == pytest.approx(4.0e6, rel=1e-3)
    assert found[1] == pytest.approx(1.0e6, rel=1e-3)
    assert measure.recovery(time, waves, 5e-6, 20e-6) < 2.5e-6


def test_read_wave_rejects_bad_input(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wave(str(tmp_path / "none.txt"), ["tri_p"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 2\n1e-9 x 1e-9 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wave(str(garbled), ["a", "b"])
    short = tmp_path / "short.txt"
    write_wave(short, np.arange(10) * 1e-9, [np.zeros(10)])
    with pytest.raises(measure.MeasureError):
        measure.read_wave(str(short), ["a", "b"])


def test_main_reports_figures_and_fails_on_missing_wave(tmp_path, capsys):
    time, waves = triangle(2.0e6, 0.3, 29.5e-6, step=2e-9)
    write_wave(tmp_path / "wave.txt", time, [waves["tri_p"], waves["tri_n"], waves["sq"]])
    assert measure.main(["function", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "good_cycles = 24" in printed
    assert "f_mhz = 2" in printed
    assert measure.main(["function", str(tmp_path / "missing")]) == 1
    assert "no such waveform file" in capsys.readouterr().err


def two_pole(frequency, gain, first, second):
    loop = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    return 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(1, 8, 561)
    unity, margin = measure.phase_margin(frequency, *two_pole(frequency, 1000.0, 1e3, 1e6))
    fine = np.logspace(5, 7, 20001)
    assert unity == pytest.approx(fine[np.argmin(np.abs(two_pole(fine, 1000.0, 1e3, 1e6)[0]))], rel=0.01)
    expected = 180 - np.degrees(np.arctan(unity / 1e3)) - np.degrees(np.arctan(unity / 1e6))
    assert margin == pytest.approx(expected, abs=0.3)
    assert 45 < margin < 60
    faster = measure.phase_margin(frequency, *two_pole(frequency, 1000.0, 1e3, 10e6))[1]
    assert faster > margin + 20


def test_phase_margin_without_crossing_fails():
    frequency = np.logspace(1, 8, 281)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, *two_pole(frequency, 0.5, 1e3, 1e6))
    gain_db = np.full_like(frequency, 20.0)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, gain_db, np.zeros_like(frequency))


def window_case(folder, drop_a, drop_b, right_low=1.45, right_high=1.75):
    for tag, supply, fold_right in (("low", 1.62, right_low), ("high", 1.98, right_high)):
        time, waves = triangle(2.0e6, 0.3, 24e-6, step=2e-9)
        waves["sq"] = np.where(waves["sq"] > 0, supply, 0.0)
        flat = np.ones_like(time)
        loop = [0.9, 1.27, 1.26, 1.40, fold_right, 0.30, 0.70, 0.05, 0.10, 0.10, 0.05, 1.40, 1.40, 1.58]
        write_wave(folder / f"wave_{tag}.txt", time, [waves["tri_p"], waves["tri_n"], waves["sq"], waves["tri_p"] - drop_a,
                                                      waves["tri_n"] - drop_b] + [value * flat for value in loop])


def window_figures(folder, capsys):
    assert measure.main(["window", str(folder)]) == 0
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))}


def test_window_figures_both_orders(tmp_path, capsys):
    for drop_a, drop_b in ((0.4, 0.3), (0.3, 0.4)):
        window_case(tmp_path, drop_a, drop_b)
        assert measure.main(["window", str(tmp_path)]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
        assert float(printed["vsd_on_v"]) == pytest.approx(0.3, abs=1e-3)
        assert float(printed["swing_v"]) == pytest.approx(0.3, abs=0.01)
        assert float(printed["top_margin_v"]) == pytest.approx(1.62 - 1.15, abs=0.01)
        assert float(printed["bottom_v"]) == pytest.approx(0.85, abs=0.01)


def test_decomposition_of_known_ratios():
    iref, unit, vref, vsw = 1.6e-6, 200e-15, 0.3, 0.3
    ideal = 11 * 8 * vref * 3.2e6 / (4 * vsw * 32)
    f16, f64 = 64e6 / 16.5, 64e6 / 64.5
    fixed = 32 / 32.5
    f32 = ideal * 1.01 * (iref / (8 * unit * vref * 3.2e6)) * (vsw / 0.31) * fixed
    found, terms = measure.decomposition(f32, f16, f64, 0.31, iref, 1.01 * 11 * iref, unit, vref, vsw)
    assert found == pytest.approx(2.2e6)
    assert terms["mirror"] == pytest.approx(1.01)
    assert terms["vi"] == pytest.approx(1.6e-6 / (8 * 200e-15 * 0.3 * 3.2e6))
    assert terms["swing"] == pytest.approx(0.3 / 0.31)
    assert terms["fixed"] == pytest.approx(fixed)
    assert terms["other"] == pytest.approx(1.0)
    _, doubled = measure.decomposition(f32, f16, f64, 0.31, iref, 2.02 * 11 * iref, unit, vref, vsw)
    assert doubled["mirror"] == pytest.approx(2.02)
    assert doubled["other"] == pytest.approx(0.5)


def test_decomposition_refuses_swapped_codes_and_bad_values():
    with pytest.raises(measure.MeasureError):
        measure.decomposition(2e6, 64e6 / 64.5, 64e6 / 16.5, 0.3, 1.6e-6, 16e-6, 200e-15, 0.3, 0.3)
    with pytest.raises(measure.MeasureError):
        measure.decomposition(2e6, 64e6 / 16.5, 64e6 / 64.5, 0.3, -1.6e-6, 16e-6, 200e-15, 0.3, 0.3)


def test_read_named(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("iref = 1.5e-06\nunit = 2.0e-13\n")
    assert measure.read_printed(str(path), ["unit", "iref"]) == [2.0e-13, 1.5e-06]
    with pytest.raises(measure.MeasureError):
        measure.read_printed(str(path), ["iref", "vref"])
    path.write_text("iref = 1.5e-06\nunit 2.0e-13\n")
    with pytest.raises(measure.MeasureError):
        measure.read_printed(str(path), ["iref"])
    path.write_text("iref = 1.5e-06\niref = 1.6e-06\n")
    with pytest.raises(measure.MeasureError):
        measure.read_printed(str(path), ["iref"])
    with pytest.raises(measure.MeasureError):
        measure.read_printed(str(tmp_path / "missing.txt"), ["iref"])


def stepped_triangle(low_step, high_step, amplitude=0.3, slope=2.4e6, stop=24e-6, step=0.5e-9):
    """A triangle between -amplitude and +amplitude whose capacitor voltage steps back by low_step at each minimum and by high_step at each maximum."""
    time = np.arange(0.0, stop, step)
    rise = (2 * amplitude - low_step) / slope
    fall = (2 * amplitude - high_step) / slope
    phase = time % (rise + fall)
    rising = phase < rise
    diff = np.where(rising, -amplitude + low_step + slope * phase, amplitude - high_step - slope * (phase - rise))
    waves = {"tri_p": 1.0 + diff / 2, "tri_n": 1.0 - diff / 2, "sq": np.where(rising, VDD, 0.0)}
    return time, waves


def test_turn_step_of_known_jumps():
    time, waves = stepped_triangle(0.02, 0.02)
    steps = measure.turn_steps(time, waves, 16e-6, VDD, 10)
    assert np.allclose(steps, 0.02, atol=3e-3)
    time, waves = stepped_triangle(0.0, 0.0)
    assert measure.turn_steps(time, waves, 16e-6, VDD, 10).max() < 3e-3


def test_turn_step_worst_in_both_orders():
    for low, high in ((0.01, 0.04), (0.04, 0.01)):
        time, waves = stepped_triangle(low, high)
        assert measure.turn_steps(time, waves, 16e-6, VDD, 10).max() == pytest.approx(0.04, abs=3e-3)


def test_turn_step_needs_enough_turns():
    time, waves = stepped_triangle(0.02, 0.02)
    with pytest.raises(measure.MeasureError):
        measure.turn_steps(time, waves, 16e-6, VDD, 40)


def test_drain_levels_peak_and_high():
    time, waves = stepped_triangle(0.0, 0.0)
    rising = waves["sq"] > VDD / 2
    waves["a"] = np.where(rising, 0.0, 0.5)
    waves["b"] = np.where(rising, 0.55, 0.0)
    waves["b"][np.searchsorted(time, 18.0e-6)] = 1.1
    peak, high = measure.drain_levels(time, waves, 16e-6, VDD)
    assert peak == pytest.approx(1.1)
    assert 0.5 <= high <= 0.55
    waves["a"][np.searchsorted(time, 18.0e-6)] = 1.3
    assert measure.drain_levels(time, waves, 16e-6, VDD)[0] == pytest.approx(1.3)

def test_folded_ripple_keeps_the_ripple_alone():
    time = np.arange(0.0, 8e-6, 0.25e-9)
    value = 5e-3 * np.sin(2 * np.pi * 20e6 * time) + 10e-3 * np.sin(2 * np.pi * 3.2e6 * time) + 20e-3 * np.sin(2 * np.pi * 2e6 * time)
    assert measure.folded_ripple(time, value, 0.0, 5e-6) == pytest.approx(10e-3, rel=0.02)
    with pytest.raises(measure.MeasureError):
        measure.folded_ripple(time, value, 0.0, 0.1e-6)


def test_edge_kick_picks_the_largest_both_orders():
    time = np.arange(0.0, 2e-6, 0.1e-9)
    edges = 0.1e-6 + 50e-9 * np.arange(30)
    for first, second in ((3e-3, 7e-3), (7e-3, 3e-3)):
        value = 1e6 * time * 1e-3
        for index, edge in enumerate(edges):
            late = time >= edge
            value[late] -= (first if index % 2 else second) * np.exp(-(time[late] - edge) / 2e-9)
        assert measure.edge_kick(time, value, edges, np.array([])) == pytest.approx(7e-3, rel=0.05)
    assert measure.edge_kick(time, 1e6 * time * 1e-3, edges, np.array([])) < 1e-6
    with pytest.raises(measure.MeasureError):
        measure.edge_kick(time, value, edges, edges)


NAMED = ["v(vdd)", "v(tri_p)", "v(tri_n)", "v(xdut.a)", "v(xdut.b)", "v(v_ref)", "v(xdut.xvi.gate)"]


def paths_case(folder, shift, kick):
    step = 0.5e-9
    time, waves = triangle(2.0e6, 0.3, 30e-6, step=step, phase=0.07e-6)
    edges = measure.RIPPLE_START + 25e-9 * np.arange(int((30e-6 - measure.RIPPLE_START) / 25e-9))
    bump = np.zeros_like(time)
    for edge in edges:
        late = time >= edge
        bump[late] += kick * np.exp(-(time[late] - edge) / 2e-9)
    rippled = time >= measure.RIPPLE_START
    ref = 0.3 + rippled * (shift + 2e-3 * np.sin(2 * np.pi * 20e6 * time))
    a = np.where(waves["sq"] > VDD / 2, 0.5, 0.1)
    columns = [np.full_like(time, 1.8), waves["tri_p"] + bump, waves["tri_n"], a, 0.6 - a, ref, np.full_like(time, 0.9)]
    with open(folder / "paths.txt", "w") as handle:
        handle.write(" ".join(["time"] + NAMED) + "\n")
        np.savetxt(handle, np.column_stack([time] + columns))


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.strip().splitlines())}


def test_ripple_paths_known_figures_and_sign(tmp_path, capsys):
    for shift in (1e-3, -1e-3):
        paths_case(tmp_path, shift, 4e-3)
        assert measure.main(["ripple_paths", str(tmp_path)]) == 0
        found = figures(capsys.readouterr().out)
        assert found["v_ref_ripple_mv"] == pytest.approx(4.0, rel=0.05)
        assert found["v_ref_shift_mv"] == pytest.approx(1e3 * shift, rel=0.05)
        assert found["m7_gate_ripple_mv"] == pytest.approx(0.0, abs=1e-6)
        assert found["kick_x_mv"] == pytest.approx(4.0, rel=0.1)
        assert found["kick_y_mv"] < 0.1
        assert found["clean_spread_pct"] < 0.1


def test_ripple_paths_rejects_bad_input(tmp_path):
    assert measure.main(["ripple_paths", str(tmp_path)]) == 1
    (tmp_path / "paths.txt").write_text("1 2 3\n4 5 6\n")
    assert measure.main(["ripple_paths", str(tmp_path)]) == 1
    (tmp_path / "paths.txt").write_text("time v(tri_p)\n" + "0 1 2\n" * 5)
    assert measure.main(["ripple_paths", str(tmp_path)]) == 1


import mirror_mc  # noqa: E402


def test_mirror_sigma_known_answer_and_bad_log():
    values = 10.0 * (1 + 0.004 * np.tile([-1.0, 1.0], 50))
    assert mirror_mc.sigma_pct(values) == pytest.approx(0.4 * np.sqrt(100 / 99), rel=1e-6)
    log = "".join(f"i(vx{k}) = {-1.5e-5 * (1 + 0.01 * (-1) ** k):e}\ni(vy{k}) = {1.5e-5:e}\n" for k in range(20))
    x, y = mirror_mc.ratios(log, 20)
    assert x.mean() == pytest.approx(1.5e-5 / mirror_mc.IREF, rel=1e-6)
    assert mirror_mc.worst_sigma(x, y) == mirror_mc.worst_sigma(y, x) == pytest.approx(mirror_mc.sigma_pct(x))
    with pytest.raises(mirror_mc.MonteCarloError):
        mirror_mc.ratios(log, 21)
    with pytest.raises(mirror_mc.MonteCarloError):
        mirror_mc.sigma_pct([1.0, 2.0])


def chirp(stop, tau, error, step=1e-9):
    """Triangle whose frequency approaches 2 MHz as 1 - error exp(-t / tau)."""
    time = np.arange(0.0, stop, step)
    cycles = 2e6 * (time + error * tau * (np.exp(-time / tau) - 1))
    cycle = cycles % 1.0
    shape = np.where(cycle < 0.25, 4 * cycle, np.where(cycle < 0.75, 2 - 4 * cycle, 4 * cycle - 4))
    return time, {"tri_p": 1.0 + 0.15 * shape, "tri_n": 1.0 - 0.15 * shape, "sq": np.zeros_like(time)}


def test_settled_from_known_time_and_sign():
    for error in (0.02, -0.02):
        time, waves = chirp(30e-6, 2e-6, error)
        found = measure.settled_from(time, waves, 0.0)
        assert 6.8e-6 < found < 8.2e-6
    time, waves = chirp(30e-6, 2e-6, 0.2)
    assert 11.5e-6 < measure.settled_from(time, waves, 0.0) < 13.5e-6
    with pytest.raises(measure.MeasureError):
        measure.settled_from(time[:4000], {name: value[:4000] for name, value in waves.items()}, 0.0)

        printed = window_figures(tmp_path, capsys)
        assert printed["vsd_on_v"] == pytest.approx(0.3, abs=1e-3)
        assert printed["swing_v"] == pytest.approx(0.3, abs=0.01)
        assert printed["swing_high_v"] == pytest.approx(0.3, abs=0.01)
        assert printed["top_margin_v"] == pytest.approx(1.62 - 1.15, abs=0.01)
        assert printed["bottom_v"] == pytest.approx(0.85, abs=0.01)


def bent_ramps(rise_factor, fall_factor, stop=24e-6, half=250e-9, step=0.5e-9, swing=0.5):
    """TRI_P - TRI_N whose slope in the last 12% of each rising or falling ramp is the given factor of its slope before."""
    time = np.arange(0.0, stop, step)
    phase = (time % (2 * half)) / half
    rising = phase < 1.0
    within = phase % 1.0
    factor = np.where(within >= 0.88, np.where(rising, rise_factor, fall_factor), 1.0)
    slope = np.where(rising, 1.0, -1.0) * factor * swing / half
    diff = np.concatenate([[0.0], np.cumsum(slope[:-1]) * step]) - swing / 2
    waves = {"tri_p": 1.0 + diff / 2, "tri_n": 1.0 - diff / 2, "sq": np.where(rising, VDD, 0.0),
             "cx": np.full_like(time, 1.40), "cy": np.full_like(time, 1.45), "vddc": np.full_like(time, 1.58)}
    return time, waves


def test_ramp_top_slope_and_headroom():
    time, waves = bent_ramps(0.9, 0.9)
    worst, mean, cascode, source = measure.ramp_top(time, waves, 12e-6, VDD, 8)
    assert worst == pytest.approx(-10.0, abs=1.0)
    assert mean == pytest.approx(-10.0, abs=1.0)
    top = waves["tri_p"][time > 12e-6].max()
    assert cascode == pytest.approx(1.40 - top, abs=0.01)
    assert source == pytest.approx(1.58 - 1.45, abs=1e-6)
    straight = measure.ramp_top(*bent_ramps(1.0, 1.0), 12e-6, VDD, 8)[0]
    assert abs(straight) < 0.5
    for rise, fall in ((0.8, 0.95), (0.95, 0.8)):
        worst, mean = measure.ramp_top(*bent_ramps(rise, fall), 12e-6, VDD, 8)[:2]
        assert worst == pytest.approx(-20.0, abs=2.0)
        assert mean == pytest.approx(-12.5, abs=2.0)
    assert measure.ramp_top(*bent_ramps(1.1, 1.1), 12e-6, VDD, 8)[0] == pytest.approx(10.0, abs=1.0)
    with pytest.raises(measure.MeasureError):
        measure.ramp_top(time, waves, 22e-6, VDD, 8)


def test_window_loop_point(tmp_path, capsys):
    window_case(tmp_path, 0.3, 0.3)
    printed = window_figures(tmp_path, capsys)
    assert printed["vg_low_v"] == pytest.approx(0.9)
    assert printed["in_cm_low_v"] == pytest.approx(1.265)
    assert printed["in_min_low_v"] == pytest.approx(1.265 - 0.70 + 0.10)
    assert printed["in_max_low_v"] == pytest.approx(1.265 + 1.40 - 0.70 - 0.05)
    assert printed["out_min_low_v"] == pytest.approx(0.35)
    assert printed["out_max_low_v"] == pytest.approx(1.35)
    assert printed["out_max_high_v"] == pytest.approx(1.65)
    assert printed["input_room_v"] == pytest.approx(0.6)


def test_window_picks_the_worst_room(tmp_path, capsys):
    for right_low, right_high, room in ((1.45, 1.75, 0.45), (1.75, 1.45, 0.45), (1.25, 1.30, 0.25)):
        window_case(tmp_path, 0.3, 0.3, right_low, right_high)
        assert window_figures(tmp_path, capsys)["vg_room_v"] == pytest.approx(room)


def test_window_missing_or_garbled_run_fails(tmp_path, capsys):
    window_case(tmp_path, 0.3, 0.3)
    os.remove(tmp_path / "wave_high.txt")
    assert measure.main(["window", str(tmp_path)]) == 1
    window_case(tmp_path, 0.3, 0.3)
    data = np.loadtxt(tmp_path / "wave_low.txt")
    np.savetxt(tmp_path / "wave_low.txt", data[:, :10])
    assert measure.main(["window", str(tmp_path)]) == 1


def test_modes_prints_what_it_can_and_fails_on_the_rest(tmp_path, capsys):
    time, fast = triangle(2.0e6, 0.3, 74e-6)
    slow = triangle(1.0e6, 0.3, 74e-6)[1]
    # 1 MHz from the code step on, and no ramp at all after EN toggles
    waves = {name: np.where(time < 16e-6, fast[name], slow[name]) for name in fast}
    for name in ("tri_p", "tri_n"):
        waves[name] = np.where(time >= 52e-6, 1.0, waves[name])
    write_wave(tmp_path / "wave.txt", time, [waves[name] for name in measure.TRIANGLE])
    with pytest.raises(measure.MeasureError, match="en_toggle_us"):
        measure.bench_modes(str(tmp_path), VDD)
    printed = capsys.readouterr().out
    assert "code_step_us" in printed and "clk_restart_us" in printed
    assert "en_toggle_us" not in printed


KICK_CLASSES = ["rise_mid", "rise_late", "fall_mid", "fall_late"]


def kick_case(values, pick=0, stray=0.0, partner_bump=0.0, early=None, first=22.3e-6, last=25.8e-6, gap=101e-9, half=250e-9, turn=15.82e-6):
    """Ramps with single supply edges; each edge kicks the on-side drain by its class's value (the pick-th edge of a class fully, the others by half), other edges by 20 mV.

    stray kicks the off-side drain and the timing node that does not ramp; partner_bump puts a bump
    185 ns after the turn into the clean half period of each direction before the reference; edges
    of the class early turn the cell 3 ns after them.
    """
    time = np.concatenate([np.arange(15.9e-6, 26.2e-6, 0.5e-9), np.arange(26.2e-6, 46.2e-6, 2e-9)])
    edges = first + gap * np.arange(int((last - first) / gap) + 1)
    edges = edges[edges < last - 5e-9]
    classes, turns = [None] * len(edges), [turn]
    while turns[-1] < time[-1]:
        begin = turns[-1]
        end = begin + half
        for index in np.nonzero((edges >= begin) & (edges < end))[0]:
            place = "mid" if 0.4 <= (edges[index] - begin) / half <= 0.6 else "late" if 5e-9 <= end - edges[index] <= 40e-9 else None
            if place:
                classes[index] = ("rise" if index % 2 == 0 else "fall") + "_" + place
            if early and classes[index] == early:
                end = edges[index] + 3e-9
        turns.append(end)
    turns = np.array(turns)
    count = np.searchsorted(turns, time, side="right") - 1
    a_high = count % 2 == 0
    rising = 0.8 + 0.5 * (time - turns[count]) / half
    waves = {"tri_p": np.where(a_high, 1.0, rising), "tri_n": np.where(a_high, rising, 1.0),
             "a": np.where(a_high, 0.57, 0.0), "b": np.where(a_high, 0.0, 0.57)}
    waves["sq"] = np.where(a_high, 0.0, VDD)
    points = [(0.0, 0.0), (first - gap, 0.0), (first - gap + 1e-9, -0.05)]
    for index, edge in enumerate(edges):
        level = 0.05 if index % 2 == 0 else -0.05
        points += [(edge, -level), (edge + 1e-9, level)]
    points += [(last, points[-1][1]), (last + 1e-9, 0.0), (time[-1], 0.0)]
    waves["supply"] = VDD + np.interp(time, *zip(*points))
    for index, (edge, name) in enumerate(zip(edges, classes)):
        members = [other for other, label in enumerate(classes) if label == name]
        if name is None:
            size = 0.02
        else:
            size = values[name] * (1.0 if members.index(index) == (pick if pick == 0 else len(members) - 1) else 0.5)
        after = time >= edge
        shape = np.zeros_like(time)
        shape[after] = np.minimum((time[after] - edge) / 1e-9, 1.0) * np.exp(-np.maximum(time[after] - edge - 3e-9, 0.0) / 5e-9)
        sign = 1.0 if index % 2 == 0 else -1.0
        high = np.interp(edge, time, waves["a"]) > 0.3
        waves["a" if high else "b"] += sign * size * shape
        waves["b" if high else "a"] += sign * stray * shape
        waves["tri_p" if high else "tri_n"] += sign * stray * shape
    if partner_bump:
        clean = np.nonzero(turns[1:] <= first - gap)[0]
        for partner in clean[-4:-2]:
            bump = np.exp(-(((time - turns[partner] - 185e-9) / 2e-9) ** 2))
            waves["a" if partner % 2 == 0 else "b"] += partner_bump * bump
    return time, waves, classes


KICK_VALUES = dict(zip(KICK_CLASSES, [1e-3, 2e-3, 3e-3, 4e-3]))


def test_kick_case_fills_every_class():
    classes = kick_case(KICK_VALUES)[2]
    for name in KICK_CLASSES:
        assert classes.count(name) >= 1


def test_supply_kicks_per_class_both_orders():
    for values in (KICK_VALUES, dict(zip(KICK_CLASSES, [4e-3, 3e-3, 2e-3, 1e-3]))):
        for pick in (0, -1):
            time, waves, _ = kick_case(values, pick=pick)
            kicks, floor, count = measure.supply_kicks(time, waves, measure.SETTLE, measure.RIPPLE_ON)
            for name in KICK_CLASSES:
                assert kicks[name] == pytest.approx(values[name], rel=0.02)
            assert max(kicks.values()) == pytest.approx(4e-3, rel=0.02)
            assert floor < 1e-5
            assert count >= 4


def test_supply_kicks_follow_the_on_side_drain_and_the_ramping_node():
    time, waves, _ = kick_case(KICK_VALUES, stray=9e-3)
    kicks = measure.supply_kicks(time, waves, measure.SETTLE, measure.RIPPLE_ON)[0]
    for name in KICK_CLASSES:
        assert kicks[name] == pytest.approx(KICK_VALUES[name], rel=0.02)
    time, waves, _ = kick_case(KICK_VALUES)
    rising = np.where(waves["a"] > 0.3, "tri_n", "tri_p")
    for node in ("tri_p", "tri_n"):
        waves[node] = waves[node] + np.where(rising == node, waves["a"] + waves["b"] - 0.57, 0.0)
    waves["a"], waves["b"] = np.where(waves["a"] > 0.3, 0.57, 0.0), np.where(waves["b"] > 0.3, 0.57, 0.0)
    kicks = measure.supply_kicks(time, waves, measure.SETTLE, measure.RIPPLE_ON)[0]
    for name in KICK_CLASSES:
        assert kicks[name] == pytest.approx(KICK_VALUES[name], rel=0.02)


def test_supply_kick_floor_from_two_clean_half_periods():
    time, waves, _ = kick_case(KICK_VALUES, partner_bump=1.5e-3)
    kicks, floor, _ = measure.supply_kicks(time, waves, measure.SETTLE, measure.RIPPLE_ON)
    assert floor == pytest.approx(1.5e-3, rel=0.03)
    for name in KICK_CLASSES:
        assert kicks[name] == pytest.approx(KICK_VALUES[name], rel=0.02)


def test_supply_kick_of_an_edge_that_turns_the_cell_counts_to_the_turn():
    time, waves, _ = kick_case(KICK_VALUES, early="fall_late")
    kicks = measure.supply_kicks(time, waves, measure.SETTLE, measure.RIPPLE_ON)[0]
    assert kicks["fall_late"] > 0.1
    for name in KICK_CLASSES[:3]:
        assert kicks[name] == pytest.approx(KICK_VALUES[name], rel=0.02)


def test_supply_kicks_fail_without_edges_or_with_an_empty_class():
    time, waves, _ = kick_case(KICK_VALUES)
    with pytest.raises(measure.MeasureError, match="no supply edges"):
        measure.supply_kicks(time, {**waves, "supply": np.full_like(time, VDD)}, measure.SETTLE, measure.RIPPLE_ON)
    time, waves, classes = kick_case(KICK_VALUES, last=22.55e-6)
    with pytest.raises(measure.MeasureError, match="no single supply edge in class"):
        measure.supply_kicks(time, waves, measure.SETTLE, measure.RIPPLE_ON)


def write_ripple(folder, time, waves):
    write_wave(folder / "wave.txt", time, [waves[name] for name in measure.RIPPLE_NAMES])


def test_ripple_prints_the_kick_and_keeps_its_figures_when_the_kick_fails(tmp_path, capsys):
    time, waves, _ = kick_case(KICK_VALUES)
    write_ripple(tmp_path, time, waves)
    assert measure.main(["ripple", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["period_dev_pct"] < 0.1
    assert found["kick_mv"] == pytest.approx(4.0, rel=0.02)
    assert found["kick_rise_mid_mv"] == pytest.approx(1.0, rel=0.02)
    assert found["kick_floor_mv"] < 0.01
    time, waves, _ = kick_case(KICK_VALUES, last=22.55e-6)
    write_ripple(tmp_path, time, waves)
    assert measure.main(["ripple", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    assert "period_dev_pct" in captured.out and "kick_mv" not in captured.out
    assert "supply kick: no single supply edge in class" in captured.err


def test_ripple_refuses_edges_in_its_clean_periods_or_a_supply_left_off(tmp_path, capsys):
    time, waves, _ = kick_case(KICK_VALUES, first=20.0e-6)
    write_ripple(tmp_path, time, waves)
    assert measure.main(["ripple", str(tmp_path)]) == 1
    assert "inside the clean periods" in capsys.readouterr().err
    time, waves, _ = kick_case(KICK_VALUES)
    waves["supply"] = np.where(time > 25.9e-6, VDD + 0.05, waves["supply"])
    write_ripple(tmp_path, time, waves)
    assert measure.main(["ripple", str(tmp_path)]) == 1
    assert "off its clean level" in capsys.readouterr().err
    write_wave(tmp_path / "wave.txt", time, [waves[name] for name in measure.TRIANGLE])
    assert measure.main(["ripple", str(tmp_path)]) == 1


def standby_case(folder, base, pulse=0.0, drift=0.0, clock=True, stop=4.5e-6):
    time = np.arange(0.0, stop, 0.5e-9)
    period = 1 / 3.2e6
    cycle = (time - 50e-9) % period
    current = -base - pulse * np.exp(-(((cycle - 7e-9) / 2e-9) ** 2)) - drift * np.exp(-time / 2e-6)
    clk = np.where((cycle < period / 2) & (time >= 50e-9), VDD, 0.0) if clock else np.zeros_like(time)
    write_wave(folder / "standby.txt", time, [current, clk])


def test_standby_over_whole_clock_periods(tmp_path, capsys):
    for base, pulse in ((137e-6, 0.0), (137e-6, 1e-3), (5e-6, 2e-3)):
        standby_case(tmp_path, base, pulse)
        assert measure.main(["standby", str(tmp_path)]) == 0
        expected = 1e6 * (base + pulse * 2e-9 * np.sqrt(np.pi) * 3.2e6)
        assert figures(capsys.readouterr().out)["standby_ua"] == pytest.approx(expected, rel=2e-3)
    standby_case(tmp_path, -3e-6)
    assert measure.main(["standby", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["standby_ua"] == pytest.approx(-3.0, rel=2e-3)


def test_standby_fails_unsettled_clockless_or_missing(tmp_path, capsys):
    standby_case(tmp_path, 5e-6, drift=20e-6)
    assert measure.main(["standby", str(tmp_path)]) == 1
    assert "still moves" in capsys.readouterr().err
    standby_case(tmp_path, 5e-6, clock=False)
    assert measure.main(["standby", str(tmp_path)]) == 1
    assert "whole clock periods" in capsys.readouterr().err
    standby_case(tmp_path, 5e-6, stop=3e-6)
    assert measure.main(["standby", str(tmp_path)]) == 1
    (tmp_path / "standby.txt").write_text("0 1e-6 0\n1e-9 2e-6 0\n")
    assert measure.main(["standby", str(tmp_path)]) == 1
    assert measure.main(["standby", str(tmp_path / "none")]) == 1


def test_level_time_on_the_clean_ramp():
    time = np.arange(0.0, 300e-9, 1e-9)
    signal = -0.25 - 2e6 * time
    reference = (0.0, 270e-9)
    assert measure.level_time(time, signal, reference, -0.45, 90e-9) == pytest.approx(100e-9)
    assert measure.level_time(time, signal, reference, -0.8, 0.0) is None
    with pytest.raises(measure.MeasureError):
        measure.level_time(time, signal, reference, -0.2, 0.0)
