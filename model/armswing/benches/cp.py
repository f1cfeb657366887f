"""Pump bench: up and dn currents against vcp over the working range at the codes of the trim table, code 13 and the
extreme codes, the charge of the first cycles after the pump leaves three-state, and the charge of one-sided pulses."""

import sys

import numpy as np

from .. import measure, spice, trim
from .spe import cycle_charges, pulse_widths

REFERENCE = 13
TOP = 31
EDGE = 0.35
POINTS = 12

PERIOD = 1 / 156.25e6
FIRST = 1e-9
SKEW = 250e-12
OVERLAP = 150e-12
CYCLES = 10
STEADY = 2
EARLY = 3
TOLERANCE = 5.0
FINEST = 0.025
NOISE_POINTS = 10
NOISE_SPAN = (1e3, 1e9)

# the boost of the dummy follower is rated for 1.3 times about 200 uA, the most a shipped table is expected to set
RATED = 25
WIDTHS = (1e-9, 2e-9, 3e-9)
REPEATS = 1
PULSE_EDGE = 50e-12
# gmin stepping alone, by factors of 2, for the bench's own runs (see benches/cp.sp)
STEPPING = "optran 0 1 1 1p 10p 0\noption gminfactor=2"
STEP_LIMIT = "80p"


def codes():
    """Codes the bench sweeps: 0, the reference code, those of the shipped trim table, the rated code and the top."""
    try:
        table = trim.read_svh()
    except trim.TrimError as error:
        raise measure.MeasureError(f"no trim table to read: {error}") from None
    if any(not 0 <= code <= TOP for code in table):
        raise measure.MeasureError(f"the trim table holds codes outside 0 to {TOP}: {table}")
    return tuple(sorted({0, REFERENCE, *table, RATED, TOP}))


def mismatch_pct(up, dn):
    """Worst abs(up - dn) over their mean, in percent, from two current arrays on one vcp grid."""
    up, dn = np.asarray(up, float), np.asarray(dn, float)
    if up.ndim != 1 or up.shape != dn.shape or up.size == 0:
        raise measure.MeasureError("up and dn must be equal 1-D arrays")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(dn))):
        raise measure.MeasureError("a pump current is not finite")
    if np.any(up <= 0) or np.any(dn <= 0):
        raise measure.MeasureError("a pump current is zero or flows the wrong way")
    return float(np.max(np.abs(up - dn) / (0.5 * (up + dn))) * 100)


def enable_recovery(charges, steady=STEADY, early=EARLY, tolerance=TOLERANCE):
    """Worst error (%) of the first early cycles against the mean of the last steady ones, and the 1-based cycle
    from which every cycle stays within tolerance (%)."""
    charges = np.asarray(charges, float)
    if charges.ndim != 1 or charges.size < early + steady or not np.all(np.isfinite(charges)):
        raise measure.MeasureError(f"need {early + steady} finite cycle charges, got {charges.size}")
    target = charges[-steady:].mean()
    if target == 0:
        raise measure.MeasureError("the steady charge per cycle is zero")
    errors = np.abs(charges / target - 1) * 100
    outside = np.flatnonzero(errors > tolerance)
    settled = int(outside[-1]) + 2 if outside.size else 1
    if settled > charges.size - steady:
        raise measure.MeasureError(f"the charge per cycle does not settle within {tolerance}% in {charges.size} cycles")
    return float(errors[:early].max()), settled, float(target)


def pulse_schedule(widths=WIDTHS, repeats=REPEATS, period=PERIOD, first=FIRST):
    """Start time (s), side and width (s) of each pulse: every width repeats times on up, one idle period, then the
    same on dn."""
    if not widths or any(not 0 < width < period / 2 for width in widths) or repeats < 1:
        raise measure.MeasureError(f"pulse widths must lie between 0 and half a period, not {widths}")
    up = [width for width in widths for _ in range(repeats)]
    slots = [("up", width) for width in up] + [None] + [("dn", width) for width in up]
    return [(first + index * period, *slot) for index, slot in enumerate(slots) if slot is not None]


def pulse_waves(schedule, vdd, edge=PULSE_EDGE, period=PERIOD):
    """PWL sources of the four pfd stage inputs for a schedule of one-sided pulses.

    upsource and dnsource are low while their side conducts, upbsource and dnbsource high.
    """
    waves = {}
    for side in ("up", "dn"):
        points = [(0.0, 0.0)]
        for start, which, width in schedule:
            if which == side:
                points += [(start, 0.0), (start + edge, 1.0), (start + edge + width, 1.0), (start + 2 * edge + width, 0.0)]
        points.append((schedule[-1][0] + period, 0.0))
        active = " ".join(f"{time:.6e} {level * vdd:.4f}" for time, level in points)
        idle = " ".join(f"{time:.6e} {(1 - level) * vdd:.4f}" for time, level in points)
        waves[f"{side}wave"] = f"pwl({idle})"
        waves[f"{side}bwave"] = f"pwl({active})"
    return waves


def pulse_errors(charges, widths, current):
    """Error (%) of each pulse's charge (C, signed as it enters vcp) against current (A) times its width (s).

    current is the up current (positive) for up pulses and minus the dn current for dn pulses.
    """
    charges, widths = np.asarray(charges, float), np.asarray(widths, float)
    if charges.ndim != 1 or charges.shape != widths.shape or charges.size == 0:
        raise measure.MeasureError("charges and widths must be equal 1-D arrays")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(widths)) and np.isfinite(current)):
        raise measure.MeasureError("a pulse charge, width or current is not finite")
    if np.any(widths <= 0) or current == 0:
        raise measure.MeasureError("a pulse width or the pump current is zero or below")
    return (charges / (current * widths) - 1) * 100


def added_charge_error(charges, widths, current):
    """Error (%) of the charge that the widest pulse delivers beyond the narrowest, against current (A) times the added
    width.

    The charge of the switch edges is the same in both pulses and drops out, so this is the error of the current
    itself while one side conducts alone.
    """
    charges, widths = np.asarray(charges, float), np.asarray(widths, float)
    errors = pulse_errors(charges, widths, current)
    if errors.size < 2:
        raise measure.MeasureError("the added charge needs two pulses or more")
    wide, narrow = int(np.argmax(widths)), int(np.argmin(widths))
    if widths[wide] - widths[narrow] < 0.5e-9:
        raise measure.MeasureError("the widest and narrowest pulses differ by less than 0.5 ns")
    return float(((charges[wide] - charges[narrow]) / (current * (widths[wide] - widths[narrow])) - 1) * 100)


def sweep_grid(values, finest=FINEST):
    """Start, step and count of a uniform vcp sweep that holds every value.

    Values on a uniform grid are swept exactly. Others get a grid no coarser than finest (V) and are interpolated.
    """
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("the vctrl values must be two finite values or more")
    spacing = np.diff(values)
    if np.any(spacing <= 0):
        raise measure.MeasureError("the vctrl values must rise strictly")
    span = values[-1] - values[0]
    if np.allclose(spacing, spacing[0], rtol=1e-6, atol=0):
        return float(values[0]), float(spacing[0]), values.size
    count = int(np.ceil(span / min(spacing.min(), finest) - 1e-9)) + 1
    return float(values[0]), span / (count - 1), count


def sweep(codes=(REFERENCE,), vctrl=None, enable=True, noise_at=None, offsets=(), stepping=""):
    """vcp grid, up and dn currents (A, both positive) for each code, pump supply current and vmid.

    vctrl, when given, sets the sweep grid (see sweep_grid); by default it runs over the working range. enable adds the
    three-state recovery run, noise_at = (code, vcp) the noise run with both switches on, and offsets the codes at
    which vdum - vcp (V) is read with both switches off at the two ends of the range. stepping, when given, holds deck
    lines that replace ngspice's operating point stepping for the whole run (STEPPING for the cp bench's own runs).
    """
    vdd = spice.vdd()
    if vctrl is None:
        vctrl = np.linspace(EDGE, vdd - EDGE, POINTS)
    start, step, count = sweep_grid(vctrl)
    code, point = noise_at if noise_at is not None else (REFERENCE, vdd / 2)
    if int(code) != code or not 0 <= code <= TOP or not np.isfinite(point):
        raise measure.MeasureError(f"no pump noise run at code {code} and vcp {point}")
    enable_time = FIRST + PERIOD / 2
    parameters = {"middle": f"{vdd / 2:.4f}", "codes": " ".join(str(int(code)) for code in codes),
                  "start": f"{start:.9g}", "stop": f"{start + step * (count - 1) + step / 10:.9g}",
                  "step": f"{step:.9g}", "period": f"{PERIOD:.6e}", "first": f"{FIRST:.4e}", "skew": f"{SKEW:.4e}",
                  "edge": "50p", "overlap": f"{OVERLAP:.4e}", "enable": f"{enable_time:.6e}", "tstep": "2p",
                  "tstop": f"{enable_time + CYCLES * PERIOD + 20e-12:.6e}", "tmax": STEP_LIMIT,
                  "enable_run": int(bool(enable)), "noise": int(noise_at is not None), "noise_code": int(code),
                  "noise_vcp": f"{point:.4f}", "decade": NOISE_POINTS, "fstart": f"{NOISE_SPAN[0]:g}",
                  "fstop": f"{NOISE_SPAN[1]:g}", "sweeps": 1, "pulse_run": 0, "pulse_code": RATED,
                  "supply": f"{vdd:.4f}", "low": f"{EDGE:.4f}", "high": f"{vdd - EDGE + 1e-4:.4f}",
                  "span": f"{vdd - 2 * EDGE:.4f}", "offsets": int(bool(offsets)),
                  "offset_codes": " ".join(str(int(code)) for code in offsets) or str(REFERENCE),
                  "pulse_low": f"{EDGE:.4f}", "pulse_high": f"{vdd - EDGE:.4f}", "pulse_stop": "1n",
                  "stepping": stepping, **clocked_waves()}
    body = spice.deck("cp", parameters)
    spice.run("charge pump currents against vcp", body, "cp", minutes=15)

    place = spice.folder()
    idle = spice.table(place / "idle.dat")
    found = {"idd": -float(idle["i(vddcp)"][0]), "vmid": float(idle["v(vmid)"][0]), "codes": {}}
    grid = start + step * np.arange(count)
    for code in codes:
        up = spice.table(place / f"up_{code}.dat")
        dn = spice.table(place / f"dn_{code}.dat")
        vcp = up["v-sweep"]
        if vcp.size != count or not (np.allclose(vcp, grid, atol=1e-6) and np.allclose(dn["v-sweep"], grid, atol=1e-6)):
            raise measure.MeasureError(f"code {code}: the sweep holds {vcp.size} points, not the {count} asked for")
        found["codes"][code] = (vcp, up["i(vcp)"], -dn["i(vcp)"])

    found["offset"] = {}
    for code in offsets:
        idle = spice.table(place / f"idle_{code}.dat")
        if idle["v(vcp)"].size != 2:
            raise measure.MeasureError(f"code {code}: the offset sweep holds {idle['v(vcp)'].size} points, not 2")
        found["offset"][code] = idle["v(xcp.vdum)"] - idle["v(vcp)"]

    if enable:
        data = spice.table(place / "enable.dat")
        found["enable"] = cycle_charges(data["time"], data["i(vcp)"], enable_time, PERIOD, CYCLES)
    if noise_at is not None:
        data = spice.table(place / "noise.dat")
        found["noise"] = noise_density(data["frequency"], data["onoise_spectrum"])
    return found


def clocked_waves():
    """Pulse sources of the four pfd stage inputs for the enable run, with ref leading fb by SKEW."""
    up, dn = f"{FIRST:.4e} 50p 50p {SKEW + OVERLAP:.4e} {PERIOD:.6e}", f"{FIRST + SKEW:.4e} 50p 50p {OVERLAP:.4e} {PERIOD:.6e}"
    return {"upwave": f"pulse({{vdd}} 0 {up})", "upbwave": f"pulse(0 {{vdd}} {up})",
            "dnwave": f"pulse({{vdd}} 0 {dn})", "dnbwave": f"pulse(0 {{vdd}} {dn})"}


def pulses(code=RATED, currents=None):
    """Charge (C, as it enters vcp), width (s) and dc current (A, signed as the charge) of every one-sided pulse, by
    end of the range and side.

    currents maps "low" and "high" to the (up, dn) dc currents (A, both positive) of code there; by default they come
    from a sweep of code in the same run folder. Widths are read at mid-rail of upb and dn, the inputs that the main
    switches follow.
    """
    vdd = spice.vdd()
    ends = {"low": EDGE, "high": vdd - EDGE}
    if currents is None:
        vcp, up, dn = sweep((code,), vctrl=np.array(list(ends.values())), enable=False,
                            stepping=STEPPING)["codes"][code]
        currents = {end: (float(np.interp(value, vcp, up)), float(np.interp(value, vcp, dn))) for end, value in ends.items()}
    schedule = pulse_schedule(first=FIRST + PERIOD)
    stop = schedule[-1][0] + PERIOD
    parameters = {"middle": f"{vdd / 2:.4f}", "codes": str(int(code)), "start": "0", "stop": "0", "step": "1",
                  "period": f"{PERIOD:.6e}", "first": f"{FIRST:.4e}", "skew": f"{SKEW:.4e}", "edge": "50p",
                  "overlap": f"{OVERLAP:.4e}", "enable": "0", "tstep": "5p", "tstop": "1n", "tmax": STEP_LIMIT,
                  "enable_run": 0, "noise": 0, "noise_code": code, "noise_vcp": f"{vdd / 2:.4f}", "decade": 1,
                  "fstart": "1e3", "fstop": "1e4", "sweeps": 0, "pulse_run": 1, "pulse_code": int(code),
                  "supply": f"{vdd:.4f}", "low": "0", "high": "0", "span": "1", "offsets": 0,
                  "offset_codes": str(int(code)),
                  "pulse_low": f"{ends['low']:.4f}", "pulse_high": f"{ends['high']:.4f}", "pulse_stop": f"{stop:.6e}",
                  "stepping": STEPPING, **pulse_waves(schedule, vdd)}
    spice.run("charge pump one-sided pulses", spice.deck("cp", parameters), "cp_pulse", minutes=10)

    place = spice.folder()
    found = {}
    for end in ends:
        data = spice.table(place / f"pulse_{end}.dat")
        t = data["time"]
        first = schedule[0][0]
        charges = cycle_charges(t, data["i(vcp)"], first - PERIOD / 4, PERIOD, round((stop - first) / PERIOD))
        slots = np.round((np.array([start for start, _, _ in schedule]) - first) / PERIOD).astype(int)
        sides = [side for _, side, _ in schedule]
        up_widths = pulse_widths(t, vdd - data["v(upb)"], vdd / 2, first - PERIOD / 4, stop)
        dn_widths = pulse_widths(t, data["v(dn)"], vdd / 2, first - PERIOD / 4, stop)
        count = sides.count("up")
        if up_widths.size != count or dn_widths.size != sides.count("dn"):
            raise measure.MeasureError(f"{end} end: {up_widths.size} up and {dn_widths.size} dn pulses, not {count} each")
        up_current, dn_current = currents[end]
        found[end] = {"up": (charges[slots[:count]], up_widths, up_current),
                      "dn": (charges[slots[count:]], dn_widths, -dn_current)}
    return found


def noise_density(frequency, spectrum):
    """A^2/Hz from the rms spectrum (A/sqrt(Hz)) that ngspice writes for the one-ohm sense of the output current."""
    frequency, spectrum = np.asarray(frequency, float), np.asarray(spectrum, float)
    if frequency.ndim != 1 or frequency.shape != spectrum.shape or frequency.size < 2:
        raise measure.MeasureError("a noise spectrum needs equal frequency and density arrays of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(spectrum))):
        raise measure.MeasureError("the noise spectrum holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise measure.MeasureError("the noise frequencies must be positive and rise strictly")
    if np.any(spectrum <= 0):
        raise measure.MeasureError("the noise spectrum holds a density of zero or below")
    return frequency, spectrum ** 2


def currents(codes, vctrl_values):
    """Up and dn currents (A, both positive) of each code at each vctrl value, in one ngspice run.

    Values off a uniform grid are interpolated linearly from a sweep at most FINEST apart.
    """
    codes = [int(code) for code in codes]
    if not codes or any(not 0 <= code <= TOP for code in codes):
        raise measure.MeasureError(f"pump codes run from 0 to {TOP}, not {codes}")
    values = np.asarray(vctrl_values, float)
    found = sweep(tuple(codes), vctrl=values, enable=False)
    table = {"vctrl": [float(value) for value in values], "up": {}, "dn": {}}
    for code, (vcp, up, dn) in found["codes"].items():
        table["up"][code] = [float(value) for value in np.interp(values, vcp, up)]
        table["dn"][code] = [float(value) for value in np.interp(values, vcp, dn)]
    return table


def noise(code=REFERENCE, vctrl=None):
    """Frequency (Hz) and output current noise density (A^2/Hz) with up and dn both held on, white and flicker.

    This is the density while both switches conduct. Between pulses the output sees neither source, so the loop sees this
    density times the share of the reference period for which both conduct. The main switches follow upb (low) and dn
    (high), so that time is about the shorter of the upb and dn pulses of the spe bench (upb_pulse_ps, dn_pulse_ps), not
    min_pulse_ps, which the narrow up output sets. vctrl defaults to vdd / 2.
    """
    vdd = spice.vdd()
    point = vdd / 2 if vctrl is None else float(vctrl)
    grid = (EDGE, vdd - EDGE)
    found = sweep((int(code),), vctrl=grid, enable=False, noise_at=(code, point))
    return found["noise"]


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("no finite values to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def main():
    try:
        swept = codes()
        found = sweep(swept, offsets=(REFERENCE, RATED), stepping=STEPPING)
        vcp, up, dn = found["codes"][REFERENCE]
        spice.say("icp_up_ua", float(np.interp(found["vmid"], vcp, up)) * 1e6)
        spice.say("icp_dn_ua", float(np.interp(found["vmid"], vcp, dn)) * 1e6)
        spice.say("icp_up_low_ua", up[0] * 1e6)
        spice.say("icp_dn_low_ua", dn[0] * 1e6)
        spice.say("icp_up_high_ua", up[-1] * 1e6)
        spice.say("icp_dn_high_ua", dn[-1] * 1e6)
        shares = {}
        for code, (vcp, up, dn) in found["codes"].items():
            shares[code] = mismatch_pct(up, dn)
            if code != REFERENCE:
                spice.say(f"icp_code{code}_ua", float(np.interp(found["vmid"], vcp, 0.5 * (up + dn))) * 1e6)
                spice.say(f"cp_mismatch_code{code}_pct", shares[code])
        spice.say("cp_mismatch_pct", max(shares.values()))
        spice.say("cp_idd_ua", found["idd"] * 1e6)
        spice.say("vmid_v", found["vmid"])
        for code in (REFERENCE, RATED):
            offset = found["offset"][code]
            spice.say(f"dummy_offset_low_code{code}_mv", offset[0] * 1e3)
            spice.say(f"dummy_offset_high_code{code}_mv", offset[-1] * 1e3)
        error, settled, steady = enable_recovery(found["enable"])
        spice.say("enable_charge_fc", steady * 1e15)
        spice.say("enable_error_pct", error)
        spice.say("enable_cycles", settled)

        vcp, up, dn = found["codes"][RATED]
        trains = pulses(RATED, {"low": (up[0], dn[0]), "high": (up[-1], dn[-1])})
        added, raw = [], []
        for end, sides in trains.items():
            for side, (charges, widths, current) in sides.items():
                added.append(added_charge_error(charges, widths, current))
                raw.append(worst(pulse_errors(charges, widths, current)))
                narrow = int(np.argmin(widths))
                spice.say(f"pulse_{side}_{end}_pct", added[-1])
                spice.say(f"pulse_{side}_{end}_raw_pct", raw[-1])
                spice.say(f"pulse_{side}_{end}_edge_fc", (charges[narrow] - current * widths[narrow]) * 1e15)
        spice.say("pulse_error_pct", abs(worst(added)))
        spice.say("pulse_raw_pct", abs(worst(raw)))
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"cp: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
