import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
from pll import measure, ngspice  # noqa: E402
from loop import FREF, RING_PATTERN, TREF, Corner, Phases  # noqa: E402

RATIOS = (14, 15, 16, 17, 18)

# the ring starts from a fixed pattern at t = 0, so a reference delay of its own for each ratio makes the
# reference arrive at a different phase of the ring in every run
REFERENCE_DELAY = {14: 2.500e-9, 15: 2.561e-9, 16: 2.627e-9, 17: 2.693e-9, 18: 2.729e-9}

# reset is let go half a reference period before an edge, the first such instant after the lead, which may
# come before the first reference edge; the first count's anchor is the snapshot 1.5 periods later, so the
# ring has run at band 0 with the preset held for at least 6 ns by then
LEAD = 0.3e-9
POWER_UP = 30e-9

# steps a cycle of the fastest ring that the run meets, band 0 at the corner, found by a short probe run;
# 100 put the band-0 frequency within 0.05% of its value at 200 (finder-step-convergence)
STEPS_PER_RING_CYCLE = 100
CYCLE_LIMIT = 12

# a finder run fails when its own band-0 ring got fewer steps a cycle than this share of the aim
LEAST_DENSITY = 0.98

# band-0 probe: the core as the logic holds it in reset, the ring let go from its pattern and read from
# 0.5 ns; at 4.4 ps it stopped with "timestep too small" at tt, so it keeps 100 steps of a 4.5 GHz cycle
PROBE_STEP = 1 / (4.5e9 * 100)
PROBE_FROM = 0.5e-9
PROBE_UNTIL = 2.2e-9
PROBE_PERIODS = 6

# fine control held by the power-up run at the level of the preset source
PRESET_SHARE = 0.5

# frequency of the written band, read once the band has landed on the ring's lines and its switches have
# settled, and before the coarse loop steers; the sampler and pump act from the preset's release, so vctrl is
# printed over the same window
BAND_SETTLE = 1.0e-9
READ_PERIODS = 8
# the band reaches the ring's lines through the logic's output stage and the band drivers (32 to 53 ps over
# the corners), and must land within this of the preset's fall
LANDING = 0.2e-9
AFTER_WRITE = LANDING + BAND_SETTLE + 2.5e-9

# the preset falls this long after the reference edge that writes the band, through the bridges and drivers
WRITE_LATENCY = 0.2e-9

# the step convergence check reads the ring at band 0 from this instant to the end of a short run
CHECK_FROM = 2e-9
CHECK_PERIODS = 8

LOGIC_DELAY = 30e-12
BRIDGE_IN_DELAY = 5e-12
BRIDGE_OUT_EDGE = 20e-12

SENSE = ["ref_clk", "rst_n"] + [f"phase{k}" for k in range(7, -1, -1)] + [f"count{k}" for k in range(7, -1, -1)] + \
        ["above", "below"]
DRIVEN = [f"band{k}" for k in range(6, -1, -1)] + ["gain1", "gain0", "preset", "steer_up", "steer_dn", "tdc_en", "cnt_en"]

# the finder core has no window comparator, so its clock and rearm end unloaded beside the flags, and the
# logic sees above and below low
FLAGS = ["clk_cmp", "rearm", "locked", "cal_fail"]
UNDRIVEN = ["above", "below"]

RESET_LEVELS = {"preset": 1, "tdc_en": 1, "cnt_en": 1}

SIGNALS = {"ref_clk": "v(ref_clk)", "rst_n": "v(rst_n)", "preset": "v(preset)", "cal_fail": "v(cal_fail)",
           "ring_p": "v(xcore.p0)", "ring_n": "v(xcore.p4)", "vctrl": "v(xcore.vctrl)", "zero": "v(xcore.zero)",
           **{f"band{k}": f"v(band{k})" for k in range(7)},
           **{f"ring_band{k}": f"v(xcore.ring_band{k})" for k in range(7)}}


class FinderError(RuntimeError):
    pass


# measurements

def reset_release(t, rst_n, vdd):
    rising = measure.crossings(t, rst_n, vdd / 2, "rise")
    if len(rising) != 1:
        raise FinderError(f"reset is released {len(rising)} times in the run, once is expected")
    return float(rising[0])


def band_write(t, preset, vdd, release):
    """The instant the preset falls after reset release, which the logic drives on the edge that writes the band."""
    falling = measure.crossings(t, preset, vdd / 2, "fall")
    falling = falling[falling > release]
    if len(falling) == 0:
        raise FinderError("the preset is never released, so no band is written within the run")
    return float(falling[0])


def cycles_to_write(t, ref_clk, vdd, release, written):
    """Reference rising edges after reset release up to the one that wrote the band."""
    edges = measure.crossings(t, ref_clk, vdd / 2, "rise")
    if written <= release:
        raise FinderError("the band is written before reset is released")
    count = int(np.count_nonzero((edges > release) & (edges < written)))
    if count == 0:
        raise FinderError("no reference edge between reset release and the band write")
    return count


def band_code(t, band_bits, vdd, at):
    """Band code on the core's band inputs at one instant, band_bits from the least significant bit up."""
    if not t[0] <= at <= t[-1]:
        raise FinderError(f"the band is read at {at * 1e9:.3f} ns, outside the run")
    code = 0
    for k, values in enumerate(band_bits):
        level = float(np.interp(at, t, values))
        if abs(level - vdd / 2) < 0.3 * vdd:
            raise FinderError(f"band bit {k} sits at {level:.3f} V at {at * 1e9:.3f} ns, neither low nor high")
        code |= int(level > vdd / 2) << k
    return code


def band_landed(t, ring_bits, vdd, written):
    """The last mid-rail crossing of any of the ring's band lines from half a reference period before the write
    on, or the write itself when the written band leaves every line as it was."""
    crossed = [instant for values in ring_bits for edge in ("rise", "fall")
               for instant in measure.crossings(t, values, vdd / 2, edge) if instant > written - TREF / 2]
    return float(max(crossed, default=written))


def ring_frequency(t, ring_p, ring_n, start, periods):
    """Mean frequency over the first whole ring periods after start, from rising zero crossings of p - n."""
    rising = measure.crossings(t, np.asarray(ring_p) - np.asarray(ring_n), 0.0, "rise")
    rising = rising[rising >= start][:periods + 1]
    if len(rising) < periods + 1:
        raise FinderError(f"{len(rising) - 1 if len(rising) else 0} ring periods after {start * 1e9:.3f} ns, "
                          f"{periods} are needed")
    return periods / (rising[-1] - rising[0]), float(rising[0]), float(rising[-1])


def window_frequency(t, ring_p, ring_n, start, stop=None, least=CHECK_PERIODS):
    """Mean frequency over every whole ring period between start and stop (the run's end without one),
    from rising zero crossings of p - n."""
    rising = measure.crossings(t, np.asarray(ring_p) - np.asarray(ring_n), 0.0, "rise")
    rising = rising[(rising >= start) & (rising <= (t[-1] if stop is None else stop))]
    if len(rising) < least + 1:
        raise FinderError(f"{max(len(rising) - 1, 0)} ring periods after {start * 1e9:.3f} ns, "
                          f"at least {least} are needed")
    return (len(rising) - 1) / (rising[-1] - rising[0]), len(rising) - 1


def band_leaves_zero(t, band_bits, vdd, release):
    """The first instant after reset release at which any band bit rises, the end of the run at band 0."""
    rises = [measure.crossings(t, values, vdd / 2, "rise") for values in band_bits]
    rises = [instant for found in rises for instant in found if instant > release]
    if not rises:
        raise FinderError("the band never leaves 0 after reset release")
    return float(min(rises))


def step_for(hertz, steps):
    if not hertz > 0 or not steps > 0:
        raise FinderError(f"no step for {steps} steps a cycle of {hertz} Hz")
    return 1 / (hertz * steps)


def density(data, vdd, step):
    """The ring's frequency at band 0 from the probe's start of reading to the first band write of the run,
    its periods, and the steps that each of its cycles got."""
    t = data["time"]
    release = reset_release(t, data["rst_n"], vdd)
    leaves = band_leaves_zero(t, [data[f"ring_band{k}"] for k in range(7)], vdd, release)
    hertz, periods = window_frequency(t, data["ring_p"], data["ring_n"], PROBE_FROM, leaves)
    return hertz, periods, 1 / (hertz * step)


def band_error_pct(hertz, target):
    if not hertz > 0 or not target > 0:
        raise FinderError(f"frequency {hertz} Hz against a target of {target} Hz")
    return 100 * (hertz / target - 1)


def logged_words(log):
    """The two period counts that the logic printed, as {'finder_d0': n, 'finder_d127': n}."""
    found = {name: int(value) for name, value in re.findall(r"(?m)^(finder_d0|finder_d127) = (\d+)\s*$", log)}
    if set(found) != {"finder_d0", "finder_d127"}:
        raise FinderError(f"the logic printed {sorted(found) or 'no'} period counts, both D0 and D127 are needed")
    return found


def figures(data, vdd, ratio, log):
    """The finder's figures from one run's vectors and log, by name."""
    t = data["time"]
    target = ratio * FREF
    release = reset_release(t, data["rst_n"], vdd)
    written = band_write(t, data["preset"], vdd, release)
    cycles = cycles_to_write(t, data["ref_clk"], vdd, release, written)
    flagged = measure.crossings(t, data["cal_fail"], vdd / 2, "rise")
    if len(flagged):
        raise FinderError(f"the logic raised cal_fail at {flagged[0] * 1e9:.3f} ns for ratio {ratio}")
    landed = band_landed(t, [data[f"ring_band{k}"] for k in range(7)], vdd, written)
    if landed > written + LANDING:
        raise FinderError(f"the band lands on the ring {(landed - written) * 1e12:.0f} ps after the write, "
                          f"later than the {LANDING * 1e12:.0f} ps allowed for")
    code = band_code(t, [data[f"ring_band{k}"] for k in range(7)], vdd, landed + BAND_SETTLE)
    sent = band_code(t, [data[f"band{k}"] for k in range(7)], vdd, landed + BAND_SETTLE)
    if code != sent:
        raise FinderError(f"the ring's band lines carry {code} against {sent} from the logic")
    hertz, start, stop = ring_frequency(t, data["ring_p"], data["ring_n"], landed + BAND_SETTLE, READ_PERIODS)
    inside = (t >= start) & (t <= stop)
    before = t <= written
    words = logged_words(log)
    return {
        "band_error_pct": abs(band_error_pct(hertz, target)),
        "band_offset_pct": band_error_pct(hertz, target),
        "cycles": cycles,
        "band": code,
        "d0": words["finder_d0"],
        "d127": words["finder_d127"],
        "band_ghz": hertz / 1e9,
        "landed_ps": (landed - written) * 1e12,
        "read_from_ns": (start - written) * 1e9,
        "read_to_ns": (stop - written) * 1e9,
        "vctrl_preset_mv": 1e3 * float(data["vctrl"][before][-1]),
        "vctrl_read_mv": 1e3 * float(np.mean(data["vctrl"][inside])),
        "vctrl_swing_mv": 1e3 * float(np.ptp(data["vctrl"][inside])),
        "release_ns": release * 1e9,
        "write_ns": written * 1e9,
    }


# deck

CORE_PORTS = ("ref_in ref_clk band6 band5 band4 band3 band2 band1 band0 gain1 gain0 steer_up steer_dn preset tdc_en "
              "cnt_en clk_out phase7 phase6 phase5 phase4 phase3 phase2 phase1 phase0 "
              "count7 count6 count5 count4 count3 count2 count1 count0")
CORE_INSTANCE = f"Xcore vdd 0 {CORE_PORTS} finder_core"


def core_file(folder, corner=None):
    """The finder core, or with a corner its power-up form, where the fine control sits at the preset's level
    and the ring's nodes are held at the starting pattern while the ring's own devices stay in place."""
    core = (ROOT / "cells/finder_core.spice").read_text()
    if ".ends finder_core" not in core:
        raise FinderError("cells/finder_core.spice does not close finder_core")
    name = "finder_core.spice"
    if corner is not None:
        level = PRESET_SHARE * corner.vdd
        held = [f"Vheld_vctrl vctrl vss {level:.6g}", f"Vheld_zero zero vss {level:.6g}"]
        held += [f"Vheld_p{k} p{k} vss {value * corner.vdd:.6g}" for k, value in enumerate(RING_PATTERN)]
        core = core.replace(".ends finder_core", "\n".join(held) + "\n.ends finder_core")
        name = "finder_core_held.spice"
    path = Path(folder) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(core)
    return path


def power_up_deck(corner, core):
    """The held finder core as the logic holds it in reset: band 0, preset and both enables high, steering off."""
    vdd = corner.vdd
    tied = "\n".join(f"R{net} {'highsrc' if net in RESET_LEVELS else 'lowsrc'} {net} 1k" for net in DRIVEN)
    return f"""pll frequency finder power-up
.include {corner.header}
.include {corner.netlist}
.include {core}
.options method=trap

* the supply ramps over 1 ns, as in the loop bench's power-up
Vsupply vdd 0 pwl(0 0 1n {vdd})
Vhigh highsrc 0 pwl(0 0 1n {vdd})
Vlow lowsrc 0 0
Rref lowsrc ref_in 50
{tied}

{CORE_INSTANCE}
Cspine clk_out 0 100f

.control
tran 1p {POWER_UP:.6g} {POWER_UP - 10e-12:.6g} 5p uic
set filetype=ascii
write start.raw
.endc
.end
"""


def power_up(corner, folder):
    """Every node of the finder core at the end of its power-up, the ring's inner nodes included, so that the
    ring starts from its own state rather than from 0 V. The ring's nodes themselves start from the pattern."""
    folder = Path(folder)
    _, cpu = ngspice.run_timed(power_up_deck(corner, core_file(folder, corner)), folder, "start")
    state = {node: volts for node, volts in measure.last_point(folder / "start.raw").items()
             if (re.fullmatch(r"(n\.)?xcore\.[\w.#]+", node) and not re.fullmatch(r"xcore\.p\d", node))
             or re.fullmatch(r"ref_clk|clk_out|phase\d|count\d", node)}
    if "xcore.vctrl" not in state or not any(node.startswith("xcore.xring.") for node in state):
        raise FinderError(f"the power-up run in {folder} gave no vctrl or no inner node of the ring")
    return state, cpu


def probe_deck(corner, core, state):
    """The core at band 0 with the logic's reset levels held, started from its power-up with the ring let go."""
    vdd = corner.vdd
    tied = "\n".join(f"R{net} {'highsrc' if net in RESET_LEVELS else 'lowsrc'} {net} 1k" for net in DRIVEN)
    start = "\n".join(f".ic v({node})={volts:.6g}" for node, volts in state.items())
    pattern = " ".join(f"v(xcore.p{k})={level * vdd}" for k, level in enumerate(RING_PATTERN))
    return f"""pll frequency finder band-0 probe
.include {corner.header}
.include {corner.netlist}
.include {core}
.options method=trap xmu=0.49

Vsupply vdd 0 {vdd}
Vhigh highsrc 0 {vdd}
Vlow lowsrc 0 0
Rref lowsrc ref_in 50
{tied}

{CORE_INSTANCE}
Cspine clk_out 0 100f

{start}
.ic {pattern}
.control
save v(xcore.p0) v(xcore.p4)
tran {PROBE_STEP:.4g} {PROBE_UNTIL:.6g} 0 {PROBE_STEP:.4g}
wrdata probe.dat v(xcore.p0) v(xcore.p4)
.endc
.end
"""


def probe(corner, folder, state):
    """The ring's frequency at band 0 on the held core, and the probe's CPU seconds."""
    folder = Path(folder)
    _, cpu = ngspice.run_timed(probe_deck(corner, core_file(folder), state), folder, "probe")
    data = measure.read_wrdata(folder / "probe.dat", ["ring_p", "ring_n"])
    hertz, _ = window_frequency(data["time"], data["ring_p"], data["ring_n"], PROBE_FROM, least=PROBE_PERIODS)
    return hertz, cpu


def build_logic(ratio, folder):
    """pll_ctrl with the bench's wrapper, compiled for Icarus with the ratio strapped."""
    iverilog = shutil.which("iverilog")
    if not iverilog:
        raise FinderError("iverilog is not on the PATH")
    image = Path(folder) / "finder_ctrl.vvp"
    sources = [ROOT / "benches/finder_ctrl.sv"] + sorted((ROOT / "logic").glob("*.sv"))
    done = subprocess.run([iverilog, "-g2012", "-o", str(image), "-s", "finder_ctrl", f"-Pfinder_ctrl.RATIO={ratio}",
                           *map(str, sources)], capture_output=True, text=True)
    (Path(folder) / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.exists():
        raise FinderError(f"iverilog failed, see {folder}/iverilog.log")
    return image


def release_time(ref_delay):
    """Reset is let go midway between reference edges, the first such instant after the lead."""
    periods = np.ceil((LEAD - ref_delay) / TREF - 0.5)
    return ref_delay + (max(periods, -1) + 0.5) * TREF


def stop_time(ref_delay):
    """End of a run whose band is written on the last reference edge allowed, with the read window after it."""
    return release_time(ref_delay) + (CYCLE_LIMIT - 0.5) * TREF + WRITE_LATENCY + AFTER_WRITE


def deck(corner, ratio, ref_delay, image, core, state, stop, step):
    vdd = corner.vdd
    release = release_time(ref_delay)
    start = "\n".join(f".ic v({node})={volts:.6g}" for node, volts in state.items())
    levels = " ".join(f"v({net})={vdd} v({net}_logic)=0" if net in RESET_LEVELS else
                      f"v({net})=0 v({net}_logic)=0 v(xdrive_{net}.b)={vdd}" for net in DRIVEN)
    pattern = " ".join(f"v(xcore.p{k})={level * vdd}" for k, level in enumerate(RING_PATTERN))
    driven = "\n".join(
        (f"Xdrive_{net} vdd 0 {net}_logic {net} finder_inverter fins=8" if net in RESET_LEVELS else
         f"Xdrive_{net} vdd 0 {net}_logic {net} finder_driver inner=2 outer=8") + f"\nCw_{net}_logic {net}_logic 0 {{cwire}}\n"
        f"Cw_{net} {net} 0 {{cwire}}" for net in DRIVEN)
    received = "\n".join(f"Clogic_{net} {net} 0 {{0.3f*cscale}}\nCw_{net} {net} 0 {{cwire}}"
                         for net in SENSE if net != "rst_n")
    sense = " ".join(f"{net}_d" for net in SENSE)
    outputs = " ".join(f"{net}_d" for net in DRIVEN + FLAGS)
    return f"""pll frequency finder at ratio {ratio}
.include {corner.header}
.include {corner.netlist}
.include {core}
* xmu just under one half damps the trapezoidal ringing of ref_in, whose 50 ohm source and few fF settle
* within 0.1 ps; at ff the undamped ringing stopped the run with "timestep too small"
.options method=trap xmu=0.49

.subckt finder_driver vdd vss a y inner=1 outer=4
Np1 b a vdd vdd pmos_rvt l=20n nfin={{inner}} asej={{jarea(inner)}} adej={{jarea(inner)}} psej={{jperim(inner)}} pdej={{jperim(inner)}}
Nn1 b a vss vss nmos_rvt l=20n nfin={{inner}} asej={{jarea(inner)}} adej={{jarea(inner)}} psej={{jperim(inner)}} pdej={{jperim(inner)}}
Np2 y b vdd vdd pmos_rvt l=20n nfin={{outer}} asej={{jarea(outer)}} adej={{jarea(outer)}} psej={{jperim(outer)}} pdej={{jperim(outer)}}
Nn2 y b vss vss nmos_rvt l=20n nfin={{outer}} asej={{jarea(outer)}} adej={{jarea(outer)}} psej={{jperim(outer)}} pdej={{jperim(outer)}}
Cw_b b vss {{cwire}}
.ends finder_driver

.subckt finder_inverter vdd vss a y fins=8
Np y a vdd vdd pmos_rvt l=20n nfin={{fins}} asej={{jarea(fins)}} adej={{jarea(fins)}} psej={{jperim(fins)}} pdej={{jperim(fins)}}
Nn y a vss vss nmos_rvt l=20n nfin={{fins}} asej={{jarea(fins)}} adej={{jarea(fins)}} psej={{jperim(fins)}} pdej={{jperim(fins)}}
.ends finder_inverter

Vsupply vdd 0 {vdd}

* reference through 50 ohm
Vref refsrc 0 PULSE(0 {vdd} {ref_delay:.6g} 100p 100p {TREF / 2 - 100e-12:.6g} {TREF:.6g})
Rref refsrc ref_in 50
Cw_ref_in ref_in 0 {{cwire}}

* chip reset, let go between reference edges
Vrst rst_n 0 PWL(0 0 {release - 50e-12:.6g} 0 {release + 50e-12:.6g} {vdd})

* pll_ctrl on Icarus, its inputs sensed at mid-rail and its outputs through kit inverters
Asense [{' '.join(SENSE)}] [{sense}] finder_sense
.model finder_sense adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay={BRIDGE_IN_DELAY:.3g} fall_delay={BRIDGE_IN_DELAY:.3g}
Acontrol [{sense}] [{outputs}] finder_logic
.model finder_logic d_cosim simulation="ivlng" sim_args=["{image}"] delay={LOGIC_DELAY:.3g}
Adrive [{outputs}] [{' '.join(f"{net}_logic" for net in DRIVEN)} {' '.join(FLAGS)}] finder_drive
.model finder_drive dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise={BRIDGE_OUT_EDGE:.3g} t_fall={BRIDGE_OUT_EDGE:.3g}
{driven}
{chr(10).join(f"Rflag_{net} {net} 0 1meg" for net in FLAGS)}
{received}
Vlow lowsrc 0 0
{chr(10).join(f"R{net} lowsrc {net} 1k" for net in UNDRIVEN)}

{CORE_INSTANCE}
Cspine clk_out 0 100f

{start}
.ic {pattern}
.ic {levels}
* the run starts from an operating point held at these levels, not from them with uic, since the kit's
* devices have inner nodes that .ic cannot reach, and at 0 V they kick every node at t = 0
.control
save {' '.join(SIGNALS.values())}
tran {step:.6g} {stop:.6g} 0 {step:.6g}
wrdata run.dat {' '.join(SIGNALS.values())}
.endc
.end
"""


def simulate(corner, ratio, folder, stop, steps):
    """The run's vectors and log, the core started from its own power-up with the ring held still at band 0,
    and the step taken from the ring's frequency at band 0 in a probe from that power-up."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = build_logic(ratio, folder)
    state, cpu_power_up = power_up(corner, folder / "start")
    probed, cpu_probe = probe(corner, folder / "probe", state)
    step = step_for(probed, steps)
    text = deck(corner, ratio, REFERENCE_DELAY[ratio], image, core_file(folder), state, stop, step)
    log, cpu_run = ngspice.run_timed(text, folder, "finder", timeout=4 * 3600)
    costs = {"power_up": cpu_power_up, "probe": cpu_probe, "run": cpu_run}
    return measure.read_wrdata(folder / "run.dat", list(SIGNALS)), log, {"step": step, "probe_hz": probed, "cpu": costs}


def run(corner, ratio, folder, steps=STEPS_PER_RING_CYCLE):
    """One finder run: its figures and its log. The core starts from its own power-up with the ring held still
    at band 0, since it has no operating point of its own and a start from 0 V stops the solver."""
    data, log, taken = simulate(corner, ratio, folder, stop_time(REFERENCE_DELAY[ratio]), steps)
    found = figures(data, corner.vdd, ratio, log)
    hertz, _, per_cycle = density(data, corner.vdd, taken["step"])
    if per_cycle < LEAST_DENSITY * steps:
        raise FinderError(f"the ring ran {hertz / 1e9:.4f} GHz at band 0 against {taken['probe_hz'] / 1e9:.4f} GHz "
                          f"in the probe, so it got {per_cycle:.1f} steps a cycle against {steps}")
    found.update(step_ps=1e12 * taken["step"], probe_ghz=taken["probe_hz"] / 1e9, band0_ghz=hertz / 1e9,
                 steps_per_cycle=per_cycle, cpu=taken["cpu"])
    return found, log


def early_run(corner, ratio, folder, steps, until):
    """The ring's frequency at band 0 over the start of a finder run cut short at `until`, its periods and the step."""
    data, _, taken = simulate(corner, ratio, folder, until, steps)
    hertz, periods = window_frequency(data["time"], data["ring_p"], data["ring_n"], CHECK_FROM)
    return hertz, periods, taken


def ratio_of_run():
    # the sign-off command passes the ratio of an `at` row as a float (16.0)
    try:
        value = float(os.environ["SIGNOFF_RATIO"])
    except KeyError:
        raise FinderError("SIGNOFF_RATIO is not set; run through the sign-off command") from None
    except ValueError:
        value = float("nan")
    if not value.is_integer():
        raise FinderError(f"SIGNOFF_RATIO is {os.environ['SIGNOFF_RATIO']!r}, not a whole number")
    ratio = int(value)
    if ratio not in REFERENCE_DELAY:
        raise FinderError(f"ratio {ratio} has no reference delay; the finder bench covers {RATIOS}")
    return ratio


def report(found):
    return "\n".join([
        f"band_error_pct = {found['band_error_pct']:.3f}",
        f"band_offset_pct = {found['band_offset_pct']:.3f}",
        f"cycles = {found['cycles']}",
        f"band_code = {found['band']}",
        f"d0_eighths = {found['d0']}",
        f"d127_eighths = {found['d127']}",
        f"band_ghz = {found['band_ghz']:.5f}",
        f"landed_ps = {found['landed_ps']:.1f}",
        f"read_from_ns = {found['read_from_ns']:.3f}",
        f"read_to_ns = {found['read_to_ns']:.3f}",
        f"vctrl_preset_mv = {found['vctrl_preset_mv']:.1f}",
        f"vctrl_read_mv = {found['vctrl_read_mv']:.1f}",
        f"vctrl_swing_mv = {found['vctrl_swing_mv']:.1f}",
        f"step_ps = {found['step_ps']:.4f}",
        f"probe_ghz = {found['probe_ghz']:.5f}",
        f"band0_ghz = {found['band0_ghz']:.5f}",
        f"steps_per_cycle = {found['steps_per_cycle']:.1f}",
        *(f"cpu_{name}_s = {seconds:.0f}" for name, seconds in found["cpu"].items())])


def main():
    corner = Corner()
    ratio = ratio_of_run()
    phases = Phases()
    parser = argparse.ArgumentParser(description="Frequency finder on the transistor core at the ratio in SIGNOFF_RATIO.")
    parser.add_argument("--steps", type=int, default=STEPS_PER_RING_CYCLE, help="time steps a cycle of the ring at band 0")
    parser.add_argument("--until", type=float, help="end the run at this many ns and print the ring's frequency at band 0 "
                                                    "from 2 ns, for the step convergence check")
    arguments = parser.parse_args()
    steps = arguments.steps
    if arguments.until is not None:
        with phases("early"):
            try:
                hertz, periods, taken = early_run(corner, ratio, corner.folder / f"m{ratio}_s{steps}", steps,
                                                  arguments.until * 1e-9)
            except (FinderError, ValueError, ngspice.SimulationError) as failure:
                raise SystemExit(f"finder start at ratio {ratio}: {failure}") from None
        print(f"step_ps = {1e12 * taken['step']:.4f}")
        print(f"probe_ghz = {taken['probe_hz'] / 1e9:.5f}")
        print(f"band0_ghz = {hertz / 1e9:.6f}")
        print(f"band0_periods = {periods}")
        print("\n".join(f"cpu_{name}_s = {seconds:.0f}" for name, seconds in taken["cpu"].items()))
        print(phases.lines())
        return
    with phases("finder"):
        try:
            found, _ = run(corner, ratio, corner.folder / f"m{ratio}", steps)
        except (FinderError, ValueError, ngspice.SimulationError) as failure:
            raise SystemExit(f"finder at ratio {ratio}: {failure}") from None
    print(f"ratio = {ratio}")
    print(report(found))
    print(phases.lines())


if __name__ == "__main__":
    main()
