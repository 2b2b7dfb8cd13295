import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
import finder  # noqa: E402
from loop import Corner, Phases  # noqa: E402
from pll import mismatch, ngspice  # noqa: E402

SEEDS = tuple(range(5))
SIGMA = 0.015

# seeds run side by side, each one ngspice process at a time
WORKERS = 3


def ratio_of(seed):
    return finder.RATIOS[seed % len(finder.RATIOS)]


def worst(errors):
    """The seed with the largest band error, from {seed: band_error_pct}."""
    if not errors:
        raise finder.FinderError("no seed gave a band error")
    return max(errors.items(), key=lambda item: item[1])


def mismatched(corner, seed, folder):
    """The corner with its cell netlist carrying this seed's threshold offsets."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(mismatch.apply(Path(corner.netlist).read_text(), seed, sigma=SIGMA))
    return SimpleNamespace(header=corner.header, netlist=netlist, vdd=corner.vdd, name=corner.name, folder=folder)


def one_seed(corner, seed):
    folder = corner.folder / f"seed{seed}"
    found, _ = finder.run(mismatched(corner, seed, folder), ratio_of(seed), folder)
    return found


def main():
    corner = Corner()
    phases = Phases()
    results, failures = {}, {}

    def attempt(seed):
        try:
            results[seed] = one_seed(corner, seed)
        except (finder.FinderError, ValueError, ngspice.SimulationError, mismatch.NetlistError) as failure:
            failures[seed] = failure

    with phases("seeds"), ThreadPoolExecutor(WORKERS) as pool:
        list(pool.map(attempt, SEEDS))

    for seed in SEEDS:
        if seed in results:
            found = results[seed]
            print(f"seed{seed}_ratio = {ratio_of(seed)}")
            print(f"seed{seed}_band_error_pct = {found['band_error_pct']:.3f}")
            print(f"seed{seed}_band_code = {found['band']}")
            print(f"seed{seed}_cycles = {found['cycles']}")
            print(f"seed{seed}_steps_per_cycle = {found['steps_per_cycle']:.1f}")
            print(f"seed{seed}_cpu_s = {sum(found['cpu'].values()):.0f}")
    print(phases.lines())
    if failures:
        listing = "; ".join(f"seed {seed} at ratio {ratio_of(seed)}: {failure}" for seed, failure in sorted(failures.items()))
        raise SystemExit(f"finder mismatch run failed for {len(failures)} of {len(SEEDS)} seeds ({listing})")
    seed, error = worst({seed: found["band_error_pct"] for seed, found in results.items()})
    print(f"worst_seed = {seed}")
    print(f"band_error_pct = {error:.3f}")


if __name__ == "__main__":
    main()
