#------------------------------------------------------------------------------
# test_parameters.py  tests of the model's block parameter runs
#------------------------------------------------------------------------------
import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from model import model_bench  # noqa: E402
from model import parameters  # noqa: E402
from model import phalf_model as pm  # noqa: E402
from model.runner import SimulationError  # noqa: E402

CASES  = ROOT / "tests" / "cases"
UNIT   = pm.cmim_model("cap_typ", 27.0).value(18.2, 18.2)



def one_unit_capacitors():
    return pm.Capacitors(ca=(UNIT, UNIT), k1=(UNIT, UNIT), k4=(UNIT, UNIT))


#------------------------------------------------------------------------------
# Summing node and input branch on a hand-set integrator
#------------------------------------------------------------------------------
def test_integrator_with_known_parasitics(tmp_path, header):
    summing = parameters.summing_runs(1, header, CASES / "integrator1_known.sp", tmp_path)
    parasitic, wiring, plate = parameters.summing_parasitics(summing, one_unit_capacitors(), 1)

    # 30 fF to ground and 5 fF to the other side, which the differential drive counts twice
    assert parasitic == pytest.approx(40e-15, rel=0.01, abs=0)
    assert wiring == pytest.approx(7e-15, rel=0.01, abs=0)
    assert plate == pytest.approx(12e-15, rel=0.02, abs=0)

    # 1.5 kOhm (source, 300 Ohm, switch) charges K1, and the 200 Ohm summing switch
    # the whole bottom-plate node, K4 and its 12 fF included
    assert summing.tau == pytest.approx(1500 * UNIT + 200 * (2 * UNIT + 12e-15), rel=0.01, abs=0)


def test_branch_time_constant_of_series_rc():
    resistance, capacitance = 1500.0, 0.5e-12
    omega = 2 * math.pi * parameters.FREQUENCY
    current = 1 / (resistance + 1 / (1j * omega * capacitance))
    tau, fitted_r, fitted_c = parameters.branch_time_constant(current)
    assert tau == pytest.approx(resistance * capacitance, rel=1e-9, abs=0)
    assert fitted_r == pytest.approx(resistance, rel=1e-9, abs=0)
    assert fitted_c == pytest.approx(capacitance, rel=1e-9, abs=0)


def test_summing_arithmetic_of_integrator_2():
    c = pm.Capacitors(cb=(3e-12, 3e-12), k2=(20e-15, 20e-15), k5=(0.75e-12, 0.75e-12), k6=(0.75e-12, 0.75e-12))
    summing = parameters.Summing(hold=3.045e-12, apart=45e-15, transfer=4.565e-12, tau=0.0)
    parasitic, wiring, plate = parameters.summing_parasitics(summing, c, 2)
    assert parasitic == pytest.approx(25e-15, rel=1e-6, abs=0)
    assert wiring == pytest.approx(0.0, abs=1e-20)
    assert plate == pytest.approx(20e-15, rel=1e-6, abs=0)


def test_summing_node_with_wrong_sign_fails():
    with pytest.raises(SimulationError):
        parameters.node_capacitance(complex(0, 1e-6))
    with pytest.raises(SimulationError):
        parameters.branch_time_constant(complex(1e-3, -1e-4))
    with pytest.raises(SimulationError):
        parameters.branch_time_constant(0j)


def test_negative_parasitic_fails():
    summing = parameters.Summing(hold=UNIT - 1e-15, apart=-1e-15, transfer=3 * UNIT, tau=0.0)
    with pytest.raises(SimulationError):
        parameters.summing_parasitics(summing, one_unit_capacitors(), 1)


def test_garbled_current_fails():
    with pytest.raises(SimulationError):
        parameters.admittance("current_real = 1e-6\ncurrent_imag = nan\n")
    with pytest.raises(SimulationError):
        parameters.admittance("current_real = 1e-6\n")


def test_missing_integrator_fails(tmp_path, header):
    netlist = tmp_path / "empty.sp"
    netlist.write_text("* no integrator here\n")
    deck = parameters.summing_deck(1, "hold", header, netlist, "sum").replace("phalf_integrator1.sp", "nothing.sp")
    with pytest.raises(SimulationError):
        parameters.admittance(parameters.run_ngspice(deck, tmp_path, "missing"))


#------------------------------------------------------------------------------
# Output nets and CMFB load on hand-set stand-ins
#------------------------------------------------------------------------------
def test_integrator_ports_with_known_loads(tmp_path, header):
    ports = parameters.port_runs(1, header, CASES / "integrator1_ports.sp", tmp_path)

    # C_A, 7 fF beside it, 20 fF to ground and twice 5 fF to the other output
    for phase in parameters.PHASES:
        assert ports[("output", phase)] == pytest.approx(UNIT + 37e-15, abs=0.3e-15)

    # FB joins K4 and its 4 fF plate in P2 alone
    assert ports[("port", "2")] == pytest.approx(UNIT + 13e-15, abs=0.3e-15)
    assert ports[("port", "1")] == pytest.approx(9e-15, abs=0.3e-15)


def test_cmfb_with_known_capacitors(tmp_path, header):
    loads = parameters.cmfb_runs(header, CASES / "cmfb_known.sp", tmp_path)
    assert loads["refresh"] == pytest.approx(103e-15, abs=0.3e-15)
    assert loads["transfer"] == pytest.approx(163e-15, abs=0.3e-15)


def test_cmfb_without_capacitors_fails(tmp_path, header):
    netlist = tmp_path / "bare.sp"
    netlist.write_text("\n".join(line for line in (CASES / "cmfb_known.sp").read_text().splitlines()
                                 if not line.startswith("C")) + "\n")
    with pytest.raises(SimulationError):
        parameters.cmfb_runs(header, netlist, tmp_path)


def surroundings(**changes):
    values = dict(parasitic={1: 100e-15, 2: 20e-15}, wiring={1: 10e-15, 2: 2e-15}, plate={1: 13e-15, 2: 21e-15},
                  ports={(1, "output", "1"): 4.66e-12, (1, "output", "2"): 4.66e-12,
                         (1, "port", "1"): 20e-15, (1, "port", "2"): 0.6e-12,
                         (2, "output", "1"): 3.822e-12, (2, "output", "2"): 3.042e-12,
                         (2, "port", "1"): 0.8e-12, (2, "port", "2"): 12e-15},
                  cmfb={"refresh": 76e-15, "transfer": 154e-15}, tau=1e-9)
    values.update(changes)
    return parameters.Surroundings(**values)


def test_configurations_of_each_phase():
    c = pm.Capacitors()
    found = parameters.configurations(c, surroundings())

    # OTA1 holds in P1 and drives K5 of integrator 2, and transfers in P2
    assert found[("1", "1")]["wire"] == pytest.approx(150e-15, rel=1e-6, abs=0)
    assert found[("1", "1")]["load"] == pytest.approx(150e-15 + 0.8e-12 + 76e-15, rel=1e-6, abs=0)
    assert found[("1", "1")]["input"] == 0
    assert found[("1", "2")]["input"] == pytest.approx(1e-12 + 13e-15, rel=1e-6, abs=0)
    assert found[("1", "2")]["load"] == pytest.approx(150e-15 + 12e-15 + 154e-15, rel=1e-6, abs=0)
    assert found[("1", "2")]["summing"] == pytest.approx(100e-15, rel=1e-6, abs=0)

    # OTA2 transfers in P1 with K6 as feedback, and holds in P2 with K4 on its output
    assert found[("2", "1")]["feedback"] == pytest.approx(3.752e-12, rel=1e-6, abs=0)
    assert found[("2", "1")]["wire"] == pytest.approx(70e-15, rel=1e-6, abs=0)
    assert found[("2", "1")]["input"] == pytest.approx(0.75e-12 + 20.8e-15 + 21e-15, rel=1e-6, abs=0)
    assert found[("2", "1")]["load"] == pytest.approx(1e-12 + 70e-15 + 20e-15 + 154e-15, rel=1e-6, abs=0)
    assert found[("2", "2")]["wire"] == pytest.approx(40e-15, rel=1e-6, abs=0)
    assert found[("2", "2")]["load"] == pytest.approx(1e-12 + 40e-15 + 0.6e-12 + 76e-15, rel=1e-6, abs=0)
    assert found[("2", "2")]["input"] == pytest.approx(20.8e-15, rel=1e-6, abs=0)

    loads = parameters.transfer_loads(found)
    assert loads[1] == pytest.approx(4.51e-12 + 150e-15 + 12e-15 + 154e-15, rel=1e-6, abs=0)
    assert loads[2] == pytest.approx(3.752e-12 + 1e-12 + 70e-15 + 20e-15 + 154e-15, rel=1e-6, abs=0)


def test_output_below_its_feedback_fails():
    ports = dict(surroundings().ports)
    ports[(1, "output", "2")] = 4.5e-12
    with pytest.raises(SimulationError):
        parameters.configurations(pm.Capacitors(), surroundings(ports=ports))
    del ports[(2, "port", "1")]
    with pytest.raises(KeyError):
        parameters.configurations(pm.Capacitors(), surroundings(ports=ports))


#------------------------------------------------------------------------------
# Closed time of the transfer phases
#------------------------------------------------------------------------------
def test_phase_widths_of_known_generator(tmp_path, header):
    widths = parameters.phase_widths(header, CASES / "phases_known.sp", tmp_path)
    assert widths["2"] == pytest.approx(57.5e-9, abs=0.05e-9)
    assert widths["1"] == pytest.approx(51.0e-9, abs=0.05e-9)


def test_phase_longer_than_half_a_period(tmp_path, header):
    widths = parameters.phase_widths(header, CASES / "phases_long_p1.sp", tmp_path)
    assert widths["1"] == pytest.approx(63.0e-9, abs=0.05e-9)
    assert widths["2"] == pytest.approx(57.5e-9, abs=0.05e-9)


def test_phases_filling_a_period_fail(tmp_path, header):
    with pytest.raises(parameters.SimulationError, match="together"):
        parameters.phase_widths(header, CASES / "phases_overlapping.sp", tmp_path)


def pulse(time, rise, fall, period=125e-9, edge=0.2e-9, high=1.2):
    """Trapezoid pulses whose half levels fall at RISE and FALL, repeated every PERIOD."""
    wave = np.zeros_like(time)
    for start in np.arange(0, time[-1], period):
        wave += np.clip((time - start - rise) / edge + 0.5, 0, 1) - np.clip((time - start - fall) / edge + 0.5, 0, 1)
    return high * wave


def phase_record(p2=(40e-9, 98e-9), p2d=(40.7e-9, 98.7e-9), p1=(102.5e-9, 160e-9), p1d=(103e-9, 161e-9)):
    time = np.arange(0, 440e-9, 0.05e-9)
    wave = {"time": time, "vdd": np.full_like(time, 1.2)}
    for name, (rise, fall) in (("p1", p1), ("p1d", p1d), ("p2", p2), ("p2d", p2d)):
        wave[name] = pulse(time, rise, fall)
    wave["p1db"], wave["p2db"] = 1.2 - wave["p1d"], 1.2 - wave["p2d"]
    return wave


def test_closed_time_ends_with_the_first_switch_to_open():
    # P2 opens first in one record, P2D in the other
    first = parameters.closed_times(phase_record(), "p2")
    second = parameters.closed_times(phase_record(p2=(40e-9, 99e-9), p2d=(40.7e-9, 98.5e-9)), "p2")
    assert first == pytest.approx(np.full(len(first), 57.3e-9), abs=0.02e-9)
    assert second == pytest.approx(np.full(len(second), 57.8e-9), abs=0.02e-9)
    assert parameters.closed_times(phase_record(), "p1") == pytest.approx(57.0e-9, abs=0.02e-9)


def test_closed_time_with_a_swapped_complement_fails():
    wave = phase_record()
    wave["p2db"] = wave["p2d"].copy()
    with pytest.raises(measure.MeasureError):
        parameters.closed_times(wave, "p2")


def test_phase_record_without_a_column_or_too_short_fails():
    wave = phase_record()
    del wave["p1db"]
    with pytest.raises(measure.MeasureError):
        parameters.closed_times(wave, "p1")
    wave = {name: values[:6000] for name, values in phase_record().items()}
    with pytest.raises(measure.MeasureError):
        parameters.closed_times(wave, "p2")


#------------------------------------------------------------------------------
# OTA gain, bandwidth and input capacitance on a hand-set OTA
#------------------------------------------------------------------------------
def test_ota_with_known_input(tmp_path, header):
    values = parameters.ota_parameters(header, CASES / "ota_known.sp", {1: 5e-12, 2: 4e-12}, tmp_path)
    assert values["ota1_dc_db"] == pytest.approx(20 * math.log10(2000), abs=0.05)
    assert values["ota1_ugbw"] == pytest.approx(2e-3 / (2 * math.pi * 10e-12), rel=0.02, abs=0)
    for name in ("ota1_input", "ota1_input_fast", "ota2_input", "ota2_input_fast"):
        assert values[name] == pytest.approx(400e-15, rel=0.01, abs=0)


#------------------------------------------------------------------------------
# Supply coupling on a hand-made record
#------------------------------------------------------------------------------
CLOCK = 8e6
TONE  = 300e3


def record(levels, stop=10.2e-6, step=2e-9, tone=0.02):
    """Clock phases, a supply with its tone, and node columns given as functions of the supply."""
    time = np.arange(0, stop, step)
    phase = (time * CLOCK) % 1
    # P1 high in the first half period, P2 in the second, 2 ns apart
    p1 = np.where((phase > 0.01) & (phase < 0.48), 1.2, 0.0)
    p2 = np.where((phase > 0.51) & (phase < 0.98), 1.2, 0.0)
    vdd = 1.2 + tone * np.sin(2 * np.pi * TONE * time)
    wave = {"time": time, "vdd": vdd, "p1": p1, "p2": p2}
    for name in parameters.supply_columns()[3:]:
        wave[name] = levels.get(name, lambda supply: 0.3)(vdd) * np.ones_like(time)
    return wave


def coupling_of(levels, change=None):
    """Coupling of a record with the tone against the same record without it.

    Both records carry a ringing start-up on every node, which the difference
    must take out.
    """
    toned, quiet = record(levels), record(levels, tone=0.0)
    for wave in (toned, quiet):
        if change:
            change(wave)
        for name in parameters.supply_columns()[3:]:
            wave[name] = wave[name] + 0.02 * np.exp(-wave["time"] / 3e-6) * np.sin(2 * np.pi * 0.7e6 * wave["time"])
    return parameters.supply_coupling(toned, quiet)


def test_integrating_capacitor_changes_over_a_period():
    coupling = coupling_of({"i1_sum": lambda supply: 0.25 * supply})
    expected = 0.25 * (1 - cmath.exp(-2j * math.pi * TONE / CLOCK))
    assert coupling.plates[(1, "ca")] == pytest.approx(expected, rel=0.02, abs=0)
    assert abs(coupling.plates[(1, "k1")]) < 1e-6


def test_switched_plate_changes_over_half_a_period():
    # The bottom plate follows the supply; K1 sees it at the end of P1 and of P2.
    coupling = coupling_of({"i1_bottom": lambda supply: 0.25 * supply})
    expected = 0.25 * (1 - cmath.exp(-1j * math.pi * TONE / CLOCK))
    assert coupling.plates[(1, "k1")] == pytest.approx(expected, rel=0.02, abs=0)
    assert coupling.plates[(1, "k4")] == pytest.approx(expected, rel=0.02, abs=0)
    assert abs(coupling.plates[(1, "ca")]) < 1e-6


def test_reset_sample_is_the_p1_before_the_transfer():
    # K4's signal plate follows the supply during P1 alone, so its reset sample
    # is half a period older than the output sample; the P1 after it would lead.
    def follow_in_p1(wave):
        wave["i1_k4"] = 0.3 + 0.25 * (wave["vdd"] - 1.2) * (wave["p1"] > 0.6)
    coupling = coupling_of({}, follow_in_p1)
    assert coupling.plates[(1, "k4")] == pytest.approx(0.25 * cmath.exp(-1j * math.pi * TONE / CLOCK), rel=0.02, abs=0)


def test_held_output_gain():
    coupling = coupling_of({"i2_out": lambda supply: 0.5 * supply})
    assert abs(coupling.held[2]) == pytest.approx(0.5, rel=0.01, abs=0)
    assert abs(coupling.held[1]) < 1e-6


def test_supply_charge_follows_the_imbalance():
    coupling = parameters.Coupling(plates={(1, "ca"): 0.01 + 0.02j, (2, "cb"): 0.03j}, held={})
    larger_p = pm.Capacitors(ca=(4.501e-12, 4.5e-12))
    larger_n = pm.Capacitors(ca=(4.5e-12, 4.502e-12))
    assert parameters.supply_charge(coupling, larger_p, 1) == pytest.approx(1e-15 * (0.01 + 0.02j), rel=1e-6, abs=0)
    assert parameters.supply_charge(coupling, larger_n, 1) == pytest.approx(-2e-15 * (0.01 + 0.02j), rel=1e-6, abs=0)
    assert parameters.supply_charge(coupling, larger_p, 2) == 0


def test_missing_column_fails():
    wave = record({})
    del wave["i2_k6"]
    with pytest.raises(measure.MeasureError):
        parameters.supply_coupling(wave, record({}, tone=0.0))


def test_quiet_supply_fails():
    with pytest.raises(SimulationError):
        parameters.supply_coupling(record({}, tone=0.0), record({}, tone=0.0))


def test_runs_on_different_clocks_fail():
    quiet = record({}, tone=0.0)
    quiet["p1"], quiet["p2"] = np.roll(quiet["p1"], 10), np.roll(quiet["p2"], 10)
    with pytest.raises(measure.MeasureError):
        parameters.supply_coupling(record({}), quiet)


def test_start_up_without_a_quiet_run_would_spoil_the_coupling():
    levels = {"i1_bottom": lambda supply: 0.25 * supply}
    toned = record(levels)
    # a ringing common mode, as the loop's start-up leaves it
    toned["i1_bottom"] = toned["i1_bottom"] + 0.02 * np.exp(-toned["time"] / 3e-6) \
        * np.sin(2 * np.pi * 0.7e6 * toned["time"])
    flat = record(levels, tone=0.0)
    flat["i1_bottom"] = np.full_like(flat["time"], 0.3)
    expected = 0.25 * (1 - cmath.exp(-1j * math.pi * TONE / CLOCK))
    spoiled = parameters.supply_coupling(toned, flat).plates[(1, "k1")]
    assert abs(spoiled - expected) > 0.05 * abs(expected)


#------------------------------------------------------------------------------
# Mismatch spread of the model
#------------------------------------------------------------------------------
def test_twice_the_mismatch_gives_twice_the_spread():
    text = (ROOT / "spice" / "phalf_integrator1.sp").read_text() + (ROOT / "spice" / "phalf_integrator2.sp").read_text()
    units = pm.read_units([text], pm.cmim_model())
    model = pm.Model(capacitors=pm.read_capacitors([text], pm.cmim_model()))
    coupling = parameters.Coupling(plates={(1, "ca"): 0.02, (1, "k4"): 0.05j, (2, "cb"): 0.03}, held={})
    once = model_bench.mismatch_figures(model, units, 0.01, coupling, draws=800, seed=5)
    twice = model_bench.mismatch_figures(model, units, 0.02, coupling, draws=800, seed=5)
    assert twice["gain_200k_sigma_db"] == pytest.approx(2 * once["gain_200k_sigma_db"], rel=0.02, abs=0)
    assert twice["psrr_median_db"] == pytest.approx(once["psrr_median_db"] - 20 * math.log10(2), abs=0.05)
    assert once["psrr_worst_db"] < once["psrr_worst_of_16_db"] < once["psrr_median_db"]


def test_mismatch_draws_are_seeded():
    text = (ROOT / "spice" / "phalf_integrator1.sp").read_text() + (ROOT / "spice" / "phalf_integrator2.sp").read_text()
    units = pm.read_units([text], pm.cmim_model())
    model = pm.Model(capacitors=pm.read_capacitors([text], pm.cmim_model()))
    coupling = parameters.Coupling(plates={(1, "ca"): 0.02}, held={})
    first = model_bench.mismatch_figures(model, units, 0.01, coupling, draws=64, seed=5)
    assert first == model_bench.mismatch_figures(model, units, 0.01, coupling, draws=64, seed=5)
    assert first != model_bench.mismatch_figures(model, units, 0.01, coupling, draws=64, seed=6)


def test_gain_spread_without_supply_coupling():
    text = (ROOT / "spice" / "phalf_integrator1.sp").read_text() + (ROOT / "spice" / "phalf_integrator2.sp").read_text()
    units = pm.read_units([text], pm.cmim_model())
    model = pm.Model(capacitors=pm.read_capacitors([text], pm.cmim_model()))
    coupling = parameters.Coupling(plates={(1, "ca"): 0.02}, held={})
    with_supply = model_bench.mismatch_figures(model, units, 0.01, coupling, draws=64, seed=5)
    without = model_bench.mismatch_figures(model, units, 0.01, None, draws=64, seed=5)
    assert not any(name.startswith("psrr") for name in without)
    assert without == {name: value for name, value in with_supply.items() if not name.startswith("psrr")}
    assert model_bench.SUPPLY_CORNERS == ("tt",)


def test_model_without_supply_coupling_fails():
    with pytest.raises(pm.ModelError):
        pm.Model().supply_rejection_db(TONE)


#------------------------------------------------------------------------------
# Planted imbalance of the supply check
#------------------------------------------------------------------------------
def test_one_unit_is_widened_by_its_nets():
    from model import supply_check
    text = (ROOT / "spice" / "phalf_integrator1.sp").read_text() + (ROOT / "spice" / "phalf_integrator2.sp").read_text()
    changed = supply_check.widened(text, "phalf_integrator1", ("BP", "A4P"))
    before = pm.read_capacitors([text], pm.cmim_model())
    after = pm.read_capacitors([changed], pm.cmim_model())
    # a 10.49 um third of K4 grown by 40 um2 to 12.249 um
    grown = pm.cmim_model().value(12.2491, 12.2491) - pm.cmim_model().value(10.49, 10.49)
    assert after.imbalance("k4") == pytest.approx(grown, rel=1e-4, abs=0)
    assert 59e-15 < after.imbalance("k4") < 61e-15
    assert after.imbalance("ca") == before.imbalance("ca") == 0
    assert after.k4[1] == before.k4[1]


def test_integrator_2_comes_from_its_schematic():
    from model import supply_check
    text = (ROOT / "spice" / "phalf_integrator1.sp").read_text()
    changed = supply_check.widened(text, "phalf_integrator2", ("SP", "OUTP"))
    after = pm.read_capacitors([changed], pm.cmim_model())
    grown = pm.cmim_model().value(19.2676, 19.2676) - UNIT
    assert after.imbalance("cb") == pytest.approx(grown, rel=1e-4, abs=0)
    assert after.imbalance("k4") == 0


def test_imbalance_on_missing_nets_fails():
    from model import supply_check
    text = (ROOT / "spice" / "phalf_integrator1.sp").read_text()
    with pytest.raises(SimulationError):
        supply_check.widened(text, "phalf_integrator1", ("BP", "A9P"))
    with pytest.raises(SimulationError):
        supply_check.widened(text, "phalf_nothing", ("SP", "OUTP"))
