import re
from pathlib import Path

import pytest

from armswing import results

CASES = Path(__file__).parent / "cases"
CONFIG = CASES / "results_run" / "armswing.toml"


def rows(text):
    found = {}
    for line in text.splitlines()[4:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        found[cells[0]] = cells
    return found


def test_table_copies_every_row_and_corner():
    text = results.table(CASES / "results_run" / "report.json", CONFIG)
    lines = text.splitlines()
    assert re.fullmatch(r"Run: commit [0-9a-f]{10}( with local changes)?, report written \d{4}-\d\d-\d\d \d\d:\d\d UTC, "
                        r"signoff 1\.6c, verdict SIGNOFF FAIL\.", lines[0])
    assert lines[2] == "| Row | Limit | tt | ss_hot | ff_cold | Netlist | Verdict |"
    found = rows(text)
    assert list(found) == ["bias_startup", "vmid_typical", "jitter", "jitter_stretch", "lock_correction", "vmid_low",
                           "absent"]

    # each corner in its own column, never swapped
    assert found["vmid_low"][1:6] == ["at most 0.5 V", "0.897 V", "0.8522 V", "0.9419 V", "schematic"]
    assert found["vmid_low"][6] == "missed on the schematic"
    assert found["vmid_typical"][1:5] == ["at least 0.85 V, at most 0.95 V", "0.897 V", "", ""]
    assert found["vmid_typical"][6] == "met on the schematic"


def test_table_copies_samples_pending_and_missing_figures():
    found = rows(results.table(CASES / "results_run" / "report.json", CONFIG))
    assert found["bias_startup"][2:5] == ["0 to 0 (2 samples)", "", ""]
    assert found["jitter"][2:6] == ["none", "none", "none", "none"]
    assert found["jitter"][6] == "not measured, open: the model bench (integrated jitter from device noise) is not built yet"
    assert found["jitter_stretch"][6] == "not measured (stretch)"
    assert found["lock_correction"][6].startswith("missed on the schematic, open: missed at ff_cold")
    assert found["absent"][6] == "not measured"


def test_limit_wording():
    assert results.limit({"min": 32, "max": 32}) == "exactly 32"
    assert results.limit({"max": -42, "unit": "dBc"}) == "at most -42 dBc"
    assert results.limit({"min": 1.2, "max": 3.0, "unit": "MHz"}) == "at least 1.2 MHz, at most 3 MHz"


def test_missing_spec_section_fails():
    with pytest.raises(results.ResultsError, match="no spec check"):
        results.table(CASES / "results_missing" / "report.json", CONFIG)


def test_garbled_report_fails():
    with pytest.raises(results.ResultsError, match="not JSON"):
        results.table(CASES / "results_garbled" / "report.json", CONFIG)
    assert results.main([str(CASES / "results_garbled" / "report.json"), "--config", str(CONFIG)]) == 1


def test_garbled_figure_fails():
    with pytest.raises(results.ResultsError, match="is not a number"):
        results.table(CASES / "results_values" / "report.json", CONFIG)


def test_missing_files_fail(tmp_path):
    with pytest.raises(results.ResultsError, match="does not exist"):
        results.table(tmp_path / "report.json", CONFIG)
    with pytest.raises(results.ResultsError, match="does not exist"):
        results.table(CASES / "results_run" / "report.json", tmp_path / "armswing.toml")
    (tmp_path / "report.json").write_text((CASES / "results_run" / "report.json").read_text())
    with pytest.raises(results.ResultsError, match="values.csv does not exist"):
        results.table(tmp_path / "report.json", CONFIG)
