import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1]))

from model import analysis  # noqa: E402
from model.plant import provisional_plant  # noqa: E402


def second_order(natural_hz, damping):
    """A loop whose second capacitor is too small to matter, so that it is the classic type-2 second-order loop."""
    resistance, c1 = 20e3, 9.4e-12
    omega = 2 * math.pi * natural_hz
    tau = 2 * damping / omega
    c1 = tau / resistance
    gain = omega ** 2 * c1
    return analysis.LinearLoop(charge_slope=gain / 250e6, kvco=1.0, f0=1.0, fref=250e6,
                               resistance=resistance, c1=c1, c2=c1 * 1e-9)


@pytest.mark.parametrize("damping", [0.5, 0.707, 1.0])
def test_second_order_bandwidth_and_peaking(damping):
    natural = 3e6
    bandwidth, peaking = analysis.figures(second_order(natural, damping))
    a = 1 + 2 * damping ** 2
    assert bandwidth == pytest.approx(natural * math.sqrt(a + math.sqrt(a * a + 1)), rel=1e-3)
    x = (math.sqrt(1 + 8 * damping ** 2) - 1) / (4 * damping ** 2)
    top = 1 + 4 * damping ** 2 * x
    expected = 10 * math.log10(top / ((1 - x) ** 2 + 4 * damping ** 2 * x))
    assert peaking == pytest.approx(expected, abs=0.01)


def test_crossing_of_a_known_loop():
    loop = second_order(3e6, 4.0)
    # with heavy damping the crossing sits near 2 zeta wn
    assert analysis.crossing(loop) == pytest.approx(2 * 4.0 * 3e6, rel=0.02)


def test_delay_adds_peaking():
    loop = second_order(3e6, 0.707)
    late = analysis.LinearLoop(**{**loop.__dict__, "delay": 20e-9})
    assert analysis.figures(late)[1] > analysis.figures(loop)[1] + 0.5


CASES = [{"bandwidth_hz": 5e6, "peaking_db": 1.0, "name": "a"},
         {"bandwidth_hz": 12e6, "peaking_db": 0.4, "name": "b"},
         {"bandwidth_hz": 8e6, "peaking_db": 1.7, "name": "c"}]


@pytest.mark.parametrize("order", [CASES, CASES[::-1], [CASES[1], CASES[2], CASES[0]]])
def test_worst_picks_each_extreme_in_any_order(order):
    low, high, peak = analysis.worst(order)
    assert (low["name"], high["name"], peak["name"]) == ("a", "b", "c")


@pytest.mark.parametrize("bad", [[], [{"bandwidth_hz": float("nan"), "peaking_db": 1.0}]])
def test_worst_fails_on_garbled_cases(bad):
    with pytest.raises(ValueError):
        analysis.worst(bad)


def test_cases_cover_ratios_filter_spread_and_window():
    found = analysis.cases(provisional_plant("tt"), 1)
    assert len(found) == 5 * 3 * 3 * 3
    assert {case["ratio"] for case in found} == {14, 15, 16, 17, 18}
    low, high, _ = analysis.worst(found)
    assert low["bandwidth_hz"] < high["bandwidth_hz"]


def test_gain_product_scales_with_the_gain_code():
    plant = provisional_plant("tt")
    products = [analysis.gain_product(plant, 16, code, 0.5) for code in range(4)]
    assert products[2] / products[1] == pytest.approx(45.5 / 32.0, rel=1e-6)
    assert products == sorted(products)


def test_centre_gain_product_gives_the_centre_bandwidth():
    product = analysis.centre_gain_product(9e6, 250e6, 20e3, 9.4e-12, 0.24e-12)
    loop = analysis.LinearLoop(charge_slope=product, kvco=1.0, f0=1.0, fref=250e6,
                               resistance=20e3, c1=9.4e-12, c2=0.24e-12)
    assert analysis.figures(loop)[0] == pytest.approx(9e6, rel=1e-4)
    assert analysis.crossing(loop) == pytest.approx(6.8e6, rel=0.1)
