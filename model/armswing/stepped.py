"""Time-stepped phase model of the loop, built from one corner's measured block parameters."""

import math

import numpy as np

from . import tuning as bandplan

MODES = ("coupled", "direct")
BANDS = 8
STEP_AGREEMENT = 3e6


class StepError(ValueError):
    pass


class ModeStepError(StepError):
    pass


def _finite(values, name):
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < 2:
        raise StepError(f"{name} must be a 1-D array of two values or more")
    if not np.all(np.isfinite(values)):
        raise StepError(f"{name} holds a value that is not finite")
    return values


def _positive(value, name, zero=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise StepError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value) or value < 0 or (value == 0 and not zero):
        raise StepError(f"{name} must be a finite {'non-negative' if zero else 'positive'} number, not {value!r}")
    return value


def _entry(mapping, key, name):
    """A table entry by integer key, also under its string form, since JSON keys are strings."""
    if not isinstance(mapping, dict):
        raise StepError(f"{name} is not a table")
    for candidate in (key, str(key)):
        if candidate in mapping:
            return mapping[candidate]
    raise StepError(f"{name} has no entry {key!r}")


class Filter:
    """Exact update of the loop filter's node voltages (v1 on C1, vcp, vctrl) for a current held into vcp.

    The state matrix is C^-1 G with G a conductance Laplacian, so it is diagonalised through the symmetric
    C^-1/2 G C^-1/2. Nothing ties the filter to ground through a resistor, so one eigenvalue is zero and the
    forced part uses phi1(z) = (exp(z) - 1) / z. With preset (ohm) vcp is also tied to a held source through that
    resistance, and the current given to update() is the source's voltage over it.
    """

    def __init__(self, r1, c1, c2, r3, c3, gate_load, preset=None):
        r1, r3 = _positive(r1, "r1"), _positive(r3, "r3")
        c1, c2, c3 = _positive(c1, "c1"), _positive(c2, "c2"), _positive(c3, "c3")
        gate_load = _positive(gate_load, "gate_load", zero=True)
        g1, g3 = 1 / r1, 1 / r3
        conductance = np.array([[-g1, g1, 0.0], [g1, -g1 - g3, g3], [0.0, g3, -g3]])
        if preset is not None:
            conductance[1, 1] -= 1 / _positive(preset, "preset")
        capacitance = np.array([c1, c2, c3 + gate_load])
        scale = 1 / np.sqrt(capacitance)
        values, vectors = np.linalg.eigh(scale[:, None] * conductance * scale[None, :])
        values[np.abs(values) < 1e-9 * np.abs(values).max()] = 0.0
        self.matrix = conductance / capacitance[:, None]
        self.rates = values
        self.into = vectors.T * np.sqrt(capacitance)[None, :]
        self.out = scale[:, None] * vectors
        self.drive = self.into @ np.array([0.0, 1 / c2, 0.0])

    def update(self, state, current, duration):
        z = self.rates * duration
        decay = np.exp(z)
        small = np.abs(z) < 1e-8
        phi = np.where(small, 1 + z / 2, np.expm1(z) / np.where(small, 1.0, z))
        return self.out @ (decay * (self.into @ state) + duration * phi * self.drive * current)


class Loop:
    """The loop in time steps: PFD, pump against vcp, filter, oscillator, mode-switch trajectory and divider.

    Reference edges fall at k / fref. phase_error is the latest fb edge minus its nearest reference edge, positive
    when fb lags. The PFD is the tri-state kind with no reset delay.
    """

    def __init__(self, blocks, n=32, band=3, mode="coupled", icp=13, steps=32):
        self.blocks = blocks
        self.fref = _positive(blocks.fref, "fref")
        self.period = 1 / self.fref
        self.vdd = _positive(blocks.vdd, "vdd")
        self.vmid = _positive(blocks.vmid, "vmid")
        self.tdiv = _positive(blocks.tdiv, "tdiv", zero=True)
        if self.tdiv >= self.period / 2:
            raise StepError(f"a divider delay of {self.tdiv:g} s is half a reference period or more")
        if not isinstance(steps, (int, np.integer)) or steps < 1:
            raise StepError(f"steps must be a positive whole number, not {steps!r}")
        self.longest = self.period / steps
        filter_values = blocks.filter
        if not isinstance(filter_values, dict):
            raise StepError("filter is not a table of r1, c1, c2, r3 and c3")
        try:
            values = [filter_values[key] for key in ("r1", "c1", "c2", "r3", "c3")]
        except KeyError as missing:
            raise StepError(f"filter has no {missing}") from None
        self.filter = Filter(*values, blocks.gate_load)

        # preset drives vcp through the measured resistance of the vmid buffer and pass gate, so C1 settles through R1
        self.preset_ohm = getattr(blocks, "preset_ohm", None)
        if self.preset_ohm is not None:
            self.preset_ohm = _positive(self.preset_ohm, "preset_ohm")
            self.preset_filter = Filter(*values, blocks.gate_load, preset=self.preset_ohm)
        self._curves = {}
        self._currents = {}
        self._steps = self._mode_steps(getattr(blocks, "mode_step", None))

        self.time = 0.0
        self.edge = 1
        self.state = np.full(3, self.vmid)
        self.cycles = 0.0
        self.queue = []
        self.pfd = 0
        self.phase_error = math.nan
        self.errors = []
        self.switched = None
        self.n, self.band, self.mode, self.icp = None, None, None, None
        self.pump, self.preset, self.running = False, False, True
        self.set(band=band, mode=mode, icp=icp, n=n)
        self.frequency = self._frequency(self.vctrl, self.time)

    @property
    def vctrl(self):
        return float(self.state[2])

    @property
    def vcp(self):
        return float(self.state[1])

    # tables

    def curve(self, band, mode):
        key = (band, mode)
        if key not in self._curves:
            tables = self.blocks.tuning
            if not isinstance(tables, dict) or mode not in tables:
                raise StepError(f"the tuning tables have no {mode} mode")
            pair = _entry(tables[mode], band, f"the {mode} tuning table")
            if len(pair) != 2:
                raise StepError(f"band {band} {mode} is not a pair of vctrl and frequency lists")
            vctrl, frequency = _finite(pair[0], "tuning vctrl"), _finite(pair[1], "tuning frequency")
            if vctrl.shape != frequency.shape or np.any(np.diff(vctrl) <= 0) or np.any(frequency <= 0):
                raise StepError(f"band {band} {mode}: vctrl must rise and every frequency be positive")
            self._curves[key] = (vctrl, frequency)
        return self._curves[key]

    def currents(self, code):
        """vcp grid and up and dn magnitudes, with up reaching zero at vdd and dn at ground beyond the table."""
        if code not in self._currents:
            pump = self.blocks.pump
            if not isinstance(pump, dict) or "vctrl" not in pump:
                raise StepError("the pump table has no vctrl grid")
            grid = _finite(pump["vctrl"], "pump vctrl")
            up = _finite(_entry(pump.get("up"), code, "the up table"), f"up current of code {code}")
            dn = _finite(_entry(pump.get("dn"), code, "the dn table"), f"dn current of code {code}")
            if up.shape != grid.shape or dn.shape != grid.shape or np.any(np.diff(grid) <= 0):
                raise StepError(f"code {code}: the pump currents must match a rising vctrl grid")
            if np.any(up < 0) or np.any(dn < 0):
                raise StepError(f"code {code}: pump currents are magnitudes and cannot be negative")
            if grid[-1] < self.vdd:
                grid_up, up = np.append(grid, self.vdd), np.append(up, 0.0)
            else:
                grid_up = grid
            if grid[0] > 0:
                grid_dn, dn = np.insert(grid, 0, 0.0), np.insert(dn, 0, 0.0)
            else:
                grid_dn = grid
            self._currents[code] = (grid_up, up, grid_dn, dn)
        return self._currents[code]

    @staticmethod
    def _mode_steps(table):
        steps = {}
        for key in ("to_coupled", "to_direct"):
            if not table or key not in table:
                continue
            pair = table[key]
            if len(pair) != 2:
                raise StepError(f"mode_step {key} is not a pair of time and frequency lists")
            times, change = _finite(pair[0], f"mode_step {key} time"), _finite(pair[1], f"mode_step {key} change")
            if times.shape != change.shape or np.any(np.diff(times) <= 0) or times[-1] <= 0:
                raise StepError(f"mode_step {key}: times must rise past zero and match the frequency changes")
            steps[key] = (times, change)
        return steps

    def lock_vctrl(self, band=None, mode=None, n=None):
        """Lowest vctrl at which the band reaches n * fref."""
        vctrl, frequency = self.curve(self.band if band is None else band, self.mode if mode is None else mode)
        try:
            return bandplan.first_crossing(vctrl, frequency, (self.n if n is None else n) * self.fref)
        except bandplan.TuningError as error:
            raise StepError(str(error)) from None

    # settings

    def set(self, band=None, mode=None, icp=None, n=None, pump=None, preset=None, running=None):
        switching = mode is not None and self.mode is not None and mode != self.mode
        before = self._frequency(self.vctrl, self.time) if switching else None
        if band is not None:
            if band not in range(BANDS):
                raise StepError(f"band is 0 to {BANDS - 1}, not {band!r}")
            self.band = band
        if mode is not None:
            if mode not in MODES:
                raise StepError(f"mode is coupled or direct, not {mode!r}")
            self.mode = mode
            if switching:
                key = f"to_{mode}"
                self.switched = None
                if key in self._steps and self.running:
                    times, change = self._steps[key]
                    start = float(np.interp(0.0, times, change)) - change[-1]
                    residual = before - self._frequency(self.vctrl, self.time) - start
                    self.switched = (self.time, (times, change), residual)
        if icp is not None:
            if not isinstance(icp, (int, np.integer)) or icp not in {int(code) for code in self.blocks.pump["up"]}:
                raise StepError(f"icp {icp!r} is not a code of the block set's pump")
            self.currents(icp)
            self.icp = icp
        if n is not None:
            if not isinstance(n, (int, np.integer)) or n < 1:
                raise StepError(f"n must be a positive whole number, not {n!r}")
            self.n = int(n)
        for name, value in (("pump", pump), ("preset", preset), ("running", running)):
            if value is not None:
                setattr(self, name, bool(value))
        if self.preset and self.preset_ohm is None:
            raise StepError("the block set has no preset_ohm, so the loop cannot be preset")
        self.curve(self.band, self.mode)

    def lock(self, error=0.0):
        """Put the loop in lock: the filter at the lock vctrl and the next fb edge error after the next reference edge.

        The divider restarts its count, so this fails when that fb edge would fall before the present time.
        """
        if not math.isfinite(error) or abs(error) >= self.period / 2:
            raise StepError(f"a lock error must be finite and under half a period, not {error!r}")
        self.state = np.full(3, self.lock_vctrl())
        self.switched = None
        self.frequency = self._frequency(self.vctrl, self.time)
        self.queue, self.pfd = [], 0
        edge = self.edge * self.period
        if edge + error - self.tdiv <= self.time:
            raise StepError("the next reference edge is too close for the requested error")
        self.cycles = self.n - self.frequency * (edge + error - self.tdiv - self.time)

    # stepping

    def _frequency(self, vctrl, time):
        if not self.running:
            return 0.0
        grid, frequency = self.curve(self.band, self.mode)
        value = float(np.interp(vctrl, grid, frequency))
        if self.switched is not None:
            start, (times, change), residual = self.switched
            since = time - start
            if since <= times[-1]:
                # the new curve less the measured step rarely meets the old curve exactly, so what is left at the
                # switch fades out linearly over the trajectory and the frequency stays continuous
                value += float(np.interp(since, times, change)) - change[-1]
                value += residual * max(0.0, 1 - since / times[-1])
        return value

    def _current(self):
        if not self.pump or self.preset or self.pfd == 0:
            return 0.0
        grid_up, up, grid_dn, dn = self.currents(self.icp)
        if self.pfd > 0:
            return float(np.interp(self.vcp, grid_up, up))
        return -float(np.interp(self.vcp, grid_dn, dn))

    def _reference(self):
        self.pfd = 0 if self.pfd < 0 else 1
        self.edge += 1

    def _feedback(self, time):
        self.pfd = 0 if self.pfd > 0 else -1
        nearest = round(time * self.fref) * self.period
        self.phase_error = time - nearest
        self.errors.append((nearest, self.phase_error))

    def _advanced(self, current, duration):
        """Filter state and oscillator cycles after duration, with the frequency taken as a parabola over the step."""
        network = self.filter
        if self.preset:
            network, current = self.preset_filter, self.vmid / self.preset_ohm
        middle = network.update(self.state, current, duration / 2)
        end = network.update(self.state, current, duration)
        start_f = self._frequency(self.vctrl, self.time)
        middle_f = self._frequency(middle[2], self.time + duration / 2)
        end_f = self._frequency(end[2], self.time + duration)
        return end, (start_f, middle_f, end_f)

    @staticmethod
    def _cycles(frequencies, duration, share):
        start, middle, end = frequencies
        a, b, c = start, -3 * start + 4 * middle - end, 2 * start - 4 * middle + 2 * end
        return duration * (a * share + b * share ** 2 / 2 + c * share ** 3 / 3)

    def _crossing(self, frequencies, duration, needed):
        """Share of the step at which the oscillator completes needed cycles, by bisection on the cubic phase."""
        low, high = 0.0, 1.0
        for _ in range(60):
            share = (low + high) / 2
            if self._cycles(frequencies, duration, share) < needed:
                low = share
            else:
                high = share
        return high

    def advance(self, duration):
        """Run for duration (s); the fb rising-edge times in that span."""
        duration = _positive(duration, "duration", zero=True)
        stop = self.time + duration
        edges = []
        while self.time < stop:
            reference = self.edge * self.period
            step = min(self.longest, stop - self.time, reference - self.time)
            if self.queue:
                step = min(step, self.queue[0] - self.time)
            step = max(step, 0.0)
            current = self._current()
            end, frequencies = self._advanced(current, step)
            gained = self._cycles(frequencies, step, 1.0)
            counted = False
            if self.cycles + gained >= self.n and step > 0:
                share = self._crossing(frequencies, step, self.n - self.cycles)
                step *= share
                end, frequencies = self._advanced(current, step)
                gained, counted = self.n - self.cycles, True

            self.state = end
            self.cycles += gained
            self.time += step
            self.frequency = frequencies[2]
            if counted:
                self.cycles -= self.n
                self.queue.append(self.time + self.tdiv)

            # edges at this instant, fb first, since its edge came due before the reference was reached
            while self.queue and self.queue[0] <= self.time + 1e-18:
                edge = self.queue.pop(0)
                edges.append(edge)
                self._feedback(edge)
            if self.time >= reference - 1e-18:
                self.time = max(self.time, reference)
                self._reference()
        return np.asarray(edges)


def step_disagreement(coupled, direct, steps, vctrl):
    """Final change of each measured mode switch less the change that the two tuning curves give at vctrl (Hz)."""
    curves = {}
    for mode, pair in (("coupled", coupled), ("direct", direct)):
        if pair is None or len(pair) != 2:
            raise StepError(f"there is no {mode} tuning curve to compare with the mode step")
        grid, frequency = _finite(pair[0], f"{mode} vctrl"), _finite(pair[1], f"{mode} frequency")
        if grid.shape != frequency.shape or np.any(np.diff(grid) <= 0):
            raise StepError(f"the {mode} curve must have one frequency to each rising vctrl")
        if not grid[0] <= vctrl <= grid[-1]:
            raise StepError(f"the mode step at {vctrl:.3f} V lies outside the {mode} curve, {grid[0]:.3f} to "
                            f"{grid[-1]:.3f} V")
        curves[mode] = float(np.interp(vctrl, grid, frequency))
    measured = Loop._mode_steps(steps)
    found = {}
    for key, sign in (("to_direct", 1), ("to_coupled", -1)):
        if key not in measured:
            raise StepError(f"mode_step has no {key} trajectory")
        found[key] = float(measured[key][1][-1]) - sign * (curves["direct"] - curves["coupled"])
    return found


def check_mode_step(coupled, direct, steps, vctrl, limit=STEP_AGREEMENT):
    """Fail when a measured mode step and the difference of the tuning curves at its vctrl part by more than limit."""
    found = step_disagreement(coupled, direct, steps, vctrl)
    wrong = [f"{key} by {value / 1e6:+.2f} MHz" for key, value in found.items() if not abs(value) <= limit]
    if wrong:
        raise ModeStepError(f"the measured mode step at {vctrl:.3f} V parts from the tuning curves' difference "
                        f"({', '.join(wrong)}), beyond {limit / 1e6:g} MHz")
    return found


def phase_step(blocks, band, icp, n, step_s, cycles, mode="coupled", steps=32):
    """Phase errors at the first cycles reference edges after the loop is placed in lock with fb step_s late.

    The pump is enabled half a period before the first of these edges, as in the transistor run.
    """
    if not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise StepError(f"cycles must be a positive whole number, not {cycles!r}")
    loop = Loop(blocks, n=n, band=band, mode=mode, icp=icp, steps=steps)
    loop.lock(step_s)
    first = loop.edge * loop.period
    loop.advance(first - loop.period / 2 - loop.time)
    loop.set(pump=True)
    loop.advance(cycles * loop.period)
    found = {round(edge * loop.fref): error for edge, error in loop.errors if edge >= first - loop.period / 2}
    start = round(first * loop.fref)
    missing = [index for index in range(cycles) if start + index not in found]
    if missing:
        raise StepError(f"reference edges {missing} of the step have no fb edge within half a period")
    return np.array([found[start + index] for index in range(cycles)])
