#------------------------------------------------------------------------------
# test_powerdown.py  tests of the power-down bench figures
#------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import powerdown  # noqa: E402
from model.measure import MeasureError  # noqa: E402

#------------------------------------------------------------------------------
# Synthetic record
#------------------------------------------------------------------------------
# 1 ns steps. While PD is low, P1 is high for the first half of every 125 ns
# period and P2 for the second, each delayed phase 1 ns later. The output is a
# 100 kHz sine. PD rises 30 ns into a P1 at 20.03 us and falls at 40.13 us;
# the output sits at zero while PD is high and then returns to the sine with
# an error that decays with TAU.
PERIOD = 125e-9
RISE   = 20.03e-6
FALL   = 40.13e-6
STOP   = 52e-6
VDD    = 1.2


def phase(time, second_half):
    down = (time >= RISE) & (time < FALL)
    return np.where(((time % PERIOD >= PERIOD / 2) == second_half) & ~down, VDD, 0.0)


def record(tau=1e-6, error=0.2, stop=STOP, phases_off=True):
    time = np.arange(0, stop, 1e-9)
    down = (time >= RISE) & (time < FALL)
    sine = 0.15 * np.sin(2 * np.pi * 100e3 * time)
    after = time >= FALL
    outd = np.where(down, 0.0, sine)
    outd[after] += error * np.exp(-(time[after] - FALL) / tau)
    p1, p2 = phase(time, False), phase(time, True)
    p1d, p2d = phase(time - 1e-9, False), phase(time - 1e-9, True)
    p2b = VDD - p2 if phases_off else np.full_like(time, VDD / 2)
    return {
        "time": time, "vdd": np.full_like(time, VDD), "pd": np.where(down, VDD, 0.0),
        "supply": np.where(down, 0.4e-6, 1.1e-3), "outd": outd,
        "outcm": np.full_like(time, VDD / 2 + 0.004),
        "p1": p1, "p1d": p1d, "p2": p2, "p2d": p2d,
        "p1b": VDD - p1, "p1db": VDD - p1d, "p2b": p2b, "p2db": VDD - p2d,
    }


def figures(wave):
    return dict(powerdown.figures(wave))


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------
def test_current_and_common_mode():
    found = figures(record())
    assert found["pd_current_ua"] == pytest.approx(0.4, rel=1e-3)
    assert found["cm_error_mv"] == pytest.approx(4.0, rel=1e-3)
    assert found["pd_phase_off_v"] == pytest.approx(0.0, abs=1e-9)
    assert found["pd_entry_advance_ns"] == pytest.approx(1.0, abs=0.01)


def test_wake_up_from_the_decay():
    # 0.2 V decaying with 1 us falls under 6 mV after ln(0.2 / 0.006) us
    found = figures(record())
    expected = np.log(0.2 / 0.006) * 1e6 * 1e-6
    assert found["wake_us"] == pytest.approx(expected, abs=0.13)
    assert found["wake_first_error_mv"] > 6


def test_output_already_settled():
    found = figures(record(error=0.001))
    assert found["wake_us"] < 0.13


def test_a_phase_left_on_reads_its_level():
    assert figures(record(phases_off=False))["pd_phase_off_v"] == pytest.approx(VDD / 2)


def test_output_still_away_at_the_end_fails():
    with pytest.raises(MeasureError, match="still"):
        powerdown.figures(record(tau=20e-6))


def test_current_read_needs_twenty_microseconds():
    wave = record()
    wave["pd"] = np.where((wave["time"] >= RISE) & (wave["time"] < RISE + 10e-6), VDD, 0.0)
    with pytest.raises(MeasureError, match="before the current is read"):
        powerdown.figures(wave)


def test_pd_must_rise_and_fall_once():
    wave = record()
    wave["pd"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError, match="rise once"):
        powerdown.figures(wave)


def test_pd_between_phases_fails():
    wave = record()
    wave["p1"][np.abs(wave["time"] - RISE) < 40e-9] = 0.0
    with pytest.raises(MeasureError, match="neither"):
        powerdown.figures(wave)


def test_reference_period_must_be_clocked():
    wave = record()
    wave["p2"][(wave["time"] > RISE - 10e-6) & (wave["time"] < RISE)] = 0.0
    with pytest.raises(MeasureError, match="reference period"):
        powerdown.figures(wave)
