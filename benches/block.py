import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from pll import ngspice  # noqa: E402

MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def corners():
    limits = tomllib.loads((ROOT / "signoff/pll.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def header(corner):
    lines = [f"* {corner['name']}", f".include {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/ngspice/{MODELS[corner['process']]}",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Run a block bench at one corner of the locked limits, with the cells it names.")
    parser.add_argument("name")
    parser.add_argument("corner")
    parser.add_argument("--cells", required=True, help="comma-separated cell names")
    parser.add_argument("--deck", help="a plain deck that includes header.spice and cells.spice")
    parser.add_argument("--command", help="a command that reads SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR")
    arguments = parser.parse_args()
    if bool(arguments.deck) == bool(arguments.command):
        parser.error("give either --deck or --command")

    folder = ROOT / "build/benches" / arguments.name / arguments.corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corners()[arguments.corner]))
    (folder / "cells.spice").write_text("\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in arguments.cells.split(",")))

    if arguments.deck:
        log = ngspice.run((ROOT / arguments.deck).read_text(), folder, arguments.name)
        print("\n".join(line for line in log.splitlines() if " = " in line and not line.startswith(("Warning", "Note"))))
        return
    environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                       SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=arguments.corner)
    sys.exit(subprocess.run(arguments.command, shell=True, cwd=ROOT, env=environment).returncode)


if __name__ == "__main__":
    main()
