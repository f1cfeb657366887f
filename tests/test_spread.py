import dataclasses

import numpy as np
import pytest

from armswing import blocks as blockset
from armswing import spread
from test_trim import synthetic

VCTRL = list(np.linspace(0.35, 1.45, 7))


def scaled(blocks, corner, factor):
    tuning = {mode: {band: [curve[0], [value * factor for value in curve[1]]] for band, curve in bands.items()}
              for mode, bands in blocks.tuning.items()}
    return dataclasses.replace(blocks, corner=corner, tuning=tuning)


def test_spread_against_tt_in_both_directions():
    typical = synthetic([200e6] * 8)
    found = spread.vmid_spread([scaled(typical, "ss_hot", 0.96), typical, scaled(typical, "ff_cold", 1.03)])
    assert np.allclose(found["ss_hot"], -0.04)
    assert np.allclose(found["ff_cold"], 0.03)
    assert "tt" not in found


def test_spread_without_tt_fails():
    with pytest.raises(blockset.BlocksError, match="tt"):
        spread.vmid_spread([synthetic([200e6] * 8, "ss_hot")])


def test_kvco_window_of_a_straight_curve_is_its_gain():
    found = spread.kvco_windows(synthetic([150e6, 300e6] + [200e6] * 6))
    assert found[0] == pytest.approx((150e6, 150e6))
    assert found[1] == pytest.approx((300e6, 300e6))


def test_kvco_window_of_a_bent_curve_holds_both_ends():
    blocks = synthetic([200e6] * 8)
    # gain rising from 100 to 300 MHz/V over the working range in band 3
    blocks.tuning["coupled"][3][1] = [4.87e9 + 100e6 * (v - 0.9) + 90.9e6 * (v - 0.35) ** 2 for v in VCTRL]
    low, high = spread.kvco_windows(blocks)[3]
    assert 100e6 < low < high < 300e6
    assert high / low > 1.2


def test_mode_step_sign_and_share_of_span():
    blocks = synthetic([200e6] * 8)
    span = 200e6 * (1.45 - 0.35)
    blocks.tuning["direct"][2][1] = [value + 0.1 * span for value in blocks.tuning["coupled"][2][1]]
    blocks.tuning["direct"][5][1] = [value - 0.2 * span for value in blocks.tuning["coupled"][5][1]]
    found = spread.mode_steps(blocks)
    assert found[2] == pytest.approx(0.1)
    assert found[5] == pytest.approx(-0.2)
    assert found[0] == pytest.approx(0.0)


def test_missing_sets_or_files_fail(tmp_path, capsys):
    assert spread.main([]) == 2
    garbled = tmp_path / "blocks.json"
    garbled.write_text("{\"corner\": \"tt\"}")
    assert spread.main([str(garbled)]) != 0
