#!/usr/bin/env python3
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pll.measure import crossings, phase_errors, read_wrdata  # noqa: E402
from pll.ngspice import SimulationError, run  # noqa: E402

# model, temperature, supply, rscale, cscale
CORNERS = {
    "tt": ("TT", 25, 0.70, 1.0, 1.0),
    "ss": ("SS", 125, 0.665, 1.2, 1.15),
    "ff": ("FF", -40, 0.735, 0.8, 0.85),
    "ss_cold": ("SS", -40, 0.665, 1.2, 1.15),
    "ff_hot": ("FF", 125, 0.665, 0.8, 0.85),
    "ff_slow_passives": ("FF", -40, 0.735, 1.2, 1.15),
    "ss_fast_passives": ("SS", 125, 0.665, 0.8, 0.85),
}
TREF = 4e-9
RATIO = 16
CODES = {0: (0, 0), 1: (0, 1), 2: (1, 0), 3: (1, 1)}
LINEAR_TOLERANCE = 0.1


def header(corner, cwire):
    model, temperature, vdd, rscale, cscale = CORNERS[corner]
    cells = "\n".join(f".include {ROOT / 'cells' / name}.spice" for name in ("refbuf", "pulsegen", "sampler", "gm_pump"))
    return (f".include /opt/pdk/asap7/models/ngspice/7nm_{model}.pm\n.temp {temperature}\n"
            f".param vdd={vdd} rscale={rscale} cscale={cscale} cwire={cwire}\n{cells}\n")


def front_end(gain1, gain0, tring, tdelay):
    """Reference through refbuf and pulsegen, taps from kit inverters, sampler and pump with vctrl held by a source."""
    return f"""
Vdd vdd 0 {{vdd}}
Vref refsrc 0 pulse(0 {{vdd}} 0.5n 100p 100p {{2n-100p}} 4n)
Rref refsrc ref_in 50
Xrefbuf vdd 0 ref_in ref_clk refbuf
Cflops ref_clk 0 5f
Xpulse vdd 0 ref_clk track track_b pump_en pulsegen

.subckt inv vdd vss a y nf=2
Np y a vdd vdd pmos_rvt l=20n nfin=nf
Nn y a vss vss nmos_rvt l=20n nfin=nf
.ends inv

* taps: 35 ps source edges through 100 ohm into kit inverters of 8 fins, sized for the hold load while tracking
Vtp srcp 0 pulse({{vdd}} 0 {tdelay} 35p 35p {tring / 2 - 35e-12} {tring})
Vtn srcn 0 pulse(0 {{vdd}} {tdelay} 35p 35p {tring / 2 - 35e-12} {tring})
Rtp srcp inp 100
Rtn srcn inn 100
Xip vdd 0 inp tap_p inv nf=8
Xin vdd 0 inn tap_n inv nf=8
Ctp tap_p 0 1f
Ctn tap_n 0 1f
Xsampler vdd 0 tap_p tap_n track track_b hold_p hold_n sampler

* bias from a diode-connected nfet at about 10 uA
Rbias vdd vbias {{30k*rscale}}
Nbias vbias vbias 0 0 nmos_rvt l=20n nfin=2

Vgain1 gain1 0 {{{gain1}*vdd}}
Vgain0 gain0 0 {{{gain0}*vdd}}
Vup steer_up 0 0
Vdown steer_dn 0 0
Vpreset preset 0 0
Vvctrl vctrl 0 {{vdd/2}}
Vzero zero 0 {{vdd/2}}
Xpump vdd 0 hold_p hold_n pump_en gain1 gain0 steer_up steer_dn preset vbias vctrl zero gm_pump
"""


def deck(title, corner, cwire, body, analysis, vectors):
    return (f"{title}\n{header(corner, cwire)}{body}\n.options method=trap\n{analysis}\n"
            f".control\nrun\nset wr_singlescale\nwrdata out.txt {' '.join(vectors)}\n.endc\n.end\n")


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

    # cumulative charge, read at the window edges
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)))
    return np.diff(np.interp(starts, t, cumulative))


def timing_errors(t, track, tap_p, tap_n, vdd):
    """Track falling instants, and the time in seconds to the nearest rising zero crossing of tap_p - tap_n."""
    instants, errors_ps = phase_errors(t, track, tap_p, tap_n, vdd, 0.0)
    return instants, errors_ps * 1e-12


def zero_crossing(x, y):
    """The x at which y changes sign nearest to x = 0, by linear interpolation."""
    x, y = _pairs(x, y)
    sign = np.signbit(y)
    index = np.flatnonzero(sign[:-1] != sign[1:])
    if len(index) == 0:
        raise ValueError("y never changes sign")
    roots = x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index])
    return float(roots[np.argmin(np.abs(roots))])


def local_slope(x, y, centre, half_width):
    """Least-squares slope of y against x over centre +- half_width."""
    x, y = _pairs(x, y)
    inside = np.abs(x - centre) <= half_width
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"fewer than three points within {half_width} of {centre}")
    return float(np.polyfit(x[inside], y[inside], 1)[0])


def linear_range(x, y, centre, slope, tolerance=LINEAR_TOLERANCE, floor=2.0):
    """Span either side of centre over which y stays within tolerance of the tangent through the centre.

    Within floor of the centre the tolerance is held at its value at floor, so that noise on points
    next to the centre does not end the range.
    """
    x, y = _pairs(x, y)
    y0 = np.interp(centre, x, y)
    line = y0 + slope * (x - centre)
    good = np.abs(y - line) <= tolerance * np.abs(slope) * np.maximum(np.abs(x - centre), floor)
    limits = []
    for side in (x > centre, x < centre):
        order = np.argsort(np.abs(x[side] - centre))
        bad = np.flatnonzero(~good[side][order])
        reach = order[:bad[0]] if len(bad) else order
        limits.append(float(np.max(np.abs(x[side][reach] - centre))) if len(reach) else 0.0)
    return limits[0], limits[1]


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


def edge_times(t, v, vdd, edge):
    """20 to 80% transition times of every rising or falling edge."""
    low, high = crossings(t, v, 0.2 * vdd, edge), crossings(t, v, 0.8 * vdd, edge)
    first, second = (low, high) if edge == "rise" else (high, low)
    times = []
    for start in first:
        later = second[second > start]
        if len(later):
            times.append(later[0] - start)
    if not times:
        raise ValueError(f"no whole {edge} edge")
    return np.array(times)


def _pairs(x, y):
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise ValueError("x and y must be equal vectors of two or more points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("values that are not finite")
    order = np.argsort(x)
    return x[order], y[order]


# benches

def charge_run(corner, cwire, code, folder, step_ps, span_ps, centre_ps=0.0, margin_ps=15.0, placement=None, tag="coarse",
               reuse=False):
    """One vernier run: the taps run slow of 16 x fref, so the timing error falls by step_ps a reference cycle.

    placement is (first sampling instant, tap delay) from an earlier run, which centres the sweep closely.
    """
    vdd = CORNERS[corner][2]

    # the loaded taps move the measured error by as little as half the source step near the locked phase
    sweep_ps = 2 * span_ps + margin_ps if placement else span_ps + margin_ps
    cycles = int(np.ceil(2 * sweep_ps / step_ps)) + 2
    tring = (TREF - step_ps * 1e-12) / RATIO
    instant, delay = placement if placement else (4.68e-9, 25e-12)
    tdelay = (instant + (centre_ps + sweep_ps) * 1e-12 - delay) % tring
    gain1, gain0 = CODES[code]
    vectors = ["v(track)", "v(pump_en)", "v(tap_p)", "v(tap_n)", "v(hold_p)", "v(hold_n)", "i(Vvctrl)"]
    text = deck(f"sspd charge {corner} code {code}", corner, cwire, front_end(gain1, gain0, tring, tdelay),
                f".tran 1p {0.5e-9 + cycles * TREF:.4g} 0 1p", vectors)
    name = f"charge_{corner}_code{code}_{tag}"
    if not (reuse and (Path(folder) / name / "out.txt").exists()):
        run(text, Path(folder) / name, name)
    data = read_wrdata(Path(folder) / name / "out.txt", ["track", "pump_en", "tap_p", "tap_n", "hold_p", "hold_n", "ivctrl"])
    t = data["time"]

    # per reference cycle, skipping the first
    instants, errors = timing_errors(t, data["track"], data["tap_p"], data["tap_n"], vdd)
    starts = crossings(t, data["track"], vdd / 2, "rise")
    starts = np.append(starts, t[-1])
    charge = window_charge(t, data["ivctrl"], starts)
    pump_rise = crossings(t, data["pump_en"], vdd / 2, "rise")
    tp = float(np.median(pulse_widths(t, data["pump_en"], vdd)))
    held = np.interp(pump_rise + tp / 2, t, data["hold_p"] - data["hold_n"])

    rises = crossings(t, data["tap_p"], 0.2 * vdd, "rise")
    edges = edge_times(t, data["tap_p"], vdd, "rise")
    rows = []
    for k, instant in enumerate(instants):
        if instant < 0.5e-9 + TREF:
            continue
        window = np.flatnonzero((starts[:-1] < instant) & (starts[1:] > instant))
        pulse = np.flatnonzero((pump_rise > instant) & (pump_rise < instant + 50e-12))
        if len(window) != 1 or len(pulse) != 1:
            raise ValueError(f"cycle at {instant:.4g} s has no single window or pump pulse")
        edge = np.flatnonzero(rises[:len(edges)] <= instant + errors[k])
        rows.append((errors[k] * 1e12, charge[window[0]] * 1e15, held[pulse[0]] * 1e3,
                     edges[edge[-1]] * 1e12 if len(edge) else np.nan))
    rows = np.array(rows)

    # tap delay from cycles whose crossing falls well after the sampling instant, where the tap is unloaded
    late = np.flatnonzero((errors > 30e-12) & (instants > 0.5e-9 + TREF))
    placement = None
    if len(late):
        crossing = instants[late[0]] + errors[late[0]]
        source = tdelay + np.round((crossing - tdelay) / tring) * tring
        placement = (instants[instants > 0.5e-9 + TREF][0], crossing - source)

    keep = np.abs(rows[:, 0] - centre_ps) <= span_ps
    return rows[keep], tp, placement


def charge_figures(rows, tp):
    rows = np.asarray(rows, float)
    if rows.ndim != 2 or rows.shape[1] < 3 or len(rows) < 3:
        raise ValueError("charge rows must hold timing error, charge and held differential")
    rows = rows[np.argsort(rows[:, 0])]
    dt, q, held = rows.T[:3]
    held_zero = zero_crossing(dt, held)
    slope = -local_slope(dt, held, held_zero, 5.0)
    offset = zero_crossing(dt, q)
    charge_slope = local_slope(dt, q, offset, 5.0)
    gm = charge_slope / (slope * 1e-3) * 1e-15 / tp
    above, below = linear_range(dt, q, offset, charge_slope)
    return {
        "slope_mv_ps": slope,
        "held_zero_ps": held_zero,
        "offset_ps": offset,
        "charge_slope_fc_ps": charge_slope,
        "gm_us": gm * 1e6,
        "charge_at_zero_error_fc": float(np.interp(0.0, dt, q)) if dt.min() <= 0 <= dt.max() else float("nan"),
        "charge_at_zero_held_fc": float(np.interp(held_zero, dt, q)),
        "linear_above_ps": above,
        "linear_below_ps": below,
        "linear_charge_fc": charge_slope * min(above, below),
        "saturation_up_ua": q.max() * 1e-15 / tp * 1e6,
        "saturation_down_ua": q.min() * 1e-15 / tp * 1e6,
        "tp_ps": tp * 1e12,
        "tap_edge_ps": float(np.interp(offset, dt, rows[:, 3])) if rows.shape[1] > 3 else float("nan"),
    }


def bench_charge(arguments):
    """Coarse sweeps at every code, and a fine sweep about the locked phase at the nominal code."""
    folder = Path(arguments.out)
    codes = [int(c) for c in arguments.codes.split(",")]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {code: pool.submit(charge_run, arguments.corner, arguments.cwire, code, folder,
                                  arguments.step, arguments.span, reuse=arguments.reuse) for code in codes}
        coarse = {code: job.result() for code, job in jobs.items()}
    nominal = 1 if 1 in coarse else codes[0]
    rows, tp, placement = coarse[nominal]
    if placement is None:
        raise ValueError("the coarse sweep never put the taps' crossing well after the sampling instant")
    centre = charge_figures(rows, tp)["offset_ps"]
    fine = charge_run(arguments.corner, arguments.cwire, nominal, folder, arguments.fine_step, arguments.fine_span,
                      centre, 4.0, placement, "fine", arguments.reuse)

    print(f"sspd charge bench, schematic, corner {arguments.corner}, cwire {arguments.cwire:g}")
    print(f"coarse sweeps of {arguments.step:g} ps over +-{arguments.span:g} ps, "
          f"fine sweep of {arguments.fine_step:g} ps over +-{arguments.fine_span:g} ps about the offset at code {nominal}")
    print("code  sweep   S mV/ps  gm uS  fC/ps   offset ps  q(dt=0) fC  q(held=0) fC  linear ps  linear fC  "
          "Isat up/down uA  Tp ps  tap edge ps")
    runs = [(code, "coarse", coarse[code]) for code in codes] + [(nominal, "fine", fine)]
    for code, tag, (rows, tp, _) in runs:
        f = charge_figures(rows, tp)
        np.savetxt(folder / f"charge_{arguments.corner}_code{code}_{tag}.txt", rows, fmt="%.4f",
                   header="timing error ps, charge into vctrl per reference cycle fC, held differential mV, tap edge ps")
        if tag == "fine":
            f["saturation_up_ua"] = f["saturation_down_ua"] = float("nan")
        print(f"{code:>4}  {tag:6}  {f['slope_mv_ps']:7.2f}  {f['gm_us']:5.1f}  {f['charge_slope_fc_ps']:.4f}  "
              f"{f['offset_ps']:9.2f}  {f['charge_at_zero_error_fc']:10.3f}  {f['charge_at_zero_held_fc']:12.3f}  "
              f"{-f['linear_below_ps']:+.1f}/{f['linear_above_ps']:+.1f}  {f['linear_charge_fc']:9.3f}  "
              f"{f['saturation_up_ua']:6.2f}/{f['saturation_down_ua']:6.2f}  {f['tp_ps']:5.1f}  {f['tap_edge_ps']:11.1f}")
        for key, value in f.items():
            print(f"{tag}_code{code}_{key} = {value:.5g}")


def pulse_run(corner, cwire, folder):
    vdd = CORNERS[corner][2]
    vectors = ["v(ref_clk)", "v(track)", "v(track_b)", "v(pump_en)"]
    text = deck(f"sspd pulses {corner}", corner, cwire, front_end(0, 1, TREF / RATIO, 0.1e-9), ".tran 1p 8.8n 0 1p", vectors)
    name = f"pulses_{corner}"
    run(text, Path(folder) / name, name)
    data = read_wrdata(Path(folder) / name / "out.txt", ["ref_clk", "track", "track_b", "pump_en"])
    t = data["time"]
    track_fall = crossings(t, data["track"], vdd / 2, "fall")
    pump_rise = crossings(t, data["pump_en"], vdd / 2, "rise")
    return {
        "ref_rise_ps": edge_times(t, data["ref_clk"], vdd, "rise").max() * 1e12,
        "ref_fall_ps": edge_times(t, data["ref_clk"], vdd, "fall").max() * 1e12,
        "track_ps": np.median(pulse_widths(t, data["track"], vdd)) * 1e12,
        "track_fall_ps": edge_times(t, data["track"], vdd, "fall").max() * 1e12,
        "pump_ps": np.median(pulse_widths(t, data["pump_en"], vdd)) * 1e12,
        "gap_ps": _gap(track_fall, pump_rise) * 1e12,
    }


def _gap(track_fall, pump_rise):
    """Median time from each sampling instant to the next pump pulse."""
    gaps = [pump_rise[pump_rise > fall][0] - fall for fall in track_fall if np.any(pump_rise > fall)]
    if not gaps:
        raise ValueError("no pump pulse follows a sampling instant")
    return float(np.median(gaps))


def bench_pulses(arguments):
    corners = arguments.corner.split(",")
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(corners, pool.map(lambda c: pulse_run(c, arguments.cwire, arguments.out), corners)))
    print(f"sspd pulse bench, schematic, cwire {arguments.cwire:g}")
    print("corner   ref edge ps  track ps  track fall ps  Tp ps  gap ps")
    for corner, f in results.items():
        print(f"{corner:8} {max(f['ref_rise_ps'], f['ref_fall_ps']):11.1f}  {f['track_ps']:8.1f}  "
              f"{f['track_fall_ps']:13.1f}  {f['pump_ps']:5.1f}  {f['gap_ps']:6.1f}")
        for key, value in f.items():
            print(f"{corner}_{key} = {value:.5g}")


def bench_preset(arguments):
    """Preset from an empty C1, then a 17 uA load on zero, then release."""
    corner = arguments.corner
    body = """
Vdd vdd 0 {vdd}
Vpump vddpump 0 {vdd}
Vpreset preset 0 pwl(0 {vdd} 120n {vdd} 120.1n 0)
Vpump_en pump_en 0 0
Vhold_p hold_p 0 {vdd/2}
Vhold_n hold_n 0 {vdd/2}
Vgain1 gain1 0 0
Vgain0 gain0 0 0
Vup steer_up 0 0
Vdown steer_dn 0 0
Rbias vdd vbias {30k*rscale}
Nbias vbias vbias 0 0 nmos_rvt l=20n nfin=2
Xpump vddpump 0 hold_p hold_n pump_en gain1 gain0 steer_up steer_dn preset vbias vctrl zero gm_pump

* filter with both capacitors empty at the start
Rfilter vctrl zero {20k*rscale}
C1 zero 0 {9.4p*cscale} ic=0
C2 vctrl 0 {0.24p*cscale} ic=0

Iload zero 0 pwl(0 0 80n 0 80.1n 17u 110n 17u 110.1n 0)
"""
    vectors = ["v(vctrl)", "v(zero)", "i(Vpump)"]
    name = f"preset_{corner}"
    text = deck(f"sspd preset {corner}", corner, arguments.cwire, body, ".tran 10p 140n 0 10p uic", vectors)
    run(text, Path(arguments.out) / name, name)
    data = read_wrdata(Path(arguments.out) / name / "out.txt", ["vctrl", "zero", "ipump"])
    t = data["time"]

    # settling to the unloaded value, then the drop under load
    source = float(np.interp(79.9e-9, t, data["zero"]))
    loaded = (t > 100e-9) & (t < 110e-9)
    figures = {"source_v": source}
    for node in ("vctrl", "zero"):
        error = np.abs(data[node] - source)
        outside = np.flatnonzero((error > 7e-3) & (t < 79.9e-9))
        if len(outside) and outside[-1] + 1 >= np.flatnonzero(t < 79.9e-9)[-1]:
            raise ValueError(f"{node} never came within 7 mV of the source before the load")
        figures[f"{node}_settle_ns"] = (t[outside[-1] + 1] if len(outside) else 0.0) * 1e9
        figures[f"{node}_loaded_error_mv"] = float(error[loaded].max()) * 1e3
    figures["thevenin_ohm"] = figures["zero_loaded_error_mv"] * 1e-3 / 17e-6
    figures["supply_preset_ua"] = -float(np.interp(79.9e-9, t, data["ipump"])) * 1e6
    figures["supply_released_ua"] = -float(np.mean(data["ipump"][t > 130e-9])) * 1e6
    print(f"sspd preset bench, schematic, corner {corner}, cwire {arguments.cwire:g}")
    print("source V  vctrl settle ns  zero settle ns  zero drop mV at 17 uA  Thevenin ohm  supply uA preset/released")
    print(f"{source:8.4f}  {figures['vctrl_settle_ns']:15.1f}  {figures['zero_settle_ns']:14.1f}  "
          f"{figures['zero_loaded_error_mv']:21.2f}  {figures['thevenin_ohm']:12.0f}  "
          f"{figures['supply_preset_ua']:.0f}/{figures['supply_released_ua']:.1f}")
    for key, value in figures.items():
        print(f"{key} = {value:.5g}")


def bench_static(arguments):
    """Leakage into the filter with everything off, steering currents and the pump's DC gm at each code."""
    corner = arguments.corner
    lines = []
    for fraction in (0.25, 0.5, 0.75):
        for state, (up, down) in {"off": (0, 0), "up": (1, 0), "down": (0, 1)}.items():
            lines.append((f"{state}_{int(fraction * 100)}", fraction, up, down))

    results = {}
    for label, fraction, up, down in lines:
        body = f"""
Vdd vdd 0 {{vdd}}
Vpreset preset 0 0
Vpump_en pump_en 0 0
Vhold_p hold_p 0 {{vdd/2}}
Vhold_n hold_n 0 {{vdd/2}}
Vgain gain1 0 {{vdd}}
Vgain0 gain0 0 {{vdd}}
Vup steer_up 0 {{{up}*vdd}}
Vdown steer_dn 0 {{{down}*vdd}}
Rbias vdd vbias {{30k*rscale}}
Nbias vbias vbias 0 0 nmos_rvt l=20n nfin=2
Vvctrl vctrl 0 {{{fraction}*vdd}}
Vzero zero 0 {{{fraction}*vdd}}
Xpump vdd 0 hold_p hold_n pump_en gain1 gain0 steer_up steer_dn preset vbias vctrl zero gm_pump
"""
        text = (f"sspd static {label}\n{header(corner, arguments.cwire)}{body}\n.control\nop\n"
                f"print i(Vvctrl) i(Vzero)\n.endc\n.end\n")
        log = run(text, Path(arguments.out) / f"static_{corner}", label)
        values = _printed(log, ["i(vvctrl)", "i(vzero)"])
        results[label] = values

    gm = {}
    for code, (gain1, gain0) in CODES.items():
        body = f"""
Vdd vdd 0 {{vdd}}
Vpreset preset 0 0
Vpump_en pump_en 0 {{vdd}}
Vdiff diff 0 0
Ecommon common 0 vdd 0 0.5
Ehold_p hold_p common diff 0 0.5
Ehold_n hold_n common diff 0 -0.5
Vgain1 gain1 0 {{{gain1}*vdd}}
Vgain0 gain0 0 {{{gain0}*vdd}}
Vup steer_up 0 0
Vdown steer_dn 0 0
Rbias vdd vbias {{30k*rscale}}
Nbias vbias vbias 0 0 nmos_rvt l=20n nfin=2
Vvctrl vctrl 0 {{vdd/2}}
Vzero zero 0 {{vdd/2}}
Xpump vdd 0 hold_p hold_n pump_en gain1 gain0 steer_up steer_dn preset vbias vctrl zero gm_pump
"""
        text = (f"sspd gm {code}\n{header(corner, arguments.cwire)}{body}\n.control\ndc Vdiff -0.02 0.02 0.01\n"
                f"print i(Vvctrl)\n.endc\n.end\n")
        log = run(text, Path(arguments.out) / f"static_{corner}", f"gm_code{code}")
        current = _printed_sweep(log, "i(vvctrl)", 5)
        gm[code] = -(current[3] - current[1]) / 0.02

    print(f"sspd static bench, schematic, corner {corner}, cwire {arguments.cwire:g}")
    print("vctrl = zero    leak into vctrl pA  leak into zero pA  steer up uA  steer down uA")
    for fraction in (25, 50, 75):
        off = results[f"off_{fraction}"]
        up = results[f"up_{fraction}"][1] - off[1]
        down = results[f"down_{fraction}"][1] - off[1]
        print(f"{fraction:3d}% of vdd     {off[0] * 1e12:18.1f}  {off[1] * 1e12:17.1f}  {up * 1e6:11.2f}  {down * 1e6:13.2f}")
        print(f"leak_vctrl_{fraction}_pa = {off[0] * 1e12:.4g}")
        print(f"leak_zero_{fraction}_pa = {off[1] * 1e12:.4g}")
        print(f"steer_up_{fraction}_ua = {up * 1e6:.4g}")
        print(f"steer_down_{fraction}_ua = {down * 1e6:.4g}")
    for code, value in gm.items():
        print(f"gm_dc_code{code}_us = {value * 1e6:.4g}")


def _printed(log, names):
    values = []
    for name in names:
        found = [line.split("=")[1] for line in log.splitlines() if line.strip().lower().startswith(name + " =")]
        if len(found) != 1:
            raise SimulationError(f"{name} not printed once in the log")
        values.append(float(found[0]))
    return values


def _printed_sweep(log, name, points):
    rows = []
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0].isdigit():
            rows.append(float(parts[2]))
    if len(rows) != points:
        raise SimulationError(f"{name}: {len(rows)} sweep points printed, {points} expected")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block benches of the sampling phase detector and pump.")
    parser.add_argument("bench", choices=["charge", "pulses", "preset", "static"])
    parser.add_argument("--corner", default="tt", help="corner, or a comma-separated list for pulses")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--cwire", type=float, default=0.15e-15)
    parser.add_argument("--codes", default="0,1,2,3")
    parser.add_argument("--reuse", action="store_true", help="analyse waveforms already in the run folder")
    parser.add_argument("--step", type=float, default=2.5, help="timing error step in ps")
    parser.add_argument("--span", type=float, default=60.0, help="timing error span in ps either side")
    parser.add_argument("--fine-step", type=float, default=0.5, help="fine sweep step in ps")
    parser.add_argument("--fine-span", type=float, default=10.0, help="fine sweep span in ps either side of the offset")
    arguments = parser.parse_args(argv)
    for corner in arguments.corner.split(","):
        if corner not in CORNERS:
            parser.error(f"unknown corner {corner}")
    Path(arguments.out).mkdir(parents=True, exist_ok=True)
    {"charge": bench_charge, "pulses": bench_pulses, "preset": bench_preset, "static": bench_static}[arguments.bench](arguments)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as failure:
        print(f"sspd bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
