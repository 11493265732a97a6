#------------------------------------------------------------------------------
# test_measure.py  tests of the sampled bench measurements
#------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from model.measure import MeasureError  # noqa: E402

#------------------------------------------------------------------------------
# Synthetic record
#------------------------------------------------------------------------------
# One 125 ns clock period as breakpoints. p2 rises from 63.5 to 63.8 ns and
# falls from 124.0 to 124.3 ns, so its 50 % fall is at 124.15 ns and the
# sample 1 ns earlier at 123.15 ns.
PERIOD   = 125e-9
TEMPLATE = np.array([0, 10, 20, 30, 40, 50, 60, 62.65, 63.5, 63.8, 80, 100, 120, 123.15, 124, 124.3]) * 1e-9
P2_TIMES = np.array([0, 63.5, 63.8, 124.0, 124.3, 125]) * 1e-9
P2_LEVEL = np.array([0, 0, 1.2, 1.2, 0, 0])
SAMPLE   = 123.15e-9


def record(held, duration=30e-6, **continuous):
    """Columns of a clocked record: outd holds HELD at the sample instant through p2, and is wrong in p1."""
    periods = int(round(duration / PERIOD))
    start = np.repeat(np.arange(periods) * PERIOD, len(TEMPLATE))
    phase = np.tile(TEMPLATE, periods)
    time = start + phase
    high = (phase >= 63.8e-9) & (phase <= 124.0e-9)
    columns = {
        "time": time,
        "p2":   np.interp(phase, P2_TIMES, P2_LEVEL),
        "outd": np.where(high, held(start + SAMPLE), -0.5 * held(time)),
    }
    for name, function in continuous.items():
        columns[name] = function(time)
    return columns


def write(path, columns):
    names = list(columns)
    lines = [" ".join(f"{name:<16}" for name in names)]
    for row in zip(*(columns[name] for name in names)):
        lines.append(" ".join(f"{value: .8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def sine(amplitude, frequency, phase=0.0, offset=0.0):
    return lambda time: offset + amplitude * np.sin(2 * np.pi * frequency * time + phase)


def response_record():
    source = lambda t: sine(0.1, 50e3, 0.0)(t) + sine(0.1, 200e3, 0.3)(t)
    output = lambda t: sine(0.098, 50e3, -0.2)(t) + sine(0.1 / np.sqrt(2), 200e3, -1.0)(t)
    return record(output, ind=source)


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------
def test_samples_one_ns_before_falling_edge():
    wave = record(sine(0.1, 50e3))
    instants = measure.sample_times(wave["time"], wave["p2"], 8e-6, 28e-6)
    expected = np.arange(64, 224) * PERIOD + SAMPLE
    assert len(instants) == 160
    assert np.max(np.abs(instants - expected)) < 1e-12


def test_response_gains():
    results = dict(measure.figures("response", response_record(), [50e3, 200e3], 8e-6, 28e-6))
    assert results["gain_50k_db"] == pytest.approx(20 * np.log10(0.98), abs=0.005)
    assert results["gain_200k_db"] == pytest.approx(-3.0103, abs=0.005)


def test_rising_edge_would_read_wrong_gain():
    wave = response_record()
    wave["p2"] = 1.2 - wave["p2"]
    results = dict(measure.figures("response", wave, [50e3, 200e3], 8e-6, 28e-6))
    assert results["gain_50k_db"] < -5


def test_thd_of_low_harmonics():
    held = lambda t: sine(0.3, 100e3)(t) + sine(3e-4, 200e3, 0.5)(t) + sine(1e-3, 300e3, 1.0)(t)
    wave = record(held, v1d=sine(0.3, 100e3, 0.0, 0.1))
    results = dict(measure.figures("thd", wave, [100e3], 8e-6, 28e-6))
    expected = 20 * np.log10(np.hypot(3e-4, 1e-3) / 0.3)
    assert results["thd_dbc"] == pytest.approx(expected, abs=0.05)
    assert results["v1_peak_vppd"] == pytest.approx(0.6, abs=1e-3)


def test_thd_folds_harmonic_above_half_rate():
    # harmonic 6 of 700 kHz is 4.2 MHz and reads at 3.8 MHz after sampling
    held = lambda t: sine(0.3, 700e3)(t) + sine(3e-3, 4.2e6, 0.7)(t)
    wave = record(held, v1d=sine(0.3, 700e3))
    results = dict(measure.figures("thd", wave, [700e3], 8e-6, 28e-6))
    assert results["thd_dbc"] == pytest.approx(-40.0, abs=0.05)


def psrr_record(held):
    return record(held, vdd=sine(0.02, 300e3, 0.0, 1.2), outcm=lambda time: 0.6 + 0 * time)


def test_psrr_sign_and_size():
    results = dict(measure.figures("psrr", psrr_record(sine(20e-6, 300e3, 0.4)), [300e3], 5e-6, 15e-6))
    assert results["psrr_db"] == pytest.approx(60.0, abs=0.01)
    doubled = dict(measure.figures("psrr", psrr_record(sine(40e-6, 300e3, 0.4)), [300e3], 5e-6, 15e-6))
    assert doubled["psrr_db"] == pytest.approx(60.0 - 6.02, abs=0.01)
    louder = dict(measure.figures("psrr", psrr_record(sine(0.04, 300e3, 0.4)), [300e3], 5e-6, 15e-6))
    assert louder["psrr_db"] == pytest.approx(-6.02, abs=0.01)


def settling(time):
    """Offset settling after start-up: a slow quadratic and the filter's own ringing."""
    pole = measure.natural_pole()
    elapsed = time - 2e-6
    ringing = 1e-3 * np.exp(pole.real * elapsed) * np.cos(pole.imag * elapsed + 0.3)
    return 1e-3 - 5e-5 * (time / 1e-6) + 2e-6 * (time / 1e-6) ** 2 + ringing


def test_natural_pole_is_the_butterworth_pair():
    pole = measure.natural_pole()
    assert abs(pole) / (2 * np.pi) == pytest.approx(200e3, rel=0.01, abs=0)
    assert pole.real == pytest.approx(-pole.imag, rel=0.01, abs=0)
    assert pole.imag > 0


def test_psrr_fit_takes_out_drift():
    held = lambda time: sine(20e-6, 300e3, 0.4)(time) + settling(time)
    results = dict(measure.figures("psrr", psrr_record(held), [300e3], 4e-6, 14e-6))
    assert results["psrr_db"] == pytest.approx(60.0, abs=0.05)

    # without the filter's ringing in the fit the drift leaks in
    wave = psrr_record(held)
    instants = measure.sample_times(wave["time"], wave["p2"], 4e-6, 14e-6)
    polynomial = measure.fitted_tone(instants, held(instants), 300e3, "outd")
    assert abs(20 * np.log10(polynomial / 20e-6)) > 1.0


def test_psrr_fit_of_drift_alone_is_small():
    wave = psrr_record(settling)
    instants = measure.sample_times(wave["time"], wave["p2"], 4e-6, 14e-6)
    residual = measure.fitted_tone(instants, settling(instants), 300e3, "outd", pole=measure.natural_pole())
    assert residual < 0.02e-6


def test_psrr_offset_and_common_mode():
    held = lambda time: sine(20e-6, 300e3)(time) - 1.5e-3
    wave = record(held, vdd=sine(0.02, 300e3, 0.0, 1.2), outcm=lambda time: 0.58 + 0 * time)
    results = dict(measure.figures("psrr", wave, [300e3], 4e-6, 14e-6))
    assert results["offset_mv"] == pytest.approx(-1.5, abs=0.01)
    assert results["out_cm_v"] == pytest.approx(0.58, abs=1e-6)


def test_tone_fit_needs_a_period():
    instants = np.arange(20) * 125e-9
    with pytest.raises(MeasureError):
        measure.fitted_tone(instants, np.sin(2 * np.pi * 300e3 * instants), 300e3, "outd")
    with pytest.raises(MeasureError):
        measure.fitted_tone(instants[:8], np.zeros(8), 3e6, "outd")


@pytest.mark.parametrize("values", [[0.1, 0.5, -0.2, 0.0], [0.0, -0.2, 0.5, 0.1]])
def test_peak_to_peak_either_order(values):
    assert measure.peak_to_peak(np.array(values)) == pytest.approx(0.7, rel=1e-6, abs=0)


def test_harmonic_on_shared_bin_is_refused():
    with pytest.raises(MeasureError):
        measure.harmonics(1e6, 8e6, 8e-6, 28e-6)


#------------------------------------------------------------------------------
# Bad windows
#------------------------------------------------------------------------------
@pytest.mark.parametrize("start, stop", [
    (8e-6, 27e-6),        # 0.95 periods of 50 kHz
    (8e-6, 28.06e-6),     # not whole clock periods
    (8e-6, 9e-6),         # too few samples
    (8e-6, 40e-6),        # beyond the record
])
def test_bad_window_fails(start, stop):
    with pytest.raises(MeasureError):
        measure.figures("response", response_record(), [50e3, 200e3], start, stop)


def test_idle_clock_fails():
    wave = response_record()
    wave["p2"] = np.full_like(wave["p2"], 1.2)
    with pytest.raises(MeasureError):
        measure.figures("response", wave, [50e3, 200e3], 8e-6, 28e-6)


def test_missing_tone_fails():
    wave = record(lambda t: np.zeros_like(t), ind=sine(0.1, 50e3))
    with pytest.raises(MeasureError):
        measure.figures("response", wave, [50e3], 8e-6, 28e-6)


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------
def run(kind, folder, *options):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "model.measure", kind, *options], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_command_line_prints_figures(tmp_path):
    write(tmp_path / "wave.txt", response_record())
    result = run("response", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(lines) == {"gain_50k_db", "gain_200k_db"}
    assert float(lines["gain_200k_db"]) == pytest.approx(-3.0103, abs=0.005)


def test_command_line_psrr_window_option(tmp_path):
    wave = record(sine(20e-6, 250e3), vdd=sine(0.02, 250e3, 0.0, 1.2), outcm=lambda time: 0.6 + 0 * time)
    write(tmp_path / "wave.txt", wave)
    assert run("psrr", tmp_path, "--tone", "250e3").returncode != 0
    result = run("psrr", tmp_path, "--tone", "250e3", "--window", "8e-6", "28e-6")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "psrr_db = 60.0000"


def garble(text, how):
    lines = text.splitlines()
    if how == "missing column":
        return text.replace("ind", "inx", 1)
    if how == "not a number":
        lines[500] = lines[500].replace("e", "x", 1)
    if how == "nan":
        fields = lines[500].split()
        lines[500] = " ".join(fields[:-1] + ["nan"])
    if how == "short line":
        lines[500] = " ".join(lines[500].split()[:-1])
    if how == "time backwards":
        lines[500], lines[501] = lines[501], lines[500]
    if how == "header only":
        lines = lines[:1]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("how", ["missing column", "not a number", "nan", "short line",
                                 "time backwards", "header only"])
def test_garbled_file_fails(tmp_path, how):
    write(tmp_path / "good.txt", response_record())
    (tmp_path / "wave.txt").write_text(garble((tmp_path / "good.txt").read_text(), how))
    result = run("response", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run("thd", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
