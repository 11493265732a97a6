#------------------------------------------------------------------------------
# measure.py  sampled gain, distortion and supply rejection
#------------------------------------------------------------------------------
import argparse
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


#------------------------------------------------------------------------------
# Waveform file
#------------------------------------------------------------------------------
def read_wave(path, names):
    """Columns time and NAMES of an ngspice wrdata file (wr_singlescale, wr_vecnames)."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data lines")

    header = [name.lower() for name in lines[0]]
    if header[0] != "time":
        raise MeasureError(f"{path}: first column is '{lines[0][0]}', not time")
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no column '{name}' (has {' '.join(header)})")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")

    return {name: data[:, header.index(name)] for name in ["time", *names]}


#------------------------------------------------------------------------------
# Sampling at the end of p2
#------------------------------------------------------------------------------
def falling_crossings(time, signal, level):
    above = signal >= level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = signal[index], signal[index + 1]
    return time[index] + (before - level) * (time[index + 1] - time[index]) / (before - after)


def sample_times(time, phase, start, stop, offset=1e-9):
    """Instants OFFSET before each falling 50 % crossing of PHASE, in [START, STOP)."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the record "
                           f"({time[0]:g} to {time[-1]:g} s)")
    inside = (time >= start) & (time <= stop)
    high, low = phase[inside].max(), phase[inside].min()
    if high - low < 0.3:
        raise MeasureError(f"p2 swings only {high - low:.3f} V in the window")

    instants = falling_crossings(time, phase, 0.5 * (high + low)) - offset
    return instants[(instants >= start) & (instants < stop)]


def sample(time, signal, instants):
    return np.interp(instants, time, signal)


def clock_rate(instants, start, stop, minimum=16):
    """Sample rate, once the samples are known to fill the window in whole clock periods."""
    if len(instants) < minimum:
        raise MeasureError(f"{len(instants)} samples in the window, {minimum} needed")
    spacing = np.diff(instants)
    period = np.median(spacing)
    if np.max(np.abs(spacing - period)) > 0.02 * period:
        raise MeasureError("p2 edges are not evenly spaced (an edge missing or extra)")
    periods = (stop - start) / period
    if abs(periods - len(instants)) > 0.05:
        raise MeasureError(f"window holds {periods:.3f} clock periods, not a whole number")
    return len(instants) / (stop - start)


def check_whole_periods(frequency, start, stop, rate):
    periods = frequency * (stop - start)
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-3:
        raise MeasureError(f"window holds {periods:.4f} periods of {frequency:g} Hz, not a whole number")
    if frequency >= rate / 2:
        raise MeasureError(f"tone {frequency:g} Hz is not below half the sample rate {rate:g} Hz")


#------------------------------------------------------------------------------
# Spectral figures
#------------------------------------------------------------------------------
def tone(instants, values, frequency):
    """Complex amplitude at FREQUENCY, a DFT over the actual sample instants."""
    rotation = np.exp(-2j * np.pi * frequency * instants)
    return 2.0 / len(values) * np.sum((values - np.mean(values)) * rotation)


def amplitude(instants, values, frequency, name):
    value = abs(tone(instants, values, frequency))
    if not value > 0:
        raise MeasureError(f"no tone at {frequency:g} Hz on {name}")
    return value


def folded(frequency, rate):
    alias = frequency % rate
    return min(alias, rate - alias)


def harmonics(fundamental, rate, start, stop, highest=9):
    """Folded frequencies of harmonics 2 to HIGHEST; a harmonic sharing a bin is refused."""
    resolution = 1.0 / (stop - start)
    taken = [0.0, fundamental, rate / 2]
    result = []
    for order in range(2, highest + 1):
        alias = folded(order * fundamental, rate)
        if min(abs(alias - other) for other in taken) < 0.5 * resolution:
            raise MeasureError(f"harmonic {order} of {fundamental:g} Hz folds onto another bin "
                               f"at a sample rate of {rate:g} Hz")
        taken.append(alias)
        result.append(alias)
    return result


def gain_db(instants, output, source, frequency):
    return 20 * np.log10(amplitude(instants, output, frequency, "outd")
                         / amplitude(instants, source, frequency, "ind"))


def thd_dbc(instants, output, fundamental, rate, start, stop):
    carrier = amplitude(instants, output, fundamental, "outd")
    power = sum(abs(tone(instants, output, alias)) ** 2
                for alias in harmonics(fundamental, rate, start, stop))
    if not power > 0:
        raise MeasureError("no harmonic content at all, the output is not a simulated waveform")
    return 10 * np.log10(power / carrier ** 2)


def peak_to_peak(values):
    return float(np.max(values) - np.min(values))


def natural_pole(corner=200e3, clock=8e6):
    """Continuous-time pole (1/s, upper half plane) of the bilinear Butterworth biquad."""
    warp = np.tan(np.pi * corner / clock)
    norm = 1 + np.sqrt(2) * warp + warp ** 2
    roots = np.roots([1, 2 * (warp ** 2 - 1) / norm, (1 - np.sqrt(2) * warp + warp ** 2) / norm])
    return complex(np.log(roots[np.argmax(roots.imag)]) * clock)


def fitted_phasor(instants, values, frequency, name, order=2, pole=None):
    """Complex amplitude at FREQUENCY (A cos(wt + phi) gives A exp(j phi)) from a least-squares fit.

    The tone is fitted beside a drift, a polynomial of ORDER and, given POLE,
    the filter's own damped response to the offset that settles after start-up.
    Either would leak into a plain DFT of a short window. Time is centred and
    scaled for the polynomial.
    """
    span = instants[-1] - instants[0]
    columns = order + 3 + (2 if pole is not None else 0)
    if len(values) < 4 * columns or not span > 0:
        raise MeasureError(f"too few samples of {name} for a tone fit")
    if frequency * span < 1.0:
        raise MeasureError(f"window holds less than one period of {frequency:g} Hz")
    scaled = (instants - instants[0]) / span * 2 - 1
    basis = [scaled ** power for power in range(order + 1)]
    if pole is not None:
        elapsed = instants - instants[0]
        decay = np.exp(pole.real * elapsed)
        basis += [decay * np.cos(pole.imag * elapsed), decay * np.sin(pole.imag * elapsed)]
    angle = 2 * np.pi * frequency * instants
    basis = np.column_stack(basis + [np.cos(angle), np.sin(angle)])
    solution, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError(f"tone fit of {name} is singular")
    return complex(solution[-2], -solution[-1])


def fitted_tone(instants, values, frequency, name, order=2, pole=None):
    """Amplitude at FREQUENCY from the fit of fitted_phasor."""
    value = abs(fitted_phasor(instants, values, frequency, name, order, pole))
    if not value > 0:
        raise MeasureError(f"no tone at {frequency:g} Hz on {name}")
    return value


def rejection_db(instants, output, supply, frequency):
    return 20 * np.log10(fitted_tone(instants, supply, frequency, "vdd")
                         / fitted_tone(instants, output, frequency, "outd", pole=natural_pole()))


#------------------------------------------------------------------------------
# Bench figures
#------------------------------------------------------------------------------
DEFAULTS = {
    "response": ([50e3, 200e3], 5e-6, 25e-6),
    "thd":      ([100e3],        8e-6, 28e-6),
    "psrr":     ([300e3],        4e-6, 14e-6),
}

COLUMNS = {
    "response": ["p2", "outd", "ind"],
    "thd":      ["p2", "outd", "v1d"],
    "psrr":     ["p2", "outd", "vdd", "outcm"],
}


def tone_name(frequency):
    return f"{frequency / 1e3:g}k"


def figures(kind, wave, tones, start, stop, offset=1e-9):
    """Figures of one bench as (name, value) pairs, all computed before any is printed."""
    instants = sample_times(wave["time"], wave["p2"], start, stop, offset)
    rate = clock_rate(instants, start, stop)
    for frequency in tones:
        check_whole_periods(frequency, start, stop, rate)
    values = {name: sample(wave["time"], wave[name], instants) for name in COLUMNS[kind][1:]}

    if kind == "response":
        return [(f"gain_{tone_name(frequency)}_db", gain_db(instants, values["outd"], values["ind"], frequency))
                for frequency in tones]
    if kind == "thd":
        return [("thd_dbc", thd_dbc(instants, values["outd"], tones[0], rate, start, stop)),
                ("v1_peak_vppd", peak_to_peak(values["v1d"]))]
    if kind == "psrr":
        return [("psrr_db", rejection_db(instants, values["outd"], values["vdd"], tones[0])),
                ("offset_mv", 1e3 * float(np.mean(values["outd"]))),
                ("out_cm_v", float(np.mean(values["outcm"])))]
    raise MeasureError(f"unknown kind '{kind}'")


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------
def wave_path(given):
    """GIVEN, or wave.txt in the run folder $SIGNOFF_DIR."""
    if given:
        return given
    if not os.environ.get("SIGNOFF_DIR"):
        raise MeasureError("SIGNOFF_DIR is not set and no --wave given")
    return os.path.join(os.environ["SIGNOFF_DIR"], "wave.txt")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.measure",
                                     description="Figures of a PHALF whole-circuit bench from wave.txt.")
    parser.add_argument("kind", choices=sorted(DEFAULTS))
    parser.add_argument("--tone", type=float, nargs="+", help="tone frequencies in Hz")
    parser.add_argument("--window", type=float, nargs=2, metavar=("START", "STOP"), help="window in s")
    parser.add_argument("--offset", type=float, default=1e-9, help="sampling advance before the p2 fall, s")
    parser.add_argument("--wave", help="waveform file (default $SIGNOFF_DIR/wave.txt)")
    options = parser.parse_args(arguments)

    tones, start, stop = DEFAULTS[options.kind]
    tones = options.tone or tones
    if options.window:
        start, stop = options.window
    if options.kind != "response" and len(tones) != 1:
        parser.error(f"{options.kind} takes exactly one tone")

    try:
        wave = read_wave(wave_path(options.wave), COLUMNS[options.kind])
        results = figures(options.kind, wave, tones, start, stop, options.offset)
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1

    for name, value in results:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
