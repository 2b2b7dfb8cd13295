import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("model_bench", Path(__file__).parents[1] / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 0.7


# comparator thresholds

def test_threshold_of_an_upper_comparator_in_both_sweep_directions():
    levels = np.arange(0.5135, 0.5375, 0.001)
    asserted = levels > 0.5262
    assert bench.threshold(levels, asserted, above=True) == pytest.approx(0.5260, abs=1e-9)
    assert bench.threshold(levels[::-1], asserted[::-1], above=True) == pytest.approx(0.5260, abs=1e-9)


def test_threshold_of_a_lower_comparator():
    levels = np.arange(0.163, 0.187, 0.0015)
    asserted = levels < 0.1762
    assert bench.threshold(levels, asserted, above=False) == pytest.approx(0.17575, abs=1e-9)
    assert bench.threshold(levels[::-1], asserted[::-1], above=False) == pytest.approx(0.17575, abs=1e-9)


def test_threshold_refuses_the_wrong_sense():
    levels = np.arange(0.163, 0.187, 0.0015)
    with pytest.raises(ValueError, match="wrong way"):
        bench.threshold(levels, levels < 0.1762, above=True)


@pytest.mark.parametrize("asserted", [np.zeros(16, bool), np.arange(16) % 5 == 0])
def test_threshold_needs_exactly_one_turn(asserted):
    with pytest.raises(ValueError, match="turns"):
        bench.threshold(np.linspace(0.16, 0.19, 16), asserted, above=False)


def test_threshold_refuses_garbled_levels():
    levels = np.linspace(0.16, 0.19, 16)
    asserted = levels < 0.175
    with pytest.raises(ValueError):
        bench.threshold(np.where(np.arange(16) == 3, np.nan, levels), asserted, above=False)
    with pytest.raises(ValueError, match="steadily"):
        bench.threshold(np.concatenate([levels[:8], levels[:8]]), asserted, above=False)
    with pytest.raises(ValueError):
        bench.threshold(levels[:10], asserted, above=False)


def clocked_comparator(threshold_v, above, slope=1.5e6, period=1e-9, latency=0.3e-9):
    """Clock, a ramp and an output that settles `latency` after each rising edge to the decision at that edge."""
    t = np.arange(0, 24e-9, 2e-12)
    clock = VDD * (((t - 0.5e-9) % period) < period / 2) * (t >= 0.5e-9)
    level = 0.517 + slope * t
    edges = 0.5e-9 + period * np.arange(24)
    output = np.zeros_like(t)
    for edge in edges:
        decided = (0.517 + slope * edge > threshold_v) == above
        output[t >= edge + latency] = VDD * decided
    return t, clock, level, output


def test_clocked_decisions_read_each_edge_against_its_own_level():
    t, clock, level, output = clocked_comparator(0.5262, above=True)
    levels, asserted = bench.clocked_decisions(t, clock, level, output, VDD)
    found = bench.threshold(levels, asserted, above=True)

    # one edge of skew would move the answer by a whole 1.5 mV step
    assert found == pytest.approx(0.5262, abs=0.76e-3)
    assert levels[0] == pytest.approx(0.517 + 1.5e6 * 0.5e-9, abs=2e-5)


def test_clocked_decisions_need_a_clock():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError, match="clock edges"):
        bench.clocked_decisions(t, np.zeros_like(t), t, t, VDD)


# preset and steering

def test_preset_source_from_two_loads_in_either_order():
    loads = [-8.5e-6, 8.5e-6]
    volts = [0.35 + 8.5e-6 * 1000, 0.35 - 8.5e-6 * 1000]
    assert bench.preset_source(loads, volts) == pytest.approx((0.35, 1000.0), rel=1e-9)
    assert bench.preset_source(loads[::-1], volts[::-1]) == pytest.approx((0.35, 1000.0), rel=1e-9)
    assert bench.preset_source([0.0, 17e-6], [0.36, 0.36 - 17e-6 * 600]) == pytest.approx((0.36, 600.0), rel=1e-9)


@pytest.mark.parametrize("loads, volts", [
    ([5e-6, 5e-6], [0.35, 0.34]),
    ([-5e-6, 5e-6], [0.34, 0.35]),
    ([-5e-6, 5e-6], [0.35, math.nan]),
    ([-5e-6], [0.35]),
])
def test_preset_source_refuses_bad_input(loads, volts):
    with pytest.raises(ValueError):
        bench.preset_source(loads, volts)


def test_steering_currents_remove_the_off_state():
    off = np.array([2e-9, 1e-9, -1e-9])
    up, down = bench.steering_currents(off, off + [16e-6, 17e-6, 15e-6], off - [18e-6, 17e-6, 16e-6])
    assert up == pytest.approx([16e-6, 17e-6, 15e-6], rel=1e-9)
    assert down == pytest.approx([18e-6, 17e-6, 16e-6], rel=1e-9)


def test_steering_currents_refuse_a_swapped_sign():
    off = np.zeros(3)
    with pytest.raises(ValueError, match="source"):
        bench.steering_currents(off, off - 16e-6, off + 16e-6)
    with pytest.raises(ValueError):
        bench.steering_currents(off, off + 16e-6, [0.0, math.inf, 0.0])


# ring

def ring_hertz(codes):
    return 1 / (150e-12 + 1.75e-12 * np.asarray(codes, float))


def test_nearest_band_in_either_order():
    codes = np.array([0, 32, 64, 96, 127])
    # 250 ps falls at code 57.14
    assert bench.nearest_band(codes, ring_hertz(codes), 4e9) == 57
    assert bench.nearest_band(codes[::-1], ring_hertz(codes)[::-1], 4e9) == 57
    assert bench.nearest_band(codes, ring_hertz(codes), 1 / (150e-12 + 1.75e-12 * 90.6)) == 91


def test_nearest_band_clamps_to_the_ends():
    codes = np.array([0, 64, 127])
    assert bench.nearest_band(codes, ring_hertz(codes), 9e9) == 0
    assert bench.nearest_band(codes, ring_hertz(codes), 1e9) == 127


def test_nearest_band_refuses_a_garbled_curve():
    codes = np.array([0, 32, 64, 96, 127])
    hertz = ring_hertz(codes)
    with pytest.raises(ValueError, match="steadily"):
        bench.nearest_band(codes, hertz[[0, 2, 1, 3, 4]], 4e9)
    with pytest.raises(ValueError):
        bench.nearest_band(codes, np.where(codes == 64, np.nan, hertz), 4e9)
    with pytest.raises(ValueError):
        bench.nearest_band(codes[:4], hertz, 4e9)


# charge

def test_line_slope_in_either_order():
    errors = np.array([-3.0, -1.5, 1.5, 3.0]) * 1e-12 - 24e-12
    charges = 0.115e3 * (errors + 24e-12) + 0.01e-15
    assert bench.line_slope(errors, charges) == pytest.approx(0.115e3, rel=1e-9)
    assert bench.line_slope(errors[::-1], charges[::-1]) == pytest.approx(0.115e3, rel=1e-9)


def test_line_slope_refuses_a_falling_or_garbled_charge():
    errors = np.array([-3.0, -1.5, 1.5, 3.0]) * 1e-12
    with pytest.raises(ValueError, match="does not rise"):
        bench.line_slope(errors, -0.1e3 * errors)
    with pytest.raises(ValueError):
        bench.line_slope(errors, [0.0, math.nan, 0.0, 0.0])
    with pytest.raises(ValueError):
        bench.line_slope(np.zeros(4), errors)


def test_stable_zero_is_the_rising_crossing():
    errors = np.linspace(-125e-12, 117e-12, 32)
    charges = 1.5e-15 * np.sin(2 * np.pi * (errors + 24e-12) / 250e-12)
    assert bench.stable_zero(errors, charges) == pytest.approx(-24e-12, abs=0.3e-12)


def test_stable_zero_refuses_two_rising_crossings():
    errors = np.linspace(-125e-12, 117e-12, 32)
    with pytest.raises(ValueError, match="2 times"):
        bench.stable_zero(errors, np.sin(4 * np.pi * (errors + 20e-12) / 250e-12))
    with pytest.raises(ValueError):
        bench.stable_zero(errors[::-1], np.sin(2 * np.pi * errors / 250e-12))


# worst cases

def test_extremes_in_both_orders():
    rows = [{"case": "a", "bandwidth_hz": 6.1e6}, {"case": "b", "bandwidth_hz": 4.2e6}, {"case": "c", "bandwidth_hz": 9.9e6}]
    for order in (rows, rows[::-1]):
        low, high = bench.extremes(order, "bandwidth_hz")
        assert (low["case"], high["case"]) == ("b", "c")


def test_extremes_refuse_missing_values():
    with pytest.raises(ValueError):
        bench.extremes([], "peaking_db")
    with pytest.raises(ValueError):
        bench.extremes([{"peaking_db": 1.0}, {"peaking_db": math.nan}], "peaking_db")
    with pytest.raises(ValueError):
        bench.extremes([{"peaking_db": 1.0}, {"bandwidth_hz": 1.0}], "peaking_db")


def lock(ratio, seconds, gain=1):
    return {"ratio": ratio, "lock_time_s": seconds, "gain": gain, "reason": ""}


def test_slowest_lock_in_both_orders():
    records = [lock(14, 1.2e-6), lock(15, 2.9e-6, 2), lock(16, 0.8e-6)]
    assert bench.slowest_lock(records, (14, 15, 16))["ratio"] == 15
    assert bench.slowest_lock(records[::-1], (14, 15, 16))["ratio"] == 15


@pytest.mark.parametrize("records", [
    [lock(14, 1.2e-6)],
    [lock(14, 1.2e-6), lock(15, None)],
    [lock(14, 1.2e-6), lock(15, math.nan)],
    [lock(14, 1.2e-6), lock(15, 1e-6, gain=None)],
    [lock(14, 1.2e-6), lock(14, 1.3e-6), lock(15, 1e-6)],
])
def test_slowest_lock_refuses_a_missing_figure(records):
    with pytest.raises(ValueError):
        bench.slowest_lock(records, (14, 15))


# decks

def test_instance_follows_the_served_ports(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other vdd vss a\n.ends other\n"
                       ".SUBCKT gm_pump vdd vss hold_p hold_n pump_en\n+ step_up preset zero\nR1 a b 1\n.ends gm_pump\n")
    text = bench.instance(netlist, "gm_pump", "pump", {"vdd", "vss", "hold_p", "hold_n", "pump_en", "preset", "zero"})
    assert text.splitlines() == ["Xpump vdd 0 hold_p hold_n pump_en step_up preset zero gm_pump",
                                 "Rstep_up_tie step_up 0 1k"]
    with pytest.raises(bench.BenchError):
        bench.instance(netlist, "window_comp", "comparator", set())


def test_stepped_levels_change_at_the_segment_ends():
    text = bench.stepped([0.0, 0.7, 0.7, 0.0], [1e-9, 2e-9, 1e-9, 5e-9])
    assert text == "pwl(0 0 1e-09 0 1.02e-09 0.7 4e-09 0.7 4.02e-09 0)"


def test_pump_segments_preset_first_then_each_steering_state():
    segments = bench.pump_segments(VDD)
    names = [name for name, *_ in segments]
    assert names[:2] == ["preset_0", "preset_1"]
    assert names[2:5] == ["off_30", "up_30", "down_30"]
    assert [zero for *_, zero in segments[:2]] == pytest.approx([0.34, 0.36])
    assert segments[3][2] == {"steer_up": 1, "steer_dn": 0}
    assert segments[4][2] == {"steer_up": 0, "steer_dn": 1}
    assert segments[-1][3] == pytest.approx(0.7 * VDD)


# loop filter from its impedance

def filter_impedance(resistance=20e3, c1=9.4e-12, c2=0.24e-12):
    frequencies = np.logspace(3, 12, 91)
    s = 2j * np.pi * frequencies
    return frequencies, (1 + s * resistance * c1) / (s * (c1 + c2) + s * s * resistance * c1 * c2)


def test_filter_values_of_a_known_filter():
    resistance, c1, c2 = bench.filter_values(*filter_impedance())
    assert resistance == pytest.approx(20e3, rel=1e-3)
    assert c1 == pytest.approx(9.4e-12, rel=1e-3)
    assert c2 == pytest.approx(0.24e-12, rel=1e-3)


@pytest.mark.parametrize("values", [(10e3, 9.4e-12, 0.24e-12), (20e3, 4.7e-12, 0.24e-12), (20e3, 9.4e-12, 2.4e-12)])
def test_filter_values_follow_each_element(values):
    assert bench.filter_values(*filter_impedance(*values)) == pytest.approx(values, rel=1e-3)


def test_filter_values_of_garbled_sweeps_raise():
    frequencies, impedance = filter_impedance()
    broken = impedance.copy()
    broken[40] = np.nan
    cases = [(frequencies[:10], impedance[:10]), (frequencies, broken), (frequencies[::-1], impedance),
             (frequencies, np.full(len(frequencies), 5e3 + 0j)), (frequencies, -impedance)]
    for sweep in cases:
        with pytest.raises(bench.BenchError):
            bench.filter_values(*sweep)


def test_spread_is_about_nominal():
    r_factors, c_factors = bench.spread(1.2, 0.85)
    assert [1.2 * f for f in r_factors] == pytest.approx([0.8, 1.0, 1.2])
    assert [0.85 * f for f in c_factors] == pytest.approx([0.85, 1.0, 1.15])


def test_window_curve_keeps_the_window_only():
    vdd = 0.7
    fractions = np.array(bench.TUNING_POINTS)
    ring = {"tuning_vctrl": list(fractions * vdd), "tuning_hertz": list(4e9 + 3e8 * fractions * vdd)}
    volts, hertz = bench.window_curve(ring, vdd)
    assert len(volts) == 9 and volts[0] == pytest.approx(0.25 * vdd) and volts[-1] == pytest.approx(0.75 * vdd)
    assert hertz[0] == pytest.approx(4e9 + 3e8 * 0.25 * vdd)


# quiet currents and the gain code

def test_node_currents_split_the_probes():
    found = {"off_50_a": 3e-9, "off_50_vctrl_a": -1e-9}
    # 1 nA enters vctrl from the cells, so the vctrl probe carries it back, and 2 nA leave zero through the probe
    assert bench.node_currents(found, "off_50") == pytest.approx((2e-9, 1e-9))
    assert bench.node_currents({"off_50_a": -3e-9, "off_50_vctrl_a": 1e-9}, "off_50") == pytest.approx((-2e-9, -1e-9))
    with pytest.raises(bench.SimulationError):
        bench.node_currents({"off_50_a": 3e-9}, "off_50")


def test_quiet_loads_idle_the_other_cells_on_vctrl_and_zero(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt drift_step vdd vss step_up step_dn step_size0 vbias vctrl zero\n.ends\n"
                       ".subckt window_comp vdd vss vctrl clk_cmp rearm trip_low above below\n.ends\n")
    text = bench.quiet_loads(netlist)
    assert "Xdrift_step vdd 0 step_up step_dn step_size0 vbias vctrl zero drift_step" in text
    assert "Rstep_up_tie step_up 0 1k" in text and "Rtrip_low_tie trip_low 0 1k" in text
    assert "Rabove_tie" not in text and "Cw_above above 0 {cwire}" in text
    netlist.write_text(".subckt drift_step vdd vss step_up vbias vctrl zero\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.quiet_loads(netlist)


def test_chosen_codes_follow_the_window_and_the_comparator_offset():
    from model.plant import provisional_plant
    plant = provisional_plant("tt")
    x = {fraction: bench.fit.trip_measure(plant, fraction) for fraction in bench.VCTRL_FRACTIONS}

    # limits just either side of the mid-rail measure split the window between codes 1 and 2
    middle = 64 * x[0.5]
    codes = bench.chosen_codes(plant, (1, round(middle), 1000), offsets=((0.0, 0.0),))
    assert set(codes) == {1, 2}
    assert codes[2]["chosen_at"] == (0.75 if x[0.75] < x[0.25] else 0.25)
    assert bench.chosen_codes(plant, (1, 2, 1000), offsets=((0.0, 0.0),)).keys() == {1}

    # trips moved apart read a higher fine gain and pick the lower code
    wide = 64 * max(x.values()) + 1
    codes = bench.chosen_codes(plant, (1, round(wide), 1000), offsets=((0.0, 0.0), (-0.03, 0.03)))
    assert set(codes) == {1, 2} and codes[1]["offset"] == (-0.03, 0.03)
