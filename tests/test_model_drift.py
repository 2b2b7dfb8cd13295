from pathlib import Path

import pytest

from model import drift
from model.plant import Plant

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def plant():
    return Plant.from_toml(CASES / "plant_tt.toml")


def test_band_step_quarters_known_counts():
    assert drift.band_step_quarters(2000, 1000, 16) == 1024 * 24 * 256 * 1000 // (127 * 2000 * 1000)
    with pytest.raises(ValueError):
        drift.band_step_quarters(1000, 1000, 16)
    with pytest.raises(ValueError):
        drift.band_step_quarters(1000, 2000, 16)


# listed miss (signoff/pending, pll:spec:drift_residual): upward, the trials' step code is 11 against 11.75
@pytest.mark.parametrize("upward", [pytest.param(True, marks=pytest.mark.xfail(
    reason="the step code is 0.75 under the exact one on the tt plant, listed in signoff/pending")), False])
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
    assert drift.trial_code(60, quarters, 1) == 63
    assert drift.trial_code(1, quarters, 1000) == 1
