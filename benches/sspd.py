#!/usr/bin/env python3
import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import block  # noqa: E402
from pll import mismatch  # noqa: E402
from pll.measure import crossings, read_wrdata  # noqa: E402
from pll.ngspice import SimulationError, corner_files, header_value, measures, run  # noqa: E402

TRING = 250e-12
CODES = (0, 1, 2, 3)
CURVE_POINTS = 32
SLOPE_POINTS = (-3.0, -1.5, 1.5, 3.0)
RANGE_POINTS = (-24.0, -20.0, -16.0, -13.0, -10.0, -7.0, -5.0, 5.0, 7.0, 10.0, 13.0, 16.0, 20.0, 24.0)
LINEAR_TOLERANCE = 0.1
STEER_LEVELS = (0.3, 0.5, 0.7)
LEAK_LEVELS = (0.25, 0.5, 0.75)
FILTER_R = 20e3
CELLS = ("refbuf", "pulsegen", "sampler", "gm_pump", "bias")

# reference source edge, and the window over which the pump's charge is summed
REF_EDGE = 0.35e-9
WINDOW = (0.3e-9, 1.1e-9)
SIGNALS = {"track": "v(track)", "pump_pulse": "v(pump_pulse)", "tap_p": "v(tap_p)", "tap_n": "v(tap_n)",
           "hold_p": "v(hold_p)", "hold_n": "v(hold_n)", "pump": "i(Vvctrl)"}


def bits(code):
    if code not in CODES:
        raise ValueError(f"gain code {code} is not one of {CODES}")
    return (code >> 1) & 1, code & 1


def charge_deck(header, netlist, code, tap_delay):
    """One reference edge onto taps from kit inverters, with vctrl and zero held at mid-rail."""
    gain1, gain0 = bits(code)
    half = TRING / 2 - 35e-12
    return f"""sspd charge point, code {code}
.include {header}
.include {netlist}

* at ff and -40 C the operating point fails on nodes that only leakage defines, so every node gets
* 1 Gohm to ground, which moves the charge of a cycle by under 1 aC and the holds by under 0.1 mV
.options method=trap rshunt=1e9

Vdd vdd 0 {{vdd}}
Xbias vdd 0 vbias bias

* reference through 50 ohm and refbuf, one flop load
Vref refsrc 0 pulse(0 {{vdd}} {REF_EDGE:.4g} 100p 100p 2n 4n)
Rref refsrc ref_in 50
Xrefbuf vdd 0 ref_in ref_clk refbuf
Nflop_n flop_b ref_clk 0 0 nmos_rvt l=20n nfin=10 asej={{jarea(10)}} adej={{jarea(10)}} psej={{jperim(10)}} pdej={{jperim(10)}}
Nflop_p flop_b ref_clk vdd vdd pmos_rvt l=20n nfin=10 asej={{jarea(10)}} adej={{jarea(10)}} psej={{jperim(10)}} pdej={{jperim(10)}}
Xpulse vdd 0 ref_clk track track_b pump_pulse pulsegen

* taps at 4 GHz from 35 ps source edges through 100 ohm into 8-fin kit inverters
Vtap_p tap_src_p 0 pulse({{vdd}} 0 {tap_delay:.6g} 35p 35p {half:.6g} {TRING:.6g})
Vtap_n tap_src_n 0 pulse(0 {{vdd}} {tap_delay:.6g} 35p 35p {half:.6g} {TRING:.6g})
Rtap_p tap_src_p tap_in_p 100
Rtap_n tap_src_n tap_in_n 100
Ntap_p_n tap_p tap_in_p 0 0 nmos_rvt l=20n nfin=8 asej={{jarea(8)}} adej={{jarea(8)}} psej={{jperim(8)}} pdej={{jperim(8)}}
Ntap_p_p tap_p tap_in_p vdd vdd pmos_rvt l=20n nfin=8 asej={{jarea(8)}} adej={{jarea(8)}} psej={{jperim(8)}} pdej={{jperim(8)}}
Ntap_n_n tap_n tap_in_n 0 0 nmos_rvt l=20n nfin=8 asej={{jarea(8)}} adej={{jarea(8)}} psej={{jperim(8)}} pdej={{jperim(8)}}
Ntap_n_p tap_n tap_in_n vdd vdd pmos_rvt l=20n nfin=8 asej={{jarea(8)}} adej={{jarea(8)}} psej={{jperim(8)}} pdej={{jperim(8)}}
Ctap_p tap_p 0 1f
Ctap_n tap_n 0 1f
Xsampler vdd 0 tap_p tap_n track track_b hold_p hold_n sampler

* controls through 1 kohm
Vgain1 gain1_src 0 {{{gain1}*vdd}}
Vgain0 gain0_src 0 {{{gain0}*vdd}}
Vlow low_src 0 0
Rgain1 gain1_src gain1 1k
Rgain0 gain0_src gain0 1k
Rsteer_up low_src steer_up 1k
Rsteer_dn low_src steer_dn 1k
Rpreset low_src preset 1k
Vhigh high_src 0 {{vdd}}
Rpump_en high_src pump_en 1k
Vvctrl vctrl 0 {{vdd/2}}
Vzero zero 0 {{vdd/2}}
Xpump vdd 0 hold_p hold_n pump_pulse pump_en gain1 gain0 steer_up steer_dn preset vbias vctrl zero gm_pump

* wire loads
Cw_ref_clk ref_clk 0 {{cwire}}
Cw_track track 0 {{cwire}}
Cw_track_b track_b 0 {{cwire}}
Cw_pump_pulse pump_pulse 0 {{cwire}}
Cw_hold_p hold_p 0 {{cwire}}
Cw_hold_n hold_n 0 {{cwire}}
Cw_vbias vbias 0 {{cwire}}

* the holds float until the first track window, so the operating point starts them at mid-rail
.ic v(hold_p)={{vdd/2}} v(hold_n)={{vdd/2}}

.control
save {' '.join(SIGNALS.values())}
tran 1p {WINDOW[1]:.4g} 0 1p
wrdata out.txt {' '.join(SIGNALS.values())}
.endc
.end
"""


# measurements

def window_charge(t, current, starts):
    """Charge in C between consecutive start times, by trapezoidal integration with interpolated ends."""
    t = np.asarray(t, float)
    current = np.asarray(current, float)
    starts = np.asarray(starts, float)
    if t.ndim != 1 or t.shape != current.shape or len(t) < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("time and current must be equal vectors with increasing time")
    if len(starts) < 2 or np.any(np.diff(starts) <= 0) or starts[0] < t[0] or starts[-1] > t[-1]:
        raise ValueError("window starts must increase and lie within the waveform")
    if not np.all(np.isfinite(current)):
        raise ValueError("current holds values that are not finite")

    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)))
    return np.diff(np.interp(starts, t, cumulative))


def timing_error(t, track, tap_p, tap_n, vdd, period, before):
    """Sampling instant, and the time from it to the nearest rising zero crossing of tap_p - tap_n.

    The crossing is read on the last ring cycle that ends before `before` and carried forward by whole
    periods, because the sampler bends the tap edge it is tracking.
    """
    falls = crossings(t, track, vdd / 2, "fall")
    if len(falls) != 1:
        raise ValueError(f"{len(falls)} sampling instants, one expected")
    rises = crossings(t, np.asarray(tap_p, float) - np.asarray(tap_n, float), 0.0, "rise")
    early = rises[rises < before]
    if len(early) == 0:
        raise ValueError("no rising crossing of the taps before the reference edge")
    offset = (early[-1] - falls[0]) / period
    return falls[0], (offset - np.round(offset)) * period


def falling_zero(x, y):
    """The x at which y falls through zero as x rises, nearest to x = 0."""
    x, y = _pairs(x, y)
    index = np.flatnonzero((y[:-1] > 0) & (y[1:] <= 0))
    if len(index) == 0:
        raise ValueError("y never falls through zero")
    roots = x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index])
    return float(roots[np.argmin(np.abs(roots))])


def rising_zero(x, y):
    """The x at which y rises through zero as x rises, nearest to x = 0."""
    x, y = _pairs(x, y)
    return falling_zero(x, -y)


def local_slope(x, y, centre, half_width):
    """Least-squares slope of y against x over centre +- half_width."""
    x, y = _pairs(x, y)
    inside = np.abs(x - centre) <= half_width
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"fewer than three points within {half_width} of {centre}")
    return float(np.polyfit(x[inside], y[inside], 1)[0])


def linear_range(x, y, centre, tolerance=LINEAR_TOLERANCE, floor=2.0):
    """Largest span about centre within which y stays on a straight line through the centre.

    The line is fitted by least squares to the points inside the span, and every one of them must lie
    within tolerance of it, measured as a share of the line's value at least `floor` from the centre.
    Returns the span and the fitted slope.
    """
    x, y = _pairs(x, y)
    y0 = np.interp(centre, x, y)
    distance = np.abs(x - centre)
    best = (0.0, float("nan"))
    for reach in np.unique(distance[distance >= floor]):
        inside = distance <= reach
        if np.count_nonzero(inside) < 3:
            continue
        u, v = x[inside] - centre, y[inside] - y0
        slope = float(u @ v / (u @ u))
        if np.all(np.abs(v - slope * u) <= tolerance * np.abs(slope) * np.maximum(np.abs(u), floor)):
            best = (float(reach), slope)
        else:
            break
    return best


def pulse_widths(t, v, vdd):
    """Widths of the high pulses of v at vdd/2, each from a rise to the next fall."""
    rises = crossings(t, v, vdd / 2, "rise")
    falls = crossings(t, v, vdd / 2, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            widths.append(later[0] - rise)
    if not widths:
        raise ValueError("no whole high pulse")
    return np.array(widths)


def adjacent_ratios(values):
    """Ratios of each value to the one before it."""
    values = np.asarray(values, float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("ratios need two or more positive values")
    return values[1:] / values[:-1]


def spread_pct(values):
    """Largest departure from the middle of the range, in percent of it."""
    values = np.asarray(values, float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("a spread needs two or more positive values")
    middle = (values.max() + values.min()) / 2
    return float((values.max() - middle) / middle * 100)


def charge_r_product(charge_slope_fc_per_ps, rscale):
    """Q' times the loop filter's R, in V: fC/ps is mA, and R is 20 kohm scaled by the corner."""
    if not (np.isfinite(charge_slope_fc_per_ps) and charge_slope_fc_per_ps > 0 and np.isfinite(rscale) and rscale > 0):
        raise ValueError("Q'R needs a positive charge slope and a positive rscale")
    return charge_slope_fc_per_ps * 1e-3 * FILTER_R * rscale


def worst_move_pct(values, nominal):
    """Largest relative move of values from nominal, in percent, as (index, signed move)."""
    if not (np.isfinite(nominal) and nominal > 0):
        raise ValueError("a relative move needs a positive nominal value")
    index, departure = worst_departure(values, nominal)
    return index, departure / nominal * 100


def _pairs(x, y):
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise ValueError("x and y must be equal vectors of two or more points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("values that are not finite")
    order = np.argsort(x)
    return x[order], y[order]


# charge curve

def charge_point(header, netlist, folder, code, tap_delay):
    """Timing error, charge into vctrl over the window, held differential and pump pulse of one reference edge."""
    vdd = header_value(header, "vdd")
    name = f"point_{tap_delay * 1e15:.0f}fs"
    run(charge_deck(header, netlist, code, tap_delay), Path(folder) / name, name)
    data = read_wrdata(Path(folder) / name / "out.txt", list(SIGNALS))
    t = data["time"]
    instant, error = timing_error(t, data["track"], data["tap_p"], data["tap_n"], vdd, TRING, REF_EDGE)
    charge = window_charge(t, data["pump"], WINDOW)[0]
    widths = pulse_widths(t, data["pump_pulse"], vdd)
    start = crossings(t, data["pump_pulse"], vdd / 2, "rise")
    if len(widths) != 1 or len(start) != 1 or not 0 < start[0] - instant < 50e-12:
        raise ValueError(f"{name}: no single pump pulse just after the sampling instant")
    held = float(np.interp(start[0] + widths[0] / 2, t, data["hold_p"] - data["hold_n"]))
    return {"error_s": float(error), "charge_c": float(charge), "held_v": held, "pulse_s": float(widths[0]),
            "gap_s": float(start[0] - instant)}


def charge_points(header, netlist, folder, code, delays, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda delay: charge_point(header, netlist, folder, code, delay), delays))


def charge_curve(header, netlist, folder, code, workers=1):
    """Charge a reference cycle against timing error, evenly over one ring period at 4 GHz.

    Returns the errors in s (rising), the charges into vctrl in C and the median pump pulse in s.
    """
    delays = np.arange(CURVE_POINTS) * TRING / CURVE_POINTS
    points = sorted(charge_points(header, netlist, folder, code, delays, workers), key=lambda p: p["error_s"])
    errors = np.array([p["error_s"] for p in points])
    charges = np.array([p["charge_c"] for p in points])
    return errors, charges, float(np.median([p["pulse_s"] for p in points]))


def delays_for(errors_ps, reference):
    """Tap delays that put the timing error at each of errors_ps, from one point of known delay and error."""
    delay, error = reference
    femtoseconds = [round((delay + e * 1e-12 - error) * 1e15) % round(TRING * 1e15) for e in errors_ps]
    return [value * 1e-15 for value in femtoseconds]


def pump_points(header, netlist, folder, code, workers=1):
    """The charge curve, then points close about the pump's zero for its slope and linear range."""
    delays = np.arange(CURVE_POINTS) * TRING / CURVE_POINTS
    coarse = charge_points(header, netlist, folder, code, delays, workers)
    errors = np.array([p["error_s"] for p in coarse]) * 1e12
    charges = np.array([p["charge_c"] for p in coarse])
    zero = pump_zero(errors, charges)
    nearest = int(np.argmin(np.abs(errors - zero)))
    wanted = [zero + offset for offset in SLOPE_POINTS + RANGE_POINTS]
    fine = charge_points(header, netlist, folder, code, delays_for(wanted, (delays[nearest], errors[nearest] * 1e-12)),
                         workers)
    return coarse + fine


def pump_zero(errors_ps, charges):
    """The timing error nearest the sampling instant at which the charge rises through zero with a later ring."""
    return rising_zero(errors_ps, charges)


def figures(points):
    """Charge slope at the pump's zero, sampled slope, gm and linear range from charge points."""
    if len(points) < 8:
        raise ValueError(f"{len(points)} charge points, at least 8 needed")
    dt = np.array([p["error_s"] for p in points]) * 1e12
    q = np.array([p["charge_c"] for p in points]) * 1e15
    held = np.array([p["held_v"] for p in points]) * 1e3
    tp = float(np.median([p["pulse_s"] for p in points]))

    # a late ring pushes vctrl up, and leaves the held differential negative
    near = np.abs(dt) < TRING * 1e12 / 4
    zero = rising_zero(dt[near], q[near])
    charge_slope = local_slope(dt, q, zero, 3.5)
    held_zero = falling_zero(dt[near], held[near])
    slope = -local_slope(dt, held, held_zero, 3.5)
    if charge_slope <= 0 or slope <= 0:
        raise ValueError("the charge or the held differential has the wrong sign of slope at its zero")
    gm = charge_slope * 1e-15 / (slope * 1e-3 * tp)
    reach, chord = linear_range(dt[near], q[near], zero)
    linear_fc = chord * reach

    # the pump alone, charge against held differential
    order = np.argsort(dt)
    held_at_zero = float(np.interp(zero, dt[order], held[order]))
    pump_reach, pump_chord = linear_range(held[near], q[near], held_at_zero, floor=20.0)
    pump_fc = abs(pump_chord) * pump_reach
    return {
        "charge_slope_fc_per_ps": charge_slope,
        "slope_mv_per_ps": slope,
        "pump_pulse_ps": tp * 1e12,
        "gm_us": gm * 1e6,
        "zero_ps": zero,
        "held_zero_ps": held_zero,
        "linear_range_ps": reach,
        "linear_range_fc": linear_fc,
        "linear_range_ua": linear_fc * 1e-15 / tp * 1e6,
        "pump_linear_mv": pump_reach,
        "pump_linear_fc": pump_fc,
        "pump_linear_ua": pump_fc * 1e-15 / tp * 1e6,
        "charge_high_fc": float(q.max()),
        "charge_low_fc": float(q.min()),
        "pump_delay_ps": float(np.median([p["gap_s"] for p in points])) * 1e12,
    }


# steering

def steering_deck(header, netlist, vdd):
    lines = []
    for level in STEER_LEVELS:
        for state, (up, down) in {"off": (0, 0), "up": (1, 0), "dn": (0, 1)}.items():
            lines += [f"alter Vvctrl dc = {level * vdd:.6g}", f"alter Vzero dc = {level * vdd:.6g}",
                      f"alter Vsteer_up dc = {up * vdd:.6g}", f"alter Vsteer_dn dc = {down * vdd:.6g}", "op",
                      "let into_zero = i(Vzero)", "let into_vctrl = i(Vvctrl)",
                      f"echo {state}_{round(level * 100)}_a = $&into_zero",
                      f"echo {state}_{round(level * 100)}_vctrl_a = $&into_vctrl"]
    control = "\n".join(lines)
    return f"""sspd steering
.include {header}
.include {netlist}

* at ff and -40 C the operating point fails on nodes that only leakage defines. 100 Gohm on every node
* mends it and adds at most 7 pA to the currents read
.options rshunt=1e11

Vdd vdd 0 {{vdd}}
Xbias vdd 0 vbias bias
Vsteer_up steer_up_src 0 0
Vsteer_dn steer_dn_src 0 0
Vlow low_src 0 0
Vmid mid_src 0 {{vdd/2}}
Rsteer_up steer_up_src steer_up 1k
Rsteer_dn steer_dn_src steer_dn 1k
Rpreset low_src preset 1k
Rpump_pulse low_src pump_pulse 1k
Rpump_en low_src pump_en 1k
Rgain1 low_src gain1 1k
Rgain0 low_src gain0 1k
Rhold_p mid_src hold_p 1k
Rhold_n mid_src hold_n 1k
Vvctrl vctrl 0 {{vdd/2}}
Vzero zero 0 {{vdd/2}}
Xpump vdd 0 hold_p hold_n pump_pulse pump_en gain1 gain0 steer_up steer_dn preset vbias vctrl zero gm_pump
Cw_vbias vbias 0 {{cwire}}

.control
{control}
.endc
.end
"""


def steering(header, netlist, folder):
    """Steering currents into zero, off state removed, with vctrl and zero held at 30, 50 and 70% of vdd.

    up_a is positive (sourced into zero) and dn_a negative, one value a level of STEER_LEVELS. The leakage
    into vctrl and zero with the pump, steering and preset off comes as leak_vctrl_a and leak_zero_a.
    """
    vdd = header_value(header, "vdd")
    log = run(steering_deck(header, netlist, vdd), Path(folder) / "steering", "steering")
    found = measures(log)
    up, down, leak_vctrl, leak_zero = [], [], [], []
    for level in STEER_LEVELS:
        tag = round(level * 100)
        names = [f"off_{tag}_a", f"up_{tag}_a", f"dn_{tag}_a", f"off_{tag}_vctrl_a"]
        missing = [name for name in names if name not in found]
        if missing:
            raise SimulationError(f"steering: {', '.join(missing)} not printed")
        off, on_up, on_down, off_vctrl = (found[name] for name in names)
        up.append(on_up - off)
        down.append(on_down - off)
        leak_zero.append(off)
        leak_vctrl.append(off_vctrl)
    return check_steering({"levels": list(STEER_LEVELS), "up_a": up, "dn_a": down,
                           "leak_vctrl_a": leak_vctrl, "leak_zero_a": leak_zero})


def leakage_deck(header, netlist):
    control = "\n".join(
        line for level in LEAK_LEVELS for line in (
            f"alterparam level = {level}", "reset", "op", "let into_zero = i(Vzero)", "let into_vctrl = i(Vvctrl)",
            f"echo leak_{round(level * 100)}_zero_a = $&into_zero", f"echo leak_{round(level * 100)}_vctrl_a = $&into_vctrl"))
    return f"""sspd leakage
.include {header}
.include {netlist}
.param level = 0.5

* the same 100 Gohm as the steering deck, for the operating point at ff and -40 C
.options rshunt=1e11

Vdd vdd 0 {{vdd}}
Xbias vdd 0 vbias bias
Vlow low_src 0 0
Vmid mid_src 0 {{vdd/2}}
Rsteer_up low_src steer_up 1k
Rsteer_dn low_src steer_dn 1k
Rpreset low_src preset 1k
Rpump_pulse low_src pump_pulse 1k
Rpump_en low_src pump_en 1k
Rgain1 low_src gain1 1k
Rgain0 low_src gain0 1k
Rhold_p mid_src hold_p 1k
Rhold_n mid_src hold_n 1k
Vvctrl vctrl 0 {{level*vdd}}
Vzero zero 0 {{level*vdd}}
Xpump vdd 0 hold_p hold_n pump_pulse pump_en gain1 gain0 steer_up steer_dn preset vbias vctrl zero gm_pump
Cw_vbias vbias 0 {{cwire}}

.control
{control}
.endc
.end
"""


def leakage(header, netlist, folder):
    """Currents into vctrl and zero with the pump, steering and preset off, both nodes held at 25, 50 and
    75% of vdd, as {"levels", "vctrl_a", "zero_a"}."""
    log = run(leakage_deck(header, netlist), Path(folder) / "leakage", "leakage")
    found = measures(log)
    names = [f"leak_{round(level * 100)}_{node}_a" for level in LEAK_LEVELS for node in ("vctrl", "zero")]
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"leakage: {', '.join(missing)} not printed")
    return {"levels": list(LEAK_LEVELS),
            "vctrl_a": [found[f"leak_{round(level * 100)}_vctrl_a"] for level in LEAK_LEVELS],
            "zero_a": [found[f"leak_{round(level * 100)}_zero_a"] for level in LEAK_LEVELS]}


def worst_leakage(result):
    """The largest leakage magnitude in A over both nodes and every level, with its node and level."""
    worst = None
    for node in ("vctrl", "zero"):
        values = np.asarray(result[f"{node}_a"], float)
        if values.shape != (len(result["levels"]),) or not np.all(np.isfinite(values)):
            raise ValueError(f"leakage of {node} needs one finite value a level")
        index = int(np.argmax(np.abs(values)))
        if worst is None or abs(values[index]) > worst[0]:
            worst = (float(abs(values[index])), node, result["levels"][index])
    return worst


def check_steering(result):
    up, down = np.asarray(result["up_a"], float), np.asarray(result["dn_a"], float)
    if up.shape != down.shape or len(up) != len(STEER_LEVELS) or not np.all(np.isfinite(up) & np.isfinite(down)):
        raise ValueError("steering needs one finite up and down current a level")
    if np.any(up <= 0) or np.any(down >= 0):
        raise ValueError("steering up must source current into zero and steering down must sink it")
    return result


# bench

def served(corner, folder, overrides=()):
    """Header and cell netlist for a corner of the locked limits, moved by any overrides, written as the
    sign-off command serves them."""
    limits = block.corners()
    if corner not in limits:
        raise ValueError(f"unknown corner {corner}, the limits name {', '.join(limits)}")
    moved, _ = block.crossing(limits[corner], overrides)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(block.header(moved))
    netlist.write_text("\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS))
    return header, netlist


def run_folder(out, corner, overrides):
    """The run folder of a corner, named after its overrides as block runs are."""
    limits = block.corners()
    if corner not in limits:
        raise ValueError(f"unknown corner {corner}, the limits name {', '.join(limits)}")
    return Path(out) / block.crossing(limits[corner], overrides)[1]


def bench_corner(corner, folder, codes, workers, overrides=()):
    header, netlist = served(corner, folder, overrides)
    results = {}
    for code in codes:
        points = pump_points(header, netlist, folder / f"code{code}", code, workers)
        rows = np.array(sorted((p["error_s"] * 1e12, p["charge_c"] * 1e15, p["held_v"] * 1e3, p["pulse_s"] * 1e12)
                               for p in points))
        np.savetxt(folder / f"charge_code{code}.txt", rows, fmt="%.4f",
                   header="timing error ps, charge into vctrl fC, held differential mV, pump pulse ps")
        results[code] = figures(points)
    steer = steering(header, netlist, folder)
    leak = leakage(header, netlist, folder)
    vdd, rscale = header_value(header, "vdd"), header_value(header, "rscale")

    print(f"sspd charge bench, schematic, corner {corner}" + "".join(f", {text}" for text in overrides))
    print("code  fC/ps   S mV/ps  Tp ps  gm uS  zero ps  linear ps  linear fC  linear uA  pump linear uA  "
          "charge range fC")
    for code, f in results.items():
        print(f"{code:>4}  {f['charge_slope_fc_per_ps']:.4f}  {f['slope_mv_per_ps']:7.2f}  {f['pump_pulse_ps']:5.1f}  "
              f"{f['gm_us']:5.1f}  {f['zero_ps']:7.2f}  {f['linear_range_ps']:9.1f}  {f['linear_range_fc']:9.3f}  "
              f"{f['linear_range_ua']:9.2f}  {f['pump_linear_ua']:14.2f}  "
              f"{f['charge_low_fc']:+.2f} to {f['charge_high_fc']:+.2f}")
    for code, f in results.items():
        for key, value in f.items():
            print(f"{corner}_code{code}_{key} = {value:.5g}")
        product = charge_r_product(f["charge_slope_fc_per_ps"], rscale)
        print(f"{corner}_code{code}_charge_r_product_v = {product:.5g}")
        print(f"{corner}_code{code}_charge_r_product_per_vdd = {product / vdd:.5g}")
    if len(codes) > 1:
        ratios = adjacent_ratios([results[code]["charge_slope_fc_per_ps"] for code in codes])
        for code, ratio in zip(codes[1:], ratios):
            print(f"{corner}_code{code}_step_ratio = {ratio:.4g}")
        overall = results[codes[-1]]["charge_slope_fc_per_ps"] / results[codes[0]]["charge_slope_fc_per_ps"]
        print(f"{corner}_code_range_ratio = {overall:.4g}")
    print_steering(corner, steer)
    print_leakage(corner, leak)
    return results


# mismatch

def worst_departure(values, reference):
    """The value furthest from reference, as (index, signed departure)."""
    values = np.asarray(values, float)
    if values.ndim != 1 or len(values) < 1 or not np.all(np.isfinite(values)) or not np.isfinite(reference):
        raise ValueError("a worst departure needs one or more finite values and a finite reference")
    index = int(np.argmax(np.abs(values - reference)))
    return index, float(values[index] - reference)


def least(values):
    """The smallest value, as (index, value)."""
    values = np.asarray(values, float)
    if values.ndim != 1 or len(values) < 1 or not np.all(np.isfinite(values)):
        raise ValueError("a least value needs one or more finite values")
    index = int(np.argmin(values))
    return index, float(values[index])


def mismatch_summary(nominal, seeded):
    """Worst figures of the seeded charge curves against the one without mismatch.

    The zero's offset is judged against the nominal curve's linear range, because the loop locks where
    the charge is zero and must still find the straight part of the detector there.
    """
    if not seeded:
        raise ValueError("no seeded figures")
    seeds = list(seeded)
    zero_index, zero_offset = worst_departure([seeded[k]["zero_ps"] for k in seeds], nominal["zero_ps"])
    slope_index, slope_change = worst_departure([seeded[k]["charge_slope_fc_per_ps"] for k in seeds],
                                                nominal["charge_slope_fc_per_ps"])
    range_index, range_fc = least([seeded[k]["linear_range_fc"] for k in seeds])
    pump_index, pump_fc = least([seeded[k]["pump_linear_fc"] for k in seeds])
    return {
        "zero_offset_ps": zero_offset, "zero_offset_seed": seeds[zero_index],
        "zero_offset_fc": zero_offset * nominal["charge_slope_fc_per_ps"],
        "zero_offset_share_of_range": abs(zero_offset) / nominal["linear_range_ps"],
        "slope_change_pct": slope_change / nominal["charge_slope_fc_per_ps"] * 100, "slope_seed": seeds[slope_index],
        "linear_range_fc": range_fc, "linear_range_seed": seeds[range_index],
        "pump_linear_fc": pump_fc, "pump_linear_ua": seeded[seeds[pump_index]]["pump_linear_ua"],
        "pump_linear_seed": seeds[pump_index],
    }


def seeded_netlist(netlist, seed, sigma, folder, per_fin=False):
    """The served cells with seeded threshold offsets, written beside the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"cells_seed{seed}.spice"
    path.write_text(mismatch.apply(Path(netlist).read_text(), seed, sigma, per_fin))
    return path.resolve()


def print_seed(code, seed, f):
    print(f"{code:>4}  {seed:>4}  {f['charge_slope_fc_per_ps']:.4f}  {f['zero_ps']:7.2f}  {f['linear_range_ps']:9.1f}  "
          f"{f['linear_range_fc']:9.3f}  {f['pump_linear_fc']:14.3f}  {f['pump_linear_ua']:14.2f}", flush=True)


def bench_mismatch(corner, folder, codes, workers, seeds, sigma, overrides=(), files=None, per_fin=False):
    header, netlist = files or served(corner, folder, overrides)
    print(f"sspd charge bench over {len(seeds)} mismatch seeds of {sigma * 1e3:g} mV"
          + " a fin" * per_fin + f", schematic, corner {corner}"
          + "".join(f", {text}" for text in overrides))
    print("code  seed     fC/ps  zero ps  linear ps  linear fC  pump linear fC  pump linear uA")
    summaries = {}
    for code in codes:
        nominal = figures(pump_points(header, netlist, folder / f"code{code}", code, workers))
        print_seed(code, "none", nominal)
        seeded = {}
        for seed in seeds:
            cells = seeded_netlist(netlist, seed, sigma, folder, per_fin)
            seeded[seed] = figures(pump_points(header, cells, folder / f"code{code}_seed{seed}", code, workers))
            print_seed(code, seed, seeded[seed])
        summary = mismatch_summary(nominal, seeded)
        for key, value in summary.items():
            print(f"{corner}_code{code}_mismatch_{key} = {value:.5g}")
        summaries[code] = summary
    return summaries


def print_steering(corner, steer):
    for k, level in enumerate(steer["levels"]):
        tag = round(level * 100)
        print(f"{corner}_steer_up_{tag}_ua = {steer['up_a'][k] * 1e6:.4g}")
        print(f"{corner}_steer_dn_{tag}_ua = {steer['dn_a'][k] * 1e6:.4g}")
        print(f"{corner}_leak_vctrl_{tag}_pa = {steer['leak_vctrl_a'][k] * 1e12:.4g}")
        print(f"{corner}_leak_zero_{tag}_pa = {steer['leak_zero_a'][k] * 1e12:.4g}")


def cpu_minutes():
    """CPU of this bench and every simulation it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def print_leakage(corner, leak):
    for k, level in enumerate(leak["levels"]):
        tag = round(level * 100)
        print(f"{corner}_leak_off_vctrl_{tag}_pa = {leak['vctrl_a'][k] * 1e12:.4g}")
        print(f"{corner}_leak_off_zero_{tag}_pa = {leak['zero_a'][k] * 1e12:.4g}")
    worst, node, level = worst_leakage(leak)
    print(f"{corner}_leak_worst_pa = {worst * 1e12:.4g}  ({node} at {round(level * 100)}% of vdd)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Charge bench of the sampler and pump.")
    parser.add_argument("bench", choices=["charge", "steering"])
    parser.add_argument("--corner", default="tt", help="a corner of the locked limits, or several separated by commas")
    parser.add_argument("--out", help="run folder, not needed with --served")
    parser.add_argument("--codes", default="0,1,2,3")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--seeds", type=int, default=0, help="mismatch seeds 1 to N, each against the run without")
    parser.add_argument("--sigma", type=float, default=0.015, help="one-sigma threshold offset in V")
    parser.add_argument("--per-fin", action="store_true", help="sigma is that of one fin, scaled by area")
    parser.add_argument("--served", action="store_true",
                        help="take the header, netlist and folder that the sign-off command serves, not the limits")
    block.add_overrides(parser)
    arguments = parser.parse_args(argv)
    if arguments.seeds < 0 or arguments.sigma <= 0:
        parser.error("--seeds must not be negative and --sigma must be positive")
    codes = [int(code) for code in arguments.codes.split(",")]
    for code in codes:
        bits(code)
    if not arguments.out and not arguments.served:
        parser.error("--out is needed unless the folder is served")
    corners = arguments.corner.split(",")
    overrides = block.overrides_of(arguments)
    if arguments.served:
        if not arguments.seeds or overrides or arguments.bench != "charge":
            parser.error("--served runs the charge bench's mismatch seeds at the served corner alone")
        header, netlist, folder = corner_files()
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
        summaries = bench_mismatch(corner, folder.resolve(), codes, arguments.workers,
                                   list(range(1, arguments.seeds + 1)), arguments.sigma, files=(header, netlist),
                                   per_fin=arguments.per_fin)
        code = max(summaries, key=lambda c: abs(summaries[c]["slope_change_pct"]))
        print(f"charge_slope_move_seed = {summaries[code]['slope_seed']}")
        print(f"charge_slope_move_code = {code}")
        print(f"charge_slope_move_pct = {abs(summaries[code]['slope_change_pct']):.3f}")
        print(f"cpu_minutes = {cpu_minutes():.2f}")
        return
    folders = {corner: run_folder(arguments.out, corner, overrides) for corner in corners}
    if arguments.bench == "steering":
        for corner in corners:
            header, netlist = served(corner, folders[corner], overrides)
            print_steering(corner, steering(header, netlist, folders[corner]))
        return
    if arguments.seeds:
        for corner in corners:
            bench_mismatch(corner, folders[corner], codes, arguments.workers, list(range(1, arguments.seeds + 1)),
                           arguments.sigma, overrides, per_fin=arguments.per_fin)
        return
    results = {corner: bench_corner(corner, folders[corner], codes, arguments.workers, overrides) for corner in corners}

    # spread of the charge slope over corners, code by code
    if len(corners) > 1:
        for code in codes:
            values = [results[corner][code]["charge_slope_fc_per_ps"] for corner in corners]
            print(f"code{code}_charge_slope_spread_pct = {spread_pct(values):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as failure:
        print(f"sspd bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
