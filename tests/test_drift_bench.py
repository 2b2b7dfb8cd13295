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


def test_stepped_source_holds_or_moves():
    held = drift_bench.stepped_source("band3", 1, 1, 5e-9, VDD)
    assert "pwl" not in held and "Vband3 band3src 0 0.7" in held
    moved = drift_bench.stepped_source("band3", 0, 1, 5e-9, VDD)
    assert "pwl(0 0.0 5e-09 0.0 5.03e-09 0.7)" in moved
    assert drift_bench.bits(64, 7) == [1, 0, 0, 0, 0, 0, 0]
    assert drift_bench.bits(63, 7) == [0, 1, 1, 1, 1, 1, 1]
