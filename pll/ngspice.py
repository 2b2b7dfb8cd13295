import os
import re
import subprocess
import threading
from pathlib import Path

from pll import slots

START_UP = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=15
osdi {pdk}/asap7/models/osdi/bsimcmg.osdi
"""

FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                     r"no such vector|unable to open|undefined parameter|could not find")


class SimulationError(RuntimeError):
    pass


def corner_files():
    """The header and cell netlist served for this corner, as paths."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set; run through the sign-off command or a make target") from None


def header_value(header, name):
    match = re.search(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)", Path(header).read_text())
    if not match:
        raise SimulationError(f"{header} has no .param {name}")
    return float(match[1])


def run(deck_text, folder, name, timeout=3600):
    """Run one deck in batch mode in its own folder and return the log text."""
    return run_timed(deck_text, folder, name, timeout)[0]


def measures(log):
    """Values printed by .meas or echo lines as 'name = number'."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)", log):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    return found


def run_timed(deck_text, folder, name, timeout=3600):
    """As run, and the CPU seconds of this ngspice process alone, which stay apart from other runs at once."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(START_UP.format(pdk=os.environ.get("PDK_ROOT", "/opt/pdk")))
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    log_path = folder / f"{name}.log"

    # runs wait for a machine-wide slot, so runnable ngspice processes never outnumber the cores
    with slots.slot(), open(log_path, "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=environment, stdout=log_file,
                                   stderr=subprocess.STDOUT, text=True)
        expired = threading.Event()

        def stop():
            expired.set()
            process.kill()

        timer = threading.Timer(timeout, stop)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    log = log_path.read_text()
    if expired.is_set():
        raise SimulationError(f"ngspice on {deck} ran over {timeout} s")
    if process.returncode != 0 or FAILURE.search(log):
        found = FAILURE.search(log)
        raise SimulationError(f"ngspice failed on {deck}: {found[0] if found else 'exit ' + str(process.returncode)}")
    return log, usage.ru_utime + usage.ru_stime
