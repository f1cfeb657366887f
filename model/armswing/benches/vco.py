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

# every staircase starts from the kick in direct mode, as the controller does, and the gate bias takes about
# 100 ns to settle after the switch to coupled mode
START = 30e-9
SWITCH = 100e-9

# the sweep reads only the amplitude in direct mode, which settles to 1% within 15 ns of a band change. After the
# switch to coupled mode the frequency was still 2.7 MHz low after 140 ns at ff_hot and 1.1 MHz after 190 ns. A band
# change settles the slower the higher the bit that switches, so each change is held by its highest bit, to within
# 0.5 MHz at ff_hot. A step of vctrl onto an end of the range is held 120 ns, since a step across the whole range still
# left 0.4 MHz after 100 ns
DIRECT = 15e-9
SWEEP_SWITCH = 200e-9
SWEEP_BITS = (32e-9, 40e-9, 120e-9)
SWEEP_SETTLE = 120e-9
# every band once, one bit a step, ending in band 6; bit 2 never falls, because a bank switched in by it left band 0's
# direct amplitude still falling by 18% over its read 15 ns later
DIRECT_ORDER = (2, 3, 1, 0, 4, 5, 7, 6)
SWEEP_HOLDS = {"first": START, "direct": DIRECT, "switch": SWEEP_SWITCH, "bits": SWEEP_BITS, "settle": SWEEP_SETTLE}
# the sweep of 1229 ns takes about 15 minutes alone and up to 2.5 times that with every core busy
SWEEP_MINUTES = 50

# a read below FLOOR, or whose second half keeps less than DECAY of the first half's amplitude, does not count as
# oscillating, because the crossings of a silent tank give a frequency of noise; a tank still settling 12 ns after
# a bank change lost 5% between the halves
FLOOR = 0.02
DECAY = 0.9

START_LIMIT = 1e-6
# the start run reads times, not frequency; at 8 ps start_ns moved by 0.01 ns against 4 ps at tt and ss_cold
START_STEP = "8p"
ENABLE_AT = 5e-9
PK_CLR_HOLD = 200e-9

# the thresholds were 0.417 and 0.495 V at ss_cold and 0.460 and 0.546 V at tt
PEAKDET_BRACKETS = ((0.34, 0.54), (0.41, 0.61))
PEAKDET_STEPS = 5

WAVES = ["v(tank_p)", "v(tank_n)", "v(lo_p)", "v(lo_n)", "v(xvco.xcore.gate_p)", "v(xvco.xcore.gate_n)"]
CURVES = "vco_curves.json"


def working_range():
    return 0.35, spice.vdd() - 0.35


def vctrl_points(count=POINTS):
    low, high = working_range()
    return list(np.linspace(low, high, count))


def schedule(points, first=FIRST, change=CHANGE, hold=HOLD, bank_on=BANK_ON, switch=None, switch_back=None,
             direct=None, bits=None, settle=None):
    """(start, stop) of each (band, vctrl, mode) point when they are stepped through in one transient.

    A band change that lets a bit fall is held for bank_on and any other for change. When given, switch is the hold
    after a change from direct to coupled mode, switch_back the hold after a change from coupled to direct mode,
    direct the hold of every step within direct mode, bits the hold of a band change by the highest bit that
    switches, in place of change and bank_on, and settle the hold of a vctrl step onto the lowest or highest vctrl of
    the points, in place of hold.
    """
    ends = {min(point[1] for point in points), max(point[1] for point in points)} if points else set()
    spans, now, previous = [], 0.0, None
    for point in points:
        if previous is None:
            length = first
        elif switch is not None and previous[2] == 0 and point[2] == 1:
            length = switch
        elif switch_back is not None and previous[2] == 1 and point[2] == 0:
            length = switch_back
        elif direct is not None and previous[2] == 0 and point[2] == 0:
            length = direct
        elif bits is not None and point[0] != previous[0]:
            length = bits[(point[0] ^ previous[0]).bit_length() - 1]
        elif previous[0] & ~point[0]:
            length = bank_on
        elif point[0] != previous[0] or point[2] != previous[2]:
            length = change
        elif settle is not None and point[1] in ends:
            length = settle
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


def envelope(time, difference, start, stop):
    """Amplitude over [start, stop], and its change from the first half of the window to the second as a share."""
    middle = (start + stop) / 2
    early = measure.amplitude(time, difference, start=start, stop=middle)
    late = measure.amplitude(time, difference, start=middle, stop=stop)
    return measure.amplitude(time, difference, start=start, stop=stop), late / early - 1 if early > 0 else -1.0


def sustained(amplitude, change):
    return amplitude >= FLOOR and change >= DECAY - 1


def describe(point, amplitude, change):
    band, vctrl, mode = point
    return (f"band {band}, vctrl {vctrl:.3f} V, {'coupled' if mode else 'direct'} mode does not oscillate "
            f"({amplitude * 1e3:.3g} mV, {change * 100:+.3g}% over the read)")


def _read(data, span, point):
    """Figures of one point from the last READ seconds of its span.

    A point that does not oscillate reads with zero amplitude and no frequency, and keeps what was seen in swing and
    change.
    """
    time = data["time"]
    start, stop = span[1] - READ, span[1]
    plus, minus = data["v(tank_p)"], data["v(tank_n)"]
    middle = start + READ / 2
    chosen = (time >= start) & (time <= stop)
    swing, change = envelope(time, plus - minus, start, stop)
    read = {
        "point": point,
        "oscillating": sustained(swing, change),
        "swing": swing,
        "change": change,
        "lo": measure.amplitude(time, data["v(lo_p)"] - data["v(lo_n)"], start=start, stop=stop),
        "gate": (data["v(xvco.xcore.gate_p)"][chosen], data["v(xvco.xcore.gate_n)"][chosen]),
        "drain": (plus[chosen], minus[chosen]),
    }
    if not read["oscillating"]:
        return {**read, "frequency": float("nan"), "drift": float("nan"), "amplitude": 0.0}
    return {
        **read,
        "frequency": measure.differential_frequency(time, plus, minus, start=start, stop=stop),
        "drift": (measure.differential_frequency(time, plus, minus, start=middle, stop=stop)
                  - measure.differential_frequency(time, plus, minus, start=start, stop=middle)),
        "amplitude": swing,
    }


def oscillating(reads):
    """The reads, if every one oscillates; otherwise the error names the points that do not."""
    dead = [describe(read["point"], read["swing"], read["change"]) for read in reads if not read["oscillating"]]
    if dead:
        raise measure.MeasureError("; ".join(dead))
    return reads


def staircase_run(points, name, holds=None, minutes=20):
    """One transient through (band, vctrl, mode) points: the reads of each point, their spans and the waves.

    The tank starts from the kick in direct mode in the first point's band and vctrl, and a first point in coupled
    mode follows START of that. holds overrides the hold times of schedule(), the first one included.
    """
    if not points:
        raise spice.SimulationError(f"{name}: a staircase needs one point at least")
    steps = list(points)
    if points[0][2] != 0:
        steps.insert(0, (points[0][0], points[0][1], 0))
    chosen = {"first": FIRST if len(steps) == len(points) else START, "switch": SWITCH, **(holds or {})}
    every = schedule(steps, **chosen)
    spans = every[len(steps) - len(points):]
    lines = _stepped(steps, every) + [f"save {' '.join(WAVES)}", "tran 2p %g 0 4p" % every[-1][1],
                                      f"wrdata {name}.dat {' '.join(WAVES)}"]
    spice.run(f"oscillator staircase, {name}", _body(lines), name, minutes=minutes)
    data = spice.table(spice.folder() / f"{name}.dat")
    return [_read(data, span, point) for span, point in zip(spans, points)], spans, data


def _staircase(points, name, probe=False, holds=None, minutes=20):
    """The reads of staircase_run(), and the pair threshold if asked.

    The probe sits at the pair's mean gate and drain voltages over the first oscillating read in coupled mode, and
    gives None without one.
    """
    reads, spans, data = staircase_run(points, name, holds, minutes)
    if not probe:
        return reads, None
    running = [stop for (_, stop), read in zip(spans, reads) if read["point"][2] == 1 and read["oscillating"]]
    if not running:
        return reads, None
    stop = running[0]
    gate = measure.mean(data["time"], data["v(xvco.xcore.gate_p)"], stop - READ, stop)
    drain = measure.mean(data["time"], data["v(tank_p)"], stop - READ, stop)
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
    return oscillating(_staircase([(band, float(v), mode) for v in vctrl_values], name or f"vco_b{band}_m{mode}")[0])


def tuning(band, vctrl_values, mode=1):
    """Frequencies (Hz) at the given vctrl values, with this bench's loads, step and settling."""
    return [read["frequency"] for read in tuning_curve(band, vctrl_values, mode)]


def frequencies(points, name, holds=None, minutes=20):
    """Frequencies (Hz) at (band, vctrl, mode) points, stepped through in one run with the given holds."""
    return [read["frequency"] for read in oscillating(staircase_run(points, name, holds, minutes)[0])]


PRESET = ["xvco.xcore.var_p", "xvco.xcore.var_n", "xvco.xcore.gate_p", "xvco.xcore.gate_n", "xvco.xcore.vb",
          "xvco.xcore.vcm", "xvco.xbuf.gate_p", "xvco.xbuf.gate_n"]


def settled(band, vctrl, stop=200e-9, mode=1):
    """Frequency over the last 10 ns of a long run, and the slow nodes' mean over its last 2 ns, to preset a loop.

    The run starts in direct mode and, for coupled mode, switches after START, then holds stop in that mode.
    """
    waves = ["v(tank_p)", "v(tank_n)"] + [f"v({node})" for node in PRESET]
    name = f"vco_settled_b{band}"
    vdd = spice.vdd()
    head = START if mode else 0.0
    lines = ["save " + " ".join(waves)] + _held(band, vctrl, 0)
    if mode:
        lines.append(f"alter @vmode[pwl] = [ 0 0 {head:g} 0 {head + EDGE:g} {mode * vdd:g} ]")
    lines += ["tran 2p %g 0 4p" % (head + stop), f"wrdata {name}.dat {' '.join(waves)}"]
    spice.run("oscillator settled nodes", _body(lines), name, minutes=15)
    data = spice.table(spice.folder() / f"{name}.dat")
    time = data["time"]
    last = time >= time[-1] - 2e-9
    amplitude, change = envelope(time, data["v(tank_p)"] - data["v(tank_n)"], time[-1] - READ, time[-1])
    if not sustained(amplitude, change):
        raise measure.MeasureError(describe((band, vctrl, mode), amplitude, change))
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
    """Direct mode at the bottom of the range, where the direct amplitude is least, through every band, then coupled
    mode through every band with both ends of the range, and every vctrl value in bands 0 and 7.

    No change switches two band bits at once, because that stopped a run on a too small time step, and coupled mode
    starts in the last direct band, so the switch keeps band and vctrl. The direct bands end in band 6, so that the
    coupled bottoms of bands 6, 4, 5 and 7 lead to band 7's upward sweep, the tops come back down to band 0, band 0 is
    swept downward and the bottoms of bands 1, 3 and 2 follow. Bit 2 then switches once in coupled mode. Every band end
    is read after a band change alone or after a vctrl step onto it.
    """
    low, high = float(vctrl[0]), float(vctrl[-1])
    points = [(band, low, 0) for band in DIRECT_ORDER]
    points += [(band, low, 1) for band in (6, 4, 5)]
    points += [(BANDS - 1, float(v), 1) for v in vctrl]
    points += [(band, high, 1) for band in (5, 4, 6, 2, 3, 1)]
    points += [(0, float(v), 1) for v in vctrl[::-1]]
    points += [(band, low, 1) for band in (1, 3, 2)]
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
        f"tran 2p {START_LIMIT:g} 0 {START_STEP}", f"wrdata {name}.dat v(vco_en) v(amp_ok) v(tank_p) v(tank_n)"]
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


def thresholds():
    """Tank amplitudes (V) at which amp_ok asserts with amp_sel 0 and 1.

    Each amp_sel is bisected in its own bracket of PEAKDET_BRACKETS, 5 peak detector runs to 6 mV, against 8 runs to
    4 mV over the peakdet bench's wide bracket, which is still searched if a threshold lies at a bound.
    """
    found = []
    for selection, (low, high) in enumerate(PEAKDET_BRACKETS):
        search = {"low": low, "high": high, "steps": PEAKDET_STEPS}
        text = spice.run("peakdet threshold search", spice.deck("peakdet", {"selections": selection, **search}),
                         f"vco_peakdet_sel{selection}", minutes=10)
        try:
            found.append(peakdet.threshold(text, selection, **search))
        except spice.SimulationError as error:
            print(f"{error}; searching the wide bracket", file=sys.stderr)
            found.append(peakdet.assert_amplitude(selection))
    return found


def curve_figures(coupled, vmid):
    """Band plan figures from the coupled reads, which must all oscillate."""
    bands = {band: sorted((r for r in coupled if r["point"][0] == band), key=lambda r: r["point"][1])
             for band in range(BANDS)}
    curves = {band: ([r["point"][1] for r in rows], [r["frequency"] for r in rows]) for band, rows in bands.items()}
    full = [band for band in range(BANDS) if len(curves[band][0]) >= 3]
    ranges = [bandplan.band_range(*curves[band]) for band in range(BANDS)]
    low, high = bandplan.coverage(ranges)
    centres = [float(np.interp(vmid, *curves[band])) for band in range(BANDS)]
    lock_band = bandplan.nearest_band(centres, LOCK)
    in_range = [r["lo"] for r in coupled if LO_RANGE[0] <= r["frequency"] <= LO_RANGE[1]]
    if not in_range:
        raise bandplan.TuningError("no tuning point falls in the LO range")
    nominal = float(np.interp(vmid, [r["point"][1] for r in bands[NOMINAL_BAND]],
                              [r["amplitude"] for r in bands[NOMINAL_BAND]]))
    figures = {"f_low_ghz": low / 1e9, "f_high_ghz": high / 1e9,
               "band_overlap_pct": bandplan.least_overlap(ranges) * 100}
    least = {band: bandplan.least_segment_slope(*curves[band]) for band in full}
    figures.update({f"kvco_b{band}_mhz_v": bandplan.slope(*curves[band], vmid) / 1e6 for band in full})
    figures.update({f"kvco_least_b{band}_mhz_v": gain / 1e6 for band, gain in least.items()})
    figures.update({"kvco_least_mhz_v": min(least.values()) / 1e6, "kvco_min_mhz_v": min(least.values()) / 1e6,
                    "lo_swing_v": min(in_range), "coupled_amp_v": nominal, "lock_band": lock_band})
    return figures, curves


def main():
    vmid = spice.vdd() / 2
    try:
        reads, vt = _staircase(sweep_points(vctrl_points()), "vco_sweep", probe=True, holds=SWEEP_HOLDS,
                               minutes=SWEEP_MINUTES)
        found = thresholds()
    except (spice.SimulationError, measure.MeasureError, bandplan.TuningError) as error:
        print(error, file=sys.stderr)
        return 1

    # a point that does not oscillate is a finding, not a failed run: it is named, the figures that rest on it are
    # left out or read zero amplitude, and the rest are printed
    for r in reads:
        if not r["oscillating"]:
            print(describe(r["point"], r["swing"], r["change"]), file=sys.stderr)
    coupled = [r for r in reads if r["point"][2] == 1]
    direct = {r["point"][0]: r["amplitude"] for r in reads if r["point"][2] == 0}
    if sorted(direct) != list(range(BANDS)):
        print("a band has no direct-mode read", file=sys.stderr)
        return 1

    for band, amplitude in sorted(direct.items()):
        spice.say(f"direct_amp_b{band}_v", amplitude)
        spice.say(f"direct_start_margin_b{band}", bandplan.ratio(amplitude, found[0]))
    spice.say("direct_start_margin", bandplan.ratio(min(direct.values()), found[0]))
    spice.say("coupled_amp_min_v", min(r["amplitude"] for r in coupled))
    spice.say("coupled_amp_margin", bandplan.ratio(min(r["amplitude"] for r in coupled), found[1]))
    settling = [abs(r["change"]) for r in reads if r["point"][2] == 0 and r["oscillating"]]
    if settling:
        spice.say("direct_settle_pct", max(settling) * 100)

    curves, errors = None, []
    if all(r["oscillating"] for r in coupled):
        try:
            figures, curves = curve_figures(coupled, vmid)
            figures["vgd_margin_v"] = min(min(bandplan.triode_margin(vt, r["gate"][0], r["drain"][0]),
                                              bandplan.triode_margin(vt, r["gate"][1], r["drain"][1])) for r in coupled)
        except bandplan.TuningError as error:
            print(error, file=sys.stderr)
            errors.append(str(error))
        else:
            for name, value in figures.items():
                spice.say(name, value)
            spice.say("vt_pair_v", vt)
            spice.say("settle_drift_mhz", max(abs(r["drift"]) for r in coupled) / 1e6)
            try:
                spice.say("lock_vctrl_v", bandplan.first_crossing(*curves[figures["lock_band"]], LOCK))
            except bandplan.TuningError as error:
                print(f"band {figures['lock_band']} gives no lock vctrl: {error}", file=sys.stderr)
                errors.append(str(error))
    else:
        print("the coupled-mode tuning, Kvco and triode figures are left out, because a coupled point does not "
              "oscillate; their rows are not measured", file=sys.stderr)

    (spice.folder() / CURVES).write_text(json.dumps(
        {"corner": spice.corner(), "vdd": spice.vdd(),
         "coupled": {band: [list(v), list(f)] for band, (v, f) in (curves or {}).items()}, "direct": direct}, indent=1))

    start_band = min(direct, key=direct.get)
    try:
        start, swing = start_time(start_band, vmid, found[0])
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"direct start in band {start_band}: {error}", file=sys.stderr)
        return 1
    spice.say("start_band", start_band)
    spice.say("start_ns", start * 1e9)
    spice.say("swing_ns", swing * 1e9)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
