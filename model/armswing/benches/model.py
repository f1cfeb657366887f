"""Model bench: block parameters measured at this corner, then the linear and time-stepped loop models."""

import concurrent.futures
import dataclasses
import json
import math
import os
import re
import resource
import sys
import time
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import blocks as blockset
from .. import loop_model, measure, spice, stepped, trim
from ..isf import IsfError
from . import cp, divider, isf, peakdet, preset, spe, vco

REFERENCE = 156.25e6
SETTINGS = (31, 32)
BANDS = 8
COUPLED_POINTS = 7
# coupled reads of a band besides the range ends, as offsets from vmid (V), where the selection windows lie
AROUND_VMID = (-0.3, 0.0, 0.2)
CLEARANCE = 0.05
GATE_STEP = 0.1

# staircase holds: the direct-mode start, a switch to coupled and to direct, a band change, a falling band bit and
# a vctrl step
START_HOLD = 100e-9
COUPLED_HOLD = 150e-9
DIRECT_HOLD = 120e-9
CHANGE_HOLD = 20e-9
BANK_ON_HOLD = 32e-9
VCTRL_HOLD = 17e-9
HOLDS = {"first": START_HOLD, "switch": COUPLED_HOLD, "switch_back": DIRECT_HOLD, "change": CHANGE_HOLD,
         "bank_on": BANK_ON_HOLD, "hold": VCTRL_HOLD}
# the coupled reads need no settled direct frequency before their switch, only a running oscillator; at tt a start
# 55 ns shorter moved the 40 coupled reads by 0.06 MHz at most
CURVE_HOLDS = {**HOLDS, "first": 45e-9}
STAIRCASE_MINUTES = 30
# ngspice runs at a time: the divider delay and the pump sweep, the two halves of the tuning reads, the mode switch,
# the other bands' direct reads and the noise runs, and then the ripple run
SIMULATIONS = 6
# the mode step changes by under a MHz over this much vctrl, and it is judged against the curves where it was held
HELD_TOLERANCE = 0.01
PLAN_SLACK = 10e6

# the mode switch run starts in direct mode, goes to coupled at FIRST_SWITCH and back at SECOND_SWITCH
FIRST_SWITCH = START_HOLD
SECOND_SWITCH = FIRST_SWITCH + COUPLED_HOLD
SWITCH_STOP = SECOND_SWITCH + DIRECT_HOLD
SWITCH_WINDOW = 2e-9
SWITCH_BEFORE = 20e-9

RELOCK_ERROR = 30e-12
RELOCK_CYCLES = 20
RELOCK_SPAN = 20e-6
SETTLE_CYCLES = 64

REFERENCE_DBC = -150.0
DIVIDER_DBC = -155.0

ROLES = {("r", "inner", "vcp"): "r1", ("c", "inner", "vss"): "c1", ("c", "vcp", "vss"): "c2",
         ("r", "vcp", "vctrl"): "r3", ("c", "vctrl", "vss"): "c3"}
KIT = "sky130_fd_pr__"


def working_range():
    return 0.35, spice.vdd() - 0.35


# loop filter as drawn

def filter_devices(netlist):
    """Device lines of the lf subcircuit by role (r1, c1, c2, r3, c3), parallel devices of one role kept together."""
    found = re.search(r"(?ims)^\.subckt\s+lf\s+(\S+)\s+(\S+)\s+(\S+)\s*$(.*?)^\.ends", netlist)
    if not found:
        raise spice.SimulationError("the netlist holds no lf subcircuit")
    ports = dict(zip(found.group(1, 2, 3), ("vcp", "vctrl", "vss")))
    devices = {role: [] for role in ROLES.values()}
    inner = set()
    parsed = []
    for line in re.sub(r"\n\+", " ", found.group(4)).splitlines():
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        model = next((index for index, word in enumerate(words) if word.startswith(KIT)), None)
        if model is None or "res" not in words[model] and "cap" not in words[model]:
            raise spice.SimulationError(f"lf holds a device that is not a kit resistor or capacitor: {line.strip()}")
        kind = "r" if "res" in words[model] else "c"
        ends = [ports.get(node, node) for node in words[1:3]]
        inner.update(node for node in ends if node not in ("vcp", "vctrl", "vss"))
        parsed.append((kind, ends, words, model))
    if len(inner) != 1:
        raise spice.SimulationError(f"lf must have one inner node (R1 to C1), not {sorted(inner)}")
    for kind, ends, words, model in parsed:
        ends = ["inner" if node in inner else node for node in ends]
        role = ROLES.get((kind, *ends)) or ROLES.get((kind, *reversed(ends)))
        if role is None:
            raise spice.SimulationError(f"lf device {words[0]} joins {ends[0]} and {ends[1]}, which fits no role")
        devices[role].append((words[0], words[3:model] if kind == "r" else [], " ".join(words[model:])))
    empty = [role for role, found in devices.items() if not found]
    if empty:
        raise spice.SimulationError(f"lf has no {', '.join(empty)}")
    return devices


def filter_values(netlist=None):
    """R1, C1, C2, R3 and C3 (ohm, F) of the drawn filter, each device simulated alone at this corner."""
    devices = filter_devices(netlist or spice.netlist())
    middle = spice.vdd() / 2
    lines, prints = [], []
    for role, group in devices.items():
        for index, (name, body, rest) in enumerate(group):
            label = f"{role}_{index}"
            extra = " 0" if body else ""
            lines += [f"x{label} a_{label} b_{label}{extra} {rest}",
                      f"va_{label} a_{label} 0 dc {middle:.4f} ac 1", f"vb_{label} b_{label} 0 dc {middle:.4f}"]
            if role.startswith("r"):
                prints.append(f"let {label} = 1 / abs(real(i(vb_{label})))")
            else:
                prints.append(f"let {label} = abs(imag(i(vb_{label}))) / (2 * pi * 1e6)")
            prints.append(f"print {label}")
    body = spice.deck("lf_values", {"devices": "\n".join(lines), "prints": "\n".join(prints)})
    found = spice.figures(spice.run("loop filter device values", body, "lf_values", minutes=5))
    values = {}
    for role, group in devices.items():
        parts = [found.get(f"{role}_{index}") for index in range(len(group))]
        if any(part is None or not part > 0 for part in parts):
            raise spice.SimulationError(f"lf {role} was not measured")
        values[role] = 1 / sum(1 / part for part in parts) if role.startswith("r") else sum(parts)
    return values


# pump

def pump_table(codes=tuple(range(cp.TOP + 1))):
    """Pump currents of the given codes against vctrl over the working range, 50 mV apart, and vmid."""
    found = cp.sweep(tuple(sorted(codes)), vctrl=np.linspace(cp.EDGE, spice.vdd() - cp.EDGE, 23), enable=False)
    table = {"up": {}, "dn": {}}
    grid = None
    for code, (vcp, up, dn) in found["codes"].items():
        if grid is not None and not np.allclose(grid, vcp):
            raise measure.MeasureError("the pump sweeps of two codes cover different grids")
        grid = vcp
        table["up"][code] = [float(value) for value in up]
        table["dn"][code] = [float(value) for value in dn]
    table["vctrl"] = [float(value) for value in grid]
    return table, found["vmid"]


def pump_vmid(code):
    """vmid from the pump deck's idle run, with one code over the two ends of the range so that it is short."""
    return cp.sweep((code,), vctrl=[cp.EDGE, spice.vdd() - cp.EDGE], enable=False)["vmid"]


# mode switch

def switch_trajectory(time, plus, minus, switch, end):
    """Frequency change (Hz) after switch, over windows of SWITCH_WINDOW, against the mean of the span before it."""
    edges = measure.crossings(time, np.asarray(plus) - np.asarray(minus), 0.0)
    before = edges[(edges >= switch - SWITCH_BEFORE) & (edges <= switch)]
    if before.size < 3:
        raise measure.MeasureError("the oscillator has too few cycles before the switch")
    start = (before.size - 1) / (before[-1] - before[0])
    times, changes = [0.0], [0.0]
    for left in np.arange(switch, end - SWITCH_WINDOW / 2, SWITCH_WINDOW):
        inside = edges[(edges >= left) & (edges <= left + SWITCH_WINDOW)]
        if inside.size < 3:
            raise measure.MeasureError(f"the oscillator stops {left - switch:.3g} s after the switch")
        times.append(float(0.5 * (inside[0] + inside[-1]) - switch))
        changes.append(float((inside.size - 1) / (inside[-1] - inside[0]) - start))
    return [times, changes]


def mode_step(band, vctrl):
    """Direct to coupled at FIRST_SWITCH and back at SECOND_SWITCH, from a transistor run at a held vctrl."""
    return switch_run(band, vctrl, [], [])[0]


def gray_order(bands):
    """The given bands in Gray order, each with the direction of its sweep in one staircase over them, True rising."""
    order = [code ^ (code >> 1) for code in range(BANDS) if code ^ (code >> 1) in bands]
    return [(band, index % 2 == 0) for index, band in enumerate(order)]


def switch_run(band, vctrl, bands, values, pool=None):
    """The mode switch trajectories at a held vctrl and the direct tuning curves of the given bands.

    The run starts in direct mode, because at ss_hot and ss_cold the low bands do not start in coupled mode. It goes to
    coupled at FIRST_SWITCH, back to direct at SECOND_SWITCH, and then steps through the direct reads, the held band
    first. Given a pool, the other bands' direct reads run beside it from their own start in direct mode, while the held
    band's stay after the switch back, where the mode step is judged against them.
    """
    rising = dict(gray_order(range(BANDS)))
    order = [read for read, _ in gray_order(bands)]
    if band in order:
        order = order[order.index(band):] + order[:order.index(band)]
    values = sorted(float(value) for value in values)

    def sweeps(reads, points):
        leads = set()
        for read in reads:
            sweep = [(read, value, 0) for value in (values if rising[read] else values[::-1])]
            # each band is swept the way the coupled reads sweep it, because a 17 ns hold leaves a few MHz of
            # settling that follows the sweep; a jump to the start of a sweep is held twice and its first read dropped
            if points and sweep[0][1] != points[-1][1]:
                leads.add(len(points))
                points.append(sweep[0])
            points += sweep
        return points, leads

    switching = [(band, vctrl, 1), (band, vctrl, 0)]
    others = [read for read in order if read != band]
    if pool and others:
        points, leads = sweeps([read for read in order if read == band], list(switching))
        rest, rest_leads = sweeps(others, [])
        directing = pool.submit(vco.staircase_run, rest, "direct_reads", HOLDS, STAIRCASE_MINUTES)
        reads, spans, data = vco.staircase_run(points, "mode_switch", HOLDS, STAIRCASE_MINUTES)
        more = directing.result()[0]
        vco.oscillating(more)
    else:
        points, leads = sweeps(order, list(switching))
        reads, spans, data = vco.staircase_run(points, "mode_switch", HOLDS, STAIRCASE_MINUTES)
        more, rest_leads = [], set()
    vco.oscillating(reads)
    if abs(spans[0][0] - FIRST_SWITCH) > 1e-15 or abs(spans[1][0] - SECOND_SWITCH) > 1e-15:
        raise spice.SimulationError("the mode switch run does not switch at FIRST_SWITCH and SECOND_SWITCH")
    time, plus, minus = data["time"], data["v(tank_p)"], data["v(tank_n)"]
    trajectories = {"to_coupled": switch_trajectory(time, plus, minus, FIRST_SWITCH, SECOND_SWITCH),
                    "to_direct": switch_trajectory(time, plus, minus, SECOND_SWITCH, SWITCH_STOP)}
    # the two switch points are no direct reads
    kept = [read for index, read in enumerate(reads) if index >= 2 and index not in leads]
    kept += [read for index, read in enumerate(more) if index not in rest_leads]
    curves = {}
    for direct_band in order:
        rows = sorted((read["point"][1], read["frequency"]) for read in kept if read["point"][0] == direct_band)
        curves[direct_band] = [[row[0] for row in rows], [row[1] for row in rows]]
    return trajectories, curves


def agreement(coupled, direct, steps, band, vctrl):
    """Both measured mode steps against the curves' difference at the lock point, printed, or a StepError."""
    found = stepped.check_mode_step(coupled, direct, steps, vctrl)
    print(f"model: mode step at band {band}, {vctrl:.3f} V against the curves' difference: "
          + ", ".join(f"{key} {value / 1e6:+.2f} MHz" for key, value in found.items()), file=sys.stderr)


def stepped_reads(points, name, holds=HOLDS):
    """Frequency (Hz) at each (band, vctrl, mode) point, stepped through in one run with this bench's holds."""
    return vco.frequencies(points, name, holds, STAIRCASE_MINUTES)


# measured blocks

def curve_vctrl(vmid):
    """vctrl of each band's reads: both ends of the working range and the points around vmid."""
    low, high = working_range()
    if not low < vmid < high:
        raise spice.SimulationError(f"vmid {vmid:.4g} V lies outside the working range")
    inner = [vmid + offset for offset in AROUND_VMID]
    return [low] + [value for value in inner if low + CLEARANCE <= value <= high - CLEARANCE] + [high]


def staircase(bands, values, mode, name, pool=None):
    """Tuning curves of the given bands at the given vctrl values, keyed by band.

    The bands go in Gray order, each swept up or down in turn so that a band change keeps vctrl. Over all eight bands no
    change switches two band bits at once. Given a pool, the first and the second half of that order run side by side,
    each from its own start.
    """
    order = gray_order(bands)
    middle = (len(order) + 1) // 2

    def curves(part, run):
        points = []
        for band, rising in part:
            points += [(band, float(value), mode) for value in (values if rising else values[::-1])]
        frequencies = stepped_reads(points, run, CURVE_HOLDS)
        found = {}
        for band, _ in part:
            rows = sorted((point[1], frequency) for point, frequency in zip(points, frequencies) if point[0] == band)
            found[band] = [[row[0] for row in rows], [row[1] for row in rows]]
        return found

    if not pool or len(order) < 2:
        return curves(order, name)
    parts = (order[:middle], order[middle:])
    halves = [pool.submit(curves, part, f"{name}_{index}") for index, part in enumerate(parts)]
    return {band: curve for half in halves for band, curve in half.result().items()}


def gate_loads(band):
    """Varactor gate load against vctrl, on a GATE_STEP grid over the working range and interpolated.

    The bank does not bias the varactors, so one band serves for all: bands 0, 4 and 7 gave the same load to 0.1 fF.
    """
    low, high = working_range()
    grid = np.linspace(low, high, int(np.ceil((high - low) / GATE_STEP - 1e-9)) + 1)
    loads = [vco.gate_load(band, float(value)) for value in grid]
    return lambda _, vctrl: float(np.interp(vctrl, grid, loads))


def band_curves(mode, count):
    """Tuning curve and vmid amplitude of every band in one mode, one run a band."""
    low, high = working_range()
    key = "coupled" if mode else "direct"
    tuning, amplitudes = {}, []
    for band in range(BANDS):
        rows = vco.tuning_curve(band, list(np.linspace(low, high, count)), mode, name=f"model_{key}_b{band}")
        tuning[band] = [[row["point"][1] for row in rows], [row["frequency"] for row in rows]]
        amplitudes.append(float(np.interp(spice.vdd() / 2, tuning[band][0], [row["amplitude"] for row in rows])))
    return {"tuning": tuning, "amplitude": amplitudes}


def direct_part():
    """Direct curves of every band on the coupled curves' grid, pump table and amp_ok thresholds."""
    pump, vmid = pump_table()
    return {**band_curves(0, COUPLED_POINTS), "pump": pump, "vmid": vmid,
            "amp_threshold": [peakdet.assert_amplitude(0), peakdet.assert_amplitude(1)]}


def start_part():
    """Time from vco_en to amp_ok in band 0 at vmid, direct mode, and the divider delay at 5.0 GHz."""
    direct = json.loads(partial("direct").read_text())
    to_amp_ok, _ = vco.start_time(0, spice.vdd() / 2, direct["amp_threshold"][0])
    return {"start_ns": to_amp_ok * 1e9, "tdiv": divider.delay(SETTINGS[-1] * REFERENCE, 1)}


def partial(name):
    found = spice.ROOT / "build" / f"blocks_{name}_{spice.corner()}.json"
    if not found.is_file():
        raise spice.SimulationError(f"{found} is missing: run the {name} part first")
    return found


PARTS = {"coupled": lambda: band_curves(1, COUPLED_POINTS), "direct": direct_part, "start": start_part}


def full_blocks(parts):
    """Every block parameter at this corner as a Blocks set, from the earlier parts and the runs left."""
    coupled, direct, start = parts["coupled"], parts["direct"], parts["start"]
    tuning = {"coupled": {int(band): curve for band, curve in coupled["tuning"].items()},
              "direct": {int(band): curve for band, curve in direct["tuning"].items()}}
    pump = {"vctrl": direct["pump"]["vctrl"],
            **{side: {int(code): value for code, value in direct["pump"][side].items()} for side in ("up", "dn")}}
    target = SETTINGS[-1] * REFERENCE
    centres = loop_model.vmid_frequencies(tuning["coupled"], direct["vmid"])
    lock_band = int(np.argmin(np.abs(np.asarray(centres) - target)))
    lock = loop_model.vctrl_at(*tuning["coupled"][lock_band], target)
    steps = mode_step(lock_band, lock)
    agreement(tuning["coupled"][lock_band], tuning["direct"][lock_band], steps, lock_band, lock)
    return blockset.Blocks(
        corner=spice.corner(), vdd=spice.vdd(), vmid=direct["vmid"], fref=REFERENCE, tuning=tuning,
        gate_load=vco.gate_load(lock_band, lock), filter=filter_values(), pump=pump, tdiv=start["tdiv"],
        amplitude={"coupled": coupled["amplitude"], "direct": direct["amplitude"]},
        amp_threshold=direct["amp_threshold"], start_ns=start["start_ns"], mode_step=steps,
        preset_ohm=preset.path_resistance(),
        generator=f"make blocks: the model bench at {spice.corner()} under signoff sim with ARMSWING_BLOCKS set, "
                  "in four parts")


def generate(path, part):
    """The block set in four runs, since one would pass the bench's time-out."""
    if part in PARTS:
        found = PARTS[part]()
        place = spice.ROOT / "build" / f"blocks_{part}_{spice.corner()}.json"
        place.parent.mkdir(parents=True, exist_ok=True)
        place.write_text(json.dumps(found))
        return
    if part:
        raise spice.SimulationError(f"ARMSWING_BLOCKS_PART is one of {', '.join(PARTS)} or unset, not {part!r}")
    blockset.save(full_blocks({name: json.loads(partial(name).read_text()) for name in PARTS}), path)


# figures

def loop_figures(windows, coupled, pump, filter_values, gate_load, tdiv, table):
    """Lowest and highest bandwidth and least margin over both settings and every lock point of every band's selection
    window, with where each falls.

    A lock point past the band's working range, or where the tuning curve has no gain, is kept as a case of zero
    bandwidth and no margin, because the loop cannot hold lock there.
    """
    cases = []
    for band, found in sorted(windows.items()):
        vctrl, frequency = coupled[band]
        for point in found["points"]:
            for n in SETTINGS:
                case = {"n": n, "band": band, "vctrl": point["vctrl"], "target": point["target"],
                        "held": point["held"], "icp": trim.pump_current(pump, table[band], point["vctrl"])}
                try:
                    case["kvco"] = loop_model.local_kvco(vctrl, frequency, point["vctrl"])
                except loop_model.NoGainError:
                    case["kvco"] = 0.0
                if not (case["held"] and case["kvco"] > 0):
                    cases.append({**case, "bandwidth": 0.0, "margin": math.nan})
                    continue
                model = loop_model.LinearLoop(case["icp"], case["kvco"], n, filter_values, gate_load(band, point["vctrl"]),
                                              REFERENCE, tdiv)
                cases.append({**case, "bandwidth": model.bandwidth(), "margin": model.phase_margin()})
    locked = [case for case in cases if case["bandwidth"] > 0]
    if not locked:
        raise loop_model.ModelError("the loop has no gain at any lock point")
    return {"low": min(cases, key=lambda case: case["bandwidth"]), "high": max(cases, key=lambda case: case["bandwidth"]),
            "margin": min(locked, key=lambda case: case["margin"]), "cases": locked,
            "failed": [case for case in cases if case["bandwidth"] == 0]}


@dataclass
class Measured:
    """The part of a block set that the time-stepped model reads, for the bands measured at this corner."""

    vdd: float
    vmid: float
    tuning: dict
    gate_load: float
    filter: dict
    pump: dict
    tdiv: float
    mode_step: dict
    fref: float = REFERENCE


def shifted(measured, band, shift):
    """The set with both tuning curves of one band moved by shift (Hz)."""
    tuning = {mode: {key: ([list(curve[0]), [f + shift for f in curve[1]]] if key == band else curve)
                     for key, curve in bands.items()} for mode, bands in measured.tuning.items()}
    return dataclasses.replace(measured, tuning=tuning)


def relock_time(blocks, n, band, icp, start_mode):
    """Time (s) from a locked mode switch to the first of RELOCK_CYCLES cycles in a row with the phase error within
    RELOCK_ERROR; infinite if that does not happen within RELOCK_SPAN."""
    other = "direct" if start_mode == "coupled" else "coupled"
    loop = stepped.Loop(blocks, n=n, band=band, mode=start_mode, icp=icp)
    loop.lock(0.0)
    loop.set(pump=True)
    loop.advance(SETTLE_CYCLES / blocks.fref)
    switch = loop.time
    loop.set(mode=other)
    chunk = 1e-6
    for _ in range(round(RELOCK_SPAN / chunk)):
        loop.advance(chunk)
        errors = np.array([(edge, error) for edge, error in loop.errors if edge > switch])
        if errors.size == 0 or not np.all(np.isfinite(errors)):
            raise loop_model.ModelError("the time-stepped loop gave no phase errors after the switch")
        run = 0
        for index, good in enumerate(np.abs(errors[:, 1]) <= RELOCK_ERROR):
            run = run + 1 if good else 0
            if run == RELOCK_CYCLES:
                return float(errors[index - RELOCK_CYCLES + 1, 0] - switch)
    return math.inf


def relock_cases(blocks, windows, table):
    """Locked switches both ways with the target at either edge of the selection window of each band that the two
    settings' targets can choose."""
    centres = [windows[band]["centre"] for band in range(BANDS)]
    cases = []
    for n in SETTINGS:
        target = n * REFERENCE
        bands = loop_model.chosen_bands(centres, target)
        if not bands:
            raise loop_model.ModelError(f"the search rejects {target / 1e9:.5f} GHz with cal_fail")
        for band in bands:
            for edge in windows[band]["window"]:
                residual = edge - centres[band]
                moved = shifted(blocks, band, target - edge)
                for start_mode in ("coupled", "direct"):
                    vctrl, frequency = moved.tuning[start_mode][band]
                    if not frequency[0] <= target <= frequency[-1]:
                        # the loop cannot lock in this mode, so the switch out of it never happens; the switch
                        # into it is the case that fails
                        print(f"model: band {band} cannot lock at {target / 1e9:.5f} GHz in {start_mode} mode "
                              f"with the target {residual / 1e6:+.1f} MHz from its vmid frequency", file=sys.stderr)
                        continue
                    cases.append({"n": n, "band": band, "residual": residual, "from": start_mode,
                                  "time": relock_time(moved, n, band, table[band], start_mode)})
    if not cases:
        raise loop_model.ModelError("no relock case could start in lock")
    return cases


def jitter(cases, filter_values, gate_load, tdiv, vco_dbc, pump_psd):
    """Worst rms jitter (s) over the lock cases, and the noise by source of that case."""
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    offsets = loop_model.offsets()
    worst = None
    for case in cases:
        model = loop_model.LinearLoop(case["icp"], case["kvco"], case["n"], filter_values,
                                      gate_load(case["band"], case["vctrl"]), REFERENCE, tdiv)
        by_source = model.phase_noise(offsets, REFERENCE_DBC, DIVIDER_DBC, pump_psd, vco_dbc, temperature)
        value = loop_model.rms_jitter(offsets, loop_model.total_dbc(by_source), case["n"] * REFERENCE)
        if worst is None or value > worst[0]:
            worst = (value, case, by_source)
    return worst


def oscillator_noise(band, vctrl):
    """Free-running coupled-mode phase noise (dBc/Hz against offset) from the ISF estimate, kept in the run folder.

    The estimate's densities are simulated from 1 kHz to 100 MHz, and an offset outside that span is refused rather
    than read off a held end value.
    """
    result = isf.phase_noise(band, vctrl, 1, offsets=np.logspace(3, 8, 51))
    offsets, values = np.asarray(result["offset_hz"], float), np.asarray(result["l_dbc_hz"], float)
    if offsets.ndim != 1 or offsets.shape != values.shape or offsets.size < 2 or np.any(np.diff(offsets) <= 0):
        raise loop_model.ModelError("the ISF estimate is not a curve over rising offsets")
    if not np.all(np.isfinite(values)):
        raise loop_model.ModelError("the ISF estimate holds a value that is not finite")
    loop_model.write_noise(spice.folder() / "oscillator_noise.csv", offsets, {"free_running": values})

    def noise(f):
        wanted = np.asarray(f, float)
        if not np.all(np.isfinite(wanted)) or np.any(wanted < offsets[0]) or np.any(wanted > offsets[-1]):
            raise loop_model.ModelError(f"the oscillator noise is estimated from {offsets[0]:g} to {offsets[-1]:g} Hz "
                                        "only")
        return np.interp(np.log10(wanted), np.log10(offsets), values)
    return noise


def processor_seconds():
    """Processor time of this process and its finished simulations (s)."""
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


@contextmanager
def stage(name):
    # processor time follows the load of the machine far less than wall time, so stages are compared by it
    started, used = time.monotonic(), processor_seconds()
    try:
        yield
    finally:
        print(f"model: {name} took {time.monotonic() - started:.0f} s, {processor_seconds() - used:.0f} s of "
              "processor time", file=sys.stderr, flush=True)


def trim_codes():
    rows = trim.read_csv(trim.CSV)
    return {band: rows[band]["code"] for band in range(BANDS)}


ERRORS = (spice.SimulationError, measure.MeasureError, loop_model.ModelError, stepped.StepError, trim.TrimError,
          IsfError)


def figures():
    """Print every figure; the sections after the loop figures run even if one of them fails. Returns the failures."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=SIMULATIONS) as pool:
        return _figures(pool)


def held_early(expected, plan):
    """Whether the mode switch run at the block set's lock point stands for the measured plan."""
    return (expected is not None and plan["lock"] is not None and expected["lock_band"] == plan["lock_band"]
            and set(plan["bands"]) <= set(expected["bands"]) and abs(expected["lock"] - plan["lock"]) <= HELD_TOLERANCE)


def _noise_inputs(code, lock_band, lock):
    pulses, _ = spe.run()
    return pulses, cp.noise(code, lock), oscillator_noise(lock_band, lock)


def band_plan(coupled, vmid, target):
    """Selection windows, the bands that each setting can choose, the lock band and its lock vctrl (None where the
    band cannot reach target, with the reason) from coupled tuning curves."""
    windows = loop_model.band_windows(coupled, vmid, working_range())
    centres = [windows[band]["centre"] for band in range(BANDS)]
    picks = {n: loop_model.chosen_bands(centres, n * REFERENCE) for n in SETTINGS}
    lock_band = int(np.argmin(np.abs(np.subtract(centres, target))))
    try:
        lock, unreached = loop_model.vctrl_at(*coupled[lock_band], target), None
    except loop_model.ModelError as error:
        lock, unreached = None, f"band {lock_band}, the nearest at vmid, cannot reach {target / 1e9:.4f} GHz ({error})"
    bands = sorted({lock_band} | {band for found in picks.values() for band in found})
    return {"windows": windows, "picks": picks, "lock_band": lock_band, "lock": lock, "unreached": unreached,
            "bands": bands}


def expected_plan(target, vmid):
    """The band plan of the corner's block set, or None where it has none.

    Its coupled curves hold more points than the bench reads, so they are taken at the bench's own vctrl values first,
    which puts the lock point within a few mV of the one that the reads give. Its bands are every band that a setting
    could choose with the selection ranges PLAN_SLACK wider, because a target near the middle of two bands' vmid
    frequencies falls to either with a few MHz of difference between the curves.
    """
    try:
        blocks = blockset.load(spice.ROOT / "data" / f"blocks_{spice.corner()}.json")
        values = curve_vctrl(vmid)
        coupled = {band: [values, list(np.interp(values, *curve))] for band, curve in blocks.tuning["coupled"].items()}
        found = band_plan(coupled, vmid, target)
    except (blockset.BlocksError, loop_model.ModelError, spice.SimulationError, KeyError):
        return None
    if found["lock"] is None:
        return None
    centres = [found["windows"][band]["centre"] for band in range(BANDS)]
    near = set()
    for n in SETTINGS:
        for band in range(BANDS):
            low, high = loop_model.selection_range(centres, band)
            if low - PLAN_SLACK <= n * REFERENCE <= high + PLAN_SLACK:
                near.add(band)
    found["bands"] = sorted(set(found["bands"]) | near)
    return found


def _figures(pool):
    codes = trim_codes()
    target = SETTINGS[-1] * REFERENCE
    # the tuning reads need vmid alone, so the divider delay and then the pump sweep run beside them
    with stage("vmid"):
        vmid = pump_vmid(min(codes.values()))
    beside = pool.submit(lambda: (divider.delay(target, 1), pump_table(set(codes.values()))))

    # the mode switch and noise runs hold the block set's lock point beside the tuning reads, and run again after them
    # only where the reads move the lock band or the lock point by more than HELD_TOLERANCE, or choose a band that
    # the switch run left out
    expected = expected_plan(target, vmid)
    early = {}
    if expected:
        band, held = expected["lock_band"], expected["lock"]
        early["switch"] = pool.submit(switch_run, band, held, expected["bands"], curve_vctrl(vmid), pool)
        early["noise"] = pool.submit(_noise_inputs, codes[band], band, held)
    with stage("coupled reads"):
        coupled = staircase(range(BANDS), curve_vctrl(vmid), 1, "model_coupled", pool)
    with stage("divider delay and pump sweep"):
        tdiv, (pump, swept) = beside.result()
    if abs(swept - vmid) > 1e-3:
        raise measure.MeasureError(f"vmid reads {vmid:.4f} V alone and {swept:.4f} V in the pump sweep")
    plan = band_plan(coupled, vmid, target)
    windows, picks, lock_band, lock = plan["windows"], plan["picks"], plan["lock_band"], plan["lock"]
    # the loop figures need no lock point, so a band plan that misses the target still gets them
    unreached = plan["unreached"]
    code = codes[lock_band]
    with stage("filter values"):
        values = filter_values()
    with stage("gate loads"):
        gate_load = gate_loads(lock_band)

    loop = loop_figures(windows, coupled, pump, values, gate_load, tdiv, codes)
    for name, case in (("bw_low_mhz", loop["low"]), ("bw_high_mhz", loop["high"])):
        spice.say(name, case["bandwidth"] / 1e6)
    spice.say("pm_deg", loop["margin"]["margin"])
    for name in ("low", "high", "margin"):
        case = loop[name]
        print(f"model: {name} at N {case['n']}, band {case['band']}, target {case['target'] / 1e9:.4f} GHz, vctrl "
              f"{case['vctrl']:.3f} V, Kvco {case['kvco'] / 1e6:.1f} MHz/V, Icp {case['icp'] * 1e6:.1f} uA: "
              f"{case['bandwidth'] / 1e6:.3f} MHz, {case['margin']:.1f} deg", file=sys.stderr)
    for case in loop["failed"]:
        if case["n"] == SETTINGS[0]:
            reason = "has no gain there" if case["held"] else "does not reach it inside the working range"
            print(f"model: band {case['band']} cannot hold {case['target'] / 1e9:.4f} GHz, because its tuning curve "
                  f"{reason} (vctrl {case['vctrl']:.3f} V)", file=sys.stderr)

    if unreached:
        return [f"relock, spur and noise not run: {unreached}"]

    # the three sections' simulations run side by side, and each section takes its results in turn
    bands = plan["bands"]
    if held_early(expected, plan):
        switching, noising, held = early["switch"], early["noise"], expected["lock"]
    else:
        if expected:
            print(f"model: the block set's plan (band {expected['lock_band']} at {expected['lock']:.3f} V, direct reads "
                  f"of bands {expected['bands']}) does not hold the reads' plan (band {lock_band} at {lock:.3f} V, "
                  f"bands {bands}), so the mode switch and noise runs run again", file=sys.stderr)
        switching = pool.submit(switch_run, lock_band, lock, bands, curve_vctrl(vmid), pool)
        noising = pool.submit(_noise_inputs, code, lock_band, lock)
        held = lock
    rippling = pool.submit(spe.ripple, code, lock)

    def relock():
        for n, found in picks.items():
            if not found:
                raise loop_model.ModelError(f"the search rejects {n * REFERENCE / 1e9:.5f} GHz with cal_fail")
        with stage("mode switch and direct reads"):
            switch, direct = switching.result()
        direct = {band: curve for band, curve in direct.items() if band in bands}
        agreement(coupled[lock_band], direct.get(lock_band), switch, lock_band, held)
        stepped_blocks = Measured(vdd=spice.vdd(), vmid=vmid, tuning={"coupled": coupled, "direct": direct},
                                  gate_load=gate_load(lock_band, lock), filter=values, pump=pump, tdiv=tdiv,
                                  mode_step=switch)
        with stage("relock model"):
            cases = relock_cases(stepped_blocks, windows, codes)
        for case in cases:
            print(f"model: relock at N {case['n']}, band {case['band']}, target {case['residual'] / 1e6:+.1f} MHz "
                  f"from its vmid frequency, from {case['from']}: {case['time'] * 1e6:.3f} us", file=sys.stderr)
        worst = max(cases, key=lambda case: case["time"])
        spice.say("relock_us", min(worst["time"], RELOCK_SPAN) * 1e6)
        print(f"model: relock_us at N {worst['n']}, band {worst['band']}, target {worst['residual'] / 1e6:+.1f} MHz "
              f"from its vmid frequency, from {worst['from']}", file=sys.stderr)
        if not math.isfinite(worst["time"]):
            print(f"model: the loop did not regain lock within {RELOCK_SPAN * 1e6:.0f} us", file=sys.stderr)

    def spur():
        ripple = rippling.result()
        steepest = max(loop["cases"], key=lambda case: case["kvco"])
        spice.say("ref_spur_dbc", loop_model.spur_dbc(ripple["amplitude_v"], REFERENCE, steepest["kvco"]))
        print(f"model: ref_spur_dbc with the ripple at band {lock_band}, vctrl {lock:.3f} V, code {code}, and the "
              f"steepest Kvco, {steepest['kvco'] / 1e6:.1f} MHz/V in band {steepest['band']}", file=sys.stderr)

    def noise():
        # the pump's noise reaches the loop only while both switches conduct, for the pfd's shortest pulse
        with stage("pulses, pump noise and ISF estimate"):
            pulses, (frequency, density), vco_noise = noising.result()
        on_time = min(min(point["up"], point["dn"]) for point in pulses.values())
        offsets = loop_model.offsets()
        pump_psd = np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(density))) * on_time * REFERENCE
        value, case, by_source = jitter(loop["cases"], values, gate_load, tdiv, vco_noise, pump_psd)
        loop_model.write_noise(spice.folder() / "model_noise.csv", offsets, by_source)
        spice.say("jitter_ps", value * 1e12)
        print(f"model: jitter at N {case['n']}, band {case['band']}, vctrl {case['vctrl']:.3f} V, pump on "
              f"{on_time * 1e12:.0f} ps a cycle", file=sys.stderr)

    failures = []
    for section in (relock, spur, noise):
        try:
            with stage(f"{section.__name__} section"):
                section()
        except stepped.ModeStepError as error:
            # the other figures stand; relock_us stays unprinted, so its row fails as not measured
            print(f"model: relock_us not measured: {error}", file=sys.stderr)
        except ERRORS as error:
            failures.append(f"{section.__name__}: {error}")
    return failures


def main():
    started = time.monotonic()
    place = os.environ.get("ARMSWING_BLOCKS")
    if place:
        try:
            generate(Path(place), os.environ.get("ARMSWING_BLOCKS_PART", ""))
        except ERRORS + (blockset.BlocksError,) as error:
            print(f"model: {error}", file=sys.stderr)
            return 1
        print(f"model: block set part written for {place}", file=sys.stderr)
        return 0
    try:
        failures = figures()
    except ERRORS as error:
        failures = [str(error)]
    print(f"model: the bench took {(time.monotonic() - started) / 60:.1f} minutes, {processor_seconds() / 60:.1f} "
          "minutes of processor time", file=sys.stderr)
    for failure in failures:
        print(f"model: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
