"""Merges the parallel fingers of a flat Magic netlist into one instance each, with m set to their count.

Magic extracts every finger of a multi-finger transistor as its own device. Fingers in parallel (same model, same
nets, same w and l, drain and source in either order) become one instance whose areas and perimeters are the
fingers' mean, so that m times them is the drawn total. Other lines are kept as they are.
"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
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


def merge(text, name=None):
    lines = logical_lines(text)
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
