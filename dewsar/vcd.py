# -----------------------------------------------------------------------------
# vcd.py : reader for the event-node dumps of ngspice eprvcd
# -----------------------------------------------------------------------------
"""Reads one-bit signals from a VCD file as lists of (time, value) changes."""

import re


class VcdError(ValueError):
    pass


SCALES = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read(text):
    """{name: [(time_s, value)]}, value 0, 1 or None for x and z."""
    header, _, body = text.partition("$enddefinitions")
    if not body:
        raise VcdError("no $enddefinitions: not a VCD file")
    match = re.search(r"\$timescale\s+(\d+)\s*(\w+)\s+\$end", header)
    if not match or match[2] not in SCALES:
        raise VcdError("no readable $timescale")
    scale = int(match[1]) * SCALES[match[2]]
    codes = {}
    for code, name in re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", header):
        codes[code] = name
    if not codes:
        raise VcdError("no one-bit $var in the header")
    changes = {name: [] for name in codes.values()}
    time = 0.0
    for word in body.split()[1:]:
        if word.startswith("$"):
            continue
        if word[0] == "#":
            try:
                time = int(word[1:]) * scale
            except ValueError:
                raise VcdError(f"bad time stamp {word!r}") from None
        elif word[0] in "01xzXZ" and word[1:] in codes:
            value = int(word[0]) if word[0] in "01" else None
            changes[codes[word[1:]]].append((time, value))
        else:
            raise VcdError(f"unreadable VCD word {word!r}")
    return changes


def value_at(changes, time):
    """The value of one signal at a time, from its list of changes."""
    value = None
    for when, level in changes:
        if when > time:
            break
        value = level
    return value


def rising_edges(changes):
    """Times at which a signal goes from 0 to 1."""
    edges, level = [], None
    for when, value in changes:
        if level == 0 and value == 1:
            edges.append(when)
        level = value
    return edges
