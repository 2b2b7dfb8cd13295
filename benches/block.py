import argparse
import math
import os
import re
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


NAME = re.compile(r"[A-Za-z_]\w*")


def override(text):
    """NAME=VALUE as a name and a finite number, for temp, vdd or a corner parameter."""
    if text.count("=") != 1:
        raise ValueError(f"override {text!r} is not NAME=VALUE")
    name, value = (part.strip() for part in text.split("="))
    if not NAME.fullmatch(name):
        raise ValueError(f"override {text!r} has no valid name")
    try:
        number = float(value)
    except ValueError:
        raise ValueError(f"override {text!r} has no number") from None
    if not math.isfinite(number):
        raise ValueError(f"override {text!r} is not finite")
    return name.lower(), number


def crossing(corner, overrides):
    """The corner with temp, vdd and parameters replaced, and its run folder name.

    The name follows the sign-off command's runs at a crossing (ss_temp_-40.0). A parameter the corner
    does not carry is refused, because a misspelt name would otherwise leave the corner unchanged.
    """
    moved = dict(corner, params=dict(corner.get("params", {})))
    name = corner["name"]
    seen = set()
    for text in overrides:
        key, value = override(text)
        if key in seen:
            raise ValueError(f"{key} is overridden twice")
        seen.add(key)
        if key in ("temp", "vdd"):
            moved[key] = value
        elif key in moved["params"]:
            moved["params"][key] = value
        else:
            raise ValueError(f"corner {name} has no parameter {key}")
        name += f"_{key}_{value}"
    return moved, name


def add_overrides(parser):
    parser.add_argument("--temp", help="temperature in degrees C, in place of the corner's")
    parser.add_argument("--vdd", help="supply in V, in place of the corner's")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="a corner parameter (rscale, cscale, cwire) in place of the corner's, repeatable")


def overrides_of(arguments):
    return ([f"temp={arguments.temp}"] * (arguments.temp is not None) + [f"vdd={arguments.vdd}"] * (arguments.vdd is not None)
            + list(arguments.param))


def header(corner):
    lines = [f"* {corner['name']}", f".include {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/ngspice/{MODELS[corner['process']]}",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    lines += [f".include {ROOT / 'cells/junction.spice'}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Run a block bench at one corner of the locked limits, with the cells it names.")
    parser.add_argument("name")
    parser.add_argument("corner")
    parser.add_argument("--cells", required=True, help="comma-separated cell names")
    parser.add_argument("--deck", help="a plain deck that includes header.spice and cells.spice")
    parser.add_argument("--command", help="a command that reads SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR")
    add_overrides(parser)
    arguments = parser.parse_args()
    if bool(arguments.deck) == bool(arguments.command):
        parser.error("give either --deck or --command")
    limits = corners()
    if arguments.corner not in limits:
        parser.error(f"unknown corner {arguments.corner}, the limits name {', '.join(limits)}")
    try:
        corner, run_name = crossing(limits[arguments.corner], overrides_of(arguments))
    except ValueError as failure:
        parser.error(str(failure))

    folder = ROOT / "build/benches" / arguments.name / run_name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner))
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
