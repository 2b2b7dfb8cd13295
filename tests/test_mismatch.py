import math
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1]))
from pll import mismatch, ngspice  # noqa: E402

CELL = """.subckt pair vdd vss in_p in_n out_p out_n tail
* input pair
Ninp out_n in_p tail vss nmos_slvt l=20n nfin=1
Ninn out_p in_n tail vss
+ nmos_slvt l=20n
+ nfin=1
Mload_p out_p out_n vdd vdd pmos_lvt l=20n nfin=1
Rload out_n vdd {10k*rscale}
Xbuffer out_p out_n vdd vss inv2
Cw_tail tail vss {cwire}
.ends pair
"""


def test_same_seed_same_text_and_different_seeds_differ():
    assert mismatch.apply(CELL, 3) == mismatch.apply(CELL, 3)
    assert mismatch.apply(CELL, 3) != mismatch.apply(CELL, 4)
    assert mismatch.offsets(mismatch.apply(CELL, 3)) != mismatch.offsets(mismatch.apply(CELL, 4))


def test_every_device_gets_exactly_one_value():
    text = mismatch.apply(CELL, 1)
    found = mismatch.offsets(text)
    assert list(found) == ["pair.Ninp", "pair.Ninn", "pair.Mload_p"] == mismatch.devices(CELL)
    assert text.count("delvtrand") == 3
    # continuation lines keep their place, the value goes on the last one
    assert "+ nfin=1 delvtrand=" in text
    assert "Rload out_n vdd {10k*rscale}\n" in text and "Xbuffer out_p out_n vdd vss inv2\n" in text
    assert all("{" not in line or "delvtrand" not in line for line in text.splitlines())


def test_values_follow_the_seeded_draw_in_netlist_order():
    import numpy as np

    expected = np.random.default_rng(7).normal(0.0, 0.015, 3)
    found = list(mismatch.offsets(mismatch.apply(CELL, 7)).values())
    assert found == pytest.approx(expected, abs=1e-8)
    doubled = list(mismatch.offsets(mismatch.apply(CELL, 7, sigma=0.03)).values())
    assert doubled == pytest.approx(2 * expected, abs=2e-8)


def test_sigma_spread_over_many_devices():
    many = "".join(f"N{k} d g s b nmos_rvt l=20n nfin=1\n" for k in range(2000))
    values = list(mismatch.offsets(mismatch.apply(many, 11)).values())
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    assert sigma == pytest.approx(0.015, rel=0.06)
    assert abs(mean) < 0.0015


def test_sigma_zero_changes_nothing():
    assert set(mismatch.offsets(mismatch.apply(CELL, 5, sigma=0)).values()) == {0.0}
    with pytest.raises(ValueError):
        mismatch.apply(CELL, 5, sigma=-0.01)


@pytest.mark.parametrize("garbled", ["Nshort d g s nmos_rvt\n", "Nodd d g nmos_rvt s b l=20n\n", "N1 d g\n",
                                     "Ntwice d g s b nmos_rvt l=20n delvtrand=0.01\n"])
def test_garbled_netlist_fails(garbled):
    with pytest.raises(mismatch.NetlistError):
        mismatch.apply(CELL + garbled, 1)


HIERARCHY = """.subckt flop vdd vss d q
Nup q d vdd vdd pmos_rvt l=20n nfin=1
Ndown q d vss vss nmos_rvt l=20n nfin=1
.ends flop
.subckt counter vdd vss a b
Nenable b a vss vss nmos_rvt l=20n nfin=2
Xfirst vdd vss a m1 flop
Xsecond vdd vss m1 m2
+ flop
Xthird vdd vss m2 b flop
.ends counter
.subckt core vdd vss a b
Xlow vdd vss a mid counter
Xhigh vdd vss mid b counter
.ends core
"""


def placements(text):
    """The subcircuit that each X line names, by the definition that holds it and the line's own name."""
    found, inside = {}, None
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = fields[1]
        elif fields and fields[0][0] in "Xx":
            found[f"{inside}.{fields[0]}"] = fields[-1]
    return found


def test_every_placement_of_a_subcircuit_gets_its_own_draw():
    import numpy as np

    text = mismatch.apply(HIERARCHY, 4)
    placed = placements(text)

    # core places counter twice, so counter has two copies beside its definition, and flop nine
    counters = [placed["core.Xlow"], placed["core.Xhigh"]]
    assert len(set(counters)) == 2 and "counter" not in counters
    flops = [placed[f"{counter}.{name}"] for counter in counters for name in ("Xfirst", "Xsecond", "Xthird")]
    assert len(set(flops)) == 6 and "flop" not in flops

    found = mismatch.offsets(text)
    ups = [found[f"{flop}.Nup"] for flop in flops]
    downs = [found[f"{flop}.Ndown"] for flop in flops]
    assert len(set(ups)) == 6 and len(set(downs)) == 6
    assert found[f"{counters[0]}.Nenable"] != found[f"{counters[1]}.Nenable"]

    # one draw a device of every body, in the order the bodies are written
    assert len(found) == 10 * 2 + 3 * 1 + 0
    assert list(found.values()) == pytest.approx(list(np.random.default_rng(4).normal(0.0, 0.015, 23)), rel=1e-5)
    assert text == mismatch.apply(HIERARCHY, 4)


def test_a_netlist_with_no_repeated_placement_keeps_its_definitions():
    once = ".subckt top vdd vss a b\nXonly vdd vss a b flop\n.ends top\n" + HIERARCHY.split(".subckt counter")[0]
    text = mismatch.apply(once, 2)
    assert placements(text) == {"top.Xonly": "flop"}
    assert list(mismatch.offsets(text)) == ["flop.Nup", "flop.Ndown"]


@pytest.mark.parametrize("garbled", [".subckt open a b\nN1 a b a a nmos_rvt l=20n\n",
                                     ".ends stray\n",
                                     ".subckt outer a\n.subckt inner a\n.ends inner\n.ends outer\n",
                                     ".subckt loop a\nXself a loop\n.ends loop\n",
                                     ".subckt flop a\n.ends flop\n"])
def test_garbled_hierarchy_fails(garbled):
    with pytest.raises(mismatch.NetlistError):
        mismatch.apply(HIERARCHY + garbled, 1)


def test_copies_run_in_ngspice_with_their_own_offsets(tmp_path):
    # two placements of one single-device cell carry different currents once drawn, and equal ones without
    cell = """.subckt leg d g
N0 d g 0 0 nmos_rvt l=20n nfin=1
.ends leg
.subckt pair d1 d2 g
Xone d1 g leg
Xtwo d2 g leg
.ends pair
"""
    drawn = mismatch.apply(cell, 3)
    assert len(set(placements(drawn).values())) == 2
    results = {}
    for name, netlist in (("plain", cell), ("drawn", drawn)):
        deck = f""".title copies
.include {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/ngspice/7nm_TT.pm
{netlist}
Vd1 d1 0 0.7
Vd2 d2 0 0.7
Vg g 0 0.3
X1 d1 d2 g pair
.control
op
let one = -i(vd1)
let two = -i(vd2)
echo one = $&one
echo two = $&two
.endc
.end
"""
        results[name] = ngspice.measures(ngspice.run(deck, tmp_path / name, "copies"))
    assert results["plain"]["one"] == results["plain"]["two"]
    assert abs(results["drawn"]["one"] / results["drawn"]["two"] - 1) > 0.02


def test_delvtrand_moves_the_kit_threshold(tmp_path):
    # a 15 mV shift in weak inversion changes the drain current by about 10^(15/80), so a missing or
    # ignored value, or one read in mV, fails
    deck = f""".title delvtrand check
.include {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/ngspice/7nm_TT.pm
Vd d 0 0.7
Vg g 0 0.3
Vdp dp 0 0
Vgp gp 0 0.4
N0 d g 0 0 nmos_rvt l=20n nfin=1
N1 d g 0 0 nmos_rvt l=20n nfin=1
N2 d g 0 0 nmos_rvt l=20n nfin=1
P0 dp gp d d pmos_rvt l=20n nfin=1
P1 dp gp d d pmos_rvt l=20n nfin=1
.control
op
let n_plain = @n0[ids]
let n_zero = @n1[ids]
let n_shift = @n2[ids]
let p_plain = @p0[ids]
let p_shift = @p1[ids]
echo n_plain = $&n_plain
echo n_zero = $&n_zero
echo n_shift = $&n_shift
echo p_plain = $&p_plain
echo p_shift = $&p_shift
.endc
.end
""".replace("P0 ", "N3 ").replace("P1 ", "N4 ").replace("@p0", "@n3").replace("@p1", "@n4")
    lines = deck.splitlines()
    lines[7] += " delvtrand=0"
    lines[8] += " delvtrand=0.015"
    lines[10] += " delvtrand=0.015"
    found = ngspice.measures(ngspice.run("\n".join(lines) + "\n", tmp_path, "delvtrand"))
    assert found["n_zero"] == found["n_plain"]
    assert 1.3 < found["n_shift"] / found["n_plain"] < 1.8
    assert 1.2 < abs(found["p_shift"] / found["p_plain"]) < 1.8


def comparator():
    import importlib.util

    spec = importlib.util.spec_from_file_location("mismatch_comp", Path(__file__).parents[1] / "benches/mismatch_comp.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def printed(v25, v75, v30, v70):
    return {"threshold_25_v": v25, "threshold_75_v": v75, "threshold_30_v": v30, "threshold_70_v": v70}


def test_comparator_thresholds_known_answer():
    bench = comparator()
    result = bench.thresholds(printed(0.178, 0.520, 0.212, 0.491), 0.7)
    assert result["error_25_mv"] == pytest.approx(3.0)
    assert result["error_75_mv"] == pytest.approx(-5.0)
    assert result["error_30_mv"] == pytest.approx(2.0)
    assert result["error_70_mv"] == pytest.approx(1.0)
    assert result["hysteresis_low_mv"] == pytest.approx(34.0)
    assert result["hysteresis_high_mv"] == pytest.approx(29.0)


def test_comparator_summary_picks_the_worst_in_both_orders():
    bench = comparator()
    good = bench.thresholds(printed(0.176, 0.524, 0.211, 0.490), 0.7)
    off = bench.thresholds(printed(0.150, 0.540, 0.186, 0.505), 0.7)
    result = bench.summary({1: good, 2: off}, 0.7)
    assert result["error_25_mv"] == pytest.approx(-25.0) and result["error_25_seed"] == 2
    assert result["error_75_mv"] == pytest.approx(15.0) and result["error_75_seed"] == 2
    assert result["hysteresis_low_mv"] == pytest.approx(35.0) and result["hysteresis_high_mv"] == pytest.approx(34.0)
    assert result["hysteresis_high_seed"] == 1
    assert result["error_margin_mv"] == pytest.approx(10.0) and result["passed"] == 1
    swapped = bench.summary({2: off, 1: good}, 0.7)
    assert {key: swapped[key] for key in result} == result

    # an offset beyond 35 mV, or thresholds out of order, fails
    far = bench.thresholds(printed(0.135, 0.525, 0.170, 0.490), 0.7, {"25": 0.145, "75": 0.525, "30": 0.18, "70": 0.49})
    assert bench.summary({1: good, 2: far}, 0.7)["passed"] == 0
    crossed = bench.thresholds(printed(0.176, 0.480, 0.170, 0.490), 0.7, {"25": 0.175, "75": 0.49, "30": 0.18, "70": 0.49})
    assert bench.summary({1: crossed}, 0.7)["passed"] == 0


def test_comparator_garbled_output_fails():
    bench = comparator()
    found = printed(0.176, 0.524, 0.211, 0.490)
    del found["threshold_70_v"]
    with pytest.raises(ngspice.SimulationError):
        bench.thresholds(found, 0.7)
    with pytest.raises(ValueError):
        bench.thresholds(printed(0.176, 0.524, float("nan"), 0.490), 0.7)
    with pytest.raises(ValueError):
        bench.thresholds(printed(-0.1, 0.524, 0.211, 0.490), 0.7)
    with pytest.raises(ValueError):
        bench.summary({}, 0.7)


def test_comparator_threshold_beyond_the_ramp_fails():
    bench = comparator()
    # the ramps reach 45 mV below and 70 mV above their centres, and the last 8 mV of each are not trusted
    with pytest.raises(ngspice.SimulationError, match="75"):
        bench.thresholds(printed(0.176, 0.4870, 0.211, 0.490), 0.7)
    with pytest.raises(ngspice.SimulationError, match="70"):
        bench.thresholds(printed(0.176, 0.524, 0.211, 0.553), 0.7)
    assert bench.thresholds(printed(0.176, 0.4890, 0.211, 0.490), 0.7)["error_75_mv"] == pytest.approx(-36.0)
    assert bench.thresholds(printed(0.176, 0.524, 0.211, 0.551), 0.7)["error_70_mv"] == pytest.approx(61.0)

    # the same thresholds against ramps centred on a nominal run's thresholds
    centres = {"25": 0.176, "75": 0.480, "30": 0.211, "70": 0.490}
    assert bench.thresholds(printed(0.176, 0.470, 0.211, 0.490), 0.7, centres)["error_75_mv"] == pytest.approx(-55.0)
    with pytest.raises(ngspice.SimulationError, match="25"):
        bench.thresholds(printed(0.1375, 0.480, 0.211, 0.490), 0.7, centres)


def test_comparator_ramps_centred_on_the_nominal():
    bench = comparator()
    nominal = bench.thresholds(printed(0.177, 0.523, 0.2115, 0.4905), 0.7)
    centres = bench.nominal_centres(nominal, 0.7)
    assert centres == pytest.approx({"25": 0.177, "75": 0.523, "30": 0.2115, "70": 0.4905})
    assert bench.tap_centres(0.7) == pytest.approx({"25": 0.175, "75": 0.525, "30": 0.21, "70": 0.49})

    text = bench.deck_text(bench.DECK.read_text(), centres)
    assert ".param period=1n settle=5n slope=4e+06\n" in text
    assert ".param low_below=0.045 low_above=0.07 high_below=0.045 high_above=0.07\n" in text
    assert "let ramp_lo = (0.045+0.07)/4e+06" in text
    runs = text[text.index("alterparam centre_lo"):]
    # the window states in order, each about its own taps, with trip_low low
    assert runs.index("alterparam centre_lo = 0.177000") < runs.index("alterparam centre_hi = 0.523000") \
        < runs.index("alterparam centre_lo = 0.211500") < runs.index("alterparam centre_hi = 0.490500")
    assert runs.count("alterparam trip_level = 0") == 2 and "ramps_2.txt" not in runs
    assert runs.split("ramps_0.txt")[0].count("alterparam rearm_level = 0") == 1
    assert "alterparam rearm_level = $vdd_value" in runs.split("ramps_0.txt")[1]
    with pytest.raises(ValueError):
        bench.deck_text(bench.DECK.read_text(), {"25": 0.177, "75": 0.523, "30": 0.2115})
    with pytest.raises(ValueError):
        bench.deck_text(bench.DECK.read_text(), dict(centres, **{"70": float("nan")}))
    with pytest.raises(ValueError, match="not filled"):
        bench.deck_text(bench.DECK.read_text() + "* @centre_50@\n", centres)


def test_comparator_ramp_rules():
    bench = comparator()
    # two decisions of a 1 ns clock at each slope
    assert bench.AREA_WINDOW.edge_mv == pytest.approx(8.0)
    assert bench.UNIFORM_WINDOW.edge_mv == pytest.approx(12.0)
    assert bench.SPAN.edge_mv == pytest.approx(3.0)
    assert bench.AREA_WINDOW.ramp_time("high") == pytest.approx(0.115 / 4e6)
    assert bench.RULES == {"area": bench.AREA_WINDOW, "uniform": bench.UNIFORM_WINDOW}
    # the uniform rule reaches at least three times as far as the area rule's 25.8 mV worst move
    assert bench.UNIFORM_WINDOW.low[0] * 1e3 - bench.UNIFORM_WINDOW.edge_mv > 3 * 25.8


def test_comparator_trip_span_deck():
    bench = comparator()
    nominal = {"error_70_mv": 4.0, "trip_30_above_error_mv": -15.0}
    seed = {"error_70_mv": -6.0}
    assert bench.span_centres(nominal, 0.7) == pytest.approx({"70": 0.494, "30_above": 0.214})
    centres = bench.span_centres(seed, 0.7, nominal)
    # the 30% ramp follows the nominal 30% trip, moved down by the seed's 10 mV move at 70%
    assert centres == pytest.approx({"70": 0.484, "30_above": 0.185})

    text = bench.deck_text(bench.DECK.read_text(), centres, bench.SPAN)
    assert ".param period=1n settle=5n slope=1.5e+06\n" in text
    assert ".param low_below=0.004 low_above=0 high_below=0.025 high_above=0.04\n" in text
    runs = text[text.index("alterparam centre_lo"):]
    state_1, state_2 = runs.split("ramps_1.txt")
    # each upper ramp is led in by a short low ramp that ends where it starts
    assert "alterparam centre_lo = 0.459000" in state_1 and "alterparam centre_hi = 0.484000" in state_1
    assert "alterparam rearm_level = $vdd_value" in state_1 and "alterparam trip_level = 0" in state_1
    assert "alterparam centre_lo = 0.160000" in state_2 and "alterparam centre_hi = 0.185000" in state_2
    assert "alterparam rearm_level = 0" in state_2 and "alterparam trip_level = $vdd_value" in state_2
    assert "ramps_2.txt" in state_2 and "ramps_0.txt" not in runs
    with pytest.raises(ValueError):
        bench.deck_text(bench.DECK.read_text(), {"70": 0.484}, bench.SPAN)
    with pytest.raises(ValueError):
        bench.deck_text(bench.DECK.read_text(), dict(centres, **{"30_above": float("inf")}), bench.SPAN)


def trips(v70, v30):
    return {"threshold_70_v": v70, "threshold_30_above_v": v30}


def test_comparator_trip_span_known_answer():
    bench = comparator()
    centres = {"70": 0.494, "30_above": 0.200}
    result = bench.trip_span(trips(0.495, 0.197), 0.7, centres)
    assert result["trip_70_error_mv"] == pytest.approx(5.0)
    assert result["trip_30_above_error_mv"] == pytest.approx(-13.0)
    assert result["trip_span_mv"] == pytest.approx(298.0)
    # the 30% trip above the 70% one gives a negative span rather than a swapped one
    assert bench.trip_span(trips(0.495, 0.520), 0.7, {"70": 0.494, "30_above": 0.51})["trip_span_mv"] == pytest.approx(-25.0)


def test_comparator_trip_span_missing_garbled_or_beyond_fails():
    bench = comparator()
    centres = {"70": 0.494, "30_above": 0.200}
    with pytest.raises(ngspice.SimulationError, match="30_above"):
        bench.trip_span({"threshold_70_v": 0.495}, 0.7, centres)
    with pytest.raises(ValueError):
        bench.trip_span(trips(0.495, float("nan")), 0.7, centres)
    # the span ramps reach 25 mV below and 40 mV above their centres, less 3 mV at each end
    with pytest.raises(ngspice.SimulationError, match="30_above"):
        bench.trip_span(trips(0.495, 0.1775), 0.7, centres)
    with pytest.raises(ngspice.SimulationError, match="70"):
        bench.trip_span(trips(0.532, 0.197), 0.7, centres)
    assert bench.trip_span(trips(0.530, 0.1785), 0.7, centres)["trip_span_mv"] == pytest.approx(351.5)


def span_run(span_mv):
    return {"trip_span_mv": span_mv}


def test_comparator_worst_span_in_both_orders():
    bench = comparator()
    nominal = span_run(300.0)
    found = bench.worst_span({2: span_run(303.0), 6: span_run(294.0)}, nominal)
    assert found[0] == pytest.approx(-6.0) and found[1] == pytest.approx(-2.0) and found[2] == 6
    assert bench.worst_span({6: span_run(294.0), 2: span_run(303.0)}, nominal) == found
    assert bench.worst_span({6: span_run(297.0), 2: span_run(309.0)}, nominal)[1:] == (pytest.approx(3.0), 2)
    with pytest.raises(ValueError):
        bench.worst_span({}, nominal)
    with pytest.raises(ValueError):
        bench.worst_span({1: span_run(float("nan"))}, nominal)
    with pytest.raises(ValueError):
        bench.worst_span({1: span_run(290.0)}, span_run(-10.0))


def test_per_fin_sigma_falls_with_the_square_root_of_fins():
    import numpy as np

    plain = mismatch.offsets(mismatch.apply(CELL + "Nwide d g s b nmos_rvt l=20n nfin=16\n", 9))
    scaled = mismatch.offsets(mismatch.apply(CELL + "Nwide d g s b nmos_rvt l=20n nfin=16\n", 9, per_fin=True))
    draws = np.random.default_rng(9).normal(0.0, 0.015, 4)
    assert list(plain.values()) == pytest.approx(list(draws), rel=1e-5)
    # one fin each, except the 16-fin device at a quarter
    assert list(scaled.values()) == pytest.approx(list(draws[:3]) + [draws[3] / 4], rel=1e-5)
    with pytest.raises(mismatch.NetlistError):
        mismatch.apply("Nodd d g s b nmos_rvt l=20n nfin={n}\n", 1, per_fin=True)
    with pytest.raises(mismatch.NetlistError):
        mismatch.apply("Nhalf d g s b nmos_rvt l=20n nfin=0.5\n", 1, per_fin=True)


def ramp_waveforms(thresholds_v, vdd=0.7, step=10e-12, period=1e-9, span=0.045, ratios=(0.25, 0.75)):
    """Clock, ramped level and both outputs of an ideal clocked window comparator, over the deck's two ramps."""
    import numpy as np

    low, high = thresholds_v
    ramp = 2 * span / 4e6
    windows = {"low": (5e-9, 5e-9 + ramp, ratios[0]), "high": (10e-9 + ramp, 10e-9 + 2 * ramp, ratios[1])}
    t = np.arange(0, 12e-9 + 2 * ramp, step)
    phase = np.mod(t - period / 2, period) / period
    clock = vdd * np.clip(np.minimum(phase / 0.05, (0.55 - phase) / 0.05), 0, 1)
    level = np.zeros_like(t)
    for start, stop, ratio in windows.values():
        begin, end = ratio * vdd - span, ratio * vdd + span
        level = np.where(t >= (0 if ratio < 0.5 else start - 5e-9), np.clip(begin + (t - start) * 4e6, begin, end), level)
    # each output takes the decision made at the latest rising edge
    edges = np.arange(period / 2 + 0.025 * period, t[-1], period)
    decided = np.interp(edges, t, level)
    latest = np.searchsorted(edges, t, side="right") - 1
    held = np.where(latest >= 0, decided[np.maximum(latest, 0)], level[0])
    above = vdd * (held > high)
    below = vdd * (held < low)
    return t, clock, level, above, below, windows


def write_ramps(folder, state, waveforms):
    import numpy as np

    t, clock, level, above, below, _ = waveforms
    rows = np.column_stack([t, clock, level, above, below])
    text = "time v(clk_cmp) v(x1.sense) v(above) v(below)\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
    (folder / f"ramps_{state}.txt").write_text(text + "\n")


def ramp_log(windows):
    return "\n".join(f"{edge}_ramp_{end}_s = {value:.6e}" for edge, (start, stop, _) in windows.items()
                     for end, value in (("start", start), ("stop", stop))) + "\n"


def test_clocked_threshold_known_answer():
    bench = comparator()
    t, clock, level, above, below, windows = ramp_waveforms((0.1811, 0.5163))
    low = bench.clocked_threshold(t, clock, level, below, 0.7, *windows["low"][:2], False)
    high = bench.clocked_threshold(t, clock, level, above, 0.7, *windows["high"][:2], True)
    # 4 mV a decision, so the midpoint lies within 2 mV
    assert low == pytest.approx(0.1811, abs=2.1e-3)
    assert high == pytest.approx(0.5163, abs=2.1e-3)
    t, clock, level, above, moved, windows = ramp_waveforms((0.1911, 0.5163))
    assert bench.clocked_threshold(t, clock, level, moved, 0.7, *windows["low"][:2], False) - low == pytest.approx(0.010, abs=4.1e-3)

    # a threshold past the ramp's end never turns the decision, so it fails rather than reading as the end
    t, clock, level, above, beyond, windows = ramp_waveforms((0.1811 - 0.05, 0.5163))
    with pytest.raises(ValueError, match="turns 0 times"):
        bench.clocked_threshold(t, clock, level, beyond, 0.7, *windows["low"][:2], False)
    t, clock, level, beyond, below, windows = ramp_waveforms((0.1811, 0.525 + 0.046))
    with pytest.raises(ValueError, match="turns 0 times"):
        bench.clocked_threshold(t, clock, level, beyond, 0.7, *windows["high"][:2], True)

    # the wrong sense, or a decision that never turns, fails
    with pytest.raises(ValueError, match="wrong way"):
        bench.clocked_threshold(t, clock, level, below, 0.7, *windows["low"][:2], True)
    with pytest.raises(ValueError, match="turns 0 times"):
        bench.clocked_threshold(t, clock, level, above, 0.7, *windows["low"][:2], True)
    with pytest.raises(ValueError, match="clock edges"):
        bench.clocked_threshold(t, clock * 0, level, below, 0.7, *windows["low"][:2], False)


def test_ramp_thresholds_read_both_states(tmp_path):
    bench = comparator()
    for state, pair, ratios in ((0, (0.1811, 0.5163), (0.25, 0.75)), (1, (0.2140, 0.4851), (0.30, 0.70))):
        waveforms = ramp_waveforms(pair, ratios=ratios)
        write_ramps(tmp_path, state, waveforms)
    found = bench.ramp_thresholds(tmp_path, ramp_log(waveforms[5]), 0.7)
    expected = {"threshold_25_v": 0.1811, "threshold_75_v": 0.5163, "threshold_30_v": 0.2140, "threshold_70_v": 0.4851}
    assert set(found) == set(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=2.1e-3)


def test_ramp_thresholds_missing_or_garbled_fail(tmp_path):
    bench = comparator()
    waveforms = ramp_waveforms((0.1811, 0.5163))
    log = ramp_log(waveforms[5])
    write_ramps(tmp_path, 0, waveforms)
    with pytest.raises(ngspice.SimulationError, match="ramps_1"):
        bench.ramp_thresholds(tmp_path, log, 0.7)
    write_ramps(tmp_path, 1, waveforms)
    with pytest.raises(ngspice.SimulationError, match="printed no"):
        bench.ramp_thresholds(tmp_path, log.replace("high_ramp_stop_s", "high_ramp_stop"), 0.7)
    text = (tmp_path / "ramps_1.txt").read_text().splitlines()
    text[500] = text[500].replace("e", "x", 1)
    (tmp_path / "ramps_1.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        bench.ramp_thresholds(tmp_path, log, 0.7)
    # a run that stopped inside the upper ramp
    t, clock, level, above, below, windows = waveforms
    kept = t < (windows["high"][0] + windows["high"][1]) / 2
    write_ramps(tmp_path, 1, (t[kept], clock[kept], level[kept], above[kept], below[kept], windows))
    with pytest.raises(ValueError, match="before the ramp's end"):
        bench.ramp_thresholds(tmp_path, log, 0.7)
    # the upper comparator asserted on the lower ramp
    t, clock, level, above, below, windows = waveforms
    write_ramps(tmp_path, 1, (t, clock, level, above + 0.7 * (t < 10e-9), below, windows))
    with pytest.raises(ValueError, match="other comparator"):
        bench.ramp_thresholds(tmp_path, log, 0.7)


def test_comparator_worst_offset_in_both_orders():
    bench = comparator()
    nominal = bench.thresholds(printed(0.176, 0.524, 0.211, 0.490), 0.7)
    small = bench.thresholds(printed(0.180, 0.520, 0.215, 0.487), 0.7)
    large = bench.thresholds(printed(0.170, 0.545, 0.205, 0.511), 0.7)
    assert bench.moves(small, nominal)["75"] == pytest.approx(-4.0)
    found = bench.worst_offset({3: small, 5: large}, nominal)
    assert found[0] == pytest.approx(21.0) and found[1:] == (5, "75")
    assert bench.worst_offset({5: large, 3: small}, nominal) == found
    # a downward move is as large as an upward one
    low = bench.thresholds(printed(0.150, 0.524, 0.211, 0.490), 0.7)
    assert bench.worst_offset({5: large, 3: low}, nominal)[0] == pytest.approx(-26.0)
    assert bench.worst_offset({3: low, 5: large}, nominal)[1:] == (3, "25")
    with pytest.raises(ValueError):
        bench.worst_offset({}, nominal)


def test_comparator_seed_list():
    bench = comparator()
    assert bench.seed_list("0-7") == list(range(8))
    assert bench.seed_list("8-15") == list(range(8, 16))
    assert bench.seed_list("3,1") == [3, 1]
    for garbled in ("", "a-b", "7-", "1,1", "-1"):
        with pytest.raises(Exception):
            bench.seed_list(garbled)


def test_comparator_bench_fails_on_a_run_that_wrote_nothing(tmp_path, monkeypatch):
    bench = comparator()
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELL)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "run", lambda deck, folder, name: "low_ramp_start_s = 5e-09\n")
    with pytest.raises(ngspice.SimulationError):
        bench.main(["--seeds", "0-1"])


def test_ramp_thresholds_read_the_trip_state(tmp_path):
    bench = comparator()
    write_ramps(tmp_path, 1, ramp_waveforms((0.2140, 0.4851), ratios=(0.30, 0.70)))
    waveforms = ramp_waveforms((0.1811, 0.1975), ratios=(0.25, 0.30))
    write_ramps(tmp_path, 2, waveforms)
    log = ramp_log(waveforms[5])
    # the upper comparator trips on the low ramp too in the trip state, which is not read there
    found = bench.ramp_thresholds(tmp_path, log, 0.7, bench.SPAN)
    assert set(found) == {"threshold_70_v", "threshold_30_above_v"}
    assert found["threshold_70_v"] == pytest.approx(0.4851, abs=2.1e-3)
    assert found["threshold_30_above_v"] == pytest.approx(0.1975, abs=2.1e-3)

    # the trip read from below instead of above fails, and so does a missing state
    t, clock, level, above, below, windows = waveforms
    write_ramps(tmp_path, 2, (t, clock, level, 0.7 - above, below, windows))
    with pytest.raises(ValueError, match="wrong way"):
        bench.ramp_thresholds(tmp_path, log, 0.7, bench.SPAN)
    (tmp_path / "ramps_2.txt").unlink()
    with pytest.raises(ngspice.SimulationError, match="ramps_2"):
        bench.ramp_thresholds(tmp_path, log, 0.7, bench.SPAN)


def fake_result(window_mv, span_mv):
    result = {f"error_{tag}_mv": window_mv.get(tag, 0.0) for tag in ("25", "75", "30", "70")}
    result.update(hysteresis_low_mv=35.0, hysteresis_high_mv=35.0, trip_70_error_mv=0.0,
                  trip_30_above_error_mv=-15.0, trip_span_mv=span_mv)
    return result


def comparator_main(bench, tmp_path, monkeypatch, results):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("Nwide d g s b nmos_rvt l=20n nfin=16\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    rules = {}

    def simulate(name, drawn, header, folder, template, vdd, centres, window, nominal=None):
        if name != "nominal":
            rules[name] = (window, mismatch.offsets(drawn)["Nwide"])
        outcome = results[name]
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    monkeypatch.setattr(bench, "simulate", simulate)
    return rules


def test_comparator_bench_prints_both_rules(tmp_path, monkeypatch, capsys):
    bench = comparator()
    results = {"nominal": fake_result({}, 300.0),
               "seed_0": fake_result({"75": 12.0}, 303.0), "seed_1": fake_result({"25": -20.0}, 298.0),
               "uniform_seed_0": fake_result({"70": 41.0}, 291.0), "uniform_seed_1": fake_result({"30": -38.0}, 306.0)}
    rules = comparator_main(bench, tmp_path, monkeypatch, results)
    assert bench.main(["--seeds", "0-1", "--workers", "1"]) == 0
    printed_lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed_lines["threshold_offset_mv"] == "20.000" and printed_lines["threshold_offset_seed"] == "1"
    assert printed_lines["threshold_offset_tap_pct"] == "25"
    assert printed_lines["trip_span_error_mv"] == "3.000" and printed_lines["trip_span_error_seed"] == "0"
    assert printed_lines["uniform_threshold_offset_mv"] == "41.000" and printed_lines["uniform_threshold_offset_tap_pct"] == "70"
    assert printed_lines["uniform_trip_span_error_mv"] == "9.000" and printed_lines["uniform_trip_span_error_seed"] == "0"
    assert printed_lines["uniform_trip_span_error_signed_mv"] == "-9.000"
    assert printed_lines["uniform_trip_span_error_pct"] == "3.000"
    assert rules["seed_0"][0] is bench.AREA_WINDOW and rules["uniform_seed_0"][0] is bench.UNIFORM_WINDOW
    # the area rule gives the 16-fin device a quarter of the uniform rule's draw of the same seed
    assert rules["seed_1"][1] == pytest.approx(rules["uniform_seed_1"][1] / 4, rel=1e-4)
    assert rules["uniform_seed_1"][1] != rules["uniform_seed_0"][1]


def test_comparator_bench_fails_on_a_failed_uniform_seed(tmp_path, monkeypatch):
    bench = comparator()
    results = {"nominal": fake_result({}, 300.0), "seed_0": fake_result({}, 300.0),
               "uniform_seed_0": ngspice.SimulationError("threshold 75% lies beyond the ramp")}
    comparator_main(bench, tmp_path, monkeypatch, results)
    with pytest.raises(ngspice.SimulationError, match="uniform seed 0"):
        bench.main(["--seeds", "0", "--workers", "1"])
