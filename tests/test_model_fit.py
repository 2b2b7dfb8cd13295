import dataclasses
import hashlib
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1]))

from model import analysis, fit  # noqa: E402
from model.plant import Plant, PlantError, cells_digest, provisional_plant  # noqa: E402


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
        window_low=0.176, window_high=0.526, rearm_low=0.21, rearm_high=0.49, trip_low_level=0.212,
        quiet_levels=[0.21, 0.35, 0.49], quiet_vctrl=[-1e-10, -2e-10, -4e-10], quiet_zero=[1e-11, -5e-11, -2e-10],
        step_unit_up=0.0313, step_unit_down=0.0309, cells_digest="0" * 64)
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
    "trip below the window": dict(trip_low_level=0.17),
    "trip above 70%": dict(trip_low_level=0.5),
    "quiet levels falling": dict(quiet_levels=[0.49, 0.35, 0.21]),
    "quiet currents short": dict(quiet_zero=[1e-11, -5e-11]),
    "quiet current NaN": dict(quiet_vctrl=[0.0, float("nan"), 0.0]),
    "zero step unit": dict(step_unit_down=0.0),
    "no digest": dict(cells_digest=""),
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
        lines = ["step_unit_up = 0.0" if line.startswith("step_unit_up =") else line for line in lines]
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

def linear_plant(**changes):
    """A plant whose tuning ratio is 1 + 0.07 (v - 0.35) about mid-rail."""
    return fit.plant_from_runs(**block_runs(**changes))


def test_trip_measure_reads_the_span_over_the_lock_frequency():
    plant = linear_plant()
    span = 0.07 * (0.49 - 0.212)
    assert fit.trip_measure(plant, 0.5) == pytest.approx(256 * span, rel=1e-3)
    assert fit.trip_measure(plant, 0.25) == pytest.approx(256 * span / (1 - 0.07 * 0.175), rel=1e-3)
    assert fit.trip_measure(plant, 0.5, low=0.232) == pytest.approx(256 * 0.07 * (0.49 - 0.232), rel=1e-3)
    assert fit.trip_measure(plant, 0.5, high=0.51) == pytest.approx(256 * 0.07 * (0.51 - 0.212), rel=1e-3)
    with pytest.raises(fit.FitError):
        fit.trip_measure(plant, 0.5, low=0.49, high=0.212)


def test_span_code_compares_64_s_with_each_limit_times_m():
    limits = (335, 454, 624)
    # at M = 16 the edges are S = 83.75, 113.5 and 156
    assert [fit.span_code(span, 16, limits) for span in (83, 84, 113, 114, 155, 156)] == [3, 2, 2, 1, 1, 0]
    # at M = 14 they are 73.28, 99.31 and 136.5
    assert [fit.span_code(span, 14, limits) for span in (73, 74, 99, 100, 136, 137)] == [3, 2, 2, 1, 1, 0]
    for span, ratio in ((83, 16), (100, 14), (150, 18)):
        assert fit.gain_code(span / ratio, limits) == fit.span_code(span, ratio, limits)


def test_gain_code_bounds():
    limits = (128, 181, 256)
    assert [fit.gain_code(x, limits) for x in (1.99, 2.0, 2.82, 2.83, 3.99, 4.0)] == [3, 2, 2, 1, 1, 0]


def tilted(base, tilt):
    hertz = np.asarray(base.tuning_frequencies)
    return dataclasses.replace(base, tuning_frequencies=hertz[4] + tilt * (hertz - hertz[4]))


def test_trip_limits_pick_the_code_nearest_the_centre():
    base = provisional_plant("tt")
    for tilt in (0.5, 0.8, 1.0, 1.3, 1.9):
        plant = tilted(base, tilt)
        limits = fit.centred_limits([plant])
        products = [fit.window_product(plant, code) for code in range(4)]
        nearest = min(range(4), key=lambda code: abs(math.log(products[code])))
        x = [fit.trip_measure(plant, fraction) for fraction in fit.WINDOW_FRACTIONS]
        assert fit.gain_code(math.sqrt(min(x) * max(x)), limits) == nearest, (tilt, limits, products)
        assert limits[0] < limits[1] < limits[2]


def test_trip_limits_follow_the_fine_gain_and_not_the_steering():
    base = provisional_plant("tt")
    limits = fit.centred_limits([base])
    weak = dataclasses.replace(base, steer_up=[8e-6] * 3, steer_down=[8e-6] * 3)
    assert fit.centred_limits([weak]) == limits
    steep = tilted(base, 1.4)
    assert fit.trip_measure(steep) == pytest.approx(1.4 * fit.trip_measure(base), rel=0.02)


def test_centred_limits_sit_between_the_plants_in_ratio():
    base = provisional_plant("tt")
    plants = [dataclasses.replace(base, charges=scale * np.asarray(base.charges)) for scale in (0.8, 1.25)]
    both = fit.centred_limits(plants)
    alone = [fit.centred_limits([plant]) for plant in plants]
    for k in range(3):
        assert both[k] == pytest.approx(math.sqrt(alone[0][k] * alone[1][k]), rel=0.01)
        assert min(alone[0][k], alone[1][k]) < both[k] < max(alone[0][k], alone[1][k])


def test_allowed_products_hold_the_rows_at_their_edges():
    plant = provisional_plant("tt")
    low, high = fit.allowed_products(plant)
    assert 0.45 < low < 0.65 and 1.5 < high < 2.0
    centre = fit.nominal_centre_product(plant.fref)

    def figures(relative):
        found = [analysis.figures(analysis.LinearLoop(
            charge_slope=relative * centre, kvco=1.0, f0=1.0, fref=plant.fref, resistance=20e3 * r, c1=9.4e-12 * c,
            c2=0.24e-12 * c, delay=plant.pump_delay + plant.pump_pulse / 2)) for r in (0.8, 1.2) for c in (0.85, 1.15)]
        return min(b for b, _ in found), max(b for b, _ in found), max(p for _, p in found)

    bandwidth_least, _, peaking = figures(low)
    assert bandwidth_least == pytest.approx(4e6, rel=0.01) or peaking == pytest.approx(2.0, abs=0.01)
    assert figures(high)[1] == pytest.approx(20e6, rel=0.01)


def test_trip_limits_hold_two_plants_that_the_centred_limits_split():
    # two plants a quarter apart in charge slope: every code that their trip spans pick holds the rows
    base = provisional_plant("tt")
    weak = dataclasses.replace(base, charges=0.75 * np.asarray(base.charges))
    plants = [base, weak]
    limits = fit.trip_limits(plants)
    for plant in plants:
        allowed = fit.allowed_products(plant)
        x = [fit.trip_measure(plant, fraction) for fraction in fit.WINDOW_FRACTIONS]
        codes = {fit.gain_code(value, limits) for value in x}
        for code in codes:
            assert fit.code_margin(plant, code, allowed) > 0, (plant.charges[0], code, limits)
    assert limits[0] < limits[1] < limits[2] < 1024


def test_trip_limits_need_plants():
    with pytest.raises(fit.FitError):
        fit.trip_limits([])


def test_stable_zero_found_across_the_wrap():
    period = 250e-12
    errors = np.linspace(-period / 2, period / 2, 48, endpoint=False)
    plant = fit.plant_from_runs(**block_runs(charges=2e-15 * np.sin(2 * np.pi * (errors - 124e-12) / period)))
    assert plant.locked_error == pytest.approx(124e-12, abs=0.2e-12)


# drift step and quiet currents

def test_step_unit_is_the_charge_a_code_in_test_charges():
    test = 1.4e-12
    assert fit.step_unit([8, 22], [8 * 1.03 * test / 32, 22 * 1.03 * test / 32], test) == pytest.approx(1.03 / 32)
    assert fit.step_unit([22, 8], [22 * 0.5 * test / 32, 8 * 0.5 * test / 32], test) == pytest.approx(0.5 / 32)
    for codes, charges in (([8, 22], [-1e-14, -3e-14]), ([8], [1e-14, 3e-14]), ([8, 22], [1e-14, float("nan")]),
                           ([0, 22], [0.0, 3e-14])):
        with pytest.raises(fit.FitError):
            fit.step_unit(codes, charges, test)


def test_plant_keeps_the_quiet_currents_and_step_units():
    plant = linear_plant()
    assert plant.quiet(0.35, 0.35) == pytest.approx((-2e-10, -5e-11))
    assert plant.quiet(0.42, 0.21) == pytest.approx((-3e-10, 1e-11))
    assert plant.step_charge(10, 20, upward=True) / plant.step_charge(10, 20, upward=False) == pytest.approx(0.0313 / 0.0309)


# cells digest

def library(root, cells):
    (root / "signoff").mkdir(parents=True, exist_ok=True)
    (root / "cells").mkdir(exist_ok=True)
    (root / "signoff" / "pll.toml").write_text(f"[library]\ncells = {cells!r}\n".replace("'", '"'))


def test_cells_digest_hashes_each_listed_cell_by_name_in_sorted_order(tmp_path):
    library(tmp_path, ["ring", "bias"])
    (tmp_path / "cells" / "ring.spice").write_text(".subckt ring\n.ends\n")
    (tmp_path / "cells" / "bias.spice").write_text(".subckt bias\n.ends\n")
    (tmp_path / "cells" / "spare.spice").write_text("not listed\n")
    expected = hashlib.sha256(b"bias\n.subckt bias\n.ends\nring\n.subckt ring\n.ends\n").hexdigest()
    assert cells_digest(tmp_path) == expected

    library(tmp_path, ["bias", "ring"])
    assert cells_digest(tmp_path) == expected
    (tmp_path / "cells" / "spare.spice").write_text("changed\n")
    assert cells_digest(tmp_path) == expected
    (tmp_path / "cells" / "ring.spice").write_text(".subckt ring\n* one more line\n.ends\n")
    assert cells_digest(tmp_path) != expected


def test_cells_digest_fails_without_its_cells(tmp_path):
    library(tmp_path, ["ring"])
    with pytest.raises(OSError):
        cells_digest(tmp_path)
    (tmp_path / "signoff" / "pll.toml").write_text("[spice]\ninclude = []\n")
    with pytest.raises(PlantError):
        cells_digest(tmp_path)


def test_cells_digest_of_the_tree_is_a_sha256():
    digest = cells_digest()
    assert len(digest) == 64 and int(digest, 16) >= 0
