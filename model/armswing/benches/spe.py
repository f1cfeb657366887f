"""Static phase error bench: pfd, pump and filter with vctrl held at three points of its range, fb driven as the
counters drive it."""

import sys

import numpy as np

from .. import measure, spice

REFERENCE = 156.25e6
PERIOD = 1 / REFERENCE
FIRST = 1e-9
SETTLE = 3
CYCLES = 2
SKEW = 400e-12
EDGE = 0.35
TSTEP = "1p"
TMAX = "10p"
CODE = 13

# fb source lead that aligns the pfd inputs at tt; the bench measures the skew that is left
LEAD = 53e-12

RIPPLE_SETTLE = 4
RIPPLE_CYCLES = 4
HARMONICS = 8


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
    if int(code) != code or not 0 <= code <= 15:
        raise measure.MeasureError(f"pump codes run from 0 to 15, not {code}")
    return {f"b{bit}": (int(code) >> bit) & 1 for bit in range(4)}


def ripple(code=CODE, vctrl=None):
    """Fourier amplitudes (V) of vctrl at the reference harmonics, with the transistor refbuf, pfd, pump and filter at
    zero skew and vctrl loaded by the oscillator's varactors. The measured input skew is returned as well."""
    vdd = spice.vdd()
    point = vdd / 2 if vctrl is None else float(vctrl)
    if not EDGE <= point <= vdd - EDGE:
        raise measure.MeasureError(f"vctrl {point} V lies outside the working range")
    stop = FIRST + (RIPPLE_SETTLE + RIPPLE_CYCLES + 0.5) * PERIOD
    parameters = {"vhold": f"{point:.4f}", "first": f"{FIRST:.4e}", "lead": f"{LEAD:.4e}", "tstep": TSTEP,
                  "tstop": f"{stop:.6e}", "tmax": TMAX, **code_bits(code)}
    body = spice.deck("ripple", parameters)
    spice.run("vctrl ripple at lock", body, "ripple", minutes=10)

    data = spice.table(spice.folder() / "ripple.dat")
    start = FIRST + (RIPPLE_SETTLE - 0.25) * PERIOD
    amplitude = harmonics(data["time"], data["v(vctrl)"], start, PERIOD, RIPPLE_CYCLES, HARMONICS)
    skew = input_skew(data["time"], data["v(refb_out)"], data["v(fb)"], vdd / 2, start, start + RIPPLE_CYCLES * PERIOD)
    return {"harmonics": list(range(1, HARMONICS + 1)), "amplitude_v": [float(value) for value in amplitude],
            "skew_s": skew}


def run():
    vdd = spice.vdd()
    points = {"low": EDGE, "mid": vdd / 2, "high": vdd - EDGE}
    names = {key: f"{value:.4f}" for key, value in points.items()}
    stop = FIRST + (SETTLE + CYCLES + 0.5) * PERIOD
    parameters = {"middle": names["mid"], "first": f"{FIRST:.4e}", "lead": f"{LEAD:.4e}",
                  "points": " ".join(names.values()), "skew": f"{SKEW:.4e}", "tstep": TSTEP, "tstop": f"{stop:.6e}",
                  "tmax": TMAX}
    body = spice.deck("spe", parameters)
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


def main():
    try:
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
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"spe: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
