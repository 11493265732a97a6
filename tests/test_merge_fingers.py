#------------------------------------------------------------------------------
# test_merge_fingers.py  tests of the parallel-finger merge
#------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402
from merge_fingers import MergeError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def devices(text):
    """MOS lines of TEXT by name: nets and parameters."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[5].startswith("sg13_lv"):
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return found


@pytest.fixture
def merged():
    text, before, after = merge_fingers.merge((CASES / "merge_fingers.spice").read_text(), "phalf_test")
    return text, before, after


def test_counts(merged):
    _, before, after = merged
    assert (before, after) == (8, 6)


def test_parallel_fingers_in_both_orientations(merged):
    nets, values = devices(merged[0])["X0"]
    assert nets == ["A", "G", "VSS", "VSS"]
    assert (values["w"], values["ng"], values["l"]) == ("4u", "2", "0.13u")
    # A side: 0.6p from X0's drain and 0.5p from X1's source; VSS side: 0.3p and 0.2p
    assert (values["ad"], values["pd"], values["as"], values["ps"]) == ("1.1p", "9.1u", "0.5p", "4.4u")
    assert values["pre_layout"] == "0"


def test_other_gate_length_and_kind_stay_apart(merged):
    found = devices(merged[0])
    assert found["X2"][1]["ng"] == "1" and found["X2"][0][1] == "B"
    assert found["X3"][1]["l"] == "0.5u" and found["X3"][1]["ng"] == "1"
    assert found["X4"][1]["w"] == "3u" and found["X4"][0] == ["B", "G", "VDD", "VDD"]


def test_shorted_dummies_merge_with_their_areas(merged):
    nets, values = devices(merged[0])["X5"]
    assert nets == ["VSS"] * 4
    assert (values["w"], values["ng"], values["ad"], values["as"]) == ("2u", "2", "0.2p", "0.2p")


def test_one_net_fingers_keep_both_areas():
    text, _, _ = merge_fingers.merge((CASES / "merge_one_net.spice").read_text(), "phalf_test")
    nets, values = devices(text)["X0"]
    assert nets == ["VSS"] * 4
    # drain and source sides of both fingers, 0.8p and 7.1u in all, split evenly
    assert (values["ad"], values["as"], values["pd"], values["ps"]) == ("0.4p", "0.4p", "3.55u", "3.55u")


def test_fingers_of_another_width_stay_apart(merged):
    nets, values = devices(merged[0])["X8"]
    assert nets == ["VSS"] * 4
    assert (values["w"], values["ng"]) == ("2u", "1")


def test_capacitors_stay(merged):
    text = merged[0]
    assert "X7 A B cap_cmim l=6u w=5u" in text
    assert "C0 A VSS 1.25f" in text
    assert text.rstrip().endswith(".ends phalf_test")


@pytest.mark.parametrize("case", ["merge_with_ng.spice", "merge_no_area.spice", "merge_garbled.spice"])
def test_bad_netlists_fail(case):
    with pytest.raises(MergeError):
        merge_fingers.merge((CASES / case).read_text(), "phalf_test")


def test_missing_cell_fails():
    with pytest.raises(MergeError):
        merge_fingers.merge((CASES / "merge_fingers.spice").read_text(), "phalf_other")


def test_command_line(tmp_path, capsys):
    output = tmp_path / "merged.spice"
    assert merge_fingers.main([str(CASES / "merge_fingers.spice"), str(output), "--cell", "phalf_test"]) == 0
    assert output.read_text().startswith("* phalf_test: 8 MOS fingers")
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(output), "--cell", "phalf_test"]) != 0
    assert "merge_fingers:" in capsys.readouterr().err
