#------------------------------------------------------------------------------
# test_unswitched.py  tests of the cells without their power-down devices
#------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import unswitched  # noqa: E402
from model.runner import SimulationError  # noqa: E402
from model.unswitched import CellError  # noqa: E402

CASES = ROOT / "tests" / "cases"
CELLS = (CASES / "unswitched_cells.sp").read_text()


def device_lines(text):
    return {line.split()[0].upper(): line.split() for line in text.splitlines()
            if line and not line.startswith(".")}


#------------------------------------------------------------------------------
# Derivation
#------------------------------------------------------------------------------
def test_bias_loses_its_switches_and_joins_their_nodes():
    text = unswitched.unswitched(CELLS, "phalf_bias")
    lines = text.splitlines()
    assert lines[0] == ".subckt phalf_bias_unswitched VDD VSS IBIAS PB VCMO VCMI PD"
    assert lines[-1] == ".ends phalf_bias_unswitched"

    found = device_lines(text)
    assert sorted(found) == ["CN1", "CW1", "RN1", "XMN1", "XMN2", "XMP1", "XR1", "XR2", "XR3"]
    assert found["XMN1"][1:5] == ["IBIAS", "IBIAS", "VSS", "VSS"]
    assert found["XMN2"] == "XMN2 PB IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2".split()
    assert found["XR1"][1:3] == ["VDD", "VCMO"]
    assert found["RN1"][1:3] == ["IBIAS", "NSS1"]
    assert "NTOP" not in text.upper().split() and "PDB" not in text.upper().split()


def test_cmfb_loses_its_switches_alone():
    text = unswitched.unswitched(CELLS, "phalf_cmfb")
    assert text.splitlines()[0] == ".subckt phalf_cmfb_unswitched VDD VSS OUTP OUTN CMC VCMO PB R RB T TB PD"
    assert sorted(device_lines(text)) == ["CWC", "XCS1", "XCS2", "XNR3", "XNT3"]
    assert device_lines(text)["XNT3"][1:5] == ["BP", "T", "CMC", "VSS"]


def test_project_schematics_lose_exactly_their_switches():
    for cell, count in (("phalf_bias", 5), ("phalf_cmfb", 3)):
        text = (ROOT / "spice" / f"{cell}.sp").read_text()
        before = unswitched.devices(unswitched.subckt(text, cell)[1])
        after = device_lines(unswitched.unswitched(text, cell))
        assert len(before) - len(after) == count
        assert not any(name.startswith("XPD") for name in after)
        assert set(after) <= set(before)


def test_switches_are_found_by_their_nets_not_their_names():
    renamed = unswitched.unswitched((CASES / "unswitched_renamed.sp").read_text(), "phalf_bias")
    named = unswitched.unswitched(CELLS[:CELLS.index(".subckt phalf_cmfb")], "phalf_bias")
    assert renamed == named


def test_wiring_capacitors_of_a_removed_node_go_with_it():
    text = CELLS.replace("CWC   CMC   VSS   3f", "CWC   CMC   VSS   3f\nC12   PDB   OUTP  0.2f")
    found = device_lines(unswitched.unswitched(text, "phalf_cmfb"))
    assert "C12" not in found and "CWC" in found


#------------------------------------------------------------------------------
# Netlists that cannot give a reference
#------------------------------------------------------------------------------
def test_missing_switch_fails():
    text = CELLS.replace("xpds  NSS   PDB   VSS", "xpds  NSS   VDD   VSS")
    with pytest.raises(CellError, match="no power-down device mirror_sources"):
        unswitched.unswitched(text, "phalf_bias")


def test_unlisted_power_down_device_fails():
    text = CELLS.replace("CWC   CMC   VSS   3f", "XPDX  CMC   PD    VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1")
    with pytest.raises(CellError, match="XPDX .gate PD, channel CMC to VSS. is not listed"):
        unswitched.unswitched(text, "phalf_cmfb")


def test_switch_on_another_node_fails():
    text = CELLS.replace("XPDR  NTOP  PD    VDD", "XPDR  NTOP  PD    VCMO")
    with pytest.raises(CellError, match="XPDR .gate PD, channel NTOP to VCMO. is not listed"):
        unswitched.unswitched(text, "phalf_bias")


def test_opened_node_that_nothing_else_uses_fails():
    text = CELLS.replace("XR1   NTOP  VCMO", "XR1   VDD   VCMO")
    with pytest.raises(CellError, match="node NTOP reaches no device but divider_top"):
        unswitched.unswitched(text, "phalf_bias")


def test_power_down_node_used_elsewhere_fails():
    text = CELLS.replace("XNR3  BP    R     PB ", "XNR3  PDB   R     PB ")
    with pytest.raises(CellError, match="node PDB"):
        unswitched.unswitched(text, "phalf_cmfb")


def test_missing_or_doubled_cell_fails():
    bias = CELLS[:CELLS.index(".subckt phalf_cmfb")]
    with pytest.raises(CellError, match="phalf_cmfb: 0 definitions"):
        unswitched.unswitched(bias, "phalf_cmfb")
    with pytest.raises(CellError, match="phalf_bias: 2 definitions"):
        unswitched.unswitched(CELLS + bias, "phalf_bias")
    with pytest.raises(CellError, match="phalf_ota"):
        unswitched.unswitched(CELLS, "phalf_ota")


def test_reference_diode_is_found_with_its_source_written_first():
    text = CELLS.replace("XMP1  PB    PB    VDD  VDD", "X29   VDD   PB    PB   VDD")
    assert unswitched.replica(text) == "sg13_lv_pmos w=4u l=1u ng=2"


def test_missing_reference_device_fails(tmp_path):
    with pytest.raises(CellError, match="0 PMOS diodes from PB to VDD"):
        unswitched.replica(CELLS.replace("XMP1  PB    PB ", "XMP1  PB    IBIAS "))
    netlist = tmp_path / "cells.sp"
    netlist.write_text(CELLS.replace("XPDC  CMC   PDB   VDD  VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 ; pull-up",
                                     "XPDC  CMC   PDB   VDD  VDD sg13_lv_pmos w=0.5u l=0.5u ng=1\n"
                                     "XPDD  CMC   PDB   VDD  VDD sg13_lv_pmos w=0.5u l=0.5u ng=1"))
    with pytest.raises(CellError, match="cmc_pull_up is 2 devices, not one"):
        unswitched.bench_deck("header.spice", netlist, "reference.spice")


#------------------------------------------------------------------------------
# Bench deck and figures
#------------------------------------------------------------------------------
def test_deck_reads_the_cells_own_devices(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(CELLS.replace("XMP1  PB    PB    VDD  VDD sg13_lv_pmos w=4u l=1u ng=2",
                                     "XMP1  PB    PB    VDD  VDD sg13_lv_pmos w=6u l=1u ng=3"))
    deck = unswitched.bench_deck("header.spice", netlist, "reference.spice")
    assert "XRS   drs   pbs   vdd   vdd   sg13_lv_pmos w=6u l=1u ng=3" in deck
    assert "XRU   dru   pbu   vdd   vdd   sg13_lv_pmos w=6u l=1u ng=3" in deck
    assert "@n.xbs.xpdpb.nsg13_lv_pmos[ide]" in deck
    assert "@n.xcs.xpdc.nsg13_lv_pmos[ide]" in deck
    assert deck.count("ac lin 1 1e+07 1e+07") == 8


VALUES = dict(pb_current=10.05e-6, pb_current_reference=10e-6, vcmo_ratio=0.9992, vcmi_ratio=1.0003,
              pb_leakage=-2e-12, cmc_leakage=3e-12,
              c_pbs=702e-15, c_pbu=700e-15, c_vcmos=7.5e-12, c_vcmou=7.5e-12,
              c_vcmis=7.499e-12, c_vcmiu=7.5e-12, c_cmcs=155e-15, c_cmcu=154.5e-15)


def test_figures_of_known_values():
    lines = unswitched.figures(VALUES)
    judged = {}
    for name, value in lines:
        judged.setdefault(name, []).append(value)
    assert judged["pb_current_error_pct"] == [pytest.approx(0.5, rel=1e-9, abs=0)]
    assert judged["divider_error_pct"] == [pytest.approx(0.08, rel=1e-6, abs=0), pytest.approx(0.03, rel=1e-6, abs=0)]
    assert judged["added_load_ff"] == [pytest.approx(value, rel=1e-6, abs=1e-9) for value in (2.0, 0.0, 1.0, 0.5)]
    assert judged["vcmi_added_load_ff"] == [pytest.approx(-1.0, rel=1e-6, abs=0)]
    assert judged["pb_leakage_pa"] == [pytest.approx(2.0, rel=1e-9, abs=0)]


def test_figures_without_a_reference_current_fail():
    with pytest.raises(SimulationError, match="PB replica"):
        unswitched.figures({**VALUES, "pb_current_reference": 0.0})
    with pytest.raises(SimulationError, match="not a capacitance"):
        unswitched.figures({**VALUES, "c_cmcu": -1e-15})
    with pytest.raises(SimulationError):
        unswitched.figures({**VALUES, "vcmo_ratio": math.nan})


def test_bench_stops_on_a_netlist_without_the_cmfb(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(CELLS[:CELLS.index(".subckt phalf_cmfb")])
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert unswitched.main() == 1
    captured = capsys.readouterr()
    assert "phalf_cmfb: 0 definitions" in captured.err
    assert captured.out == ""


def test_bench_runs_on_the_schematics(tmp_path, monkeypatch, capsys, header):
    netlist = tmp_path / "cells.sp"
    netlist.write_text("".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in ("phalf_bias", "phalf_cmfb")))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert unswitched.main() == 0
    printed = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    names = [name for name, _ in printed]
    assert all(math.isfinite(float(value)) for _, value in printed)
    assert (names.count("pb_current_error_pct"), names.count("divider_error_pct"), names.count("added_load_ff")) \
        == (1, 2, 4)
    assert 9 < float(dict(printed)["pb_current_reference_ua"]) < 13
