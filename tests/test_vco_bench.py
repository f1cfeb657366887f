import json

import numpy as np
import pytest

from armswing import measure, spice
from armswing.benches import peakdet, vco

STEP = 2e-12


def tone(time, frequency, amplitude):
    """Differential tank record whose frequency and amplitude may follow time."""
    phase = 2 * np.pi * np.cumsum(np.broadcast_to(frequency, time.shape)) * STEP
    half = 0.5 * np.broadcast_to(amplitude, time.shape) * np.sin(phase)
    return {"time": time, "v(tank_p)": 0.9 + half, "v(tank_n)": 0.9 - half, "v(lo_p)": 0.9 + half,
            "v(lo_n)": 0.9 - half, "v(xvco.xcore.gate_p)": 0.7 - half, "v(xvco.xcore.gate_n)": 0.7 + half}


def test_a_silent_tank_reads_zero_amplitude_and_no_frequency():
    time = np.arange(0, 40e-9, STEP)
    read = vco._read(tone(time, 3.9e9, 0.3e-3), (0, 40e-9), (4, 0.35, 1))
    assert not read["oscillating"]
    assert read["amplitude"] == 0.0 and np.isnan(read["frequency"])
    assert read["swing"] == pytest.approx(0.3e-3, rel=0.01)
    with pytest.raises(measure.MeasureError, match="band 4, vctrl 0.350 V, coupled mode does not oscillate"):
        vco.oscillating([read])


def test_a_dying_tank_does_not_count_as_oscillating():
    time = np.arange(0, 40e-9, STEP)
    read = vco._read(tone(time, 4.7e9, 1.0 * np.exp(-time / 10e-9)), (0, 40e-9), (0, 0.35, 1))
    assert not read["oscillating"]
    assert read["change"] == pytest.approx(np.exp(-3.5e-9 / 10e-9) - 1, abs=0.01)
    assert read["amplitude"] == 0.0


def test_a_settling_tank_oscillates_and_keeps_its_reads():
    time = np.arange(0, 40e-9, STEP)
    rising = 0.7 * (1 + 0.05 * (time / 40e-9))
    read = vco._read(tone(time, 4.8e9, rising), (0, 40e-9), (4, 0.35, 1))
    assert read["oscillating"]
    assert read["frequency"] == pytest.approx(4.8e9, rel=1e-4)
    assert read["amplitude"] == pytest.approx(0.7 * 1.05, rel=2e-3)
    assert read["change"] > 0
    assert vco.oscillating([read]) == [read]


def test_sustained_needs_both_the_floor_and_a_held_amplitude():
    assert vco.sustained(0.5, 0.0)
    # a tank settling after a bank change loses 5% between the halves of its read
    assert vco.sustained(0.5, -0.05)
    assert not vco.sustained(0.5, -0.3)
    assert not vco.sustained(0.01, 0.0)
    assert vco.sustained(vco.FLOOR, vco.DECAY - 1)


@pytest.fixture
def bench(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    decks = []

    def run(title, body, name, minutes=30):
        decks.append(body)
        return ""

    monkeypatch.setattr(spice, "run", run)
    return decks


def test_a_coupled_staircase_starts_in_direct_mode_and_reads_after_the_switch(bench, monkeypatch):
    # head 0 to 30 ns in direct mode, then 100 ns after the switch and a 17 ns vctrl step
    time = np.arange(0, 147e-9 + STEP / 2, STEP)
    frequency = np.select([time < 30e-9, time < 130e-9], [4.0e9, 4.6e9], 4.7e9)
    monkeypatch.setattr(spice, "table", lambda path: tone(time, frequency, 0.8))
    reads, _ = vco._staircase([(2, 0.9, 1), (2, 1.2, 1)], "case")
    assert [r["frequency"] for r in reads] == pytest.approx([4.6e9, 4.7e9], rel=1e-4)
    body = bench[0]
    assert "alter @vmode[pwl] = [ 0 0 3e-08 0 3.01e-08 1.8 1.3e-07 1.8 1.301e-07 1.8 ]" in body
    assert "alter @vctrl[pwl] = [ 0 0.9 3e-08 0.9 3.1e-08 0.9 1.3e-07 0.9 1.31e-07 1.2 ]" in body
    assert "tran 2p 1.47e-07 0 4p" in body


def test_a_direct_staircase_starts_at_its_first_point(bench, monkeypatch):
    time = np.arange(0, 62e-9 + STEP / 2, STEP)
    monkeypatch.setattr(spice, "table", lambda path: tone(time, np.where(time < 45e-9, 4.5e9, 4.55e9), 1.0))
    assert vco.frequencies([(0, 0.35, 0), (0, 0.9, 0)], "case") == pytest.approx([4.5e9, 4.55e9], rel=1e-4)
    assert "alter @vmode[pwl] = [ 0 0 4.5e-08 0 4.51e-08 0 ]" in bench[0]


def test_a_staircase_takes_its_holds_as_arguments(bench, monkeypatch):
    holds = {"first": 100e-9, "switch": 150e-9, "switch_back": 120e-9, "hold": 17e-9}
    time = np.arange(0, 387e-9 + STEP / 2, STEP)
    frequency = np.select([time < 250e-9, time < 370e-9], [4.6e9, 4.55e9], 4.57e9)
    monkeypatch.setattr(spice, "table", lambda path: tone(time, frequency, 0.8))
    reads, spans, data = vco.staircase_run([(2, 0.9, 1), (2, 0.9, 0), (2, 1.2, 0)], "case", holds)
    assert [edge for span in spans for edge in span] == pytest.approx([100e-9, 250e-9, 250e-9, 370e-9, 370e-9, 387e-9])
    assert [r["frequency"] for r in reads] == pytest.approx([4.6e9, 4.55e9, 4.57e9], rel=1e-4)
    assert data["time"] is time
    assert "alter @vmode[pwl] = [ 0 0 1e-07 0 1.001e-07 1.8 2.5e-07 1.8 2.501e-07 0 3.7e-07 0 3.701e-07 0 ]" in bench[0]
    assert "tran 2p 3.87e-07 0 4p" in bench[0]


def test_an_empty_staircase_fails(bench):
    with pytest.raises(spice.SimulationError, match="one point at least"):
        vco.staircase_run([], "case")
    with pytest.raises(spice.SimulationError, match="one point at least"):
        vco.frequencies([], "case")
    assert bench == []


def test_frequencies_refuse_a_point_that_does_not_oscillate(bench, monkeypatch):
    time = np.arange(0, 147e-9 + STEP / 2, STEP)
    monkeypatch.setattr(spice, "table", lambda path: tone(time, 4.6e9, np.where(time < 130e-9, 0.8, 1e-4)))
    with pytest.raises(measure.MeasureError, match="band 2, vctrl 1.200 V"):
        vco.frequencies([(2, 0.9, 1), (2, 1.2, 1)], "case")


def test_settled_switches_to_coupled_mode_after_the_direct_start(bench, monkeypatch):
    time = np.arange(0, 230e-9 + STEP / 2, STEP)
    data = tone(time, 4.9e9, 0.8)
    data.update({f"v({node})": np.full(time.shape, 0.5) for node in vco.PRESET})
    monkeypatch.setattr(spice, "table", lambda path: data)
    frequency, nodes = vco.settled(5, 0.9, stop=200e-9)
    assert frequency == pytest.approx(4.9e9, rel=1e-4)
    assert nodes["xvco.xcore.vb"] == pytest.approx(0.5)
    assert "alter @vmode[pwl] = [ 0 0 3e-08 0 3.01e-08 1.8 ]" in bench[0]
    assert "alter vmode dc = 0" in bench[0] and "tran 2p 2.3e-07 0 4p" in bench[0]

    data.update(tone(time, 3.9e9, 1e-4))
    with pytest.raises(measure.MeasureError, match="does not oscillate"):
        vco.settled(5, 0.9, stop=200e-9)


def test_thresholds_fall_back_to_the_wide_bracket_at_a_bound(monkeypatch):
    logs = {0: "assert_sel0_v = 0.45\n", 1: "assert_sel1_v = 0.6075\n"}
    names = []

    def run(title, body, name, minutes=30):
        names.append(name)
        return logs[int(name[-1])]

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "deck", lambda name, parameters=None: "")
    monkeypatch.setattr(peakdet, "assert_amplitude", lambda selection: 0.7 if selection == 1 else None)
    assert vco.thresholds() == pytest.approx([0.45, 0.7])
    assert names == ["vco_peakdet_sel0", "vco_peakdet_sel1"]

    logs[1] = "no figure here\n"
    assert vco.thresholds() == pytest.approx([0.45, 0.7])

    def fails(selection):
        raise spice.SimulationError("wide bracket failed too")

    monkeypatch.setattr(peakdet, "assert_amplitude", fails)
    with pytest.raises(spice.SimulationError):
        vco.thresholds()


def synthetic(point, amplitude):
    band, vctrl, mode = point
    frequency = 4.4e9 + 0.09e9 * band + 0.1e9 * vctrl
    drain = np.array([0.9, 1.3, 0.5])
    return {"point": point, "oscillating": amplitude > 0, "swing": amplitude, "change": 0.001 if amplitude else -0.9,
            "lo": 0.6, "gate": (drain + [0.5, 0.1, -0.3], drain + [0.3, 0.0, -0.5]), "drain": (drain, drain),
            "frequency": frequency if amplitude else float("nan"), "drift": 2e5 if amplitude else float("nan"),
            "amplitude": amplitude}


@pytest.fixture
def sweep(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    amplitudes = {}

    def staircase(points, name, probe=False, holds=None, minutes=20):
        assert holds == vco.SWEEP_HOLDS and probe and minutes == vco.SWEEP_MINUTES
        reads = [synthetic(p, amplitudes.get(p, 1.0 if p[2] == 0 else 0.8)) for p in points]
        return reads, 0.72

    monkeypatch.setattr(vco, "_staircase", staircase)
    monkeypatch.setattr(vco, "thresholds", lambda: [0.5, 0.4])
    monkeypatch.setattr(vco, "start_time", lambda band, vctrl, threshold: (208e-9, 48e-9))
    return amplitudes, tmp_path


def figures(text):
    return {key: float(value) for key, value in (line.split(" = ") for line in text.splitlines())}


def test_main_prints_the_band_plan_of_known_curves(sweep, capsys):
    amplitudes, folder = sweep
    amplitudes[(6, 0.35, 0)] = 0.9
    amplitudes[(3, vco.vctrl_points()[-1], 1)] = 0.6
    assert vco.main() == 0
    found = figures(capsys.readouterr().out)
    assert found["f_low_ghz"] == pytest.approx(4.435)
    assert found["f_high_ghz"] == pytest.approx(5.175)
    assert found["band_overlap_pct"] == pytest.approx(20 / 110 * 100, rel=1e-4)
    assert found["kvco_b0_mhz_v"] == pytest.approx(100) and found["kvco_b7_mhz_v"] == pytest.approx(100)
    assert "kvco_b3_mhz_v" not in found
    assert found["direct_start_margin"] == pytest.approx(0.9 / 0.5)
    assert found["start_band"] == 6
    assert found["coupled_amp_margin"] == pytest.approx(0.6 / 0.4)
    assert found["vgd_margin_v"] == pytest.approx(0.72 - 0.5)
    assert found["start_ns"] == pytest.approx(208)
    curves = json.loads((folder / vco.CURVES).read_text())
    assert curves["coupled"]["0"][0] == pytest.approx([0.35, 0.625, 0.9, 1.175, 1.45])


def test_main_fails_the_rows_of_a_point_that_does_not_oscillate(sweep, capsys):
    amplitudes, folder = sweep
    amplitudes[(0, 0.35, 1)] = 0.0
    assert vco.main() == 0
    out, err = capsys.readouterr()
    found = figures(out)
    assert found["coupled_amp_margin"] == 0
    assert found["direct_start_margin"] == pytest.approx(2.0)
    assert not {"f_low_ghz", "band_overlap_pct", "kvco_b0_mhz_v", "vgd_margin_v"} & set(found)
    assert "band 0, vctrl 0.350 V, coupled mode does not oscillate" in err and "not measured" in err
    assert json.loads((folder / vco.CURVES).read_text())["coupled"] == {}


def test_main_gives_a_dead_direct_band_zero_margin(sweep, capsys):
    amplitudes, _ = sweep
    amplitudes[(5, 0.35, 0)] = 0.0
    assert vco.main() == 0
    found = figures(capsys.readouterr().out)
    assert found["direct_start_margin"] == 0 and found["direct_start_margin_b5"] == 0
    assert found["start_band"] == 5


def test_gate_load_tries_the_next_way_and_names_every_failure(bench, monkeypatch):
    logs = iter([spice.SimulationError("no convergence"), "cgate = 4.1e-13\n"])

    def run(title, body, name, minutes=30):
        found = next(logs)
        if isinstance(found, Exception):
            raise found
        return found

    monkeypatch.setattr(spice, "run", run)
    assert vco.gate_load(3, 0.9) == pytest.approx(4.1e-13)

    def fails(title, body, name, minutes=30):
        raise spice.SimulationError(f"{name} failed")

    monkeypatch.setattr(spice, "run", fails)
    with pytest.raises(spice.SimulationError, match="band 3, vctrl 0.9 V: vco_gate_b3_0 failed; .*vco_gate_b3_4 failed"):
        vco.gate_load(3, 0.9)
