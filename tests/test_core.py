import numpy as np
import pytest

from armswing import measure
from armswing import tuning
from armswing.benches import core


def record(gate_offset_p, gate_offset_n, stop=60e-9):
    time = np.arange(0, stop, 4e-12)
    swing = 0.4 * np.sin(2 * np.pi * 5e9 * time)
    return {"time": time, "v(tank_p)": 0.95 + swing, "v(tank_n)": 0.95 - swing,
            "v(xcore.gate_p)": 0.75 - 0.9 * swing + gate_offset_p, "v(xcore.gate_n)": 0.75 + 0.9 * swing + gate_offset_n}


def test_margin_of_a_known_swing():
    # gate - drain peaks at -0.2 + 1.9 * 0.4 = 0.56 V
    found = core.margins(record(0, 0), [(0, 30e-9), (30e-9, 60e-9)], 0.7)
    assert found == pytest.approx([0.14, 0.14], abs=2e-3)


def test_worse_side_is_taken_in_either_order():
    assert min(core.margins(record(0.05, 0), [(0, 60e-9)], 0.7)) == pytest.approx(0.09, abs=2e-3)
    assert min(core.margins(record(0, 0.05), [(0, 60e-9)], 0.7)) == pytest.approx(0.09, abs=2e-3)


def test_window_outside_the_record_fails():
    with pytest.raises(measure.MeasureError):
        core.margins(record(0, 0), [(60e-9, 100e-9)], 0.7)


def test_garbled_or_missing_record_fails():
    data = record(0, 0)
    data["v(tank_n)"][5000] = np.nan
    with pytest.raises(measure.MeasureError):
        core.margins(data, [(0, 60e-9)], 0.7)
    with pytest.raises(tuning.TuningError):
        core.margins(record(0, 0), [(0, 60e-9)], float("nan"))
    data = record(0, 0)
    del data["v(xcore.gate_n)"]
    with pytest.raises(measure.MeasureError):
        core.margins(data, [(0, 60e-9)], 0.7)


def test_points_cover_both_bands_and_the_range():
    steps = core.points(1.8)
    assert [band for band, _, _ in steps] == [0, 0, 0, 7, 7, 7]
    assert steps[2][1] == steps[3][1] == pytest.approx(1.45)
    assert all(mode == 1 for _, _, mode in steps)
