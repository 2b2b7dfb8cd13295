import dataclasses
import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path[:0] = [str(Path(__file__).parent), str(Path(__file__).parents[2])]

import logic_measure as measure  # noqa: E402
from model.loop import Loop  # noqa: E402
from model.plant import Plant, provisional_plant  # noqa: E402
from model.tdc import GATED_COUNT, GATED_PHASE, words  # noqa: E402


@pytest.fixture(scope="module")
def plant():
    return provisional_plant("tt")


def word(**fields):
    value, shift = 0, 0
    for name, width in measure.FIELDS:
        value |= fields.get(name, 0) << shift
        shift += width
    return value


def test_unpack_places_every_field():
    fields = {"band": 93, "gain": 2, "step_size": 39, "preset": 1, "locked": 1, "compare": 1}
    state = measure.unpack(word(**fields))
    assert {name: state[name] for name in fields} == fields
    assert state["cal_fail"] == 0 and state["step_up"] == 0 and state["step_dn"] == 0
    assert measure.WIDTH == 29
    assert measure.unpack(1)["cal_fail"] == 1 and measure.unpack(1 << 28)["band"] == 64
    assert measure.unpack(4)["trip_low"] == 1 and measure.unpack(8)["rearm"] == 1
    assert measure.unpack(127 << 8)["step_size"] == 127 and measure.unpack(1 << 15)["step_dn"] == 1
    assert measure.unpack(1 << 14)["step_size"] == 64 and measure.unpack(1 << 14)["step_dn"] == 0


def test_readings_bit_order():
    assert measure.pack_readings(0x80, 0x01, False, True) == (0x80 << 10) | (1 << 2) | 1
    assert measure.pack_readings(0, 0, True, False) == 2


def test_positions_round_trip_and_gated_words_fail():
    for position in (0, 5, 511, 1015):
        assert measure.position(*words(position)) == position
    assert measure.position(GATED_PHASE, GATED_COUNT) == measure.position(*words(1015))
    assert measure.position(0xFF, 0) is None
    assert measure.position(0x0F, 0xAA) is None
    assert measure.eighths_between(1010, 6) == 12
    assert measure.eighths_between(6, 1010) == 1004


def test_upset_words_decode_bad_and_refuse_a_garbled_position():
    # at 689 eighths tdc0 is in its second half at eighth 5, phase word 0x3c, and the upset clears its tdc4 bit
    assert measure.upset_words(689) == (0x2C, words(689)[1])
    assert all(measure.position(*measure.upset_words(k)) is None for k in range(measure.POSITIONS))
    for garbled in (-1, measure.POSITIONS, 12.5, "689"):
        with pytest.raises(ValueError):
            measure.upset_words(garbled)


def test_lockup_state_maps_to_itself_and_decodes_bad():
    state = [(measure.LOCKUP_STATE >> k) & 1 for k in range(7)]
    assert measure.LOCKUP_STATE == 0b1010101
    assert [state[5] ^ state[6]] + [1 - bit for bit in state[:6]] == state
    for position in (0, 5, 511, 1015):
        phase, _ = words(position)
        assert measure.position(phase, measure.LOCKUP_STATE << 1) is None
        assert measure.position(phase, measure.LOCKUP_STATE << 1 | 1) is None


def test_divide_matches_the_interpolation_in_w():
    d0, d127, ratio = 640, 260, 16
    w0, w127, wt = 24 / d0, 24 / d127, 1 / ratio
    assert measure.raw_code(d0, d127, ratio) == pytest.approx(127 * (wt - w0) / (w127 - w0))
    assert measure.divide(d0, d127, ratio) == {round(measure.raw_code(d0, d127, ratio))}


def codes_near(value, ratio=16):
    return [(d0, d127) for d0 in range(370, 700) for d127 in range(200, 420)
            if d0 > d127 and abs(measure.raw_code(d0, d127, ratio) - value) < 0.4]


def test_divide_clamps_three_codes_and_flags_beyond():
    assert measure.divide(384, 200, 16) == {0}
    for value, codes in ((-1, {0}), (-3, {0}), (-4, None), (128, {127}), (130, {127}), (131, None), (5, {5})):
        found = codes_near(value)
        assert found, value
        assert measure.divide(*found[0], 16) == codes, value
    assert measure.divide(300, 300, 16) is None
    assert measure.divide(290, 300, 16) is None


def test_divide_accepts_both_codes_on_an_exact_half():
    # 127 * 256 * 256 / (384 * 384) = 56.44; search a pair that lands on a half
    for d0 in range(500, 700):
        for d127 in range(200, 380):
            raw = measure.raw_code(d0, d127, 16)
            if 0 < raw < 127 and abs(raw - round(raw) - 0.5) < 1e-12:
                assert len(measure.divide(d0, d127, 16)) == 2
                return
    pytest.skip("no exact half in the searched counts")


def test_settle_cycle_finds_the_last_excursion():
    errors = [30e-12, 10e-12, -6e-12, 4e-12, -2e-12, 1e-12]
    pumping = [1] * 6
    assert measure.settle_cycle(errors, pumping) == 3
    assert measure.settle_cycle(errors + [-5.5e-12], pumping + [1]) is None
    assert measure.settle_cycle([1e-12] * 4, [0, 1, 1, 1]) == 1
    assert measure.settle_cycle([], []) is None


def test_gain_code_thresholds_in_both_directions():
    limits = (335, 454, 624)
    ratio = 16
    # 64 S < t M: S = 83 gives 5312 against 5360, S = 84 gives 5376
    assert measure.gain_code(83, ratio, limits) == 3
    assert measure.gain_code(84, ratio, limits) == 2
    assert measure.gain_code(113, ratio, limits) == 2 and measure.gain_code(114, ratio, limits) == 1
    assert measure.gain_code(155, ratio, limits) == 1 and measure.gain_code(156, ratio, limits) == 0
    assert measure.gain_code(175, 18, limits) == 1 and measure.gain_code(176, 18, limits) == 0
    assert measure.gain_code(0, ratio, limits) == 3
    assert measure.gain_limits(335 | 454 << 10 | 624 << 20) == limits


def test_kvco_fields_in_their_places():
    assert measure.kvco_fields(177 | 90 << 10 | 92 << 21) == (177, 90, 92)
    assert measure.kvco_fields(0x3FF | 0x7FF << 10) == (1023, 2047, 0)
    assert measure.kvco_fields(0x7FF << 21) == (0, 0, 2047)


def test_size_within_allows_three_percent_and_the_rounding():
    assert measure.size_within(12, 12.2) and measure.size_within(13, -12.6)
    assert not measure.size_within(12, 14.2) and not measure.size_within(16, 14.2)
    assert measure.size_within(34, 34.9) and not measure.size_within(34, 38.0)


def test_scaled_plant_moves_the_fine_gain_and_the_steering(plant):
    scaled = measure.scaled_plant(plant, kvco=1.3, steering=0.7)
    low, high = plant.trip_low_level, plant.rearm_high
    before = float(plant.tuning_ratio(high) - plant.tuning_ratio(low))
    after = float(scaled.tuning_ratio(high) - scaled.tuning_ratio(low))
    assert after == pytest.approx(1.3 * before, rel=1e-6)
    assert float(scaled.tuning_ratio(plant.vdd / 2)) == pytest.approx(1.0, abs=1e-9)
    assert scaled.test_charge(20) == pytest.approx(0.7 * plant.test_charge(20), rel=1e-9)
    with pytest.raises(measure.CaseError):
        measure.scaled_plant(plant, kvco=0.0)


def test_threshold_plants_sit_either_side(plant):
    for side in (-1, 1):
        edited, wanted = measure.threshold_plant(plant, 454, side)
        span = measure.trip_span(edited, 64) / (edited.band_frequency(64) / edited.fref) / 16
        x = 256 * float(edited.tuning_ratio(edited.rearm_high) - edited.tuning_ratio(edited.trip_low_level))
        assert x == pytest.approx(wanted, rel=1e-6)
        assert (64 * x < 454) == (side < 0)
        assert span > 0
    with pytest.raises(measure.CaseError):
        measure.threshold_plant(plant, 454, 0)


def test_trip_span_against_hand_arithmetic(plant):
    ratios = plant.tuning_ratio([plant.trip_low_level, plant.rearm_high])
    hertz = plant.band_frequency(40)
    assert measure.trip_span(plant, 40) == pytest.approx(256 * hertz * (ratios[1] - ratios[0]) / plant.fref)
    assert measure.trip_span(plant, 40, scale=2.0) == pytest.approx(2 * measure.trip_span(plant, 40))


def test_band_step_matches_the_interpolation_step():
    # 380 / (127 * 260 + 40 * 380) = 7.881e-3 at band 40, of 16384 quarter eighths at M = 16, 129.1 quarters
    assert measure.band_step_quarters(640, 260, 16, 40) == 129
    assert measure.band_step_quarters(400, 390, 16, 64) == 3
    assert measure.band_step_quarters(1000, 100, 31, 0) == 511
    with pytest.raises(ValueError):
        measure.band_step_quarters(300, 300, 16, 40)


def test_step_code_rounds_half_up_and_holds_its_range():
    # 64 * (109.5 / 4) / 35 = 50.06 and 64 * (121.5 / 4) / 34 = 57.18
    assert measure.step_code(109, 35) == 50
    assert measure.step_code(121, 34) == 57
    assert measure.step_code(34, 34) == 16
    assert measure.step_code(17, 8) == 35
    assert measure.step_code(15, 8) == 31
    assert measure.step_code(60, 30) == 32 and measure.step_code(30, 60) == 8
    # exact halves: 64 * (4.5 / 4) / 48 = 1.5 and 64 * (7.5 / 4) / 48 = 2.5
    assert measure.step_code(4, 48) == 2 and measure.step_code(7, 48) == 3
    assert measure.step_code(1, 500) == 1
    assert measure.step_code(125, 16) == 126
    assert measure.step_code(126, 16) == 127
    assert measure.step_code(127, 16) == 127
    assert measure.step_code(0, 40) == 1
    assert measure.step_code(511, 10) == 127
    assert measure.step_code(50, 0) == 127


def test_exact_step_code_against_a_straight_tuning_line(plant):
    volts = np.asarray(plant.tuning_vctrl)
    straight = dataclasses.replace(plant, tuning_frequencies=1 + 0.02 * (volts - plant.vdd / 2) / plant.vdd)
    loop = Loop(straight, 16)
    unit = 16e-6 * 20 * 4e-9 / 64 / (plant.c1 + plant.c2)
    ratio = 1 + 0.02 * (0.2 - plant.vdd / 2) / plant.vdd
    step = plant.band_frequency(63) / plant.band_frequency(64) - 1
    upward = measure.exact_step_code(loop, 63, 64, 0.2)
    assert upward == pytest.approx(ratio * step * plant.vdd / 0.02 / unit, rel=1e-5)
    assert 20 < upward < 127
    assert measure.exact_step_code(loop, 64, 63, 0.5) < 0
    loop.kvco_scale = 2.0
    assert measure.exact_step_code(loop, 63, 64, 0.2) == pytest.approx(upward / 2, rel=0.02)
    with pytest.raises(ValueError):
        measure.exact_step_code(loop, 0, 127, 0.35)


def test_residual_sign():
    assert measure.residual_pct(4e9, 4.002e9) == pytest.approx(0.05)
    assert measure.residual_pct(4e9, 3.998e9) == pytest.approx(-0.05)


def test_scale_for_code_round_trips(plant):
    for code in (-2.0, 63.3, 129.0):
        scale = measure.scale_for_code(plant, 16, code)
        assert measure.expected_code(plant, 16, scale) == pytest.approx(code, abs=1e-9)
    # a faster ring puts the target at a slower code
    assert measure.scale_for_code(plant, 16, 129.0) > measure.scale_for_code(plant, 16, 63.3) > 1


def test_clamped_plant_reaches_its_code_with_band_0_kept(plant):
    stretched = measure.clamped_plant(plant, 14, 129.0)
    assert measure.expected_code(stretched, 14) == pytest.approx(129.0, abs=1e-6)
    assert stretched.band_frequency(0) == pytest.approx(plant.band_frequency(0), rel=1e-12)
    with pytest.raises(measure.CaseError):
        measure.clamped_plant(plant, 14, -0.5)


def test_unreachable_ratios_lie_beyond_the_clamp(plant):
    fast = measure.unreachable_ratio(plant, "fast")
    slow = measure.unreachable_ratio(plant, "slow")
    assert measure.expected_code(plant, fast) < -5 <= measure.expected_code(plant, fast - 1)
    assert measure.expected_code(plant, slow) > 132 >= measure.expected_code(plant, slow + 1)


def test_edited_plant_lands_exact(plant):
    exact, chosen = measure.edited_plant(plant, 16)
    assert round(measure.expected_code(exact, 16)) == chosen
    assert measure.preset_frequency(exact, chosen) == pytest.approx(16 * plant.fref, rel=1e-9)
    assert exact.band_frequency(0) == pytest.approx(plant.band_frequency(0))
    assert exact.band_frequency(127) == pytest.approx(plant.band_frequency(127))


def test_edited_plant_lands_slow_with_a_two_percent_span(plant):
    bent, chosen = measure.edited_plant(plant, 16, miss=-0.014, span=0.02)
    assert round(measure.expected_code(bent, 16)) == chosen
    assert measure.band_error_pct(bent, chosen, 16) == pytest.approx(-1.4, abs=1e-6)
    assert -1.0 < measure.band_error_pct(bent, chosen - 1, 16) < -0.2
    window = bent.tuning_ratio([0.25 * bent.vdd, 0.75 * bent.vdd])
    assert window[1] / window[0] - 1 == pytest.approx(0.02, rel=1e-2)


def test_finder_codes_cover_both_roundings_of_the_counts(plant):
    centred = measure.scale_for_code(plant, 16, 60.0)
    assert measure.finder_codes(plant, 16, centred) == {60}
    edge = measure.scale_for_code(plant, 16, 60.5)
    assert measure.finder_codes(plant, 16, edge) == {60, 61}
    assert measure.finder_codes(plant, 16, measure.scale_for_code(plant, 16, -20.0)) is None


# listed miss (signoff/pending, slow-band-case-ss): on the ss plant from the ring with junction areas the bent
# band lands -1.46% against -1.40
SLOW_BAND_MISS = pytest.mark.xfail(reason="the ss plant's bent band lands -1.46%, listed in signoff/pending")


@pytest.mark.parametrize("corner", [pytest.param(corner, marks=SLOW_BAND_MISS) if corner == "ss" else corner
                                    for corner in measure.CORNERS])
def test_slow_band_plant_lands_one_band_slow_on_the_fitted_plants(corner):
    fitted = Plant.from_toml(Path(__file__).parents[1] / "cases" / f"plant_{corner}.toml")
    bent, chosen = measure.slow_band_plant(fitted, 16)
    assert measure.finder_codes(bent, 16) == {chosen}
    assert measure.band_error_pct(bent, chosen, 16) == pytest.approx(-1.4, abs=0.05)
    low, high = bent.tuning_ratio([bent.window_low, bent.window_high])
    assert (1 + measure.band_error_pct(bent, chosen, 16) / 100) * high < 1
    assert low < 1 / (1 + measure.band_error_pct(bent, chosen - 1, 16) / 100) < high


def test_slow_band_plant_refuses_a_case_it_cannot_build(plant):
    with pytest.raises(measure.CaseError, match="inside the window"):
        measure.slow_band_plant(plant, 16, miss=-0.004)
    with pytest.raises(measure.CaseError, match="cannot reach"):
        measure.slow_band_plant(plant, 16, miss=-0.03)
    fastest = dataclasses.replace(plant, band_frequencies=tuple(f * measure.scale_for_code(plant, 16, 0.2)
                                                                for f in plant.band_frequencies))
    with pytest.raises(measure.CaseError, match="no band"):
        measure.slow_band_plant(fastest, 16)


def test_results_round_trip_and_garbled_lines_fail(tmp_path):
    path = tmp_path / "results.jsonl"
    measure.write_result(path, "unreachable_tt", True, "M=27", {"flagged": True})
    measure.write_result(path, "unreachable_ss", True, "M=20", {"flagged": False})
    measure.write_result(path, "band_step", False, "locked never asserted")
    results = measure.read_results(path)
    names = ["band_step", "unreachable_tt", "unreachable_ss"]
    lines, failures, flagged = measure.summary(results, names)
    assert lines[0] == "case band_step = fail (locked never asserted)"
    assert measure.RESULT.match(lines[1]).groups() == ("unreachable_tt", "pass", "M=27")
    assert (failures, flagged) == (1, 1)
    with pytest.raises(KeyError):
        measure.summary(results, names + ["registers"])
    path.write_text(path.read_text() + '{"case": "x", "passed": "yes"}\n')
    with pytest.raises(ValueError):
        measure.read_results(path)
    path.write_text("case band_step = pass\n")
    with pytest.raises(ValueError):
        measure.read_results(path)


def test_plant_cases_read_and_name_their_target():
    folder = Path(__file__).parents[1] / "cases"
    for corner in measure.CORNERS:
        path = folder / f"plant_{corner}.toml"
        assert "make plant-cases" in path.read_text().splitlines()[0]
        assert Plant.from_toml(path).corner == corner


def test_case_names_are_unique_and_complete():
    names = measure.case_names()
    assert len(names) == len(set(names)) == 15 + 3 + 3 + 4 + 6 + 3 + 1 + 3 + 3 + 24 + 2 + 2
    assert json.dumps(names)


def test_plant_cells_fails_a_stale_or_missing_plant(tmp_path, plant):
    import importlib.util
    from model.plant import cells_digest
    spec = importlib.util.spec_from_file_location("logic_bench", Path(__file__).parents[2] / "benches" / "logic.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    current = dataclasses.replace(plant, cells_digest=cells_digest())
    for corner in measure.CORNERS:
        current.to_toml(tmp_path / f"plant_{corner}.toml")
    assert bench.plant_cells(tmp_path)["passed"]
    dataclasses.replace(plant, cells_digest="0" * 64).to_toml(tmp_path / "plant_ss.toml")
    stale = bench.plant_cells(tmp_path)
    assert not stale["passed"] and stale["figures"]["stale"] == 1 and "ss fitted from cells 000000000000" in stale["reason"]
    (tmp_path / "plant_ss.toml").unlink()
    assert not bench.plant_cells(tmp_path)["passed"]
