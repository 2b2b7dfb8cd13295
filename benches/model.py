#!/usr/bin/env python3
import argparse
import itertools
import json
import math
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np
from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
LOGIC_BENCH = ROOT / "tests" / "logic"
# the project root goes first, because this file's own name hides the model package
sys.path[:] = [str(ROOT), str(BENCHES), str(LOGIC_BENCH)] + [entry for entry in sys.path
                                                          if Path(entry or ".").resolve() not in (ROOT, BENCHES, LOGIC_BENCH)]

import drift_step as drift_step_bench  # noqa: E402
import ring as ring_bench  # noqa: E402
import sspd as sspd_bench  # noqa: E402
from model import analysis, drift, fit  # noqa: E402
from model.plant import Plant, PlantError, cells_digest  # noqa: E402
from pll.measure import crossings, read_wrdata  # noqa: E402
from pll.ngspice import SimulationError, corner_files, header_value, measures, run  # noqa: E402

FREF = 250e6
TARGET = 4e9
RATIOS = (14, 15, 16, 17, 18)
BAND_CODES = (0, 32, 64, 96, 127)
# two points of 2.5% of supply past each end of the window: a drift step is written with vctrl already past it,
# and the local gain at the window's ends is a derivative across them
TUNING_POINTS = (0.2, 0.225) + tuple(float(x) for x in np.linspace(0.25, 0.75, 9)) + (0.775, 0.8)
WINDOW = (0.25, 0.75)
MIDDLE = 0.5
CHARGE_CODE = 1
GAIN_CODES = (0, 1, 2, 3)
STEER_POINTS = (0.3, 0.5, 0.7)
WORKERS = 2

# the slope points reach 6 ps either side of the zero, so a flat step in the charge there does not set the gain ratios
SLOPE_OFFSETS_PS = (-6.0, -3.0, 3.0, 6.0)

# window comparator ramps: level, rearm, trip_low and the output that trips
COMPARATOR_CASES = {"window_low": (0.25, False, False, "below"), "window_high": (0.75, False, False, "above"),
                    "rearm_low": (0.30, True, False, "below"), "rearm_high": (0.70, True, False, "above"),
                    "trip_low_level": (0.30, False, True, "above")}
COMPARATOR_SPAN = 12e-3
COMPARATOR_SLOPE = 1.5e6

# the upper comparator's 30% trip sits more than 11 mV under its tap at ff, 125 C and 0.665 V, so its ramp is
# centred 15 mV low and reaches 35 mV either side
TRIP_RAMP = {"trip_low_level": (-15e-3, 35e-3)}

# the trip-point measure with the trip levels as measured, and with the span between them narrowed and widened by
# the comparator's error under mismatch, half at each trip. The error taken is the worst threshold move over seeds
# 0 to 7 (comparator_mismatch), which bounds the span's own error, since one comparator reads both trips
SPAN_ERROR = 25.8e-3
TRIP_OFFSETS = ((0.0, 0.0), (SPAN_ERROR / 2, -SPAN_ERROR / 2), (-SPAN_ERROR / 2, SPAN_ERROR / 2))

# the ring's draw from vctrl at each quiet level. From the power-up it falls from 48 to 14 nA over the first
# 4.5 ns at 30% of VDD at tt, with a time constant near 4 ns, so the first level is held 12 ns; a rising step
# settles within 1 nA in 0.5 ns, and a falling one takes several ns
DRAW_FIRST = 12e-9
DRAW_LEVEL = 3e-9
DRAW_AVERAGE = 1e-9

# drift-step codes whose charge gives the step per code in each direction, about the codes a band step takes
STEP_FIT_CODES = (16, 44)

# analysis cases: the filter spread is taken about the nominal values, of which the corner's are one
R_SPREAD = (0.8, 1.0, 1.2)
C_SPREAD = (0.85, 1.0, 1.15)
VCTRL_FRACTIONS = (0.25, 0.50, 0.75)

# drift steps at the 63 to 64 carry, each way, with the local gain at the window's 1.4 to 1 limits
DRIFT_RATIO = 16
DRIFT_KVCO_SCALES = (1 / 1.4, 1.0, 1.4)


class BenchError(RuntimeError):
    pass


# measurements

def clocked_decisions(t, clock, level, output, vdd):
    """Input level at each rising clock edge, and whether the output was high just before the next one."""
    edges = crossings(t, clock, vdd / 2, "rise")
    if len(edges) < 3:
        raise ValueError(f"{len(edges)} clock edges, at least 3 needed")
    period = float(np.median(np.diff(edges)))
    levels = np.interp(edges[:-1], t, level)
    asserted = np.interp(edges[1:] - 0.05 * period, t, output) > vdd / 2
    return levels, asserted


def threshold(levels, asserted, above):
    """Comparator threshold from a monotonic sweep: midway between the two levels where the decision turns.

    above says the output is asserted for levels above the threshold (the 75% and 70% comparators)."""
    levels = np.asarray(levels, float)
    asserted = np.asarray(asserted)
    if levels.ndim != 1 or levels.shape != asserted.shape or len(levels) < 2:
        raise ValueError("levels and decisions must be equal vectors of two or more points")
    if not np.all(np.isfinite(levels)):
        raise ValueError("a level is not finite")
    steps = np.diff(levels)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("the levels do not move steadily one way")
    turns = np.flatnonzero(asserted[1:] != asserted[:-1])
    if len(turns) != 1:
        raise ValueError(f"the decision turns {len(turns)} times over the sweep, once is needed")
    k = turns[0]
    rising = steps[0] > 0
    if bool(asserted[k + 1]) != (rising == above):
        raise ValueError("the output turns the wrong way for this comparator")
    return float((levels[k] + levels[k + 1]) / 2)


def preset_source(loads, volts):
    """Open-circuit voltage and source resistance of the preset from zero's voltage under two loads (A drawn)."""
    loads = np.asarray(loads, float)
    volts = np.asarray(volts, float)
    if loads.shape != (2,) or volts.shape != (2,) or not (np.all(np.isfinite(loads)) and np.all(np.isfinite(volts))):
        raise ValueError("the preset needs two finite loads and two finite voltages")
    if loads[0] == loads[1]:
        raise ValueError("the two preset loads are equal")
    resistance = -(volts[1] - volts[0]) / (loads[1] - loads[0])
    if resistance <= 0:
        raise ValueError(f"the preset source measures {resistance:.4g} ohm; its voltage must fall as the load grows")
    return float(volts[0] + resistance * loads[0]), float(resistance)


def steering_currents(off, up, down):
    """Magnitudes of the up and down steering currents from the probe currents into zero, off state removed."""
    off, up, down = (np.asarray(x, float) for x in (off, up, down))
    if not off.shape == up.shape == down.shape or off.ndim != 1 or len(off) == 0:
        raise ValueError("steering needs equal vectors of probe currents")
    if not all(np.all(np.isfinite(x)) for x in (off, up, down)):
        raise ValueError("a steering current is not finite")
    sourced, sunk = up - off, off - down
    if np.any(sourced <= 0) or np.any(sunk <= 0):
        raise ValueError("steering up must source current into zero and steering down must sink it")
    return sourced, sunk


def nearest_band(codes, hertz, target):
    """Band code whose frequency is nearest the target, period interpolated linearly between measured codes."""
    codes = np.asarray(codes, float)
    hertz = np.asarray(hertz, float)
    if codes.ndim != 1 or codes.shape != hertz.shape or len(codes) < 2 or not np.all(np.isfinite(hertz)):
        raise ValueError("band codes and frequencies must be equal finite vectors of two or more points")
    order = np.argsort(codes)
    codes, periods = codes[order], 1 / hertz[order]
    if np.any(np.diff(codes) <= 0) or np.any(hertz <= 0) or np.any(np.diff(periods) <= 0):
        raise ValueError("the period does not rise steadily with the band code")
    every = np.arange(int(codes[0]), int(codes[-1]) + 1)
    return int(every[np.argmin(np.abs(1 / np.interp(every, codes, periods) - target))])


def line_slope(errors, charges):
    """Least-squares slope of charge against timing error, which must be positive."""
    errors = np.asarray(errors, float)
    charges = np.asarray(charges, float)
    if errors.ndim != 1 or errors.shape != charges.shape or len(errors) < 2:
        raise ValueError("errors and charges must be equal vectors of two or more points")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise ValueError("a charge or error is not finite")
    if np.ptp(errors) == 0:
        raise ValueError("the timing errors are all equal")
    slope = float(np.polyfit(errors, charges, 1)[0])
    if slope <= 0:
        raise ValueError("the charge does not rise with the timing error")
    return slope


def stable_zero(errors, charges):
    """The one error at which the charge rises through zero, errors ascending."""
    errors = np.asarray(errors, float)
    charges = np.asarray(charges, float)
    if errors.ndim != 1 or errors.shape != charges.shape or np.any(np.diff(errors) <= 0):
        raise ValueError("the errors must be one rising vector, as long as the charges")
    found = [errors[k] - charges[k] * (errors[k + 1] - errors[k]) / (charges[k + 1] - charges[k])
             for k in range(len(errors) - 1) if charges[k] <= 0 < charges[k + 1]]
    if len(found) != 1:
        raise ValueError(f"the charge rises through zero {len(found)} times, once is needed")
    return float(found[0])


def extremes(rows, key):
    """The rows with the least and the greatest value of key."""
    if not rows:
        raise ValueError("no cases to pick from")
    for row in rows:
        if key not in row or not math.isfinite(row[key]):
            raise ValueError(f"a case has no finite {key}: {row}")
    return min(rows, key=lambda row: row[key]), max(rows, key=lambda row: row[key])


def slowest_lock(records, ratios):
    """The lock record with the longest lock time, each ratio present once with a lock time."""
    found = {}
    for record in records:
        ratio = record.get("ratio")
        if ratio in found:
            raise ValueError(f"ratio {ratio} reported twice")
        found[ratio] = record
    missing = [ratio for ratio in ratios if ratio not in found]
    if missing:
        raise ValueError(f"no lock result for ratio {', '.join(map(str, missing))}")
    for ratio in ratios:
        record = found[ratio]
        seconds = record.get("lock_time_s")
        if seconds is None or not math.isfinite(seconds) or seconds < 0:
            raise ValueError(f"ratio {ratio} did not settle within 5 ps ({record.get('reason') or 'no reason given'})")
        if record.get("gain") not in GAIN_CODES:
            raise ValueError(f"ratio {ratio} reports no gain code at lock")
    return max((found[ratio] for ratio in ratios), key=lambda record: record["lock_time_s"])


# decks

def subckt_ports(netlist, cell):
    """Port names of a subcircuit in the served netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    return [port for port in match[1].split() if "=" not in port]


def instance(netlist, cell, name, known):
    """An instance whose nets are named after its ports, and 1 kohm ties to ground for inputs the deck does not drive."""
    ports = subckt_ports(netlist, cell)
    nets = ["0" if port == "vss" else port for port in ports]
    ties = [f"R{port}_tie {port} 0 1k" for port in ports if port not in known]
    return "\n".join([f"X{name} {' '.join(nets)} {cell}"] + ties)


def deck(template, header, netlist, **fields):
    return Template((BENCHES / template).read_text()).substitute(header=header, netlist=netlist, **fields)


PUMP_NETS = {"vdd", "vss", "hold_p", "hold_n", "vbias", "vctrl", "zero"}
PUMP_INPUTS = ("pump_pulse", "pump_en", "gain1", "gain0", "steer_up", "steer_dn", "preset")

# the other cells on vctrl and zero, idle, as the loop leaves them between comparator clocks and drift steps
QUIET_CELLS = {"drift_step": {"vdd", "vss", "vbias", "vctrl", "zero"},
               "window_comp": {"vdd", "vss", "vctrl", "above", "below"}}

PRESET_MARGIN = 10e-3
SETTLE = 30e-9
STATE = 5e-9
AVERAGE = 2e-9
EDGE = 20e-12


def pump_segments(vdd):
    """(name, length, control levels, zero) of each state of the pump run, preset first and then steering."""
    segments = [(f"preset_{index}", SETTLE, {"preset": 1}, vdd / 2 + offset)
                for index, offset in enumerate((-PRESET_MARGIN, PRESET_MARGIN))]
    for fraction in STEER_POINTS:
        tag = int(round(100 * fraction))
        for state, (up, down) in {"off": (0, 0), "up": (1, 0), "down": (0, 1)}.items():
            length = SETTLE if state == "off" else STATE
            segments.append((f"{state}_{tag}", length, {"steer_up": up, "steer_dn": down}, fraction * vdd))
    return segments


def stepped(levels, lengths):
    """A pwl of levels held over consecutive lengths, with EDGE ramps between them."""
    points, now = [(0.0, levels[0])], 0.0
    for level, previous, length in zip(levels[1:], levels, lengths):
        now += length
        if level != previous:
            points += [(now, previous), (now + EDGE, level)]
    return "pwl(" + " ".join(f"{time:.5g} {value:.6g}" for time, value in points) + ")"


def quiet_loads(netlist):
    """The idle cells on vctrl and zero, with their own outputs on wire loads."""
    lines = []
    for cell, known in QUIET_CELLS.items():
        lines.append(instance(netlist, cell, cell, known))
        lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in sorted(known - PUMP_NETS)]
    return "\n".join(lines)


def node_currents(found, name):
    """Currents that the cells deliver into zero and into vctrl over one state of the pump run.

    The main probe carries what leaves both nodes, and the vctrl probe what enters vctrl from it."""
    try:
        total, into_probe = found[f"{name}_a"], found[f"{name}_vctrl_a"]
    except KeyError as missing:
        raise SimulationError(f"the pump run printed no {missing.args[0]}") from None
    return total + into_probe, -into_probe


def pump_run(header, netlist, folder, vdd):
    """Preset source from zero forced either side of mid-rail, steering at three levels of zero, and the quiet
    currents into vctrl and zero at the same levels, in one transient with both nodes held together."""
    segments = pump_segments(vdd)
    lengths = [length for _, length, _, _ in segments]
    ports = subckt_ports(netlist, "gm_pump")
    controls = []
    for port in PUMP_INPUTS:
        if port in ports:
            levels = [vdd * states.get(port, 0) for _, _, states, _ in segments]
            controls.append(f"V{port}_source {port}_source 0 {stepped(levels, lengths)}\n"
                            f"R{port}_drive {port}_source {port} 1k")
    probe = f"Vprobe probe 0 {stepped([zero for _, _, _, zero in segments], lengths)}"
    measures_text, end = [], 0.0
    for name, length, _, _ in segments:
        end += length
        measures_text.append(f".meas tran {name}_a avg i(vprobe) from={end - AVERAGE:.5g} to={end:.5g}")
        measures_text.append(f".meas tran {name}_vctrl_a avg i(vprobe_vctrl) from={end - AVERAGE:.5g} to={end:.5g}")
    text = deck("model_pump.sp", header, netlist, pump=instance(netlist, "gm_pump", "pump", PUMP_NETS | set(PUMP_INPUTS)),
                loads=quiet_loads(netlist), controls="\n".join(controls), probe=probe, stop=f"{end:.5g}",
                measures="\n".join(measures_text))
    found = measures(run(text, folder / "pump", "pump", timeout=600))

    # what the cells deliver into zero is the load drawn from the preset
    tags = [int(round(100 * fraction)) for fraction in STEER_POINTS]
    delivered = {name: node_currents(found, name) for name, *_ in segments}
    voltage, resistance = preset_source([delivered["preset_0"][0], delivered["preset_1"][0]],
                                        [vdd / 2 - PRESET_MARGIN, vdd / 2 + PRESET_MARGIN])
    up, down = steering_currents([delivered[f"off_{tag}"][0] for tag in tags],
                                 [delivered[f"up_{tag}"][0] for tag in tags],
                                 [delivered[f"down_{tag}"][0] for tag in tags])
    return {"preset_voltage": voltage, "preset_resistance": resistance,
            "steer_vctrl": [fraction * vdd for fraction in STEER_POINTS], "steer_up": up, "steer_down": down,
            "quiet_levels": [fraction * vdd for fraction in STEER_POINTS],
            "quiet_zero": [delivered[f"off_{tag}"][0] for tag in tags],
            "quiet_vctrl": [delivered[f"off_{tag}"][1] for tag in tags]}


def filter_values(frequencies, impedance):
    """R, C1 and C2 of the loop filter from its impedance seen from vctrl, through H = 1/(sZ) = (C1 + C2 + sRC1C2)/(1 + sRC1)."""
    frequencies = np.asarray(frequencies, float)
    impedance = np.asarray(impedance, complex)
    if frequencies.ndim != 1 or frequencies.shape != impedance.shape or len(frequencies) < 20:
        raise BenchError("the filter sweep needs at least 20 points of impedance")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(impedance))) or np.any(np.diff(frequencies) <= 0):
        raise BenchError("the filter sweep holds a missing point or frequencies that do not rise")
    admittance = 1 / (2j * np.pi * frequencies * impedance)
    total, c2 = admittance[0].real, admittance[-1].real
    if not total > c2 > 0 or np.any(np.abs(admittance.imag) > 0.5 * total):
        raise BenchError("the filter does not look like C1 behind R with C2 across it")
    c1 = total - c2

    # the pole at 1/(R C1) from every point between the ends, by least squares on R C1
    s = 2j * np.pi * frequencies
    tau = np.linalg.lstsq((s * (admittance - c2))[:, None], total - admittance, rcond=None)[0][0]
    resistance = tau.real / c1
    model = (total + s * tau.real * c2) / (1 + s * tau.real)
    if resistance <= 0 or np.max(np.abs(model - admittance)) > 0.01 * total:
        raise BenchError("the filter sweep does not fit one resistor and two capacitors within 1%")
    return float(resistance), float(c1), float(c2)


def filter_run(header, netlist, folder):
    run(deck("model_filter.sp", header, netlist), folder / "filter", "filter", timeout=300)
    data = np.loadtxt(folder / "filter" / "filter.dat", ndmin=2)
    if data.ndim != 2 or data.shape[1] != 3:
        raise BenchError("the filter sweep wrote no complex impedance")
    return filter_values(data[:, 0], data[:, 1] + 1j * data[:, 2])


def comparator_run(header, netlist, folder, vdd):
    """The five thresholds from upward ramps of vctrl through each: 25 and 75% of VDD, 30 and 70% with rearm, and the
    upper comparator's 30% tap with trip_low."""
    if "trip_level" not in (BENCHES / "model_comp.sp").read_text():
        raise BenchError("the comparator deck has no trip_level parameter to drive trip_low")

    # 1 ps, because the kick of the 16-fin input pairs onto the ladder taps stops a 2 ps step at ff; the level is
    # read on vctrl, since the kicks leave the isolated sense node uneven from one clock to the next
    lines = []
    for name, (level, rearm, trip_low, _) in COMPARATOR_CASES.items():
        offset, span = TRIP_RAMP.get(name, (0.0, COMPARATOR_SPAN))
        stop = 2 * span / COMPARATOR_SLOPE
        lines += [f"alterparam level = {level + offset / vdd:.6g}", f"alterparam rearm_level = {vdd if rearm else 0}",
                  f"alterparam trip_level = {vdd if trip_low else 0}",
                  f"alterparam span = {span}", f"alterparam slope = {COMPARATOR_SLOPE}", "reset",
                  f"tran 1p {stop:.4g} 0 1p",
                  f"wrdata {name}.txt v(clk_cmp) v(vctrl) v(above) v(below)"]
    known = {"vdd", "vss", "vctrl", "clk_cmp", "rearm", "trip_low", "above", "below"}
    text = deck("model_comp.sp", header, netlist, comparator=instance(netlist, "window_comp", "comparator", known),
                control="set wr_singlescale\n" + "\n".join(lines))
    run(text, folder / "comparator", "comparator", timeout=1800)
    found = {}
    for name, (level, _, _, output) in COMPARATOR_CASES.items():
        data = read_wrdata(folder / "comparator" / f"{name}.txt", ["clk_cmp", "vctrl", "above", "below"])
        levels, asserted = clocked_decisions(data["time"], data["clk_cmp"], data["vctrl"], data[output], vdd)

        # the first clock's decision can follow the latch's starting state rather than the input (the trip ramp's
        # first decision at ss with R at 0.8 and C at 0.85 was asserted 9 mV under the trip)
        try:
            found[name] = threshold(levels[1:], asserted[1:], above=output == "above")
        except ValueError as failure:
            raise BenchError(f"comparator threshold {name} ({100 * level:.0f}% of VDD, {output}): {failure}") from None
    return found


# drift step

def step_fit(header, netlist, folder, vdd, test_charge):
    """Drift-step charge a size code in test charges, up and down, from the cell into the real filter at the window
    end where each direction is written."""
    jobs = [(direction, code) for direction in drift_step_bench.DIRECTIONS for code in STEP_FIT_CODES]
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = {job: pool.submit(drift_step_bench.step_run, header, netlist, folder / "drift_step", vdd, *job,
                                 drift_step_bench.DIRECTIONS[job[0]]) for job in jobs}
        charges = {job: drift_step_bench.step_figures(future.result(), *job, test_charge)["charge_fc"] * 1e-15
                   for job, future in runs.items()}
    return {direction: fit.step_unit(STEP_FIT_CODES, [charges[(direction, code)] for code in STEP_FIT_CODES],
                                     test_charge)
            for direction in drift_step_bench.DIRECTIONS}


# ring

def ring_frequencies(header, netlist, folder, points, tag):
    """Frequency at each (code, vctrl fraction) point, the ring with its real loads."""
    return np.asarray(ring_bench.measure_points(header, netlist, folder / "ring" / tag, points, WORKERS), float)


def ring_fit(header, netlist, folder, vdd):
    """Band curve at mid fine control, and the fine tuning over the window at the band nearest 4 GHz."""
    ends = [(code, MIDDLE) for code in BAND_CODES]
    band_hertz = ring_frequencies(header, netlist, folder, ends, "bands")
    band = nearest_band(BAND_CODES, band_hertz, TARGET)

    # the window at that band, and its neighbours at mid-rail to confirm it
    neighbours = [(code, MIDDLE) for code in (band - 1, band + 1) if 0 <= code <= 127]
    window = [(band, fraction) for fraction in TUNING_POINTS]
    found = ring_frequencies(header, netlist, folder, window + neighbours, "window")
    middle = {band: found[TUNING_POINTS.index(MIDDLE)]}
    middle.update({code: hertz for (code, _), hertz in zip(neighbours, found[len(window):])})
    best = min(middle, key=lambda code: abs(middle[code] - TARGET))
    if best != band:
        band = best
        found = ring_frequencies(header, netlist, folder, [(band, fraction) for fraction in TUNING_POINTS], "moved")
    tuning = found[:len(TUNING_POINTS)]
    return {"band_codes": list(BAND_CODES), "band_hertz": band_hertz, "tuning_band": band,
            "tuning_vctrl": [fraction * vdd for fraction in TUNING_POINTS], "tuning_hertz": tuning}


def window_curve(ring, vdd):
    """The tuning points from 25 to 75% of supply."""
    inside = [(volts, hertz) for volts, hertz in zip(ring["tuning_vctrl"], ring["tuning_hertz"])
              if WINDOW[0] * vdd - 1e-9 <= volts <= WINDOW[1] * vdd + 1e-9]
    return [volts for volts, _ in inside], [hertz for _, hertz in inside]


def ring_draw(header, netlist, folder, vdd, band, fractions=STEER_POINTS):
    """Current that the running ring delivers into vctrl at each level, vctrl held by its source and stepped up
    through the levels, averaged over the whole ring periods of each level's last DRAW_AVERAGE."""
    if list(fractions) != sorted(fractions):
        raise ValueError("the ring's draw is read on rising levels, which settle within a nanosecond")
    windows, points, now = [], [(0.0, fractions[0] * vdd)], 0.0
    for index, fraction in enumerate(fractions):
        if index:
            points += [(now, fractions[index - 1] * vdd), (now + EDGE, fraction * vdd)]
        now += DRAW_FIRST if index == 0 else DRAW_LEVEL
        windows.append((now - DRAW_AVERAGE, now))
    bands = [f"Vband{bit} band_in{bit}_source 0 {vdd * ((band >> bit) & 1):.6g}\n"
             f"Rband{bit} band_in{bit}_source band_in{bit} {ring_bench.BAND_OHMS}"
             for bit in range(ring_bench.BITS - 1, -1, -1)]
    vctrl = "Vvctrl vctrl 0 pwl(" + " ".join(f"{time:.5g} {level:.6g}" for time, level in points) + ")"
    text = Template(ring_bench.DECK.read_text()).substitute(
        header=header, netlist=netlist, sources="\n".join(bands + [vctrl]), sampler=ring_bench.sampler_load(netlist),
        stop=f"{now:.5g}", wave="draw.txt", measures="", saves=".save v(p0) v(p4) i(vvctrl)",
        vectors="v(p0)-v(p4) i(vvctrl)")
    run(text, folder / "ring" / "draw", "draw", timeout=1800)
    data = read_wrdata(folder / "ring" / "draw" / "draw.txt", ["diff", "source"])

    # the source's current flows out of vctrl, so it is what the ring delivers into vctrl
    return [ring_bench.whole_period_average(data["time"], data["diff"], data["source"], *window) for window in windows]


# sampler and pump charge

def charge_fit(header, netlist, folder):
    """Charge curve over a whole ring period at the fit's gain code, and points about its stable zero at all four codes."""
    errors, charges, pulse = sspd_bench.charge_curve(header, netlist, folder / "charge", CHARGE_CODE, WORKERS)
    errors, charges = np.asarray(errors, float), np.asarray(charges, float)
    zero = stable_zero(errors, charges)

    # tap delay against timing error from one more edge, then the same errors at every code
    reference = sspd_bench.charge_point(header, netlist, folder / "charge_reference", CHARGE_CODE, 0.0)
    delays = sspd_bench.delays_for([zero * 1e12 + offset for offset in SLOPE_OFFSETS_PS], (0.0, reference["error_s"]))
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {code: pool.submit(sspd_bench.charge_points, header, netlist, folder / f"slope_code{code}", code, delays, 1)
                for code in GAIN_CODES}
        points = {code: job.result() for code, job in jobs.items()}
    slopes = [line_slope([p["error_s"] for p in points[code]], [p["charge_c"] for p in points[code]]) for code in GAIN_CODES]

    # the fine points join the curve, so the plant's slope at the zero is not a chord of the coarse steps
    own = points[CHARGE_CODE]
    merged = dict(zip(errors, charges))
    merged.update((p["error_s"], p["charge_c"]) for p in own)
    order = sorted(merged)
    return {"errors": np.array(order), "charges": np.array([merged[e] for e in order]), "period": sspd_bench.TRING,
            "slopes": slopes, "pulse": pulse, "delay": float(np.median([p["gap_s"] for p in own]))}


# lock from reset

def lock_runs(plant_path, folder, ratios):
    work = folder / "lock"
    work.mkdir(parents=True, exist_ok=True)
    results = work / "lock.jsonl"
    results.unlink(missing_ok=True)
    sources = sorted((ROOT / "logic").glob("*.sv")) + [LOGIC_BENCH / "logic_tb.sv"]
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel="logic_tb", build_dir=work / "sim", timescale=("1ns", "1ps"),
                     always=True, log_file=work / "build.log")
        runner.test(test_module="model_lock", hdl_toplevel="logic_tb", build_dir=work / "sim", test_dir=work, seed=0,
                    log_file=work / "sim.log",
                    extra_env={"MODEL_PLANT": str(plant_path), "MODEL_LOCK_RESULTS": str(results),
                               "MODEL_LOCK_RATIOS": ",".join(map(str, ratios))})
    except (RuntimeError, SystemExit) as failure:
        raise BenchError(f"the lock runs failed ({failure}), see {work}") from None
    if not results.exists():
        raise BenchError(f"the lock runs left no results, see {work / 'sim.log'}")
    records = []
    for number, line in enumerate(results.read_text().splitlines(), 1):
        try:
            records.append(json.loads(line))
        except ValueError:
            raise BenchError(f"{results}:{number}: garbled result line") from None
    return records


# loop figures

def spread(rscale, cscale):
    """Factors on the measured filter that give R and C at each point of the spread about nominal."""
    return [factor / rscale for factor in R_SPREAD], [factor / cscale for factor in C_SPREAD]


def chosen_codes(plant, limits, fractions=VCTRL_FRACTIONS, offsets=TRIP_OFFSETS):
    """The gain codes the logic picks from the trip span with the loop at each fraction of the window and the trip
    levels moved by each offset, each code with the first case that gives it."""
    codes = {}
    for fraction, (low, high) in itertools.product(fractions, offsets):
        x = fit.trip_measure(plant, fraction, plant.trip_low_level + low, plant.rearm_high + high)
        codes.setdefault(fit.gain_code(x, limits), {"chosen_at": fraction, "offset": (low, high), "x64": 64 * x})
    return codes


def loop_cases(plant, codes, rscale, cscale, ratios=RATIOS):
    """Bandwidth and peaking of every case, each code the logic can pick with the loop anywhere in the window, and
    the cases whose figures could not be formed, with the reason."""
    rows, failed = [], []
    r_factors, c_factors = spread(rscale, cscale)
    for ratio, (gain, choice) in itertools.product(ratios, codes.items()):
        for r_factor, c_factor, fraction in itertools.product(r_factors, c_factors, VCTRL_FRACTIONS):
            case = {"ratio": ratio, "gain": gain, "r_factor": r_factor, "c_factor": c_factor,
                    "vctrl_fraction": fraction, **choice}
            try:
                found = analysis.cases(plant, gain, ratios=(ratio,), r_factors=(r_factor,), c_factors=(c_factor,),
                                       window=(fraction,))
            except ValueError as failure:
                failed.append(dict(case, reason=str(failure)))
                continue
            rows.append(dict(found[0], **case))
    return rows, failed


def gain_products(plant, codes, ratios=RATIOS):
    centre = analysis.centre_gain_product(fit.CENTRE_BANDWIDTH, plant.fref, fit.NOMINAL_RESISTANCE, fit.NOMINAL_C1,
                                          fit.NOMINAL_C2)
    rows = []
    for ratio, (gain, choice) in itertools.product(ratios, codes.items()):
        for fraction in VCTRL_FRACTIONS:
            rows.append({"ratio": ratio, "gain": gain, "vctrl_fraction": fraction, **choice,
                         "against_centre": analysis.gain_product(plant, ratio, gain, fraction) / centre})
    return rows


def drift_cases(plant, gain):
    """Compensated band writes at the carry, both ways and at every Kvco scale."""
    return [drift.drift_step(plant, gain, upward=upward, kvco_scale=scale, ratio=DRIFT_RATIO)
            for upward in (True, False) for scale in DRIFT_KVCO_SCALES]


def drift_text(case):
    return f"band {case.band_before} to {case.band_after}, Kvco x{case.kvco_scale:.3g}"


def case_text(row):
    parts = [f"ratio {row['ratio']}", f"gain code {row['gain']}"]
    if "chosen_at" in row:
        low, high = row["offset"]
        parts.append(f"chosen at {100 * row['chosen_at']:.0f}% of VDD with the trips moved {1e3 * low:+.1f} and "
                     f"{1e3 * high:+.1f} mV (64x = {row['x64']:.1f})")
    if "r_factor" in row:
        parts += [f"R x{row['r_factor']:.3g} of the corner's", f"C x{row['c_factor']:.3g} of the corner's"]
    parts.append(f"vctrl {100 * row['vctrl_fraction']:.0f}% of VDD")
    return ", ".join(parts)


# bench

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def fit_plant(header, netlist, folder, corner, origin):
    vdd = header_value(header, "vdd")

    # short decks side by side, then the ring and the charge curves
    with ThreadPoolExecutor(WORKERS) as pool:
        pump = pool.submit(pump_run, header, netlist, folder, vdd)
        thresholds = pool.submit(comparator_run, header, netlist, folder, vdd)
        pump, thresholds = pump.result(), thresholds.result()
    resistance, c1, c2 = filter_run(header, netlist, folder)
    middle = STEER_POINTS.index(MIDDLE)
    test_charge = (pump["steer_up"][middle] + pump["steer_down"][middle]) / 2 * fit.TEST_CHARGE_CYCLES / FREF
    units = step_fit(header, netlist, folder, vdd, test_charge)
    ring = ring_fit(header, netlist, folder, vdd)
    draw = ring_draw(header, netlist, folder, vdd, ring["tuning_band"])
    quiet_vctrl = [cells + ring_current for cells, ring_current in zip(pump["quiet_vctrl"], draw)]
    charge = charge_fit(header, netlist, folder)

    plant = fit.plant_from_runs(
        corner=corner, origin=origin, vdd=vdd, fref=FREF, resistance=resistance, c1=c1, c2=c2,
        band_codes=ring["band_codes"], band_low=ring["band_hertz"], band_high=ring["band_hertz"],
        band_low_vctrl=MIDDLE * vdd, band_high_vctrl=MIDDLE * vdd,
        tuning_band=ring["tuning_band"], tuning_vctrl=ring["tuning_vctrl"], tuning_frequencies=ring["tuning_hertz"],
        charge_code=CHARGE_CODE, charge_period=charge["period"], charge_errors=charge["errors"],
        charges=charge["charges"], gain_slopes=charge["slopes"], pump_pulse=charge["pulse"], pump_delay=charge["delay"],
        steer_vctrl=pump["steer_vctrl"], steer_up=pump["steer_up"], steer_down=pump["steer_down"],
        preset_voltage=pump["preset_voltage"], preset_resistance=pump["preset_resistance"],
        quiet_levels=pump["quiet_levels"], quiet_vctrl=quiet_vctrl, quiet_zero=pump["quiet_zero"],
        step_unit_up=units["up"], step_unit_down=units["dn"], cells_digest=cells_digest(), **thresholds)

    figures = {
        "filter_r_kohm": resistance / 1e3,
        "filter_c1_pf": c1 * 1e12,
        "filter_c2_pf": c2 * 1e12,
        "f_code0_ghz": ring["band_hertz"][0] / 1e9,
        "f_code127_ghz": ring["band_hertz"][-1] / 1e9,
        "tuning_band": ring["tuning_band"],
        "kvco_mid_mhz_per_v": plant.kvco(plant.tuning_band, vdd / 2) / 1e6,
        **dict(zip(("kvco_min_mhz_per_v", "kvco_max_mhz_per_v"),
                   np.array(ring_bench.local_kvco(*window_curve(ring, vdd))[:2]) / 1e6)),
        "charge_slope_fc_per_ps": charge["slopes"][CHARGE_CODE] * 1e3,
        "charge_slope_plant_fc_per_ps": plant.charge_slope(CHARGE_CODE, TARGET) / TARGET / plant.charge_period * 1e3,
        "charge_peak_fc": max(charge["charges"]) * 1e15,
        "charge_trough_fc": min(charge["charges"]) * 1e15,
        **{f"gain_ratio_code{code}": ratio for code, ratio in enumerate(plant.gain_ratios)},
        "pump_delay_ps": charge["delay"] * 1e12,
        "pump_pulse_ps": charge["pulse"] * 1e12,
        "steer_up_ua": pump["steer_up"][STEER_POINTS.index(0.5)] * 1e6,
        "steer_down_ua": pump["steer_down"][STEER_POINTS.index(0.5)] * 1e6,
        "test_charge_fc": plant.test_charge(fit.TEST_CHARGE_CYCLES) * 1e15,
        "preset_v": pump["preset_voltage"],
        "preset_ohm": pump["preset_resistance"],
        **{f"ring_draw_na_{round(100 * fraction)}": current * 1e9 for fraction, current in zip(STEER_POINTS, draw)},
        **{f"quiet_vctrl_na_{round(100 * fraction)}": current * 1e9
           for fraction, current in zip(STEER_POINTS, quiet_vctrl)},
        **{f"quiet_zero_na_{round(100 * fraction)}": current * 1e9
           for fraction, current in zip(STEER_POINTS, pump["quiet_zero"])},
        "step_unit_up_x64": 64 * units["up"],
        "step_unit_down_x64": 64 * units["dn"],
        **{f"{name}_v": value for name, value in thresholds.items()},
    }
    return plant, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop model fitted from block runs at one corner, lock from reset "
                                                 "with the logic, and the loop's bandwidth and peaking.")
    parser.add_argument("--fit-only", metavar="PLANT", help="write the fitted plant here and stop")
    arguments = parser.parse_args(argv)

    began = time.time()
    header, netlist, folder = corner_files()
    folder = folder.resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    origin = f"block runs at {corner} (benches/model.py)"

    plant, figures = fit_plant(header, netlist, folder, corner, origin)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    plant_path = folder / "plant.toml"
    plant.to_toml(plant_path)
    if arguments.fit_only:
        case = Path(arguments.fit_only)
        text = plant_path.read_text()
        case.write_text(f"# written by make plant-cases (benches/model.py --fit-only); {text.removeprefix('# ')}")
        Plant.from_toml(case)
        print(f"cpu_seconds = {cpu_seconds():.0f}")
        return 0

    # lock from reset with the logic
    status = 0
    try:
        records = lock_runs(plant_path, folder, RATIOS)
    except BenchError as failure:
        print(f"model bench: {failure}", file=sys.stderr)
        records, status = [], 1
    for record in sorted(records, key=lambda record: record.get("ratio", 0)):
        ratio = record.get("ratio")
        if record.get("lock_time_s") is not None:
            print(f"lock_time_us_m{ratio} = {record['lock_time_s'] * 1e6:.4f}")
        if record.get("gain") is not None:
            print(f"gain_code_m{ratio} = {record['gain']}")
        if record.get("band") is not None:
            print(f"band_m{ratio} = {record['band']}")
        print(f"lock m{ratio}: {'pass' if record.get('passed') else 'fail'} ({record.get('reason') or 'no notes'})")
    if records:
        try:
            slowest = slowest_lock(records, RATIOS)
            print(f"lock_time_us = {slowest['lock_time_s'] * 1e6:.4f}")
            print(f"worst lock_time: ratio {slowest['ratio']}")
        except ValueError as failure:
            print(f"model bench: lock from reset gave no lock time: {failure}", file=sys.stderr)
            status = 1
    gains = {record["ratio"]: record["gain"] for record in records if record.get("gain") in GAIN_CODES}

    # the codes the logic picks from the trip span, with the loop anywhere in the window
    codes = chosen_codes(plant, fit.TRIP_LIMITS)
    for fraction in VCTRL_FRACTIONS:
        print(f"trip_x64_at_{round(100 * fraction)} = {64 * fit.trip_measure(plant, fraction):.2f}")
    print(f"gain_code_least = {min(codes)}")
    print(f"gain_code_greatest = {max(codes)}")
    disagree = sorted(ratio for ratio, gain in gains.items() if gain not in codes)
    print(f"gain_code_disagreements = {len(disagree)}")
    for ratio in disagree:
        print(f"gain code at lock m{ratio}: {gains[ratio]} from pll_ctrl, against {sorted(codes)} from the trip span")

    # bandwidth and peaking over ratios, filter spread and the window
    products = gain_products(plant, codes)
    lowest, highest = extremes(products, "against_centre")
    print(f"gain_product_vs_centre_min = {lowest['against_centre']:.4f}")
    print(f"gain_product_vs_centre_max = {highest['against_centre']:.4f}")
    print(f"worst gain_product_vs_centre_min: {case_text(lowest)}")
    print(f"worst gain_product_vs_centre_max: {case_text(highest)}")
    rows, failed = loop_cases(plant, codes, header_value(header, "rscale"), header_value(header, "cscale"))
    for case in failed:
        print(f"no bandwidth or peaking at {case_text(case)}: {case['reason']}")
    if failed:
        print(f"model bench: {len(failed)} loop cases gave no bandwidth or peaking", file=sys.stderr)
        status = 1
    else:
        narrowest, widest = extremes(rows, "bandwidth_hz")
        _, peaked = extremes(rows, "peaking_db")
        print(f"bandwidth_min_mhz = {narrowest['bandwidth_hz'] / 1e6:.4f}")
        print(f"bandwidth_max_mhz = {widest['bandwidth_hz'] / 1e6:.4f}")
        print(f"peaking_db = {peaked['peaking_db']:.4f}")
        print(f"worst bandwidth_min: {case_text(narrowest)}")
        print(f"worst bandwidth_max: {case_text(widest)}")
        print(f"worst peaking: {case_text(peaked)}")

    # drift step at the carry, with the gain code chosen at lock, or the trip span's at mid-rail without one
    nominal = fit.gain_code(fit.trip_measure(plant, MIDDLE), fit.TRIP_LIMITS)
    gain = gains.get(DRIFT_RATIO, nominal)
    cases = drift_cases(plant, gain)
    for case in cases:
        print(f"drift {drift_text(case)}: code {case.code} ({case.exact_code:.2f} exact), {case.slips} slips, "
              f"excursion {case.excursion_ps:.2f} ps, residual {case.residual_pct:+.4f}%")
    slipped = max(cases, key=lambda case: case.slips)
    wandered = max(cases, key=lambda case: case.excursion_ps)
    left = max(cases, key=lambda case: abs(case.residual_pct))
    print(f"drift_slips = {slipped.slips}")
    print(f"drift_excursion_ps = {wandered.excursion_ps:.4f}")
    print(f"drift_residual_pct = {abs(left.residual_pct):.4f}")
    print(f"worst drift_excursion: {drift_text(wandered)}")
    print(f"worst drift_residual: {drift_text(left)}")

    missing = [ratio for ratio in RATIOS if ratio not in gains]
    if missing:
        print(f"model bench: no gain code at lock for ratio {', '.join(map(str, missing))}", file=sys.stderr)
        status = 1

    print(f"cpu_seconds = {cpu_seconds():.0f}")
    print(f"wall_seconds = {time.time() - began:.0f}")
    return status


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, BenchError, PlantError, ValueError, KeyError, OSError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
