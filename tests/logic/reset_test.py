#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().with_name("reset_tb.sv")
RESULT = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)
SAMPLES = re.compile(r"^reset_samples = (\d+)$", re.MULTILINE)


class ResetTestError(RuntimeError):
    pass


def run(folder, force_unknown=False):
    """Compile pll_ctrl with the reset testbench in Icarus and return the unknown output count and the samples."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        raise ResetTestError("iverilog and vvp must be on the PATH")
    sources = sorted(str(p) for p in (ROOT / "logic").glob("*.sv"))
    if not any(s.endswith("pll_ctrl.sv") for s in sources):
        raise ResetTestError("logic/pll_ctrl.sv is missing")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    build = subprocess.run([iverilog, "-g2012", "-o", str(image), "-s", "reset_tb", str(BENCH), *sources],
                           capture_output=True, text=True)
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise ResetTestError(f"iverilog failed:\n{build.stderr[-3000:]}")

    command = [vvp, "-n", str(image)] + (["+force_unknown"] if force_unknown else [])
    try:
        simulation = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired as failure:
        raise ResetTestError("vvp did not finish within 600 s") from failure
    (folder / "vvp.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        raise ResetTestError(f"vvp exited with {simulation.returncode}:\n{simulation.stderr[-3000:]}")
    result, samples = RESULT.search(simulation.stdout), SAMPLES.search(simulation.stdout)
    if not result or not samples:
        raise ResetTestError("no unknown_outputs or reset_samples line in the simulation output")
    if int(samples.group(1)) == 0:
        raise ResetTestError("the testbench sampled no outputs")
    return int(result.group(1)), int(samples.group(1))


def main():
    parser = argparse.ArgumentParser(description="pll_ctrl outputs through resets of several lengths, in Icarus")
    parser.add_argument("folder", nargs="?", type=Path, help="build folder (default $SIGNOFF_DIR, else build/logic/reset)")
    parser.add_argument("--force-unknown", action="store_true", help="force one output to X, to show that the test fails")
    args = parser.parse_args()
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "reset")
    try:
        unknown, samples = run(folder.resolve(), args.force_unknown)
    except (ResetTestError, OSError) as failure:
        print(f"reset test failed: {failure}", file=sys.stderr)
        return 1
    print(f"reset_samples = {samples}")
    print(f"unknown_outputs = {unknown}")
    return 1 if unknown else 0


if __name__ == "__main__":
    sys.exit(main())
