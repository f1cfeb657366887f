"""Static phase error bench: pfd, pump and filter with vctrl held at three points of its range, fb driven as the
counters drive it. With --sweep it reads the pfd and pump gain near zero skew instead."""

import argparse
import re
import sys

import numpy as np

from .. import blocks as blockset
from .. import loop_model, measure, spice, trim

REFERENCE = 156.25e6
PERIOD = 1 / REFERENCE
FIRST = 1e-9
SETTLE = 2
CYCLES = 2
SKEW = 400e-12
EDGE = 0.35
TSTEP = "1p"
TMAX = "80p"
CODE = 13
FB_EDGE = 120e-12

# fb source lead that aligns the pfd inputs at tt; the bench measures the skew that is left
LEAD = 53e-12

RIPPLE_SETTLE = 4
RIPPLE_CYCLES = 4
RIPPLE_TMAX = "10p"
HARMONICS = 8

SWEEP = (-50e-12, -20e-12, -10e-12, -5e-12, 0.0, 5e-12, 10e-12, 20e-12, 50e-12)
# every skew is held for two cycles and read in the second, because the first still carries about a tenth of the
# charge change from the previous skew
HOLD = 2
STEP_TOLERANCE = 1e-12
SWEEP_TMAX = "40p"


def cycle_charges(t, current, start, period, cycles):
    """Charge of current (A) over each of cycles whole periods from start, by the trapezoid rule (C)."""
    t, current = measure._checked(t, current)
    if not (period > 0 and int(cycles) == cycles and cycles >= 1):
        raise measure.MeasureError("the period must be positive and the cycle count a whole number of one or more")
    bounds = start + period * np.arange(int(cycles) + 1)
    if bounds[0] < t[0] or bounds[-1] > t[-1]:
        raise measure.MeasureError(f"the waveform spans {t[0]:.4g} to {t[-1]:.4g} s, not {bounds[0]:.4g} to {bounds[-1]:.4g} s")
    grid = np.union1d(t[(t > bounds[0]) & (t < bounds[-1])], bounds)
    values = np.interp(grid, t, current)
    running = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))])
    return np.diff(np.interp(bounds, grid, running))


def input_skew(t, reference, feedback, level, start, stop):
    """Mean fb edge minus refb_out edge (s) over the rising reference edges in [start, stop)."""
    edges = measure.crossings(t, reference, level, "rise")
    edges = edges[(edges >= start) & (edges < stop)]
    if edges.size < 2:
        raise measure.MeasureError(f"{edges.size} rising reference edges between {start:.4g} and {stop:.4g} s, fewer than 2")
    return float(np.mean(measure.phase_errors(edges, measure.crossings(t, feedback, level, "rise"))))


def pulse_widths(t, v, level, start, stop):
    """Width (s) of every high pulse of v that rises inside [start, stop) and falls before the waveform ends."""
    rising = measure.crossings(t, v, level, "rise")
    falling = measure.crossings(t, v, level, "fall")
    rising = rising[(rising >= start) & (rising < stop)]
    if rising.size == 0:
        raise measure.MeasureError(f"no pulse rises between {start:.4g} and {stop:.4g} s")
    index = np.searchsorted(falling, rising)
    if index[-1] >= falling.size:
        raise measure.MeasureError(f"the pulse that rises at {rising[-1]:.6g} s does not fall")
    return falling[index] - rising


def lock_error(charge, skew, skewed_charge, skewed_skew):
    """Static phase error (s) and pump current (A) from the net charge per cycle at two measured input skews.

    The skews are fb minus ref at the pfd inputs. The error is the fb lead at which the net charge is zero, so it is
    positive when the pump gives net up charge with the inputs aligned.
    """
    values = np.array([charge, skew, skewed_charge, skewed_skew], float)
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("the charges and skews must be finite")
    if skewed_skew - skew <= 0:
        raise measure.MeasureError(f"the skewed run leads by {skew - skewed_skew:.4g} s, it must lag")
    pump = (skewed_charge - charge) / (skewed_skew - skew)
    if pump <= 0:
        raise measure.MeasureError(f"a later fb edge gave {pump:.4g} A of pump current, not a positive up current")
    return charge / pump - skew, pump


def worst(errors):
    """The error of largest magnitude, kept with its sign."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("the phase errors must be a non-empty list of finite values")
    return float(errors[np.argmax(np.abs(errors))])


def harmonics(t, v, start, period, cycles, count):
    """Amplitude of harmonics 1 to count of v over whole periods from start, after the straight line between the values
    at the window's ends is taken out (a drift of vctrl would otherwise leak into every harmonic)."""
    t, v = measure._checked(t, v)
    if not (period > 0 and int(cycles) == cycles and cycles >= 1 and int(count) == count and count >= 1):
        raise measure.MeasureError("the period must be positive and the cycle and harmonic counts whole and positive")
    stop = start + period * cycles
    if start < t[0] or stop > t[-1]:
        raise measure.MeasureError(f"the waveform spans {t[0]:.4g} to {t[-1]:.4g} s, not {start:.4g} to {stop:.4g} s")
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    values = np.interp(grid, t, v)
    values = values - values[0] - (values[-1] - values[0]) * (grid - start) / (stop - start)
    amplitudes = []
    for k in range(1, int(count) + 1):
        angle = 2 * np.pi * k * (grid - start) / period
        cosine = np.trapezoid(values * np.cos(angle), grid)
        sine = np.trapezoid(values * np.sin(angle), grid)
        amplitudes.append(2 / (stop - start) * np.hypot(cosine, sine))
    return np.array(amplitudes)


def code_bits(code):
    if int(code) != code or not 0 <= code <= 31:
        raise measure.MeasureError(f"pump codes run from 0 to 31, not {code}")
    return {f"b{bit}": (int(code) >> bit) & 1 for bit in range(5)}


def ripple(code=CODE, vctrl=None):
    """Fourier amplitudes (V) of vctrl at the reference harmonics, with the transistor refbuf, pfd, pump and filter at
    zero skew and vctrl loaded by the oscillator's varactors. The measured input skew is returned as well."""
    vdd = spice.vdd()
    point = vdd / 2 if vctrl is None else float(vctrl)
    if not EDGE <= point <= vdd - EDGE:
        raise measure.MeasureError(f"vctrl {point} V lies outside the working range")
    stop = FIRST + (RIPPLE_SETTLE + RIPPLE_CYCLES + 0.5) * PERIOD
    parameters = {"vhold": f"{point:.4f}", "first": f"{FIRST:.4e}", "lead": f"{LEAD:.4e}", "tstep": TSTEP,
                  "tstop": f"{stop:.6e}", "tmax": RIPPLE_TMAX, **code_bits(code)}
    body = spice.deck("ripple", parameters)
    spice.run("vctrl ripple at lock", body, "ripple", minutes=10)

    data = spice.table(spice.folder() / "ripple.dat")
    start = FIRST + (RIPPLE_SETTLE - 0.25) * PERIOD
    amplitude = harmonics(data["time"], data["v(vctrl)"], start, PERIOD, RIPPLE_CYCLES, HARMONICS)
    skew = input_skew(data["time"], data["v(refb_out)"], data["v(fb)"], vdd / 2, start, start + RIPPLE_CYCLES * PERIOD)
    return {"harmonics": list(range(1, HARMONICS + 1)), "amplitude_v": [float(value) for value in amplitude],
            "skew_s": skew}


def fb_wave(offsets):
    """PWL points of the fb source for one falling edge a reference cycle, cycle k moved by offsets[k] (s)."""
    offsets = np.asarray(offsets, float)
    if offsets.ndim != 1 or offsets.size == 0 or not np.all(np.isfinite(offsets)):
        raise measure.MeasureError("the fb offsets must be a non-empty list of finite values")
    falls = PERIOD * np.arange(offsets.size) + offsets
    corners = np.column_stack([falls, falls + FB_EDGE, falls + PERIOD / 2, falls + PERIOD / 2 + FB_EDGE]).ravel()
    if corners[0] <= LEAD - FIRST or np.any(np.diff(corners) <= 0):
        raise measure.MeasureError("the fb offsets move an edge past its neighbour")
    levels = ["{vdd}", "0", "0", "{vdd}"] * offsets.size
    points = [f"{{first+skew-lead{corner:+.6e}}} {level}" for corner, level in zip(corners, levels)]
    return " ".join(["0 {vdd}"] + points)


def code_lines(deck, code, vdd):
    """alter lines that set the pump code on the deck's own icp sources (vicp0, vicp1, ...)."""
    bits = sorted(int(bit) for bit in re.findall(r"(?im)^vicp(\d+)\s", deck))
    if not bits or bits != list(range(len(bits))):
        raise measure.MeasureError(f"the deck's icp sources are bits {bits}, not a run from bit 0")
    if int(code) != code or not 0 <= code < 2 ** len(bits):
        raise measure.MeasureError(f"the deck's {len(bits)} icp bits hold codes 0 to {2 ** len(bits) - 1}, not {code}")
    return "\n".join(f"  alter vicp{bit} = {vdd * ((int(code) >> bit) & 1):.4f}" for bit in reversed(bits))


def spe_deck(points, middle, offsets, stop, skewed=False, code=None, name="spe", tmax=TMAX):
    """The spe deck at the vctrl points (text), fb moved cycle by cycle by offsets, with the 400 ps run at middle if
    skewed. code sets the pump code in place of the deck's own."""
    lines = "" if code is None else code_lines((spice.ROOT / "benches" / "spe.sp").read_text(), code, spice.vdd())
    parameters = {"middle": middle, "first": f"{FIRST:.4e}", "lead": f"{LEAD:.4e}", "points": " ".join(points),
                  "skew": f"{SKEW:.4e}", "tstep": TSTEP, "tstop": f"{stop:.6e}", "tmax": tmax,
                  "fbwave": fb_wave(offsets), "name": name, "skewed": int(bool(skewed)), "code": lines}
    return spice.deck("spe", parameters)


def run():
    vdd = spice.vdd()
    points = {"low": EDGE, "mid": vdd / 2, "high": vdd - EDGE}
    names = {key: f"{value:.4f}" for key, value in points.items()}
    stop = FIRST + (SETTLE + CYCLES + 0.5) * PERIOD
    body = spe_deck(names.values(), names["mid"], np.zeros(SETTLE + CYCLES + 1), stop, skewed=True)
    spice.run("static phase error", body, "spe", minutes=20)

    start = FIRST + (SETTLE - 0.25) * PERIOD
    end = start + CYCLES * PERIOD
    level = vdd / 2
    place = spice.folder()
    found = {}
    for key, name in names.items():
        data = spice.table(place / f"spe_{name}.dat")
        t = data["time"]
        supply = {block: -cycle_charges(t, data[f"i(vdd{block})"], start, PERIOD, CYCLES).mean() / PERIOD
                  for block in ("buf", "pfd", "cp")}
        found[key] = {"charge": cycle_charges(t, data["i(vsense)"], start, PERIOD, CYCLES).mean(),
                      "skew": input_skew(t, data["v(refb_out)"], data["v(fb)"], level, start, end),
                      "up": pulse_widths(t, data["v(up)"], level, start, end).min(),
                      "dn": pulse_widths(t, data["v(dn)"], level, start, end).min(),
                      "upb": pulse_widths(t, vdd - data["v(upb)"], level, start, end).min(),
                      "dnb": pulse_widths(t, vdd - data["v(dnb)"], level, start, end).min(),
                      "supply": supply}
    data = spice.table(place / "spe_skew.dat")
    skewed = cycle_charges(data["time"], data["i(vsense)"], start, PERIOD, CYCLES).mean()
    skewed_skew = input_skew(data["time"], data["v(refb_out)"], data["v(fb)"], level, start, end)
    _, pump = lock_error(found["mid"]["charge"], found["mid"]["skew"], skewed, skewed_skew)
    for point in found.values():
        point["error"] = point["charge"] / pump - point["skew"]
    return found, pump


def cycle_skews(t, reference, feedback, level, start, period, cycles):
    """fb edge minus refb_out edge (s) in each of cycles whole periods from start, which must hold one rising
    reference edge each."""
    edges = measure.crossings(t, reference, level, "rise")
    bounds = start + period * np.arange(int(cycles) + 1)
    counts = np.array([np.count_nonzero((edges >= low) & (edges < high)) for low, high in zip(bounds, bounds[1:])])
    if counts.size == 0 or np.any(counts != 1):
        wrong = int(np.flatnonzero(counts != 1)[0]) if counts.size else 0
        raise measure.MeasureError(f"cycle {wrong} from {start:.4g} s holds {counts[wrong] if counts.size else 0} "
                                   f"rising reference edges, not 1")
    inside = edges[(edges >= bounds[0]) & (edges < bounds[-1])]
    return measure.phase_errors(inside, measure.crossings(t, feedback, level, "rise"))


def incremental_gains(requested, skews, charges, current):
    """Charge per skew between neighbouring skews over the DC pump current (A).

    requested holds the skews asked of the fb source and skews those measured at the pfd inputs (s), in the same rising
    order. Every measured step must agree with its requested step within STEP_TOLERANCE, so a swapped or lost edge
    fails here.
    """
    requested, skews, charges = (np.asarray(values, float) for values in (requested, skews, charges))
    if not (requested.ndim == 1 and requested.size >= 2 and requested.shape == skews.shape == charges.shape):
        raise measure.MeasureError("the requested and measured skews and the charges must be equal lists of two or "
                                   "more")
    if not (np.all(np.isfinite(requested)) and np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise measure.MeasureError("a skew or a charge is not finite")
    if not (np.isfinite(current) and current > 0):
        raise measure.MeasureError(f"the DC pump current is {current!r}, not a positive value")
    asked = np.diff(requested)
    if np.any(asked <= 0):
        raise measure.MeasureError("the requested skews must rise")
    steps = np.diff(skews)
    wrong = np.flatnonzero(np.abs(steps - asked) > STEP_TOLERANCE)
    if wrong.size:
        i = int(wrong[0])
        raise measure.MeasureError(f"the skew step from {requested[i] * 1e12:g} ps measures {steps[i] * 1e12:.3g} ps, "
                                   f"not {asked[i] * 1e12:g} ps")
    return np.diff(charges) / steps / current


def least_gain(gains):
    """The smallest gain over the points of {point: gains}, and its point."""
    if not gains:
        raise measure.MeasureError("no gains to judge")
    found = {}
    for key, values in gains.items():
        values = np.asarray(values, float)
        if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
            raise measure.MeasureError(f"the gains at {key} must be a non-empty list of finite values")
        found[key] = float(values.min())
    key = min(found, key=found.get)
    return found[key], key


def nearest_band(centres, target):
    """The band whose frequency at vmid lies nearest target, as the model bench picks the lock band."""
    centres = np.asarray(centres, float)
    if centres.ndim != 1 or centres.size == 0 or not np.all(np.isfinite(centres)) or not np.isfinite(target):
        raise measure.MeasureError("the band frequencies and the target must be finite")
    return int(np.argmin(np.abs(centres - target)))


def trimmed_code(corner, table=trim.CSV):
    """Lock band at 5.0 GHz from the corner's block set, and its pump code in the shipped trim table."""
    paths = dict(zip(trim.CORNERS, trim.BLOCKS))
    if corner not in paths:
        raise measure.MeasureError(f"no block set for corner {corner}")
    blocks = blockset.load(paths[corner])
    centres = loop_model.vmid_frequencies(blocks.tuning["coupled"], blocks.vmid)
    band = nearest_band(centres, trim.SETTINGS[-1] * REFERENCE)
    return band, trim.read_csv(table)[band]["code"]


def sweep(code):
    """Requested and measured skews, charges, DC pump current and incremental gains at the three vctrl points, at one
    pump code."""
    # imported here because cp imports this module
    from . import cp

    vdd = spice.vdd()
    points = {"low": EDGE, "mid": vdd / 2, "high": vdd - EDGE}
    names = {key: f"{value:.4f}" for key, value in points.items()}
    offsets = np.array([SWEEP[0]] + [skew for skew in SWEEP for _ in range(HOLD)])
    count = offsets.size - 1
    start = FIRST + 0.75 * PERIOD
    stop = start + count * PERIOD + 20e-12
    body = spe_deck(names.values(), names["mid"], offsets, stop, code=code, name="sweep", tmax=SWEEP_TMAX)
    spice.run("pfd and pump gain near zero skew", body, "sweep", minutes=20)
    pump = cp.sweep(codes=(code,), vctrl=list(points.values()), enable=False)
    vcp, up, dn = pump["codes"][code]

    # the cycles from start begin with the second, and each skew is read in the last cycle that holds it
    read = HOLD * np.arange(1, len(SWEEP) + 1) - 1
    place = spice.folder()
    found = {}
    for key, name in names.items():
        data = spice.table(place / f"sweep_{name}.dat")
        t = data["time"]
        charges = cycle_charges(t, data["i(vsense)"], start, PERIOD, count)[read]
        skews = cycle_skews(t, data["v(refb_out)"], data["v(fb)"], vdd / 2, start, PERIOD, count)[read]
        current = 0.5 * (np.interp(points[key], vcp, up) + np.interp(points[key], vcp, dn))
        found[key] = {"vctrl": points[key], "skews": skews, "charges": charges, "current": current,
                      "gains": incremental_gains(SWEEP, skews, charges, current)}
    return found


def write_sweep(found, path):
    lines = ["vctrl_v,skew_ps,measured_skew_ps,charge_fc,icp_ua,gain_to_next"]
    for point in found.values():
        gains = list(point["gains"]) + [float("nan")]
        for skew, measured, charge, gain in zip(SWEEP, point["skews"], point["charges"], gains):
            lines.append(f"{point['vctrl']:.4f},{skew * 1e12:g},{measured * 1e12:.3f},{charge * 1e15:.4f},"
                         f"{point['current'] * 1e6:.3f},{'' if np.isnan(gain) else f'{gain:.4f}'}")
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", action="store_true", help="the skew sweep near zero skew alone, for pfd_gain")
    arguments = parser.parse_args()
    try:
        if arguments.sweep:
            gains()
        else:
            static_error()
    except (spice.SimulationError, measure.MeasureError, trim.TrimError, blockset.BlocksError,
            loop_model.ModelError) as error:
        print(f"spe: {error}", file=sys.stderr)
        return 1
    return 0


def static_error():
    found, pump = run()
    for key, point in found.items():
        spice.say(f"spe_{key}_ps", point["error"] * 1e12)
    spice.say("spe_ps", abs(worst([point["error"] for point in found.values()])) * 1e12)
    spice.say("icp_ua", pump * 1e6)
    spice.say("input_skew_ps", found["mid"]["skew"] * 1e12)
    spice.say("up_pulse_ps", min(point["up"] for point in found.values()) * 1e12)
    spice.say("dn_pulse_ps", min(point["dn"] for point in found.values()) * 1e12)
    spice.say("upb_pulse_ps", min(point["upb"] for point in found.values()) * 1e12)
    spice.say("dnb_pulse_ps", min(point["dnb"] for point in found.values()) * 1e12)
    spice.say("min_pulse_ps", min(min(point["up"], point["dn"]) for point in found.values()) * 1e12)
    for block, current in found["mid"]["supply"].items():
        spice.say(f"idd_{block}_ua", current * 1e6)


def gains():
    band, code = trimmed_code(spice.corner())
    swept = sweep(code)
    write_sweep(swept, spice.folder() / "small_skew_gain.csv")
    for key, point in swept.items():
        spice.say(f"small_skew_gain_{key}", point["gains"].min())
        print(f"spe: gains at vctrl {point['vctrl']:.3f} V, {point['current'] * 1e6:.1f} uA, between "
              f"{', '.join(f'{skew * 1e12:g}' for skew in SWEEP)} ps: "
              f"{' '.join(f'{gain:.3f}' for gain in point['gains'])}", file=sys.stderr)
    spice.say("small_skew_gain", least_gain({key: point["gains"] for key, point in swept.items()})[0])
    spice.say("small_skew_band", band)
    spice.say("small_skew_code", code)


if __name__ == "__main__":
    sys.exit(main())
