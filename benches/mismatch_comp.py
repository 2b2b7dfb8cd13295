#!/usr/bin/env python3
import argparse
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pll import mismatch  # noqa: E402
from pll.ngspice import SimulationError, corner_files, header_value, measures, run  # noqa: E402

DECK = ROOT / "benches/mismatch_comp.sp"
THRESHOLDS = {"25": 0.25, "75": 0.75, "30": 0.30, "70": 0.70}
HYSTERESIS = 0.05
# the deck's ramps span 10% of supply either side of each tap, and a threshold within two decisions of
# a ramp's start was already passed when the ramp began
SPAN = 0.1
EDGE_MV = 8.0


def thresholds(found, vdd):
    """Threshold errors against the ideal ladder taps and the hysteresis of each side, all in mV."""
    names = [f"threshold_{tag}_v" for tag in THRESHOLDS]
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"comparator run printed no {', '.join(missing)}")
    volts = {tag: found[f"threshold_{tag}_v"] for tag in THRESHOLDS}
    if not all(np.isfinite(list(volts.values()))) or not all(0 < value < vdd for value in volts.values()):
        raise ValueError(f"thresholds outside the supply: {volts}")
    result = {f"error_{tag}_mv": (volts[tag] - ratio * vdd) * 1e3 for tag, ratio in THRESHOLDS.items()}
    beyond = [tag for tag in THRESHOLDS if abs(result[f"error_{tag}_mv"]) > SPAN * vdd * 1e3 - EDGE_MV]
    if beyond:
        raise SimulationError(f"threshold {', '.join(beyond)}% lies beyond the ramp, over "
                              f"{SPAN * vdd * 1e3 - EDGE_MV:.0f} mV from its tap")
    result["hysteresis_low_mv"] = (volts["30"] - volts["25"]) * 1e3
    result["hysteresis_high_mv"] = (volts["75"] - volts["70"]) * 1e3
    return result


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Window comparator thresholds over fixed mismatch seeds.")
    parser.add_argument("--seeds", type=int, default=8, help="seeds 1 to N")
    parser.add_argument("--sigma", type=float, default=0.015, help="one-sigma threshold offset in V")
    parser.add_argument("--per-fin", action="store_true", help="sigma is that of one fin, scaled by area")
    arguments = parser.parse_args(argv)
    if arguments.seeds < 1 or arguments.sigma <= 0:
        parser.error("--seeds must be 1 or more and --sigma positive")

    header, netlist, folder = corner_files()
    vdd = header_value(header, "vdd")
    deck = DECK.read_text()
    cells = netlist.read_text()
    runs, failed = {}, []
    for seed in ["none"] + list(range(1, arguments.seeds + 1)):
        place = folder / f"seed_{seed}"
        place.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(header, place / "header.spice")
        drawn = cells if seed == "none" else mismatch.apply(cells, seed, arguments.sigma, arguments.per_fin)
        (place / "cells.spice").write_text(drawn)
        try:
            runs[seed] = thresholds(measures(run(deck, place, "thresholds")), vdd)
        except SimulationError as failure:
            # a seed whose offset leaves the ramp fails the bench, and the other seeds still run
            if seed == "none":
                raise
            print(f"seed {seed}: failed, {failure}", flush=True)
            failed.append(seed)
            continue
        print(f"seed {seed}: " + ", ".join(f"{key} {value:+.2f}" for key, value in runs[seed].items()), flush=True)

    nominal = runs.pop("none")
    for key, value in nominal.items():
        print(f"nominal_{key} = {value:.4g}")
    print(f"mismatch_seeds_failed = {len(failed)}")
    worst = summary(runs, vdd)
    for key, value in worst.items():
        print(f"mismatch_{key} = {value:.4g}")
    return 0 if worst["passed"] and not failed else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as failure:
        print(f"comparator mismatch bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
