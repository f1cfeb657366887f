"""Waveform measurements shared by the benches."""

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(t, v):
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and signal must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise strictly")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, found by linear interpolation. edge is rise, fall or both."""
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge is rise, fall or both, not {edge!r}")
    t, v = _checked(t, v)
    above = v > level
    index = np.flatnonzero(above[1:] != above[:-1])
    rising = above[index + 1]
    if edge != "both":
        index = index[rising == (edge == "rise")]
    share = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + share * (t[index + 1] - t[index])


def frequency(t, v, level, start=0.0, stop=np.inf):
    """Mean frequency from the first to the last rising crossing inside [start, stop]."""
    times = crossings(t, v, level)
    times = times[(times >= start) & (times <= stop)]
    if times.size < 3:
        raise MeasureError(f"only {times.size} rising crossings of {level:g} between {start:g} and {stop:g} s")
    return (times.size - 1) / (times[-1] - times[0])


def differential_frequency(t, plus, minus, start=0.0, stop=np.inf):
    t, plus = _checked(t, plus)
    return frequency(t, plus - np.asarray(minus, float), 0.0, start, stop)


def amplitude(t, v, start=0.0, stop=np.inf):
    """Half the peak-to-peak value inside [start, stop]."""
    t, v = _checked(t, v)
    chosen = v[(t >= start) & (t <= stop)]
    if chosen.size < 2:
        raise MeasureError("the amplitude window holds fewer than two points")
    return 0.5 * (chosen.max() - chosen.min())


def _edges(times, name):
    times = np.asarray(times, float)
    if times.ndim != 1:
        raise MeasureError(f"{name} edges must be a 1-D array")
    if not np.all(np.isfinite(times)):
        raise MeasureError(f"{name} edges hold a time that is not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{name} edge times must rise strictly")
    return times


def phase_errors(reference, feedback):
    """fb edge minus its reference edge, one value for every reference edge.

    Positive means the feedback edge lags, so the pump must raise the VCO frequency. Every reference edge must have its own
    feedback edge within half a reference period, so the caller picks the window of reference edges first.
    """
    reference, feedback = _edges(reference, "reference"), _edges(feedback, "feedback")
    if reference.size < 2 or feedback.size < 1:
        raise MeasureError("phase errors need two reference edges and one feedback edge at least")
    period = np.median(np.diff(reference))
    index = np.searchsorted(feedback, reference)
    lower = feedback[np.clip(index - 1, 0, feedback.size - 1)]
    upper = feedback[np.clip(index, 0, feedback.size - 1)]
    chosen = np.where(np.abs(lower - reference) <= np.abs(upper - reference), lower, upper)
    error = chosen - reference

    unmatched = np.flatnonzero(np.abs(error) >= period / 2)
    if unmatched.size:
        raise MeasureError(f"{unmatched.size} reference edges have no feedback edge within half a period, "
                           f"the first at {reference[unmatched[0]]:.6g} s")
    if np.unique(chosen).size != chosen.size:
        raise MeasureError("one feedback edge is paired with two reference edges")
    return error


def cycle_counts(oscillator, feedback):
    """Rising oscillator edges in each feedback period.

    Every feedback edge is first moved back by one common shift that puts the edges' mean phase half an oscillator cycle
    after an oscillator edge. The delay from the clocking edge to fb can sit near a whole period at the band 7 top and
    drift by a tenth of a period after n_sel changes, so without the shift an edge that drifts across an oscillator edge
    adds a cycle to one count and takes it from the next. A lost or added cycle moves every later edge by a period and
    still shows.
    """
    oscillator, feedback = _edges(oscillator, "oscillator"), _edges(feedback, "feedback")
    if feedback.size < 2:
        raise MeasureError("a divide ratio needs two feedback edges at least")
    if oscillator.size < 2 or oscillator[0] > feedback[0] or oscillator[-1] < feedback[-1]:
        raise MeasureError("the oscillator edges must span the feedback edges")

    # phase of each feedback edge in its oscillator cycle
    before = np.clip(np.searchsorted(oscillator, feedback, side="right") - 1, 0, oscillator.size - 2)
    period = oscillator[before + 1] - oscillator[before]
    phase = (feedback - oscillator[before]) / period

    # circular mean, so that phases on both sides of an edge average to that edge
    mean = np.angle(np.mean(np.exp(2j * np.pi * phase))) / (2 * np.pi)
    moved = feedback - ((mean - 0.5) % 1.0) * period
    if moved[0] < oscillator[0]:
        raise MeasureError("the first feedback edge lies less than a cycle after the first oscillator edge")
    return np.diff(np.searchsorted(oscillator, moved, side="right")).astype(int)


def correction(errors, drift):
    """Share of the first phase error removed by the last one, after the pump-off drift over the same span is taken out.

    errors are the phase errors of the pump-on run, cycle by cycle; drift is how far the error of the pump-off run moved over
    the same number of cycles.
    """
    errors = np.asarray(errors, float)
    if errors.size < 2 or not np.all(np.isfinite(errors)) or not np.isfinite(drift):
        raise MeasureError("a correction needs two finite phase errors and a finite drift")
    if errors[0] == 0:
        raise MeasureError("a correction needs a non-zero first phase error")
    return (errors[0] + drift - errors[-1]) / errors[0]


def mean(t, v, start, stop):
    """Time average of v over the samples inside [start, stop], as ngspice's meas avg takes it."""
    t, v = _checked(t, v)
    inside = (t >= start) & (t <= stop)
    if stop <= start or np.count_nonzero(inside) < 2:
        raise MeasureError("the averaging window holds fewer than two points")
    window_t, window_v = t[inside], v[inside]
    return float(np.trapezoid(window_v, window_t) / (window_t[-1] - window_t[0]))


def supply_power(t, current, volts, start, stop):
    """Mean power delivered by a supply source over [start, stop]; ngspice's source current is negative when it delivers."""
    mean_current = mean(t, current, start, stop)
    if mean_current > 0:
        raise MeasureError("the supply takes in current on average, so it does not feed the circuit")
    return -mean_current * volts


def settle_error(errors, last=20):
    """Largest phase error magnitude over the last cycles."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or errors.size < last:
        raise MeasureError(f"{errors.size} phase errors, fewer than the {last} judged")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a phase error is not finite")
    return float(np.max(np.abs(errors[-last:])))
