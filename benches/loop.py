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
from scipy.interpolate import CubicSpline

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from pll import measure, ngspice  # noqa: E402

RATIO = 16
FREF = 250e6
TREF = 1 / FREF
TARGET = RATIO * FREF
STEP_PS = 30.0
SETTLE_CYCLES = 20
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
RING_WINDOW = 2e-9
BAND_PROBES = (32, 96)
LOCK_TOLERANCE = 5e-5
LOCK_ACCEPT = 5e-4

PHASE_POINTS = 6
HELD_LENGTH = 0.65 * TREF

# the charge of a cycle runs from just before the track pulse; the first nanosecond of a run is kept out of it,
# since inner nodes settling there carry charge through the held source
CHARGE_FROM = 0.25e-9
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
HELD_SIGNALS = {"track": "v(xcore.track)", "ring_p": "v(xcore.p0)", "ring_n": "v(xcore.p4)",
                "pump": "i(v.xcore.vheld_vctrl)", "pump_en": "v(xcore.pump_en)"}

# pll_core after the supplies, in port order
CORE_INSTANCE = """Xcore vdd 0 ref_in band6 band5 band4 band3 band2 band1 band0 gain1 gain0 steer_up steer_dn preset
+ tdc_en cnt_en clk_cmp rearm clk_out above below phase7 phase6 phase5 phase4 phase3 phase2 phase1 phase0
+ count7 count6 count5 count4 count3 count2 count1 count0 step_up step_dn step_size5 step_size4 step_size3
+ step_size2 step_size1 step_size0 pll_core"""

# nets and blocks that the ring runs share with the core
SHARED_NETS = {f"p{k}" for k in range(8)} | {f"tdc{k}" for k in range(8)} | {"tap_p", "tap_n", "out_clk"}
SHARED_BLOCKS = ("xring.", "xtaps.", "xoutbuf.")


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
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"pll_core_{hashlib.sha1(core.encode()).hexdigest()[:12]}.spice"

    # a name of its own for every writer, then an atomic rename
    handle, spare = tempfile.mkstemp(dir=folder, prefix=path.stem, suffix=".tmp")
    with os.fdopen(handle, "w") as file:
        file.write(core)
    os.chmod(spare, 0o644)
    os.replace(spare, path)
    return path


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
    wires = " ".join(sorted(SHARED_NETS | {"vctrl", "zero", "track", "track_b", "hold_p", "hold_n"}))
    return f"""pll ring with its loads
.include {corner.header}
.include {corner.netlist}
.options method=trap

Vsupply vdd 0 {vdd}

* band and fine control through their source resistances
{control_sources(corner, band, 0)}
Vvctrl vctrlsrc 0 {vctrl}
Rvctrl vctrlsrc vctrl 1k
Xfilter vdd 0 vctrl zero loop_filter

Xring vdd 0 vctrl band6 band5 band4 band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 ring
Xtaps vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 tap_p tap_n tdc7 tdc6 tdc5 tdc4 tdc3 tdc2 tdc1 tdc0 out_clk taps
Xoutbuf vdd 0 out_clk clk_out outbuf
Cspine clk_out 0 100f

* sampler held off, and the flop inputs
Rtrack track 0 1k
Rtrack_b track_b vdd 1k
Xsampler vdd 0 tap_p tap_n track track_b hold_p hold_n sampler
{chr(10).join(f"Cflop{k} tdc{k} 0 0.5f" for k in range(8))}

{chr(10).join(f"Cw_{net} {net} 0 {{cwire}}" for net in wires.split())}

.ic {pattern} v(vctrl)={vctrl:.6g} v(zero)={vctrl:.6g}
.control
tran {step:.4g} {stop:.6g} {stop - RING_WINDOW:.6g} {step:.4g} uic
set filetype=ascii
write ring.raw
.endc
.end
"""


def deck(corner, band, gain, mode, vctrl, ref_delay, stop, folder, state=None, signals=None):
    vdd = corner.vdd
    step = 1 / TARGET / STEPS_PER_RING_CYCLE
    supply = f"{vdd}"
    if mode == "still":
        # the supply ramps over 1 ns, since a step from 0 V stalls the pump's control inputs at ff and -40 C
        supply = f"pwl(0 0 1n {vdd})"
        start = ""
        control = f"tran 1p {POWER_UP:.6g} {POWER_UP - 10e-12:.6g} 5p uic\nset filetype=ascii\nwrite start.raw"
    else:
        given = dict(state)
        given["xcore.vctrl"] = given["xcore.zero"] = vctrl
        start = "\n".join(f".ic v({node})={volts:.6g}" for node, volts in given.items())
        control = f"tran {step:.4g} {stop:.6g} 0 {step:.4g} uic\nwrdata run.dat {' '.join(signals.values())}"
    return f"""pll loop at ratio {RATIO}
.include {corner.header}
.include {corner.netlist}
.include {core_file(corner, mode, vctrl, folder)}
.options method=trap

Vsupply vdd 0 {supply}

* reference through 50 ohm
Vref refsrc 0 PULSE(0 {vdd} {ref_delay} 100p 100p {TREF / 2 - 100e-12} {TREF})
Rref refsrc ref_in 50

* preset band and gain, finder off
{control_sources(corner, band, gain)}
Vlow lowsrc 0 0
Rsteer_up lowsrc steer_up 1k
Rsteer_dn lowsrc steer_dn 1k
Rpreset lowsrc preset 1k
Rtdc_en lowsrc tdc_en 1k
Rcnt_en lowsrc cnt_en 1k
Rrearm lowsrc rearm 1k

* window comparator clocked every 16 reference cycles
Vclk_cmp clk_cmp_src 0 PULSE(0 {vdd} {ref_delay + 1e-9} 50p 50p {TREF - 100e-12} {16 * TREF})
Rclk_cmp clk_cmp_src clk_cmp 1k

{CORE_INSTANCE}
Rstep_up lowsrc step_up 1k
Rstep_dn lowsrc step_dn 1k
{chr(10).join(f"Rstep_size{k} lowsrc step_size{k} 1k" for k in range(6))}
Cspine clk_out 0 100f

{start}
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
    return hertz, (second - first) / hertz, measure.last_point(Path(folder) / "ring.raw")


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
            found = list(pool.map(lambda job: ring_run(corner, *job[0], job[1]), zip(points, names)))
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
    return {"band": band, "vctrl": volts[-1], "kvco": kvco, "local_kvco": local, "drift": drift,
            "nodes": core_nodes(last[2]), "probes": [(point, run[0]) for point, run in runs],
            "period_step": period_step}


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


def held_run(corner, band, gain, vctrl, state, shift, folder):
    """Timing error at the first sampling instant, the pump's charge over that cycle, the ring frequency, and the
    pump pulse's delay and length, with vctrl and zero held."""
    stop = LEAD + shift + HELD_LENGTH
    data = simulate(deck(corner, band, gain, "held", vctrl, LEAD + shift, stop, folder, state, HELD_SIGNALS),
                    folder, HELD_SIGNALS)
    t = data["time"]
    instants, errors = measure.phase_errors(t, data["track"], data["ring_p"], data["ring_n"], corner.vdd, 0.0)
    if len(instants) == 0 or instants[0] + CHARGE_WINDOW > t[-1] or instants[0] - CHARGE_FROM < QUIET_START:
        raise SystemExit(f"no sampling instant in the held run {folder} with a whole pump cycle about it")
    # the ring in the core settles from its start for 1.5 ns at tt and 4 ns at ff, so its frequency is taken
    # over the run's last periods only
    rising = measure.crossings(t, data["ring_p"] - data["ring_n"], 0.0, "rise")[-(FREQUENCY_PERIODS + 1):]
    if len(rising) < FREQUENCY_PERIODS + 1 or rising[0] < instants[0]:
        raise SystemExit(f"the held run {folder} has fewer than {FREQUENCY_PERIODS} ring periods after its sampling instant")
    starts = measure.crossings(t, data["pump_en"], corner.vdd / 2, "rise")
    ends = measure.crossings(t, data["pump_en"], corner.vdd / 2, "fall")
    starts = starts[starts > instants[0] - 0.5 * TREF]
    if len(starts) == 0 or not np.any(ends > starts[0]):
        raise SystemExit(f"no pump pulse after the sampling instant in {folder}")
    return {"shift": shift, "error_ps": float(errors[0]), "vctrl": vctrl,
            "charge": window_charge(data, instants[0] - CHARGE_FROM, instants[0] + CHARGE_WINDOW),
            "hertz": (len(rising) - 1) / (rising[-1] - rising[0]),
            "pump_delay": starts[0] - instants[0], "pump_pulse": ends[ends > starts[0]][0] - starts[0]}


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


def search_locked_phase(charge_at, period_ps):
    """The pump's stable zero against timing error. One round spreads PHASE_POINTS runs across the period, and
    each further round puts two runs about the chord's zero, a quarter of the bracket apart, until the bracket
    is under NARROW_PS. charge_at(errors) runs one held run for each wanted error and returns
    (error, charge) as measured."""
    points = list(charge_at(np.linspace(period_ps / 2, -period_ps / 2, PHASE_POINTS, endpoint=False)))
    high, low = bracket(*falling(points, period_ps))
    before = np.inf
    for rounds in range(NARROW_ROUNDS + 1):
        q_high, q_low = charge_near(points, high, period_ps), charge_near(points, low, period_ps)
        width = high - low
        if width <= NARROW_PS:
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
    """The held runs' charge against error, through a periodic spline, on 64 errors across one ring period."""
    errors = np.array([near(e, 0.0, period_ps) for e, _ in points])
    order = np.argsort(errors)
    errors, charges = errors[order], np.array([q for _, q in points])[order]
    keep = np.r_[True, np.diff(errors) > 0.05]
    errors, charges = errors[keep], charges[keep]
    spline = CubicSpline(np.r_[errors, errors[0] + period_ps], np.r_[charges, charges[0]], bc_type="periodic")
    grid = np.linspace(-period_ps / 2, period_ps / 2, 64, endpoint=False)
    return grid, spline(grid - period_ps * np.floor((grid - errors[0]) / period_ps))


def fitted_plant(corner, lock, vlock, held, points, period_ps):
    """The model's plant at this corner, with the quantities a phase step exercises taken from this bench."""
    from model.plant import provisional_plant
    resistance, c1, c2 = filter_of(corner)
    vdd = corner.vdd

    # one band law about the found band, the core's own frequency at vlock
    kvco = lock["local_kvco"]
    middle = TARGET + kvco * (vdd / 2 - vlock)
    codes = sorted({0, 32, 64, 96, 127, lock["band"]})
    band_hertz = [1 / (1 / middle + lock["period_step"] * (code - lock["band"])) for code in codes]
    volts = np.linspace(0.1, 0.9, 9) * vdd
    tuning = TARGET + kvco * (volts - vlock)

    grid, charges = charge_curve(points, period_ps)
    return dataclasses.replace(
        provisional_plant(corner.name), origin=f"loop bench held runs at {corner.name}",
        band_codes=codes, band_frequencies=band_hertz,
        tuning_band=lock["band"], tuning_vctrl=volts, tuning_frequencies=tuning,
        charge_code=GAIN, charge_period=period_ps * 1e-12, charge_errors=grid * 1e-12, charges=charges,
        pump_pulse=np.mean([run["pump_pulse"] for run in held]), pump_delay=np.mean([run["pump_delay"] for run in held]),
        resistance=resistance, c1=c1, c2=c2)


def model_step(plant, band, vlock, initial_ps, cycles):
    """Phase error in ps at each reference edge of the model from the same preset and step."""
    from model.step_response import phase_step
    errors = phase_step(plant, band, vctrl=vlock, gain=GAIN, ratio=RATIO, step=initial_ps * 1e-12, cycles=cycles)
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


def main():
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
        if held:
            base = min(held, key=lambda run: abs(near(run["error_ps"], targets[0], period_ps) - targets[0]))
            shifts = [reference_shift(base["shift"], near(base["error_ps"], target, period_ps), target)
                      for target in targets]
        else:
            shifts = [wrapped(-target * 1e-12) for target in targets]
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
    cycles = SETTLE_CYCLES + HOLD_CYCLES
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
    """Phase errors of the settling run and the figures taken from it, formatted, by name."""
    t = data["time"]
    instants, errors = measure.phase_errors(t, data["track"], data["ring_p"], data["ring_n"], vdd, offset_ps)
    if len(errors) < cycles:
        raise SystemExit(f"{len(errors)} sampling instants in a run of {cycles} cycles")
    hold_from, hold_to = instants[-HOLD_CYCLES], instants[-1]
    edges = measure.crossings(t, data["clk_out"], vdd / 2, "rise")
    tie_ps = measure.tie(edges[(edges >= hold_from) & (edges < hold_to)], 1 / TARGET)
    found = {
        "initial_error_ps": f"{errors[0]:.2f}",
        "settled_error_ps": f"{measure.settled_error_ps(errors):.3f}",
        "lock_error_ps": f"{measure.lock_error_ps(errors):.3f}",
        "count_errors": f"{measure.count_errors(t, data['track'], data['clk_out'], vdd, RATIO, HOLD_CYCLES)}",
        "dj_pp_ps": f"{measure.dj_pp(tie_ps):.3f}",
        "spur_dbc": f"{measure.spur_dbc(tie_ps, 1 / TARGET, FREF):.2f}",
        "spur_spectrum_dbc": f"{measure.spur_from_spectrum(t, data['clk_out'], TARGET, FREF):.2f}",
        "power_mw": f"{measure.average_power(t, data['supply'], vdd, hold_from, hold_to):.3f}",
    }

    # a tail too flat to fit gives no time constant, which is reported rather than failing the run's figures
    try:
        tail_ps, tail_tau = measure.exponential_tail(instants[TAIL_FROM:], errors[TAIL_FROM:])
        found["tail_ps"], found["tail_tau_ns"] = f"{tail_ps:.3f}", f"{tail_tau * 1e9:.1f}"
    except ValueError as failure:
        print(f"no tail fitted to the settling run: {failure}", file=sys.stderr)
    return instants, errors, found


if __name__ == "__main__":
    main()
