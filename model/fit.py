import itertools
import math

import numpy as np

from model import analysis
from model.loop import TEST_CHARGE_CYCLES
from model.plant import CODES, GAIN_CODES, Plant, PlantError, stable_zero

# design centre of the loop
CENTRE_BANDWIDTH = 9e6
CENTRE_RATIO = 16
NOMINAL_RESISTANCE = 20e3
NOMINAL_C1 = 9.4e-12
NOMINAL_C2 = 0.24e-12
LIMIT_UNITS = 64
LIMIT_BITS = 10
LIMIT_CLEARANCE = math.log(1.05)
CHORD_MARGIN = 0.07
COUNT_EIGHTHS = 256
RATIOS = (14, 15, 16, 17, 18)
SPREAD_R = (0.8, 1.0, 1.2)
SPREAD_C = (0.85, 1.0, 1.15)
BANDWIDTH_LIMITS = (4e6, 20e6)
PEAKING_LIMIT = 2.0
WINDOW_FRACTIONS = (0.25, 0.50, 0.75)

# reset values of limit1..limit3 in 1/64 of x = S/M: 64 S < t1 M picks code 3, < t2 M code 2, < t3 M code 1, else
# code 0. They come from trip_limits, with a span error of 25.8 mV, over the plants that the model bench fitted at
# tt, ss and ff, and at the four crossings as the second choice
TRIP_LIMITS = (354, 457, 512)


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


def quiet_currents(levels, into_vctrl, into_zero):
    levels = _finite("quiet levels", levels, 1)
    into_vctrl, into_zero = _finite("quiet currents into vctrl", into_vctrl, 1), _finite("quiet currents into zero", into_zero, 1)
    if not len(levels) == len(into_vctrl) == len(into_zero):
        raise FitError("quiet currents: levels and currents differ in length")
    if np.any(np.diff(levels) <= 0):
        raise FitError("quiet currents: levels must rise")
    return levels, into_vctrl, into_zero


def step_unit(codes, charges, test_charge):
    """Drift-step charge a size code in test charges, by least squares through the origin over the codes run,
    from charge magnitudes."""
    codes, charges = _finite("step codes", codes, 1), _finite("step charges", charges, 1)
    test_charge = _scalar("test charge", test_charge)
    if len(codes) != len(charges):
        raise FitError(f"step: {len(codes)} codes against {len(charges)} charges")
    if np.any(codes <= 0) or np.any(charges <= 0):
        raise FitError("step: codes and charge magnitudes must be positive")
    return float(codes @ charges / (codes @ codes) / test_charge)


def plant_from_runs(*, corner, origin, vdd, fref, resistance, c1, c2,
                    band_codes, band_low, band_high, band_low_vctrl, band_high_vctrl,
                    tuning_band, tuning_vctrl, tuning_frequencies,
                    charge_code, charge_period, charge_errors, charges, gain_slopes,
                    pump_pulse, pump_delay, steer_vctrl, steer_up, steer_down,
                    preset_voltage, preset_resistance, window_low, window_high, rearm_low, rearm_high,
                    trip_low_level, quiet_levels, quiet_vctrl, quiet_zero, step_unit_up, step_unit_down,
                    cells_digest):
    """Plant at one corner from its block runs."""
    vdd, fref = _scalar("vdd", vdd), _scalar("fref", fref)
    tuning_vctrl, tuning_frequencies = tuning_curve(tuning_vctrl, tuning_frequencies)
    codes, hertz = band_curve(band_codes, band_low, band_high, band_low_vctrl, band_high_vctrl,
                              tuning_vctrl, tuning_frequencies, vdd)
    errors, charges = charge_curve(charge_errors, charges, charge_period)
    steer_vctrl, steer_up, steer_down = steering(steer_vctrl, steer_up, steer_down)
    quiet_levels, quiet_vctrl, quiet_zero = quiet_currents(quiet_levels, quiet_vctrl, quiet_zero)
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
            trip_low_level=trip_low_level, quiet_levels=quiet_levels, quiet_vctrl=quiet_vctrl, quiet_zero=quiet_zero,
            resistance=_scalar("resistance", resistance), c1=_scalar("C1", c1), c2=_scalar("C2", c2),
            step_unit_up=_scalar("step unit up", step_unit_up), step_unit_down=_scalar("step unit down", step_unit_down),
            cells_digest=cells_digest)
    except FitError:
        raise
    except PlantError as failure:
        raise FitError(str(failure)) from None


# gain code choice

def centre_gain_product(plant):
    """Q' Kvco / f0 that puts the closed-loop bandwidth at the design centre with this plant's filter."""
    return analysis.centre_gain_product(CENTRE_BANDWIDTH, plant.fref, plant.resistance, plant.c1, plant.c2)


def trip_measure(plant, fraction=0.5, low=None, high=None):
    """The logic's x = S/M in eighths, S = 256 (f(v70) - f(v30)) / fref being the span of the two 32-period counts
    at the comparator's 30% and 70% trips, with the loop at M fref at `fraction` of VDD on the band of lock.
    low and high replace the trip levels, for an offset comparator."""
    low = plant.trip_low_level if low is None else low
    high = plant.rearm_high if high is None else high
    if not low < high:
        raise FitError(f"trip levels {low:.4f} and {high:.4f} V do not rise")
    at = float(plant.tuning_ratio(fraction * plant.vdd))
    return float(COUNT_EIGHTHS * (plant.tuning_ratio(high) - plant.tuning_ratio(low)) / at)


def span_code(span, ratio, limits):
    """The code the logic picks from the trip span S (eighths) at ratio M: 64 S < t M, in whole numbers."""
    t1, t2, t3 = limits
    scaled = LIMIT_UNITS * span
    if scaled < t1 * ratio:
        return 3
    if scaled < t2 * ratio:
        return 2
    if scaled < t3 * ratio:
        return 1
    return 0


def nominal_centre_product(fref):
    """Q' Kvco / f0 that puts the closed-loop bandwidth at the design centre with the nominal filter, the middle of
    the filter spread that every corner is checked over."""
    return analysis.centre_gain_product(CENTRE_BANDWIDTH, fref, NOMINAL_RESISTANCE, NOMINAL_C1, NOMINAL_C2)


def window_product(plant, gain, ratios=RATIOS, fractions=WINDOW_FRACTIONS):
    """Geometric middle of the least and greatest gain product Q' Kvco / f0 over the ratios and the window, against
    the design centre's with the nominal filter."""
    products = [analysis.gain_product(plant, ratio, gain, fraction) for ratio in ratios for fraction in fractions]
    return math.sqrt(min(products) * max(products)) / nominal_centre_product(plant.fref)


def centred_limits(plants, ratios=RATIOS, fractions=WINDOW_FRACTIONS):
    """t1, t2, t3 in 1/64 of x = S/M, each where two neighbouring codes sit equally far in ratio from the design
    centre's gain product, from the geometric middle over the ratios and the window, and the geometric mean over
    the plants."""
    if not plants:
        raise FitError("trip limits need at least one plant")
    boundaries = {higher: [] for higher in (3, 2, 1)}
    for plant in plants:
        x = [trip_measure(plant, fraction) for fraction in fractions]
        x = math.sqrt(min(x) * max(x))
        for higher in boundaries:
            product = math.sqrt(window_product(plant, higher, ratios, fractions)
                                * window_product(plant, higher - 1, ratios, fractions))
            boundaries[higher].append(math.log(x / product))
    limits = [int(round(LIMIT_UNITS * math.exp(sum(values) / len(values)))) for values in boundaries.values()]
    if not 0 < limits[0] < limits[1] < limits[2] < 2 ** LIMIT_BITS:
        raise FitError(f"gain limits {limits} do not rise inside {LIMIT_BITS} bits")
    return tuple(limits)


def allowed_products(plant):
    """Least and greatest gain product, against the design centre's with the nominal filter, that hold the
    bandwidth within 4 to 20 MHz and the peaking within 2 dB over the filter spread, with this plant's delay."""
    centre = nominal_centre_product(plant.fref)
    delay = plant.pump_delay + plant.pump_pulse / 2

    def worst(relative):
        found = []
        for r_factor, c_factor in itertools.product(SPREAD_R, SPREAD_C):
            loop = analysis.LinearLoop(charge_slope=relative * centre, kvco=1.0, f0=1.0, fref=plant.fref,
                                       resistance=NOMINAL_RESISTANCE * r_factor, c1=NOMINAL_C1 * c_factor,
                                       c2=NOMINAL_C2 * c_factor, delay=delay)
            found.append(analysis.figures(loop))
        return min(b for b, _ in found), max(b for b, _ in found), max(p for _, p in found)

    def edge(holds, inside, outside):
        for _ in range(40):
            middle = math.sqrt(inside * outside)
            inside, outside = (middle, outside) if holds(worst(middle)) else (inside, middle)
        return inside

    low = edge(lambda f: f[0] >= BANDWIDTH_LIMITS[0] and f[2] <= PEAKING_LIMIT, 1.0, 0.2)
    high = edge(lambda f: f[1] <= BANDWIDTH_LIMITS[1], 1.0, 5.0)
    return low, high


def code_margin(plant, gain, allowed, ratios=RATIOS, fractions=WINDOW_FRACTIONS):
    """Least log ratio by which the gain products over the ratios and the window stay inside the allowed ones."""
    products = [analysis.gain_product(plant, ratio, gain, fraction) for ratio in ratios for fraction in fractions]
    centre = nominal_centre_product(plant.fref)
    return min(math.log(min(products) / centre / allowed[0]), math.log(allowed[1] * centre / max(products)))


def trip_limits(plants, span_error=0.0, ratios=RATIOS, fractions=WINDOW_FRACTIONS, crossings=()):
    """t1, t2, t3 that give the greatest least margin over the plants, each plant at every code that its trip span
    can pick over the window with the span as measured, narrowed and widened by span_error (V). t2 and t3 are
    searched from 0.6 to 1.6 times the centred limits, t1 keeps the centred ratio to t2. Of equal margins, the
    limits whose crossing plants' margins, worst first, are greatest, then those that keep LIMIT_CLEARANCE from
    every plant's measure, and then those nearest the centred ones, are taken."""
    base = centred_limits(plants, ratios, fractions)
    cases = []
    for plant in list(plants) + list(crossings):
        allowed = allowed_products(plant)
        margins = [code_margin(plant, gain, allowed, ratios, fractions) for gain in range(GAIN_CODES)]
        measures = [trip_measure(plant, fraction, plant.trip_low_level + sign * span_error / 2,
                                 plant.rearm_high - sign * span_error / 2)
                    for fraction in fractions for sign in (-1, 0, 1)]
        cases.append((margins, measures))
    best = None
    grid = np.exp(np.linspace(math.log(0.6), math.log(1.6), 121))
    for second, third in itertools.product(grid * base[1], grid * base[2]):
        limits = (int(round(second * base[0] / base[1])), int(round(second)), int(round(third)))
        if not 0 < limits[0] < limits[1] < limits[2] < 2 ** LIMIT_BITS:
            continue
        least = [sorted(round(min(margins[gain_code(x, limits)] for x in measures), 6) for margins, measures in group)
                 for group in (cases[:len(plants)], cases[len(plants):])]
        clearance = min(abs(math.log(LIMIT_UNITS * x / value)) for _, measures in cases for x in measures
                        for value in limits)
        distance = sum(abs(math.log(value / centre)) for value, centre in zip(limits, base))
        score = (least[0][0], least[1], round(min(clearance, LIMIT_CLEARANCE), 6), -distance)
        if best is None or score > best[0]:
            best = (score, limits)
    if best is None:
        raise FitError("no gain limits rise inside the register")
    return best[1]


def gain_code(x, limits):
    """The code the logic picks for a measure x (S/M), given t1..t3."""
    t1, t2, t3 = limits
    scaled = LIMIT_UNITS * x
    if scaled < t1:
        return 3
    if scaled < t2:
        return 2
    if scaled < t3:
        return 1
    return 0


# chords, which size the drift step

def test_step(plant, cycles=TEST_CHARGE_CYCLES):
    """vctrl change of one test charge."""
    return plant.test_charge(cycles) / (plant.c1 + plant.c2)


def chord_measure(plant, cycles=TEST_CHARGE_CYCLES):
    """Geometric mean of the chords at 30 and 70% of VDD over M, in eighths of a 32-period count a test charge,
    with the ring at M fref where each chord starts."""
    step = test_step(plant, cycles)
    low, high = 0.30 * plant.vdd, 0.70 * plant.vdd
    chord_low = (plant.tuning_ratio(low + step) - plant.tuning_ratio(low)) / plant.tuning_ratio(low)
    chord_high = (plant.tuning_ratio(high) - plant.tuning_ratio(high - step)) / plant.tuning_ratio(high)
    return float(256 * math.sqrt(chord_low * chord_high))
