#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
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

# each direction across the carry: the band before and after, and the window edge that triggers it
DIRECTIONS = {"up": (63, 64, 0.25), "down": (64, 63, 0.75)}
BEYOND = logic_code.BEYOND

# a short settling run from the locked phase hands the core over in lock; the step comes on the transistor
# run's second reference edge and the run lasts ten cycles after it. the reference runs at 186 to 195 MHz at
# the carry, so a cycle costs a third more than the loop bench's, and 150 steps a ring cycle keep both
# directions near 40 CPU minutes; at 200 they took 52 with two more settling cycles and one more before the step
SETTLE_CYCLES = 8
BEFORE_CYCLES = 1
AFTER_CYCLES = 10
TRANSISTOR_STEPS = 150

# the logic's registers change this long after the reference source's edge (refbuf, then clock to output)
CLOCK_TO_Q = 150e-12
EDGE = 30e-12

# the ring's own runs beside the lock point, for its frequency law there: one further out than the window edge
OUTWARD = 30e-3

# one ngspice run at a time in each direction, the two directions side by side
WORKERS = 1

# the held runs only place the start near lock, which the settling run then closes, so the search stops one
# round sooner than the loop bench's
NARROW_PS = 15.0

SIGNALS = {"track": "v(xcore.track)", "ring_p": "v(xcore.p0)", "ring_n": "v(xcore.p4)", "clk_out": "v(clk_out)",
           "vctrl": "v(xcore.vctrl)", "zero": "v(xcore.zero)", "step_up": "v(step_up)", "step_dn": "v(step_dn)",
           "ring_band6": "v(xcore.ring_band6)", "ring_band0": "v(xcore.ring_band0)"}


def bits(value, width):
    if not 0 <= value < 1 << width:
        raise ValueError(f"{value} does not fit in {width} bits")
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def retime(fref):
    """The loop bench's reference and the lengths that follow it, set for a reference of fref."""
    loop.FREF = fref
    loop.TREF = 1 / fref
    loop.TARGET = RATIO * fref
    loop.HELD_LENGTH = 0.65 * loop.TREF
    loop.FULL_WINDOW = loop.TREF - loop.CHARGE_FROM
    loop.FULL_LENGTH = (loop.HELD_INSTANT + 1.05) * loop.TREF
    loop.CHARGE_WINDOW = 0.5 * loop.TREF


def pulse(start, stop, vdd):
    return f"pwl(0 0 {start:.6g} 0 {start + EDGE:.6g} {vdd} {stop:.6g} {vdd} {stop + EDGE:.6g} 0)"


def logic_writes(text, vdd, before, after, code, rising, period):
    """A loop deck with pll_ctrl's drift step: the step pulse and its size from the rising reference edge for one
    cycle, and the band register written on the falling edge inside it, each a logic output through 1 kohm."""
    start = rising + CLOCK_TO_Q
    write = rising + period / 2 + CLOCK_TO_Q
    upward = after > before
    lines = text.split("\n")

    def replace(pattern, new):
        found = [k for k, line in enumerate(lines) if re.fullmatch(pattern, line)]
        if len(found) != 1:
            raise ValueError(f"the loop deck has {len(found)} lines like {pattern!r}, one is expected")
        lines[found[0]] = new

    for k, (old, new) in enumerate(zip(bits(before, 7), bits(after, 7))):
        net = f"band{6 - k}"
        level = f"pwl(0 {old * vdd} {write:.6g} {old * vdd} {write + EDGE:.6g} {new * vdd})" if old != new else old * vdd
        replace(rf"V{net} {net}src 0 \S+", f"V{net} {net}src 0 {level}")
    moved = "step_up" if upward else "step_dn"
    replace(rf"R{moved} lowsrc {moved} 1k",
            f"V{moved} {moved}src 0 {pulse(start, start + period, vdd)}\nR{moved} {moved}src {moved} 1k")
    for k, level in enumerate(bits(code, 7)):
        net = f"step_size{6 - k}"
        if level:
            replace(rf"R{net} lowsrc {net} 1k", f"Rstep_size{6 - k} highsrc {net} 1k\n.ic v({net})={vdd}")
    return "\n".join(lines)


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


def shortest_period(t, clk_out, vdd, start):
    """Shortest and longest period of the output clock from `start` on, from its rising mid-rail crossings."""
    edges = measure.crossings(t, clk_out, vdd / 2, "rise")
    edges = edges[edges >= start]
    if len(edges) < 3:
        raise ValueError(f"{len(edges)} output edges after {start * 1e9:.3f} ns, at least 3 are needed")
    periods = np.diff(edges)
    return float(periods.min()), float(periods.max())


# one direction

def step_size(found, fref, before):
    """The code pll_ctrl would write: its finder counts at bands 0 and 127, the band step at the band before the
    step, and its chord over one test charge from the window edge that triggers the step ("edge") inwards ("chord")."""
    counts = [int(np.floor(8 * logic_code.FINDER_PERIODS * found[name] / fref)) for name in ("band0", "band127")]
    quarters = logic_code.band_step_quarters(*counts, RATIO, before)
    chord = int(np.floor(8 * logic_code.CHORD_PERIODS * abs(found["chord"] - found["edge"]) / fref))
    return counts, quarters, chord, logic_code.step_code(quarters, chord)


def direction(name):
    before, after, fraction = DIRECTIONS[name]
    upward = after > before
    corner = loop.Corner()
    vdd, folder = corner.vdd, corner.folder / name
    edge = fraction * vdd
    vstart = edge - BEYOND if upward else edge + BEYOND
    outward = edge - OUTWARD if upward else edge + OUTWARD
    gain = loop.chosen_gain(corner.name)
    resistance, c1, c2 = loop.filter_of(corner)
    phases = loop.Phases()

    # the ring at the lock point with its loads, the core at rest beside it, the test charge and the ring runs
    # that the logic's counts and chord come from
    with phases("lock"), ThreadPoolExecutor(WORKERS) as pool:
        record = loop.ring_record(corner, before, vstart, folder / "ring" / "start")
        retime(record["hertz"] / RATIO)
        fref = loop.FREF
        steer = sspd.steering(corner.header, corner.netlist, folder)
        level = steer["levels"].index(0.5)
        test = (steer["up_a"][level] - steer["dn_a"][level]) / 2 * TEST_CHARGE_CYCLES / fref / (c1 + c2)
        points = {"edge": (before, edge), "chord": (before, edge + (test if upward else -test)),
                  "outward": (before, outward), "band0": (0, vdd / 2), "band127": (127, vdd / 2)}
        runs = {key: pool.submit(loop.ring_record, corner, *point, folder / "ring" / f"run{k}")
                for k, (key, point) in enumerate(points.items())}
        loads = pool.submit(loop.input_loads, corner, folder / "loads")
        power_up = pool.submit(loop.operating_point, corner, before, gain, vstart, folder / "start")
        records = {key: run.result() for key, run in runs.items()}
        loads, state = loads.result(), power_up.result() | loop.core_nodes(record["nodes"])
    found = {key: run["hertz"] for key, run in records.items()}
    counts, quarters, chord, code = step_size(found, fref, before)
    at_band = sorted([(vstart, record["hertz"], record["draw"])]
                     + [(points[key][1], records[key]["hertz"], records[key]["draw"]) for key in ("edge", "chord", "outward")])
    lock = {"band": before, "vctrl": vstart, "record": record, "at_band": at_band}

    # the loop bench's settled state at this band and reference: the behavioural core started where the ring's
    # own run ended, its quiet currents settled, the locked phase from its held runs, and a settling run
    ring_law = loop.frequency_law(at_band, vstart, 1.0)
    vheld = loop.law_vctrl(ring_law, vstart, loop.TARGET)
    held_core = loop.behavioural_core(corner, lock, ring_law, loads, folder / "behavioural", held=vheld)
    start = {node: volts for node, volts in loop.behavioural_state(state).items()
             if node not in {f"xcore.{n}" for n in loop.RING_NODES}}
    start["xcore.ring_phase"] = record["phase_at_end"] % 1.0
    with phases("core"):
        core = loop.core_run(corner, before, gain, vstart, state, folder / "core")
    with phases("presettle"):
        start = loop.presettle(corner, before, gain, vheld, start, held_core, folder / "presettle")
    lead = (1 - loop.PRESETTLE_END) * loop.TREF
    never = loop.FULL_LENGTH + loop.TREF
    period_ps = 1e12 / loop.TARGET
    held = []

    def charge_at(targets):
        shifts = loop.reference_shifts(held, targets, period_ps)
        names = [folder / "phase" / f"run{len(held) + k}" for k in range(len(targets))]
        with ThreadPoolExecutor(WORKERS) as pool:
            runs = list(pool.map(lambda job: loop.held_run(corner, before, gain, vheld, start, *job, core=held_core,
                                                          lead=lead, steps=loop.SETTLE_STEPS, window=loop.FULL_WINDOW,
                                                          length=loop.FULL_LENGTH, comparator=never,
                                                          instant=loop.HELD_INSTANT), zip(shifts, names)))
        held.extend(runs)
        return [(run["error_ps"], run["charge"]) for run in runs]

    with phases("phase"):
        offset_ps, _, _ = loop.search_locked_phase(charge_at, period_ps, NARROW_PS)
    final = held[-2:]
    core_ratio = core["hertz"] / record["hertz"]
    law = loop.frequency_law(at_band, vstart, core_ratio)
    vcore = loop.law_vctrl(law, vstart, loop.TARGET)
    behavioural = loop.behavioural_core(corner, lock, law, loads, folder / "behavioural")

    base = min(final, key=lambda run: abs(run["error_ps"] - offset_ps))
    ref_delay = lead + loop.reference_shift(base["shift"], base["error_ps"], offset_ps)
    settle_stop = ref_delay + (SETTLE_CYCLES + loop.HANDOVER) * loop.TREF
    with phases("settle"):
        loop.simulate(loop.deck(corner, before, gain, "loop", vcore, ref_delay, settle_stop, folder / "settle", start,
                                loop.SETTLE_SIGNALS, core=behavioural, steps=loop.SETTLE_STEPS, final="final.raw"),
                      folder / "settle", loop.SETTLE_SIGNALS)
    final_raw = folder / "settle" / "final.raw"
    settled = measure.last_binary_point(final_raw)
    final_raw.unlink()

    # the whole core on transistors from there, its first reference edge where the settling run's next one
    # would have met the ring, and the step on its second edge with the logic's timing
    handed = loop.handed_over(settled, core["nodes"])
    restart = loop.released_core(settled["xcore.vctrl"], settled["xcore.zero"], folder / "step")
    with phases("probe"):
        probe = loop.restart_phase(corner, before, gain, vcore, handed, folder / "probe", core["hertz"], restart)
    settled_phase = (loop.TARGET * settle_stop + settled["xcore.ring_phase"]
                     + (1 - loop.HANDOVER) * loop.TREF * loop.TARGET) % 1.0
    first_edge = loop.RESTART_LEAD + loop.reference_wait(settled_phase, probe, core["hertz"])
    comparator = first_edge + 1e-9 + ((16 - (SETTLE_CYCLES + 1) % 16) % 16) * loop.TREF
    period = loop.TREF
    rising = first_edge + BEFORE_CYCLES * period
    stop = first_edge + (BEFORE_CYCLES + AFTER_CYCLES + loop.HANDOVER) * period
    text = loop.deck(corner, before, gain, "loop", vcore, first_edge, stop, folder / "step", handed, SIGNALS,
                     steps=TRANSISTOR_STEPS, clk_cmp_delay=comparator, keep_vctrl=True, core=restart)
    with phases("step"):
        data = loop.simulate(logic_writes(text, vdd, before, after, code, rising, period), folder / "step", SIGNALS)
    figures = step_figures(data["time"], data, vdd, offset_ps, rising, period)
    shortest, longest = shortest_period(data["time"], data["clk_out"], vdd, first_edge)
    np.savetxt(folder / "drift_phase_error.txt", np.column_stack([figures["instants"], figures["errors"]]),
               header="instant_s error_ps")
    write = rising + period / 2 + CLOCK_TO_Q
    landed = [measure.crossings(data["time"], data[f"ring_band{k}"], vdd / 2, "rise" if after >> k & 1 else "fall")
              for k in (6, 0)]
    landed = [float(times[times > write][0]) if np.any(times > write) else np.nan for times in landed]

    print(f"band_before = {before}")
    print(f"band_after = {after}")
    print(f"vstart = {vstart:.5f}")
    print(f"vlock = {vcore:.5f}")
    print(f"fref_mhz = {fref / 1e6:.4f}")
    print(f"ring_ghz = {record['hertz'] / 1e9:.5f}")
    print(f"core_ghz = {core['hertz'] / 1e9:.5f}")
    print(f"gain_code = {gain}")
    print(f"test_step_mv = {test * 1e3:.2f}")
    print(f"count_band0 = {counts[0]}")
    print(f"count_band127 = {counts[1]}")
    print(f"band_step_quarters = {quarters}")
    print(f"chord = {chord}")
    print(f"code = {code}")
    print(f"locked_offset_ps = {offset_ps:.3f}")
    print(f"held_runs = {len(held)}")
    print(f"band6_landed_ps = {(landed[0] - write) * 1e12:.1f}")
    print(f"band0_landed_ps = {(landed[1] - write) * 1e12:.1f}")
    print(f"error_at_write_ps = {figures['error_at_write_ps']:.3f}")
    print(f"cycles_after = {figures['cycles_after']}")
    print(f"count_errors = {figures['count_errors']}")
    print(f"slips = {figures['slips']}")
    print(f"excursion_ps = {figures['excursion_ps']:.3f}")
    print(f"shortest_period_ps = {shortest * 1e12:.2f}")
    print(f"longest_period_ps = {longest * 1e12:.2f}")
    print(f"residual_signed_pct = {figures['residual_pct']:.4f}")
    print(f"residual_pct = {abs(figures['residual_pct']):.4f}")
    print(f"step_cpu_per_cycle_s = {phases.cpu['step'] / (stop / period):.1f}")
    print(phases.lines())


# both directions

FIGURE = re.compile(r"(?m)^([a-z_0-9]+) = (.+)$")


def combined(outputs):
    """Figures of both directions by name, each prefixed with its direction, and the bench's rows over both:
    slips added, the shortest period and the largest residual."""
    found = {}
    for name, text in outputs.items():
        values = dict(FIGURE.findall(text))
        for key in ("slips", "shortest_period_ps", "residual_pct"):
            if key not in values:
                raise ValueError(f"the {name} run printed no {key}")
        found |= {f"{name}_{key}": value for key, value in values.items()}
    found["slips"] = str(sum(int(found[f"{name}_slips"]) for name in outputs))
    found["shortest_period_ps"] = f"{min(float(found[f'{name}_shortest_period_ps']) for name in outputs):.2f}"
    found["residual_pct"] = f"{max(float(found[f'{name}_residual_pct']) for name in outputs):.4f}"
    return found


def main():
    corner = loop.Corner()
    script = str(Path(__file__).resolve())
    runs = {}
    for name in DIRECTIONS:
        log = (corner.folder / f"{name}.log").open("w")
        runs[name] = (subprocess.Popen([sys.executable, script, "--direction", name], stdout=subprocess.PIPE,
                                       stderr=log, text=True, cwd=ROOT, env=dict(os.environ)), log)
    outputs, failures = {}, []
    for name, (process, log) in runs.items():
        outputs[name] = process.communicate()[0]
        log.close()
        (corner.folder / f"{name}.out").write_text(outputs[name])
        if process.returncode != 0:
            failures.append(f"{name}: {(corner.folder / f'{name}.log').read_text().strip().splitlines()[-1:]}")
    if failures:
        raise SystemExit(f"drift bench failed ({'; '.join(failures)})")
    print("\n".join(f"{key} = {value}" for key, value in combined(outputs).items()))


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="The whole core through a drift step at the 63 to 64 carry, both ways.")
    parser.add_argument("--direction", choices=sorted(DIRECTIONS), help="one direction alone, in this process")
    arguments = parser.parse_args()
    try:
        if arguments.direction:
            direction(arguments.direction)
        else:
            main()
    except (SimulationError, ValueError, KeyError, OSError) as failure:
        print(f"drift bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
