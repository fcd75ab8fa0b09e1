#!/usr/bin/env python3
# ==============================================================================
# merge_fingers.py: parallel fingers of an extracted netlist into m
# ==============================================================================
"""Merge devices that are exactly parallel into one line with m.

Magic extracts one MOS device per gate stripe. Lines of one subcircuit are
merged when they name the same model, the same net on every terminal
(bulk included) and the same value of every instance parameter but m; the
merged line carries the sum of their m. A MOS finger with drain and source
exchanged is the same device, and is merged when its ad, pd and nrd equal
the other fingers' as, ps and nrs. Every other line, capacitors included,
is written as it was.
"""
import argparse
import collections
import pathlib
import re
import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SWAPPED = (("ad", "as"), ("pd", "ps"), ("nrd", "nrs"))
KEPT_ELEMENTS = "CRLDQ"
DOT_LINES = {".subckt", ".ends", ".end", ".global", ".param"}

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(RuntimeError):
    pass


# ==============================================================================
# Parsing
# ==============================================================================

def spice_value(text):
    """A SPICE number as a float, or None where it is no plain number."""
    found = NUMBER.match(text.lower())
    if not found:
        return None
    value, suffix = float(found.group(1)), found.group(2)
    if suffix.startswith("meg"):
        return value * 1e6
    if suffix and suffix[0] in SCALES:
        return value * SCALES[suffix[0]]
    return value


def logical_lines(text):
    """(first line number, joined text, original lines) with '+' lines joined."""
    entries = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not entries or entries[-1][1].lstrip().startswith("*"):
                raise NetlistError(f"line {number}: continuation with nothing to continue: {line!r}")
            first, joined, lines = entries[-1]
            entries[-1] = (first, joined + " " + line[1:], lines + [line])
        else:
            entries.append((number, line, [line]))
    return entries


class Device:
    def __init__(self, number, text, lines):
        self.lines = lines
        tokens = text.split()
        self.name = tokens[0]
        self.kind = self.name[0].upper()
        position = len(tokens)
        for index, token in enumerate(tokens):
            if "=" in token:
                position = index
                break
        head, tail = tokens[:position], tokens[position:]
        if len(head) < 3:
            raise NetlistError(f"line {number}: no terminal or no model: {text!r}")
        self.nodes, self.model = head[1:-1], head[-1]
        if self.is_mos() and len(self.nodes) != 4:
            raise NetlistError(f"line {number}: a MOS needs drain, gate, source and bulk: {text!r}")
        self.params = {}
        for token in tail:
            key, equals, value = token.partition("=")
            key = key.lower()
            if not equals or not key or not value or "=" in value:
                raise NetlistError(f"line {number}: unreadable parameter {token!r}: {text!r}")
            if key in self.params:
                raise NetlistError(f"line {number}: parameter {key} given twice: {text!r}")
            self.params[key] = value
        multiplier = spice_value(self.params.pop("m", "1"))
        if multiplier is None or not multiplier > 0:
            raise NetlistError(f"line {number}: unreadable m: {text!r}")
        self.multiplier = multiplier

    def is_mos(self):
        return self.kind == "M" or self.model.lower() in MOS_MODELS

    def key(self):
        """Equal keys for devices that are exactly parallel."""
        params = {}
        for name, value in self.params.items():
            number = spice_value(value)
            params[name] = f"{number:.12g}" if number is not None else value.lower()
        nodes = [node.lower() for node in self.nodes]
        if self.is_mos():
            drain = tuple(params.get(name, "") for name, _ in SWAPPED)
            source = tuple(params.get(name, "") for _, name in SWAPPED)
            if (nodes[2], source) < (nodes[0], drain):
                nodes[0], nodes[2] = nodes[2], nodes[0]
                for drain_name, source_name in SWAPPED:
                    drain_value = params.pop(drain_name, None)
                    source_value = params.pop(source_name, None)
                    if source_value is not None:
                        params[drain_name] = source_value
                    if drain_value is not None:
                        params[source_name] = drain_value
        return (self.kind, self.model.lower(), tuple(nodes), tuple(sorted(params.items())))

    def merged_line(self, multiplier):
        params = [f"{name}={value}" for name, value in self.params.items()]
        return " ".join([self.name, *self.nodes, self.model, *params, f"m={multiplier:.12g}"])


def check_kept(number, text):
    tokens = text.split()
    if len(tokens) < 4 or any("=" in token for token in tokens[:3]):
        raise NetlistError(f"line {number}: unreadable element: {text!r}")


# ==============================================================================
# Merge
# ==============================================================================

def merge(text):
    """Merged netlist text and the device lines {model: (before, after)}."""
    output = []
    groups = {}
    before = collections.Counter()
    after = collections.Counter()
    total_before = collections.Counter()
    total_after = collections.Counter()

    for number, joined, lines in logical_lines(text):
        stripped = joined.strip()
        if not stripped or stripped.startswith("*"):
            output.append(lines)
            continue
        first = stripped.split()[0].lower()
        if first.startswith("."):
            if first not in DOT_LINES:
                raise NetlistError(f"line {number}: unexpected control line: {joined!r}")
            if first in (".subckt", ".ends"):
                groups = {}
            output.append(lines)
            continue
        kind = first[0].upper()
        if kind in "XM":
            device = Device(number, stripped, lines)
            before[device.model.lower()] += 1
            total_before[device.model.lower()] += device.multiplier
            key = device.key()
            if key in groups:
                groups[key].append(device)
            else:
                groups[key] = [device]
                output.append(groups[key])
            continue
        if kind in KEPT_ELEMENTS:
            check_kept(number, stripped)
            before["element " + kind] += 1
            after["element " + kind] += 1
            output.append(lines)
            continue
        raise NetlistError(f"line {number}: unknown element: {joined!r}")

    if not before:
        raise NetlistError("no device in the netlist")

    # each group stands where its first member stood
    lines = []
    for item in output:
        if isinstance(item[0], str):
            lines.extend(item)
            continue
        model = item[0].model.lower()
        multiplier = sum(device.multiplier for device in item)
        after[model] += 1
        total_after[model] += multiplier
        if len(item) == 1:
            lines.extend(item[0].lines)
        else:
            lines.append(item[0].merged_line(multiplier))

    for model, count in total_before.items():
        if abs(total_after[model] - count) > 1e-9 * count:
            raise NetlistError(f"{model}: {count:g} devices before and {total_after[model]:g} after")
    counts = {model: (before[model], after[model]) for model in before}
    return "\n".join(lines) + "\n", counts


def count_table(counts):
    rows = [f"{'model':<16} {'before':>7} {'after':>7}"]
    for model in sorted(counts):
        first, second = counts[model]
        rows.append(f"{model:<16} {first:>7} {second:>7}")
    first = sum(value[0] for value in counts.values())
    second = sum(value[1] for value in counts.values())
    rows.append(f"{'total':<16} {first:>7} {second:>7}")
    return "\n".join(rows)


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=pathlib.Path, help="extracted netlist")
    parser.add_argument("output", type=pathlib.Path, help="merged netlist to write")
    args = parser.parse_args(argv)

    try:
        text = args.netlist.read_text()
        merged, counts = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {args.netlist}: {error}", file=sys.stderr)
        return 1

    header = f"* {args.netlist.name} with parallel devices merged, written by scripts/merge_fingers.py\n"
    args.output.parent.mkdir(parents=True, exist_ok=True)
    partial = args.output.with_name(args.output.name + ".part")
    partial.write_text(header + merged)
    partial.replace(args.output)
    print(f"merge_fingers: {args.netlist} -> {args.output}")
    print(count_table(counts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
