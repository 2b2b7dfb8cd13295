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


def waveforms(jump=0.0, cycles=8):
    """Ring at RATIO times the reference, sampled 0.5 ns after each edge, whose frequency moves by `jump` (a fraction)
    from one reference cycle after the write on."""
    t = np.arange(0, cycles * PERIOD, 0.5e-12)
    f0 = RATIO / PERIOD
    phase = f0 * t + jump * f0 * np.clip(t - PULSE - PERIOD, 0, None)
    ring = np.sin(2 * np.pi * (phase + 0.25))
    offset = (t - 0.4e-9) % PERIOD
    track = VDD * np.clip((0.11e-9 - offset) / 10e-12, 0, 1) * (offset > 0.005e-9)
    clk_out = np.where(ring > 0, VDD, 0.0)
    return t, {"track": track, "ring_p": ring, "ring_n": -ring, "clk_out": clk_out}


def test_steady_ring_has_no_residual():
    t, data = waveforms()
    found = drift_bench.residual(t, data, VDD, WRITE, PERIOD)
    assert abs(found["residual_pct"]) < 0.002


@pytest.mark.parametrize("jump", [0.001, -0.001])
def test_residual_keeps_size_and_sign(jump):
    t, data = waveforms(jump=jump)
    found = drift_bench.residual(t, data, VDD, WRITE, PERIOD)
    assert found["residual_pct"] == pytest.approx(100 * jump, abs=0.002)


def test_residual_of_a_run_that_ends_at_the_write_fails():
    t, data = waveforms(cycles=3)
    with pytest.raises(ValueError):
        drift_bench.residual(t, data, VDD, WRITE, PERIOD)


# output edges at RATIO a reference period, the step at the start of the third period
STEP_AT = 2 * PERIOD + 0.02e-9 - 1e-12
EDGE_PERIOD = PERIOD / RATIO


def edge_train(delay_ps=lambda t: 0.0 * t, cycles=12):
    ideal = 0.02e-9 + EDGE_PERIOD * np.arange(cycles * RATIO)
    return ideal + 1e-12 * delay_ps(ideal)


def kick(size_ps, decay_cycles=2.0):
    """A delay that rises to size_ps over one reference period from the step, then decays."""
    def delay(t):
        since = np.clip((t - STEP_AT) / PERIOD, 0, None)
        return size_ps * np.where(since < 1, since, np.exp(-(since - 1) / decay_cycles))
    return delay


def test_steady_edges_have_no_slip_or_excursion_and_are_settled():
    found = drift_bench.tie_figures(edge_train(), 0.0, STEP_AT, RATIO, PERIOD)
    assert found["slips"] == 0 and found["slips_signed"] == 0
    assert found["excursion_ps"] < 1e-6 and found["settled"] == 1


@pytest.mark.parametrize("size", [12.0, -7.0])
def test_excursion_of_a_returning_kick_keeps_size_and_sign(size):
    found = drift_bench.tie_figures(edge_train(kick(size, 1.0)), 0.0, STEP_AT, RATIO, PERIOD)
    assert found["excursion_ps"] == pytest.approx(abs(size), rel=0.01)
    assert found["excursion_signed_ps"] == pytest.approx(size, rel=0.01)
    assert found["slips"] == 0 and found["settled"] == 1
    assert abs(found["end_ps"]) < 0.1


@pytest.mark.parametrize("size", [8.0, -8.0])
def test_phase_step_that_stays_is_unsettled(size):
    step = lambda t: size * (t > STEP_AT + EDGE_PERIOD / 2)  # noqa: E731
    found = drift_bench.tie_figures(edge_train(step), 0.0, STEP_AT, RATIO, PERIOD)
    assert found["excursion_signed_ps"] == pytest.approx(size, abs=1e-3)
    assert found["end_ps"] == pytest.approx(size, abs=1e-3)
    assert found["settled"] == 0 and found["slips"] == 0


def test_ramp_that_never_returns_is_unsettled():
    ramp = lambda t: 2.0 * np.clip((t - STEP_AT) / PERIOD, 0, None)  # noqa: E731
    found = drift_bench.tie_figures(edge_train(ramp), 0.0, STEP_AT, RATIO, PERIOD)
    assert found["excursion_ps"] == pytest.approx(2.0 * (12 * PERIOD - 0.02e-9 - EDGE_PERIOD - STEP_AT) / PERIOD, rel=0.02)
    assert found["settled"] == 0


def test_small_drift_that_never_leaves_the_band_is_settled():
    ramp = lambda t: 0.3 * np.clip((t - STEP_AT) / PERIOD, 0, None)  # noqa: E731
    assert drift_bench.tie_figures(edge_train(ramp), 0.0, STEP_AT, RATIO, PERIOD)["settled"] == 1


@pytest.mark.parametrize("gone, extra", [(True, False), (False, True)])
def test_a_missing_or_extra_edge_is_one_slip(gone, extra):
    edges = edge_train()
    k = 5 * RATIO + 3
    edges = np.delete(edges, k) if gone else np.sort(np.append(edges, edges[k] + EDGE_PERIOD / 2))
    found = drift_bench.tie_figures(edges, 0.0, STEP_AT, RATIO, PERIOD)
    assert found["slips"] == 1
    assert found["slips_signed"] == (-1 if gone else 1)
    assert found["excursion_ps"] == pytest.approx(1e12 * EDGE_PERIOD, rel=0.01)
    assert found["settled"] == 0


def test_tie_figures_start_skips_the_restart():
    edges = edge_train()
    early = np.r_[edges[0] - 0.1e-9, edges]
    found = drift_bench.tie_figures(early, edges[0] - 1e-12, STEP_AT, RATIO, PERIOD)
    assert found["excursion_ps"] < 1e-6 and found["slips"] == 0


def test_tie_figures_refuse_garbled_or_short_trains():
    edges = edge_train()
    with pytest.raises(ValueError):
        drift_bench.tie_figures(np.r_[edges[:20], np.nan, edges[20:]], 0.0, STEP_AT, RATIO, PERIOD)
    with pytest.raises(ValueError):
        drift_bench.tie_figures(edges[::-1], 0.0, STEP_AT, RATIO, PERIOD)
    with pytest.raises(ValueError):
        drift_bench.tie_figures(edges[:RATIO + 5], 0.0, STEP_AT, RATIO, PERIOD)
    with pytest.raises(ValueError):
        drift_bench.tie_figures(edges, 0.0, edges[RATIO // 2], RATIO, PERIOD)
    with pytest.raises(ValueError):
        drift_bench.tie_figures([], 0.0, STEP_AT, RATIO, PERIOD)


# temperature and ratio

FREF = 250e6


def falling_law(at_25, slope=-1e-3):
    return lambda temperature: at_25 * (1 + slope * (temperature - 25.0))


@pytest.mark.parametrize("slope", [-1e-3, 1e-3])
@pytest.mark.parametrize("at_25, ratio, other", [(4.10e9, 16, 17), (4.20e9, 17, 16)])
def test_ratio_candidates_nearest_25_c_first_either_way(at_25, ratio, other, slope):
    law = falling_law(at_25, slope)
    samples = [(t, law(t)) for t in (-40.0, 25.0, 125.0)]
    for order in (samples, samples[::-1]):
        found = drift_bench.ratio_candidates(order, FREF)
        assert [entry[0] for entry in found[:2]] == [ratio, other]
        for chosen, temperature, bracket in found:
            assert law(temperature) == pytest.approx(chosen * FREF, rel=1e-9)
            assert bracket[0][0] <= temperature <= bracket[1][0]
        assert 25.0 in (found[0][2][0][0], found[0][2][1][0])


def test_ratio_out_of_range_fails():
    law = falling_law(3.0e9)
    with pytest.raises(ValueError):
        drift_bench.ratio_candidates([(t, law(t)) for t in (-40.0, 25.0, 125.0)], FREF)
    with pytest.raises(ValueError):
        drift_bench.ratio_candidates([(25.0, 4.1e9)], FREF)
    with pytest.raises(ValueError):
        drift_bench.ratio_candidates([(-40.0, 4.2e9), (25.0, np.nan), (125.0, 4.0e9)], FREF)


def test_nearest_ratio_from_the_searched_temperatures_in_either_order():
    searched = [(17, -8.6, 4.25e9, -4.6), (16, 51.0, 4.0e9, 59.6)]
    for order in (searched, searched[::-1]):
        assert drift_bench.nearest_ratio(order)[0] == 16
    assert drift_bench.nearest_ratio([(17, 12.0), (16, 40.0)])[0] == 17
    assert drift_bench.nearest_ratio([(17, 12.0), (16, 40.0)][::-1])[0] == 17
    assert drift_bench.nearest_ratio([(17, 15.0), (16, 35.0)])[0] == 16
    with pytest.raises(ValueError):
        drift_bench.nearest_ratio([])


@pytest.mark.parametrize("slope", [-1e-3, 1.5e-3])
def test_temperature_search_meets_the_tolerance(slope):
    base = falling_law(4.26e9, slope)
    law = lambda t: base(t) * (1 + 2e-6 * (t - 25.0) ** 2)  # noqa: E731
    samples = [(t, law(t)) for t in (-40.0, 25.0, 125.0)]
    ratio, _, bracket = drift_bench.ratio_candidates(samples, FREF)[0]
    calls = []
    temperature, hertz, tried = drift_bench.temperature_search(lambda t: calls.append(t) or law(t), ratio * FREF, bracket)
    assert ratio == 17 and abs(hertz / (ratio * FREF) - 1) <= drift_bench.TEMPERATURE_TOLERANCE
    assert hertz == law(temperature) and len(tried) == len(calls) <= drift_bench.TEMPERATURE_RUNS
    assert all(bracket[0][0] < t < bracket[1][0] for t in calls)


def test_temperature_search_fails_when_not_met_or_not_bracketed():
    steps = lambda t: 4.0e9 if t < 30.0 else 4.5e9  # noqa: E731
    with pytest.raises(ValueError):
        drift_bench.temperature_search(steps, 4.25e9, ((25.0, 4.0e9), (125.0, 4.5e9)))
    with pytest.raises(ValueError):
        drift_bench.temperature_search(falling_law(4.1e9), 4.5e9, ((-40.0, 4.37e9), (25.0, 4.1e9)))
    with pytest.raises(ValueError):
        drift_bench.temperature_search(lambda t: np.nan, 4.25e9, ((-40.0, 4.37e9), (25.0, 4.1e9)))


def test_header_takes_the_new_temperature():
    text = "* tt\n.include models.pm\n.temp 25\n.param vdd=0.7\n"
    found = drift_bench.header_at(text, -12.5)
    assert ".temp -12.5000\n" in found and ".temp 25" not in found and ".param vdd=0.7" in found
    for garbled in ("* tt\n.param vdd=0.7\n", text + ".temp 27\n"):
        with pytest.raises(ValueError):
            drift_bench.header_at(garbled, 40.0)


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
    counts, quarters, chord, code = drift_bench.step_size(found, fref, 63, 16)
    assert counts == [int(np.floor(24 * 6.0e9 / fref)), int(np.floor(24 * 1.9e9 / fref))]
    assert asked == [(*counts, 16, 63)] and quarters == 40
    assert chord == int(np.floor(256 * 0.08e9 / fref))
    assert code == drift_bench.logic_code.step_code(quarters, chord)

    # the band before the step reaches the band step, and a down step's chord runs below its edge
    down = drift_bench.step_size(found | {"chord": 3.52e9}, fref, 64, 16)
    assert asked[-1] == (*counts, 16, 64) and down[1] == 44 and down[2] == chord
    with pytest.raises(KeyError):
        drift_bench.step_size({"band0": 6.0e9, "band127": 1.9e9, "edge": 3.6e9}, fref, 63, 16)


def test_step_size_with_the_logic_band_step():
    fref = 230e6
    found = {"band0": 6.0e9, "band127": 1.9e9, "edge": 3.60e9, "chord": 3.68e9}
    for before in (63, 64):
        counts, quarters, chord, code = drift_bench.step_size(found, fref, before, 17)
        assert quarters == drift_bench.logic_code.band_step_quarters(*counts, 17, before)
        assert code == drift_bench.logic_code.step_code(quarters, chord)


def direction_output(slips, residual, excursion, settled):
    return (f"temperature_c = 31.2\nratio = 17\nslips = {slips}\nresidual_pct = {residual}\n"
            f"excursion_ps = {excursion}\nsettled = {settled}\n")


def test_combined_adds_slips_and_unsettled_and_takes_the_worst_of_both():
    for up, down in ((("1", "0.0300", "4.500", "1"), ("0", "0.0700", "21.000", "0")),
                     (("0", "0.0700", "21.000", "0"), ("1", "0.0300", "4.500", "1"))):
        found = drift_bench.combined({"up": direction_output(*up), "down": direction_output(*down)})
        assert found["slips"] == "1" and found["residual_pct"] == "0.0700" and found["excursion_ps"] == "21.000"
        assert found["unsettled"] == "1"
        assert found["up_slips"] == up[0] and found["down_residual_pct"] == down[1] and found["up_ratio"] == "17"
    both = drift_bench.combined({"up": direction_output("0", "0.01", "2.0", "0"),
                                 "down": direction_output("2", "0.02", "3.0", "0")})
    assert both["unsettled"] == "2" and both["slips"] == "2"


def test_combined_refuses_a_missing_or_garbled_figure():
    whole = direction_output("0", "0.01", "2.0", "1")
    with pytest.raises(ValueError):
        drift_bench.combined({"up": whole, "down": whole.replace("excursion_ps = 2.0\n", "")})
    with pytest.raises(ValueError):
        drift_bench.combined({"up": whole, "down": whole.replace("settled = 1", "settled = maybe")})
    with pytest.raises(ValueError):
        drift_bench.combined({"up": whole, "down": whole.replace("slips = 0", "slips = x")})


def test_logic_trials_follow_the_model_logic():
    fref, quarters, first, volts_per_code = 250e6, 90, 20, 2e-3
    edge_hertz, kvco = 4.1e9, 150e6
    asked = []

    def ring_at_code(code):
        asked.append(code)
        return edge_hertz + kvco * code * volts_per_code

    first_trial, second, trial, code = drift_bench.logic_trials(ring_at_code, edge_hertz, quarters, first, fref)
    logic = drift_bench.logic_code
    expected_first = abs(int(np.floor(8 * 32 * ring_at_code(first) / fref)) - int(np.floor(8 * 32 * edge_hertz / fref)))
    assert first_trial == expected_first and asked[0] == first
    assert second == logic.trial_code(first, quarters, first_trial, logic.FIRST_TRIAL_PERIODS) and asked[1] == second
    assert trial == drift_bench.count_change(edge_hertz, ring_at_code(second), fref, logic.TRIAL_PERIODS)
    assert code == logic.secant_code(first, first_trial, second, trial, quarters)
    assert drift_bench.count_change(4.1e9, 4.0e9, fref, 60) == drift_bench.count_change(4.0e9, 4.1e9, fref, 60) > 0


def test_bits_are_most_significant_first():
    assert drift_bench.bits(64, 7) == [1, 0, 0, 0, 0, 0, 0]
    assert drift_bench.bits(63, 7) == [0, 1, 1, 1, 1, 1, 1]
    for value, width in ((128, 7), (64, 6), (-1, 7)):
        with pytest.raises(ValueError):
            drift_bench.bits(value, width)
