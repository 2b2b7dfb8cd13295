import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
SPEC = importlib.util.spec_from_file_location("drift_step", BENCHES / "drift_step.py")
drift_step = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(drift_step)


def result(charge_zero, charge_vctrl, zero_move, vctrl_move, level=0.5):
    return {"charge_zero": charge_zero, "charge_vctrl": charge_vctrl, "zero_before": level, "vctrl_before": level,
            "zero_after": level + zero_move, "vctrl_after": level + vctrl_move}


def test_code_bits_most_significant_first():
    assert drift_step.code_bits(44) == [0, 1, 0, 1, 1, 0, 0]
    assert drift_step.code_bits(1) == [0, 0, 0, 0, 0, 0, 1]
    assert drift_step.code_bits(64) == [1, 0, 0, 0, 0, 0, 0]
    assert drift_step.code_bits(127) == [1] * 7
    for bad in (-1, 128, 2.5):
        with pytest.raises(ValueError):
            drift_step.code_bits(bad)


def test_step_deck_drives_all_seven_size_pins():
    text = drift_step.step_deck("header.spice", "cells.spice", 0.7, "up", 64, 0.25)
    assert "Xstep vdd 0 step_up step_dn step_size6 step_size5 step_size4 step_size3 step_size2 step_size1 step_size0\n" \
           "+ vbias vctrl_cell zero_cell drift_step" in text
    # the driving inverter restores the level, so a set bit starts its source low
    assert "Vsize6 size6_src 0 pwl(0 0)" in text
    for bit in range(6):
        assert f"Vsize{bit} size{bit}_src 0 pwl(0 0.7)" in text
    leak = drift_step.leakage_deck("header.spice", "cells.spice", 0.7)
    assert "alter Vsize6 dc = 0.7" in leak and "Rsize6 size6_src step_size6 1k" in leak


def test_pulse_levels_are_inverted_for_the_driving_inverter():
    text = drift_step.levels_pwl([(0.0, 0), (2e-9, 1), (6e-9, 0)], 0.7)
    values = [float(v) for v in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == 0.7 and times[:3] == [0.0, 2e-9, 2e-9 + drift_step.EDGE]
    assert levels[1:5] == [0.7, 0.0, 0.0, 0.7]


def test_test_charge_is_the_mean_magnitude_over_twenty_cycles():
    assert drift_step.test_charge(16e-6, -16e-6) == pytest.approx(1.28e-12)
    assert drift_step.test_charge(18e-6, -14e-6) == pytest.approx(1.28e-12)
    assert drift_step.test_charge(14e-6, -18e-6) == pytest.approx(1.28e-12)
    for up, down in ((-16e-6, -16e-6), (16e-6, 16e-6), (float("nan"), -16e-6)):
        with pytest.raises(ValueError):
            drift_step.test_charge(up, down)


def test_step_figures_known_step_up():
    found = drift_step.step_figures(result(78e-15, 2e-15, 8e-3, 8.4e-3), "up", 2, 40e-15)
    assert found["charge_fc"] == pytest.approx(80.0)
    assert found["ratio"] == pytest.approx(1.0)
    assert found["vctrl_share_pct"] == pytest.approx(2.5)
    assert found["split_pct"] == pytest.approx(5.0)
    # a factor of two in the charge shows in the ratio
    assert drift_step.step_figures(result(156e-15, 4e-15, 16e-3, 16e-3), "up", 2, 40e-15)["ratio"] == pytest.approx(2.0)


def test_step_figures_step_down_and_wrong_signs():
    found = drift_step.step_figures(result(-78e-15, -2e-15, -8e-3, -7.6e-3), "dn", 2, 40e-15)
    assert found["charge_fc"] == pytest.approx(80.0)
    assert found["zero_mv"] == pytest.approx(8.0)
    assert found["split_pct"] == pytest.approx(-5.0)
    with pytest.raises(ValueError):
        drift_step.step_figures(result(78e-15, 2e-15, 8e-3, 8e-3), "dn", 2, 40e-15)
    with pytest.raises(ValueError):
        drift_step.step_figures(result(-78e-15, -2e-15, -8e-3, -8e-3), "up", 2, 40e-15)


def test_step_figures_garbled_input_fails():
    broken = result(78e-15, 2e-15, 8e-3, 8e-3)
    del broken["vctrl_after"]
    with pytest.raises(ValueError):
        drift_step.step_figures(broken, "up", 2, 40e-15)
    with pytest.raises(ValueError):
        drift_step.step_figures(result(float("nan"), 2e-15, 8e-3, 8e-3), "up", 2, 40e-15)
    with pytest.raises(ValueError):
        drift_step.step_figures(result(78e-15, 2e-15, 8e-3, 8e-3), "sideways", 2, 40e-15)
    for code in (0, 128):
        with pytest.raises(ValueError):
            drift_step.step_figures(result(78e-15, 2e-15, 8e-3, 8e-3), "up", code, 40e-15)


def test_step_figures_takes_the_largest_code():
    found = drift_step.step_figures(result(-2540e-15, -60e-15, -25e-3, -25e-3), "dn", 127, 20e-15)
    assert found["ratio"] == pytest.approx(2600 / 2540)


def test_worst_magnitude_keeps_sign_in_both_orders():
    assert drift_step.worst_magnitude([1.0, -3.0, 2.0]) == -3.0
    assert drift_step.worst_magnitude([-1.0, 3.0, -2.0]) == 3.0
    with pytest.raises(ValueError):
        drift_step.worst_magnitude([])
    with pytest.raises(ValueError):
        drift_step.worst_magnitude([1.0, np.nan])
