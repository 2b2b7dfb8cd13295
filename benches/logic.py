#!/usr/bin/env python3
import argparse
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "logic"
sys.path[:0] = [str(ROOT), str(BENCH)]

import logic_measure as measure  # noqa: E402
from cocotb_tools.runner import get_runner  # noqa: E402
from model.plant import Plant, PlantError, cells_digest  # noqa: E402

TOP = "logic_tb"
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)\s*$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def groups(names, count):
    """Cases split into `count` runs of about equal length, the long cases spread first."""
    weights = {"drift_": 12, "beat": 3, "registers": 6, "forced_slip": 4, "override_lock": 4, "unreachable": 2}
    order = sorted(names, key=lambda name: -next((w for k, w in weights.items() if name.startswith(k)), 2))
    runs = [[] for _ in range(count)]
    loads = [0] * count
    for name in order:
        index = loads.index(min(loads))
        runs[index].append(name)
        loads[index] += next((w for k, w in weights.items() if name.startswith(k)), 2)
    return [run for run in runs if run]


def build(work, logic):
    sources = sorted(logic.glob("*.sv"))
    if not any(source.name == "pll_ctrl.sv" for source in sources):
        raise BenchError(f"no pll_ctrl.sv in {logic}")
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources + [BENCH / "logic_tb.sv"], hdl_toplevel=TOP, build_dir=work / "sim",
                     timescale=("1ns", "1ps"), always=True, log_file=work / "build.log")
    except (RuntimeError, SystemExit) as failure:
        raise BenchError(f"compile failed ({failure}), see {work / 'build.log'}") from None


def simulate(work, index, names, plants, traces):
    folder = work / f"run{index}"
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.jsonl"
    results.unlink(missing_ok=True)
    pattern = "|".join(re.escape(name) for name in names)
    environment = {"LOGIC_RESULTS": str(results), "LOGIC_PLANTS": str(plants)}
    if traces:
        environment["LOGIC_TRACES"] = str(work / "traces")
    runner = get_runner("icarus")
    try:
        runner.test(test_module="cases", hdl_toplevel=TOP, hdl_toplevel_lang="verilog", build_dir=work / "sim", test_dir=folder,
                    test_filter=rf"^cases\.case/name=({pattern})$", seed=0, log_file=folder / "sim.log",
                    extra_env=environment)
    except (RuntimeError, SystemExit):
        pass
    return measure.read_results(results) if results.exists() else {}


def plant_cells(plants):
    """Result of the check that every plant was fitted from the leaf cells in the tree."""
    try:
        tree = cells_digest(ROOT)
    except (PlantError, OSError) as failure:
        return {"case": "plant_cells", "passed": False, "reason": f"no digest of the tree's cells ({failure})",
                "figures": {}}
    stale = []
    for corner in measure.CORNERS:
        try:
            digest = Plant.from_toml(plants / f"plant_{corner}.toml").cells_digest
        except (PlantError, OSError) as failure:
            stale.append(f"{corner} unreadable ({failure})")
            continue
        if digest != tree:
            stale.append(f"{corner} fitted from cells {digest[:12]}")
    reason = f"{', '.join(stale)}, the tree's cells are {tree[:12]}" if stale else f"cells {tree[:12]}"
    return {"case": "plant_cells", "passed": not stale, "reason": reason, "figures": {"stale": len(stale)}}


def reset_test(work):
    script = BENCH / "reset_test.py"
    if not script.exists():
        raise BenchError("tests/logic/reset_test.py is missing")
    folder = work / "reset"
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(script)], cwd=ROOT, env=environment, capture_output=True, text=True)
    (folder / "reset.log").write_text(done.stdout + done.stderr)
    found = UNKNOWN.findall(done.stdout)
    if len(found) != 1:
        raise BenchError(f"reset test printed no unknown_outputs line (exit {done.returncode}), "
                         f"see {folder / 'reset.log'}")
    return int(found[0]), done.returncode


def main():
    parser = argparse.ArgumentParser(description="Self-checking pll_ctrl bench with the loop model, and the reset test.")
    parser.add_argument("--cases", help="comma-separated case names (all by default)")
    parser.add_argument("--traces", action="store_true", help="write each case's cycles to traces/NAME.csv")
    parser.add_argument("--runs", type=int, default=2, help="simulator processes in parallel")
    parser.add_argument("--logic", default=str(ROOT / "logic"), help="folder of the SystemVerilog sources")
    parser.add_argument("--plants", default=str(ROOT / "tests" / "cases"), help="folder of plant_<corner>.toml")
    arguments = parser.parse_args()

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    names = measure.case_names()
    if arguments.cases:
        wanted = arguments.cases.split(",")
        unknown = [name for name in wanted if name not in names]
        if unknown:
            parser.error(f"unknown cases {', '.join(unknown)}")
        names = [name for name in names if name in wanted]
    plants = Path(arguments.plants).resolve()
    missing = [corner for corner in measure.CORNERS if not (plants / f"plant_{corner}.toml").exists()]
    if missing:
        print(f"error: no plant for {', '.join(missing)} in {plants}", file=sys.stderr)
        return 1

    started = time.monotonic()
    try:
        build(work, Path(arguments.logic).resolve())
    except BenchError as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1

    runs = groups(names, max(1, arguments.runs))
    with ThreadPoolExecutor(len(runs)) as pool:
        found = list(pool.map(lambda item: simulate(work, item[0], item[1], plants, arguments.traces), enumerate(runs)))
    results = {}
    for part in found:
        results.update(part)

    broken = [name for name in names if name not in results]
    for name in broken:
        results[name] = {"case": name, "passed": False, "reason": "no result, the case crashed", "figures": {}}

    # plants fitted from other cells judge the logic on a plant the cells no longer give
    results["plant_cells"] = plant_cells(plants)
    names = ["plant_cells"] + names
    lines, failures, flagged = measure.summary(results, names)
    for line in lines:
        print(line)
    print(f"failures = {failures}")
    print(f"unreachable_flagged = {flagged}")

    status = 0
    if broken:
        print(f"error: {len(broken)} cases left no result, see {work}/run*/sim.log", file=sys.stderr)
        status = 1
    if not arguments.cases:
        try:
            unknown, code = reset_test(work)
            print(f"unknown_outputs = {unknown}")
            if code != 0 and unknown == 0:
                print(f"error: reset test exited {code}", file=sys.stderr)
                status = 1
        except BenchError as failure:
            print(f"error: {failure}", file=sys.stderr)
            status = 1

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"run time {time.monotonic() - started:.0f} s, simulator cpu {children.ru_utime + children.ru_stime:.0f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())
