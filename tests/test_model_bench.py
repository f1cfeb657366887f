import math
from pathlib import Path

import numpy as np
import pytest

from armswing import loop_model, measure, spice
from armswing.benches import model, vco

CASES = Path(__file__).parent / "cases"
PLAN_FILTER = {"r1": 10e3, "c1": 80e-12, "c2": 0.8e-12, "r3": 4e3, "c3": 0.3e-12}


def test_filter_devices_by_role():
    devices = model.filter_devices((CASES / "model_lf.spice").read_text())
    assert [name for name, _, _ in devices["r1"]] == ["XR1"]
    assert [name for name, _, _ in devices["c1"]] == ["XC1"]
    assert [name for name, _, _ in devices["c2"]] == ["XC2", "XC2B"]
    assert [name for name, _, _ in devices["r3"]] == ["XR3"]
    assert [name for name, _, _ in devices["c3"]] == ["XC3"]
    assert devices["r3"][0][1] == ["vss"]
    assert devices["c1"][0][2].startswith("sky130_fd_pr__cap_mim_m3_1 W=30")


@pytest.mark.parametrize("name", ["model_lf_series.spice", "model_lf_garbled.spice"])
def test_filter_devices_reject_other_networks(name):
    with pytest.raises(spice.SimulationError):
        model.filter_devices((CASES / name).read_text())


def test_filter_devices_need_the_subcircuit():
    with pytest.raises(spice.SimulationError):
        model.filter_devices("* nothing here\n")


def tank(steps, stop, rate=1e12):
    """A differential tank whose frequency steps at given times: steps is [(time, frequency), ...]."""
    time = np.arange(0, stop, 1 / rate)
    frequency = np.full(time.size, steps[0][1])
    for start, value in steps[1:]:
        frequency[time >= start] = value
    phase = 2 * np.pi * np.cumsum(frequency) / rate
    return time, 0.5 * np.sin(phase), -0.5 * np.sin(phase)


@pytest.mark.parametrize("before, after", [(5.0e9, 5.02e9), (5.02e9, 5.0e9)])
def test_switch_trajectory_follows_a_step(before, after):
    time, plus, minus = tank([(0, before), (60e-9, after)], 80e-9)
    times, changes = model.switch_trajectory(time, plus, minus, 50e-9, 80e-9)
    changes = np.asarray(changes)
    times = np.asarray(times)
    assert times[0] == 0 and np.all(np.diff(times) > 0)
    assert changes[times < 9e-9] == pytest.approx(0, abs=0.2e6)
    assert changes[times > 11e-9] == pytest.approx(after - before, abs=0.2e6)


def test_switch_trajectory_needs_cycles():
    time, plus, minus = tank([(0, 5e9)], 40e-9)
    plus[time > 30e-9] = 0.1
    minus[time > 30e-9] = 0.0
    with pytest.raises(measure.MeasureError):
        model.switch_trajectory(time, plus, minus, 25e-9, 40e-9)
    with pytest.raises(measure.MeasureError):
        model.switch_trajectory(time[:1000], plus[:1000], minus[:1000], 10e-9, 20e-9)


def straight(gain, centre):
    vctrl = list(np.linspace(0.35, 1.45, 7))
    return [vctrl, [centre + gain * (v - 0.9) for v in vctrl]]


def pump():
    return {"vctrl": [0.3, 0.9, 1.5], "up": {code: [10e-6 * (code + 1)] * 3 for code in range(16)},
            "dn": {code: [10e-6 * (code + 1)] * 3 for code in range(16)}}


def windows_of(coupled, count=5):
    return loop_model.band_windows(coupled, 0.9, (0.35, 1.45), count=count)


@pytest.mark.parametrize("gains", [(150e6, 250e6), (250e6, 150e6)])
def test_loop_figures_pick_the_worst_band_in_either_order(gains, monkeypatch):
    coupled = {0: straight(200e6, 4.7e9), 1: straight(gains[0], 4.8e9), 2: straight(gains[1], 4.9e9),
               3: straight(200e6, 5.0e9)}
    found = model.loop_figures(windows_of(coupled), coupled, pump(), PLAN_FILTER, lambda band, vctrl: 0.4e-12, 0.0,
                               {band: 13 for band in range(8)})
    slow = 1 if gains[0] < gains[1] else 2
    assert found["low"]["band"] == slow
    assert found["high"]["band"] == 3 - slow
    assert {case["band"] for case in found["cases"]} == {0, 1, 2, 3}
    assert {case["n"] for case in found["cases"]} == {31, 32}
    assert len(found["cases"]) == 4 * 5 * 2 and not found["failed"]
    assert found["low"]["bandwidth"] < found["high"]["bandwidth"]
    # straight curves give the same Kvco at every point, so the lowest is the wider setting's
    expected = loop_model.LinearLoop(140e-6, min(gains), 32, PLAN_FILTER, 0.4e-12).bandwidth()
    assert found["low"]["n"] == 32
    assert found["low"]["bandwidth"] == pytest.approx(expected, rel=1e-6)


def test_loop_figures_fail_a_window_past_the_band():
    # band 0 spans 4.59 to 4.81 GHz, and its window reaches 5 counts, 45.9 MHz, below its 4.7 GHz; squeezed to 20 MHz/V
    # it cannot reach that
    coupled = {0: straight(20e6, 4.7e9), 1: straight(200e6, 4.8e9), 2: straight(200e6, 4.9e9)}
    found = model.loop_figures(windows_of(coupled), coupled, pump(), PLAN_FILTER, lambda band, vctrl: 0.4e-12, 0.0,
                               {band: 13 for band in range(8)})
    assert found["low"]["bandwidth"] == 0 and found["low"]["band"] == 0 and not found["low"]["held"]
    assert found["low"]["vctrl"] == pytest.approx(0.35)
    assert {case["band"] for case in found["failed"]} == {0}
    assert all(case["bandwidth"] > 0 for case in found["cases"])
    assert math.isfinite(found["margin"]["margin"])


def test_curve_reads_keep_clear_of_the_range_ends(monkeypatch):
    monkeypatch.setattr(model, "working_range", lambda: (0.35, 1.45))
    assert model.curve_vctrl(0.9) == pytest.approx([0.35, 0.6, 0.9, 1.1, 1.45])
    assert model.curve_vctrl(0.62) == pytest.approx([0.35, 0.62, 0.82, 1.45])
    with pytest.raises(spice.SimulationError):
        model.curve_vctrl(1.5)


def test_relock_cases_put_the_target_at_both_window_edges(monkeypatch):
    seen = []

    def relock_time(blocks, n, band, icp, start_mode):
        seen.append((n, band, start_mode, blocks.tuning["coupled"][band][1][3]))
        return 1e-6

    monkeypatch.setattr(model, "relock_time", relock_time)
    vctrl = list(np.linspace(0.35, 1.45, 7))
    # bands 70 MHz apart: 4.84375 GHz lies 2.25 MHz below halfway between bands 1 and 2, and 5.0 GHz 21 MHz below band
    # 4's vmid frequency
    coupled = {band: [vctrl, [4.741e9 + 70e6 * band + 200e6 * (v - 0.9) for v in vctrl]] for band in range(8)}
    direct = {band: [vctrl, [f - 5e6 for f in coupled[band][1]]] for band in range(8)}
    blocks = model.Measured(vdd=1.8, vmid=0.9, tuning={"coupled": coupled, "direct": direct}, gate_load=0.4e-12,
                            filter=PLAN_FILTER, pump=pump(), tdiv=0.0, mode_step={})
    found = windows_of(coupled)
    cases = model.relock_cases(blocks, found, {band: 13 for band in range(8)})
    assert sorted({(case["n"], case["band"]) for case in cases}) == [(31, 1), (31, 2), (32, 4)]
    for case in cases:
        low, high = found[case["band"]]["window"]
        assert case["residual"] + found[case["band"]]["centre"] in (pytest.approx(low), pytest.approx(high))
    assert len(cases) == 3 * 2 * 2
    # the moved band's vmid frequency sits the edge's distance from the target
    for n, band, _, centre in seen:
        assert n * 156.25e6 - centre in [pytest.approx(edge - found[band]["centre"]) for edge in found[band]["window"]]


def measured(step):
    vctrl = list(np.linspace(0.35, 1.45, 7))
    curve = [vctrl, [5.0e9 + 200e6 * (v - 0.9) for v in vctrl]]
    other = [vctrl, [5.0e9 + step + 200e6 * (v - 0.9) for v in vctrl]]
    steps = {"to_direct": [[0.0, 1e-9], [0.0, step]], "to_coupled": [[0.0, 1e-9], [0.0, -step]]}
    return model.Measured(vdd=1.8, vmid=0.9, tuning={"coupled": {4: curve}, "direct": {4: other}}, gate_load=0.4e-12,
                          filter=PLAN_FILTER, pump=pump(), tdiv=0.0, mode_step=steps)


def test_relock_grows_with_the_mode_step(monkeypatch):
    monkeypatch.setattr(model, "RELOCK_SPAN", 6e-6)
    none = model.relock_time(measured(0.0), 32, 4, 13, "coupled")
    small = model.relock_time(measured(5e6), 32, 4, 13, "coupled")
    large = model.relock_time(measured(30e6), 32, 4, 13, "coupled")
    back = model.relock_time(measured(30e6), 32, 4, 13, "direct")
    assert none < 20e-9
    assert none < small < large < 5e-6
    assert back == pytest.approx(large, rel=0.3)


def test_shifted_moves_one_band_only():
    found = model.shifted(measured(0.0), 4, -55e6)
    assert found.tuning["coupled"][4][1][3] == pytest.approx(5.0e9 - 55e6)
    assert found.tuning["direct"][4][1][3] == pytest.approx(5.0e9 - 55e6)
    assert measured(0.0).tuning["coupled"][4][1][3] == pytest.approx(5.0e9)


@pytest.mark.parametrize("order", [1, -1])
def test_jitter_picks_the_worst_case_in_either_order(order):
    # the narrower loop suppresses less of the oscillator's close-in noise
    cases = [{"n": 32, "band": 4, "vctrl": 0.9, "icp": 140e-6, "kvco": 200e6},
             {"n": 32, "band": 4, "vctrl": 0.6, "icp": 140e-6, "kvco": 80e6}][::order]
    vco = loop_model.slope_noise(-100.0, corner=300e3)
    value, case, by_source = model.jitter(cases, PLAN_FILTER, lambda band, vctrl: 0.4e-12, 0.0, vco, 1e-30)
    assert case["kvco"] == 80e6
    wide = [case for case in cases if case["kvco"] == 200e6]
    assert value > model.jitter(wide, PLAN_FILTER, lambda band, vctrl: 0.4e-12, 0.0, vco, 1e-30)[0] > 0
    assert set(by_source) == {"reference", "divider", "pump", "r1", "r3", "vco"}


def test_staircase_runs_every_band_in_gray_order(monkeypatch):
    runs = []

    def stepped_reads(points, name, holds):
        runs.append((name, points))
        assert holds["first"] < model.START_HOLD and holds["switch"] == model.COUPLED_HOLD
        return [5e9 + 100e6 * band + 200e6 * vctrl for band, vctrl, _ in points]

    monkeypatch.setattr(model, "stepped_reads", stepped_reads)
    found = model.staircase(range(8), [0.35, 0.9, 1.45], 1, "curves")
    assert [name for name, _ in runs] == ["curves"]
    assert [band for band, _, _ in runs[0][1][::3]] == [0, 1, 3, 2, 6, 7, 5, 4]
    # each band change keeps vctrl
    points = runs[0][1]
    assert all(a[1] == b[1] for a, b in zip(points, points[1:]) if a[0] != b[0])
    assert sorted(found) == list(range(8))
    assert found[5] == [[0.35, 0.9, 1.45], [pytest.approx(5.5e9 + 200e6 * v) for v in (0.35, 0.9, 1.45)]]
    runs.clear()
    assert sorted(model.staircase([4, 1], [0.35, 1.45], 0, "direct")) == [1, 4]
    assert [name for name, _ in runs] == ["direct"] and all(mode == 0 for _, _, mode in runs[0][1])


def test_staircase_with_a_pool_runs_the_two_halves_of_the_order_side_by_side(monkeypatch):
    import concurrent.futures

    runs = []

    def stepped_reads(points, name, holds):
        runs.append((name, points))
        return [5e9 + 100e6 * band + 200e6 * vctrl for band, vctrl, _ in points]

    monkeypatch.setattr(model, "stepped_reads", stepped_reads)
    whole = model.staircase(range(8), [0.35, 0.9, 1.45], 1, "curves")
    whole_points = runs[0][1]
    runs.clear()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        found = model.staircase(range(8), [0.35, 0.9, 1.45], 1, "curves", pool)
    named = dict(runs)
    assert sorted(named) == ["curves_0", "curves_1"]
    assert [band for band, _, _ in named["curves_0"][::3]] == [0, 1, 3, 2]
    assert [band for band, _, _ in named["curves_1"][::3]] == [6, 7, 5, 4]
    # each band keeps the sweep direction of the whole run
    assert named["curves_0"] + named["curves_1"] == whole_points
    assert list(found) == [0, 1, 3, 2, 6, 7, 5, 4] and found == whole


def test_schedule_holds_each_kind_of_change():
    points = [(0, 0.5, 0), (0, 0.5, 1), (0, 0.9, 1), (1, 0.9, 1), (0, 0.9, 1), (0, 0.9, 0)]
    spans = vco.schedule(points, **model.HOLDS)
    lengths = [stop - start for start, stop in spans]
    assert lengths == pytest.approx([model.START_HOLD, model.COUPLED_HOLD, model.VCTRL_HOLD, model.CHANGE_HOLD,
                                     model.BANK_ON_HOLD, model.DIRECT_HOLD])
    assert all(a[1] == b[0] for a, b in zip(spans, spans[1:]))


def test_a_mode_switch_outranks_a_falling_band_bit_both_ways():
    to_coupled = vco.schedule([(1, 0.9, 0), (0, 0.9, 1)], **model.HOLDS)
    to_direct = vco.schedule([(1, 0.9, 1), (0, 0.9, 0)], **model.HOLDS)
    assert to_coupled[1][1] - to_coupled[1][0] == pytest.approx(model.COUPLED_HOLD)
    assert to_direct[1][1] - to_direct[1][0] == pytest.approx(model.DIRECT_HOLD)


@pytest.fixture
def oscillator(monkeypatch, tmp_path):
    """Stands in for ngspice: the decks run, and the tank waves of the spans that waves() is given."""
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    decks, made = [], {}

    def run(title, body, name, minutes=30):
        decks.append(body)
        return ""

    def waves(points, frequency, dies=None):
        spans = vco.schedule(points, **model.HOLDS)
        time = np.arange(0, spans[-1][1], 4e-12)
        index = np.searchsorted([stop for _, stop in spans], time, side="right").clip(0, len(spans) - 1)
        phase = 2 * np.pi * np.cumsum(np.asarray(frequency)[index]) * 4e-12
        swing = 0.3 * np.sin(phase) * (1.0 if dies is None else np.where(index >= dies, 1e-3, 1.0))
        made.update({"time": time, "v(tank_p)": 0.9 + swing, "v(tank_n)": 0.9 - swing, "v(lo_p)": 0.9 + swing,
                     "v(lo_n)": 0.9 - swing, "v(xvco.xcore.gate_p)": 0.7 - swing,
                     "v(xvco.xcore.gate_n)": 0.7 + swing})

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "table", lambda path: made)
    return decks, waves


def pwl(deck, source):
    line = next(line for line in deck.splitlines() if line.startswith(f"alter @{source}[pwl]"))
    return [float(word) for word in line.split("[")[2].strip(" ]").split()]


def test_stepped_reads_fail_where_the_oscillator_stops(oscillator):
    _, waves = oscillator
    # each span runs 10 MHz above the one before; the tank dies from the second coupled point on
    waves([(2, 0.6, 0), (2, 0.6, 1), (2, 1.0, 1), (3, 1.0, 1)], [5e9, 5.01e9, 5.02e9, 5.03e9], dies=2)
    with pytest.raises(measure.MeasureError, match="band 2, vctrl 1.000 V, coupled mode does not oscillate.*"
                                                   "band 3, vctrl 1.000 V, coupled mode"):
        model.stepped_reads([(2, 0.6, 1), (2, 1.0, 1), (3, 1.0, 1)], "stairs")


def test_stepped_reads_start_in_direct_mode_and_read_each_span(oscillator):
    decks, waves = oscillator
    waves([(2, 0.6, 0), (2, 0.6, 1), (2, 1.0, 1), (3, 1.0, 1)], [5e9, 5.01e9, 5.02e9, 5.03e9])
    reads = model.stepped_reads([(2, 0.6, 1), (2, 1.0, 1), (3, 1.0, 1)], "stairs")
    assert reads == [pytest.approx(f, abs=0.5e6) for f in (5.01e9, 5.02e9, 5.03e9)]
    mode = pwl(decks[0], "vmode")
    assert mode[:2] == [0, 0]
    assert mode[2:6] == pytest.approx([model.START_HOLD, 0, model.START_HOLD + vco.EDGE, 1.8])
    assert pwl(decks[0], "vctrl")[:2] == [0, 0.6] and pwl(decks[0], "vband1")[:2] == [0, 1.8]
    assert "ccnt pout 0 68f" in decks[0]
    stop = model.START_HOLD + model.COUPLED_HOLD + model.VCTRL_HOLD + model.CHANGE_HOLD
    assert f"tran 2p {stop:g} 0 4p" in decks[0]


def test_an_empty_staircase_fails(oscillator):
    with pytest.raises(spice.SimulationError, match="one point at least"):
        model.stepped_reads([], "stairs")
    with pytest.raises(spice.SimulationError, match="one point at least"):
        model.staircase([], [0.35, 1.45], 1, "curves")


def direct_frequency(band, vctrl, lead=False):
    # each direct read lies 100 MHz a band and 50 MHz a volt apart, and a lead-in read 30 MHz off
    return 5e9 + 100e6 * (band - 6) + 50e6 * (vctrl - 0.5) + 30e6 * lead


def test_switch_run_gives_both_trajectories_and_the_direct_curves(oscillator):
    decks, waves = oscillator
    # in the coupled staircase band 6 rises, band 7 falls and band 5 rises, so only the first sweep needs a lead-in
    sweeps = [(6, v, 0) for v in (0.35, 0.9, 1.45)] + [(7, v, 0) for v in (1.45, 0.9, 0.35)] + \
             [(5, v, 0) for v in (0.35, 0.9, 1.45)]
    points = [(6, 0.5, 0), (6, 0.5, 1), (6, 0.5, 0), (6, 0.35, 0)] + sweeps
    # coupled mode runs 20 MHz above direct
    waves(points, [5e9, 5.02e9, 5e9, direct_frequency(6, 0.35, True)] + [direct_frequency(b, v) for b, v, _ in sweeps])
    steps, curves = model.switch_run(6, 0.5, [5, 6, 7], [1.45, 0.35, 0.9])
    assert steps["to_coupled"][1][-1] == pytest.approx(20e6, abs=1e6)
    assert steps["to_direct"][1][-1] == pytest.approx(-20e6, abs=1e6)
    assert steps["to_coupled"][0][-1] < model.COUPLED_HOLD and steps["to_direct"][0][-1] < model.DIRECT_HOLD
    assert sorted(curves) == [5, 6, 7]
    for band in (5, 6, 7):
        assert curves[band][0] == [0.35, 0.9, 1.45]
        assert curves[band][1] == [pytest.approx(direct_frequency(band, v), abs=1e6) for v in (0.35, 0.9, 1.45)]
    vctrl = pwl(decks[0], "vctrl")
    assert vctrl[:2] == [0, 0.5]
    assert vctrl[1::2][::2] == pytest.approx([point[1] for point in points])
    band0 = pwl(decks[0], "vband0")
    assert band0[1] == 0 and 1.8 in band0[1::2]


class Serial:
    """A pool that runs each task at once, in the caller's thread."""

    def submit(self, function, *arguments):
        import concurrent.futures

        future = concurrent.futures.Future()
        future.set_result(function(*arguments))
        return future


def test_switch_run_with_a_pool_reads_the_other_bands_beside_it(oscillator, monkeypatch):
    decks, waves = oscillator
    held = [(6, 0.35, 0)] + [(6, v, 0) for v in (0.35, 0.9, 1.45)]
    others = [(7, v, 0) for v in (1.45, 0.9, 0.35)] + [(5, v, 0) for v in (0.35, 0.9, 1.45)]
    # coupled mode runs 20 MHz above direct; the held band's sweep follows the switch back with a lead-in
    waves([(6, 0.5, 0), (6, 0.5, 1), (6, 0.5, 0)] + held,
          [5e9, 5.02e9, 5e9, direct_frequency(6, 0.35, True)] + [direct_frequency(b, v) for b, v, _ in held[1:]])
    switching = dict(spice.table(None))
    waves(others, [direct_frequency(b, v) for b, v, _ in others])
    direct = dict(spice.table(None))
    monkeypatch.setattr(spice, "table", lambda path: switching if "mode_switch" in str(path) else direct)
    steps, curves = model.switch_run(6, 0.5, [5, 6, 7], [1.45, 0.35, 0.9], Serial())
    assert steps["to_coupled"][1][-1] == pytest.approx(20e6, abs=1e6)
    assert steps["to_direct"][1][-1] == pytest.approx(-20e6, abs=1e6)
    for band in (5, 6, 7):
        assert curves[band][0] == [0.35, 0.9, 1.45]
        assert curves[band][1] == [pytest.approx(direct_frequency(band, v), abs=1e6) for v in (0.35, 0.9, 1.45)]
    switch_deck = next(deck for deck in decks if "mode_switch.dat" in deck)
    assert pwl(switch_deck, "vctrl")[1::2][::2] == pytest.approx([0.5, 0.5, 0.5] + [v for _, v, _ in held])
    direct_deck = next(deck for deck in decks if "direct_reads.dat" in deck)
    assert pwl(direct_deck, "vmode")[1::2] == [0] * (2 * len(others) - 1)
    assert pwl(direct_deck, "vctrl")[1::2][::2] == pytest.approx([v for _, v, _ in others])


def test_switch_run_sweeps_each_band_the_way_the_coupled_reads_do(oscillator):
    decks, waves = oscillator
    # bands 5 and 0 both rise in the coupled staircase, so the sweep of band 0 starts with a jump and a lead-in
    sweeps = {band: [(band, v, 0) for v in (0.35, 0.9, 1.45)] for band in (5, 0)}
    points = [(5, 1.2, 0), (5, 1.2, 1), (5, 1.2, 0), (5, 0.35, 0)] + sweeps[5] + [(0, 0.35, 0)] + sweeps[0]
    lead = {3, 7}
    waves(points, [5e9, 5.02e9, 5e9] + [direct_frequency(b, v, i + 3 in lead) for i, (b, v, _) in
                                        enumerate(points[3:])])
    _, curves = model.switch_run(5, 1.2, [0, 5], [0.35, 0.9, 1.45])
    assert pwl(decks[0], "vctrl")[1::2][::2] == pytest.approx([point[1] for point in points])
    for band in (0, 5):
        assert curves[band][1] == [pytest.approx(direct_frequency(band, v), abs=1e6) for v in (0.35, 0.9, 1.45)]
    rising = dict(model.gray_order(range(8)))
    assert [band for band in range(8) if rising[band]] == [0, 3, 5, 6]


def test_loop_figures_printed_when_no_band_reaches_the_target(monkeypatch, capsys):
    # bands 40 MHz apart whose top, band 7 at 1.45 V, ends at 4.91 GHz, short of 5.0 GHz
    coupled = {band: straight(100e6, 4.58e9 + 40e6 * band) for band in range(8)}
    ran = []
    monkeypatch.setattr(model, "working_range", lambda: (0.35, 1.45))
    monkeypatch.setattr(model, "trim_codes", lambda: {band: 13 for band in range(8)})
    monkeypatch.setattr(model, "pump_table", lambda codes: (pump(), 0.9))
    monkeypatch.setattr(model, "pump_vmid", lambda code: 0.9)
    monkeypatch.setattr(model, "staircase", lambda bands, values, mode, name, pool=None: coupled)
    monkeypatch.setattr(model, "filter_values", lambda: PLAN_FILTER)
    monkeypatch.setattr(model.divider, "delay", lambda frequency, n_sel: 0.0)
    monkeypatch.setattr(model, "gate_loads", lambda band: lambda band, vctrl: 0.4e-12)
    monkeypatch.setattr(model, "switch_run", lambda *arguments: ran.append("switch"))
    monkeypatch.setattr(model, "expected_plan", lambda target, vmid: None)
    monkeypatch.setattr(model.spe, "ripple", lambda *arguments: ran.append("ripple"))
    failures = model.figures()
    printed = capsys.readouterr().out
    assert "bw_low_mhz = " in printed and "bw_high_mhz = " in printed and "pm_deg = " in printed
    assert "relock_us" not in printed and "jitter_ps" not in printed and not ran
    assert len(failures) == 1 and "band 7, the nearest at vmid, cannot reach 5.0000 GHz" in failures[0]


def block_parts(gap):
    """Block-set parts as read back from JSON: bands 70 MHz apart, direct mode gap (Hz) from coupled."""
    vctrl = list(np.linspace(0.35, 1.45, 7))
    coupled = {str(band): [vctrl, [4.714e9 + 70e6 * band + 200e6 * (v - 0.9) for v in vctrl]] for band in range(8)}
    direct = {band: [vctrl, [f + gap for f in curve[1]]] for band, curve in coupled.items()}
    table = {side: {str(code): current for code, current in values.items()} for side, values in pump().items()
             if side != "vctrl"}
    return {"coupled": {"tuning": coupled, "amplitude": [0.9] * 8},
            "direct": {"tuning": direct, "amplitude": [0.7] * 8, "pump": {"vctrl": pump()["vctrl"], **table},
                       "vmid": 0.9, "amp_threshold": [0.46, 0.55]},
            "start": {"start_ns": 200.0, "tdiv": 0.3e-9}}


@pytest.fixture
def block_runs(monkeypatch):
    """The runs of full_blocks, with a measured mode step of -8 MHz into direct mode; the lock vctrl they saw."""
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    seen = []

    def mode_step(band, vctrl):
        seen.append((band, vctrl))
        return {"to_direct": [[0.0, 2e-9, 100e-9], [0.0, -6e6, -8e6]], "to_coupled": [[0.0, 2e-9, 100e-9],
                                                                                      [0.0, 5e6, 8e6]]}

    monkeypatch.setattr(model, "mode_step", mode_step)
    monkeypatch.setattr(model, "filter_values", lambda: PLAN_FILTER)
    monkeypatch.setattr(model.vco, "gate_load", lambda band, vctrl: 0.4e-12)
    monkeypatch.setattr(model.preset, "path_resistance", lambda: 40.0)
    return seen


def test_block_set_keeps_a_mode_step_that_meets_the_curves(block_runs):
    found = model.full_blocks(block_parts(-9e6))
    # band 4 sits 6 MHz below 5.0 GHz at vmid, so the lock point lies 30 mV above it
    assert block_runs == [(4, pytest.approx(0.93))]
    assert found.mode_step["to_direct"][1][-1] == -8e6
    assert len(found.tuning["direct"][4][0]) == 7


@pytest.mark.parametrize("gap", [-4e6, -12e6])
def test_block_set_fails_on_a_mode_step_that_parts_from_the_curves(block_runs, gap):
    with pytest.raises(model.stepped.StepError, match="to_direct by [+-]4.00 MHz"):
        model.full_blocks(block_parts(gap))


def test_block_set_reads_direct_mode_on_the_coupled_grid(monkeypatch):
    counts = []
    monkeypatch.setattr(model, "band_curves", lambda mode, count: counts.append((mode, count)) or {})
    monkeypatch.setattr(model, "pump_table", lambda: (pump(), 0.9))
    monkeypatch.setattr(model.peakdet, "assert_amplitude", lambda selection: 0.5)
    model.direct_part()
    model.PARTS["coupled"]()
    assert counts == [(0, model.COUPLED_POINTS), (1, model.COUPLED_POINTS)]


STUB_VCTRL = [0.35, 0.6, 0.9, 1.1, 1.45]
STUB_STEPS = {"to_direct": [[0.0, 2e-9, 100e-9], [0.0, -6e6, -8e6]], "to_coupled": [[0.0, 2e-9, 100e-9],
                                                                                [0.0, 5e6, 8e6]]}


def unavailable(*arguments):
    raise spice.SimulationError("not run here")


@pytest.fixture
def bench_stubs(monkeypatch):
    """The model bench around stubbed runs: bands 70 MHz apart at 200 MHz/V, no ripple or pulse runs; the coupled
    curves. Each test stubs switch_run and expected_plan itself."""
    coupled = {band: [STUB_VCTRL, [4.714e9 + 70e6 * band + 200e6 * (v - 0.9) for v in STUB_VCTRL]]
               for band in range(8)}
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(model, "working_range", lambda: (0.35, 1.45))
    monkeypatch.setattr(model, "trim_codes", lambda: {band: 13 for band in range(8)})
    monkeypatch.setattr(model, "pump_table", lambda codes: (pump(), 0.9))
    monkeypatch.setattr(model, "pump_vmid", lambda code: 0.9)
    monkeypatch.setattr(model, "staircase", lambda bands, values, mode, name, pool=None: coupled)
    monkeypatch.setattr(model, "filter_values", lambda: PLAN_FILTER)
    monkeypatch.setattr(model.divider, "delay", lambda frequency, n_sel: 0.0)
    monkeypatch.setattr(model, "gate_loads", lambda band: lambda band, vctrl: 0.4e-12)
    monkeypatch.setattr(model, "relock_time", lambda *arguments: 1e-6)
    monkeypatch.setattr(model.spe, "ripple", unavailable)
    monkeypatch.setattr(model.spe, "run", unavailable)
    return coupled


@pytest.mark.parametrize("gap, printed", [(-9e6, True), (-3e6, False), (-15e6, False)])
def test_bench_relock_needs_a_mode_step_that_meets_the_curves(bench_stubs, monkeypatch, capsys, gap, printed):
    coupled = bench_stubs
    asked = []

    def switch_run(band, at, bands, values, pool=None):
        asked.append((band, bands, list(values)))
        return STUB_STEPS, {read: [STUB_VCTRL, [f + gap for f in coupled[read][1]]] for read in bands}

    monkeypatch.setattr(model, "switch_run", switch_run)
    monkeypatch.setattr(model, "expected_plan", lambda target, vmid: None)
    failures = model.figures()
    assert asked[0][0] == 4 and 4 in asked[0][1] and asked[0][2] == pytest.approx(STUB_VCTRL)
    out, err = capsys.readouterr()
    assert ("relock_us = " in out) == printed, failures
    # a step that parts from the curves leaves relock_us unprinted, so its row fails as not measured
    assert not [failure for failure in failures if failure.startswith("relock")]
    assert ("relock_us not measured: the measured mode step" in err) != printed
    assert "bw_low_mhz = " in out and "pm_deg = " in out


def test_bench_refuses_a_pump_sweep_whose_vmid_departs_from_the_one_read_alone(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(model, "working_range", lambda: (0.35, 1.45))
    monkeypatch.setattr(model, "trim_codes", lambda: {band: 13 for band in range(8)})
    monkeypatch.setattr(model, "pump_vmid", lambda code: 0.9)
    monkeypatch.setattr(model, "pump_table", lambda codes: (pump(), 0.95))
    monkeypatch.setattr(model, "staircase", lambda bands, values, mode, name, pool=None: {})
    monkeypatch.setattr(model.divider, "delay", lambda frequency, n_sel: 0.0)
    with pytest.raises(measure.MeasureError, match="vmid reads 0.9000 V alone and 0.9500 V"):
        model.figures()


def plan_of(band=4, lock=0.93, bands=(3, 4, 5)):
    return {"lock_band": band, "lock": lock, "bands": list(bands)}


@pytest.mark.parametrize("moved", [-0.004, 0.0, 0.004])
def test_the_block_set_lock_point_stands_within_the_tolerance(moved):
    assert model.held_early(plan_of(), plan_of(lock=0.93 + moved))


def test_the_block_set_plan_stands_for_fewer_bands():
    assert model.held_early(plan_of(), plan_of(bands=(4, 5)))


@pytest.mark.parametrize("expected, measured", [
    (plan_of(), plan_of(lock=0.93 + 2 * model.HELD_TOLERANCE)),
    (plan_of(lock=0.93 + 2 * model.HELD_TOLERANCE), plan_of()),
    (plan_of(), plan_of(band=5)),
    (plan_of(bands=(4, 5)), plan_of()),
    (plan_of(bands=(3, 4)), plan_of()),
    (None, plan_of()),
    (plan_of(), plan_of(lock=None)),
])
def test_a_different_plan_runs_the_mode_switch_again(expected, measured):
    assert not model.held_early(expected, measured)


@pytest.mark.parametrize("offset, runs", [(0.003, 1), (0.03, 2)])
def test_bench_holds_the_mode_switch_at_the_block_set_lock_point(bench_stubs, monkeypatch, capsys, offset, runs):
    coupled = bench_stubs
    asked = []

    def switch_run(band, at, bands, values, pool=None):
        asked.append((band, at, list(bands)))
        return STUB_STEPS, {read: [STUB_VCTRL, [f - 9e6 for f in coupled[read][1]]] for read in bands}

    monkeypatch.setattr(model, "switch_run", switch_run)
    measured = model.band_plan(coupled, 0.9, 5e9)
    monkeypatch.setattr(model, "expected_plan",
                        lambda target, vmid: {**measured, "lock": measured["lock"] + offset})
    noise_at = []
    monkeypatch.setattr(model, "_noise_inputs", lambda code, band, at: noise_at.append((band, at)) or unavailable())
    model.figures()
    err = capsys.readouterr().err
    assert [at for _, at in noise_at] == [pytest.approx(asked[0][1]), pytest.approx(asked[-1][1])][:runs]
    # band 4 sits 6 MHz below 5.0 GHz at vmid, so the lock point lies 30 mV above it
    assert measured["lock_band"] == 4 and measured["lock"] == pytest.approx(0.93)
    assert len(asked) == runs and asked[0][1] == pytest.approx(0.93 + offset)
    assert asked[-1][1] == pytest.approx(0.93 + (offset if runs == 1 else 0.0))
    held = asked[-1][1]
    assert f"mode step at band 4, {held:.3f} V" in err
    assert ("so the mode switch and noise runs run again" in err) == (runs == 2)


def test_no_block_set_plan_without_a_block_set(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "unlisted")
    assert model.expected_plan(5e9, 0.9) is None


def test_block_set_plan_of_a_shipped_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    found = model.expected_plan(5e9, 0.897)
    # the plan that the bench's reads gave at tt, band 5 at 0.755 V with bands 3, 4 and 5 (2026-12-25)
    assert found["lock_band"] == 5 and found["lock"] == pytest.approx(0.755, abs=model.HELD_TOLERANCE)
    assert {3, 4, 5} <= set(found["bands"])


def test_block_set_plan_takes_in_a_band_just_short_of_a_target(monkeypatch):
    # bands 70 MHz apart; 5.0 GHz lies 1 MHz past the upper edge of band 3's selection range
    vctrl = [0.35, 0.6, 0.9, 1.1, 1.45]
    centres = [4.714e9 + 70e6 * band for band in range(8)]
    edge = (centres[3] + centres[4]) / 2 + centres[3] / loop_model.WINDOW_COUNT
    shift = 5e9 - 1e6 - edge
    curves = {band: [vctrl, [centre + shift + 200e6 * (v - 0.9) for v in vctrl]] for band, centre in enumerate(centres)}

    class Blocks:
        tuning = {"coupled": curves}

    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(model, "working_range", lambda: (0.35, 1.45))
    monkeypatch.setattr(model.blockset, "load", lambda path: Blocks())
    assert 3 not in model.band_plan(curves, 0.9, 5e9)["bands"]
    assert 3 in model.expected_plan(5e9, 0.9)["bands"]


def test_bench_keeps_the_direct_curves_of_the_measured_bands_only(bench_stubs, monkeypatch):
    coupled = bench_stubs
    seen = []

    def switch_run(band, at, bands, values, pool=None):
        return STUB_STEPS, {read: [STUB_VCTRL, [f - 9e6 for f in coupled[read][1]]] for read in bands}

    def relock_cases(blocks, windows, table):
        seen.append(sorted(blocks.tuning["direct"]))
        return [{"n": 32, "band": 4, "residual": 0.0, "from": "direct", "time": 1e-6}]

    monkeypatch.setattr(model, "switch_run", switch_run)
    measured = model.band_plan(coupled, 0.9, 5e9)
    monkeypatch.setattr(model, "expected_plan", lambda target, vmid: {**measured, "bands": list(range(8))})
    monkeypatch.setattr(model, "relock_cases", relock_cases)
    model.figures()
    assert seen == [measured["bands"]] and len(measured["bands"]) < 8
