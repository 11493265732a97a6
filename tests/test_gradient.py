#------------------------------------------------------------------------------
# test_gradient.py  tests of the capacitor gradient of the model
#------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout import capacitor_array  # noqa: E402
from model import gradient  # noqa: E402
from model import phalf_model as pm  # noqa: E402

# Integrator 1 as first drawn, P rows below the centre line and N rows above
FIRST_DRAWING = """
    D   D    D    D    D    D    D    D    D
    D   CAN  CAN  CAN  K1N  CAN  CAN  CAN  D
    D   CAN  D    D    K4N  CAN  CAN  D    D
    D   CAP  D    D    K4P  CAP  CAP  D    D
    D   CAP  CAP  CAP  K1P  CAP  CAP  CAP  D
    D   D    D    D    D    D    D    D    D
"""


def test_common_centroid_arrays_leave_no_imbalance():
    capacitors = pm.Capacitors()
    for direction in ("x", "y"):
        graded = gradient.graded(capacitors, direction)
        for group in ("ca", "k1", "k4", "cb", "k5", "k6", "k2"):
            assert abs(graded.imbalance(group)) < 1e-6 * capacitors.mean(group)


def test_first_drawing_leaves_two_femtofarads(monkeypatch):
    monkeypatch.setitem(capacitor_array.MAPS, "phalf_integrator1", FIRST_DRAWING)
    capacitors = pm.Capacitors()

    # C_A's P centroid lies 23.3 um below the centre and N's as far above, so
    # 0.1 % per 100 um takes 4.5 pF x 1e-5 / um x 46.7 um = 2.1 fF from P to N
    graded = gradient.graded(capacitors, "y")
    assert graded.imbalance("ca") == pytest.approx(-4.5e-12 * 1e-5 * 140 / 3, rel=1e-6, abs=0)
    assert graded.imbalance("k1") == pytest.approx(-0.5e-12 * 1e-5 * 60, rel=1e-6, abs=0)
    assert graded.imbalance("k4") == pytest.approx(-0.5e-12 * 1e-5 * 20, rel=1e-6, abs=0)
    assert gradient.graded(capacitors, "x").imbalance("ca") == pytest.approx(0, abs=1e-20)

    # Sides add up: the mean moves with the array's centroid only
    assert sum(graded.ca) == pytest.approx(9e-12, rel=1e-9, abs=0)


def test_other_direction_and_sign(monkeypatch):
    flipped = "\n".join(FIRST_DRAWING.strip().splitlines()[::-1])
    monkeypatch.setitem(capacitor_array.MAPS, "phalf_integrator1", flipped)
    graded = gradient.graded(pm.Capacitors(), "y")
    assert graded.imbalance("ca") == pytest.approx(4.5e-12 * 1e-5 * 140 / 3, rel=1e-6, abs=0)


def test_missing_side_fails(monkeypatch):
    monkeypatch.setitem(capacitor_array.MAPS, "phalf_integrator1", FIRST_DRAWING.replace("K4N", "D  "))
    with pytest.raises(pm.ModelError):
        gradient.graded(pm.Capacitors(), "x")


def test_unknown_direction_fails():
    with pytest.raises(KeyError):
        gradient.graded(pm.Capacitors(), "z")


#------------------------------------------------------------------------------
# Gradient on top of the mismatch draws
#------------------------------------------------------------------------------
def draws_setup():
    from model import model_bench, parameters
    text = (ROOT / "spice" / "phalf_integrator1.sp").read_text() + (ROOT / "spice" / "phalf_integrator2.sp").read_text()
    units = pm.read_units([text], pm.cmim_model())
    model = pm.Model(capacitors=pm.read_capacitors([text], pm.cmim_model()))
    coupling = parameters.Coupling(plates={(1, "ca"): 0.02, (1, "k4"): 0.05, (2, "cb"): 0.03}, held={})
    return model_bench, model, units, coupling


def test_common_centroid_gradient_leaves_the_draws_alone():
    model_bench, model, units, coupling = draws_setup()
    plain = model_bench.mismatch_figures(model, units, 0.01, coupling, draws=64, seed=5)
    shaped = model_bench.mismatch_figures(model, units, 0.01, coupling, draws=64, seed=5,
                                          shaped=lambda drawn: gradient.graded(drawn, "y"))
    for name in ("psrr_worst_db", "psrr_worst_of_16_db", "psrr_median_db"):
        assert shaped[name] == pytest.approx(plain[name], rel=1e-6, abs=0)


def test_first_drawing_gradient_lowers_the_rejection(monkeypatch):
    monkeypatch.setitem(capacitor_array.MAPS, "phalf_integrator1", FIRST_DRAWING)
    model_bench, model, units, coupling = draws_setup()
    plain = model_bench.mismatch_figures(model, units, 0.01, coupling, draws=64, seed=5)
    shaped = model_bench.mismatch_figures(model, units, 0.01, coupling, draws=64, seed=5,
                                          shaped=lambda drawn: gradient.graded(drawn, "y"))
    assert shaped["psrr_median_db"] < plain["psrr_median_db"] - 3
