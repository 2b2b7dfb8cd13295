#!/usr/bin/env python3
import argparse
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pll import mismatch  # noqa: E402
from pll.measure import crossings, read_wrdata  # noqa: E402
from pll.ngspice import SimulationError, corner_files, header_value, measures, run  # noqa: E402

DECK = ROOT / "benches/mismatch_comp.sp"
THRESHOLDS = {"25": 0.25, "75": 0.75, "30": 0.30, "70": 0.70}
# (low, high) tap of each rearm state of the deck
STATES = {0: ("25", "75"), 1: ("30", "70")}
RAMPS = ("low_ramp_start_s", "low_ramp_stop_s", "high_ramp_start_s", "high_ramp_stop_s")
VECTORS = ["clk_cmp", "x1.sense", "above", "below"]
HYSTERESIS = 0.05
SIGMA = 0.015
WORKERS = 2

# each ramp runs from 45 mV below its centre to 70 mV above, since the comparator's input lags the source
# by about 25 mV, and a threshold within two decisions of a ramp's start was already passed when it began
BELOW = 0.045
ABOVE = 0.070
EDGE_MV = 8.0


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


def ramp_thresholds(folder, log, vdd):
    """The four thresholds in V from the deck's ramps, with the other comparator's output held low."""
    found = measures(log)
    missing = [name for name in RAMPS if name not in found]
    if missing:
        raise SimulationError(f"comparator run printed no {', '.join(missing)}")
    low_start, low_stop, high_start, high_stop = (found[name] for name in RAMPS)
    volts = {}
    for state, (low, high) in STATES.items():
        path = Path(folder) / f"ramps_{state}.txt"
        if not path.exists():
            raise SimulationError(f"comparator run wrote no {path.name}")
        data = read_wrdata(path, VECTORS)
        t, clock, level = data["time"], data["clk_cmp"], data["x1.sense"]
        for output, start, stop in (("above", low_start, low_stop), ("below", high_start, high_stop)):
            inside = (t >= start) & (t <= stop)
            if np.any(data[output][inside] > vdd / 2):
                raise ValueError(f"{output} was asserted in rearm state {state} on the other comparator's ramp")
        volts[f"threshold_{low}_v"] = clocked_threshold(t, clock, level, data["below"], vdd, low_start, low_stop, False)
        volts[f"threshold_{high}_v"] = clocked_threshold(t, clock, level, data["above"], vdd, high_start, high_stop, True)
    return volts


def tap_centres(vdd):
    return {tag: ratio * vdd for tag, ratio in THRESHOLDS.items()}


def nominal_centres(nominal, vdd):
    """The nominal run's thresholds in V, about which the seeds' ramps are centred."""
    return {tag: ratio * vdd + nominal[f"error_{tag}_mv"] / 1e3 for tag, ratio in THRESHOLDS.items()}


def deck_text(template, centres):
    """The deck with its ramp span and the centre of each threshold's ramp in V."""
    if set(centres) != set(THRESHOLDS) or not all(np.isfinite(list(centres.values()))):
        raise ValueError(f"ramp centres must be finite values for {', '.join(THRESHOLDS)}: {centres}")
    text = template.replace("@below@", f"{BELOW:.6g}").replace("@above@", f"{ABOVE:.6g}")
    for tag, volts in centres.items():
        text = text.replace(f"@centre_{tag}@", f"{volts:.6f}")
    if "@" in text:
        raise ValueError("the comparator deck holds a field that was not filled")
    return text


def thresholds(found, vdd, centres=None):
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
    lowest, highest = -(BELOW * 1e3 - EDGE_MV), ABOVE * 1e3 - EDGE_MV
    beyond = [tag for tag in THRESHOLDS if not lowest <= (volts[tag] - centres[tag]) * 1e3 <= highest]
    if beyond:
        raise SimulationError(f"threshold {', '.join(beyond)}% lies beyond the ramp, outside {lowest:.0f} to "
                              f"{highest:.0f} mV from the ramp's centre")
    result["hysteresis_low_mv"] = (volts["30"] - volts["25"]) * 1e3
    result["hysteresis_high_mv"] = (volts["75"] - volts["70"]) * 1e3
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


def simulate(seed, cells, header, folder, template, vdd, centres):
    place = folder / ("nominal" if seed is None else f"seed_{seed}")
    place.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(header, place / "header.spice")
    drawn = cells if seed is None else mismatch.apply(cells, seed, SIGMA, per_fin=True)
    (place / "cells.spice").write_text(drawn)
    log = run(deck_text(template, centres), place, "thresholds")
    return thresholds(ramp_thresholds(place, log, vdd), vdd, centres)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Window comparator thresholds over fixed mismatch seeds.")
    parser.add_argument("--seeds", type=seed_list, default=list(range(8)), help="FIRST-LAST or a list (default 0-7)")
    arguments = parser.parse_args(argv)

    header, netlist, folder = corner_files()
    vdd = header_value(header, "vdd")
    template = DECK.read_text()
    cells = netlist.read_text()
    nominal = simulate(None, cells, header, folder, template, vdd, tap_centres(vdd))
    centres = nominal_centres(nominal, vdd)
    for key, value in nominal.items():
        print(f"nominal_{key} = {value:.4g}", flush=True)

    runs, failed = {}, {}

    def attempt(seed):
        try:
            runs[seed] = simulate(seed, cells, header, folder, template, vdd, centres)
        except (SimulationError, ValueError) as failure:
            failed[seed] = failure

    with ThreadPoolExecutor(WORKERS) as pool:
        list(pool.map(attempt, arguments.seeds))

    for seed in sorted(runs):
        print(f"seed {seed}: " + ", ".join(f"{tag}% {move:+.2f} mV" for tag, move in moves(runs[seed], nominal).items()))
    if failed:
        # a seed whose threshold left the ramp measured nothing, so the bench fails
        listing = "; ".join(f"seed {seed}: {failure}" for seed, failure in sorted(failed.items()))
        raise SimulationError(f"{len(failed)} of {len(arguments.seeds)} seeds failed ({listing})")

    for key, value in summary(runs, vdd).items():
        print(f"mismatch_{key} = {value:.4g}")
    offset, seed, tag = worst_offset(runs, nominal)
    print(f"threshold_offset_seed = {seed}")
    print(f"threshold_offset_tap_pct = {tag}")
    print(f"threshold_offset_mv = {abs(offset):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, mismatch.NetlistError) as failure:
        print(f"comparator mismatch bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
