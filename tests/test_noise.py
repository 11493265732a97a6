#------------------------------------------------------------------------------
# test_noise.py  tests of the noise estimate
#------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import noise  # noqa: E402
from model import phalf_model as pm  # noqa: E402
from model import runner  # noqa: E402
from model.runner import SimulationError  # noqa: E402

KT = pm.BOLTZMANN * (27 + 273.15)


#------------------------------------------------------------------------------
# RC network with a known kT/C
#------------------------------------------------------------------------------
def test_rc_network_gives_ktc(tmp_path, header):
    body = f"""RC network, kit rppd and cap_cmim
.include {header}
VIN in  0   dc 0.3 ac 1
XR1 in  out 0 rppd w=0.5u l=10u b=0
XC1 out 0   cap_cmim w=18.2u l=18.2u
"""
    frequency, density, total = noise.noise_spectrum(body, "out", "vin", tmp_path, "rc")
    variance = noise.integrated_variance(frequency, density ** 2)
    capacitance = pm.cmim_model("cap_typ", 27.0).value(18.2, 18.2)
    assert variance == pytest.approx(KT / capacitance, rel=0.03, abs=0)
    assert total ** 2 == pytest.approx(KT / capacitance, rel=0.03, abs=0)
    assert 3e-9 < np.interp(1e6, frequency, density) < 30e-9          # a few kOhm of rppd makes noise


def test_mos_makes_noise(tmp_path, header):
    body = f"""NMOS drain noise
.include {header}
VDD vdd 0   1.2
VG  g   0   dc 0.6 ac 1
RD  vdd d   10k noisy=0
XM1 d   g   0 0 sg13_lv_nmos w=2u l=0.13u ng=1
CD  d   0   1p
"""
    frequency, density, _ = noise.noise_spectrum(body, "d", "vg", tmp_path, "mos")
    assert np.interp(1e6, frequency, density) > 5e-9
    assert noise.flicker_coefficient(frequency, density) > 0


#------------------------------------------------------------------------------
# Integral of a peaked spectrum
#------------------------------------------------------------------------------
# W (1 + f^2/z^2) / ((1 + f^2/a^2)(1 + f^2/b^2)) rises above W from z on and
# falls past a and b, as an OTA's closed-loop spectrum does. Its integral from
# 0 to infinity is W (pi/2) a b / (a + b) (1 + a b / z^2).
SWEEP = np.logspace(3, 11, 321)
WHITE, ZERO, POLE_A, POLE_B = (8.4e-9) ** 2, 20e6, 30e6, 300e6


def peaked(frequency):
    f = np.asarray(frequency, dtype=float)
    return WHITE * (1 + (f / ZERO) ** 2) / ((1 + (f / POLE_A) ** 2) * (1 + (f / POLE_B) ** 2))


def peaked_integral():
    return WHITE * math.pi / 2 * POLE_A * POLE_B / (POLE_A + POLE_B) * (1 + POLE_A * POLE_B / ZERO ** 2)


def single_pole_estimate(frequency, power):
    """Level at 2 MHz times (pi/2) times the frequency where it falls to half."""
    level = np.interp(2e6, frequency, power)
    return level * math.pi / 2 * frequency[np.nonzero((frequency > 2e6) & (power < level / 2))[0][0]]


def test_peaked_spectrum_is_integrated_whole():
    variance = noise.integrated_variance(SWEEP, peaked(SWEEP))
    assert variance == pytest.approx(peaked_integral(), rel=0.01, abs=0)
    assert not 0.95 < single_pole_estimate(SWEEP, peaked(SWEEP)) / peaked_integral() < 1.05
    assert not 0.75 < noise.integrated_variance(SWEEP, 2 * peaked(SWEEP)) / peaked_integral() < 1.5


def shaped(gate, flicker):
    """Gate-current, flicker and white noise, all shaped by the loop as the white noise is."""
    return (gate / SWEEP ** 2 + flicker / SWEEP + WHITE) * peaked(SWEEP) / WHITE


def test_flicker_and_gate_terms_are_taken_off():
    gate, flicker = 1e-7, 2e-11
    variance, removed = noise.wideband_variance(SWEEP, np.sqrt(shaped(gate, flicker)))
    assert variance == pytest.approx(peaked_integral(), rel=0.01, abs=0)
    expected = noise.band_integral(SWEEP, (gate / SWEEP ** 2 + flicker / SWEEP) * peaked(SWEEP) / WHITE)
    assert removed == pytest.approx(expected, rel=0.01, abs=0)


def test_flicker_far_above_the_loop_is_not_taken_off_twice():
    # Flicker that the loop has shaped falls below its own K/f above the peak,
    # where taking K/f off would leave a negative density.
    power = shaped(0.0, 5e-10)
    assert np.any(5e-10 / SWEEP > power)
    wideband, removed = noise.wideband_power(SWEEP, np.sqrt(power))
    assert np.all(wideband > 0) and np.all(removed >= 0)
    assert wideband + removed == pytest.approx(power, rel=1e-9, abs=0)


def test_part_is_checked_against_the_total():
    power = shaped(1e-7, 2e-11)
    total = math.sqrt(noise.band_integral(SWEEP, power))
    part = noise.spectrum_part(SWEEP, np.sqrt(power), total)
    assert part["variance"] + part["flicker_removed"] + part["gate_removed"] == pytest.approx(total ** 2, rel=1e-6, abs=0)
    assert part["flicker_removed"] == pytest.approx(noise.band_integral(SWEEP, 2e-11 / SWEEP * peaked(SWEEP) / WHITE),
                                                    rel=0.01, abs=0)
    assert part["flicker"] == pytest.approx(2e-11, rel=0.01, abs=0)
    assert part["density"] == pytest.approx(math.sqrt(peaked([2e6])[0]), rel=0.01, abs=0)
    assert 60e6 < part["peak_frequency"] < 100e6
    assert part["peak_density"] > 1.3 * part["density"]
    with pytest.raises(SimulationError):
        noise.spectrum_part(SWEEP, np.sqrt(power), 1.1 * total)
    with pytest.raises(SimulationError):
        noise.spectrum_part(SWEEP, np.sqrt(power), 0.9 * total)


def test_spectrum_cut_off_before_it_falls_fails():
    short = SWEEP[SWEEP <= 100e6]
    with pytest.raises(SimulationError):
        noise.integrated_variance(short, peaked(short))
    with pytest.raises(SimulationError):
        noise.wideband_variance(short, np.sqrt(2e-11 / short + peaked(short)))


def test_flat_spectrum_fails():
    with pytest.raises(SimulationError):
        noise.integrated_variance(SWEEP, np.full_like(SWEEP, 1e-18))


def test_garbled_sweep_fails():
    with pytest.raises(SimulationError):
        noise.integrated_variance(SWEEP[::-1], peaked(SWEEP[::-1]))
    with pytest.raises(SimulationError):
        noise.integrated_variance(SWEEP, peaked(SWEEP)[:-1])
    broken = peaked(SWEEP)
    broken[50] = np.nan
    with pytest.raises(SimulationError):
        noise.integrated_variance(SWEEP, broken)
    with pytest.raises(SimulationError):
        noise.integrated_variance(SWEEP, np.zeros_like(SWEEP))


#------------------------------------------------------------------------------
# Failed runs
#------------------------------------------------------------------------------
def test_broken_deck_fails(tmp_path, header):
    body = f"broken\n.include {header}\nVIN in 0 dc 0 ac 1\nXR1 in out 0 rppd_missing w=1u l=1u\n"
    with pytest.raises(SimulationError):
        noise.noise_spectrum(body, "out", "vin", tmp_path, "broken")


def test_missing_print_fails():
    with pytest.raises(SimulationError):
        runner.printed("onoise_total = 1e-5\n", ["onoise_total", "other"])
    with pytest.raises(SimulationError):
        runner.printed("onoise_total = nan\n", ["onoise_total"])


def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text("frequency onoise_spectrum\n1e3 1e-9\n2e3 x\n")
    with pytest.raises(SimulationError):
        runner.read_columns(path, 2)


#------------------------------------------------------------------------------
# Flicker noise in the band
#------------------------------------------------------------------------------
def test_flicker_of_pure_one_over_f():
    coefficient = 4e-11
    variance = noise.flicker_variance(coefficient, np.ones_like, (10.0, 4e6))
    assert variance == pytest.approx(coefficient * math.log(4e5), rel=1e-4, abs=0)


def test_flicker_through_high_pass():
    # |H|^2 = f^2 / (f^2 + f0^2) integrates against K/f to K/2 ln((f2^2 + f0^2) / (f1^2 + f0^2))
    coefficient, corner = 4e-11, 200e3
    variance = noise.flicker_variance(coefficient, lambda f: f ** 2 / (f ** 2 + corner ** 2), (10.0, 4e6))
    expected = coefficient / 2 * math.log((4e6 ** 2 + corner ** 2) / (10.0 ** 2 + corner ** 2))
    assert variance == pytest.approx(expected, rel=1e-3, abs=0)
    assert not 0.75 * expected < noise.flicker_variance(2 * coefficient, lambda f: f ** 2 / (f ** 2 + corner ** 2),
                                                          (10.0, 4e6)) < 1.5 * expected


def test_flicker_band_starts_at_10_hz():
    assert noise.BAND == (10.0, 4e6)
    full = noise.flicker_variance(1e-11, np.ones_like)
    assert full / noise.flicker_variance(1e-11, np.ones_like, (1e3, 4e6)) == pytest.approx(math.log(4e5) / math.log(4e3), rel=1e-6, abs=0)


def test_flicker_coefficient_is_fitted():
    frequency = np.logspace(3, 11, 321)
    power = 5e-11 / frequency + (12e-9) ** 2 / (1 + (frequency / 100e6) ** 2)
    assert noise.flicker_coefficient(frequency, np.sqrt(power)) == pytest.approx(5e-11, rel=0.01, abs=0)
    assert not 0.75 < noise.flicker_coefficient(frequency, np.sqrt(2 * power)) / 5e-11 < 1.5


def test_flicker_fit_leaves_out_integrated_gate_current():
    frequency = np.logspace(3, 11, 321)
    power = 1e-7 / frequency ** 2 + 3e-11 / frequency + (10e-9) ** 2 / (1 + (frequency / 100e6) ** 2)
    assert noise.flicker_coefficient(frequency, np.sqrt(power)) == pytest.approx(3e-11, rel=0.01, abs=0)


def test_flicker_fit_without_flicker_fails():
    frequency = np.logspace(3, 11, 321)
    with pytest.raises(SimulationError):
        noise.flicker_coefficient(frequency, np.full_like(frequency, 12e-9))


def test_flicker_fit_of_garbled_spectrum_fails():
    frequency = np.logspace(3, 11, 321)
    density = np.sqrt(5e-11 / frequency + (12e-9) ** 2)
    broken = density.copy()
    broken[100] = np.nan
    with pytest.raises(SimulationError):
        noise.flicker_coefficient(frequency, broken)
    with pytest.raises(SimulationError):
        noise.flicker_coefficient(frequency[frequency > 1e6], density[frequency > 1e6])
    bumped = density.copy()
    bumped[(frequency > 50e3) & (frequency < 60e3)] *= 1.5
    with pytest.raises(SimulationError):
        noise.flicker_coefficient(frequency, bumped)


def test_flicker_of_bad_input_fails():
    with pytest.raises(SimulationError):
        noise.flicker_variance(0.0, np.ones_like)
    with pytest.raises(SimulationError):
        noise.flicker_variance(float("nan"), np.ones_like)
    with pytest.raises(SimulationError):
        noise.flicker_variance(1e-11, lambda f: np.full_like(f, np.nan))
    with pytest.raises(SimulationError):
        noise.flicker_variance(1e-11, lambda f: np.ones(3))


def test_flicker_reaches_output_of_model():
    model = pm.Model()
    parts = {key: dict(flicker=1e-11) for key in noise.SOURCES}
    flicker = noise.ota_flicker_variance(model, parts)
    assert all(value > 0 for value in flicker.values())
    # OTA1's input error in its transfer phase reaches the output with a DC gain of (K1 + K4)/K4 = 2,
    # and its output noise is that error over beta_transfer = C_A/(C_A + K1 + K4)
    scale = noise.source_scale(model)[("1", "2")]
    low = math.sqrt(scale) * abs(model.transfer(10.0, q1=1.0)[0])
    assert low == pytest.approx(2.0 * 4.5 / 5.5, rel=0.01, abs=0)
    with pytest.raises(SimulationError):
        noise.ota_flicker_variance(model, {**parts, ("2", "2"): dict(flicker=-1.0)})
    with pytest.raises(SimulationError):
        noise.ota_flicker_variance(model, {key: value for key, value in parts.items() if key != ("1", "1")})
    with pytest.raises(SimulationError):
        noise.ota_flicker_variance(model, {**parts, ("1", "2"): dict(variance=1e-9)})
