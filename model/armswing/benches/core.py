"""Core bench: the oscillator core and its coil alone, the NMOS pair's triode margin in coupled mode."""

import sys

import numpy as np

from .. import measure, spice
from .. import tuning as bandplan
from .vco import READ, _pwl, pair_threshold, schedule

BANDS = (0, 7)
WAVES = ["v(tank_p)", "v(tank_n)", "v(xcore.gate_p)", "v(xcore.gate_n)"]
EDGE = 100e-12


def points(vdd):
    levels = [0.35, vdd / 2, vdd - 0.35]
    return [(BANDS[0], v, 1) for v in levels] + [(BANDS[1], v, 1) for v in reversed(levels)]


def _body(lines):
    return "\n".join([spice.level("coil"), spice.deck("core", {"sweep": "\n".join(lines)})])


def margins(data, spans, vt):
    """The pair's triode margin over the last READ seconds of every span."""
    time = data["time"]
    for name in ["time"] + WAVES:
        values = np.asarray(data.get(name, []), float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise measure.MeasureError(f"the core record's {name} is missing or not finite")
    found = []
    for start, stop in spans:
        chosen = (time >= stop - READ) & (time <= stop)
        if np.count_nonzero(chosen) < 2:
            raise measure.MeasureError(f"the read window before {stop:g} s holds no data")
        found.append(min(bandplan.triode_margin(vt, data["v(xcore.gate_p)"][chosen], data["v(tank_p)"][chosen]),
                         bandplan.triode_margin(vt, data["v(xcore.gate_n)"][chosen], data["v(tank_n)"][chosen])))
    return found


def main():
    vdd = spice.vdd()
    steps = points(vdd)
    spans = schedule(steps)
    lines = []
    for bit in range(3):
        lines.append(f"alter @vband{bit}[pwl] = {_pwl([((band >> bit) & 1) * vdd for band, _, _ in steps], spans, EDGE)}")
    lines.append(f"alter @vctrl[pwl] = {_pwl([v for _, v, _ in steps], spans, 1e-9)}")
    start, stop = spans[0][1] - READ, spans[0][1]
    lines += [f"save {' '.join(WAVES)}", "tran 2p %g 0 4p" % spans[-1][1], f"wrdata core.dat {' '.join(WAVES)}"]
    try:
        spice.run("oscillator core triode check", _body(lines), "core", minutes=10)
        data = spice.table(spice.folder() / "core.dat")
        # the probe sits at the pair's mean gate and drain voltages over the first read
        vt = pair_threshold(measure.mean(data["time"], data["v(xcore.gate_p)"], start, stop),
                            measure.mean(data["time"], data["v(tank_p)"], start, stop), "core_probe")
        found = margins(data, spans, vt)
        amplitude = min(measure.amplitude(data["time"], data["v(tank_p)"] - data["v(tank_n)"], start=stop - READ, stop=stop)
                        for _, stop in spans)
    except (spice.SimulationError, measure.MeasureError, bandplan.TuningError) as error:
        print(error, file=sys.stderr)
        return 1
    spice.say("vgd_margin_v", min(found))
    spice.say("vt_pair_v", vt)
    spice.say("amp_min_v", amplitude)
    return 0


if __name__ == "__main__":
    sys.exit(main())
