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
    """Names of the kit FinFET instances in the order of the netlist, subcircuit.device inside a subcircuit."""
    lines = netlist_text.splitlines()
    found, inside = [], None
    for group in logical_lines(lines):
        text = " ".join(lines[index].lstrip().lstrip("+") if n else lines[index] for n, index in enumerate(group))
        fields = text.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt" and len(fields) > 1:
            inside = fields[1]
        elif keyword == ".ends":
            inside = None
        elif device_model(text):
            found.append(f"{inside}.{fields[0]}" if inside else fields[0])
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


def subcircuit_name(text):
    """The subcircuit that an X instance line places: its last field that is not a parameter."""
    fields = [field for field in text.split()[1:] if "=" not in field and field.lower() != "params:"]
    if len(fields) < 2:
        raise NetlistError(f"subcircuit instance line with too few fields: {text.strip()!r}")
    return fields[-1]


def definitions(lines, groups):
    """Subcircuit definitions as {lowercase name: (name, first group, last group)}, in netlist order."""
    found, opened = {}, None
    for position, group in enumerate(groups):
        fields = lines[group[0]].split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt":
            if opened is not None:
                raise NetlistError(f"subcircuit {fields[1] if len(fields) > 1 else '?'} opens inside {opened[0]}")
            if len(fields) < 2:
                raise NetlistError("a .subckt line without a name")
            if fields[1].lower() in found:
                raise NetlistError(f"subcircuit {fields[1]} is defined twice")
            opened = (fields[1], position)
        elif keyword == ".ends":
            if opened is None:
                raise NetlistError(".ends outside a subcircuit")
            found[opened[0].lower()] = (opened[0], opened[1], position)
            opened = None
    if opened is not None:
        raise NetlistError(f"subcircuit {opened[0]} is never closed")
    return found


def bodies(defined, placed):
    """How many bodies of each subcircuit the netlist needs so that every placement has its own.

    A subcircuit placed once in the netlist, or never (a top cell placed by the deck), keeps its one body;
    one placed N times gets N copies beside its own definition, which stays for decks that place it directly.
    """
    counts = {None: 1}

    def count(name, chain):
        if name in chain:
            raise NetlistError(f"subcircuit {defined[name][0]} places itself")
        if name not in counts:
            total = sum(count(parent, chain | {name}) * children.count(name)
                        for parent, children in placed.items() if name in children)
            counts[name] = 1 if total <= 1 else total + 1
        return counts[name]

    for name in defined:
        count(name, frozenset())
    del counts[None]
    return counts


def apply(netlist_text, seed, sigma=0.015, per_fin=False):
    """The netlist with a seeded threshold offset delvtrand (V) on every kit FinFET instance.

    Offsets are drawn from a normal distribution of the given sigma, one a device in netlist order, and
    written as plain numbers. With per_fin the sigma is that of one fin and falls as the square root of
    the device's fins, as area scaling has it; without, every device gets the whole sigma whatever its
    size. A subcircuit placed more than once within the netlist is written again for each placement, with
    draws of its own, and each placement names its copy, so that no two placements share an offset.
    """
    if not sigma >= 0:
        raise ValueError(f"sigma {sigma} must be zero or positive")
    generator = np.random.default_rng(seed)
    lines = netlist_text.splitlines()
    groups = logical_lines(lines)
    joined = [" ".join(lines[index].lstrip().lstrip("+") if n else lines[index] for n, index in enumerate(group))
              for group in groups]
    defined = definitions(lines, groups)
    owner = {}
    for name, (_, first, last) in defined.items():
        owner.update({position: name for position in range(first, last + 1)})

    # placements in each definition, and outside them under None
    placed = {name: [] for name in [None, *defined]}
    for position, text in enumerate(joined):
        if text.split() and text.split()[0][0] in "Xx":
            child = subcircuit_name(text).lower()
            if child in defined:
                placed[owner.get(position)].append(child)
    counts = bodies(defined, placed)
    taken = {name.lower() for name in defined}

    copies = {}
    for name, count in counts.items():
        if count > 1:
            copies[name] = []
            for k in range(1, count):
                candidate = f"{defined[name][0]}_copy{k}"
                while candidate.lower() in taken:
                    candidate += "_"
                taken.add(candidate.lower())
                copies[name].append(candidate)
    handed = {name: 0 for name in copies}

    def drawn(position):
        text = joined[position]
        group = groups[position]
        if not device_model(text):
            return [lines[index] for index in group]
        if "delvtrand" in text.lower():
            raise NetlistError(f"instance already carries delvtrand: {text.strip()!r}")
        scale = fins(text) ** -0.5 if per_fin else 1.0
        offset = float(generator.normal(0.0, sigma)) * scale if sigma > 0 else 0.0
        written = [lines[index] for index in group]
        written[-1] = f"{written[-1].rstrip()} delvtrand={offset:.6g}"
        return written

    def placement(position):
        text = joined[position]
        fields = text.split()
        if not fields or fields[0][0] not in "Xx" or subcircuit_name(text).lower() not in copies:
            return drawn(position)
        child = subcircuit_name(text)
        target = copies[child.lower()][handed[child.lower()]]
        handed[child.lower()] += 1
        index = len(fields) - 1 - fields[::-1].index(child)
        return [" ".join(fields[:index] + [target] + fields[index + 1:])]

    def body(name, title):
        _, first, last = defined[name]
        written = []
        for position in range(first, last + 1):
            fields = joined[position].split()
            if position == first and title is not None:
                written.append(" ".join([fields[0], title] + fields[2:]))
            elif position == last and title is not None:
                written.append(f"{fields[0]} {title}")
            else:
                written.extend(placement(position))
        return written

    out, position = [], 0
    while position < len(groups):
        name = owner.get(position)
        if name is None:
            out.extend(placement(position))
            position += 1
            continue
        out.extend(body(name, None))
        for title in copies.get(name, []):
            out.append("")
            out.extend(body(name, title))
        position = defined[name][2] + 1
    return "\n".join(out) + ("\n" if netlist_text.endswith("\n") else "")


def offsets(netlist_text):
    """The delvtrand values of a netlist, in volts, by device, named subcircuit.device inside a subcircuit."""
    lines = netlist_text.splitlines()
    found, inside = {}, None
    for group in logical_lines(lines):
        text = " ".join(lines[index].lstrip().lstrip("+") for index in group)
        fields = text.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt" and len(fields) > 1:
            inside = fields[1]
        elif keyword == ".ends":
            inside = None
        values = re.findall(r"(?i)\bdelvtrand\s*=\s*([-+0-9.eE]+)", text)
        if len(values) > 1:
            raise NetlistError(f"{fields[0]} carries {len(values)} delvtrand values")
        if values:
            name = f"{inside}.{fields[0]}" if inside else fields[0]
            if name in found:
                raise NetlistError(f"{name} appears twice")
            found[name] = float(values[0])
    return found
