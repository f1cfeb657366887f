import shutil
from pathlib import Path

import pytest

from armswing import spice

CASES = Path(__file__).parent / "cases"
GIVEN = {"tref": "1n", "ten": "60n", "bit": 1, "codes": "0 13 15", "tstop": "100n", "lag": "250p"}


@pytest.fixture
def benches(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    shutil.copy(CASES / "spice_deck.sp", tmp_path / "benches" / "case.sp")
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    return tmp_path


@pytest.mark.parametrize("name, line", [
    ("spice_no_such_command.log", "prnt: no such command available in ngspice"),
    ("spice_invalid_line.log", "Warning: 'r2 a' is not a valid resistor instance line, ignored!"),
    ("spice_invalid_line.log", "Warning: 'c1 a' is not a valid capacitor instance line, ignored!"),
    ("spice_subcircuit_parameters.log", 'Too few parameters for subcircuit type "two" (instance: xx1)'),
    ("spice_subcircuit_parameters.log", 'Too many parameters for subcircuit type "two" (instance: xx2)'),
    ("spice_subcircuit_parameters.log", "Simulation interrupted due to error!"),
    ("spice_transient_op.log", "Note: Transient op started"),
])
def test_recorded_error_lines_are_found(name, line):
    assert line in spice.error_lines((CASES / name).read_text())


def test_recorded_clean_log_passes():
    text = (CASES / "spice_clean.log").read_text()
    assert spice.error_lines(text) == []
    assert spice.figures(text)["startup_ok"] == 1


def test_run_raises_on_a_command_ngspice_lacks(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "netlist.spice").write_text(".subckt two a b\nr1 a b 1k\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    good = "v1 a 0 {vdd}\nx1 a 0 two\n.control\nop\nprint v(a)\n.endc"
    assert "v(a) = 1.8" in spice.run("good", good, "good")
    with pytest.raises(spice.SimulationError, match="no such command"):
        spice.run("typo", good.replace("print", "prnt"), "typo")
    with pytest.raises(spice.SimulationError, match="Too few parameters"):
        spice.run("short", good.replace("x1 a 0 two", "x1 a two"), "short")


def test_vdd_must_be_given(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(spice.SimulationError, match="SIGNOFF_VDD is not set"):
        spice.vdd()
    monkeypatch.setenv("SIGNOFF_VDD", "")
    with pytest.raises(spice.SimulationError):
        spice.vdd()
    monkeypatch.setenv("SIGNOFF_VDD", "1.71V")
    with pytest.raises(spice.SimulationError, match="not a number"):
        spice.vdd()
    monkeypatch.setenv("SIGNOFF_VDD", "1.89")
    assert spice.vdd() == 1.89


def test_deck_fills_keys_and_leaves_ngspice_braces(benches):
    text = spice.deck("case", GIVEN)
    assert text.startswith("* deck with every kind of brace field")
    assert "pulse(0 {vdd} 1n 40p 40p {0.5/fref-40p} {1/fref})" in text
    assert "vbias bias 0 {1*vdd}" in text
    assert "vcm cm 0 {vcm}" in text
    assert "* a {comment} is never filled" in text
    assert "wrdata out_{$code}.dat v(ref)" in text
    assert "foreach code 0 13 15" in text


@pytest.mark.parametrize("key", sorted(GIVEN))
def test_deck_raises_on_each_unfilled_key(benches, key):
    given = {name: value for name, value in GIVEN.items() if name != key}
    with pytest.raises(spice.SimulationError, match=r"no value given for \{%s\}$" % key):
        spice.deck("case", given)


def test_deck_takes_corner_parameters_from_the_header(benches, monkeypatch):
    text = (benches / "benches" / "case.sp").read_text().replace("{vdd}", "{vddio}")
    (benches / "benches" / "case.sp").write_text(text)
    with pytest.raises(spice.SimulationError, match=r"\{vddio\}"):
        spice.deck("case", GIVEN)
    (benches / "header.spice").write_text("* tt\n.param vdd=1.8\n.param vddio=3.3\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(benches / "header.spice"))
    assert "{vddio}" in spice.deck("case", GIVEN)
