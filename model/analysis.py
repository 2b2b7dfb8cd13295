import itertools
import math
from dataclasses import dataclass

import numpy as np
from scipy import signal
from scipy.optimize import brentq

RATIOS = (14, 15, 16, 17, 18)
R_FACTORS = (0.8, 1.0, 1.2)
C_FACTORS = (0.85, 1.0, 1.15)
WINDOW = (0.25, 0.50, 0.75)
FREQUENCY_GRID = np.logspace(4, math.log10(125e6), 1200)


@dataclass(frozen=True)
class LinearLoop:
    """Linear loop at one operating point: charge slope in C per second of timing error, Kvco in Hz/V."""

    charge_slope: float
    kvco: float
    f0: float
    fref: float
    resistance: float
    c1: float
    c2: float
    delay: float = 0.0

    @property
    def gain(self):
        return self.charge_slope * self.fref * self.kvco / self.f0

    def impedance(self, s):
        series = self.c1 * self.c2 / (self.c1 + self.c2)
        return (1 + s * self.resistance * self.c1) / (s * (self.c1 + self.c2) * (1 + s * self.resistance * series))

    def open_loop(self, s):
        return self.gain * self.impedance(s) / s * np.exp(-s * self.delay)

    def closed_loop(self, hertz):
        loop = self.open_loop(2j * np.pi * np.asarray(hertz, float))
        return loop / (1 + loop)

    def error_response(self, step, times):
        """Phase error after a phase step, from the rational loop without its delay."""
        series = self.c1 * self.c2 / (self.c1 + self.c2)
        total = self.c1 + self.c2
        tau_zero, tau_pole = self.resistance * self.c1, self.resistance * series
        denominator_open = np.polymul([total, 0, 0], [tau_pole, 1])
        numerator_open = self.gain * np.array([tau_zero, 1.0])
        closed = signal.lti(denominator_open, np.polyadd(denominator_open, numerator_open))
        times = np.asarray(times, float)
        if times.min() < 0:
            raise ValueError("response times must not be negative")
        grid = np.linspace(0.0, times.max(), 64 * len(times) + 1)
        _, response = signal.step(closed, T=grid)
        return step * np.interp(times, grid, response)


def figures(loop: LinearLoop, grid=FREQUENCY_GRID):
    """Closed-loop -3 dB bandwidth (Hz) and peaking (dB, at least 0)."""
    magnitude = 20 * np.log10(np.abs(loop.closed_loop(grid)))
    peaking = max(0.0, float(magnitude.max()))
    above = np.flatnonzero(magnitude >= -3.0103)
    if len(above) == 0 or above[-1] == len(grid) - 1:
        raise ValueError("the closed-loop response does not fall through -3 dB inside the grid")
    k = above[-1]
    level = lambda hertz: 20 * np.log10(abs(loop.closed_loop(hertz))) + 3.0103
    return float(brentq(level, grid[k], grid[k + 1], xtol=1.0)), peaking


def crossing(loop: LinearLoop, grid=FREQUENCY_GRID):
    """Unity-gain frequency of the open loop (Hz)."""
    magnitude = np.abs(loop.open_loop(2j * np.pi * grid))
    k = np.flatnonzero(magnitude >= 1)
    if len(k) == 0 or k[-1] == len(grid) - 1:
        raise ValueError("the open loop does not cross unity inside the grid")
    k = k[-1]
    return float(brentq(lambda f: abs(loop.open_loop(2j * np.pi * f)) - 1, grid[k], grid[k + 1], xtol=1.0))


def operating_point(plant, ratio, gain, fraction, r_factor=1.0, c_factor=1.0, delay=True):
    """Linear loop at ratio M with vctrl at a fraction of VDD, the band being the one that locks there."""
    f0 = ratio * plant.fref
    vctrl = fraction * plant.vdd
    relative = plant.kvco(plant.tuning_band, vctrl) / plant.frequency(plant.tuning_band, vctrl)
    return LinearLoop(charge_slope=plant.charge_slope(gain, f0), kvco=relative * f0, f0=f0, fref=plant.fref,
                      resistance=plant.resistance * r_factor, c1=plant.c1 * c_factor, c2=plant.c2 * c_factor,
                      delay=plant.pump_delay + plant.pump_pulse / 2 if delay else 0.0)


def cases(plant, gain, ratios=RATIOS, r_factors=R_FACTORS, c_factors=C_FACTORS, window=WINDOW, delay=True):
    """Bandwidth and peaking over ratios, filter spread and the vctrl window, one dict a case."""
    found = []
    for ratio, r_factor, c_factor, fraction in itertools.product(ratios, r_factors, c_factors, window):
        loop = operating_point(plant, ratio, gain, fraction, r_factor, c_factor, delay)
        bandwidth, peaking = figures(loop)
        found.append({"ratio": ratio, "r_factor": r_factor, "c_factor": c_factor, "vctrl_fraction": fraction,
                      "bandwidth_hz": bandwidth, "peaking_db": peaking})
    return found


def worst(results):
    """Cases with the least bandwidth, the greatest bandwidth and the greatest peaking."""
    if not results:
        raise ValueError("no cases to pick a worst from")
    for case in results:
        if not (math.isfinite(case["bandwidth_hz"]) and math.isfinite(case["peaking_db"])):
            raise ValueError(f"a case holds a value that is not finite: {case}")
    return (min(results, key=lambda case: case["bandwidth_hz"]),
            max(results, key=lambda case: case["bandwidth_hz"]),
            max(results, key=lambda case: case["peaking_db"]))


def gain_product(plant, ratio, gain, fraction):
    """Q' Kvco / f0 in C/(s V) at a ratio, gain code and vctrl fraction."""
    return operating_point(plant, ratio, gain, fraction).gain / plant.fref


def centre_gain_product(bandwidth, fref, resistance, c1, c2):
    """Gain product that gives the design centre's closed-loop bandwidth with this filter."""
    def miss(log_product):
        loop = LinearLoop(charge_slope=math.exp(log_product), kvco=1.0, f0=1.0, fref=fref,
                          resistance=resistance, c1=c1, c2=c2)
        return figures(loop)[0] - bandwidth
    return math.exp(brentq(miss, math.log(5e-7), math.log(5e-5), xtol=1e-6))
