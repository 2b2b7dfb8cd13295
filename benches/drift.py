#!/usr/bin/env python3
import argparse
import copy
import dataclasses
import math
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
from model.fit import step_unit  # noqa: E402
from model.loop import TEST_CHARGE_CYCLES  # noqa: E402
from pll import measure  # noqa: E402
from pll.ngspice import SimulationError  # noqa: E402

import drift_step  # noqa: E402

# each direction across the carry: the band before and after, and the window edge that triggers it
DIRECTIONS = {"up": (31, 32, 0.25), "down": (32, 31, 0.75)}
BEYOND = logic_code.BEYOND

# temperature and ratio that put the ring at the lock point on a multiple of the reference. The three samples
# place each ratio only roughly, since the ring's frequency is curved in temperature, so the two ratios placed
# nearest 25 C are both searched
RATIOS = range(14, 19)
CANDIDATES = 2
SPAN_C = (-40.0, 25.0, 125.0)
NOMINAL_C = 25.0
TEMPERATURE_TOLERANCE = 5e-5
TEMPERATURE_RUNS = 8

# a short settling run from the locked phase hands the core over in lock, the charge starts on the transistor
# run's third reference edge, and the run lasts 30 cycles after it, which is about four closed-loop time
# constants at 5 MHz, the slowest bandwidth the rows allow
SETTLE_CYCLES = 8
BEFORE_CYCLES = 2
AFTER_CYCLES = 30
TRANSISTOR_STEPS = 150

# the error counts as back once it lies this close to its value before the write
SETTLED_PS = 5.0

# the logic's registers change this long after the reference source's edge (refbuf, then clock to output)
CLOCK_TO_Q = 150e-12
EDGE = 30e-12

# the ring's own runs beside the lock point, for its frequency law there: one further out than the window edge
OUTWARD = 30e-3

# the drift-step cell's charge is fitted through the origin over these codes
STEP_CODES = (16, 44)

# two ngspice runs at a time in each direction, the two directions side by side
WORKERS = 2

# the held runs only place the start near lock, which the settling run then closes, so the search stops one
# round sooner than the loop bench's
NARROW_PS = 15.0

SIGNALS = {"track": "v(xcore.track)", "ring_p": "v(xcore.p0)", "ring_n": "v(xcore.p4)", "clk_out": "v(clk_out)",
           "vctrl": "v(xcore.vctrl)", "zero": "v(xcore.zero)", "step_up": "v(step_up)", "step_dn": "v(step_dn)"}
SIGNALS |= {f"ring_band{k}": f"v(xcore.ring_band{k})" for k in range(7)}


def bits(value, width):
    if not 0 <= value < 1 << width:
        raise ValueError(f"{value} does not fit in {width} bits")
    return [(value >> bit) & 1 for bit in reversed(range(width))]


# temperature

def header_at(text, temperature):
    """The corner's header with its one .temp line set to `temperature`."""
    found, count = re.subn(r"(?im)^\.temp\s+\S+[ \t]*$", f".temp {temperature:.4f}", text)
    if count != 1:
        raise ValueError(f"the corner's header has {count} .temp lines, one is expected")
    return found


def ratio_candidates(samples, fref, ratios=RATIOS):
    """Each ratio whose frequency (ratio times fref) the ring reaches, from (temperature, hertz) samples taken as
    piecewise linear in temperature, with its estimated temperature and the two samples about it, nearest 25 C
    first."""
    samples = sorted((float(t), float(f)) for t, f in samples)
    if len(samples) < 2 or not np.all(np.isfinite(samples)) or any(f <= 0 for _, f in samples):
        raise ValueError(f"the temperature search needs two or more finite ring frequencies, not {samples}")
    found = []
    for ratio in ratios:
        target = ratio * fref
        for low, high in zip(samples, samples[1:]):
            if low[1] != high[1] and (low[1] - target) * (high[1] - target) <= 0:
                temperature = low[0] + (target - low[1]) * (high[0] - low[0]) / (high[1] - low[1])
                found.append((abs(temperature - NOMINAL_C), ratio, temperature, (low, high)))
                break
    if not found:
        span = ", ".join(f"{f / 1e9:.4f} GHz at {t:g} C" for t, f in samples)
        raise ValueError(f"no ratio in {ratios[0]} to {ratios[-1]} is reached ({span})")
    return [(ratio, temperature, bracket) for _, ratio, temperature, bracket in sorted(found, key=lambda entry: entry[:2])]


def nearest_ratio(searched):
    """The (ratio, temperature, ...) entry whose temperature lies nearest 25 C, the lower ratio on a tie."""
    if not searched:
        raise ValueError("no ratio was searched")
    return min(searched, key=lambda entry: (abs(entry[1] - NOMINAL_C), entry[0]))


def temperature_search(frequency_at, target, bracket, tolerance=TEMPERATURE_TOLERANCE, runs=TEMPERATURE_RUNS):
    """Temperature at which frequency_at(temperature) lies within `tolerance` of `target`, by secant steps kept
    inside the bracket of two (temperature, hertz) samples and halving it where a step would leave it. Returns
    the temperature, its frequency and the runs made; fails after `runs` runs."""
    (low, f_low), (high, f_high) = sorted(bracket)
    if (f_low - target) * (f_high - target) > 0:
        raise ValueError(f"{target / 1e9:.4f} GHz is not bracketed by {f_low / 1e9:.4f} and {f_high / 1e9:.4f} GHz")
    for temperature, hertz in ((low, f_low), (high, f_high)):
        if abs(hertz - target) <= tolerance * target:
            return temperature, hertz, []
    known = [(low, f_low), (high, f_high)]
    tried = []
    for _ in range(runs):
        (t_a, f_a), (t_b, f_b) = known[-2:]
        guess = t_b - (f_b - target) * (t_b - t_a) / (f_b - f_a) if f_b != f_a else math.nan
        if not low < guess < high:
            guess = (low + high) / 2
        hertz = float(frequency_at(guess))
        if not np.isfinite(hertz):
            raise ValueError(f"the ring run at {guess:.3f} C gave no frequency")
        tried.append((guess, hertz))
        if abs(hertz - target) <= tolerance * target:
            return guess, hertz, tried
        if (hertz - target) * (f_low - target) > 0:
            low, f_low = guess, hertz
        else:
            high, f_high = guess, hertz
        known.append((guess, hertz))
    raise ValueError(f"the ring is {hertz / target - 1:+.2e} from {target / 1e9:.4f} GHz after {runs} runs "
                     f"(tolerance {tolerance:.0e})")


# the logic's step code

def step_size(found, fref, before, ratio):
    """The first code pll_ctrl would write: its finder counts at bands 0 and 127, the band step at the band before
    the step, and its chord over one test charge from the window edge that triggers the step ("edge") inwards
    ("chord")."""
    counts = [int(np.floor(8 * logic_code.FINDER_PERIODS * found[name] / fref)) for name in ("band0", "band127")]
    quarters = logic_code.band_step_quarters(*counts, ratio, before)
    chord = int(np.floor(8 * logic_code.CHORD_PERIODS * abs(found["chord"] - found["edge"]) / fref))
    return counts, quarters, chord, logic_code.step_code(quarters, chord)


def count_change(edge_hertz, moved_hertz, fref, periods):
    """Change in eighths of a count over `periods`, each count truncated as the counter leaves it."""
    before, after = (math.floor(8 * periods * hertz / fref) for hertz in (edge_hertz, moved_hertz))
    return abs(after - before)


def logic_trials(ring_at_code, edge_hertz, quarters, first, fref):
    """The logic's two trial steps from the first size: ring_at_code(code) gives the ring's frequency where that
    code's charge leaves vctrl. Returns the first trial's count, the second size, its count and the code written."""
    return logic_code.trials(lambda code, periods: count_change(edge_hertz, ring_at_code(code), fref, periods),
                             quarters, first)


# figures

def window_frequency(rising, start, end):
    """Ring frequency from the rising crossings inside one window."""
    inside = rising[(rising >= start) & (rising <= end)]
    if len(inside) < 3:
        raise ValueError(f"{len(inside)} ring crossings from {start * 1e9:.3f} to {end * 1e9:.3f} ns")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def residual(t, data, vdd, rising, period):
    """Ring frequency over the cycle after the step charge against the cycle before it, in percent, the sampling
    instants with their phase errors, and the error at the first instant of the step's cycle."""
    instants, errors = measure.phase_errors(t, data["track"], data["ring_p"], data["ring_n"], vdd, 0.0)
    later = np.flatnonzero(instants > rising - period / 2)
    if len(later) == 0 or later[0] < 1 or len(instants) < later[0] + 3:
        raise ValueError("the run lacks a sampling instant before the step or two after it")
    s = int(later[0])
    ring = measure.crossings(t, np.asarray(data["ring_p"]) - np.asarray(data["ring_n"]), 0.0, "rise")
    before = window_frequency(ring, instants[s - 1], instants[s])
    after = window_frequency(ring, instants[s + 1] + period / 8, instants[s + 2] + period / 8)
    return {"residual_pct": float(100 * (after - before) / before), "error_at_step_ps": float(errors[s]),
            "instants": instants, "errors": errors}


def tie_figures(edges, start, write, ratio, tref, settled_ps=SETTLED_PS):
    """TIE of every output edge from `start` on against an ideal clock of period tref/ratio whose phase is fitted to
    the edges before `write`, and from it: output cycles gained (+) or lost, counted against `ratio` in each
    reference period from the one about the write to the end; the peak move of the TIE from the write on, and its
    mean over the run's last reference period. The run is settled when that mean lies within settled_ps and the
    error has either stayed within settled_ps throughout or turned before the last period."""
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("output edge times must be finite and rising")
    if ratio < 1 or tref <= 0:
        raise ValueError("a TIE needs a positive ratio and reference period")
    edges = edges[edges >= start]
    period = tref / ratio
    early = edges < write
    if np.count_nonzero(early) < ratio:
        raise ValueError(f"{np.count_nonzero(early)} output edges before the write, a reference period is needed")
    if len(edges) - np.count_nonzero(early) < 2 * ratio:
        raise ValueError("less than two reference periods of output edges after the write")

    index = np.arange(len(edges))
    origin = float(np.mean(edges[early] - period * index[early]))
    tie_ps = measure.tie(edges, period)
    moved_ps = tie_ps - np.mean(tie_ps[early])

    # reference periods bounded halfway between ideal edges, so a phase move under half a cycle never changes a count
    first = math.floor((write - origin - period / 2) / tref)
    last = math.floor((edges[-1] - origin - period / 2) / tref)
    if last <= first:
        raise ValueError("no whole reference period of output edges after the write")
    bounds = origin + period / 2 + tref * np.arange(first, last + 1)
    gained = int(np.sum(np.diff(np.searchsorted(edges, bounds)) - ratio))

    after = ~early
    peak = int(np.flatnonzero(after)[np.argmax(np.abs(moved_ps[after]))])
    end_ps = float(np.mean(moved_ps[-ratio:]))
    excursion = float(abs(moved_ps[peak]))
    turned = excursion <= settled_ps or peak < len(edges) - ratio
    return {"slips": abs(gained), "slips_signed": gained, "excursion_ps": excursion,
            "excursion_signed_ps": float(moved_ps[peak]), "end_ps": end_ps,
            "settled": int(turned and abs(end_ps) <= settled_ps), "edges": edges, "tie_ps": moved_ps}


def shortest_period(t, clk_out, vdd, start):
    """Shortest and longest period of the output clock from `start` on, from its rising mid-rail crossings."""
    edges = measure.crossings(t, clk_out, vdd / 2, "rise")
    edges = edges[edges >= start]
    if len(edges) < 3:
        raise ValueError(f"{len(edges)} output edges after {start * 1e9:.3f} ns, at least 3 are needed")
    periods = np.diff(edges)
    return float(periods.min()), float(periods.max())


# the deck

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


# the model beside it

def model_figures(corner, before, after, vlock, held, points, period_ps, gain, kvco, code_volts, code):
    """model.drift's own step at this code, on the plant fitted from this run's held runs, with the band step of the
    ring runs at both bands, the local gain of the ring's law, and the drift-step cell's charge a code."""
    step = (1 / after["hertz"] - 1 / before["hertz"]) / (after["band"] - before["band"])
    lock = {"band": before["band"], "local_kvco": kvco, "period_step": step}
    plant = loop.fitted_plant(corner, lock, vlock, held, points, period_ps, gain=gain)
    test = plant.test_charge(TEST_CHARGE_CYCLES)
    unit = code_volts * (plant.c1 + plant.c2) / test
    plant = dataclasses.replace(plant, step_unit_up=unit, step_unit_down=unit)
    return logic_code.drift_step(plant, gain, upward=after["band"] > before["band"], band=before["band"],
                                 ratio=loop.RATIO, code=code)


# one direction

def direction(name):
    before, after, fraction = DIRECTIONS[name]
    upward = after > before
    corner = loop.Corner()
    vdd, folder = corner.vdd, corner.folder / name
    edge = fraction * vdd
    vstart = edge - BEYOND if upward else edge + BEYOND
    outward = edge - OUTWARD if upward else edge + OUTWARD
    header_text = corner.header.read_text()
    phases = loop.Phases()

    def at(header):
        found = copy.copy(corner)
        found.header = header
        return found

    # the ring at the lock point with its loads, over temperature
    records = {}

    def frequency_at(temperature):
        tag = f"t{temperature:+.3f}"
        header = folder / "temperature" / f"header_{tag}.spice"
        header.parent.mkdir(parents=True, exist_ok=True)
        header.write_text(header_at(header_text, temperature))
        records[temperature] = loop.ring_record(at(header), before, vstart, folder / "temperature" / tag)
        return records[temperature]["hertz"]

    with phases("temperature"):
        with ThreadPoolExecutor(len(SPAN_C)) as pool:
            samples = list(zip(SPAN_C, pool.map(frequency_at, SPAN_C)))
        candidates = ratio_candidates(samples, loop.FREF)[:CANDIDATES]
        with ThreadPoolExecutor(len(candidates)) as pool:
            searched = list(pool.map(lambda entry: (entry[0], *temperature_search(
                frequency_at, entry[0] * loop.FREF, entry[2])[:2], entry[1]), candidates))
        ratio, temperature, _, estimate = nearest_ratio(searched)

    # every later run at that temperature and ratio
    loop.RATIO, loop.TARGET = ratio, ratio * loop.FREF
    fref = loop.FREF
    corner.header = folder / "header.spice"
    corner.header.write_text(header_at(header_text, temperature))
    record = records[temperature]
    gain = loop.chosen_gain(corner.name)
    resistance, c1, c2 = loop.filter_of(corner)
    side = "up" if upward else "dn"

    # the core at rest, the test charge, the drift-step cell's charge, and the ring runs for the logic's counts
    with phases("lock"), ThreadPoolExecutor(WORKERS) as pool:
        steer = pool.submit(sspd.steering, corner.header, corner.netlist, folder)
        steps = {code: pool.submit(drift_step.step_run, corner.header, corner.netlist, folder / "drift_step", vdd,
                                   side, code, drift_step.DIRECTIONS[side]) for code in STEP_CODES}
        points = {"edge": (before, edge), "outward": (before, outward), "band0": (0, vdd / 2),
                  "band127": (127, vdd / 2), "after": (after, vstart)}
        runs = {key: pool.submit(loop.ring_record, corner, *point, folder / "ring" / key)
                for key, point in points.items()}
        loads = pool.submit(loop.input_loads, corner, folder / "loads")
        power_up = pool.submit(loop.operating_point, corner, before, gain, vstart, folder / "start")
        steer = steer.result()
        level = steer["levels"].index(0.5)
        test_charge = (steer["up_a"][level] - steer["dn_a"][level]) / 2 * TEST_CHARGE_CYCLES / fref
        charges = [drift_step.step_figures(steps[code].result(), side, code, test_charge / 64)["charge_fc"] * 1e-15
                   for code in STEP_CODES]
        records_at = {key: run.result() for key, run in runs.items()}
        loads, state = loads.result(), power_up.result() | loop.core_nodes(record["nodes"])
    unit = step_unit(STEP_CODES, charges, test_charge)
    code_volts = unit * test_charge / (c1 + c2)
    test = test_charge / (c1 + c2)

    # the chord over one test charge, the first size, then the logic's two trials at the window edge
    with phases("trials"):
        points["chord"] = (before, edge + (test if upward else -test))
        records_at["chord"] = loop.ring_record(corner, *points["chord"], folder / "ring" / "chord")
        found = {key: run["hertz"] for key, run in records_at.items()}
        counts, quarters, chord, first = step_size(found, fref, before, ratio)

        def ring_at_code(code):
            key = f"code{code}"
            if key not in records_at:
                points[key] = (before, edge + (code if upward else -code) * code_volts)
                records_at[key] = loop.ring_record(corner, *points[key], folder / "ring" / key)
            return records_at[key]["hertz"]

        first_trial, second, trial, code = logic_trials(ring_at_code, found["edge"], quarters, first, fref)
    at_band = sorted([(vstart, record["hertz"], record["draw"])]
                     + [(points[key][1], run["hertz"], run["draw"]) for key, run in records_at.items()
                        if points[key][0] == before])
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
        offset_ps, _, charge_points = loop.search_locked_phase(charge_at, period_ps, NARROW_PS)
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
    # would have met the ring, and the step with the logic's timing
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
    t = data["time"]
    left = residual(t, data, vdd, rising, period)
    edges = measure.crossings(t, data["clk_out"], vdd / 2, "rise")
    tie = tie_figures(edges, first_edge, rising + CLOCK_TO_Q, ratio, period)
    shortest, longest = shortest_period(t, data["clk_out"], vdd, first_edge)
    np.savetxt(folder / "drift_phase_error.txt", np.column_stack([left["instants"], left["errors"] - offset_ps]),
               header="instant_s error_ps")
    np.savetxt(folder / "drift_tie.txt", np.column_stack([tie["edges"], tie["tie_ps"]]), header="edge_s tie_ps")
    write = rising + period / 2 + CLOCK_TO_Q
    landed = {}
    for k in (k for k in reversed(range(7)) if (before ^ after) >> k & 1):
        times = measure.crossings(t, data[f"ring_band{k}"], vdd / 2, "rise" if after >> k & 1 else "fall")
        landed[k] = float(times[times > write][0] - write) if np.any(times > write) else np.nan

    locked_ps = 1e12 / loop.TARGET
    figures = {
        "temperature_c": f"{temperature:.3f}", "temperature_estimate_c": f"{estimate:.3f}", "ratio": ratio,
        "temperature_runs": len(records),
        "band_before": before, "band_after": after, "vstart": f"{vstart:.5f}", "vlock": f"{vcore:.5f}",
        "fref_mhz": f"{fref / 1e6:.4f}", "ring_ghz": f"{record['hertz'] / 1e9:.5f}",
        "core_ghz": f"{core['hertz'] / 1e9:.5f}", "after_band_ghz": f"{records_at['after']['hertz'] / 1e9:.5f}",
        "carry_step_pct": f"{100 * (records_at['after']['hertz'] / record['hertz'] - 1):.4f}",
        "gain_code": gain, "test_step_mv": f"{test * 1e3:.2f}",
        "step_unit": f"{unit:.5f}", "step_mv_per_code": f"{code_volts * 1e3:.4f}",
        "count_band0": counts[0], "count_band127": counts[1], "band_step_quarters": quarters, "chord": chord,
        "first_code": first, "first_trial": first_trial, "second_code": second, "second_trial": trial, "code": code,
        "locked_offset_ps": f"{offset_ps:.3f}", "held_runs": len(held),
        **{f"band{k}_landed_ps": f"{seconds * 1e12:.1f}" for k, seconds in landed.items()},
        "band_skew_ps": f"{(max(landed.values()) - min(landed.values())) * 1e12:.1f}",
        "error_at_step_ps": f"{left['error_at_step_ps'] - offset_ps:.3f}", "cycles_after": AFTER_CYCLES,
        "slips": tie["slips"], "slips_signed": tie["slips_signed"],
        "excursion_ps": f"{tie['excursion_ps']:.3f}", "excursion_signed_ps": f"{tie['excursion_signed_ps']:.3f}",
        "end_error_ps": f"{tie['end_ps']:.3f}", "settled": tie["settled"],
        "locked_period_ps": f"{locked_ps:.2f}", "shortest_period_ps": f"{shortest * 1e12:.2f}",
        "longest_period_ps": f"{longest * 1e12:.2f}",
        "shortest_period_pct": f"{100 * (shortest * 1e12 / locked_ps - 1):.2f}",
        "longest_period_pct": f"{100 * (longest * 1e12 / locked_ps - 1):.2f}",
        "residual_signed_pct": f"{left['residual_pct']:.4f}", "residual_pct": f"{abs(left['residual_pct']):.4f}"}
    figures["step_cpu_per_cycle_s"] = f"{phases.cpu['step'] / (stop / period):.1f}"
    figures |= {f"ratio{entry[0]}_temperature_c": f"{entry[1]:.3f}" for entry in searched}
    print("\n".join(f"{key} = {value}" for key, value in figures.items()))

    # the model's figures for the same step, on the plant fitted from this run's held runs. They stand beside the
    # transistor figures, so a model that cannot run is reported and the figures above still stand
    with phases("model"):
        landing = vcore + (code if upward else -code) * code_volts
        kvco = (loop.law_frequency(law, landing, vstart) - loop.law_frequency(law, vcore, vstart)) / (landing - vcore)
        print(f"step_kvco_mhz_per_v = {kvco / 1e6:.1f}")
        try:
            model = model_figures(corner, {"band": before, "hertz": record["hertz"]},
                                  {"band": after, "hertz": records_at["after"]["hertz"]}, vcore, held, charge_points,
                                  period_ps, gain, kvco, code_volts, code)
            print(f"model_code = {model.code}\nmodel_exact_code = {model.exact_code:.2f}\nmodel_slips = {model.slips}\n"
                  f"model_excursion_ps = {model.excursion_ps:.3f}\nmodel_residual_pct = {model.residual_pct:.4f}")
        except Exception as failure:
            reason = f"the model's drift step could not be run on the plant fitted from this run: {failure!r}"
            print(f"model: {reason}")
            print(reason, file=sys.stderr)
    print(phases.lines())


# both directions

FIGURE = re.compile(r"(?m)^([a-z_0-9]+) = (.+)$")
NEEDED = ("slips", "residual_pct", "excursion_ps", "settled", "temperature_c", "ratio")


def combined(outputs):
    """Figures of both directions by name, each prefixed with its direction, and the bench's rows over both:
    slips and unsettled directions added, the largest residual and the largest excursion."""
    found = {}
    for name, text in outputs.items():
        values = dict(FIGURE.findall(text))
        for key in NEEDED:
            if key not in values:
                raise ValueError(f"the {name} run printed no {key}")
        if values["settled"] not in ("0", "1"):
            raise ValueError(f"the {name} run printed settled = {values['settled']}")
        found |= {f"{name}_{key}": value for key, value in values.items()}
    found["slips"] = str(sum(int(found[f"{name}_slips"]) for name in outputs))
    found["residual_pct"] = f"{max(float(found[f'{name}_residual_pct']) for name in outputs):.4f}"
    found["excursion_ps"] = f"{max(float(found[f'{name}_excursion_ps']) for name in outputs):.3f}"
    found["unsettled"] = str(sum(1 - int(found[f"{name}_settled"]) for name in outputs))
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
    parser = argparse.ArgumentParser(description="The whole core through a drift step at the 31 to 32 carry, both ways.")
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
