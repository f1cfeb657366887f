"""Merges the parallel fingers and the series resistor segments of a flat Magic netlist.

Magic extracts every finger of a multi-finger transistor as its own device. Fingers in parallel (same model, same
nets, same w and l, drain and source in either order) become one instance whose areas and perimeters are the
fingers' mean, so that m times them is the drawn total. Resistor segments joined end to end at a net that nothing
else touches become one resistor of their summed length, as the schematic draws them. The segments' inner nets
otherwise hold only wiring capacitance, and ngspice's operating point can run away on them at ff_cold. Each
capacitor on an inner net moves to the nearer end of its resistor. Other lines are kept as they are.
"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
RESISTOR = re.compile(r"sky130_fd_pr__res_\w+$")
GEOMETRY = ("ad", "pd", "as", "ps")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f)?$", re.IGNORECASE)


class MergeError(Exception):
    pass


def number(text):
    found = NUMBER.match(text)
    if not found:
        raise MergeError(f"unread number {text!r}")
    return float(found.group(1)) * SUFFIX.get((found.group(2) or "").lower(), 1.0)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise MergeError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def parameters(words, line):
    values = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not value:
            raise MergeError(f"unread parameter {word!r} in: {line}")
        values[key.lower()] = value
    return values


def transistor(line):
    """(key, nets, model, parameters) of a transistor line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or not MOS.match(words[5]):
        return None
    drain, gate, source, body = words[1:5]
    values = parameters(words[6:], line)
    for key in ("w", "l") + GEOMETRY:
        if key not in values:
            raise MergeError(f"transistor without {key}: {line}")
        number(values[key])
    if "m" in values or "mult" in values:
        raise MergeError(f"transistor already multiplied: {line}")
    if source < drain:
        drain, source = source, drain
        values["ad"], values["as"] = values["as"], values["ad"]
        values["pd"], values["ps"] = values["ps"], values["pd"]
    key = (words[5], drain, gate, source, body, values["w"], values["l"])
    return key, (drain, gate, source, body), words[5], values


def resistor(line):
    """(ends, body, model, parameters) of a resistor line, or None for any other line."""
    words = line.split()
    if len(words) < 5 or not words[0].upper().startswith("X") or not RESISTOR.match(words[4]):
        return None
    values = parameters(words[5:], line)
    if "l" not in values:
        raise MergeError(f"resistor without l: {line}")
    number(values["l"])
    return [words[1], words[2]], words[3], words[4], values


def series(lines, ports):
    """Lines with each chain of resistor segments replaced by one resistor."""
    found = {index: resistor(line) for index, line in enumerate(lines)}
    found = {index: item for index, item in found.items() if item is not None}
    touched = {}
    for index, line in enumerate(lines):
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        nets = found[index][0] if index in found else words[1:]
        for net in nets:
            touched.setdefault(net, []).append(index)
    for index, (ends, body, model, values) in found.items():
        touched.setdefault(body, []).append(-1)

    def kind(index):
        ends, body, model, values = found[index]
        return body, model, {key: value for key, value in values.items() if key != "l"}

    inner = {net for net, users in touched.items()
             if net not in ports and len(users) == 2 and users[0] != users[1]
             and all(user in found for user in users) and kind(users[0]) == kind(users[1])}
    if not inner:
        return lines
    chained, replaced, moved = set(), {}, {}
    for start in sorted(found):
        ends = found[start][0]
        if start in chained or all(net in inner for net in ends):
            continue
        if not any(net in inner for net in ends):
            continue
        first = ends[0] if ends[1] in inner else ends[1]
        chain, nodes, net, index = [start], [], ends[1] if ends[0] == first else ends[0], start
        while net in inner:
            nodes.append(net)
            index = next(user for user in touched[net] if user != index)
            chain.append(index)
            other = found[index][0]
            net = other[1] if other[0] == net else other[0]
        lengths = [number(found[index][3]["l"]) for index in chain]
        total, position = sum(lengths), 0.0
        for node, length in zip(nodes, lengths):
            position += length
            moved[node] = first if position <= total / 2 else net
        body, model, values = found[start][1], found[start][2], dict(found[start][3])
        values["l"] = f"{total:.10g}"
        replaced[start] = f"XR{start} {first} {net} {body} {model} " + " ".join(f"{key}={value}" for key, value in values.items())
        chained.update(chain)
    if any(user not in chained for net in inner for user in touched[net]):
        raise MergeError("a resistor chain closes on itself")
    out = []
    for index, line in enumerate(lines):
        if index in chained:
            if index in replaced:
                out.append(replaced[index])
            continue
        words = line.split()
        if words and words[0].upper().startswith("C") and len(words) >= 4 and any(net in moved for net in words[1:3]):
            a, b = (moved.get(net, net) for net in words[1:3])
            if a == b:
                continue
            line = " ".join([words[0], a, b] + words[3:])
        out.append(line)
    return out


def merge(text, name=None):
    lines = logical_lines(text)
    ports = set()
    for line in lines:
        if line.lower().startswith(".subckt"):
            ports.update(line.split()[2:])
    lines = series(lines, ports)
    groups = OrderedDict()
    out = []
    for line in lines:
        if line.lower().startswith(".subckt") and name:
            words = line.split()
            line = " ".join([words[0], name] + words[2:])
        found = transistor(line)
        if found is None:
            out.append(line)
            continue
        key, nets, model, values = found
        if key not in groups:
            groups[key] = (len(out), nets, model, [])
            out.append(None)
        groups[key][3].append(values)
    for index, nets, model, fingers in groups.values():
        count = len(fingers)
        mean = {key: sum(number(f[key]) for f in fingers) / count for key in GEOMETRY}
        first = fingers[0]
        out[index] = (f"XM{index} {' '.join(nets)} {model} w={first['w']} l={first['l']} "
                      + " ".join(f"{key}={mean[key]:.10g}" for key in GEOMETRY) + f" m={count}")
    if not groups:
        raise MergeError("the netlist holds no transistor")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--name", help="name of the subcircuit written")
    arguments = parser.parse_args(argv)
    try:
        text = merge(Path(arguments.source).read_text(), arguments.name)
    except (OSError, MergeError, ValueError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    Path(arguments.target).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
