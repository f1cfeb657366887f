"""Loop bench: the fit, the settling run with a behavioural oscillator and divider, the whole transistor loop at two
lock points, and the time-stepped and linear models of the same phase step."""

import argparse
import concurrent.futures
import datetime
import json
import os
import re
import subprocess
import sys
from types import SimpleNamespace

import numpy as np

from .. import blocks as blockset
from .. import loop_model, measure, spice, stepped, trim
from .. import tuning as bandplan
from . import cp, divider, vco
from . import model as modelbench

REFERENCE = 156.25e6
PERIOD = 1 / REFERENCE
N = 32
BANDS = 8
TIE = 14e6
TUNING_POINTS = 7
PRESET = 250e-12
SETTLE_STOP = 2e-6
QUIET = 20e-9
START = 100e-9
JUDGED = 10
# reference periods from the captured fb edge to the first pump-off and the first pump-on judged edge
OFF_CYCLES = 2
ON_CYCLES = OFF_CYCLES + JUDGED + 1
PLACEMENT = 25e-12
DRIFT_TARGET = 5e-12
# drift from the placed edge to the last pump-off edge, twelve periods, past which a run stops there
CUT = 2.4 * DRIFT_TARGET
CALIBRATIONS = 2
# the second lock point's reference has moved by 2.2% at most
REFERENCE_MOVE = 0.05
STEP = "2p"
LONGEST = "4p"
PUMP_STEP = 0.025
SUMMARY = "loop_run.json"


def bits(value, width, name):
    return {f"{name}{index}": (value >> index) & 1 for index in range(width)}


def fit(blocks):
    """Band, tuning points, pump code and currents, gate loads and filter values, all from this corner's benches.

    The block set only tells where the band search starts and where the second lock point lies.
    """
    target = N * REFERENCE
    working = trim.working_range(spice.vdd())
    vctrl = np.linspace(*working, TUNING_POINTS)
    band, frequencies = search_band(vco.frequencies, vctrl, target, first=predicted_band(blocks, vctrl, target))
    frequencies = np.asarray(frequencies, float)

    # the tuning points are read early in short runs, so the curve is moved to the frequency of one long hold; the
    # same run then holds the second lock point to read it settled as well
    low_gain = least_gain_point(blocks, band, working)
    points = [(band, lock_point(vctrl, frequencies, target), 1), (band, low_gain, 1)]
    settled = vco.frequencies(points, f"vco_settled_b{band}", holds={"switch": START + JUDGED * PERIOD,
                                                                       "hold": JUDGED * PERIOD})
    if len(settled) != len(points):
        raise measure.MeasureError(f"{len(settled)} settled frequencies read for {len(points)} points")
    frequencies = frequencies + settled[0] - target
    lock = lock_point(vctrl, frequencies, target)

    code = trimmed_code(band)
    pump = cp.sweep(codes=(code,), vctrl=pump_grid(spice.vdd()), enable=False)
    grid, up, dn = pump["codes"][code]
    return {"band": band, "code": code, "vctrl": vctrl, "frequencies": frequencies, "vlock": lock,
            "kvco": bandplan.slope(vctrl, frequencies, lock), "cgate": vco.gate_load(band, lock),
            "low_gain_vctrl": low_gain, "low_gain_settled": settled[1], "low_gain_cgate": vco.gate_load(band, low_gain),
            "pump": (grid, up, dn), "vmid": pump["vmid"],
            "filter": modelbench.filter_values()}


def corner_blocks(corner=None):
    return blockset.load(spice.ROOT / "data" / f"blocks_{corner or spice.corner()}.json")


def predicted_band(blocks, vctrl, target):
    """The band whose coupled curve in the block set is nearest target at the middle tuning point, as the search
    judges the bands, so that the search's first run is normally its last."""
    middle = float(np.asarray(vctrl, float)[len(vctrl) // 2])
    middles = [float(np.interp(middle, *blocks.tuning["coupled"][band])) for band in range(BANDS)]
    return int(np.argmin(np.abs(np.array(middles) - target)))


def least_gain_point(blocks, band, working):
    """vctrl of the held lock point in the band's selection window with the lowest local Kvco, from the block set."""
    vctrl, frequency = blocks.tuning["coupled"][band]
    window = loop_model.band_windows(blocks.tuning["coupled"], blocks.vmid, working)[band]
    gains = []
    for point in window["points"]:
        if not point["held"]:
            continue
        try:
            gains.append((loop_model.local_kvco(vctrl, frequency, point["vctrl"]), point["vctrl"]))
        except loop_model.NoGainError:
            continue
    if not gains:
        raise measure.MeasureError(f"band {band} holds no lock point with gain in its selection window")
    return float(min(gains)[1])


def trimmed_code(band, path=trim.CSV):
    """Pump code of band in the shipped trim table."""
    try:
        return int(trim.read_csv(path)[band]["code"])
    except trim.TrimError as error:
        raise measure.MeasureError(f"no trimmed pump code for band {band}: {error}") from None


def pump_bits(code, deck):
    """The icp fields of a deck for one pump code, refused when the code does not fit the deck's icp inputs."""
    width = len(set(re.findall(r"\{icp(\d+)\}", (spice.ROOT / "benches" / f"{deck}.sp").read_text())))
    if width == 0 or not 0 <= code < 2 ** width:
        raise measure.MeasureError(f"pump code {code} does not fit the {width} icp inputs of {deck}.sp")
    return bits(code, width, "icp")


def search_band(frequencies, vctrl, target, first):
    """The band whose frequency at the middle tuning point is nearest target, and its tuning curve.

    frequencies(points, name) reads (band, vctrl, mode) points in one oscillator run. Each run holds the lower
    neighbour's middle point, the band's tuning points and the upper neighbour's middle point, in that order, because
    the band code then only rises. Band bit 2 falling switches the largest bank in, which at ss_hot moved the frequency
    for more than 30 ns. The middle frequency rises with the band code, so a band nearer target than both
    neighbours is the nearest of all. A neighbour nearer by no more than TIE does not move the search from a band whose
    curve spans target, because a neighbour's read can be that far off its own. Otherwise the next band is
    extrapolated from the middle frequencies read so far.
    """
    vctrl = [float(value) for value in vctrl]
    middle = len(vctrl) // 2
    centres, curves = {}, {}
    band = first
    for attempt in range(BANDS):
        below = [(other, vctrl[middle], 1) for other in (band - 1,) if other >= 0 and other not in centres]
        above = [(other, vctrl[middle], 1) for other in (band + 1,) if other < BANDS and other not in centres]
        own = [] if band in curves else [(band, value, 1) for value in vctrl]
        points = below + own + above
        if points:
            read = [float(value) for value in frequencies(points, f"vco_band_search_{attempt}")]
            if len(read) != len(points):
                raise measure.MeasureError(f"{len(read)} frequencies read for {len(points)} points")
            for (other, _, _), value in zip(below + above, read[:len(below)] + read[len(below) + len(own):]):
                centres[other] = value
            if own:
                curves[band] = read[len(below):len(below) + len(own)]
                centres[band] = curves[band][middle]

        order = sorted(centres)
        values = np.array([centres[other] for other in order])
        if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
            raise measure.MeasureError(f"the middle frequencies of bands {order} do not rise with the band code: {values}")
        nearest = order[int(np.argmin(np.abs(values - target)))]
        lead = abs(centres[band] - target) - abs(centres[nearest] - target)
        if nearest == band or (lead <= TIE and curves[band][0] <= target <= max(curves[band])):
            return band, curves[band]
        gain, offset = np.polyfit(order, values, 1)
        guess = int(np.clip(np.round((target - offset) / gain), 0, BANDS - 1))
        band = nearest if guess in curves else guess
    raise measure.MeasureError(f"no band search settled on a band after {BANDS} runs")


def pump_grid(vdd, step=PUMP_STEP):
    """Pump sweep points over the working range on a step that ngspice's six-digit sweep holds exactly."""
    count = int(np.floor((vdd - 0.7) / step + 1e-9)) + 1
    return 0.35 + step * np.arange(count)


def lock_point(vctrl, frequencies, target):
    """The lowest vctrl at which the measured tuning curve reaches the target, by linear interpolation."""
    vctrl, frequencies = np.asarray(vctrl, float), np.asarray(frequencies, float)
    above = np.flatnonzero(frequencies >= target)
    if above.size == 0 or frequencies[0] > target:
        raise measure.MeasureError(f"the band spans {frequencies.min():.5g} to {frequencies.max():.5g} Hz, not {target:.5g} Hz")
    high = above[0]
    if high == 0:
        return float(vctrl[0])
    low = high - 1
    share = (target - frequencies[low]) / (frequencies[high] - frequencies[low])
    return float(vctrl[low] + share * (vctrl[high] - vctrl[low]))


def window(reference, feedback):
    """Reference edges that lie inside the span of the feedback edges, so that each can have its own."""
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if feedback.size < 2:
        raise measure.MeasureError(f"{feedback.size} feedback edges, too few to pair with the reference")
    return reference[(reference > feedback[0] - PERIOD / 2) & (reference < feedback[-1] + PERIOD / 2)]


def settle(fitted, tdiv):
    table = ", ".join(f"{v:.4f}, {f / 1e9:.6f}" for v, f in zip(fitted["vctrl"], fitted["frequencies"]))
    # fb edges fall at k / fref + tdiv + lag, so the reference is put there with no lag
    tref = (tdiv - 100e-12) % PERIOD + PERIOD
    parameters = {"ndiv": N, "tdiv": f"{tdiv:.6e}", "tref": f"{tref:.6e}", "vlock": f"{fitted['vlock']:.5f}",
                  "lag": f"{PRESET:.4e}", "cgate": f"{fitted['cgate']:.4e}", "tstop": f"{SETTLE_STOP:.4e}",
                  "table": table, "data": "settle.dat", **pump_bits(fitted["code"], "loop_settle")}
    spice.run("loop settling run", spice.deck("loop_settle", parameters), "settle", minutes=25)
    data = spice.table(spice.folder() / "settle.dat")
    level = spice.vdd() / 2
    reference = measure.crossings(data["time"], data["v(refb_out)"], level)
    feedback = measure.crossings(data["time"], data["v(fb)"], level)
    return measure.phase_errors(window(reference, feedback), feedback)


def transistor_run(fitted, vlock, preset, name, fref=REFERENCE, probe=False, cut=None):
    """The whole loop from its operating point with the filter at vlock, ten judged cycles with the pump three-stated
    and then ten with it enabled, with the reference at fref.

    One period before START the deck moves the reference to lead the last fb edge by preset, and enables the pump half
    a period before the first pump-on edge, ON_CYCLES periods after that fb edge. A probe stops half a period after
    the last pump-off edge, so it holds no pump-on cycle. Given cut, a run whose phase error has moved by more than cut
    from the preset by the last pump-off edge stops half a period after that edge's fb edge, and is marked cut.
    """
    period = 1 / fref
    capture = START - period
    stop = capture + ((OFF_CYCLES + JUDGED + 0.5) if probe else (ON_CYCLES + JUDGED + 0.25)) * period
    parameters = {"fref": f"{fref:.9e}", "tref": f"{QUIET:.6e}", "vlock": f"{vlock:.5f}", "tstop": f"{stop:.6e}",
                  "tsave": f"{START - 3 * period:.6e}", "tcapture": f"{capture:.6e}", "preset": f"{preset:.6e}",
                  "judge": int(cut is not None and not probe), "judged": OFF_CYCLES + JUDGED + 0.5,
                  "cut": f"{1.0 if cut is None else cut:.4e}",
                  "on_cycles": ON_CYCLES, "level": f"{spice.vdd() / 2:.6g}", "high": f"{spice.vdd():.6g}",
                  "width": f"{period / 2 - 40e-12:.6e}", "step": STEP, "longest": LONGEST, "data": f"{name}.dat",
                  **bits(fitted["band"], 3, "band"), **pump_bits(fitted["code"], "loop")}
    body = "\n".join([spice.level("coil"), spice.level("vco"), spice.level("pll"), spice.deck("loop", parameters)])
    text = spice.run(f"whole transistor loop, {name}", body, name, minutes=40)
    found = spice.figures(text)
    enable = found.get("enable", np.nan)
    if not np.isfinite(enable) or not capture < enable or not (probe or enable < stop):
        raise spice.SimulationError(f"{name}: the pump enable time was not printed or falls outside the run")
    if found.get("cut", 0) == 1 and (cut is None or probe):
        raise spice.SimulationError(f"{name}: the deck cut a run that was to run whole")
    data = spice.table(spice.folder() / f"{name}.dat")
    level = spice.vdd() / 2
    time = data["time"]
    return {
        "time": time,
        "period": period,
        "enable": found["enable"],
        "reference": measure.crossings(time, data["v(xpll.refb_out)"], level),
        "feedback": measure.crossings(time, data["v(fb)"], level),
        "oscillator": measure.crossings(time, data["v(xpll.tank_p)"] - data["v(xpll.tank_n)"], 0.0),
        "state": measure.crossings(time, data["v(xpll.xprescaler.q2p)"] - data["v(xpll.xprescaler.q2n)"], 0.0, "fall"),
        "supply": data["i(vdd)"],
        "cut": found.get("cut", 0) == 1,
    }


def split(run):
    """Reference and phase errors of the pump-off and of the pump-on judged cycles of one whole-loop run."""
    on = run["enable"] + run["period"] / 2
    return pump_off(run), judged_edges(run, on)


def pump_off(run):
    """Reference and phase errors of the pump-off judged cycles, which a probe holds as well."""
    off = run["enable"] + run["period"] / 2 - (ON_CYCLES - OFF_CYCLES) * run["period"]
    return judged_edges(run, off)


def placed(errors, preset, tolerance=PLACEMENT):
    """Refuse a run whose first pump-off error is not the preset, as when the deck failed to move its reference."""
    if not abs(errors[0] - preset) <= tolerance:
        raise measure.MeasureError(f"the first judged error is {errors[0] * 1e12:.1f} ps against a preset of "
                                   f"{preset * 1e12:.1f} ps")


def judged_edges(run, first):
    """The reference edges from the first judged one on, each with its nearest feedback edge."""
    reference = run["reference"][run["reference"] >= first - run["period"] / 2][:JUDGED + 1]
    if reference.size < JUDGED + 1:
        raise measure.MeasureError(f"only {reference.size} reference edges after {first:.4g} s")
    return reference, measure.phase_errors(reference, run["feedback"])


def judged_feedback(run, reference):
    """The fb edges paired with the reference edges given."""
    half = run["period"] / 2
    return run["feedback"][(run["feedback"] > reference[0] - half) & (run["feedback"] < reference[-1] + half)]


def delay_edges(run):
    """Reference edges to read the divider delay over: the pump-on judged edges, or the pump-off ones of a cut run."""
    return pump_off(run)[0] if run["cut"] else split(run)[1][0]


def divider_delay(run, reference):
    """Mean delay from the tank crossing that ends each count to its fb edge, over the fb edges of the reference edges
    given, by the divider bench's rule for which crossing clocked an edge."""
    period = run["period"]
    feedback = judged_feedback(run, reference)
    if feedback.size < 2:
        raise measure.MeasureError(f"{feedback.size} fb edges to read the divider delay from")
    delays = divider.trigger_delays(run["oscillator"], run["state"], feedback)
    if np.ptp(delays) > divider.DELAY_SPREAD or not 0 < delays.mean() < period / 2:
        raise measure.MeasureError(f"the divider delays of the whole loop run from {delays.min() * 1e12:.1f} to "
                                   f"{delays.max() * 1e12:.1f} ps")
    return float(delays.mean())


def frequency_offset(errors, period=PERIOD, ratio=N):
    """Oscillator frequency less ratio / period, from the slope of the pump-off phase errors over the judged cycles."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or errors.size < 3 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("a frequency offset needs three finite phase errors or more")
    slope = np.polyfit(np.arange(errors.size), errors, 1)[0]
    return float(ratio / (period + slope) - ratio / period)


def reference_for(fref, offset, ratio=N):
    """Reference frequency at which an oscillator running offset (Hz) above ratio times fref holds its phase."""
    if not (np.isfinite(fref) and np.isfinite(offset)) or fref <= 0:
        raise measure.MeasureError(f"cannot move the reference {fref!r} Hz by an offset of {offset!r} Hz")
    moved = fref + offset / ratio
    if not abs(moved / fref - 1) <= REFERENCE_MOVE:
        raise measure.MeasureError(f"the offset of {offset / 1e6:.1f} MHz moves the reference to {moved / 1e6:.3f} MHz")
    return float(moved)


def recalibrated(vlock, offset, kvco, vctrl_range):
    """vctrl that removes a measured frequency offset at the local tuning gain, kept inside the tuning points."""
    if not (np.isfinite(vlock) and np.isfinite(offset) and np.isfinite(kvco)) or kvco <= 0:
        raise measure.MeasureError(f"cannot move vctrl {vlock!r} by {offset!r} Hz at {kvco!r} Hz/V")
    moved = vlock - offset / kvco
    if not vctrl_range[0] <= moved <= vctrl_range[1]:
        raise measure.MeasureError(f"the offset of {offset / 1e6:.1f} MHz moves vctrl to {moved:.3f} V, off the tuning points")
    return float(moved)


def step_error(model, pump_on, drift):
    """Largest difference between the model's and the pump-on run's phase errors over the judged cycles, as a share of
    the transistor loop's correction by the last of them.

    The correction is the pump-on error removed from the first judged cycle to the last, with the pump-off drift over
    the same cycles added back (measure.correction times the size of the first error). A loop that removes nothing, or
    pushes the error the wrong way, leaves nothing to judge the model against, so it fails rather than divides.
    """
    model, pump_on = np.asarray(model, float), np.asarray(pump_on, float)
    if model.ndim != 1 or model.shape != pump_on.shape or model.size < 2:
        raise measure.MeasureError("model and transistor errors must be equal 1-D arrays of two cycles or more")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(pump_on))):
        raise measure.MeasureError("the step comparison needs finite phase errors")
    removed = measure.correction(pump_on, drift) * abs(pump_on[0])
    if not removed > 0:
        raise measure.MeasureError(f"the transistor loop corrects {removed * 1e12:.3g} ps of the step, so the model "
                                   "cannot be judged against it")
    return float(np.max(np.abs(model - pump_on)) / removed)


def model_blocks(fitted, vlock, tdiv, fref=REFERENCE, gate_load=None):
    """The time-stepped model's view of this corner, its tuning curve moved to lock at the calibrated vctrl."""
    vctrl, frequencies = fitted["vctrl"], np.asarray(fitted["frequencies"], float)
    frequencies = frequencies + N * fref - float(np.interp(vlock, vctrl, frequencies))
    grid, up, dn = fitted["pump"]
    code = fitted["code"]
    curve = [list(map(float, vctrl)), list(map(float, frequencies))]
    return SimpleNamespace(corner=spice.corner(), vdd=spice.vdd(), fref=fref, vmid=fitted["vmid"],
                           tdiv=tdiv, gate_load=fitted["cgate"] if gate_load is None else gate_load,
                           filter=fitted["filter"], tuning={"coupled": {fitted["band"]: curve}, "direct": {}},
                           pump={"vctrl": list(map(float, grid)), "up": {code: list(map(float, up))},
                                 "dn": {code: list(map(float, dn))}},
                           mode_step={})


def linear_loop(fitted, vlock, tdiv, fref=REFERENCE, gate_load=None):
    """The linear model at vlock: the pump code's mean current there and the local Kvco of the fitted curve."""
    grid, up, dn = fitted["pump"]
    icp = 0.5 * (float(np.interp(vlock, grid, up)) + float(np.interp(vlock, grid, dn)))
    kvco = loop_model.local_kvco(fitted["vctrl"], fitted["frequencies"], vlock)
    return loop_model.LinearLoop(icp, kvco, N, fitted["filter"], fitted["cgate"] if gate_load is None else gate_load,
                                 fref, tdiv)


def revision():
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=spice.ROOT, capture_output=True, text=True,
                              timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    return done.stdout.strip() or "unknown"


def plot(folder, target):
    """Lock transient PNG from the summary that the loop bench left in folder."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    summary = json.loads((folder / SUMMARY).read_text())
    run = f"{summary['corner']}, {summary['revision']}, {summary['date']}"
    points = [("typical lock point", summary)]
    if summary.get("low_gain"):
        points.append((f"lowest-Kvco lock point, {summary['low_gain']['vctrl']:.3f} V", summary["low_gain"]))
    figure, panels = plt.subplots(1 + len(points), 1, figsize=(6, 3 + 3 * len(points)), dpi=90)
    upper = panels[0]
    settling = np.asarray(summary["settle_ps"], float)
    upper.plot(np.arange(settling.size) / REFERENCE * 1e6, settling)
    upper.set_xlabel("time (us)")
    upper.set_ylabel("phase error (ps)")
    upper.set_title(f"Settling run, behavioural oscillator and divider, transistor pump\n({run})", fontsize=9)
    for axes, (name, point) in zip(panels[1:], points):
        for key, style, label in (("pump_on_ps", "-o", "transistors, pump on"),
                                  ("pump_off_ps", "--s", "transistors, pump off"),
                                  ("model_ps", ":^", "time-stepped model"), ("linear_ps", "-.v", "linear model"),
                                  ("averaged_ps", ":", "linear model, averaged PFD")):
            if point.get(key):
                axes.plot(point[key], style, label=label)
        axes.set_xlabel("reference cycle")
        axes.set_ylabel("phase error (ps)")
        axes.set_title(f"Whole loop on transistors, extracted vco_core, {summary['preset_ps']:.0f} ps step, {name}\n"
                       f"({run})", fontsize=9)
        axes.legend(fontsize=8)
    for axes in panels:
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def measured(fitted, vlock, preset, name, fref=REFERENCE, probe=False, cut=None):
    """One whole-loop run with its pump-off errors, their drift and the frequency offset that they show."""
    run = transistor_run(fitted, vlock, preset, name, fref, probe, cut)
    _, off_errors = pump_off(run)
    placed(off_errors, preset)
    return {"run": run, "off": off_errors, "drift": off_errors[-1] - off_errors[0],
            "offset": frequency_offset(off_errors, run["period"])}


def held(last, fref, vlock, first_offset, calibrations):
    """A lock point's figures from its last whole-loop run."""
    run = last["run"]
    _, (reference, on_errors) = split(run)
    return {"run": run, "fref": fref, "vlock": vlock, "offset": first_offset, "calibrations": calibrations,
            "drift": last["drift"], "reference": reference, "on": on_errors, "off": last["off"],
            "tdiv": divider_delay(run, reference)}


def in_lock(last):
    return abs(last["drift"]) <= DRIFT_TARGET and not last["run"]["cut"]


def lock_run(fitted, vlock, preset, kvco, label, first=None):
    """Whole-loop runs at the typical lock point, vlock moved after each run whose pump-off drift exceeds
    DRIFT_TARGET. first is the first run when it has been made already. Every run but the last may be cut."""
    low, high = fitted["vctrl"][0], fitted["vctrl"][-1]
    last = first or measured(fitted, vlock, preset, f"{label}_0", cut=CUT)
    first_offset = last["offset"]
    for attempt in range(CALIBRATIONS + 1):
        if attempt:
            last = measured(fitted, vlock, preset, f"{label}_{attempt}", cut=None if attempt == CALIBRATIONS else CUT)
        if in_lock(last) or attempt == CALIBRATIONS:
            break
        vlock = recalibrated(vlock, last["offset"], kvco, (low, high))
    return held(last, REFERENCE, vlock, first_offset, attempt)


def reference_run(fitted, vlock, preset, label, fref, fallback=None):
    """Whole-loop runs at a lock point that the reference holds: a probe reads the pump-off offset at fref, and each
    run after it moves the reference by the offset of the run before.

    The pump is three-stated until after the pump-off cycles, so a moved reference leaves the oscillator's run up to
    them as it was, and one move normally brings the drift within DRIFT_TARGET. A probe that cannot be read, as when
    fref lies so far off that its first error misses the preset, is made again at the reference that fallback() gives.
    """
    try:
        last = measured(fitted, vlock, preset, f"{label}_probe", fref, probe=True)
    except measure.MeasureError as error:
        if fallback is None:
            raise
        print(f"loop: {label} probe at {fref / 1e6:.3f} MHz not read ({error}), made again", file=sys.stderr)
        fref = fallback()
        last = measured(fitted, vlock, preset, f"{label}_probe_again", fref, probe=True)
    first_offset = last["offset"]
    for attempt in range(1, CALIBRATIONS + 1):
        fref = reference_for(fref, last["offset"])
        last = measured(fitted, vlock, preset, f"{label}_{attempt}", fref, cut=None if attempt == CALIBRATIONS else CUT)
        if in_lock(last):
            break
    return held(last, fref, vlock, first_offset, attempt)


def compared(fitted, point, gate_load):
    """Phase errors of the time-stepped and linear models for the pump-on cycles of one lock point, and their
    agreement with the transistor loop.

    The linear model is judged with its PFD sampling at the reference edges. Its averaged response, with the half
    period of delay that G(s) holds for the sampling, is compared too but only printed, because it lags a sampled loop
    by about a cycle over the first cycles whatever the loop's values.
    """
    on, fref, vlock = point["on"], point["fref"], point["vlock"]
    stepped_errors = stepped.phase_step(model_blocks(fitted, vlock, point["tdiv"], fref, gate_load), fitted["band"],
                                        fitted["code"], N, float(on[0]), JUDGED + 1)
    linear = linear_loop(fitted, vlock, point["tdiv"], fref, gate_load)
    linear_errors = linear.sampled_phase_step(float(on[0]), JUDGED + 1)
    averaged_errors = linear.phase_step(float(on[0]), JUDGED + 1)
    return {"stepped": stepped_errors, "linear": linear_errors, "averaged": averaged_errors,
            "stepped_error": step_error(stepped_errors, on, point["drift"]),
            "linear_error": step_error(linear_errors, on, point["drift"]),
            "averaged_error": step_error(averaged_errors, on, point["drift"])}


def agreement(comparisons):
    """The worst agreement of the time-stepped and the sampled linear model over the lock points' comparisons."""
    if not comparisons:
        raise measure.MeasureError("no model comparison to judge")
    return float(max(max(found["stepped_error"], found["linear_error"]) for found in comparisons))


def low_gain_reference(fitted, vlock, offset):
    """Reference frequency of the second lock point's probe when the one at the settled read over N cannot be read.

    The oscillator bench's settled read there is moved by what a whole-loop run at the typical point ran beyond the
    fitted curve: the target and that run's pump-off offset, less the curve at its vctrl.
    """
    beyond = N * REFERENCE + offset - float(np.interp(vlock, fitted["vctrl"], fitted["frequencies"]))
    return (fitted["low_gain_settled"] + beyond) / N


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--null", action="store_true", help="zero preset error, for the drift check")
    arguments = parser.parse_args()
    null = arguments.null or os.environ.get("ARMSWING_NULL") == "1"
    preset = 0.0 if null else PRESET
    # the summary names the tree that the bench started from
    started_from = revision()

    fitted = fit(corner_blocks())
    spice.say("lock_band", fitted["band"])
    spice.say("pump_code", fitted["code"])

    # the second point starts from the oscillator bench's settled read beside the first typical run, which then places
    # the settling run; both run beside the typical point's recalibrations, and the divider delay cancels out of the
    # settling run
    vlow = fitted["low_gain_vctrl"]
    kvco = bandplan.slope(fitted["vctrl"], fitted["frequencies"], vlow)
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        starting = pool.submit(measured, fitted, fitted["vlock"], preset, "whole_loop_0", cut=CUT)
        second = None
        if not null:
            second = pool.submit(reference_run, fitted, vlow, preset, "low_gain", fitted["low_gain_settled"] / N,
                                 lambda: low_gain_reference(fitted, fitted["vlock"], starting.result()["offset"]))
        first = starting.result()
        settling = pool.submit(settle, fitted, divider_delay(first["run"], delay_edges(first["run"])))
        # the fitted vctrl is moved until the pump-off loop holds its phase, so that the judged cycles start in lock
        typical = lock_run(fitted, fitted["vlock"], preset, fitted["kvco"], "whole_loop", first=first)
        errors = settling.result()
        low = second.result() if second else None

    run, reference, on_errors = typical["run"], typical["reference"], typical["on"]
    spice.say("divider_delay_ps", typical["tdiv"] * 1e12)
    spice.say("settle_error_ps", measure.settle_error(errors) * 1e12)
    spice.say("settle_final_ps", errors[-1] * 1e12)
    spice.say("fit_offset_mhz", typical["offset"] / 1e6)
    spice.say("calibrations", typical["calibrations"])
    spice.say("lock_vctrl_v", typical["vlock"])
    spice.say("drift_ps", typical["drift"] * 1e12)
    spice.say("preset_error_ps", on_errors[0] * 1e12)
    spice.say("final_error_ps", on_errors[-1] * 1e12)

    summary = {"corner": spice.corner(), "revision": started_from, "date": datetime.date.today().isoformat(),
               "preset_ps": preset * 1e12, "settle_ps": list(errors * 1e12), "pump_on_ps": list(on_errors * 1e12),
               "pump_off_ps": list(typical["off"] * 1e12)}
    if low:
        spice.say("correction", measure.correction(on_errors, typical["drift"]))
        models = compared(fitted, typical, fitted["cgate"])
        spice.say("stepped_error_pct", models["stepped_error"] * 100)
        spice.say("linear_error_pct", models["linear_error"] * 100)
        spice.say("linear_averaged_error_pct", models["averaged_error"] * 100)
        summary.update(model_ps=list(models["stepped"] * 1e12), linear_ps=list(models["linear"] * 1e12),
                       averaged_ps=list(models["averaged"] * 1e12))

        # second lock point
        spice.say("low_gain_fref_mhz", low["fref"] / 1e6)
        spice.say("low_gain_kvco_mhz_v", kvco / 1e6)
        spice.say("low_gain_fit_offset_mhz", low["offset"] / 1e6)
        spice.say("low_gain_calibrations", low["calibrations"])
        spice.say("low_gain_vctrl_v", low["vlock"])
        spice.say("low_gain_drift_ps", low["drift"] * 1e12)
        spice.say("low_gain_correction", measure.correction(low["on"], low["drift"]))
        low_models = compared(fitted, low, fitted["low_gain_cgate"])
        spice.say("low_gain_stepped_error_pct", low_models["stepped_error"] * 100)
        spice.say("low_gain_linear_error_pct", low_models["linear_error"] * 100)
        spice.say("low_gain_linear_averaged_error_pct", low_models["averaged_error"] * 100)
        spice.say("step_error_pct", agreement([models, low_models]) * 100)
        summary["low_gain"] = {"fref_mhz": low["fref"] / 1e6, "vctrl": low["vlock"],
                               "pump_on_ps": list(low["on"] * 1e12), "pump_off_ps": list(low["off"] * 1e12),
                               "model_ps": list(low_models["stepped"] * 1e12),
                               "linear_ps": list(low_models["linear"] * 1e12),
                               "averaged_ps": list(low_models["averaged"] * 1e12)}

    for count in measure.cycle_counts(run["oscillator"], judged_feedback(run, reference)):
        spice.say("divide_ratio", count)
    power = measure.supply_power(run["time"], run["supply"], spice.vdd(), reference[0], reference[-1])
    spice.say("power_mw", power * 1e3)
    (spice.folder() / SUMMARY).write_text(json.dumps(summary) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, stepped.StepError, bandplan.TuningError, loop_model.ModelError,
            blockset.BlocksError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
