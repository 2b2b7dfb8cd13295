import importlib.util
import random
import shutil
import subprocess
import sys
from fractions import Fraction
from math import floor
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
LOGIC = ROOT / "logic"
SPEC = importlib.util.spec_from_file_location("tdc", ROOT / "benches" / "tdc.py")
tdc = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tdc)

STATE_OF = {index: state for state, index in tdc.SEQUENCE.items()}
D0_LIMIT = 960
CODES = ["11100001", "11000011", "10000111", "00001111", "00011110", "00111100", "01111000", "11110000"]

DECODE_BENCH = """`timescale 1ns/1ps
module decode_bench;
    logic [7:0] phase, count;
    logic [2:0] eighth;
    logic phase_bad, bad;
    logic [9:0] position;

    tdc_decode dut (.phase(phase), .count(count), .eighth(eighth), .phase_bad(phase_bad), .position(position), .bad(bad));

    initial begin
        for (int p = 0; p < 256; p++)
            for (int c = 0; c < 256; c++) begin
                phase = p;
                count = c;
                #1 $display("%0d %0d %0d %0d %0d %0d", p, c, position, bad, eighth, phase_bad);
            end
        $display("done");
        $finish;
    end
endmodule
"""


def controller(ratio, phase, count):
    """pll_ctrl with its bus idle and the comparator quiet, for the small benches below, and their clock."""
    return f"""    logic [31:0] prdata;
    logic pready, pslverr, preset, steer_up, steer_dn, step_up, step_dn, pump_en, tdc_en, cnt_en;
    logic compare, rearm, trip_low, locked, cal_fail;
    logic [6:0] band;
    logic [1:0] gain;
    logic [6:0] step_size;

    pll_ctrl dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .ratio_strap({ratio}),
        .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(8'd0), .pwdata(32'd0),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .phase({phase}), .count({count}), .above(1'b0), .below(1'b0),
        .band(band), .gain(gain), .preset(preset), .steer_up(steer_up), .steer_dn(steer_dn),
        .step_up(step_up), .step_dn(step_dn), .step_size(step_size), .pump_en(pump_en),
        .tdc_en(tdc_en), .cnt_en(cnt_en), .compare(compare), .rearm(rearm),
        .trip_low(trip_low), .locked(locked), .cal_fail(cal_fail));

    always #2 ref_clk = !ref_clk;
"""


FINDER_BENCH = """`timescale 1ns/1ps
module finder_bench;
    logic ref_clk = 0, rst_n = 0;
    logic [4:0] ratio_strap;
    logic [7:0] phase, count;
    int file, cases, m, code;
    int phases [16], counts [16], bands [16], fails [16];

""" + controller("ratio_strap", "phase", "count") + """
    initial begin
        file = $fopen("cases.txt", "r");
        if ($fscanf(file, "%d", cases) != 1) $fatal(1, "no case count");
        for (int n = 0; n < cases; n++) begin
            if ($fscanf(file, "%d", m) != 1) $fatal(1, "short case file");
            for (int c = 0; c < 16; c++)
                if ($fscanf(file, "%d %d", phases[c], counts[c]) != 2) $fatal(1, "short case file");
            @(negedge ref_clk);
            rst_n = 0;
            ratio_strap = m;
            phase = phases[0];
            count = counts[0];
            repeat (2) @(negedge ref_clk);
            rst_n = 1;

            // cycle 0 is the third edge after the release
            repeat (2) @(negedge ref_clk);
            for (int c = 0; c < 16; c++) begin
                phase = phases[c];
                count = counts[c];
                @(negedge ref_clk);
                bands[c] = band;
                fails[c] = cal_fail;
            end
            $display("case %0d %0d %0d %0d %0d %0d %0d", n, bands[2], bands[3], bands[8], bands[9], fails[9], fails[15]);
        end
        $display("done");
        $finish;
    end
endmodule
"""


SIZE_BENCH = """`timescale 1ns/1ps
module size_bench;
    logic ref_clk = 0, rst_n = 0;
    int file, cases, quarters, low, high, waited;

    // bad snapshots hold the sequencer in R0 and then in FAIL, neither of which uses the shared divider,
    // so it is free for the step sizes
""" + controller("5'd16", "8'hff", "8'd0") + """
    initial begin
        file = $fopen("sizes.txt", "r");
        if ($fscanf(file, "%d", cases) != 1) $fatal(1, "no case count");
        repeat (3) @(negedge ref_clk);
        rst_n = 1;
        repeat (4) @(negedge ref_clk);
        for (int n = 0; n < cases; n++) begin
            if ($fscanf(file, "%d %d %d", quarters, low, high) != 3) $fatal(1, "short case file");
            force dut.control.band_step = quarters;
            force dut.control.chord_low = low;
            force dut.control.chord_high = high;
            force dut.control.work = 4'd8;
            force dut.control.launch = 1'b1;
            @(posedge ref_clk);
            #0.1 release dut.control.work;
            release dut.control.launch;
            waited = 0;
            while (dut.control.work != 4'd10 && waited < 100) begin
                @(negedge ref_clk);
                waited++;
            end
            $display("size %0d %0d %0d %0d %0d %0d", quarters, low, high, dut.size_low, dut.size_high, waited);
            release dut.control.band_step;
            release dut.control.chord_low;
            release dut.control.chord_high;
            @(negedge ref_clk);
        end
        $display("done");
        $finish;
    end
endmodule
"""


STEP_BENCH = """`timescale 1ns/1ps
module step_bench;
    logic ref_clk = 0, rst_n = 0;
    logic [4:0] ratio = 5'd16;
    int file, cases, d0, d127, code, m, parked, waited;

    // bad snapshots hold the sequencer in R0, which leaves the shared multiplier and divider to the band step
""" + controller("ratio", "8'hff", "8'd0") + """
    initial begin
        file = $fopen("steps.txt", "r");
        if ($fscanf(file, "%d", cases) != 1) $fatal(1, "no case count");
        for (int n = 0; n < cases; n++) begin
            if ($fscanf(file, "%d %d %d %d", d0, d127, code, m) != 4) $fatal(1, "short case file");
            rst_n = 0;
            ratio = m;
            repeat (3) @(negedge ref_clk);
            rst_n = 1;
            repeat (4) @(negedge ref_clk);
            force dut.control.d0 = d0;
            force dut.control.d127 = d127;
            force dut.control.band_code = code;
            force dut.control.chord_low = 16'd40;
            force dut.control.chord_high = 16'd40;
            force dut.control.work = 4'd1;
            force dut.control.launch = 1'b1;
            @(posedge ref_clk);
            #0.1 release dut.control.work;
            release dut.control.launch;
            // the band step waits for the chords
            repeat (40) @(negedge ref_clk);
            parked = dut.control.work;
            waited = 0;
            force dut.control.chords_done = 1'b1;
            while (dut.control.work != 4'd10 && waited < 200) begin
                @(negedge ref_clk);
                waited++;
            end
            $display("step %0d %0d %0d %0d %0d %0d %0d", d0, d127, code, m, dut.control.band_step, parked, waited);
            release dut.control.d0;
            release dut.control.d127;
            release dut.control.band_code;
            release dut.control.chord_low;
            release dut.control.chord_high;
            release dut.control.chords_done;
            @(negedge ref_clk);
        end
        $display("done");
        $finish;
    end
endmodule
"""


TRIAL_BENCH = """`timescale 1ns/1ps
module trial_bench;
    logic ref_clk = 0, rst_n = 0;
    int file, cases, quarters, size, trial, long_count, first_size, first_trial, waited;

    // bad snapshots hold the sequencer in R0, which leaves the shared divider to the trial sizes
""" + controller("5'd16", "8'hff", "8'd0") + """
    initial begin
        file = $fopen("trials.txt", "r");
        if ($fscanf(file, "%d", cases) != 1) $fatal(1, "no case count");
        repeat (3) @(negedge ref_clk);
        rst_n = 1;
        repeat (4) @(negedge ref_clk);
        for (int n = 0; n < cases; n++) begin
            if ($fscanf(file, "%d %d %d %d %d %d", quarters, size, trial, long_count, first_size, first_trial) != 6)
                $fatal(1, "short case file");
            force dut.control.band_step = quarters;
            force dut.control.size_high = size;
            force dut.control.trial = trial;
            force dut.control.trial_long = long_count;
            force dut.control.first_size = first_size;
            force dut.control.first_trial = first_trial;
            force dut.control.trial_high = 1'b1;
            force dut.control.work = 4'd11;
            force dut.control.launch = 1'b1;
            @(posedge ref_clk);
            #0.1 release dut.control.work;
            release dut.control.launch;
            release dut.control.size_high;
            waited = 0;
            while (dut.control.work != 4'd10 && waited < 100) begin
                @(negedge ref_clk);
                waited++;
            end
            $display("trial %0d %0d %0d %0d %0d %0d %0d %0d", quarters, size, trial, long_count, first_size, first_trial,
                     dut.size_high, waited);
            release dut.control.band_step;
            release dut.control.first_size;
            release dut.control.first_trial;
            release dut.control.trial;
            release dut.control.trial_long;
            release dut.control.trial_high;
            @(negedge ref_clk);
        end
        $display("done");
        $finish;
    end
endmodule
"""


def words(position):
    """Phase and count words, bit k = phase k and count k, of a clean snapshot at this many eighths."""
    h, rest = divmod(position % 1016, 4)
    n = rest if h % 2 else rest + 4
    index, high = divmod(h % 254, 2)
    count = "".join(str(b) for b in STATE_OF[index]) + str(high)
    return int(CODES[n], 2), int(count, 2)


def simulate(folder, bench, name):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog (iverilog, vvp) is required"
    (folder / f"{name}.sv").write_text(bench)
    sources = sorted(str(p) for p in LOGIC.glob("*.sv"))
    build = subprocess.run([iverilog, "-g2012", "-o", str(folder / f"{name}.vvp"), "-s", name, str(folder / f"{name}.sv"),
                            *sources], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr[-2000:]
    run = subprocess.run([vvp, "-n", str(folder / f"{name}.vvp")], cwd=folder, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    lines = run.stdout.splitlines()
    assert "done" in lines, run.stdout[-2000:]
    return lines[:lines.index("done")]


def expected_band(d0, d127, ratio):
    """The band from W = 24/D interpolated to WT = 1/M, rounded half up, or None for cal_fail."""
    if d0 <= d127 or ratio == 0 or d0 > D0_LIMIT:
        return None
    w0, w127 = Fraction(24, d0), Fraction(24, d127)
    code = floor(127 * (Fraction(1, ratio) - w0) / (w127 - w0) + Fraction(1, 2))
    if code < -3 or code > 130:
        return None
    return min(max(code, 0), 127)


@pytest.fixture(scope="module")
def decoded(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("decode"), DECODE_BENCH, "decode_bench")


def test_decode_matches_the_python_decode_for_every_word(decoded):
    lines = decoded
    assert len(lines) == 65536
    decoded = 0
    for line in lines:
        p, c, position, bad, eighth, phase_bad = (int(v) for v in line.split())
        phase, count = f"{p:08b}", f"{c:08b}"
        try:
            expected = tdc.eighths(phase, count)
        except tdc.CodeError:
            assert bad == 1, line
        else:
            assert bad == 0 and position == expected, line
            decoded += 1
        try:
            n = tdc.phase_eighth(phase)
        except tdc.CodeError:
            assert phase_bad == 1, line
        else:
            assert phase_bad == 0 and eighth == n, line
    assert decoded >= 1016


def test_every_position_decodes(decoded):
    found = {}
    for line in decoded:
        p, c, position, bad, *_ = (int(v) for v in line.split())
        found[(p, c)] = (position, bad)
    for position in range(1016):
        assert found[words(position)] == (position, 0)


def finder_cases():
    """Random ratios and counts, plus counts that land on each clamp and fail boundary."""
    rng = random.Random(7)
    cases = [(16, 400, 400), (16, 380, 400), (16, 700, 250), (0, 700, 250), (24, 960, 300), (24, 961, 300),
             (16, 1013, 5)]
    wanted = {-5: 2, -4: 2, -3: 2, -1: 2, 0: 2, 64: 2, 127: 2, 128: 2, 130: 2, 131: 2, 135: 2}
    for _ in range(100000):
        ratio = rng.choice([14, 15, 16, 17, 18, rng.randint(1, 31)])
        d0 = rng.randint(24 * ratio * 3 // 4, min(1015, 24 * ratio * 2))
        d127 = rng.randint(max(1, 24 * ratio // 3), 24 * ratio + 20)
        code = None
        if d0 > d127:
            code = floor(Fraction(127 * d127 * (d0 - 24 * ratio), 24 * ratio * (d0 - d127)) + Fraction(1, 2))
        if wanted.get(code, 0) > 0:
            wanted[code] -= 1
            cases.append((ratio, d0, d127))
        elif len(cases) < 100:
            cases.append((ratio, d0, d127))
        if len(cases) >= 100 and not any(wanted.values()):
            break
    assert not any(wanted.values())
    return cases


def test_finder_band_matches_the_interpolation(tmp_path):
    rng = random.Random(11)
    cases = finder_cases()
    text = [str(len(cases))]
    for ratio, d0, d127 in cases:
        start = rng.randrange(1016)
        positions = [start + d0 * c // 3 for c in range(4)]
        later = positions[3] + rng.randint(1, 40)
        positions += [later + d127 * c // 3 for c in range(4)]
        positions += [positions[-1] + 5 * c for c in range(1, 9)]
        row = [str(ratio)]
        for position in positions:
            row += [str(v) for v in words(position)]
        text.append(" ".join(row))
    (tmp_path / "cases.txt").write_text("\n".join(text) + "\n")
    lines = simulate(tmp_path, FINDER_BENCH, "finder_bench")
    assert len(lines) == len(cases)
    seen = set()
    for line, (ratio, d0, d127) in zip(lines, cases):
        label, *fields = line.split()
        assert label == "case", line
        n, before, written, held, band, failed, failed_late = (int(v) for v in fields)
        expected = expected_band(d0, d127, ratio)
        context = f"M={ratio} D0={d0} D127={d127}: {line}"
        if d0 > D0_LIMIT:
            # a band-0 count past the fastest ring fails before band 127 is written
            assert before == 0 and written == 0 and failed == 1 and failed_late == 1, context
            seen.add("fast")
            continue
        assert before == 0 and written == 127, context
        if expected is None:
            assert failed == 1 and failed_late == 1, context
            seen.add("fail")
        else:
            assert failed == 0 and failed_late == 0, context
            assert held == 127 and band == expected, context
            seen.add(expected)
    assert {"fail", "fast", 0, 127} <= seen and len(seen) > 20


def test_step_sizes_match_the_rounded_ratio(tmp_path):
    measure = importlib.util.spec_from_file_location("logic_measure", ROOT / "tests" / "logic" / "logic_measure.py")
    step_code = importlib.util.module_from_spec(measure)
    measure.loader.exec_module(step_code)
    step_code = step_code.step_code

    # exact halves (chord 8), both clamps, a divider overflow, a zero chord and the corners' own counts
    cases = [(109, 35, 40), (104, 49, 57), (121, 25, 29), (108, 34, 39), (17, 8, 8), (15, 8, 16), (0, 40, 400),
             (127, 16, 16), (125, 16, 1), (511, 1, 0), (50, 0, 65535), (3, 65535, 2)]
    rng = random.Random(5)
    cases += [(rng.randrange(512), rng.randint(1, 120), rng.randint(1, 120)) for _ in range(40)]
    text = [str(len(cases))] + [f"{q} {low} {high}" for q, low, high in cases]
    (tmp_path / "sizes.txt").write_text("\n".join(text) + "\n")
    lines = simulate(tmp_path, SIZE_BENCH, "size_bench")
    assert len(lines) == len(cases)
    seen = set()
    for line, (q, low, high) in zip(lines, cases):
        label, *fields = line.split()
        assert label == "size", line
        quarters, chord_low, chord_high, size_low, size_high, waited = (int(v) for v in fields)
        assert (quarters, chord_low, chord_high) == (q, low, high), line
        assert waited < 100, line
        assert (size_low, size_high) == (step_code(q, low), step_code(q, high)), line
        seen.update((size_low, size_high))
    assert {1, 127} <= seen and len(seen) > 20


def test_reset_test_counts_a_forced_unknown(tmp_path):
    script = ROOT / "tests" / "logic" / "reset_test.py"
    clean = subprocess.run([sys.executable, str(script), str(tmp_path / "clean")], capture_output=True, text=True, timeout=600)
    assert clean.returncode == 0, clean.stdout + clean.stderr
    assert "unknown_outputs = 0" in clean.stdout.splitlines()
    forced = subprocess.run([sys.executable, str(script), str(tmp_path / "forced"), "--force-unknown"],
                            capture_output=True, text=True, timeout=600)
    assert forced.returncode == 1
    count = [line for line in forced.stdout.splitlines() if line.startswith("unknown_outputs = ")]
    assert count and int(count[0].split("=")[1]) > 0


def test_band_step_at_the_lock_band(tmp_path):
    measure = importlib.util.spec_from_file_location("logic_measure", ROOT / "tests" / "logic" / "logic_measure.py")
    module = importlib.util.module_from_spec(measure)
    measure.loader.exec_module(module)

    # the tt finder counts at bands 0, 63 and 127, a saturating step, the smallest spread and the ratio's ends
    cases = [(846, 257, 63, 16), (846, 257, 0, 16), (846, 257, 127, 16), (1000, 100, 0, 31), (400, 390, 64, 16),
             (640, 260, 40, 14), (640, 260, 40, 18), (960, 1, 5, 31)]
    rng = random.Random(7)
    cases += [(d0, rng.randint(60, d0 - 1), rng.randint(0, 127), rng.randint(8, 31))
              for d0 in (rng.randint(200, 960) for _ in range(20))]
    text = [str(len(cases))] + [" ".join(str(v) for v in case) for case in cases]
    (tmp_path / "steps.txt").write_text("\n".join(text) + "\n")
    lines = simulate(tmp_path, STEP_BENCH, "step_bench")
    assert len(lines) == len(cases)
    for line, (d0, d127, code, m) in zip(lines, cases):
        label, *fields = line.split()
        assert label == "step", line
        got_d0, got_d127, got_code, got_m, quarters, parked, waited = (int(v) for v in fields)
        assert (got_d0, got_d127, got_code, got_m) == (d0, d127, code, m), line
        assert parked == 4, f"work left the wait before the chords: {line}"
        assert waited < 100, line
        assert quarters == module.band_step_quarters(d0, d127, m, code), line
    assert {module.band_step_quarters(846, 257, 16, band) for band in (0, 63, 127)} == {295, 138, 89}


def trial_code(quarters, size, trial, long_count, first_size, first_trial):
    """Size from a trial step: size * band step / trial, rounded half up, the band step 15/8 as large in a
    60-period count, held to 1..127, and the trial's own size when the count did not move. The second trial
    takes the secant through the first (first_size, its 32-period count first_trial) when both rise together, and
    pools both counts when the first kept its size. The secant stands only within a factor of two of the second
    trial's own ratio."""
    target = Fraction(2 * quarters + 1, 8) * Fraction(15, 8)
    moved, rise = size - first_size, trial - Fraction(15, 8) * first_trial
    if long_count and moved == 0 and first_trial != 0 and trial != 0:
        return min(max(floor(size * Fraction(2 * quarters + 1, 64) * 23 / (trial + first_trial) + Fraction(1, 2)), 1), 127)
    slope = Fraction(size) * abs(rise) / (trial * abs(moved)) if moved and trial else 0
    if long_count and moved != 0 and rise != 0 and (moved > 0) == (rise > 0) and Fraction(1, 2) <= slope <= 2:
        move = min(floor(abs(moved) * abs(target - trial) / abs(rise) + Fraction(1, 2)), 511)
        return min(max(size + move if target > trial else size - move, 1), 127)
    if trial == 0:
        return size
    band = Fraction(2 * quarters + 1, 8) * (Fraction(15, 8) if long_count else 1)
    return min(max(floor(size * band / trial + Fraction(1, 2)), 1), 127)


def test_trial_sizes_match_the_rounded_ratio(tmp_path):
    # 12 codes moved a 32-period count by 27 eighths against a band step of 33.875: 15.06; the same in 60 periods
    cases = [(135, 12, 27, 0), (135, 12, 51, 1), (135, 12, 0, 1), (511, 63, 1, 0), (511, 127, 1, 1), (3, 1, 400, 1),
             (135, 16, 68, 0), (120, 30, 63, 1), (120, 30, 64, 1)]
    cases = [case + (case[1], 0) for case in cases]
    # secants: the tt and ss -40 C model cases, a falling pair, a pair that does not rise together, both clamps
    cases += [(136, 28, 63, 1, 25, 30), (153, 45, 79, 1, 34, 29), (136, 26, 58, 1, 30, 36), (136, 28, 40, 1, 25, 40),
              (511, 120, 10, 1, 100, 1), (3, 120, 300, 1, 110, 150), (136, 28, 63, 0, 25, 30), (138, 18, 63, 1, 18, 34),
              (511, 127, 1, 1, 127, 1), (151, 50, 73, 1, 51, 39), (136, 26, 58, 1, 30, 60)]
    rng = random.Random(3)
    for _ in range(40):
        size, long_count = rng.randint(1, 127), rng.randint(0, 1)
        first = size if rng.random() < 0.3 else rng.randint(1, 127)
        cases.append((rng.randrange(40, 300), size, rng.randint(1, 200), long_count, first, rng.randint(1, 110)))
    text = [str(len(cases))] + [" ".join(str(v) for v in case) for case in cases]
    (tmp_path / "trials.txt").write_text("\n".join(text) + "\n")
    lines = simulate(tmp_path, TRIAL_BENCH, "trial_bench")
    assert len(lines) == len(cases)
    for line, case in zip(lines, cases):
        label, *fields = line.split()
        assert label == "trial", line
        *echo, size, waited = (int(v) for v in fields)
        assert tuple(echo) == case and waited < 100, line
        assert size == trial_code(*case), line
    assert trial_code(135, 12, 27, 0, 12, 0) == 15 and trial_code(135, 12, 51, 1, 12, 0) == 15
    assert trial_code(136, 28, 63, 1, 25, 30) == 28 and trial_code(153, 45, 79, 1, 34, 29) == 42
    assert trial_code(136, 26, 58, 1, 30, 36) == 29 and trial_code(3, 120, 300, 1, 110, 150) == 1
    assert trial_code(138, 18, 63, 1, 18, 34) == 18 and trial_code(138, 18, 63, 1, 18, 0) == 19
    # one code apart the counts' truncation left a secant 11 times too flat: the trial's own ratio, 48.6
    assert trial_code(151, 50, 73, 1, 51, 39) == 49
