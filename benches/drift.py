#!/usr/bin/env python3
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import loop  # noqa: E402
import sspd  # noqa: E402
from model import drift as logic_code  # noqa: E402
from model.loop import TEST_CHARGE_CYCLES  # noqa: E402
from pll import measure  # noqa: E402
from pll.ngspice import SimulationError  # noqa: E402

RATIO = loop.RATIO
GAIN = loop.GAIN
BAND = 63
TARGET_BAND = 64
WINDOW_LOW = 0.25
# vctrl sits this far below the comparator's threshold when the tracker writes the band
BEYOND = 2e-3
BEFORE_CYCLES = 2
AFTER_CYCLES = 16
# the logic's registers change this long after the reference source's edge (refbuf, then clock to output)
CLOCK_TO_Q = 150e-12
EDGE = 30e-12
SIGNALS = {"track": "v(xcore.track)", "ring_p": "v(xcore.p0)", "ring_n": "v(xcore.p4)", "clk_out": "v(clk_out)",
           "vctrl": "v(xcore.vctrl)", "zero": "v(xcore.zero)", "step_up": "v(step_up)"}


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def stepped_source(name, before, after, at, vdd):
    """A logic output through 1 kohm that changes from one level to another at `at` with a real edge."""
    lines = [f"R{name} {name}src {name} 1k", f".ic v({name})={before * vdd}"]
    if before == after:
        return "\n".join([f"V{name} {name}src 0 {before * vdd}"] + lines)
    return "\n".join([f"V{name} {name}src 0 pwl(0 {before * vdd} {at:.6g} {before * vdd} {at + EDGE:.6g} {after * vdd})"]
                     + lines)


def drift_deck(corner, vstart, period, ref_delay, code, stop, folder, state):
    """The whole core locked at band 63 with vctrl and zero at vstart, a reference of the given period, and the band
    write to 64 with the step charge on reference edge BEFORE_CYCLES, as pll_ctrl drives them."""
    vdd = corner.vdd
    step = 1 / (RATIO / period) / loop.STEPS_PER_RING_CYCLE
    write = ref_delay + BEFORE_CYCLES * period + CLOCK_TO_Q
    drives = [stepped_source(f"band{6 - k}", low, high, write, vdd)
              for k, (low, high) in enumerate(zip(bits(BAND, 7), bits(TARGET_BAND, 7)))]
    drives += [stepped_source(f"gain{1 - k}", level, level, write, vdd) for k, level in enumerate(bits(GAIN, 2))]
    drives += [stepped_source(f"step_size{5 - k}", 0, level, write, vdd) for k, level in enumerate(bits(code, 6))]
    drives.append(f"Vstep_up step_upsrc 0 pwl(0 0 {write:.6g} 0 {write + EDGE:.6g} {vdd} {write + period:.6g} {vdd} "
                  f"{write + period + EDGE:.6g} 0)\nRstep_up step_upsrc step_up 1k\n.ic v(step_up)=0")
    given = dict(state)
    given["xcore.vctrl"] = given["xcore.zero"] = vstart
    start = "\n".join(f".ic v({node})={volts:.6g}" for node, volts in given.items())
    return f"""pll drift step at ratio {RATIO}
.include {corner.header}
.include {corner.netlist}
.include {loop.core_file(corner, "loop", vstart, folder)}
.options method=trap

Vsupply vdd 0 {vdd}

* reference through 50 ohm
Vref refsrc 0 PULSE(0 {vdd} {ref_delay} 100p 100p {period / 2 - 100e-12} {period})
Rref refsrc ref_in 50

* logic outputs: band, gain and step from the write edge on, the rest held low
{chr(10).join(drives)}
Vlow lowsrc 0 0
Rsteer_up lowsrc steer_up 1k
Rsteer_dn lowsrc steer_dn 1k
Rpreset lowsrc preset 1k
Rtdc_en lowsrc tdc_en 1k
Rcnt_en lowsrc cnt_en 1k
Rrearm lowsrc rearm 1k
Rtrip_low lowsrc trip_low 1k
Vhigh highsrc 0 {vdd}
Rpump_en highsrc pump_en 1k
Rstep_dn lowsrc step_dn 1k

* window comparator clocked every 16 reference cycles
Vclk_cmp clk_cmp_src 0 PULSE(0 {vdd} {ref_delay + 1e-9} 50p 50p {period - 100e-12} {16 * period})
Rclk_cmp clk_cmp_src clk_cmp 1k

{loop.CORE_INSTANCE}
Cspine clk_out 0 100f

{start}
.control
tran {step:.4g} {stop:.6g} 0 {step:.4g} uic
wrdata run.dat {' '.join(SIGNALS.values())}
.endc
.end
"""


# figures

def window_frequency(rising, start, end):
    """Ring frequency from the rising crossings inside one window."""
    inside = rising[(rising >= start) & (rising <= end)]
    if len(inside) < 3:
        raise ValueError(f"{len(inside)} ring crossings from {start * 1e9:.3f} to {end * 1e9:.3f} ns")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def step_figures(t, data, vdd, offset_ps, write, period, ratio=RATIO):
    """Output cycles slipped from the write edge on, the largest phase move from the error sampled at that edge,
    and the ring frequency over the cycle after the step charge against the cycle before the write."""
    instants, errors = measure.phase_errors(t, data["track"], data["ring_p"], data["ring_n"], vdd, offset_ps)
    later = np.flatnonzero(instants > write - period / 2)
    if len(later) == 0 or later[0] < 1 or len(instants) < later[0] + 3:
        raise ValueError("the run lacks a sampling instant before the write or two after it")
    s = int(later[0])
    edges = measure.crossings(t, data["clk_out"], vdd / 2, "rise")
    counts = np.diff(np.searchsorted(edges, instants))[s:]
    rising = measure.crossings(t, np.asarray(data["ring_p"]) - np.asarray(data["ring_n"]), 0.0, "rise")
    before = window_frequency(rising, instants[s - 1], instants[s])
    after = window_frequency(rising, instants[s + 1] + period / 8, instants[s + 2] + period / 8)

    # cycles gained on the reference, from the ring crossing nearest each sampling instant, unwrap the error
    nearest = np.argmin(np.abs(rising[None, :] - instants[s:, None]), axis=1)
    gained = (nearest - nearest[0]) - ratio * np.arange(len(nearest))
    ring_ps = 1e12 * period / ratio
    unwrapped = errors[s:] - gained * ring_ps
    return {"slips": int(abs(gained[-1])),
            "count_errors": int(np.count_nonzero(counts != ratio)),
            "excursion_ps": float(np.max(np.abs(unwrapped - unwrapped[0]))),
            "error_at_write_ps": float(errors[s]),
            "residual_pct": float(100 * (after - before) / before),
            "cycles_after": len(counts),
            "instants": instants, "errors": errors}


def main():
    corner = loop.Corner()
    vdd, folder = corner.vdd, corner.folder
    phases = loop.Phases()
    vstart = WINDOW_LOW * vdd - BEYOND
    middle = vdd / 2

    # test charge onto the filter, and the ring at the write band with its loads, with the core at rest beside it
    resistance, c1, c2 = loop.filter_of(corner)
    steer = sspd.steering(corner.header, corner.netlist, folder)
    level = steer["levels"].index(0.5)
    with phases("lock"), ThreadPoolExecutor(loop.WORKERS) as pool:
        power_up = pool.submit(loop.operating_point, corner, BAND, GAIN, vstart, folder / "start")
        at_start = pool.submit(loop.ring_run, corner, BAND, vstart, folder / "ring" / "start")
        hertz, _, nodes = at_start.result()
        fref = hertz / RATIO
        test = (steer["up_a"][level] - steer["dn_a"][level]) / 2 * TEST_CHARGE_CYCLES / fref / (c1 + c2)
        runs = {name: pool.submit(loop.ring_run, corner, band, volts, folder / "ring" / name)
                for name, band, volts in (("chord", BAND, vstart + test), ("band0", 0, middle), ("band127", 127, middle))}
        found = {name: run.result()[0] for name, run in runs.items()}
        state = power_up.result() | loop.core_nodes(nodes)

    # the code pll_ctrl would write, from its own counts at this reference
    counts = [int(np.floor(8 * logic_code.FINDER_PERIODS * found[name] / fref)) for name in ("band0", "band127")]
    quarters = logic_code.band_step_quarters(*counts, RATIO)
    chord = int(np.floor(8 * logic_code.CHORD_PERIODS * (found["chord"] - hertz) / fref))
    code = logic_code.step_code(quarters, chord)

    # locked phase from the pump's zero, with vctrl and zero held at the start
    period_ps = 1e12 / hertz
    held = []

    def charge_at(targets):
        if held:
            base = min(held, key=lambda run: abs(loop.near(run["error_ps"], targets[0], period_ps) - targets[0]))
            shifts = [loop.reference_shift(base["shift"], loop.near(base["error_ps"], target, period_ps), target)
                      for target in targets]
        else:
            shifts = [loop.wrapped(-target * 1e-12) for target in targets]
        names = [folder / "phase" / f"run{len(held) + k}" for k in range(len(targets))]
        with ThreadPoolExecutor(loop.WORKERS) as pool:
            runs = list(pool.map(lambda job: loop.held_run(corner, BAND, GAIN, vstart, state, *job), zip(shifts, names)))
        held.extend(runs)
        return [(run["error_ps"], run["charge"]) for run in runs]

    with phases("phase"):
        offset_ps, _, _ = loop.search_locked_phase(charge_at, period_ps)
    final = held[-2:]
    core_hertz = float(np.mean([run["hertz"] for run in final]))
    period = RATIO / core_hertz

    # the write on transistors throughout
    base = min(final, key=lambda run: abs(run["error_ps"] - offset_ps))
    shift = loop.reference_shift(base["shift"], base["error_ps"], offset_ps)
    ref_delay = loop.LEAD + shift
    stop = ref_delay + (BEFORE_CYCLES + AFTER_CYCLES + 0.5) * period
    with phases("step"):
        data = loop.simulate(drift_deck(corner, vstart, period, ref_delay, code, stop, folder / "step", state),
                             folder / "step", SIGNALS)
    write = ref_delay + BEFORE_CYCLES * period
    figures = step_figures(data["time"], data, vdd, offset_ps, write, period)
    np.savetxt(folder / "drift_phase_error.txt", np.column_stack([figures["instants"], figures["errors"]]),
               header="instant_s error_ps")

    print(f"drift_band = {BAND} to {TARGET_BAND}")
    print(f"drift_vstart = {vstart:.5f}")
    print(f"drift_fref_mhz = {1e-6 / period:.4f}")
    print(f"drift_ring_ghz = {hertz / 1e9:.5f}")
    print(f"drift_core_ghz = {core_hertz / 1e9:.5f}")
    print(f"drift_test_step_mv = {test * 1e3:.2f}")
    print(f"drift_counts = {counts[0]} {counts[1]}")
    print(f"drift_band_step_quarters = {quarters}")
    print(f"drift_chord = {chord}")
    print(f"drift_code = {code}")
    print(f"drift_locked_offset_ps = {offset_ps:.3f}")
    print(f"drift_held_runs = {len(held)}")
    print(f"drift_error_at_write_ps = {figures['error_at_write_ps']:.3f}")
    print(f"drift_cycles_after = {figures['cycles_after']}")
    print(f"drift_count_errors = {figures['count_errors']}")
    print(f"drift_slips = {figures['slips']}")
    print(f"drift_excursion_ps = {figures['excursion_ps']:.3f}")
    print(f"drift_residual_signed_pct = {figures['residual_pct']:.4f}")
    print(f"drift_residual_pct = {abs(figures['residual_pct']):.4f}")
    print(f"cpu_per_cycle_s = {phases.cpu['step'] / (stop / period):.1f}")
    print(phases.lines())


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError, OSError) as failure:
        print(f"drift bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
