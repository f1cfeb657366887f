"""Loop bench: the fit, the settling run with a behavioural oscillator and divider, the whole transistor loop and the
time-stepped model of the same phase step."""

import argparse
import datetime
import json
import os
import subprocess
import sys
from types import SimpleNamespace

import numpy as np

from .. import measure, spice, stepped
from .. import tuning as bandplan
from . import cp, divider, vco
from . import model as modelbench

REFERENCE = 156.25e6
PERIOD = 1 / REFERENCE
N = 32
BANDS = 8
# the band that locks 5.0 GHz at tt, where the search starts
FIRST_BAND = 6
TIE = 14e6
TUNING_POINTS = 7
ICP_CODE = 13
PRESET = 250e-12
SETTLE_STOP = 3e-6
QUIET = 20e-9
START = 100e-9
JUDGED = 10
# reference periods from the captured fb edge to the first pump-off and the first pump-on judged edge
OFF_CYCLES = 2
ON_CYCLES = OFF_CYCLES + JUDGED + 1
PLACEMENT = 25e-12
DRIFT_TARGET = 5e-12
CALIBRATIONS = 2
STEP = "2p"
LONGEST = "4p"
PUMP_STEP = 0.025
SUMMARY = "loop_run.json"


def bits(value, width, name):
    return {f"{name}{index}": (value >> index) & 1 for index in range(width)}


def fit():
    """Band, tuning points, gate load, divider delay, pump currents and filter values, all from this corner's benches."""
    target = N * REFERENCE
    vctrl = np.linspace(0.35, spice.vdd() - 0.35, TUNING_POINTS)
    band, frequencies = search_band(vco.frequencies, vctrl, target)
    frequencies = np.asarray(frequencies, float)

    # the tuning points are read early in short runs, so the curve is moved to the frequency of one long run
    settled, _ = vco.settled(band, lock_point(vctrl, frequencies, target), stop=START + JUDGED * PERIOD)
    frequencies = frequencies + settled - target
    lock = lock_point(vctrl, frequencies, target)

    pump = cp.sweep(codes=(ICP_CODE,), vctrl=pump_grid(spice.vdd()), enable=False)
    grid, up, dn = pump["codes"][ICP_CODE]
    return {"band": band, "vctrl": vctrl, "frequencies": frequencies, "vlock": lock,
            "kvco": bandplan.slope(vctrl, frequencies, lock), "cgate": vco.gate_load(band, lock),
            "tdiv": divider.delay(target, 1), "pump": (grid, up, dn), "vmid": pump["vmid"],
            "filter": modelbench.filter_values()}


def search_band(frequencies, vctrl, target, first=FIRST_BAND):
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


def settle(fitted):
    table = ", ".join(f"{v:.4f}, {f / 1e9:.6f}" for v, f in zip(fitted["vctrl"], fitted["frequencies"]))
    # fb edges fall at k / fref + tdiv + lag, so the reference is put there with no lag
    tref = (fitted["tdiv"] - 100e-12) % PERIOD + PERIOD
    parameters = {"ndiv": N, "tdiv": f"{fitted['tdiv']:.6e}", "tref": f"{tref:.6e}", "vlock": f"{fitted['vlock']:.5f}",
                  "lag": f"{PRESET:.4e}", "cgate": f"{fitted['cgate']:.4e}", "tstop": f"{SETTLE_STOP:.4e}",
                  "table": table, "data": "settle.dat", **bits(ICP_CODE, 5, "icp")}
    spice.run("loop settling run", spice.deck("loop_settle", parameters), "settle", minutes=25)
    data = spice.table(spice.folder() / "settle.dat")
    level = spice.vdd() / 2
    reference = measure.crossings(data["time"], data["v(refb_out)"], level)
    feedback = measure.crossings(data["time"], data["v(fb)"], level)
    return measure.phase_errors(window(reference, feedback), feedback)


def transistor_run(fitted, vlock, preset, name):
    """The whole loop from its operating point with the filter at vlock, ten judged cycles with the pump three-stated
    and then ten with it enabled.

    One period before START the deck moves the reference to lead the last fb edge by preset, and enables the pump half
    a period before the first pump-on edge, ON_CYCLES periods after that fb edge.
    """
    capture = START - PERIOD
    stop = capture + (ON_CYCLES + JUDGED + 0.25) * PERIOD
    parameters = {"tref": f"{QUIET:.6e}", "vlock": f"{vlock:.5f}", "tstop": f"{stop:.6e}",
                  "tsave": f"{START - 3 * PERIOD:.6e}", "tcapture": f"{capture:.6e}", "preset": f"{preset:.6e}",
                  "on_cycles": ON_CYCLES, "level": f"{spice.vdd() / 2:.6g}", "high": f"{spice.vdd():.6g}",
                  "width": f"{PERIOD / 2 - 40e-12:.6e}", "step": STEP, "longest": LONGEST, "data": f"{name}.dat",
                  **bits(fitted["band"], 3, "band"), **bits(ICP_CODE, 5, "icp")}
    body = "\n".join([spice.level("coil"), spice.level("vco"), spice.level("pll"), spice.deck("loop", parameters)])
    text = spice.run(f"whole transistor loop, {name}", body, name, minutes=40)
    found = spice.figures(text)
    if not np.isfinite(found.get("enable", np.nan)) or not capture < found["enable"] < stop:
        raise spice.SimulationError(f"{name}: the pump enable time was not printed or falls outside the run")
    data = spice.table(spice.folder() / f"{name}.dat")
    level = spice.vdd() / 2
    time = data["time"]
    return {
        "time": time,
        "enable": found["enable"],
        "reference": measure.crossings(time, data["v(xpll.refb_out)"], level),
        "feedback": measure.crossings(time, data["v(fb)"], level),
        "oscillator": measure.crossings(time, data["v(xpll.tank_p)"] - data["v(xpll.tank_n)"], 0.0),
        "supply": data["i(vdd)"],
    }


def split(run):
    """Reference and phase errors of the pump-off and of the pump-on judged cycles of one whole-loop run."""
    on = run["enable"] + PERIOD / 2
    off = on - (ON_CYCLES - OFF_CYCLES) * PERIOD
    return judged_edges(run, off), judged_edges(run, on)


def placed(errors, preset, tolerance=PLACEMENT):
    """Refuse a run whose first pump-off error is not the preset, as when the deck failed to move its reference."""
    if not abs(errors[0] - preset) <= tolerance:
        raise measure.MeasureError(f"the first judged error is {errors[0] * 1e12:.1f} ps against a preset of "
                                   f"{preset * 1e12:.1f} ps")


def judged_edges(run, first):
    """The reference edges from the first judged one on, each with its nearest feedback edge."""
    reference = run["reference"][run["reference"] >= first - PERIOD / 2][:JUDGED + 1]
    if reference.size < JUDGED + 1:
        raise measure.MeasureError(f"only {reference.size} reference edges after {first:.4g} s")
    return reference, measure.phase_errors(reference, run["feedback"])


def frequency_offset(errors, period=PERIOD, ratio=N):
    """Oscillator frequency less ratio / period, from the slope of the pump-off phase errors over the judged cycles."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or errors.size < 3 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("a frequency offset needs three finite phase errors or more")
    slope = np.polyfit(np.arange(errors.size), errors, 1)[0]
    return float(ratio / (period + slope) - ratio / period)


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


def model_blocks(fitted, vlock):
    """The time-stepped model's view of this corner, its tuning curve moved to lock at the calibrated vctrl."""
    vctrl, frequencies = fitted["vctrl"], np.asarray(fitted["frequencies"], float)
    frequencies = frequencies + N * REFERENCE - float(np.interp(vlock, vctrl, frequencies))
    grid, up, dn = fitted["pump"]
    curve = [list(map(float, vctrl)), list(map(float, frequencies))]
    return SimpleNamespace(corner=spice.corner(), vdd=spice.vdd(), fref=REFERENCE, vmid=fitted["vmid"],
                           tdiv=fitted["tdiv"], gate_load=fitted["cgate"], filter=fitted["filter"],
                           tuning={"coupled": {fitted["band"]: curve}, "direct": {}},
                           pump={"vctrl": list(map(float, grid)), "up": {ICP_CODE: list(map(float, up))},
                                 "dn": {ICP_CODE: list(map(float, dn))}},
                           mode_step={})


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
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 6), dpi=90)
    settling = np.asarray(summary["settle_ps"], float)
    upper.plot(np.arange(settling.size) / REFERENCE * 1e6, settling)
    upper.set_xlabel("time (us)")
    upper.set_ylabel("phase error (ps)")
    upper.set_title(f"Settling run, behavioural oscillator and divider, transistor pump\n({run})", fontsize=9)
    for key, style, label in (("pump_on_ps", "-o", "transistors, pump on"), ("pump_off_ps", "--s", "transistors, pump off"),
                              ("model_ps", ":^", "time-stepped model")):
        if summary.get(key):
            lower.plot(summary[key], style, label=label)
    lower.set_xlabel("reference cycle")
    lower.set_ylabel("phase error (ps)")
    lower.set_title(f"Whole loop on transistors, extracted vco_core, {summary['preset_ps']:.0f} ps step\n({run})", fontsize=9)
    lower.legend(fontsize=8)
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--null", action="store_true", help="zero preset error, for the drift check")
    arguments = parser.parse_args()
    null = arguments.null or os.environ.get("ARMSWING_NULL") == "1"
    preset = 0.0 if null else PRESET
    # the summary names the tree that the bench started from
    started_from = revision()

    fitted = fit()
    spice.say("lock_band", fitted["band"])
    spice.say("divider_delay_ps", fitted["tdiv"] * 1e12)

    errors = settle(fitted)
    spice.say("settle_error_ps", measure.settle_error(errors) * 1e12)
    spice.say("settle_final_ps", errors[-1] * 1e12)

    # the fitted vctrl is moved until the pump-off loop holds its phase, so that the judged cycles start in lock
    vlock = fitted["vlock"]
    low, high = fitted["vctrl"][0], fitted["vctrl"][-1]
    for attempt in range(CALIBRATIONS + 1):
        run = transistor_run(fitted, vlock, preset, f"whole_loop_{attempt}")
        (_, drift_errors), (reference, on_errors) = split(run)
        placed(drift_errors, preset)
        drift = drift_errors[-1] - drift_errors[0]
        offset = frequency_offset(drift_errors)
        if attempt == 0:
            spice.say("fit_offset_mhz", offset / 1e6)
        if abs(drift) <= DRIFT_TARGET or attempt == CALIBRATIONS:
            break
        vlock = recalibrated(vlock, offset, fitted["kvco"], (low, high))
    spice.say("calibrations", attempt)
    spice.say("lock_vctrl_v", vlock)
    spice.say("drift_ps", drift * 1e12)

    spice.say("preset_error_ps", on_errors[0] * 1e12)
    spice.say("final_error_ps", on_errors[-1] * 1e12)

    predicted = []
    if not null:
        spice.say("correction", measure.correction(on_errors, drift))
        predicted = stepped.phase_step(model_blocks(fitted, vlock), fitted["band"], ICP_CODE, N, float(on_errors[0]),
                                       JUDGED + 1)
        spice.say("step_error_pct", step_error(predicted, on_errors, drift) * 100)

    feedback_edges = run["feedback"][(run["feedback"] > reference[0] - PERIOD / 2) & (run["feedback"] < reference[-1] + PERIOD / 2)]
    for count in measure.cycle_counts(run["oscillator"], feedback_edges):
        spice.say("divide_ratio", count)
    power = measure.supply_power(run["time"], run["supply"], spice.vdd(), reference[0], reference[-1])
    spice.say("power_mw", power * 1e3)

    summary = {"corner": spice.corner(), "revision": started_from, "date": datetime.date.today().isoformat(),
               "preset_ps": preset * 1e12, "settle_ps": list(errors * 1e12), "pump_on_ps": list(on_errors * 1e12),
               "pump_off_ps": list(drift_errors * 1e12), "model_ps": list(np.asarray(predicted) * 1e12)}
    (spice.folder() / SUMMARY).write_text(json.dumps(summary) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, stepped.StepError, bandplan.TuningError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
