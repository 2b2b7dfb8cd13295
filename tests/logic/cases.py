import dataclasses
import logging
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer
from cocotbext.apb import ApbBus, ApbMaster

import logic_measure as measure
from model.loop import Controls, Loop
from model.plant import Plant
from model.tdc import words

PERIOD_NS = 4
RESET_CYCLES = 4
CONTROL, RATIO, OVERRIDE, STATUS, KVCO, BAND, GAIN, LOSS_COUNT, TEST_CHARGE, GAIN_LIMITS = range(0, 0x28, 4)
UNMAPPED = (0x28, 0x40, 0xFC)
TRACK_ENABLE = 0x8
RESTART = 0x1
BAND_OVERRIDE = 0x2
GAIN_LIMITS_RESET = sum(t << 10 * k for k, t in enumerate(measure.GAIN_LIMITS_RESET))
R0, R127, DIVIDE, GAIN_STATE, FINE_STATE, FAILED = 0, 1, 2, 5, 6, 10
COUNT_LOW, CHORD_LOW, COUNT_HIGH, CHORD_HIGH = 1, 3, 5, 7
COUNT_PERIODS = 32
SYNC_CYCLES = 2
FINDER_BOUND = 16
ERRATIC = (689, 753, 816, 546, 589, 1004)
STUCK_POSITION = 400

PLANTS = Path(os.environ.get("LOGIC_PLANTS", measure.ROOT / "tests" / "cases"))
RESULTS = os.environ.get("LOGIC_RESULTS", "results.jsonl")
TRACES = os.environ.get("LOGIC_TRACES")


def plant(corner):
    return Plant.from_toml(PLANTS / f"plant_{corner}.toml")


class Check:
    """Named pass/fail items of one case, with the figures its line prints."""

    def __init__(self):
        self.failed = []
        self.notes = []
        self.figures = {}

    def require(self, condition, failure):
        if not condition:
            self.failed.append(failure)
        return bool(condition)

    def note(self, text):
        self.notes.append(text)

    def verdict(self):
        return not self.failed, "; ".join(self.failed + self.notes)


class Bench:
    """pll_ctrl in Icarus with the loop model stepped once a reference period.

    At each falling edge the outputs of the last rising edge are read, the model runs one period under
    them, and the TDC words and comparator levels for the next rising edge are driven."""

    latest = None

    def __init__(self, dut, plant, ratio, seed=0):
        Bench.latest = self
        self.dut = dut
        self.plant = plant
        self.ratio = ratio
        self.loop = Loop(plant, ratio=ratio, seed=seed)
        self.edge = 0
        self.states = [None]
        self.steps = [None]
        self.readouts = [None]
        self.release = None
        self.hooks = []
        self.rewrites = []
        self.changes = {name: [] for name, _ in measure.FIELDS}
        self.accesses = []
        self.master = None

    async def start(self, reset_cycles=RESET_CYCLES):
        dut = self.dut
        dut.rst_n.value = 0
        dut.ratio_strap.value = self.ratio
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata"):
            getattr(dut, name).value = 0
        self.readouts.append(self.loop.step(Controls()))
        self.drive(self.readouts[-1])
        cocotb.start_soon(Clock(dut.ref_clk, PERIOD_NS, unit="ns").start(start_high=True))
        await self.run(reset_cycles)
        dut.rst_n.value = 1
        self.release = self.edge

    def drive(self, readout):
        self.dut.readings.value = measure.pack_readings(readout.phase, readout.count, readout.above, readout.below)

    async def cycle(self):
        # read after the falling edge has written the band register of the lock
        await FallingEdge(self.dut.ref_clk)
        await Timer(100, unit="ps")
        self.edge += 1
        value = self.dut.controls.value
        if not value.is_resolvable:
            raise measure.UnknownOutput(f"outputs {value} after edge {self.edge}")
        state = measure.unpack(value.to_unsigned())
        last = self.states[-1]
        for name, changes in self.changes.items():
            if last is None or state[name] != last[name]:
                changes.append((self.edge, state[name]))
        self.states.append(state)
        control = self.dut.dut.control
        self.steps.append((int(control.state.value), int(control.gain_step.value)))
        if self.master is not None and self.dut.psel.value == 1 and self.dut.penable.value == 1:
            self.accesses.append((int(self.dut.paddr.value), int(self.dut.pwrite.value),
                                  int(self.dut.pslverr.value), self.dut.prdata.value))
        for hook in self.hooks:
            hook(self)
        controls = Controls(band=state["band"], gain=state["gain"], preset=state["preset"],
                            steer_up=state["steer_up"], steer_dn=state["steer_dn"], step_up=state["step_up"],
                            step_dn=state["step_dn"], step_size=state["step_size"], pump_en=state["pump_en"],
                            tdc_en=state["tdc_en"], cnt_en=state["cnt_en"], compare=state["compare"],
                            rearm=state["rearm"], trip_low=state["trip_low"])
        readout = self.loop.step(controls)
        for rewrite in self.rewrites:
            readout = rewrite(self, readout)
        self.readouts.append(readout)
        self.drive(readout)

    async def run(self, cycles, until=None):
        for _ in range(cycles):
            await self.cycle()
            if until is not None and until(self):
                return True
        return False

    # apb

    def attach_master(self):
        logging.getLogger("cocotb.apb_host").setLevel(logging.WARNING)
        self.master = ApbMaster(ApbBus(self.dut), self.dut.ref_clk, seednum=0)
        self.master.return_int = True

        # pslverr is judged from the bench's own record of each access, so an error is a listed miss
        self.master.pslverr_present = False

    async def access(self, address, data=None):
        """One APB read or write, with the model kept stepping; returns (read data, pslverr)."""
        before = len(self.accesses)
        if data is None:
            task = cocotb.start_soon(self.master.read(address))
        else:
            task = cocotb.start_soon(self.master.write(address, data))
        while not task.done():
            await self.cycle()
        await self.cycle()
        record = [entry for entry in self.accesses[before:] if entry[0] == address]
        if not record:
            raise RuntimeError(f"no access phase seen at 0x{address:02x}")
        error = record[-1][2]
        return (task.result() if data is None else None), error

    async def read(self, address):
        value, _ = await self.access(address)
        return value

    # history

    def first(self, name, value=1, after=None):
        """First edge after `after` (the release by default) whose outputs hold name == value."""
        start = (self.release if after is None else after) + 1
        if start >= len(self.states):
            return None
        if self.states[start][name] == value:
            return start
        for edge, changed in self.changes[name]:
            if edge > start and changed == value:
                return edge
        return None

    def ever(self, name, after=None):
        return self.first(name, 1, after) is not None

    def now(self, name):
        return self.states[-1][name]

    def position(self, edge):
        readout = self.readouts[edge]
        return measure.position(readout.phase, readout.count)

    def finder(self):
        """Counts the logic saw, the band it wrote and the codes the contract allows, or None before the write."""
        cycle3 = self.first("band", 127)
        released = self.first("preset", 0)
        if cycle3 is None:
            return None
        positions = [self.position(edge) for edge in (cycle3 - 3, cycle3, cycle3 + 1, cycle3 + 4)]
        if None in positions:
            return {"error": "a finder snapshot was gated or bad"}
        d0 = measure.eighths_between(positions[0], positions[1])
        d127 = measure.eighths_between(positions[2], positions[3])
        written = None
        for edge in range(cycle3 + 1, len(self.states)):
            if self.states[edge]["band"] != 127 or self.states[edge]["preset"] == 0 or self.states[edge]["cal_fail"]:
                written = edge
                break
        result = {"d0": d0, "d127": d127, "codes": measure.divide(d0, d127, self.ratio),
                  "raw": measure.raw_code(d0, d127, self.ratio) if d0 != d127 else None,
                  "cycle0": cycle3 - 3, "written": written, "released": released}
        if written is not None:
            result["band"] = self.states[written]["band"]
            result["cycles"] = written - self.release
        return result

    def settle(self):
        """First edge from which the pump has been on and the error within 5 ps to the end of the run."""
        edges = range(2, len(self.readouts))
        errors = [self.readouts[k].error_s for k in edges]
        pumping = [self.states[k - 1]["pump_en"] for k in edges]
        index = measure.settle_cycle(errors, pumping)
        return None if index is None else index + 2

    def trace(self, path):
        names = [name for name, _ in reversed(measure.FIELDS)]
        lines = ["edge," + ",".join(names) + ",state,gain_step,vctrl,frequency_hz,error_ps"]
        for edge in range(1, len(self.states)):
            readout = self.readouts[edge + 1]
            values = ",".join(str(self.states[edge][name]) for name in names)
            state, step = self.steps[edge]
            lines.append(f"{edge},{values},{state},{step},{readout.vctrl:.5f},{readout.frequency_hz:.6e},"
                         f"{readout.error_s * 1e12:.3f}")
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text("\n".join(lines) + "\n")

    def count_model(self, gain_step):
        """The model's own 32-period count in eighths over the last count of a fine-gain step, from the ring's
        frequency over that count, or None when the step never ran."""
        edges = [k for k in range(1, len(self.steps)) if self.steps[k] == (GAIN_STATE, gain_step)]
        if not edges:
            return None
        done = edges[-1]
        hertz = [self.readouts[k].frequency_hz for k in range(done - COUNT_PERIODS, done)]
        return 8 * sum(hertz) / self.plant.fref

    def seconds(self, edges):
        return edges * PERIOD_NS * 1e-9


def finder_checks(bench, check, corner_scale=1.0):
    """Band written against the contract's divide and within 1.5% of target; True when the band is good."""
    found = bench.finder()
    if found is None or "band" not in found:
        check.require(False, "finder wrote no band")
        return None
    if "error" in found:
        check.require(False, found["error"])
        return None
    band = found["band"]
    error = measure.band_error_pct(bench.plant, band, bench.ratio, corner_scale)
    check.figures.update(band=band, band_error_pct=round(error, 3), finder_cycles=found["cycles"])
    if found["codes"] is None:
        check.require(False, f"counts D0 {found['d0']}, D127 {found['d127']} call for cal_fail, band {band} written")
        return found
    check.require(band in found["codes"], f"band {band}, the divide of D0 {found['d0']}, D127 {found['d127']} "
                                          f"gives {sorted(found['codes'])}")
    check.require(abs(error) <= measure.BAND_LIMIT_PCT, f"band {band} is {error:+.2f}% from target")
    return found


async def lock_from_reset(bench, limit=4500, after=300):
    """Runs until locked has held for `after` cycles, cal_fail rises, or the limit."""
    def done(b):
        if b.now("cal_fail"):
            return True
        start = b.first("locked")
        return start is not None and b.edge >= start + after
    await bench.run(limit, done)


def lock_checks(bench, check):
    """Lock entered, the error within 5 ps inside 4 us of release, locked asserted; the lock time is printed."""
    entry = bench.first("pump_en")
    check.require(not bench.ever("cal_fail"), "cal_fail raised")
    check.require(entry is not None, "pump never enabled")
    settle = bench.settle()
    if settle is not None:
        lock_time = bench.seconds(settle - bench.release)
        check.figures["lock_time_us"] = round(lock_time * 1e6, 3)
        check.require(lock_time <= measure.LOCK_TIME_LIMIT_S, f"within 5 ps only after {lock_time * 1e6:.2f} us")
        check.note(f"within 5 ps at {lock_time * 1e6:.2f} us")
    else:
        check.require(False, "phase error not within 5 ps at the end")
    locked = bench.first("locked")
    check.require(locked is not None, "locked never asserted")
    if locked is not None:
        check.note(f"locked at {bench.seconds(locked - bench.release) * 1e6:.2f} us")
        check.require(bench.now("locked"), "locked fell again")


# cases

async def ratio_case(dut, corner, ratio):
    check = Check()
    bench = Bench(dut, plant(corner), ratio)
    await bench.start()
    await lock_from_reset(bench)
    found = finder_checks(bench, check)
    if found is not None and "band" in found:
        check.note(f"band {found['band']} {check.figures['band_error_pct']:+.2f}% at cycle {found['cycles']}")
    lock_checks(bench, check)
    return check


async def unreachable_case(dut, corner):
    check = Check()
    corner_plant = plant(corner)
    side = "slow" if corner == "ff" else "fast"
    ratio = measure.unreachable_ratio(corner_plant, side)
    code = measure.expected_code(corner_plant, ratio)
    bench = Bench(dut, corner_plant, ratio)
    await bench.start()
    await bench.run(2000)
    flagged = bench.first("cal_fail")
    locked = bench.first("locked")
    check.require(flagged is not None, f"M={ratio} (code {code:.1f}) never raised cal_fail")
    check.require(locked is None, "locked asserted")
    check.require(not bench.ever("pump_en"), "pump enabled")
    if flagged is not None:
        after = bench.states[flagged:]
        check.require(all(s["preset"] for s in after), "preset released after cal_fail")
        check.require(all(s["cal_fail"] for s in after), "cal_fail fell")
        check.note(f"M={ratio}, code {code:.1f}, cal_fail at cycle {flagged - bench.release}")
    check.figures["flagged"] = flagged is not None and locked is None
    return check


async def faulted_run(dut, band, rewrite):
    """A run from reset at tt and M = 16 whose TDC words are rewritten while the given band is written."""
    bench = Bench(dut, plant("tt"), 16)
    bench.attach_master()
    bench.rewrites.append(lambda b, readout: rewrite(b, readout) if b.states[-1]["band"] == band else readout)
    await bench.start()
    await bench.run(1500)
    return bench


async def finder_upset_case(dut):
    check = Check()

    # band 127 read through a tdc4 flop that agrees with tdc0's, the positions jumping around the ring
    def upset(b, readout):
        phase, count = measure.upset_words(ERRATIC[b.edge % len(ERRATIC)])
        return dataclasses.replace(readout, phase=phase, count=count)
    bench = await faulted_run(dut, 127, upset)
    entry = bench.first("band", 127)
    check.require(entry is not None, "band 127 never written")
    if entry is not None:
        await finder_fault_checks(bench, check, entry + FINDER_BOUND, R127)
    return check


async def counter_stall_case(dut):
    check = Check()

    # the counter held at band 0 in the one state outside its sequence, which maps to itself
    bench = await faulted_run(dut, 0, lambda b, readout: dataclasses.replace(readout, count=measure.LOCKUP_STATE << 1))
    await finder_fault_checks(bench, check, bench.release + SYNC_CYCLES + FINDER_BOUND, R0)
    return check


async def counter_stall_valid_case(dut):
    check = Check()

    # the counter held at band 0 in a state of its sequence while the phase slips back an eighth a period, so the
    # three-period count wraps to 1013 eighths, past any ring the counter can follow; the slip follows the
    # sequencer's own count timer, since only four positions share one counter state
    def stuck(b, readout):
        timer = min(int(b.dut.dut.control.timer.value), 3)
        phase, count = words(STUCK_POSITION + 3 - timer)
        return dataclasses.replace(readout, phase=phase, count=count)
    bench = await faulted_run(dut, 0, stuck)
    await finder_fault_checks(bench, check, bench.release + SYNC_CYCLES + FINDER_BOUND, R0)
    return check


async def finder_fault_checks(bench, check, deadline, state):
    """cal_fail by the deadline edge, raised in the given state, with the preset held and no lock."""
    flagged = bench.first("cal_fail")
    check.require(flagged is not None, "cal_fail never raised")
    check.require(bench.first("preset", 0) is None, "preset released")
    check.require(not bench.ever("pump_en"), "pump enabled")
    check.require(not bench.ever("locked"), "locked asserted")
    if flagged is None:
        return
    cycles = flagged - bench.release
    check.require(flagged <= deadline, f"cal_fail at cycle {cycles}, {flagged - deadline} cycles past the bound")
    check.require(all(s["cal_fail"] for s in bench.states[flagged:]), "cal_fail fell")
    status = await bench.read(STATUS)
    check.require(status & 0xFFF == state << 8 | FAILED << 4 | 2,
                  f"STATUS 0x{status:x}, state {FAILED} and cal_fail raised in state {state} expected")
    check.note(f"cal_fail at cycle {cycles} in state {(status >> 8) & 0xF}, band {bench.now('band')} held")


async def clamped_case(dut, end):
    check = Check()
    corner_plant = plant("tt")
    ratio, code = (14, 129.0) if end == "high" else (18, -2.0)

    # a whole ring fast enough for code 129 would run band 0 past the counter's span, so the band is stretched
    if end == "high":
        corner_plant = measure.clamped_plant(corner_plant, ratio, code)
        scale = 1.0
    else:
        scale = measure.scale_for_code(corner_plant, ratio, code)
    bench = Bench(dut, corner_plant, ratio)
    bench.loop.frequency_scale = scale
    await bench.start()
    await lock_from_reset(bench)
    found = bench.finder()
    clamp = 127 if end == "high" else 0
    if found is None or "band" not in found or "error" in found:
        check.require(False, "finder wrote no band")
        return check
    raw = found["raw"]
    check.require(raw is not None and (127.5 <= raw < 130.5 if end == "high" else -3.5 < raw <= -0.5),
                  f"counts give code {raw:.2f}, not one to three codes past the end")
    check.require(found["band"] == clamp, f"band {found['band']} written, {clamp} expected")
    flag = bench.first("cal_fail")
    check.require(flag is None or flag > found["written"], "cal_fail raised by the divide")
    check.require(found["released"] is not None, "preset never released")
    check.note(f"code {raw:.2f} clamped to {found['band']}")
    if bench.first("locked") is not None:
        check.note("then locked")
    elif flag is not None:
        check.note(f"then cal_fail at cycle {flag - bench.release}, the window step leaving 0 to 127")
    return check


async def band_step_case(dut):
    check = Check()
    try:
        bent, chosen = measure.slow_band_plant(plant("tt"), 16, miss=-0.014, span=0.02)
    except measure.CaseError as failure:
        check.require(False, f"case not built: {failure}")
        return check
    bench = Bench(dut, bent, 16)
    await bench.start()
    await lock_from_reset(bench)
    found = bench.finder()
    if found is None or "band" not in found:
        check.require(False, "finder wrote no band")
        return check
    landed = measure.band_error_pct(bent, found["band"], 16)
    check.note(f"finder band {found['band']} {landed:+.2f}%")
    check.require(found["band"] == chosen, f"finder band {found['band']}, the edit was built for {chosen}")
    check.require(-1.6 < landed < -1.2, f"finder band {found['band']} lands {landed:+.2f}%, not 1.4% slow")
    bands = [s["band"] for s in bench.states[found["written"]:]]
    steps = [(a, b) for a, b in zip(bands, bands[1:]) if a != b]
    check.require(steps == [(found["band"], found["band"] - 1)], f"band steps {steps}")
    check.require(not bench.ever("cal_fail"), "cal_fail raised")
    locked = bench.first("locked")
    check.require(locked is not None, "locked never asserted")
    if locked is not None:
        final = measure.band_error_pct(bent, bench.now("band"), 16)
        check.note(f"stepped to {bench.now('band')} ({final:+.2f}%), locked at "
                   f"{bench.seconds(locked - bench.release) * 1e6:.2f} us")
    return check


async def finder_exact_case(dut):
    check = Check()
    corner_plant, _ = measure.edited_plant(plant("tt"), 16)
    bench = Bench(dut, corner_plant, 16)
    bench.attach_master()
    await bench.start()
    await lock_from_reset(bench)
    found = bench.finder()
    if found is None or "band" not in found:
        check.require(False, "finder wrote no band")
        return check
    miss = 100 * (measure.preset_frequency(corner_plant, found["band"]) / (16 * corner_plant.fref) - 1)
    check.require(abs(miss) <= 0.05, f"band {found['band']} lands {miss:+.3f}%, not within 0.05%")
    kvco = await bench.read(KVCO)
    limits = measure.gain_limits(await bench.read(GAIN_LIMITS))
    span, chord_low, chord_high = measure.kvco_fields(kvco)
    check.figures.update(span=span, chord_low=chord_low, chord_high=chord_high)
    counts = {step: bench.count_model(step) for step in (COUNT_LOW, CHORD_LOW, COUNT_HIGH, CHORD_HIGH)}
    if None in counts.values():
        check.require(False, "a fine-gain count never ran")
        return check
    model_low = counts[CHORD_LOW] - counts[COUNT_LOW]
    model_high = counts[COUNT_HIGH] - counts[CHORD_HIGH]
    check.require(abs(chord_low - model_low) <= 1, f"chord near 30% {chord_low}, the model's {model_low:.2f}")
    check.require(abs(chord_high - model_high) <= 1, f"chord near 70% {chord_high}, the model's {model_high:.2f}")
    true_span = measure.trip_span(corner_plant, found["band"])
    check.figures["span_error_pct"] = round(100 * (span / true_span - 1), 2)
    check.require(abs(span / true_span - 1) <= measure.SPAN_LIMIT,
                  f"trip span {span}, the model's {true_span:.1f} ({100 * (span / true_span - 1):+.1f}%)")
    implied = measure.gain_code(span, 16, limits)
    gain = bench.now("gain")
    check.require(gain == implied, f"gain {gain}, span {span} implies {implied}")
    check.require(bench.first("locked") is not None, "locked never asserted")
    check.note(f"band {found['band']} {miss:+.3f}%, span {span} against {true_span:.1f}, chords {chord_low} and "
               f"{chord_high} against {model_low:.2f} and {model_high:.2f}, gain {gain}")
    return check


async def threshold_case(dut, index, side):
    """A plant whose trip measure sits just below or above one gain threshold picks the code on its side."""
    check = Check()
    limit = measure.GAIN_LIMITS_RESET[index - 1]
    corner_plant, wanted = measure.threshold_plant(plant("tt"), limit, -1 if side == "below" else 1)
    bench = Bench(dut, corner_plant, 16)
    bench.attach_master()
    await bench.start()
    await lock_from_reset(bench, after=16)
    found = bench.finder()
    if found is None or "band" not in found or not bench.now("locked"):
        check.require(False, "no lock")
        return check
    span, _, _ = measure.kvco_fields(await bench.read(KVCO))
    true_span = measure.trip_span(corner_plant, bench.now("band"))
    expected = measure.gain_code(true_span, 16, measure.GAIN_LIMITS_RESET)
    gain = bench.now("gain")
    check.figures.update(span=span, true_span=round(true_span, 2), gain=gain)
    check.require(gain == expected, f"gain {gain}, the true span {true_span:.1f} calls for {expected}")
    check.require(abs(span / true_span - 1) <= measure.SPAN_LIMIT, f"trip span {span} against {true_span:.1f}")
    check.note(f"x {true_span / 16:.3f} against t{index} {limit / 64:.3f}, span {span}, gain {gain}")
    return check


async def beat_case(dut, beat):
    check = Check()
    corner_plant = plant("tt")
    bench = Bench(dut, corner_plant, 16)
    bench.held = None

    def kill_pump(b):
        if b.states[-1]["pump_en"] and b.loop.pump_scale != 0.0:
            b.loop.pump_scale = 0.0
            b.loop.hold_frequency(16 * corner_plant.fref + beat)
            b.held = b.edge
    bench.hooks.append(kill_pump)
    await bench.start()
    entered = await bench.run(1500, lambda b: b.loop.pump_scale == 0.0)
    check.require(entered, "pump never enabled")
    if not entered:
        return check
    await bench.run(12 * 256)
    wakes = sum(1 for a, b in zip(bench.states[bench.held:], bench.states[bench.held + 1:])
                if b["cnt_en"] and not a["cnt_en"])
    check.require(wakes >= 8, f"only {wakes} counter wake-ups after the pump died")
    locked = bench.first("locked", after=bench.held)
    if check.require(locked is None, f"locked asserted {(locked or 0) - bench.held} cycles after the pump died"):
        check.note(f"{wakes} wake-ups, never locked")
    return check


async def forced_slip_case(dut):
    check = Check()
    bench = Bench(dut, plant("tt"), 16)
    bench.attach_master()
    slips = [1.0, 3.0]
    injected = []

    # a whole-cycle slip leaves the phase code as it was, so only a four-period count can see it; the slips
    # go into the count windows of two successive checks, since two failures in a row declare a loss
    def slip(b):
        states = b.states
        if not slips or b.release is None or b.first("locked") is None or len(states) < 3:
            return
        if states[-1]["cnt_en"] and states[-2]["cnt_en"] and not states[-3]["cnt_en"]:
            if injected and b.edge - injected[-1][0] > 300:
                return
            cycles = slips.pop(0)
            b.loop.slip(cycles)
            injected.append((b.edge, cycles))
    bench.hooks.append(slip)
    await bench.start()
    await bench.run(4500, lambda b: len(injected) == 2)
    check.require(len(injected) == 2, f"{len(injected)} slips injected")
    if len(injected) < 2:
        return check
    start = injected[0][0]
    fell = await bench.run(600, lambda b: not b.now("locked"))
    check.require(fell, "locked never fell")
    relocked = await bench.run(4500, lambda b: b.now("locked")) if fell else False
    check.require(relocked, "no relock")
    losses = await bench.read(LOSS_COUNT)
    check.require(losses == 1, f"LOSS_COUNT reads {losses}")
    if fell and relocked:
        fall = bench.first("locked", 0, after=start)
        check.note(f"locked fell {fall - start} cycles after the first slip, relocked after "
                   f"{bench.seconds(bench.edge - fall) * 1e6:.2f} us, LOSS_COUNT {losses}")
    return check


async def drift_case(dut, corner, direction, kvco=1.0, steering=1.0):
    check = Check()
    ratio = 16
    kvco_scale = measure.DRIFT_KVCO_SCALES[corner] if kvco == steering == 1.0 else 1.0
    rising = direction == "up"
    band, start_level = (63, 0.32) if rising else (65, 0.68)
    carry = (63, 64) if rising else (64, 63)
    base = measure.scaled_plant(plant(corner), kvco, steering)
    corner_plant, chosen = measure.drift_plant(base, ratio, band=band, start=start_level, kvco_scale=kvco_scale)
    bench = Bench(dut, corner_plant, ratio)
    bench.loop.kvco_scale = kvco_scale
    bench.attach_master()
    await bench.start()
    await lock_from_reset(bench, after=64)
    locked = bench.first("locked")
    check.require(locked is not None and bench.now("band") == chosen,
                  f"locked {locked is not None} at band {bench.now('band')}, {chosen} wanted")
    found = bench.finder()
    if locked is None or found is None or "band" not in found:
        return check
    _, chord_low, chord_high = measure.kvco_fields(await bench.read(KVCO))

    # the ring speeds up (or slows down) 1% every 5000 cycles until two steps, the carry among them, are done
    start = bench.edge
    rate = (0.01 if rising else -0.01) / 5000

    def drift(b):
        if not b.ramp_done:
            b.loop.frequency_scale = 1 + rate * (b.edge - start)

    def carried(b):
        bands = [code for edge, code in b.changes["band"] if edge >= start]
        b.ramp_done = len(bands) >= 2 and carry[1] in bands
        return b.ramp_done
    bench.ramp_done = False
    bench.hooks.append(drift)
    await bench.run(20000, carried)
    ramp = bench.edge - start
    await bench.run(1500)

    states, readouts = bench.states, bench.readouts
    steps = [edge for edge, _ in bench.changes["band"] if edge > start]
    check.require(len(steps) >= 2, f"{len(steps)} band steps in {ramp} cycles")
    check.require(any((states[e - 1]["band"], states[e]["band"]) == carry for e in steps),
                  f"no {carry[0]} to {carry[1]} step")
    residuals, exact, beyond = [], [], []
    for edge in steps:
        before, after = states[edge - 1]["band"], states[edge]["band"]
        upward = after > before
        check.require(upward == rising, f"band stepped {before} to {after} with the ring "
                                        f"{'speeding up' if rising else 'slowing down'}")
        charge = states[edge]["step_up"] if upward else states[edge]["step_dn"]
        check.require(charge, f"no drift-step charge with the band write {before} to {after}")
        exact.append(measure.exact_step_code(bench.loop, before, after, readouts[edge].vctrl))
        size = states[edge]["step_size"]
        check.require(measure.size_within(size, exact[-1]), f"step size {size} with the band write {before} to "
                                                           f"{after} against {abs(exact[-1]):.2f} exact")
        edge_volts = corner_plant.window_low if upward else corner_plant.window_high
        beyond.append(1e3 * (edge_volts - readouts[edge].vctrl if upward else readouts[edge].vctrl - edge_volts))
        residual = measure.residual_pct(readouts[edge].frequency_hz, readouts[edge + 1].frequency_hz)
        residuals.append(residual)
        check.require(abs(residual) <= measure.RESIDUAL_LIMIT_PCT, f"{before} to {after} leaves {residual:+.3f}%")
    worst = max(abs(r.error_s * r.frequency_hz) for r in readouts[start:])
    check.require(worst < 0.5, f"phase error reached {worst:.2f} of a ring period")
    check.require(all(s["locked"] for s in states[start:]), "locked fell")
    check.figures["residual_pct"] = [round(r, 4) for r in residuals]
    check.figures["exact_size"] = [round(abs(k), 2) for k in exact]
    check.figures["beyond_window_mv"] = [round(v, 2) for v in beyond]
    text = ", ".join(f"{states[e - 1]['band']} to {states[e]['band']} {r:+.3f}%" for e, r in zip(steps, residuals))
    needed = ", ".join(f"{abs(k):.1f}" for k in exact)
    check.note(f"steps {text} (step size {[states[e]['step_size'] for e in steps]} against {needed} exact, "
               f"chords {chord_low} and {chord_high}, vctrl "
               f"{' and '.join(f'{v:.1f}' for v in beyond)} mV past the window edge at the write), "
               f"largest phase error {worst:.3f} of a ring period")
    return check


async def override_lock_case(dut):
    """In lock with the override set to the band in use, a drift past the window edge steps no band and fires
    no charge."""
    check = Check()
    corner_plant, chosen = measure.drift_plant(plant("tt"), 16, band=63, start=0.32)
    bench = Bench(dut, corner_plant, 16)
    bench.attach_master()
    await bench.start()
    await lock_from_reset(bench, after=64)
    if not bench.now("locked") or bench.now("band") != chosen:
        check.require(False, f"locked {bench.now('locked')} at band {bench.now('band')}, {chosen} wanted")
        return check
    await bench.access(OVERRIDE, chosen)
    await bench.access(CONTROL, TRACK_ENABLE | BAND_OVERRIDE)
    status = await bench.read(STATUS)
    check.require(not status & 4, f"STATUS 0x{status:x} shows tracking under the override")
    start = bench.edge
    rate = 0.01 / 5000

    def drift(b):
        b.loop.frequency_scale = 1 + rate * (b.edge - start)
    bench.hooks.append(drift)
    await bench.run(8000)
    states = bench.states[start:]
    beyond = sum(1 for r in bench.readouts[start:] if r.vctrl < corner_plant.window_low)
    check.require(beyond > 64, f"vctrl below the window for only {beyond} cycles")
    check.require(all(s["band"] == chosen for s in states), "band moved under the override")
    check.require(not any(s["pump_en"] and (s["step_up"] or s["step_dn"]) for s in states),
                  "drift-step charge in lock under the override")
    check.note(f"{beyond} cycles below the window at band {chosen}, no step")
    return check


async def override_restart_case(dut):
    """A restart with the override set starts from the override band at the coarse FLL and locks there."""
    check = Check()
    corner_plant = plant("tt")
    bench = Bench(dut, corner_plant, 16)
    bench.attach_master()
    await bench.start()
    await bench.run(2)
    chosen = round(measure.expected_code(corner_plant, 16))
    await bench.access(OVERRIDE, chosen)
    await bench.access(CONTROL, TRACK_ENABLE | BAND_OVERRIDE | RESTART)
    restart = bench.edge
    await bench.run(16, lambda b: b.now("preset"))
    bench.release = bench.edge
    await lock_from_reset(bench, after=16)
    # the restart clears the band on its own edge, and the override loads it on the next
    states = bench.states[restart + 2:]
    check.require(not any(s["band"] == 127 for s in states), "the finder ran under the override")
    check.require(all(s["band"] == chosen for s in states[-len(states) // 2:]), f"band left the override {chosen}")
    check.require(bench.now("locked"), "no lock from the override band")
    check.require(not bench.ever("cal_fail"), "cal_fail raised")
    lock_checks(bench, check)
    check.note(f"override band {chosen}")
    return check


async def reset_midway_case(dut):
    check = Check()
    corner_plant = plant("tt")
    bench = Bench(dut, corner_plant, 16)
    await bench.start()
    gained = await bench.run(1500, lambda b: b.steps[-1][0] == FINE_STATE and (GAIN_STATE, COUNT_LOW) in b.steps)
    check.require(gained, "fine gain never ended")
    await bench.run(20)
    check.require(not bench.now("pump_en") and not bench.now("preset"), "not in the fine FLL at the reset")
    stopped = bench.edge
    bench.dut.rst_n.value = 0
    await bench.run(3)
    held = bench.states[-1]
    resets = {"band": 0, "gain": 0, "preset": 1, "pump_en": 0, "tdc_en": 1, "cnt_en": 1, "locked": 0, "cal_fail": 0,
              "steer_up": 0, "steer_dn": 0, "rearm": 0}
    wrong = [name for name, value in resets.items() if held[name] != value]
    check.require(not wrong, f"{', '.join(wrong)} not at reset value during reset")
    bench.dut.rst_n.value = 1
    bench.release = bench.edge
    await lock_from_reset(bench)
    finder_checks(bench, check)
    lock_checks(bench, check)
    check.note(f"reset at cycle {stopped}")
    return check


async def registers_case(dut):
    check = Check()
    corner_plant = plant("tt")
    bench = Bench(dut, corner_plant, 16)
    bench.attach_master()
    await bench.start()
    await bench.run(2)

    expected = {CONTROL: TRACK_ENABLE, RATIO: 16, OVERRIDE: 0, LOSS_COUNT: 0, TEST_CHARGE: 20,
                GAIN_LIMITS: GAIN_LIMITS_RESET}
    for address, value in expected.items():
        read, error = await bench.access(address)
        check.require(read == value and not error, f"0x{address:02x} reads 0x{read:x} after reset, "
                                                   f"0x{value:x} expected" + (" with pslverr" if error else ""))
    for address in UNMAPPED:
        _, error = await bench.access(address)
        check.require(error, f"no pslverr reading 0x{address:02x}")
        _, error = await bench.access(address, 0x5A5A5A5A)
        check.require(error, f"no pslverr writing 0x{address:02x}")

    await lock_from_reset(bench, after=16)
    check.require(bench.now("locked"), "locked never asserted at M=16")
    status = await bench.read(STATUS)
    check.require(status & 1 == bench.now("locked") and (status >> 1) & 1 == bench.now("cal_fail")
                  and status & 0xFF00 == 0, f"STATUS 0x{status:x} against locked and cal_fail")
    kvco = await bench.read(KVCO)
    check.require(all(measure.kvco_fields(kvco)), f"KVCO reads 0x{kvco:08x}")
    band = await bench.read(BAND)
    check.require(band == bench.now("band"), f"BAND reads {band}, band is {bench.now('band')}")
    gain = await bench.read(GAIN)
    check.require(gain == bench.now("gain"), f"GAIN reads {gain}, gain is {bench.now('gain')}")
    losses = await bench.read(LOSS_COUNT)
    check.require(losses == 0, f"LOSS_COUNT reads {losses}")
    await bench.access(STATUS, 0xFFFFFFFF)
    check.require(await bench.read(STATUS) & 0xF == status & 0xF, "a write changed STATUS")

    # new ratio through a restart
    await bench.access(RATIO, 15)
    check.require(await bench.read(RATIO) == 15, "RATIO does not read back 15")
    restart = bench.edge
    await bench.access(CONTROL, TRACK_ENABLE | RESTART)
    check.require(await bench.read(CONTROL) == TRACK_ENABLE, "restart bit did not clear")
    bench.ratio = bench.loop.ratio = 15
    dropped = await bench.run(16, lambda b: b.now("preset") and not b.now("locked") and not b.now("pump_en"))
    check.require(dropped, "restart did not return to the preset with lock cleared")
    bench.release = bench.edge
    await lock_from_reset(bench, after=16)
    found = bench.finder()
    if found is not None and "band" in found:
        error = measure.band_error_pct(corner_plant, found["band"], 15)
        check.require(abs(error) <= measure.BAND_LIMIT_PCT, f"band {found['band']} {error:+.2f}% after restart at M=15")
        check.require(found["codes"] is not None and found["band"] in found["codes"],
                      f"band {found['band']} after restart against the divide")
    else:
        check.require(False, "no band written after restart")
    check.require(bench.now("locked"), "no lock after restart at M=15")

    # band override
    await bench.access(OVERRIDE, 40)
    await bench.access(CONTROL, TRACK_ENABLE | BAND_OVERRIDE)
    await bench.run(8)
    check.require(bench.now("band") == 40, f"band {bench.now('band')} under override 40")
    check.require(await bench.read(BAND) == 40, "BAND does not read the override")
    check.require(await bench.read(OVERRIDE) & 0x37F == 40, "OVERRIDE does not read back")

    # a ratio out of reach after a restart, whose write also clears the override
    ratio = measure.unreachable_ratio(corner_plant, "fast")
    await bench.access(RATIO, ratio)
    await bench.access(CONTROL, TRACK_ENABLE | RESTART)
    bench.ratio = bench.loop.ratio = ratio
    check.require(await bench.run(64, lambda b: b.now("cal_fail")), f"no cal_fail after a restart at M={ratio}")
    status = await bench.read(STATUS)
    check.require(status & 0xFF == FAILED << 4 | 2 and (status >> 8) & 0xF in (R127, DIVIDE) and status >> 12 == 0,
                  f"STATUS 0x{status:x} after a restart at M={ratio}, the finder's cal_fail expected")
    check.note(f"{len(bench.accesses)} accesses")
    return check


CASES = {}
for corner in measure.CORNERS:
    for ratio in measure.RATIOS:
        CASES[f"ratio_{ratio}_{corner}"] = (ratio_case, (corner, ratio))
    CASES[f"unreachable_{corner}"] = (unreachable_case, (corner,))
CASES["finder_upset"] = (finder_upset_case, ())
CASES["counter_stall"] = (counter_stall_case, ())
CASES["counter_stall_valid"] = (counter_stall_valid_case, ())
CASES["clamped_high"] = (clamped_case, ("high",))
CASES["clamped_low"] = (clamped_case, ("low",))
CASES["band_step"] = (band_step_case, ())
CASES["finder_exact"] = (finder_exact_case, ())
for index in (1, 2, 3):
    for side in ("below", "above"):
        CASES[f"gain_t{index}_{side}"] = (threshold_case, (index, side))
for name, hertz in measure.BEATS:
    CASES[name] = (beat_case, (hertz,))
CASES["forced_slip"] = (forced_slip_case, ())
for corner in measure.DRIFT_CORNERS:
    CASES[f"drift_ramp_{corner}"] = (drift_case, (corner, "up"))
for corner in measure.DRIFT_CORNERS:
    CASES[f"drift_ramp_down_{corner}"] = (drift_case, (corner, "down"))
for corner in measure.DRIFT_CORNERS:
    for variant, kvco, steering in measure.DRIFT_VARIANTS:
        for direction in ("up", "down"):
            CASES[f"drift_{variant}_{direction}_{corner}"] = (drift_case, (corner, direction, kvco, steering))
CASES["override_lock"] = (override_lock_case, ())
CASES["override_restart"] = (override_restart_case, ())
CASES["reset_midway"] = (reset_midway_case, ())
CASES["registers"] = (registers_case, ())
assert sorted(CASES) == sorted(measure.case_names())


@cocotb.test()
@cocotb.parametrize(name=[cocotb.Param(value=name, name=name) for name in CASES])
async def case(dut, name):
    function, arguments = CASES[name]
    try:
        check = await function(dut, *arguments)
    except measure.UnknownOutput as failure:
        check = Check()
        check.require(False, f"unknown output: {failure}")
    passed, reason = check.verdict()
    measure.write_result(RESULTS, name, passed, reason, check.figures)
    if TRACES and Bench.latest is not None:
        Bench.latest.trace(Path(TRACES) / f"{name}.csv")
    assert passed, reason
