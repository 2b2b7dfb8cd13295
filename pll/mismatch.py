import re

import numpy as np

KIT_MODELS = re.compile(r"(?i)^[np]mos_(lvt|rvt|slvt|sram)$")
NODES = 4


class NetlistError(ValueError):
    pass


def logical_lines(lines):
    """Index ranges of the logical lines, each a first line and its continuation lines."""
    groups = []
    for index, line in enumerate(lines):
        if line.lstrip().startswith("+") and groups:
            groups[-1].append(index)
        else:
            groups.append([index])
    return groups


def device_model(text):
    """The kit model of a FinFET instance line, or None for any other line.

    An instance line starts with N or M. One that names a kit model anywhere but after its four nodes,
    or has too few fields, is garbled and fails, because it would otherwise be passed over silently.
    """
    fields = text.split()
    if not fields or fields[0][0] not in "NnMm":
        return None
    kit = [position for position, field in enumerate(fields) if KIT_MODELS.match(field)]
    if len(fields) < NODES + 2:
        raise NetlistError(f"instance line with too few fields: {text.strip()!r}")
    if KIT_MODELS.match(fields[NODES + 1]):
        return fields[NODES + 1].lower()
    if kit:
        raise NetlistError(f"kit model out of place on an instance line: {text.strip()!r}")
    return None


def devices(netlist_text):
    """Names of the kit FinFET instances, in the order of the netlist."""
    lines = netlist_text.splitlines()
    found = []
    for group in logical_lines(lines):
        text = " ".join(lines[index].lstrip().lstrip("+") if n else lines[index] for n, index in enumerate(group))
        if device_model(text):
            found.append(text.split()[0])
    return found


def fins(text):
    """The nfin of an instance line, 1 where it gives none."""
    found = re.findall(r"(?i)\bnfin\s*=\s*(\S+)", text)
    if not found:
        return 1
    try:
        count = float(found[-1])
    except ValueError:
        raise NetlistError(f"nfin is not a number: {text.strip()!r}") from None
    if count < 1 or count != int(count):
        raise NetlistError(f"nfin is not a whole number of fins: {text.strip()!r}")
    return int(count)


def apply(netlist_text, seed, sigma=0.015, per_fin=False):
    """The netlist with a seeded threshold offset delvtrand (V) on every kit FinFET instance.

    Offsets are drawn from a normal distribution of the given sigma, one a device in netlist order, and
    written as plain numbers. With per_fin the sigma is that of one fin and falls as the square root of
    the device's fins, as area scaling has it; without, every device gets the whole sigma whatever its
    size. Every instance of one subcircuit shares the offsets of its definition, so a cell placed several
    times gets the same draw in each place.
    """
    if not sigma >= 0:
        raise ValueError(f"sigma {sigma} must be zero or positive")
    generator = np.random.default_rng(seed)
    lines = netlist_text.splitlines()
    for group in logical_lines(lines):
        text = " ".join(lines[index].lstrip().lstrip("+") if n else lines[index] for n, index in enumerate(group))
        if device_model(text):
            if "delvtrand" in text.lower():
                raise NetlistError(f"instance already carries delvtrand: {text.strip()!r}")
            scale = fins(text) ** -0.5 if per_fin else 1.0
            offset = float(generator.normal(0.0, sigma)) * scale if sigma > 0 else 0.0
            lines[group[-1]] = f"{lines[group[-1]].rstrip()} delvtrand={offset:.6g}"
    return "\n".join(lines) + ("\n" if netlist_text.endswith("\n") else "")


def offsets(netlist_text):
    """The delvtrand values of a netlist, in volts, by instance name."""
    lines = netlist_text.splitlines()
    found = {}
    for group in logical_lines(lines):
        text = " ".join(lines[index].lstrip().lstrip("+") for index in group)
        values = re.findall(r"(?i)\bdelvtrand\s*=\s*([-+0-9.eE]+)", text)
        if len(values) > 1:
            raise NetlistError(f"{text.split()[0]} carries {len(values)} delvtrand values")
        if values:
            found[text.split()[0]] = float(values[0])
    return found
