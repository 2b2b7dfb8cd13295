import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402


def sweep(offset_ps, slope_fc_per_ps, saturation_fc=1.5):
    errors = np.arange(36.0, -36.0, -4.0)
    charges = np.clip(slope_fc_per_ps * (errors - offset_ps), -saturation_fc, saturation_fc) * 1e-15
    return errors, charges


def test_zero_of_a_known_pump():
    offset, slope = loop.pump_zero(*sweep(-7.0, 0.5))
    assert offset == pytest.approx(-7.0, abs=1e-9)
    assert slope == pytest.approx(0.5e-15, rel=1e-9)


def test_zero_between_sweep_points():
    offset, _ = loop.pump_zero(*sweep(5.5, 0.1))
    assert offset == pytest.approx(5.5, abs=1e-9)


def test_pump_of_the_wrong_sign_is_refused():
    errors, charges = sweep(0.0, 0.5)
    with pytest.raises(SystemExit, match="never falls through zero"):
        loop.pump_zero(errors, -charges)


def test_saturated_pump_is_refused():
    errors, _ = sweep(0.0, 0.5)
    with pytest.raises(SystemExit):
        loop.pump_zero(errors, np.full_like(errors, 1.5e-15))


def test_sweep_in_the_other_direction_is_refused():
    errors, charges = sweep(0.0, 0.5)
    with pytest.raises(SystemExit):
        loop.pump_zero(errors[::-1], charges[::-1])


def test_wrapped_delay_stays_within_one_ring_period():
    period = 1 / loop.TARGET
    assert loop.wrapped(-10e-12) == pytest.approx(period - 10e-12)
    assert loop.wrapped(period + 3e-12) == pytest.approx(3e-12)
    assert loop.wrapped(3e-12) == pytest.approx(3e-12)


def test_band_bits_are_most_significant_first():
    assert loop.bits(64, 7) == [1, 0, 0, 0, 0, 0, 0]
    assert loop.bits(5, 7) == [0, 0, 0, 0, 1, 0, 1]
