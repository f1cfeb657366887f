import pytest

from armswing import crossings


def test_printed_reads_every_figure_line():
    text = "f_low_ghz = 4.5997\nnote: something = else\n  start_ns = 207.808\nvgd_margin_v = -0.0125\n"
    assert crossings.printed(text) == {"f_low_ghz": 4.5997, "start_ns": 207.808, "vgd_margin_v": -0.0125}


def test_printed_skips_garbled_lines():
    assert crossings.printed("start_ns = 2o7\nstart_ns 207\n= 3\n") == {}


def test_summary_and_rows_are_read_for_the_asked_bench_only():
    text = ("vco ss_cold: f_low_ghz=4.6, f_high_ghz=5.3\n"
            "bias ss_cold: itail_ua=324.4\n"
            "row coverage_low, met: 4.6 GHz\n")
    found, rows, failure = crossings.figures(text, "vco", "ss_cold")
    assert found == {"f_low_ghz": 4.6, "f_high_ghz": 5.3}
    assert rows == {"coverage_low": "met: 4.6 GHz"}
    assert failure is None


def test_a_summary_without_figures_is_a_failure():
    found, _, failure = crossings.figures("vco ss_cold: the command exited with 1\n", "vco", "ss_cold")
    assert found == {} and failure == "the command exited with 1"


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_non_finite_figures_are_kept_as_printed(value):
    assert str(crossings.printed(f"x = {value}\n")["x"]) == value
