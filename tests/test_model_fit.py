import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1]))

from model import analysis, fit  # noqa: E402
from model.plant import Plant, PlantError, provisional_plant  # noqa: E402


def block_runs(**changes):
    """Block-run data as the benches hand it over, shaped like the typical corner."""
    vdd = 0.7
    volts = np.linspace(0.1, 0.9, 9) * vdd
    codes = np.array([0, 20, 40, 64, 90, 110, 127])
    periods = 150e-12 + 1.75e-12 * codes
    period = 250e-12
    errors = np.linspace(-period / 2, period / 2, 48, endpoint=False)
    runs = dict(
        corner="tt", origin="test runs", vdd=vdd, fref=250e6, resistance=20e3, c1=9.4e-12, c2=0.24e-12,
        band_codes=codes, band_low=0.99 / periods, band_high=1.01 / periods,
        band_low_vctrl=0.25 * vdd, band_high_vctrl=0.75 * vdd,
        tuning_band=57, tuning_vctrl=volts, tuning_frequencies=4e9 * (1 + 0.07 * (volts - vdd / 2)),
        charge_code=1, charge_period=period, charge_errors=errors,
        charges=2e-15 * np.sin(2 * np.pi * (errors + 40e-12) / period), gain_slopes=[19.3, 32.0, 45.5, 57.2],
        pump_pulse=100e-12, pump_delay=20e-12, steer_vctrl=np.array([0.3, 0.5, 0.7]) * vdd,
        steer_up=[16e-6, 16.2e-6, 15.8e-6], steer_down=[15.9e-6, 16e-6, 16.1e-6],
        preset_voltage=0.35, preset_resistance=900.0,
        window_low=0.176, window_high=0.526, rearm_low=0.21, rearm_high=0.49)
    runs.update(changes)
    return runs


def test_fit_from_block_runs():
    plant = fit.plant_from_runs(**block_runs())
    assert plant.locked_error == pytest.approx(-40e-12, abs=0.5e-12)
    assert plant.gain_ratios[1] == 1.0
    assert plant.band_frequency(64) == pytest.approx(1 / (150e-12 + 1.75e-12 * 64), rel=1e-3)
    assert plant.resistance == 20e3 and plant.c1 == 9.4e-12 and plant.c2 == 0.24e-12


def test_fit_takes_the_measured_filter():
    plant = fit.plant_from_runs(**block_runs(resistance=24e3, c1=7.99e-12, c2=2.04e-12))
    assert plant.resistance == pytest.approx(24e3)
    assert plant.c1 == pytest.approx(7.99e-12)
    assert plant.c2 == pytest.approx(2.04e-12)


def _nan_charges():
    charges = block_runs()["charges"].copy()
    charges[5] = float("nan")
    return charges


GARBLED = {
    "few tuning points": dict(tuning_vctrl=[0.2, 0.35, 0.5], tuning_frequencies=[3.9e9, 4e9, 4.1e9]),
    "non-monotonic tuning": dict(tuning_frequencies=4e9 * (1 + 0.01 * np.sin(np.linspace(0, 6, 9)))),
    "band rising with code": dict(band_low=np.linspace(3e9, 6e9, 7), band_high=np.linspace(3.1e9, 6.1e9, 7)),
    "band without code 127": dict(band_codes=np.array([0, 20, 40, 64, 90, 110, 126])),
    "charge with no falling zero": dict(charges=np.full(48, 1e-15)),
    "charge with two falling zeros": dict(charges=1e-15 * np.sin(4 * np.pi * np.linspace(0, 1, 48, endpoint=False))),
    "charge NaN": dict(charges=_nan_charges()),
    "short charge curve": dict(charge_errors=np.linspace(-20e-12, 20e-12, 48)),
    "gain slopes falling": dict(gain_slopes=[57.2, 45.5, 32.0, 19.3]),
    "negative steering": dict(steer_up=[16e-6, -1e-6, 16e-6]),
    "pump pulse NaN": dict(pump_pulse=float("nan")),
    "thresholds crossed": dict(rearm_low=0.5),
    "negative resistance": dict(resistance=-20e3),
    "C1 NaN": dict(c1=float("nan")),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_runs_fail(case):
    with pytest.raises(fit.FitError):
        fit.plant_from_runs(**block_runs(**GARBLED[case]))


# plant file

def test_plant_file_round_trip(tmp_path):
    plant = provisional_plant("ff")
    path = tmp_path / "ff.toml"
    plant.to_toml(path)
    assert path.read_text().startswith("# loop model plant at ff, written by model.plant")
    assert Plant.from_toml(path) == plant


@pytest.mark.parametrize("edit", ["missing", "extra", "nan", "inf", "falling", "scalar list", "geometric step",
                                  "zero step"])
def test_plant_file_that_is_garbled_fails(tmp_path, edit):
    path = tmp_path / "plant.toml"
    provisional_plant("tt").to_toml(path)
    lines = path.read_text().splitlines()
    if edit == "missing":
        lines = [line for line in lines if not line.startswith("c2 =")]
    elif edit == "extra":
        lines.append("c3 = 1e-12")
    elif edit in ("nan", "inf"):
        lines = [f"c1 = {edit}" if line.startswith("c1 =") else line for line in lines]
    elif edit == "geometric step":
        lines.append("step_ratio = 1.15")
    elif edit == "zero step":
        lines = ["step_unit = 0.0" if line.startswith("step_unit =") else line for line in lines]
    elif edit == "falling":
        lines = ["tuning_frequencies = [" + ", ".join(str(4e9 - 1e6 * k) for k in range(9)) + "]"
                 if line.startswith("tuning_frequencies =") else line for line in lines]
    else:
        lines = ["vdd = [0.7]" if line.startswith("vdd =") else line for line in lines]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PlantError):
        Plant.from_toml(path)


def test_missing_plant_file_fails(tmp_path):
    with pytest.raises(OSError):
        Plant.from_toml(tmp_path / "none.toml")


def test_provisional_plants_hit_their_published_lock_points():
    for corner, band, vctrl, slope in (("tt", 57, 0.3335, 0.107), ("ss", 17, 0.3573, 0.066), ("ff", 97, 0.3680, 0.185)):
        plant = provisional_plant(corner)
        assert plant.frequency(band, vctrl) == pytest.approx(4e9, rel=2e-3)
        assert plant.charge_slope(1, 4e9) * 1e-12 * 1e15 == pytest.approx(slope, rel=0.01)
    with pytest.raises(PlantError):
        provisional_plant("nokit")


# gain code choice

def test_gain_limits_pick_the_code_nearest_the_centre():
    base = provisional_plant("tt")
    centre = fit.centre_gain_product(base)
    for tilt in (0.5, 0.8, 1.0, 1.3, 1.9):
        hertz = np.asarray(base.tuning_frequencies)
        plant = dataclasses.replace(base, tuning_frequencies=hertz[4] + tilt * (hertz - hertz[4]))
        limits = fit.gain_limits(plant)
        x = fit.chord_measure(plant)
        products = [analysis.gain_product(plant, 16, code, 0.5) for code in range(4)]
        nearest = min(range(4), key=lambda code: abs(math.log(products[code] / centre)))
        assert fit.gain_code(x, limits) == nearest, (tilt, x, limits, products)
        assert limits[0] < limits[1] < limits[2]


def test_gain_code_bounds():
    limits = (128, 181, 256)
    assert [fit.gain_code(x, limits) for x in (1.99, 2.0, 2.82, 2.83, 3.99, 4.0)] == [3, 2, 2, 1, 1, 0]


def test_stable_zero_found_across_the_wrap():
    period = 250e-12
    errors = np.linspace(-period / 2, period / 2, 48, endpoint=False)
    plant = fit.plant_from_runs(**block_runs(charges=2e-15 * np.sin(2 * np.pi * (errors - 124e-12) / period)))
    assert plant.locked_error == pytest.approx(124e-12, abs=0.2e-12)


def test_design_limits_centre_the_plants_on_one_code():
    base = provisional_plant("tt")
    hertz = np.asarray(base.tuning_frequencies)
    plants = [dataclasses.replace(base, tuning_frequencies=hertz[4] + tilt * (hertz - hertz[4])) for tilt in (0.9, 1.0, 1.12)]
    for code in (1, 2):
        limits = fit.design_limits(plants, code)
        assert [fit.gain_code(fit.chord_measure(plant), limits) for plant in plants] == [code] * 3
        middle = math.exp(np.mean([math.log(fit.chord_measure(plant)) for plant in plants]))
        low, high = (limits[0], limits[1]) if code == 2 else (limits[1], limits[2])
        assert low / 64 * 1.1 < middle < high / 64 / 1.1


def test_design_limits_need_plants():
    with pytest.raises(fit.FitError):
        fit.design_limits([])


def test_spanning_limits_hold_every_plant_inside_code_2_with_margin():
    base = provisional_plant("tt")
    hertz = np.asarray(base.tuning_frequencies)
    plants = [dataclasses.replace(base, tuning_frequencies=hertz[4] + tilt * (hertz - hertz[4])) for tilt in (1.12, 0.85, 1.0)]
    t1, t2, t3 = fit.spanning_limits(plants, margin=0.07)
    measures = sorted(fit.chord_measure(plant) for plant in plants)
    assert t1 / 64 * 1.07 == pytest.approx(measures[0], rel=0.01)
    assert t2 / 64 / 1.07 == pytest.approx(measures[-1], rel=0.01)
    assert t2 < t3
    assert [fit.gain_code(m, (t1, t2, t3)) for m in measures] == [2, 2, 2]
    assert fit.gain_code(measures[-1] * 1.09, (t1, t2, t3)) == 1
    assert fit.gain_code(measures[0] / 1.09, (t1, t2, t3)) == 3


def test_spanning_limits_need_plants():
    with pytest.raises(fit.FitError):
        fit.spanning_limits([])
