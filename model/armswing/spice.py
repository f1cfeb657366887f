"""ngspice runs for the command benches, from the header and netlist that signoff gives."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                   r"no such vector|no such command|unable to open|undefined parameter|could not find a valid modelname|"
                   r"is not a valid \w+ instance line|too (few|many) parameters for subcircuit|"
                   r"transient op started", re.I)
KEY = re.compile(r"\{\s*([A-Za-z_]\w*)\s*\}")


class SimulationError(RuntimeError):
    pass


def _given(variable):
    path = os.environ.get(variable)
    if not path:
        raise SimulationError(f"${variable} is not set: run the bench through 'signoff sim'")
    return Path(path).read_text()


def header():
    return _given("SIGNOFF_HEADER")


def netlist():
    return _given("SIGNOFF_NETLIST")


def vdd():
    given = os.environ.get("SIGNOFF_VDD")
    if not given:
        raise SimulationError("$SIGNOFF_VDD is not set: run the bench through 'signoff sim'")
    try:
        volts = float(given)
    except ValueError:
        raise SimulationError(f"$SIGNOFF_VDD is {given!r}, not a number") from None
    if not 0 < volts < 5:
        raise SimulationError(f"$SIGNOFF_VDD is {given}, not a supply voltage")
    return volts


def corner():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def folder():
    place = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs"))
    place.mkdir(parents=True, exist_ok=True)
    return place


def level(name):
    """A hand-written level above the leaf cells, from spice/."""
    return (ROOT / "spice" / f"{name}.spice").read_text()


def _parameter_names(text):
    """Names that .param lines define, each with its own value."""
    text = re.sub(r"\n\+", " ", text)
    names = {}
    for line in text.splitlines():
        if re.match(r"\s*\.param\b", line, re.I):
            for name, value in re.findall(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}+|\S+)", line[line.lower().index(".param") + 6:]):
                names[name.lower()] = value
    return names


def deck(name, parameters=None):
    """A bench deck from benches/ with {key} fields filled in. Its title line becomes a comment, since run() writes the title.

    A {name} left after filling must be a .param of the deck or of the corner header; anything else raises.
    """
    parameters = parameters or {}
    text = "* " + (ROOT / "benches" / f"{name}.sp").read_text()
    for key, value in parameters.items():
        text = text.replace("{%s}" % key, str(value))

    # ngspice fills braces from .param outside .control only, so a plain key left inside it is unfilled
    known = _parameter_names(text)
    given_by_corner = {"vdd"}
    if os.environ.get("SIGNOFF_HEADER"):
        given_by_corner |= set(_parameter_names(header()))
    unfilled = []
    control = False
    for line in text.splitlines():
        stripped = line.strip().lower()
        if stripped.startswith(".control"):
            control = True
        elif stripped.startswith(".endc"):
            control = False
        if stripped.startswith("*"):
            continue
        for key in KEY.findall(line):
            lower = key.lower()
            defined = lower in known and KEY.sub(r"\1", known[lower]).lower() != lower
            if (control or not (defined or lower in given_by_corner)) and key not in unfilled:
                unfilled.append(key)
    if unfilled:
        raise SimulationError(f"benches/{name}.sp: no value given for {', '.join('{%s}' % key for key in unfilled)}")
    return text


def error_lines(text):
    """Lines of an ngspice log that show a failed or voided run."""
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def run(title, body, name, minutes=30):
    """Run one ngspice process on header, netlist and body; return its log. Any error raises."""
    place = folder()
    path = place / f"{name}.sp"
    path.write_text(f"* {title}\n{header()}\n{netlist()}\n{body}\n.end\n")
    log = place / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=place, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran over {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    found = error_lines(text)
    if done.returncode != 0 or found:
        reason = ", ".join(([f"exit code {done.returncode}"] if done.returncode else []) + [repr(line) for line in found[:1]])
        raise SimulationError(f"{name}: ngspice failed ({reason}); see {log}")
    return text


def table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.size == 0 or data.shape[1] != len(names):
        raise SimulationError(f"{path} holds no table of {len(names)} columns")
    return {key: data[:, index] for index, key in enumerate(names)}


def figures(text):
    """name = value lines printed by ngspice's print and meas, as floats."""
    found = {}
    for key, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\b", text):
        found[key.lower()] = float(value)
    return found


def say(name, value):
    """A figure line for signoff."""
    print(f"{name} = {value:.6g}", flush=True)
