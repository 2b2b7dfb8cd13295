import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
SPEC = importlib.util.spec_from_file_location("drift_bench", BENCHES / "drift.py")
drift_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(drift_bench)

VDD = 0.7
PERIOD = 4e-9
RATIO = 16
# the write edge, 0.2 ns before the sampling instant it shares, with the step pulse 150 ps after it
WRITE = 2 * PERIOD + 0.3e-9
PULSE = WRITE + 0.15e-9


def waveforms(jump=0.0, slip_cycles=0.0, kick_ps=0.0, cycles=8):
    """Ring at RATIO times the reference, sampled 0.5 ns after each edge, whose frequency moves by `jump` (a fraction)
    from one reference cycle after the write on, and which gains `slip_cycles` and a phase kick of `kick_ps` over
    the cycle after the write."""
    t = np.arange(0, cycles * PERIOD, 0.5e-12)
    f0 = RATIO / PERIOD
    after = np.clip((t - PULSE) / PERIOD, 0, 1)
    phase = f0 * t + jump * f0 * np.clip(t - PULSE - PERIOD, 0, None) + slip_cycles * after + kick_ps * 1e-12 * f0 * after
    ring = np.sin(2 * np.pi * (phase + 0.25))
    offset = (t - 0.4e-9) % PERIOD
    track = VDD * np.clip((0.11e-9 - offset) / 10e-12, 0, 1) * (offset > 0.005e-9)
    clk_out = np.where(ring > 0, VDD, 0.0)
    return t, {"track": track, "ring_p": ring, "ring_n": -ring, "clk_out": clk_out}


def test_steady_ring_has_no_slip_excursion_or_residual():
    t, data = waveforms()
    found = drift_bench.step_figures(t, data, VDD, 0.0, WRITE, PERIOD)
    assert found["slips"] == 0 and found["count_errors"] == 0
    assert found["excursion_ps"] < 0.05
    assert abs(found["residual_pct"]) < 0.002


@pytest.mark.parametrize("jump", [0.001, -0.001])
def test_residual_keeps_size_and_sign(jump):
    t, data = waveforms(jump=jump)
    found = drift_bench.step_figures(t, data, VDD, 0.0, WRITE, PERIOD)
    assert found["residual_pct"] == pytest.approx(100 * jump, abs=0.002)


@pytest.mark.parametrize("kick", [6.0, -6.0])
def test_excursion_is_the_phase_move_either_way(kick):
    t, data = waveforms(kick_ps=kick)
    found = drift_bench.step_figures(t, data, VDD, 0.0, WRITE, PERIOD)
    assert found["excursion_ps"] == pytest.approx(abs(kick), abs=0.1)
    assert found["slips"] == 0


@pytest.mark.parametrize("cycles", [1.0, -1.0])
def test_slipped_cycle_is_counted(cycles):
    t, data = waveforms(slip_cycles=cycles)
    found = drift_bench.step_figures(t, data, VDD, 0.0, WRITE, PERIOD)
    assert found["slips"] == 1
    assert found["count_errors"] == 1
    assert found["excursion_ps"] == pytest.approx(1e12 * PERIOD / RATIO, rel=0.02)


def test_run_that_ends_at_the_write_fails():
    t, data = waveforms(cycles=3)
    with pytest.raises(ValueError):
        drift_bench.step_figures(t, data, VDD, 0.0, WRITE, PERIOD)


LOOP_DECK = """Vband6 band6src 0 0.0
Rband6 band6src band6 1k
Vband5 band5src 0 0.7
Vband4 band4src 0 0.7
Vband3 band3src 0 0.7
Vband2 band2src 0 0.7
Vband1 band1src 0 0.7
Vband0 band0src 0 0.7
Vgain1 gain1src 0 0.0
Vhigh highsrc 0 0.7
Rstep_up lowsrc step_up 1k
Rstep_dn lowsrc step_dn 1k
""" + "\n".join(f"Rstep_size{k} lowsrc step_size{k} 1k" for k in range(7))


def test_logic_writes_band_on_the_falling_edge_and_steps_for_one_cycle():
    text = drift_bench.logic_writes(LOOP_DECK, VDD, 63, 64, 0b1100101, 10e-9, PERIOD)
    write = 10e-9 + PERIOD / 2 + drift_bench.CLOCK_TO_Q
    start = 10e-9 + drift_bench.CLOCK_TO_Q
    assert f"Vband6 band6src 0 pwl(0 0.0 {write:.6g} 0.0 {write + drift_bench.EDGE:.6g} 0.7)" in text
    assert f"Vband0 band0src 0 pwl(0 0.7 {write:.6g} 0.7 {write + drift_bench.EDGE:.6g} 0.0)" in text
    assert f"Vstep_up step_upsrc 0 pwl(0 0 {start:.6g} 0 {start + drift_bench.EDGE:.6g} 0.7 " \
           f"{start + PERIOD:.6g} 0.7 {start + PERIOD + drift_bench.EDGE:.6g} 0)" in text
    assert "Rstep_dn lowsrc step_dn 1k" in text and "Vgain1 gain1src 0 0.0" in text
    for k, level in enumerate([1, 0, 1, 0, 0, 1, 1]):
        assert (f"Rstep_size{k} highsrc step_size{k} 1k" in text) == bool(level)
        assert (f"Rstep_size{k} lowsrc step_size{k} 1k" in text) != bool(level)


def test_logic_writes_the_down_step_on_step_dn():
    text = drift_bench.logic_writes(LOOP_DECK.replace("band6src 0 0.0", "band6src 0 0.7").replace("band5src 0 0.7", "band5src 0 0.0"),
                                    VDD, 64, 63, 3, 10e-9, PERIOD)
    assert "Vstep_dn step_dnsrc 0 pwl(" in text and "Rstep_up lowsrc step_up 1k" in text


def test_logic_writes_refuses_a_deck_without_its_sources():
    with pytest.raises(ValueError):
        drift_bench.logic_writes(LOOP_DECK.replace("Rstep_up lowsrc step_up 1k\n", ""), VDD, 63, 64, 5, 10e-9, PERIOD)
    with pytest.raises(ValueError):
        drift_bench.logic_writes(LOOP_DECK + "\nVband3 band3src 0 0.7", VDD, 63, 64, 5, 10e-9, PERIOD)


def test_shortest_period_finds_one_short_cycle():
    t = np.arange(0, 5e-9, 0.25e-12)
    edges = np.cumsum([0.2e-9] + [250e-12] * 8 + [200e-12] + [250e-12] * 8)
    clk = np.zeros_like(t)
    for edge in edges:
        clk[(t >= edge) & (t < edge + 100e-12)] = VDD
    shortest, longest = drift_bench.shortest_period(t, clk, VDD, 0.1e-9)
    assert shortest == pytest.approx(200e-12, abs=1e-12)
    assert longest == pytest.approx(250e-12, abs=1e-12)
    with pytest.raises(ValueError):
        drift_bench.shortest_period(t, clk, VDD, 4.9e-9)


def test_step_size_from_the_counts_and_the_chord(monkeypatch):
    fref = 230e6
    found = {"band0": 6.0e9, "band127": 1.9e9, "edge": 3.60e9, "chord": 3.68e9}
    asked = []

    def band_step(d0, d127, ratio, band):
        asked.append((d0, d127, ratio, band))
        return 40 if band == 63 else 44

    monkeypatch.setattr(drift_bench.logic_code, "band_step_quarters", band_step)
    counts, quarters, chord, code = drift_bench.step_size(found, fref, 63)
    assert counts == [int(np.floor(24 * 6.0e9 / fref)), int(np.floor(24 * 1.9e9 / fref))]
    assert asked == [(*counts, 16, 63)] and quarters == 40
    assert chord == int(np.floor(256 * 0.08e9 / fref))
    assert code == drift_bench.logic_code.step_code(quarters, chord)

    # the band before the step reaches the band step, and a down step's chord runs below its edge
    down = drift_bench.step_size(found | {"chord": 3.52e9}, fref, 64)
    assert asked[-1] == (*counts, 16, 64) and down[1] == 44 and down[2] == chord
    with pytest.raises(KeyError):
        drift_bench.step_size({"band0": 6.0e9, "band127": 1.9e9, "edge": 3.6e9}, fref, 63)


def test_step_size_with_the_logic_band_step():
    fref = 230e6
    found = {"band0": 6.0e9, "band127": 1.9e9, "edge": 3.60e9, "chord": 3.68e9}
    for before in (63, 64):
        counts, quarters, chord, code = drift_bench.step_size(found, fref, before)
        assert quarters == drift_bench.logic_code.band_step_quarters(*counts, 16, before)
        assert code == drift_bench.logic_code.step_code(quarters, chord)


def test_combined_adds_slips_and_takes_the_worst_of_both():
    outputs = {"up": "slips = 1\nshortest_period_ps = 240.5\nresidual_pct = 0.0300\n",
               "down": "slips = 0\nshortest_period_ps = 251.0\nresidual_pct = 0.0700\n"}
    found = drift_bench.combined(outputs)
    assert found["slips"] == "1" and found["shortest_period_ps"] == "240.50" and found["residual_pct"] == "0.0700"
    assert found["up_slips"] == "1" and found["down_residual_pct"] == "0.0700"
    with pytest.raises(ValueError):
        drift_bench.combined({"up": outputs["up"], "down": "slips = 0\n"})


def test_bits_are_most_significant_first():
    assert drift_bench.bits(64, 7) == [1, 0, 0, 0, 0, 0, 0]
    assert drift_bench.bits(63, 7) == [0, 1, 1, 1, 1, 1, 1]
    for value, width in ((128, 7), (64, 6), (-1, 7)):
        with pytest.raises(ValueError):
            drift_bench.bits(value, width)
