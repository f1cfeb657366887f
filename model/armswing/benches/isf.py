"""Phase-noise estimate of the oscillator from charge kicks and .noise at the bias points of one cycle."""

import argparse
import datetime
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from .. import isf as theory
from .. import measure, spice

TARGET = 5.0e9
OFFSET = 1e6
OFFSETS = np.logspace(4, 8, 41)
REPORTED = (1e4, 1e5, 1e6)
PROBE_BANDS = range(8)
PROBE_STOP = 10e-9
SETTLE = 15e-9
SPACING = 11
RECOVERY = 7
# the lock point sits within a few MHz of TARGET, so the unkicked run is sized for a carrier 3% below it
SLOWEST = 4.85e9
KICK_SHARE = 0.02
KICK_RISE = 2e-12
PUSH = 100e-6
STEP = 4e-12
BIAS_POINTS = 6
LOW_FREQUENCIES = np.logspace(3, 8, 11)
FEED = 1e4
SHORT = 1e-12
WAVES = ["v(tank_p)", "v(tank_n)", "v(xcore.gate_p)", "v(xcore.gate_n)", "v(xcore.vb)", "v(xcore.psrc)", "i(vddcore)"]
FORCED = {"tank_p": "vftp", "tank_n": "vftn", "xcore.gate_p": "vfgp", "xcore.gate_n": "vfgn", "xcore.vb": "vfvb",
          "xcore.psrc": "vfps"}

STARTUP = "0 0 100p 0 120p 0.5m 300p 0.5m 320p 0"

# The tank nets and the tail node are held by sources. The gates and vb are held through an inductor that is a
# short or, at 10 kH, open at every frequency of interest while it keeps the bias point.
FIXTURES = """
vnin nin 0 dc 0 ac 1
rnin nin 0 1k
vftp tank_p 0 dc 0
vftn tank_n 0 dc 0
vfgp fgp 0 dc 0
lfgp fgp xcore.gate_p 1e-12
vfgn fgn 0 dc 0
lfgn fgn xcore.gate_n 1e-12
vfvb fvb 0 dc 0
lfvb fvb xcore.vb 1e-12
vfps xcore.psrc 0 dc 0
hsp sp 0 vftp 1
hsn sn 0 vftn 1
hst st 0 vfps 1
"""

# noise runs by the holding inductors left open, and the largest share by which freeing a net may lower the tank
# noise through its loading
INDUCTORS = ("lfgp", "lfgn", "lfvb")
CONFIGURATIONS = {"held": (), "gates": ("lfgp", "lfgn"), "vb": INDUCTORS}
FREED_LOADING = 0.05


def coil_inductance():
    text = spice.level("coil")
    found = re.search(r"(?im)^\s*lseries\s+\S+\s+\S+\s+([\d.]+(?:e[-+]?\d+)?)\s*([a-z]*)", text)
    if not found:
        raise spice.SimulationError("the coil model holds no lseries line")
    scale = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
    unit = found[2][:1].lower()
    if unit not in scale:
        raise spice.SimulationError(f"the coil inductance unit {found[2]!r} is not read here")
    return float(found[1]) * scale[unit]


def _body(band, vctrl, mode, runs, kicks=STARTUP, fixtures="", solver="klu"):
    vdd = spice.vdd()
    bits = {f"band{bit}": ((band >> bit) & 1) * vdd for bit in range(3)}
    fields = dict(bits, vdd=vdd, vctrl=f"{vctrl:.6g}", mode=mode * vdd, kicks=kicks, runs=runs, fixtures=fixtures,
                  solver=solver)
    return spice.level("coil") + "\n" + spice.deck("isf", fields)


def _settled(data, start, stop):
    time, plus, minus = data["time"], data["v(tank_p)"], data["v(tank_n)"]
    frequency = measure.differential_frequency(time, plus, minus, start=start, stop=stop)
    amplitude = measure.amplitude(time, plus - minus, start=start, stop=stop)
    return frequency, amplitude


def probe(points, name):
    """Frequency and differential amplitude at (band, vctrl, mode) points, short runs in one process."""
    if not points:
        raise spice.SimulationError("nothing to probe")
    lines = ["save v(tank_p) v(tank_n)"]
    for index, (band, vctrl, mode) in enumerate(points):
        lines += [f"alter vband{bit} dc = {((band >> bit) & 1) * spice.vdd()}" for bit in range(3)]
        lines += [f"alter vmode dc = {mode * spice.vdd()}", f"alter vcp dc = {vctrl:.6g}"]
        lines += [f"tran {STEP:g} {PROBE_STOP:g} 0 {STEP:g}", f"wrdata {name}_{index}.dat v(tank_p) v(tank_n)",
                  "destroy all"]
    spice.run(f"oscillator probe, {name}", _body(*points[0], "\n".join(lines)), name, minutes=10)
    return [_settled(spice.table(spice.folder() / f"{name}_{index}.dat"), PROBE_STOP / 2, PROBE_STOP)
            for index in range(len(points))]


def nearest_centres(read, target, bands=PROBE_BANDS):
    """vmid frequencies of the two adjacent bands that bracket target, found by bisection; read(bands, name) gives
    them.

    The bands rise in frequency with their code, and every pair read is checked for it, so a band plan that folds
    fails here rather than choosing a band that is not the nearest.
    """
    bands = list(bands)
    found = {}

    def known(pair, name):
        missing = [band for band in pair if band not in found]
        if missing:
            found.update(zip(missing, read(missing, name)))
        if not found[pair[0]] < found[pair[1]]:
            raise spice.SimulationError(f"band {pair[1]} does not lie above band {pair[0]} at vmid")

    low, high, step = 0, len(bands) - 1, 0
    while high - low > 1:
        middle = (low + high) // 2
        known([bands[middle], bands[middle + 1]], f"isf_bands_{step}")
        step += 1
        if found[bands[middle + 1]] <= target:
            low = middle + 1
        elif found[bands[middle]] >= target:
            high = middle
        else:
            low, high = middle, middle + 1
    known([bands[low], bands[high]], f"isf_bands_{step}")
    return {band: found[band] for band in (bands[low], bands[high])}


def lock_point(target=TARGET):
    """Band whose vmid frequency is nearest the target, and the vctrl that gives the target in it."""
    vmid = spice.vdd() / 2
    low, high = 0.35, spice.vdd() - 0.35
    centres = nearest_centres(lambda bands, name: [f for f, _ in probe([(b, vmid, 1) for b in bands], name)], target)
    band = min(centres, key=lambda key: abs(centres[key] - target))
    toward = 1 if centres[band] < target else -1
    tried = [vmid + toward * 0.15, vmid + toward * 0.3]
    found = [f for f, _ in probe([(band, v, 1) for v in tried], "isf_vctrl")]
    vctrl = np.array([vmid] + tried)
    frequency = np.array([centres[band]] + found)
    order = np.argsort(frequency)
    if np.any(np.diff(frequency[order]) <= 0):
        raise spice.SimulationError(f"band {band} does not tune monotonically near vmid")
    if frequency[order][0] <= target <= frequency[order][-1]:
        chosen = float(np.interp(target, frequency[order], vctrl[order]))
    else:
        slope = (frequency[2] - frequency[1]) / (vctrl[2] - vctrl[1])
        chosen = float(vctrl[2] + (target - frequency[2]) / slope)
    if not low <= chosen <= high:
        raise spice.SimulationError(f"band {band} reaches {target / 1e9:g} GHz only at vctrl {chosen:.3f} V, "
                                    f"outside {low:.2f} to {high:.2f} V")
    return band, chosen


def kick_times(crossings, start, count=theory.MINIMUM_KICKS):
    """Kicks at phases k / count of the cycles that begin every SPACING cycles after start, placed on the unkicked run.

    Each kick lands at its intended phase to within the advance of the kicks before it, because the signs alternate.
    """
    crossings = np.asarray(crossings, float)
    first = int(np.searchsorted(crossings, start))
    cycles = first + SPACING * np.arange(count)
    if cycles[-1] + SPACING + 2 >= crossings.size:
        raise theory.IsfError("the unkicked run is too short for the kicks")
    share = np.arange(count) / count
    return crossings[cycles] + share * (crossings[cycles + 1] - crossings[cycles])


def kick_charges(charge, count=theory.MINIMUM_KICKS):
    """Kicks alternate in sign so that the tank common mode and the slow nodes behind it take no net charge."""
    return charge * (1 - 2 * (np.arange(count) % 2))


def _pwl(times, charges):
    points = [STARTUP]
    for centre, charge in zip(times, charges):
        peak = charge / KICK_RISE
        points += [f"{centre - KICK_RISE:.6e} 0", f"{centre:.6e} {peak:.6e}", f"{centre + KICK_RISE:.6e} 0"]
    return " ".join(points)


def kick_run(band, vctrl, mode, name):
    """The unkicked run and the pushing run, then the kicked run with its kicks placed on the unkicked crossings."""
    stop = SETTLE + (SPACING * (theory.MINIMUM_KICKS + 1) + 3) / SLOWEST
    waves = " ".join(WAVES)
    lines = [f"save {waves}", f"tran {STEP:g} {stop:g} 0 {STEP:g}", f"wrdata {name}_reference.dat {waves}",
             "destroy all", f"alter ipush dc = {PUSH}", "save v(tank_p) v(tank_n)",
             f"tran {STEP:g} {SETTLE:g} 0 {STEP:g}", f"wrdata {name}_push.dat v(tank_p) v(tank_n)"]
    spice.run(f"oscillator without kicks, {name}", _body(band, vctrl, mode, "\n".join(lines)), f"{name}_reference",
              minutes=15)
    reference = spice.table(spice.folder() / f"{name}_reference.dat")
    pushed = spice.table(spice.folder() / f"{name}_push.dat")
    window = (SETTLE - 10e-9, SETTLE - 1e-9)
    frequency, amplitude = _settled(reference, *window)
    f_pushed, _ = _settled(pushed, *window)
    time = reference["time"]
    unkicked = measure.crossings(time, reference["v(tank_p)"] - reference["v(tank_n)"], 0.0)
    power = measure.supply_power(time, reference["i(vddcore)"], spice.vdd(), *window)

    q_max = theory.tank_charge(frequency, coil_inductance(), amplitude)
    charges = kick_charges(KICK_SHARE * q_max)
    times = kick_times(unkicked, SETTLE)
    end = unkicked[np.searchsorted(unkicked, times[-1]) + SPACING + 1]
    lines = ["save v(tank_p) v(tank_n)", f"tran {STEP:g} {end:g} 0 {STEP:g}", f"wrdata {name}.dat v(tank_p) v(tank_n)"]
    spice.run(f"oscillator kicks, {name}", _body(band, vctrl, mode, "\n".join(lines), _pwl(times, charges)), name,
              minutes=15)
    data = spice.table(spice.folder() / f"{name}.dat")
    crossings = measure.crossings(data["time"], data["v(tank_p)"] - data["v(tank_n)"], 0.0)
    return {"crossings": crossings, "reference": unkicked, "kicks": times, "charges": charges, "data": reference,
            "frequency": frequency, "amplitude": amplitude, "q_max": q_max, "power": power,
            "pushing": (f_pushed - frequency) / PUSH}


def bias_points(data, crossings, before, count=BIAS_POINTS):
    """Net voltages at evenly spaced phases of the settled cycle that ends two cycles before the first kick."""
    first = np.searchsorted(crossings, before) - 3
    if first < 1:
        raise spice.SimulationError("no settled cycle before the first kick")
    start, end = crossings[first], crossings[first + 1]
    phases = 2 * np.pi * np.arange(count) / count
    moments = start + phases / (2 * np.pi) * (end - start)
    nets = {net: np.interp(moments, data["time"], data[f"v({net})"]) for net in FORCED}
    return phases, nets


def _configurations(mode):
    """In direct mode the switches tie the gates to the tank, so the gates are never held."""
    return CONFIGURATIONS if mode else {key: value for key, value in CONFIGURATIONS.items() if key != "held"}


def _noise_lines(phases, nets, frequency, mode=1):
    lines, tags = [], []
    carrier = f"lin 2 {frequency:.6e} {2 * frequency:.6e}"
    low = f"dec 2 {LOW_FREQUENCIES[0]:g} {LOW_FREQUENCIES[-1]:g}"
    outputs = {"p": "v(sp)", "n": "v(sn)", "d": "v(sp,sn)"}
    for point in range(len(phases)):
        lines += [f"alter {source} dc = {nets[net][point]:.6f}" for net, source in FORCED.items()]
        for number, (configuration, open_) in enumerate(_configurations(mode).items()):
            lines += [f"alter {inductor} = {FEED if inductor in open_ else SHORT}" for inductor in INDUCTORS]
            runs = [(key, output, sweep, kind) for key, output in outputs.items()
                    for sweep, kind in ((low, "low"), (carrier, "carrier"))]
            if number == 0:
                runs.append(("t", "v(st)", low, "low"))
            for key, output, sweep, kind in runs:
                tag = f"{configuration} {point} {key} {kind}"
                size = len(LOW_FREQUENCIES) if kind == "low" else 1
                lines += [f"noise {output} vnin {sweep}", f"setplot noise{2 * len(tags) + 1}"]
                lines += [f"let s{index} = onoise_spectrum[{index}]" for index in range(size)]
                lines.append(f"echo \"density {tag} " + " ".join(f"$&s{index}" for index in range(size)) + "\"")
                tags.append(tag)
    return lines, tags


def _densities(text, tags):
    found = {}
    for line in re.findall(r"(?m)^density (.+)$", text):
        words = line.split()
        tag = " ".join(words[:4])
        try:
            values = [float(word) for word in words[4:]]
        except ValueError:
            raise spice.SimulationError(f"an unreadable noise density: {line!r}") from None
        if not values or not all(np.isfinite(values)):
            raise spice.SimulationError(f"a noise density is missing or not finite: {line!r}")
        found[tag] = np.array(values) ** 2
    missing = [tag for tag in tags if tag not in found]
    if missing:
        raise spice.SimulationError(f"{len(missing)} noise densities were not printed, the first {missing[0]!r}")
    return found


def _matrix(pp, nn, difference):
    shared = 0.5 * (pp + nn - difference)
    return _physical(np.moveaxis(np.array([[pp, shared], [shared, nn]]), (0, 1), (-2, -1)))


def _physical(matrix):
    """A covariance with its cross term limited to the geometric mean of its own terms.

    The cross term comes from a difference of densities, and where the two currents hardly differ its rounding
    can exceed that limit.
    """
    matrix = matrix.copy()
    for side in range(2):
        matrix[..., side, side] = np.clip(matrix[..., side, side], 0, None)
    limit = np.sqrt(matrix[..., 0, 0] * matrix[..., 1, 1])
    shared = np.clip(matrix[..., 0, 1], -limit, limit)
    matrix[..., 0, 1] = matrix[..., 1, 0] = shared
    return matrix


def group_steps(measured, mode, name="isf"):
    """Covariances of the tank, gate and vb groups from the runs with more nets let free at each step.

    Letting vb free lowers the gate group's noise above about 10 MHz through the loading of the vb node, by a few
    per cent of the tank noise. That drop is taken from the gate group, where it acts, so the vb step is judged
    against the run with the gates held.
    """
    first = next(iter(measured))
    for upper in ("gates", "vb") if mode else ("vb",):
        for key, value in measured[upper].items():
            # freeing a net can lower the tank noise by a per cent or so through its loading, which is clipped
            step = np.diagonal(value - measured[first][key], axis1=-2, axis2=-1)
            if np.any(step < -FREED_LOADING * np.diagonal(value, axis1=-2, axis2=-1)):
                raise spice.SimulationError(f"{name}: freeing the {upper} nets lowers the {key} noise of the tank")

    groups = {"tank": dict(measured[first]), "gate": {}, "vb": {}}
    for key, free in measured["vb"].items():
        rise = free - measured["gates"][key]
        if mode:
            drop = np.minimum(np.diagonal(rise, axis1=-2, axis2=-1), 0)[..., :, None] * np.eye(2)
            groups["gate"][key] = measured["gates"][key] - measured[first][key] + drop
            rise = rise - drop
        groups["vb"][key] = rise
    return {group: {key: _physical(value) for key, value in found.items()} for group, found in groups.items() if found}


def noise_sources(band, vctrl, mode, phases, nets, frequency, name):
    """Source groups by the net their noise enters (tank, gate, vb) and the tail node's density.

    The tank and tail nets are held at every bias point. The gate group is the rise of the tank noise when the
    gate nets are let free (coupled mode only), and the vb group the further rise when vb is let free as well. The
    tail noise is kept out of the ISF groups and reaches the phase through the pushing.
    """
    configurations = _configurations(mode)
    lines, tags = _noise_lines(phases, nets, frequency, mode)
    body = _body(band, vctrl, mode, "\n".join(lines), fixtures=FIXTURES, solver="sparse")
    text = spice.run(f"oscillator noise at the bias points, {name}", body, name, minutes=15)
    found = _densities(text, tags)
    count = len(phases)
    measured = {}
    for configuration in configurations:
        low = {key: np.array([found[f"{configuration} {point} {key} low"] for point in range(count)]).T
               for key in "pnd"}
        high = {key: np.array([found[f"{configuration} {point} {key} carrier"][0] for point in range(count)])
                for key in "pnd"}
        if any(value.shape[0] != len(LOW_FREQUENCIES) for value in low.values()):
            raise spice.SimulationError(f"{name}: a noise sweep gave the wrong number of frequencies")
        measured[configuration] = {"baseband": _matrix(low["p"], low["n"], low["d"]),
                                   "carrier": _matrix(high["p"], high["n"], high["d"])}

    first = next(iter(configurations))
    tail = np.mean([found[f"{first} {point} t low"] for point in range(count)], axis=0)
    steps = group_steps(measured, mode, name)
    sources = [theory.Source(group, phases, LOW_FREQUENCIES, **steps[group]) for group in steps]
    return sources, tail


def phase_noise(band, vctrl, mode, offsets=OFFSETS):
    """Phase noise of the oscillator at one band, vctrl and mode (1 coupled, 0 direct), from transistor runs.

    Returns {"offset_hz", "l_dbc_hz", "by_source"} with L in dBc/Hz, and the run's carrier, amplitude, power,
    pushing and ISF.
    """
    label = f"b{band}_m{mode}"
    run = kick_run(band, vctrl, mode, f"isf_kicks_{label}")
    kick_phases, advance, spread = theory.kick_shifts(run["crossings"], run["reference"], run["kicks"],
                                                      recovery=RECOVERY)
    phases, gamma = theory.isf(kick_phases, advance, run["frequency"], run["charges"], run["q_max"])
    points, nets = bias_points(run["data"], run["reference"], run["kicks"][0])
    sources, tail = noise_sources(band, vctrl, mode, points, nets, run["frequency"], f"isf_noise_{label}")
    tails = [theory.Tail("tail", run["pushing"], LOW_FREQUENCIES, tail)]
    result = theory.estimate(offsets, phases, gamma, run["q_max"], sources, tails)
    coefficients, _ = theory.fourier(phases, gamma)
    result.update(frequency_hz=run["frequency"], amplitude_v=run["amplitude"], power_w=run["power"],
                  pushing_hz_a=run["pushing"], q_max_c=run["q_max"], isf_phase=phases, isf=gamma,
                  isf_rms=theory.rms(phases, gamma), isf_c0=float(coefficients[0]), settle_spread_s=spread)
    return result


def at_offset(result, offset=OFFSET, key=None):
    values = result["l_dbc_hz"] if key is None else result["by_source"][key]
    return float(np.interp(np.log10(offset), np.log10(result["offset_hz"]), values))


RECORD = "isf_estimate.json"
CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot")
BEGIN = "<!-- isf results begin -->"
END = "<!-- isf results end -->"


class ResultsError(ValueError):
    pass


def slope(result, low, high, key=None):
    """Fall of L(f) in dB a decade between two offsets."""
    return (at_offset(result, low, key) - at_offset(result, high, key)) / np.log10(high / low)


def core_netlist(text):
    if re.search(r"(?m)^\* vco_core, extracted by ", text):
        return "extracted core"
    if re.search(r"(?im)^\.subckt vco_core\s", text):
        return "schematic core"
    raise spice.SimulationError("the netlist holds no vco_core")


def commit():
    """The working tree's commit, and whether tracked files differ from it; None where git cannot tell."""
    try:
        name = subprocess.run(["git", "rev-parse", "--short=10", "HEAD"], cwd=spice.ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=spice.ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return None, None
    return name, bool(changed)


def _listed(values):
    return [float(value) if np.isfinite(value) else None for value in np.asarray(values, float)]


def _mode(result):
    return {"frequency_ghz": result["frequency_hz"] / 1e9, "amplitude_v": result["amplitude_v"],
            "power_mw": result["power_w"] * 1e3, "pushing_mhz_ma": result["pushing_hz_a"] / 1e9,
            "isf_rms": result["isf_rms"], "isf_c0": result["isf_c0"], "offset_hz": _listed(result["offset_hz"]),
            "l_dbc_hz": _listed(result["l_dbc_hz"]),
            "by_source": {name: _listed(values) for name, values in result["by_source"].items()}}


def record(path, band, vctrl, coupled, direct, started, tree):
    name, changed = tree
    data = {"corner": spice.corner(), "commit": name, "changed": changed, "netlist": core_netlist(spice.netlist()),
            "written": f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC",
            "minutes": (time.monotonic() - started) / 60, "lock_band": band, "lock_vctrl_v": vctrl,
            "coupled": _mode(coupled)}
    if direct is not None:
        data["direct"] = _mode(direct)
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def _load(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ResultsError(f"{path}: {error}") from None
    try:
        for key in ("corner", "commit", "netlist", "written", "minutes", "lock_band", "lock_vctrl_v"):
            data[key]
        modes = ("coupled", "direct") if "direct" in data else ("coupled",)
        curves = {mode: (np.asarray(data[mode]["offset_hz"], float), np.asarray(data[mode]["l_dbc_hz"], float),
                         [float(data[mode][key]) for key in ("frequency_ghz", "amplitude_v", "power_mw",
                                                             "pushing_mhz_ma", "isf_rms", "isf_c0")],
                         [len(curve) for curve in data[mode]["by_source"].values()])
                  for mode in modes}
    except (KeyError, TypeError, ValueError) as error:
        raise ResultsError(f"{path} lacks a field or holds a garbled one ({error!r})") from None
    for mode, (offsets, values, scalars, lengths) in curves.items():
        if offsets.ndim != 1 or offsets.shape != values.shape or offsets.size < 2 or np.any(np.diff(offsets) <= 0) \
                or not np.all(np.isfinite(values)) or not np.all(np.isfinite(scalars)):
            raise ResultsError(f"{path}: the {mode} estimate is not finite over rising offsets")
        if any(length != offsets.size for length in lengths):
            raise ResultsError(f"{path}: a {mode} group does not span the offsets")
    if not data["commit"]:
        raise ResultsError(f"{path} names no commit")
    return data


def _curve(found):
    by_source = {name: np.array([-np.inf if value is None else value for value in curve], float)
                 for name, curve in found["by_source"].items()}
    return {"offset_hz": np.asarray(found["offset_hz"], float), "l_dbc_hz": np.asarray(found["l_dbc_hz"], float),
            "by_source": by_source}


def table(folder):
    """The results table of doc/isf.md from the corner folders of one isf bench run (spec/isf/CORNER/)."""
    paths = sorted(Path(folder).glob(f"*/{RECORD}"))
    if not paths:
        raise ResultsError(f"{folder} holds no */{RECORD}")
    runs = {}
    for path in paths:
        data = _load(path)
        if data["corner"] in runs:
            raise ResultsError(f"{folder} holds corner {data['corner']} twice")
        runs[data["corner"]] = data
    if len({(data["commit"], data["changed"], data["netlist"]) for data in runs.values()}) != 1:
        raise ResultsError(f"the corners in {folder} come from different commits or netlists")
    corners = [name for name in CORNERS if name in runs] + sorted(set(runs) - set(CORNERS))
    first = runs[corners[0]]
    changed = " with local changes" if first["changed"] else ""
    dates = sorted(data["written"] for data in runs.values())
    span = dates[0] if dates[0] == dates[-1] else f"{dates[0]} to {dates[-1]}"

    coupled = {name: _curve(runs[name]["coupled"]) for name in corners}
    direct = {name: _curve(runs[name]["direct"]) for name in corners if "direct" in runs[name]}

    def row(title, cell):
        return f"| {title} | " + " | ".join(cell(name) for name in corners) + " |"

    def mode(name, key, form="{:.3f}", which="coupled"):
        return form.format(runs[name][which][key])

    lines = [f"Run: isf bench of commit {first['commit']}{changed}, {first['netlist']}, finished {span}. "
             "Phase noise in dBc/Hz (ISF estimate), slopes in dB a decade, power of the core's own supply.", "",
             "| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners),
             row("band, vctrl (V)", lambda name: f"{runs[name]['lock_band']}, {runs[name]['lock_vctrl_v']:.3f}"),
             row("carrier (GHz)", lambda name: mode(name, "frequency_ghz")),
             row("differential peak (V)", lambda name: mode(name, "amplitude_v")),
             row("rms ISF, c0", lambda name: f"{mode(name, 'isf_rms', '{:.2f}')}, {mode(name, 'isf_c0', '{:.2f}')}"),
             row("pushing (MHz/mA)", lambda name: mode(name, "pushing_mhz_ma", "{:.1f}"))]
    for offset, label in zip(REPORTED, ("10 kHz", "100 kHz", "1 MHz")):
        lines.append(row(f"coupled mode at {label}", lambda name: f"{at_offset(coupled[name], offset):.1f}"))
    lines.append(row("slope, 10 to 100 kHz", lambda name: f"{slope(coupled[name], 1e4, 1e5):.1f}"))
    lines.append(row("slope, 1 to 10 MHz", lambda name: f"{slope(coupled[name], 1e6, 1e7):.1f}"))
    for group in coupled[corners[0]]["by_source"]:
        lines.append(row(f"{group} group at 10 kHz, 1 MHz",
                         lambda name: f"{at_offset(coupled[name], 1e4, group):.1f}, "
                                      f"{at_offset(coupled[name], OFFSET, group):.1f}"))
    lines.append(row("coupled-mode power (mW)", lambda name: mode(name, "power_mw", "{:.2f}")))
    if len(direct) == len(corners):
        lines += [row("direct mode at 1 MHz", lambda name: f"{at_offset(direct[name], OFFSET):.1f}"),
                  row("direct-mode power (mW)", lambda name: mode(name, "power_mw", "{:.2f}", "direct"))]
    lines.append(row("bench time (min)", lambda name: f"{runs[name]['minutes']:.1f}"))
    return "\n".join(lines)


def write_results(document, text):
    """Replaces the marked results block of a document."""
    document = Path(document)
    content = document.read_text()
    if content.count(BEGIN) != 1 or content.count(END) != 1 or content.index(BEGIN) > content.index(END):
        raise ResultsError(f"{document} must hold the markers {BEGIN} and {END} once each, in that order")
    head, rest = content.split(BEGIN)
    _, tail = rest.split(END)
    document.write_text(f"{head}{BEGIN}\n{text}\n{END}{tail}")


def bench():
    started, tree = time.monotonic(), commit()
    offsets = np.union1d(OFFSETS, REPORTED)
    # direct mode only when asked for (make isf-direct), because no row of the specification reads it
    with_direct = os.environ.get("ARMSWING_ISF_DIRECT") == "1"
    try:
        band, vctrl = lock_point()
        coupled = phase_noise(band, vctrl, 1, offsets)
        direct = phase_noise(band, vctrl, 0, offsets) if with_direct else None
        record(spice.folder() / RECORD, band, vctrl, coupled, direct, started, tree)
    except (spice.SimulationError, measure.MeasureError, theory.IsfError) as error:
        print(error, file=sys.stderr)
        return 1

    spice.say("lock_band", band)
    spice.say("lock_vctrl_v", vctrl)
    spice.say("frequency_ghz", coupled["frequency_hz"] / 1e9)
    spice.say("amplitude_v", coupled["amplitude_v"])
    spice.say("isf_rms", coupled["isf_rms"])
    spice.say("isf_c0", coupled["isf_c0"])
    spice.say("pushing_mhz_ma", coupled["pushing_hz_a"] / 1e9)
    spice.say("pn_1mhz_dbc", at_offset(coupled))
    spice.say("pn_100khz_dbc", at_offset(coupled, 1e5))
    spice.say("pn_10khz_dbc", at_offset(coupled, 1e4))
    for name in coupled["by_source"]:
        spice.say(f"pn_{name}_dbc", at_offset(coupled, key=name))
    spice.say("power_mw", coupled["power_w"] * 1e3)
    if direct is None:
        return 0

    spice.say("frequency_direct_ghz", direct["frequency_hz"] / 1e9)
    spice.say("pn_direct_1mhz_dbc", at_offset(direct))
    for name in direct["by_source"]:
        spice.say(f"pn_direct_{name}_dbc", at_offset(direct, key=name))
    spice.say("power_direct_mw", direct["power_w"] * 1e3)
    return 0


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if not arguments:
        return bench()
    parser = argparse.ArgumentParser(prog="python3 -m armswing.benches.isf")
    commands = parser.add_subparsers(dest="command", required=True)
    tabled = commands.add_parser("table", help="the results table from the corner folders of an isf run")
    tabled.add_argument("folder", help="the bench's folder of the run, for example build/signoff/armswing/spec/isf")
    tabled.add_argument("--write", metavar="DOCUMENT", help="replace the marked results block of DOCUMENT")
    options = parser.parse_args(arguments)
    try:
        text = table(options.folder)
        if options.write:
            write_results(options.write, text)
        else:
            print(text)
    except ResultsError as error:
        print(f"isf: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
