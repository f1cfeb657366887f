from pathlib import Path

import numpy as np
import pytest

from armswing import measure, spice
from armswing.benches import cp

CASES = Path(__file__).parent / "cases"


def test_pump_mismatch_known_answer_in_either_order():
    up = np.array([100e-6, 141e-6, 140e-6])
    dn = np.array([102e-6, 140e-6, 140e-6])
    assert cp.mismatch_pct(up, dn) == pytest.approx(2 / 101 * 100, rel=1e-9)
    assert cp.mismatch_pct(dn, up) == pytest.approx(2 / 101 * 100, rel=1e-9)
    assert cp.mismatch_pct(up[::-1], dn[::-1]) == pytest.approx(2 / 101 * 100, rel=1e-9)


def test_pump_mismatch_rejects_wrong_signs_and_shapes():
    with pytest.raises(measure.MeasureError):
        cp.mismatch_pct([140e-6, 140e-6], [-140e-6, -140e-6])
    with pytest.raises(measure.MeasureError):
        cp.mismatch_pct([140e-6, 140e-6], [140e-6])
    with pytest.raises(measure.MeasureError):
        cp.mismatch_pct([140e-6, float("nan")], [140e-6, 140e-6])


def test_enable_recovery_known_answer():
    charges = np.array([30.0, 34.0, 35.5, 35.0, 35.0, 35.0]) * 1e-15
    error, settled, steady = cp.enable_recovery(charges)
    assert steady == pytest.approx(35e-15, rel=1e-9)
    assert error == pytest.approx(5 / 35 * 100, rel=1e-9)
    assert settled == 2


def test_enable_recovery_takes_the_worst_early_cycle_in_either_order():
    late = [35e-15] * 3
    assert cp.enable_recovery([33e-15, 38e-15, 35e-15] + late)[0] == pytest.approx(3 / 35 * 100, rel=1e-9)
    assert cp.enable_recovery([38e-15, 33e-15, 35e-15] + late)[0] == pytest.approx(3 / 35 * 100, rel=1e-9)
    assert cp.enable_recovery([35e-15, 35.5e-15, 34.8e-15] + late)[1] == 1


def test_enable_recovery_sees_charge_of_the_wrong_sign():
    error, settled, _ = cp.enable_recovery([-16e-15, -43e-15, 20e-15, 35e-15, 35e-15, 35e-15])
    assert error == pytest.approx(78 / 35 * 100, rel=1e-9)
    assert settled == 4


def test_enable_recovery_rejects_short_unsettled_or_garbled_input():
    with pytest.raises(measure.MeasureError):
        cp.enable_recovery([35e-15, 35e-15, 35e-15, 35e-15])
    with pytest.raises(measure.MeasureError):
        cp.enable_recovery([35e-15, 35e-15, 35e-15, 20e-15, 50e-15])
    with pytest.raises(measure.MeasureError):
        cp.enable_recovery([35e-15, float("nan"), 35e-15, 35e-15, 35e-15])
    with pytest.raises(measure.MeasureError):
        cp.enable_recovery([1e-15, 1e-15, 1e-15, 0.0, 0.0])


def test_sweep_grid_keeps_a_uniform_grid_and_refines_a_coarse_one():
    start, step, count = cp.sweep_grid(np.linspace(0.35, 1.45, 23))
    assert (start, step, count) == (pytest.approx(0.35), pytest.approx(0.05), 23)
    start, step, count = cp.sweep_grid([0.35, 0.9, 1.2, 1.45])
    assert start == pytest.approx(0.35)
    assert count == 45
    assert step == pytest.approx(1.1 / 44)
    start, step, count = cp.sweep_grid([0.4, 0.41, 0.5])
    assert (step, count) == (pytest.approx(0.01), 11)


def test_sweep_grid_rejects_falling_short_or_garbled_values():
    with pytest.raises(measure.MeasureError):
        cp.sweep_grid([0.9, 0.35])
    with pytest.raises(measure.MeasureError):
        cp.sweep_grid([0.9])
    with pytest.raises(measure.MeasureError):
        cp.sweep_grid([0.35, float("nan"), 1.45])


def test_noise_density_squares_the_rms_spectrum():
    data = spice.table(CASES / "cp_noise.dat")
    frequency, density = cp.noise_density(data["frequency"], data["onoise_spectrum"])
    assert frequency[0] == pytest.approx(1e3)
    assert density[0] == pytest.approx(1.6e-19, rel=1e-9)
    assert density[-1] == pytest.approx(3.24e-22, rel=1e-9)


def test_noise_density_rejects_garbled_or_missing_spectra():
    with pytest.raises((ValueError, spice.SimulationError)):
        spice.table(CASES / "cp_noise_garbled.dat")
    with pytest.raises(spice.SimulationError):
        spice.table(CASES / "cp_noise_missing.dat")
    data = spice.table(CASES / "cp_noise.dat")
    with pytest.raises(measure.MeasureError):
        cp.noise_density(data["frequency"][::-1], data["onoise_spectrum"])
    with pytest.raises(measure.MeasureError):
        cp.noise_density(data["frequency"], np.append(data["onoise_spectrum"][:-1], np.nan))
    with pytest.raises(measure.MeasureError):
        cp.noise_density(data["frequency"], -data["onoise_spectrum"])
    with pytest.raises(measure.MeasureError):
        cp.noise_density(data["frequency"][:3], data["onoise_spectrum"])
