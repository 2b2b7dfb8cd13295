#!/usr/bin/env python3
import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pll.measure import crossings, read_wrdata  # noqa: E402
from pll.ngspice import SimulationError, corner_files, header_value, measures, run_timed  # noqa: E402

PHASE_EDGE = 25e-12
REF_EDGE = 20e-12
GAP_CYCLES = 4
MIN_GAP = 0.4e-9
COARSE = 16
FINE_POINTS = 9
FINE_STEP = 5e-12
SHORT_COARSE = 8
SHORT_POINTS = 3
SHORT_STEP = 15e-12
FINE_CENTRE = -24e-12
STEP = 2e-12
STATES = 127

# the slowest ring's arrivals are this far apart, so that a settling past the 2000 ps of the tdc_settle
# row is read as a figure; the words are read 50 ps before the next arrival
SETTLE_GAP = 2.1e-9
READ_AHEAD = 50e-12

# the ring's ends in GHz that the finder can meet at each process, from the ring bench with about 3% added;
# the slow end is the slowest ring of any corner, because a slow ring holds the dynamic nodes longest
SLOW_GHZ = 1.15
FAST_GHZ = {"tt": 7.0, "ss": 5.75, "ff": 9.5}
GATED_PHASE = "00001111"
GATED_COUNT = "00000000"
PHASES = [f"phase{k}" for k in range(7, -1, -1)]
COUNTS = [f"count{k}" for k in range(7, -1, -1)]


class CodeError(ValueError):
    pass


class SnapshotMismatch(CodeError):
    pass


# decode

def counter_sequence():
    """The counter's states, count7..count1 as a tuple, mapped to the number of tdc0 rising edges since cnt_en rose."""
    state = [0] * 7
    table = {}
    for index in range(STATES):
        table[tuple(reversed(state))] = index
        state = [state[5] ^ state[6]] + [1 - bit for bit in state[:6]]
    return table


SEQUENCE = counter_sequence()


def bits(word, width):
    values = [str(b) for b in word]
    if len(values) != width or any(v not in ("0", "1") for v in values):
        raise CodeError(f"expected {width} bits, got {word!r}")
    return [int(v) for v in values]


def phase_eighth(phase):
    """Eighths of a ring cycle since the last tdc0 rising edge, from phase7..phase0."""
    p = list(reversed(bits(phase, 8)))
    for k in range(4):
        if p[k + 4] == p[k]:
            raise CodeError(f"phase{k} and phase{k + 4} agree in {phase!r}")
    ones = p[1] + p[2] + p[3]
    return ones if p[0] else 7 - ones


def half_cycles(count):
    """tdc0 edges, rising and falling, counted by the counter, modulo 254."""
    c = bits(count, 8)
    state = tuple(c[:7])
    if state not in SEQUENCE:
        raise CodeError(f"count {count!r} is outside the counter's sequence")
    return (2 * SEQUENCE[state] + c[7]) % (2 * STATES)


def eighths(phase, count):
    """Ring position in eighths of a cycle, modulo 8 x 127, from one snapshot of phase7..0 and count7..0."""
    n = phase_eighth(phase)
    h = half_cycles(count)

    # count0 and phase0 may disagree only beside a tdc0 edge, by one edge
    if h % 2 != (n < 4):
        if n % 4 == 0:
            h += 1
        elif n % 4 == 3:
            h -= 1
        else:
            raise SnapshotMismatch(f"count {count!r} disagrees with phase {phase!r}")
    return (4 * h + n % 4) % (8 * STATES)


def wrap(value, modulus):
    return (value + modulus / 2) % modulus - modulus / 2


def position_errors(positions, expected):
    """Each decoded position less the expected one, in eighths, after removing the common offset."""
    modulus = 8 * STATES
    positions = np.asarray(positions, float)
    expected = np.asarray(expected, float)
    if len(positions) == 0 or len(positions) != len(expected):
        raise ValueError("positions and expected values must be non-empty and of equal length")
    difference = positions - expected
    angle = np.angle(np.mean(np.exp(2j * np.pi * difference / modulus)))
    offset = angle * modulus / (2 * np.pi)

    # refine on the median, so that a few slips do not pull the offset
    offset += np.median(wrap(difference - offset, modulus))
    return wrap(difference - offset, modulus)


def classify(errors):
    """Counts of cycle slips (at least half a cycle) and phase errors (over one eighth)."""
    errors = np.abs(np.asarray(errors, float))
    if not np.all(np.isfinite(errors)):
        raise ValueError("errors must be finite")
    slips = int(np.sum(errors >= 4))
    return slips, int(np.sum((errors > 1) & (errors < 4)))


def digital(value, vdd):
    """1 or 0 for a level within 10% of a rail, None between."""
    if value > 0.9 * vdd:
        return 1
    if value < 0.1 * vdd:
        return 0
    return None


# decks

def phase_sources(period):
    lines = []
    for k in range(8):
        start = k * period / 8 + period / 2 - PHASE_EDGE / 2
        lines += [f"Vphase{k} source{k} 0 pulse(0 {{vdd}} {start:.6g} {PHASE_EDGE:.3g} {PHASE_EDGE:.3g} "
                  f"{period / 2 - PHASE_EDGE:.6g} {period:.6g})",
                  f"Rphase{k} source{k} drive{k} {{100*rscale}}",
                  f"Xphase{k} vdd 0 drive{k} tdc{k} tdc_bench_buffer nf=4",
                  f"Cload{k} tdc{k} 0 {{1f*cscale}}",
                  f"Cw_tdc{k} tdc{k} 0 {{cwire}}"]
    return "\n".join(lines)


def deck(header, netlist, period, plan):
    ref_points = ["0 0"]
    for rise, high in zip(plan["rises"], plan["highs"]):
        ref_points += [f"{rise - REF_EDGE / 2:.6e} 0", f"{rise + REF_EDGE / 2:.6e} {{vdd}}",
                       f"{rise + high - REF_EDGE / 2:.6e} {{vdd}}", f"{rise + high + REF_EDGE / 2:.6e} 0"]
    enable = plan["enable"]
    loads = "\n".join(f"Clogic_{name} {name} 0 {{0.3f*cscale}}\nCw_{name} {name} 0 {{cwire}}" for name in PHASES + COUNTS)
    meters = "\n".join(f"meas tran {name} avg i(Vcell) from={start:.6e} to={end:.6e}" for name, (start, end) in plan["windows"].items())
    vectors = " ".join(f"v({name})" for name in ["ref_clk"] + PHASES + COUNTS)
    return f"""* tdc flops and counter against an eight-phase source
.include {header}
.include {netlist}
.options method=trap

.subckt tdc_bench_buffer vdd vss a y nf=1
Np y a vdd vdd pmos_rvt l=20n nfin=nf asej={{jarea(nf)}} adej={{jarea(nf)}} psej={{jperim(nf)}} pdej={{jperim(nf)}}
Nn y a vss vss nmos_rvt l=20n nfin=nf asej={{jarea(nf)}} adej={{jarea(nf)}} psej={{jperim(nf)}} pdej={{jperim(nf)}}
.ends tdc_bench_buffer

Vdd vdd 0 {{vdd}}
Vcell vcell 0 {{vdd}}

* eight ring phases through kit inverters, each net loaded as in the taps
{phase_sources(period)}

* reference and enables
Vref ref_source 0 pwl({' '.join(ref_points)})
Rref ref_source ref_clk {{50*rscale}}
Cw_ref_clk ref_clk 0 {{cwire}}
Venable enable_source 0 pwl(0 0 {enable - REF_EDGE / 2:.6e} 0 {enable + REF_EDGE / 2:.6e} {{vdd}})
Renable enable_source enable {{200*rscale}}
Cw_enable enable 0 {{cwire}}

Xflops vcell 0 tdc7 tdc6 tdc5 tdc4 tdc3 tdc2 tdc1 tdc0 ref_clk enable {' '.join(PHASES)} tdc_flops
Xcounter vcell 0 tdc0 ref_clk enable {' '.join(COUNTS)} tspc_counter

* logic inputs
{loads}

.save {vectors} i(Vcell)
.tran {STEP:.3g} {plan["stop"]:.6e} 0 {STEP:.3g} uic
.control
run
{meters}
wrdata outputs.txt {vectors}
.endc
.end
"""


def least_gap(period, settle):
    """Shortest time between arrivals: four ring cycles and MIN_GAP, and SETTLE_GAP for a deck that reads settling."""
    return max(GAP_CYCLES * period, MIN_GAP, SETTLE_GAP if settle else 0.0)


def visit(start, phases, least, period):
    """Arrival times from start on, at least least apart, one at each phase (a fraction of a cycle), the nearest one next."""
    times, now, left = [], start, list(phases)
    while left:
        waits = [(phase - now / period) % 1 for phase in left]
        index = int(np.argmin(waits))
        now += waits[index] * period
        times.append(now)
        left.pop(index)
        now += least
    return times


def parts(times, period, count):
    """The parts of a cycle, of count equal parts, in which the times fall."""
    return {int(math.floor((time / period % 1) * count + 1e-9)) % count for time in times}


def sweeps(start, cycles, points, step, period):
    """Arrivals across a rising and a falling tdc0 edge in turn, at least cycles apart.

    start is the rising edge of the first pair. Each rising arrival is followed by a falling one a whole
    number of cycles and a half later, and each pair is step later than the one before.
    """
    half = math.ceil(cycles - 0.5 - 1e-9) + 0.5
    rising, falling = [], []
    for index in range(points):
        edge = start + 2 * index * half * period
        offset = FINE_CENTRE + (index - points // 2) * step
        rising.append(edge + offset)
        falling.append(edge + half * period + offset)
    return rising, falling


def schedule(period, full=True, settle=False):
    """Reference rises and high times, enable time, stop time, power windows, and which arrivals are gated or fine sweeps.

    The full schedule has sixteen coarse arrivals and nine-point sweeps in 5 ps steps, whose middle rising arrival
    sits on the edge on which the count wraps; the short one has eight coarse arrivals and three-point sweeps in
    15 ps steps, and ends before the wrap. A deck that reads settling spaces its arrivals SETTLE_GAP apart.
    """
    t = period
    least = least_gap(t, settle)
    coarse_points, points, step = (COARSE, FINE_POINTS, FINE_STEP) if full else (SHORT_COARSE, SHORT_POINTS, SHORT_STEP)

    # two arrivals with both enables low, then the enables while tdc0 is low
    gated = [1.25 * t, 5.25 * t]
    enable = 8.64 * t
    first_rise = math.ceil(enable / t)
    windows = {"gated_current": (0.5 * t, 8 * t), "active_current": (enable + t, enable + 6 * t)}

    # across rising and falling edges in turn; the full schedule's middle rising arrival is on the wrap,
    # 127 rises after the enable
    rising, falling = sweeps(0.0, least / t, points, step, t)

    # the rest of a whole cycle, at the middle of each equal part that no sweep arrival falls in
    missing = sorted(set(range(coarse_points)) - parts(rising + falling, t, coarse_points))
    coarse = visit((first_rise + 6) * t, [(part + 0.5) / coarse_points for part in missing], least, t)
    last = coarse[-1] if coarse else (first_rise + 6) * t - least
    if full:
        shift = (first_rise + STATES - 1) * t - (rising[points // 2] - FINE_CENTRE)
        if last + least > rising[0] + shift:
            raise ValueError(f"the coarse arrivals at {1e-9 / t:.2f} GHz run past the wrap")
    else:
        shift = math.ceil((last + least - rising[0]) / t - 1e-9) * t
    rising = [r + shift for r in rising]
    falling = [f + shift for f in falling]

    active = sorted(coarse + rising + falling)
    rises = gated + active
    highs = [2 * t, 2 * t] + [least / 2] * len(active)
    fine = {"falling": [rises.index(r) for r in falling], "rising": [rises.index(r) for r in rising]}
    return {"rises": rises, "highs": highs, "enable": enable, "stop": rises[-1] + math.ceil(least / t) * t,
            "windows": windows, "gated": len(gated), "fine": fine, "least": least}


def ring_frequencies(header):
    """The slowest and fastest ring in GHz for the process of this corner's model file."""
    match = re.search(r"(?im)^\.include\s+\S*7nm_(tt|ss|ff)\.pm\s*$", Path(header).read_text())
    if not match:
        raise SimulationError(f"{header} includes no model file of a known process")
    return [SLOW_GHZ, FAST_GHZ[match[1].lower()]]


# results

def settled(t, v, edge, end, vdd):
    """Time from edge at which v last comes within 10% of supply of the rail it holds at end, or end - edge if it holds none."""
    inside = (t > edge) & (t <= end)
    times, values = t[inside], np.asarray(v, float)[inside]
    if len(times) < 2:
        raise SimulationError(f"no samples between {edge * 1e9:.3f} and {end * 1e9:.3f} ns")
    level = digital(values[-1], vdd)
    if level is None:
        return end - edge
    rail = level * vdd
    away = np.flatnonzero(np.abs(values - rail) > 0.1 * vdd)
    if len(away) == 0:
        return 0.0
    k = away[-1]
    bound = rail + (0.1 * vdd if values[k] > rail else -0.1 * vdd)
    fraction = (bound - values[k]) / (values[k + 1] - values[k])
    return float(times[k] + fraction * (times[k + 1] - times[k]) - edge)


def snapshots(data, rises, vdd):
    """Edge time, phase and count words (None if any bit is between the rails), and the settling times of all outputs and of the phase outputs, for each reference rise.

    An output still moving when the words are read fails the run where the next arrival comes sooner than
    SETTLE_GAP; with a longer gap the late settling is kept as the arrival's figure, over 2000 ps.
    """
    t = data["time"]
    edges = crossings(t, data["ref_clk"], vdd / 2, "rise")
    if len(edges) != len(rises):
        raise SimulationError(f"ref_clk shows {len(edges)} rising edges, the deck has {len(rises)}")
    ends = list(edges[1:]) + [t[-1]]
    results = []
    for edge, end in zip(edges, ends):
        sample = np.searchsorted(t, end - READ_AHEAD)
        words = {}
        for group in (PHASES, COUNTS):
            levels = [digital(data[name][sample], vdd) for name in group]
            words[group[0]] = None if None in levels else "".join(str(b) for b in levels)

        # last move of any output up to the next arrival
        settle = {group[0]: max(settled(t, data[name], edge, end, vdd) for name in group) for group in (PHASES, COUNTS)}
        latest = max(settle.values())
        if latest > t[sample] - edge and end - edge < SETTLE_GAP:
            raise SimulationError(f"an output still moves {latest * 1e12:.0f} ps after the arrival at {edge * 1e9:.3f} ns, "
                                  f"past the read {(t[sample] - edge) * 1e12:.0f} ps after it, and the next arrival "
                                  "comes too soon to read its settling")
        results.append((edge, words[PHASES[0]], words[COUNTS[0]], latest, settle[PHASES[0]]))
    return results


def check(results, period):
    """Arrivals, count errors, phase errors and the worst settling time."""
    positions, expected, slips, phase_faults = [], [], 0, 0
    for edge, phase, count, *_ in results:
        if phase is None:
            phase_faults += 1
            continue
        if count is None:
            slips += 1
            continue
        try:
            positions.append(eighths(phase, count))
        except SnapshotMismatch:
            slips += 1
            continue
        except CodeError:
            try:
                phase_eighth(phase)
            except CodeError:
                phase_faults += 1
            else:
                slips += 1
            continue
        expected.append(8 * edge / period)
    if len(positions) < len(results) / 2:
        raise SimulationError(f"only {len(positions)} of {len(results)} arrivals decoded")
    more_slips, more_phase = classify(position_errors(positions, expected))
    settle = max(r[3] for r in results)
    return len(results), slips + more_slips, phase_faults + more_phase, settle


def flip(values):
    """Index of the first value unlike the first one."""
    for index, value in enumerate(values):
        if value != values[0]:
            return index
    raise SimulationError("a fine sweep does not cross the tdc0 decision")


def skew(results, step):
    """Where count0 turns against where phase0 turns in a fine sweep of this step, in ps, positive when the counter decides later."""
    decided = [r for r in results if r[1] is not None and r[2] is not None]
    phase0 = [r[1][-1] for r in decided]
    count0 = [r[2][-1] for r in decided]
    return (flip(count0) - flip(phase0)) * step


def simulate(header, netlist, folder, vdd, ghz, full, settle):
    period = 1e-9 / ghz
    plan = schedule(period, full, settle)
    name = f"{'full' if full else 'short'}_{ghz:.2f}".replace(".", "g")
    log, cpu = run_timed(deck(header.resolve(), netlist.resolve(), period, plan), folder / name, name)
    data = read_wrdata(folder / name / "outputs.txt", ["ref_clk"] + PHASES + COUNTS)
    found = measures(log)
    missing = [w for w in plan["windows"] if w not in found]
    if missing:
        raise SimulationError(f"{name}: no value for {', '.join(missing)}")
    results = snapshots(data, plan["rises"], vdd)
    gated = plan["gated"]
    held = sum(r[1] != GATED_PHASE or r[2] != GATED_COUNT for r in results[:gated])
    active = results[gated:]
    arrivals, slips, phase_faults, settle = check(active, period)
    step = FINE_STEP if full else SHORT_STEP
    skews = [skew([results[k] for k in indices], step) for indices in plan["fine"].values()]
    return {"ghz": ghz, "arrivals": arrivals, "count_errors": slips, "phase_errors": phase_faults, "settle": settle,
            "phase_settle": max(r[4] for r in active), "skew": max(skews, key=abs), "held": held,
            "gated_uw": -found["gated_current"] * vdd * 1e6, "active_uw": -found["active_current"] * vdd * 1e6,
            "least_gap": plan["least"], "cpu": cpu}


def main():
    parser = argparse.ArgumentParser(description="TDC flops and counter against an eight-phase source")
    parser.add_argument("--ring-ghz", help="comma-separated ring frequencies, in place of the process's slowest and fastest ring")
    parser.add_argument("--full", action="store_true", help="sixteen coarse arrivals, nine-point sweeps and the counter's wrap")
    arguments = parser.parse_args()
    header, netlist, folder = corner_files()
    vdd = header_value(header, "vdd")
    if arguments.ring_ghz:
        frequencies = [float(value) for value in arguments.ring_ghz.split(",")]
        if not frequencies or any(not math.isfinite(f) or f <= 0 for f in frequencies):
            raise ValueError(f"--ring-ghz {arguments.ring_ghz!r} is not a list of frequencies")
    else:
        frequencies = ring_frequencies(header)

    # the slowest ring settles last, so its deck reads settling
    slowest = min(frequencies)
    with ThreadPoolExecutor(max_workers=2) as pool:
        outcomes = list(pool.map(lambda ghz: simulate(header, netlist, folder, vdd, ghz, arguments.full, ghz == slowest),
                                 frequencies))

    print(f"figures from the schematic, eight-phase source through kit inverters, {'full' if arguments.full else 'short'} schedule")
    for o in outcomes:
        print(f"at {o['ghz']:.2f} GHz: {o['arrivals']} arrivals at least {o['least_gap'] * 1e12:.0f} ps apart, "
              f"{o['count_errors']} count and {o['phase_errors']} phase errors, "
              f"settled in {o['settle'] * 1e12:.1f} ps (phase {o['phase_settle'] * 1e12:.1f} ps), skew {o['skew'] * 1e12:.1f} ps, "
              f"{o['gated_uw']:.3f} uW gated and {o['active_uw']:.1f} uW enabled, {o['cpu']:.0f} s of CPU")
    print(f"arrivals = {sum(o['arrivals'] for o in outcomes)}")
    print(f"count_errors = {sum(o['count_errors'] for o in outcomes)}")
    print(f"phase_errors = {sum(o['phase_errors'] for o in outcomes)}")
    print(f"code_errors = {sum(o['count_errors'] + o['phase_errors'] + o['held'] for o in outcomes)}")
    print(f"settle_ps = {max(o['settle'] for o in outcomes) * 1e12:.1f}")
    print(f"phase_settle_ps = {max(o['phase_settle'] for o in outcomes) * 1e12:.1f}")
    print(f"skew_ps = {max((o['skew'] for o in outcomes), key=abs) * 1e12:.1f}")
    print(f"gated_level_errors = {sum(o['held'] for o in outcomes)}")
    print(f"gated_uw = {max(o['gated_uw'] for o in outcomes):.3f}")
    print(f"active_uw = {max(o['active_uw'] for o in outcomes):.1f}")
    print(f"cpu_seconds = {sum(o['cpu'] for o in outcomes):.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as failure:
        print(f"tdc bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
