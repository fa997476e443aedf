#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# merge_fingers.py  Parallel fingers of an extracted netlist merged
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

KIT_MODEL = re.compile(r"^sky130_fd_pr__\w+$")
MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
JUNCTIONS = ("ad", "as", "pd", "ps")
TWINS     = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
REFUSED   = ("m", "mult", "nf")
SUFFIXES  = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
             "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER    = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$",
                       re.IGNORECASE)


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------- parsing
def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text, name):
    """Continuation lines joined, each with the number of its first line."""
    lines = []
    for line_number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise NetlistError(f"{name}:{line_number}: continuation with no line to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:].strip())
        else:
            lines.append((line_number, raw.rstrip()))
    return lines


class Mos:
    def __init__(self, line, where):
        tokens = line.split()
        self.line = line
        self.name = tokens[0]
        nodes = [token for token in tokens[1:] if "=" not in token]
        pairs = [token for token in tokens[1:] if "=" in token]
        if len(nodes) != 5 or tokens[1:6] != nodes:
            raise NetlistError(f"{where}: MOS line needs four nodes and a model: {line}")
        self.drain, self.gate, self.source, self.bulk, self.model = nodes
        self.params = {}
        for pair in pairs:
            key, _, text = pair.partition("=")
            key = key.lower()
            if not key or not text or key in self.params:
                raise NetlistError(f"{where}: bad parameter '{pair}': {line}")
            self.params[key] = text
        for key in ("w", "l") + JUNCTIONS:
            if key not in self.params:
                raise NetlistError(f"{where}: MOS line without {key}: {line}")
        for key in REFUSED:
            if key in self.params:
                raise NetlistError(f"{where}: MOS line already carries {key}: {line}")
        self.junctions = {key: number(self.params[key], where) for key in JUNCTIONS}
        for key in ("w", "l"):
            number(self.params[key], where)

    def key(self):
        """Devices with equal keys are exact copies in parallel."""
        others = tuple(sorted((key, text) for key, text in self.params.items()
                              if key not in JUNCTIONS))
        return (self.model, self.gate, self.bulk, frozenset((self.drain, self.source)), others)

    def oriented(self, drain):
        """Junction values seen from the given drain net."""
        if drain == self.drain:
            return dict(self.junctions)
        return {key: self.junctions[TWINS[key]] for key in JUNCTIONS}


def parse(text, name):
    """Lines of the netlist, each a string or a Mos, and the subcircuit's name."""
    entries = []
    subckt = None
    ends = 0
    for line_number, line in logical_lines(text, name):
        where = f"{name}:{line_number}"
        tokens = line.split()
        if not tokens or line.startswith("*"):
            entries.append(line)
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            if subckt is not None or len(tokens) < 2:
                raise NetlistError(f"{where}: a single .subckt with a name is expected")
            subckt = tokens[1]
        elif head == ".ends":
            ends += 1
        elif head[0] == "x":
            if len(tokens) < 3:
                raise NetlistError(f"{where}: subcircuit line too short: {line}")
            names = [token for token in tokens[1:] if "=" not in token]
            model = names[-1] if names else ""
            if not KIT_MODEL.match(model):
                raise NetlistError(f"{where}: no kit device at the end of: {line}")
            if MOS_MODEL.match(model):
                entries.append(Mos(line, where))
                continue
        elif head[0] == "c":
            if len(tokens) < 4 or "=" in tokens[3]:
                raise NetlistError(f"{where}: capacitor line needs two nodes and a value: {line}")
            number(tokens[3], where)
        elif head[0] == "r":
            if len(tokens) < 4:
                raise NetlistError(f"{where}: resistor line needs two nodes and a value: {line}")
        else:
            raise NetlistError(f"{where}: unexpected line: {line}")
        entries.append(line)
    if subckt is None or ends != 1:
        raise NetlistError(f"{name}: exactly one .subckt and one .ends are expected")
    return entries, subckt


# ----------------------------------------------------------------- merging
def value(amount):
    return f"{amount:.10g}"


def merged_line(group):
    """One line of m copies of the first finger, junctions shared evenly.

    The copies keep the finger's own w, so the kit's width terms and its
    mismatch term see the drawn finger, and mult is set to the count
    because the kit scales mismatch by it while m gives one draw to all.
    """
    first = group[0]
    count = len(group)
    sums = {key: sum(device.oriented(first.drain)[key] for device in group) for key in JUNCTIONS}
    tokens = [first.name, first.drain, first.gate, first.source, first.bulk, first.model]
    for key, text in first.params.items():
        tokens.append(f"{key}={value(sums[key] / count) if key in JUNCTIONS else text}")
    tokens += [f"m={count}", f"mult={count}"]
    return " ".join(tokens)


def merge(text, name="netlist"):
    entries, subckt = parse(text, name)
    groups = {}
    for entry in entries:
        if isinstance(entry, Mos):
            groups.setdefault(entry.key(), []).append(entry)

    lines = []
    written = 0
    for entry in entries:
        if not isinstance(entry, Mos):
            lines.append(entry)
            continue
        group = groups[entry.key()]
        if group[0] is not entry:
            continue
        lines.append(entry.line if len(group) == 1 else merged_line(group))
        written += len(group)

    devices = sum(len(group) for group in groups.values())
    if written != devices:
        raise NetlistError(f"{name}: {devices} MOS fingers read but {written} written")
    summary = f"{subckt}: {devices} MOS fingers in {len(groups)} lines"
    lines.insert(1 if lines and lines[0].startswith("*") else 0,
                 f"* parallel fingers merged by merge_fingers.py, {summary}")
    return "\n".join(lines) + "\n", summary


# ----------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge parallel MOS fingers of a flat "
                                                 "extracted netlist")
    parser.add_argument("source", type=Path, help="extracted netlist")
    parser.add_argument("target", type=Path, help="merged netlist to write")
    args = parser.parse_args(argv)

    try:
        text, summary = merge(args.source.read_text(), str(args.source))
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(text)
    print(f"merge_fingers: {summary}, written to {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
