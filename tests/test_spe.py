from pathlib import Path

import numpy as np
import pytest

from armswing import measure, spice
from armswing.benches import spe

CASES = Path(__file__).parent / "cases"
PERIOD = 6.4e-9


def pulses():
    data = spice.table(CASES / "spe_pulses.dat")
    return data["time"], data["i(vsense)"]


def test_charge_per_cycle_of_a_known_pulse_train():
    t, current = pulses()
    charges = spe.cycle_charges(t, current, 3e-9 - PERIOD / 4, PERIOD, 4)
    assert charges == pytest.approx(np.full(4, 1.4e-15), rel=1e-9)


def test_window_that_splits_a_pulse_takes_its_share():
    t, current = pulses()
    charge = spe.cycle_charges(t, current, 3e-9 + 205e-12, PERIOD / 2, 1)
    assert charge[0] == pytest.approx(0.7e-15, rel=1e-9)


def test_lock_error_in_time_and_its_sign():
    t, current = pulses()
    charge = spe.cycle_charges(t, current, 3e-9 - PERIOD / 4, PERIOD, 4).mean()
    error, pump = spe.lock_error(charge, 0.0, charge + 140e-6 * 400e-12, 400e-12)
    assert pump == pytest.approx(140e-6, rel=1e-9)
    assert error == pytest.approx(10e-12, rel=1e-9)
    error, _ = spe.lock_error(-charge, 0.0, -charge + 140e-6 * 400e-12, 400e-12)
    assert error == pytest.approx(-10e-12, rel=1e-9)


def test_lock_error_takes_out_the_measured_input_skew():
    # fb already 30 ps late gives 30 ps of up charge that is not an error
    charge = 140e-6 * (30e-12 + 10e-12)
    error, pump = spe.lock_error(charge, 30e-12, charge + 140e-6 * 400e-12, 430e-12)
    assert pump == pytest.approx(140e-6, rel=1e-9)
    assert error == pytest.approx(10e-12, rel=1e-6)
    error, _ = spe.lock_error(140e-6 * -50e-12, -40e-12, 140e-6 * 350e-12, 360e-12)
    assert error == pytest.approx(-10e-12, rel=1e-6)


def test_pump_current_of_the_wrong_sign_fails():
    with pytest.raises(measure.MeasureError):
        spe.lock_error(1e-15, 0.0, -50e-15, 400e-12)
    with pytest.raises(measure.MeasureError):
        spe.lock_error(1e-15, 0.0, 50e-15, 0.0)
    with pytest.raises(measure.MeasureError):
        spe.lock_error(1e-15, 400e-12, 50e-15, 0.0)
    with pytest.raises(measure.MeasureError):
        spe.lock_error(float("nan"), 0.0, 50e-15, 400e-12)


def test_worst_keeps_the_largest_magnitude_in_either_order():
    assert spe.worst([4e-12, -11e-12, 5e-12]) == -11e-12
    assert spe.worst([-11e-12, 4e-12, 12e-12]) == 12e-12
    assert spe.worst([12e-12, -11e-12]) == 12e-12
    with pytest.raises(measure.MeasureError):
        spe.worst([])
    with pytest.raises(measure.MeasureError):
        spe.worst([1e-12, float("nan")])


def test_window_beyond_the_waveform_fails():
    t, current = pulses()
    with pytest.raises(measure.MeasureError):
        spe.cycle_charges(t, current, 3e-9, PERIOD, 5)
    with pytest.raises(measure.MeasureError):
        spe.cycle_charges(t, current, -1e-9, PERIOD, 1)
    with pytest.raises(measure.MeasureError):
        spe.cycle_charges(t, current, 3e-9, PERIOD, 1.5)


def test_garbled_or_missing_waveform_fails():
    with pytest.raises((ValueError, spice.SimulationError)):
        spice.table(CASES / "spe_garbled.dat")
    with pytest.raises(spice.SimulationError):
        spice.table(CASES / "spe_missing.dat")
    t, current = pulses()
    broken = current.copy()
    broken[3] = np.nan
    with pytest.raises(measure.MeasureError):
        spe.cycle_charges(t, broken, 3e-9 - PERIOD / 4, PERIOD, 1)
    with pytest.raises(measure.MeasureError):
        spe.cycle_charges(t[::-1], current, 3e-9 - PERIOD / 4, PERIOD, 1)


def edges(times, width, rise=20e-12, stop=20e-9, step=1e-12):
    """A 0 to 1.8 V pulse train with linear edges, a pulse of width (at 0.9 V) starting at each time."""
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for start in times:
        up = np.clip((t - start + rise / 2) / rise, 0, 1)
        down = np.clip((t - start - width + rise / 2) / rise, 0, 1)
        v = np.maximum(v, up - down)
    return t, 1.8 * v


def test_input_skew_of_a_late_and_an_early_fb():
    times = 1e-9 + PERIOD * np.arange(3)
    t, reference = edges(times, PERIOD / 2)
    _, late = edges(times + 25e-12, PERIOD / 2)
    _, early = edges(times - 40e-12, PERIOD / 2)
    assert spe.input_skew(t, reference, late, 0.9, 0.5e-9, 14e-9) == pytest.approx(25e-12, abs=1e-14)
    assert spe.input_skew(t, reference, early, 0.9, 0.5e-9, 14e-9) == pytest.approx(-40e-12, abs=1e-14)


def test_input_skew_needs_two_edges_and_a_partner_for_each():
    times = 1e-9 + PERIOD * np.arange(3)
    t, reference = edges(times, PERIOD / 2)
    _, feedback = edges(times[:1], PERIOD / 2)
    with pytest.raises(measure.MeasureError):
        spe.input_skew(t, reference, feedback, 0.9, 0.5e-9, 14e-9)
    with pytest.raises(measure.MeasureError):
        spe.input_skew(t, reference, reference, 0.9, 0.5e-9, 2e-9)


def test_pulse_widths_of_a_known_train():
    times = 1e-9 + PERIOD * np.arange(3)
    t, v = edges(times, 210e-12)
    widths = spe.pulse_widths(t, v, 0.9, 0.5e-9, 14e-9)
    assert widths == pytest.approx(np.full(3, 210e-12), abs=1e-14)
    t, v = edges(times, 150e-12)
    assert spe.pulse_widths(t, v, 0.9, 7e-9, 13e-9) == pytest.approx([150e-12], abs=1e-14)


def test_pulse_widths_reject_a_missing_or_unfinished_pulse():
    t, v = edges([1e-9], 210e-12)
    with pytest.raises(measure.MeasureError):
        spe.pulse_widths(t, v, 0.9, 2e-9, 14e-9)
    t, v = edges([1e-9, 19.9e-9], 210e-12)
    with pytest.raises(measure.MeasureError):
        spe.pulse_widths(t, v, 0.9, 0.5e-9, 20e-9)
    with pytest.raises(measure.MeasureError):
        spe.pulse_widths(t, np.full_like(t, np.nan), 0.9, 0.5e-9, 14e-9)


def test_harmonics_of_a_known_ripple_on_a_drift():
    t = np.linspace(0, 8 * PERIOD, 40001)
    start = 2 * PERIOD + 0.3e-9
    phase = 2 * np.pi * (t - start) / PERIOD
    v = 0.9 + 0.5e-6 * (t / PERIOD) + 2e-3 * np.cos(phase + 0.4) + 0.5e-3 * np.sin(3 * phase)
    amplitude = spe.harmonics(t, v, start, PERIOD, 4, 4)
    assert amplitude == pytest.approx([2e-3, 0, 0.5e-3, 0], abs=2e-6)


def test_harmonics_reject_a_short_or_garbled_waveform():
    t = np.linspace(0, 4 * PERIOD, 2001)
    v = np.sin(2 * np.pi * t / PERIOD)
    with pytest.raises(measure.MeasureError):
        spe.harmonics(t, v, PERIOD, PERIOD, 4, 3)
    with pytest.raises(measure.MeasureError):
        spe.harmonics(t, v, 0, PERIOD, 2.5, 3)
    broken = v.copy()
    broken[100] = np.inf
    with pytest.raises(measure.MeasureError):
        spe.harmonics(t, broken, 0, PERIOD, 2, 3)


def test_code_bits_of_the_pump_code():
    assert spe.code_bits(13) == {"b0": 1, "b1": 0, "b2": 1, "b3": 1}
    assert spe.code_bits(2) == {"b0": 0, "b1": 1, "b2": 0, "b3": 0}
    with pytest.raises(measure.MeasureError):
        spe.code_bits(16)
    with pytest.raises(measure.MeasureError):
        spe.code_bits(1.5)
