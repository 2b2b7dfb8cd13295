import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import loop  # noqa: E402
from pll import measure  # noqa: E402


def sweep(offset_ps, slope_fc_per_ps, saturation_fc=1.5):
    errors = np.arange(36.0, -36.0, -4.0)
    charges = np.clip(slope_fc_per_ps * (errors - offset_ps), -saturation_fc, saturation_fc) * 1e-15
    return errors, charges


def test_bracket_of_a_known_pump():
    errors, charges = sweep(-7.0, 0.5)
    assert loop.bracket(errors, charges) == (-4.0, -8.0)


def test_pump_of_the_wrong_sign_is_refused():
    errors, charges = sweep(0.0, 0.5)
    with pytest.raises(SystemExit, match="never falls through zero"):
        loop.bracket(errors, -charges)


def test_saturated_pump_is_refused():
    errors, _ = sweep(0.0, 0.5)
    with pytest.raises(SystemExit):
        loop.bracket(errors, np.full_like(errors, 1.5e-15))


def test_sweep_in_the_other_direction_is_refused():
    errors, charges = sweep(0.0, 0.5)
    with pytest.raises(SystemExit):
        loop.bracket(errors[::-1], charges[::-1])


def test_wrapped_delay_stays_within_one_ring_period():
    period = 1 / loop.TARGET
    assert loop.wrapped(-10e-12) == pytest.approx(period - 10e-12)
    assert loop.wrapped(period + 3e-12) == pytest.approx(3e-12)
    assert loop.wrapped(3e-12) == pytest.approx(3e-12)


def test_band_bits_are_most_significant_first():
    assert loop.bits(64, 7) == [1, 0, 0, 0, 0, 0, 0]
    assert loop.bits(5, 7) == [0, 0, 0, 0, 1, 0, 1]


# core file written by many workers at once

class FakeCorner:
    vdd = 0.7


@pytest.mark.parametrize("mode", ["held", "still", "loop"])
def test_core_file_from_many_threads_at_once(tmp_path, mode):
    threads = 16
    start = threading.Barrier(threads)

    def write(index):
        start.wait()
        return loop.core_file(FakeCorner(), mode, 0.35, tmp_path / "shared")

    for _ in range(5):
        with ThreadPoolExecutor(threads) as pool:
            paths = list(pool.map(write, range(threads)))
        assert len(set(paths)) == 1
        assert paths[0].parent == tmp_path / "shared"
        assert ".subckt pll_core" in paths[0].read_text()
        assert list((tmp_path / "shared").glob("*.tmp")) == []


def test_core_file_lands_in_each_workers_folder(tmp_path):
    paths = [loop.core_file(FakeCorner(), "held", 0.35, tmp_path / f"run{k}") for k in range(3)]
    assert [path.parent.name for path in paths] == ["run0", "run1", "run2"]
    assert all("Vheld_vctrl vctrl vss 0.35" in path.read_text() for path in paths)


def test_core_file_holds_the_ring_still(tmp_path):
    text = loop.core_file(FakeCorner(), "still", 0.3, tmp_path).read_text()
    assert "Xring " not in text
    assert "Vheld2 p2 vss 0.7" in text and "Vheld0 p0 vss 0.0" in text


# sign of the phase step

VDD = 0.7


def waveforms(reference_shift, ring_late, cycles=3):
    t = np.arange(0, cycles * loop.TREF, 0.25e-12)
    phase = (t - reference_shift) * loop.FREF - 0.3
    centred = (phase + 0.5) % 1 - 0.5
    track = VDD * np.clip(0.5 + np.minimum(centred, 0.075 - centred) / (20e-12 * loop.FREF), 0, 1)
    swing = 0.15 * np.sin(2 * np.pi * loop.TARGET * (t - ring_late))
    return t, track, VDD / 2 + swing, VDD / 2 - swing


@pytest.mark.parametrize("late_ps", [0.0, 17.0, -41.0])
def test_reference_shift_gives_a_late_ring_a_positive_step(late_ps):
    _, base = measure.phase_errors(*waveforms(0.0, late_ps * 1e-12), VDD, 0.0)
    offset = -20.0
    shift = loop.reference_shift(0.0, base[0], offset + loop.STEP_PS)
    _, errors = measure.phase_errors(*waveforms(shift, late_ps * 1e-12), VDD, offset)
    assert errors == pytest.approx(np.full(len(errors), loop.STEP_PS), abs=0.05)


def test_ring_late_by_the_step_reads_plus_the_step():
    _, errors = measure.phase_errors(*waveforms(0.0, 30e-12), VDD, 0.0)
    _, locked = measure.phase_errors(*waveforms(0.0, 0.0), VDD, 0.0)
    assert errors - locked == pytest.approx(np.full(len(errors), 30.0), abs=0.05)


# locked phase from a known charge curve

PERIOD_PS = 1e12 / loop.TARGET


def pump(offset_ps, slope_fc_per_ps=0.107, limit_fc=1.5, harmonic=0.0):
    def charge(error_ps):
        angle = 2 * np.pi * (error_ps - offset_ps) / PERIOD_PS
        shape = np.sin(angle) + harmonic * (1 - np.cos(angle))
        peak = slope_fc_per_ps * PERIOD_PS / (2 * np.pi)
        return limit_fc * np.tanh(peak / limit_fc * shape) * 1e-15
    return charge


def runner(charge, skew_ps=0.0):
    calls = []

    def charge_at(targets):
        calls.append(len(targets))
        measured = [loop.near(target + skew_ps, 0.0, PERIOD_PS) for target in targets]
        return [(error, charge(error)) for error in measured]
    return charge_at, calls


@pytest.mark.parametrize("offset_ps", [-37.8, 5.5, 118.0, -121.0])
@pytest.mark.parametrize("harmonic", [0.0, 0.3])
def test_locked_phase_of_a_known_pump(offset_ps, harmonic):
    charge_at, calls = runner(pump(offset_ps, harmonic=harmonic), skew_ps=3.3)
    found, slope, points = loop.search_locked_phase(charge_at, PERIOD_PS)
    assert loop.near(found, offset_ps, PERIOD_PS) == pytest.approx(offset_ps, abs=0.1)
    assert slope == pytest.approx(0.107e-15, rel=0.05)
    assert calls[0] == loop.PHASE_POINTS and sum(calls) <= loop.PHASE_POINTS + 2 * loop.NARROW_ROUNDS
    assert len(points) == sum(calls)


def test_reversed_pump_locks_half_a_period_away():
    charge = pump(-37.8)
    charge_at, _ = runner(lambda error: -charge(error))
    found, _, _ = loop.search_locked_phase(charge_at, PERIOD_PS)
    assert loop.near(found, -37.8 + PERIOD_PS / 2, PERIOD_PS) == pytest.approx(-37.8 + PERIOD_PS / 2, abs=0.05)


def test_locked_phase_of_a_dead_pump_is_refused():
    charge_at, _ = runner(lambda error: 0.0)
    with pytest.raises(SystemExit, match="never falls through zero"):
        loop.search_locked_phase(charge_at, PERIOD_PS)


def test_charge_curve_keeps_the_zero():
    charge = pump(-37.8)
    charge_at, _ = runner(charge)
    _, _, points = loop.search_locked_phase(charge_at, PERIOD_PS)
    grid, charges = loop.charge_curve(points, PERIOD_PS)
    rising = [k for k in range(len(grid) - 1) if charges[k] <= 0 < charges[k + 1]]
    assert len(grid) == 64 and len(rising) == 1
    k = rising[0]
    zero = grid[k] - charges[k] * (grid[k + 1] - grid[k]) / (charges[k + 1] - charges[k])
    assert zero == pytest.approx(-37.8, abs=0.3)


def test_charge_curve_does_not_overshoot_a_saturated_pump_between_far_points():
    charge = pump(0.0, slope_fc_per_ps=0.12, limit_fc=1.4)
    errors = [-2.2, -1.3, 1.9, 10.7, 52.0, -12.8, -31.2, -73.0, 93.8, -114.4]
    points = [(e, charge(e)) for e in errors]
    grid, charges = loop.charge_curve(points, PERIOD_PS)
    between = (grid > 10.7) & (grid < 52.0)
    assert np.max(charges[between]) <= max(charge(10.7), charge(52.0)) + 1e-20
    assert np.interp(30.0, grid, charges) == pytest.approx(charge(30.0), rel=0.05)


def test_locked_phase_with_a_wider_bracket_takes_fewer_runs():
    narrow_at, narrow_calls = runner(pump(-37.8), skew_ps=3.3)
    wide_at, wide_calls = runner(pump(-37.8), skew_ps=3.3)
    narrow, _, _ = loop.search_locked_phase(narrow_at, PERIOD_PS)
    wide, _, _ = loop.search_locked_phase(wide_at, PERIOD_PS, narrow_ps=45.0)
    assert wide_calls == [loop.PHASE_POINTS] and sum(narrow_calls) > loop.PHASE_POINTS
    assert loop.near(wide, -37.8, PERIOD_PS) == pytest.approx(-37.8, abs=5.0)
    assert loop.near(narrow, -37.8, PERIOD_PS) == pytest.approx(-37.8, abs=0.1)


@pytest.mark.parametrize("shift_ps, error_ps, expected", [(5.0, -10.0, -5.0), (-5.0, -10.0, -15.0),
                                                          (40.0, 100.0, -110.0)])
def test_presettle_error_adds_the_runs_delay(shift_ps, error_ps, expected):
    held = [{"shift": shift_ps * 1e-12, "error_ps": error_ps}]
    assert loop.presettle_error(held, PERIOD_PS) == pytest.approx(expected)


def carried_runs(carry, before_fc, own_fc):
    return [{"charge": q * 1e-15, "first_charge": ((1 - carry) * q + carry * before_fc) * 1e-15} for q in own_fc]


@pytest.mark.parametrize("carry", [0.0, 0.22, 0.45])
def test_sample_carry_of_known_runs(carry):
    grid = np.linspace(-PERIOD_PS / 2, PERIOD_PS / 2, 64, endpoint=False)
    charges = 1.5e-15 * np.sin(2 * np.pi * grid / PERIOD_PS)
    before = float(np.interp(-31.0, grid, charges))
    held = carried_runs(carry, before * 1e15, [1.25, 1.38, 1.28, -1.63, -1.69, 0.23, -0.26])
    assert loop.sample_carry(held, grid, charges, -31.0, PERIOD_PS) == pytest.approx(carry, abs=1e-9)


def test_sample_carry_of_first_cycles_that_overshoot_fails():
    grid = np.linspace(-PERIOD_PS / 2, PERIOD_PS / 2, 64, endpoint=False)
    charges = 1.5e-15 * np.sin(2 * np.pi * grid / PERIOD_PS)
    before = float(np.interp(-31.0, grid, charges)) * 1e15
    with pytest.raises(ValueError, match="outside 0 to 1"):
        loop.sample_carry(carried_runs(-0.3, before, [1.2, 0.8, -1.0]), grid, charges, -31.0, PERIOD_PS)
    missing = carried_runs(0.2, before, [1.2, 0.8])
    missing[0]["first_charge"] = float("nan")
    with pytest.raises(ValueError, match="no charge"):
        loop.sample_carry(missing, grid, charges, -31.0, PERIOD_PS)


# loop filter as served

FILTER = """.subckt loop_filter vdd vss vctrl zero
R1 vctrl zero {20k*rscale}
C1 zero vss {9.4p*cscale}
C2 vctrl vss {0.24p*cscale}
.ends loop_filter
"""


def test_filter_values_with_corner_scales(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=0.665\n.param rscale=1.2\n.param cscale=1.15\n")
    netlist.write_text(FILTER)
    corner = type("Served", (), {"header": header, "netlist": netlist})()
    resistance, c1, c2 = loop.filter_of(corner)
    assert resistance == pytest.approx(24e3)
    assert c1 == pytest.approx(10.81e-12)
    assert c2 == pytest.approx(0.276e-12)


@pytest.mark.parametrize("text", ["", FILTER.replace("9.4p*cscale", "9.4q*cscale"), FILTER.replace("R1 ", "Rx ")])
def test_filter_that_cannot_be_read_fails(tmp_path, text):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param rscale=1\n.param cscale=1\n")
    netlist.write_text(text)
    corner = type("Served", (), {"header": header, "netlist": netlist})()
    with pytest.raises(SystemExit):
        loop.filter_of(corner)


# agreement

@pytest.mark.parametrize("model, bench, expected", [([30, 10, 2], [30, 13, 2], 10.0), ([30, 13, 2], [30, 10, 2], 10.0),
                                                    ([30, 10, -6], [30, 10, 0], 20.0)])
def test_step_agreement_is_the_largest_difference(model, bench, expected):
    assert loop.step_agreement_pct(model, bench) == pytest.approx(expected)


@pytest.mark.parametrize("model, bench", [([30, 10], [30, 10, 2]), ([30, np.nan, 2], [30, 10, 2])])
def test_step_agreement_of_unequal_runs_fails(model, bench):
    with pytest.raises(SystemExit):
        loop.step_agreement_pct(model, bench)


def test_ring_nodes_renamed_into_the_core():
    nodes = {"p3": 0.1, "tdc0": 0.2, "xring.cap6_p0": 0.3, "n.xring.nstage0n#di": 0.4, "xoutbuf.middle": 0.5,
             "clk_out": 0.6, "vctrl": 0.33, "band6": 0.7, "hold_p": 0.35, "xsampler.inner": 0.1,
             "ring_band6": 0.0, "xband.third6": 0.7}
    assert loop.core_nodes(nodes) == {"xcore.p3": 0.1, "xcore.tdc0": 0.2, "xcore.xring.cap6_p0": 0.3,
                                      "n.xcore.xring.nstage0n#di": 0.4, "xcore.xoutbuf.middle": 0.5, "clk_out": 0.6,
                                      "xcore.ring_band6": 0.0, "xcore.xband.third6": 0.7}


# two-run arrangement

def test_phase_table_of_a_known_sine_starts_at_its_rising_zero():
    hertz = 4e9
    t = np.arange(0, 2e-9, 0.2e-12)
    wave = np.sin(2 * np.pi * hertz * (t - 37e-12))
    rising = measure.crossings(t, wave, 0.0, "rise")
    grid, table = loop.phase_table(t, rising, {"p0": wave}, points=64)
    assert grid[1] == pytest.approx(1 / 64)
    assert table["p0"] == pytest.approx(np.sin(2 * np.pi * grid), abs=1e-3)


def test_phase_table_refuses_crossings_that_do_not_rise():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        loop.phase_table(t, [5e-10, 2e-10], {"p0": t})
    with pytest.raises(ValueError):
        loop.phase_table(t, [5e-10], {"p0": t})


RING = """.subckt ring vdd vss vctrl band1 band0 p0 p1 p2 p3 p4 p5 p6 p7
Nstage0n p0 p3 tail vss nmos_rvt l=20n nfin=4
Nkeep0p p0 p4 vdd vdd pmos_rvt l=20n nfin=2
Nfoot tail vdd vss vss nmos_rvt l=20n nfin=20
Ntune1 tail vctrl stack vss nmos_slvt l=20n nfin=30
+ asej=1e-16
Ntune2 stack vctrl vss vss nmos_slvt l=20n nfin=30
Nband1_p0 p0 band1 cap1_p0 vss nmos_rvt l=20n nfin=8
Cw_tail tail vss {cwire}
Cw_stack stack vss {cwire}
Cw_cap cap1_p0 vss {cwire}
Cfixed p0 vss 6f
.ends ring
"""


def test_ring_input_load_keeps_the_tune_side_and_drives_the_tail():
    lines, boundary = loop.ring_input_load(RING)
    assert boundary == ["tail"]
    names = [line.split()[0] for line in lines]
    assert names == ["Nring_foot", "Nring_tune1", "Nring_tune2", "Cring_w_tail", "Cring_w_stack"]
    assert lines[1].startswith("Nring_tune1 ring_tail vctrl ring_stack vss nmos_slvt")
    assert "asej=1e-16" in lines[1]


def test_ring_input_load_refuses_a_ring_without_a_tune_side():
    only_nodes = "\n".join(line for line in RING.splitlines() if not line.startswith(("Nfoot", "Ntune", "+")))
    with pytest.raises(SystemExit):
        loop.ring_input_load(only_nodes)
    with pytest.raises(SystemExit):
        loop.ring_input_load(RING.replace(".ends ring", ""))


def test_frequency_law_and_its_inverse():
    volts = np.array([0.30, 0.35, 0.40])
    hertz = 4e9 + 300e6 * (volts - 0.35) + 200e6 * (volts - 0.35) ** 2
    law = loop.frequency_law(list(zip(volts, hertz, [0, 0, 0])), 0.35, 1.0 + 100e-6)
    assert loop.law_frequency(law, 0.35, 0.35) == pytest.approx(4e9 * (1 + 100e-6), rel=1e-9)
    found = loop.law_vctrl(law, 0.35)
    assert loop.law_frequency(law, found, 0.35) == pytest.approx(4e9, rel=1e-9)
    assert found == pytest.approx(0.35 - 4e9 * 100e-6 / 300e6, abs=2e-5)


def test_reference_wait_is_within_one_period_and_follows_the_phase_difference():
    hertz = 4e9
    assert loop.reference_wait(0.30, 0.10, hertz) == pytest.approx(0.20 / hertz)
    assert loop.reference_wait(0.10, 0.30, hertz) == pytest.approx(0.80 / hertz)
    assert loop.reference_wait(0.5, 0.5, hertz) == pytest.approx(0.0)


def test_ring_phase_at_end_of_a_known_ring():
    hertz = 4e9
    t = np.arange(0, 1.1e-9, 0.1e-12)
    ring = np.sin(2 * np.pi * hertz * t + 0.3)
    phase = loop.ring_phase_at_end(t, ring, -ring, hertz)
    assert phase == pytest.approx((hertz * t[-1] + 0.3 / (2 * np.pi)) % 1.0, abs=1e-3)


def test_correction_slope_reads_sign_and_size_both_ways():
    errors = np.array([3.0, -1.0, 2.0, 0.5, -2.5])
    assert loop.correction_slope(errors, 0.1 * errors + 0.02) == pytest.approx(0.1)
    assert loop.correction_slope(errors, -0.2 * errors) == pytest.approx(-0.2)
    with pytest.raises(ValueError):
        loop.correction_slope([1.0, 1.0, 1.0], [0.1, 0.2, 0.3])
    with pytest.raises(ValueError):
        loop.correction_slope([1.0, 2.0], [0.1, 0.2])


def test_filter_charges_weigh_zero_by_c1_and_vctrl_by_c2():
    t = np.linspace(0, 10e-9, 1001)
    data = {"time": t, "zero": np.full_like(t, 0.30), "vctrl": np.full_like(t, 0.40)}
    charges = loop.filter_charges(data, [5e-9], 9.4e-12, 0.24e-12)
    assert charges == pytest.approx([(9.4e-12 * 0.30 + 0.24e-12 * 0.40) * 1e15])


def test_hand_over_takes_shared_blocks_from_the_settling_run_and_the_ring_side_from_the_core():
    settled = {"xcore.vctrl": 0.36, "xcore.xpump.n1": 0.2, "xcore.ring_phase": 0.4, "xcore.ring_tail": 0.05,
               "xcore.p0": 0.7, "xcore.xtaps.spare1": 0.1, "n.xcore.xpump.nin#d": 0.3}
    core = {"xcore.vctrl": 0.35, "xcore.xring.tail": 0.06, "xcore.p0": 0.1, "xcore.tdc4": 0.6, "xcore.xtaps.spare1": 0.5,
            "count3": 0.7, "clk_out": 0.0, "xcore.xpump.n1": 0.9, "n.xcore.xcounter.m#s": 0.2}
    start = loop.handed_over(settled, core)
    assert start == {"xcore.vctrl": 0.36, "xcore.xpump.n1": 0.2, "n.xcore.xpump.nin#d": 0.3, "xcore.xring.tail": 0.06,
                     "xcore.p0": 0.1, "xcore.tdc4": 0.6, "xcore.xtaps.spare1": 0.5, "count3": 0.7, "clk_out": 0.0,
                     "n.xcore.xcounter.m#s": 0.2}


def test_chosen_gain_refuses_an_unknown_corner():
    with pytest.raises(SystemExit):
        loop.chosen_gain("nokit")


def held_record(charges_fc, late_ps):
    """Three reference cycles of a held run: track falls 1.5 ns into each, the ring crosses late_ps after each
    instant, and the pump pushes a 0.2 ns pulse of the given charge 0.3 ns after it."""
    step = 0.5e-12
    t = np.arange(0, 3 * loop.TREF + 2e-9, step)
    hertz = 4e9
    instants = 1.5e-9 + loop.TREF * np.arange(3)
    track = np.where(((t - 1.0e-9) % loop.TREF) < 0.5e-9, 0.7, 0.0)
    ring = np.sin(2 * np.pi * hertz * (t - instants[0] - late_ps * 1e-12))
    pump = np.zeros_like(t)
    pump_pulse = np.zeros_like(t)
    for instant, charge in zip(instants, charges_fc):
        pulse = (t >= instant + 0.3e-9) & (t < instant + 0.5e-9)
        pump[pulse] = charge * 1e-15 / 0.2e-9
        pump_pulse[pulse] = 0.7
    return {"time": t, "track": track, "ring_p": ring, "ring_n": -ring, "pump": pump, "pump_pulse": pump_pulse}


@pytest.mark.parametrize("charges", [(0.1, -0.3, 0.8), (0.8, -0.3, 0.1)])
def test_held_figures_read_the_numbered_cycle(charges):
    data = held_record(charges, 20.0)
    for instant in range(3):
        found = loop.held_figures(data, 0.7, 1e-9, 0.35, "run", loop.FULL_WINDOW, instant)
        assert found["charge"] == pytest.approx(charges[instant] * 1e-15, rel=0.02)
        assert found["first_charge"] == pytest.approx(charges[0] * 1e-15, rel=0.02)
        assert found["error_ps"] == pytest.approx(20.0, abs=0.5)
        assert found["pump_delay"] == pytest.approx(0.3e-9, abs=2e-12)
        assert found["pump_pulse"] == pytest.approx(0.2e-9, abs=2e-12)
        assert found["hertz"] == pytest.approx(4e9, rel=1e-3)


def test_held_figures_of_a_ring_early_by_the_same_time_read_minus():
    found = loop.held_figures(held_record((0.1, 0.1, 0.1), -30.0), 0.7, 0.0, 0.35, "run", loop.FULL_WINDOW, 2)
    assert found["error_ps"] == pytest.approx(-30.0, abs=0.5)


def test_held_figures_of_a_run_too_short_for_the_cycle_fail():
    data = held_record((0.1, 0.2, 0.3), 0.0)
    short = {name: values[data["time"] < 2 * loop.TREF + 1e-9] for name, values in data.items()}
    with pytest.raises(SystemExit, match="no sampling instant 2"):
        loop.held_figures(short, 0.7, 0.0, 0.35, "run", loop.FULL_WINDOW, 2)
