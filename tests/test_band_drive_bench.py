import sys
from pathlib import Path

import numpy as np
import pytest

sys.path[:0] = [str(Path(__file__).resolve().parents[1] / "benches"), str(Path(__file__).resolve().parents[1])]
import band_drive  # noqa: E402

VDD = 0.7
HOLD = 2e-9
CODES = (63, 64, 63)


def ramp(t, start, edge=20e-12, rising=True):
    level = np.clip((t - start) / edge, 0, 1)
    return VDD * (level if rising else 1 - level)


def lines(delays, codes=CODES):
    """Inputs that change at each hold and outputs that follow each bit after its own delay, delays[bit] in s."""
    t = np.arange(0, len(codes) * HOLD, 0.5e-12)
    inputs, outputs = [], []
    for bit in range(7):
        wave_in = np.full_like(t, VDD * ((codes[0] >> bit) & 1))
        wave_out = wave_in.copy()
        for number, (before, after) in enumerate(zip(codes, codes[1:]), 1):
            old, new = (before >> bit) & 1, (after >> bit) & 1
            if old != new:
                change = t >= number * HOLD
                wave_in[change] = ramp(t, number * HOLD, rising=bool(new))[change]
                later = t >= number * HOLD + delays[bit]
                wave_out[later] = ramp(t, number * HOLD + delays[bit], rising=bool(new))[later]
        inputs.append(wave_in)
        outputs.append(wave_out)
    return t, inputs, outputs


def test_known_delays_give_their_spread_in_both_directions():
    delays = [40e-12, 41e-12, 42e-12, 43e-12, 44e-12, 45e-12, 47e-12]
    t, inputs, outputs = lines(delays)
    found = band_drive.transition_delays(t, inputs, outputs, VDD, CODES, HOLD)
    assert len(found) == 2
    for change in found:
        assert sorted(change) == list(range(7))
        assert [change[bit] for bit in range(7)] == pytest.approx(delays, abs=0.5e-12)
    spread, longest = band_drive.skew(found)
    assert spread == pytest.approx(7e-12, abs=0.5e-12)
    assert longest == pytest.approx(47e-12, abs=0.5e-12)


def test_the_worst_change_sets_the_skew_whichever_comes_first():
    small = {0: 40e-12, 6: 42e-12}
    large = {0: 40e-12, 6: 55e-12}
    assert band_drive.skew([small, large])[0] == pytest.approx(15e-12)
    assert band_drive.skew([large, small])[0] == pytest.approx(15e-12)


def test_a_bit_that_does_not_change_or_one_that_glitches_fails():
    delays = [40e-12] * 7
    t, inputs, outputs = lines(delays)
    stuck = list(outputs)
    stuck[6] = np.zeros_like(t)
    with pytest.raises(ValueError, match="band6"):
        band_drive.transition_delays(t, inputs, stuck, VDD, CODES, HOLD)
    t, inputs, outputs = lines(delays, (63, 62, 63))
    outputs[5] = np.where((t > 2.1e-9) & (t < 2.2e-9), 0.0, outputs[5])
    with pytest.raises(ValueError, match="band5"):
        band_drive.transition_delays(t, inputs, outputs, VDD, (63, 62, 63), HOLD)


def test_missing_lines_or_changes_of_one_bit_fail():
    t, inputs, outputs = lines([40e-12] * 7)
    with pytest.raises(ValueError):
        band_drive.transition_delays(t, inputs[:6], outputs, VDD, CODES, HOLD)
    with pytest.raises(ValueError):
        band_drive.skew([{3: 40e-12}, {}])


def test_sources_hold_each_code_for_its_time():
    text = band_drive.sources((63, 64), VDD, HOLD)
    assert f"Vband_in6 band_in6_source 0 pwl(0.0000e+00 0 {HOLD:.4e} 0 {HOLD + band_drive.EDGE:.4e} 0.7)" in text
    assert f"Vband_in0 band_in0_source 0 pwl(0.0000e+00 0.7 {HOLD:.4e} 0.7 {HOLD + band_drive.EDGE:.4e} 0)" in text
    assert "Rband_in3 band_in3_source band_in3 100" in text
