#------------------------------------------------------------------------------
# test_phalf_model.py  tests of the z-domain biquad model
#------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from model import phalf_model as pm
from model.phalf_model import ModelError

ROOT = Path(__file__).resolve().parents[1]

#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------
INTEGRATOR1 = """
.subckt phalf_integrator1 VDD VSS INP INN FBP FBN SP SN OUTP OUTN VCMO VCMI
{ca}
XK1P BP A1P cap_cmim w=18.2u l=18.2u
XK1N BN A1N cap_cmim
+ w=18.2u l=18.2u
XK4P BP A4P cap_cmim w=18.2u l=18.2u
XK4N BN A4N cap_cmim w=18.2u l=18.2u
XMSP BP P2 SP VSS sg13_lv_nmos w=4u l=0.13u ng=2
.ends phalf_integrator1
"""

INTEGRATOR2 = """
.subckt phalf_integrator2 VDD VSS INP INN V1P V1N SP SN OUTP OUTN VCMO VCMI
{cb}
{k5}
{k6}
XK2P SP INN cap_cmim w=3.67u l=3.67u
XK2N SN INP cap_cmim w=3.67u l=3.67u
.ends phalf_integrator2
"""


def units(prefix, count, side_size, nodes):
    lines = []
    for side in "PN":
        for index in range(1, count + 1):
            lines.append(f"{prefix}{side}{index} {nodes.format(side=side)} cap_cmim w={side_size} l={side_size}")
    return "\n".join(lines)


def netlist(damping_units=3):
    first = INTEGRATOR1.format(ca=units("XCA", 9, "18.2u", "S{side} OUT{side}"))
    second = INTEGRATOR2.format(cb=units("XCB", 6, "18.2u", "S{side} OUT{side}"), k5=units("XK5", 3, "12.86u", "B{side} A5{side}"),
                                k6=units("XK6", damping_units, "12.86u", "B{side} A6{side}"))
    return first + second


def exact_capacitors():
    """Coefficients of the bilinear Butterworth, K5 chosen as 0.25."""
    g, b1, b2 = 0.0055427, -1.778632, 0.800803
    k6 = 1 / b2 - 1
    k5 = 0.25
    k4 = (2 + k6 + b1 * (1 + k6)) / k5
    k2 = g * (1 + k6)
    k1 = 4 * g * (1 + k6) / k5
    ca, cb = 4.5e-12, 3e-12
    pair = lambda value: (value, value)
    return pm.Capacitors(ca=pair(ca), k1=pair(k1 * ca), k4=pair(k4 * ca), cb=pair(cb),
                         k5=pair(k5 * cb), k6=pair(k6 * cb), k2=pair(k2 * cb))


def simulate(model, source, periods):
    """The charge equations stepped period by period, outputs at the end of each P2."""
    k = model.coefficients()
    period = 1 / model.clock
    v1 = vout = 0.0
    outputs = []
    for n in range(periods):
        now = n * period
        before, middle = source(now - period), source(now - period / 2)
        held = vout + k["settled2"] * (vout * (k["hold2"] - k["transfer2"]) + k["k5"] * v1
                                       + k["k2"] * (middle - before)) / k["transfer2"]
        vout = held + k["k2"] * (source(now) - middle) / k["hold2"]
        v1 = v1 + k["settled1"] * (v1 * (k["hold1"] - k["transfer1"]) + k["k1"] * source(now)
                                   - k["k4"] * vout) / k["transfer1"]
        outputs.append(vout)
    return np.array(outputs)


def tone_gain(model, frequency, periods=4000, settle=2000):
    source = lambda time: math.sin(2 * math.pi * frequency * time)
    outputs = simulate(model, source, periods)[settle:]
    times = np.arange(settle, periods) / model.clock
    phasor = 2 / len(outputs) * np.sum(outputs * np.exp(-2j * np.pi * frequency * times))
    return 20 * np.log10(abs(phasor))


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------
def test_exact_coefficients_give_butterworth():
    model = pm.Model(capacitors=exact_capacitors())
    for frequency in (1e3, 50e3, 200e3):
        target = 20 * np.log10(abs(pm.butterworth(frequency)[0]))
        assert model.gain_db(frequency) == pytest.approx(target, abs=0.01)
    assert model.gain_db(10.0) == pytest.approx(0.0, abs=1e-4)


def test_kit_unit_value():
    model = pm.cmim_model("cap_typ", 27.0)
    assert model.value(18.2, 18.2) == pytest.approx(499.772e-15, rel=1e-5, abs=0)
    assert model.value(3.67, 3.67) == pytest.approx(20.7906e-15, rel=1e-4, abs=0)
    assert pm.cmim_model("cap_wcs", 27.0).value(18.2, 18.2) == pytest.approx(549.458e-15, rel=1e-5, abs=0)
    assert pm.cmim_model("cap_bcs", 27.0).value(18.2, 18.2) == pytest.approx(450.086e-15, rel=1e-5, abs=0)


def test_netlist_capacitors():
    capacitors = pm.read_capacitors([netlist()], pm.cmim_model())
    assert capacitors.ca[0] == pytest.approx(9 * 499.772e-15, rel=1e-5, abs=0)
    assert capacitors.k6 == pytest.approx((750.381e-15, 750.381e-15), rel=1e-5, abs=0)
    assert capacitors.k2[1] == pytest.approx(20.7906e-15, rel=1e-4, abs=0)
    model = pm.Model(capacitors=capacitors)
    assert model.gain_db(50e3) == pytest.approx(-0.021, abs=0.005)
    assert model.gain_db(200e3) == pytest.approx(-3.03, abs=0.02)


def test_project_netlist_is_readable():
    texts = [(ROOT / "spice" / name).read_text() for name in ("phalf_integrator1.sp", "phalf_integrator2.sp")]
    model = pm.Model(capacitors=pm.read_capacitors(texts, pm.cmim_model()))
    assert -3.2 < model.gain_db(200e3) < -2.9


def test_one_damping_half_unit_moves_gain():
    model = pm.Model(capacitors=pm.read_capacitors([netlist(damping_units=1)], pm.cmim_model()))
    assert not -3.5 <= model.gain_db(200e3) <= -2.5


def test_matrix_solution_matches_stepped_equations():
    model = pm.Model(capacitors=exact_capacitors(), ota1=pm.Ota(300.0, 40e6), ota2=pm.Ota(500.0, 30e6),
                     parasitic1=0.2e-12, parasitic2=0.1e-12, settle_time1=20e-9, settle_time2=20e-9, tau_switch=3e-9)
    for frequency in (50e3, 200e3):
        assert model.gain_db(frequency) == pytest.approx(tone_gain(model, frequency), abs=0.002)


def test_finite_gain_lowers_passband():
    ideal = pm.Model(capacitors=exact_capacitors())
    leaky = pm.Model(capacitors=exact_capacitors(), ota1=pm.Ota(1000.0), ota2=pm.Ota(1000.0), parasitic1=0.1e-12)
    assert leaky.gain_db(10.0) < ideal.gain_db(10.0) - 0.005
    assert leaky.gain_db(10.0) > ideal.gain_db(10.0) - 0.1


def test_settling_error():
    assert pm.settling_error(0.0, 5e-9, 2e-9) == pytest.approx(1.0, rel=1e-6, abs=0)
    assert pm.settling_error(0.0, 5e-9, 5e-9) == pytest.approx(1.0, rel=1e-6, abs=0)
    assert pm.settling_error(10e-9, 5e-9, 0.0) == pytest.approx(math.exp(-2), rel=1e-6, abs=0)
    slow_first = pm.settling_error(50e-9, 6e-9, 2e-9)
    slow_second = pm.settling_error(50e-9, 2e-9, 6e-9)
    assert slow_first == pytest.approx(slow_second, rel=1e-6, abs=0)
    assert math.exp(-50 / 6) < slow_first < 2 * math.exp(-50 / 6)


def test_noise_gain_is_impulse_energy():
    model = pm.Model(capacitors=exact_capacitors(), ota1=pm.Ota(1000.0))
    k = model.coefficients()
    v1 = vout = 0.0
    energy = 0.0
    for n in range(4000):
        charge = 1.0 if n == 0 else 0.0
        vout = vout + (vout * (k["hold2"] - k["transfer2"]) + k["k5"] * v1) / k["transfer2"]
        v1 = v1 + (v1 * (k["hold1"] - k["transfer1"]) - k["k4"] * vout + charge) / k["transfer1"]
        energy += vout ** 2
    assert model.noise_gain("q1") == pytest.approx(energy, rel=1e-3, abs=0)


def test_ktc_scales_with_temperature():
    model = pm.Model(capacitors=exact_capacitors())
    cold, hot = model.ktc_variance(-40.0), model.ktc_variance(85.0)
    assert hot / cold == pytest.approx((85 + 273.15) / (-40 + 273.15), rel=1e-6, abs=0)
    assert 80e-6 < math.sqrt(model.ktc_variance(27.0)) < 110e-6


def test_mismatch_draw_is_small_and_seeded():
    cmim = pm.cmim_model()
    units = pm.read_units([netlist()], cmim)
    first = pm.with_mismatch(units, 0.01, np.random.default_rng(3))
    second = pm.with_mismatch(units, 0.01, np.random.default_rng(3))
    assert first == second
    assert abs(first.imbalance("ca")) < 1e-3 * first.ca[0]
    assert first.imbalance("ca") != 0


#------------------------------------------------------------------------------
# Bad input
#------------------------------------------------------------------------------
def test_spice_numbers():
    assert pm.spice_number("18.2u") == pytest.approx(18.2e-6, rel=1e-6, abs=0)
    assert pm.spice_number("1meg") == pytest.approx(1e6, rel=1e-6, abs=0)
    assert pm.spice_number("2.5e-6") == pytest.approx(2.5e-6, rel=1e-6, abs=0)
    assert pm.spice_number("0.5pF") == pytest.approx(0.5e-12, rel=1e-6, abs=0)
    for text in ("{wunit}", "abc", ""):
        with pytest.raises(ModelError):
            pm.spice_number(text)


def test_missing_cell_fails():
    first = INTEGRATOR1.format(ca=units("XCA", 9, "18.2u", "S{side} OUT{side}"))
    with pytest.raises(ModelError):
        pm.read_capacitors([first])


def test_missing_side_fails():
    text = netlist().replace("XK2N SN INP cap_cmim w=3.67u l=3.67u", "")
    with pytest.raises(ModelError):
        pm.read_capacitors([text])


def renumbered(text):
    """TEXT with every instance renamed X0, X1 ... in reverse order, as an extraction leaves it."""
    lines, count = [], 0
    for line in reversed(text.splitlines()):
        if line.startswith("X"):
            line = f"X{count} " + line.split(" ", 1)[1]
            count += 1
        lines.append(line)
    return "\n".join(reversed(lines))


def test_renumbered_netlist_gives_the_same_capacitors():
    cmim = pm.cmim_model()
    plain = pm.read_capacitors([netlist()], cmim)
    # inner nets in lower case and wiring capacitors beside the units, as Magic writes them
    extracted = renumbered(netlist()).replace(" BP ", " bp ").replace(" A1N ", " a1n ")
    extracted = extracted.replace(".ends phalf_integrator1", "Cw0 SP VSS 1.2e-15\nCw1 bp a1n 3e-16\n.ends phalf_integrator1")
    assert "XCAP1" not in extracted and "X0 " in extracted and " bp " in extracted
    assert pm.read_capacitors([extracted], cmim) == plain


def test_nets_in_either_order_and_dummies():
    cmim = pm.cmim_model()
    plain = pm.read_capacitors([netlist()], cmim)
    flipped = netlist().replace("XK4N BN A4N", "XK4N A4N BN")
    dummy = netlist().replace("XK4P BP A4P cap_cmim w=18.2u l=18.2u",
                              "XK4P BP A4P cap_cmim w=18.2u l=18.2u\nXD1 VSS VSS cap_cmim w=18.2u l=18.2u")
    assert pm.read_capacitors([flipped], cmim) == plain
    assert pm.read_capacitors([dummy], cmim) == plain


def test_unit_on_wrong_nets_fails():
    # one C_A unit joined to K1's nets, as a wrongly wired array would be
    moved = netlist().replace("XCAP9 SP OUTP", "XCAP9 BP A1P")
    capacitors = pm.read_capacitors([moved], pm.cmim_model())
    assert capacitors.k1[0] == pytest.approx(2 * capacitors.k1[1], rel=1e-6, abs=0)
    assert capacitors.ca[0] == pytest.approx(capacitors.ca[1] * 8 / 9, rel=1e-6, abs=0)
    stray = netlist().replace("XCAP9 SP OUTP", "XCAP9 SP OUTN")
    with pytest.raises(ModelError):
        pm.read_capacitors([stray])
    three = netlist().replace("XCAP9 SP OUTP", "XCAP9 SP OUTP VSS")
    with pytest.raises(ModelError):
        pm.read_capacitors([three])


def test_unknown_corner_fails():
    with pytest.raises(ModelError):
        pm.cmim_model("cap_odd")
    with pytest.raises(ModelError):
        pm.corner_of_header(".lib x/cornerMOSlv.lib mos_tt\n")
    assert pm.corner_of_header(".lib /k/cornerCAP.lib cap_wcs\n.temp -40\n") == ("cap_wcs", -40.0)
