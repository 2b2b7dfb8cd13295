#!/usr/bin/env python3
import argparse
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pll import mismatch  # noqa: E402
from pll.measure import crossings, read_wrdata  # noqa: E402
from pll.ngspice import SimulationError, corner_files, header_value, measures, run  # noqa: E402

DECK = ROOT / "benches/mismatch_comp.sp"
THRESHOLDS = {"25": 0.25, "75": 0.75, "30": 0.30, "70": 0.70}
TRIP = {"70": 0.70, "30_above": 0.30}
# rearm, trip_low, and the taps read by the lower and upper comparator in each state of the deck
STATES = {0: (0, 0, "25", "75"), 1: (1, 0, "30", "70"), 2: (0, 1, "25", "30_above")}
RAMPS = ("low_ramp_start_s", "low_ramp_stop_s", "high_ramp_start_s", "high_ramp_stop_s")
VECTORS = ["clk_cmp", "x1.sense", "above", "below"]
HYSTERESIS = 0.05
SIGMA = 0.015
WORKERS = 2
PERIOD = 1e-9


@dataclass(frozen=True)
class Ramps:
    """The source's slope (V/s), the span of each ramp below and above its centre (V), the states run and the
    thresholds read as (state, side)."""
    slope: float
    low: tuple
    high: tuple
    states: tuple
    reads: tuple

    @property
    def edge_mv(self):
        """A threshold within two decisions of a ramp's start was already passed when it began."""
        return 2e3 * self.slope * PERIOD

    def ramp_time(self, side):
        below, above = getattr(self, side)
        return (below + above) / self.slope


WINDOW_READS = ((0, "low"), (0, "high"), (1, "low"), (1, "high"))
# each window ramp runs from 45 mV below its centre to 70 mV above, since the comparator's input lags the source
# by about 25 mV
AREA_WINDOW = Ramps(4e6, (0.045, 0.070), (0.045, 0.070), (0, 1), WINDOW_READS)
# 15 mV on every device moves the thresholds about three times as far as the area rule, so its ramps are wider and
# steeper
UNIFORM_WINDOW = Ramps(6e6, (0.120, 0.160), (0.120, 0.160), (0, 1), WINDOW_READS)
# the trip span's two thresholds on slow ramps; the low ramp only leads into the upper one
SPAN = Ramps(1.5e6, (0.004, 0.0), (0.025, 0.040), (1, 2), ((1, "high"), (2, "high")))
# the nominal 30% trip is not known before the nominal run, so its ramps reach further
NOMINAL_SPAN = Ramps(1.5e6, (0.004, 0.0), (0.060, 0.075), (1, 2), ((1, "high"), (2, "high")))
RULES = {"area": AREA_WINDOW, "uniform": UNIFORM_WINDOW}


def clocked_threshold(t, clock, level, output, vdd, start, stop, rising):
    """Input level at which a clocked decision turns, over one ramp of the input between start and stop.

    The level is read at each rising clock edge inside the ramp, and the decision just before the next edge.
    The threshold is midway between the two levels where the decision turns. rising says the output is
    asserted above the threshold. The decision must turn exactly once and the right way.
    """
    t = np.asarray(t, float)
    if t[-1] < stop:
        raise ValueError(f"the run ended at {t[-1]:.4g} s, before the ramp's end at {stop:.4g} s")
    edges = crossings(t, clock, vdd / 2, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise ValueError(f"{len(edges)} clock edges inside the ramp, at least 3 needed")
    period = float(np.median(np.diff(edges)))
    levels = np.interp(edges[:-1], t, level)
    asserted = np.interp(edges[1:] - 0.05 * period, t, output) > vdd / 2
    if not np.all(np.diff(levels) > 0):
        raise ValueError("the input does not rise steadily over the ramp")
    turns = np.flatnonzero(asserted[1:] != asserted[:-1])
    if len(turns) != 1:
        raise ValueError(f"the decision turns {len(turns)} times over the ramp, once is needed")
    k = turns[0]
    if bool(asserted[k + 1]) != rising:
        raise ValueError("the decision turns the wrong way")
    return float((levels[k] + levels[k + 1]) / 2)


def ramp_thresholds(folder, log, vdd, ramps=AREA_WINDOW):
    """The thresholds in V that the ramps read, by tag.

    In a state whose both ramps are read, the other comparator's output must stay low on each ramp.
    """
    found = measures(log)
    missing = [name for name in RAMPS if name not in found]
    if missing:
        raise SimulationError(f"comparator run printed no {', '.join(missing)}")
    low_start, low_stop, high_start, high_stop = (found[name] for name in RAMPS)
    windows = {"low": ("below", low_start, low_stop, False), "high": ("above", high_start, high_stop, True)}
    volts = {}
    for state in ramps.states:
        sides = [side for read_state, side in ramps.reads if read_state == state]
        if not sides:
            continue
        path = Path(folder) / f"ramps_{state}.txt"
        if not path.exists():
            raise SimulationError(f"comparator run wrote no {path.name}")
        data = read_wrdata(path, VECTORS)
        t, clock, level = data["time"], data["clk_cmp"], data["x1.sense"]
        if len(sides) == 2:
            for output, start, stop in (("above", low_start, low_stop), ("below", high_start, high_stop)):
                inside = (t >= start) & (t <= stop)
                if np.any(data[output][inside] > vdd / 2):
                    raise ValueError(f"{output} was asserted in state {state} on the other comparator's ramp")
        for side in sides:
            output, start, stop, rising = windows[side]
            tag = STATES[state][2 if side == "low" else 3]
            volts[f"threshold_{tag}_v"] = clocked_threshold(t, clock, level, data[output], vdd, start, stop, rising)
    return volts


def tap_centres(vdd):
    return {tag: ratio * vdd for tag, ratio in THRESHOLDS.items()}


def nominal_centres(nominal, vdd):
    """The nominal run's thresholds in V, about which the seeds' ramps are centred."""
    return {tag: ratio * vdd + nominal[f"error_{tag}_mv"] / 1e3 for tag, ratio in THRESHOLDS.items()}


def span_centres(result, vdd, nominal=None):
    """Centres of the trip span's ramps: the run's own 70% threshold, and the nominal 30% trip (the 30% tap for the
    nominal run itself) moved as far as the run's 70% threshold moved from the nominal's.

    The upper comparator's offset moves both trips alike, which is what the one comparator is there for.
    """
    if nominal is None:
        return {"70": 0.70 * vdd + result["error_70_mv"] / 1e3, "30_above": 0.30 * vdd + result["error_70_mv"] / 1e3}
    moved = (result["error_70_mv"] - nominal["error_70_mv"]) / 1e3
    return {"70": 0.70 * vdd + result["error_70_mv"] / 1e3,
            "30_above": 0.30 * vdd + nominal["trip_30_above_error_mv"] / 1e3 + moved}


def state_centres(centres, ramps):
    """The (low, high) ramp centre in V of each state that the ramps run.

    A state whose low ramp is not read holds its low ramp just under the upper one, as a lead-in.
    """
    found = {}
    for state in ramps.states:
        _, _, low, high = STATES[state]
        if (state, "high") in ramps.reads and high not in centres:
            raise ValueError(f"no ramp centre for threshold {high}")
        if (state, "low") in ramps.reads:
            if low not in centres:
                raise ValueError(f"no ramp centre for threshold {low}")
            low_centre = centres[low]
        else:
            low_centre = centres[high] - ramps.high[0] - ramps.low[1]
        found[state] = (low_centre, centres[high])
    return found


def deck_text(template, centres, ramps=AREA_WINDOW):
    """The deck with its ramp spans and slope, and a run of each state about its ramp centres in V."""
    values = [volts for pair in state_centres(centres, ramps).values() for volts in pair]
    if not values or not all(np.isfinite(values)):
        raise ValueError(f"ramp centres must be finite values: {centres}")
    text = template.replace("@slope@", f"{ramps.slope:.6g}")
    for side in ("low", "high"):
        below, above = getattr(ramps, side)
        text = text.replace(f"@{side}_below@", f"{below:.6g}").replace(f"@{side}_above@", f"{above:.6g}")
    runs = []
    for state, (low, high) in state_centres(centres, ramps).items():
        rearm, trip_low, _, _ = STATES[state]
        runs += [f"alterparam centre_lo = {low:.6f}", f"alterparam centre_hi = {high:.6f}",
                 f"alterparam rearm_level = {'$vdd_value' if rearm else 0}",
                 f"alterparam trip_level = {'$vdd_value' if trip_low else 0}", "reset",
                 "* gear and a 2 ps step, as in the comparator bench, because the solver stalls at latch edges otherwise",
                 "tran 2p $t_stop 0 2p",
                 f"wrdata ramps_{state}.txt v(clk_cmp) v(x1.sense) v(above) v(below)", ""]
    text = text.replace("@runs@", "\n".join(runs))
    if "@" in text:
        raise ValueError("the comparator deck holds a field that was not filled")
    return text


def beyond(volts, centres, ramps, side_of):
    """Tags of thresholds too near either end of their ramp to have been found by it."""
    found = []
    for tag, value in volts.items():
        below, above = getattr(ramps, side_of[tag])
        lowest, highest = -(below * 1e3 - ramps.edge_mv), above * 1e3 - ramps.edge_mv
        if not lowest <= (value - centres[tag]) * 1e3 <= highest:
            found.append(f"{tag}% ({lowest:.0f} to {highest:.0f} mV from the ramp's centre)")
    return found


def thresholds(found, vdd, centres=None, ramps=AREA_WINDOW):
    """Threshold errors against the ideal ladder taps and the hysteresis of each side, all in mV.

    centres gives the middle of each threshold's ramp in V (the taps by default); a threshold too near a
    ramp's end was not found by that ramp, so it fails.
    """
    names = [f"threshold_{tag}_v" for tag in THRESHOLDS]
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"comparator run printed no {', '.join(missing)}")
    volts = {tag: found[f"threshold_{tag}_v"] for tag in THRESHOLDS}
    if not all(np.isfinite(list(volts.values()))) or not all(0 < value < vdd for value in volts.values()):
        raise ValueError(f"thresholds outside the supply: {volts}")
    centres = tap_centres(vdd) if centres is None else centres
    result = {f"error_{tag}_mv": (volts[tag] - ratio * vdd) * 1e3 for tag, ratio in THRESHOLDS.items()}
    outside = beyond(volts, centres, ramps, {"25": "low", "30": "low", "75": "high", "70": "high"})
    if outside:
        raise SimulationError(f"threshold {', '.join(outside)} lies beyond the ramp")
    result["hysteresis_low_mv"] = (volts["30"] - volts["25"]) * 1e3
    result["hysteresis_high_mv"] = (volts["75"] - volts["70"]) * 1e3
    return result


def trip_span(found, vdd, centres, ramps=SPAN):
    """The upper comparator's 70% and 30% trips as errors from their taps, and the span between them, in mV."""
    names = [f"threshold_{tag}_v" for tag in TRIP]
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"comparator run printed no {', '.join(missing)}")
    volts = {tag: found[f"threshold_{tag}_v"] for tag in TRIP}
    if not all(np.isfinite(list(volts.values()))) or not all(0 < value < vdd for value in volts.values()):
        raise ValueError(f"trip thresholds outside the supply: {volts}")
    outside = beyond(volts, centres, ramps, {tag: "high" for tag in TRIP})
    if outside:
        raise SimulationError(f"trip threshold {', '.join(outside)} lies beyond the ramp")
    result = {f"trip_{tag}_error_mv": (volts[tag] - ratio * vdd) * 1e3 for tag, ratio in TRIP.items()}
    result["trip_span_mv"] = (volts["70"] - volts["30_above"]) * 1e3
    return result


def moves(run_errors, nominal):
    """Move of each threshold from its own nominal, in mV, from the errors of one seed and of the nominal."""
    return {tag: run_errors[f"error_{tag}_mv"] - nominal[f"error_{tag}_mv"] for tag in THRESHOLDS}


def summary(runs, vdd):
    """Worst threshold error of each tap and least hysteresis of each side over the seeds.

    Every threshold must stay within the hysteresis (5% of supply) of its ideal tap, and the thresholds of
    one side must keep their order.
    """
    if not runs:
        raise ValueError("no comparator runs")
    seeds = list(runs)
    limit = HYSTERESIS * vdd * 1e3
    worst = {}
    for tag in THRESHOLDS:
        errors = np.array([runs[seed][f"error_{tag}_mv"] for seed in seeds], float)
        if not np.all(np.isfinite(errors)):
            raise ValueError(f"threshold {tag}% error is not finite")
        index = int(np.argmax(np.abs(errors)))
        worst[f"error_{tag}_mv"] = float(errors[index])
        worst[f"error_{tag}_seed"] = seeds[index]
    for side in ("low", "high"):
        values = np.array([runs[seed][f"hysteresis_{side}_mv"] for seed in seeds], float)
        index = int(np.argmin(values))
        worst[f"hysteresis_{side}_mv"] = float(values[index])
        worst[f"hysteresis_{side}_seed"] = seeds[index]
    worst["error_limit_mv"] = limit
    worst["error_margin_mv"] = limit - max(abs(worst[f"error_{tag}_mv"]) for tag in THRESHOLDS)
    worst["passed"] = int(worst["error_margin_mv"] > 0 and min(worst["hysteresis_low_mv"], worst["hysteresis_high_mv"]) > 0)
    return worst


def worst_offset(runs, nominal):
    """Largest move of any threshold from its own nominal over the seeds: (mV, seed, threshold tag).

    Ties keep the first seed in ascending order, so the result does not follow the order of the runs.
    """
    if not runs:
        raise ValueError("no comparator runs")
    found = None
    for seed in sorted(runs):
        for tag, move in moves(runs[seed], nominal).items():
            if not np.isfinite(move):
                raise ValueError(f"seed {seed}: threshold {tag}% move is not finite")
            if found is None or abs(move) > abs(found[0]):
                found = (float(move), seed, tag)
    return found


def worst_span(runs, nominal):
    """Largest error of the trip span from the nominal run's span over the seeds: (mV, % of that span, seed).

    Ties keep the first seed in ascending order.
    """
    if not runs:
        raise ValueError("no comparator runs")
    span = nominal["trip_span_mv"]
    if not np.isfinite(span) or span <= 0:
        raise ValueError(f"the nominal trip span {span} mV is not a positive span")
    found = None
    for seed in sorted(runs):
        error = runs[seed]["trip_span_mv"] - span
        if not np.isfinite(error):
            raise ValueError(f"seed {seed}: trip span is not finite")
        if found is None or abs(error) > abs(found[0]):
            found = (float(error), float(100 * error / span), seed)
    return found


def seed_list(text):
    """Seeds as a range FIRST-LAST or a comma-separated list of whole numbers."""
    try:
        if "-" in text.strip("-"):
            first, last = (int(part) for part in text.split("-"))
            seeds = list(range(first, last + 1))
        else:
            seeds = [int(part) for part in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"seeds {text!r} are not FIRST-LAST or a list of whole numbers") from None
    if not seeds or min(seeds) < 0 or len(set(seeds)) != len(seeds):
        raise argparse.ArgumentTypeError(f"seeds {text!r} must be distinct and not negative")
    return seeds


def simulate(name, drawn, header, folder, template, vdd, centres, window, nominal=None):
    """Thresholds of one netlist: the window pass on its ramps about centres, then the trip span's pass about the
    window pass's own 70% threshold and the nominal run's 30% trip (none for the nominal run itself)."""
    passes = {}
    for step, ramps in (("window", window), ("span", SPAN if nominal else NOMINAL_SPAN)):
        place = folder / name / step
        place.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(header, place / "header.spice")
        (place / "cells.spice").write_text(drawn)
        around = centres if step == "window" else span_centres(passes["window"], vdd, nominal)
        log = run(deck_text(template, around, ramps), place, "thresholds")
        found = ramp_thresholds(place, log, vdd, ramps)
        passes[step] = thresholds(found, vdd, around, ramps) if step == "window" else trip_span(found, vdd, around, ramps)
    return {**passes["window"], **passes["span"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Window comparator thresholds over fixed mismatch seeds.")
    parser.add_argument("--seeds", type=seed_list, default=list(range(8)), help="FIRST-LAST or a list (default 0-7)")
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"ngspice runs at once (default {WORKERS})")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("at least one worker is needed")

    header, netlist, folder = corner_files()
    vdd = header_value(header, "vdd")
    template = DECK.read_text()
    cells = netlist.read_text()
    nominal = simulate("nominal", cells, header, folder, template, vdd, tap_centres(vdd), AREA_WINDOW)
    centres = nominal_centres(nominal, vdd)
    for key, value in nominal.items():
        print(f"nominal_{key} = {value:.4g}", flush=True)

    # the area rule scales the 15 mV with gate area, the uniform rule gives it to every device whatever its size
    runs = {rule: {} for rule in RULES}
    failed = {}

    def attempt(job):
        rule, seed = job
        try:
            drawn = mismatch.apply(cells, seed, SIGMA, per_fin=rule == "area")
            name = f"seed_{seed}" if rule == "area" else f"{rule}_seed_{seed}"
            runs[rule][seed] = simulate(name, drawn, header, folder, template, vdd, centres, RULES[rule], nominal)
        except (SimulationError, ValueError) as failure:
            failed[job] = failure

    with ThreadPoolExecutor(arguments.workers) as pool:
        list(pool.map(attempt, [(rule, seed) for rule in RULES for seed in arguments.seeds]))

    for rule in RULES:
        for seed in sorted(runs[rule]):
            result = runs[rule][seed]
            print(f"{rule} seed {seed}: " + ", ".join(f"{tag}% {move:+.2f} mV" for tag, move in moves(result, nominal).items())
                  + f", trip span {result['trip_span_mv'] - nominal['trip_span_mv']:+.2f} mV")
    if failed:
        # a seed whose threshold left the ramp measured nothing, so the bench fails
        listing = "; ".join(f"{rule} seed {seed}: {failure}" for (rule, seed), failure in sorted(failed.items()))
        raise SimulationError(f"{len(failed)} of {len(RULES) * len(arguments.seeds)} seed runs failed ({listing})")

    for key, value in summary(runs["area"], vdd).items():
        print(f"mismatch_{key} = {value:.4g}")
    for rule, prefix in (("area", ""), ("uniform", "uniform_")):
        offset, seed, tag = worst_offset(runs[rule], nominal)
        error, share, span_seed = worst_span(runs[rule], nominal)
        print(f"{prefix}threshold_offset_seed = {seed}")
        print(f"{prefix}threshold_offset_tap_pct = {tag}")
        print(f"{prefix}threshold_offset_mv = {abs(offset):.3f}")
        print(f"{prefix}trip_span_error_seed = {span_seed}")
        print(f"{prefix}trip_span_error_signed_mv = {error:.3f}")
        print(f"{prefix}trip_span_error_mv = {abs(error):.3f}")
        print(f"{prefix}trip_span_error_pct = {abs(share):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, mismatch.NetlistError) as failure:
        print(f"comparator mismatch bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
