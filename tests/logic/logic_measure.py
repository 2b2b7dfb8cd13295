import dataclasses
import importlib.util
import json
import math
import re
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model.drift import band_step_quarters, step_code  # noqa: E402,F401
from model.tdc import COUNTER, words  # noqa: E402

CORNERS = ("tt", "ss", "ff")
RATIOS = (14, 15, 16, 17, 18)
DRIFT_CORNERS = ("tt", "ss", "ff")
DRIFT_KVCO_SCALES = {"tt": 1.0, "ss": 1.4, "ff": 1 / 1.4}
DRIFT_VARIANTS = (("kvco_high", 1.3, 1.0), ("kvco_low", 0.7, 1.0), ("steer_high", 1.0, 1.3), ("steer_low", 1.0, 0.7))
BEATS = (("beat_1008khz", 1.008e6), ("beat_120khz", 120e3), ("beat_50khz", 50e3))
POSITIONS = 8 * 127
CLAMP_CODES = 3
D0_LIMIT = 960
BAND_LIMIT_PCT = 1.5
SETTLE_LIMIT_S = 5e-12
LOCK_TIME_LIMIT_S = 4e-6
RESIDUAL_LIMIT_PCT = 0.05
STEP_CODES = 128
STEP_SIZE_LIMIT = 0.03
THRESHOLD_MARGIN = 0.05
SPAN_LIMIT = 0.03
GAIN_LIMITS_RESET = (354, 457, 512)

# the counter's one state outside its sequence, which its next-state logic maps to itself
LOCKUP_STATE = (set(range(128)) - set(COUNTER)).pop()

_spec = importlib.util.spec_from_file_location("tdc_decode", ROOT / "benches" / "tdc.py")
tdc = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tdc)


class UnknownOutput(RuntimeError):
    pass


class CaseError(ValueError):
    """A case's plant edit that cannot give the situation the case claims."""


# controls word of the wrapper, low bit first
FIELDS = (("cal_fail", 1), ("locked", 1), ("trip_low", 1), ("rearm", 1), ("compare", 1), ("cnt_en", 1), ("tdc_en", 1),
          ("pump_en", 1), ("step_size", 7), ("step_dn", 1), ("step_up", 1), ("steer_dn", 1),
          ("steer_up", 1), ("preset", 1), ("gain", 2), ("band", 7))
WIDTH = sum(width for _, width in FIELDS)


def unpack(word):
    values = {}
    for name, width in FIELDS:
        values[name] = word & ((1 << width) - 1)
        word >>= width
    return values


def pack_readings(phase, count, above, below):
    return (phase << 10) | (count << 2) | (int(bool(above)) << 1) | int(bool(below))


# tdc

def position(phase, count):
    """Ring position in eighths from the words driven for one edge, or None for a gated or bad snapshot."""
    try:
        return tdc.eighths(f"{phase:08b}", f"{count:08b}")
    except tdc.CodeError:
        return None


def upset_words(eighths):
    """Words of a snapshot at this many eighths with the tdc4 flop caught at the level of tdc0's, which the decode
    must flag bad."""
    if not isinstance(eighths, int) or not 0 <= eighths < POSITIONS:
        raise ValueError(f"position {eighths!r} is not a whole number of eighths in 0 to {POSITIONS - 1}")
    phase, count = words(eighths)
    return (phase & ~0x10) | (phase & 1) << 4, count


def eighths_between(first, second):
    return (second - first) % POSITIONS


# finder

def divide(d0, d127, ratio):
    """Codes the contract's divide accepts for these counts (two on an exact half), or None for cal_fail."""
    if d0 <= d127 or d0 > D0_LIMIT:
        return None
    exact = Fraction(127 * d127 * (d0 - 24 * ratio), 24 * ratio * (d0 - d127))
    low = math.floor(exact)
    raw = {low + 1} if exact - low > Fraction(1, 2) else {low} if exact - low < Fraction(1, 2) else {low, low + 1}
    codes = set()
    for code in raw:
        if -CLAMP_CODES <= code < 0:
            codes.add(0)
        elif 127 < code <= 127 + CLAMP_CODES:
            codes.add(127)
        elif 0 <= code <= 127:
            codes.add(code)
        else:
            return None
    return codes


def raw_code(d0, d127, ratio):
    return 127 * d127 * (d0 - 24 * ratio) / (24 * ratio * (d0 - d127))


def preset_frequency(plant, band, scale=1.0):
    return plant.frequency(band, plant.preset_voltage) * scale


def expected_code(plant, ratio, scale=1.0):
    """Unrounded code that the finder computes from the ring's frequencies at the preset."""
    w0 = plant.fref / preset_frequency(plant, 0, scale)
    w127 = plant.fref / preset_frequency(plant, 127, scale)
    return 127 * (1 / ratio - w0) / (w127 - w0)


def scale_for_code(plant, ratio, code):
    """Frequency scale that makes the finder compute the given unrounded code."""
    w0 = plant.fref / preset_frequency(plant, 0)
    w127 = plant.fref / preset_frequency(plant, 127)
    return (code * (w127 - w0) / 127 + w0) * ratio


def band_error_pct(plant, band, ratio, scale=1.0):
    """Frequency of a band at mid fine control against M times fref, in percent."""
    target = ratio * plant.fref
    return 100 * (plant.band_frequency(band) * scale - target) / target


def unreachable_ratio(plant, side, margin=2):
    """Nearest ratio whose computed code lies more than three codes and a margin outside 0 to 127."""
    ratios = range(2, 32)
    if side == "fast":
        beyond = [m for m in ratios if expected_code(plant, m) < -CLAMP_CODES - margin]
        return min(beyond)
    beyond = [m for m in ratios if expected_code(plant, m) > 127 + CLAMP_CODES + margin]
    return max(beyond)


def edited_plant(plant, ratio, miss=0.0, span=None, taper=16, flat=8):
    """Plant whose band table puts the finder's band `miss` (a fraction) off target at the preset, codes 0 and
    127 kept, and optionally a fine span of `span` over the 25 to 75% window; returns it and that band."""
    codes = np.arange(128)
    ends = np.array([1 / plant.band_frequency(0), 1 / plant.band_frequency(127)])
    linear = 1 / (ends[0] + (ends[1] - ends[0]) * codes / 127)
    chosen = round(expected_code(plant, ratio))
    preset = float(plant.tuning_ratio(plant.preset_voltage))
    factor = (1 + miss) * ratio * plant.fref / (linear[chosen] * preset)
    weight = np.clip((taper + flat - np.abs(codes - chosen)) / taper, 0, 1)
    weight[[0, 127]] = 0
    hertz = linear * (1 + weight * (factor - 1))
    changes = {"band_codes": codes, "band_frequencies": hertz}
    if span is not None:
        volts = np.asarray(plant.tuning_vctrl)
        ratios = plant.tuning_ratio(volts)
        window = plant.tuning_ratio(np.array([0.25, 0.75]) * plant.vdd)
        changes["tuning_frequencies"] = 1 + span / (window[1] / window[0] - 1) * (ratios - 1)
    return dataclasses.replace(plant, **changes), chosen


def clamped_plant(plant, ratio, code):
    """Plant whose finder computes `code` beyond 127 at this ratio, its band periods stretched in proportion to the
    code so that band 0 and the counter's span stay as they were."""
    w0 = plant.fref / preset_frequency(plant, 0)
    w127 = plant.fref / preset_frequency(plant, 127)
    stretch = (w0 + 127 * (1 / ratio - w0) / code) / w127 - 1
    if stretch <= -1:
        raise CaseError(f"code {code} at M={ratio} cannot be reached by stretching the band")
    codes = np.asarray(plant.band_codes, dtype=float)
    hertz = np.asarray(plant.band_frequencies) / (1 + stretch * codes / 127)
    return dataclasses.replace(plant, band_frequencies=tuple(hertz))


def finder_codes(plant, ratio, scale=1.0):
    """Every band the finder can write on this plant, each three-period count taken rounded down and up,
    or None when a pair of counts calls for cal_fail."""
    counts = [24 * preset_frequency(plant, band, scale) / plant.fref for band in (0, 127)]
    codes = set()
    for d0 in {math.floor(counts[0]), math.ceil(counts[0])}:
        for d127 in {math.floor(counts[1]), math.ceil(counts[1])}:
            found = divide(d0, d127, ratio)
            if found is None:
                return None
            codes |= found
    return codes


def slow_band_plant(plant, ratio, miss=-0.014, span=0.02):
    """Plant on which the finder can write only one band, `miss` (a fraction) off target, with a fine span of
    `span` over the window, so that the fine loop must step exactly one band toward the target; returns it and
    that band, or raises CaseError with the reason the edit fails."""
    code = round(expected_code(plant, ratio))
    if not 1 <= code <= 126:
        raise CaseError(f"the finder's code {code} leaves no band on either side")

    # whole band table scaled so the finder's code is a whole number, away from the rounding edge
    scale = scale_for_code(plant, ratio, code)
    centred = dataclasses.replace(plant, band_frequencies=tuple(f * scale for f in plant.band_frequencies))
    bent, chosen = edited_plant(centred, ratio, miss=miss, span=span)

    codes = finder_codes(bent, ratio)
    if codes != {chosen}:
        raise CaseError(f"the finder's counts can write bands {sorted(codes or [])}, not only {chosen}")
    landed = band_error_pct(bent, chosen, ratio) / 100
    if abs(landed - miss) > 5e-4:
        raise CaseError(f"band {chosen} lands {100 * landed:+.2f}%, not {100 * miss:+.2f}%")
    low, high = (float(r) for r in bent.tuning_ratio([bent.window_low, bent.window_high]))
    if low <= 1 / (1 + landed) <= high:
        raise CaseError(f"band {chosen} reaches the target inside the window")
    nearer = band_error_pct(bent, chosen - 1 if miss < 0 else chosen + 1, ratio) / 100
    if not low < 1 / (1 + nearer) < high:
        raise CaseError(f"the next band toward the target, {100 * nearer:+.2f}% off, cannot reach it inside the window")
    return bent, chosen


def drift_plant(plant, ratio, band=63, start=0.32, kvco_scale=1.0):
    """Plant whose finder picks `band` and whose loop then locks with vctrl near `start` of the supply,
    so a ring speeding up steps the band up soon; returns it and that band."""
    scale = scale_for_code(plant, ratio, band)
    scaled = dataclasses.replace(plant, band_frequencies=tuple(f * scale for f in plant.band_frequencies))
    offset = kvco_scale * (float(plant.tuning_ratio(start * plant.vdd)) - float(plant.tuning_ratio(plant.preset_voltage)))
    return edited_plant(scaled, ratio, miss=1 / (1 + offset) - 1)


def scaled_plant(plant, kvco=1.0, steering=1.0):
    """Copy of a plant with its fine gain scaled about mid-rail and its steering current scaled."""
    if kvco <= 0 or steering <= 0:
        raise CaseError(f"scales {kvco} and {steering} must be positive")
    volts = np.asarray(plant.tuning_vctrl)
    ratios = plant.tuning_ratio(volts)
    middle = float(plant._tuning(plant.vdd / 2))
    return dataclasses.replace(plant, tuning_frequencies=tuple(middle * (1 + kvco * (ratios - 1))),
                               steer_up=tuple(steering * np.asarray(plant.steer_up)),
                               steer_down=tuple(steering * np.asarray(plant.steer_down)))


def trip_span(plant, band, ratio_scale=1.0, scale=1.0):
    """True span 256 (f(v70) - f(v30)) / fref in eighths at a band, v30 and v70 the comparator's trip levels."""
    hertz = plant.band_frequency(band) * scale
    ratios = plant.tuning_ratio([plant.trip_low_level, plant.rearm_high])
    return 256 * hertz * ratio_scale * float(ratios[1] - ratios[0]) / plant.fref


def threshold_plant(plant, limit, side, margin=THRESHOLD_MARGIN):
    """Copy of a plant whose trip measure x = S/M at mid-rail sits `margin` below (side -1) or above (side +1)
    the threshold `limit` in 1/64."""
    if side not in (-1, 1):
        raise CaseError(f"side {side!r} must be -1 or 1")
    ratios = plant.tuning_ratio([plant.trip_low_level, plant.rearm_high])
    measure = 256 * float(ratios[1] - ratios[0]) / float(plant.tuning_ratio(plant.vdd / 2))
    wanted = limit / 64 * (1 + side * margin)
    return scaled_plant(plant, kvco=wanted / measure), wanted


# loop figures

def settle_cycle(errors, pumping, limit=SETTLE_LIMIT_S):
    """First index from which the pump is on and every error stays within the limit, or None."""
    start = None
    for index in range(len(errors) - 1, -1, -1):
        if not pumping[index] or abs(errors[index]) > limit:
            break
        start = index
    return start


def gain_code(span, ratio, limits):
    """Code the logic picks from the trip span S in eighths at ratio M: 64 S < t M against t1, t2, t3."""
    scaled = 64 * span
    for code, threshold in zip((3, 2, 1), limits):
        if scaled < threshold * ratio:
            return code
    return 0


def kvco_fields(register):
    """Trip span, chord near 30% and chord near 70% from the KVCO register."""
    return register & 0x3FF, (register >> 10) & 0x7FF, (register >> 21) & 0x7FF


def gain_limits(register):
    return register & 0x3FF, (register >> 10) & 0x3FF, (register >> 20) & 0x3FF


def exact_step_code(loop, band_before, band_after, vctrl):
    """Drift-step size, in codes of the plant's step unit, that keeps the ring's frequency across a band write
    at this fine control, from the loop's own tuning (its Kvco scale included); positive for a step_up."""
    plant = loop.plant
    wanted = float(loop.ratio_at(vctrl)) * plant.band_frequency(band_before) / plant.band_frequency(band_after)
    volts = plant.tuning_table[0]
    low, high = float(volts[0]), float(volts[-1])
    if not min(loop.ratio_at(low), loop.ratio_at(high)) <= wanted <= max(loop.ratio_at(low), loop.ratio_at(high)):
        raise ValueError(f"band {band_after} cannot hold the frequency of band {band_before} inside the fine range")
    landing = brentq(lambda v: float(loop.ratio_at(v)) - wanted, low, high, xtol=1e-9)
    unit = plant.step_charge(1, loop.test_charge_cycles, band_after > band_before) / (plant.c1 + plant.c2)
    return (landing - vctrl) / unit


def size_within(size, exact, limit=STEP_SIZE_LIMIT):
    """A drift-step size code right within `limit` of the exact one, with half a code for its rounding."""
    return abs(size - abs(exact)) <= limit * abs(exact) + 0.5


def residual_pct(before_hz, after_hz):
    return 100 * (after_hz - before_hz) / before_hz


# cases

def case_names():
    names = [f"ratio_{m}_{corner}" for corner in CORNERS for m in RATIOS]
    names += [f"unreachable_{corner}" for corner in CORNERS]
    names += ["finder_upset", "counter_stall", "counter_stall_valid"]
    names += ["clamped_high", "clamped_low", "band_step", "finder_exact"]
    names += [f"gain_t{index}_{side}" for index in (1, 2, 3) for side in ("below", "above")]
    names += [name for name, _ in BEATS]
    names += ["forced_slip"]
    names += [f"drift_ramp_{corner}" for corner in DRIFT_CORNERS]
    names += [f"drift_ramp_down_{corner}" for corner in DRIFT_CORNERS]
    names += [f"drift_{variant}_{direction}_{corner}" for corner in DRIFT_CORNERS for variant, _, _ in DRIFT_VARIANTS
              for direction in ("up", "down")]
    names += ["override_lock", "override_restart"]
    names += ["reset_midway", "registers"]
    return names


# result lines

RESULT = re.compile(r"^case (\S+) = (pass|fail)(?: \((.*)\))?$")


def write_result(path, name, passed, reason, figures=None):
    record = {"case": name, "passed": bool(passed), "reason": reason, "figures": figures or {}}
    with open(path, "a") as handle:
        handle.write(json.dumps(record) + "\n")


def read_results(path):
    """Results by case name; a garbled line raises."""
    results = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        try:
            record = json.loads(line)
            name, passed, reason = record["case"], record["passed"], record["reason"]
        except (ValueError, KeyError, TypeError):
            raise ValueError(f"{path}:{number}: garbled result line") from None
        if not isinstance(passed, bool) or not isinstance(name, str):
            raise ValueError(f"{path}:{number}: garbled result line")
        results[name] = record
    return results


def result_line(name, passed, reason):
    text = f"case {name} = {'pass' if passed else 'fail'}"
    return f"{text} ({reason})" if reason else text


def summary(results, names):
    """Printed lines, failures and flagged unreachable cases; a missing case raises."""
    missing = [name for name in names if name not in results]
    if missing:
        raise KeyError(f"no result for {', '.join(missing)}")
    lines = [result_line(name, results[name]["passed"], results[name]["reason"]) for name in names]
    failures = sum(not results[name]["passed"] for name in names)
    flagged = sum(bool(results[name]["figures"].get("flagged")) for name in names if name.startswith("unreachable_"))
    return lines, failures, flagged
