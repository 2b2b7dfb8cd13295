import bisect
import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm

from model.plant import CHARGE_TABLE_POINTS, Plant
from model.tdc import GATED_COUNT, GATED_PHASE, POSITIONS, words

SUBSTEPS = 16
TEST_CHARGE_CYCLES = 20
STEP_CODES = 128


@dataclass(slots=True)
class Controls:
    """pll_ctrl outputs after one reference edge, at their reset values by default."""

    band: int = 0
    gain: int = 0
    preset: bool = True
    steer_up: bool = False
    steer_dn: bool = False
    step_up: bool = False
    step_dn: bool = False
    step_size: int = 0
    pump_en: bool = False
    tdc_en: bool = True
    cnt_en: bool = True
    compare: bool = False
    rearm: bool = False
    trip_low: bool = False


@dataclass(slots=True)
class Readout:
    """What the logic and the bench see at the next reference edge."""

    phase: int
    count: int
    above: bool
    below: bool
    vctrl: float
    zero: float
    frequency_hz: float
    error_s: float
    time_s: float


def filter_matrix(plant, preset):
    """Augmented system of (vctrl, zero) driven by the current into zero, the pump's current into vctrl and the
    current into vctrl over the whole period."""
    r, c1, c2 = plant.resistance, plant.c1, plant.c2
    leak = 1 / plant.preset_resistance if preset else 0.0
    return np.array([[-1 / (r * c2), 1 / (r * c2), 0.0, 1 / c2, 1 / c2],
                     [1 / (r * c1), -(1 / r + leak) / c1, 1 / c1, 0.0, 0.0],
                     [0.0, 0.0, 0.0, 0.0, 0.0],
                     [0.0, 0.0, 0.0, 0.0, 0.0],
                     [0.0, 0.0, 0.0, 0.0, 0.0]])


def schedule(plant, substeps=SUBSTEPS):
    """Sample times over one reference period, with the pump pulse's edges and the falling edge among them, and
    trapezoid weights."""
    period = 1 / plant.fref
    start, end = plant.pump_delay, plant.pump_delay + plant.pump_pulse
    times = np.unique(np.concatenate([np.linspace(0, period, substeps + 1), [start, end, period / 2]]))
    weights = np.zeros(len(times))
    widths = np.diff(times)
    weights[:-1] += widths / 2
    weights[1:] += widths / 2
    return times, weights


def halves(times):
    """Trapezoid weights of the two halves of the period, split at the falling edge, and which of the intervals
    between sample times lie in the first half."""
    middle = int(np.argmin(np.abs(times - (times[0] + times[-1]) / 2)))
    widths = np.diff(times)
    first, second = np.zeros(len(times)), np.zeros(len(times))
    first[:middle] += widths[:middle] / 2
    first[1:middle + 1] += widths[:middle] / 2
    second[middle:-1] += widths[middle:] / 2
    second[middle + 1:] += widths[middle:] / 2
    return first, second, np.arange(len(widths)) < middle


def responses(plant, preset, times):
    """vctrl at every sample time and (vctrl, zero) at the period's end, as linear maps of (vctrl, zero, current
    into zero over the period, current into vctrl during the pump pulse, current into vctrl over the period)."""
    system = filter_matrix(plant, preset)
    start, end = plant.pump_delay, plant.pump_delay + plant.pump_pulse
    guard = 1e-6 * (times[-1] - times[0])
    state = np.zeros((2, 5))
    state[0, 0] = state[1, 1] = 1.0
    samples = [state[0].copy()]
    transitions = {}
    for before, after in zip(times[:-1], times[1:]):
        width = after - before
        key = round(width * 1e18)
        if key not in transitions:
            transitions[key] = expm(system * width)
        step = transitions[key]
        pumping = before >= start - guard and after <= end + guard
        drive = np.zeros((2, 5))
        drive[:, 2] = step[:2, 2]
        drive[:, 4] = step[:2, 4]
        if pumping:
            drive[:, 3] = step[:2, 3]
        state = step[:2, :2] @ state + drive
        samples.append(state[0].copy())
    return np.array(samples), state


def interpolate(x, points, values):
    """np.interp for one value over a short table, without numpy's call overhead."""
    if x <= points[0]:
        return values[0]
    if x >= points[-1]:
        return values[-1]
    k = bisect.bisect_right(points, x)
    fraction = (x - points[k - 1]) / (points[k] - points[k - 1])
    return values[k - 1] + fraction * (values[k] - values[k - 1])


class Loop:
    """Edge-by-edge model of the loop: one reference period a step, filter solved exactly, ring phase
    integrated by the trapezoid rule over 16 sub-steps a period plus the pump pulse's edges and the falling edge,
    where a band written in lock takes effect."""

    def __init__(self, plant: Plant, ratio=16, seed=0):
        self.ratio = ratio
        self.test_charge_cycles = TEST_CHARGE_CYCLES
        self.frequency_scale = 1.0
        self.pump_scale = 1.0
        self.carry = 0.0
        self._previous = None
        self._kvco_scale = 1.0
        self._pivot = 1.0
        self._held = None
        self.plant = plant

        # state at reset
        self.theta = float(np.random.default_rng(seed).random())
        self.vctrl = self.zero = plant.preset_voltage
        self.band = 0
        self.time = 0.0
        self.above = self.below = False
        self._origin = None
        self._last = None

    @property
    def plant(self):
        return self._plant

    @plant.setter
    def plant(self, plant):
        self._plant = plant
        self._tref = 1 / plant.fref
        self._times, self._weights = schedule(plant)
        self._first, self._second, self._early = halves(self._times)
        self._released = responses(plant, False, self._times)
        self._presetting = responses(plant, True, self._times)
        self._volts, self._ratios = (np.ascontiguousarray(a) for a in plant.tuning_table)
        self._charges = [float(q) for q in plant.charge_table]
        self._band_hertz = [plant.band_frequency(code) for code in range(128)]
        self._locked = plant.locked_phase

    # disturbances

    @property
    def kvco_scale(self):
        return self._kvco_scale

    @kvco_scale.setter
    def kvco_scale(self, scale):
        """Scales the local fine gain about the present fine control, so the frequency does not jump."""
        self._pivot = float(np.interp(self.vctrl, self._volts, self._ratios))
        self._kvco_scale = float(scale)

    def hold_frequency(self, hertz):
        """Pins the ring frequency (None releases it)."""
        self._held = None if hertz is None else float(hertz)

    def slip(self, cycles):
        self.theta += cycles

    # state

    def ratio_at(self, vctrl):
        ratio = np.interp(vctrl, self._volts, self._ratios)
        if self._kvco_scale != 1.0:
            ratio = self._pivot + self._kvco_scale * (ratio - self._pivot)
        return ratio

    def frequency(self, vctrl=None):
        if self._held is not None:
            return self._held
        vctrl = self.vctrl if vctrl is None else vctrl
        return self._band_hertz[self.band] * self.frequency_scale * float(self.ratio_at(vctrl))

    def error(self):
        """Timing error at this instant less the locked phase, as the loop bench measures it."""
        wrapped = (self.theta + 0.5) % 1.0 - 0.5
        return -(wrapped - self._locked) / self.frequency()

    def place(self, band, vctrl, zero=None, error_s=0.0, previous_s=None):
        """Puts the loop at a band and fine control with the ring at a given timing error, and the sampler holding
        the sample of `previous_s`, the error at the edge before (the same error by default)."""
        self.band = int(band)
        self.vctrl = float(vctrl)
        self.zero = float(vctrl if zero is None else zero)
        wrapped = self._locked - error_s * self.frequency()
        self.theta = math.floor(self.theta) + wrapped
        if previous_s is None:
            self._previous = None
        else:
            self._previous = self.sampled_charge((self._locked - previous_s * self.frequency()) % 1.0)

    def sampled_charge(self, phase):
        """Charge of the held runs' curve at a ring phase (cycles, 0 to 1) at the reference edge."""
        position = phase * CHARGE_TABLE_POINTS
        index = min(int(position), CHARGE_TABLE_POINTS - 1)
        fraction = position - index
        charges = self._charges
        return charges[index] + fraction * (charges[index + 1] - charges[index])

    def path(self):
        """Sample times of the last period and the ring phase gained from its rising edge at each (cycles)."""
        if self._last is None:
            raise ValueError("the loop has run no period yet")
        ratios, before, after = self._last
        widths = np.diff(self._times)
        if ratios is None:
            rates = np.full(len(widths), before)
        else:
            rates = np.where(self._early, before, after) * (ratios[:-1] + ratios[1:]) / 2
        return self._times, np.concatenate([[0.0], np.cumsum(widths * rates)])

    # one reference period

    def step(self, controls: Controls) -> Readout:
        plant = self._plant
        vctrl, zero, theta = self.vctrl, self.zero, self.theta
        if not 0 <= controls.band < 128:
            raise ValueError(f"band {controls.band} is outside 0 to 127")
        if not 0 <= controls.step_size < STEP_CODES:
            raise ValueError(f"step size {controls.step_size} is outside 0 to {STEP_CODES - 1}")

        # in lock pll_ctrl moves the band on the falling edge, so the ring runs half the period at the old band
        written = self.band
        falling = controls.pump_en and controls.band != written
        self.band = controls.band

        # window comparator, clocked just after the edge
        if controls.compare:
            if controls.rearm:
                low, high = plant.rearm_low, plant.rearm_high
            else:
                low, high = plant.window_low, plant.window_high
            if controls.trip_low:
                high = plant.trip_low_level
            self.above, self.below = vctrl > high, vctrl < low

        # drift step, steering, quiet currents and preset
        current = into_vctrl = 0.0
        if controls.preset:
            current = plant.preset_voltage / plant.preset_resistance
            released, matrix = False, self._presetting
        else:
            released, matrix = True, self._released
            into_vctrl, current = plant.quiet(vctrl, zero)

            # the cell delivers its charge over the cycle, split as C2 to C1 so that both nodes move together
            if controls.step_up != controls.step_dn:
                charge = plant.step_charge(controls.step_size, self.test_charge_cycles, controls.step_up)
                charge = charge if controls.step_up else -charge
                into_vctrl += charge * plant.c2 / (plant.c1 + plant.c2) / self._tref
                current += charge * plant.c1 / (plant.c1 + plant.c2) / self._tref
            if controls.steer_up:
                current += interpolate(zero, plant.steer_vctrl, plant.steer_up)
            if controls.steer_dn:
                current -= interpolate(zero, plant.steer_vctrl, plant.steer_down)

        # pump charge from the sample at this edge; the sampler and pump keep a share `carry` of the edge before,
        # so a cycle after a change of error still delivers that share of the former charge
        pump = 0.0
        pumping = released and controls.pump_en and self.pump_scale != 0.0
        if pumping or self.carry:
            charge = self.sampled_charge(theta % 1.0)
            if pumping:
                delivered = charge
                if self.carry and self._previous is not None:
                    delivered = (1 - self.carry) * charge + self.carry * self._previous
                pump = delivered * plant.gain_ratios[controls.gain] * self.pump_scale / plant.pump_pulse
            self._previous = charge

        # filter and ring phase over the period
        inputs = np.array([vctrl, zero, current, pump, into_vctrl])
        samples, final = matrix
        if self._held is None:
            ratios = np.interp(samples @ inputs, self._volts, self._ratios)
            if self._kvco_scale != 1.0:
                ratios = self._pivot + self._kvco_scale * (ratios - self._pivot)
            after = self._band_hertz[self.band] * self.frequency_scale
            if falling:
                before = self._band_hertz[written] * self.frequency_scale
                advance = before * float(self._first @ ratios) + after * float(self._second @ ratios)
            else:
                before = after
                advance = after * float(self._weights @ ratios)
            self._last = (ratios, before, after)
        else:
            advance = self._held * self._tref
            self._last = (None, self._held, self._held)
        vctrl, zero = (float(x) for x in final @ inputs)

        # counter runs from the edge after cnt_en rises and clears when it falls
        if controls.cnt_en:
            if self._origin is None:
                self._origin = theta
        else:
            self._origin = None

        self.theta = theta = theta + advance
        self.vctrl, self.zero = vctrl, zero
        self.time += self._tref
        hertz = self.frequency(vctrl)

        # snapshot at the new edge
        eighths = math.floor(8 * theta) - 4
        if self._origin is not None:
            eighths -= 8 * math.floor(self._origin - 0.5)
        phase, count = words(eighths % POSITIONS)
        if not controls.tdc_en:
            phase = GATED_PHASE
        if self._origin is None:
            count = GATED_COUNT
        wrapped = (theta + 0.5) % 1.0 - 0.5
        return Readout(phase=phase, count=count, above=self.above, below=self.below, vctrl=vctrl, zero=zero,
                       frequency_hz=hertz, error_s=-(wrapped - self._locked) / hertz, time_s=self.time)
