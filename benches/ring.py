#!/usr/bin/env python3
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pll.measure import crossings, read_wrdata  # noqa: E402
from pll.ngspice import SimulationError, corner_files, header_value, measures, run  # noqa: E402

DECK = ROOT / "benches" / "ring_deck.sp"
CODES = 128
BITS = 7
LOW, MIDDLE, HIGH = 0.25, 0.5, 0.75
KVCO_POINTS = tuple(0.25 + 0.0625 * n for n in range(9))
TARGET = 4e9
WORKERS = int(os.environ.get("RING_WORKERS", 2))
CHUNKS = 4

# schedule of a run. a band unit that turns off lifts its switch node through its diode and hold resistor,
# which leaves the period within 0.1% of its final value after about 1.3 ns at tt, so a step that turns a unit
# off, and a run's first point, wait longer
START = 2.0e-9
SETTLE = 0.2e-9
SETTLE_OFF = 1.0e-9
EDGE = 20e-12
BAND_OHMS = 100

# the band drivers take 32 to 53 ps over the corners, so a band source changes this much before its step starts
DRIVE_LEAD = 50e-12
VCTRL_OHMS = 1000
WINDOW_PERIODS = 2.2
POINT_PERIODS = 4

# the typical ring's period is close to a straight line in the code, and the slow corner's is up to 1.7 times it
SLOW_SCALE = 1.8
MARGIN = 1.1
PROBE_CODES = (CODES - 1, 0)


def period_allowance(code, scale=SLOW_SCALE):
    """A period at least as long as the ring's at this code, scale times the typical ring's straight line."""
    return scale * (150e-12 + 2.76e-12 * code)


def corner_scale(codes, frequencies):
    """The allowance scale of this corner's own ring, MARGIN above its slowest period against the line."""
    codes = np.asarray(codes, int)
    frequencies = np.asarray(frequencies, float)
    if codes.ndim != 1 or len(codes) == 0 or codes.shape != frequencies.shape:
        raise ValueError("probe codes and frequencies must be equal, non-empty vectors")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ValueError("a probe frequency is missing, not finite or not positive")
    ratio = 1 / (frequencies * np.array([period_allowance(code, 1.0) for code in codes]))
    return float(MARGIN * ratio.max())


# measurements

def window_frequencies(t, diff, windows):
    """Frequency in Hz of a differential signal in each (start, stop) window, from full periods between zero crossings."""
    rising = crossings(t, diff, 0.0, "rise")
    falling = crossings(t, diff, 0.0, "fall")
    found = []
    for start, stop in windows:
        edges = np.sort(np.concatenate([rising[(rising >= start) & (rising <= stop)],
                                        falling[(falling >= start) & (falling <= stop)]]))
        if len(edges) < 4:
            raise ValueError(f"{len(edges)} zero crossings from {start * 1e9:.3f} to {stop * 1e9:.3f} ns, "
                             "at least 4 are needed")

        # rise to rise and fall to fall, so a duty-cycle error cancels
        found.append(1 / np.mean(edges[2:] - edges[:-2]))
    return np.array(found)


def whole_period_average(t, diff, current, start, stop):
    """Mean of current over the whole periods of diff, rise to rise, between start and stop."""
    t = np.asarray(t, float)
    current = np.asarray(current, float)
    rising = crossings(t, diff, 0.0, "rise")
    rising = rising[(rising >= start) & (rising <= stop)]
    if len(rising) < 2:
        raise ValueError(f"{len(rising)} rising zero crossings from {start * 1e9:.3f} to {stop * 1e9:.3f} ns, "
                         "at least 2 are needed")
    if not np.all(np.isfinite(current)):
        raise ValueError("a supply current is missing or not finite")
    first, last = rising[0], rising[-1]
    inside = (t > first) & (t < last)
    times = np.concatenate([[first], t[inside], [last]])
    values = np.interp(times, t, current)
    return float(np.trapezoid(values, times) / (last - first))


def tuning_curves(low, high, least):
    low = np.asarray(low, float)
    high = np.asarray(high, float)
    if low.ndim != 1 or low.shape != high.shape or len(low) < least:
        raise ValueError(f"the two tuning curves must be equal vectors of at least {least} codes")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))) or np.any(low <= 0) or np.any(high <= 0):
        raise ValueError("a tuning curve holds a frequency that is missing, not finite or not positive")
    return low, high


def tuning_figures(low, high):
    """Range and band overlap from frequencies at the low and high fine-control limits, one entry a band code."""
    low, high = tuning_curves(low, high, 2)

    # fine range of each band, and what adjacent bands share
    bottom = np.minimum(low, high)
    top = np.maximum(low, high)
    centre = (bottom + top) / 2
    shared = np.minimum(top[1:], top[:-1]) - np.maximum(bottom[1:], bottom[:-1])
    step = np.abs(np.diff(centre))
    if np.any(step == 0):
        raise ValueError("two adjacent codes give the same frequency, so their overlap has no scale")
    overlap = shared / step
    worst = int(np.argmin(overlap))

    return {
        "low_ghz": bottom.min() / 1e9,
        "high_ghz": top.max() / 1e9,
        "overlap_steps": overlap[worst],
        "overlap_code": worst,
        "fine_span_pct": 100 * np.min((top - bottom) / centre),
        "largest_step_pct": 100 * np.max(step / np.maximum(centre[1:], centre[:-1])),
    }


def period_bow(low, high):
    """Largest departure in % of the band-centre period from the straight line through the end codes."""
    low, high = tuning_curves(low, high, 3)
    period = 2 / (low + high)
    line = np.linspace(period[0], period[-1], len(period))
    return float(100 * np.max(np.abs(period - line) / period))


def carry_steps(low, high):
    """Least and greatest period step at the binary carries (1 to 2 up to 63 to 64), each over the mean step."""
    low, high = tuning_curves(low, high, CODES)
    period = 2 / (low + high)
    mean = (period[-1] - period[0]) / (CODES - 1)
    if not mean > 0:
        raise ValueError("the band-centre period does not grow from code 0 to code 127")
    ratio = np.array([(period[2 ** bit] - period[2 ** bit - 1]) / mean for bit in range(1, BITS)])
    return float(ratio.min()), float(ratio.max())


def local_kvco(vctrl, frequency):
    """Least and greatest slope in Hz/V between adjacent fine-control points, and their ratio."""
    vctrl = np.asarray(vctrl, float)
    frequency = np.asarray(frequency, float)
    if vctrl.ndim != 1 or vctrl.shape != frequency.shape or len(vctrl) < 3:
        raise ValueError("fine control and frequency must be equal vectors of at least three points")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))) or np.any(frequency <= 0):
        raise ValueError("a point of the fine sweep is missing, not finite or not positive")
    order = np.argsort(vctrl)
    vctrl, frequency = vctrl[order], frequency[order]
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("two points share one fine-control voltage")
    slope = np.diff(frequency) / np.diff(vctrl)
    if np.any(slope <= 0):
        raise ValueError("frequency does not rise at every step of the fine control")
    return float(slope.min()), float(slope.max()), float(slope.max() / slope.min())


def lock_setting(vctrl, frequency, target=TARGET):
    """Fine control that gives the target frequency, by linear interpolation between the nearest points."""
    vctrl = np.asarray(vctrl, float)
    frequency = np.asarray(frequency, float)
    if vctrl.ndim != 1 or vctrl.shape != frequency.shape or len(vctrl) < 2 or not np.all(np.isfinite(frequency)):
        raise ValueError("fine control and frequency must be equal finite vectors of at least two points")
    order = np.argsort(frequency)
    frequency, vctrl = frequency[order], vctrl[order]
    if np.any(np.diff(frequency) <= 0) or np.any(np.diff(vctrl) <= 0):
        raise ValueError("frequency does not rise steadily with the fine control")
    if not frequency[0] <= target <= frequency[-1]:
        raise ValueError(f"{target / 1e9:.3f} GHz lies outside {frequency[0] / 1e9:.4f} to {frequency[-1] / 1e9:.4f} GHz")
    return float(np.interp(target, frequency, vctrl))


# decks

def settle_time(previous, code):
    """Wait after a change of code: longer when a unit that was on turns off, and at the start of a run."""
    if previous is None:
        return START
    return SETTLE_OFF if previous & ~code else SETTLE


def schedule(codes, vctrl, periods=WINDOW_PERIODS, scale=SLOW_SCALE):
    """(code, vctrl fraction, change time, measure from, measure to) for each step of a run."""
    steps = []
    now = 0.0
    previous = None
    for code, fraction in zip(codes, vctrl):
        length = periods * period_allowance(code, scale)
        settle = settle_time(previous, code)
        steps.append((code, fraction, now, now + settle, now + settle + length))
        now += settle + length
        previous = code
    return steps


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4e} {v:.4g}" for t, v in points) + ")"


def stepped(values, steps, lead=0.0):
    """A pwl of levels that change `lead` before the start of each step, over an EDGE ramp."""
    points = [(0.0, values[0])]
    for value, previous, (_, _, change, _, _) in zip(values[1:], values, steps[1:]):
        if value != previous:
            points += [(change - lead, previous), (change - lead + EDGE, value)]
    return pwl(points)


def sources(steps, vdd):
    """Band inputs of the drivers and the fine control, each from a source through its resistance."""
    lines = []
    for bit in range(BITS - 1, -1, -1):
        levels = [vdd * ((code >> bit) & 1) for code, *_ in steps]
        lines.append(f"Vband{bit} band_in{bit}_source 0 {stepped(levels, steps, DRIVE_LEAD)}")
        lines.append(f"Rband{bit} band_in{bit}_source band_in{bit} {BAND_OHMS}")
    lines.append(f"Vvctrl vctrl_source 0 {stepped([vdd * fraction for _, fraction, *_ in steps], steps)}")
    lines.append(f"Rvctrl vctrl_source vctrl {VCTRL_OHMS}")
    return "\n".join(lines)


def sampler_load(netlist):
    """The real sampler held off when the served netlist has it, else 1 fF on each tap."""
    if ".subckt sampler " in netlist.read_text().lower():
        return ("Rtrack track 0 1k\nRtrack_b track_b vdd 1k\n"
                "Xsampler vdd 0 tap_p tap_n track track_b hold_p hold_n sampler")
    return "Ctap_p tap_p 0 1f\nCtap_n tap_n 0 1f"


def simulate(name, steps, vdd, header, netlist, folder, measure_window=None):
    """Run one deck and return the frequency of each step in Hz, with any measures."""
    stop = steps[-1][4]
    wave = f"{name}.txt"
    lines = []
    supplies = ("ring", "taps", "outbuf") if measure_window is not None else ()
    if measure_window is not None:
        start, end = measure_window
        for net in ("clk_out", "tap_p", "tap_n"):
            lines.append(f".meas tran {net}_top max v({net}) from={start:.4e} to={end:.4e}")
            lines.append(f".meas tran {net}_bottom min v({net}) from={start:.4e} to={end:.4e}")
    text = Template(DECK.read_text()).substitute(
        header=header, netlist=netlist, sources=sources(steps, vdd), sampler=sampler_load(netlist),
        stop=f"{stop:.4e}", wave=wave, measures="\n".join(lines),
        saves=" ".join([".save v(p0) v(p4)"] + [f"i(v{supply})" for supply in supplies]
                       + ([f"v({net})" for net in ("clk_out", "tap_p", "tap_n")] if measure_window is not None else [])),
        vectors=" ".join(["v(p0)-v(p4)"] + [f"i(v{supply})" for supply in supplies]))
    log = run(text, folder / name, name, timeout=1800)
    data = read_wrdata(folder / name / wave, ["diff"] + [f"{supply}_current" for supply in supplies])
    windows = [(begin, end) for _, _, _, begin, end in steps]
    found = measures(log)

    # supply currents over whole ring periods, since a part period would weigh one edge's charge
    for supply in supplies:
        found[f"{supply}_current"] = whole_period_average(data["time"], data["diff"], data[f"{supply}_current"],
                                                          *measure_window)
    return window_frequencies(data["time"], data["diff"], windows), found


def balanced_parts(codes, count, periods=WINDOW_PERIODS, scale=SLOW_SCALE):
    """Indices of consecutive runs of codes with about equal simulated time."""
    length = np.array([stop - change for _, _, change, _, stop in schedule(codes, [0.0] * len(codes), periods, scale)])
    edges = np.searchsorted(np.cumsum(length), np.arange(1, count) * length.sum() / count)
    return [list(part) for part in np.split(np.arange(len(codes)), edges)]


def balanced_chunks(codes, count, periods=WINDOW_PERIODS, scale=SLOW_SCALE):
    return [[codes[i] for i in part] for part in balanced_parts(codes, count, periods, scale)]


def measure_points(header, netlist, folder, points, workers=WORKERS, periods=POINT_PERIODS, name="points"):
    """Frequency in Hz of the loaded ring at each (band code, vctrl fraction of vdd) point, in the order given."""
    points = [(int(code), float(fraction)) for code, fraction in points]
    if not points or any(not 0 <= code < CODES or not 0 <= fraction <= 1 for code, fraction in points):
        raise ValueError("points must be (code, fraction) pairs with a code of 0 to 127 and a fraction of 0 to 1")
    vdd = header_value(header, "vdd")
    folder = Path(folder)

    # consecutive points share a run, and the runs take about equal time
    parts = balanced_parts([code for code, _ in points], min(workers, len(points)), periods)
    with ThreadPoolExecutor(workers) as pool:
        futures = []
        for number, part in enumerate(part for part in parts if part):
            steps = schedule([points[i][0] for i in part], [points[i][1] for i in part], periods)
            futures.append(pool.submit(simulate, f"{name}_{number}", steps, vdd, header, netlist, folder))
        return np.concatenate([future.result()[0] for future in futures])


# results

def plot(path, low, high, vdd, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = np.arange(len(low))
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.plot(codes, np.asarray(low) / 1e9, label=f"vctrl {LOW * vdd:.3f} V (25%)")
    axes.plot(codes, np.asarray(high) / 1e9, label=f"vctrl {HIGH * vdd:.3f} V (75%)")
    for level in (3.5, 4.5):
        axes.axhline(level, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Ring tuning, schematic, corner {corner}")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def child_cpu_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


def main():
    header, netlist, folder = corner_files()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vdd = header_value(header, "vdd")
    began = time.time()

    # this corner's slowest ring, with the slow corner's windows
    probe = simulate("probe", schedule(PROBE_CODES, [LOW] * len(PROBE_CODES)), vdd, header, netlist, folder)[0]
    scale = corner_scale(PROBE_CODES, probe)

    # full sweeps at both fine-control limits
    jobs = {}
    for fraction, tag in ((LOW, "low"), (HIGH, "high")):
        for number, part in enumerate(balanced_chunks(list(range(CODES)), CHUNKS, scale=scale)):
            jobs[f"sweep_{tag}_{number}"] = schedule(part, [fraction] * len(part), scale=scale)

    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(simulate, name, steps, vdd, header, netlist, folder) for name, steps in jobs.items()}
        results = {name: future.result()[0] for name, future in futures.items()}

    low = np.concatenate([results[f"sweep_low_{n}"] for n in range(CHUNKS)])
    high = np.concatenate([results[f"sweep_high_{n}"] for n in range(CHUNKS)])
    figures = tuning_figures(low, high)

    # the two codes either side of 4 GHz and the end codes at mid-rail
    centre = (low + high) / 2
    nearest = int(np.argmin(np.abs(centre - TARGET)))
    other = nearest + 1 if centre[nearest] > TARGET else nearest - 1
    candidates = sorted({nearest, int(np.clip(other, 0, CODES - 1))})
    checks = [0, CODES - 1] + candidates
    middles = simulate("middle", schedule(checks, [MIDDLE] * len(checks), scale=scale), vdd, header, netlist, folder)[0]
    ends = middles[:2]
    band = min(candidates, key=lambda code: abs(middles[checks.index(code)] - TARGET))

    # nine points of the fine range at that band
    steps = schedule([band] * len(KVCO_POINTS), KVCO_POINTS, POINT_PERIODS, scale)
    window = steps[KVCO_POINTS.index(MIDDLE)][3:5]
    sweep, found = simulate(f"fine_{band}", steps, vdd, header, netlist, folder, window)
    vctrl = np.array(KVCO_POINTS) * vdd
    kvco = (sweep[-1] - sweep[0]) / (vctrl[-1] - vctrl[0])
    kvco_min, kvco_max, kvco_ratio = local_kvco(vctrl, sweep)
    setting = lock_setting(vctrl, sweep)

    plot(folder / "ring_tuning.png", low, high, vdd, corner)
    np.savetxt(folder / "ring_tuning.csv", np.column_stack([np.arange(CODES), low, high]),
               header="code f_low_hz f_high_hz", fmt=["%d", "%.6e", "%.6e"])

    print(f"low_ghz = {figures['low_ghz']:.4f}")
    print(f"high_ghz = {figures['high_ghz']:.4f}")
    print(f"overlap_steps = {figures['overlap_steps']:.4f}")
    print(f"overlap_code = {figures['overlap_code']}")
    print(f"fine_span_pct = {figures['fine_span_pct']:.3f}")
    print(f"largest_step_pct = {figures['largest_step_pct']:.3f}")
    print(f"period_bow_pct = {period_bow(low, high):.3f}")
    carry_least, carry_greatest = carry_steps(low, high)
    print(f"carry_step_min = {carry_least:.3f}")
    print(f"carry_step_max = {carry_greatest:.3f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    for number, slope in enumerate(np.diff(sweep) / np.diff(vctrl), 1):
        print(f"kvco_step{number}_mhz_per_v = {slope / 1e6:.1f}")
    print(f"kvco_min_mhz_per_v = {kvco_min / 1e6:.1f}")
    print(f"kvco_max_mhz_per_v = {kvco_max / 1e6:.1f}")
    print(f"kvco_ratio = {kvco_ratio:.3f}")
    print(f"lock_band = {band}")
    print(f"lock_vctrl = {setting:.4f}")
    print(f"f_code0_ghz = {ends[0] / 1e9:.4f}")
    print(f"f_code127_ghz = {ends[1] / 1e9:.4f}")
    for source in ("ring", "taps", "outbuf"):
        print(f"{source}_power_mw = {-found[f'{source}_current'] * vdd * 1e3:.3f}")
    for net in ("clk_out", "tap_p", "tap_n"):
        print(f"{net}_swing_pct = {100 * (found[f'{net}_top'] - found[f'{net}_bottom']) / vdd:.1f}")
    print(f"window_scale = {scale:.3f}")
    print(f"cpu_seconds = {child_cpu_seconds():.0f}")
    print(f"wall_seconds = {time.time() - began:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError, OSError) as failure:
        print(f"ring bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
