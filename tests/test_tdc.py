import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("tdc", Path(__file__).parents[1] / "benches" / "tdc.py")
tdc = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tdc)

STATE_OF = {index: state for state, index in tdc.SEQUENCE.items()}
CODES = ["11100001", "11000011", "10000111", "00001111", "00011110", "00111100", "01111000", "11110000"]


def snapshot(position):
    """The phase and count words that a consistent snapshot at this many eighths shows."""
    h, rest = divmod(position, 4)
    n = rest if h % 2 else rest + 4
    index, high = divmod(h % 254, 2)
    count = "".join(str(b) for b in STATE_OF[index]) + str(high)
    return CODES[n], count


def test_sequence_follows_the_register():
    assert len(tdc.SEQUENCE) == 127
    assert tdc.SEQUENCE[(0, 0, 0, 0, 0, 0, 0)] == 0
    assert tdc.SEQUENCE[(1, 1, 1, 1, 1, 1, 0)] == 1
    assert tdc.SEQUENCE[(0, 0, 0, 0, 0, 1, 0)] == 2
    assert tdc.SEQUENCE[(1, 1, 1, 1, 0, 1, 0)] == 3
    assert (1, 0, 1, 0, 1, 0, 1) not in tdc.SEQUENCE


def test_phase_codes_decode_in_order():
    assert [tdc.phase_eighth(code) for code in CODES] == list(range(8))


def test_single_bubble_lands_beside_its_neighbours():
    assert tdc.phase_eighth("10100101") == 1


@pytest.mark.parametrize("word", ["1110000", "1110000x", "11110001", "", "111000011"])
def test_garbled_phase_raises(word):
    with pytest.raises(tdc.CodeError):
        tdc.phase_eighth(word)


@pytest.mark.parametrize("word", ["1010101" + "0", "0000000", "00000002"])
def test_garbled_count_raises(word):
    with pytest.raises(tdc.CodeError):
        tdc.half_cycles(word)


def test_known_snapshots():
    assert tdc.eighths("10000111", "0000000" + "1") == 6
    assert tdc.eighths("00111100", "1111110" + "0") == 9
    assert tdc.eighths("11110000", "0000010" + "0") == 4 * 4 + 3


def test_every_position_round_trips():
    for position in range(8 * 127):
        assert tdc.eighths(*snapshot(position)) == position


@pytest.mark.parametrize("position", [4 * 20, 4 * 21, 4 * 252, 4 * 253])
def test_counter_a_side_edge_early_or_late(position):
    # the counter saw the edge that the phase flops did not, and the other way round
    phase_after, count_after = snapshot(position)
    phase_before, count_before = snapshot(position - 1)
    assert tdc.eighths(phase_after, count_before) == position
    assert tdc.eighths(phase_before, count_after) == position - 1


def test_disagreement_away_from_an_edge_raises():
    phase, _ = snapshot(4 * 11 + 2)
    _, count = snapshot(4 * 12 + 2)
    with pytest.raises(tdc.SnapshotMismatch):
        tdc.eighths(phase, count)


def test_slips_both_ways_are_counted():
    expected = np.arange(40) * 33.0 + 0.4
    decoded = np.round(expected) % 1016
    decoded[5] += 8
    decoded[17] -= 8
    decoded[30] += 2
    errors = tdc.position_errors(decoded, expected)
    assert errors[5] == pytest.approx(8, abs=0.6)
    assert errors[17] == pytest.approx(-8, abs=0.6)
    assert tdc.classify(errors) == (2, 1)


def test_offset_and_wrap_cancel():
    expected = 1000 + np.arange(12) * 9.5
    decoded = (np.floor(expected) + 123) % 1016
    errors = tdc.position_errors(decoded, expected)
    assert np.all(np.abs(errors) < 1)
    assert tdc.classify(errors) == (0, 0)


def test_half_cycle_slip_is_a_count_error_and_two_eighths_a_phase_error():
    assert tdc.classify([0.2, -4.1, 0.0]) == (1, 0)
    assert tdc.classify([0.2, 2.0, -0.3]) == (0, 1)


def test_missing_or_garbled_errors_raise():
    with pytest.raises(ValueError):
        tdc.position_errors([], [])
    with pytest.raises(ValueError):
        tdc.position_errors([1, 2], [1])
    with pytest.raises(ValueError):
        tdc.classify([0.0, float("nan")])


def test_levels_between_rails_are_not_bits():
    assert tdc.digital(0.69, 0.7) == 1
    assert tdc.digital(0.01, 0.7) == 0
    assert tdc.digital(0.35, 0.7) is None


def test_skew_sign_and_missing_crossing():
    rows = [(0.0, "1111000" + p, "0000000" + c, 0.0) for p, c in zip("0001111", "0000011")]
    assert tdc.skew(rows, 5e-12) == pytest.approx(10e-12)
    rows = [(0.0, "1111000" + p, "0000000" + c, 0.0) for p, c in zip("0000011", "0001111")]
    assert tdc.skew(rows, 5e-12) == pytest.approx(-10e-12)
    rows = [(0.0, "1111000" + p, "0000000" + c, 0.0) for p, c in zip("011", "001")]
    assert tdc.skew(rows, tdc.SHORT_STEP) == pytest.approx(15e-12)
    with pytest.raises(tdc.SimulationError):
        tdc.skew([(0.0, "11110000", "00000000", 0.0)] * 4, 5e-12)


def test_snapshots_need_every_reference_edge():
    t = np.linspace(0, 2e-9, 2001)
    data = {"time": t, "ref_clk": np.where((t > 0.5e-9) & (t < 0.8e-9), 0.7, 0.0)}
    for name in tdc.PHASES + tdc.COUNTS:
        data[name] = np.zeros_like(t)
    with pytest.raises(tdc.SimulationError):
        tdc.snapshots(data, [0.5e-9, 1.5e-9], 0.7)


def ramp(t, at, rise=20e-12, vdd=0.7):
    """A rail-to-rail rise that starts at `at` and takes `rise`, so it enters the top 10% at at + 0.9 rise."""
    return vdd * np.clip((t - at) / rise, 0, 1)


def outputs(t, phase, count, phase_at, count_at, edges):
    data = {"time": t, "ref_clk": sum(np.where((t > edge) & (t < edge + 0.3e-9), 0.7, 0.0) for edge in edges)}
    for names, word, at in ((tdc.PHASES, phase, phase_at), (tdc.COUNTS, count, count_at)):
        for name, bit in zip(names, word):
            data[name] = ramp(t, at) if bit == "1" else np.zeros_like(t)
    return data


def test_snapshot_words_and_settling_times():
    t = np.linspace(0, 2e-9, 20001)
    phase, count = "11000011", "1111110" + "1"
    data = outputs(t, phase, count, 0.55e-9, 0.8e-9, [0.5e-9])
    (edge, phase_word, count_word, settle, phase_settle), = tdc.snapshots(data, [0.5e-9], 0.7)
    assert edge == pytest.approx(0.5e-9, abs=1e-12)
    assert phase_word == phase and count_word == count
    assert phase_settle == pytest.approx(68e-12, abs=0.5e-12)
    assert settle == pytest.approx(318e-12, abs=0.5e-12)

    # the later of the two groups sets the settling, whichever it is
    data = outputs(t, phase, count, 0.9e-9, 0.6e-9, [0.5e-9])
    (_, _, _, settle, phase_settle), = tdc.snapshots(data, [0.5e-9], 0.7)
    assert settle == pytest.approx(418e-12, abs=0.5e-12) and phase_settle == pytest.approx(418e-12, abs=0.5e-12)


def test_settling_of_a_fall_a_glitch_and_a_level_between_rails():
    t = np.linspace(0, 2e-9, 20001)
    falling = 0.7 - ramp(t, 1.0e-9)
    assert tdc.settled(t, falling, 0.5e-9, 2e-9, 0.7) == pytest.approx(518e-12, abs=0.5e-12)
    glitch = 0.7 - ramp(t, 1.2e-9) + ramp(t, 1.3e-9)
    assert tdc.settled(t, glitch, 0.5e-9, 2e-9, 0.7) == pytest.approx(818e-12, abs=0.5e-12)
    assert tdc.settled(t, np.full_like(t, 0.7), 0.5e-9, 2e-9, 0.7) == 0.0
    assert tdc.settled(t, np.full_like(t, 0.3), 0.5e-9, 2e-9, 0.7) == pytest.approx(1.5e-9)
    with pytest.raises(tdc.SimulationError):
        tdc.settled(t, falling, 2e-9, 2.5e-9, 0.7)


def test_output_moving_at_the_read_fails_a_short_gap():
    # the next arrival 1.5 ns later, the count still moving 1.46 ns after the first
    t = np.linspace(0, 3e-9, 30001)
    data = outputs(t, "11000011", "11111101", 0.55e-9, 1.95e-9, [0.5e-9, 2.0e-9])
    with pytest.raises(tdc.SimulationError, match="still moves"):
        tdc.snapshots(data, [0.5e-9, 2.0e-9], 0.7)

    # the same with the count settled in time passes
    data = outputs(t, "11000011", "11111101", 0.55e-9, 1.3e-9, [0.5e-9, 2.0e-9])
    first, second = tdc.snapshots(data, [0.5e-9, 2.0e-9], 0.7)
    assert first[2] == second[2] == "11111101"
    assert first[3] == pytest.approx(818e-12, abs=0.5e-12) and second[3] == 0.0

    # a count held between the rails is still moving as well
    data["count0"] = np.where(t > 0.9e-9, 0.3, 0.0)
    with pytest.raises(tdc.SimulationError, match="still moves"):
        tdc.snapshots(data, [0.5e-9, 2.0e-9], 0.7)


def test_late_settling_with_a_long_gap_shows_over_the_limit():
    # arrivals 2.2 ns apart: a count that moves 2.08 ns after its arrival is read as that figure
    t = np.linspace(0, 5e-9, 50001)
    data = outputs(t, "11000011", "11111101", 0.55e-9, 2.56e-9, [0.5e-9, 2.7e-9])
    first, _ = tdc.snapshots(data, [0.5e-9, 2.7e-9], 0.7)
    assert first[3] == pytest.approx(2078e-12, abs=0.5e-12)
    assert first[3] > 2000e-12

    # and a count still between the rails at the next arrival shows the whole gap
    data["count3"] = np.where(t > 1.0e-9, 0.35, 0.0)
    first, _ = tdc.snapshots(data, [0.5e-9, 2.7e-9], 0.7)
    assert first[3] == pytest.approx(2.2e-9, abs=1e-12)


def check_plan(plan, t, parts, points, step, least):
    rises = np.array(plan["rises"])
    active = rises[plan["gated"]:]
    assert plan["gated"] == 2 and np.all(rises[:2] < plan["enable"])
    assert active[0] - plan["enable"] > 6 * t
    assert plan["least"] == pytest.approx(least)
    assert np.all(np.diff(active) >= least - 1e-15)
    assert plan["stop"] >= rises[-1] + least - 1e-15

    # every part of a cycle holds an arrival, and the sweeps step across their edges
    found = np.floor((active % t) / (t / parts) + 1e-9).astype(int) % parts
    assert set(found) == set(range(parts))
    falling = rises[plan["fine"]["falling"]]
    rising = rises[plan["fine"]["rising"]]
    assert len(falling) == len(rising) == points
    assert (falling[points // 2] - tdc.FINE_CENTRE) % t == pytest.approx(t / 2, abs=1e-15)
    assert (rising[points // 2] - tdc.FINE_CENTRE + t / 2) % t == pytest.approx(t / 2, abs=1e-15)
    for sweep in (rising, falling):
        assert (np.diff(sweep) + t / 2) % t - t / 2 == pytest.approx(step, abs=1e-15)
    return rising[points // 2] - tdc.FINE_CENTRE


@pytest.mark.parametrize("ghz", [2.0, 4.0, 5.6, 9.9, 12.0])
def test_full_sweeps_cover_the_cycle_and_the_wrap(ghz):
    t = 1e-9 / ghz
    plan = tdc.schedule(t, settle=ghz == 2.0)
    least = 2.1e-9 if ghz == 2.0 else max(4 * t, 0.4e-9)
    centre = check_plan(plan, t, 16, 9, 5e-12, least)
    assert centre == pytest.approx((np.ceil(plan["enable"] / t) + 126) * t, abs=1e-15)


@pytest.mark.parametrize("ghz, settle", [(2.0, True), (2.0, False), (5.6, False), (7.0, False), (9.9, False), (7.0, True)])
def test_short_sweeps_cover_the_cycle_before_the_wrap(ghz, settle):
    t = 1e-9 / ghz
    plan = tdc.schedule(t, full=False, settle=settle)
    least = 2.1e-9 if settle else max(4 * t, 0.4e-9)
    centre = check_plan(plan, t, 8, 3, 15e-12, least)
    assert centre % t == pytest.approx(0, abs=1e-15) or centre % t == pytest.approx(t, abs=1e-15)
    if ghz == 2.0 or not settle:
        assert plan["stop"] < (np.ceil(plan["enable"] / t) + 100) * t


def test_slow_settle_deck_is_short():
    # 2.0 GHz arrivals at least 2.1 ns apart, against 2.0 ns when four cycles were the gap
    t = 0.5e-9
    plan = tdc.schedule(t, full=False, settle=True)
    assert min(np.diff(plan["rises"][2:])) >= 2.1e-9
    assert plan["stop"] < 70 * t
    assert tdc.least_gap(t, False) == pytest.approx(2.0e-9)
    assert tdc.least_gap(1e-9 / 9.9, False) == pytest.approx(0.40404e-9, rel=1e-4)


def test_visit_takes_the_nearest_phase_and_keeps_the_gap():
    t = 1e-9
    times = tdc.visit(0.0, [0.75, 0.25, 0.5], 2.1e-9, t)
    assert times == pytest.approx([0.25e-9, 2.5e-9, 4.75e-9])
    assert sorted(tdc.parts(times, t, 8)) == [2, 4, 6]


def test_ring_frequencies_follow_the_model_file(tmp_path):
    header = tmp_path / "header.spice"
    for process, fast in [("SS", 5.75), ("FF", 9.5), ("TT", 7.0)]:
        header.write_text(f"* corner\n.include /kit/models/ngspice/7nm_{process}.pm\n.temp 25\n.param vdd=0.7\n")
        assert tdc.ring_frequencies(header) == [tdc.SLOW_GHZ, fast]
    header.write_text("* corner\n.include /kit/models/ngspice/nokit.pm\n")
    with pytest.raises(tdc.SimulationError):
        tdc.ring_frequencies(header)
    with pytest.raises(OSError):
        tdc.ring_frequencies(tmp_path / "missing.spice")


def test_check_counts_a_slipped_arrival():
    t = 250e-12
    edges = [10 * t + k * (4 * t + t / 16) + t / 32 for k in range(12)]
    rows = []
    for edge in edges:
        phase, count = snapshot(int(np.floor(8 * edge / t)) % 1016)
        rows.append((edge, phase, count, 300e-12, 90e-12))
    assert tdc.check(rows, t) == (12, 0, 0, 300e-12)
    phase, count = snapshot(int(np.floor(8 * edges[5] / t)) % 1016 + 8)
    rows[5] = (edges[5], phase, count, 500e-12, 90e-12)
    assert tdc.check(rows, t) == (12, 1, 0, 500e-12)
