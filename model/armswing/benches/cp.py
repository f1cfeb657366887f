"""Pump bench: up and dn currents against vcp over the working range, at code 13 and the extreme codes, and the
charge of the first cycles after the pump leaves three-state."""

import sys

import numpy as np

from .. import measure, spice
from .spe import cycle_charges

CODES = (13, 0, 15)
EDGE = 0.35
POINTS = 45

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


def sweep(codes=CODES, vctrl=None, enable=True, noise_at=None):
    """vcp grid, up and dn currents (A, both positive) for each code, pump supply current and vmid.

    vctrl, when given, sets the sweep grid (see sweep_grid); by default it runs over the working range. enable adds the
    three-state recovery run, and noise_at = (code, vcp) the noise run with both switches on.
    """
    vdd = spice.vdd()
    if vctrl is None:
        vctrl = np.linspace(EDGE, vdd - EDGE, POINTS)
    start, step, count = sweep_grid(vctrl)
    code, point = noise_at if noise_at is not None else (13, vdd / 2)
    if int(code) != code or not 0 <= code <= 15 or not np.isfinite(point):
        raise measure.MeasureError(f"no pump noise run at code {code} and vcp {point}")
    enable_time = FIRST + PERIOD / 2
    parameters = {"middle": f"{vdd / 2:.4f}", "codes": " ".join(str(int(code)) for code in codes),
                  "start": f"{start:.9g}", "stop": f"{start + step * (count - 1) + step / 10:.9g}",
                  "step": f"{step:.9g}", "period": f"{PERIOD:.6e}", "first": f"{FIRST:.4e}", "skew": f"{SKEW:.4e}",
                  "edge": "50p", "overlap": f"{OVERLAP:.4e}", "enable": f"{enable_time:.6e}", "tstep": "2p",
                  "tstop": f"{enable_time + CYCLES * PERIOD + 20e-12:.6e}", "tmax": "4p",
                  "enable_run": int(bool(enable)), "noise": int(noise_at is not None), "noise_code": int(code),
                  "noise_vcp": f"{point:.4f}", "decade": NOISE_POINTS, "fstart": f"{NOISE_SPAN[0]:g}",
                  "fstop": f"{NOISE_SPAN[1]:g}"}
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

    if enable:
        data = spice.table(place / "enable.dat")
        found["enable"] = cycle_charges(data["time"], data["i(vcp)"], enable_time, PERIOD, CYCLES)
    if noise_at is not None:
        data = spice.table(place / "noise.dat")
        found["noise"] = noise_density(data["frequency"], data["onoise_spectrum"])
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
    if not codes or any(not 0 <= code <= 15 for code in codes):
        raise measure.MeasureError(f"pump codes run from 0 to 15, not {codes}")
    values = np.asarray(vctrl_values, float)
    found = sweep(tuple(codes), vctrl=values, enable=False)
    table = {"vctrl": [float(value) for value in values], "up": {}, "dn": {}}
    for code, (vcp, up, dn) in found["codes"].items():
        table["up"][code] = [float(value) for value in np.interp(values, vcp, up)]
        table["dn"][code] = [float(value) for value in np.interp(values, vcp, dn)]
    return table


def noise(code=13, vctrl=None):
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


def main():
    try:
        found = sweep()
        vcp, up, dn = found["codes"][13]
        spice.say("icp_up_ua", float(np.interp(found["vmid"], vcp, up)) * 1e6)
        spice.say("icp_dn_ua", float(np.interp(found["vmid"], vcp, dn)) * 1e6)
        spice.say("icp_up_low_ua", up[0] * 1e6)
        spice.say("icp_dn_low_ua", dn[0] * 1e6)
        spice.say("icp_up_high_ua", up[-1] * 1e6)
        spice.say("icp_dn_high_ua", dn[-1] * 1e6)
        worst = 0.0
        for code, (vcp, up, dn) in found["codes"].items():
            share = mismatch_pct(up, dn)
            worst = max(worst, share)
            if code != 13:
                spice.say(f"icp_code{code}_ua", float(np.interp(found["vmid"], vcp, 0.5 * (up + dn))) * 1e6)
                spice.say(f"cp_mismatch_code{code}_pct", share)
        spice.say("cp_mismatch_pct", worst)
        spice.say("cp_idd_ua", found["idd"] * 1e6)
        spice.say("vmid_v", found["vmid"])
        error, settled, steady = enable_recovery(found["enable"])
        spice.say("enable_charge_fc", steady * 1e15)
        spice.say("enable_error_pct", error)
        spice.say("enable_cycles", settled)
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"cp: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
