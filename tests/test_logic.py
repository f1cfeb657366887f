import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from armswing import trim
from armswing.benches import logic

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" \
    / "sky130_fd_sc_hd__tt_025C_1v80.lib"

sys.path.insert(0, str(ROOT / "tb"))
import pll_ctrl_bench  # noqa: E402


def synthesise(source, top, tmp_path):
    """Yosys on sky130hd; the log, and whether it finished with no latch and no error."""
    script = tmp_path / "synth.ys"
    script.write_text(f"read_liberty -lib {LIBERTY}\n"
                      f"read_slang -I {ROOT / 'rtl'} {source} --top {top}\n"
                      f"synth -top {top} -flatten\n"
                      "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH*\n"
                      f"dfflibmap -liberty {LIBERTY}\n"
                      f"abc -liberty {LIBERTY}\n"
                      "opt_clean\n"
                      "check -assert\n"
                      "select -assert-none t:sky130_fd_sc_hd__dl* t:*latch*\n"
                      "select -assert-min 1 t:sky130_fd_sc_hd__df*\n"
                      f"stat -liberty {LIBERTY}\n")
    done = subprocess.run(["yosys", "-q", "-l", str(tmp_path / "yosys.log"), "-s", str(script)],
                          capture_output=True, text=True, timeout=300)
    log = (tmp_path / "yosys.log").read_text() if (tmp_path / "yosys.log").is_file() else ""
    return done.returncode == 0 and "ERROR" not in log, log + done.stderr


def test_pll_ctrl_synthesises_without_latches(tmp_path):
    assert LIBERTY.is_file(), f"no sky130hd Liberty at {LIBERTY}"
    assert (ROOT / "rtl" / "pll_ctrl_trim.svh").is_file(), "rtl/pll_ctrl_trim.svh has not been generated"
    passed, log = synthesise(ROOT / "rtl" / "pll_ctrl.sv", "pll_ctrl", tmp_path)
    assert passed, log[-3000:]
    assert "Latch inferred" not in log


def test_a_latch_fails_the_synthesis_check(tmp_path):
    assert LIBERTY.is_file(), f"no sky130hd Liberty at {LIBERTY}"
    passed, log = synthesise(CASES / "logic_latch.sv", "logic_latch", tmp_path)
    assert not passed
    assert "selection is not empty: t:$dlatch" in log


# reset test log

def test_reset_figures_from_a_clean_run():
    found = logic.reset_figures((CASES / "logic_reset.log").read_text())
    assert found == {"reset_checks": 57, "reset_unknowns": 0}


def test_reset_unknowns_are_counted():
    assert logic.reset_figures((CASES / "logic_reset_unknown.log").read_text())["reset_unknowns"] == 8


@pytest.mark.parametrize("change", [
    lambda text: text.replace("reset test finished", ""),
    lambda text: text.replace("reset_unknowns = 0\n", ""),
    lambda text: text.replace("reset_unknowns = 0", "reset_unknowns = x"),
    lambda text: text.replace("reset_checks = 57", "reset_checks = 0"),
    lambda text: text + "reset_unknowns = 0\n",
    lambda text: "",
])
def test_unfinished_or_garbled_reset_log_fails(change):
    with pytest.raises(logic.BenchError):
        logic.reset_figures(change((CASES / "logic_reset.log").read_text()))


# cocotb results

def results():
    return (CASES / "logic_results.xml").read_text()


# the recorded run predates the register cases
RECORDED = tuple(name for name in logic.CASES if f'name="{name}"' in results())


def test_cases_are_read_with_their_failures():
    found = logic.case_results(results(), RECORDED)
    assert len(RECORDED) == 16
    assert list(found) == list(RECORDED)
    failed = {name for name, failure in found.items() if failure is not None}
    assert failed == {"band_7_top_half_count_short", "band_7_top_two_counts_short"}
    assert found["band_7_top_two_counts_short"] == "pump enabled in state 7"
    assert found["lock_at_5000_mhz"] is None


def test_an_error_or_a_skip_counts_as_a_failure():
    text = results().replace('name="lock_at_5000_mhz" time="5.814"><properties>',
                             'name="lock_at_5000_mhz" time="5.814"><error message="crashed" /><properties>')
    text = text.replace('name="lock_at_4843_mhz" time="5.322"><properties>',
                        'name="lock_at_4843_mhz" time="5.322"><skipped /><properties>')
    found = logic.case_results(text, RECORDED)
    assert found["lock_at_5000_mhz"] == "crashed"
    assert found["lock_at_4843_mhz"] == "skipped"


def test_a_missing_case_fails():
    with pytest.raises(logic.BenchError, match="slip_and_recover"):
        logic.case_results(results().replace('name="slip_and_recover"', 'name="slip_and_recovery"'), RECORDED)


def test_a_case_run_twice_fails():
    text = results()
    start = text.index('<testcase classname="test_pll_ctrl" name="lock_at_5000_mhz"')
    end = text.index("</testcase>", start) + len("</testcase>")
    with pytest.raises(logic.BenchError, match="twice"):
        logic.case_results(text[:end] + text[start:end] + text[end:], RECORDED)


@pytest.mark.parametrize("text", ["", "<testsuites>", "failures = 0\ncases = 16\n",
                                  "<testsuites><testsuite name='test_pll_ctrl'/></testsuites>"])
def test_garbled_or_empty_results_fail(text):
    with pytest.raises(logic.BenchError):
        logic.case_results(text, RECORDED)


def test_results_without_the_newer_cases_fail():
    with pytest.raises(logic.BenchError, match="register_block"):
        logic.case_results(results())


def test_missing_block_set_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["--blocks", str(tmp_path / "none.json")]) == 1
    assert "failures" not in capsys.readouterr().out


# bench helpers

def test_window_count_at_the_target():
    assert pll_ctrl_bench.window_count(5.0e9, 32) == pytest.approx(512)
    assert pll_ctrl_bench.window_count(4.84375e9, 31) == pytest.approx(512)
    assert pll_ctrl_bench.window_count(5.0e9, 31) == pytest.approx(512 * 32 / 31)


def test_bench_reads_the_committed_table():
    table = trim.read_csv()
    assert pll_ctrl_bench.trim_table() == [table[band]["code"] for band in range(8)]


def test_bench_addresses_match_the_rtl():
    text = (ROOT / "rtl" / "pll_ctrl.sv").read_text()
    found = {name: int(value, 16) for name, value in re.findall(r"\bA_(\w+)\s*=\s*4'h([0-9a-fA-F])", text)}
    assert found == {"CTRL": pll_ctrl_bench.CTRL, "BAND": pll_ctrl_bench.BAND, "ICP": pll_ctrl_bench.ICP,
                     "MARGIN": pll_ctrl_bench.MARGIN, "STATUS": pll_ctrl_bench.STATUS,
                     "COUNT_LOW": pll_ctrl_bench.COUNT_LOW, "COUNT_HIGH": pll_ctrl_bench.COUNT_HIGH}
    assert "assign table_addr = addr[3];" in text and pll_ctrl_bench.TABLE == 0x8
