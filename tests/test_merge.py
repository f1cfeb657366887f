import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge  # noqa: E402

CASES = Path(__file__).parent / "cases"


def lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def fields(line):
    words = line.split()
    return words[1:6], dict(word.split("=") for word in words[6:])


def test_parallel_fingers_become_one_instance():
    text = merge.merge((CASES / "pex_fingers.spice").read_text(), "core")
    found = lines(text)
    assert len(found) == 5
    nets, values = fields(found[0])
    assert nets == ["psrc", "tank_n", "tank_p", "psrc", "sky130_fd_pr__pfet_01v8_lvt"]
    assert values["m"] == "3"
    assert float(values["w"]) == 5 and float(values["l"]) == 0.35
    # drain and source swapped on the second finger: its areas follow its nets
    assert float(values["ad"]) == pytest.approx((0.725 + 0.8 + 0.725) / 3)
    assert float(values["as"]) == pytest.approx((1.45 + 0.725 + 1.45) / 3)
    assert float(values["ps"]) == pytest.approx((10.58 + 5.29 + 10.58) / 3)
    assert ".subckt core tank_p tank_n psrc var_p vss" in text.splitlines()


def test_other_nets_lengths_and_elements_stay_apart():
    text = merge.merge((CASES / "pex_fingers.spice").read_text())
    found = lines(text)
    assert [fields(line)[1]["m"] for line in found[1:3]] == ["1", "2"]
    assert fields(found[1])[1]["l"] == "0.5"
    assert any(line.startswith("X9 tank_p var_p sky130_fd_pr__cap_mim_m3_1") for line in text.splitlines())
    assert sum(line.startswith("C") for line in text.splitlines()) == 2
    assert ".subckt vco_flat" in text


def test_suffixed_numbers_are_read():
    assert merge.number("2.33332k") == pytest.approx(2333.32)
    assert merge.number("0.5u") == pytest.approx(5e-7)
    assert merge.number("3meg") == pytest.approx(3e6)
    assert merge.number("12") == 12.0


GARBLED = [
    "X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 pd=2 as=1\n",
    "X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 pd=2 as=1 ps 2\n",
    "X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 pd=2 as=1 ps=2 m=2\n",
    "X0 a b vss sky130_fd_pr__res_high_po_0p35 w=0.35\n",
    "+ w=1\n",
    "* no devices\n.subckt a b\n.ends\n",
]


@pytest.mark.parametrize("text", GARBLED)
def test_garbled_input_fails(text):
    with pytest.raises(merge.MergeError):
        merge.merge(text)


def test_garbled_number_fails():
    with pytest.raises(merge.MergeError):
        merge.number("2.3x")


def test_command_fails_on_missing_file(tmp_path):
    assert merge.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_resistor_segments_become_one_resistor():
    text = merge.merge((CASES / "pex_segments.spice").read_text())
    lines = text.splitlines()
    chained = [line for line in lines if "res_xhigh_po" in line]
    assert len(chained) == 1
    words = chained[0].split()
    assert sorted(words[1:3]) == ["pbias", "pfilt"] and words[3] == "vss"
    assert words[5] == "l=70"
    # inner nets' capacitors move to the nearer end of the chain
    assert "C0 pbias vss 2f" in lines
    assert "C1 pfilt vss 3f" in lines
    assert "C2 pbias pfilt 1f" in lines
    assert "C3 pbias vss 5f" in lines
    assert not any("a_1#" in line or "a_2#" in line for line in lines)


def test_segments_at_a_port_or_a_device_stay_apart():
    lines = merge.merge((CASES / "pex_segments.spice").read_text()).splitlines()
    assert any(line.startswith("X3 vb vcm vss") for line in lines)
    assert any(line.startswith("X4 vcm a_3# vss") for line in lines)
