import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import finder  # noqa: E402
import finder_mismatch  # noqa: E402
from pll import measure  # noqa: E402

VDD = 0.7
STEP = 1e-12


def square(t, period, delay, high, vdd=VDD):
    """A square wave rising at delay + k * period and high for `high` of each period."""
    phase = np.mod(t - delay, period)
    return np.where((t >= delay) & (phase < high), vdd, 0.0)


def step_at(t, instant, before, after):
    return np.where(t < instant, before, after)


def run_vectors(code=37, ring_hertz=4.1e9, release=6.5e-9, written=49.5e-9, landing=60e-12, ring_code=None):
    """A finder run with a known answer: reference rising every 4 ns from 1 ns with a 25% high time, reset let go
    at `release`, preset falling and the band written at `written`, landing on the ring's lines `landing` later
    as `ring_code`, and the ring at `ring_hertz` throughout."""
    t = np.arange(0.0, 56e-9, STEP)
    data = {"time": t,
            "ref_clk": square(t, 4e-9, 1e-9, 1e-9),
            "rst_n": step_at(t, release, 0.0, VDD),
            "preset": step_at(t, written, VDD, 0.0),
            "cal_fail": np.zeros_like(t),
            "ring_p": 0.35 + 0.35 * np.sin(2 * np.pi * ring_hertz * t),
            "ring_n": 0.35 - 0.35 * np.sin(2 * np.pi * ring_hertz * t),
            "vctrl": np.full_like(t, 0.33),
            "zero": np.full_like(t, 0.33)}
    ring_code = code if ring_code is None else ring_code
    for k in range(7):
        data[f"band{k}"] = step_at(t, written + 20e-12, 0.0, VDD * ((code >> k) & 1))
        data[f"ring_band{k}"] = step_at(t, written + landing, 0.0, VDD * ((ring_code >> k) & 1))
    return data


LOG = "logic edge: state 2 band 127 position 3\nfinder_d0 = 580\nfinder_d127 = 310\n"


def test_figures_of_a_known_run():
    found = finder.figures(run_vectors(), VDD, 16, LOG)
    assert found["cycles"] == 11
    assert found["band"] == 37
    assert found["band_offset_pct"] == pytest.approx(2.5, abs=1e-3)
    assert found["band_error_pct"] == pytest.approx(2.5, abs=1e-3)
    assert (found["d0"], found["d127"]) == (580, 310)


def test_band_is_read_a_settling_time_after_it_lands_on_the_ring():
    for landing in (60e-12, 150e-12):
        found = finder.figures(run_vectors(landing=landing), VDD, 16, LOG)
        assert found["landed_ps"] == pytest.approx(landing * 1e12, abs=2)
        assert found["read_from_ns"] >= (landing + finder.BAND_SETTLE) * 1e9 - 1e-3
        assert found["read_from_ns"] < (landing + finder.BAND_SETTLE) * 1e9 + 0.3


def test_landing_is_the_last_ring_line_to_cross():
    data = run_vectors(code=0b1000000)
    t = data["time"]
    data["ring_band6"] = step_at(t, 49.5e-9 + 40e-12, 0.0, VDD)
    data["ring_band0"] = np.where((t > 49.5e-9 + 30e-12) & (t < 49.5e-9 + 90e-12), VDD, 0.0)
    assert finder.band_landed(t, [data[f"ring_band{k}"] for k in range(7)], VDD, 49.5e-9) == \
        pytest.approx(49.5e-9 + 90e-12, abs=2 * STEP)
    # a band that leaves every line as it was lands with the write
    still = [np.full_like(t, VDD)] * 7
    assert finder.band_landed(t, still, VDD, 49.5e-9) == pytest.approx(49.5e-9)


def test_late_landing_or_a_wrong_ring_code_fails():
    with pytest.raises(finder.FinderError, match="lands on the ring"):
        finder.figures(run_vectors(landing=finder.LANDING + 50e-12), VDD, 16, LOG)
    with pytest.raises(finder.FinderError, match="carry 36 against 37"):
        finder.figures(run_vectors(ring_code=36), VDD, 16, LOG)


def test_slow_band_gives_a_negative_offset_and_a_positive_error():
    found = finder.figures(run_vectors(ring_hertz=3.9e9), VDD, 16, LOG)
    assert found["band_offset_pct"] == pytest.approx(-2.5, abs=1e-3)
    assert found["band_error_pct"] == pytest.approx(2.5, abs=1e-3)


def test_target_follows_the_ratio():
    found = finder.figures(run_vectors(ring_hertz=3.5e9), VDD, 14, LOG)
    assert found["band_error_pct"] == pytest.approx(0.0, abs=1e-3)


def test_ring_frequency_is_not_halved_or_doubled():
    t = np.arange(0.0, 5e-9, STEP)
    p = 0.35 + 0.35 * np.sin(2 * np.pi * 4e9 * t)
    hertz, start, stop = finder.ring_frequency(t, p, VDD - p, 1e-9, 8)
    assert hertz == pytest.approx(4e9, rel=1e-5)
    assert stop - start == pytest.approx(2e-9, rel=1e-4)


def test_ring_frequency_needs_its_periods():
    t = np.arange(0.0, 2e-9, STEP)
    p = 0.35 + 0.35 * np.sin(2 * np.pi * 4e9 * t)
    with pytest.raises(finder.FinderError, match="ring periods"):
        finder.ring_frequency(t, p, VDD - p, 1e-9, 8)


def test_cycles_count_rising_reference_edges_only():
    t = np.arange(0.0, 56e-9, STEP)
    ref = square(t, 4e-9, 1e-9, 1e-9)
    assert finder.cycles_to_write(t, ref, VDD, 6.5e-9, 49.5e-9) == 11
    # the same instants on the inverted reference meet its falling edges, of which there are ten
    assert finder.cycles_to_write(t, VDD - ref, VDD, 6.5e-9, 49.5e-9) == 10


def test_band_write_before_release_is_refused():
    t = np.arange(0.0, 20e-9, STEP)
    with pytest.raises(finder.FinderError):
        finder.cycles_to_write(t, square(t, 4e-9, 1e-9, 1e-9), VDD, 10e-9, 9e-9)


def test_band_write_is_the_first_preset_fall_after_release():
    t = np.arange(0.0, 30e-9, STEP)
    preset = np.where((t > 2e-9) & (t < 3e-9), 0.0, VDD)
    preset = np.where(t > 20e-9, 0.0, preset)
    assert finder.band_write(t, preset, VDD, 5e-9) == pytest.approx(20e-9, abs=2 * STEP)


def test_preset_never_released_fails():
    t = np.arange(0.0, 30e-9, STEP)
    with pytest.raises(finder.FinderError, match="never released"):
        finder.band_write(t, np.full_like(t, VDD), VDD, 5e-9)


def test_band_code_reads_the_least_significant_bit_first():
    t = np.array([0.0, 1e-9])
    bits = [np.full(2, VDD * ((37 >> k) & 1)) for k in range(7)]
    assert finder.band_code(t, bits, VDD, 0.5e-9) == 37
    assert finder.band_code(t, bits[::-1], VDD, 0.5e-9) == 0b1010010


def test_band_bit_at_mid_rail_fails():
    t = np.array([0.0, 1e-9])
    bits = [np.zeros(2) for _ in range(7)]
    bits[3] = np.full(2, VDD / 2)
    with pytest.raises(finder.FinderError, match="neither low nor high"):
        finder.band_code(t, bits, VDD, 0.5e-9)


def test_reset_released_twice_or_never_fails():
    t = np.arange(0.0, 10e-9, STEP)
    with pytest.raises(finder.FinderError):
        finder.reset_release(t, np.zeros_like(t), VDD)
    with pytest.raises(finder.FinderError):
        finder.reset_release(t, square(t, 4e-9, 1e-9, 1e-9), VDD)


def test_cal_fail_fails_the_run():
    data = run_vectors()
    data["cal_fail"] = step_at(data["time"], 40e-9, 0.0, VDD)
    with pytest.raises(finder.FinderError, match="cal_fail"):
        finder.figures(data, VDD, 16, LOG)


def test_missing_or_garbled_counts_in_the_log_fail():
    with pytest.raises(finder.FinderError):
        finder.logged_words("finder_d0 = 580\n")
    with pytest.raises(finder.FinderError):
        finder.logged_words("finder_d0 = 580\nfinder_d127 = 3x0\n")
    with pytest.raises(finder.FinderError):
        finder.logged_words("")


def test_missing_or_garbled_run_file_fails(tmp_path):
    names = list(finder.SIGNALS)
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "run.dat", names)
    (tmp_path / "run.dat").write_text("0 0.1 0 0.2\n1e-12 0.1 1e-12 oops\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "run.dat", names)


def test_worst_seed_in_both_orders():
    assert finder_mismatch.worst({3: 0.4, 5: 1.1}) == (5, 1.1)
    assert finder_mismatch.worst({5: 1.1, 3: 0.4}) == (5, 1.1)
    assert finder_mismatch.worst({5: 0.4, 3: 1.1}) == (3, 1.1)
    with pytest.raises(finder.FinderError):
        finder_mismatch.worst({})


def test_seeds_take_the_ratios_in_turn():
    assert [finder_mismatch.ratio_of(seed) for seed in finder_mismatch.SEEDS] == [14, 15, 16, 17, 18]
    assert finder_mismatch.WORKERS <= 3


def test_reset_is_let_go_between_reference_edges_after_the_lead():
    for ratio, delay in finder.REFERENCE_DELAY.items():
        release = finder.release_time(delay)
        assert release >= finder.LEAD
        assert np.mod(release - delay, finder.TREF) == pytest.approx(finder.TREF / 2)
        assert release - finder.LEAD < finder.TREF


def test_each_ratio_has_its_own_reference_delay():
    delays = [finder.REFERENCE_DELAY[ratio] for ratio in finder.RATIOS]
    assert len(set(delays)) == len(delays)


def test_ratio_from_the_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_RATIO", "17")
    assert finder.ratio_of_run() == 17
    monkeypatch.setenv("SIGNOFF_RATIO", "15.0")
    assert finder.ratio_of_run() == 15
    for wrong in ("13", "seventeen", "16.5", "nan", "inf", ""):
        monkeypatch.setenv("SIGNOFF_RATIO", wrong)
        with pytest.raises(finder.FinderError):
            finder.ratio_of_run()
    monkeypatch.delenv("SIGNOFF_RATIO")
    with pytest.raises(finder.FinderError):
        finder.ratio_of_run()


def test_release_may_come_before_the_first_reference_edge():
    delay = finder.REFERENCE_DELAY[14]
    release = finder.release_time(delay)
    assert release == pytest.approx(delay - finder.TREF / 2)
    assert finder.release_time(finder.LEAD + finder.TREF) == pytest.approx(finder.LEAD + finder.TREF / 2)


def test_run_ends_one_read_window_after_the_last_allowed_write():
    for delay in finder.REFERENCE_DELAY.values():
        release = finder.release_time(delay)
        last_edge = release + (finder.CYCLE_LIMIT - 0.5) * finder.TREF
        assert np.mod(last_edge - delay, finder.TREF) == pytest.approx(0.0, abs=1e-15) or \
            np.mod(last_edge - delay, finder.TREF) == pytest.approx(finder.TREF)
        assert finder.stop_time(delay) - last_edge == pytest.approx(finder.WRITE_LATENCY + finder.AFTER_WRITE)
        assert finder.stop_time(delay) < last_edge + finder.TREF


CORNER = SimpleNamespace(header=Path("header.spice"), netlist=Path("cells.spice"), vdd=0.7, name="tt")


def test_core_is_held_only_in_its_power_up(tmp_path):
    plain = finder.core_file(tmp_path / "run").read_text()
    held = finder.core_file(tmp_path / "start", CORNER).read_text()
    assert "Vheld" not in plain
    for k, level in enumerate(finder.RING_PATTERN):
        assert f"Vheld_p{k} p{k} vss {level * 0.7:.6g}\n" in held
    assert "Vheld_vctrl vctrl vss 0.35\n" in held and "Vheld_zero zero vss 0.35\n" in held
    assert held.index("Vheld_p0") < held.index(".ends finder_core")


def test_core_leaves_out_the_blocks_idle_before_the_band_write():
    core = (finder.ROOT / "cells/finder_core.spice").read_text().replace("\n+", " ")
    instances = {line.split()[-1] for line in core.splitlines() if line.startswith("X")}
    assert instances == {"refbuf", "sampler", "gm_pump", "loop_filter", "bias", "band_drive", "ring", "taps", "outbuf",
                         "tdc_flops", "tspc_counter"}
    assert core.splitlines()[0].split()[2:] == ["vdd", "vss"] + finder.CORE_PORTS.split()


def test_power_up_holds_the_reset_levels(tmp_path):
    text = finder.power_up_deck(CORNER, tmp_path / "core.spice")
    for net in ("preset", "tdc_en", "cnt_en"):
        assert f"R{net} highsrc {net} 1k" in text
    for net in ("band6", "band0", "gain1", "steer_up"):
        assert f"R{net} lowsrc {net} 1k" in text
    assert "Cspine clk_out 0 100f" in text


def test_run_deck_starts_from_a_held_operating_point(tmp_path):
    text = finder.deck(CORNER, 16, finder.REFERENCE_DELAY[16], tmp_path / "logic.vvp", tmp_path / "core.spice",
                       {"xcore.vctrl": 0.35}, 50e-9, 1.49e-12)
    tran = [line for line in text.splitlines() if line.startswith("tran ")]
    assert tran == ["tran 1.49e-12 5e-08 0 1.49e-12"]
    assert ".ic v(xcore.vctrl)=0.35" in text
    assert "Rabove lowsrc above 1k" in text and "Rbelow lowsrc below 1k" in text
    for net in finder.FLAGS:
        assert f"Rflag_{net} {net} 0 1meg" in text
    # the band bits leave the logic through output stages of one size, and the core's band drivers take them on
    assert "Xdrive_band6 vdd 0 band6_logic band6 finder_driver inner=2 outer=8" in text
    assert "Xdrive_band0 vdd 0 band0_logic band0 finder_driver inner=2 outer=8" in text
    assert "v(xcore.ring_band6)" in text


def test_window_frequency_takes_every_whole_period_after_its_start():
    t = np.arange(0.0, 6e-9, STEP / 4)
    p = 0.35 + 0.35 * np.sin(2 * np.pi * 6e9 * t)
    hertz, periods = finder.window_frequency(t, p, VDD - p, 2e-9)
    assert hertz == pytest.approx(6e9, rel=1e-5)
    assert periods == 23
    # p and n swapped put the crossings half a period later, at the same frequency
    hertz, _ = finder.window_frequency(t, VDD - p, p, 2e-9)
    assert hertz == pytest.approx(6e9, rel=1e-5)
    with pytest.raises(finder.FinderError, match="ring periods"):
        finder.window_frequency(t, p, VDD - p, 5e-9)


def test_step_is_a_hundredth_of_the_ring_period():
    assert finder.step_for(6.71e9, 100) == pytest.approx(1.4903e-12, rel=1e-4)
    assert finder.step_for(9.45e9, 200) == pytest.approx(0.5291e-12, rel=1e-3)
    for hertz, steps in ((0.0, 100), (float("nan"), 100), (6.7e9, 0)):
        with pytest.raises(finder.FinderError):
            finder.step_for(hertz, steps)


def ring_run(before=6e9, after=3e9, leaves=22.5e-9, step=STEP, stop=30e-9):
    """A run whose ring runs at `before` until the band leaves 0 at `leaves` and at `after` from then on, with
    reset let go at 0.6 ns and the band written as 127."""
    t = np.arange(0.0, stop, step)
    phase = np.where(t < leaves, before * t, before * leaves + after * (t - leaves))
    data = {"time": t, "rst_n": step_at(t, 0.6e-9, 0.0, VDD),
            "ring_p": 0.35 + 0.35 * np.sin(2 * np.pi * phase), "ring_n": 0.35 - 0.35 * np.sin(2 * np.pi * phase)}
    for k in range(7):
        data[f"band{k}"] = step_at(t, leaves - 50e-12, 0.0, VDD)
        data[f"ring_band{k}"] = step_at(t, leaves, 0.0, VDD)
    return data


def test_band_zero_ends_at_the_first_band_bit_to_rise():
    data = ring_run()
    bits = [data[f"ring_band{k}"] for k in range(7)]
    assert finder.band_leaves_zero(data["time"], bits, VDD, 0.6e-9) == pytest.approx(22.5e-9, abs=2 * STEP)
    bits[3] = step_at(data["time"], 12e-9, 0.0, VDD)
    assert finder.band_leaves_zero(data["time"], bits, VDD, 0.6e-9) == pytest.approx(12e-9, abs=2 * STEP)
    with pytest.raises(finder.FinderError, match="never leaves"):
        finder.band_leaves_zero(data["time"], [np.zeros_like(data["time"])] * 7, VDD, 0.6e-9)


def test_density_reads_the_ring_before_the_band_leaves_zero_only():
    hertz, periods, per_cycle = finder.density(ring_run(), VDD, 1.6e-12)
    assert hertz == pytest.approx(6e9, rel=1e-4)
    assert periods == 131
    assert per_cycle == pytest.approx(1 / (6e9 * 1.6e-12), rel=1e-4)
    # the slower ring after the write must not pull the figure down
    hertz, _, _ = finder.density(ring_run(after=1.5e9), VDD, 1.6e-12)
    assert hertz == pytest.approx(6e9, rel=1e-4)


def fake_simulation(monkeypatch, step, probe_hz, data):
    def simulate(corner, ratio, folder, stop, steps):
        return data, LOG, {"step": step, "probe_hz": probe_hz, "cpu": {"power_up": 1.0, "probe": 2.0, "run": 3.0}}
    monkeypatch.setattr(finder, "simulate", simulate)


def test_run_fails_when_the_ring_outruns_the_probe(monkeypatch, tmp_path):
    data = run_vectors(ring_hertz=4.1e9)
    t = data["time"]
    fast = step_at(t, 49.5e-9, 6e9, 4.1e9)
    phase = np.cumsum(fast) * STEP
    data["ring_p"] = 0.35 + 0.35 * np.sin(2 * np.pi * phase)
    data["ring_n"] = 0.35 - 0.35 * np.sin(2 * np.pi * phase)

    # probe and run agree: the run passes with its own density
    fake_simulation(monkeypatch, 1 / (6e9 * 100), 6e9, data)
    found, _ = finder.run(CORNER, 16, tmp_path)
    assert found["steps_per_cycle"] == pytest.approx(100, rel=1e-3)
    assert found["band0_ghz"] == pytest.approx(6.0, rel=1e-3)
    assert found["step_ps"] == pytest.approx(1e12 / 6e11, rel=1e-6)

    # a step taken from a probe 5% slow leaves the ring 95 steps a cycle, which fails
    fake_simulation(monkeypatch, 1 / (5.7e9 * 100), 5.7e9, data)
    with pytest.raises(finder.FinderError, match="steps a cycle"):
        finder.run(CORNER, 16, tmp_path)


def test_probe_lets_the_ring_go_at_band_zero(tmp_path):
    text = finder.probe_deck(CORNER, tmp_path / "core.spice", {"xcore.vctrl": 0.35})
    assert "d_cosim" not in text and "Vheld" not in text
    assert ".ic v(xcore.vctrl)=0.35" in text
    assert ".ic " + " ".join(f"v(xcore.p{k})={level * 0.7}" for k, level in enumerate(finder.RING_PATTERN)) in text
    for net in ("preset", "tdc_en", "cnt_en"):
        assert f"R{net} highsrc {net} 1k" in text
    for k in range(7):
        assert f"Rband{k} lowsrc band{k} 1k" in text
    tran = [line for line in text.splitlines() if line.startswith("tran ")]
    assert tran == [f"tran {finder.PROBE_STEP:.4g} {finder.PROBE_UNTIL:.6g} 0 {finder.PROBE_STEP:.4g}"]


def test_probe_reads_its_own_vectors_and_fails_without_them(monkeypatch, tmp_path):
    def ringing(deck, folder, name):
        t = np.arange(0.0, finder.PROBE_UNTIL, 0.5e-12)
        p = 0.35 + 0.35 * np.sin(2 * np.pi * 6.7e9 * t)
        Path(folder, "probe.dat").write_text("\n".join(f"{a:.6e} {b:.6e} {a:.6e} {0.7 - b:.6e}" for a, b in zip(t, p)))
        return "", 12.0
    monkeypatch.setattr(finder.ngspice, "run_timed", ringing)
    hertz, cpu = finder.probe(CORNER, tmp_path, {})
    assert hertz == pytest.approx(6.7e9, rel=1e-4) and cpu == 12.0

    monkeypatch.setattr(finder.ngspice, "run_timed", lambda deck, folder, name: ("", 12.0))
    (tmp_path / "probe.dat").unlink()
    with pytest.raises(FileNotFoundError):
        finder.probe(CORNER, tmp_path, {})
