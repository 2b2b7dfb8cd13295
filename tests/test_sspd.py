import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("sspd", Path(__file__).parents[1] / "benches" / "sspd.py")
sspd = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sspd)

VDD = 0.7


def trapezoid(t, starts, width, edge):
    """Rail-to-rail pulses of the given width at vdd/2, with linear edges of `edge` seconds 0 to 100%."""
    v = np.zeros_like(t)
    for start in starts:
        rise = np.clip((t - start + edge / 2) / edge, 0, 1)
        fall = np.clip((t - start - width + edge / 2) / edge, 0, 1)
        v = np.maximum(v, VDD * (rise - fall))
    return v


def test_window_charge_known_pulses():
    t = np.linspace(0, 4e-9, 4001)
    current = np.where((t > 1.2e-9) & (t < 1.3e-9), 2e-6, 0.0) - np.where((t > 3.2e-9) & (t < 3.25e-9), 4e-6, 0.0)
    charge = sspd.window_charge(t, current, [1e-9, 2e-9, 3e-9, 4e-9])
    assert charge == pytest.approx([2e-16, 0.0, -2e-16], abs=3e-18)


def test_window_charge_rejects_bad_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        sspd.window_charge(t, np.zeros(10), [0, 1e-9])
    with pytest.raises(ValueError):
        sspd.window_charge(t, np.full(11, np.nan), [0, 1e-9])
    with pytest.raises(ValueError):
        sspd.window_charge(t, np.zeros(11), [0, 2e-9])
    with pytest.raises(ValueError):
        sspd.window_charge(t, np.zeros(11), [0.5e-9])


def test_timing_error_sign_and_size():
    t = np.arange(0, 9e-9, 0.2e-12)
    track = trapezoid(t, [1e-9, 5e-9], 80e-12, 5e-12)
    falls = np.array([1.08e-9, 5.08e-9])

    # the ring crosses 10 ps after the first instant and 7 ps before the second
    late = falls[0] + 10e-12
    ring_phase = (t - late) / 250e-12
    tap_p = VDD / 2 * (1 + np.sin(2 * np.pi * ring_phase))
    tap_n = VDD - tap_p
    shifted = np.where(t > 4e-9, np.interp(t + 17e-12, t, tap_p), tap_p)
    instants, errors = sspd.timing_errors(t, track, shifted, VDD - shifted, VDD)
    assert instants == pytest.approx(falls, abs=0.2e-12)
    assert errors * 1e12 == pytest.approx([10.0, -7.0], abs=0.3)


def test_timing_error_needs_taps():
    t = np.linspace(0, 2e-9, 2001)
    track = trapezoid(t, [0.5e-9], 80e-12, 5e-12)
    with pytest.raises(ValueError):
        sspd.timing_errors(t, track, np.zeros_like(t), np.zeros_like(t), VDD)


def test_zero_crossing_and_slope():
    x = np.arange(-20.0, 21.0, 2.5)
    y = -40.0 * (x - 3.0)
    assert sspd.zero_crossing(x, y) == pytest.approx(3.0)
    assert sspd.local_slope(x, y, 3.0, 5.0) == pytest.approx(-40.0)
    assert sspd.zero_crossing(x[::-1], y[::-1]) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        sspd.zero_crossing(x, np.abs(y) + 1)
    with pytest.raises(ValueError):
        sspd.local_slope(x, y, 100.0, 1.0)


def test_linear_range_of_a_clipped_line():
    x = np.arange(-30.0, 31.0, 1.0)
    y = np.clip(0.1 * (x - 2.0), -0.5, 1.0)
    above, below = sspd.linear_range(x, y, 2.0, 0.1)
    # the clip departs by over 10% from 12 ps above the centre and 6 ps below it
    assert above == pytest.approx(11.0)
    assert below == pytest.approx(5.0)


def test_pulse_widths_and_edges():
    t = np.arange(0, 3e-9, 0.1e-12)
    v = trapezoid(t, [0.5e-9, 1.5e-9], 100e-12, 10e-12)
    assert sspd.pulse_widths(t, v, VDD) * 1e12 == pytest.approx([100.0, 100.0], abs=0.2)
    assert sspd.edge_times(t, v, VDD, "rise") * 1e12 == pytest.approx([6.0, 6.0], abs=0.2)
    assert sspd.edge_times(t, v, VDD, "fall") * 1e12 == pytest.approx([6.0, 6.0], abs=0.2)
    with pytest.raises(ValueError):
        sspd.pulse_widths(t, np.zeros_like(t), VDD)


def test_charge_figures_known_detector():
    dt = np.arange(-60.0, 60.1, 2.5)
    held = np.clip(-40.0 * (dt - 1.0), -700, 700)
    tp = 100e-12
    gm = 30e-6
    charge = np.clip(gm * (-held * 1e-3) * tp * 1e15 + 0.02, -1.0, 1.2)
    f = sspd.charge_figures(np.column_stack([dt, charge, held]), tp)
    assert f["slope_mv_ps"] == pytest.approx(40.0, rel=1e-3)
    assert f["gm_us"] == pytest.approx(30.0, rel=1e-3)
    assert f["charge_slope_fc_ps"] == pytest.approx(0.12, rel=1e-3)
    assert f["offset_ps"] == pytest.approx(1.0 - 0.02 / 0.12, abs=0.01)
    assert f["saturation_up_ua"] == pytest.approx(12.0)
    assert f["saturation_down_ua"] == pytest.approx(-10.0)


def test_edges_keep_their_order():
    t = np.arange(0, 3e-9, 0.1e-12)
    slow_first = np.maximum(trapezoid(t, [0.5e-9], 100e-12, 20e-12), trapezoid(t, [1.5e-9], 100e-12, 10e-12))
    fast_first = np.maximum(trapezoid(t, [0.5e-9], 100e-12, 10e-12), trapezoid(t, [1.5e-9], 100e-12, 20e-12))
    assert sspd.edge_times(t, slow_first, VDD, "rise") * 1e12 == pytest.approx([12.0, 6.0], abs=0.2)
    assert sspd.edge_times(t, fast_first, VDD, "rise") * 1e12 == pytest.approx([6.0, 12.0], abs=0.2)


def test_charge_figures_reject_garbled_rows():
    with pytest.raises(ValueError):
        sspd.charge_figures(np.zeros((5, 2)), 100e-12)
    with pytest.raises(ValueError):
        sspd.charge_figures(np.full((5, 3), np.nan), 100e-12)
