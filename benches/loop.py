import dataclasses
import hashlib
import os
import re
import resource
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from pll import measure, ngspice  # noqa: E402

RATIO = 16
FREF = 250e6
TREF = 1 / FREF
TARGET = RATIO * FREF
STEP_PS = 30.0
WHOLE_CYCLES = 40
HOLD_CYCLES = 20
STEPS_PER_RING_CYCLE = 200
GAIN = 1
POWER_UP = 30e-9
WORKERS = 2
RING_PATTERN = [0, 0, 1, 1, 1, 1, 0, 0]

# whole-core runs start with the ring running from the last point of its own run, and at ff it settles into the
# core's loads with a time constant near 0.8 ns from a first period 40% long, so the first reference edge waits
# 4.5 ns and the ring's own run settles for 6 ns
LEAD = 4.5e-9

RING_SETTLE = 6e-9
RVCTRL = 1e3
RING_NODES = [f"p{k}" for k in range(8)]
TABLE_POINTS = 128
RING_WINDOW = 2e-9
BAND_PROBES = (32, 96)
LOCK_TOLERANCE = 5e-5
LOCK_ACCEPT = 5e-4

PHASE_POINTS = 6

# two-run arrangement: a settling run on the behavioural core, then the whole core on transistors from its final
# state; both stop three quarters into a reference period, where every block is quiet. At 50 and 60 steps a ring
# cycle the behavioural runs stop with timestep too small at the comparator's clock and the reference edges
SETTLE_CYCLES = 40
SETTLE_STEPS = 100
TRANSISTOR_CYCLES = 24
TRANSISTOR_STEPS = 200
HANDOVER = 0.75
RESTART_LEAD = 4e-9
RELEASE = 3e-9
BEHAVIOURAL_LEAD = 1.5e-9

# the behavioural core's quiet current into vctrl settles over about 8 ns from the power-up's state (500 to
# 118 nA at tt), so a first run with vctrl held settles it for four reference cycles, and the held runs and the
# settling run start from its end, 0.6 of a period past an edge, where the reference has fallen; the held runs
# take the charge over a whole reference period, so that the quiet current counts as it does in the loop
PRESETTLE_CYCLES = 4
PRESETTLE_END = 0.6

# the core run's record holds at least five rising crossings of a 4 GHz ring whatever its phase
CORE_RECORD = 1.6e-9

# one lock-check wake-up of the flops and counter inside the hold window, as pll_ctrl raises the enables for
# five reference cycles after its clock edge
WAKE_EDGES = (8, 13)
WAKE_AFTER = 0.1e-9
HELD_LENGTH = 0.65 * TREF

# the charge of a cycle runs from just before the track pulse; the first nanosecond of a run is kept out of it,
# since inner nodes settling there carry charge through the held source
CHARGE_FROM = 0.25e-9
FULL_WINDOW = TREF - CHARGE_FROM

# the sampler and pump carry part of a cycle's charge over from the cycle before, so the first cycle after the
# presettle, whose reference phase differs, read 0.46 fC less than the third at ss and 0.23 fC more at tt, which
# moved the loop 4 ps off the locked phase at ss; the held runs read the third cycle, within 0.01 fC of the fourth
HELD_INSTANT = 2
FULL_LENGTH = (HELD_INSTANT + 1.05) * TREF
CHARGE_WINDOW = 0.5 * TREF
QUIET_START = 1e-9
NARROW_PS = 6.0
NARROW_ROUNDS = 4
CORE_TOLERANCE = 1e-3
FREQUENCY_PERIODS = 4

# the slow tail of the step response, after the fast part has died away
TAIL_FROM = 10

# phase is read on the ring nodes, since the sampler's kickback bends the tap edges it samples
LOOP_SIGNALS = {"track": "v(xcore.track)", "ring_p": "v(xcore.p0)", "ring_n": "v(xcore.p4)",
                "clk_out": "v(clk_out)", "supply": "i(vsupply)", "vctrl": "v(xcore.vctrl)", "zero": "v(xcore.zero)"}
SETTLE_SIGNALS = {"track": "v(xcore.track)", "ring_p": "v(xcore.p0)", "ring_n": "v(xcore.p4)",
                  "vctrl": "v(xcore.vctrl)", "zero": "v(xcore.zero)"}
HELD_SIGNALS = {"track": "v(xcore.track)", "ring_p": "v(xcore.p0)", "ring_n": "v(xcore.p4)",
                "pump": "i(v.xcore.vheld_vctrl)", "pump_pulse": "v(xcore.pump_pulse)"}

# pll_core after the supplies, in port order
CORE_INSTANCE = """Xcore vdd 0 ref_in band6 band5 band4 band3 band2 band1 band0 gain1 gain0 pump_en steer_up steer_dn preset
+ tdc_en cnt_en clk_cmp rearm trip_low clk_out above below phase7 phase6 phase5 phase4 phase3 phase2 phase1 phase0
+ count7 count6 count5 count4 count3 count2 count1 count0 step_up step_dn step_size6 step_size5 step_size4
+ step_size3 step_size2 step_size1 step_size0 pll_core"""

# nets and blocks that the ring runs share with the core
SHARED_NETS = ({f"p{k}" for k in range(8)} | {f"tdc{k}" for k in range(8)} | {f"ring_band{k}" for k in range(7)}
               | {"tap_p", "tap_n", "out_clk"})
SHARED_BLOCKS = ("xring.", "xtaps.", "xoutbuf.", "xband.")


class Corner:
    def __init__(self):
        self.header, self.netlist, self.folder = ngspice.corner_files()
        self.vdd = ngspice.header_value(self.header, "vdd")
        self.name = os.environ.get("SIGNOFF_CORNER", "?")


class Phases:
    """CPU of the ngspice runs and of this process, and wall time, for each phase of the bench."""

    def __init__(self):
        self.began = time.monotonic(), cpu_seconds()
        self.cpu, self.wall = {}, {}

    @contextmanager
    def __call__(self, name):
        wall, cpu = time.monotonic(), cpu_seconds()
        try:
            yield
        finally:
            self.wall[name] = time.monotonic() - wall
            self.cpu[name] = cpu_seconds() - cpu

    def lines(self):
        found = [f"cpu_{name}_s = {self.cpu[name]:.0f}\nwall_{name}_s = {self.wall[name]:.0f}" for name in self.cpu]
        wall, cpu = time.monotonic() - self.began[0], cpu_seconds() - self.began[1]
        return "\n".join(found + [f"cpu_seconds = {cpu:.0f}", f"wall_seconds = {wall:.0f}"])


def cpu_seconds():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def wrapped(seconds):
    period = 1 / TARGET
    return seconds - period * np.floor(seconds / period)


def reference_shift(known_shift, known_error_ps, wanted_error_ps):
    """Reference delay that turns a run's timing error into the wanted one, within one ring period.

    A later reference moves the sampling instant towards the ring crossing, so the error falls by the delay."""
    return wrapped(known_shift + (known_error_ps - wanted_error_ps) * 1e-12)


def reference_shifts(held, targets, period_ps):
    """Reference delays for runs at the wanted errors, from the held run nearest the first, or from none."""
    if not held:
        return [wrapped(-target * 1e-12) for target in targets]
    base = min(held, key=lambda run: abs(near(run["error_ps"], targets[0], period_ps) - targets[0]))
    return [reference_shift(base["shift"], near(base["error_ps"], target, period_ps), target) for target in targets]


# decks

def core_file(corner, mode, vctrl, folder):
    """pll_core as it stands for one kind of run (whole, with vctrl and zero held, or with the ring held still too),
    written into the run's own folder."""
    core = (ROOT / "cells/pll_core.spice").read_text()
    held = f"Vheld_vctrl vctrl vss {vctrl}\nVheld_zero zero vss {vctrl}\n"
    if mode == "still":
        still = "\n".join(f"Vheld{k} p{k} vss {level * corner.vdd}" for k, level in enumerate(RING_PATTERN))
        core = "\n".join(held + still if line.startswith("Xring ") else line for line in core.split("\n"))
    elif mode == "held":
        core = core.replace(".ends pll_core", held + ".ends pll_core")
    return write_core(core, folder)


def control_sources(corner, band, gain):
    """Band and gain bits through 1 kohm, each net starting at its level, since the band switches' gates would
    otherwise charge through the source resistance for about a nanosecond."""
    lines = []
    for name, value, width in (("band", band, 7), ("gain", gain, 2)):
        for k, level in enumerate(bits(value, width)):
            net = f"{name}{width - 1 - k}"
            lines += [f"V{net} {net}src 0 {level * corner.vdd}", f"R{net} {net}src {net} 1k",
                      f".ic v({net})={level * corner.vdd}"]
    return "\n".join(lines)


def ring_deck(corner, band, vctrl, stop):
    """The ring with the loads it drives in the core: taps, output buffer into the spine, the sampler held off,
    the flop inputs, and the loop filter on vctrl."""
    vdd = corner.vdd
    step = 1 / TARGET / STEPS_PER_RING_CYCLE
    pattern = " ".join(f"v(p{k})={level * vdd}" for k, level in enumerate(RING_PATTERN))
    lines = " ".join(f"v(ring_band{6 - k})={level * vdd}" for k, level in enumerate(bits(band, 7)))
    wires = " ".join(sorted(SHARED_NETS | {"vctrl", "zero", "track", "track_b", "hold_p", "hold_n"}))
    return f"""pll ring with its loads
.include {corner.header}
.include {corner.netlist}
.options method=trap

Vsupply vdd 0 {vdd}

* band and fine control through their source resistances
{control_sources(corner, band, 0)}
Vvctrl vctrlsrc 0 {vctrl}
Rvctrl vctrlsrc vctrl {RVCTRL:g}
Xfilter vdd 0 vctrl zero loop_filter

Xband vdd 0 band6 band5 band4 band3 band2 band1 band0
+ ring_band6 ring_band5 ring_band4 ring_band3 ring_band2 ring_band1 ring_band0 band_drive
Xring vdd 0 vctrl ring_band6 ring_band5 ring_band4 ring_band3 ring_band2 ring_band1 ring_band0 p0 p1 p2 p3 p4 p5 p6 p7 ring
Xtaps vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 tap_p tap_n tdc7 tdc6 tdc5 tdc4 tdc3 tdc2 tdc1 tdc0 out_clk taps
Xoutbuf vdd 0 out_clk clk_out outbuf
Cspine clk_out 0 100f

* sampler held off, and the flop inputs
Rtrack track 0 1k
Rtrack_b track_b vdd 1k
Xsampler vdd 0 tap_p tap_n track track_b hold_p hold_n sampler
{chr(10).join(f"Cflop{k} tdc{k} 0 0.5f" for k in range(8))}

{chr(10).join(f"Cw_{net} {net} 0 {{cwire}}" for net in wires.split())}

.ic {pattern} {lines} v(vctrl)={vctrl:.6g} v(zero)={vctrl:.6g}
.control
tran {step:.4g} {stop:.6g} {stop - RING_WINDOW:.6g} {step:.4g} uic
set filetype=ascii
write ring.raw
.endc
.end
"""


def deck(corner, band, gain, mode, vctrl, ref_delay, stop, folder, state=None, signals=None, core=None,
         steps=STEPS_PER_RING_CYCLE, enables=None, clk_cmp_delay=None, record_from=0.0, final=None, keep_vctrl=False):
    """A run of the core: the power-up with the ring held still ("still"), or a run from `state` with the reference
    at ref_delay ("held" with vctrl and zero held, "loop" closed). `core` names another core file, such as the
    behavioural one; `enables` gives the rise and fall of tdc_en and cnt_en, else they stay low; `final` names a
    binary file of every node that the run writes at its end. vctrl and zero start at `vctrl` unless keep_vctrl
    leaves them at their levels in `state`."""
    vdd = corner.vdd
    step = 1 / TARGET / steps
    supply = f"{vdd}"
    saves = ""
    if mode == "still":
        # the supply ramps over 1 ns, since a step from 0 V stalls the pump's control inputs at ff and -40 C
        supply = f"pwl(0 0 1n {vdd})"
        start = ""
        control = f"tran 1p {POWER_UP:.6g} {POWER_UP - 10e-12:.6g} 5p uic\nset filetype=ascii\nwrite start.raw"
    else:
        given = dict(state)
        if not keep_vctrl:
            given["xcore.vctrl"] = given["xcore.zero"] = vctrl
        start = "\n".join(f".ic v({node})={volts:.9g}" for node, volts in given.items())
        control = f"tran {step:.4g} {stop:.6g} {record_from:.6g} {step:.4g} uic\nwrdata run.dat {' '.join(signals.values())}"
        if final:
            control += f"\nset filetype=binary\nwrite {final}"
        else:
            saves = ".save " + " ".join(signals.values())
    core = core_file(corner, mode, vctrl, folder) if core is None else core
    clk_cmp_delay = ref_delay + 1e-9 if clk_cmp_delay is None else clk_cmp_delay
    if enables is None:
        enable_lines = "Rtdc_en lowsrc tdc_en 1k\nRcnt_en lowsrc cnt_en 1k"
    else:
        rise, fall = enables
        wave = f"pwl(0 0 {rise:.6g} 0 {rise + 30e-12:.6g} {vdd} {fall:.6g} {vdd} {fall + 30e-12:.6g} 0)"
        enable_lines = f"Venable enable_src 0 {wave}\nRtdc_en enable_src tdc_en 1k\nRcnt_en enable_src cnt_en 1k"
    return f"""pll loop at ratio {RATIO}
.include {corner.header}
.include {corner.netlist}
.include {core}
.options method=trap
.model release_switch sw vt=0.5 vh=0.1 ron=10 roff=1e13

Vsupply vdd 0 {supply}

* reference through 50 ohm
Vref refsrc 0 PULSE(0 {vdd} {ref_delay:.6g} 100p 100p {TREF / 2 - 100e-12} {TREF})
Rref refsrc ref_in 50

* preset band and gain, finder off
{control_sources(corner, band, gain)}
Vlow lowsrc 0 0
Rsteer_up lowsrc steer_up 1k
Rsteer_dn lowsrc steer_dn 1k
Rpreset lowsrc preset 1k
{enable_lines}
Rrearm lowsrc rearm 1k
Rtrip_low lowsrc trip_low 1k
Vhigh highsrc 0 {vdd}
Rpump_en highsrc pump_en 1k

* window comparator clocked every 16 reference cycles
Vclk_cmp clk_cmp_src 0 PULSE(0 {vdd} {clk_cmp_delay:.6g} 50p 50p {TREF - 100e-12} {16 * TREF})
Rclk_cmp clk_cmp_src clk_cmp 1k

{CORE_INSTANCE}
Rstep_up lowsrc step_up 1k
Rstep_dn lowsrc step_dn 1k
{chr(10).join(f"Rstep_size{k} lowsrc step_size{k} 1k" for k in range(7))}
Cspine clk_out 0 100f

{start}
{saves}
.control
{control}
.endc
.end
"""


def simulate(text, folder, signals):
    ngspice.run(text, folder, "run", timeout=4 * 3600)
    return measure.read_wrdata(Path(folder) / "run.dat", list(signals))


# lock point on the ring with its loads

def ring_run(corner, band, vctrl, folder):
    """Frequency over the last RING_WINDOW, its drift between the window's halves, and the nodes at the end."""
    found = ring_record(corner, band, vctrl, folder)
    return found["hertz"], found["drift"], found["nodes"]


def ring_record(corner, band, vctrl, folder):
    """As ring_run, with one period of the ring's node waveforms against phase and the mean current that the
    ring draws from vctrl."""
    ngspice.run(ring_deck(corner, band, vctrl, RING_SETTLE + RING_WINDOW), folder, "ring")
    vectors = measure.read_raw(Path(folder) / "ring.raw")
    t = vectors["time"]
    rising = measure.crossings(t, vectors["v(p0)"] - vectors["v(p4)"], 0.0, "rise")
    # a probe at band 96 runs near 2 GHz at ss, so three edges must serve
    if len(rising) < 3:
        raise SystemExit(f"the ring in {folder} gave {len(rising)} rising edges in {RING_WINDOW * 1e9:g} ns")
    half = len(rising) // 2
    first = half / (rising[half] - rising[0])
    second = (len(rising) - 1 - half) / (rising[-1] - rising[half])
    hertz = (len(rising) - 1) / (rising[-1] - rising[0])
    nodes = measure.last_point(Path(folder) / "ring.raw")
    inside = (t >= rising[0]) & (t <= rising[-1])
    draw = np.trapezoid((vectors["v(vctrlsrc)"] - vectors["v(vctrl)"])[inside] / RVCTRL, t[inside]) / (rising[-1] - rising[0])
    waves = {name: vectors[f"v({name})"] for name in RING_NODES + [f"xring.{net}" for net in ring_boundary(corner)]}
    return {"hertz": hertz, "drift": (second - first) / hertz, "nodes": nodes, "draw": draw,
            "table": phase_table(t, rising, waves), "phase_at_end": (t[-1] - rising[-1]) * hertz}


def phase_table(t, rising, waves, points=TABLE_POINTS):
    """Each waveform against ring phase, 0 at a rising zero crossing of p0 - p4, averaged over the whole periods
    between the given crossings and sampled at `points` phases from 0."""
    rising = np.asarray(rising, dtype=float)
    if len(rising) < 2 or np.any(np.diff(rising) <= 0):
        raise ValueError("a phase table needs rising crossings that rise in time")
    grid = np.arange(points) / points
    table = {}
    for name, values in waves.items():
        periods = [np.interp(start + grid * (end - start), t, values) for start, end in zip(rising[:-1], rising[1:])]
        table[name] = np.mean(periods, axis=0)
    return grid, table


def core_nodes(nodes):
    """Nodes of a ring run, the devices' inner nodes among them, renamed as they stand inside the core."""
    found = {}
    for node, volts in nodes.items():
        if node in SHARED_NETS or node.startswith(SHARED_BLOCKS):
            found[f"xcore.{node}"] = volts
        elif node.startswith(tuple(f"n.{block}" for block in SHARED_BLOCKS)):
            found[f"n.xcore.{node[2:]}"] = volts
        elif node == "clk_out":
            found[node] = volts
    return {node: volts for node, volts in found.items() if re.fullmatch(r"[\w.#]+", node)}


def lock_point(corner, folder, started=None):
    """Band whose mid-rail frequency is nearest the target, and the fine control that gives the target there.
    started(band, volts) is called with the first estimate, before the search goes on with one worker."""
    vdd, runs = corner.vdd, []

    def frequencies(points):
        names = [folder / f"run{len(runs) + k}_b{band}_v{volts * 1e3:.2f}" for k, (band, volts) in enumerate(points)]
        with ThreadPoolExecutor(WORKERS) as pool:
            records = list(pool.map(lambda job: ring_record(corner, *job[0], job[1]), zip(points, names)))
        found = [(record["hertz"], record["drift"], record["nodes"], record) for record in records]
        runs.extend(zip(points, found))
        return found

    # period taken as linear in code, from two probes
    probes = frequencies([(code, vdd / 2) for code in BAND_PROBES])
    period_step = (1 / probes[1][0] - 1 / probes[0][0]) / (BAND_PROBES[1] - BAND_PROBES[0])
    if period_step <= 0:
        raise SystemExit(f"the ring is not slower at band {BAND_PROBES[1]} than at band {BAND_PROBES[0]}")
    band = int(np.clip(round(BAND_PROBES[0] + (1 / TARGET - 1 / probes[0][0]) / period_step), 0, 127))

    # each band at 45 and 55% of supply until no neighbour is nearer the target at mid-rail
    volts = [0.45 * vdd, 0.55 * vdd]
    tried = {}
    for _ in range(4):
        low, high = frequencies([(band, v) for v in volts])
        tried[band] = (low, high)
        middle = (low[0] + high[0]) / 2
        move = int(round((1 / TARGET - 1 / middle) / period_step))
        move = int(np.clip(move, -band, 127 - band))
        if move == 0 or band + move in tried:
            break
        band += move
    band = min(tried, key=lambda code: abs(sum(run[0] for run in tried[code]) / 2 - TARGET))
    low, high = tried[band]

    # secant on the fine control, then inverse quadratic steps through the three points nearest the target
    hertz = [low[0], high[0]]
    kvco = (hertz[1] - hertz[0]) / (volts[1] - volts[0])
    for number in range(5):
        if number == 0:
            volts.append(volts[-1] + (TARGET - hertz[-1]) / kvco)
        else:
            nearest = sorted(range(len(hertz)), key=lambda k: abs(hertz[k] - TARGET))[:3]
            volts.append(float(np.polyval(np.polyfit([hertz[k] - TARGET for k in nearest],
                                                     [volts[k] for k in nearest], 2), 0.0)))
        if not 0 < volts[-1] < vdd:
            raise SystemExit(f"band {band} reaches {TARGET / 1e9:g} GHz only at {volts[-1]:.3f} V of fine control")
        if number == 0 and started is not None:
            started(band, volts[-1])
        last, = frequencies([(band, volts[-1])])
        hertz.append(last[0])
        if abs(hertz[-1] - TARGET) < LOCK_TOLERANCE * TARGET:
            break
    else:
        # at ff the ring's own frequency still wanders by about 100 ppm between runs, so the point nearest the
        # target serves when it is close enough for the core's own correction to finish the work
        best = min(range(len(hertz)), key=lambda k: abs(hertz[k] - TARGET))
        if abs(hertz[best] - TARGET) > LOCK_ACCEPT * TARGET:
            raise SystemExit(f"the fine control at band {band} ended {hertz[-1] / 1e9:.5f} GHz after five steps")
        volts.append(volts.pop(best))
        hertz.append(hertz.pop(best))
    order = np.argsort(volts)
    k = int(np.searchsorted(np.asarray(volts)[order], volts[-1]))
    around = order[max(k - 1, 0)], order[min(k + 1, len(order) - 1)]
    local = (hertz[around[1]] - hertz[around[0]]) / (volts[around[1]] - volts[around[0]])
    drift = max(abs(run[1]) for _, run in runs)
    record = next(run[3] for point, run in reversed(runs) if point == (band, volts[-1]))
    at_band = sorted((point[1], run[0], run[3]["draw"]) for point, run in runs if point[0] == band)
    return {"band": band, "vctrl": volts[-1], "kvco": kvco, "local_kvco": local, "drift": drift,
            "nodes": core_nodes(record["nodes"]), "probes": [(point, run[0]) for point, run in runs],
            "period_step": period_step, "record": record, "at_band": at_band}


# whole core

def operating_point(corner, band, gain, vctrl, folder):
    """Every node of the core after a power-up with the ring held still and no reference, since the latches have
    no unique operating point."""
    # steps of 5 ps at most, because longer ones stall on the pump's control inputs at ss
    ngspice.run(deck(corner, band, gain, "still", vctrl, 1.0, 0, folder), folder, "start")
    state = {node: volts for node, volts in measure.last_point(Path(folder) / "start.raw").items()
             if re.fullmatch(r"(n\.)?xcore\.[\w.#]+", node) and not re.fullmatch(r"xcore\.p\d", node)}
    if "xcore.vctrl" not in state:
        raise SystemExit(f"the power-up run in {folder} gave no vctrl")
    return state


def held_run(corner, band, gain, vctrl, state, shift, folder, core=None, lead=LEAD, steps=STEPS_PER_RING_CYCLE,
             window=CHARGE_WINDOW, length=HELD_LENGTH, comparator=None, instant=0):
    """Timing error at the run's sampling instant numbered `instant` from 0, the charge into vctrl over that cycle
    (from CHARGE_FROM before the instant to `window` after it), the ring frequency, and the pump pulse's delay and
    length, with vctrl and zero held. `comparator` moves the comparator's clock."""
    stop = lead + shift + length
    data = simulate(deck(corner, band, gain, "held", vctrl, lead + shift, stop, folder, state, HELD_SIGNALS, core=core,
                         steps=steps, clk_cmp_delay=comparator), folder, HELD_SIGNALS)
    return held_figures(data, corner.vdd, shift, vctrl, folder, window, instant)


def held_figures(data, vdd, shift, vctrl, folder, window=CHARGE_WINDOW, instant=0):
    t = data["time"]
    instants, errors = measure.phase_errors(t, data["track"], data["ring_p"], data["ring_n"], vdd, 0.0)
    if len(instants) <= instant or instants[instant] + window > t[-1] or instants[0] - CHARGE_FROM < QUIET_START:
        raise SystemExit(f"no sampling instant {instant} in the held run {folder} with a whole pump cycle about it")
    sampled = instants[instant]

    # the ring in the core settles from its start for 1.5 ns at tt and 4 ns at ff, so its frequency is taken
    # over the run's last periods only
    rising = measure.crossings(t, data["ring_p"] - data["ring_n"], 0.0, "rise")[-(FREQUENCY_PERIODS + 1):]
    if len(rising) < FREQUENCY_PERIODS + 1 or rising[0] < sampled:
        raise SystemExit(f"the held run {folder} has fewer than {FREQUENCY_PERIODS} ring periods after its sampling instant")
    starts = measure.crossings(t, data["pump_pulse"], vdd / 2, "rise")
    ends = measure.crossings(t, data["pump_pulse"], vdd / 2, "fall")
    starts = starts[starts > sampled - 0.5 * TREF]
    if len(starts) == 0 or not np.any(ends > starts[0]):
        raise SystemExit(f"no pump pulse after the sampling instant in {folder}")
    first = instants[0]
    return {"shift": shift, "error_ps": float(errors[instant]), "vctrl": vctrl,
            "charge": window_charge(data, sampled - CHARGE_FROM, sampled + window),
            "first_charge": window_charge(data, first - CHARGE_FROM, first + window),
            "hertz": (len(rising) - 1) / (rising[-1] - rising[0]),
            "pump_delay": starts[0] - sampled, "pump_pulse": ends[ends > starts[0]][0] - starts[0]}


def window_charge(data, start, end):
    inside = (data["time"] >= start) & (data["time"] <= end)
    return np.trapezoid(data["pump"][inside], data["time"][inside])


# locked phase

def falling(points, period_ps):
    """(error, charge) points by falling error, one point carried round from each end of the period."""
    points = sorted(points, reverse=True)
    errors = np.array([points[-1][0] + period_ps] + [e for e, _ in points] + [points[0][0] - period_ps])
    charges = np.array([points[-1][1]] + [q for _, q in points] + [points[0][1]])
    return errors, charges


def bracket(errors, charges):
    """The adjacent errors, falling, across which the charge goes from positive to not positive."""
    for k in range(len(errors) - 1):
        if charges[k] > 0 >= charges[k + 1] and errors[k] > errors[k + 1]:
            return errors[k], errors[k + 1]
    listing = ", ".join(f"{e:.1f} ps: {q * 1e15:.2f} fC" for e, q in zip(errors, charges))
    raise SystemExit(f"the pump charge never falls through zero with a late ring turning early ({listing})")


def near(error_ps, centre_ps, period_ps):
    return centre_ps + (error_ps - centre_ps + period_ps / 2) % period_ps - period_ps / 2


def search_locked_phase(charge_at, period_ps, narrow_ps=NARROW_PS):
    """The pump's stable zero against timing error. One round spreads PHASE_POINTS runs across the period, and
    each further round puts two runs about the chord's zero, a quarter of the bracket apart, until the bracket
    is under narrow_ps. charge_at(errors) runs one held run for each wanted error and returns (error, charge) as
    measured."""
    points = list(charge_at(np.linspace(period_ps / 2, -period_ps / 2, PHASE_POINTS, endpoint=False)))
    high, low = bracket(*falling(points, period_ps))
    before = np.inf
    for rounds in range(NARROW_ROUNDS + 1):
        q_high, q_low = charge_near(points, high, period_ps), charge_near(points, low, period_ps)
        width = high - low
        if width <= narrow_ps:
            break
        if rounds == NARROW_ROUNDS:
            raise SystemExit(f"the pump's zero is still bracketed by {low:.2f} to {high:.2f} ps after {rounds} rounds")

        # a quarter of the bracket about the chord's zero while that narrows it well, else its thirds
        if width < before / 2:
            half = width / 8
            guess = np.clip(high - q_high * width / (q_high - q_low), low + 1.5 * half, high - 1.5 * half)
        else:
            half, guess = width / 6, (high + low) / 2
        before = width
        points += charge_at([guess + half, guess - half])
        high, low = bracket(*falling([(near(e, guess, period_ps), q) for e, q in points], period_ps))
    slope = (q_high - q_low) / width
    return near(high - q_high / slope, 0.0, period_ps), slope, points


def charge_near(points, error_ps, period_ps):
    return min(points, key=lambda point: abs(near(point[0], error_ps, period_ps) - error_ps))[1]


# loop model

def filter_values(netlist):
    """Value expressions of the loop filter's resistors and capacitors as served, by element name."""
    text = Path(netlist).read_text()
    body = re.search(r"(?ims)^\.subckt\s+loop_filter\b(.*?)^\.ends", text)
    if not body:
        raise SystemExit(f"{netlist} has no loop_filter")
    return {name.upper(): value for name, value in
            re.findall(r"(?im)^([RC]\d)\s+\S+\s+\S+\s+\{([^}]*)\}", body[1])}


def spice_number(text, scales):
    """A product of SPICE numbers and named scales, such as 9.4p*cscale."""
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    value = 1.0
    for factor in text.replace(" ", "").lower().split("*"):
        match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", factor)
        if factor in scales:
            value *= scales[factor]
        elif match:
            value *= float(match[1]) * suffixes.get(match[2], 1.0)
        else:
            raise SystemExit(f"cannot read {factor!r} in the loop filter value {text!r}")
    return value


def filter_of(corner):
    scales = {name: ngspice.header_value(corner.header, name) for name in ("rscale", "cscale")}
    values = filter_values(corner.netlist)
    try:
        return tuple(spice_number(values[name], scales) for name in ("R1", "C1", "C2"))
    except KeyError as missing:
        raise SystemExit(f"the loop filter has no {missing.args[0]}") from None


def charge_curve(points, period_ps):
    """The held runs' charge against error on 64 errors across one ring period, through a shape-preserving
    cubic carried round the period. A periodic spline overshot the saturated pump by 0.5 fC between points
    40 ps apart at ff, where the charge is linear over only a few picoseconds."""
    errors = np.array([near(e, 0.0, period_ps) for e, _ in points])
    order = np.argsort(errors)
    errors, charges = errors[order], np.array([q for _, q in points])[order]
    keep = np.r_[True, np.diff(errors) > 0.05]
    errors, charges = errors[keep], charges[keep]
    curve = PchipInterpolator(np.r_[errors - period_ps, errors, errors + period_ps], np.tile(charges, 3))
    grid = np.linspace(-period_ps / 2, period_ps / 2, 64, endpoint=False)
    return grid, curve(grid)


def presettle_error(held, period_ps):
    """Timing error of the presettle's last edge, the one before the first edge of every held run and of the
    settling run: a later reference lowers the error by its delay, and the presettle's reference has none."""
    run = held[0]
    return near(run["error_ps"] + run["shift"] * 1e12, 0.0, period_ps)


def sample_carry(held, grid, charges, previous_ps, period_ps):
    """Share of the edge before in a cycle's charge, by least squares over the held runs. A run's first cycle
    follows the presettle's edge at previous_ps and reads (1 - a) of its own charge and a of the presettle's,
    while its read cycle follows edges at its own error."""
    before = float(np.interp(previous_ps, grid, charges, period=period_ps))
    own = np.array([run["charge"] for run in held])
    first = np.array([run["first_charge"] for run in held])
    spread = before - own
    if not np.all(np.isfinite(first)) or float(spread @ spread) <= 0:
        raise ValueError("the held runs give no charge to read the sampler's carry from")
    carry = float((first - own) @ spread / (spread @ spread))
    if not 0 <= carry < 1:
        raise ValueError(f"the held runs' first cycles give a carry of {carry:.3f}, outside 0 to 1")
    return carry


def fitted_plant(corner, lock, vlock, held, points, period_ps, gain=GAIN, kvco=None):
    """The model's plant at this corner, with the quantities a phase step exercises taken from this bench."""
    from model.plant import provisional_plant
    resistance, c1, c2 = filter_of(corner)
    vdd = corner.vdd

    # one band law about the found band, the core's own frequency at vlock
    kvco = lock["local_kvco"] if kvco is None else kvco
    middle = TARGET + kvco * (vdd / 2 - vlock)
    codes = sorted({0, 32, 64, 96, 127, lock["band"]})
    band_hertz = [1 / (1 / middle + lock["period_step"] * (code - lock["band"])) for code in codes]
    volts = np.linspace(0.1, 0.9, 9) * vdd
    tuning = TARGET + kvco * (volts - vlock)

    grid, charges = charge_curve(points, period_ps)
    provisional = provisional_plant(corner.name)
    return dataclasses.replace(
        provisional, origin=f"loop bench held runs at {corner.name}",
        gain_ratios=np.asarray(provisional.gain_ratios) / provisional.gain_ratios[gain],
        band_codes=codes, band_frequencies=band_hertz,
        tuning_band=lock["band"], tuning_vctrl=volts, tuning_frequencies=tuning,
        charge_code=gain, charge_period=period_ps * 1e-12, charge_errors=grid * 1e-12, charges=charges,
        pump_pulse=np.mean([run["pump_pulse"] for run in held]), pump_delay=np.mean([run["pump_delay"] for run in held]),
        resistance=resistance, c1=c1, c2=c2)


def model_step(plant, band, vctrl, initial_ps, cycles, gain=GAIN, zero=None, previous_ps=0.0, carry=0.0):
    """Phase error in ps at each reference edge of the model from the same state and step: vctrl and zero at the
    first edge, and the error of the edge before it, whose sample carries into the first cycle."""
    from model.step_response import phase_step
    errors = phase_step(plant, band, vctrl=vctrl, gain=gain, ratio=RATIO, step=initial_ps * 1e-12, cycles=cycles,
                        zero=zero, previous=previous_ps * 1e-12, carry=carry)
    return errors * 1e12


def step_agreement_pct(model_ps, bench_ps):
    """Largest difference of two phase-step responses, cycle by cycle, as a share of the step."""
    model_ps, bench_ps = np.asarray(model_ps, float), np.asarray(bench_ps, float)
    if len(model_ps) != len(bench_ps) or len(bench_ps) < 2 or not np.all(np.isfinite(model_ps)):
        raise SystemExit(f"{len(model_ps)} model cycles against {len(bench_ps)} transistor cycles")
    return float(100 * np.max(np.abs(model_ps - bench_ps)) / STEP_PS)


def plot(path, instants, errors, data, corner, model_ps=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    top.plot(instants * 1e9, errors, ".-", label="transistors")
    if model_ps is not None:
        top.plot(instants * 1e9, model_ps, "x--", label="model")
        top.legend()
    for level in (-5, 5):
        top.axhline(level, color="grey", lw=0.5)
    top.set_ylabel("phase error (ps)")
    top.set_title(f"lock from a {STEP_PS:g} ps phase error, transistor loop (schematic), {corner}")
    bottom.plot(data["time"] * 1e9, data["vctrl"] * 1e3, label="vctrl")
    bottom.plot(data["time"] * 1e9, data["zero"] * 1e3, label="zero")
    bottom.set_ylabel("mV")
    bottom.set_xlabel("time (ns)")
    bottom.legend()
    figure.tight_layout()
    figure.savefig(path)


# behavioural core for the settling run

def logical_lines(text):
    """Lines of a netlist with their continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:].strip()
        else:
            joined.append(line)
    return joined


def subckt(text, name):
    """Ports and element lines of one subcircuit."""
    lines = logical_lines(text)
    try:
        first = next(k for k, line in enumerate(lines) if re.match(rf"(?i)\s*\.subckt\s+{name}\s", line))
        last = next(k for k in range(first, len(lines)) if re.match(r"(?i)\s*\.ends\b", lines[k]))
    except StopIteration:
        raise SystemExit(f"the netlist has no whole subcircuit {name}") from None
    body = [line for line in lines[first + 1:last] if line.strip() and not line.lstrip().startswith("*")]
    return lines[first].split()[2:], body


def element_nodes(line):
    fields = line.split()
    count = {"N": 4, "M": 4, "R": 2, "C": 2}.get(fields[0][0].upper())
    if count is None or len(fields) < count + 2:
        raise SystemExit(f"cannot read the nodes of the ring's element {line.strip()!r}")
    return fields[1:1 + count]


def ring_input_load(netlist_text):
    """The ring's elements that touch no ring node nor band line (its fine tune and footer), renamed for the
    behavioural core, and the nets they share with the rest of the ring, which the core drives with their
    recorded waveforms."""
    ports, body = subckt(netlist_text, "ring")
    supply, ground, control = ports[:3]
    outside = set(RING_NODES) | {port for port in ports if port.startswith("band")}
    elements = [(line, element_nodes(line)) for line in body]
    devices = [(line, nodes) for line, nodes in elements if line[0] in "NnMm" and not set(nodes) & outside]
    if not devices:
        raise SystemExit("the ring has no device apart from those on its nodes and band lines")

    # passives stay only where every net of theirs is a kept device's
    device_nets = {node for _, nodes in devices for node in nodes}
    kept = devices + [(line, nodes) for line, nodes in elements if line[0] not in "NnMm"
                      and set(nodes) - {supply, ground} <= device_nets - {supply, ground}]
    dropped = [element for element in elements if element not in kept]
    kept_nets = {node for _, nodes in kept for node in nodes}
    boundary = sorted(kept_nets & {node for _, nodes in dropped for node in nodes} - set(ports))
    names = {supply: "vdd", ground: "vss", control: "vctrl"}
    lines = []
    for line, nodes in kept:
        fields = line.split()
        fields[0] = fields[0][0] + "ring_" + fields[0][1:]
        fields[1:1 + len(nodes)] = [names.get(node, f"ring_{node}") for node in nodes]
        lines.append(" ".join(fields))
    return lines, boundary


def ring_boundary(corner):
    return ring_input_load(Path(corner.netlist).read_text())[1]


def pwl_source(name, node, phase, grid, values):
    pairs = [f"{x:.6g},{y:.6g}" for x, y in zip(list(grid) + [1.0], list(values) + [values[0]])]
    rows = [", ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    return f"B{name} {node} vss V=pwl({phase},\n+ " + ",\n+ ".join(rows) + ")"


def frequency_law(at_band, vlock, core_ratio):
    """Frequency against vctrl at the lock band as a polynomial in vctrl - vlock, of the ring runs at that band
    scaled by the core's frequency over the ring's, and its coefficients from the constant up."""
    volts = np.array([point[0] for point in at_band]) - vlock
    hertz = np.array([point[1] for point in at_band]) * core_ratio
    if len(volts) < 2:
        raise SystemExit("the lock point has fewer than two ring runs at its band")
    degree = min(2, len(volts) - 1)
    return np.polyfit(volts, hertz, degree)[::-1]


def behavioural_core(corner, lock, law, loads, folder, held=None):
    """pll_core with the ring, TDC flops and counter replaced: the ring's nodes play one recorded period against
    a phase that integrates the fitted frequency of vctrl, the ring's fine tune and footer stay on transistors
    with their shared nets driven by recorded waveforms, so they load vctrl and draw its current as in the ring,
    and the flops and counter leave their measured input loads. The taps and output buffer stay whole. With
    `held`, vctrl and zero are held at that voltage."""
    grid, table = lock["record"]["table"]
    devices, boundary = ring_input_load(Path(corner.netlist).read_text())
    offset = f"(v(vctrl)-{lock['vctrl']:.9g})"
    polynomial = "+".join(f"{c:.9g}" + f"*{offset}" * power for power, c in enumerate(law))
    phase = f"(({TARGET:.9g}*time+v(ring_phase))-floor({TARGET:.9g}*time+v(ring_phase)))"
    ring = ["* behavioural ring", "Cring_phase ring_phase vss 1n",
            f"Bring_phase vss ring_phase I=1n*({polynomial}-{TARGET:.9g})"]
    ring += [pwl_source(f"ring_{node}", node, phase, grid, table[node]) for node in RING_NODES]
    ring += [pwl_source(f"ring_{net}", f"ring_{net}", phase, grid, table[f"xring.{net}"]) for net in boundary]
    ring += ["* fine tune and footer"] + devices

    replaced = ["* input loads of the TDC flops and counter"]
    replaced += [f"Cload_{net} {net} vss {farads:.6g}" for net, farads in loads.items()]
    replaced += [f"Rtie_{net} {net} vss 1g" for net in [f"phase{k}" for k in range(8)] + [f"count{k}" for k in range(8)]]

    lines = []
    for line in logical_lines((ROOT / "cells/pll_core.spice").read_text()):
        if line.startswith("Xring "):
            lines += ring
        elif line.startswith(("Xflops ", "Xcounter ")):
            if line.startswith("Xflops "):
                lines += replaced
        elif line.startswith(".ends") and held is not None:
            lines += [f"Vheld_vctrl vctrl vss {held:.9g}", f"Vheld_zero zero vss {held:.9g}", line]
        else:
            lines.append(line)
    return write_core("\n".join(lines) + "\n", folder)


def write_core(core, folder):
    """The core's text in the run's folder under a name from its digest, written under a name of its own for
    every writer and then renamed, since many workers write the same core at once."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"pll_core_{hashlib.sha1(core.encode()).hexdigest()[:12]}.spice"
    handle, spare = tempfile.mkstemp(dir=folder, prefix=path.stem, suffix=".tmp")
    with os.fdopen(handle, "w") as file:
        file.write(core)
    os.chmod(spare, 0o644)
    os.replace(spare, path)
    return path


def replaced_instances():
    """The TDC flops' and counter's instance lines of pll_core."""
    lines = [line for line in logical_lines((ROOT / "cells/pll_core.spice").read_text())
             if line.startswith(("Xflops ", "Xcounter "))]
    if len(lines) != 2:
        raise SystemExit("pll_core has no single Xflops and Xcounter")
    return lines


# the flops' latches have no unique operating point at ff and -40 C, so the load run ramps the supply from
# zero and waits before the first edge
LOADS_START = 2.2e-9


def input_loads(corner, folder):
    """Charge that each input of the TDC flops and counter draws over a swing, as a capacitance, with both gated
    off as in lock: the mean of its rising and falling edge."""
    vdd = corner.vdd
    nets = [f"tdc{k}" for k in range(8)] + ["ref_clk"]
    sources, measures = [], []
    for k, net in enumerate(nets):
        rise = LOADS_START + 0.4e-9 * k
        sources.append(f"V{net} {net} 0 pwl(0 0 {rise:.4g} 0 {rise + 30e-12:.4g} {vdd} {rise + 0.2e-9:.4g} {vdd} "
                       f"{rise + 0.23e-9:.4g} 0)")
        measures.append(f"meas tran q_{net}_rise integ i(v{net}) from={rise - 20e-12:.4g} to={rise + 0.18e-9:.4g}")
        measures.append(f"meas tran q_{net}_fall integ i(v{net}) from={rise + 0.18e-9:.4g} to={rise + 0.38e-9:.4g}")
    stop = LOADS_START + 0.4e-9 * len(nets)
    text = f"""pll tdc input loads
.include {corner.header}
.include {corner.netlist}
.options method=trap
.subckt replaced vdd vss {' '.join(nets)} tdc_en cnt_en
{chr(10).join(replaced_instances())}
.ends replaced
Vsupply vdd 0 pwl(0 0 1n {vdd})
Vtdc_en tdc_en 0 0
Vcnt_en cnt_en 0 0
{chr(10).join(sources)}
Xloads vdd 0 {' '.join(nets)} tdc_en cnt_en replaced
.control
tran 1p {stop:.4g} 0 2p uic
{chr(10).join(measures)}
.endc
.end
"""
    found = ngspice.measures(ngspice.run(text, folder, "loads"))
    loads = {}
    for net in nets:
        try:
            charges = found[f"q_{net}_rise"], found[f"q_{net}_fall"]
        except KeyError:
            raise SystemExit(f"the input-load run gave no charge for {net}") from None
        loads[net] = (abs(charges[0]) + abs(charges[1])) / 2 / vdd
    return loads


def behavioural_state(state):
    """The nodes of a whole-core state that the behavioural core also holds."""
    gone = ("xcore.xring.", "xcore.xflops.", "xcore.xcounter.", "n.xcore.xring.", "n.xcore.xflops.", "n.xcore.xcounter.")
    return {node: volts for node, volts in state.items() if not node.startswith(gone)}


# hand-over from the settling run to the transistor run

RING_SIDE = ("xcore.xring.", "xcore.xtaps.", "xcore.xoutbuf.", "xcore.xflops.", "xcore.xcounter.",
             "n.xcore.xring.", "n.xcore.xtaps.", "n.xcore.xoutbuf.", "n.xcore.xflops.", "n.xcore.xcounter.")
RING_SIDE_NETS = ({f"xcore.{net}" for net in SHARED_NETS} | {"clk_out"}
                  | {f"phase{k}" for k in range(8)} | {f"count{k}" for k in range(8)})


def handed_over(settled, ringside):
    """Start of the transistor run: the shared blocks as the settling run left them, and the ring, taps, output
    buffer, flops and counter as the whole core's own run left them."""
    shared = {node: volts for node, volts in settled.items()
              if node.startswith(("xcore.", "n.xcore.")) and not node.startswith(RING_SIDE)
              and node not in RING_SIDE_NETS and not node.startswith(("xcore.ring_", "n.xcore.ring_"))}
    ring = {node: volts for node, volts in ringside.items() if node.startswith(RING_SIDE) or node in RING_SIDE_NETS}
    return {node: volts for node, volts in (shared | ring).items() if re.fullmatch(r"[\w.#]+", node)}


def reference_wait(settled_phase, ringside_phase, hertz):
    """Extra wait for the transistor run's first reference edge, so that it meets the ring at the phase that the
    settling run's next edge would have met: within one ring period."""
    return ((settled_phase - ringside_phase) % 1.0) / hertz


def ring_phase_at_end(t, ring_p, ring_n, hertz):
    rising = measure.crossings(t, np.asarray(ring_p) - np.asarray(ring_n), 0.0, "rise")
    if len(rising) == 0:
        raise SystemExit("no rising ring crossing before the end of the run")
    return ((t[-1] - rising[-1]) * hertz) % 1.0


def correction_slope(errors_ps, charges_fc):
    """Least-squares slope of the filter's charge gained in each cycle against that cycle's phase error, fC/ps.
    A late ring must gain charge, so the slope must be positive."""
    errors, charges = np.asarray(errors_ps, float), np.asarray(charges_fc, float)
    if len(errors) != len(charges) or len(errors) < 3 or np.ptp(errors) == 0:
        raise ValueError("a correction slope needs three or more cycles with errors that differ")
    return float(np.polyfit(errors, charges, 1)[0])


def filter_charges(data, instants, c1, c2):
    """Charge on the loop filter's capacitors just before each sampling instant, fC."""
    before = np.asarray(instants) - 0.2e-9
    return (c1 * np.interp(before, data["time"], data["zero"]) + c2 * np.interp(before, data["time"], data["vctrl"])) * 1e15


def chosen_gain(corner_name):
    """The pump gain code that pll_ctrl chooses at this corner: the trip span of the corner's fitted plant at
    the loop's ratio against the reset thresholds of its register block."""
    from model.fit import span_code, trip_measure
    from model.plant import Plant
    text = (ROOT / "logic/apb_regs.sv").read_text()
    limits = [int(re.search(rf"LIMIT{k}\s*=\s*10'd(\d+)", text)[1]) for k in (1, 2, 3)]
    path = ROOT / f"tests/cases/plant_{corner_name}.toml"
    if not path.exists():
        raise SystemExit(f"no fitted plant for corner {corner_name} in tests/cases")
    return span_code(trip_measure(Plant.from_toml(path)) * RATIO, RATIO, tuple(limits))


def whole_main():
    corner = Corner()
    vdd, folder, gain = corner.vdd, corner.folder, GAIN
    period_ps = 1e12 / TARGET
    phases = Phases()

    # lock point on the ring with its loads, and the core at rest beside the search's last steps
    with phases("lock"), ThreadPoolExecutor(1) as side:
        power_up = []
        lock = lock_point(corner, folder / "ring", lambda band, volts: power_up.append(
            side.submit(operating_point, corner, band, gain, volts, folder / "start")))
        state = power_up[0].result() | lock["nodes"]
    band, vlock = lock["band"], lock["vctrl"]

    # locked phase from the pump's zero, and the core's own frequency
    held, fine = [], {"vctrl": vlock}

    def charge_at(targets):
        shifts = reference_shifts(held, targets, period_ps)
        names = [folder / "phase" / f"run{len(held) + k}" for k in range(len(targets))]
        with ThreadPoolExecutor(WORKERS) as pool:
            found = list(pool.map(lambda job: held_run(corner, band, gain, fine["vctrl"], state, *job),
                                  zip(shifts, names)))
        held.extend(found)

        # the ring in the core runs a little apart from the ring alone, so vctrl is moved once by the local gain
        if len(held) == PHASE_POINTS:
            core_hertz = np.mean([run["hertz"] for run in found])
            fine["offset"] = core_hertz / TARGET - 1
            fine["vctrl"] = vlock + (TARGET - core_hertz) / lock["kvco"]
        return [(run["error_ps"], run["charge"]) for run in found]

    with phases("phase"):
        offset_ps, charge_slope, points = search_locked_phase(charge_at, period_ps)
    vcore = fine["vctrl"]
    final = held[-2:]
    core_error = np.mean([run["hertz"] for run in final]) / TARGET - 1
    if abs(core_error) > CORE_TOLERANCE:
        raise SystemExit(f"the core runs {core_error * 1e6:.0f} ppm from the target at {vcore:.4f} V")
    np.savetxt(folder / "pump_charge.txt", np.array(sorted((e, q * 1e15) for e, q in points)), header="error_ps charge_fC")

    # the model from this bench's own held runs, fitted ahead of the long run; a failure is reported after it
    with phases("model"):
        try:
            plant = fitted_plant(corner, lock, vcore, held, points, period_ps)
            plant.to_toml(folder / "plant.toml")
            model_failure = None
        except (ImportError, ValueError) as failure:
            plant, model_failure = None, failure

    # settling run from the phase step, on transistors throughout
    cycles = WHOLE_CYCLES
    base = min(final, key=lambda run: abs(run["error_ps"] - offset_ps))
    shift = reference_shift(base["shift"], base["error_ps"], offset_ps + STEP_PS)
    stop = LEAD + shift + (cycles + 0.5) * TREF
    with phases("settle"):
        data = simulate(deck(corner, band, gain, "loop", vcore, LEAD + shift, stop, folder / "settle", state,
                             LOOP_SIGNALS), folder / "settle", LOOP_SIGNALS)
    instants, errors, found = settle_figures(data, vdd, offset_ps, cycles)

    # the model after the same step
    model_ps = None
    if plant is not None:
        model_ps = model_step(plant, band, vcore, errors[0], len(errors) - 1)
        found["step_agreement_pct"] = f"{step_agreement_pct(model_ps, errors):.2f}"

    print(f"lock_band = {band}")
    print(f"lock_vctrl = {vcore:.5f}")
    print(f"ring_vctrl = {vlock:.5f}")
    print(f"core_offset_ppm = {fine['offset'] * 1e6:.0f}")
    print(f"core_error_ppm = {core_error * 1e6:.0f}")
    print(f"ring_drift_ppm = {lock['drift'] * 1e6:.0f}")
    print(f"kvco_mhz_per_v = {lock['kvco'] / 1e6:.1f}")
    print(f"local_kvco_mhz_per_v = {lock['local_kvco'] / 1e6:.1f}")
    print(f"locked_offset_ps = {offset_ps:.3f}")
    print(f"pump_charge_fc_per_ps = {charge_slope * 1e15:.4f}")
    print(f"pump_pulse_ps = {np.mean([run['pump_pulse'] for run in held]) * 1e12:.1f}")
    print(f"held_runs = {len(held)}")
    print(f"cpu_per_cycle_s = {phases.cpu['settle'] / (stop / TREF):.2f}")
    resistance, c1, _ = filter_of(corner)
    print(f"rc1_ns = {resistance * c1 * 1e9:.1f}")
    print("\n".join(f"{name} = {value}" for name, value in found.items()))
    print(phases.lines())
    columns = [instants, errors] + ([model_ps] if model_ps is not None else [])
    np.savetxt(folder / "phase_error.txt", np.column_stack(columns),
               header="instant_s error_ps" + (" model_ps" if model_ps is not None else ""))
    plot(folder / "lock_transient.png", instants, errors, data, corner.name, model_ps)
    if model_failure is not None:
        raise SystemExit(f"the loop model could not be fitted from the held runs: {model_failure}")


def settle_figures(data, vdd, offset_ps, cycles):
    """Phase errors of the whole-core settling run and the figures taken from it, formatted, by name: those of a
    settling run and those of a transistor run from the same run."""
    instants, errors, found = run_figures(data, vdd, offset_ps, cycles, transistors=False)
    _, _, held = run_figures(data, vdd, offset_ps, cycles, transistors=True)
    held.pop("handover_error_ps")
    return instants, errors, found | held


# two-run arrangement

def core_run(corner, band, gain, vctrl, state, folder):
    """The whole core with vctrl and zero held and the reference running: its ring's frequency over the last
    periods, and every node at the end with the ring's phase there."""
    stop = LEAD + HELD_LENGTH
    signals = {"ring_p": "v(xcore.p0)", "ring_n": "v(xcore.p4)"}
    data = simulate(deck(corner, band, gain, "held", vctrl, LEAD, stop, folder, state, signals,
                         record_from=stop - CORE_RECORD, final="final.raw"), folder, signals)
    t = data["time"]
    rising = measure.crossings(t, data["ring_p"] - data["ring_n"], 0.0, "rise")[-(FREQUENCY_PERIODS + 1):]
    if len(rising) < FREQUENCY_PERIODS + 1:
        raise SystemExit(f"the core run {folder} has fewer than {FREQUENCY_PERIODS} ring periods at its end")
    hertz = FREQUENCY_PERIODS / (rising[-1] - rising[0])
    final = Path(folder) / "final.raw"
    nodes = measure.last_binary_point(final)
    final.unlink()
    return {"hertz": hertz, "nodes": nodes, "phase_at_end": ring_phase_at_end(t, data["ring_p"], data["ring_n"], hertz)}


def presettle(corner, band, gain, vctrl, state, core, folder):
    """The behavioural core run for PRESETTLE_CYCLES reference cycles with vctrl held, and its state at the end
    with the ring's phase carried to the next run's start."""
    stop = BEHAVIOURAL_LEAD + (PRESETTLE_CYCLES - 1 + PRESETTLE_END) * TREF
    signals = {"track": "v(xcore.track)"}
    simulate(deck(corner, band, gain, "held", vctrl, BEHAVIOURAL_LEAD, stop, folder, state, signals, core=core,
                  steps=SETTLE_STEPS, final="final.raw"), folder, signals)
    final = Path(folder) / "final.raw"
    nodes = measure.last_binary_point(final)
    final.unlink()
    found = {node: volts for node, volts in nodes.items() if node.startswith(("xcore.", "n.xcore."))
             and node not in {f"xcore.{net}" for net in RING_NODES} and re.fullmatch(r"[\w.#]+", node)}
    found["xcore.ring_phase"] = (TARGET * stop + nodes["xcore.ring_phase"]) % 1.0
    return found


def released_core(vctrl, zero, folder):
    """pll_core with vctrl and zero held at the handed-over levels through switches that open at RELEASE. A ring
    restarted from a stored state kicks about 5 mV onto vctrl at its first step, which the holds take up."""
    hold = f"""Vhold_vctrl hold_vctrl vss {vctrl:.9g}
Vhold_zero hold_zero vss {zero:.9g}
Vhold_gate hold_gate vss pwl(0 1 {RELEASE:.6g} 1 {RELEASE + 20e-12:.6g} 0)
Shold_vctrl vctrl hold_vctrl hold_gate vss release_switch
Shold_zero zero hold_zero hold_gate vss release_switch
"""
    core = (ROOT / "cells/pll_core.spice").read_text().replace(".ends pll_core", hold + ".ends pll_core")
    return write_core(core, folder)


def restart_phase(corner, band, gain, vctrl, state, folder, hertz, core=None):
    """Phase of the whole core's ring RESTART_LEAD after a start from `state`, with no reference edge yet."""
    signals = {"ring_p": "v(xcore.p0)", "ring_n": "v(xcore.p4)"}
    data = simulate(deck(corner, band, gain, "loop", vctrl, RESTART_LEAD + TREF, RESTART_LEAD, folder, state, signals,
                         keep_vctrl=True, clk_cmp_delay=RESTART_LEAD + TREF, core=core), folder, signals)
    return ring_phase_at_end(data["time"], data["ring_p"], data["ring_n"], hertz)


def law_frequency(law, vctrl, vlock):
    return float(np.polyval(law[::-1], vctrl - vlock))


def law_vctrl(law, vlock, hertz=TARGET):
    """vctrl at which the frequency law gives `hertz`, by Newton steps from vlock."""
    volts = vlock
    slope = np.polyder(law[::-1])
    for _ in range(20):
        step = (law_frequency(law, volts, vlock) - hertz) / np.polyval(slope, volts - vlock)
        volts -= step
        if abs(step) < 1e-9:
            return float(volts)
    raise SystemExit(f"the frequency law does not reach {hertz / 1e9:g} GHz near {vlock:.4f} V")


def run_figures(data, vdd, offset_ps, cycles, transistors):
    """Phase errors of a run and its figures, formatted, by name: settle figures from the settling run, lock,
    count, spur, jitter and power from the transistor run."""
    t = data["time"]
    instants, errors = measure.phase_errors(t, data["track"], data["ring_p"], data["ring_n"], vdd, offset_ps)
    if len(errors) < cycles:
        raise SystemExit(f"{len(errors)} sampling instants in a run of {cycles} cycles")
    if not transistors:
        found = {"initial_error_ps": f"{errors[0]:.2f}", "settled_error_ps": f"{measure.settled_error_ps(errors):.3f}"}
        try:
            tail_ps, tail_tau = measure.exponential_tail(instants[TAIL_FROM:], errors[TAIL_FROM:])
            found["tail_ps"], found["tail_tau_ns"] = f"{tail_ps:.3f}", f"{tail_tau * 1e9:.1f}"
        except ValueError as failure:
            print(f"no tail fitted to the settling run: {failure}", file=sys.stderr)
        return instants, errors, found
    hold_from, hold_to = instants[-HOLD_CYCLES], instants[-1]
    edges = measure.crossings(t, data["clk_out"], vdd / 2, "rise")
    tie_ps = measure.tie(edges[(edges >= hold_from) & (edges < hold_to)], 1 / TARGET)
    found = {
        "handover_error_ps": f"{errors[0]:.3f}",
        "lock_error_ps": f"{measure.lock_error_ps(errors):.3f}",
        "count_errors": f"{measure.count_errors(t, data['track'], data['clk_out'], vdd, RATIO, HOLD_CYCLES)}",
        "dj_pp_ps": f"{measure.dj_pp(tie_ps):.3f}",
        "spur_dbc": f"{measure.spur_dbc(tie_ps, 1 / TARGET, FREF):.2f}",
        "spur_spectrum_dbc": f"{measure.spur_from_spectrum(t, data['clk_out'], TARGET, FREF):.2f}",
        "power_mw": f"{measure.average_power(t, data['supply'], vdd, hold_from, hold_to):.3f}",
    }
    return instants, errors, found


def two_run_plot(path, settle, transistor, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), dpi=100)
    top.plot(settle["instants"] * 1e9, settle["errors"], ".-", label="settling run (behavioural ring)")
    if settle.get("model") is not None:
        top.plot(settle["instants"] * 1e9, settle["model"], "x--", label="model")
    handover = settle["end"]
    top.plot((transistor["instants"] + handover) * 1e9, transistor["errors"], ".-", label="transistor run")
    for level in (-5, 5):
        top.axhline(level, color="grey", lw=0.5)
    top.set_ylabel("phase error (ps)")
    top.set_title(f"lock from a {STEP_PS:g} ps phase error, schematic, {corner}")
    top.legend(fontsize=8)
    for run, start, name in ((settle, 0.0, "settling"), (transistor, handover, "transistor")):
        bottom.plot((run["data"]["time"] + start) * 1e9, run["data"]["vctrl"] * 1e3, label=f"vctrl, {name} run")
    bottom.set_ylabel("mV")
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main(transistor_steps=TRANSISTOR_STEPS):
    corner = Corner()
    vdd, folder = corner.vdd, corner.folder
    gain = chosen_gain(corner.name)
    period_ps = 1e12 / TARGET
    resistance, c1, c2 = filter_of(corner)
    phases = Phases()

    # lock point on the ring with its loads, the core at rest, and the loads of the flops and counter
    with phases("lock"), ThreadPoolExecutor(2) as side:
        measured_loads = side.submit(input_loads, corner, folder / "loads")
        power_up = []
        lock = lock_point(corner, folder / "ring", lambda band, volts: power_up.append(
            side.submit(operating_point, corner, band, gain, volts, folder / "start")))
        state = power_up[0].result() | lock["nodes"]
        loads = measured_loads.result()
    band, vlock = lock["band"], lock["vctrl"]

    # behavioural core, started at the phase where the ring's own run ended; its held runs take the ring's own
    # frequency law, since a cycle's charge does not follow the 100 ppm or so by which the core runs apart
    ring_law = frequency_law(lock["at_band"], vlock, 1.0)
    vheld = law_vctrl(ring_law, vlock)
    held_core = behavioural_core(corner, lock, ring_law, loads, folder / "behavioural", held=vheld)
    start = {node: volts for node, volts in behavioural_state(state).items() if node not in {f"xcore.{n}" for n in RING_NODES}}
    start["xcore.ring_phase"] = lock["record"]["phase_at_end"] % 1.0
    draws = np.array([point[2] for point in lock["at_band"]])

    # the whole core's own frequency at vlock and its ring side for the transistor run, beside the held runs
    side = ThreadPoolExecutor(1)
    core_future = side.submit(core_run, corner, band, gain, vlock, state, folder / "core")

    # the behavioural core's quiet currents settled with vctrl held
    with phases("presettle"):
        start = presettle(corner, band, gain, vheld, start, held_core, folder / "presettle")
    lead = (1 - PRESETTLE_END) * TREF
    never = FULL_LENGTH + TREF

    # locked phase from held runs of the behavioural core
    held = []

    def charge_at(targets):
        shifts = reference_shifts(held, targets, period_ps)
        names = [folder / "phase" / f"run{len(held) + k}" for k in range(len(targets))]
        with ThreadPoolExecutor(len(targets)) as pool:
            found = list(pool.map(lambda job: held_run(corner, band, gain, vheld, start, *job, core=held_core,
                                                       lead=lead, steps=SETTLE_STEPS, window=FULL_WINDOW,
                                                       length=FULL_LENGTH, comparator=never,
                                                       instant=HELD_INSTANT), zip(shifts, names)))
        held.extend(found)
        return [(run["error_ps"], run["charge"]) for run in found]

    with phases("phase"):
        offset_ps, charge_slope, points = search_locked_phase(charge_at, period_ps)
    final = held[-2:]
    behavioural_error = np.mean([run["hertz"] for run in final]) / TARGET - 1
    if abs(behavioural_error) > CORE_TOLERANCE:
        raise SystemExit(f"the behavioural core runs {behavioural_error * 1e6:.0f} ppm from the target at {vheld:.4f} V")

    # the behavioural ring of the settling run follows the whole core's frequency
    with phases("core"):
        core = core_future.result()
        side.shutdown()
    core_ratio = core["hertz"] / lock["record"]["hertz"]
    law = frequency_law(lock["at_band"], vlock, core_ratio)
    vcore = law_vctrl(law, vlock)
    kvco = float(np.polyval(np.polyder(law[::-1]), vcore - vlock))
    behavioural = behavioural_core(corner, lock, law, loads, folder / "behavioural")

    # the model from the same held runs
    with phases("model"):
        try:
            plant = fitted_plant(corner, lock, vcore, held, points, period_ps, gain, kvco)
            plant.to_toml(folder / "plant.toml")
            previous_ps = near(presettle_error(held, period_ps) - offset_ps, 0.0, period_ps)
            carry = sample_carry(held, *charge_curve(points, period_ps), previous_ps + offset_ps, period_ps)
            model_failure = None
        except (ImportError, ValueError) as failure:
            plant, model_failure = None, failure

    # settling run on the behavioural core from the phase step
    base = min(final, key=lambda run: abs(run["error_ps"] - offset_ps))
    shift = reference_shift(base["shift"], base["error_ps"], offset_ps + STEP_PS)
    ref_delay = lead + shift
    settle_stop = ref_delay + (SETTLE_CYCLES + HANDOVER) * TREF
    with phases("settle"):
        data = simulate(deck(corner, band, gain, "loop", vcore, ref_delay, settle_stop, folder / "settle", start,
                             SETTLE_SIGNALS, core=behavioural, steps=SETTLE_STEPS, final="final.raw"),
                        folder / "settle", SETTLE_SIGNALS)
    final_raw = folder / "settle" / "final.raw"
    settled = measure.last_binary_point(final_raw)
    final_raw.unlink()
    instants, errors, found = run_figures(data, vdd, offset_ps, SETTLE_CYCLES, transistors=False)
    model_ps = None
    if plant is not None:
        # the model starts from the settling run's filter at its first edge, since the run's start from a stored
        # state takes about 4 fC off the filter before it, and from the presettle's sample before that edge
        first = {name: float(np.interp(instants[0], data["time"], data[name])) for name in ("vctrl", "zero")}
        model_ps = model_step(plant, band, first["vctrl"], errors[0], len(errors) - 1, gain, zero=first["zero"],
                              previous_ps=previous_ps, carry=carry)
        found["sampler_carry"] = f"{carry:.3f}"
        found["presettle_error_ps"] = f"{previous_ps:.2f}"
        found["first_edge_vctrl_mv"] = f"{(first['vctrl'] - vcore) * 1e3:.2f}"
        found["first_edge_zero_mv"] = f"{(first['zero'] - vcore) * 1e3:.2f}"
        found["step_agreement_pct"] = f"{step_agreement_pct(model_ps, errors):.2f}"
    settle = {"instants": instants, "errors": errors, "model": model_ps, "data": data, "end": settle_stop}

    # transistor run from the settling run's final state, the ring side from the core's own run; the ring
    # restarted from a stored state loses tens of ps over its first periods, so a probe run of the same start
    # finds its phase after RESTART_LEAD, and the first reference edge meets the ring where the settling run's
    # next edge would have
    handed = handed_over(settled, core["nodes"])
    restart = released_core(settled["xcore.vctrl"], settled["xcore.zero"], folder / "transistor")
    with phases("probe"):
        probe = restart_phase(corner, band, gain, vcore, handed, folder / "probe", core["hertz"], restart)
    settled_phase = (TARGET * settle_stop + settled["xcore.ring_phase"] + (1 - HANDOVER) * TREF * TARGET) % 1.0
    first_edge = RESTART_LEAD + reference_wait(settled_phase, probe, core["hertz"])
    edges_before = SETTLE_CYCLES + 1
    comparator = first_edge + 1e-9 + ((16 - edges_before % 16) % 16) * TREF
    wake = tuple(first_edge + edge * TREF + WAKE_AFTER for edge in WAKE_EDGES)
    transistor_stop = first_edge + (TRANSISTOR_CYCLES - 1 + HANDOVER) * TREF
    with phases("transistor"):
        tdata = simulate(deck(corner, band, gain, "loop", vcore, first_edge, transistor_stop, folder / "transistor",
                              handed, LOOP_SIGNALS, steps=transistor_steps, enables=wake,
                              clk_cmp_delay=comparator, keep_vctrl=True, core=restart), folder / "transistor", LOOP_SIGNALS)
    tinstants, terrors, tfound = run_figures(tdata, vdd, offset_ps, TRANSISTOR_CYCLES, transistors=True)
    charges = filter_charges(tdata, tinstants, c1, c2)
    # printed, not judged: in lock the errors span under a picosecond, and the comparator's clock and the
    # wake-up move the filter's charge and the error together, so the slope read 0.022, 0.025 and -0.21 fC/ps
    # at tt, ss and ff against the pump's 0.11 to 0.12
    tfound["correction_fc_per_ps"] = f"{correction_slope(terrors[:-1], np.diff(charges)):.4f}"
    transistor = {"instants": tinstants, "errors": terrors, "data": tdata}

    print(f"gain_code = {gain}")
    print(f"lock_band = {band}")
    print(f"lock_vctrl = {vcore:.5f}")
    print(f"ring_vctrl = {vlock:.5f}")
    print(f"core_offset_ppm = {(core_ratio - 1) * 1e6:.0f}")
    print(f"behavioural_error_ppm = {behavioural_error * 1e6:.0f}")
    print(f"ring_drift_ppm = {lock['drift'] * 1e6:.0f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"ring_vctrl_current_na = {np.interp(vcore, [p[0] for p in lock['at_band']], draws) * 1e9:.2f}")
    print("\n".join(f"load_{net}_ff = {farads * 1e15:.3f}" for net, farads in loads.items()))
    print(f"locked_offset_ps = {offset_ps:.3f}")
    print(f"pump_charge_fc_per_ps = {charge_slope * 1e15:.4f}")
    print(f"pump_pulse_ps = {np.mean([run['pump_pulse'] for run in held]) * 1e12:.1f}")
    print(f"held_runs = {len(held)}")
    print(f"settle_cpu_per_cycle_s = {phases.cpu['settle'] / (settle_stop / TREF):.2f}")
    print(f"transistor_cpu_per_cycle_s = {phases.cpu['transistor'] / (transistor_stop / TREF):.2f}")
    print(f"transistor_steps_per_ring_cycle = {transistor_steps}")
    print(f"rc1_ns = {resistance * c1 * 1e9:.1f}")
    print("\n".join(f"{name} = {value}" for name, value in (found | tfound).items()))
    print(phases.lines())
    columns = [instants, errors] + ([model_ps] if model_ps is not None else [])
    np.savetxt(folder / "phase_error.txt", np.column_stack(columns),
               header="instant_s error_ps" + (" model_ps" if model_ps is not None else ""))
    np.savetxt(folder / "transistor_phase_error.txt", np.column_stack([tinstants, terrors]), header="instant_s error_ps")
    two_run_plot(folder / "lock_transient.png", settle, transistor, corner.name)
    if model_failure is not None:
        raise SystemExit(f"the loop model could not be fitted from the held runs: {model_failure}")


if __name__ == "__main__":
    if sys.argv[1:] == ["--whole"]:
        whole_main()
    elif len(sys.argv) == 3 and sys.argv[1] == "--transistor-steps":
        main(transistor_steps=int(sys.argv[2]))
    elif len(sys.argv) == 1:
        main()
    else:
        raise SystemExit("usage: loop.py [--whole | --transistor-steps N]")
