import dataclasses
import hashlib
import math
import tomllib
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

ROOT = Path(__file__).resolve().parents[1]
CODES = 128
GAIN_CODES = 4
TUNING_TABLE_POINTS = 513
CHARGE_TABLE_POINTS = 512


class PlantError(ValueError):
    pass


@dataclass(frozen=True)
class Plant:
    """Fitted loop parameters at one corner, in SI units (Hz, V, A, s, C, ohm, F)."""

    corner: str
    origin: str
    vdd: float
    fref: float

    # ring frequency against band code at mid fine control
    band_codes: tuple
    band_frequencies: tuple

    # local tuning shape at one band, applied to every band as a ratio
    tuning_band: int
    tuning_vctrl: tuple
    tuning_frequencies: tuple

    # charge a reference cycle against timing error over one ring period, at one gain code
    charge_code: int
    charge_period: float
    charge_errors: tuple
    charges: tuple
    gain_ratios: tuple

    pump_pulse: float
    pump_delay: float

    # steering current magnitudes against the voltage on zero
    steer_vctrl: tuple
    steer_up: tuple
    steer_down: tuple

    preset_voltage: float
    preset_resistance: float

    window_low: float
    window_high: float
    rearm_low: float
    rearm_high: float

    # the upper comparator's trip with trip_low set, its 30% tap
    trip_low_level: float

    # static currents into vctrl and zero with the pump quiet, both nodes at each level
    quiet_levels: tuple
    quiet_vctrl: tuple
    quiet_zero: tuple

    resistance: float
    c1: float
    c2: float

    # drift-step charge of size code k is k times the unit of its direction, in test charges
    step_unit_up: float
    step_unit_down: float

    # sha256 of the leaf cells the plant was fitted from (cells_digest)
    cells_digest: str

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.name in ("corner", "origin", "cells_digest"):
                if not isinstance(value, str) or not value:
                    raise PlantError(f"{field.name} must be a non-empty string")
            elif field.name in ("tuning_band", "charge_code"):
                if isinstance(value, bool) or not float(value).is_integer():
                    raise PlantError(f"{field.name} must be a whole number, got {value!r}")
                object.__setattr__(self, field.name, int(value))
            elif field.name in SEQUENCES:
                values = tuple(float(v) for v in np.atleast_1d(np.asarray(value, dtype=float)))
                if not all(math.isfinite(v) for v in values):
                    raise PlantError(f"{field.name} holds a value that is not finite")
                object.__setattr__(self, field.name, values)
            else:
                value = float(value)
                if not math.isfinite(value):
                    raise PlantError(f"{field.name} is not finite")
                object.__setattr__(self, field.name, value)
        self._check()

    def _check(self):
        positive = ["vdd", "fref", "charge_period", "pump_pulse", "preset_resistance", "resistance", "c1", "c2",
                    "step_unit_up", "step_unit_down"]
        for name in positive:
            if getattr(self, name) <= 0:
                raise PlantError(f"{name} must be positive")
        if self.pump_delay < 0 or self.pump_delay + self.pump_pulse >= 1 / self.fref:
            raise PlantError("the pump pulse must lie inside one reference period after the sampling instant")

        # band curve
        codes, hertz = self.band_codes, self.band_frequencies
        _pairs("band", codes, hertz, 5)
        if codes[0] != 0 or codes[-1] != CODES - 1 or any(not float(c).is_integer() for c in codes):
            raise PlantError("band codes must be whole numbers from 0 to 127")
        _rising("band codes", codes)
        _rising("band frequencies against falling code", hertz[::-1])
        if hertz[-1] <= 0:
            raise PlantError("band frequencies must be positive")

        # tuning shape
        _pairs("tuning", self.tuning_vctrl, self.tuning_frequencies, 9)
        _rising("tuning vctrl", self.tuning_vctrl)
        _rising("tuning frequencies", self.tuning_frequencies)
        if self.tuning_frequencies[0] <= 0:
            raise PlantError("tuning frequencies must be positive")
        if not self.tuning_vctrl[0] < self.vdd / 2 < self.tuning_vctrl[-1]:
            raise PlantError("the tuning points must span mid-rail")
        if not 0 <= self.tuning_band < CODES:
            raise PlantError(f"tuning band {self.tuning_band} is outside 0 to 127")

        # charge curve
        _pairs("charge", self.charge_errors, self.charges, 8)
        _rising("charge errors", self.charge_errors)
        span = self.charge_errors[-1] - self.charge_errors[0]
        if not 0.5 * self.charge_period <= span < self.charge_period:
            raise PlantError(f"the charge curve spans {span * 1e12:.1f} ps, not most of one "
                             f"{self.charge_period * 1e12:.1f} ps ring period")
        stable_zero(self.charge_errors, self.charges, self.charge_period)

        # gain codes
        if len(self.gain_ratios) != GAIN_CODES:
            raise PlantError(f"{len(self.gain_ratios)} gain ratios, expected {GAIN_CODES}")
        if self.gain_ratios[0] <= 0:
            raise PlantError("gain ratios must be positive")
        _rising("gain ratios", self.gain_ratios)
        if not 0 <= self.charge_code < GAIN_CODES or abs(self.gain_ratios[self.charge_code] - 1) > 1e-9:
            raise PlantError("the gain ratio of the charge curve's own code must be 1")

        # steering
        _pairs("steering up", self.steer_vctrl, self.steer_up, 1)
        _pairs("steering down", self.steer_vctrl, self.steer_down, 1)
        _rising("steering vctrl", self.steer_vctrl)
        if min(self.steer_up + self.steer_down) <= 0:
            raise PlantError("steering currents are magnitudes and must be positive")

        # comparator thresholds
        levels = [self.window_low, self.rearm_low, self.rearm_high, self.window_high]
        if not (0 < levels[0] and levels[-1] < self.vdd):
            raise PlantError("window thresholds must lie inside the supply")
        _rising("window thresholds (25, 30, 70 and 75%)", levels)
        if not self.window_low < self.trip_low_level < self.rearm_high:
            raise PlantError("the 30% trip of the upper comparator must lie between the 25% and 70% thresholds")

        # quiet currents
        _pairs("quiet currents into vctrl", self.quiet_levels, self.quiet_vctrl, 1)
        _pairs("quiet currents into zero", self.quiet_levels, self.quiet_zero, 1)
        _rising("quiet levels", self.quiet_levels)

    # frequency

    @cached_property
    def _band_table(self):
        codes = np.arange(CODES, dtype=float)
        periods = np.interp(codes, self.band_codes, 1 / np.asarray(self.band_frequencies))
        return 1 / periods

    @cached_property
    def _tuning(self):
        return PchipInterpolator(self.tuning_vctrl, self.tuning_frequencies, extrapolate=False)

    @cached_property
    def tuning_table(self):
        """Dense vctrl grid and tuning ratio (1 at mid-rail), held flat beyond the measured points."""
        volts = np.linspace(self.tuning_vctrl[0], self.tuning_vctrl[-1], TUNING_TABLE_POINTS)
        return volts, self._tuning(volts) / self._tuning(self.vdd / 2)

    def band_frequency(self, band):
        """Ring frequency at mid fine control, period interpolated linearly in code."""
        if not 0 <= band < CODES:
            raise PlantError(f"band {band} is outside 0 to 127")
        return float(self._band_table[int(band)])

    def tuning_ratio(self, vctrl):
        volts, ratios = self.tuning_table
        return np.interp(vctrl, volts, ratios)

    def frequency(self, band, vctrl):
        return self.band_frequency(band) * self.tuning_ratio(vctrl)

    def kvco(self, band, vctrl):
        """Local fine gain in Hz/V."""
        v = float(np.clip(vctrl, self.tuning_vctrl[0], self.tuning_vctrl[-1]))
        slope = self._tuning(v, 1) / self._tuning(self.vdd / 2)
        return float(self.band_frequency(band) * slope)

    def vctrl_for(self, band, hertz):
        """Fine control that puts this band at the given frequency."""
        volts, ratios = self.tuning_table
        ratio = hertz / self.band_frequency(band)
        if not ratios[0] <= ratio <= ratios[-1]:
            raise PlantError(f"band {band} cannot reach {hertz / 1e9:.4f} GHz inside the fine range")
        return float(np.interp(ratio, ratios, volts))

    def band_for(self, hertz):
        """Band whose mid-rail frequency is nearest the given one."""
        return int(np.argmin(np.abs(self._band_table - hertz)))

    # charge

    @cached_property
    def locked_error(self):
        """Timing error at the charge curve's stable zero, in seconds of the charge curve's ring period."""
        return stable_zero(self.charge_errors, self.charges, self.charge_period)

    @cached_property
    def locked_phase(self):
        """Ring phase in cycles at the stable zero, taken from the last rising crossing."""
        return -self.locked_error / self.charge_period

    @cached_property
    def charge_table(self):
        """Charge at evenly spaced ring phases 0 to 1 (one extra point closes the period)."""
        period = self.charge_period
        errors = np.asarray(self.charge_errors)
        closed_errors = np.concatenate([errors, [errors[0] + period]])
        closed_charges = np.concatenate([self.charges, [self.charges[0]]])
        phases = np.linspace(0.0, 1.0, CHARGE_TABLE_POINTS + 1)
        wanted = (-phases * period - errors[0]) % period + errors[0]
        return np.interp(wanted, closed_errors, closed_charges)

    def charge(self, error):
        """Charge at one timing error (s) on the charge curve's period, periodic."""
        period = self.charge_period
        errors = np.asarray(self.charge_errors)
        wanted = (np.asarray(error, float) - errors[0]) % period + errors[0]
        closed_errors = np.concatenate([errors, [errors[0] + period]])
        return np.interp(wanted, closed_errors, np.concatenate([self.charges, [self.charges[0]]]))

    def charge_slope(self, gain, f0):
        """Charge per second of timing error at the lock point (C/s) for a gain code, at output frequency f0."""
        half = self.charge_period / 200
        slope = (self.charge(self.locked_error + half) - self.charge(self.locked_error - half)) / (2 * half)
        return float(slope * self.gain_ratios[gain] * self.charge_period * f0)

    # steering and drift step

    def steering(self, zero):
        """Up and down steering current magnitudes at this voltage on zero."""
        return (float(np.interp(zero, self.steer_vctrl, self.steer_up)),
                float(np.interp(zero, self.steer_vctrl, self.steer_down)))

    def test_charge(self, cycles):
        """Charge that TEST_CHARGE cycles of steering deliver, from the mid-rail steering current."""
        up, down = self.steering(self.vdd / 2)
        return (up + down) / 2 * cycles / self.fref

    def step_charge(self, size, cycles, upward=True):
        """Magnitude of the drift step's charge at size code `size`."""
        unit = self.step_unit_up if upward else self.step_unit_down
        return size * unit * self.test_charge(cycles)

    def quiet(self, vctrl, zero):
        """Static currents into vctrl and zero with the pump quiet."""
        return (float(np.interp(vctrl, self.quiet_levels, self.quiet_vctrl)),
                float(np.interp(zero, self.quiet_levels, self.quiet_zero)))

    # file

    def to_toml(self, path):
        lines = [f"# loop model plant at {self.corner}, written by model.plant from {self.origin}"]
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if isinstance(value, str):
                text = '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
            elif isinstance(value, tuple):
                text = "[" + ", ".join(repr(v) for v in value) + "]"
            else:
                text = repr(value)
            lines.append(f"{field.name} = {text}")
        Path(path).write_text("\n".join(lines) + "\n")

    @classmethod
    def from_toml(cls, path):
        try:
            data = tomllib.loads(Path(path).read_text())
        except tomllib.TOMLDecodeError as failure:
            raise PlantError(f"{path}: {failure}") from None
        names = [field.name for field in dataclasses.fields(cls)]
        missing = [name for name in names if name not in data]
        extra = [name for name in data if name not in names]
        if missing or extra:
            raise PlantError(f"{path}: missing {missing or 'nothing'}, unknown {extra or 'nothing'}")
        for name, value in data.items():
            if name in SEQUENCES and not isinstance(value, list):
                raise PlantError(f"{path}: {name} must be a list")
            if name not in SEQUENCES and isinstance(value, list):
                raise PlantError(f"{path}: {name} must be a single value")
        return cls(**data)


SEQUENCES = {"band_codes", "band_frequencies", "tuning_vctrl", "tuning_frequencies", "charge_errors", "charges",
             "gain_ratios", "steer_vctrl", "steer_up", "steer_down", "quiet_levels", "quiet_vctrl", "quiet_zero"}


def cells_digest(root=ROOT):
    """sha256 over the leaf cells of the sign-off library in sorted order, each as its name, a newline and its text."""
    root = Path(root)
    try:
        library = tomllib.loads((root / "signoff" / "pll.toml").read_text())["library"]["cells"]
    except (KeyError, tomllib.TOMLDecodeError) as failure:
        raise PlantError(f"signoff/pll.toml names no library cells ({failure})") from None
    if not library or not all(isinstance(name, str) and name for name in library):
        raise PlantError("signoff/pll.toml lists no cells")
    digest = hashlib.sha256()
    for name in sorted(library):
        digest.update(f"{name}\n".encode())
        digest.update((root / "cells" / f"{name}.spice").read_bytes())
    return digest.hexdigest()


def _pairs(what, x, y, least):
    if len(x) != len(y):
        raise PlantError(f"{what}: {len(x)} points against {len(y)} values")
    if len(x) < least:
        raise PlantError(f"{what}: {len(x)} points, at least {least} needed")


def _rising(what, values):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise PlantError(f"{what} must rise strictly")


def stable_zero(errors, charges, period=None):
    """Timing error where the charge falls through zero as the error falls (the loop's stable point),
    looking across the wrap from the last point to the first when the period is given."""
    errors, charges = list(errors), list(charges)
    if period is not None:
        errors.append(errors[0] + period)
        charges.append(charges[0])
    found = []
    for k in range(len(errors) - 1):
        if charges[k] <= 0 < charges[k + 1]:
            found.append(errors[k] - charges[k] * (errors[k + 1] - errors[k]) / (charges[k + 1] - charges[k]))
    if len(found) != 1:
        raise PlantError(f"the charge curve falls through zero as the error falls {len(found)} times, "
                         "once is needed")
    if period is None:
        return float(found[0])
    return float((found[0] + period / 2) % period - period / 2)


# provisional plants from the first loop's published figures

FIRST_LOOP = {
    # vdd, rscale, cscale, lowest and highest fine-range GHz, Kvco MHz/V, fC/ps at code 1, Tp ps,
    # locked phase ps, lock band, lock vctrl, preset ohm, comparator errors at 25 and 75% (mV)
    "tt": (0.700, 1.0, 1.00, 2.671, 6.775, 275, 0.107, 103.7, -37.8, 57, 0.3335, 900, 0.95, 1.16),
    "ss": (0.665, 1.2, 1.15, 1.997, 4.784, 317, 0.066, 137.4, -53.8, 17, 0.3573, 1300, 1.17, 1.37),
    "ff": (0.735, 0.8, 0.85, 3.383, 9.554, 238, 0.185, 81.8, -28.5, 97, 0.3680, 600, 0.69, 0.43),
}
FIRST_LOOP_GM = (19.3, 32.0, 45.5, 57.2)
FINE_SPAN = 0.021
TARGET = 4e9
STEER = 16e-6
PUMP_DELAY = 20e-12
LINEAR_PS = 25.0
STEP_UNIT = 1 / 64
PROVISIONAL_DIGEST = "none, provisional figures"


def provisional_plant(corner):
    """Plant from the first loop's published figures, until the block benches are fitted."""
    if corner not in FIRST_LOOP:
        raise PlantError(f"no provisional figures for corner {corner!r}")
    (vdd, rscale, cscale, low_ghz, high_ghz, kvco, slope, tp_ps, locked_ps, band, vlock, preset_ohm,
     error_low_mv, error_high_mv) = FIRST_LOOP[corner]
    fref = 250e6

    # tuning shape with a local gain of 1.3:1 over the window, chord kvco at 4 GHz
    volts = np.linspace(0.1, 0.9, 9) * vdd
    relative = kvco * 1e6 / TARGET
    x = (volts - vdd / 2) / vdd
    shape = 1 + relative * vdd * (x + 0.26 * x ** 2)
    shape = shape / (1 + relative * vdd * ((vlock - vdd / 2) / vdd + 0.26 * ((vlock - vdd / 2) / vdd) ** 2))

    # band periods through both range ends and the lock point, ends moved to mid fine control
    high = high_ghz * 1e9 / (1 + FINE_SPAN / 2)
    low = low_ghz * 1e9 * (1 + FINE_SPAN / 2)
    mid_ratio = float(np.interp(vdd / 2, volts, shape))
    lock_mid = TARGET * mid_ratio
    periods = np.polyfit([0, band, CODES - 1], [1 / high, 1 / lock_mid, 1 / low], 2)
    codes = np.array(sorted({0, 16, 32, 48, 64, 80, 96, 112, 127}))
    band_hertz = 1 / np.polyval(periods, codes)

    # charge curve, sinusoidal in ring phase with soft saturation
    period = 1 / TARGET
    errors = np.linspace(-period / 2, period / 2, 64, endpoint=False)
    peak = slope * 1e-15 / 1e-12 * period / (2 * np.pi)
    limit = slope * LINEAR_PS * 1e-15
    charges = limit * np.tanh(peak / limit * np.sin(2 * np.pi * (errors - locked_ps * 1e-12) / period))

    ratios = np.array(FIRST_LOOP_GM) / FIRST_LOOP_GM[1]
    return Plant(
        corner=corner, origin="the first loop's published figures (provisional)", vdd=vdd, fref=fref,
        band_codes=codes, band_frequencies=band_hertz,
        tuning_band=band, tuning_vctrl=volts, tuning_frequencies=np.polyval(periods, band) ** -1 * shape / mid_ratio,
        charge_code=1, charge_period=period, charge_errors=errors, charges=charges, gain_ratios=ratios,
        pump_pulse=tp_ps * 1e-12, pump_delay=PUMP_DELAY,
        steer_vctrl=np.array([0.3, 0.5, 0.7]) * vdd, steer_up=[STEER] * 3, steer_down=[STEER] * 3,
        preset_voltage=vdd / 2, preset_resistance=preset_ohm,
        window_low=0.25 * vdd + error_low_mv * 1e-3, window_high=0.75 * vdd + error_high_mv * 1e-3,
        rearm_low=0.30 * vdd, rearm_high=0.70 * vdd, trip_low_level=0.30 * vdd,
        quiet_levels=[0.5 * vdd], quiet_vctrl=[0.0], quiet_zero=[0.0],
        resistance=20e3 * rscale, c1=9.4e-12 * cscale, c2=0.24e-12 * cscale,
        step_unit_up=STEP_UNIT, step_unit_down=STEP_UNIT, cells_digest=PROVISIONAL_DIGEST)
