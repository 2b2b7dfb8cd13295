import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("ring_bench", Path(__file__).parents[1] / "benches" / "ring.py")
ring = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ring)

CODES = np.arange(128)


def linear_curves(top=6e9, step=20e6, span=30e6):
    """Frequency falling by `step` a code, with a fine span of `span` at every code."""
    low = top - step * CODES
    return low, low + span


# tuning figures

def test_linear_curve_gives_known_overlap():
    low, high = linear_curves()
    figures = ring.tuning_figures(low, high)
    assert figures["overlap_steps"] == pytest.approx(0.5)
    assert figures["low_ghz"] == pytest.approx((6e9 - 20e6 * 127) / 1e9)
    assert figures["high_ghz"] == pytest.approx(6.03)
    assert figures["largest_step_pct"] == pytest.approx(100 * 20e6 / (6e9 - 20e6 * 126 + 15e6))
    assert figures["fine_span_pct"] == pytest.approx(100 * 30e6 / 6.015e9)


def test_big_carry_step_sets_the_overlap():
    low, high = linear_curves()
    low[64:] -= 40e6
    high[64:] -= 40e6
    figures = ring.tuning_figures(low, high)

    # a step of 60 MHz against a span of 30 MHz leaves a gap of half a step
    assert figures["overlap_steps"] == pytest.approx(-0.5)
    assert figures["overlap_code"] == 63


def test_worst_pair_found_at_either_end_and_in_either_order():
    low, high = linear_curves()
    for carry in (1, 126):
        shifted_low, shifted_high = low.copy(), high.copy()
        shifted_low[carry:] -= 10e6
        shifted_high[carry:] -= 10e6
        expected = (30e6 - 30e6) / 30e6
        assert ring.tuning_figures(shifted_low, shifted_high)["overlap_steps"] == pytest.approx(expected, abs=1e-12)
        assert ring.tuning_figures(shifted_high, shifted_low)["overlap_steps"] == pytest.approx(expected, abs=1e-12)
        assert ring.tuning_figures(shifted_low[::-1], shifted_high[::-1])["overlap_steps"] == pytest.approx(expected, abs=1e-12)


def test_range_takes_the_extremes_in_either_order():
    low, high = linear_curves()
    forward = ring.tuning_figures(low, high)
    backward = ring.tuning_figures(high[::-1], low[::-1])
    assert backward["low_ghz"] == pytest.approx(forward["low_ghz"])
    assert backward["high_ghz"] == pytest.approx(forward["high_ghz"])


@pytest.mark.parametrize("low, high", [
    ([], []),
    ([4e9], [4.1e9]),
    ([4e9, np.nan], [4.1e9, 4.0e9]),
    ([4e9, 3.9e9], [4.1e9]),
    ([4e9, 0.0], [4.1e9, 4.0e9]),
])
def test_missing_or_garbled_curves_raise(low, high):
    with pytest.raises(ValueError):
        ring.tuning_figures(low, high)


def test_period_bow_of_a_known_curve():
    period = 150e-12 + 1.75e-12 * CODES + 2e-15 * CODES * (127 - CODES)
    frequency = 1 / period
    expected = np.max(100 * 2e-15 * CODES * (127 - CODES) / period)
    assert ring.period_bow(frequency, frequency) == pytest.approx(expected, rel=1e-6)
    assert ring.period_bow(frequency[::-1], frequency[::-1]) == pytest.approx(expected, rel=1e-6)
    straight = 1 / (150e-12 + 1.75e-12 * CODES)
    assert ring.period_bow(straight, straight) == pytest.approx(0, abs=1e-9)


def test_period_bow_of_garbled_curves_raises():
    with pytest.raises(ValueError):
        ring.period_bow([4e9, 3.9e9], [4e9, 3.9e9])
    with pytest.raises(ValueError):
        ring.period_bow([4e9, np.nan, 3.8e9], [4e9, 3.9e9, 3.8e9])


# frequency in a window

def test_window_frequency_of_a_known_signal():
    t = np.arange(0, 3e-9, 0.5e-12)
    four = np.sin(2 * np.pi * 4e9 * t) + 0.3
    found = ring.window_frequencies(t, four, [(0.2e-9, 1.2e-9), (1.5e-9, 2.9e-9)])

    # the offset skews the duty cycle, which full periods cancel
    assert found == pytest.approx([4e9, 4e9], rel=1e-5)


def test_window_frequency_follows_a_step():
    t = np.arange(0, 4e-9, 0.5e-12)
    phase = 2 * np.pi * np.where(t < 2e-9, 5e9 * t, 5e9 * 2e-9 + 2.5e9 * (t - 2e-9))
    found = ring.window_frequencies(t, np.sin(phase), [(0.1e-9, 1.9e-9), (2.1e-9, 3.9e-9)])
    assert found == pytest.approx([5e9, 2.5e9], rel=1e-5)


def test_window_with_too_few_crossings_raises():
    t = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(ValueError):
        ring.window_frequencies(t, np.sin(2 * np.pi * 1e9 * t), [(0.1e-9, 1.0e-9)])
    with pytest.raises(ValueError):
        ring.window_frequencies(t, np.full_like(t, np.nan), [(0.1e-9, 1.9e-9)])


# lock setting

def test_lock_setting_interpolates_the_known_point():
    vctrl = np.array([0.175, 0.2625, 0.35, 0.4375, 0.525])
    frequency = 3.95e9 + 0.3e9 * (vctrl - 0.175)
    assert ring.lock_setting(vctrl, frequency) == pytest.approx(0.175 + 0.05 / 0.3)
    assert ring.lock_setting(vctrl[::-1], frequency[::-1]) == pytest.approx(0.175 + 0.05 / 0.3)


def test_lock_setting_out_of_reach_or_reversed_raises():
    vctrl = np.array([0.175, 0.35, 0.525])
    with pytest.raises(ValueError):
        ring.lock_setting(vctrl, [4.1e9, 4.2e9, 4.3e9])
    with pytest.raises(ValueError):
        ring.lock_setting(vctrl, [4.1e9, 4.0e9, 3.9e9])
    with pytest.raises(ValueError):
        ring.lock_setting(vctrl, [3.9e9, np.nan, 4.1e9])


# schedule

def test_chunks_cover_every_code_once_in_order():
    parts = ring.balanced_chunks(list(range(128)), 4)
    assert len(parts) == 4
    assert [code for part in parts for code in part] == list(range(128))


def test_band_sources_hold_each_code_in_its_window():
    steps = ring.schedule([63, 64], [0.25, 0.25])
    text = ring.sources(steps, 0.7)
    change = steps[1][2]
    bit6 = next(line for line in text.splitlines() if line.startswith("Vband6 "))
    bit0 = next(line for line in text.splitlines() if line.startswith("Vband0 "))
    lead = change - ring.DRIVE_LEAD
    assert f"{lead:.4e} 0 {lead + ring.EDGE:.4e} 0.7" in bit6
    assert f"{lead:.4e} 0.7 {lead + ring.EDGE:.4e} 0" in bit0
    assert "band_in6_source band_in6" in text and " band6 " not in text


def test_fine_control_changes_at_the_step_without_the_band_lead():
    steps = ring.schedule([40, 40], [0.25, 0.75])
    text = ring.sources(steps, 0.7)
    change = steps[1][2]
    vctrl = next(line for line in text.splitlines() if line.startswith("Vvctrl "))
    assert f"{change:.4e} 0.175 {change + ring.EDGE:.4e} 0.525" in vctrl


# local fine gain

WINDOW = np.array([0.25 + 0.0625 * n for n in range(9)]) * 0.7


def test_local_kvco_of_a_straight_line():
    frequency = 3.95e9 + 300e6 * (WINDOW - WINDOW[0])
    least, greatest, ratio = ring.local_kvco(WINDOW, frequency)
    assert least == pytest.approx(300e6)
    assert greatest == pytest.approx(300e6)
    assert ratio == pytest.approx(1.0)


@pytest.mark.parametrize("rising", [True, False])
def test_local_kvco_of_a_bent_curve_in_either_order(rising):
    # slopes of 200 and 500 MHz/V, the steep half first or last
    slopes = np.where(np.arange(8) < 4, 200e6, 500e6)
    if not rising:
        slopes = slopes[::-1]
    frequency = 3.9e9 + np.concatenate([[0], np.cumsum(slopes * np.diff(WINDOW))])
    for vctrl, curve in ((WINDOW, frequency), (WINDOW[::-1], frequency[::-1])):
        least, greatest, ratio = ring.local_kvco(vctrl, curve)
        assert least == pytest.approx(200e6)
        assert greatest == pytest.approx(500e6)
        assert ratio == pytest.approx(2.5)


def test_local_kvco_finds_one_dead_step():
    frequency = 3.95e9 + 300e6 * (WINDOW - WINDOW[0])
    frequency[1:] -= 0.9 * 300e6 * (WINDOW[1] - WINDOW[0])
    least, greatest, ratio = ring.local_kvco(WINDOW, frequency)
    assert least == pytest.approx(30e6)
    assert greatest == pytest.approx(300e6)
    assert ratio == pytest.approx(10.0)


@pytest.mark.parametrize("vctrl, frequency", [
    (WINDOW, 4e9 + 1e8 * np.sin(12 * WINDOW)),
    (WINDOW, np.full(9, 4e9)),
    (WINDOW, 4.1e9 - 300e6 * WINDOW),
    (WINDOW, np.where(np.arange(9) == 4, np.nan, 4e9 + 3e8 * WINDOW)),
    (WINDOW, 4e9 + 3e8 * WINDOW[:8]),
    (WINDOW[:2], [4.0e9, 4.01e9]),
    (np.repeat(WINDOW[:3], 3), 4e9 + 3e8 * np.arange(9)),
    (WINDOW, np.zeros(9)),
])
def test_local_kvco_of_a_garbled_curve_raises(vctrl, frequency):
    with pytest.raises(ValueError):
        ring.local_kvco(vctrl, frequency)


# points measured for other benches

def test_points_outside_the_codes_or_the_supply_raise(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    for points in ([], [(128, 0.5)], [(-1, 0.5)], [(57, 1.2)], [(57, -0.1)]):
        with pytest.raises(ValueError):
            ring.measure_points(header, tmp_path / "cells.spice", tmp_path, points)


def test_point_runs_keep_every_point_once_in_order():
    codes = [0, 127, 32, 64, 96] + [57] * 9
    parts = ring.balanced_parts(codes, 2, ring.POINT_PERIODS)
    assert len(parts) == 2
    assert [index for part in parts for index in part] == list(range(len(codes)))


# windows from the corner's own ring

def test_corner_scale_takes_the_slower_end_in_either_order():
    line = np.array([ring.period_allowance(code, 1.0) for code in (127, 0)])
    slow_end = 1 / (line * [1.30, 1.20])
    slow_start = 1 / (line * [1.20, 1.30])
    assert ring.corner_scale((127, 0), slow_end) == pytest.approx(ring.MARGIN * 1.30)
    assert ring.corner_scale((127, 0), slow_start) == pytest.approx(ring.MARGIN * 1.30)
    assert ring.corner_scale((0, 127), slow_end[::-1]) == pytest.approx(ring.MARGIN * 1.30)


def test_typical_ring_gets_shorter_windows_than_the_slow_corner():
    # the ring at tt, 25% of supply: 1.942 GHz at code 127, about 6.6 GHz at code 0
    scale = ring.corner_scale((127, 0), (1.942e9, 6.6e9))
    assert scale == pytest.approx(ring.MARGIN / (1.942e9 * ring.period_allowance(127, 1.0)), rel=1e-9)
    assert 1.05 < scale < 1.2
    steps = ring.schedule([127], [0.25], scale=scale)
    code, fraction, change, start, stop = steps[0]
    assert (stop - start) * 1.942e9 == pytest.approx(ring.WINDOW_PERIODS * ring.MARGIN, rel=1e-9)
    assert ring.schedule([127], [0.25])[0][4] - ring.schedule([127], [0.25])[0][3] == pytest.approx(
        ring.WINDOW_PERIODS * ring.SLOW_SCALE * ring.period_allowance(127, 1.0))


@pytest.mark.parametrize("codes, frequencies", [
    ((127, 0), (2.6e9,)),
    ((), ()),
    ((127, 0), (2.6e9, np.nan)),
    ((127, 0), (2.6e9, 0.0)),
    ((127, 0), (2.6e9, -6e9)),
])
def test_corner_scale_of_a_garbled_probe_raises(codes, frequencies):
    with pytest.raises(ValueError):
        ring.corner_scale(codes, frequencies)


# supply power over whole periods

def test_whole_period_average_of_a_known_current():
    t = np.arange(0, 3e-9, 0.5e-12)
    diff = np.sin(2 * np.pi * 4e9 * t)
    current = -1e-3 * (1 + 0.9 * np.cos(2 * np.pi * 4e9 * t + 0.3))
    average = ring.whole_period_average(t, diff, current, 0.1e-9, 1.17e-9)
    assert average == pytest.approx(-1e-3, rel=1e-5)

    # the plain mean over the same part-period window is off by several percent
    inside = (t >= 0.1e-9) & (t <= 1.17e-9)
    assert abs(np.mean(current[inside]) / -1e-3 - 1) > 0.02


def test_whole_period_average_follows_the_level_and_sign():
    t = np.arange(0, 3e-9, 0.5e-12)
    diff = np.sin(2 * np.pi * 5e9 * t)
    assert ring.whole_period_average(t, diff, np.full_like(t, 2e-3), 0.05e-9, 2.9e-9) == pytest.approx(2e-3)
    assert ring.whole_period_average(t, diff, np.full_like(t, -0.5e-3), 0.05e-9, 2.9e-9) == pytest.approx(-0.5e-3)


def test_whole_period_average_of_a_garbled_window_raises():
    t = np.arange(0, 3e-9, 0.5e-12)
    diff = np.sin(2 * np.pi * 4e9 * t)
    with pytest.raises(ValueError):
        ring.whole_period_average(t, diff, np.full_like(t, 1e-3), 1.0e-9, 1.2e-9)
    current = np.full_like(t, 1e-3)
    current[1000] = np.nan
    with pytest.raises(ValueError):
        ring.whole_period_average(t, diff, current, 0.1e-9, 2.9e-9)


def test_simulate_reads_frequencies_and_whole_period_power(tmp_path, monkeypatch):
    steps = ring.schedule([59, 59], [0.25, 0.75], ring.POINT_PERIODS, 1.1)
    window = steps[1][3:5]
    written = {}

    def fake_run(text, folder, name, timeout):
        written["deck"] = text
        t = np.arange(0, steps[-1][4] + 0.1e-9, 0.5e-12)
        diff = np.sin(2 * np.pi * np.where(t < steps[1][2], 3.9e9 * t, 3.9e9 * steps[1][2] + 4.1e9 * (t - steps[1][2])))
        ripple = 1 + 0.9 * np.cos(2 * np.pi * 4.1e9 * t)
        rows = np.column_stack([t, diff, -2e-3 * ripple, -0.1e-3 * ripple, -0.4e-3 * ripple])
        Path(folder).mkdir(parents=True, exist_ok=True)
        np.savetxt(Path(folder) / f"{name}.txt", rows)
        return "clk_out_top = 0.7\n"

    monkeypatch.setattr(ring, "run", fake_run)
    (tmp_path / "n.spice").write_text(".subckt ring vdd vss\n.ends\n")
    frequencies, found = ring.simulate("fine", steps, 0.7, tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, window)
    assert "wrdata fine.txt v(p0)-v(p4) i(vring) i(vtaps) i(voutbuf)" in written["deck"]
    assert "Vband6 " in written["deck"] and "avg i(" not in written["deck"]
    assert frequencies == pytest.approx([3.9e9, 4.1e9], rel=1e-4)
    assert found["ring_current"] == pytest.approx(-2e-3, rel=1e-4)
    assert found["outbuf_current"] == pytest.approx(-0.4e-3, rel=1e-4)
    assert found["clk_out_top"] == pytest.approx(0.7)


# carry steps

def carry_curves(extra):
    """Tuning curves whose period grows 2 ps a code, with extra ps added at the carry into each bit."""
    period = 150e-12 + 2e-12 * np.arange(ring.CODES)
    for bit, more in extra.items():
        period[2 ** bit:] += more
    frequency = 1 / period
    return frequency * 0.99, frequency * 1.01


def test_carry_steps_of_a_straight_band_are_one():
    least, greatest = ring.carry_steps(*carry_curves({}))
    assert least == pytest.approx(1.0, rel=1e-3)
    assert greatest == pytest.approx(1.0, rel=1e-3)


def test_carry_steps_find_a_long_and_a_short_carry():
    # 63 to 64 takes 3 steps' worth and 31 to 32 none; the mean step grows by 2 ps over 127 codes
    least, greatest = ring.carry_steps(*carry_curves({6: 4e-12, 5: -2e-12}))
    mean = (2e-12 * 127 + 2e-12) / 127
    assert greatest == pytest.approx(6e-12 / mean, rel=1e-3)
    assert least == pytest.approx(0.0, abs=1e-3)


def test_carry_steps_refuse_a_short_or_falling_curve():
    low, high = carry_curves({})
    with pytest.raises(ValueError):
        ring.carry_steps(low[:100], high[:100])
    with pytest.raises(ValueError):
        ring.carry_steps(low[::-1], high[::-1])


# settling after a change of code

def test_settle_waits_longer_when_a_unit_turns_off():
    assert ring.settle_time(None, 5) == ring.START
    assert ring.settle_time(62, 63) == ring.SETTLE
    assert ring.settle_time(63, 64) == ring.SETTLE_OFF
    assert ring.settle_time(64, 63) == ring.SETTLE_OFF
    assert ring.settle_time(40, 40) == ring.SETTLE
    assert ring.SETTLE_OFF > ring.SETTLE


def test_schedule_gives_each_step_its_own_wait():
    steps = ring.schedule([62, 63, 64], [0.5, 0.5, 0.5])
    waits = [start - change for _, _, change, start, _ in steps]
    assert waits == pytest.approx([ring.START, ring.SETTLE, ring.SETTLE_OFF])
