import math
from dataclasses import dataclass

import numpy as np

from model.loop import STEP_CODES, Controls, Loop

FINDER_PERIODS = 3
CHORD_PERIODS = 32
FIRST_TRIAL_PERIODS = 32
TRIAL_PERIODS = 60
SETTLE_CYCLES = 200
AFTER_CYCLES = 400
# how far past the window edge vctrl sits when the tracker writes the band
BEYOND = 2e-3


@dataclass
class DriftStep:
    band_before: int
    band_after: int
    kvco_scale: float
    code: int
    exact_code: float
    slips: int
    excursion_ps: float
    residual_pct: float


def band_step_quarters(d0, d127, ratio, band):
    """Relative band step at the lock band b, (D0 - D127)/(127 D127 + b (D0 - D127)), in quarter eighths of a
    32-period count, truncated and saturated as the logic's divide leaves it.

    The finder's counts are taken with vctrl at the preset, so the step is taken against the band's own
    period there, where M times the reference would carry the fine control's share of the frequency."""
    if d0 <= d127:
        raise ValueError(f"D0 {d0} must exceed D127 {d127}")
    if not 0 <= band <= 127:
        raise ValueError(f"band {band} is outside 0 to 127")
    return min(1024 * ratio * (d0 - d127) // (127 * d127 + band * (d0 - d127)), 511)


def step_code(step_quarters, chord):
    """Drift-step size in 1/64 of a test charge, as the logic rounds it and holds it to 1..127."""
    if chord <= 0:
        return STEP_CODES - 1
    return min(max((32 * step_quarters + 16 + chord) // (2 * chord), 1), STEP_CODES - 1)


def trial_code(code, step_quarters, trial, periods=TRIAL_PERIODS):
    """Drift-step size from a trial step of `code` codes that moved a count over `periods` by `trial` eighths:
    code times the band step over the trial, the band step (step_quarters + 1/2) / 4 eighths of a 32-period count
    and scaled to the count's length, rounded half up and held to 1..127, or `code` for no move."""
    if trial <= 0:
        return code
    quotient = (periods * code * (2 * step_quarters + 1) + 128 * trial) // (256 * trial)
    return min(max(quotient, 1), STEP_CODES - 1)


def secant_code(first_code, first_trial, code, trial, step_quarters):
    """Drift-step size from the second trial, the secant through the first trial (`first_code`, its 32-period
    count `first_trial`) and the second (`code`, its 60-period count `trial`) toward the band step, in 1/64 eighths
    of a 60-period count and rounded half up. The secant is taken only while its slope is within a factor of two of
    the second trial's own ratio, which the counts' truncation can miss by several times for nearby trials, and the
    second trial's own ratio is taken otherwise; both counts are pooled over 92 periods when the first trial kept
    its size."""
    shortfall = 15 * (2 * step_quarters + 1) - 64 * trial
    rise = 64 * trial - 120 * first_trial
    moved = code - first_code
    if moved == 0 and first_trial > 0 and trial > 0:
        return trial_code(code, step_quarters, trial + first_trial, FIRST_TRIAL_PERIODS + TRIAL_PERIODS)
    if moved == 0 or rise == 0 or (rise > 0) != (moved > 0):
        return trial_code(code, step_quarters, trial)
    slope_secant, slope_trial = code * abs(rise), 64 * trial * abs(moved)
    if not (slope_trial <= 2 * slope_secant and slope_secant <= 2 * slope_trial):
        return trial_code(code, step_quarters, trial)
    move = min((2 * abs(moved) * abs(shortfall) + abs(rise)) // (2 * abs(rise)), 511)
    return min(max(code + move if shortfall > 0 else code - move, 1), STEP_CODES - 1)


def trials(count_at, step_quarters, first):
    """The logic's two trial steps from the first size, count_at(code, periods) giving the count change in eighths
    that a step of that code makes over that many periods: the first trial's count, the second size, its count and
    the code written."""
    first_trial = count_at(first, FIRST_TRIAL_PERIODS)
    second = trial_code(first, step_quarters, first_trial, FIRST_TRIAL_PERIODS)
    trial = count_at(second, TRIAL_PERIODS)
    return first_trial, second, trial, secant_code(first, first_trial, second, trial, step_quarters)


def trial_count(loop, band, start, code, upward, periods=TRIAL_PERIODS):
    """Change in eighths of the count over `periods` at this band when a drift step of `code` codes moves vctrl
    from `start`, each count truncated as the counter leaves it."""
    plant = loop.plant
    hertz = plant.band_frequency(band) * loop.frequency_scale
    unit = plant.step_charge(1, loop.test_charge_cycles, upward) / (plant.c1 + plant.c2)
    end = start + (code if upward else -code) * unit
    before, after = (math.floor(8 * periods * hertz * float(loop.ratio_at(v)) / plant.fref) for v in (start, end))
    return abs(after - before)


def finder_counts(loop):
    """Three-period counts in eighths at bands 0 and 127 with vctrl at the preset, as the finder takes them."""
    plant = loop.plant
    ratio = float(loop.ratio_at(plant.preset_voltage))
    return [math.floor(8 * FINDER_PERIODS * plant.band_frequency(code) * loop.frequency_scale * ratio / plant.fref)
            for code in (0, 127)]


def chord_count(loop, band, start, end):
    """Count change in eighths over 32 periods as vctrl moves from start to end at this band."""
    plant = loop.plant
    hertz = plant.band_frequency(band) * loop.frequency_scale
    change = hertz * (float(loop.ratio_at(end)) - float(loop.ratio_at(start)))
    return math.floor(8 * CHORD_PERIODS * abs(change) / plant.fref)


def drift_step(plant, gain, upward=True, band=None, kvco_scale=1.0, ratio=16, code=None,
               settle=SETTLE_CYCLES, after=AFTER_CYCLES):
    """A compensated band write in lock, with vctrl just past the window edge that triggers it.

    The loop locks at the band before the write with the ring scaled so vctrl sits there, and the logic's step
    code comes from its own finder counts and the chord over one test charge at that edge. The charge starts on
    a rising edge and the band moves on the falling edge after it, as pll_ctrl writes it in lock. Slips come from
    the unwrapped ring phase at the reference edges, and the excursion is its peak move from the locked phase at
    every sample time within each period, which bounds the timing error of every output edge."""
    if band is None:
        band = 63 if upward else 64
    target = band + 1 if upward else band - 1
    loop = Loop(plant, ratio=ratio)
    start = plant.window_low - BEYOND if upward else plant.window_high + BEYOND
    loop.place(band, start)
    loop.kvco_scale = kvco_scale
    loop.frequency_scale = ratio * plant.fref / (plant.band_frequency(band) * float(loop.ratio_at(start)))

    # the code the logic would choose
    test = plant.test_charge(loop.test_charge_cycles) / (plant.c1 + plant.c2)
    if upward:
        chord = chord_count(loop, band, plant.window_low, plant.window_low + test)
    else:
        chord = chord_count(loop, band, plant.window_high - test, plant.window_high)
    # the first size from the chord, then two trial steps at the window edge, as the logic's fine gain takes them
    if code is None:
        quarters = band_step_quarters(*finder_counts(loop), ratio, band)
        edge = plant.window_low if upward else plant.window_high
        first = step_code(quarters, chord)
        code = trials(lambda size, periods: trial_count(loop, band, edge, size, upward, periods), quarters, first)[-1]

    held = Controls(band=band, gain=gain, preset=False, pump_en=True, tdc_en=False, cnt_en=False)
    for _ in range(settle):
        loop.step(held)

    # frequency left over by the charge alone
    unit = plant.step_charge(1, loop.test_charge_cycles, upward) / (plant.c1 + plant.c2)
    shift = (code if upward else -code) * unit
    before = loop.frequency()
    after_hz = plant.band_frequency(target) * loop.frequency_scale * float(loop.ratio_at(loop.vctrl + shift))
    residual = 100 * (after_hz - before) / before
    wanted = float(loop.ratio_at(loop.vctrl)) * plant.band_frequency(band) / plant.band_frequency(target)
    exact = _landing(loop, wanted, loop.vctrl)
    exact_code = (exact - loop.vctrl) / unit if exact is not None else math.nan

    origin = loop.theta
    moved = Controls(band=target, gain=gain, preset=False, pump_en=True, tdc_en=False, cnt_en=False,
                     step_up=upward, step_dn=not upward, step_size=code)
    worst = 0.0
    for cycle in range(1, after + 1):
        start = loop.theta
        loop.step(moved if cycle == 1 else held_at(target, gain))
        times, gained = loop.path()
        moves = start + gained - origin - ratio * (cycle - 1 + times * plant.fref)
        worst = max(worst, float(np.max(np.abs(moves))))
    deviation = loop.theta - origin - ratio * after
    return DriftStep(band_before=band, band_after=target, kvco_scale=kvco_scale, code=code,
                     exact_code=abs(exact_code), slips=abs(round(deviation)),
                     excursion_ps=worst / (ratio * plant.fref) * 1e12, residual_pct=residual)


def held_at(band, gain):
    return Controls(band=band, gain=gain, preset=False, pump_en=True, tdc_en=False, cnt_en=False)


def _landing(loop, wanted, near):
    """Fine control nearest `near` at which the loop's tuning ratio equals `wanted`, or None."""
    volts = loop.plant.tuning_table[0]
    low, high = float(volts[0]), float(volts[-1])
    values = [float(loop.ratio_at(low)), float(loop.ratio_at(high))]
    if not min(values) <= wanted <= max(values):
        return None
    for _ in range(60):
        middle = (low + high) / 2
        if (float(loop.ratio_at(middle)) - wanted) * (values[1] - values[0]) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2
