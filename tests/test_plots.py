#------------------------------------------------------------------------------
# test_plots.py  tests of the datasheet plot inputs and spectrum
#------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import phalf_model as pm  # noqa: E402
from model import plots  # noqa: E402

PERIOD = 125e-9

#------------------------------------------------------------------------------
# Synthetic run folder
#------------------------------------------------------------------------------
VALUES = """row,where,value,unit,netlist
gain_50k,tt,-0.0266,dB,schematic
gain_50k,ss_cold,-0.0156,dB,schematic
gain_50k,ff_hot,-0.0347,dB,schematic
gain_200k,tt,-3.0636,dB,schematic
gain_200k,ss_cold,-3.0661,dB,schematic
gain_200k,ff_hot,-3.0705,dB,schematic
thd_100k,tt,-90.0,dBc,schematic
thd_100k,ss_cold,-70.0,dBc,schematic
thd_100k,ff_hot,-85.0,dBc,schematic
"""


def table(path, header, rows):
    lines = [header] + [" ".join(f"{number: .8e}" for number in row) for row in rows]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def thd_wave(path, third):
    """30 us of p2 at 8 MHz and a 100 kHz output with a third harmonic of relative size THIRD."""
    breakpoints = np.array([0, 62.4, 62.6, 123.5, 124.4, 124.6]) * 1e-9
    levels = np.array([0, 0, 1.2, 1.2, 1.2, 0])
    periods = int(round(30e-6 / PERIOD))
    time = (np.arange(periods)[:, None] * PERIOD + breakpoints).ravel()
    phase = 2 * np.pi * 100e3 * time
    output = 0.3 * (np.sin(phase) + third * np.sin(3 * phase))
    table(path, "time p2 outd v1d", zip(time, np.tile(levels, periods), output, 0.5 * output))


@pytest.fixture
def run(tmp_path):
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(VALUES)

    frequency = np.logspace(3, np.log10(4e6), 61)
    response = pm.butterworth(frequency)
    for corner in plots.CORNERS:
        table(spec / "model" / corner / "model_response.txt", "frequency_hz gain_db phase_deg",
              zip(frequency, 20 * np.log10(np.abs(response)), np.degrees(np.angle(response))))

    thd_wave(spec / "thd" / "ss_cold" / "wave.txt", 3e-4)
    thd_wave(spec / "thd" / "tt" / "wave.txt", 3e-5)

    frequency = np.logspace(3, 11, 81)
    for stem, *_ in plots.NOISE_CURVES:
        table(spec / "noise" / "tt" / "noise" / f"{stem}_spectrum.txt", "frequency onoise_spectrum",
              zip(frequency, 1e-8 / np.sqrt(frequency / 1e3) + 1e-9))
    return tmp_path / "run"


def run_plots(run, output):
    return subprocess.run([sys.executable, "-m", "model.plots", str(run), str(output)],
                          cwd=ROOT, capture_output=True, text=True)


#------------------------------------------------------------------------------
# Inputs
#------------------------------------------------------------------------------
def test_complete_run_loads(run):
    data = plots.load(run)
    assert list(data["thd"]) == ["ss_cold", "tt"]
    assert data["thd"]["ss_cold"]["thd"] > data["thd"]["tt"]["thd"]
    assert len(data["noise"]) == 4


@pytest.mark.parametrize("missing", ["spec/values.csv",
                                     "spec/model/tt/model_response.txt",
                                     "spec/thd/ss_cold/wave.txt",
                                     "spec/noise/tt/noise/ota2_p2_spectrum.txt"])
def test_missing_input_stops(run, tmp_path, missing):
    (run / missing).unlink()
    result = run_plots(run, tmp_path / "out")
    assert result.returncode == 1
    assert str(run / missing) in result.stderr
    assert not (tmp_path / "out").exists()


def test_garbled_spectrum_stops(run, tmp_path):
    path = run / "spec" / "noise" / "tt" / "noise" / "ota1_p1_spectrum.txt"
    lines = path.read_text().splitlines()
    lines[5] = " 1.00000000e+04  3.4e-07e"
    path.write_text("\n".join(lines) + "\n")
    result = run_plots(run, tmp_path / "out")
    assert result.returncode == 1
    assert f"{path} line 6: not a number" in result.stderr


#------------------------------------------------------------------------------
# Spectrum
#------------------------------------------------------------------------------
START, STOP, RATE = 8e-6, 28e-6, 8e6
INSTANTS = START + np.arange(160) / RATE


def test_two_tone_spectrum():
    phase = 2 * np.pi * 100e3 * INSTANTS
    values = 0.25 * np.sin(phase + 0.3) + 0.0025 * np.sin(3 * phase + 1.1)
    frequencies, levels = plots.spectrum(INSTANTS, values, 100e3, RATE, START, STOP)

    assert len(frequencies) == 80
    assert frequencies[0] == pytest.approx(50e3, rel=1e-6, abs=0) and frequencies[-1] == pytest.approx(4e6, rel=1e-6, abs=0)
    assert levels[1] == pytest.approx(0.0, abs=1e-9)
    assert levels[5] == pytest.approx(-40.0, abs=1e-6)
    assert np.all(np.delete(levels, [1, 5]) < -200)


def test_half_rate_bin_is_not_doubled():
    values = 0.25 * np.sin(2 * np.pi * 100e3 * INSTANTS) + 0.0025 * (-1.0) ** np.arange(160)
    frequencies, levels = plots.spectrum(INSTANTS, values, 100e3, RATE, START, STOP)
    assert frequencies[-1] == pytest.approx(4e6, rel=1e-6, abs=0)
    assert levels[-1] == pytest.approx(-40.0, abs=1e-6)
