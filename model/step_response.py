import numpy as np
from scipy.optimize import curve_fit

from model.loop import Controls, Loop

STEP = 30e-12
CYCLES = 40


def phase_step(plant, band, vctrl=None, gain=1, ratio=16, step=STEP, cycles=CYCLES, zero=None, previous=0.0,
               carry=0.0):
    """Phase error (s) at each reference instant, the first being the step, from lock at this band and gain.
    Without a vctrl the loop starts where the band runs at exactly M fref. `previous` is the error at the edge
    before the step, and `carry` the share of each edge's charge that the sampler and pump deliver in the next
    cycle."""
    loop = Loop(plant, ratio=ratio)
    loop.carry = carry
    if vctrl is None:
        vctrl = plant.vctrl_for(band, ratio * plant.fref)
    loop.place(band, vctrl, zero=zero, error_s=step, previous_s=previous)
    controls = Controls(band=band, gain=gain, preset=False, pump_en=True, tdc_en=False, cnt_en=False)
    errors = [loop.error()]
    for _ in range(cycles):
        errors.append(loop.step(controls).error_s)
    return np.array(errors)


def exponential(t, asymptote, amplitude, tau):
    return asymptote + amplitude * np.exp(-t / tau)


def tail(errors, period, first=None):
    """Asymptote and time constant (s) of a + b exp(-t/tau) fitted to the errors from index `first` on
    (the second half by default)."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise ValueError("the errors must be finite values in one dimension")
    first = len(errors) // 2 if first is None else first
    values = errors[first:]
    if len(values) < 5:
        raise ValueError(f"{len(values)} points in the tail, at least 5 needed")
    t = np.arange(len(values)) * period

    # start from the three-point estimate of the decay
    thirds = len(values) // 3
    a, b, c = values[0], values[thirds], values[2 * thirds]
    ratio = (c - b) / (b - a) if b != a else 0.5
    ratio = ratio if 0 < ratio < 1 else 0.5
    tau = -thirds * period / np.log(ratio)
    asymptote = a - (b - a) ** 2 / ((c - b) - (b - a)) if (c - b) != (b - a) else values[-1]
    try:
        found, _ = curve_fit(exponential, t, values, p0=[asymptote, values[0] - asymptote, tau], maxfev=4000)
    except (RuntimeError, ValueError) as failure:
        raise ValueError(f"the tail does not fit an exponential: {failure}") from None
    if not np.all(np.isfinite(found)) or found[2] <= 0:
        raise ValueError("the tail does not decay")
    return float(found[0]), float(found[2])
