import math

import numpy as np

from model import analysis
from model.loop import TEST_CHARGE_CYCLES
from model.plant import CODES, GAIN_CODES, STEP_UNIT, Plant, PlantError, stable_zero

# design centre of the loop
CENTRE_BANDWIDTH = 9e6
CENTRE_RATIO = 16
NOMINAL_RESISTANCE = 20e3
NOMINAL_C1 = 9.4e-12
NOMINAL_C2 = 0.24e-12
LIMIT_UNITS = 64
LIMIT_BITS = 10
CHORD_MARGIN = 0.07


class FitError(PlantError):
    pass


def _finite(what, values, least):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{what}: not numbers") from None
    if values.ndim != 1:
        raise FitError(f"{what}: expected one dimension, got shape {values.shape}")
    if len(values) < least:
        raise FitError(f"{what}: {len(values)} points, at least {least} needed")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{what}: holds a value that is not finite")
    return values


def _scalar(what, value, positive=True):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise FitError(f"{what}: not a number") from None
    if not math.isfinite(value) or (positive and value <= 0):
        raise FitError(f"{what}: {value!r} is not a {'positive ' if positive else ''}finite number")
    return value


def tuning_curve(vctrl, hertz):
    """Fine tuning at one band, sorted by vctrl, which must raise the frequency strictly."""
    vctrl, hertz = _finite("tuning vctrl", vctrl, 9), _finite("tuning frequencies", hertz, 9)
    if len(vctrl) != len(hertz):
        raise FitError(f"tuning: {len(vctrl)} vctrl points against {len(hertz)} frequencies")
    order = np.argsort(vctrl)
    vctrl, hertz = vctrl[order], hertz[order]
    if np.any(np.diff(vctrl) <= 0):
        raise FitError("tuning: repeated vctrl points")
    if np.any(np.diff(hertz) <= 0) or hertz[0] <= 0:
        raise FitError("tuning: the frequency does not rise strictly with vctrl")
    return vctrl, hertz


def band_curve(codes, at_low, at_high, low_vctrl, high_vctrl, tuning_vctrl, tuning_hertz, vdd):
    """Frequency against band at mid fine control, from runs at two fine-control points of every code
    moved to mid-rail by the tuning shape, and averaged in period."""
    codes = _finite("band codes", codes, 5)
    at_low, at_high = _finite("band frequencies, low", at_low, 5), _finite("band frequencies, high", at_high, 5)
    if not len(codes) == len(at_low) == len(at_high):
        raise FitError("band: codes and frequencies differ in length")
    if np.any(codes != np.round(codes)) or len(set(codes)) != len(codes):
        raise FitError("band: codes must be distinct whole numbers")
    if codes.min() != 0 or codes.max() != CODES - 1:
        raise FitError("band: codes 0 and 127 are both needed")
    tuning_vctrl, tuning_hertz = tuning_curve(tuning_vctrl, tuning_hertz)
    mid = np.interp(vdd / 2, tuning_vctrl, tuning_hertz)
    low_ratio = np.interp(low_vctrl, tuning_vctrl, tuning_hertz) / mid
    high_ratio = np.interp(high_vctrl, tuning_vctrl, tuning_hertz) / mid
    order = np.argsort(codes)
    periods = (low_ratio / at_low[order] + high_ratio / at_high[order]) / 2
    hertz = 1 / periods
    if np.any(np.diff(hertz) >= 0):
        raise FitError("band: the frequency does not fall strictly with the band code")
    return codes[order].astype(int), hertz


def charge_curve(errors, charges, period):
    """Charge against timing error over one ring period, sorted, with exactly one stable zero."""
    errors, charges = _finite("charge errors", errors, 8), _finite("charges", charges, 8)
    period = _scalar("charge period", period)
    if len(errors) != len(charges):
        raise FitError(f"charge: {len(errors)} errors against {len(charges)} charges")
    order = np.argsort(errors)
    errors, charges = errors[order], charges[order]
    if np.any(np.diff(errors) <= 0):
        raise FitError("charge: repeated timing errors")
    span = errors[-1] - errors[0]
    if not 0.5 * period <= span < period:
        raise FitError(f"charge: the errors span {span * 1e12:.1f} ps, not most of a {period * 1e12:.1f} ps period")
    try:
        stable_zero(errors, charges, period)
    except PlantError as failure:
        raise FitError(f"charge: {failure}") from None
    return errors, charges


def gain_ratios(slopes, code):
    """Charge slopes (or transconductances) of the four gain codes relative to the given code."""
    slopes = _finite("gain slopes", slopes, GAIN_CODES)
    if len(slopes) != GAIN_CODES:
        raise FitError(f"gain: {len(slopes)} codes, expected {GAIN_CODES}")
    if slopes[0] <= 0 or np.any(np.diff(slopes) <= 0):
        raise FitError("gain: the slopes must be positive and rise with the code")
    return slopes / slopes[code]


def steering(vctrl, up, down):
    vctrl = _finite("steering vctrl", vctrl, 1)
    up, down = _finite("steering up", up, 1), _finite("steering down", down, 1)
    if not len(vctrl) == len(up) == len(down):
        raise FitError("steering: points and currents differ in length")
    if np.any(np.diff(vctrl) <= 0):
        raise FitError("steering: vctrl points must rise")
    if np.any(up <= 0) or np.any(down <= 0):
        raise FitError("steering: currents are magnitudes and must be positive")
    return vctrl, up, down


def plant_from_runs(*, corner, origin, vdd, fref, resistance, c1, c2,
                    band_codes, band_low, band_high, band_low_vctrl, band_high_vctrl,
                    tuning_band, tuning_vctrl, tuning_frequencies,
                    charge_code, charge_period, charge_errors, charges, gain_slopes,
                    pump_pulse, pump_delay, steer_vctrl, steer_up, steer_down,
                    preset_voltage, preset_resistance, window_low, window_high, rearm_low, rearm_high):
    """Plant at one corner from its block runs."""
    vdd, fref = _scalar("vdd", vdd), _scalar("fref", fref)
    tuning_vctrl, tuning_frequencies = tuning_curve(tuning_vctrl, tuning_frequencies)
    codes, hertz = band_curve(band_codes, band_low, band_high, band_low_vctrl, band_high_vctrl,
                              tuning_vctrl, tuning_frequencies, vdd)
    errors, charges = charge_curve(charge_errors, charges, charge_period)
    steer_vctrl, steer_up, steer_down = steering(steer_vctrl, steer_up, steer_down)
    try:
        return Plant(
            corner=corner, origin=origin, vdd=vdd, fref=fref,
            band_codes=codes, band_frequencies=hertz,
            tuning_band=tuning_band, tuning_vctrl=tuning_vctrl, tuning_frequencies=tuning_frequencies,
            charge_code=charge_code, charge_period=charge_period, charge_errors=errors, charges=charges,
            gain_ratios=gain_ratios(gain_slopes, charge_code),
            pump_pulse=_scalar("pump pulse", pump_pulse), pump_delay=_scalar("pump delay", pump_delay, False),
            steer_vctrl=steer_vctrl, steer_up=steer_up, steer_down=steer_down,
            preset_voltage=_scalar("preset voltage", preset_voltage),
            preset_resistance=_scalar("preset resistance", preset_resistance),
            window_low=window_low, window_high=window_high, rearm_low=rearm_low, rearm_high=rearm_high,
            resistance=_scalar("resistance", resistance), c1=_scalar("C1", c1), c2=_scalar("C2", c2),
            step_unit=STEP_UNIT)
    except FitError:
        raise
    except PlantError as failure:
        raise FitError(str(failure)) from None


# gain code choice

def centre_gain_product(plant):
    """Q' Kvco / f0 that puts the closed-loop bandwidth at the design centre with this plant's filter."""
    return analysis.centre_gain_product(CENTRE_BANDWIDTH, plant.fref, plant.resistance, plant.c1, plant.c2)


def test_step(plant, cycles=TEST_CHARGE_CYCLES):
    """vctrl change of one test charge."""
    return plant.test_charge(cycles) / (plant.c1 + plant.c2)


def chord_measure(plant, cycles=TEST_CHARGE_CYCLES):
    """The logic's x: the geometric mean of the chords at 30 and 70% of VDD over M, in eighths of a
    32-period count a test charge, with the ring at M fref where each chord starts."""
    step = test_step(plant, cycles)
    low, high = 0.30 * plant.vdd, 0.70 * plant.vdd
    chord_low = (plant.tuning_ratio(low + step) - plant.tuning_ratio(low)) / plant.tuning_ratio(low)
    chord_high = (plant.tuning_ratio(high) - plant.tuning_ratio(high - step)) / plant.tuning_ratio(high)
    return float(256 * math.sqrt(chord_low * chord_high))


def gain_limits(plant, cycles=TEST_CHARGE_CYCLES, ratio=CENTRE_RATIO):
    """Thresholds t1, t2, t3 in 1/64 of x, each where two neighbouring codes sit equally far (in ratio) from the
    centre's gain product, at the design centre's ratio."""
    f0 = ratio * plant.fref
    slopes = [plant.charge_slope(code, f0) for code in range(GAIN_CODES)]
    scale = 256 * test_step(plant, cycles)
    centre = centre_gain_product(plant)
    limits = []
    for higher in (3, 2, 1):
        x = centre * scale / math.sqrt(slopes[higher] * slopes[higher - 1])
        limits.append(int(round(LIMIT_UNITS * x)))
    if not 0 < limits[0] < limits[1] < limits[2] < 2 ** LIMIT_BITS:
        raise FitError(f"gain limits {limits} do not rise inside {LIMIT_BITS} bits")
    return tuple(limits)


def design_limits(plants, code=2, cycles=TEST_CHARGE_CYCLES):
    """Thresholds t1, t2, t3 in 1/64 of x for fixed logic: the geometric mean of the plants' chord measures x
    picks `code`, and each boundary lies where neighbouring codes' products x·Q' meet in ratio, about the
    product at that mean. The charge-slope ratios are the first plant's."""
    if not plants:
        raise FitError("design limits need at least one plant")
    middle = math.exp(sum(math.log(chord_measure(plant, cycles)) for plant in plants) / len(plants))
    ratios = plants[0].gain_ratios
    scale = middle * ratios[code]
    limits = [int(round(LIMIT_UNITS * scale / math.sqrt(ratios[higher] * ratios[higher - 1]))) for higher in (3, 2, 1)]
    if not 0 < limits[0] < limits[1] < limits[2] < 2 ** LIMIT_BITS:
        raise FitError(f"gain limits {limits} do not rise inside {LIMIT_BITS} bits")
    return tuple(limits)


def spanning_limits(plants, margin=CHORD_MARGIN, cycles=TEST_CHARGE_CYCLES):
    """t1, t2, t3 for fixed logic that hold every plant's chord measure inside code 2 with `margin` on each side,
    and t3 from design_limits, above t2. The logic's chords are counts quantised to an eighth, about 2.5% each."""
    if not plants:
        raise FitError("spanning limits need at least one plant")
    measures = [chord_measure(plant, cycles) for plant in plants]
    t1 = int(math.floor(LIMIT_UNITS * min(measures) / (1 + margin)))
    t2 = int(math.ceil(LIMIT_UNITS * max(measures) * (1 + margin)))
    t3 = max(design_limits(plants, 2, cycles)[2], t2 + 1)
    if not 0 < t1 < t2 < t3 < 2 ** LIMIT_BITS:
        raise FitError(f"gain limits {[t1, t2, t3]} do not rise inside {LIMIT_BITS} bits")
    return t1, t2, t3


def gain_code(x, limits):
    """The code the logic picks for a chord measure x, given t1..t3."""
    t1, t2, t3 = limits
    scaled = LIMIT_UNITS * x
    if scaled < t1:
        return 3
    if scaled < t2:
        return 2
    if scaled < t3:
        return 1
    return 0
