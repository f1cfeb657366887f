"""Phase noise of the LC oscillator from its impulse sensitivity function (ISF).

The ISF follows the linear time-variant theory in "Fully-Integrated LC VCOs at RF on Silicon" (section III.B) and
"A General Theory of Phase Noise in Electrical Oscillators" (Hajimiri and Lee). Every result here is an estimate.
"""

from dataclasses import dataclass, field

import numpy as np

MINIMUM_KICKS = 50
BOLTZMANN = 1.380649e-23


class IsfError(ValueError):
    pass


def _finite(name, values):
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise IsfError(f"{name} is empty or holds a value that is not finite")
    return values


def _positive(name, value):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise IsfError(f"{name} must be positive and finite, not {value!r}")
    return value


def _cycle(phases, *columns):
    """Phases wrapped into one cycle and sorted, with their columns."""
    phases = np.mod(_finite("phases", phases), 2 * np.pi)
    order = np.argsort(phases, kind="stable")
    phases = phases[order]
    if np.any(np.diff(phases) <= 0):
        raise IsfError("two samples share one phase")
    return (phases,) + tuple(np.asarray(column, float)[order] for column in columns)


def _weights(phases):
    """Periodic trapezoid weights of sorted phases over one cycle; they sum to 1."""
    gaps = np.diff(np.append(phases, phases[0] + 2 * np.pi))
    return 0.5 * (gaps + np.roll(gaps, 1)) / (2 * np.pi)


def cycle_mean(phases, values):
    """Mean over one cycle of samples taken at sorted, possibly uneven phases."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    return np.tensordot(_weights(phases), values, axes=(0, 0))


def kick_shifts(kicked, reference, kicks, recovery=7, before=10):
    """Phase of each kick in its cycle (rad) and the time advance it leaves on the oscillation (s).

    kicked and reference are the rising zero crossings of the differential tank voltage in the kicked run and in the
    same run without kicks, and kicks are the centres of the charge pulses. The advance of a kick is the mean lead of
    the kicked crossings over the reference in the clean cycles after it, less the same before it. The first
    `recovery` crossings after each kick are left out while the amplitude settles. Subtracting the reference
    removes the slow drift of the oscillator, which a fitted trend cannot tell from a run of similar kicks. The
    spread is the largest peak-to-peak lead inside one clean window, and shows a recovery that was cut short.
    """
    kicked, reference = _finite("kicked crossings", kicked), _finite("reference crossings", reference)
    kicks = _finite("kick times", kicks)
    for name, values in (("kicked crossings", kicked), ("reference crossings", reference), ("kick times", kicks)):
        if np.any(np.diff(values) <= 0):
            raise IsfError(f"{name} must rise strictly")
    if recovery < 1:
        raise IsfError("recovery is a whole number of cycles, one or more")
    count = min(kicked.size, reference.size)
    kicked, reference = kicked[:count], reference[:count]
    after = np.searchsorted(reference, kicks)
    if after[0] < before + 1 or after[-1] + recovery + 2 > count:
        raise IsfError("the runs need clean cycles before the first kick and after the last")
    if np.any(np.diff(after) < recovery + 3):
        raise IsfError(f"kicks must be more than {recovery + 2} cycles apart")
    first = after[0]
    if np.max(np.abs(kicked[:first - 1] - reference[:first - 1])) > 1e-3 * np.median(np.diff(reference)):
        raise IsfError("the kicked and reference runs differ before the first kick")

    lead = reference - kicked
    # a crossing within a tenth of a period before a kick is moved by the pulse itself
    guard = 0.1 * np.median(np.diff(reference))
    ends = np.append(after[1:], count)
    ends = ends - (np.append(kicks[1:] - reference[after[1:] - 1] <= guard, False)).astype(int)
    windows = [(first - before, first - 1)] + [(start + recovery, end) for start, end in zip(after, ends)]
    if min(high - low for low, high in windows) < 3:
        raise IsfError("a clean window holds fewer than three crossings")

    levels = np.array([lead[low:high].mean() for low, high in windows])
    spread = max(float(np.ptp(lead[low:high])) for low, high in windows)

    period = reference[after] - reference[after - 1]
    phases = 2 * np.pi * (kicks - kicked[after - 1]) / period
    return phases, np.diff(levels), spread


def isf(phases, advance, frequency, charge, q_max):
    """ISF samples Gamma = 2 pi f0 dt q_max / dq, sorted by phase. charge is one value or a signed value a kick."""
    phases, advance = _finite("phases", phases), _finite("advances", advance)
    if phases.shape != advance.shape or phases.ndim != 1:
        raise IsfError("phases and advances must be equal 1-D arrays")
    if phases.size < MINIMUM_KICKS:
        raise IsfError(f"{phases.size} kicks, fewer than the {MINIMUM_KICKS} needed")
    charge = np.broadcast_to(_finite("kick charges", charge), phases.shape)
    if np.any(charge == 0):
        raise IsfError("a kick carries no charge")
    frequency, q_max = _positive("frequency", frequency), _positive("q_max", q_max)
    phases, advance, charge = _cycle(phases, advance, charge)
    largest_gap = np.max(np.diff(np.append(phases, phases[0] + 2 * np.pi)))
    if largest_gap > 4 * np.pi / MINIMUM_KICKS:
        raise IsfError(f"the kicks leave a gap of {np.degrees(largest_gap):.1f} degrees in the cycle")
    return phases, 2 * np.pi * frequency * advance * q_max / charge


def fourier(phases, gamma, harmonics=10):
    """c0 and the amplitudes c1 ... cN and phases of Gamma = c0/2 + sum cn cos(n x + theta_n)."""
    phases, gamma = _cycle(phases, _finite("gamma", gamma))
    weights = _weights(phases)
    orders = np.arange(harmonics + 1)
    cosine = 2 * np.cos(np.outer(orders, phases)) @ (weights * gamma)
    sine = 2 * np.sin(np.outer(orders, phases)) @ (weights * gamma)
    return np.hypot(cosine, sine), np.arctan2(-sine, cosine)


def rms(phases, gamma):
    phases, gamma = _cycle(phases, _finite("gamma", gamma))
    return float(np.sqrt(cycle_mean(phases, gamma ** 2)))


def tank_charge(frequency, inductance, amplitude):
    """Charge swing q_max of one tank node (C V) for a kick into that node alone.

    The node sees twice the differential capacitance, and V is the differential peak, so that a sinusoidal tank
    has an ISF of unit peak for a single-ended kick.
    """
    frequency, inductance, amplitude = (_positive(name, value) for name, value in
                                        (("frequency", frequency), ("inductance", inductance),
                                         ("amplitude", amplitude)))
    return 2 * amplitude / ((2 * np.pi * frequency) ** 2 * inductance)


def _spectrum(frequencies, values, offsets):
    """Values (F, ...) at the offsets, log-log between the measured frequencies and along the end slopes beyond."""
    logs = np.log(frequencies)
    wanted = np.log(np.asarray(offsets, float))
    magnitude = np.log(np.clip(np.abs(values), 1e-300, None))
    index = np.clip(np.searchsorted(logs, wanted) - 1, 0, logs.size - 2)
    share = (wanted - logs[index]) / (logs[index + 1] - logs[index])
    share = np.reshape(share, share.shape + (1,) * (values.ndim - 1))
    level = np.exp(magnitude[index] + share * (magnitude[index + 1] - magnitude[index]))
    sign = np.where(share < 0.5, np.sign(values[index]), np.sign(values[index + 1]))
    return sign * level


@dataclass
class Source:
    """Noise currents into tank_p and tank_n at the bias points of one cycle.

    baseband is (frequency, point, 2, 2) and carrier (point, 2, 2), each the covariance of (i_p, i_n) in A^2/Hz.
    baseband holds the densities at the offsets, carrier the density near the carrier and its harmonics.
    """

    name: str
    phases: np.ndarray
    frequencies: np.ndarray
    baseband: np.ndarray
    carrier: np.ndarray

    def __post_init__(self):
        self.phases = np.mod(_finite(f"{self.name} phases", self.phases), 2 * np.pi)
        order = np.argsort(self.phases)
        self.phases = self.phases[order]
        if np.any(np.diff(self.phases) <= 0):
            raise IsfError(f"{self.name}: two bias points share one phase")
        self.frequencies = _finite(f"{self.name} frequencies", self.frequencies)
        if self.frequencies.ndim != 1 or self.frequencies.size < 2 or np.any(np.diff(self.frequencies) <= 0) \
                or self.frequencies[0] <= 0:
            raise IsfError(f"{self.name}: two or more rising, positive frequencies are needed")
        points = self.phases.size
        for key, shape in (("baseband", (self.frequencies.size, points, 2, 2)), ("carrier", (points, 2, 2))):
            value = _finite(f"{self.name} {key}", getattr(self, key))
            if value.shape != shape:
                raise IsfError(f"{self.name} {key} must be {shape}, not {value.shape}")
            if np.any(np.diagonal(value, axis1=-2, axis2=-1) < 0):
                raise IsfError(f"{self.name}: a {key} density is negative")
            setattr(self, key, value[:, order] if key == "baseband" else value[order])

    def at(self, offset):
        return _spectrum(self.frequencies, self.baseband, offset)


@dataclass
class Tail:
    """Low-frequency tail current noise (A^2/Hz at each frequency) that reaches the phase through the pushing (Hz/A)."""

    name: str
    pushing: float
    frequencies: np.ndarray
    density: np.ndarray

    def __post_init__(self):
        self.frequencies = _finite(f"{self.name} frequencies", self.frequencies)
        self.density = _finite(f"{self.name} density", self.density)
        if not np.isfinite(self.pushing):
            raise IsfError(f"{self.name}: the pushing is not finite")
        if self.density.shape != self.frequencies.shape or self.frequencies.size < 2 \
                or np.any(np.diff(self.frequencies) <= 0) or np.any(self.density < 0):
            raise IsfError(f"{self.name}: the density must be non-negative at two or more rising frequencies")


def _gamma_at(phases, gamma, points):
    """Gamma of tank_p and of tank_n at the bias points. tank_n is the mirror image half a cycle later."""
    wrapped = np.append(phases, phases[0] + 2 * np.pi)
    values = np.append(gamma, gamma[0])
    plus = np.interp(np.mod(points - phases[0], 2 * np.pi) + phases[0], wrapped, values)
    minus = np.interp(np.mod(points + np.pi - phases[0], 2 * np.pi) + phases[0], wrapped, values)
    return np.stack([plus, minus], axis=1)


def _coherent(points, vector, density):
    """Slowly varying part of the injected phase rate, as a mean square, with the two nodes correlated as measured."""
    plus = cycle_mean(points, vector[:, 0] * np.sqrt(np.clip(density[:, 0, 0], 0, None)))
    minus = cycle_mean(points, vector[:, 1] * np.sqrt(np.clip(density[:, 1, 1], 0, None)))
    own = cycle_mean(points, density[:, 0, 0]), cycle_mean(points, density[:, 1, 1])
    shared = cycle_mean(points, density[:, 0, 1])
    correlation = shared / np.sqrt(own[0] * own[1]) if own[0] > 0 and own[1] > 0 else 0.0
    return plus ** 2 + minus ** 2 + 2 * np.clip(correlation, -1, 1) * plus * minus


def source_noise(offsets, phases, gamma, q_max, source):
    """Single-sideband phase noise L(f) (1/Hz) of one source group.

    Noise near the carrier harmonics reaches the phase through the whole ISF, less its average, while noise at the
    offset itself reaches it through the ISF average (c0 / 2), which carries the flicker.
    """
    offsets = _finite("offsets", offsets)
    if np.any(offsets <= 0):
        raise IsfError("offsets must be positive")
    phases, gamma = _cycle(phases, _finite("gamma", gamma))
    q_max = _positive("q_max", q_max)
    vector = _gamma_at(phases, gamma, source.phases)
    points = source.phases

    spread = cycle_mean(points, np.einsum("pi,pij,pj->p", vector, source.carrier, vector))
    harmonics = spread - _coherent(points, vector, source.carrier)
    # the cycle-averaged correlation of the coherent term can leave a small negative rest, which is taken as zero
    alone = cycle_mean(points, vector[:, 0] ** 2 * source.carrier[:, 0, 0] + vector[:, 1] ** 2 * source.carrier[:, 1, 1])
    if harmonics < -0.05 * alone:
        raise IsfError(f"{source.name}: the carrier densities give a negative noise power")
    baseband = np.array([_coherent(points, vector, source.at(offset)) for offset in offsets])
    return (max(harmonics, 0.0) + baseband) / (2 * q_max ** 2 * (2 * np.pi * offsets) ** 2)


def tail_noise(offsets, tail):
    """L(f) of tail current noise turned into frequency noise by the pushing."""
    offsets = _finite("offsets", offsets)
    if np.any(offsets <= 0):
        raise IsfError("offsets must be positive")
    density = _spectrum(tail.frequencies, tail.density, offsets)
    return tail.pushing ** 2 * density / (2 * offsets ** 2)


def estimate(offsets, phases, gamma, q_max, sources, tails=()):
    """Phase noise from the ISF and the noise of every source group.

    Returns {"offset_hz", "l_dbc_hz", "by_source"}, each L in dBc/Hz.
    """
    offsets = _finite("offsets", offsets)
    if not sources and not tails:
        raise IsfError("an estimate needs at least one noise source")
    parts = {source.name: source_noise(offsets, phases, gamma, q_max, source) for source in sources}
    for tail in tails:
        parts[tail.name] = parts.get(tail.name, 0) + tail_noise(offsets, tail)
    total = sum(parts.values())
    if not np.all(np.isfinite(total)) or np.any(total <= 0):
        raise IsfError("the phase noise is not a positive finite number")
    return {"offset_hz": offsets, "l_dbc_hz": decibels(total),
            "by_source": {name: decibels(part) for name, part in parts.items()}}


def decibels(power):
    power = np.asarray(power, float)
    with np.errstate(divide="ignore"):
        return 10 * np.log10(power)


def leeson(offsets, frequency, quality, power, temperature=300.0, factor=1.0):
    """Leeson's L(f) in the 1/f^2 region (1/Hz), for a tank of the given Q and carrier power in its loss."""
    offsets = _finite("offsets", offsets)
    return 2 * factor * BOLTZMANN * temperature / power * (frequency / (2 * quality * offsets)) ** 2
