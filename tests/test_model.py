import dataclasses
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT))

from model import analysis  # noqa: E402
from model.loop import Controls, Loop  # noqa: E402
from model.plant import provisional_plant  # noqa: E402
from model.step_response import phase_step, tail  # noqa: E402
from model.tdc import GATED_COUNT, GATED_PHASE, words  # noqa: E402

SPEC = importlib.util.spec_from_file_location("tdc_bench", ROOT / "benches" / "tdc.py")
tdc_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tdc_bench)

LOCK_BAND = {"tt": 57, "ss": 17, "ff": 97}
TARGET = 4e9


def locked_loop(corner="tt", error=0.0, gain=1):
    plant = provisional_plant(corner)
    band = LOCK_BAND[corner]
    loop = Loop(plant, ratio=16)
    loop.place(band, plant.vctrl_for(band, TARGET), error_s=error)
    return loop, Controls(band=band, gain=gain, preset=False, pump_en=True, tdc_en=False, cnt_en=False)


def run(loop, controls, cycles):
    return [loop.step(controls) for _ in range(cycles)]


# encoder

def test_encoder_inverts_the_bench_decode_at_every_position():
    for position in range(1016):
        phase, count = words(position)
        assert 0 <= phase < 256 and 0 <= count < 256
        assert tdc_bench.eighths(format(phase, "08b"), format(count, "08b")) == position


def test_encoder_wraps_and_gives_the_gated_phase_code():
    assert words(1016 + 37) == words(37)
    assert words(-1) == words(1015)
    assert tdc_bench.phase_eighth(format(GATED_PHASE, "08b")) == 3
    assert GATED_COUNT == 0


def test_snapshots_count_the_ring_cycles_between_edges():
    loop, _ = locked_loop()
    controls = Controls(band=LOCK_BAND["tt"], preset=False, tdc_en=True, cnt_en=True)
    loop.frequency_scale = 1.0123
    start = loop.theta
    first = loop.step(controls)
    origin = loop.theta
    readouts = run(loop, controls, 3)
    counted = ((tdc_bench.eighths(format(readouts[-1].phase, "08b"), format(readouts[-1].count, "08b"))
                - tdc_bench.eighths(format(first.phase, "08b"), format(first.count, "08b"))) % 1016) / 8
    assert start < origin
    assert counted == pytest.approx(loop.theta - origin, abs=0.125)
    assert counted == pytest.approx(3 * 16 * 1.0123, abs=0.2)


def test_dropping_cnt_en_clears_the_count_and_tdc_en_gates_the_phase():
    loop, _ = locked_loop()
    on = Controls(band=LOCK_BAND["tt"], preset=False, tdc_en=True, cnt_en=True)
    loop.step(on)
    gated = loop.step(Controls(band=LOCK_BAND["tt"], preset=False, tdc_en=False, cnt_en=False))
    assert (gated.phase, gated.count) == (GATED_PHASE, GATED_COUNT)
    awake = run(loop, on, 2)
    assert all(r.phase != GATED_PHASE or r.count != GATED_COUNT for r in awake)


# loop

def test_a_late_ring_speeds_up_and_an_early_one_slows_down():
    for error, sign in ((20e-12, 1), (-20e-12, -1)):
        loop, controls = locked_loop(error=error)
        readout = loop.step(controls)
        assert sign * (readout.frequency_hz - TARGET) > 0
        assert sign * (readout.vctrl - loop.plant.vctrl_for(LOCK_BAND["tt"], TARGET)) > 0
        assert abs(readout.error_s) < abs(error)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_small_step_follows_the_linear_loop(corner):
    plant = provisional_plant(corner)
    step, cycles, period = 1e-12, 150, 1 / plant.fref
    errors = phase_step(plant, LOCK_BAND[corner], step=step, cycles=cycles)
    vctrl = plant.vctrl_for(LOCK_BAND[corner], TARGET)
    linear = analysis.operating_point(plant, 16, 1, vctrl / plant.vdd, delay=False)

    # the pump's charge lands at its pulse, while the linear loop spreads it over the period, half a period later
    lead = period / 2 - plant.pump_delay - plant.pump_pulse / 2
    expected = linear.error_response(step, np.arange(1, cycles + 1) * period + lead)
    assert np.max(np.abs(errors[1:] - expected)) < 0.05 * step
    assert errors[20] < 0.5 * step


def test_a_dead_pump_never_settles():
    loop, controls = locked_loop(error=30e-12)
    loop.pump_scale = 0.0
    errors = [r.error_s for r in run(loop, controls, 400)]
    assert min(abs(e) for e in errors) > 25e-12

    loop, controls = locked_loop(error=0.0)
    loop.pump_scale = 0.0
    loop.hold_frequency(TARGET + 2e6)
    errors = np.array([r.error_s for r in run(loop, controls, 400)])
    assert np.max(np.abs(errors[-100:])) > 100e-12


def test_a_live_pump_settles_from_thirty_ps():
    errors = phase_step(provisional_plant("tt"), LOCK_BAND["tt"], cycles=200)
    assert errors[0] == pytest.approx(30e-12)
    assert np.max(np.abs(errors[-20:])) < 0.5e-12


@pytest.mark.parametrize("previous, share", [(0.0, 0.75), (30e-12, 1.0), (-30e-12, 0.5)])
def test_carried_sample_weighs_the_first_correction(previous, share):
    plant = provisional_plant("tt")
    band = LOCK_BAND["tt"]
    plain = phase_step(plant, band, step=30e-12, cycles=1)
    carried = phase_step(plant, band, step=30e-12, cycles=1, previous=previous, carry=0.25)
    before = plant.charge(plant.locked_error + previous) / plant.charge(plant.locked_error + 30e-12)
    expected = 0.75 + 0.25 * before
    assert expected == pytest.approx(share, abs=0.02)
    assert (carried[0] - carried[1]) / (plain[0] - plain[1]) == pytest.approx(expected, rel=0.02)


def test_carried_sample_leaves_a_held_error_alone():
    plant = provisional_plant("tt")
    band = LOCK_BAND["tt"]
    plain = phase_step(plant, band, step=10e-12, cycles=30)
    steady = phase_step(plant, band, step=10e-12, cycles=30, previous=10e-12, carry=0.3)
    assert steady[1] == pytest.approx(plain[1], abs=1e-15)
    assert np.max(np.abs(steady - plain)) < 0.1 * 10e-12


def test_filter_matches_a_current_step_into_c1_through_r_and_c2():
    plant = provisional_plant("tt")
    loop = Loop(plant)
    loop.place(0, 0.3, zero=0.3)
    controls = Controls(band=0, preset=False, steer_up=True, tdc_en=False, cnt_en=False)
    cycles = 3
    readout = run(loop, controls, cycles)[-1]
    current, t = plant.steer_up[0], cycles / plant.fref
    r, c1, c2 = plant.resistance, plant.c1, plant.c2
    series = c1 * c2 / (c1 + c2)
    difference = current * r * series / c1 * (1 - math.exp(-t / (r * series)))
    vctrl = 0.3 + (current * t - c1 * difference) / (c1 + c2)
    assert readout.vctrl == pytest.approx(vctrl, abs=1e-7)
    assert readout.zero - readout.vctrl == pytest.approx(difference, rel=1e-6)


def test_preset_pulls_both_nodes_to_its_source():
    plant = provisional_plant("ss")
    loop = Loop(plant)
    loop.place(0, 0.1, zero=0.1)
    readout = run(loop, Controls(), 200)[-1]
    assert readout.zero == pytest.approx(plant.preset_voltage, abs=1e-4)
    assert readout.vctrl == pytest.approx(plant.preset_voltage, abs=1e-4)


def test_preset_holds_the_pump_and_steering_off():
    loop, _ = locked_loop(error=30e-12)
    before = loop.vctrl
    readout = loop.step(Controls(band=LOCK_BAND["tt"], preset=True, pump_en=True, steer_up=True))
    assert abs(readout.vctrl - before) < abs(loop.plant.preset_voltage - before)
    assert (readout.vctrl - before) * (loop.plant.preset_voltage - before) >= 0


def test_drift_step_moves_both_nodes_by_its_charge():
    plant = provisional_plant("tt")
    for size, sign in ((40, 1), (3, -1), (127, -1), (1, 1)):
        loop = Loop(plant)
        loop.place(57, 0.35)
        controls = Controls(band=57, preset=False, step_up=sign > 0, step_dn=sign < 0, step_size=size,
                            tdc_en=False, cnt_en=False)
        readout = loop.step(controls)
        shift = size / 64 * 16e-6 * 20 * 4e-9 / (plant.c1 + plant.c2)
        assert readout.vctrl - 0.35 == pytest.approx(sign * shift, rel=1e-6)
        assert readout.zero - 0.35 == pytest.approx(sign * shift, rel=1e-6)


def test_drift_step_charge_ramps_over_its_cycle():
    plant = provisional_plant("tt")
    quiet = Controls(band=57, preset=False, tdc_en=False, cnt_en=False)
    stepped, still = Loop(plant), Loop(plant)
    for loop in (stepped, still):
        loop.place(57, 0.35)
    advances = []
    for controls in (Controls(band=57, preset=False, step_up=True, step_size=40, tdc_en=False, cnt_en=False), quiet):
        before = stepped.theta - still.theta
        stepped.step(controls)
        still.step(quiet)
        advances.append(stepped.theta - still.theta - before)

    # the frequency ramps over the step's own cycle, so that cycle gains about half the phase of the next
    assert advances[1] > 0
    assert advances[0] / advances[1] == pytest.approx(0.5, abs=0.05)


def preset_loop(band):
    plant = provisional_plant("tt")
    loop = Loop(plant)
    loop.place(band, plant.preset_voltage)
    return loop, 1 / plant.fref, float(loop.ratio_at(plant.preset_voltage))


@pytest.mark.parametrize("old, new", [(57, 58), (58, 57), (57, 90)])
def test_band_write_in_lock_takes_effect_on_the_falling_edge(old, new):
    # the preset holds vctrl still, so each half period runs at one band's own frequency
    loop, period, ratio = preset_loop(old)
    hertz = {band: loop.plant.band_frequency(band) * ratio for band in (old, new)}
    start = loop.theta
    readout = loop.step(Controls(band=new, pump_en=True))
    gained = loop.theta - start
    assert gained == pytest.approx(period / 2 * (hertz[old] + hertz[new]), rel=1e-9)
    assert abs(gained - period * hertz[new]) > 0.3 * period * abs(hertz[new] - hertz[old])
    assert abs(gained - period * hertz[old]) > 0.3 * period * abs(hertz[new] - hertz[old])
    assert readout.frequency_hz == pytest.approx(hertz[new], rel=1e-9)

    # the cycle after it runs the new band throughout
    start = loop.theta
    loop.step(Controls(band=new, pump_en=True))
    assert loop.theta - start == pytest.approx(period * hertz[new], rel=1e-9)


@pytest.mark.parametrize("old, new", [(57, 58), (58, 57)])
def test_band_write_outside_lock_takes_effect_on_the_rising_edge(old, new):
    loop, period, ratio = preset_loop(old)
    start = loop.theta
    loop.step(Controls(band=new, pump_en=False))
    assert loop.theta - start == pytest.approx(period * loop.plant.band_frequency(new) * ratio, rel=1e-9)


def test_band_write_in_lock_lands_in_the_middle_of_the_charge_ramp():
    # a straight tuning line and no quiet currents, so vctrl and the frequency ramp linearly over the cycle
    base = provisional_plant("tt")
    volts = np.asarray(base.tuning_vctrl)
    slope = 0.5 / base.vdd
    plant = dataclasses.replace(base, tuning_frequencies=tuple(1 + slope * (volts - base.vdd / 2)))
    period = 1 / plant.fref
    rise = 127 / 64 * 16e-6 * 20 * 4e-9 / (plant.c1 + plant.c2)
    for old, new in ((57, 90), (90, 57)):
        loop = Loop(plant)
        loop.pump_scale = 0.0
        loop.place(old, 0.3)
        ratio = 1 + slope * (0.3 - plant.vdd / 2)
        start = loop.theta
        loop.step(Controls(band=new, preset=False, pump_en=True, step_up=True, step_size=127, tdc_en=False,
                           cnt_en=False))
        early, late = (plant.band_frequency(band) * period / 2 for band in (old, new))
        expected = early * (ratio + slope * rise / 4) + late * (ratio + 3 * slope * rise / 4)
        swapped = late * (ratio + slope * rise / 4) + early * (ratio + 3 * slope * rise / 4)
        assert loop.theta - start == pytest.approx(expected, rel=1e-9)
        assert abs(expected - swapped) > 1e-5 * expected
        assert loop.path()[1][-1] == pytest.approx(loop.theta - start, rel=1e-12)


def test_phase_path_follows_each_half_of_a_band_write():
    loop, period, ratio = preset_loop(57)
    with pytest.raises(ValueError):
        loop.path()
    start = loop.theta
    loop.step(Controls(band=60, pump_en=True))
    times, gained = loop.path()
    assert times[0] == 0 and times[-1] == pytest.approx(period, rel=1e-12)
    assert gained[0] == 0 and gained[-1] == pytest.approx(loop.theta - start, rel=1e-12)
    slow, fast = (loop.plant.band_frequency(band) * ratio for band in (60, 57))
    middle = int(np.argmin(np.abs(times - period / 2)))
    assert times[middle] == pytest.approx(period / 2, rel=1e-12)
    assert gained[middle] == pytest.approx(period / 2 * fast, rel=1e-9)
    assert gained[-1] - gained[middle] == pytest.approx(period / 2 * slow, rel=1e-9)
    assert np.all(np.diff(gained) > 0)

    loop.hold_frequency(3.9e9)
    loop.step(Controls(band=57, pump_en=True))
    times, gained = loop.path()
    assert gained == pytest.approx(3.9e9 * times, rel=1e-12)


def test_drift_step_charge_is_linear_in_the_size_code_with_a_unit_each_way():
    plant = dataclasses.replace(provisional_plant("ss"), step_unit_up=1.02 / 32, step_unit_down=0.97 / 32)
    test = plant.test_charge(20)
    assert plant.step_charge(32, 20) == pytest.approx(1.02 * test, rel=1e-12)
    assert plant.step_charge(32, 20, upward=False) == pytest.approx(0.97 * test, rel=1e-12)
    assert plant.step_charge(1, 20) == pytest.approx(1.02 * test / 32, rel=1e-12)
    assert plant.step_charge(63, 20, upward=False) == pytest.approx(63 * 0.97 / 32 * test, rel=1e-12)
    assert plant.step_charge(0, 20) == 0

    loop = Loop(plant)
    loop.place(57, 0.35)
    down = loop.step(Controls(band=57, preset=False, step_dn=True, step_size=32, tdc_en=False, cnt_en=False))
    assert 0.35 - down.zero == pytest.approx(0.97 * test / (plant.c1 + plant.c2), rel=1e-6)


def test_quiet_currents_charge_the_filter_with_the_pump_off():
    base = provisional_plant("tt")
    plant = dataclasses.replace(base, quiet_levels=[0.2, 0.5], quiet_vctrl=[1e-9, 1e-9], quiet_zero=[-3e-9, -3e-9])
    loop = Loop(plant)
    loop.place(57, 0.35)
    readout = run(loop, Controls(band=57, preset=False, tdc_en=False, cnt_en=False), 100)[-1]
    moved = -2e-9 * 100 * 4e-9 / (plant.c1 + plant.c2)
    assert readout.zero - 0.35 == pytest.approx(moved, rel=0.02)

    # vctrl's own current reaches zero through R
    through = 1e-9 + plant.c2 * 2e-9 / (plant.c1 + plant.c2)
    assert readout.vctrl - readout.zero == pytest.approx(plant.resistance * through, rel=0.02)

    # the preset's own figures already hold the pump's static current
    presetting = Loop(plant)
    presetting.place(57, base.preset_voltage)
    held = run(presetting, Controls(band=57), 50)[-1]
    assert held.zero == pytest.approx(base.preset_voltage, abs=1e-9)


def test_step_size_beyond_seven_bits_fails():
    loop = Loop(provisional_plant("tt"))
    loop.place(57, 0.35)
    for size in (128, -1):
        with pytest.raises(ValueError):
            loop.step(Controls(band=57, preset=False, step_up=True, step_size=size))


def test_comparator_holds_its_result_between_pulses_and_rearm_narrows_it():
    plant = provisional_plant("tt")
    loop = Loop(plant)
    loop.place(57, 0.15)
    quiet = Controls(band=57, preset=False, tdc_en=False, cnt_en=False)
    assert (loop.step(quiet).above, loop.step(quiet).below) == (False, False)
    readout = loop.step(Controls(band=57, preset=False, compare=True))
    assert (readout.above, readout.below) == (False, True)
    loop.place(57, 0.505)
    assert loop.step(quiet).below
    wide = loop.step(Controls(band=57, preset=False, compare=True))
    assert (wide.above, wide.below) == (False, False)
    narrow = loop.step(Controls(band=57, preset=False, compare=True, rearm=True))
    assert (narrow.above, narrow.below) == (True, False)


def test_trip_low_moves_the_upper_comparator_to_its_own_30_percent_tap():
    plant = dataclasses.replace(provisional_plant("tt"), rearm_low=0.2, trip_low_level=0.22)
    loop = Loop(plant)
    for vctrl, expected in ((0.21, False), (0.23, True)):
        loop.place(57, vctrl)
        readout = loop.step(Controls(band=57, preset=False, compare=True, trip_low=True, tdc_en=False, cnt_en=False))
        assert readout.above is expected
        plain = loop.step(Controls(band=57, preset=False, compare=True, rearm=True, tdc_en=False, cnt_en=False))
        assert not plain.above


def test_disturbances():
    loop, controls = locked_loop()
    base = loop.frequency()
    loop.frequency_scale = 1.01
    assert loop.frequency() == pytest.approx(1.01 * base)
    loop.frequency_scale = 1.0

    loop.kvco_scale = 2.0
    assert loop.frequency() == pytest.approx(base)
    plant = loop.plant
    slope = plant.kvco(LOCK_BAND["tt"], loop.vctrl)
    assert loop.frequency(loop.vctrl + 1e-4) - base == pytest.approx(2 * slope * 1e-4, rel=0.02)
    loop.kvco_scale = 1.0

    error = loop.error()
    loop.slip(0.25)
    assert loop.error() == pytest.approx(error - 0.25 / base)

    loop.hold_frequency(3.9e9)
    assert loop.step(controls).frequency_hz == 3.9e9
    loop.hold_frequency(None)
    assert loop.step(controls).frequency_hz != 3.9e9


def test_time_and_band_limits():
    loop, controls = locked_loop()
    assert run(loop, controls, 3)[-1].time_s == pytest.approx(12e-9)
    with pytest.raises(ValueError):
        loop.step(Controls(band=128))


# tail fit

def test_tail_recovers_a_known_exponential():
    period = 4e-9
    t = np.arange(60) * period
    errors = 0.4e-12 - 3e-12 * np.exp(-t / 150e-9)
    asymptote, tau = tail(errors, period, first=10)
    assert asymptote == pytest.approx(0.4e-12, rel=1e-3)
    assert tau == pytest.approx(150e-9, rel=1e-3)


@pytest.mark.parametrize("errors", [[1e-12, 2e-12, 3e-12], [1e-12] * 8 + [float("nan")] * 4, [[1e-12] * 10]])
def test_tail_fails_on_garbled_errors(errors):
    with pytest.raises(ValueError):
        tail(errors, 4e-9, first=0)
