import dataclasses
from pathlib import Path

import numpy as np
import pytest

from model import drift
from model.plant import Plant

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def plant():
    return Plant.from_toml(CASES / "plant_tt.toml")


def test_band_step_quarters_known_counts():
    # 1024 * 16 * 1000 / (127 * 1000 + b * 1000): 86.2 at band 63, 129.0 at band 0 and 64.5 at band 127
    assert drift.band_step_quarters(2000, 1000, 16, 63) == 86
    assert drift.band_step_quarters(2000, 1000, 16, 0) == 129
    assert drift.band_step_quarters(2000, 1000, 16, 127) == 64
    assert drift.band_step_quarters(2000, 1000, 8, 63) == 43
    with pytest.raises(ValueError):
        drift.band_step_quarters(1000, 1000, 16, 63)
    with pytest.raises(ValueError):
        drift.band_step_quarters(1000, 2000, 16, 63)
    with pytest.raises(ValueError):
        drift.band_step_quarters(2000, 1000, 16, 128)


def eighth_of_band_step_ps(plant, before, after):
    return 1e12 * abs(plant.band_frequency(after) / plant.band_frequency(before) - 1) / plant.fref / 8


def exact_step(plant, upward, kvco_scale):
    """The step at code 32 on a plant whose step unit makes code 32 exact."""
    trial = drift.drift_step(plant, 1, upward=upward, kvco_scale=kvco_scale, code=32)
    field = "step_unit_up" if upward else "step_unit_down"
    exact = dataclasses.replace(plant, **{field: getattr(plant, field) * trial.exact_code / 32})
    return drift.drift_step(exact, 1, upward=upward, kvco_scale=kvco_scale, code=32)


@pytest.mark.parametrize("upward", [True, False])
@pytest.mark.parametrize("kvco_scale", [1 / 1.4, 1.4])
def test_exact_step_peaks_at_an_eighth_of_the_band_step(plant, upward, kvco_scale):
    # on a straight tuning line the frequency error ramps to df at the falling edge and back to zero, so the
    # phase peaks at (df/f) Tref / 8 mid-cycle; 2% covers taking f before or after the step
    volts = np.asarray(plant.tuning_vctrl)
    hertz = np.asarray(plant.tuning_frequencies)
    line = hertz[0] + (hertz[-1] - hertz[0]) * (volts - volts[0]) / (volts[-1] - volts[0])
    straight = dataclasses.replace(plant, tuning_frequencies=tuple(line))
    case = exact_step(straight, upward, kvco_scale)
    assert case.slips == 0
    assert abs(case.residual_pct) < 1e-6
    ideal = eighth_of_band_step_ps(straight, case.band_before, case.band_after)
    assert case.excursion_ps == pytest.approx(ideal, rel=0.02)


@pytest.mark.parametrize("upward", [True, False])
def test_exact_step_on_the_fitted_tuning_curve(plant, upward):
    # the fitted curve bends at the window edges, so the first half of the ramp moves the frequency less than
    # half of df and the peak falls below the straight line's
    case = exact_step(plant, upward, 1.0)
    ideal = eighth_of_band_step_ps(plant, case.band_before, case.band_after)
    assert 0.8 * ideal < case.excursion_ps < 1.02 * ideal


@pytest.mark.parametrize("upward", [True, False])
def test_logic_code_holds_the_frequency(plant, upward):
    case = drift.drift_step(plant, 1, upward=upward)
    assert (case.band_before, case.band_after) == ((63, 64) if upward else (64, 63))
    assert abs(case.code - case.exact_code) <= 1
    assert case.slips == 0
    assert abs(case.residual_pct) < 0.05

    # a code within one of exact peaks near an exact step's (df/f) Tref / 8, 4.2 ps here
    assert case.excursion_ps < 1.25 * eighth_of_band_step_ps(plant, 63, 64)


@pytest.mark.parametrize("upward", [True, False])
def test_missing_or_doubled_charge_leaves_a_band_step(plant, upward):
    exact = drift.drift_step(plant, 1, upward=upward)
    bare = drift.drift_step(plant, 1, upward=upward, code=0)
    doubled = drift.drift_step(plant, 1, upward=upward, code=2 * exact.code)
    sign = -1 if upward else 1
    assert 0.4 < sign * bare.residual_pct < 1.0
    assert 0.4 < -sign * doubled.residual_pct < 1.2
    assert bare.slips > 0 and doubled.slips > 0
    assert bare.excursion_ps > 100 * exact.excursion_ps


def test_trial_code_scales_the_trial_to_the_band_step():
    # a trial of 12 codes that moved the count by exactly the band step keeps 12
    quarters = 135
    band_eighths = 15 * (quarters + 0.5) / 32
    assert drift.trial_code(12, quarters, round(band_eighths)) == 12
    assert drift.trial_code(12, quarters, round(2 * band_eighths)) == 6
    assert drift.trial_code(12, quarters, round(band_eighths / 2)) == 24
    assert drift.trial_code(12, quarters, 0) == 12
    assert drift.trial_code(60, quarters, 1) == 127
    assert drift.trial_code(1, quarters, 1000) == 1


def test_secant_code_through_both_trials():
    # 11 codes moved the count by 79 - 29 * 15/8 = 24.6 eighths, and 79 overshoots the band step's 71.95 by 7.05
    assert drift.secant_code(34, 29, 45, 79, 153) == 42
    assert drift.secant_code(25, 30, 28, 63, 136) == 28
    assert drift.secant_code(30, 36, 26, 58, 136) == 29
    assert drift.secant_code(25, 40, 28, 40, 136) == drift.trial_code(28, 136, 40)
    # a first trial that kept its size: 18 codes moved 34 and 63 eighths against 34.6 and 64.9, pooled 18.47
    assert drift.secant_code(18, 34, 18, 63, 138) == 18 and drift.trial_code(18, 138, 63) == 19
    assert drift.secant_code(18, 0, 18, 63, 138) == drift.trial_code(18, 138, 63)
    assert drift.secant_code(110, 150, 120, 300, 3) == 1
    assert drift.secant_code(100, 1, 120, 10, 511) == 127
    assert drift.trial_code(12, 135, 27, 32) == 15 and drift.trial_code(18, 138, 97, 92) == 18
    # one code apart the counts' truncation left a secant 11 times too flat: the trial's own ratio, 48.6
    assert drift.secant_code(51, 39, 50, 73, 151) == drift.trial_code(50, 151, 73) == 49
    # a secant twice as steep as the trial's ratio stands, one 4.9 times as steep does not
    assert drift.secant_code(100, 1, 120, 10, 511) == drift.trial_code(120, 511, 10)
