"""Linear phase-domain model of the loop: gain, bandwidth, margin and noise."""

import math
from dataclasses import dataclass

import control
import numpy as np
from scipy import linalg, optimize

BOLTZMANN = 1.380649e-23
JITTER_BAND = (10e3, 40e6)
GRID_PER_DECADE = 200
STEP_SUBSTEPS = 200

# band search: a window holds 512 fb edges at the target for both settings, and MARGIN resets to 4
WINDOW_COUNT = 512
MARGIN = 4
LOCK_POINTS = 9


class ModelError(ValueError):
    pass


class NoGainError(ModelError):
    """The tuning curve is flat or falling at the lock point, so the loop has no gain there."""


def _finite_positive(name, value, zero=False):
    value = float(value)
    if not math.isfinite(value) or value < 0 or (value == 0 and not zero):
        raise ModelError(f"{name} must be a finite positive number, not {value!r}")
    return value


def tuning_curve(vctrl, frequency):
    """A measured tuning curve as two arrays, checked to tune upward over finite points."""
    vctrl, frequency = np.asarray(vctrl, float), np.asarray(frequency, float)
    if vctrl.ndim != 1 or vctrl.shape != frequency.shape or vctrl.size < 3:
        raise ModelError("a tuning curve needs equal 1-D arrays of three points or more")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
        raise ModelError("a tuning point is not finite")
    if np.any(np.diff(vctrl) <= 0):
        raise ModelError("vctrl must rise strictly along a tuning curve")
    if np.any(np.diff(frequency) <= 0):
        raise ModelError("the tuning curve does not rise over every segment, so its gain changes sign")
    return vctrl, frequency


def local_kvco(vctrl, frequency, at):
    """df/dvctrl (Hz/V) at one point, from the parabola through the three tuning points nearest to it."""
    vctrl, frequency = tuning_curve(vctrl, frequency)
    if not vctrl[0] <= at <= vctrl[-1]:
        raise ModelError(f"{at:g} V lies outside the tuning points, {vctrl[0]:g} to {vctrl[-1]:g} V")
    nearest = np.sort(np.argsort(np.abs(vctrl - at))[:3])
    a, b, _ = np.polyfit(vctrl[nearest], frequency[nearest], 2)
    gain = 2 * a * at + b
    if not gain > 0:
        raise NoGainError(f"the local gain at {at:g} V is {gain:g} Hz/V, not positive")
    return float(gain)


def frequency_at(vctrl, frequency, at):
    vctrl, frequency = tuning_curve(vctrl, frequency)
    if not vctrl[0] <= at <= vctrl[-1]:
        raise ModelError(f"{at:g} V lies outside the tuning points, {vctrl[0]:g} to {vctrl[-1]:g} V")
    return float(np.interp(at, vctrl, frequency))


def vctrl_at(vctrl, frequency, target):
    vctrl, frequency = tuning_curve(vctrl, frequency)
    if not frequency[0] <= target <= frequency[-1]:
        raise ModelError(f"{target:g} Hz lies outside the band, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(target, frequency, vctrl))


def _centres(centres):
    centres = np.asarray(centres, float)
    if centres.ndim != 1 or centres.size < 2 or not np.all(np.isfinite(centres)):
        raise ModelError("the vmid frequencies must be a list of two finite values or more")
    if np.any(np.diff(centres) <= 0):
        raise ModelError("the vmid frequencies must rise strictly with the band code")
    return centres


def selection_range(centres, band, margin=MARGIN):
    """Lowest and highest target (Hz) for which the search can choose band.

    A band serves targets up to halfway to each neighbour's vmid frequency, and an end band up to margin counts past its
    own. Each count reads to one either way, so every edge lies one count of the band's vmid frequency further out.
    """
    centres = _centres(centres)
    if band not in range(centres.size):
        raise ModelError(f"band {band!r} is not one of the {centres.size} bands")
    if int(margin) != margin or margin < 0:
        raise ModelError(f"the margin is a whole number of counts, not {margin!r}")
    count = centres[band] / WINDOW_COUNT
    if band == 0:
        low = centres[band] - (margin + 1) * count
    else:
        low = (centres[band - 1] + centres[band]) / 2 - count
    if band == centres.size - 1:
        high = centres[band] + (margin + 1) * count
    else:
        high = (centres[band] + centres[band + 1]) / 2 + count
    return float(low), float(high)


def chosen_bands(centres, target, margin=MARGIN):
    """Bands the search can choose for a target; an empty list is a target the controller rejects with cal_fail."""
    centres = _centres(centres)
    found = []
    for band in range(centres.size):
        low, high = selection_range(centres, band, margin)
        if low <= target <= high:
            found.append(band)
    return found


def lock_points(vctrl, frequency, low, high, working, count=LOCK_POINTS):
    """Where the loop locks for count targets spread from low to high (Hz): dicts of target, vctrl and held.

    A target that the curve does not reach inside the working range is placed at that end of the range with held
    False, once for each end, with the target furthest out.
    """
    vctrl, frequency = tuning_curve(vctrl, frequency)
    if not (math.isfinite(low) and math.isfinite(high) and low <= high):
        raise ModelError(f"the targets must run from low to high, not {low!r} to {high!r}")
    if vctrl[0] > working[0] + 1e-9 or vctrl[-1] < working[1] - 1e-9:
        raise ModelError(f"the tuning curve spans {vctrl[0]:g} to {vctrl[-1]:g} V, not the working range")
    start, stop = max(working[0], vctrl[0]), min(working[1], vctrl[-1])
    bottom, top = frequency_at(vctrl, frequency, start), frequency_at(vctrl, frequency, stop)
    held, below, above = [], None, None
    for target in np.linspace(low, high, count):
        if target < bottom:
            below = below or {"target": float(target), "vctrl": float(start), "held": False}
        elif target > top:
            above = {"target": float(target), "vctrl": float(stop), "held": False}
        else:
            held.append({"target": float(target), "vctrl": vctrl_at(vctrl, frequency, target), "held": True})
    return ([below] if below else []) + held + ([above] if above else [])


def vmid_frequencies(tuning, vmid):
    """Coupled frequency (Hz) of each band at the bias block's vmid, where the search presets vctrl."""
    if sorted(tuning) != list(range(len(tuning))):
        raise ModelError(f"the tuning curves must be bands 0 to {len(tuning) - 1}, not {sorted(tuning)}")
    return [frequency_at(*tuning[band], vmid) for band in range(len(tuning))]


def band_windows(tuning, vmid, working, margin=MARGIN, count=LOCK_POINTS):
    """Every lock point that the search can leave in each band at one corner, from the coupled tuning curves:
    {band: {"centre": Hz, "window": (low, high), "points": [...]}}."""
    centres = vmid_frequencies(tuning, vmid)
    found = {}
    for band in range(len(centres)):
        low, high = selection_range(centres, band, margin)
        found[band] = {"centre": centres[band], "window": (low, high),
                       "points": lock_points(*tuning[band], low, high, working, count)}
    return found


@dataclass
class LinearLoop:
    """Icp in A, Kvco in Hz/V, filter values in ohm and F; tdiv is the divider's delay in s."""

    icp: float
    kvco: float
    n: int
    filter: dict
    gate_load: float
    fref: float = 156.25e6
    tdiv: float = 0.0

    def __post_init__(self):
        self.icp = _finite_positive("icp", self.icp)
        self.kvco = _finite_positive("kvco", self.kvco)
        self.fref = _finite_positive("fref", self.fref)
        self.gate_load = _finite_positive("gate_load", self.gate_load, zero=True)
        self.tdiv = _finite_positive("tdiv", self.tdiv, zero=True)
        if int(self.n) != self.n or self.n < 1:
            raise ModelError(f"n must be a whole number, not {self.n!r}")
        missing = {"r1", "c1", "c2", "r3", "c3"} - set(self.filter)
        if missing:
            raise ModelError(f"the filter lacks {', '.join(sorted(missing))}")
        self.filter = {key: _finite_positive(key, self.filter[key]) for key in ("r1", "c1", "c2", "r3", "c3")}

        # filter as drawn: R1 and C1 in series at vcp, C2 at vcp, R3 to vctrl, C3 and the gate load at vctrl
        s = control.tf("s")
        r1, c1, c2, r3 = (self.filter[key] for key in ("r1", "c1", "c2", "r3"))
        c3 = self.filter["c3"] + self.gate_load
        self._r1_branch = s * c1 / (1 + s * r1 * c1)
        node = self._r1_branch + s * c2
        determinant = (node + 1 / r3) * (s * c3 + 1 / r3) - 1 / r3 ** 2
        self.impedance = control.minreal((1 / r3) / determinant, verbose=False)
        self._r3_to_vctrl = control.minreal(node / (r3 * determinant), verbose=False)
        self._r1_to_vctrl = control.minreal(self._r1_branch * (1 / r3) / determinant, verbose=False)

        # the PFD samples once a reference period, which costs half a period of delay, and the divider adds its own
        self.delay = 0.5 / self.fref + self.tdiv

    def _at(self, system, f):
        return np.asarray(system(2j * np.pi * np.asarray(f, float)), complex)

    def open_loop(self, f):
        f = np.asarray(f, float)
        s = 2j * np.pi * f
        return self.icp * self._at(self.impedance, f) * self.kvco / (s * self.n) * np.exp(-s * self.delay)

    def closed_loop(self, f):
        """Output phase over reference phase, divided by N, so that it is 1 at low offsets."""
        gain = self.open_loop(f)
        return gain / (1 + gain)

    def _grid(self, low=1e3):
        high = self.fref / 2
        return np.logspace(np.log10(low), np.log10(high), int(GRID_PER_DECADE * np.log10(high / low)) + 1)

    def _last_fall(self, function, level):
        f = self._grid()
        values = function(f)
        above = np.flatnonzero(values >= level)
        if above.size == 0 or above[-1] == f.size - 1:
            raise ModelError(f"the response does not fall through {level:g} below half the reference frequency")
        index = above[-1]
        return float(optimize.brentq(lambda x: function(x) - level, f[index], f[index + 1], xtol=1.0))

    def crossover(self):
        return self._last_fall(lambda f: np.abs(self.open_loop(f)), 1.0)

    def bandwidth(self):
        """Highest offset at which the closed-loop response is 3 dB below its low-offset value."""
        return self._last_fall(lambda f: np.abs(self.closed_loop(f)), 1 / math.sqrt(2))

    def phase_margin(self):
        crossing = self.crossover()
        f = self._grid(low=1.0)
        f = np.append(f[f < crossing], crossing)
        phase = np.unwrap(np.angle(self.open_loop(f)))
        # two integrators give -180 deg at the lowest offset, which np.angle may call +180
        phase -= 2 * np.pi * np.round((phase[0] + np.pi) / (2 * np.pi))
        return float(180 + np.degrees(phase[-1]))

    def _state_matrix(self):
        """Rows for C1, vcp, vctrl and the phase error (s); the last column takes the pump current's error input."""
        period = 1 / self.fref
        r1, c1, c2, r3 = (self.filter[key] for key in ("r1", "c1", "c2", "r3"))
        c3 = self.filter["c3"] + self.gate_load
        system = np.zeros((4, 5))
        system[0, :2] = np.array([-1, 1]) / (r1 * c1)
        system[1, :3] = np.array([1 / r1, -1 / r1 - 1 / r3, 1 / r3]) / c2
        system[2, 1:3] = np.array([1, -1]) / (r3 * c3)
        system[3, 2] = -self.kvco * period / self.n
        system[1, 4] = self.icp / (period * c2)
        return system

    def phase_step(self, step, cycles, substeps=STEP_SUBSTEPS):
        """Phase errors (s, fb late when positive) at the first cycles reference edges after a phase step of step
        seconds at the first of them, from the same open loop as the bandwidth and margin.

        The PFD is the averaged one of G(s): the pump current is Icp times the error delayed by half a period and tdiv,
        over the reference period. The filter nodes and the error are advanced exactly over substeps steps a period,
        each with the delayed error taken at its middle.
        """
        step = float(step)
        if not math.isfinite(step):
            raise ModelError(f"the phase step must be finite, not {step!r}")
        if int(cycles) != cycles or cycles < 1 or int(substeps) != substeps or substeps < 8:
            raise ModelError(f"cycles must be a whole number from 1 and substeps from 8, not {cycles!r} and {substeps!r}")
        cycles, substeps = int(cycles), int(substeps)
        period = 1 / self.fref
        tick = period / substeps
        augmented = np.zeros((5, 5))
        augmented[:4] = self._state_matrix() * tick
        exact = linalg.expm(augmented)
        advance, drive = exact[:4, :4], exact[:4, 4]

        count = cycles * substeps
        history = np.empty(count + 1)
        history[0] = step
        state = np.array([0.0, 0.0, 0.0, step])
        lag = self.delay / tick
        for index in range(count):
            at = index + 0.5 - lag
            if at < 0:
                delayed = 0.0
            elif at >= index:
                delayed = history[index]
            else:
                low = int(at)
                delayed = history[low] + (at - low) * (history[low + 1] - history[low])
            state = advance @ state + drive * delayed
            history[index + 1] = state[3]
        if not np.all(np.isfinite(history)):
            raise ModelError("the step response is not finite")
        return history[::substeps][:cycles].copy()

    def sampled_phase_step(self, step, cycles, substeps=STEP_SUBSTEPS):
        """Phase errors (s) at the first cycles reference edges after a phase step, with the PFD as the sampler it is.

        Each reference edge puts Icp times the error onto vcp at once, where the error is the oscillator's phase tdiv
        before the edge. Between edges the filter nodes and the error advance exactly. These are the elements of G(s),
        whose half-period delay stands in for this sampling; phase_step() keeps that delay and lags this response by
        about a cycle in the first cycles.
        """
        step = float(step)
        if not math.isfinite(step):
            raise ModelError(f"the phase step must be finite, not {step!r}")
        if int(cycles) != cycles or cycles < 1 or int(substeps) != substeps or substeps < 8:
            raise ModelError(f"cycles must be a whole number from 1 and substeps from 8, not {cycles!r} and {substeps!r}")
        cycles, substeps = int(cycles), int(substeps)
        period = 1 / self.fref
        tick = period / substeps
        advance = linalg.expm(self._state_matrix()[:, :4] * tick)

        history = np.empty(cycles * substeps + 1)
        history[0] = step
        state = np.array([0.0, 0.0, 0.0, step])
        lag = self.tdiv / tick
        errors = []
        for edge in range(cycles):
            at = edge * substeps - lag
            if at <= 0:
                sampled = step
            else:
                low = int(at)
                sampled = history[low] + (at - low) * (history[min(low + 1, edge * substeps)] - history[low])
            errors.append(sampled)
            state[1] += self.icp * sampled / self.filter["c2"]
            for index in range(edge * substeps, (edge + 1) * substeps):
                state = advance @ state
                history[index + 1] = state[3]
        errors = np.array(errors)
        if not np.all(np.isfinite(errors)):
            raise ModelError("the step response is not finite")
        return errors

    def phase_noise(self, f, reference_dbc, divider_dbc, pump_psd, vco_dbc, temperature):
        """Output phase noise (dBc/Hz) by source. pump_psd is the pump's cycle-averaged output current noise (A^2/Hz),
        vco_dbc a function of offset giving the free-running oscillator's noise."""
        f = np.asarray(f, float)
        s = 2j * np.pi * f
        gain = self.open_loop(f)
        low_pass = np.abs(self.n * gain / (1 + gain)) ** 2
        high_pass = np.abs(1 / (1 + gain)) ** 2
        vco_gain = np.abs(2 * np.pi * self.kvco / s) ** 2
        thermal = 4 * BOLTZMANN * (temperature + 273.15)

        densities = {
            "reference": 2 * 10 ** (reference_dbc / 10) * low_pass,
            "divider": 2 * 10 ** (divider_dbc / 10) * low_pass,
            "pump": pump_psd * (2 * np.pi / self.icp) ** 2 * low_pass,
            "r1": thermal * self.filter["r1"] * np.abs(self._at(self._r1_to_vctrl, f)) ** 2 * vco_gain * high_pass,
            "r3": thermal * self.filter["r3"] * np.abs(self._at(self._r3_to_vctrl, f)) ** 2 * vco_gain * high_pass,
            "vco": 2 * 10 ** (np.asarray(vco_dbc(f), float) / 10) * high_pass,
        }
        for name, density in densities.items():
            if density.shape != f.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
                raise ModelError(f"the {name} noise is not a finite density at every offset")
        return {name: 10 * np.log10(density / 2) for name, density in densities.items()}


def offsets(band=JITTER_BAND, per_decade=GRID_PER_DECADE):
    low, high = band
    return np.logspace(np.log10(low), np.log10(high), int(per_decade * np.log10(high / low)) + 1)


def rms_jitter(f, dbc, carrier):
    """rms jitter (s) of a phase noise L(f) in dBc/Hz integrated over the offsets f."""
    f, dbc = np.asarray(f, float), np.asarray(dbc, float)
    if f.ndim != 1 or f.shape != dbc.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise ModelError("offsets and noise must be equal 1-D arrays over rising offsets")
    if not (np.all(np.isfinite(dbc)) and math.isfinite(carrier) and carrier > 0):
        raise ModelError("the phase noise or the carrier is not finite")
    variance = np.trapezoid(2 * 10 ** (dbc / 10), f)
    return float(math.sqrt(variance) / (2 * math.pi * carrier))


def total_dbc(by_source):
    values = list(by_source.values())
    if not values:
        raise ModelError("no noise source was given")
    return 10 * np.log10(sum(10 ** (np.asarray(value) / 10) for value in values))


def slope_noise(at_1mhz, corner=0.0):
    """Free-running oscillator noise falling 20 dB a decade from its 1 MHz value, and 30 dB a decade below corner."""
    if not math.isfinite(at_1mhz) or not (math.isfinite(corner) and corner >= 0):
        raise ModelError("the oscillator noise at 1 MHz and its flicker corner must be finite")

    def noise(f):
        f = np.asarray(f, float)
        return at_1mhz + 20 * np.log10(1e6 / f) + 10 * np.log10((1 + corner / f) / (1 + corner / 1e6))
    return noise


def spur_dbc(ripple, fref, kvco):
    """Largest FM sideband (dBc) from vctrl ripple amplitudes (V peak) at the reference harmonics 1, 2, ..."""
    ripple = np.asarray(ripple, float)
    if ripple.ndim != 1 or ripple.size == 0 or not np.all(np.isfinite(ripple)) or np.any(ripple < 0):
        raise ModelError("the ripple must be a non-empty list of finite amplitudes")
    kvco = _finite_positive("kvco", kvco)
    harmonics = np.arange(1, ripple.size + 1) * fref
    index = kvco * ripple / harmonics
    if not np.any(index > 0):
        raise ModelError("the ripple is zero at every harmonic, so no spur can be placed")
    return float(np.max(20 * np.log10(index[index > 0] / 2)))


def write_noise(path, f, by_source):
    """Output phase noise by source as CSV: offset (Hz), then one column of dBc/Hz a source, then the total."""
    f = np.asarray(f, float)
    names = list(by_source)
    columns = [f] + [np.asarray(by_source[name], float) for name in names] + [total_dbc(by_source)]
    if any(column.shape != f.shape or not np.all(np.isfinite(column)) for column in columns):
        raise ModelError("every noise column must be finite and span the offsets")
    np.savetxt(path, np.column_stack(columns), delimiter=",", fmt="%.6g",
               header=",".join(["offset_hz"] + names + ["total"]), comments="")


def read_noise(path):
    lines = open(path).read().splitlines()
    if len(lines) < 3 or not lines[0].startswith("offset_hz,"):
        raise ModelError(f"{path} is not a noise table")
    names = lines[0].split(",")
    try:
        data = np.loadtxt(lines[1:], delimiter=",", ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ModelError(f"{path} holds a row that is short or not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def plot_noise(table, png, title="Output phase noise by source (model with the ISF estimate)"):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    columns = read_noise(table)
    offset = columns.pop("offset_hz")
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=110)
    for name, values in columns.items():
        axes.semilogx(offset, values, label=name, linewidth=2.0 if name == "total" else 1.0,
                      color="black" if name == "total" else None)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(png)
    pyplot.close(figure)
