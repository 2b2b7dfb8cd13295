import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
SPEC = importlib.util.spec_from_file_location("sspd", BENCHES / "sspd.py")
sspd = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sspd)

VDD = 0.7


def trapezoid(t, starts, width, edge):
    """Rail-to-rail pulses of the given width at vdd/2, with linear edges of `edge` seconds 0 to 100%."""
    v = np.zeros_like(t)
    for start in starts:
        rise = np.clip((t - start + edge / 2) / edge, 0, 1)
        fall = np.clip((t - start - width + edge / 2) / edge, 0, 1)
        v = np.maximum(v, VDD * (rise - fall))
    return v


def detector_points(slope_mv_ps, tp, gm, zero_ps, offset_fc=0.0):
    """Charge points of an ideal sampler and pump whose held differential clips at the rails."""
    points = []
    for error in np.arange(-125.0, 125.0, 2.5):
        held = np.clip(-slope_mv_ps * (error - zero_ps), -700, 700) * 1e-3
        charge = np.clip(-gm * held * tp + offset_fc * 1e-15, -1.6e-15, 1.6e-15)
        points.append({"error_s": error * 1e-12, "charge_c": charge, "held_v": held, "pulse_s": tp, "gap_s": 8e-12})
    return points


def test_window_charge_known_pulses():
    t = np.linspace(0, 4e-9, 4001)
    current = np.where((t > 1.2e-9) & (t < 1.3e-9), 2e-6, 0.0) - np.where((t > 3.2e-9) & (t < 3.25e-9), 4e-6, 0.0)
    charge = sspd.window_charge(t, current, [1e-9, 2e-9, 3e-9, 4e-9])
    assert charge == pytest.approx([2e-16, 0.0, -2e-16], abs=3e-18)


def test_window_charge_rejects_bad_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        sspd.window_charge(t, np.zeros(10), [0, 1e-9])
    with pytest.raises(ValueError):
        sspd.window_charge(t, np.full(11, np.nan), [0, 1e-9])
    with pytest.raises(ValueError):
        sspd.window_charge(t, np.zeros(11), [0, 2e-9])
    with pytest.raises(ValueError):
        sspd.window_charge(t, np.zeros(11), [0.5e-9])


@pytest.mark.parametrize("late_ps", [10.0, -37.0])
def test_timing_error_from_an_early_ring_cycle(late_ps):
    t = np.arange(0, 1.2e-9, 0.2e-12)
    track = trapezoid(t, [0.5e-9], 80e-12, 5e-12)
    instant = 0.58e-9

    # the crossing is read a whole number of periods before the reference edge
    crossing = instant + late_ps * 1e-12 - 2 * sspd.TRING
    tap_p = VDD / 2 * (1 + np.sin(2 * np.pi * (t - crossing) / sspd.TRING))
    found, error = sspd.timing_error(t, track, tap_p, VDD - tap_p, VDD, sspd.TRING, 0.45e-9)
    assert found == pytest.approx(instant, abs=0.3e-12)
    assert error * 1e12 == pytest.approx(late_ps, abs=0.3)


def test_timing_error_needs_one_instant_and_taps():
    t = np.linspace(0, 2e-9, 2001)
    track = trapezoid(t, [0.5e-9, 1.5e-9], 80e-12, 5e-12)
    tap_p = VDD / 2 * (1 + np.sin(2 * np.pi * t / sspd.TRING))
    with pytest.raises(ValueError):
        sspd.timing_error(t, track, tap_p, VDD - tap_p, VDD, sspd.TRING, 0.45e-9)
    one = trapezoid(t, [0.5e-9], 80e-12, 5e-12)
    with pytest.raises(ValueError):
        sspd.timing_error(t, one, np.zeros_like(t), np.zeros_like(t), VDD, sspd.TRING, 0.45e-9)


def test_zero_crossings_and_slope():
    x = np.arange(-20.0, 21.0, 2.5)
    y = -40.0 * (x - 3.0)
    assert sspd.falling_zero(x, y) == pytest.approx(3.0)
    assert sspd.falling_zero(x[::-1], y[::-1]) == pytest.approx(3.0)
    assert sspd.rising_zero(x, -y) == pytest.approx(3.0)
    assert sspd.local_slope(x, y, 3.0, 5.0) == pytest.approx(-40.0)
    with pytest.raises(ValueError):
        sspd.rising_zero(x, y)
    with pytest.raises(ValueError):
        sspd.falling_zero(x, np.abs(y) + 1)
    with pytest.raises(ValueError):
        sspd.local_slope(x, y, 100.0, 1.0)


def test_pump_zero_takes_the_rising_crossing():
    # a whole period holds a rising and a falling crossing of the charge
    errors = np.arange(-125.0, 130.0, 10.0)
    charges = np.sin(2 * np.pi * (errors + 4.0) / 250.0)
    assert sspd.pump_zero(errors, charges) == pytest.approx(-4.0, abs=0.2)
    assert sspd.pump_zero(errors, -charges) == pytest.approx(121.0, abs=0.5)


def test_linear_range_of_a_clipped_line_in_both_orders():
    x = np.arange(-30.0, 31.0, 1.0)
    y = np.clip(0.1 * (x - 2.0), -1.0, 0.5)
    reach, slope = sspd.linear_range(x, y, 2.0)
    # the upper clip at 5 ps above the centre ends the span, not the lower one at 10 ps
    assert 5.0 <= reach <= 6.0
    assert slope == pytest.approx(0.1, rel=0.03)
    assert sspd.linear_range(x[::-1], y[::-1], 2.0) == (reach, slope)
    low = np.clip(0.1 * (x - 2.0), -0.5, 1.0)
    assert sspd.linear_range(x, low, 2.0)[0] == reach


def test_pulse_widths():
    t = np.arange(0, 3e-9, 0.1e-12)
    v = trapezoid(t, [0.5e-9, 1.5e-9], 100e-12, 10e-12)
    assert sspd.pulse_widths(t, v, VDD) * 1e12 == pytest.approx([100.0, 100.0], abs=0.2)
    shorter = np.maximum(trapezoid(t, [0.5e-9], 100e-12, 10e-12), trapezoid(t, [1.5e-9], 60e-12, 10e-12))
    assert sspd.pulse_widths(t, shorter, VDD) * 1e12 == pytest.approx([100.0, 60.0], abs=0.2)
    with pytest.raises(ValueError):
        sspd.pulse_widths(t, np.zeros_like(t), VDD)


def test_figures_of_a_known_detector():
    f = sspd.figures(detector_points(30.0, 90e-12, 40e-6, -20.0, offset_fc=0.024))
    assert f["slope_mv_per_ps"] == pytest.approx(30.0, rel=1e-3)
    assert f["pump_pulse_ps"] == pytest.approx(90.0)
    assert f["gm_us"] == pytest.approx(40.0, rel=1e-3)
    assert f["charge_slope_fc_per_ps"] == pytest.approx(0.108, rel=1e-3)
    assert f["held_zero_ps"] == pytest.approx(-20.0, abs=0.01)
    # the offset moves the pump's zero early by offset over slope
    assert f["zero_ps"] == pytest.approx(-20.0 - 0.024 / 0.108, abs=0.01)
    # the charge clips at 1.6 fC, about 15 ps from the zero
    assert 12.5 <= f["linear_range_ps"] <= 16.5
    assert f["linear_range_ua"] == pytest.approx(f["linear_range_fc"] / 90e-3, rel=1e-6)
    # the pump alone clips at 1.6 fC, 444 mV of held differential, or 17.8 uA over the pulse
    assert 440.0 <= f["pump_linear_mv"] <= 490.0
    assert 17.5 <= f["pump_linear_ua"] <= 19.6


def test_figures_reject_a_reversed_pump_and_garbled_points():
    points = detector_points(30.0, 90e-12, 40e-6, -20.0)
    reversed_pump = [dict(p, charge_c=-p["charge_c"]) for p in points]
    with pytest.raises(ValueError):
        sspd.figures(reversed_pump)
    with pytest.raises(ValueError):
        sspd.figures(points[:5])
    with pytest.raises(ValueError):
        sspd.figures([dict(p, held_v=float("nan")) for p in points])


def test_code_ratios_and_spread_in_both_orders():
    assert sspd.adjacent_ratios([0.066, 0.094, 0.133, 0.19]) == pytest.approx([1.4242, 1.4149, 1.4286], rel=1e-3)
    assert sspd.spread_pct([0.09, 0.11, 0.1]) == pytest.approx(10.0)
    assert sspd.spread_pct([0.11, 0.09, 0.1]) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        sspd.adjacent_ratios([0.1])
    with pytest.raises(ValueError):
        sspd.spread_pct([0.1, float("nan")])
    with pytest.raises(ValueError):
        sspd.spread_pct([0.1, -0.1])


def test_gain_bits_are_not_swapped():
    assert [sspd.bits(code) for code in sspd.CODES] == [(0, 0), (0, 1), (1, 0), (1, 1)]
    deck = sspd.charge_deck("header.spice", "cells.spice", 2, 10e-12)
    assert "Vgain1 gain1_src 0 {1*vdd}" in deck and "Vgain0 gain0_src 0 {0*vdd}" in deck
    with pytest.raises(ValueError):
        sspd.bits(4)


def test_delays_wrap_within_a_ring_period():
    delays = sspd.delays_for([-30.0, 0.0, 130.0], (10e-12, -20e-12))
    assert np.array(delays) * 1e12 == pytest.approx([0.0, 30.0, 160.0], abs=1e-6)
    assert all(0 <= d < sspd.TRING for d in sspd.delays_for([-200.0, 400.0], (0.0, 0.0)))


def test_steering_signs_and_levels():
    good = {"levels": [0.3, 0.5, 0.7], "up_a": [16e-6, 16.5e-6, 15e-6], "dn_a": [-15e-6, -16e-6, -17e-6]}
    assert sspd.check_steering(good) is good
    with pytest.raises(ValueError):
        sspd.check_steering(dict(good, up_a=good["dn_a"], dn_a=good["up_a"]))
    with pytest.raises(ValueError):
        sspd.check_steering(dict(good, up_a=good["up_a"][:2]))
    with pytest.raises(ValueError):
        sspd.check_steering(dict(good, dn_a=[-15e-6, float("nan"), -17e-6]))


def test_served_files_name_an_unknown_corner():
    with pytest.raises(ValueError):
        sspd.served("nokit", Path("/nonexistent"))


def test_served_header_at_a_crossing(tmp_path):
    header, _ = sspd.served("ff", tmp_path, ["temp=125", "vdd=0.665"])
    text = header.read_text()
    assert ".temp 125.0" in text and ".param vdd=0.665" in text and "7nm_FF.pm" in text
    assert sspd.run_folder(tmp_path, "ff", ["temp=125", "vdd=0.665"]) == tmp_path / "ff_temp_125.0_vdd_0.665"
    with pytest.raises(ValueError):
        sspd.served("ff", tmp_path, ["vdd=low"])


def test_worst_departure_and_least_in_both_orders():
    assert sspd.worst_departure([0.5, -2.0, 1.5], 0.2) == (1, pytest.approx(-2.2))
    assert sspd.worst_departure([1.5, -2.0, 0.5][::-1], 0.2) == (1, pytest.approx(-2.2))
    assert sspd.worst_departure([0.1, 3.0, -2.0], 0.0) == (1, pytest.approx(3.0))
    assert sspd.worst_departure([-2.0, 3.0, 0.1], 0.0) == (1, pytest.approx(3.0))
    assert sspd.least([0.9, 0.4, 0.7]) == (1, 0.4)
    assert sspd.least([0.7, 0.9, 0.4]) == (2, 0.4)
    with pytest.raises(ValueError):
        sspd.worst_departure([], 0.0)
    with pytest.raises(ValueError):
        sspd.least([0.3, float("nan")])


def test_mismatch_summary_of_known_detectors():
    nominal = sspd.figures(detector_points(30.0, 90e-12, 40e-6, -20.0))
    early = sspd.figures(detector_points(30.0, 90e-12, 40e-6, -20.0, offset_fc=0.108))
    steep = sspd.figures(detector_points(36.0, 90e-12, 40e-6, -20.0))
    result = sspd.mismatch_summary(nominal, {1: steep, 2: early})
    # 0.108 fC of offset over 0.108 fC/ps moves the zero 1 ps early
    assert result["zero_offset_ps"] == pytest.approx(-1.0, abs=0.02) and result["zero_offset_seed"] == 2
    assert result["zero_offset_fc"] == pytest.approx(-0.108, abs=0.003)
    assert result["slope_change_pct"] == pytest.approx(20.0, rel=1e-3) and result["slope_seed"] == 1
    assert result["zero_offset_share_of_range"] == pytest.approx(1.0 / nominal["linear_range_ps"], rel=0.02)
    # the steeper detector clips sooner, so its linear span in ps is the least
    assert result["linear_range_seed"] in (1, 2)
    assert result == sspd.mismatch_summary(nominal, {2: early, 1: steep})
    with pytest.raises(ValueError):
        sspd.mismatch_summary(nominal, {})


def test_seeded_netlist_marks_every_device(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join((sspd.ROOT / "cells" / f"{cell}.spice").read_text() for cell in sspd.CELLS))
    path = sspd.seeded_netlist(cells, 3, 0.015, tmp_path)
    devices = sum(1 for line in cells.read_text().splitlines() if line.startswith(("N", "n")))
    assert path.read_text().count("delvtrand=") == devices > 50
    assert path.read_text() == sspd.seeded_netlist(cells, 3, 0.015, tmp_path / "again").read_text()


def test_seeded_netlist_path_is_absolute_from_a_relative_folder(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text("N1 d g s b nmos_rvt l=20n nfin=1\n")
    monkeypatch.chdir(tmp_path)
    path = sspd.seeded_netlist(cells, 1, 0.015, "relative")
    assert path.is_absolute() and path.read_text().count("delvtrand=") == 1


def test_charge_r_product_scales_with_the_corner_resistor():
    assert sspd.charge_r_product(0.1187, 1.0) == pytest.approx(2.374, rel=1e-6)
    assert sspd.charge_r_product(0.1187, 1.2) == pytest.approx(2.8488, rel=1e-6)
    assert sspd.charge_r_product(0.05, 0.8) == pytest.approx(0.8, rel=1e-6)
    with pytest.raises(ValueError):
        sspd.charge_r_product(-0.1, 1.0)
    with pytest.raises(ValueError):
        sspd.charge_r_product(0.1, float("nan"))


def test_worst_move_in_both_orders():
    assert sspd.worst_move_pct([0.11, 0.09, 0.13], 0.1) == (2, pytest.approx(30.0))
    assert sspd.worst_move_pct([0.13, 0.09, 0.11], 0.1) == (0, pytest.approx(30.0))
    assert sspd.worst_move_pct([0.105, 0.06, 0.12], 0.1) == (1, pytest.approx(-40.0))
    with pytest.raises(ValueError):
        sspd.worst_move_pct([0.1, float("nan")], 0.1)
    with pytest.raises(ValueError):
        sspd.worst_move_pct([0.1], 0.0)


def test_worst_leakage_over_nodes_and_levels():
    leak = {"levels": [0.25, 0.5, 0.75], "vctrl_a": [-1e-12, -2e-11, -9e-10], "zero_a": [1.2e-9, -2e-11, -8e-10]}
    assert sspd.worst_leakage(leak) == (pytest.approx(1.2e-9), "zero", 0.25)
    swapped = {"levels": leak["levels"], "vctrl_a": leak["zero_a"], "zero_a": leak["vctrl_a"]}
    assert sspd.worst_leakage(swapped) == (pytest.approx(1.2e-9), "vctrl", 0.25)
    with pytest.raises(ValueError):
        sspd.worst_leakage(dict(leak, zero_a=[1e-12, float("nan"), 1e-12]))
    with pytest.raises(ValueError):
        sspd.worst_leakage(dict(leak, vctrl_a=[1e-12, 1e-12]))


def test_leakage_deck_holds_every_control_off():
    deck = sspd.leakage_deck("header.spice", "cells.spice")
    for control in ("steer_up", "steer_dn", "preset", "pump_pulse", "pump_en"):
        assert f"R{control} low_src {control} 1k" in deck
    assert [f"alterparam level = {level}" in deck for level in sspd.LEAK_LEVELS] == [True] * 3
    assert "Vvctrl vctrl 0 {level*vdd}" in deck and "Vzero zero 0 {level*vdd}" in deck


def test_served_mismatch_prints_the_move_as_a_magnitude(monkeypatch, capsys, tmp_path):
    summary = {"slope_change_pct": -26.115, "slope_seed": 4}
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sspd, "bench_mismatch", lambda *args, **kwargs: {2: summary, 3: {"slope_change_pct": 12.0,
                                                                                            "slope_seed": 1}})
    sspd.main(["charge", "--served", "--seeds", "5", "--codes", "2,3"])
    found = sspd.measures(capsys.readouterr().out)
    assert found["charge_slope_move_pct"] == pytest.approx(26.115)
    assert found["charge_slope_move_seed"] == 4 and found["charge_slope_move_code"] == 2


def test_served_mismatch_needs_the_served_files(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(sspd.SimulationError):
        sspd.main(["charge", "--served", "--seeds", "5", "--codes", "2"])
