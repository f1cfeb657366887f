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


def test_pulse_errors_known_answer_for_either_side():
    widths = np.array([1e-9, 2e-9, 3e-9])
    up = cp.pulse_errors([260e-15, 515e-15, 790e-15], widths, 260e-6)
    assert up == pytest.approx([0.0, -0.9615385, 1.2820513], rel=1e-6)
    dn = cp.pulse_errors([-250e-15, -520e-15, -780e-15], widths, -260e-6)
    assert dn == pytest.approx([-3.8461538, 0.0, 0.0], abs=1e-6)


def test_pulse_errors_catch_a_wrong_sign_or_a_halved_charge():
    widths = np.array([1e-9, 2e-9])
    assert cp.pulse_errors([-260e-15, -520e-15], widths, 260e-6) == pytest.approx([-200.0, -200.0])
    assert cp.pulse_errors([130e-15, 260e-15], widths, 260e-6) == pytest.approx([-50.0, -50.0])


def test_pulse_errors_reject_garbled_input():
    with pytest.raises(measure.MeasureError):
        cp.pulse_errors([260e-15], [1e-9, 2e-9], 260e-6)
    with pytest.raises(measure.MeasureError):
        cp.pulse_errors([260e-15, float("nan")], [1e-9, 2e-9], 260e-6)
    with pytest.raises(measure.MeasureError):
        cp.pulse_errors([260e-15], [0.0], 260e-6)
    with pytest.raises(measure.MeasureError):
        cp.pulse_errors([260e-15], [1e-9], 0.0)
    with pytest.raises(measure.MeasureError):
        cp.pulse_errors([], [], 260e-6)


def test_pulse_schedule_runs_up_then_dn_with_one_idle_period():
    schedule = cp.pulse_schedule(widths=(1e-9, 3e-9), repeats=2, period=6.4e-9, first=1e-9)
    assert [side for _, side, _ in schedule] == ["up"] * 4 + ["dn"] * 4
    assert [width for _, _, width in schedule] == [1e-9, 1e-9, 3e-9, 3e-9] * 2
    assert schedule[3][0] == pytest.approx(1e-9 + 3 * 6.4e-9)
    assert schedule[4][0] == pytest.approx(1e-9 + 5 * 6.4e-9)
    with pytest.raises(measure.MeasureError):
        cp.pulse_schedule(widths=(4e-9,), period=6.4e-9)
    with pytest.raises(measure.MeasureError):
        cp.pulse_schedule(widths=())


def test_pulse_waves_drive_one_side_at_a_time():
    schedule = cp.pulse_schedule(widths=(2e-9,), repeats=1, period=6.4e-9, first=1e-9)
    waves = cp.pulse_waves(schedule, 1.8, edge=50e-12, period=6.4e-9)

    def level(wave, time):
        values = np.array(wave[4:-1].split(), float)
        return np.interp(time, values[0::2], values[1::2])

    during_up, during_dn = 2e-9, 1e-9 + 2 * 6.4e-9 + 1e-9
    assert level(waves["upwave"], during_up) == pytest.approx(0.0)
    assert level(waves["upbwave"], during_up) == pytest.approx(1.8)
    assert level(waves["dnwave"], during_up) == pytest.approx(1.8)
    assert level(waves["dnbwave"], during_dn) == pytest.approx(1.8)
    assert level(waves["upwave"], during_dn) == pytest.approx(1.8)
    assert level(waves["upbwave"], 5e-9) == pytest.approx(0.0)


def test_worst_keeps_the_sign_of_the_largest_magnitude_in_either_order():
    assert cp.worst([1.0, -2.5, 2.0]) == -2.5
    assert cp.worst([2.0, -2.5, 1.0][::-1]) == -2.5
    assert cp.worst([3.0, -2.5]) == 3.0
    with pytest.raises(measure.MeasureError):
        cp.worst([])
    with pytest.raises(measure.MeasureError):
        cp.worst([1.0, float("nan")])


def test_codes_hold_the_table_the_rated_and_the_top_code(monkeypatch):
    monkeypatch.setattr(cp.trim, "read_svh", lambda: [13, 13, 13, 12, 12, 11, 10, 9])
    assert cp.codes() == (0, 9, 10, 11, 12, 13, cp.RATED, cp.TOP)
    monkeypatch.setattr(cp.trim, "read_svh", lambda: [21, 20, 19, 18, 17, 16, 15, 14])
    assert cp.codes() == (0, 13, 14, 15, 16, 17, 18, 19, 20, 21, cp.RATED, cp.TOP)


def test_codes_fail_without_a_readable_table(monkeypatch):
    def missing():
        raise cp.trim.TrimError("rtl/pll_ctrl_trim.svh does not exist")

    monkeypatch.setattr(cp.trim, "read_svh", missing)
    with pytest.raises(measure.MeasureError):
        cp.codes()
    monkeypatch.setattr(cp.trim, "read_svh", lambda: [13, 40, 13, 12, 12, 11, 10, 9])
    with pytest.raises(measure.MeasureError):
        cp.codes()


def test_added_charge_error_drops_the_edge_charge():
    widths = np.array([1e-9, 2e-9, 3e-9])
    charges = 260e-6 * widths - 11e-15
    assert cp.added_charge_error(charges, widths, 260e-6) == pytest.approx(0.0, abs=1e-9)
    assert cp.added_charge_error(charges[::-1], widths[::-1], 260e-6) == pytest.approx(0.0, abs=1e-9)
    drooping = np.array([260e-15, 500e-15, 728e-15])
    assert cp.added_charge_error(drooping, widths, 260e-6) == pytest.approx((468 / 520 - 1) * 100, rel=1e-9)


def test_added_charge_error_catches_a_halved_current_or_a_wrong_sign():
    widths = np.array([1e-9, 3e-9])
    assert cp.added_charge_error([-130e-15, -390e-15], widths, -260e-6) == pytest.approx(-50.0)
    assert cp.added_charge_error([260e-15, 780e-15], widths, -260e-6) == pytest.approx(-200.0)


def test_added_charge_error_rejects_too_few_or_too_close_pulses():
    with pytest.raises(measure.MeasureError):
        cp.added_charge_error([260e-15], [1e-9], 260e-6)
    with pytest.raises(measure.MeasureError):
        cp.added_charge_error([260e-15, 270e-15], [1e-9, 1.1e-9], 260e-6)
    with pytest.raises(measure.MeasureError):
        cp.added_charge_error([260e-15, float("nan")], [1e-9, 3e-9], 260e-6)


def test_sweep_keeps_the_default_stepping_unless_asked(monkeypatch):
    bodies = []

    def run(title, body, name, minutes=30):
        bodies.append(body)
        raise spice.SimulationError("not run")

    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(cp.spice, "run", run)
    for stepping in ("", cp.STEPPING):
        with pytest.raises(spice.SimulationError):
            cp.sweep((13,), vctrl=[0.35, 1.45], enable=False, stepping=stepping)
    assert "gminfactor" not in bodies[0]
    assert "optran 1 1 1 1p 10p 0" in bodies[0] and "optran 0" not in bodies[0]
    assert cp.STEPPING in bodies[1]
