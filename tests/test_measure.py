from pathlib import Path

import numpy as np
import pytest

from pll.measure import (average_power, count_errors, crossings, dj_pp, exponential_tail, last_point, lock_error_ps,
                         phase_errors, read_raw, read_wrdata, settled_error_ps, spur_dbc, spur_from_spectrum, tie)

CASES = Path(__file__).parent / "cases"
VDD = 0.7
FREF = 250e6
RATIO = 16
F0 = RATIO * FREF
STEP = 0.5e-12

# 20*log10(2*pi*4 GHz*1 ps/2)
SPUR_1PS = -38.017


def clock(phase):
    """Rail-to-rail clock with 20 ps edges at 4 GHz, rising through vdd/2 at whole phases."""
    return VDD * np.clip(0.5 + 2 * np.sin(2 * np.pi * phase), 0, 1)


def track(t):
    """Sampler track pulse of 300 ps with 20 ps edges, falling at 1.5 ns + n * 4 ns."""
    phase = t * FREF - 0.3
    centred = (phase + 0.5) % 1 - 0.5
    return VDD * np.clip(0.5 + np.minimum(centred, 0.075 - centred) / (20e-12 * FREF), 0, 1)


def ring(t, late, frequency=F0):
    """tap_p and tap_n whose difference rises through zero at late + k / frequency."""
    swing = 0.15 * np.sin(2 * np.pi * frequency * (t - late))
    return VDD / 2 + swing, VDD / 2 - swing


def times(cycles):
    return np.arange(0, cycles / FREF, STEP)


def modulated_edges(amplitude, cycles=20):
    k = np.arange(cycles * RATIO)
    return k / F0 + amplitude * np.sin(2 * np.pi * k / RATIO + np.pi / 2)


# reading wrdata

@pytest.mark.parametrize("name", ["rc_plain.txt", "rc_named.txt"])
def test_read_ngspice_output(name):
    data = read_wrdata(CASES / name, ["v(in)", "out", "v1"])
    row = np.flatnonzero(np.isclose(data["time"], 35e-12, rtol=0, atol=1e-16))[0]
    assert len(data["time"]) == 42
    assert data["v(in)"][row] == pytest.approx(0.525)
    assert data["out"][row] == pytest.approx(0.154004329)
    assert data["v1"][row] == pytest.approx(-3.70995671e-4)


def test_read_single_scale(tmp_path):
    path = tmp_path / "single.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-12 3 4\n 2e-12 5 6\n")
    data = read_wrdata(path, ["a", "b"])
    assert data["time"].tolist() == [0, 1e-12, 2e-12]
    assert data["b"].tolist() == [2, 4, 6]


def garble(tmp_path, edit):
    lines = (CASES / "rc_named.txt").read_text().splitlines()
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize("edit", [
    lambda lines: [],
    lambda lines: lines[:1],
    lambda lines: lines[:5] + [lines[5].rsplit(maxsplit=1)[0]] + lines[6:],
    lambda lines: lines[:5] + [lines[5].replace("e-", "x-", 1)] + lines[6:],
    lambda lines: lines[:5] + [lines[4]] + lines[5:],
    lambda lines: lines[:5] + [lines[5].replace(lines[5].split()[2], "9e-9", 1)] + lines[6:],
    lambda lines: [lines[0].replace("v(out)", "v(mid)")] + lines[1:],
    lambda lines: [line.replace(line.split()[-1], "nan") for line in lines[:1]] + lines[1:],
], ids=["empty", "header only", "short row", "non-numeric", "repeated time", "time columns differ",
        "wrong header", "nan"])
def test_read_garbled_file_raises(tmp_path, edit):
    with pytest.raises(ValueError):
        read_wrdata(garble(tmp_path, edit), ["in", "out", "v1"])


def test_read_wrong_vector_count_raises():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "rc_plain.txt", ["in", "out"])


def test_read_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", ["in"])


# reading raw files

def test_read_raw_of_ngspice():
    vectors = read_raw(CASES / "divider_raw.txt")
    assert list(vectors) == ["time", "v(in)", "v(out)", "i(v1)"]
    assert len(vectors["time"]) == 23
    assert vectors["time"][13] == pytest.approx(10e-12)
    assert vectors["v(out)"][12] == pytest.approx(0.2692150411988384)


def test_last_point_holds_node_voltages_only():
    assert last_point(CASES / "divider_raw.txt") == pytest.approx({"in": 0.7, "out": 0.35})


def garble_raw(tmp_path, edit):
    path = tmp_path / "garbled.raw"
    path.write_text(edit((CASES / "divider_raw.txt").read_text()))
    return path


@pytest.mark.parametrize("edit", [
    lambda text: "",
    lambda text: text.partition("Values:")[0],
    lambda text: text.replace("No. Points: 23", "No. Points: 24"),
    lambda text: text.replace("No. Variables: 4", "No. Variables: 5"),
    lambda text: text.replace("No. Points: 23\n", ""),
    lambda text: text.replace("Flags: real", "Flags: complex"),
    lambda text: text.replace("3.500000000000000e-01\n\t-3.500000000000001e-04\n\n 22", "3.5e-01\n\n 22"),
    lambda text: text.rsplit("\t", 1)[0] + "\n",
    lambda text: text.replace("\t2.800000000000000e-04", "\t2.8x-04"),
    lambda text: text.replace("\t2.800000000000000e-04", "\tnan"),
    lambda text: text.replace(" 7\t2.56", " 8\t2.56"),
    lambda text: text.replace(" 14\t1.050000000000000e-11", " 14\t9.000000000000000e-12"),
    lambda text: text.replace("\t2\tv(out)\tvoltage\n", ""),
], ids=["empty", "no values", "points overcounted", "variables overcounted", "no point count", "complex",
        "short point", "cut off", "non-numeric", "nan", "index out of order", "time goes back", "variable missing"])
def test_read_garbled_raw_raises(tmp_path, edit):
    path = garble_raw(tmp_path, edit)
    with pytest.raises(ValueError):
        read_raw(path)
    with pytest.raises(ValueError):
        last_point(path)


def test_read_missing_raw_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        last_point(tmp_path / "absent.raw")


def test_read_truncated_wrdata_raises(tmp_path):
    text = (CASES / "rc_named.txt").read_text()
    path = tmp_path / "cut.txt"
    path.write_text(text[:len(text) // 2])
    with pytest.raises(ValueError):
        read_wrdata(path, ["in", "out", "v1"])


# crossings

def test_crossings_on_ngspice_pulse():
    data = read_wrdata(CASES / "rc_plain.txt", ["in", "out", "v1"])
    assert crossings(data["time"], data["in"], VDD / 2, "rise") == pytest.approx([30e-12], abs=1e-16)
    assert crossings(data["time"], data["in"], VDD / 2, "fall") == pytest.approx([110e-12], abs=1e-16)


def test_crossings_unknown_edge_raises():
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1], 0.5, "rising")


def test_crossings_unequal_lengths_raise():
    with pytest.raises(ValueError):
        crossings([0, 1, 2], [0, 1], 0.5, "rise")


# phase error

@pytest.mark.parametrize("late, offset, expected", [(3e-12, 1.0, 2.0), (-3e-12, 0.0, -3.0), (-3e-12, -1.0, -2.0)])
def test_phase_error_sign_and_offset(late, offset, expected):
    t = times(10)
    instants, errors = phase_errors(t, track(t), *ring(t, late), VDD, offset)
    assert instants == pytest.approx(1.5e-9 + 4e-9 * np.arange(10), abs=0.05e-12)
    assert errors == pytest.approx(np.full(10, expected), abs=0.02)


def test_phase_error_of_swapped_taps_is_half_a_cycle_off():
    t = times(4)
    tap_p, tap_n = ring(t, 3e-12)
    _, errors = phase_errors(t, track(t), tap_n, tap_p, VDD, 0.0)
    assert np.abs(errors) == pytest.approx(np.full(4, 122.0), abs=0.05)


def test_phase_error_of_slow_ring_grows_late():
    t = times(6)
    _, errors = phase_errors(t, track(t), *ring(t, 0.0, F0 * (1 - 1e-4)), VDD, 0.0)
    instants = 1.5e-9 + 4e-9 * np.arange(6)
    assert errors == pytest.approx(instants * 1e-4 / (1 - 1e-4) * 1e12, abs=0.02)


def test_phase_error_without_ring_raises():
    t = times(2)
    with pytest.raises(ValueError):
        phase_errors(t, track(t), np.full(len(t), 0.4), np.full(len(t), 0.3), VDD, 0.0)


# cycle count

def test_count_of_clean_clock():
    t = times(12)
    clk_out = clock(F0 * (t - 100e-12))
    assert count_errors(t, track(t), clk_out, VDD, RATIO, 10) == 0
    assert count_errors(t, track(t), clk_out, VDD, RATIO - 1, 10) == 10


@pytest.mark.parametrize("glitch_at, expected", [(38.3e-9, 1), (30.3e-9, 0)])
def test_count_of_extra_edge_inside_and_before_window(glitch_at, expected):
    t = times(12)
    clk_out = clock(F0 * (t - 100e-12))
    clk_out[(t > glitch_at) & (t < glitch_at + 30e-12)] = VDD
    assert count_errors(t, track(t), clk_out, VDD, RATIO, 3) == expected


def test_count_of_missing_edge():
    t = times(12)
    clk_out = clock(F0 * (t - 100e-12))
    clk_out[(t > 40.2e-9) & (t < 40.5e-9)] = 0
    assert count_errors(t, track(t), clk_out, VDD, RATIO, 3) == 1


def test_count_beyond_run_raises():
    t = times(4)
    with pytest.raises(ValueError):
        count_errors(t, track(t), clock(F0 * t), VDD, RATIO, 10)


# tie and deterministic jitter

def test_tie_of_sinusoidal_modulation():
    edges = 37e-12 + modulated_edges(1e-12)
    k = np.arange(len(edges))
    assert tie(edges, 1 / F0) == pytest.approx(np.sin(2 * np.pi * k / RATIO + np.pi / 2), abs=1e-6)
    assert dj_pp(tie(edges, 1 / F0)) == pytest.approx(2.0, abs=1e-6)


def test_tie_of_late_edge_is_positive():
    edges = np.arange(64) / F0
    edges[5] += 5e-12
    errors = tie(edges, 1 / F0)
    assert errors[5] - errors[0] == pytest.approx(5.0, abs=1e-6)


@pytest.mark.parametrize("edges", [[1e-9], [1e-9, 0.5e-9, 2e-9]])
def test_tie_of_bad_edges_raises(edges):
    with pytest.raises(ValueError):
        tie(edges, 1 / F0)


def test_dj_of_nothing_raises():
    with pytest.raises(ValueError):
        dj_pp([])


# reference spur

@pytest.mark.parametrize("amplitude, expected", [(1e-12, SPUR_1PS), (2e-12, SPUR_1PS + 6.021)])
def test_spur_from_tie(amplitude, expected):
    edges = modulated_edges(amplitude)
    assert spur_dbc(tie(edges, 1 / F0), 1 / F0, FREF) == pytest.approx(expected, abs=0.05)


def test_spur_ignores_frequency_error_and_partial_cycle():
    edges = modulated_edges(1e-12)[5:] * (1 + 2e-5)
    assert spur_dbc(tie(edges, 1 / F0), 1 / F0, FREF) == pytest.approx(SPUR_1PS, abs=0.05)


@pytest.mark.parametrize("edge_period, count", [(1 / (16.5 * FREF), 400), (1 / F0, 10)])
def test_spur_of_bad_tie_raises(edge_period, count):
    with pytest.raises(ValueError):
        spur_dbc(np.zeros(count), edge_period, FREF)


def test_spur_from_spectrum_agrees_with_tie():
    t = times(20)
    clk_out = clock(F0 * (t - 1e-12 * np.sin(2 * np.pi * FREF * t)))
    edges = crossings(t, clk_out, VDD / 2, "rise")
    from_tie = spur_dbc(tie(edges, 1 / F0), 1 / F0, FREF)
    from_spectrum = spur_from_spectrum(t, clk_out, F0, FREF)
    assert from_tie == pytest.approx(SPUR_1PS, abs=0.1)
    assert from_spectrum == pytest.approx(SPUR_1PS, abs=0.3)


def sidebands(t, upper, lower):
    carrier = 2 * np.pi * F0 * t
    offset = 2 * np.pi * FREF * t
    return VDD / 2 + 0.3 * (np.cos(carrier) + upper * np.cos(carrier + offset) + lower * np.cos(carrier - offset))


@pytest.mark.parametrize("upper, lower", [(0.01, 0.003), (0.003, 0.01)])
def test_spur_from_spectrum_takes_the_larger_sideband(upper, lower):
    t = times(20)
    assert spur_from_spectrum(t, sidebands(t, upper, lower), F0, FREF) == pytest.approx(-40.0, abs=0.1)


@pytest.mark.parametrize("cycles, frequency", [(4, F0), (10, F0 - FREF), (10, 0.0)])
def test_spur_from_short_or_wrong_spectrum_raises(cycles, frequency):
    t = times(cycles)
    with pytest.raises(ValueError):
        spur_from_spectrum(t, clock(frequency * t), F0, FREF)


# supply power

@pytest.mark.parametrize("t_from, t_to, expected", [(4e-9, 6e-9, 1.4), (4.5e-9, 4.75e-9, 0.7), (7.5e-9, 8e-9, 2.1)])
def test_power_of_stepped_current(t_from, t_to, expected):
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 5e-9, -1e-3, -3e-3)
    assert average_power(t, current, VDD, t_from, t_to) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("current, t_from, t_to", [(-1e-3, -1e-9, 5e-9), (-1e-3, 5e-9, 11e-9),
                                                   (-1e-3, 6e-9, 5e-9), (1e-3, 1e-9, 5e-9)])
def test_power_bad_window_or_sign_raises(current, t_from, t_to):
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        average_power(t, np.full(len(t), current), VDD, t_from, t_to)


# settled and lock error

@pytest.mark.parametrize("tail, expected", [([1.0, 2.5, -4.0], 4.0), ([-4.0, 2.5, 1.0], 4.0),
                                            ([4.0, -2.5, 1.0], 4.0), ([1.0, -2.5, 4.0], 4.0)])
def test_settled_error_is_largest_magnitude_of_last_three(tail, expected):
    errors = np.r_[30.0, np.zeros(19), 6.0, tail]
    assert settled_error_ps(errors) == expected


@pytest.mark.parametrize("early, later, expected", [(9.0, -6.0, 9.0), (-6.0, 9.0, 9.0), (6.0, -9.0, 9.0)])
def test_lock_error_spans_last_twenty(early, later, expected):
    errors = np.r_[30.0, early, np.zeros(18), later]
    assert lock_error_ps(errors) == expected
    assert settled_error_ps(errors) == abs(later)


def test_error_of_short_run_raises():
    with pytest.raises(ValueError):
        lock_error_ps(np.zeros(19))


# tail of the step response

@pytest.mark.parametrize("asymptote, tau", [(1.5, 188e-9), (-0.4, 60e-9)])
def test_exponential_tail_of_known_decay(asymptote, tau):
    instants = 1e-9 + 4e-9 * np.arange(30)
    errors = asymptote + 6.0 * np.exp(-(instants - instants[0]) / tau)
    found, time_constant = exponential_tail(instants, errors)
    assert found == pytest.approx(asymptote, abs=0.01)
    assert time_constant == pytest.approx(tau, rel=0.01)


@pytest.mark.parametrize("errors", [np.linspace(0.0, 5.0, 30), np.full(3, 1.0)])
def test_exponential_tail_of_a_growing_or_short_run_raises(errors):
    with pytest.raises(ValueError):
        exponential_tail(4e-9 * np.arange(len(errors)), errors)


def binary_raw(path, rows, names=("time", "v(in)", "v(out)", "i(v1)"), points=None, cut=0):
    header = ["Title: divider", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    data = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data[:len(data) - cut])
    return path


def test_last_binary_point_reads_the_final_row():
    from pll.measure import last_binary_point
    import tempfile
    with tempfile.TemporaryDirectory() as folder:
        path = binary_raw(Path(folder) / "run.raw", [[0, 0.7, 0.0, -1e-4], [1e-12, 0.7, 0.2, -3e-4],
                                                     [2e-12, 0.7, 0.35, -3.5e-4]])
        assert last_binary_point(path) == pytest.approx({"in": 0.7, "out": 0.35})


def test_last_binary_point_refuses_short_data_and_missing_sections(tmp_path):
    from pll.measure import last_binary_point
    rows = [[0, 0.7, 0.0, 0.0], [1e-12, 0.7, 0.2, 0.0]]
    with pytest.raises(ValueError):
        last_binary_point(binary_raw(tmp_path / "cut.raw", rows, cut=8))
    with pytest.raises(ValueError):
        last_binary_point(binary_raw(tmp_path / "count.raw", rows, points=3))
    with pytest.raises(ValueError):
        last_binary_point(binary_raw(tmp_path / "stalled.raw", [[1e-12, 0.7, 0.2, 0.0], [1e-12, 0.7, 0.3, 0.0]]))
    (tmp_path / "ascii.raw").write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(ValueError):
        last_binary_point(tmp_path / "ascii.raw")
