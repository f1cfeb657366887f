import math
from pathlib import Path

import numpy as np
import pytest

from armswing import blocks as blockset
from armswing import trim

PLAN_FILTER = {"r1": 10e3, "c1": 80e-12, "c2": 0.8e-12, "r3": 4e3, "c3": 0.3e-12}


def synthetic(gains, corner="tt", top=None):
    """A block set with straight tuning curves of the given gains (Hz/V), centres 90 MHz apart at vmid 0.9 V, and a pump
    of 10 uA a code step. top, when given, ends band 7's curve at that frequency."""
    vctrl = list(np.linspace(0.35, 1.45, 7))
    tuning = {mode: {band: [vctrl, [4.6e9 + 90e6 * band + gains[band] * (v - 0.9) for v in vctrl]]
                     for band in range(8)} for mode in ("coupled", "direct")}
    if top is not None:
        tuning["coupled"][7] = [vctrl, list(np.linspace(top - 0.06e9, top, 7))]
    grid = [0.3, 0.9, 1.5]
    pump = {"vctrl": grid, "up": {code: [10e-6 * (code + 1)] * 3 for code in range(16)},
            "dn": {code: [10e-6 * (code + 1)] * 3 for code in range(16)}}
    return blockset.Blocks(corner=corner, vdd=1.8, vmid=0.9, tuning=tuning, gate_load=0.4e-12, filter=PLAN_FILTER,
                           pump=pump, tdiv=0.0, amplitude={"coupled": [1.0] * 8, "direct": [0.8] * 8},
                           amp_threshold=[0.3, 0.5], start_ns=100.0,
                           mode_step={"to_coupled": [[0.0, 1e-9], [0.0, 1e6]], "to_direct": [[0.0, 1e-9], [0.0, -1e6]]})


def corners(scales, base=200e6):
    """Five block sets whose gains are base times each scale, in every band."""
    return [synthetic([base * scale] * 8, corner) for corner, scale in zip(trim.CORNERS, scales)]


def prepared(block_sets, points=3):
    return [(blocks, trim.windows(blocks, points)) for blocks in block_sets]


def test_plan_loop_takes_code_13():
    # 140 uA with 200 MHz/V gives the plan's 1.89 MHz, which is the middle of the limits
    row = trim.best_code(prepared(corners([1.0] * 5)), 3)
    assert row["code"] == 13 and row["need"] == 13
    assert row["icp_ua"] == pytest.approx(140.0)
    assert row["bw_low_mhz"] == pytest.approx(1.89, abs=0.03)


@pytest.mark.parametrize("order", [1, -1])
def test_corner_spread_centres_on_its_geometric_middle(order):
    # a spread of 0.8 to 1.25 times 200 MHz/V over the corners keeps code 13, whichever corner holds which end
    scales = [0.8, 0.9, 1.0, 1.12, 1.25][::order]
    row = trim.best_code(prepared(corners(scales)), 3)
    assert row["code"] == 13
    assert math.sqrt(row["bw_low_mhz"] * row["bw_high_mhz"]) == pytest.approx(math.sqrt(1.2 * 3.0), rel=0.05)
    assert row["bw_high_mhz"] / row["bw_low_mhz"] == pytest.approx(1.25 / 0.8, rel=0.1)


def test_one_slow_corner_raises_the_code():
    # one corner at 0.6 times the gain pulls the spread's bottom down, so the code rises above 13
    row = trim.best_code(prepared(corners([1.0, 1.0, 0.6, 1.0, 1.0])), 3)
    assert 14 <= row["code"] <= 15
    assert row["bw_high_mhz"] > 1.89 > row["bw_low_mhz"]


def test_half_the_gain_is_clamped_at_the_top_code():
    # 100 MHz/V needs twice the current, about 280 uA: code 27 past the DAC's top
    row = trim.best_code(prepared(corners([0.5] * 5)), 3)
    assert row["code"] == 15
    assert row["icp_ua"] == pytest.approx(160.0)
    assert 26 <= row["need"] <= 28
    assert row["need_ua"] == pytest.approx(10.0 * (row["need"] + 1))
    assert row["bw_low_mhz"] < 1.2


def test_twice_the_gain_takes_about_half_the_current():
    block_sets = [synthetic([200e6, 400e6, 250e6, 250e6, 250e6, 250e6, 250e6, 250e6], corner)
                  for corner in ("tt", "ss_hot")]
    sets = prepared(block_sets, 5)
    low, high = trim.best_code(sets, 0), trim.best_code(sets, 1)
    assert (low["code"] + 1) / (high["code"] + 1) == pytest.approx(2, rel=0.15)
    for row in (low, high):
        middle = math.sqrt(row["bw_low_mhz"] * row["bw_high_mhz"])
        assert middle == pytest.approx(math.sqrt(1.2 * 3.0), rel=0.07)
        assert row["pm_deg"] > 55


def test_bisection_agrees_with_every_code():
    sets = prepared(corners([0.7, 1.0, 1.3], base=250e6), 3)
    row = trim.best_code(sets, 5)
    distances = [abs(trim.offset(trim.band_cases(sets, 5, code))) for code in range(16)]
    assert row["code"] == int(np.argmin(distances))


def test_extrapolated_current_past_the_top_code():
    pump = synthetic([200e6] * 8).pump
    assert trim.pump_current(pump, 15, 0.9) == pytest.approx(160e-6)
    assert trim.pump_current(pump, 20, 0.9) == pytest.approx(210e-6)
    with pytest.raises(trim.TrimError):
        trim.pump_current(pump, 3, 1.6)


def sloped_pump():
    grid = [0.35, 0.9, 1.45]
    return {"vctrl": grid, "up": {7: [60e-6, 80e-6, 120e-6]}, "dn": {7: [100e-6, 80e-6, 60e-6]}}


def test_range_end_read_at_the_sweep_end_despite_rounding():
    pump = sloped_pump()
    # 1.8 - 0.35 is 1.4500000000000002 in floating point, the end of the working range at 1.8 V
    assert trim.pump_current(pump, 7, 1.8 - 0.35) == pytest.approx(90e-6)
    assert trim.pump_current(pump, 7, 1.45 + 5e-7) == pytest.approx(90e-6)
    assert trim.pump_current(pump, 7, 0.35 - 5e-7) == pytest.approx(80e-6)
    assert trim.pump_current(pump, 7, 0.9) == pytest.approx(80e-6)


@pytest.mark.parametrize("vctrl", [0.35 - 1e-4, 0.35 - 2e-6, 1.45 + 2e-6, 1.45 + 1e-4])
def test_point_past_the_sweep_fails(vctrl):
    with pytest.raises(trim.TrimError, match="outside the pump sweep"):
        trim.pump_current(sloped_pump(), 7, vctrl)
