#!/usr/bin/env python3
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import block  # noqa: E402
import sspd  # noqa: E402
from pll.ngspice import SimulationError, header_value, measures, run  # noqa: E402

FREF = 250e6
TREF = 1 / FREF
TEST_CHARGE_CYCLES = 20
STEP_UNIT = 1 / 64
CODES = (1, 16, 44, 64, 127)
CELLS = ("bias", "gm_pump", "loop_filter", "drift_step")
DIRECTIONS = {"up": 0.25, "dn": 0.75}
DISTURB_LEVEL = 0.5
LEAK_LEVELS = (0.25, 0.5, 0.75)
LEAK_CODES = (0, 127)

# the pulse rises at START and lasts one reference cycle; charge is summed from just before it until the
# summing nodes have returned to their rails
START = 2e-9
EDGE = 20e-12
CHARGE_WINDOW = (START - 0.5e-9, START + TREF + 1.5e-9)
SPLIT_AFTER = 0.3e-9
STOP = START + TREF + 2e-9
HOLD_OHM = "1Meg"
# every node gets this to ground, since the DAC's idle inner nodes are set by leakage alone and the
# operating point fails at ff and -40 C without it
RSHUNT = 1e9


def code_bits(code):
    if not 0 <= code < 128 or int(code) != code:
        raise ValueError(f"step size {code} is outside 0 to 127")
    return [(int(code) >> bit) & 1 for bit in range(6, -1, -1)]


def inverter(name, source, output):
    """A kit inverter driving one input from its own pwl source, so the input sees a real edge."""
    return (f"N{name}_p {output} {source} vdd vdd pmos_rvt l=20n nfin=2 asej={{jarea(2)}} adej={{jarea(2)}} psej={{jperim(2)}} pdej={{jperim(2)}}\n"
            f"N{name}_n {output} {source} 0 0 nmos_rvt l=20n nfin=2 asej={{jarea(2)}} adej={{jarea(2)}} psej={{jperim(2)}} pdej={{jperim(2)}}\n"
            f"Cw_{output} {output} 0 {{cwire}}")


def levels_pwl(points, vdd):
    """pwl of inverted logic levels (the inverter restores them) from (time, level) pairs."""
    values = [(0.0, 1 - points[0][1])]
    for time, level in points[1:]:
        values += [(time, values[-1][1]), (time + EDGE, 1 - level)]
    return "pwl(" + " ".join(f"{time:.6g} {level * vdd:.6g}" for time, level in values) + ")"


def step_deck(header, netlist, vdd, direction, code, level, code_changes=None):
    """One step pulse (or none, with code_changes) into the real filter, with the pump on the same nodes."""
    inputs = []
    pulse = [(0.0, 0), (START, 1), (START + TREF, 0)] if direction else [(0.0, 0)]
    for name in ("up", "dn"):
        points = pulse if name == direction else [(0.0, 0)]
        inputs.append(f"Vstep_{name} step_{name}_src 0 {levels_pwl(points, vdd)}")
        inputs.append(inverter(f"step_{name}_drive", f"step_{name}_src", f"step_{name}"))
    for bit, value in zip(range(6, -1, -1), code_bits(code)):
        points = [(0.0, value)] + [(time, code_bits(later)[6 - bit]) for time, later in (code_changes or [])]
        inputs.append(f"Vsize{bit} size{bit}_src 0 {levels_pwl(points, vdd)}")
        inputs.append(inverter(f"size{bit}_drive", f"size{bit}_src", f"step_size{bit}"))
    start, end = CHARGE_WINDOW
    after = START + TREF + SPLIT_AFTER
    return f"""drift step, {direction or 'no pulse'}, code {code}
.include {header}
.include {netlist}
.options method=trap rshunt={RSHUNT:g}

Vdd vdd 0 {{vdd}}
Xbias vdd 0 vbias bias
Cw_vbias vbias 0 {{cwire}}

* pulse and code from kit inverters
{chr(10).join(inputs)}

* the pump idles on the same nodes
Vlow low_src 0 0
Vmid mid_src 0 {{vdd/2}}
Rpump_pulse low_src pump_pulse 1k
Rpump_en low_src pump_en 1k
Rgain1 low_src gain1 1k
Rgain0 low_src gain0 1k
Rsteer_up low_src steer_up 1k
Rsteer_dn low_src steer_dn 1k
Rpreset low_src preset 1k
Rhold_p mid_src hold_p 1k
Rhold_n mid_src hold_n 1k
Xpump vdd 0 hold_p hold_n pump_pulse pump_en gain1 gain0 steer_up steer_dn preset vbias vctrl zero gm_pump

* starting level through a high resistance, and current probes between the cell and the filter
Vlevel level_src 0 {level * vdd:.6g}
Rlevel level_src zero {HOLD_OHM}
Xstep vdd 0 step_up step_dn step_size6 step_size5 step_size4 step_size3 step_size2 step_size1 step_size0
+ vbias vctrl_cell zero_cell drift_step
Vprobe_vctrl vctrl_cell vctrl 0
Vprobe_zero zero_cell zero 0
Xfilter vdd 0 vctrl zero loop_filter
Cw_vctrl vctrl 0 {{cwire}}
Cw_zero zero 0 {{cwire}}

.control
tran 2p {STOP:.6g}
meas tran charge_zero integ i(vprobe_zero) from={start:.6g} to={end:.6g}
meas tran charge_vctrl integ i(vprobe_vctrl) from={start:.6g} to={end:.6g}
meas tran zero_before find v(zero) at={START - 0.1e-9:.6g}
meas tran vctrl_before find v(vctrl) at={START - 0.1e-9:.6g}
meas tran zero_after find v(zero) at={after:.6g}
meas tran vctrl_after find v(vctrl) at={after:.6g}
meas tran vctrl_high max v(vctrl) from={start:.6g} to={STOP:.6g}
meas tran vctrl_low min v(vctrl) from={start:.6g} to={STOP:.6g}
.endc
.end
"""


def step_run(header, netlist, folder, vdd, direction, code, level, code_changes=None):
    name = f"{direction or 'off'}_code{code}"
    found = measures(run(step_deck(header, netlist, vdd, direction, code, level, code_changes), folder / name, name))
    wanted = ["charge_zero", "charge_vctrl", "zero_before", "vctrl_before", "zero_after", "vctrl_after",
              "vctrl_high", "vctrl_low"]
    missing = [key for key in wanted if key not in found]
    if missing:
        raise SimulationError(f"{name}: {', '.join(missing)} not printed")
    return {key: found[key] for key in wanted}


def leakage_deck(header, netlist, vdd):
    """Currents into vctrl and zero from the cell alone with the pulse off, held at each level and code."""
    lines = []
    for code in LEAK_CODES:
        for bit, value in zip(range(6, -1, -1), code_bits(code)):
            lines.append(f"alter Vsize{bit} dc = {value * vdd:.6g}")
        for level in LEAK_LEVELS:
            tag = f"code{code}_{round(level * 100)}"
            lines += [f"alter Vvctrl dc = {level * vdd:.6g}", f"alter Vzero dc = {level * vdd:.6g}", "op",
                      "let into_vctrl = i(Vvctrl)", "let into_zero = i(Vzero)",
                      f"echo leak_vctrl_{tag}_a = $&into_vctrl", f"echo leak_zero_{tag}_a = $&into_zero"]
    sizes = "\n".join(f"Vsize{bit} size{bit}_src 0 0\nRsize{bit} size{bit}_src step_size{bit} 1k" for bit in range(7))
    return f"""drift step leakage
.include {header}
.include {netlist}

Vdd vdd 0 {{vdd}}
Xbias vdd 0 vbias bias
Cw_vbias vbias 0 {{cwire}}
Vlow low_src 0 0
Rstep_up low_src step_up 1k
Rstep_dn low_src step_dn 1k
{sizes}
Vvctrl vctrl 0 0
Vzero zero 0 0
Xstep vdd 0 step_up step_dn step_size6 step_size5 step_size4 step_size3 step_size2 step_size1 step_size0
+ vbias vctrl zero drift_step

.control
{chr(10).join(lines)}
.endc
.end
"""


def leakage(header, netlist, folder, vdd):
    found = measures(run(leakage_deck(header, netlist, vdd), Path(folder) / "leakage", "leakage"))
    result = {}
    for code in LEAK_CODES:
        for level in LEAK_LEVELS:
            for node in ("vctrl", "zero"):
                name = f"leak_{node}_code{code}_{round(level * 100)}_a"
                if name not in found or not np.isfinite(found[name]):
                    raise SimulationError(f"leakage: {name} not printed")
                result[name] = found[name]
    return result


# figures

def test_charge(up_a, down_a, fref=FREF, cycles=TEST_CHARGE_CYCLES):
    """Charge of TEST_CHARGE cycles of steering at the mean of the up and down magnitudes."""
    up_a, down_a = float(up_a), float(down_a)
    if not (np.isfinite(up_a) and np.isfinite(down_a)) or up_a <= 0 or down_a >= 0:
        raise ValueError("steering up must source current and steering down must sink it")
    return (up_a - down_a) / 2 * cycles / fref


def step_figures(result, direction, code, unit_charge):
    """Charge, its ratio to code/64 test charges, and the split between zero and vctrl after the pulse.

    The split is the difference of the two nodes' moves, in percent of the move of zero."""
    if direction not in DIRECTIONS:
        raise ValueError(f"unknown step direction {direction!r}")
    if not 0 < code < 128 or unit_charge <= 0:
        raise ValueError("a step needs a code of 1 to 127 and a positive unit charge")
    keys = ("charge_zero", "charge_vctrl", "zero_before", "vctrl_before", "zero_after", "vctrl_after")
    missing = [key for key in keys if key not in result]
    if missing:
        raise ValueError(f"a step result lacks {', '.join(missing)}")
    if not all(np.isfinite([result[key] for key in keys])):
        raise ValueError("a step figure is not finite")
    charge = result["charge_zero"] + result["charge_vctrl"]
    sign = 1 if direction == "up" else -1
    if sign * charge <= 0:
        raise ValueError(f"a step {direction} moved charge the wrong way ({charge * 1e15:.3g} fC)")
    moved_zero = result["zero_after"] - result["zero_before"]
    moved_vctrl = result["vctrl_after"] - result["vctrl_before"]
    if sign * moved_zero <= 0:
        raise ValueError(f"a step {direction} moved zero the wrong way")
    return {"charge_fc": sign * charge * 1e15,
            "ratio": sign * charge / (code * unit_charge),
            "vctrl_share_pct": 100 * result["charge_vctrl"] / charge,
            "zero_mv": sign * moved_zero * 1e3,
            "vctrl_mv": sign * moved_vctrl * 1e3,
            "split_pct": 100 * (moved_vctrl - moved_zero) / moved_zero}


def worst_magnitude(values):
    """The value of greatest magnitude, sign kept."""
    values = np.asarray(values, float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to pick from")
    return float(values[np.argmax(np.abs(values))])


def served(corner, folder):
    limits = block.corners()
    if corner not in limits:
        raise ValueError(f"unknown corner {corner}, the limits name {', '.join(limits)}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(block.header(limits[corner]))
    netlist.write_text("\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS))
    return header, netlist


def bench_corner(corner, folder, workers):
    header, netlist = served(corner, folder)
    vdd = header_value(header, "vdd")
    steer = sspd.steering(header, netlist, folder)
    middle = steer["levels"].index(0.5)
    charge = test_charge(steer["up_a"][middle], steer["dn_a"][middle])
    unit = STEP_UNIT * charge
    leaks = leakage(header, netlist, folder, vdd)

    jobs = [(direction, code) for direction in DIRECTIONS for code in CODES]
    with ThreadPoolExecutor(workers) as pool:
        runs = {job: pool.submit(step_run, header, netlist, folder, vdd, job[0], job[1], DIRECTIONS[job[0]])
                for job in jobs}
        quiet = pool.submit(step_run, header, netlist, folder, vdd, None, 0, DISTURB_LEVEL,
                            [(START, 127), (START + TREF, 0)])
        results = {job: step_figures(future.result(), job[0], job[1], unit) for job, future in runs.items()}
        quiet = quiet.result()

    print(f"drift step bench, schematic, corner {corner}")
    print(f"test charge {charge * 1e15:.1f} fC, unit {unit * 1e15:.3f} fC")
    print("dir  code  charge fC  ratio   vctrl share %  zero mV  vctrl mV  split %")
    for (direction, code), f in results.items():
        print(f"{direction:>3}  {code:>4}  {f['charge_fc']:9.2f}  {f['ratio']:.4f}  {f['vctrl_share_pct']:13.3f}  "
              f"{f['zero_mv']:7.2f}  {f['vctrl_mv']:8.2f}  {f['split_pct']:+7.2f}")
    print(f"{corner}_test_charge_fc = {charge * 1e15:.5g}")
    for (direction, code), f in results.items():
        for key, value in f.items():
            print(f"{corner}_{direction}_code{code}_{key} = {value:.5g}")
    for direction in DIRECTIONS:
        print(f"{corner}_{direction}_split_worst_pct = "
              f"{worst_magnitude([results[(direction, code)]['split_pct'] for code in CODES]):.4g}")

    # a code change with the pulse off, as a share of the typical step
    disturb = quiet["charge_zero"] + quiet["charge_vctrl"]
    excursion = max(quiet["vctrl_high"] - quiet["vctrl_before"], quiet["vctrl_before"] - quiet["vctrl_low"])
    typical = results[("dn", 44)]["charge_fc"] * 1e-15
    print(f"{corner}_disturb_fc = {disturb * 1e15:.4g}")
    print(f"{corner}_disturb_peak_mv = {excursion * 1e3:.4g}")
    print(f"{corner}_disturb_pct_of_code44 = {100 * abs(disturb) / typical:.4g}")
    for name, value in leaks.items():
        print(f"{corner}_{name.removesuffix('_a')}_pa = {value * 1e12:.4g}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Charge bench of the drift-step source into the loop filter.")
    parser.add_argument("--corner", default="tt", help="a corner of the locked limits, or several separated by commas")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)
    corners = arguments.corner.split(",")
    results = {corner: bench_corner(corner, Path(arguments.out) / corner, arguments.workers) for corner in corners}

    # the ratio to the test charge is what the logic relies on, so its spread over corners is the figure
    if len(corners) > 1:
        worst = 0.0
        for direction in DIRECTIONS:
            for code in CODES:
                spread = sspd.spread_pct([results[corner][(direction, code)]["ratio"] for corner in corners])
                worst = max(worst, spread)
                print(f"{direction}_code{code}_ratio_spread_pct = {spread:.4g}")
        print(f"ratio_spread_pct = {worst:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as failure:
        print(f"drift step bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
