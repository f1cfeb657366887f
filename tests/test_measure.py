from pathlib import Path

import numpy as np
import pytest

from armswing import measure

CASES = Path(__file__).parent / "cases"


def sine(frequency, stop=20e-9, points=20001, phase=0.0, offset=0.0):
    t = np.linspace(0, stop, points)
    return t, offset + np.sin(2 * np.pi * frequency * t + phase)


def test_crossings_rise_and_fall():
    t, v = sine(1e9, phase=np.pi / 2)
    rising = measure.crossings(t, v, 0.0, "rise")
    falling = measure.crossings(t, v, 0.0, "fall")
    assert np.allclose(np.diff(rising), 1e-9, rtol=1e-4)
    assert falling[0] == pytest.approx(0.25e-9, rel=1e-3)
    assert rising[0] == pytest.approx(0.75e-9, rel=1e-3)
    assert measure.crossings(t, v, 0.0, "both").size == rising.size + falling.size


def test_crossings_reject_bad_input():
    t, v = sine(1e9)
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, v, 0.0, "up")
    with pytest.raises(measure.MeasureError):
        measure.crossings(t[::-1], v, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, v[:-1], 0.0)
    broken = v.copy()
    broken[7] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, broken, 0.0)


def test_frequency_known_answer():
    t, v = sine(4.92e9, stop=5e-9, points=50001, offset=0.9)
    assert measure.frequency(t, v, 0.9) == pytest.approx(4.92e9, rel=1e-4)
    t, v = sine(2.46e9, stop=5e-9, points=50001)
    assert measure.frequency(t, v, 0.0) == pytest.approx(2.46e9, rel=1e-4)


def test_frequency_needs_crossings():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.frequency(t, np.zeros_like(t), 0.5)


def test_differential_frequency_and_amplitude():
    t, plus = sine(5e9, stop=4e-9, points=40001, offset=0.9)
    minus = 1.8 - plus
    assert measure.differential_frequency(t, plus, minus) == pytest.approx(5e9, rel=1e-4)
    assert measure.amplitude(t, 0.4 * (plus - minus)) == pytest.approx(0.8, rel=1e-3)


def test_phase_error_sign_and_size():
    reference = np.arange(10) * 6.4e-9
    lagging = reference + 250e-12
    leading = reference - 100e-12
    assert np.allclose(measure.phase_errors(reference, lagging), 250e-12)
    assert np.allclose(measure.phase_errors(reference, leading), -100e-12)


def edges(name):
    lines = [line for line in (CASES / name).read_text().splitlines() if not line.startswith("#")]
    return [np.array(line.split(), float) for line in lines]


def test_phase_error_pairs_nearest_edge():
    reference = np.arange(3) * 6.4e-9
    feedback = np.array([-3.0e-9, 0.1e-9, 6.5e-9, 12.6e-9, 15.5e-9])
    assert measure.phase_errors(reference, feedback) == pytest.approx([0.1e-9, 0.1e-9, -0.2e-9])


def test_phase_error_one_value_per_reference_edge():
    reference, feedback = edges("measure_edges_missing.txt")
    errors = measure.phase_errors(reference[:7], feedback)
    assert errors.size == 7
    assert errors[0] == pytest.approx(250e-12)
    assert errors[6] == pytest.approx(160e-12)


def test_phase_error_rejects_missing_feedback_edge():
    reference, feedback = edges("measure_edges_missing.txt")
    with pytest.raises(measure.MeasureError, match="no feedback edge"):
        measure.phase_errors(reference, feedback)
    # a reference edge past the last feedback edge has no partner either
    with pytest.raises(measure.MeasureError, match="no feedback edge"):
        measure.phase_errors(reference[:7], feedback[:5])


def test_phase_error_rejects_values_that_are_not_finite():
    reference, feedback = edges("measure_edges_nan.txt")
    assert np.isnan(feedback).sum() == 1
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.phase_errors(reference, feedback)
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.phase_errors(feedback, reference)


def test_phase_error_rejects_garbled_edges():
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([1e-9], [1e-9])
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([2e-9, 1e-9, 3e-9], [1e-9])
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(np.zeros((2, 2)), [1e-9])


def test_cycle_counts():
    oscillator = np.arange(-5, 200) * 0.2e-9
    feedback = np.array([0.05e-9, 6.45e-9, 12.85e-9])
    assert list(measure.cycle_counts(oscillator, feedback)) == [32, 32]
    feedback = np.array([0.05e-9, 6.25e-9, 12.65e-9])
    assert list(measure.cycle_counts(oscillator, feedback)) == [31, 32]


def test_cycle_counts_reject_short_input():
    with pytest.raises(measure.MeasureError):
        measure.cycle_counts(np.arange(10) * 1e-9, [1e-9])
    with pytest.raises(measure.MeasureError):
        measure.cycle_counts(np.arange(10) * 1e-9, [1e-9, 20e-9])
    with pytest.raises(measure.MeasureError):
        measure.cycle_counts(np.arange(10) * 1e-9, [1e-9, np.nan])


def test_correction_takes_out_drift():
    errors = np.array([250e-12, 200e-12, 150e-12])
    assert measure.correction(errors, 0.0) == pytest.approx(0.4)
    # a drift that would have raised the error by 50 ps without the loop counts to the loop's credit
    assert measure.correction(errors, 50e-12) == pytest.approx(0.6)
    assert measure.correction(errors, -50e-12) == pytest.approx(0.2)
    # a loop that pushes the wrong way gives a negative correction
    assert measure.correction(np.array([250e-12, 300e-12]), 0.0) == pytest.approx(-0.2)
    assert measure.correction(np.array([-250e-12, -150e-12]), 0.0) == pytest.approx(0.4)


def test_correction_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.correction([0.0, 1e-12], 0.0)
    with pytest.raises(measure.MeasureError):
        measure.correction([1e-12], 0.0)
    with pytest.raises(measure.MeasureError):
        measure.correction([1e-12, np.nan], 0.0)


def test_supply_power():
    t = np.linspace(0, 10e-9, 1001)
    current = -np.full_like(t, 10e-3)
    assert measure.supply_power(t, current, 1.8, 2e-9, 8e-9) == pytest.approx(18e-3)
    current = -10e-3 * (1 + np.sin(2 * np.pi * 1e9 * t))
    assert measure.supply_power(t, current, 1.8, 0, 10e-9) == pytest.approx(18e-3, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.supply_power(t, -current, 1.8, 0, 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.supply_power(t, current, 1.8, 5e-9, 5e-9)


def test_mean_weights_by_time():
    # dense samples of 0 V in the first nanosecond, then 1 V for nine: the sample mean would be near 0.1
    t = np.concatenate([np.linspace(0, 1e-9, 901)[:-1], np.linspace(1e-9, 10e-9, 100)])
    v = np.where(t < 1e-9, 0.0, 1.0)
    assert measure.mean(t, v, 0, 10e-9) == pytest.approx(0.9, abs=0.01)
    assert measure.mean(t, -v, 2e-9, 10e-9) == pytest.approx(-1.0)


def test_mean_rejects_bad_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.mean(t, np.ones(10), 0, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean(t, np.full(11, np.nan), 0, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean(t, np.ones(11), 0.5e-9, 0.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean(t, np.ones(11), 2e-9, 3e-9)


def test_settle_error_picks_largest_magnitude():
    errors = np.concatenate([np.full(30, 100e-12), np.full(19, 2e-12), [-7e-12]])
    assert measure.settle_error(errors) == pytest.approx(7e-12)
    assert measure.settle_error(errors[::-1][:20]) == pytest.approx(7e-12)
    with pytest.raises(measure.MeasureError):
        measure.settle_error(errors[:10])
    errors[-3] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.settle_error(errors)
