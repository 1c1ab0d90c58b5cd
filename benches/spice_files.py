"""Subcircuits of a SPICE netlist and the values in an ngspice log, shared by the command benches."""

import re


VALUE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\b", re.I)


class BenchError(Exception):
    pass


def joined(text):
    return re.sub(r"\n\+\s*", " ", text)


def subcircuits(text):
    """{name: (ports, element lines as word lists)} of every .subckt in text, continuation lines joined."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", joined(text)):
        ports = [word.upper() for word in match[2].split() if "=" not in word]
        lines = [line.split() for line in match[3].splitlines() if line.strip() and line.lstrip()[0] not in "*.+"]
        found[match[1].lower()] = (ports, lines)
    return found


def subcircuit(text, name):
    """Element lines of one .subckt as word lists."""
    found = subcircuits(text)
    if name.lower() not in found:
        raise BenchError(f"the netlist has no .subckt {name}")
    return found[name.lower()][1]


def read_values(text):
    """{name: value} of the 'name = number' lines of an ngspice log. A failed measure raises."""
    failed = re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|meas\w*\s+\w+\s+(\S+).*failed)", text)
    if failed:
        names = sorted({one or two for one, two in failed})
        raise BenchError(f"measures failed: {', '.join(names)}")
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values
