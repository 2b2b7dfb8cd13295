from pathlib import Path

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


@pytest.mark.parametrize("upward", [True, False])
def test_logic_code_holds_the_frequency(plant, upward):
    case = drift.drift_step(plant, 1, upward=upward)
    assert (case.band_before, case.band_after) == ((63, 64) if upward else (64, 63))
    assert abs(case.code - case.exact_code) <= 1
    assert case.slips == 0
    assert abs(case.residual_pct) < 0.05
    assert case.excursion_ps < 20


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
