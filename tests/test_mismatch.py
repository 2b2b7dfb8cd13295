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
    assert list(found) == ["Ninp", "Ninn", "Mload_p"] == mismatch.devices(CELL)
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
    far = bench.thresholds(printed(0.135, 0.525, 0.170, 0.490), 0.7)
    assert bench.summary({1: good, 2: far}, 0.7)["passed"] == 0
    crossed = bench.thresholds(printed(0.176, 0.480, 0.170, 0.490), 0.7)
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
    # 73.8 mV below the 75% tap is where the upper ramp starts, so the threshold was never crossed
    with pytest.raises(ngspice.SimulationError):
        bench.thresholds(printed(0.176, 0.4512, 0.211, 0.490), 0.7)
    with pytest.raises(ngspice.SimulationError):
        bench.thresholds(printed(0.176, 0.524, 0.211, 0.555), 0.7)
    assert bench.thresholds(printed(0.176, 0.470, 0.211, 0.490), 0.7)["error_75_mv"] == pytest.approx(-55.0)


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
