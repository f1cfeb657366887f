from pathlib import Path

import numpy as np
import pytest

from armswing import spice
from armswing.benches import bias

CASES = Path(__file__).parent / "cases"


def log():
    return (CASES / "bias_op.log").read_text()


def test_figures_are_read_by_name():
    found = bias.collect(log())
    assert list(found) == list(bias.FIGURES)
    assert found["itail_ua"] == pytest.approx(408.31837896)
    assert found["ishift_ua"] == pytest.approx(10.085405931)
    assert found["vmid_v"] == pytest.approx(0.89701445616)
    assert found["vvar_v"] == pytest.approx(1.6409578207)


def test_missing_figure_fails():
    with pytest.raises(spice.SimulationError, match="iref_ua"):
        bias.collect(log().replace("iref_ua = 1.0206475107e+01\n", ""))


def test_startup_error_of_recorded_ramps():
    nominal = bias.collect(log())
    ramps = [CASES / "bias_ramp_fast.txt", CASES / "bias_ramp_slow.txt"]
    assert bias.startup_error(ramps, nominal) == pytest.approx(0.4254, abs=0.001)


def test_failed_start_is_worst_in_either_order():
    nominal = bias.collect(log())
    good, failed = CASES / "bias_ramp_slow.txt", CASES / "bias_ramp_nostart.txt"
    assert bias.startup_error([good, failed], nominal) == pytest.approx(100, abs=0.01)
    assert bias.startup_error([failed, good], nominal) == pytest.approx(100, abs=0.01)


def test_startup_error_of_a_known_offset(tmp_path):
    nominal = bias.collect(log())
    time = np.linspace(0, 1e-6, 101)
    columns = {"time": time}
    for column, name, scale in bias.OUTPUTS:
        columns[column] = np.full_like(time, nominal[name] * scale)
    columns["v(svar)"] = columns["v(svar)"] * 0.975
    path = tmp_path / "ramp.txt"
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{columns[key][row]:.10e}" for key in columns)
                                                         for row in range(time.size)) + "\n")
    assert bias.startup_error([path], nominal) == pytest.approx(2.5, rel=1e-6)


def test_garbled_or_missing_ramp_fails(tmp_path):
    nominal = bias.collect(log())
    with pytest.raises(spice.SimulationError):
        bias.startup_error([CASES / "bias_ramp_garbled.txt"], nominal)
    with pytest.raises(spice.SimulationError):
        bias.startup_error([tmp_path / "absent.txt"], nominal)
    with pytest.raises(spice.SimulationError):
        bias.startup_error([], nominal)
    lines = (CASES / "bias_ramp_fast.txt").read_text().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(" ".join(line.split()[:8]) for line in lines) + "\n")
    with pytest.raises(spice.SimulationError):
        bias.startup_error([cut], nominal)


def test_garbled_log_fails():
    with pytest.raises(spice.SimulationError):
        bias.collect("itail_ua = \nishift_ua 10\n")


def exponential(tau, start=100e-9, points=2001):
    t = np.linspace(0, 2e-6, points)
    return t, np.where(t < start, 0.0, 1 - np.exp(-(t - start) / tau))


def test_settling_of_a_known_exponential():
    t, v = exponential(20e-9)
    assert bias.settling_time(t, v, 100e-9) == pytest.approx(20e-9 * np.log(50), rel=0.02)


def test_settling_counts_from_the_start_time():
    t, v = exponential(20e-9, start=300e-9)
    assert bias.settling_time(t, v, 300e-9) == pytest.approx(20e-9 * np.log(50), rel=0.02)


def test_overshoot_counts_as_unsettled():
    t = np.linspace(0, 2e-6, 2001)
    v = np.where(t < 100e-9, 0.0, 1 + 0.5 * np.exp(-(t - 100e-9) / 50e-9))
    assert bias.settling_time(t, v, 100e-9) == pytest.approx(50e-9 * np.log(25), rel=0.02)


def test_record_that_never_settles_fails():
    t = np.linspace(0, 2e-6, 2001)
    with pytest.raises(spice.SimulationError):
        bias.settling_time(t, t / 2e-6, 100e-9)


def test_bad_record_fails():
    t, v = exponential(20e-9)
    v[50] = np.nan
    with pytest.raises(spice.SimulationError):
        bias.settling_time(t, v, 100e-9)
    with pytest.raises(spice.SimulationError):
        bias.settling_time(t[:10], v[:10], 100e-9)
    with pytest.raises(spice.SimulationError):
        bias.settling_time(t, v, 3e-6)


def test_slowest_output_is_picked_in_either_column_order():
    for name in ("bias_enable.txt", "bias_enable_reversed.txt"):
        assert bias.enable_settling(CASES / name) == pytest.approx(1e9 * 80e-9 * np.log(50), abs=5)


def test_enable_record_without_every_output_fails(tmp_path):
    lines = (CASES / "bias_enable.txt").read_text().splitlines()
    cut = [" ".join(line.split()[:8]) for line in lines]
    path = tmp_path / "short.txt"
    path.write_text("\n".join(cut) + "\n")
    with pytest.raises(spice.SimulationError):
        bias.enable_settling(path)
