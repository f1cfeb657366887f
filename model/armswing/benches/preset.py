"""vmid, the bias currents and vcp along the controller's preset, from a cold start and from both ends of vctrl."""

import math
import sys

import numpy as np

from armswing import spice

CLOCK = 12.8e-9
BIAS_CYCLES = 64
START_CYCLES = 128
SETTLE_CYCLES = 16
ENABLE_AT = 20e-9
PRESET_AT = 100e-9
RANGE_MARGIN = 0.35
STEP = 2e-9
LOAD = 40e-6
VCP_BAND = 10e-3

# amplitude reads after bias_en, at the end of the direct start and of the coupled check, and the amp_sel of each
READS = {"direct": (BIAS_CYCLES + START_CYCLES) * CLOCK, "coupled": (BIAS_CYCLES + 2 * START_CYCLES) * CLOCK}
SELECTION = {"direct": 0, "coupled": 1}
# the search's first count after preset rises, and after bias_en at a cold start (one S_PRESET cycle between)
FIRST_COUNT = SETTLE_CYCLES * CLOCK
COLD_COUNT = READS["coupled"] + (1 + SETTLE_CYCLES) * CLOCK
# at a cold start vmid is judged from the end of S_BIAS, when the oscillator is enabled
COLD_FROM = BIAS_CYCLES * CLOCK

CASES = ("low", "high", "cold")
COLUMNS = ("time", "v(vmid)", "v(vvar)", "i(vmref)", "i(vmpk)", "v(vcp)", "v(xlf.r1c)", "v(vctrl)")

# probe amplitudes of each amp_sel, either side of its threshold, and the read after pk_clr as the controller has it
AMPLITUDES = {0: (0.3, 0.55), 1: (0.35, 0.65)}
TANK_COMMON = 0.9
PROBE_STEP = 8e-12
# the largest step sits just under the print step, since ngspice stalled on the run's last step when they were equal
PROBE_LARGEST = 7.9e-12
CLEAR = 20e-9
PROBE_FROM = 95e-9
PROBE_STOP = 100e-9
PROBE_END = 100.5e-9


def record(path):
    """A preset run's table by column; fails unless it holds every column in rising time with finite values."""
    try:
        data = spice.table(path)
    except ValueError as error:
        raise spice.SimulationError(f"{path} is not a numeric table: {error}") from None
    missing = [name for name in COLUMNS if name not in data]
    if missing:
        raise spice.SimulationError(f"{path} lacks {', '.join(missing)}")
    time = data["time"]
    if time.size < 20 or np.any(np.diff(time) <= 0):
        raise spice.SimulationError(f"{path} holds no rising time record")
    if not all(np.all(np.isfinite(data[name])) for name in COLUMNS):
        raise spice.SimulationError(f"{path} holds a value that is not finite")
    return data


def at(data, column, time):
    """A column's value at a time inside the record, interpolated."""
    t = data["time"]
    if not t[0] <= time <= t[-1]:
        raise spice.SimulationError(f"{time * 1e9:.1f} ns lies outside the record, "
                                    f"{t[0] * 1e9:.1f} to {t[-1] * 1e9:.1f} ns")
    return float(np.interp(time, t, data[column]))


def deviation(data, column, settled, start, stop):
    """The value farthest from settled between start and stop, as a signed share of settled."""
    if not math.isfinite(settled) or settled == 0:
        raise spice.SimulationError(f"the settled {column} is {settled!r}")
    t = data["time"]
    inside = (t > start) & (t < stop)
    if np.count_nonzero(inside) < 5:
        raise spice.SimulationError(f"the record holds too few points from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    values = np.concatenate(([at(data, column, start)], data[column][inside], [at(data, column, stop)]))
    worst = values[np.argmax(np.abs(values - settled))]
    return float((worst - settled) / settled)


def settling(data, target, start, band=VCP_BAND):
    """Time from start until vcp stays within band of target; None when the record ends outside the band."""
    t, error = data["time"], np.abs(data["v(vcp)"] - target)
    if error[-1] > band:
        return None
    outside = np.flatnonzero((error > band) & (t >= start))
    if outside.size == 0:
        return 0.0
    return float(t[outside[-1] + 1] - start)


def window(case):
    """Span of a case over which vmid must hold, ending at the search's first count."""
    if case == "cold":
        return ENABLE_AT + COLD_FROM, ENABLE_AT + COLD_COUNT
    return PRESET_AT, PRESET_AT + FIRST_COUNT


def figures(records):
    """Bench figures from the low, high and cold records; the settled values are the low case's before preset."""
    if set(records) != set(CASES):
        raise spice.SimulationError(f"the preset runs are {', '.join(CASES)}, not {', '.join(sorted(records))}")
    settled = {column: float(records["low"][column][0]) for column in ("v(vmid)", "v(vvar)", "i(vmref)", "i(vmpk)")}
    if not all(value > 0 for value in settled.values()):
        raise spice.SimulationError("vmid, vvar, iref and ipk must be positive once settled")
    vmid = settled["v(vmid)"]
    found = {"vmid_v": vmid, "iref_ua": 1e6 * settled["i(vmref)"], "ipk_ua": 1e6 * settled["i(vmpk)"]}

    worst = {"vmid": 0.0, "vvar": 0.0, "vcp": 0.0}
    for case in CASES:
        data = records[case]
        start, count = window(case)
        shares = {name: deviation(data, f"v({name})", settled[f"v({name})"], start, count) for name in ("vmid", "vvar")}
        error = at(data, "v(vcp)", count) - vmid
        found[f"vmid_dev_{case}_pct"] = 100 * shares["vmid"]
        found[f"vvar_dev_{case}_pct"] = 100 * shares["vvar"]
        found[f"vcp_error_{case}_mv"] = 1e3 * error
        found[f"c1_error_{case}_mv"] = 1e3 * (at(data, "v(xlf.r1c)", count) - vmid)
        if case != "cold":
            took = settling(data, vmid, start)
            if took is not None:
                found[f"vcp_settle_{case}_ns"] = 1e9 * took
        worst = {"vmid": max(worst["vmid"], abs(shares["vmid"])), "vvar": max(worst["vvar"], abs(shares["vvar"])),
                 "vcp": max(worst["vcp"], abs(error))}
    found["vmid_dev_pct"] = 100 * worst["vmid"]
    found["vvar_dev_pct"] = 100 * worst["vvar"]
    found["vcp_error_mv"] = 1e3 * worst["vcp"]

    cold = records["cold"]
    for name, time in READS.items():
        found[f"vmid_{name}_pct"] = 100 * at(cold, "v(vmid)", ENABLE_AT + time) / vmid
        found[f"iref_{name}_pct"] = 100 * at(cold, "i(vmref)", ENABLE_AT + time) / settled["i(vmref)"]
        found[f"ipk_{name}_pct"] = 100 * at(cold, "i(vmpk)", ENABLE_AT + time) / settled["i(vmpk)"]
    return found


def resistance(text):
    """The preset path's resistance (ohm) from the log of the loaded operating points."""
    found = spice.figures(text)
    if "preset_ohm" not in found:
        raise spice.SimulationError("the preset log lacks preset_ohm")
    if not 0 < found["preset_ohm"] < 1e6:
        raise spice.SimulationError(f"the preset path's resistance is {found['preset_ohm']:g} ohm")
    return found["preset_ohm"]


def probes(currents):
    """Detector lines for each (name, amp_sel, ipk in A) at both of its amplitudes, and the measures that read them."""
    lines, reads = [], []
    for index, (name, amp_sel, ipk) in enumerate(currents):
        if amp_sel not in AMPLITUDES or not ipk > 0:
            raise ValueError(f"a probe needs amp_sel 0 or 1 and a positive ipk, not {amp_sel!r} and {ipk!r}")
        for step, amplitude in enumerate(AMPLITUDES[amp_sel]):
            k = f"{index}_{step}"
            lines += [f"vtp{k} sp{k} 0 dc {TANK_COMMON} sin({TANK_COMMON} {amplitude / 2:.6g} 5e9 0 0 0)",
                      f"vtn{k} sn{k} 0 dc {TANK_COMMON} sin({TANK_COMMON} {amplitude / 2:.6g} 5e9 0 0 180)",
                      f"rtp{k} sp{k} tp{k} 150", f"rtn{k} sn{k} tn{k} 150",
                      f"vsel{k} sel{k} 0 {{{amp_sel}*vdd}}", f"iipk{k} vdd ipk{k} {ipk:.6g}",
                      f"xdet{k} tp{k} tn{k} ipk{k} mid{k} sel{k} clear ok{k} vdd 0 peakdet",
                      f"vmid{k} mid{k} 0 {TANK_COMMON}", f"cok{k} ok{k} 0 10f"]
            reads += [f"let input{k} = v(xdet{k}.lcmp) - v(xdet{k}.lr)",
                      f"meas tran d_{name}_sel{amp_sel}_{step} avg input{k} from={PROBE_FROM:g} to={PROBE_STOP:g}"]
    return "\n".join(lines), "\n".join(reads)


def crossing(differences, amplitudes):
    """Amplitude at which the comparator input difference crosses zero, linear between two reads that bracket it."""
    differences = np.asarray(differences, float)
    if differences.shape != (2,) or len(amplitudes) != 2 or not np.all(np.isfinite(differences)):
        raise spice.SimulationError("a threshold needs one finite comparator read at each of two amplitudes")
    low, high = differences
    if not low < 0 < high:
        raise spice.SimulationError(f"the threshold lies outside {amplitudes[0]:g} to {amplitudes[1]:g} V "
                                    f"(comparator reads {low * 1e3:.1f} and {high * 1e3:.1f} mV)")
    return float(amplitudes[0] + (amplitudes[1] - amplitudes[0]) * -low / (high - low))


def thresholds(text, names):
    """Assert amplitude (V) of each (name, amp_sel) from the probe log."""
    found = spice.figures(text)
    result = {}
    for name, amp_sel in names:
        keys = [f"d_{name}_sel{amp_sel}_{step}" for step in range(2)]
        missing = [key for key in keys if key not in found]
        if missing:
            raise spice.SimulationError(f"the probe log lacks {', '.join(missing)}")
        result[f"threshold_{name}_sel{amp_sel}_v"] = crossing([found[key] for key in keys], AMPLITUDES[amp_sel])
    return result


def transient():
    """The three preset runs and the loaded operating points; their records by case and the log."""
    supply = spice.vdd()
    parameters = {"enable_at": ENABLE_AT, "preset_at": PRESET_AT, "supply": supply, "low": RANGE_MARGIN,
                  "high": supply - RANGE_MARGIN, "recal_stop": PRESET_AT + FIRST_COUNT + 20e-9,
                  "cold_stop": ENABLE_AT + COLD_COUNT + 20e-9, "step": STEP, "load": LOAD}
    text = spice.run("preset along the controller timeline", spice.deck("preset", parameters), "preset", minutes=3)
    return {case: record(spice.folder() / f"preset_{case}.txt") for case in CASES}, text


def path_resistance():
    """Resistance (ohm) of the preset path at this corner, for the time-stepped model's block set."""
    return resistance(transient()[1])


def main():
    try:
        records, text = transient()
        found = figures(records)
        found["preset_ohm"] = resistance(text)

        currents = [("settled", selection, 1e-6 * found["ipk_ua"]) for selection in (0, 1)]
        currents += [(name, SELECTION[name], at(records["cold"], "i(vmpk)", ENABLE_AT + time))
                     for name, time in READS.items()]
        lines, reads = probes(currents)
        parameters = {"probes": lines, "reads": reads, "step": PROBE_STEP, "largest": PROBE_LARGEST,
                      "stop": PROBE_END, "clear": CLEAR}
        probe_log = spice.run("preset threshold probes", spice.deck("preset_threshold", parameters),
                              "preset_threshold", minutes=3)
        found.update(thresholds(probe_log, [(name, selection) for name, selection, _ in currents]))
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in found.items():
        spice.say(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
