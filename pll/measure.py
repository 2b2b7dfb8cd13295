import re
from pathlib import Path

import numpy as np
from scipy.signal.windows import blackmanharris


def read_wrdata(path, names):
    """Vectors of an ngspice wrdata file as {'time': t, name: values}, names in the order written."""
    # rows and header
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    header = rows.pop(0) if rows and not _is_number(rows[0][0]) else None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows of data")

    width = len(rows[0])
    for number, row in enumerate(rows, start=1):
        if len(row) != width:
            raise ValueError(f"{path}: data row {number} has {len(row)} columns, the first has {width}")

    # one time column or one a vector
    if len(names) > 0 and width == 2 * len(names):
        time_columns, value_columns = range(0, width, 2), range(1, width, 2)
    elif len(names) > 0 and width == len(names) + 1:
        time_columns, value_columns = [0], range(1, width)
    else:
        raise ValueError(f"{path}: {width} columns do not hold the {len(names)} vectors {names}")

    # header names
    if header is not None:
        labels = [_bare_name(header[c]) for c in value_columns] if len(header) == width else None
        if labels != [_bare_name(name) for name in names]:
            raise ValueError(f"{path}: header {header} does not name the vectors {names}")

    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError(f"{path}: non-numeric data") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: data that are not finite")

    # time axis
    time = data[:, 0]
    if any(not np.array_equal(data[:, c], time) for c in time_columns):
        raise ValueError(f"{path}: the time columns differ")
    stalled = np.flatnonzero(np.diff(time) <= 0)
    if len(stalled):
        raise ValueError(f"{path}: time does not increase at data row {stalled[0] + 2} "
                         "(write with 'set numdgt=15' if rows repeat)")

    return {"time": time, **{name: data[:, c] for name, c in zip(names, value_columns)}}


def crossings(t, v, level, edge):
    """Times at which v crosses level on a 'rise' or 'fall' edge, by linear interpolation."""
    t, v = _waveform(t, v)
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"unknown edge {edge!r}, use 'rise' or 'fall'")

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def phase_errors(t, track, tap_p, tap_n, vdd, locked_offset_ps):
    """Sampling instants, and the ps from each to the ring's nearest rising zero crossing less the locked offset."""
    instants = crossings(t, track, vdd / 2, "fall")
    ring = crossings(t, np.asarray(tap_p, float) - np.asarray(tap_n, float), 0.0, "rise")
    if len(ring) < 2:
        raise ValueError("the differential ring output has fewer than two rising zero crossings")

    # drop instants outside the ring's crossings, since they have a neighbour on one side only
    instants = instants[(instants >= ring[0]) & (instants <= ring[-1])]
    if len(instants) == 0:
        raise ValueError("no sampling instant falls within the ring output")

    # nearest ring crossing
    after = np.searchsorted(ring, instants).clip(1, len(ring) - 1)
    before = after - 1
    nearest = np.where(instants - ring[before] <= ring[after] - instants, ring[before], ring[after])
    return instants, (nearest - instants) * 1e12 - locked_offset_ps


def count_errors(t, track, clk_out, vdd, ratio, cycles):
    """Reference cycles among the last `cycles` in which clk_out did not rise exactly `ratio` times."""
    instants = crossings(t, track, vdd / 2, "fall")
    edges = crossings(t, clk_out, vdd / 2, "rise")
    counts = np.diff(np.searchsorted(edges, instants))
    if cycles < 1 or len(counts) < cycles:
        raise ValueError(f"{cycles} reference cycles asked for, the run holds {len(counts)}")
    return int(np.count_nonzero(counts[-cycles:] != ratio))


def tie(t_edges, period):
    """Time interval error in ps of each edge against an ideal clock of the given period, phase fitted."""
    t_edges = _vector(t_edges, "edge times", 2)
    if np.any(np.diff(t_edges) <= 0) or period <= 0:
        raise ValueError("edge times must increase and the period must be positive")
    error = t_edges - period * np.arange(len(t_edges))
    return (error - error.mean()) * 1e12


def dj_pp(tie_ps):
    """Peak-to-peak deterministic jitter in ps."""
    return float(np.ptp(_vector(tie_ps, "TIE", 1)))


def spur_dbc(tie_ps, edge_period, fref):
    """Reference spur in dBc of a carrier phase-modulated by the TIE taken at each output edge."""
    tie_ps = _vector(tie_ps, "TIE", 2)
    edges_per_cycle = _whole_number(1 / (fref * edge_period), "edges per reference cycle")
    cycles = len(tie_ps) // edges_per_cycle
    if cycles < 1:
        raise ValueError(f"{len(tie_ps)} edges do not span one reference cycle of {edges_per_cycle}")

    # whole reference cycles, detrended
    samples = tie_ps[-cycles * edges_per_cycle:] * 1e-12
    index = np.arange(len(samples))
    samples = samples - np.polyval(np.polyfit(index, samples, 1), index)

    # single-bin dft at fref
    amplitude = 2 * abs(np.mean(samples * np.exp(-2j * np.pi * index / edges_per_cycle)))
    beta = 2 * np.pi * amplitude / edge_period
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(beta / 2))


def spur_from_spectrum(t, v, f0, fref):
    """Larger sideband at f0 +- fref against the carrier in dBc, from a windowed FFT of the clock waveform."""
    t, v = _waveform(t, v)
    cycles = int(np.floor((t[-1] - t[0]) * fref + 1e-6))
    if cycles < 8:
        raise ValueError(f"the waveform spans {cycles} reference periods, "
                         "and 8 are needed to keep the sidebands clear of the window's main lobe")

    # resample at 256 points a carrier cycle so that edge harmonics do not fold onto the sidebands
    points = cycles * int(round(256 * f0 / fref))
    uniform = t[-1] - cycles / fref + np.arange(points) * (cycles / fref / points)
    samples = np.interp(uniform, t, v)
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * blackmanharris(points, sym=False)))

    # carrier and larger sideband
    near = int(round(f0 * cycles / fref))
    carrier = near - 2 + int(np.argmax(spectrum[near - 2:near + 3]))
    if spectrum[carrier] < spectrum.max() or spectrum[carrier] == 0:
        raise ValueError(f"the waveform's largest component is not its carrier near {f0:.4g} Hz")
    sideband = max(spectrum[carrier - cycles], spectrum[carrier + cycles])
    return float(20 * np.log10(sideband / spectrum[carrier]))


def average_power(t, i_supply, vdd, t_from, t_to):
    """Mean power in mW that a supply source delivers from t_from to t_to, given its ngspice current."""
    t, i_supply = _waveform(t, i_supply)
    if not t[0] <= t_from < t_to <= t[-1]:
        raise ValueError(f"window {t_from:.4g} to {t_to:.4g} s is not inside the data, {t[0]:.4g} to {t[-1]:.4g} s")

    # window with interpolated ends
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    current = np.interp(times, t, i_supply)

    # negate the current, because ngspice counts it positive from the plus node through the source
    # and a supply that delivers power therefore reads negative
    power = -vdd * np.trapezoid(current, times) / (t_to - t_from) * 1e3
    if power < 0:
        raise ValueError(f"the source absorbs {-power:.4g} mW, so this is not the current of a supply source")
    return float(power)


def settled_error_ps(errors):
    """Largest |phase error| over the last 3 reference cycles."""
    return _largest_magnitude(errors, 3)


def lock_error_ps(errors):
    """Largest |phase error| over the last 20 reference cycles."""
    return _largest_magnitude(errors, 20)


def _largest_magnitude(values, last):
    values = _vector(values, "phase errors", last)
    return float(np.max(np.abs(values[-last:])))


def _vector(values, what, minimum):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < minimum or not np.all(np.isfinite(values)):
        raise ValueError(f"{what} need at least {minimum} finite values in one dimension")
    return values


def _waveform(t, v):
    t, v = _vector(t, "times", 2), _vector(v, "values", 2)
    if len(t) != len(v):
        raise ValueError(f"{len(t)} times and {len(v)} values")
    return t, v


def _whole_number(value, what):
    whole = int(round(value))
    if whole < 1 or abs(value - whole) > 1e-6 * value:
        raise ValueError(f"{what} is {value:.6g}, not a whole number")
    return whole


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _bare_name(label):
    label = label.lower()
    if len(label) > 3 and label[1] == "(" and label.endswith(")"):
        return label[2:-1]
    return label


def _raw_header(path, head):
    """Variable count, point count and (index, name, kind) of each variable, from a raw file's header of real data."""
    try:
        width = int(re.search(r"(?m)^No\. Variables:\s*(\d+)\s*$", head)[1])
        points = int(re.search(r"(?m)^No\. Points:\s*(\d+)\s*$", head)[1])
        flags = re.search(r"(?m)^Flags:\s*(.*)$", head)[1]
    except TypeError:
        raise ValueError(f"{path}: header without variable count, point count or flags") from None
    if "complex" in flags or "real" not in flags:
        raise ValueError(f"{path}: flags {flags.strip()!r}, real data are needed")
    columns = re.findall(r"(?m)^\s+(\d+)\s+(\S+)\s+(\S+)\s*$", head.partition("\nVariables:")[2])
    if [int(index) for index, _, _ in columns] != list(range(width)) or width < 2:
        raise ValueError(f"{path}: {len(columns)} variables listed, the header counts {width}")
    return width, points, columns


def read_raw(path):
    """Vectors of an ngspice ASCII raw file of real data, as {name: values}, names in lower case."""
    text = Path(path).read_text()
    head, marker, values = text.partition("\nValues:")
    if not marker:
        raise ValueError(f"{path}: no Values section")
    width, points, columns = _raw_header(path, head)

    # one row a point, led by its index
    numbers = values.split()
    if points < 1 or len(numbers) != points * (width + 1):
        raise ValueError(f"{path}: {len(numbers)} numbers are not {points} points of {width} vectors")
    try:
        table = np.array(numbers, dtype=float).reshape(points, width + 1)
    except ValueError:
        raise ValueError(f"{path}: non-numeric data") from None
    if not np.array_equal(table[:, 0], np.arange(points)) or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: point indices out of order or data that are not finite")
    time = table[:, 1]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return {name.lower(): table[:, 1 + int(index)] for index, name, _ in columns}


def last_binary_point(path):
    """Node voltages at the last time point of an ngspice binary raw file of real data, as {node: volts}.

    The file is read from its end, since a whole run of every node can hold hundreds of megabytes."""
    with open(path, "rb") as file:
        head = b""
        while b"Binary:\n" not in head:
            chunk = file.read(4096)
            if not chunk or len(head) > 1 << 22:
                raise ValueError(f"{path}: no Binary section")
            head += chunk
        text, _, _ = head.partition(b"Binary:\n")
        start = len(text) + len(b"Binary:\n")
        width, points, columns = _raw_header(path, text.decode("ascii", "replace"))
        if points < 2:
            raise ValueError(f"{path}: {points} points, two are needed")

        # two last rows, so that time can be seen to rise
        size = file.seek(0, 2)
        if size != start + 8 * width * points:
            raise ValueError(f"{path}: {size - start} bytes of data are not {points} points of {width} vectors")
        file.seek(start + 8 * width * (points - 2))
        rows = np.frombuffer(file.read(16 * width), dtype="<f8").reshape(2, width)
    if not np.all(np.isfinite(rows)) or rows[1, 0] <= rows[0, 0]:
        raise ValueError(f"{path}: the last point is not finite or its time does not rise")
    return {name.lower()[2:-1]: float(rows[1, int(index)]) for index, name, _ in columns
            if name.lower().startswith("v(") and name.endswith(")")}


def last_point(path):
    """Node voltages at the last time point of an ngspice ASCII raw file, as {node: volts}."""
    vectors = read_raw(path)
    return {name[2:-1]: float(values[-1]) for name, values in vectors.items()
            if name.startswith("v(") and name.endswith(")")}


def exponential_tail(instants, errors):
    """Asymptote and time constant of a + b*exp(-t/tau) fitted to phase errors in ps at instants in s."""
    from scipy.optimize import curve_fit
    t = _vector(instants, "instants", 4)
    e = _vector(errors, "errors", 4)
    if len(t) != len(e) or np.any(np.diff(t) <= 0):
        raise ValueError("instants must rise and match the errors one for one")
    t = t - t[0]
    try:
        (a, b, tau), _ = curve_fit(lambda x, a, b, tau: a + b * np.exp(-x / tau), t, e,
                                   p0=(e[-1], e[0] - e[-1], t[-1] / 2), maxfev=20000)
    except RuntimeError:
        raise ValueError("the exponential fit did not converge") from None
    if not np.isfinite(tau) or not np.isfinite(a) or not 0 < tau < 10 * t[-1]:
        raise ValueError(f"the errors do not settle within the run, fitted time constant {tau:.3g} s")
    return float(a), float(tau)
