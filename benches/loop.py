import hashlib
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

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
# the ring's band switches hold floating nodes that take 3.5 ns to settle from power-up at ff
FIRST_EDGE = 4.5e-9
GAIN = 1
POWER_UP = 30e-9
SEARCH_POINTS = (8, 4)
WORKERS = 4
RING_PATTERN = [0, 0, 1, 1, 1, 1, 0, 0]

# phase is read on the ring nodes, since the sampler's kickback bends the tap edges it samples
LOOP_SIGNALS = {"track": "v(xcore.track)", "ring_p": "v(xcore.p0)", "ring_n": "v(xcore.p4)",
                "clk_out": "v(clk_out)", "supply": "i(vsupply)", "vctrl": "v(xcore.vctrl)", "zero": "v(xcore.zero)"}
HELD_SIGNALS = {"track": "v(xcore.track)", "ring_p": "v(xcore.p0)", "ring_n": "v(xcore.p4)",
                "pump": "i(v.xcore.vheld_vctrl)"}


class Corner:
    def __init__(self):
        self.header, self.netlist, self.folder = ngspice.corner_files()
        self.vdd = ngspice.header_value(self.header, "vdd")
        self.name = os.environ.get("SIGNOFF_CORNER", "?")


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def core_file(corner, mode, vctrl):
    """pll_core as it stands for one kind of run: whole, with vctrl and zero held, or with the ring held still too."""
    core = (ROOT / "cells/pll_core.spice").read_text()
    held = f"Vheld_vctrl vctrl vss {vctrl}\nVheld_zero zero vss {vctrl}\n"
    if mode == "still":
        still = "\n".join(f"Vheld{k} p{k} vss {level * corner.vdd}" for k, level in enumerate(RING_PATTERN))
        core = "\n".join(held + still if line.startswith("Xring ") else line for line in core.split("\n"))
    elif mode == "held":
        core = core.replace(".ends pll_core", held + ".ends pll_core")
    path = Path(corner.netlist).parent / f"pll_core_{hashlib.sha1(core.encode()).hexdigest()[:12]}.spice"
    if not path.exists():
        spare = path.with_suffix(f".{os.getpid()}.tmp")
        spare.write_text(core)
        spare.replace(path)
    return path


def deck(corner, band, gain, mode, vctrl, ref_delay, stop, state=None, signals=None):
    vdd = corner.vdd
    step = 1 / TARGET / STEPS_PER_RING_CYCLE
    band_sources = "\n".join(f"Vband{6 - k} bandsrc{6 - k} 0 {level * vdd}\nRband{6 - k} bandsrc{6 - k} band{6 - k} 1k"
                             for k, level in enumerate(bits(band, 7)))
    gain_sources = "\n".join(f"Vgain{1 - k} gainsrc{1 - k} 0 {level * vdd}\nRgain{1 - k} gainsrc{1 - k} gain{1 - k} 1k"
                             for k, level in enumerate(bits(gain, 2)))
    if mode == "still":
        start, control = "", f"tran 1p {POWER_UP:.3g} 0 5p uic\nset filetype=ascii\nwrite start.raw"
    else:
        ring = " ".join(f"v(xcore.p{k})={level * vdd}" for k, level in enumerate(RING_PATTERN))
        given = {node: volts for node, volts in state.items() if mode == "loop" or node not in ("xcore.vctrl", "xcore.zero")}
        if mode == "loop":
            given["xcore.vctrl"] = given["xcore.zero"] = vctrl
        start = "\n".join(f".ic v({node})={volts:.6g}" for node, volts in given.items()) + f"\n.ic {ring}"
        control = f"tran {step:.4g} {stop:.6g} 0 {step:.4g} uic\nwrdata run.dat {' '.join(signals.values())}"
    return f"""pll loop at ratio {RATIO}
.include {corner.header}
.include {corner.netlist}
.include {core_file(corner, mode, vctrl)}
.options method=trap

Vsupply vdd 0 {vdd}

* reference through 50 ohm
Vref refsrc 0 PULSE(0 {vdd} {ref_delay} 100p 100p {TREF / 2 - 100e-12} {TREF})
Rref refsrc ref_in 50

* preset band and gain, finder off
{band_sources}
{gain_sources}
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

Xcore vdd 0 ref_in band6 band5 band4 band3 band2 band1 band0 gain1 gain0 steer_up steer_dn preset
+ tdc_en cnt_en clk_cmp rearm clk_out above below phase7 phase6 phase5 phase4 phase3 phase2 phase1 phase0
+ count7 count6 count5 count4 count3 count2 count1 count0 pll_core
Cspine clk_out 0 100f

{start}
.control
{control}
.endc
.end
"""


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(text, folder, signals):
    ngspice.run(text, folder, "run", timeout=4 * 3600)
    return measure.read_wrdata(Path(folder) / "run.dat", list(signals))


def operating_point(corner, band, gain, vctrl, folder):
    """Every node after a power-up with the ring held still and no reference, since the latches have no unique operating point."""
    # steps of 5 ps at most, because longer ones stall on the pump's control inputs at ss
    ngspice.run(deck(corner, band, gain, "still", vctrl, 1.0, 0), folder, "start")
    state = {node: volts for node, volts in last_point(Path(folder) / "start.raw").items()
             if re.fullmatch(r"xcore\.[\w.]+", node) and not re.fullmatch(r"xcore\.p\d", node)}
    if "xcore.vctrl" not in state:
        raise SystemExit(f"the power-up run in {folder} gave no vctrl")
    return state


def last_point(path):
    """Node voltages at the last time point of an ASCII raw file."""
    head, _, values = Path(path).read_text().partition("Values:")
    width = int(re.search(r"No\. Variables:\s+(\d+)", head)[1])
    points = int(re.search(r"No\. Points:\s+(\d+)", head)[1])
    columns = re.findall(r"(?m)^\s+(\d+)\s+(\S+)\s+(\S+)\s*$", head.split("\nVariables:")[1])
    numbers = values.split()
    if len(columns) != width or len(numbers) != points * (width + 1) or int(numbers[-(width + 1)]) != points - 1:
        raise SystemExit(f"{path} is not {points} points of {width} vectors")
    last = numbers[-width:]
    return {name[2:-1].lower(): float(last[int(index)]) for index, name, kind in columns
            if kind == "voltage" and name.startswith("v(")}


def ring_frequency(corner, band, vctrl, state, folder):
    """Free-running frequency inside the whole core, with vctrl held and no reference edge."""
    stop = FIRST_EDGE + 1.5e-9
    data = simulate(deck(corner, band, 0, "held", vctrl, 1.0, stop, state, HELD_SIGNALS), folder, HELD_SIGNALS)
    rising = measure.crossings(data["time"], data["ring_p"] - data["ring_n"], 0.0, "rise")
    rising = rising[rising > FIRST_EDGE]
    if len(rising) < 3:
        raise SystemExit(f"the ring in {folder} gave {len(rising)} edges after {FIRST_EDGE * 1e9:g} ns")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def lock_point(corner, state):
    """Band whose mid-rail frequency is nearest the target, the fine control that gives the target there, and Kvco."""
    vdd, folder, known = corner.vdd, corner.folder / "ring", {}

    def frequencies(points):
        todo = [point for point in dict.fromkeys(points) if point not in known]
        with ThreadPoolExecutor(WORKERS) as pool:
            found = pool.map(lambda point: ring_frequency(corner, *point, state, folder / f"b{point[0]}_v{point[1] * 1e3:.3f}"), todo)
            known.update(zip(todo, found))
        return [known[point] for point in points]

    low, high = 0, 127
    while high - low > 1:
        codes = sorted({int(round(code)) for code in np.linspace(low, high, WORKERS + 2)[1:-1]} - {low, high})
        faster = [code for code, hertz in zip(codes, frequencies([(code, vdd / 2) for code in codes])) if hertz > TARGET]
        low, high = max(faster, default=low), min((code for code in codes if code not in faster), default=high)
    band = min((low, high), key=lambda code: abs(frequencies([(code, vdd / 2)])[0] - TARGET))

    volts = [0.45 * vdd, 0.55 * vdd]
    hertz = frequencies([(band, v) for v in volts])
    kvco = (hertz[1] - hertz[0]) / (volts[1] - volts[0])
    for _ in range(4):
        volts.append(volts[-1] + (TARGET - hertz[-1]) * (volts[-1] - volts[-2]) / (hertz[-1] - hertz[-2]))
        hertz += frequencies([(band, volts[-1])])
        if abs(hertz[-1] - TARGET) < 2e-5 * TARGET:
            break
    return band, volts[-1], hertz[-1], kvco


def pump_charge(corner, band, gain, vlock, state, shift, folder):
    """Timing error at the first sampling instant and the pump's charge there, with vctrl and zero held."""
    stop = FIRST_EDGE + shift + 1.2 * TREF
    data = simulate(deck(corner, band, gain, "held", vlock, FIRST_EDGE + shift, stop, state, HELD_SIGNALS), folder, HELD_SIGNALS)
    instants, errors = measure.phase_errors(data["time"], data["track"], data["ring_p"], data["ring_n"], corner.vdd, 0.0)
    if len(instants) == 0:
        raise SystemExit(f"no sampling instant in the held run {folder}")
    return errors[0], window_charge(data, instants[0] - 1e-9, instants[0] + 0.7 * TREF)


def locked_phase(corner, band, gain, vlock, state, first_error_ps):
    """The pump's stable zero against timing error, bracketed in two rounds of held one-cycle runs."""
    period_ps = 1e12 / TARGET
    targets = np.linspace(period_ps / 2, -period_ps / 2, SEARCH_POINTS[0], endpoint=False)
    found = []
    for round_ in range(len(SEARCH_POINTS)):
        folders = [corner.folder / "phase" / f"round{round_}_{k}" for k in range(len(targets))]
        shifts = [wrapped((first_error_ps - target) * 1e-12) for target in targets]
        with ThreadPoolExecutor(WORKERS) as pool:
            found += pool.map(lambda job: pump_charge(corner, band, gain, vlock, state, *job), zip(shifts, folders))
        errors, charges = (np.array(values) for values in zip(*sorted(found, reverse=True)))
        high, low = bracket(errors, charges)
        targets = np.linspace(high, low, SEARCH_POINTS[-1] + 2)[1:-1]
    np.savetxt(corner.folder / "pump_charge.txt", np.column_stack([errors, charges * 1e15]), header="error_ps charge_fC")
    return pump_zero(errors, charges)


def bracket(errors, charges):
    """The adjacent errors, falling, across which the charge goes from positive to not positive."""
    for k in range(len(errors) - 1):
        if charges[k] > 0 >= charges[k + 1] and errors[k] > errors[k + 1]:
            return errors[k], errors[k + 1]
    listing = ", ".join(f"{e:.1f} ps: {q * 1e15:.2f} fC" for e, q in zip(errors, charges))
    raise SystemExit(f"the pump charge never falls through zero with a late ring turning early ({listing})")


def window_charge(data, start, end):
    inside = (data["time"] >= start) & (data["time"] <= end)
    return np.trapezoid(data["pump"][inside], data["time"][inside])


def pump_zero(errors, charges):
    """Timing error where the charge falls through zero as the error falls, and the slope there, in C/ps."""
    high, low = bracket(errors, charges)
    q_high, q_low = charges[errors == high][0], charges[errors == low][0]
    slope = (q_high - q_low) / (high - low)
    return high - q_high / slope, slope


def wrapped(seconds):
    period = 1 / TARGET
    return seconds - period * np.floor(seconds / period)


def plot(path, instants, errors, data, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    top.plot(instants * 1e9, errors, ".-")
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
    vdd, folder = corner.vdd, corner.folder
    gain = GAIN

    # lock point at this corner
    state = operating_point(corner, 64, gain, vdd / 2, folder / "start")
    band, vlock, found, kvco = lock_point(corner, state)
    state = operating_point(corner, band, gain, vlock, folder / "start_lock")

    # two cycles first, timed
    before = cpu_seconds()
    probe = simulate(deck(corner, band, gain, "loop", vlock, FIRST_EDGE, FIRST_EDGE + 2 * TREF, state, LOOP_SIGNALS),
                     folder / "probe", LOOP_SIGNALS)
    cpu_per_cycle = (cpu_seconds() - before) / 2
    _, raw = measure.phase_errors(probe["time"], probe["track"], probe["ring_p"], probe["ring_n"], vdd, 0.0)

    # locked phase from the pump's zero
    offset_ps, charge_slope = locked_phase(corner, band, gain, vlock, state, raw[0])

    # settling run from the phase step
    cycles = SETTLE_CYCLES + HOLD_CYCLES
    shift = wrapped((raw[0] - offset_ps - STEP_PS) * 1e-12)
    stop = FIRST_EDGE + shift + (cycles + 0.5) * TREF
    data = simulate(deck(corner, band, gain, "loop", vlock, FIRST_EDGE + shift, stop, state, LOOP_SIGNALS),
                    folder / "settle", LOOP_SIGNALS)
    t = data["time"]
    instants, errors = measure.phase_errors(t, data["track"], data["ring_p"], data["ring_n"], vdd, offset_ps)
    if len(errors) < cycles:
        raise SystemExit(f"{len(errors)} sampling instants in a run of {cycles} cycles")

    hold_from, hold_to = instants[-HOLD_CYCLES], instants[-1]
    edges = measure.crossings(t, data["clk_out"], vdd / 2, "rise")
    tie_ps = measure.tie(edges[(edges >= hold_from) & (edges < hold_to)], 1 / TARGET)

    print(f"lock_band = {band}")
    print(f"lock_vctrl = {vlock:.5f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"locked_offset_ps = {offset_ps:.3f}")
    print(f"pump_charge_fc_per_ps = {charge_slope * 1e15:.4f}")
    print(f"cpu_per_cycle_s = {cpu_per_cycle:.2f}")
    print(f"initial_error_ps = {errors[0]:.2f}")
    print(f"settled_error_ps = {measure.settled_error_ps(errors):.3f}")
    print(f"lock_error_ps = {measure.lock_error_ps(errors):.3f}")
    print(f"count_errors = {measure.count_errors(t, data['track'], data['clk_out'], vdd, RATIO, HOLD_CYCLES)}")
    print(f"dj_pp_ps = {measure.dj_pp(tie_ps):.3f}")
    print(f"spur_dbc = {measure.spur_dbc(tie_ps, 1 / TARGET, FREF):.2f}")
    print(f"spur_spectrum_dbc = {measure.spur_from_spectrum(t, data['clk_out'], TARGET, FREF):.2f}")
    print(f"power_mw = {measure.average_power(t, data['supply'], vdd, hold_from, hold_to):.3f}")
    np.savetxt(folder / "phase_error.txt", np.column_stack([instants, errors]), header="instant_s error_ps")
    plot(folder / "lock_transient.png", instants, errors, data, corner.name)


if __name__ == "__main__":
    main()
