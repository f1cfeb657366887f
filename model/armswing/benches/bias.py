"""Bias output currents into their consumers' diodes, vmid, vvar, start-up and enable settling."""

import math
import sys

import numpy as np

from armswing import spice

ENABLE_AT = 100e-9
TOLERANCE = 0.02

FIGURES = ("itail_ua", "ishift_ua", "ibuf_ua", "ipre_ua", "iref_ua", "ipk_ua", "vmid_v", "vvar_v",
           "vmid_ratio", "idd_ua", "idd_off_ua", "source_reg_pct", "itail_reg_pct")
# ramp record column, operating-point figure and its scale to the column's unit
OUTPUTS = (("i(vstail)", "itail_ua", 1e-6), ("i(vsshift)", "ishift_ua", 1e-6), ("i(vsbuf)", "ibuf_ua", 1e-6),
           ("i(vspre)", "ipre_ua", 1e-6), ("i(vsref)", "iref_ua", 1e-6), ("i(vspk)", "ipk_ua", 1e-6),
           ("v(smid)", "vmid_v", 1.0), ("v(svar)", "vvar_v", 1.0))
RAMPS = ("bias_ramp_fast.txt", "bias_ramp_slow.txt")
SETTLED = 200e-9


def collect(text):
    """The bench figures from a bias log, in FIGURES order; fails on a missing or unreadable one."""
    found = spice.figures(text)
    missing = [name for name in FIGURES if name not in found or not math.isfinite(found[name])]
    if missing:
        raise spice.SimulationError(f"bias log lacks {', '.join(missing)}")
    return {name: found[name] for name in FIGURES}


def startup_error(paths, nominal):
    """Largest deviation (%) of any output at the end of any ramp record from its operating-point value.

    The end value is the mean over the last SETTLED seconds, which must hold 10 points or more.
    """
    worst = None
    for path in paths:
        try:
            data = spice.table(path)
        except ValueError as error:
            raise spice.SimulationError(f"{path} is not a numeric table: {error}") from None
        if "time" not in data or any(column not in data for column, _, _ in OUTPUTS):
            raise spice.SimulationError(f"{path} does not hold time and the eight bias outputs")
        time = data["time"]
        if time.size < 20 or np.any(np.diff(time) <= 0):
            raise spice.SimulationError(f"{path} holds no rising time record")
        last = time >= time[-1] - SETTLED
        if np.count_nonzero(last) < 10:
            raise spice.SimulationError(f"{path} has too few points in its last {SETTLED * 1e9:g} ns")
        for column, name, scale in OUTPUTS:
            expected = nominal[name] * scale
            ended = data[column][last]
            if not (np.all(np.isfinite(ended)) and np.isfinite(expected)) or expected == 0:
                raise spice.SimulationError(f"{path}: {column} or its operating point is not a finite value")
            error = 100 * abs(ended.mean() - expected) / abs(expected)
            worst = error if worst is None else max(worst, error)
    if worst is None:
        raise spice.SimulationError("no ramp record was given")
    return float(worst)


def settling_time(t, v, start, tolerance=TOLERANCE):
    """Time from start until v last leaves a band of +-tolerance (relative) about its final value.

    The final value is the mean of the last tenth of the record, which must itself lie inside the band.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 20 or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise spice.SimulationError("settling needs equal, finite records of 20 points or more in rising time")
    if not t[0] <= start < t[-1]:
        raise spice.SimulationError(f"the start {start:g} s lies outside the record")
    tail = v[-max(2, t.size // 10):]
    final = tail.mean()
    band = tolerance * abs(final)
    if final == 0 or np.any(abs(tail - final) > band):
        raise spice.SimulationError("the record ends before it settles")
    outside = np.flatnonzero((abs(v - final) > band) & (t >= start))
    if outside.size == 0:
        return 0.0
    return t[min(outside[-1] + 1, t.size - 1)] - start


def enable_settling(path):
    """Slowest settling (ns) of the output currents, vmid and vvar after bias_en rises."""
    data = spice.table(path)
    names = [name for name in data if name != "time"]
    if "time" not in data or len(names) != 8:
        raise spice.SimulationError(f"{path} does not hold time and the eight bias outputs")
    return 1e9 * max(settling_time(data["time"], data[name], ENABLE_AT) for name in names)


def main():
    try:
        text = spice.run("bias output currents", spice.deck("bias"), "bias", minutes=10)
        found = collect(text)
        found["startup_error_pct"] = startup_error([spice.folder() / name for name in RAMPS], found)
        found["enable_settle_ns"] = enable_settling(spice.folder() / "bias_enable.txt")
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in found.items():
        spice.say(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
