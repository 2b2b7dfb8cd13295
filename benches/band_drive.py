#!/usr/bin/env python3
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import block  # noqa: E402
from pll.measure import crossings, read_wrdata  # noqa: E402
from pll.ngspice import SimulationError, corner_files, header_value, run  # noqa: E402

DECK = ROOT / "benches" / "band_drive.sp"
BITS = 7
CELLS = ("band_drive", "ring")

# codes in turn, each held this long; the carry both ways, then every bit together both ways
CODES = (63, 64, 63, 0, 127, 0)
HOLD = 2e-9
EDGE = 20e-12
SOURCE_OHMS = 100
LIMIT_PS = 10

# the sign-off corners and the two crossings
CROSSINGS = (("tt", ()), ("ss", ()), ("ff", ()), ("ss", ("temp=-40",)), ("ff", ("temp=125", "vdd=0.665")))


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4e} {v:.4g}" for t, v in points) + ")"


def sources(codes, vdd, hold=HOLD):
    lines = []
    for bit in range(BITS - 1, -1, -1):
        levels = [vdd * ((code >> bit) & 1) for code in codes]
        points = [(0.0, levels[0])]
        for number, (before, after) in enumerate(zip(levels, levels[1:]), 1):
            if before != after:
                points += [(number * hold, before), (number * hold + EDGE, after)]
        lines.append(f"Vband_in{bit} band_in{bit}_source 0 {pwl(points)}")
        lines.append(f"Rband_in{bit} band_in{bit}_source band_in{bit} {SOURCE_OHMS}")
    return "\n".join(lines)


def deck(header, netlist, wave, codes=CODES, hold=HOLD):
    vdd = header_value(header, "vdd")
    vectors = [f"v(band_in{k})" for k in range(BITS)] + [f"v(band{k})" for k in range(BITS)]
    return Template(DECK.read_text()).substitute(header=header, netlist=netlist, sources=sources(codes, vdd, hold),
                                                 stop=f"{len(codes) * hold:.4e}", wave=wave, vectors=" ".join(vectors))


# measurements

def transition_delays(t, inputs, outputs, vdd, codes, hold=HOLD):
    """Delay in s from each band input's mid-rail crossing to its output's, for every bit that changes at each
    change of code, as one dict a change (bit to delay). A bit that should change and does not, or one that
    should hold and crosses mid-rail, fails."""
    if len(inputs) != BITS or len(outputs) != BITS:
        raise ValueError(f"{BITS} band inputs and outputs are needed")
    found = []
    for number, (before, after) in enumerate(zip(codes, codes[1:]), 1):
        start, stop = number * hold, (number + 1) * hold
        delays = {}
        for bit in range(BITS):
            old, new = (before >> bit) & 1, (after >> bit) & 1
            edge = "rise" if new else "fall"
            inside = [times[(times >= start) & (times < stop)] for times in
                      (crossings(t, inputs[bit], vdd / 2, edge), crossings(t, outputs[bit], vdd / 2, edge),
                       crossings(t, outputs[bit], vdd / 2, "fall" if new else "rise"))]
            if old == new:
                if len(inside[1]) or len(inside[2]):
                    raise ValueError(f"band{bit} crosses mid-rail at the change from {before} to {after}, "
                                     "where it should hold")
                continue
            if len(inside[0]) != 1 or len(inside[1]) != 1 or len(inside[2]):
                raise ValueError(f"band{bit} does not make one clean {edge} at the change from {before} to {after}")
            delays[bit] = float(inside[1][0] - inside[0][0])
        found.append(delays)
    return found


def skew(delays):
    """Greatest spread of delays among the bits of any one change of code, and the longest delay, in s."""
    spreads = [max(change.values()) - min(change.values()) for change in delays if len(change) > 1]
    if not spreads:
        raise ValueError("no change of code moves two bits or more")
    return max(spreads), max(max(change.values()) for change in delays)


def measure(header, netlist, folder):
    folder = Path(folder)
    wave = "band_drive.txt"
    run(deck(header, netlist, wave), folder, "band_drive", timeout=1800)
    vdd = header_value(header, "vdd")
    names = [f"in{k}" for k in range(BITS)] + [f"out{k}" for k in range(BITS)]
    data = read_wrdata(folder / wave, names)
    delays = transition_delays(data["time"], [data[f"in{k}"] for k in range(BITS)],
                               [data[f"out{k}"] for k in range(BITS)], vdd, CODES)
    return delays, *skew(delays)


def report(delays, spread, longest, prefix=""):
    lines = []
    for (before, after), change in zip(zip(CODES, CODES[1:]), delays):
        if change:
            listed = " ".join(f"{1e12 * change[bit]:.1f}" for bit in sorted(change, reverse=True))
            lines.append(f"# {before} to {after}, delays of bits {max(change)} down (ps): {listed}")
    lines += [f"{prefix}skew_ps = {1e12 * spread:.2f}", f"{prefix}delay_ps = {1e12 * longest:.2f}"]
    return "\n".join(lines)


def every_crossing(workers):
    """The sign-off corners and both crossings, each in its own folder, up to `workers` at once."""
    limits = block.corners()

    def one(case):
        name, overrides = case
        corner, label = block.crossing(limits[name], list(overrides))
        folder = ROOT / "build/benches/band_drive" / label
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        netlist = folder / "cells.spice"
        header.write_text(block.header(corner))
        netlist.write_text("\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS))
        return label, measure(header, netlist, folder)

    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(one, CROSSINGS))
    worst = 0.0
    for label, (delays, spread, longest) in results:
        print(f"# {label}")
        print(report(delays, spread, longest, f"{label}_"))
        worst = max(worst, spread)
    print(f"skew_ps = {1e12 * worst:.2f}")
    return worst


def main():
    parser = argparse.ArgumentParser(description="Delay of each band driver into the running ring, and their skew.")
    parser.add_argument("--all", action="store_true", help="the sign-off corners and both crossings, not the served corner")
    parser.add_argument("--workers", type=int, default=3)
    arguments = parser.parse_args()
    if arguments.all:
        worst = every_crossing(arguments.workers)
    else:
        header, netlist, folder = corner_files()
        delays, worst, longest = measure(header, netlist, folder)
        print(report(delays, worst, longest))
    if worst > LIMIT_PS * 1e-12:
        print(f"band drivers skewed {1e12 * worst:.2f} ps against {LIMIT_PS} ps", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError, OSError) as failure:
        print(f"band drive bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
