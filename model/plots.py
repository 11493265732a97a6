#------------------------------------------------------------------------------
# plots.py  datasheet plots from a sign-off run
#------------------------------------------------------------------------------
import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

from model.measure import (DEFAULTS, MeasureError, check_whole_periods, clock_rate, harmonics, read_wave,
                           sample, sample_times, thd_dbc, tone)

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
MARKERS = {"tt": "o", "ss_cold": "v", "ff_hot": "^"}

SIZE      = (8, 5)          # inches, at DPI
DPI       = 100
BAND_EDGE = 4e6             # Hz, half the clock

RESPONSE_SPAN = (1e3, 4e6)
ZOOM_SPAN     = (20e3, 400e3)
NOISE_SPAN    = (1e3, 1e9)
GAIN_ROWS     = (("gain_50k", 50e3), ("gain_200k", 200e3))

NOISE_CURVES = (
    ("ota1_p2", "OTA1, P2 (transfer)", "tab:blue", "-"),
    ("ota1_p1", "OTA1, P1 (hold)",     "tab:blue", "--"),
    ("ota2_p1", "OTA2, P1 (transfer)", "tab:red",  "-"),
    ("ota2_p2", "OTA2, P2 (hold)",     "tab:red",  "--"),
)


class PlotError(Exception):
    pass


#------------------------------------------------------------------------------
# Input files
#------------------------------------------------------------------------------
def read_columns(path, names, low, high):
    """Columns NAMES of a whitespace table whose first column, frequency, spans LOW to HIGH."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise PlotError(f"{path}: not a text file")
    if not lines or [name.lower() for name in lines[0]] != names:
        raise PlotError(f"{path}: header is not '{' '.join(names)}'")
    if len(lines) < 3:
        raise PlotError(f"{path}: fewer than two data lines")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise PlotError(f"{path} line {number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PlotError(f"{path} line {number}: not a number")
    data = np.array(rows)
    frequency = data[:, 0]
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: holds nan or inf")
    if np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{path}: frequency does not rise from line to line")

    # Allow 1 % at the ends for the printed digits of a log sweep
    if frequency[0] > 1.01 * low or frequency[-1] < 0.99 * high:
        raise PlotError(f"{path}: spans {frequency[0]:g} to {frequency[-1]:g} Hz, "
                        f"not {low:g} to {high:g} Hz")
    return [data[:, index] for index in range(len(names))]


def read_values(path):
    """Value texts of values.csv, keyed by (row, where)."""
    table = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = {"row", "where", "value"} - set(reader.fieldnames or [])
            if missing:
                raise PlotError(f"{path}: no column {', '.join(sorted(missing))}")
            for record in reader:
                table.setdefault((record["row"], record["where"]), []).append(record["value"])
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    except (UnicodeDecodeError, csv.Error):
        raise PlotError(f"{path}: not a readable CSV file")
    return table


def value(table, path, row, where):
    entries = table.get((row, where), [])
    if len(entries) != 1:
        raise PlotError(f"{path}: {len(entries)} rows '{row}' at {where}, one expected")
    try:
        number = float(entries[0])
    except (TypeError, ValueError):
        raise PlotError(f"{path}: row '{row}' at {where} is '{entries[0]}', not a number")
    if not math.isfinite(number):
        raise PlotError(f"{path}: row '{row}' at {where} is {number}")
    return number


#------------------------------------------------------------------------------
# Output spectrum of the thd bench
#------------------------------------------------------------------------------
def spectrum(instants, values, fundamental, rate, start, stop):
    """DFT bins of VALUES from one bin width to half the sample rate, in dBc of FUNDAMENTAL."""
    check_whole_periods(fundamental, start, stop, rate)
    width = 1.0 / (stop - start)
    frequencies = width * np.arange(1, int(round(rate / 2 / width)) + 1)
    amplitudes = np.array([abs(tone(instants, values, frequency)) for frequency in frequencies])

    # tone() doubles every bin into a one-sided amplitude. The bin at half the
    # sample rate has no image, so it is halved back.
    if abs(frequencies[-1] - rate / 2) < 1e-3 * width:
        amplitudes[-1] /= 2

    carrier = abs(tone(instants, values, fundamental))
    if not carrier > 0:
        raise MeasureError(f"no tone at {fundamental:g} Hz")
    with np.errstate(divide="ignore"):
        return frequencies, 20 * np.log10(amplitudes / carrier)


def thd_record(path):
    (fundamental,), start, stop = DEFAULTS["thd"]
    wave = read_wave(path, ["p2", "outd"])
    try:
        instants = sample_times(wave["time"], wave["p2"], start, stop)
        rate = clock_rate(instants, start, stop)
        output = sample(wave["time"], wave["outd"], instants)
        frequencies, levels = spectrum(instants, output, fundamental, rate, start, stop)
        marks = harmonics(fundamental, rate, start, stop)
        thd = thd_dbc(instants, output, fundamental, rate, start, stop)
    except MeasureError as error:
        raise PlotError(f"{path}: {error}")

    picked = [int(np.argmin(np.abs(frequencies - mark))) for mark in marks]
    return {"frequencies": frequencies, "levels": levels, "fundamental": fundamental,
            "harmonics": (frequencies[picked], levels[picked]), "thd": thd}


#------------------------------------------------------------------------------
# Loading a run
#------------------------------------------------------------------------------
def load(run):
    """Every input of the three plots, read and checked before anything is drawn."""
    spec = Path(run) / "spec"
    table_path = spec / "values.csv"
    table = read_values(table_path)

    # Model curves, the corners other than tt only where the model bench ran
    curves = {}
    for corner in CORNERS:
        path = spec / "model" / corner / "model_response.txt"
        if corner == "tt" or path.exists():
            frequency, gain, _ = read_columns(path, ["frequency_hz", "gain_db", "phase_deg"], *RESPONSE_SPAN)
            curves[corner] = (frequency, gain)
    points = {corner: [(frequency, value(table, table_path, row, corner)) for row, frequency in GAIN_ROWS]
              for corner in CORNERS}

    # Worst corner of the distortion row, and tt beside it
    distortion = {corner: value(table, table_path, "thd_100k", corner) for corner in CORNERS}
    worst = max(distortion, key=distortion.get)
    shown = [worst] if worst == "tt" else [worst, "tt"]
    spectra = {corner: thd_record(spec / "thd" / corner / "wave.txt") for corner in shown}

    noise = []
    for stem, label, colour, style in NOISE_CURVES:
        path = spec / "noise" / "tt" / "noise" / f"{stem}_spectrum.txt"
        frequency, density = read_columns(path, ["frequency", "onoise_spectrum"], *NOISE_SPAN)
        if np.any(density <= 0):
            raise PlotError(f"{path}: density is not positive")
        noise.append((frequency, density, label, colour, style))

    return {"response": (curves, points), "thd": spectra, "noise": noise}


#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------
def new_figure():
    try:
        from matplotlib.figure import Figure
    except ImportError:
        raise PlotError("matplotlib is not installed (pip install -r doc/requirements-plots.txt)")
    return Figure(figsize=SIZE, dpi=DPI, layout="constrained")


def hertz_axis(axis):
    from matplotlib.ticker import EngFormatter
    axis.set_major_formatter(EngFormatter(sep=""))


def draw_response(figure, curves, points):
    axes = figure.add_subplot()
    zoom = axes.inset_axes([0.1, 0.1, 0.42, 0.42])

    for panel in (axes, zoom):
        panel.axhline(-3, color="0.7", linestyle=":", linewidth=0.8, label="-3 dB")
        for corner, (frequency, gain) in curves.items():
            panel.semilogx(frequency, gain, color=COLOURS[corner], linewidth=1.6 if corner == "tt" else 0.7,
                           label=f"Model, {corner}")
        for corner, pairs in points.items():
            frequency, gain = zip(*pairs)
            panel.plot(frequency, gain, linestyle="none", marker=MARKERS[corner], markersize=7,
                       markerfacecolor="none", color=COLOURS[corner], label=f"Transistor level, {corner}")

    lowest = min(np.min(gain) for _, gain in curves.values())
    axes.set_xlim(*RESPONSE_SPAN)
    axes.set_ylim(max(-120, 10 * math.floor(lowest / 10) - 10), 5)
    hertz_axis(axes.xaxis)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.grid(True, which="major", color="0.9")
    axes.legend(loc="upper right", fontsize=8)

    zoom.set_xlim(*ZOOM_SPAN)
    zoom.set_ylim(-13, 1)
    zoom.set_xticks([20e3, 50e3, 100e3, 200e3, 400e3])
    zoom.set_xticks([], minor=True)
    hertz_axis(zoom.xaxis)
    zoom.tick_params(labelsize=8)
    zoom.grid(True, color="0.9")


def draw_spectra(figure, spectra):
    panels = figure.subplots(len(spectra), 1, sharex=True, squeeze=False)[:, 0]
    floor = min(np.min(record["levels"][np.isfinite(record["levels"])]) for record in spectra.values())
    bottom = max(-200, 20 * math.floor((floor - 5) / 20))

    for panel, (corner, record) in zip(panels, spectra.items()):
        frequencies = record["frequencies"] / 1e6
        panel.vlines(frequencies, bottom, record["levels"], color="0.55", linewidth=1,
                     label=f"{corner}, THD {record['thd']:.1f} dBc")
        panel.plot(frequencies, record["levels"], linestyle="none", marker=".", color="0.55")
        harmonic_frequencies, harmonic_levels = record["harmonics"]
        panel.plot(harmonic_frequencies / 1e6, harmonic_levels, linestyle="none", marker="o",
                   markerfacecolor="none", color=COLOURS[corner], label="Harmonics 2 to 9")
        panel.set_ylim(bottom, 10)
        panel.set_ylabel("Output (dBc)")
        panel.grid(True, axis="y", color="0.9")
        panel.legend(loc="upper right", fontsize=8)

    panels[-1].set_xlim(0, BAND_EDGE / 1e6 * 1.02)
    panels[-1].set_xlabel("Frequency (MHz)")


def draw_noise(figure, noise):
    from matplotlib.ticker import FuncFormatter

    axes = figure.add_subplot()
    for frequency, density, label, colour, style in noise:
        shown = frequency <= NOISE_SPAN[1] * 1.01
        axes.loglog(frequency[shown], density[shown] * 1e9, color=colour, linestyle=style, label=label)
    axes.axvline(BAND_EDGE, color="0.5", linestyle=":", linewidth=1, label="4 MHz band edge")

    axes.set_xlim(*NOISE_SPAN)
    hertz_axis(axes.xaxis)
    axes.yaxis.set_major_formatter(FuncFormatter(lambda level, _: f"{level:g}"))
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise density (nV/\u221aHz)")
    axes.grid(True, which="major", color="0.9")
    axes.legend(loc="lower left", fontsize=8)


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------
def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.plots",
                                     description="Datasheet plots of PHALF from a sign-off run.")
    parser.add_argument("run", nargs="?", default="build/signoff/phalf", help="run folder (default %(default)s)")
    parser.add_argument("output", nargs="?", default="doc", help="folder for the PNG files (default %(default)s)")
    options = parser.parse_args(arguments)

    note = f"Written by model/plots.py from {options.run}"
    output = Path(options.output)
    try:
        data = load(options.run)
        drawn = []
        for name, draw, inputs in (("response.png", draw_response, data["response"]),
                                   ("thd_spectrum.png", draw_spectra, (data["thd"],)),
                                   ("noise_density.png", draw_noise, (data["noise"],))):
            figure = new_figure()
            draw(figure, *inputs)
            drawn.append((output / name, figure))
        output.mkdir(parents=True, exist_ok=True)
        for path, figure in drawn:
            figure.savefig(path, metadata={"Comment": note})
            print(f"plots: wrote {path}")
    except (PlotError, MeasureError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"plots: error: cannot write into {output}: {error.strerror or error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
