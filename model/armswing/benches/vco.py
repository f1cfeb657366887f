"""Oscillator bench: coupled-mode tuning of every band, direct-mode amplitude and start, buffer swing and triode check."""

import json
import sys

import numpy as np

from .. import measure, spice
from .. import tuning as bandplan
from . import peakdet

BANDS = 8
POINTS = 5
LOCK = 5.0e9
LO_RANGE = (4.81e9, 5.03e9)
NOMINAL_BAND = 3

# hold times of a staircase step: from the kick, after a band or mode change, after a vctrl step
FIRST = 45e-9
CHANGE = 20e-9
BANK_ON = 32e-9
HOLD = 17e-9
READ = 7e-9
EDGE = 100e-12
VCTRL_EDGE = 1e-9
START_LIMIT = 1e-6
ENABLE_AT = 5e-9
PK_CLR_HOLD = 200e-9

WAVES = ["v(tank_p)", "v(tank_n)", "v(lo_p)", "v(lo_n)", "v(xvco.xcore.gate_p)", "v(xvco.xcore.gate_n)"]
CURVES = "vco_curves.json"


def working_range():
    return 0.35, spice.vdd() - 0.35


def vctrl_points(count=POINTS):
    low, high = working_range()
    return list(np.linspace(low, high, count))


def schedule(points, first=FIRST, change=CHANGE, hold=HOLD, bank_on=BANK_ON):
    """(start, stop) of each (band, vctrl, mode) point when they are stepped through in one transient.

    A band bit that falls switches its bank capacitor in, and the bank nodes then discharge through their bias
    resistors for about 20 ns, so such a change is held longer than one that only switches capacitance out.
    """
    spans, now, previous = [], 0.0, None
    for point in points:
        if previous is None:
            length = first
        elif previous[0] & ~point[0]:
            length = bank_on
        elif point[0] != previous[0] or point[2] != previous[2]:
            length = change
        else:
            length = hold
        spans.append((now, now + length))
        now += length
        previous = point
    return spans


def _pwl(values, spans, edge):
    pairs = [(0.0, values[0])]
    for value, before, (start, _) in zip(values[1:], values, spans[1:]):
        pairs += [(start, before), (start + edge, value)]
    return "[ " + " ".join(f"{t:.6g} {v:.6g}" for t, v in pairs) + " ]"


def _stepped(points, spans):
    """alter lines that step the band pins, mode and vctrl through the points at the given times."""
    vdd = spice.vdd()
    lines = []
    for bit in range(3):
        levels = [((band >> bit) & 1) * vdd for band, _, _ in points]
        lines.append(f"alter @vband{bit}[pwl] = {_pwl(levels, spans, EDGE)}")
    lines.append(f"alter @vmode[pwl] = {_pwl([mode * vdd for _, _, mode in points], spans, EDGE)}")
    lines.append(f"alter @vctrl[pwl] = {_pwl([float(v) for _, v, _ in points], spans, VCTRL_EDGE)}")
    return lines


def _body(lines):
    return "\n".join([spice.level("coil"), spice.level("vco"), spice.deck("vco", {"sweep": "\n".join(lines)})])


def _read(data, span, point):
    """Figures of one point from the last READ seconds of its span."""
    time = data["time"]
    start, stop = span[1] - READ, span[1]
    plus, minus = data["v(tank_p)"], data["v(tank_n)"]
    middle = start + READ / 2
    chosen = (time >= start) & (time <= stop)
    return {
        "point": point,
        "frequency": measure.differential_frequency(time, plus, minus, start=start, stop=stop),
        "drift": (measure.differential_frequency(time, plus, minus, start=middle, stop=stop)
                  - measure.differential_frequency(time, plus, minus, start=start, stop=middle)),
        "amplitude": measure.amplitude(time, plus - minus, start=start, stop=stop),
        "lo": measure.amplitude(time, data["v(lo_p)"] - data["v(lo_n)"], start=start, stop=stop),
        "gate": (data["v(xvco.xcore.gate_p)"][chosen], data["v(xvco.xcore.gate_n)"][chosen]),
        "drain": (plus[chosen], minus[chosen]),
    }


def _staircase(points, name, probe=False):
    """One transient through (band, vctrl, mode) points; the reads of each point, and the pair threshold if asked."""
    if not points:
        raise ValueError("a staircase needs one point at least")
    spans = schedule(points)
    lines = _stepped(points, spans) + [f"save {' '.join(WAVES)}", "tran 2p %g 0 4p" % spans[-1][1],
                                       f"wrdata {name}.dat {' '.join(WAVES)}"]
    spice.run(f"oscillator bench, {name}", _body(lines), name, minutes=20)
    data = spice.table(spice.folder() / f"{name}.dat")
    reads = [_read(data, span, point) for span, point in zip(spans, points)]
    if not probe:
        return reads, None
    # the probe sits at the pair's mean gate and drain voltages over the first read
    start, stop = spans[0][1] - READ, spans[0][1]
    gate = measure.mean(data["time"], data["v(xvco.xcore.gate_p)"], start, stop)
    drain = measure.mean(data["time"], data["v(tank_p)"], start, stop)
    return reads, pair_threshold(gate, drain, f"{name}_probe")


def pair_threshold(gate, drain, name):
    """Threshold (V) of a kit device of the NMOS pair's size at the given gate and drain voltages."""
    deck = spice.deck("pair_probe", {"gate": f"{gate:.6g}", "drain": f"{drain:.6g}"})
    text = spice.run("nmos pair threshold probe", deck, name, minutes=2)
    found = spice.figures(text)
    if "vt_pair" not in found or not np.isfinite(found["vt_pair"]) or not 0.1 < found["vt_pair"] < 1.0:
        raise spice.SimulationError(f"{name}: the probe threshold was not printed or is out of range")
    return found["vt_pair"]


def tuning_curve(band, vctrl_values, mode=1, name=None):
    return _staircase([(band, float(v), mode) for v in vctrl_values], name or f"vco_b{band}_m{mode}")[0]


def tuning(band, vctrl_values, mode=1):
    """Frequencies (Hz) at the given vctrl values, with this bench's loads, step and settling."""
    return [read["frequency"] for read in tuning_curve(band, vctrl_values, mode)]


def frequencies(points, name):
    """Frequencies (Hz) at (band, vctrl, mode) points, stepped through in one run."""
    return [read["frequency"] for read in _staircase(points, name)[0]]


PRESET = ["xvco.xcore.var_p", "xvco.xcore.var_n", "xvco.xcore.gate_p", "xvco.xcore.gate_n", "xvco.xcore.vb",
          "xvco.xcore.vcm", "xvco.xbuf.gate_p", "xvco.xbuf.gate_n"]


def settled(band, vctrl, stop=200e-9, mode=1):
    """Frequency over the last 10 ns of a long run, and the slow nodes' mean over its last 2 ns, to preset a loop."""
    waves = ["v(tank_p)", "v(tank_n)"] + [f"v({node})" for node in PRESET]
    name = f"vco_settled_b{band}"
    lines = ["save " + " ".join(waves)] + _held(band, vctrl, mode)
    lines += ["tran 2p %g 0 4p" % stop, f"wrdata {name}.dat {' '.join(waves)}"]
    spice.run("oscillator settled nodes", _body(lines), name, minutes=15)
    data = spice.table(spice.folder() / f"{name}.dat")
    time = data["time"]
    last = time >= time[-1] - 2e-9
    frequency = measure.differential_frequency(time, data["v(tank_p)"], data["v(tank_n)"], start=time[-1] - 10e-9)
    return frequency, {node: float(data[f"v({node})"][last].mean()) for node in PRESET}


def _held(band, vctrl, mode):
    vdd = spice.vdd()
    return [f"alter vband{bit} dc = {((band >> bit) & 1) * vdd}" for bit in range(3)] + [
        f"alter vmode dc = {mode * vdd}", f"alter vctrl dc = {vctrl:.6g}"]


# ways to reach the operating point, tried in turn: ngspice's adaptive gmin and source stepping, its fixed ladders
# of 100 steps, the adaptive stepping with a 1 Gohm shunt on every node (it moves the load by 0.02% at tt), then
# the adaptive stepping 1 mV to either side
GATE_LOAD_TRIES = (("1 1 1", "", 0.0), ("1 100 100", "", 0.0), ("1 1 1", "option rshunt=1e9", 0.0),
                   ("1 1 1", "", 1e-3), ("1 1 1", "", -1e-3))


def gate_load(band, vctrl):
    """Capacitance (F) that the varactor gates put on vctrl at 1 MHz, at the operating point."""
    failed = []
    for attempt, (stepping, option, nudge) in enumerate(GATE_LOAD_TRIES):
        lines = _held(band, vctrl + nudge, 1) + [
            option, f"optran {stepping} 1p 10p 0", "ac lin 1 1e6 1e6",
            "let cgate = abs(imag(i(vgate) / v(vctrl))) / (2 * pi * 1e6)", "print cgate"]
        body = "\n".join([spice.level("coil"), spice.level("vco"), spice.deck("vco_gate", {"sweep": "\n".join(lines)})])
        try:
            text = spice.run("oscillator gate load", body, f"vco_gate_b{band}_{attempt}", minutes=10)
        except spice.SimulationError as error:
            failed.append(str(error))
            continue
        found = spice.figures(text)
        if "cgate" not in found or not found["cgate"] > 0:
            raise spice.SimulationError("the varactor gate load was not measured")
        return found["cgate"]
    raise spice.SimulationError(f"no operating point for the gate load at band {band}, vctrl {vctrl:.4g} V: "
                                + "; ".join(failed))


def sweep_points(vctrl):
    """Coupled mode through every band, up and down in turn so that a band change keeps vctrl, then direct mode at
    the bottom of the range, where the direct amplitude is least, through every band.

    The bands go in Gray order, because two band bits switching at once stopped a run on a too small time step.
    """
    order = [band ^ (band >> 1) for band in range(BANDS)]
    points = []
    for index, band in enumerate(order):
        values = vctrl if index % 2 == 0 else vctrl[::-1]
        points += [(band, float(v), 1) for v in values]
    bottom = float(vctrl[0]) if BANDS % 2 == 0 else float(vctrl[-1])
    last = order[-1]
    points += [(last ^ code ^ (code >> 1), bottom, 0) for code in range(BANDS)]
    return points


def start_time(band, vctrl, threshold, name="vco_start"):
    """Times (s) from vco_en rising to amp_ok with amp_sel 0, and to a differential swing of threshold, in direct mode
    from a settled bias and a disabled core.

    pk_clr is held for PK_CLR_HOLD after vco_en rises, as the controller holds it, because the tank common mode rising
    from vss at enable charges the peak detector and asserted amp_ok 20 ns after enable with 10 mV of swing.
    """
    vdd = spice.vdd()
    release = ENABLE_AT + PK_CLR_HOLD
    lines = _held(band, vctrl, 0) + [
        "alter vampsel dc = 0",
        f"alter @ven[pwl] = [ 0 0 {ENABLE_AT:g} 0 {ENABLE_AT + EDGE:g} {vdd:g} ]",
        f"alter @vpkclr[pwl] = [ 0 {vdd:g} {release:g} {vdd:g} {release + EDGE:g} 0 ]",
        "alter @ikick[pulse] = [ 0 0 0 20p 20p 200p 1 ]",
        # a 1 uA offset stands in for mismatch and noise, so the symmetric tank can leave its balance
        "alter ioffset dc = 1u",
        "save v(vco_en) v(amp_ok) v(tank_p) v(tank_n) v(startflag)", f"stop when v(startflag) > {vdd / 2:g}",
        "tran 2p %g 0 4p" % START_LIMIT, f"wrdata {name}.dat v(vco_en) v(amp_ok) v(tank_p) v(tank_n)"]
    spice.run("oscillator start", _body(lines), name, minutes=15)
    data = spice.table(spice.folder() / f"{name}.dat")
    swing = np.abs(data["v(tank_p)"] - data["v(tank_n)"])
    return (enable_to_assert(data["time"], data["v(vco_en)"], data["v(amp_ok)"], vdd / 2, after=release),
            enable_to_assert(data["time"], data["v(vco_en)"], swing, threshold))


def enable_to_assert(time, enable, asserted, level, after=0.0):
    """Time from the first rise of enable through level to the first moment, no sooner than after, at which asserted
    is at or above level."""
    rises = measure.crossings(time, enable, level)
    if rises.size == 0:
        raise measure.MeasureError("vco_en never rises")
    time, asserted = np.asarray(time, float), np.asarray(asserted, float)
    if asserted.shape != time.shape or not np.all(np.isfinite(asserted)):
        raise measure.MeasureError("the asserted record is missing points or not finite")
    begin = max(rises[0], after)
    if begin > time[-1]:
        raise measure.MeasureError(f"the record ends at {time[-1]:.3g} s, before {begin:.3g} s")
    high = np.flatnonzero((time >= begin) & (asserted >= level))
    if high.size == 0:
        raise measure.MeasureError(f"amp_ok does not assert within {time[-1] - rises[0]:.3g} s of vco_en rising")
    index = high[0]
    if index == 0 or time[index - 1] < begin:
        return float(max(time[index], begin) - rises[0])
    share = (level - asserted[index - 1]) / (asserted[index] - asserted[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]) - rises[0])


def main():
    vmid = spice.vdd() / 2
    vctrl = vctrl_points()
    points = sweep_points(vctrl)
    try:
        reads, vt = _staircase(points, "vco_sweep", probe=True)
        coupled = [read for read in reads if read["point"][2] == 1]
        direct = [read for read in reads if read["point"][2] == 0]
        bands = {band: sorted((r for r in coupled if r["point"][0] == band), key=lambda r: r["point"][1])
                 for band in range(BANDS)}
        curves = {band: ([r["point"][1] for r in rows], [r["frequency"] for r in rows]) for band, rows in bands.items()}
        ranges = [bandplan.band_range(*curves[band]) for band in range(BANDS)]
        low, high = bandplan.coverage(ranges)
        overlap = bandplan.least_overlap(ranges)
        gains = [bandplan.slope(*curves[band], vmid) for band in range(BANDS)]
        least = [bandplan.least_segment_slope(*curves[band]) for band in range(BANDS)]
        centres = [float(np.interp(vmid, *curves[band])) for band in range(BANDS)]
        lock_band = bandplan.nearest_band(centres, LOCK)
        nominal = float(np.interp(vmid, [r["point"][1] for r in bands[NOMINAL_BAND]],
                                  [r["amplitude"] for r in bands[NOMINAL_BAND]]))
        in_range = [r["lo"] for r in coupled if LO_RANGE[0] <= r["frequency"] <= LO_RANGE[1]]
        if not in_range:
            raise bandplan.TuningError("no tuning point falls in the LO range")
        weakest_coupled = min(r["amplitude"] for r in coupled)
        weakest_direct = {r["point"][0]: r["amplitude"] for r in direct}
        if sorted(weakest_direct) != list(range(BANDS)):
            raise bandplan.TuningError("a band has no direct-mode read")
        triode = min(min(bandplan.triode_margin(vt, r["gate"][0], r["drain"][0]),
                         bandplan.triode_margin(vt, r["gate"][1], r["drain"][1])) for r in coupled)
        drift = max(abs(r["drift"]) for r in reads)

        thresholds = peakdet.search([0, 1], "vco_peakdet")[0]
        start_band = min(weakest_direct, key=weakest_direct.get)
        start, swing = start_time(start_band, vmid, thresholds[0])
    except (spice.SimulationError, measure.MeasureError, bandplan.TuningError) as error:
        print(error, file=sys.stderr)
        return 1

    (spice.folder() / CURVES).write_text(json.dumps(
        {"corner": spice.corner(), "vdd": spice.vdd(), "coupled": {band: [list(v), list(f)] for band, (v, f) in curves.items()},
         "direct": {band: amplitude for band, amplitude in weakest_direct.items()}}, indent=1))

    spice.say("f_low_ghz", low / 1e9)
    spice.say("f_high_ghz", high / 1e9)
    spice.say("band_overlap_pct", overlap * 100)
    for band, gain in enumerate(gains):
        spice.say(f"kvco_b{band}_mhz_v", gain / 1e6)
    for band, gain in enumerate(least):
        spice.say(f"kvco_least_b{band}_mhz_v", gain / 1e6)
    spice.say("kvco_least_mhz_v", min(least) / 1e6)
    spice.say("lo_swing_v", min(in_range))
    spice.say("coupled_amp_v", nominal)
    spice.say("coupled_amp_min_v", weakest_coupled)
    for band, amplitude in sorted(weakest_direct.items()):
        spice.say(f"direct_amp_b{band}_v", amplitude)
        spice.say(f"direct_start_margin_b{band}", bandplan.ratio(amplitude, thresholds[0]))
    spice.say("direct_start_margin", bandplan.ratio(min(weakest_direct.values()), thresholds[0]))
    spice.say("coupled_amp_margin", bandplan.ratio(weakest_coupled, thresholds[1]))
    spice.say("vgd_margin_v", triode)
    spice.say("vt_pair_v", vt)
    spice.say("kvco_min_mhz_v", min(least) / 1e6)
    spice.say("settle_drift_mhz", drift / 1e6)
    spice.say("start_band", start_band)
    spice.say("start_ns", start * 1e9)
    spice.say("swing_ns", swing * 1e9)
    spice.say("lock_band", lock_band)
    try:
        spice.say("lock_vctrl_v", bandplan.first_crossing(*curves[lock_band], LOCK))
    except bandplan.TuningError as error:
        print(f"band {lock_band} gives no lock vctrl: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
