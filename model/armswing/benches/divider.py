"""Division limit of the prescaler and counters, fed by the transistor oscillator and by a sine source."""

import sys

import numpy as np

from .. import measure, spice

SETTLE = 8
VCO_SETTLE = 9
SKIP = 2
JUDGED = 5
# the trims share this step, so the search runs see the swing they were trimmed to
POINTS = 16
DELAY_POINTS = 40
VCO_START = 10e-9
VCO_GUESS = 5.5e9
DELAY_AMPLITUDE = 0.8
# fb periods held before the n_sel switch in the delay run, which has no switch: ten periods in all
DELAY_SETTLE = 5
DELAY_SPREAD = 5e-12

# search steps, as ratios to the oscillator top
LOWEST = 0.85
FIRST = 1.05
HIGHEST = 2.25
BISECTIONS = 2

# counter states forced at the start of the sine runs: q0 q1 q2 q3, tc, s2 s1 mc
START_STATES = ("01011111", "10100010", "11011000", "00101101")
STATE_NODES = ("q0", "q1", "q2", "q3", "tc", "s2", "s1", "mc")


def _times(values, name):
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"{name} must be a 1-D array of finite times")
    if np.any(np.diff(values) <= 0):
        raise measure.MeasureError(f"{name} must rise strictly")
    return values


def trigger_delays(clock, state, edges):
    """Delay of each output edge from the input crossing that clocked it.

    The crossing is the last rising input crossing before the last prescaler state change ahead of the edge.
    """
    clock, state, edges = _times(clock, "clock crossings"), _times(state, "state changes"), _times(edges, "output edges")
    delays = []
    for edge in edges:
        earlier = state[state < edge]
        if earlier.size == 0:
            raise measure.MeasureError(f"no prescaler state change before the edge at {edge:g} s")
        source = clock[clock < earlier[-1]]
        if source.size == 0:
            raise measure.MeasureError(f"no input crossing before the state change at {earlier[-1]:g} s")
        delays.append(edge - source[-1])
    return np.asarray(delays)


def settle_times(time, signal, clock, high):
    """Longest time from a rising clock crossing to the signal reaching 90% (rising) or 10% (falling) of high."""
    clock = _times(clock, "clock crossings")
    if not np.isfinite(high) or high <= 0:
        raise measure.MeasureError(f"the signal's high level must be positive, not {high!r}")
    changes = np.sort(np.concatenate([measure.crossings(time, signal, 0.9 * high, "rise"),
                                      measure.crossings(time, signal, 0.1 * high, "fall")]))
    changes = changes[changes > clock[0]]
    if changes.size == 0:
        raise measure.MeasureError("the signal does not change after the first clock crossing")
    sources = clock[np.searchsorted(clock, changes, side="left") - 1]
    return float(np.max(changes - sources))


def hold_glitch(time, signal, clock, high):
    """Largest excursion toward the other rail in a clock cycle that starts and ends at the same logic level."""
    clock = _times(clock, "clock crossings")
    if not np.isfinite(high) or high <= 0:
        raise measure.MeasureError(f"the signal's high level must be positive, not {high!r}")
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    measure.crossings(time, signal, high / 2)
    if clock.size < 2:
        raise measure.MeasureError("fewer than two clock crossings")
    worst = None
    for start, stop in zip(clock[:-1], clock[1:]):
        inside = signal[(time >= start) & (time <= stop)]
        if inside.size == 0:
            continue
        first, last = np.interp([start, stop], time, signal) > high / 2
        if first == last:
            excursion = high - inside.min() if first else inside.max()
            worst = excursion if worst is None else max(worst, excursion)
    if worst is None:
        raise measure.MeasureError("no clock cycle holds the signal at one level")
    return float(worst)


def leading_errors(counts, ratio):
    """How many counts at the start differ from ratio before every later one equals it."""
    counts = np.asarray(counts)
    wrong = np.flatnonzero(counts != ratio)
    return 0 if wrong.size == 0 else int(wrong[-1]) + 1


def split_counts(clock, edges, switch, skip=SKIP):
    """Counts under n_sel 1 (before switch) and n_sel 0 (after), each without its first skip periods."""
    edges = edges[(edges > clock[0]) & (edges <= clock[-1])]
    counts = measure.cycle_counts(clock, edges)
    starts, stops = edges[:-1], edges[1:]
    before = counts[stops < switch][skip:]
    after = counts[starts > switch][skip:]
    return before, after


def judged(counts, ratio):
    counts = np.asarray(counts)
    return counts.size >= JUDGED and bool(np.all(counts == ratio))


def search(divides, fed):
    """Highest step ratio that divides, and whether a higher one was left untested, by bisection.

    divides(ratio) runs one step. The first step is the div_margin limit, so that its verdict never rests on a
    bisection. A failing step below a passing one is not looked for.
    """
    if fed and divides(FIRST):
        low, high, open_top = FIRST, HIGHEST, True
    else:
        high = FIRST if fed else 1.0
        if not divides(LOWEST):
            return None, False
        low, open_top = LOWEST, False
    for _ in range(BISECTIONS):
        middle = round((low + high) / 2, 4)
        if divides(middle):
            low = middle
        else:
            high, open_top = middle, False
    return low, open_top


def start_line(state):
    """A .ic line that holds the counters' clock low and forces their flops into state, if one is given."""
    if state is None:
        # the clock held low opens the loop of prescaler and counter latches, which leaves newton no single solution
        return ".ic v(pout)=0"
    if len(state) != len(STATE_NODES) or set(state) - {"0", "1"}:
        raise ValueError(f"a start state is {len(STATE_NODES)} bits, not {state!r}")
    level = spice.vdd()
    forced = " ".join(f"v(xcount.qb_{node})={0 if bit == '1' else level}" for node, bit in zip(STATE_NODES, state))
    return f".ic v(pout)=0 {forced}"


def _deck(name, parameters):
    """Coil, oscillator level and the bench deck."""
    return spice.level("coil") + spice.level("vco") + spice.deck(name, parameters)


def _waves(path):
    data = spice.table(path)
    time = data["time"]
    tank = data["v(tank_p)"] - data["v(tank_n)"]
    level = spice.vdd() / 2
    return {"time": time, "tank": tank, "pout": data["v(pout)"], "mc": data["v(mc)"],
            "clock": measure.crossings(time, tank, 0.0),
            "fb": measure.crossings(time, data["v(fb)"], level),
            "state": measure.crossings(time, data["v(xpre.q2p)"] - data["v(xpre.q2n)"], 0.0, "fall")}


def _log_values(text, key):
    """Numbers after each word of an echoed run line, by word."""
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == key:
            return {name: float(value) for name, value in zip(words[1::2], words[2::2])}
    raise spice.SimulationError(f"{key} is missing from the divider log")


def oscillator_runs(modes=(1, 0)):
    """Oscillator-fed runs in band 7 at vctrl = vdd, for each mode: frequency, amplitude, counts, mc and currents."""
    period = 32 / VCO_GUESS
    switch = VCO_START + VCO_SETTLE * period
    stop = switch + VCO_SETTLE * period
    parameters = {"modes": " ".join(str(mode) for mode in modes), "switch": f"{switch:.4e}", "stop": f"{stop:.4e}",
                  "start": f"{VCO_START:.4e}", "step": f"{1 / (40 * VCO_GUESS):.4e}", "prefix": "divider_vco",
                  "supply": f"{spice.vdd():g}"}
    text = spice.run("divider fed by the oscillator", _deck("divider_vco", parameters), "divider_vco", minutes=20)
    found = {}
    for mode in modes:
        waves = _waves(spice.folder() / f"divider_vco_{mode}")
        time, tank = waves["time"], waves["tank"]
        # read in the second window, where the tank has settled furthest
        frequency = measure.frequency(time, tank, 0.0, switch, stop)
        amplitude = measure.amplitude(time, tank, switch, stop)
        fb = waves["fb"][waves["fb"] > VCO_START]
        n32, n31 = split_counts(waves["clock"], fb, switch)
        later = time > VCO_START
        pout = measure.crossings(time[later], waves["pout"][later], spice.vdd() / 2)
        settle = settle_times(time[later], waves["mc"][later], pout, spice.vdd())
        glitch = hold_glitch(time[later], waves["mc"][later], pout, spice.vdd())
        currents = _log_values(text, f"mode_{mode}")
        found[mode] = {"frequency": frequency, "amplitude": amplitude, "n32": n32, "n31": n31, "mc_settle": settle,
                       "mc_glitch": glitch,
                       "prescaler": currents["prescaler"], "counters": currents["counters"]}
    return found


def sine_runs(frequencies, amplitude, before=1, after=0, prefix="divider_sine", state=None, points=POINTS,
              settle=SETTLE):
    """Sine-fed runs at each frequency, amplitude in V differential peak at the tank; waves and currents by frequency.

    points is the number of time steps in an input cycle, and settle the fb periods before and after the n_sel switch.
    """
    labels = [f"{frequency:.5e}" for frequency in frequencies]
    parameters = {"frequencies": " ".join(labels), "amplitude": f"{amplitude:.4f}", "settle": settle, "points": points,
                  "before": before, "after": after, "prefix": prefix, "start": start_line(state),
                  "supply": f"{spice.vdd():g}", "middle": f"{spice.vdd() / 2:g}"}
    text = spice.run("divider fed by a sine source", _deck("divider", parameters), prefix, minutes=20)
    found = {}
    for frequency, label in zip(frequencies, labels):
        waves = _waves(spice.folder() / f"{prefix}_{label}")
        waves["switch"] = settle * 32 / frequency
        waves["stop"] = 2 * waves["switch"]
        waves["currents"] = _log_values(text, f"run_{label}")
        found[frequency] = waves
    return found


def delay(frequency, n_sel=1, amplitude=DELAY_AMPLITUDE):
    """Delay (s) from a rising differential tank crossing to the fb rising edge that ends the count, sine-fed."""
    if n_sel not in (0, 1):
        raise ValueError(f"n_sel is 0 or 1, not {n_sel!r}")
    waves = sine_runs([frequency], amplitude, n_sel, n_sel, prefix=f"divider_delay{n_sel}", points=DELAY_POINTS,
                      settle=DELAY_SETTLE)[frequency]
    ratio = 32 if n_sel else 31
    fb = waves["fb"][(waves["fb"] > waves["clock"][0]) & (waves["fb"] <= waves["clock"][-1])]
    counts = measure.cycle_counts(waves["clock"], fb)[SKIP:]
    if not judged(counts, ratio):
        raise measure.MeasureError(f"the divider did not divide by {ratio} at {frequency:.4g} Hz: {counts}")
    delays = trigger_delays(waves["clock"], waves["state"], fb[SKIP + 1:])
    if np.ptp(delays) > DELAY_SPREAD:
        raise measure.MeasureError(f"fb delay spreads over {np.ptp(delays) * 1e12:.1f} ps")
    return float(np.mean(delays))


def _span(counts):
    return f"{counts.min()}..{counts.max()}" if counts.size else "none"


def main():
    try:
        oscillator = oscillator_runs()
        top = max(run["frequency"] for run in oscillator.values())
        amplitude = min(run["amplitude"] for run in oscillator.values())
        fed = all(judged(run["n32"], 32) and judged(run["n31"], 31) for run in oscillator.values())
        for mode, run in oscillator.items():
            print(f"oscillator mode {mode}: {run['frequency'] / 1e9:.4f} GHz, {run['amplitude']:.3f} V peak, "
                  f"N 32 counts {_span(run['n32'])}, N 31 counts {_span(run['n31'])}, "
                  f"mc settles {run['mc_settle'] * 1e12:.0f} ps after pout, glitches {run['mc_glitch']:.3f} V",
                  file=sys.stderr)

        starts = []

        def divides(ratio):
            frequency = top * ratio
            state = START_STATES[len(starts) % len(START_STATES)]
            waves = sine_runs([frequency], amplitude, prefix=f"divider_sine{len(starts)}", state=state)[frequency]
            n32, n31 = split_counts(waves["clock"], waves["fb"], waves["switch"])
            passed = judged(n32, 32) and judged(n31, 31)
            first = split_counts(waves["clock"], waves["fb"], waves["switch"], skip=0)[0]
            starts.append(leading_errors(first, 32) if passed else None)
            print(f"sine {frequency / 1e9:.4f} GHz ({ratio:.4g} of the top), start state {state}: "
                  f"N 32 counts {_span(n32)}, N 31 counts {_span(n31)}", file=sys.stderr)
            return passed

        best, open_top = search(divides, fed)
        if best is None:
            raise measure.MeasureError("no step was divided correctly by both 31 and 32")
        if open_top:
            print("no bisection step failed, so div_margin is a lower bound", file=sys.stderr)
    except (spice.SimulationError, measure.MeasureError) as error:
        print(error, file=sys.stderr)
        return 1

    coupled = oscillator[1]
    spice.say("div_margin", best)
    spice.say("f_vco_max_ghz", top / 1e9)
    spice.say("f_divided_ghz", best * top / 1e9)
    spice.say("tank_amplitude_v", amplitude)
    for mode, run in oscillator.items():
        for ratio in (32, 31):
            counts = run[f"n{ratio}"]
            if counts.size:
                spice.say(f"count_n{ratio}_mode{mode}_min", counts.min())
                spice.say(f"count_n{ratio}_mode{mode}_max", counts.max())
    settle = max(run["mc_settle"] for run in oscillator.values())
    spice.say("mc_settle_ps", settle * 1e12)
    spice.say("mc_settle_cycles", settle * top / 4)
    spice.say("mc_glitch_v", max(run["mc_glitch"] for run in oscillator.values()))
    spice.say("start_cycles_max", max(count for count in starts if count is not None))
    spice.say("prescaler_ma", coupled["prescaler"] * 1e3)
    spice.say("counters_ma", coupled["counters"] * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
