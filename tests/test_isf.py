import json
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from armswing import isf, measure, spice
from armswing.benches import isf as bench

CASES = Path(__file__).parent / "cases"
FREQUENCY = 5e9
INDUCTANCE = 1e-9
AMPLITUDE = 1.0
Q_MAX = isf.tank_charge(FREQUENCY, INDUCTANCE, AMPLITUDE)
KT = isf.BOLTZMANN * 300.0


def synthetic_run(gamma, share=0.02, drift=2e-4, ripple=0.1e-12):
    """Crossing times of a tank kicked as the bench kicks it, and of the same tank unkicked.

    Both carry a frequency drift and a prescaler pattern, and each kick moves the crossings after it over three
    cycles, as a recovering amplitude would.
    """
    period = 1 / FREQUENCY
    count = int(bench.SETTLE / period) + bench.SPACING * (isf.MINIMUM_KICKS + 3)
    cycles = np.arange(count)
    reference = cycles * period * (1 + drift * cycles / count) + ripple * (cycles % 4 == 1)
    kicks = bench.kick_times(reference, bench.SETTLE)
    crossings = reference.copy()
    phases, advance = np.zeros(kicks.size), np.zeros(kicks.size)
    for index, kick in enumerate(kicks):
        after = np.searchsorted(crossings, kick)
        phases[index] = 2 * np.pi * (kick - crossings[after - 1]) / (reference[after] - reference[after - 1])
        advance[index] = share * gamma(phases[index]) / (2 * np.pi * FREQUENCY)
        crossings[after:] -= advance[index]
        crossings[after:after + 3] += advance[index] * np.array([0.6, 0.3, 0.1])
    return crossings, reference, kicks, share * Q_MAX, phases, advance


def gamma_of(crossings, reference, kicks, charge):
    phases, advance, _ = isf.kick_shifts(crossings, reference, kicks, recovery=bench.RECOVERY)
    return isf.isf(phases, advance, FREQUENCY, charge, Q_MAX)


def test_kick_shifts_recover_planted_steps():
    crossings, reference, kicks, _, phases, advance = synthetic_run(np.cos)
    found_phases, found, spread = isf.kick_shifts(crossings, reference, kicks, recovery=bench.RECOVERY)
    assert np.allclose(found, advance, atol=1e-18)
    assert np.allclose(np.angle(np.exp(1j * (found_phases - phases))), 0, atol=0.01)
    assert spread < 1e-18


def test_unsettled_cycles_show_in_the_spread():
    crossings, reference, kicks, _, _, _ = synthetic_run(np.cos)
    _, _, spread = isf.kick_shifts(crossings, reference, kicks, recovery=1)
    assert spread > 1e-14


def test_sinusoidal_tank_has_mean_square_one_half():
    crossings, reference, kicks, charge, _, _ = synthetic_run(np.cos)
    phases, gamma = gamma_of(crossings, reference, kicks, charge)
    assert isf.rms(phases, gamma) ** 2 == pytest.approx(0.5, rel=0.01)
    coefficients, angles = isf.fourier(phases, gamma)
    assert coefficients[0] == pytest.approx(0.0, abs=0.01)
    assert coefficients[1] == pytest.approx(1.0, rel=0.01)
    assert angles[1] == pytest.approx(0.0, abs=0.02)


def test_sign_and_scale_are_caught():
    crossings, reference, kicks, charge, _, _ = synthetic_run(np.cos)
    phases, gamma = gamma_of(crossings, reference, kicks, charge)
    # a kick at the rising crossing of the differential voltage advances the phase
    assert gamma[np.argmin(np.abs(phases))] == pytest.approx(1.0, rel=0.02)
    _, doubled = gamma_of(crossings, reference, kicks, 2 * charge)
    assert isf.rms(phases, doubled) ** 2 == pytest.approx(0.125, rel=0.01)
    delayed, reference, kicks, charge, _, _ = synthetic_run(lambda x: -np.cos(x))
    _, flipped = gamma_of(delayed, reference, kicks, charge)
    assert flipped[np.argmin(np.abs(phases))] == pytest.approx(-1.0, rel=0.02)


def test_fourier_terms_of_a_known_isf():
    phases = np.linspace(0, 2 * np.pi, 50, endpoint=False)
    gamma = 0.3 + np.cos(phases + 0.4) + 0.25 * np.cos(3 * phases - 1.0)
    coefficients, angles = isf.fourier(phases, gamma, harmonics=4)
    assert coefficients[0] == pytest.approx(0.6)
    assert coefficients[1] == pytest.approx(1.0)
    assert coefficients[2] == pytest.approx(0.0, abs=1e-12)
    assert coefficients[3] == pytest.approx(0.25)
    assert angles[1] == pytest.approx(0.4)
    assert angles[3] == pytest.approx(-1.0)
    assert isf.rms(phases, gamma) ** 2 == pytest.approx(0.09 + 0.5 + 0.25 ** 2 / 2)


def tank_run(folder, name, kicks=(), charges=()):
    rise = bench.KICK_RISE
    points = " ".join(f"{t:.6e} {i:.6e}" for centre, charge in zip(kicks, charges) for t, i in
                      ((centre - rise, 0), (centre, charge / rise), (centre + rise, 0)))
    stop = bench.SETTLE + bench.SPACING * (isf.MINIMUM_KICKS + 3) / FREQUENCY
    text = (CASES / "isf_ideal_tank.sp").read_text()
    text = text.replace("{kicks}", points).replace("{stop}", f"{stop:.6e}").replace("{data}", f"{name}.dat")
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    data = spice.table(folder / f"{name}.dat")
    return data["time"], data["v(tank_p)"] - data["v(tank_n)"]


def test_ideal_tank_in_ngspice(tmp_path):
    time, differential = tank_run(tmp_path, "reference")
    frequency = measure.frequency(time, differential, 0.0, start=5e-9, stop=bench.SETTLE)
    amplitude = measure.amplitude(time, differential, start=10e-9, stop=bench.SETTLE)
    assert frequency == pytest.approx(FREQUENCY, rel=0.01)
    assert amplitude == pytest.approx(AMPLITUDE, rel=0.02)
    reference = measure.crossings(time, differential, 0.0)
    q_max = isf.tank_charge(frequency, INDUCTANCE, amplitude)
    kicks = bench.kick_times(reference, bench.SETTLE)
    charges = bench.kick_charges(bench.KICK_SHARE * q_max)
    crossings = measure.crossings(*tank_run(tmp_path, "kicked", kicks, charges), 0.0)
    phases, advance, _ = isf.kick_shifts(crossings, reference, kicks, recovery=bench.RECOVERY)
    phases, gamma = isf.isf(phases, advance, frequency, charges, q_max)
    assert isf.rms(phases, gamma) ** 2 == pytest.approx(0.5, rel=0.02)
    assert gamma[np.argmin(np.abs(np.angle(np.exp(1j * phases))))] > 0.95


GRID = np.logspace(3, 8, 11)


def stationary(name, pp, nn, pn, flicker=(0, 0, 0), points=12):
    """A source of the same density at every bias point, white plus flicker / f at the offsets."""
    phases = 2 * np.pi * np.arange(points) / points
    matrix = np.array([[pp, pn], [pn, nn]], float)
    flick = np.array([[flicker[0], flicker[2]], [flicker[2], flicker[1]]], float)
    baseband = np.array([np.tile(matrix + flick / frequency, (points, 1, 1)) for frequency in GRID])
    return isf.Source(name, phases, GRID, baseband, np.tile(matrix, (points, 1, 1)))


def cosine_isf(offset=0.0):
    phases = np.linspace(0, 2 * np.pi, 50, endpoint=False)
    return phases, np.cos(phases) + offset


def test_resistor_to_ground_on_each_node_matches_leeson():
    resistance = 500.0
    offsets = np.array([1e5, 1e6, 1e7])
    phases, gamma = cosine_isf()
    source = stationary("loss", 4 * KT / resistance, 4 * KT / resistance, 0.0)
    found = isf.source_noise(offsets, phases, gamma, Q_MAX, source)
    capacitance = Q_MAX / AMPLITUDE
    quality = 2 * np.pi * FREQUENCY * resistance * capacitance
    power = AMPLITUDE ** 2 / (4 * resistance)
    assert np.allclose(found, isf.leeson(offsets, FREQUENCY, quality, power), rtol=0.01)


def test_resistor_across_the_tank_matches_leeson():
    resistance = 1000.0
    offsets = np.array([1e6])
    phases, gamma = cosine_isf()
    density = 4 * KT / resistance
    source = stationary("across", density, density, -density)
    found = isf.source_noise(offsets, phases, gamma, Q_MAX, source)
    quality = 2 * np.pi * FREQUENCY * resistance * Q_MAX / AMPLITUDE / 2
    power = AMPLITUDE ** 2 / (2 * resistance)
    assert found[0] == pytest.approx(isf.leeson(offsets, FREQUENCY, quality, power)[0], rel=0.01)
    # the same density taken as uncorrelated is half, and with the wrong sign of correlation nearly nothing
    alone = isf.source_noise(offsets, phases, gamma, Q_MAX, stationary("alone", density, density, 0.0))
    same = isf.source_noise(offsets, phases, gamma, Q_MAX, stationary("same", density, density, density))
    assert alone[0] == pytest.approx(found[0] / 2, rel=0.01)
    assert same[0] < 0.01 * found[0]


def test_flicker_goes_up_through_the_isf_average():
    corner_constant = 1e-16
    offsets = np.array([1e5, 1e6])
    phases, gamma = cosine_isf(offset=0.2)
    source = stationary("flicker", 0.0, 0.0, 0.0, flicker=(corner_constant, 0.0, 0.0))
    found = isf.source_noise(offsets, phases, gamma, Q_MAX, source)
    c0 = 0.4
    expected = c0 ** 2 * corner_constant / offsets / (8 * Q_MAX ** 2 * (2 * np.pi * offsets) ** 2)
    assert np.allclose(found, expected, rtol=0.01)
    assert found[0] / found[1] == pytest.approx(1000, rel=0.01)


def test_noise_only_where_the_isf_is_small():
    points = 12
    bias = 2 * np.pi * np.arange(points) / points
    density = np.zeros((points, 2, 2))
    density[:, 0, 0] = 1e-22 * np.sin(bias) ** 2
    density[:, 1, 1] = 1e-22 * np.sin(bias + np.pi) ** 2
    source = isf.Source("switching", bias, GRID, np.array([density] * GRID.size), density)
    phases, gamma = cosine_isf()
    found = isf.source_noise(np.array([1e6]), phases, gamma, Q_MAX, source)
    steady = isf.source_noise(np.array([1e6]), phases, gamma, Q_MAX, stationary("steady", 1e-22, 1e-22, 0.0))
    assert found[0] == pytest.approx(steady[0] / 4, rel=0.02)


def test_tail_pushing_term():
    tail = isf.Tail("tail", 1.4e11, GRID, np.full(GRID.size, 1e-22))
    assert isf.decibels(isf.tail_noise(np.array([1e6]), tail))[0] == pytest.approx(-120.09, abs=0.01)
    louder = isf.Tail("tail", 2.8e11, GRID, np.full(GRID.size, 1e-22))
    assert isf.tail_noise(np.array([1e6]), louder)[0] == pytest.approx(4 * isf.tail_noise(np.array([1e6]), tail)[0])
    sloped = isf.Tail("tail", 1.4e11, GRID, 1e-16 / GRID)
    found = isf.tail_noise(np.array([3e5, 1e6, 2e8]), sloped)
    assert found == pytest.approx(1.4e11 ** 2 * 1e-16 / np.array([3e5, 1e6, 2e8]) ** 3 / 2, rel=1e-6)


def test_estimate_adds_the_groups():
    phases, gamma = cosine_isf()
    first = stationary("first", 1e-22, 1e-22, 0.0)
    second = stationary("second", 3e-22, 3e-22, 0.0)
    tail = isf.Tail("tail", 1e11, GRID, np.full(GRID.size, 1e-22))
    result = isf.estimate(np.array([1e6]), phases, gamma, Q_MAX, [first, second], [tail])
    parts = sum(10 ** (value / 10) for value in result["by_source"].values())
    assert 10 ** (result["l_dbc_hz"][0] / 10) == pytest.approx(parts[0])
    assert result["by_source"]["second"][0] - result["by_source"]["first"][0] == pytest.approx(10 * np.log10(3))


def test_fewer_than_fifty_kicks_fail():
    phases = np.linspace(0, 2 * np.pi, 49, endpoint=False)
    with pytest.raises(isf.IsfError):
        isf.isf(phases, np.cos(phases) * 1e-13, FREQUENCY, 1e-14, Q_MAX)


def test_not_finite_inputs_fail():
    phases = np.linspace(0, 2 * np.pi, 50, endpoint=False)
    advance = np.cos(phases) * 1e-13
    advance[7] = np.nan
    with pytest.raises(isf.IsfError):
        isf.isf(phases, advance, FREQUENCY, 1e-14, Q_MAX)
    with pytest.raises(isf.IsfError):
        isf.isf(phases, np.cos(phases), FREQUENCY, 0.0, Q_MAX)
    crossings, reference, kicks, _, _, _ = synthetic_run(np.cos)
    crossings[300] = np.nan
    with pytest.raises(isf.IsfError):
        isf.kick_shifts(crossings, reference, kicks)
    with pytest.raises(isf.IsfError):
        isf.estimate(np.array([np.nan]), *cosine_isf(), Q_MAX, [stationary("x", 1e-22, 1e-22, 0.0)])


def test_kicks_that_leave_half_the_cycle_empty_fail():
    phases = np.linspace(0, np.pi, 60, endpoint=False)
    with pytest.raises(isf.IsfError):
        isf.isf(phases, np.cos(phases) * 1e-13, FREQUENCY, 1e-14, Q_MAX)


def test_kicks_too_close_or_runs_that_disagree_fail():
    crossings, reference, kicks, _, _, _ = synthetic_run(np.cos)
    with pytest.raises(isf.IsfError):
        isf.kick_shifts(crossings, reference, kicks, recovery=12)
    with pytest.raises(isf.IsfError):
        isf.kick_shifts(crossings[crossings > kicks[0] - 1e-9], reference[reference > kicks[0] - 1e-9], kicks)
    with pytest.raises(isf.IsfError):
        isf.kick_shifts(crossings, reference + 1e-12, kicks)


def test_bad_source_densities_fail():
    with pytest.raises(isf.IsfError):
        stationary("negative", -1e-22, 1e-22, 0.0)
    with pytest.raises(isf.IsfError):
        isf.Source("shape", np.arange(3), GRID, np.zeros((3, 2)), np.zeros((3, 2, 2)))
    with pytest.raises(isf.IsfError):
        isf.Tail("tail", np.nan, GRID, np.full(GRID.size, 1e-22))
    with pytest.raises(isf.IsfError):
        isf.Tail("tail", 1e11, GRID, np.full(GRID.size - 1, 1e-22))
    with pytest.raises(isf.IsfError):
        stationary("nan", np.nan, 1e-22, 0.0)


def test_noise_log_is_read_and_garbled_lines_fail():
    tags = ["held 0 p low", "held 0 p carrier"]
    good = (CASES / "isf_densities.log").read_text()
    found = bench._densities(good, tags)
    assert found["held 0 p low"] == pytest.approx(np.array([3e-12, 2e-12, 1e-12]) ** 2)
    with pytest.raises(spice.SimulationError):
        bench._densities((CASES / "isf_densities_garbled.log").read_text(), tags)
    with pytest.raises(spice.SimulationError):
        bench._densities(good, tags + ["held 0 n low"])


def test_kicks_land_on_their_phases():
    period = 1 / FREQUENCY
    reference = np.arange(2000) * period * (1 + 1e-3 * np.arange(2000) / 2000)
    kicks = bench.kick_times(reference, bench.SETTLE)
    after = np.searchsorted(reference, kicks, side="right")
    phases = (kicks - reference[after - 1]) / (reference[after] - reference[after - 1])
    assert phases == pytest.approx(np.arange(isf.MINIMUM_KICKS) / isf.MINIMUM_KICKS, abs=1e-9)
    assert np.all(np.diff(after) == bench.SPACING)
    with pytest.raises(isf.IsfError):
        bench.kick_times(reference[:400], bench.SETTLE)


def test_kick_signs_alternate():
    charges = bench.kick_charges(2e-14)
    assert charges[:3] == pytest.approx([2e-14, -2e-14, 2e-14])
    assert charges.sum() == pytest.approx(0)


def test_correlation_from_the_difference_output():
    density = 2e-22
    across = bench._matrix(np.array([density]), np.array([density]), np.array([4 * density]))
    assert across[0] == pytest.approx(np.array([[density, -density], [-density, density]]))
    apart = bench._matrix(np.array([density]), np.array([3 * density]), np.array([4 * density]))
    assert apart[0, 0, 1] == pytest.approx(0.0)


def test_coil_inductance_is_read_or_fails(monkeypatch):
    assert bench.coil_inductance() == pytest.approx(1.0e-9)
    monkeypatch.setattr(spice, "level", lambda name: "lseries tank_p mid 1.0x\n")
    with pytest.raises(spice.SimulationError):
        bench.coil_inductance()
    monkeypatch.setattr(spice, "level", lambda name: "* no coil here\n")
    with pytest.raises(spice.SimulationError):
        bench.coil_inductance()


def test_cross_term_is_limited_by_the_own_terms():
    rounded = bench._matrix(np.array([1e-26]), np.array([4e-26]), np.array([-1e-25]))
    assert rounded[0, 0, 1] == pytest.approx(2e-26)
    assert rounded[0, 1, 0] == pytest.approx(2e-26)


def test_carrier_cross_term_beyond_its_own_terms_fails():
    phases, gamma = cosine_isf()
    inconsistent = stationary("inconsistent", 1e-22, 1e-22, 3e-22)
    with pytest.raises(isf.IsfError):
        isf.source_noise(np.array([1e6]), phases, gamma, Q_MAX, inconsistent)


def local_slope(offsets, power, low, high):
    """Rise of L(f) in dB a decade from high down to low."""
    values = 10 * np.log10(power)
    return (np.interp(np.log10(low), np.log10(offsets), values)
            - np.interp(np.log10(high), np.log10(offsets), values)) / np.log10(high / low)


def cornered(name, white, corner, points=12):
    """Uncorrelated noise on both tank nodes, flicker below corner and white above, the same at every bias point."""
    phases = 2 * np.pi * np.arange(points) / points
    baseband = np.zeros((GRID.size, points, 2, 2))
    for side in range(2):
        baseband[:, :, side, side] = (white * (1 + corner / GRID))[:, None]
    carrier = np.zeros((points, 2, 2))
    carrier[:, 0, 0] = carrier[:, 1, 1] = white
    return isf.Source(name, phases, GRID, baseband, carrier)


def test_flicker_corner_through_the_isf_gives_30_then_20_db_a_decade():
    white, corner = 1e-22, 1e7
    phases, gamma = cosine_isf(offset=0.2)
    offsets = GRID[(GRID >= 1e3) & (GRID <= 1e8)]
    found = isf.source_noise(offsets, phases, gamma, Q_MAX, cornered("cornered", white, corner))
    # the white part reaches the phase through the whole ISF and the flicker through c0 alone
    c0, mean_square = 0.4, 0.5 + 0.2 ** 2
    expected = (2 * mean_square * white + c0 ** 2 / 2 * white * corner / offsets) \
        / (2 * Q_MAX ** 2 * (2 * np.pi * offsets) ** 2)
    assert found == pytest.approx(expected, rel=0.01)
    phase_corner = corner * c0 ** 2 / (4 * mean_square)
    assert 5e5 < phase_corner < 1e6
    assert local_slope(offsets, found, 1e3, 1e4) == pytest.approx(30.0, abs=0.2)
    assert local_slope(offsets, found, 3.16e7, 1e8) == pytest.approx(20.0, abs=0.2)


def test_flicker_corner_through_the_pushing_gives_30_then_20_db_a_decade():
    corner = 3e5
    tail = isf.Tail("tail", 1.9e11, GRID, 1e-22 * (1 + corner / GRID))
    offsets = np.logspace(3, 8, 51)
    found = isf.tail_noise(offsets, tail)
    assert local_slope(offsets, found, 1e3, 1e4) == pytest.approx(30.0, abs=0.2)
    assert local_slope(offsets, found, 1e7, 1e8) == pytest.approx(20.0, abs=0.2)
    assert found[30] == pytest.approx(1.9e11 ** 2 * 1e-22 * (1 + corner / 1e6) / (2 * 1e12), rel=1e-6)


def test_flicker_behind_a_pole_is_steeper_than_flicker():
    # a flicker density behind a 4 kHz low-pass falls 30 dB a decade above the pole, which the pushing turns into
    # 50 dB a decade of phase noise, and stays 30 dB a decade below it
    pole = 4e3
    grid = np.logspace(1, 8, 15)
    tail = isf.Tail("tail", 1.9e11, grid, 1e-12 / grid / (1 + (grid / pole) ** 2))
    offsets = np.logspace(1, 8, 71)
    found = isf.tail_noise(offsets, tail)
    assert local_slope(offsets, found, 1e5, 1e6) == pytest.approx(50.0, abs=0.3)
    assert local_slope(offsets, found, 10.0, 1e2) == pytest.approx(30.0, abs=0.3)


def test_garbled_estimate_inputs_fail():
    phases, gamma = cosine_isf()
    source = cornered("cornered", 1e-22, 1e6)
    with pytest.raises(isf.IsfError):
        isf.source_noise(np.array([0.0, 1e6]), phases, gamma, Q_MAX, source)
    with pytest.raises(isf.IsfError):
        isf.estimate(np.array([1e6]), phases, gamma, Q_MAX, [])
    with pytest.raises(isf.IsfError):
        isf.Source("falling", source.phases, GRID[::-1], source.baseband, source.carrier)
    with pytest.raises(isf.IsfError):
        isf.Source("short", source.phases, GRID[:-1], source.baseband, source.carrier)
    with pytest.raises(isf.IsfError):
        isf.Tail("tail", 1e11, GRID, np.where(GRID > 1e6, -1e-22, 1e-22))
    with pytest.raises(isf.IsfError):
        isf.Tail("tail", 1e11, GRID[::-1], np.full(GRID.size, 1e-22))


LABELLED = {"tank_p", "tank_n", "gate_p", "gate_n", "vb", "vcm", "psrc", "pbias", "var_p", "var_n"}


def test_bench_reaches_the_core_by_its_labelled_nets_only():
    deck = (Path(__file__).parents[1] / "benches" / "isf.sp").read_text()
    module = Path(bench.__file__).read_text()
    named = set(re.findall(r"xcore\.(\w+)", deck + module))
    assert named and named <= LABELLED
    assert not re.search(r"@\w|xcore\.x", deck + module, re.I)
    netlist = (Path(__file__).parents[1] / "build" / "netlist" / "vco_core.spice").read_text()
    for net in named:
        assert re.search(rf"\s{net}\s", netlist), net


RESULTS = CASES / "isf_results"


def test_results_table_of_the_corners():
    text = bench.table(RESULTS)
    assert text.splitlines()[0].startswith("Run: isf bench of commit 0123456789, extracted core, finished 2026-12-23")
    heading = next(line for line in text.splitlines() if line.startswith("| Figure"))
    assert heading == "| Figure | tt | ss_hot |"
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in text.splitlines()[4:]]
    rows = {row[0]: row[1:] for row in cells}
    assert rows["coupled mode at 1 MHz"] == ["-100.0", "-97.5"]
    assert rows["coupled mode at 10 kHz"] == ["-40.0", "-37.5"]
    assert rows["slope, 10 to 100 kHz"] == ["30.0", "30.0"]
    assert rows["slope, 1 to 10 MHz"] == ["20.0", "20.0"]
    assert rows["direct mode at 1 MHz"] == ["-101.2", "-98.7"]
    assert rows["band, vctrl (V)"] == ["4, 0.753", "7, 0.753"]
    assert rows["vb group at 10 kHz, 1 MHz"] == ["-80.0, -120.0", "-80.0, -120.0"]
    assert rows["bench time (min)"] == ["4.2", "4.6"]


def test_results_block_is_replaced_between_its_markers(tmp_path):
    document = tmp_path / "isf.md"
    document.write_text(f"# ISF\n\nbefore\n{bench.BEGIN}\nold table\n{bench.END}\nafter\n")
    bench.write_results(document, "new table")
    assert document.read_text() == f"# ISF\n\nbefore\n{bench.BEGIN}\nnew table\n{bench.END}\nafter\n"
    document.write_text("# ISF\n\nno markers\n")
    with pytest.raises(bench.ResultsError):
        bench.write_results(document, "new table")
    assert bench.main(["table", str(RESULTS), "--write", str(document)]) == 1


def test_garbled_or_missing_results_fail(tmp_path):
    with pytest.raises(bench.ResultsError):
        bench.table(CASES / "isf_results_garbled")
    with pytest.raises(bench.ResultsError):
        bench.table(tmp_path)
    for change in ({"commit": None}, {"corner": None, "lock_band": None}):
        folder = tmp_path / str(len(list(tmp_path.iterdir()))) / "tt"
        folder.mkdir(parents=True)
        data = json.loads((RESULTS / "tt" / bench.RECORD).read_text())
        data.update(change)
        if change.get("corner", 1) is None:
            del data["lock_band"]
        (folder / bench.RECORD).write_text(json.dumps(data))
        with pytest.raises(bench.ResultsError):
            bench.table(folder.parent)
    short = tmp_path / "short" / "tt"
    short.mkdir(parents=True)
    data = json.loads((RESULTS / "tt" / bench.RECORD).read_text())
    data["coupled"]["by_source"]["tail"] = data["coupled"]["by_source"]["tail"][:-1]
    (short / bench.RECORD).write_text(json.dumps(data))
    with pytest.raises(bench.ResultsError):
        bench.table(short.parent)
    mixed = tmp_path / "mixed"
    for corner, name in (("tt", "0123456789"), ("ss_hot", "9876543210")):
        (mixed / corner).mkdir(parents=True)
        data = json.loads((RESULTS / corner / bench.RECORD).read_text())
        data["commit"] = name
        (mixed / corner / bench.RECORD).write_text(json.dumps(data))
    with pytest.raises(bench.ResultsError):
        bench.table(mixed)


def copied_results(folder, change):
    for corner in ("tt", "ss_hot"):
        (folder / corner).mkdir(parents=True)
        data = json.loads((RESULTS / corner / bench.RECORD).read_text())
        change(corner, data)
        (folder / corner / bench.RECORD).write_text(json.dumps(data))
    return folder


def test_results_without_direct_mode_leave_out_its_rows(tmp_path):
    def drop(corner, data):
        del data["direct"]

    def drop_at_tt(corner, data):
        if corner == "tt":
            del data["direct"]

    full = bench.table(RESULTS).splitlines()
    for change in (drop, drop_at_tt):
        text = bench.table(copied_results(tmp_path / change.__name__, change))
        assert "direct" not in text
        assert text.splitlines() == [line for line in full if "direct" not in line]


GARBLES = {"power": lambda data: data["direct"].update(power_mw="high"),
           "curve": lambda data: data["direct"].update(l_dbc_hz=data["direct"]["l_dbc_hz"][:-1]),
           "groups": lambda data: data["direct"].pop("by_source"),
           "empty": lambda data: data.update(direct=None)}


@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_garbled_direct_mode_fails(tmp_path, garble):
    def change(corner, data):
        if corner == "ss_hot":
            GARBLES[garble](data)

    with pytest.raises(bench.ResultsError):
        bench.table(copied_results(tmp_path, change))


COUPLED_FIGURES = {"lock_band", "lock_vctrl_v", "frequency_ghz", "amplitude_v", "isf_rms", "isf_c0", "pushing_mhz_ma",
                   "pn_1mhz_dbc", "pn_100khz_dbc", "pn_10khz_dbc", "pn_tank_dbc", "pn_tail_dbc", "power_mw"}
DIRECT_FIGURES = {"frequency_direct_ghz", "pn_direct_1mhz_dbc", "pn_direct_tank_dbc", "pn_direct_tail_dbc",
                  "power_direct_mw"}


def flat_estimate(mode, offsets):
    level = np.full(offsets.size, -100.0 - 10 * (1 - mode))
    return {"offset_hz": offsets, "l_dbc_hz": level, "by_source": {"tank": level - 3, "tail": level - 6},
            "frequency_hz": 5e9, "amplitude_v": 0.9, "power_w": (6 + mode) * 1e-3, "pushing_hz_a": -5e10,
            "isf_rms": 0.8, "isf_c0": 0.5}


@pytest.mark.parametrize("direct", [False, True])
def test_direct_mode_runs_only_when_asked_for(monkeypatch, tmp_path, capsys, direct):
    if direct:
        monkeypatch.setenv("ARMSWING_ISF_DIRECT", "1")
    else:
        monkeypatch.delenv("ARMSWING_ISF_DIRECT", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    modes = []

    def phase_noise(band, vctrl, mode, offsets):
        modes.append(mode)
        return flat_estimate(mode, offsets)

    monkeypatch.setattr(bench, "lock_point", lambda: (4, 0.9))
    monkeypatch.setattr(bench, "phase_noise", phase_noise)
    monkeypatch.setattr(bench, "commit", lambda: ("0123456789", False))
    monkeypatch.setattr(spice, "netlist", lambda: "* vco_core, extracted by the project\n.subckt vco_core a b\n")
    assert bench.bench() == 0

    figures = spice.figures(capsys.readouterr().out)
    assert modes == ([1, 0] if direct else [1])
    assert set(figures) == (COUPLED_FIGURES | DIRECT_FIGURES if direct else COUPLED_FIGURES)
    assert figures["pn_1mhz_dbc"] == pytest.approx(-100.0)
    assert figures["power_mw"] == pytest.approx(7.0)
    if direct:
        assert figures["pn_direct_1mhz_dbc"] == pytest.approx(-110.0)
        assert figures["power_direct_mw"] == pytest.approx(6.0)
    data = json.loads((tmp_path / bench.RECORD).read_text())
    assert ("direct" in data) == direct
    assert data["coupled"]["power_mw"] == pytest.approx(7.0)


def test_core_netlist_is_named_or_fails():
    assert bench.core_netlist("* The cells\n* vco_core, extracted by the project\n.subckt vco_core a b\n") \
        == "extracted core"
    assert bench.core_netlist("* The cells\n* vco_core\n.subckt vco_core a b\n") == "schematic core"
    with pytest.raises(spice.SimulationError):
        bench.core_netlist("* The cells\n.subckt cml_buf a b\n")


@pytest.mark.parametrize("target, pair", [(5.0e9, (4, 5)), (4.71e9, (0, 1)), (4.2e9, (0, 1)), (5.3e9, (6, 7)),
                                          (4.93e9, (4, 5))])
def test_band_search_brackets_the_target(target, pair):
    centres = [4.65e9 + 70e6 * band for band in range(8)]
    reads = []

    def read(bands, name):
        reads.append(list(bands))
        return [centres[band] for band in bands]

    found = bench.nearest_centres(read, target)
    assert tuple(found) == pair
    assert all(found[band] == centres[band] for band in pair)
    assert sum(len(bands) for bands in reads) <= 6 and len(reads) <= 3
    nearest = min(range(8), key=lambda band: abs(centres[band] - target))
    assert min(found, key=lambda band: abs(found[band] - target)) == nearest


def test_band_search_fails_on_a_folded_plan():
    centres = [4.65e9, 4.72e9, 4.79e9, 4.86e9, 4.80e9, 4.93e9, 5.0e9, 5.07e9]
    with pytest.raises(spice.SimulationError, match="does not lie above"):
        bench.nearest_centres(lambda bands, name: [centres[band] for band in bands], 5.0e9)


def runs(held, gates, free, frequencies=3, points=2):
    """Measured covariances of the three noise runs, each diagonal with the given (p, n) densities."""
    def matrices(pair):
        one = np.diag(pair).astype(float)
        return {"baseband": np.tile(one, (frequencies, points, 1, 1)), "carrier": np.tile(one, (points, 1, 1))}
    return {"held": matrices(held), "gates": matrices(gates), "vb": matrices(free)}


def test_groups_are_the_rises_of_the_freed_runs():
    groups = bench.group_steps(runs((1.0, 2.0), (3.0, 5.0), (4.0, 9.0)), mode=1)
    assert np.allclose(np.diagonal(groups["tank"]["carrier"][0]), (1.0, 2.0))
    assert np.allclose(np.diagonal(groups["gate"]["carrier"][0]), (2.0, 3.0))
    assert np.allclose(np.diagonal(groups["vb"]["carrier"][0]), (1.0, 4.0))


@pytest.mark.parametrize("free, gate", [((2.9, 5.0), (1.9, 3.0)), ((3.0, 4.85), (2.0, 2.85))])
def test_vb_loading_is_taken_from_the_gate_group(free, gate):
    groups = bench.group_steps(runs((1.0, 2.0), (3.0, 5.0), free), mode=1)
    total = sum(np.diagonal(group["baseband"][1, 0]) for group in groups.values())
    assert np.allclose(total, free)
    assert np.allclose(np.diagonal(groups["vb"]["baseband"][1, 0]), 0.0)
    assert np.allclose(np.diagonal(groups["gate"]["baseband"][1, 0]), gate)


@pytest.mark.parametrize("measured, net", [(((1.0, 2.0), (0.8, 2.0), (1.0, 2.5)), "gates"),
                                           (((1.0, 2.0), (1.0, 2.0), (1.0, 1.8)), "vb"),
                                           (((1.0, 2.0), (1.0, 2.0), (0.9, 2.0)), "vb")])
def test_freed_runs_below_the_held_run_fail(measured, net):
    with pytest.raises(spice.SimulationError, match=f"freeing the {net} nets"):
        bench.group_steps(runs(*measured), mode=1)


def test_direct_mode_has_no_gate_group_and_judges_vb_against_the_gates():
    measured = runs((9.0, 9.0), (1.0, 2.0), (1.02, 1.98))
    del measured["held"]
    groups = bench.group_steps(measured, mode=0)
    assert set(groups) == {"tank", "vb"}
    assert np.allclose(np.diagonal(groups["vb"]["carrier"][0]), (0.02, 0.0))
    measured["vb"] = runs((0, 0), (0, 0), (1.0, 1.8))["vb"]
    with pytest.raises(spice.SimulationError, match="freeing the vb nets"):
        bench.group_steps(measured, mode=0)


class Captured(Exception):
    pass


def captured_decks(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    decks = {}

    def run(title, body, name, minutes=30):
        decks[name] = body
        raise Captured(name)

    monkeypatch.setattr(spice, "run", run)
    return decks


def solvers(deck):
    return re.findall(r"(?im)^\s*\.?options?\b.*\b(klu|sparse)\b", deck)


def test_transients_run_on_klu_and_the_noise_run_on_sparse(monkeypatch):
    decks = captured_decks(monkeypatch)
    phases = 2 * np.pi * np.arange(bench.BIAS_POINTS) / bench.BIAS_POINTS
    nets = {net: np.full(phases.size, 0.9) for net in bench.FORCED}
    for call in (lambda: bench.probe([(4, 0.9, 1)], "probe"), lambda: bench.kick_run(4, 0.9, 1, "kicks"),
                 lambda: bench.noise_sources(4, 0.9, 1, phases, nets, FREQUENCY, "noise")):
        with pytest.raises(Captured):
            call()
    assert solvers(decks["probe"]) == ["klu"]
    assert solvers(decks["kicks_reference"]) == ["klu"]
    assert solvers(decks["noise"]) == ["sparse"]
